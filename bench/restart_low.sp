* mudtagmatch restart with the held reference at zero and the replica foot charged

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
* CLK is high at the operating point, so the held reference starts at its
* settled DC level, then rises at 2 ns and every 4 ns after.
Vclk clk_src 0 pulse({vdd} 0 0 50p 50p 1.95n 4n)
Rclk clk_src CLK 50

* bench latch on MISS, sampling at the falling edge
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

* a long clock stop lets the held replica gate leak to VSS, the return gate
* to VPWR, and the replica bank charge its foot
.ic v(xdut.xsense.rg)=0 v(xdut.xsense.rga)=0 v(xdut.xsense.return_gate)={vdd} v(xdut.xsense.rfoot)=0.5 v(xdut.xsense.rmi)=0.5

* ngspice's default reltol of 1e-3, which halves the run; restart_high at sf_cold
* counts the same 3 cycles as at 1e-4. The function bench stays at 1e-4: at ss_hot
* its late misses sit at the latch edge, and 1e-3 moved them (22 to 60 errors).
.option method=gear reltol=1e-3
.tran 20p 70n 0 100p
.end
