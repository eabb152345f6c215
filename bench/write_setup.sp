* mudtagmatch write window: WE and WDATA settled 0.3 ns before CLK rises, at both ends of a write

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include tests/cases/write_setup_stimulus.spice
.include tests/cases/write_setup_measure.spice

* supply and test select
Vdd VPWR 0 {vdd}
Vss VSS 0 0
Rtest TEST VSS 1k

* bench clock, 50 ps edges through 50 ohm
* CLK is high at the operating point, so the held reference starts at its
* settled DC level, then rises at 2 ns and every 4 ns after.
Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
Rclk clk_src CLK 50

* bench latch on MISS, sampling at the falling edge
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

.option method=gear reltol=1e-4
.tran 20p 42n 0 100p
.end
