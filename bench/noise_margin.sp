* mudtagmatch noise margin, one low search line raised 0.24 V in a full match

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include tests/cases/noise_margin_stimulus.spice
.include tests/cases/noise_margin_evaluation.spice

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

* raise the low line of bit 0 for cycles 1 to 10, then that of bit 39
* Bit 0 stores 1, so SLB0 is low and meets the conducting storage device;
* bit 39 stores 0, so SL39 does. A bench switch holds the line at 0.24 V
* against its driver.
Vnoise noise_level 0 0.24
Vnoise_first noise_first 0 pwl(0 0 5n 0 5.05n 1 45n 1 45.05n 0)
Vnoise_last noise_last 0 pwl(0 0 45n 0 45.05n 1)
Snoise_first SLB0 noise_level noise_first 0 noise_switch
Snoise_last SL39 noise_level noise_last 0 noise_switch
.model noise_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 20p 86n 0 100p
.meas tran miss_peak_bit0_v max v(MISS) from=6n to=46n
.meas tran miss_peak_bit39_v max v(MISS) from=46n to=86n
.meas tran miss_peak_v param='max(miss_peak_bit0_v, miss_peak_bit39_v)'

* G, X and ML in every evaluation come from the evaluation measures included above
.end
