* Match-line sense amplifier

.subckt sense ML FOOT CLK CLKB MARGIN MISS VPWR VSS

* precharge the match line
* The precharge is released after the search lines have risen: 0.44 ns after
* CLK at ff_hot and 0.96 ns at ss_hot as drawn, against the lines at 95% by
* 0.19 and 0.42 ns. Released with the clock, ML floated and the rising lines
* lifted it through the search devices' gate overlap to 1.61 V at ff_hot,
* near the 1.65 V rating of the lv devices. Held by 2 um through the edge it
* peaks at 1.43 V. A miss is not slowed, because the branch current is taken
* from the precharge while it is held.
Xml_precharge ML ml_release VPWR VPWR sg13_lv_pmos w=2u l=0.13u

* delay the match-line release
* The 0.15/0.7 NMOS sets the delay of the rising edge. A longer hold costs
* power in every multi-bit miss, whose branches draw from the precharge until
* it is released. The falling edge, which starts the precharge, passes
* through the small devices within 0.6 ns at ss_hot, and ML is restored
* 1.4 ns after CLK falls.
Xml_delay1_p ml_delay_b CLK VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xml_delay1_n ml_delay_b CLK VSS VSS sg13_lv_nmos w=0.15u l=0.7u
Xml_delay2_p ml_release ml_delay_b VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xml_delay2_n ml_release ml_delay_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* preset release
* PRESET follows CLK through one inverter, so FOOT, MI and G are released
* with the clock. The edge is quiet without a delay: the tail starts at its
* held bias, VTH is held, and a dummy takes back the clocked foot's charge.
Xpreset_p PRESET CLK VPWR VPWR sg13_lv_pmos w=1u l=0.13u
Xpreset_n PRESET CLK VSS VSS sg13_lv_nmos w=2u l=0.13u

* amplifier bias and loop threshold
* The rhigh resistor sets about 10 uA through the 1/0.5 diode, and the 9 kohm
* rppd resistor below it gives VTH, about 90 mV, the threshold that both the
* main and the replica loops regulate to. At 60 mV the larger tail left G
* too high in a full match at ff_hot, because MI sat only about one thermal
* voltage under VTH, and the leakage ratio fell under 2. The branch runs while BIAS_OFF is
* low. When it stops, the head, a transmission gate under VBP and a foot
* under the rppd resistor all open, so VBP and VTH keep their levels through
* precharge and the branch restarts settled at the clock edge.
Xbias_head bias_source BIAS_OFF VPWR VPWR sg13_lv_pmos w=1u l=0.13u
Xbias_diode VBP VBP bias_source VPWR sg13_lv_pmos w=1u l=0.5u
Xbias_link_p bias_top BIAS_OFF VBP VPWR sg13_lv_pmos w=1u l=0.13u
Xbias_link_n bias_top BIAS_ON VBP VSS sg13_lv_nmos w=1u l=0.13u
Xbias_resistor bias_top VTH VSS rhigh w=0.5u l=16u
Xbias_threshold VTH bias_bottom VSS rppd w=0.5u l=18.4u
Xbias_foot bias_bottom BIAS_ON VSS VSS sg13_lv_nmos w=2u l=0.13u
* 64 um^2 MIM holds VTH through precharge
Xthreshold_hold VTH VSS cap_cmim w=8u l=8u
Xbias_on_p BIAS_ON BIAS_OFF VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xbias_on_n BIAS_ON BIAS_OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* delay the sampling
* The held nodes are joined to their amplifier and bias sides only late in
* evaluation, once those have settled, so no charge is shared with a node
* that sat at a rail through precharge. As drawn, with about 3 fF of wire on
* sample_delay_b, the 0.15/1.8 device delays the rising edge of SAMPLE to
* 1.6 ns after CLK at ss_hot and 0.8 ns at ff_hot. The 1 um PMOS and the
* 0.5 um NMOS end the sample within 0.4 ns of the falling edge, so the bias
* stops early in precharge.
Xsample_delay1_p sample_delay_b CLK VPWR VPWR sg13_lv_pmos w=1u l=0.13u
Xsample_delay1_n sample_delay_b CLK VSS VSS sg13_lv_nmos w=0.15u l=1.8u
Xsample_delay2_p SAMPLE sample_delay_b VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xsample_delay2_n SAMPLE sample_delay_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* stop the bias after sampling
* BIAS_OFF rises only once both CLK and SAMPLE are low, so the bias and the
* replica amplifier are still settled while the held nodes are being joined.
Xbias_off_clock_p bias_off_stack CLK VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xbias_off_sample_p BIAS_OFF SAMPLE bias_off_stack VPWR sg13_lv_pmos w=0.3u l=0.13u
Xbias_off_clock_n BIAS_OFF CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xbias_off_sample_n BIAS_OFF SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* reference bias
* A branch of its own makes the floor bias and the cascode gate VCAS. It runs
* only while CLK is high and leaves both nodes floating on their gates through
* precharge, so they start each evaluation settled and nothing flows in a
* clock stop. The sinks keep their gates on VPWR and are switched on the bias
* side by minimum devices, because a clocked 0.15/8 gate kicks the small bias
* nodes by more than half a volt at each edge, and a sink channel left on the
* node takes its charge in precharge.
Xreference_bias_head reference_bias_source CLKB VPWR VPWR sg13_lv_pmos w=0.5u l=0.13u
* 0.15/0.6 on a 0.15/8 sink sits within 40 mV of the 1/0.5 bias diode at
* the hot corners, and 60 to 90 mV over it at tt and sf_cold
Xfloor_diode floor_bias floor_bias reference_bias_source VPWR sg13_lv_pmos w=0.15u l=0.6u
Xfloor_sink_switch floor_bias CLK floor_sink VSS sg13_lv_nmos w=0.15u l=0.13u
Xfloor_sink floor_sink VPWR VSS VSS sg13_lv_nmos w=0.15u l=8u
* VCAS sits about 0.7 V under VPWR, so the return outputs keep 0.2 to 0.3 V
* across them under the cascodes
Xcascode_diode VCAS VCAS reference_bias_source VPWR sg13_lv_pmos w=0.3u l=1u
Xcascode_sink_switch VCAS CLK cascode_sink VSS sg13_lv_nmos w=0.15u l=0.13u
Xcascode_sink cascode_sink VPWR VSS VSS sg13_lv_nmos w=0.15u l=8u

* hold the floor bias
* The replica tail and the floors take VHOLD, sampled from the settled floor
* bias late in evaluation and held through precharge.
Xbias_sample floor_bias SAMPLE VHOLD VSS sg13_lv_nmos w=0.3u l=0.13u
Xbias_hold VPWR VHOLD cap_cmim w=4u l=4u

* detect a clock stop
* stop_ramp climbs through the 0.15/3.5 PMOS while CLK is low. As drawn
* (about 7 fF on stop_ramp), STOP rises 6.2 ns after the falling edge at
* ff_hot, so never in the 2 ns precharge. The long first inverter limits its
* crowbar current on the slow ramp.
Xstop_charge stop_ramp CLK VPWR VPWR sg13_lv_pmos w=0.15u l=3.5u
Xstop_clear stop_ramp CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xstop_inv1_p running stop_ramp VPWR VPWR sg13_lv_pmos w=0.15u l=0.5u
Xstop_inv1_n running stop_ramp VSS VSS sg13_lv_nmos w=0.15u l=0.5u
Xstop_inv2_p STOP running VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xstop_inv2_n STOP running VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* G preset level
* A copy of the reference (five return outputs and eight floors) runs into
* a diode of the mirror input's length, nine times its width. With the G
* diode beside it in precharge, the mirror input carries about a tenth of
* the reference at VPRE, and the mirror output, at a gain of 8, about 0.85
* of it. The preset at half the reference was 0.08 ns slower at ss_hot.
* It runs in evaluation too, so VPRE is ready when CLK falls, and stops with
* STOP.
Xgen_out0 gen_feed return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xgen_out1 gen_feed return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xgen_out2 gen_feed return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xgen_out3 gen_feed return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xgen_out4 gen_feed return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xgen_floor0 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor1 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor2 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor3 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor4 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor5 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor6 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_floor7 gen_feed VHOLD VPWR VPWR sg13_lv_pmos w=0.8u l=2u
Xgen_switch VPRE STOP gen_feed VPWR sg13_lv_pmos w=1u l=0.13u
Xgen_diode VPRE VPRE VSS VSS sg13_lv_nmos w=18u l=0.26u

* preset and clocked foot
* 2 um discharges the 100 fF foot line in the precharge phase
Xfoot_preset FOOT PRESET VSS VSS sg13_lv_nmos w=2u l=0.13u
* 4 um, wide so the clocked foot takes little of the foot headroom
Xclocked_foot FOOT CLK MI VSS sg13_lv_nmos w=4u l=0.13u
* half-size dummy on CLKB, drain and source on MI, takes back the clocked
* foot's overlap charge at the edge
Xfoot_dummy MI CLKB MI VSS sg13_lv_nmos w=2u l=0.13u
Xmi_preset MI PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* regulate MI
* PMOS pair, because its gates work near VSS. MI is held at VTH, so the
* mirror input works with 80 mV across it and a full match pulls G down.
* The 40/0.5 tail mirrors the bias 40 times, and the 450 ohm rppd resistor
* at its source takes back most of that where the bias is largest. The tail
* then carries about 80 uA at ss_hot, but at ff_hot little more than the
* 12/0.5 tail did, so the amplifier still pulls G low in a full match there.
* Without the resistor a tail fast enough at ss_hot took the leakage ratio
* at ff_hot under 2. The switch sits at the source, so no node charged to
* VPWR in precharge empties into the pair at the edge. It is 8 um because at
* 2 um its drop starved the tail, and the far-end miss took 0.12 ns longer at
* ss_hot.
Xtail_main_switch tail_main_source CLKB VPWR VPWR sg13_lv_pmos w=8u l=0.13u
Xtail_main_degenerate tail_main_source tail_main_degenerated VSS rppd w=2u l=3.4u
Xtail_main_source tail_main VBP tail_main_degenerated VPWR sg13_lv_pmos w=40u l=0.5u
* 9.6/0.13 pair: a quarter of the 0.5 um pair's gate on MI and VTH, and
* nearer weak inversion, so it steers more of the tail into G. It took the
* far-end miss from 1.66 to 1.38 ns at ss_hot on the drawn core.
Xpair_main_mi pair_main MI tail_main VPWR sg13_lv_pmos w=9.6u l=0.13u
Xpair_main_ref G VTH tail_main VPWR sg13_lv_pmos w=9.6u l=0.13u
* 4/0.26 loads hold pair_main low enough for the MI-side device, with a
* quarter of the old loads' gate area
Xload_main_diode pair_main pair_main VSS VSS sg13_lv_nmos w=4u l=0.26u
Xload_main_out G pair_main VSS VSS sg13_lv_nmos w=4u l=0.26u
* G diode takes the amplifier current, so the loop has one slow pole at FOOT.
* At 1/0.26 the faster pair overshot by 22 % at tt and fs_hot.
Xgate_diode G G VSS VSS sg13_lv_nmos w=1.25u l=0.26u
* join G to VPRE in precharge
Xgate_preset G PRESET VPRE VSS sg13_lv_nmos w=1u l=0.13u

* cascode current mirror
* 2/0.26 input and eight such outputs, a gain of 8 toward X, so X falls
* while G is still low in its rise
Xmirror_in MI G VSS VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out0 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out1 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out2 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out3 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out4 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out5 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out6 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
Xmirror_out7 mirror_drain G mirror_source VSS sg13_lv_nmos w=2u l=0.26u
* foot of the outputs, open only in a clock stop, so nothing flows from X
* while G sits at VPRE. Clocked, it let mirror_source float up in precharge
* and its fall at the edge pulled G down through the output gates.
Xmirror_foot mirror_source running VSS VSS sg13_lv_nmos w=8u l=0.13u
* gate at VDD, so mirror_drain rests one threshold below VDD in precharge
Xmirror_cascode X VPWR mirror_drain VSS sg13_lv_nmos w=4u l=0.13u

* replica bank
* 80 off compare branches, one full-match row of leakage
Xreplica_search0 VPWR VSS replica_middle0 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage0 replica_middle0 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search1 VPWR VSS replica_middle1 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage1 replica_middle1 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search2 VPWR VSS replica_middle2 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage2 replica_middle2 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search3 VPWR VSS replica_middle3 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage3 replica_middle3 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search4 VPWR VSS replica_middle4 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage4 replica_middle4 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search5 VPWR VSS replica_middle5 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage5 replica_middle5 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search6 VPWR VSS replica_middle6 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage6 replica_middle6 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search7 VPWR VSS replica_middle7 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage7 replica_middle7 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search8 VPWR VSS replica_middle8 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage8 replica_middle8 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search9 VPWR VSS replica_middle9 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage9 replica_middle9 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search10 VPWR VSS replica_middle10 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage10 replica_middle10 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search11 VPWR VSS replica_middle11 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage11 replica_middle11 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search12 VPWR VSS replica_middle12 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage12 replica_middle12 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search13 VPWR VSS replica_middle13 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage13 replica_middle13 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search14 VPWR VSS replica_middle14 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage14 replica_middle14 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search15 VPWR VSS replica_middle15 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage15 replica_middle15 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search16 VPWR VSS replica_middle16 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage16 replica_middle16 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search17 VPWR VSS replica_middle17 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage17 replica_middle17 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search18 VPWR VSS replica_middle18 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage18 replica_middle18 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search19 VPWR VSS replica_middle19 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage19 replica_middle19 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search20 VPWR VSS replica_middle20 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage20 replica_middle20 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search21 VPWR VSS replica_middle21 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage21 replica_middle21 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search22 VPWR VSS replica_middle22 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage22 replica_middle22 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search23 VPWR VSS replica_middle23 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage23 replica_middle23 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search24 VPWR VSS replica_middle24 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage24 replica_middle24 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search25 VPWR VSS replica_middle25 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage25 replica_middle25 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search26 VPWR VSS replica_middle26 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage26 replica_middle26 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search27 VPWR VSS replica_middle27 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage27 replica_middle27 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search28 VPWR VSS replica_middle28 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage28 replica_middle28 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search29 VPWR VSS replica_middle29 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage29 replica_middle29 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search30 VPWR VSS replica_middle30 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage30 replica_middle30 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search31 VPWR VSS replica_middle31 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage31 replica_middle31 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search32 VPWR VSS replica_middle32 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage32 replica_middle32 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search33 VPWR VSS replica_middle33 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage33 replica_middle33 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search34 VPWR VSS replica_middle34 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage34 replica_middle34 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search35 VPWR VSS replica_middle35 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage35 replica_middle35 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search36 VPWR VSS replica_middle36 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage36 replica_middle36 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search37 VPWR VSS replica_middle37 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage37 replica_middle37 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search38 VPWR VSS replica_middle38 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage38 replica_middle38 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search39 VPWR VSS replica_middle39 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage39 replica_middle39 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search40 VPWR VSS replica_middle40 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage40 replica_middle40 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search41 VPWR VSS replica_middle41 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage41 replica_middle41 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search42 VPWR VSS replica_middle42 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage42 replica_middle42 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search43 VPWR VSS replica_middle43 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage43 replica_middle43 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search44 VPWR VSS replica_middle44 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage44 replica_middle44 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search45 VPWR VSS replica_middle45 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage45 replica_middle45 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search46 VPWR VSS replica_middle46 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage46 replica_middle46 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search47 VPWR VSS replica_middle47 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage47 replica_middle47 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search48 VPWR VSS replica_middle48 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage48 replica_middle48 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search49 VPWR VSS replica_middle49 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage49 replica_middle49 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search50 VPWR VSS replica_middle50 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage50 replica_middle50 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search51 VPWR VSS replica_middle51 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage51 replica_middle51 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search52 VPWR VSS replica_middle52 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage52 replica_middle52 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search53 VPWR VSS replica_middle53 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage53 replica_middle53 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search54 VPWR VSS replica_middle54 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage54 replica_middle54 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search55 VPWR VSS replica_middle55 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage55 replica_middle55 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search56 VPWR VSS replica_middle56 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage56 replica_middle56 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search57 VPWR VSS replica_middle57 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage57 replica_middle57 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search58 VPWR VSS replica_middle58 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage58 replica_middle58 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search59 VPWR VSS replica_middle59 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage59 replica_middle59 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search60 VPWR VSS replica_middle60 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage60 replica_middle60 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search61 VPWR VSS replica_middle61 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage61 replica_middle61 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search62 VPWR VSS replica_middle62 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage62 replica_middle62 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search63 VPWR VSS replica_middle63 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage63 replica_middle63 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search64 VPWR VSS replica_middle64 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage64 replica_middle64 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search65 VPWR VSS replica_middle65 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage65 replica_middle65 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search66 VPWR VSS replica_middle66 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage66 replica_middle66 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search67 VPWR VSS replica_middle67 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage67 replica_middle67 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search68 VPWR VSS replica_middle68 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage68 replica_middle68 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search69 VPWR VSS replica_middle69 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage69 replica_middle69 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search70 VPWR VSS replica_middle70 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage70 replica_middle70 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search71 VPWR VSS replica_middle71 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage71 replica_middle71 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search72 VPWR VSS replica_middle72 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage72 replica_middle72 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search73 VPWR VSS replica_middle73 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage73 replica_middle73 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search74 VPWR VSS replica_middle74 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage74 replica_middle74 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search75 VPWR VSS replica_middle75 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage75 replica_middle75 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search76 VPWR VSS replica_middle76 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage76 replica_middle76 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search77 VPWR VSS replica_middle77 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage77 replica_middle77 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search78 VPWR VSS replica_middle78 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage78 replica_middle78 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_search79 VPWR VSS replica_middle79 VSS sg13_lv_nmos w=0.5u l=0.13u
Xreplica_storage79 replica_middle79 VPWR RFOOT VSS sg13_lv_nmos w=0.5u l=0.13u

* replica foot and regulation
* The replica foot is always on, so the bank's leakage never collects on
* RFOOT while CLK is low. Its gate at VPWR makes it the twin of the clocked
* foot.
Xreplica_foot RFOOT VPWR RMI VSS sg13_lv_nmos w=4u l=0.13u
* 0.5/0.5 tail, a small fraction of the main one, because the replica settles
* over many cycles. It stays on until sampling ends. The pair keeps 0.5 um
* gates, which match better, since it regulates a leakage-level current with
* no edge to follow. Both pairs take VTH, so the two feet share one threshold.
Xtail_replica_source tail_replica_source VHOLD VPWR VPWR sg13_lv_pmos w=0.5u l=0.5u
Xtail_replica_switch tail_replica BIAS_OFF tail_replica_source VPWR sg13_lv_pmos w=1u l=0.13u
Xpair_replica_mi pair_replica RMI tail_replica VPWR sg13_lv_pmos w=9.6u l=0.5u
Xpair_replica_ref RGA VTH tail_replica VPWR sg13_lv_pmos w=9.6u l=0.5u
Xload_replica_diode pair_replica pair_replica VSS VSS sg13_lv_nmos w=8u l=0.5u
Xload_replica_out RGA pair_replica VSS VSS sg13_lv_nmos w=8u l=0.5u

* hold the replica gate through precharge
* The gate diode has its drain on the amplifier side of the sample switch, so
* it is a diode only while the switch is closed and never discharges the held
* gate.
Xreplica_sample RGA SAMPLE RG VSS sg13_lv_nmos w=0.3u l=0.13u
* 64 um^2 MIM holds the sampled gate while CLK is low
Xreplica_hold RG VSS cap_cmim w=8u l=8u
Xreplica_gate_diode RGA RG VSS VSS sg13_lv_nmos w=1u l=0.26u

* replica mirror
* 2/0.26 devices, the main mirror's twins. Input and outputs run through
* precharge too, so no node of the chain is reset in a cycle.
Xreplica_in RMI RG VSS VSS sg13_lv_nmos w=2u l=0.26u
* eight outputs: a gain of 8 toward the reference
Xreplica_out0 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out1 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out2 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out3 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out4 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out5 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out6 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
Xreplica_out7 replica_drain RG VSS VSS sg13_lv_nmos w=2u l=0.26u
* The cascode's gate is on running, so the eight leakage copies stop in a
* clock stop and return_gate rests on its MIM.
Xreplica_cascode return_gate running replica_drain VSS sg13_lv_nmos w=2u l=0.13u

* PMOS return mirror
* 2/1 outputs for matching, on a 1/1 diode, so each output carries twice the
* diode current and the reference follows the mirror gain of 8. The 64 um^2
* MIM filters the diode gate.
Xreturn_diode return_gate return_gate VPWR VPWR sg13_lv_pmos w=1u l=1u
Xreturn_hold VPWR return_gate cap_cmim w=6.8u l=9.4u
* five outputs: a gain of 10, so the replica part of the reference is
* eighty full-match leakages
Xreturn_out0 reference_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xreturn_out1 reference_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xreturn_out2 reference_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xreturn_out3 reference_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xreturn_out4 reference_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
* bias floor, a fixed share of the reference
* It narrows the reference spread at the slow corner, where leakage is
* smallest. At ff_hot it is still about 60 % of the reference. 6.4/2 in eight
* fingers of 0.8/2, so the floor follows the mirror gain of 8. The floors set
* most of the MARGIN ratio's spread.
Xfloor reference_drain VHOLD VPWR VPWR sg13_lv_pmos w=6.4u l=2u
* The cascode holds reference_drain still while X falls, so the return
* drains are no load on X.
Xreturn_cascode X VCAS reference_drain VPWR sg13_lv_pmos w=2u l=0.13u

* MARGIN output
* an identical second output doubles the reference, floor included
Xmargin_out0 margin_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xmargin_out1 margin_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xmargin_out2 margin_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xmargin_out3 margin_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xmargin_out4 margin_drain return_gate VPWR VPWR sg13_lv_pmos w=2u l=1u
Xmargin_floor margin_drain VHOLD VPWR VPWR sg13_lv_pmos w=6.4u l=2u
Xmargin_cascode X margin_gate margin_drain VPWR sg13_lv_pmos w=2u l=0.13u

* switch the MARGIN cascode gate
* MARGIN high passes VCAS to the gate, MARGIN low pulls it to VPWR.
Xmargin_pass_n margin_gate MARGIN VCAS VSS sg13_lv_nmos w=0.15u l=0.13u
Xmargin_pass_p margin_gate MARGIN_B VCAS VPWR sg13_lv_pmos w=0.3u l=0.13u
Xmargin_off margin_gate MARGIN VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xmargin_inv_p MARGIN_B MARGIN VPWR VPWR sg13_lv_pmos w=0.3u l=0.13u
Xmargin_inv_n MARGIN_B MARGIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* comparison node
* 0.5 um precharge, a small drain on X
Xx_precharge X CLK VPWR VPWR sg13_lv_pmos w=0.5u l=0.13u
* 0.3/0.5 hold keeps X low once MISS rises, against the whole reference with
* MARGIN high, and loses to the precharge
Xx_hold X MISS VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* MISS gate
* A NOR of X and CLKB, so MISS falls as soon as CLK does and never waits for
* X to recover in precharge. The 4 um series PMOS put the threshold high, so
* MISS rises early as X falls. At 2 um MISS followed X by 0.18 ns at ss_hot.
* The 2 um clock NMOS wins against the 4 um stack while CLKB rises and brings
* MISS under a tenth of VDD within 0.5 ns of the falling edge at ss_hot; at
* 1 um MISS still sat at 0.31 V then.
Xmiss_clock_p miss_stack CLKB VPWR VPWR sg13_lv_pmos w=4u l=0.13u
Xmiss_x_p MISS X miss_stack VPWR sg13_lv_pmos w=4u l=0.13u
Xmiss_x_n MISS X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xmiss_clock_n MISS CLKB VSS VSS sg13_lv_nmos w=2u l=0.13u

.ends sense
