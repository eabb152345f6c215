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

* raise TEST 0.2 ns after the first clock rise, through 1 kohm as a tester pin;
* the sequencer's reset is released 1.7 to 2.7 ns later, so the self-test
* starts at the rise at 6 ns
Vtest test_src 0 pwl(0 0 2.2n 0 2.25n {vdd})
Rtest test_src TEST 1k

* routed sequencer, driving the row's SEQ_* inputs
* on the rail that its power switch gives it while TEST is high
Xswitch TEST TEST_SEQ VSEQ PASS VPWR VSS sequencer_switch
Xpass_load PASS VSS cparasitic c=5f

* bench latch on MISS
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

* ngspice's default reltol of 1e-3, which more than halves the run; PASS rose at
* the end at ss_hot as at 1e-4 and not before. The 50 ps step limit is needed
* at sf_cold, where a 100 ps limit stopped the run 0.88 ns in with a timestep
* too small on the clock driver's inverted clock.
.option method=gear reltol=1e-3
.tran 20p 92n 0 50p

* PASS rises at the falling edge of the 21st cycle, 88 ns, and never before
.meas tran pass_early_v max v(PASS) from=1n to=87.5n
.meas tran pass_end_v find v(PASS) at=91.5n
.meas tran pass_share param='pass_end_v/vdd'
.meas tran early_share param='pass_early_v/vdd'
.end
