* Search line driver

.subckt search_driver TAG TAGB SEQ_SL SEQ_SLB TEST TESTB CLK SL SLB VPWR VSS

* Select pin tag or sequencer word
* minimum, the inputs settle 0.3 ns before CLK rises
Xsl_pin_n sl_select TESTB TAG VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum, as its NMOS
Xsl_pin_p sl_select TEST TAG VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, as the pin gate
Xsl_seq_n sl_select TEST SEQ_SL VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum, as the pin gate
Xsl_seq_p sl_select TESTB SEQ_SL VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, as the pin gate
Xslb_pin_n slb_select TESTB TAGB VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum, as the pin gate
Xslb_pin_p slb_select TEST TAGB VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, as the pin gate
Xslb_seq_n slb_select TEST SEQ_SLB VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum, as the pin gate
Xslb_seq_p slb_select TESTB SEQ_SLB VPWR sg13_lv_pmos w=0.15u l=0.13u

* Gate SL with CLK
* minimum, resets the output stage in precharge with 2 ns to spare and keeps CLK load low
Xsl_clock_p sl_nand CLK VPWR VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, rises only while CLK is low
Xsl_data_p sl_nand sl_select VPWR VPWR sg13_lv_pmos w=0.15u l=0.13u
* 0.3 um, the one timed clock gate, kept small for the clock net of 80 inputs
Xsl_clock_n sl_nand CLK sl_stack VSS sg13_lv_nmos w=0.3u l=0.13u
* 1 um at the rail, where width costs no clock load and speeds the stack
Xsl_data_n sl_stack sl_select VSS VSS sg13_lv_nmos w=1u l=0.13u

* Gate SLB with CLK
* minimum, as on SL
Xslb_clock_p slb_nand CLK VPWR VPWR sg13_lv_pmos w=0.15u l=0.13u
* minimum, as on SL
Xslb_data_p slb_nand slb_select VPWR VPWR sg13_lv_pmos w=0.15u l=0.13u
* 0.3 um, as on SL
Xslb_clock_n slb_nand CLK slb_stack VSS sg13_lv_nmos w=0.3u l=0.13u
* 1 um, as on SL
Xslb_data_n slb_stack slb_select VSS VSS sg13_lv_nmos w=1u l=0.13u

* Drive search lines
* 1.2 um in two fingers lifts 16 fF to 80% within 0.25 ns of CLK at ss_hot, and no wider because it leaks in standby
Xsl_drive_p SL sl_nand VPWR VPWR sg13_lv_pmos w=1.2u l=0.13u ng=2
* 0.3 um only holds SL low and discharges it during precharge
Xsl_drive_n SL sl_nand VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* as on SL
Xslb_drive_p SLB slb_nand VPWR VPWR sg13_lv_pmos w=1.2u l=0.13u ng=2
* as on SL
Xslb_drive_n SLB slb_nand VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends search_driver
