* Row clock driver

.subckt clock_driver CLK WE SEQ_WE TEST CLKI CLKB WL WEN WENB TESTI TESTB VPWR VSS

* Buffer the clock pin
* The devices that make the rising CLKI edge are the ones off while the clock
* is stopped low, so their widths set both the 0.15 ns delay and the standby
* current. The falling-edge devices are on in standby and cost no leakage.
Xpin_p clk_b CLK VPWR VPWR sg13_lv_pmos w=4u l=0.13u ng=2 $ clk_b rise, sets CLKI fall and WL off time
Xpin_n clk_b CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ clk_b fall, about fan-out 4 into the CLKI driver
Xclk_p CLKI clk_b VPWR VPWR sg13_lv_pmos w=9.5u l=0.13u ng=2 $ 125 fF rise within budget at ss_hot, largest standby leak
Xclk_n CLKI clk_b VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 $ fall near 0.18 ns at ss_hot

* Derive CLKB from clk_b in two stages to match the one CLKI stage
* CLKB carries the sense's 8 um tail switch, 4 um MISS PMOS and 2 um MISS
* NMOS and foot dummy, about 40 fF with its wire. The falling edge starts the
* tail, so it sets part of the far-end miss delay (0.03 ns at ss_hot against
* the 1.4 um NMOS and 2.2 um PMOS before); the rising edge clears MISS in
* precharge.
Xmid_p clk_mid clk_b VPWR VPWR sg13_lv_pmos w=4.4u l=0.13u $ sets CLKB fall against CLKI rise, drives the 4.2 um NMOS
Xmid_n clk_mid clk_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ sets CLKB rise against CLKI fall, on in standby
Xclkb_p CLKB clk_mid VPWR VPWR sg13_lv_pmos w=6u l=0.13u $ MISS under a tenth of VDD 0.5 ns after CLK falls at ss_hot, on in standby
Xclkb_n CLKB clk_mid VSS VSS sg13_lv_nmos w=4.2u l=0.13u $ CLKB down within about 0.2 ns of CLK, so the tail starts early

* Gate the word line with WEN
Xnand_clk_p wl_b CLKI VPWR VPWR sg13_lv_pmos w=3.5u l=0.13u $ quick WL turn-off after CLKI falls
Xnand_we_p wl_b WEN VPWR VPWR sg13_lv_pmos w=0.5u l=0.13u $ holds wl_b high only, WEN is static in a cycle
Xnand_clk_n wl_b CLKI wl_stack VSS sg13_lv_nmos w=5.5u l=0.13u ng=2 $ stacked pull-down, late input at the output
Xnand_we_n wl_stack WEN VSS VSS sg13_lv_nmos w=5.5u l=0.13u ng=2 $ matches the stacked device

* Drive WL through a header held by WENB
* The header is off whenever WEN is low, so in standby the pull-up is a stack
* of two off devices. Its gate switches only with WE, which keeps it out of
* the clock power.
Xhead_p wl_head WENB VPWR VPWR sg13_lv_pmos w=20u l=0.15u ng=2 $ wide so the stack keeps the WL rise, longer for leakage
Xwl_p WL wl_b wl_head VPWR sg13_lv_pmos w=14u l=0.13u ng=2 $ 48 fF to 90% within about 0.2 ns of CLKI at ss_hot
Xwl_n WL wl_b VSS VSS sg13_lv_nmos w=3.5u l=0.13u $ WL off soon after CLKI falls, on in standby

* Select WE or SEQ_WE
Xpass_we_n we_sel TESTB WE VSS sg13_lv_nmos w=0.5u l=0.13u $ passes WE while TEST is low
Xpass_we_p we_sel TESTI WE VPWR sg13_lv_pmos w=0.5u l=0.13u $ full swing for the pass gate
Xpass_seq_n we_sel TESTI SEQ_WE VSS sg13_lv_nmos w=0.5u l=0.13u $ passes SEQ_WE while TEST is high
Xpass_seq_p we_sel TESTB SEQ_WE VPWR sg13_lv_pmos w=0.5u l=0.13u $ full swing for the pass gate

* Buffer WENB and WEN
* WEN is taken from its own two-stage path, so it doesn't wait for the WENB
* edge, and is settled before CLKI when WE rises or falls 0.3 ns before CLK.
* WENB rises only about 0.65 ns after CLK then, so after a write it is the
* WEN fall alone that keeps the word line shut in the next cycle.
Xwenb_p WENB we_sel VPWR VPWR sg13_lv_pmos w=1u l=0.13u $ WENB rise only releases the header and the bit-line PMOS
Xwenb_n WENB we_sel VSS VSS sg13_lv_nmos w=1.8u l=0.13u $ fall of the WENB net and the header gate
Xsel_p we_sel_b we_sel VPWR VPWR sg13_lv_pmos w=1.5u l=0.13u $ drives the 4 um WEN NMOS, on in standby
Xsel_n we_sel_b we_sel VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the WEN rise against the larger gate
Xwen_p WEN we_sel_b VPWR VPWR sg13_lv_pmos w=5u l=0.18u ng=2 $ 80 fF rise, L 0.18 cuts its standby leak to a third
Xwen_n WEN we_sel_b VSS VSS sg13_lv_nmos w=4u l=0.13u $ WEN down 0.03 ns before CLK at ss_hot with WE settled 0.3 ns ahead, on in standby

* Buffer TEST
* TEST is static during a run, so these are sized for leakage only.
Xtestb_p TESTB TEST VPWR VPWR sg13_lv_pmos w=0.6u l=0.13u $ holds 80 fF against coupling
Xtestb_n TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ off in standby
Xtesti_p TESTI TESTB VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u $ off in standby
Xtesti_n TESTI TESTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds 80 fF against coupling

.ends clock_driver
