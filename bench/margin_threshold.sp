* mudtagmatch MARGIN decision, one branch current between the two references

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include tests/cases/margin_threshold_stimulus.spice
.include tests/cases/margin_threshold_measure.spice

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

* hold the low line of bit 0 from the precharge before cycle 2 on
* Bit 0 stores 1, so SLB0 meets the conducting storage device. The clocked
* decision is set by the time X takes to reach the MISS threshold, not by the
* sign of its net current, so the level comes from a clocked sweep at tt on
* the drawn sense: at 0.68 V the first MARGIN-low cycle is latched as a
* match, at 0.695 V the first MARGIN-high cycle is latched as a miss, and
* 0.69 V lies between. At this level the decision turns on the cycle
* before: the cycles that fail first are the first held cycle after a match
* and the first MARGIN-high cycle after misses. The level is valid at tt
* only.
.param margin_level = 0.69
Vlevel level 0 {margin_level}
Vlevel_on level_on 0 pwl(0 0 9n 0 9.05n 1)
Slevel SLB0 level level_on 0 level_switch
.model level_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 20p 42n 0 100p
.meas tran slb0_level_v find v(SLB0) at=11n
.end
