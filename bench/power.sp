* mudtagmatch power at 250 MHz, random tags with half misses, by block

.include cells/tag_row.spice
.include bench/mudtagmatch_probe.spice
.include bench/neighbour_rows.spice
.include bench/dut_probe.spice
.include build/sequencer/mudtagmatch_sequencer.spice
.include build/sequencer/sequencer_instance.spice
.include tests/cases/power_stimulus.spice

* one supply for each block
Vclock VDD_CLOCK 0 {vdd}
Vsearch VDD_SEARCH 0 {vdd}
Vwrite VDD_WRITE 0 {vdd}
Vrow VDD_ROW 0 {vdd}
Vsense VDD_SENSE 0 {vdd}
Vss VSS 0 0
Rtest TEST VSS 1k

* routed sequencer, idle with TEST low, on a supply of its own
* on the rail that its power switch gives it while TEST is high
Xswitch TEST TEST_SEQ VSEQ PASS VPWR VSS sequencer_switch
Vsequencer VPWR 0 {vdd}
Xpass_load PASS VSS cparasitic c=5f

* bench clock, 50 ps edges through 50 ohm
* CLK is high at the operating point, so the held reference starts at its
* settled DC level, then rises at 2 ns and every 4 ns after.
Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
Rclk clk_src CLK 50
Xmiss_wire MISS VSS cparasitic c=5f
Vlatch_supply VDD_LATCH 0 {vdd}
Xlatch latched MISS CLK VDD_LATCH VSS sg13g2_dlhq_1

* average over the 40 search cycles after the write
* ngspice's default reltol of 1e-3, which halves the run; at tt the total
* moved from 0.535 to 0.531 mW against the run at 1e-4
.option method=gear reltol=1e-3
.tran 20p 166n 0 100p
.meas tran clock_avg avg i(Vclock) from=6n to=166n
.meas tran search_avg avg i(Vsearch) from=6n to=166n
.meas tran write_avg avg i(Vwrite) from=6n to=166n
.meas tran row_avg avg i(Vrow) from=6n to=166n
.meas tran sense_avg avg i(Vsense) from=6n to=166n
.meas tran sequencer_avg avg i(Vsequencer) from=6n to=166n
.meas tran clock_mw param='-clock_avg*vdd*1e3'
.meas tran search_mw param='-search_avg*vdd*1e3'
.meas tran write_mw param='-write_avg*vdd*1e3'
.meas tran row_mw param='-row_avg*vdd*1e3'
.meas tran sense_mw param='-sense_avg*vdd*1e3'
.meas tran sequencer_mw param='-sequencer_avg*vdd*1e3'
.meas tran power_mw param='clock_mw+search_mw+write_mw+row_mw+sense_mw+sequencer_mw'
.end
