Design review
=============

The plan was reviewed before design work, from the requirements and the plan
alone, with concrete cases worked by reading and arithmetic. A second reading
of the plan added the last rows.
The table keeps each finding, the fix taken into the plan or the design, and
the test or run that covers it. "Pending" means the covering part is not built
yet and stands in signoff/pending. Rows 12 to 18 come from the later readings
of the plan, and the last table from the review of the revised sense.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - TEST high: sequencer outputs launched on the rising edge reach the
       search gating while it is open, so a neighbouring word's branch is
       latched and PASS never rises
     - blocking
     - SEQ_* and TAG change only from 0.3 ns after CLK falls to 0.3 ns before
       it rises; the sequencer launches on the falling edge
     - inputs bench (input_cases row: TAG changed 0.3 ns after the fall and
       0.3 ns before the rise); the sequencer flow's output constraints
       (SEQ_* valid from 0.3 ns after the fall to 0.3 ns before the rise,
       sequencer_setup_slack and sequencer_hold_slack rows); the self_test
       bench, the routed sequencer driving the row on transistors
   * - 2
     - Far-end miss at ss_hot: charging the 100 fF foot line from VSS to the
       mirror's operating point takes 0.4 to 0.75 ns
     - blocking
     - FOOT is preset to VSS and regulated about 50 mV above it by an
       amplifier around the mirror input, so it rises far less than a diode
       input would (doc/failures.rst records the stages tried)
     - headroom bench (foot_at_miss, foot_rise rows) at tt, ss_hot, sf_cold;
       miss_delay bench after a write that flips every bit
   * - 3
     - Full match at ff_hot, fs_hot, ss_hot: a pre-biased input leaves a
       standing mirror current larger than the reference
     - blocking
     - no pre-bias: the amplifier threshold keeps G low with no branch
       conducting
     - discrimination bench, idle_over_ref (idle_mirror row, 30 samples)
   * - 4
     - ff_hot noise case and MARGIN at 250 MHz: a leakage-sized reference
       cannot settle in one evaluation; keeping it on costs standby
     - serious
     - replica gate and return-mirror gate are sampled in evaluation and held
       on MIM capacitors; nothing in the replica conducts while CLK is low
     - noise_margin bench clocked at 250 MHz; margin bench clocked;
       restart_low and restart_high benches (cycles to correct results after
       a restart from either rail); reference bench (clocked over DC
       reference)
   * - 5
     - Power at tt: clock and gating take 0.12 to 0.19 mW, so the estimate is
       0.42 to 0.46 mW
     - serious
     - clock driver and search drivers sized for power; the first cut reports
       power by block
     - power bench, power_mw and the five block figures
   * - 6
     - Idle sequencer in power and standby
     - blocking
     - sequencer clock gated by TEST through the kit's clock gate; the routed
       sequencer (238 cells, which leaked 4.4 uA at ff_hot) sits behind a
       PMOS header that only TEST high turns on, and its reset is held until
       its rail is up
     - standby and power benches with the routed sequencer on the kit's cell
       SPICE behind its switch, TEST low; self_test bench at every corner for
       the switch's power-up
   * - 7
     - discrimination_leak at ff_hot with short mirror devices: mean less
       three sigma 0.9 to 1.8
     - serious
     - reference at ten full-match leakages (replica gain 5, return gain 2);
       mirror devices of 0.5 um^2 or more
     - discrimination bench, ref_over_leak (discrimination_leak row, 30
       samples)
   * - 8
     - noise_margin at ff_hot with a reference of 400 leakages: margin 1.57
     - blocking
     - reference at about ten full-match leakages
     - noise_margin bench, bit 0 and bit 39
   * - 9
     - MARGIN high at ss_hot with a floor-dominated reference moves it by
       1.007
     - serious
     - MARGIN switches a second output of the PMOS return mirror, so floor
       and replica double together
     - discrimination bench, margin_ratio (margin_ratio rows)
   * - 10
     - One landing with about 1,800 devices in the 100-search run
     - serious
     - faults aimed at short benches; run times recorded
     - bench run times in the README
   * - 11
     - model_agreement at four corners without a transistor delay
     - minor
     - the model command simulates the extracted far-end delay itself
     - model bench at every corner (model_agreement row)
   * - 12
     - Clock stopped in precharge, then TEST raised: the held reference has
       drifted and the self-test decides PASS on an unsettled reference
     - serious
     - the sequencer must wait the stated number of cycles before its first
       search; a bench must restart the row from held nodes at either rail
       and count the cycles to correct results
     - restart_low and restart_high benches at every corner; the sequencer
       waits 12 cycles (the restart limit) before its first write, and the
       self_test bench runs it on transistors
   * - 13
     - A MARGIN switch stuck off leaves the reference unchanged, and the
       margin bench reads 0 all the same
     - serious
     - reference with MARGIN high over low is measured
     - discrimination bench, margin_ratio held between 1.9 and 2.1 at every
       corner over 30 samples
   * - 14
     - The replica leaks into RFOOT for the whole period but reaches the
       mirror only while CLK is high, so a held gate copies about twice the
       leakage
     - serious
     - the replica foot and mirror chain now run through precharge, so no
       charge collects on RFOOT; only the replica gate is sampled, late in
       evaluation
     - reference bench, clocked over DC reference (reference_clocked row)
   * - 15
     - Stopping the foot once MISS rises saves almost no supply charge
     - serious
     - no foot stop; the tail is bias-set and the power bench reports the
       sense by block
     - power bench
   * - 16
     - The idle-output row would fail at the nominal point
     - checked, wrong
     - none: the discrimination bench's idle state holds ML at VSS
     - idle_mirror row
   * - 17
     - After power-up or a long stop the held nodes sit anywhere, and the
       restart count must be simulated, set at the hot corners
     - serious
     - restart benches start from the held gates at either rail and from a
       charged replica foot
     - restart_low and restart_high rows at every corner; self_test bench
       at every corner
   * - 18
     - Lumping the neighbour rows alone does not reach the 30 minute aim, and
       reltol 1e-3 would undo the cure for 'timestep too small'
     - serious
     - neighbour rows lumped into one device of seven times the width per
       line, a 100 ps maximum time step, reltol kept at 1e-4 (miss_delay at
       ss_hot moved from 1.9002 to 1.9030 ns on the first-cut sense)
     - README bench times and the measured CI time


Review of the regulated mirror input
------------------------------------

The sensing core was changed from the plan's passive mirror to an amplifier
around the mirror input (doc/failures.rst gives the reason). The new netlist
was reviewed against the requirements and the plan, with cases worked by
reading and arithmetic and no simulation. The findings stand open unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix proposed
     - Test or run
   * - R1
     - The amplifier threshold (about 20 mV at sf_cold, 32 mV at ss_hot) is
       within about two sigma of its own offset, so a sample can fire the
       mirror in a full match
     - blocking
     - four times the gate area on the pair and loads, and a 4:1 pair
     - idle_mirror row at ff_hot, fs_hot and ss_hot over 30 samples
       (discrimination bench); the pair was made 9.6/0.5 in weak inversion,
       and the row stands open at 0.117 at ff_hot
   * - R2
     - Main and replica feet sit at independent amplifier thresholds, so the
       reference over the mirrored leakage spreads far beyond a factor of two
     - blocking
     - one offset shared by both feet, or much lower offset
     - discrimination_leak over 30 samples, met after the shared threshold
       of S4 (mean less three sigma 4.6 at ff_hot)
   * - R3
     - The mirror can sink at most twice the tail current, a few microamperes
       at 1.08 V, so FOOT rises toward 0.3 V
     - blocking
     - a current-defined tail of 11 uA or more at 1.08 V
     - the 12/0.5 tail of S table; foot_at_miss met (0.14 to 0.18 V),
       miss_delay open at 1.81 ns at ss_hot on the extracted sense
   * - R4
     - At leakage-level currents the replica loop has two slow poles and
       little phase margin; the stability bench steps only 20 uA
     - serious
     - buffer the held gate, or a smaller replica tail
     - stability bench, steps of 30 nA, 1 uA and 19 uA at every corner;
       loop_settled met, loop_overshoot open at 22.8 % at fs_hot (wider G
       diodes that meet it cost the slow corners, doc/failures.rst)
   * - R5
     - Below the threshold the main mirror passes nothing, so a miss is
       decided by a charge threshold on FOOT and MARGIN changes no outcome
     - serious
     - let MARGIN move the threshold
     - margin_threshold bench at tt, one low search line held at a DC
       level: at 0.505 V (1.46 references at DC) MISS never rises, with
       MARGIN low or high, and it first rises between 0.72 and 0.78 V (7.2
       and 9.1 references). At 0.78 V MISS rises with MARGIN low and stays
       low with MARGIN high (0 errors, extracted sense). The finding stands in
       part: MARGIN moves the clocked decision, but by one reference against
       a threshold of about nine, because the decision is timed by X's slew
   * - R6
     - The held gates drift while the clock is stopped and take tens to
       about a thousand cycles to recover
     - serious
     - stacked switches, and a stated restart count
     - restart_low and restart_high rows at every corner
   * - R7
     - The margin_ratio rows need mean plus or minus three sigma within 1.9
       to 2.1, tighter than the PMOS matching allows
     - minor
     - the two bias floors, which set most of the spread, were given four
       times the area at the same ratio (0.8/2)
     - discrimination bench over 30 samples on the extracted sense, judged
       at tt (1.962 to 2.039) and run outside sign-off at the other four
       corners (1.951 to 2.049 at the widest), met
   * - R8
     - The two amplifier tails add about 26 uW at tt
     - minor
     - a 1 uA replica tail
     - power bench by block; the sense takes 0.183 mW at tt and power
       stands open
   * - R9
     - Device comments claimed an identical replica amplifier and a preset
       covering the tail wake-up
     - minor
     - comments corrected
     - reading of cells/sense.spice

Checked and found sound in that review: the standby of the new devices
(about 25 nA at ff_hot), the direction of the preset release kicks, the
amplifier wake-up without a glitch on G, the main loop's phase margin during a
miss, and the size of the MIM hold capacitors.

Review of the revised sense
---------------------------

The sense was revised to close the corners (bias-set tails, wide pair, held
bias and replica gate, a continuous replica chain, a bias floor). The netlist
was reviewed against the requirements and the plan, and the arithmetic was
checked with a few operating-point runs of a probed copy of the sense at
ff_hot, ss_hot and tt. No transient was run in the review. The fix column
gives what the design took.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - S1
     - The VBP reset pulled the bias diode's gate to VSS with its source at
       VPWR, so 25 to 55 uA flowed through every precharge and clock stop
     - blocking
     - a head switch opens the bias branch before VBP is reset
     - standby bench, which now stops the clock after a settled start;
       power bench by block
   * - S2
     - The replica chain runs through a clock stop, and with the replica input
       in triode it drew 2.4 uA at ff_hot, which the standby bench could not
       see from its floating start
     - blocking
     - the shared threshold brings the chain back to twice the bank
       leakage; the standby bench starts with the held reference settled
     - standby bench at ff_hot
   * - S3
     - The 0.15/0.5 X hold lost to a reference of 15 to 30 uA at ff_hot, so
       MISS could fall before the latch sampled, with MARGIN high above all
     - blocking
     - the reference is back near its planned size (shared threshold), the
       hold is 0.3/0.5, and MISS is a NOR of X and CLKB
     - inputs bench (MARGIN-high miss), function bench at every corner
   * - S4
     - The replica was regulated at 1 to 13 mV, so its input ran in triode,
       its gain was 9 to 111 instead of 1, and each millivolt of offset moved
       the reference by 5 to 16 %
     - serious
     - both loops regulate to one threshold VTH from an rppd resistor under
       the bias resistor
     - discrimination bench over 30 samples at every corner
   * - S5
     - The held VHOLD and RG were sampled off their DC values (VBP still
       rising, reset starting before the sample switch opened, replica input
       kicked by its tail), so the clocked reference was 2 to 3 times the DC
       one
     - serious
     - BIAS_OFF stops the bias and the replica tail only after SAMPLE falls;
       a MIM on VTH; the remaining difference stands open
     - reference bench, reference_clocked row
   * - S6
     - The sense takes about 0.074 mW at tt from DC currents alone
     - serious
     - the precharge current is gone (S1); the main tail is still mirrored
       twelve times from the bias, and power stands open
     - power bench by block at tt
   * - S7
     - The branch-level loop transconductance is about 0.2 mS at ss_hot, so
       the mirror passes 80 % of a branch in about 0.8 ns, not 0.3 ns
     - serious
     - none yet: the tail burst at the clock edge lifts G faster than the
       small-signal figure, and the miss delay stands at its measured value
     - headroom bench, loop_speed row at ss_hot and sf_cold (0.89 ns at
       ss_hot on the extracted sense, open); miss_delay bench

Checked and found sound in that review: the MARGIN ratio (2.00 at ff_hot and
ss_hot), the floor's share at ff_hot (26 %, so the replica part is 74 %), the
idle mirror output (1.8 % of the reference at ff_hot), the DC foot headroom
with 20 uA into FOOT (0.11 to 0.14 V), the branch-level phase margin at ff_hot
(above 70 degrees), and the polarity of the preset release.

Waveforms of the far-end miss at ss_hot
---------------------------------------

The miss_delay bench was run once at ss_hot on the schematic of the revised
sense, with the nodes below written out and read as a table. Times are after
CLK crosses 50 %, for the miss at bit 39.

.. list-table::
   :header-rows: 1
   :widths: 30 12 40

   * - Event
     - Time (ns)
     - Reading
   * - clk_row at 50 %
     - 0.10
     - clock driver delay
   * - SL39 at 50 %
     - 0.28
     - search driver and line
   * - PRESET falls, FOOT, MI and G released
     - 0.37
     - the preset waits for the far search line, as intended
   * - G at 0.18 V, then 0.38 V
     - 0.45, 0.65
     - G settles near 0.55 V; FOOT peaks at 0.154 V and ML droops to 0.39 V
   * - X starts to fall
     - 0.70
     - the mirror current passes the reference
   * - X at 50 %
     - 1.12
     - about 1.8 V/ns, about 8 fF on X with 15 uA net
   * - MISS at 50 %
     - 1.28 to 1.30
     - the NOR of X and CLKB; the bench figure is 1.32 ns

The held nodes stayed where the DC bench puts them (VHOLD 0.345 V, RG
0.089 V, the return-mirror gate 0.855 V). VTH collapses to about 0 V in
precharge and is back at 55 mV 0.55 ns into evaluation. The delay after the
preset is set by the slow rise of G after the tail burst and by the slow fall
of X, because the mirror copies one branch (about 25 uA at ss_hot) at a gain
of one. A gain of two was tried and lost the idle-mirror row at ff_hot
(doc/failures.rst), so the miss delay stands open in signoff/pending.

The same bench was run again with the sense extracted from its drawn layout,
after the preset chain, the MISS gate and the sampling delay were sized for
the drawn wires (doc/failures.rst). The delay is 1.81 ns. Times are after CLK
crosses 50 %, for the miss at bit 39.

.. list-table::
   :header-rows: 1
   :widths: 30 12 40

   * - Event
     - Time (ns)
     - Reading
   * - clk_row at 50 %
     - 0.11
     - clock driver delay
   * - SL39 at 50 %
     - 0.30
     - the search path is on its schematic
   * - PRESET falls
     - 0.42
     - the release is back at the schematic's timing
   * - G at 0.18 V, then 0.38 V
     - 0.63, 1.01
     - 9.5 fF of wire and the pair and load drains on G; FOOT peaks at
       0.174 V and ML droops to 0.40 V
   * - X below 90 % of VDD
     - 1.21
     - G near 0.5 V, where the mirror starts to pass the branch
   * - X at 50 %
     - 1.58
     - 6.3 fF of wire on X
   * - MISS at 50 %
     - 1.81
     - the NOR switches once X is well under VDD less a PMOS threshold
   * - SAMPLE at 50 %
     - 1.74
     - the held nodes are joined after the decision

VTH is 36 mV at the clock edge and 60 mV by 0.5 ns. VHOLD fell from 0.48 to
0.38 V through the evaluation before it was sampled, RG stayed near 0.08 V
and the return-mirror gate near 0.85 V. The mirror passes nothing until G
has climbed about 0.45 V from VSS, and that climb takes 0.6 ns of the 1.4 ns
after the release. A G preset near the mirror threshold would remove most of
it, but its bias would run through precharge and a clock stop, so it is not
taken while standby is at 2 of its 3 uA.

Loop speed and restart readings
-------------------------------

The headroom bench reads the loop speed with one 1/0.26 finger of the mirror
output placed on G beside the sense, its drain held at half supply, so it
carries half the mirror output. The branch current is held from the second
cycle's far-end miss and the speed is read in a repeat of that miss in the
sixth cycle. At ss_hot on the extracted sense, SL39 reached 80 % 0.36 ns after
the clock, PRESET fell at 0.45 ns, G passed 0.44 V at 1.2 ns, and the mirror
output reached 80 % of the 24 uA branch at 1.25 ns, so 0.89 ns after the
search line. X crossed half supply at 1.61 ns and MISS at 1.82 ns. The
observer's 4 fF on G makes these times a little long.

With the 1.2/0.26 G diode, restart_low at sf_cold latched the misses of
cycles 14 and 16 as matches. The waveforms of that run showed the replica
foot, charged to 0.5 V by the restart, still discharging through the replica
in those cycles (0.08 V at cycle 14), with RG at 0.45 V and the return-mirror
gate down at 0.45 V, so the reference was several times its settled value
while the slower mirror lifted X late. The same bench with the 1/0.26 diode
gives every result correct at sf_cold. The count at the cold corner is thus
not always below the hot corners' count, as the plan assumed, once the miss
is slow.


Review of the sensing core after the drawn core
-----------------------------------------------

The waveforms of the first drawn core were read at ss_hot and ff_hot, and the
causes of its late miss were isolated by one-change runs with ideal levels,
used only as measurements. The rows below are the findings of that reading and
of the review of the revised plan that followed. The fix column gives what the
revised sense took, and the last column the run that now covers each row.
The figures of those runs stand in the README. Rows 27 and 28 come from
later runs of the whole row at the edge of the write window and after a
long clock stop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 19
     - A tail running in precharge with MI held at VSS is steered into the
       load mirror, which pulls G off its preset
     - blocking
     - the tail's switch sits at its source and opens while CLK is low, and G
       is joined to VPRE through its own switch for the whole precharge
     - consecutive_miss bench (G 50 ps before every rising edge after a miss
       and after a match, gate_restored row, every corner); miss_delay bench
   * - 20
     - A tail within the power share cannot lift G from VPRE in its slot
     - blocking
     - G starts at VPRE and the loads are 4/0.26; the pair is 9.6/0.13, so
       more of the tail reaches G, and the tail is 40/0.5 on an 8/0.13 switch
       with a 450 ohm rppd resistor at its source, which holds its current at
       ff_hot near the old 12/0.5 tail's so that G still falls in a full
       match there; the CLKB stage of the clock driver was made stronger, so
       the tail starts 0.15 ns after CLK at ss_hot; the far-end miss is
       1.21 ns, over its row by 14 ps, and the loop_speed row stays open
     - headroom bench (loop_speed row at ss_hot and sf_cold); power bench by
       block at tt
   * - 21
     - At a gain of one X misses its slot
     - serious
     - eight mirror outputs give a gain of 8, with the replica gain of 8, a
       return gain of 10 and the floors eight times as wide, so the reference
       into X scales with it
     - miss_delay bench; discrimination bench (branch, leakage and idle
       ratios over 30 samples); margin bench
   * - 22
     - The preset state draws microamperes in a clock stop
     - blocking
     - a stop detector (STOP, about 6 ns after the last falling edge) opens the
       VPRE generator's feed and the mirror outputs' foot; the reference
       cascode bias and the floor bias run only while CLK is high
     - standby bench at ff_hot (standby and standby_late rows); restart_low
       and restart_high benches at every corner
   * - 23
     - The noise case is a race that the parasitics win
     - blocking
     - PRESET follows CLK through one inverter, a 2/0.13 dummy on CLKB takes
       back the clocked foot's charge, VBP and VTH are held through precharge
       instead of reset, and the tail switch sits at the source; G lifts by
       under 10 mV at ff_hot and fs_hot, and X still dips, from the mirror
       outputs' current at VPRE, so the noise_x_drop row stays open
     - noise_margin bench at ff_hot and fs_hot on the extracted core
       (noise_margin, noise_gate_lift and noise_x_drop rows)
   * - 24
     - The reference drains load X through a triode switch
     - serious
     - 2/0.13 PMOS cascodes from the return mirror and from the MARGIN output
       into X, biased by VCAS from a clocked bias branch of their own; MARGIN
       switches the second cascode's gate between VCAS and VPWR
     - miss_delay bench at ss_hot; sense configuration (sense_margin_ratio
       row and the margin_switch_polarity fault)
   * - 25
     - The held floor bias is sampled while it still moves
     - serious
     - VHOLD is sampled from floor_bias, a diode on the clocked bias branch of
       the reference side, so the floor is settled in clocked use; VCAS is
       routed clear of the clock trunks, since a 6 fF coupling to CLKB moved
       it by 0.2 V at each edge, and the floors, in triode at ss_hot,
       then gave some 20 % more current
     - reference bench at every corner (reference_clocked row)
   * - 26
     - ML rises above the supply in every full match
     - serious
     - the 2/0.13 ML precharge is held through the search-line edge by a
       two-inverter delay of its own (released 0.44 ns after CLK at ff_hot)
     - noise_margin bench at ff_hot and fs_hot (ml_overshoot row, against
       the 1.65 V gate rating of the process specification, sections 2.1 and
       2.2)
   * - 27
     - WE falling 0.3 ns before the rise leaves WEN high past clk_row at
       ss_hot, and the next cycle rewrites the word
     - serious
     - WEN's NMOS is 4 um, behind a 1.5 um PMOS
     - write_setup bench at every corner and crossing
   * - 28
     - After a long clock stop VHOLD stays near VPWR at ss_hot, where SAMPLE
       barely opens its switch, and the far-end miss slows to 1.365 ns
     - serious
     - none yet, listed in signoff/pending
     - miss_delay_stop and restart_stop benches
