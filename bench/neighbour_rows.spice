* Seven neighbouring rows on one column

.subckt neighbour_rows SL SLB BL BLB VSS

* load search lines with seven search gates
* One device of seven times the width carries the same gate load as seven
* 0.5/0.13 search devices. Drain and source sit at VSS, so the gate shows its
* full inversion load and no current flows.
Xsearch_sl VSS SL VSS VSS sg13_lv_nmos w=3.5u l=0.13u
Xsearch_slb VSS SLB VSS VSS sg13_lv_nmos w=3.5u l=0.13u

* load bit lines with seven access drains
* Gate and source sit at VSS, so the device is off and leaks like seven
* neighbours holding a 0. 1.05 um is seven 0.15 um access devices.
Xaccess_bl BL VSS VSS VSS sg13_lv_nmos w=1.05u l=0.13u
Xaccess_blb BLB VSS VSS VSS sg13_lv_nmos w=1.05u l=0.13u

* add seven cells of wire at 0.8 fF each
Xwire_sl SL VSS cparasitic c=5.6f
Xwire_slb SLB VSS cparasitic c=5.6f
Xwire_bl BL VSS cparasitic c=5.6f
Xwire_blb BLB VSS cparasitic c=5.6f

.ends
