* mudtagmatch standby current, clock stopped in precharge

.include cells/tag_row.spice
.include cells/mudtagmatch.spice
.include bench/neighbour_rows.spice
.include bench/dut.spice
.include tests/cases/standby_stimulus.spice

* supply, test select and a stopped clock
Vdd VPWR 0 {vdd}
Vss VSS 0 0
Rtest TEST VSS 1k
Vclk clk_src 0 0
Rclk clk_src CLK 50
Xmiss_wire MISS VSS cparasitic c=5f
Xlatch latched MISS CLK VPWR VSS sg13g2_dlhq_1

* take the mean over 20 ns once the start-up has settled
.tran 50p 40n
.meas tran supply_mean avg i(Vdd) from=20n to=40n
.meas tran standby_ua param='-supply_mean*1e6'
.end
