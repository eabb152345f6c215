* mudtagmatch foot headroom, one far-end branch and a full match

.include cells/tag_row.spice
.include bench/mudtagmatch_probe.spice
.include bench/neighbour_rows.spice
.include bench/dut_probe.spice
.include tests/cases/headroom_stimulus.spice

* supplies and test select
Vdd VDD_CLOCK 0 {vdd}
Rsearch VDD_SEARCH VDD_CLOCK 0.01
Rwrite VDD_WRITE VDD_CLOCK 0.01
Rrow VDD_ROW VDD_CLOCK 0.01
Rsense VDD_SENSE VDD_CLOCK 0.01
Vss VSS 0 0
Rtest TEST VSS 1k

* bench clock, 50 ps edges through 50 ohm
* CLK is high at the operating point, so the held reference starts at its
* settled DC level, then rises at 2 ns and every 4 ns after.
Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
Rclk clk_src CLK 50
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VDD_CLOCK VSS sg13g2_dlhq_1

.tran 10p 22n 0 100p

* far-end miss in cycle 2, edge at 10 ns
.meas tran foot_peak_v max v(xdut.foot) from=10n to=12n
.meas tran mi_peak_v max v(xdut.xsense.mi) from=10n to=12n
.meas tran branch_peak_ua_raw max i(v.xdut.vfoot) from=10n to=12n
.meas tran branch_peak_ua param='branch_peak_ua_raw*1e6'
.meas tran foot_end_v find v(xdut.foot) at=11.9n
.meas tran foot_0p1_abs when v(xdut.foot)=0.1 rise=1 from=10.1n
.meas tran foot_0p1_ns param='(foot_0p1_abs-10.025e-9)*1e9'
.meas tran miss_delay_ns_raw trig v(CLK) val={vdd/2} rise=1 td=9.5n targ v(MISS) val={vdd/2} rise=1 td=9.5n
.meas tran miss_delay_ns param='miss_delay_ns_raw*1e9'
.meas tran foot_at_miss_v find v(xdut.foot) when v(MISS)={vdd/2} rise=1 from=10n
.meas tran branch_at_miss_ua_raw find i(v.xdut.vfoot) when v(MISS)={vdd/2} rise=1 from=10n
.meas tran branch_at_miss_ua param='branch_at_miss_ua_raw*1e6'

* full match in cycle 3, edge at 14 ns
.meas tran foot_idle_mv_raw max v(xdut.foot) from=14.2n to=16n
.meas tran foot_idle_mv param='foot_idle_mv_raw*1e3'
.meas tran gate_idle_v max v(xdut.xsense.g) from=14.2n to=16n
.end
