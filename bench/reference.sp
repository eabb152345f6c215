* sense reference, clocked against held high

.include cells/tag_row.spice

* row holding ones through its open word line, in a full match
Xrow ML FOOT SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SL17 SL18 SL19 SL20 SL21 SL22 SL23 SL24 SL25 SL26 SL27 SL28 SL29 SL30 SL31 SL32 SL33 SL34 SL35 SL36 SL37 SL38 SL39 SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 SLB17 SLB18 SLB19 SLB20 SLB21 SLB22 SLB23 SLB24 SLB25 SLB26 SLB27 SLB28 SLB29 SLB30 SLB31 SLB32 SLB33 SLB34 SLB35 SLB36 SLB37 SLB38 SLB39 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BL16 BL17 BL18 BL19 BL20 BL21 BL22 BL23 BL24 BL25 BL26 BL27 BL28 BL29 BL30 BL31 BL32 BL33 BL34 BL35 BL36 BL37 BL38 BL39 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 BLB16 BLB17 BLB18 BLB19 BLB20 BLB21 BLB22 BLB23 BLB24 BLB25 BLB26 BLB27 BLB28 BLB29 BLB30 BLB31 BLB32 BLB33 BLB34 BLB35 BLB36 BLB37 BLB38 BLB39 WL VDD VSS tag_row
Vsl0 SL0 0 {vdd}
Vslb0 SLB0 0 0
Vsl1 SL1 0 {vdd}
Vslb1 SLB1 0 0
Vsl2 SL2 0 {vdd}
Vslb2 SLB2 0 0
Vsl3 SL3 0 {vdd}
Vslb3 SLB3 0 0
Vsl4 SL4 0 {vdd}
Vslb4 SLB4 0 0
Vsl5 SL5 0 {vdd}
Vslb5 SLB5 0 0
Vsl6 SL6 0 {vdd}
Vslb6 SLB6 0 0
Vsl7 SL7 0 {vdd}
Vslb7 SLB7 0 0
Vsl8 SL8 0 {vdd}
Vslb8 SLB8 0 0
Vsl9 SL9 0 {vdd}
Vslb9 SLB9 0 0
Vsl10 SL10 0 {vdd}
Vslb10 SLB10 0 0
Vsl11 SL11 0 {vdd}
Vslb11 SLB11 0 0
Vsl12 SL12 0 {vdd}
Vslb12 SLB12 0 0
Vsl13 SL13 0 {vdd}
Vslb13 SLB13 0 0
Vsl14 SL14 0 {vdd}
Vslb14 SLB14 0 0
Vsl15 SL15 0 {vdd}
Vslb15 SLB15 0 0
Vsl16 SL16 0 {vdd}
Vslb16 SLB16 0 0
Vsl17 SL17 0 {vdd}
Vslb17 SLB17 0 0
Vsl18 SL18 0 {vdd}
Vslb18 SLB18 0 0
Vsl19 SL19 0 {vdd}
Vslb19 SLB19 0 0
Vsl20 SL20 0 {vdd}
Vslb20 SLB20 0 0
Vsl21 SL21 0 {vdd}
Vslb21 SLB21 0 0
Vsl22 SL22 0 {vdd}
Vslb22 SLB22 0 0
Vsl23 SL23 0 {vdd}
Vslb23 SLB23 0 0
Vsl24 SL24 0 {vdd}
Vslb24 SLB24 0 0
Vsl25 SL25 0 {vdd}
Vslb25 SLB25 0 0
Vsl26 SL26 0 {vdd}
Vslb26 SLB26 0 0
Vsl27 SL27 0 {vdd}
Vslb27 SLB27 0 0
Vsl28 SL28 0 {vdd}
Vslb28 SLB28 0 0
Vsl29 SL29 0 {vdd}
Vslb29 SLB29 0 0
Vsl30 SL30 0 {vdd}
Vslb30 SLB30 0 0
Vsl31 SL31 0 {vdd}
Vslb31 SLB31 0 0
Vsl32 SL32 0 {vdd}
Vslb32 SLB32 0 0
Vsl33 SL33 0 {vdd}
Vslb33 SLB33 0 0
Vsl34 SL34 0 {vdd}
Vslb34 SLB34 0 0
Vsl35 SL35 0 {vdd}
Vslb35 SLB35 0 0
Vsl36 SL36 0 {vdd}
Vslb36 SLB36 0 0
Vsl37 SL37 0 {vdd}
Vslb37 SLB37 0 0
Vsl38 SL38 0 {vdd}
Vslb38 SLB38 0 0
Vbl0 BL0 0 {vdd}
Vblb0 BLB0 0 0
Vbl1 BL1 0 {vdd}
Vblb1 BLB1 0 0
Vbl2 BL2 0 {vdd}
Vblb2 BLB2 0 0
Vbl3 BL3 0 {vdd}
Vblb3 BLB3 0 0
Vbl4 BL4 0 {vdd}
Vblb4 BLB4 0 0
Vbl5 BL5 0 {vdd}
Vblb5 BLB5 0 0
Vbl6 BL6 0 {vdd}
Vblb6 BLB6 0 0
Vbl7 BL7 0 {vdd}
Vblb7 BLB7 0 0
Vbl8 BL8 0 {vdd}
Vblb8 BLB8 0 0
Vbl9 BL9 0 {vdd}
Vblb9 BLB9 0 0
Vbl10 BL10 0 {vdd}
Vblb10 BLB10 0 0
Vbl11 BL11 0 {vdd}
Vblb11 BLB11 0 0
Vbl12 BL12 0 {vdd}
Vblb12 BLB12 0 0
Vbl13 BL13 0 {vdd}
Vblb13 BLB13 0 0
Vbl14 BL14 0 {vdd}
Vblb14 BLB14 0 0
Vbl15 BL15 0 {vdd}
Vblb15 BLB15 0 0
Vbl16 BL16 0 {vdd}
Vblb16 BLB16 0 0
Vbl17 BL17 0 {vdd}
Vblb17 BLB17 0 0
Vbl18 BL18 0 {vdd}
Vblb18 BLB18 0 0
Vbl19 BL19 0 {vdd}
Vblb19 BLB19 0 0
Vbl20 BL20 0 {vdd}
Vblb20 BLB20 0 0
Vbl21 BL21 0 {vdd}
Vblb21 BLB21 0 0
Vbl22 BL22 0 {vdd}
Vblb22 BLB22 0 0
Vbl23 BL23 0 {vdd}
Vblb23 BLB23 0 0
Vbl24 BL24 0 {vdd}
Vblb24 BLB24 0 0
Vbl25 BL25 0 {vdd}
Vblb25 BLB25 0 0
Vbl26 BL26 0 {vdd}
Vblb26 BLB26 0 0
Vbl27 BL27 0 {vdd}
Vblb27 BLB27 0 0
Vbl28 BL28 0 {vdd}
Vblb28 BLB28 0 0
Vbl29 BL29 0 {vdd}
Vblb29 BLB29 0 0
Vbl30 BL30 0 {vdd}
Vblb30 BLB30 0 0
Vbl31 BL31 0 {vdd}
Vblb31 BLB31 0 0
Vbl32 BL32 0 {vdd}
Vblb32 BLB32 0 0
Vbl33 BL33 0 {vdd}
Vblb33 BLB33 0 0
Vbl34 BL34 0 {vdd}
Vblb34 BLB34 0 0
Vbl35 BL35 0 {vdd}
Vblb35 BLB35 0 0
Vbl36 BL36 0 {vdd}
Vblb36 BLB36 0 0
Vbl37 BL37 0 {vdd}
Vblb37 BLB37 0 0
Vbl38 BL38 0 {vdd}
Vblb38 BLB38 0 0
Vbl39 BL39 0 {vdd}
Vblb39 BLB39 0 0
Vsl39 SL39 0 {vdd}
Vslb39 SLB39 0 0
Vwl WL 0 {vdd}

* sense clocked at 250 MHz, then held in evaluation, with X at mid-supply
Xsense ML FOOT CLK CLKB MARGIN MISS VDD VSS sense
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vmargin MARGIN 0 0
Vml ML 0 {vdd}
Vx xsense.x 0 {vdd/2}
Vmiss MISS 0 0

* hold G at VSS, as the DC discrimination bench does, so that the figure is
* the reference alone and not the main mirror's lift of G in a full match
Vgate_force gate_force 0 1
Sgate xsense.g VSS gate_force 0 gate_switch
.model gate_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* bench clocks, 50 ps edges through 50 ohm, held high from 100 ns
* Both start in evaluation, so the operating point is the settled DC state
* and the clocked part shows only what clocking moves.
Vclk clk_src 0 pwl(0 {vdd} 0.05n 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0 18n 0 18.05n {vdd} 20n {vdd} 20.05n 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0 30n 0 30.05n {vdd} 32n {vdd} 32.05n 0 34n 0 34.05n {vdd} 36n {vdd} 36.05n 0 38n 0 38.05n {vdd} 40n {vdd} 40.05n 0 42n 0 42.05n {vdd} 44n {vdd} 44.05n 0 46n 0 46.05n {vdd} 48n {vdd} 48.05n 0 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0 54n 0 54.05n {vdd} 56n {vdd} 56.05n 0 58n 0 58.05n {vdd} 60n {vdd} 60.05n 0 62n 0 62.05n {vdd} 64n {vdd} 64.05n 0 66n 0 66.05n {vdd} 68n {vdd} 68.05n 0 70n 0 70.05n {vdd} 72n {vdd} 72.05n 0 74n 0 74.05n {vdd} 76n {vdd} 76.05n 0 78n 0 78.05n {vdd} 80n {vdd} 80.05n 0 82n 0 82.05n {vdd} 84n {vdd} 84.05n 0 86n 0 86.05n {vdd} 88n {vdd} 88.05n 0 90n 0 90.05n {vdd} 92n {vdd} 92.05n 0 94n 0 94.05n {vdd} 96n {vdd} 96.05n 0 98n 0 98.05n {vdd})
Rclk clk_src CLK 50
Vclkb clkb_src 0 pwl(0 0 0.05n {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0 16n 0 16.05n {vdd} 18n {vdd} 18.05n 0 20n 0 20.05n {vdd} 22n {vdd} 22.05n 0 24n 0 24.05n {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd} 30n {vdd} 30.05n 0 32n 0 32.05n {vdd} 34n {vdd} 34.05n 0 36n 0 36.05n {vdd} 38n {vdd} 38.05n 0 40n 0 40.05n {vdd} 42n {vdd} 42.05n 0 44n 0 44.05n {vdd} 46n {vdd} 46.05n 0 48n 0 48.05n {vdd} 50n {vdd} 50.05n 0 52n 0 52.05n {vdd} 54n {vdd} 54.05n 0 56n 0 56.05n {vdd} 58n {vdd} 58.05n 0 60n 0 60.05n {vdd} 62n {vdd} 62.05n 0 64n 0 64.05n {vdd} 66n {vdd} 66.05n 0 68n 0 68.05n {vdd} 70n {vdd} 70.05n 0 72n 0 72.05n {vdd} 74n {vdd} 74.05n 0 76n 0 76.05n {vdd} 78n {vdd} 78.05n 0 80n 0 80.05n {vdd} 82n {vdd} 82.05n 0 84n 0 84.05n {vdd} 86n {vdd} 86.05n 0 88n 0 88.05n {vdd} 90n {vdd} 90.05n 0 92n 0 92.05n {vdd} 94n {vdd} 94.05n 0 96n 0 96.05n {vdd} 98n {vdd} 98.05n 0)
Rclkb clkb_src CLKB 50

.tran 20p 300n 0 200p

* net reference into X in the last clocked evaluation and once held
.meas tran clocked find i(Vx) at=98.9n
.meas tran held find i(Vx) at=299n
.meas tran clocked_ua param='clocked*1e6'
.meas tran held_ua param='held*1e6'
.meas tran clocked_over_dc param='clocked/held'
.end
