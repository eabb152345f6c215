* mudtagmatch miss delay, far-end branch after a many-bit write

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include tests/cases/miss_delay_stimulus.spice

* supply and test select
Vdd VPWR 0 {vdd}
Vss VSS 0 0
Rtest TEST VSS 1k

* bench clock, 50 ps edges through 50 ohm
* CLK is high at the operating point, so the held reference starts at its
* settled DC level, then rises at 2 ns and every 4 ns after.
Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
Rclk clk_src CLK 50

* bench latch on MISS
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

.tran 20p 22n 0 100p

* measure both branch polarities, each the first search after all bits flipped
.meas tran delay_stored0 trig v(CLK) val={vdd/2} rise=1 td=9.5n targ v(MISS) val={vdd/2} rise=1 td=9.5n
.meas tran delay_stored1 trig v(CLK) val={vdd/2} rise=1 td=17.5n targ v(MISS) val={vdd/2} rise=1 td=17.5n
.meas tran delay_ns param='max(delay_stored0, delay_stored1)*1e9'
.end
