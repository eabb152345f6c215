* Seven neighbouring rows on one column

.subckt neighbour_rows SL SLB BL BLB VSS

* load search lines with seven search gates
* Drain and source sit at VSS, so each gate shows its full inversion load and
* no current flows. 0.5/0.13 matches the search device of the tag cell.
Xsearch_sl_1 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_sl_2 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_sl_3 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_sl_4 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_sl_5 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_sl_6 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_sl_7 VSS SL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_1 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_2 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_3 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_4 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_5 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_6 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xsearch_slb_7 VSS SLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* load bit lines with seven access drains
* Gate and source sit at VSS, so each device is off and leaks like a neighbour
* holding a 0. 0.15/0.13 matches the access device of the tag cell.
Xaccess_bl_1 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_bl_2 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_bl_3 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_bl_4 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_bl_5 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_bl_6 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_bl_7 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_1 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_2 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_3 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_4 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_5 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_6 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xaccess_blb_7 BLB VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* add seven cells of wire at 0.8 fF each
Xwire_sl SL VSS cparasitic c=5.6f
Xwire_slb SLB VSS cparasitic c=5.6f
Xwire_bl BL VSS cparasitic c=5.6f
Xwire_blb BLB VSS cparasitic c=5.6f

.ends
