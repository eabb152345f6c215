* mudtagmatch self-test with the sequencer acting

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut_self_test.spice
.include build/sequencer/mudtagmatch_sequencer.spice
.include build/sequencer/sequencer_instance.spice

* supply
Vdd VPWR 0 {vdd}
Vss VSS 0 0

* bench clock, 50 ps edges through 50 ohm
* CLK is high at the operating point, so the held reference starts at its
* settled DC level, then rises at 2 ns and every 4 ns after.
Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
Rclk clk_src CLK 50

* raise TEST in the first low phase, through 1 kohm as a tester pin
Vtest test_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rtest test_src TEST 1k

* routed sequencer, driving the row's SEQ_* inputs
Xpass_load PASS VSS cparasitic c=5f

* bench latch on MISS
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

.tran 20p 88n 0 100p

* PASS rises at the falling edge of the 21st cycle, 84 ns, and never before
.meas tran pass_early_v max v(PASS) from=1n to=83.5n
.meas tran pass_end_v find v(PASS) at=87.5n
.meas tran pass_share param='pass_end_v/vdd'
.meas tran early_share param='pass_early_v/vdd'
.end
