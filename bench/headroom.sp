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

.tran 10p 26n 0 100p

* mirror output observer for the loop speed
* One finger of the main mirror output (the drawn output is two 1/0.26
* fingers) on G, its drain held at half supply, reads half the mirror output.
* Its gate adds about 4 fF to G, a tenth of G's drawn load, so the times read
* here are a little pessimistic.
Xobserve observe_drain xdut.xsense.g VSS VSS sg13_lv_nmos w=1u l=0.26u
Vobserve observe_bias observe_drain 0
Vobserve_bias observe_bias 0 {vdd/2}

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

* loop speed, far-end miss again in cycle 5, edge at 22 ns: from the far search
* line at 80 % to the mirror output at 80 % of the branch current that cycle 2
* settled to. The branch current into FOOT late in cycle 2 is held on a 1 pF
* node, one volt per microampere.
Bhold_branch 0 branch_held i='(time > 11.5n && time < 11.8n) ? (i(v.xdut.vfoot)*1e6 - v(branch_held))*1e-2 : 0'
Chold_branch branch_held 0 1p
Rhold_branch branch_held 0 1G
Bmirror_share mirror_share 0 v='2*i(Vobserve)*1e6 - 0.8*v(branch_held)'
.meas tran branch_held_ua find v(branch_held) at=21n
.meas tran search_80 when v(SL39)={0.8*vdd} rise=1 from=22n
.meas tran mirror_80 when v(mirror_share)=0 rise=1 from=22n
.meas tran loop_speed_ns param='(mirror_80-search_80)*1e9'

* full match in cycle 3, edge at 14 ns
.meas tran foot_idle_mv_raw max v(xdut.foot) from=14.2n to=16n
.meas tran foot_idle_mv param='foot_idle_mv_raw*1e3'
.meas tran gate_idle_v max v(xdut.xsense.g) from=14.2n to=16n
.end
