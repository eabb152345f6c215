* Bit line write driver

.subckt write_driver WDATA SEQ_WDATA TEST TESTB WEN WENB BL BLB VPWR VSS

* Select pin data or sequencer data
* minimum, the data settles during precharge
Xpin_n data TESTB WDATA VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum, as its NMOS
Xpin_p data TEST WDATA VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, as the pin gate
Xseq_n data TEST SEQ_WDATA VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum, as the pin gate
Xseq_p data TESTB SEQ_WDATA VPWR sg13_lv_pmos w=0.15u l=0.13u

* Invert data for BL
* minimum, the data settles during precharge
Xinvert_p data_b data VPWR VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, as its PMOS
Xinvert_n data_b data VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Drive BL while WEN is high
* Enable devices sit at the line so that the data devices have set the stack nodes before WEN rises.
* 1.0 um, with its enable device, lifts BL 10 to 90% in 0.25 ns at sf_cold
Xbl_data_p bl_up data_b VPWR VPWR sg13_lv_pmos w=1.0u l=0.13u
* L 0.2 um cuts the off current four times, because this is the only off device when the data device is on
Xbl_enable_p BL WENB bl_up VPWR sg13_lv_pmos w=1.0u l=0.2u
* 0.6 um, in series with the data device
Xbl_enable_n BL WEN bl_down VSS sg13_lv_nmos w=0.6u l=0.13u
* 0.6 um, with its enable device, writes a cell with three times the planned pull-up within 0.55 ns at sf_cold
Xbl_data_n bl_down data_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* Drive BLB while WEN is high
* as on BL
Xblb_data_p blb_up data VPWR VPWR sg13_lv_pmos w=1.0u l=0.13u
* as on BL
Xblb_enable_p BLB WENB blb_up VPWR sg13_lv_pmos w=1.0u l=0.2u
* as on BL
Xblb_enable_n BLB WEN blb_down VSS sg13_lv_nmos w=0.6u l=0.13u
* as on BL
Xblb_data_n blb_down data VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends write_driver
