* mudtagmatch standby current, clock stopped in precharge

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include build/sequencer/mudtagmatch_sequencer.spice
.include build/sequencer/sequencer_instance.spice
.include tests/cases/standby_stimulus.spice

* supply, test select and a clock stopped in precharge
* CLK is high at the operating point, so the held reference starts at its
* settled level, and stops low at 1 ns.
Vdd VPWR 0 {vdd}
Vss VSS 0 0
Rtest TEST VSS 1k
Vclk clk_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rclk clk_src CLK 50
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

* routed sequencer, held in reset by TEST low
* on the rail that its power switch gives it while TEST is high
Xswitch TEST TEST_SEQ VSEQ PASS VPWR VSS sequencer_switch
Xpass_load PASS VSS cparasitic c=5f

* take the mean over the 20 ns from 20 ns after the stop, and again from 100 ns
* The second window shows held nodes that decay after a long stop and draw
* more, or less, as they go.
.tran 50p 121n
.meas tran supply_mean avg i(Vdd) from=21n to=41n
.meas tran standby_ua param='-supply_mean*1e6'
.meas tran supply_late_mean avg i(Vdd) from=101n to=121n
.meas tran standby_late_ua param='-supply_late_mean*1e6'
.end
