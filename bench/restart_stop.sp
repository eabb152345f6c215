* mudtagmatch restart after a long clock stop

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include tests/cases/restart_stimulus.spice
.include tests/cases/restart_measure.spice

* supply and test select
Vdd VPWR 0 {vdd}
Vss VSS 0 0
Rtest TEST VSS 1k

* bench clock, 50 ps edges through 50 ohm
* CLK is low at the operating point, the state that a long clock stop leaves
* (STOP high, the held nodes at their leakage levels), then rises at 2 ns and
* every 4 ns after.
Vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Rclk clk_src CLK 50

* bench latch on MISS, sampling at the falling edge
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

* ngspice's default reltol of 1e-3, as in the other restart benches
.option method=gear reltol=1e-3
.tran 20p 70n 0 100p
.end
