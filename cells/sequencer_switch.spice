* Sequencer power switch
*
* The sequencer's cells sit on VSEQ, which a PMOS header joins to VPWR only
* while TEST is high, so in standby and in normal use the sequencer leaks only
* through the off header. TEST_SEQ, the sequencer's own TEST, follows TEST
* after the header has lifted VSEQ, so the sequencer's reset holds until its
* cells have a supply. PASS is held at VSS while TEST_SEQ is low.

.subckt sequencer_switch TEST TEST_SEQ VSEQ PASS VPWR VSS

* Invert TEST for the header and the PASS clamp
Xtestb_p testb TEST VPWR VPWR sg13_lv_pmos w=2u l=0.13u $ turns the header off quickly when TEST falls
Xtestb_n testb TEST VSS VSS sg13_lv_nmos w=2u l=0.13u $ turns the header on within about 0.1 ns, off in standby

* Header
Xhead_p VSEQ testb VPWR VPWR sg13_lv_pmos w=40u l=0.13u ng=8 $ lifts VSEQ to 95 % within about 1.6 ns at ss_hot, and leaks about 0.4 uA off at ff_hot

* Reservoir on the switched rail
Xreservoir VSEQ VSS cap_cmim w=30u l=30u $ about 1.3 pF carries the clock edges' charge between header and cells

* Delay the sequencer's TEST past the rise of VSEQ
* Two slow stages hold the sequencer's reset for 1.7 ns (ff_hot) to 2.7 ns
* (ss_hot) after TEST rises, while VSEQ reaches 95 % 0.7 ns (ff_hot) to 1.6 ns
* (ss_hot) after TEST (self_test bench). Nothing but the next stage loads d1
* and d2, because a load there lengthens the delay.
Xd1_p d1 testb VPWR VPWR sg13_lv_pmos w=0.3u l=1.5u $ long devices, slow on purpose
Xd1_n d1 testb VSS VSS sg13_lv_nmos w=0.15u l=1.5u $ long devices, slow on purpose
Xd2_p d2 d1 VPWR VPWR sg13_lv_pmos w=0.3u l=1.5u $ as d1
Xd2_n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=1.5u $ as d1
Xd3_p TEST_SEQ d2 VPWR VPWR sg13_lv_pmos w=1u l=0.13u $ drives the sequencer's TEST input buffer
Xd3_n TEST_SEQ d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives the sequencer's TEST input buffer low

* Hold PASS low until the sequencer's reset is released
Xhold_p pass_hold TEST_SEQ VPWR VPWR sg13_lv_pmos w=1u l=0.13u $ keeps the clamp on while TEST_SEQ is low
Xhold_n pass_hold TEST_SEQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ releases the clamp once the reset is released
Xpass_clamp PASS pass_hold VSS VSS sg13_lv_nmos w=3u l=0.13u $ holds PASS under 0.1 VDD against the PASS driver while the rail rises, off through the test

.ends sequencer_switch
