* 10T CAM tag cell

.subckt tag_cell ML FOOT SL SLB BL BLB WL VPWR VSS

* store the bit
* 0.15/0.18 pull-up, whose longer gate cuts leakage and eases the write
Xpullup_d D DB VPWR VPWR sg13_lv_pmos w=0.15u l=0.18u
Xpullup_db DB D VPWR VPWR sg13_lv_pmos w=0.15u l=0.18u
* minimum pull-down, since the cell is never read through its bit lines
Xpulldown_d D DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xpulldown_db DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* write access
* minimum access device, which still overpowers the pull-up at sf_cold
Xaccess_d BL WL D VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_db BLB WL DB VSS sg13_lv_nmos w=0.15u l=0.13u

* compare branches
* The search device sits at the ML side, so a rising search line shares ML
* charge into the middle node and never dumps that node into FOOT.
* 0.5/0.13 pairs carry about 21 uA with FOOT at 0.2 V at ss_hot
Xsearch_a ML SLB middle_a VSS sg13_lv_nmos w=0.5u l=0.13u
Xstorage_a middle_a D FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_b ML SL middle_b VSS sg13_lv_nmos w=0.5u l=0.13u
Xstorage_b middle_b DB FOOT VSS sg13_lv_nmos w=0.5u l=0.13u

.ends
