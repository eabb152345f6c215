# mudtagmatch

mudtagmatch is one 40-bit row of a CAM tag array for the L1 tag of a 64-bit
application processor, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V
and -20 to 110 C. Each 10T cell keeps its bit in 6T storage and adds two
compare branches of two series NMOS from the match line (ML) to a shared foot
line (FOOT). The match line has no keeper. During evaluation FOOT feeds a
regulated cascode current mirror, and the mirrored current is compared at the
node X with a reference copied from a bank of off compare branches, so a
single differing bit is told from the full-match leakage by current, not by a
voltage threshold on the match line. Every block is transistors, and the
sense amplifier is drawn in Magic and simulated as extracted in the row. The
self-test sequencer is synthesisable SystemVerilog (rtl/), routed by the kit's
stock OpenROAD flow, and a real-number SystemVerilog model of the row (model/)
is fitted from block runs at each corner. doc/datasheet.rst is the user guide.

```
 CLK ──► clock_driver ──► clk_row, clkb_row, WL, wen_row, test_row
 TAG, TAG_B ─┐
 SEQ_SL/SLB ─┴► search_driver x40 ─► SL, SLB ─┬─► tag_cell x40 ─► ML ──────┐
                                              └─► 7 neighbour rows (bench)  │
 WDATA, WE ──┐                                                             ▼
 SEQ_WDATA ──┴► write_driver x40 ─► BL, BLB ──► tag_cell x40 ─► FOOT ─► sense ─► MISS
 MARGIN ─► sense
 CLK, TEST, MISS ─► sequencer ─► SEQ_SL/SLB, SEQ_WDATA, SEQ_WE, PASS
```

## Sense amplifier

While CLK is low, ML is precharged, X is held at VPWR, PRESET holds FOOT and
the mirror input MI at VSS, and the mirror gate G is joined to VPRE, a level
at which the mirror input would carry about a tenth of the reference and the
mirror output, at its gain of eight, about 0.85 of it. VPRE comes from a copy
of the reference (five return outputs and eight floor devices) into a
diode-connected NMOS of the mirror input's length and nine times its width,
so it tracks the corner. The match-line precharge is held until the search
lines have risen (0.44 ns after the clock at ff_hot, 0.96 ns at ss_hot), so
the rising lines cannot lift the floating ML above the supply through the
search devices' gate overlap.

PRESET follows CLK through one inverter, so FOOT, MI and G are released with
the clock. The edge is kept quiet without a delay: a half-size dummy on CLKB
beside the clocked foot takes back its channel charge, the tail's switch sits
at its source, and VBP and the loop threshold VTH are held through precharge
instead of being reset. A short-channel PMOS pair on a degenerated tail then
holds MI at VTH, about 50 mV at ss_hot and more at the fast corners, from an
rppd resistor under the rhigh bias resistor, and drives G. A full
match leaves MI under VTH and pulls G down from VPRE. A differing bit charges
FOOT above VTH, the amplifier lifts G, and the cascode mirror copies the
branch current into X at a gain of eight.

The reference into X is the sum of two parts. The replica part copies a bank
of 80 off compare branches, one full match of leakage, through a replica
amplifier regulated to the same VTH, a replica mirror of gain eight and a
PMOS return mirror of gain ten, so it is eighty full-match leakages, matched
to the main mirror's gain. The floor part is a PMOS biased from the held
bias VHOLD, and once VHOLD has been sampled it keeps the reference up at the
slow corner where leakage is smallest. After a long clock stop VHOLD stays
near VPWR at ss_hot, where SAMPLE barely opens its switch. The return
outputs reach X through a PMOS cascode, so their drains hold still while X
falls. A bias branch of its own runs while CLK is high
and makes the cascode gate VCAS, about 0.7 V under VPWR, and the floor bias,
which VHOLD samples late in each evaluation. The replica gate RG and VHOLD
are held on MIM capacitors through precharge. MARGIN switches in a second,
identical return output with its own floor and cascode, whose gate takes
VCAS while MARGIN is high and VPWR while it is low, so both parts double
together. MISS is the NOR of X and CLKB, so it falls as soon as the clock
does.

A stop detector charges a ramp through a 0.15/3.5 PMOS while CLK is low and
raises STOP about 6 ns after the last falling edge at ff_hot, and later at
the slow corners, so only a clock stop and never a precharge phase sets it. STOP opens the VPRE generator's feed, the
mirror outputs' foot and the replica chain's cascode, and the reference bias
branch runs only while CLK is high, so in a clock stop the sense draws
nothing beyond leakage and G, VPRE and the held nodes decay. The restart
benches count the cycles of the wake-up, restart_stop from the operating
point with CLK low, the state that a long stop leaves.

| Device | Size | Reason |
|---|---|---|
| main tail | 40/0.5 PMOS from the 1/0.5 bias diode, on a 2/3.4 rppd resistor (about 450 ohm) and an 8/0.13 switch | about 80 uA at ss_hot; the resistor takes back most of the extra current at ff_hot, so G still falls low in a full match there; a 2/0.13 switch starved the tail |
| main pair | 9.6/0.13 PMOS | a quarter of the 0.5 um pair's gate on MI and VTH, nearer weak inversion, so more of the tail reaches G |
| pair loads | 4/0.26 NMOS | a quarter of the first cut's gate area on the pair's nodes |
| foot dummy | 2/0.13 NMOS on CLKB, drain and source on MI | takes back the clocked foot's channel charge at the edge |
| mirror | 2/0.26 input, eight 2/0.26 outputs folded over two rows on an 8/0.13 foot, 4/0.13 cascode | gain of eight toward X, so X falls early in G's rise; the foot opens only in a clock stop |
| G preset | 1/0.13 NMOS on PRESET to VPRE | joins G to VPRE in precharge; after a long clock stop, while VHOLD is near VPWR, VPRE follows G |
| VPRE generator | five 2/1 and eight 0.8/2 PMOS into an 18/0.26 diode | the mirror output at about 0.85 of the reference at VPRE |
| stop detector | 0.15/3.5 PMOS ramp, 0.15/0.5 and 0.3/0.13 inverters | STOP only after a low phase well beyond 2 ns |
| replica bank | 80 stacks of two 0.5/0.13 NMOS | one full match of off branches |
| replica mirror | 2/0.26 NMOS, eight outputs | with the return mirror, eighty full-match leakages |
| return mirror | 1/1 PMOS diode, five 2/1 outputs | gain of ten into the cascode, the reference scaled with the mirror gain |
| reference cascodes | 2/0.13 PMOS, gate at VCAS | return drains off X, outputs kept 0.2 to 0.3 V from VPWR |
| bias floors | 6.4/2 PMOS in eight fingers from VHOLD | scaled with the mirror gain, area for the MARGIN ratio's spread |
| reference bias | 0.15/0.6 and 0.3/1 PMOS diodes on 0.15/8 NMOS sinks | floor bias within 40 mV of the tail bias diode at the hot corners, VCAS, nothing drawn while CLK is low |
| MISS gate | 4 um series PMOS, 2 um clock NMOS | early rise as X falls (2 um lagged X by 0.18 ns at ss_hot); under a tenth of VDD 0.5 ns into precharge, where 1 um left it at 0.31 V |
| loop threshold | 0.5/18.4 rppd under a 0.5/16 rhigh, 64 um² MIM | VTH near 53 mV at ss_hot, high enough that MI sits well under it in a full match at ff_hot |
| match-line precharge | 2/0.13 PMOS, released by two inverters with a 0.15/0.7 NMOS | ML held at 1.43 V or less at ff_hot through the search-line edge, against 1.61 V released with the clock |
| sampling delay | 0.15/1.8 NMOS, 1 um PMOS | SAMPLE from 0.98 ns after CLK at ff_hot until just after the fall; at ss_hot it reaches only 0.43 V by the fall and 0.65 V just after it |

## Results

Every figure below comes from one `signoff run signoff/mudtagmatch.toml` on
a clean clone of this design (the CI run of commit 6418f58), with the sense
extracted from its drawn layout and the rest of the row on its schematic
with the kit's `cparasitic` wire estimates, unless the row names another
run. Mismatch rows use 30 fixed-seed samples. The row gives every result
right at every corner, in the function, inputs, write_setup, margin,
consecutive-miss and restart benches, except the first far-end miss after a
long clock stop at ss_hot. At ss_hot MISS rises 1.214 ns after the clock
from the operating point with CLK high, after a write, 14 ps later than its
1.2 ns limit (1.657 ns with the sense of commit 17114c3, 1.814 ns before the
revision), and 1.365 ns after a long clock stop, for the far-end miss after
a full match. The latch still reads both in time because it samples at the
falling edge. signoff's own table labels every row "on the schematic", also
those it simulates with the extracted sense.

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| function_typical, function | 0 errors | 0 at every corner | function | met |
| miss_delay | ≤ 1.2 ns | 1.214 ns from the operating point with CLK high, after a write (1.531 ns with the schematic sense, signoff sim of bd9a6b6); 1.365 ns after a long clock stop, far-end miss after a full match | miss_delay and miss_delay_stop, ss_hot | open |
| miss_delay_after_stop (own) | ≤ 1.2 ns | 1.365 ns | miss_delay_stop, ss_hot | open |
| miss_delay_stretch | ≤ 0.8 ns | 1.214 ns from the operating point with CLK high, after a write; 1.365 ns after a long clock stop, far-end miss after a full match | miss_delay and miss_delay_stop, ss_hot | stretch, unmet |
| margin_detect (stretch) | 0 undetected | 0 | margin, ss_hot | met |
| noise_margin | ≤ 0.132 V | 0.026 V at ff_hot | noise_margin, ff_hot | met |
| discrimination_branch | ≥ 2 (mean − 3σ) | 14.0 | discrimination, ss_hot | met |
| discrimination_leak | ≥ 2 (mean − 3σ) | 2.24 | discrimination, ff_hot | met |
| power | ≤ 0.4 mW | 0.609 mW (search 0.262, sense 0.229, clock 0.118, idle sequencer behind its switch 0.000002) | power, tt | open |
| standby | ≤ 3 uA | 2.47 uA with the routed sequencer behind its power switch | standby, ff_hot | met |
| standby_late (own) | ≤ 3 uA | 2.28 uA from 100 ns after the stop | standby, ff_hot | met |
| input_cases (own) | 0 errors | 0 at every corner | inputs | met |
| write_setup (own) | 0 errors | 0 at every corner | write_setup | met |
| consecutive_miss (own) | 0 errors | 0 at every corner | consecutive_miss | met |
| gate_restored (own) | ≤ 0.02 V | 0.019 V at ss_hot, 0.010 to 0.017 V elsewhere, from the operating point with CLK high; after a long clock stop G spreads far wider (0.088 V at ss_hot in miss_delay_stop, and 0.145 V at tt in its signoff sim of 5f38184) | consecutive_miss | met |
| noise_gate_lift (own) | ≤ 0.01 V | 0.0058 V at ff_hot, 0.0068 V at fs_hot | noise_margin | met |
| noise_x_drop (own) | ≤ 0.1 V | 0.124 V at ff_hot, 0.144 V at fs_hot | noise_margin | open |
| ml_overshoot (own) | ≤ 1.65 V | 1.430 V (1.607 V before the revision) | noise_margin, ff_hot and fs_hot | met |
| foot_at_miss (own) | ≤ 0.2 V | 0.222 V at tt, 0.167 V at ss_hot, 0.168 V at sf_cold | headroom | open |
| loop_speed (own) | ≤ 0.3 ns | 0.812 ns at ss_hot, 0.815 ns at sf_cold | headroom | open |
| foot_rise (own) | ≤ 0.55 ns | 0.415 ns at tt, 0.738 ns at ss_hot, 0.613 ns at sf_cold | headroom | open |
| idle_mirror (own) | ≤ 0.1 (mean + 3σ) | 0.234 at ss_hot, 0.259 at ff_hot, 0.118 at fs_hot | discrimination | open |
| margin_ratio (own) | 1.9 to 2.1 (± 3σ) | 1.936 to 2.062 | discrimination, tt | met |
| margin_decision (own) | 0 errors | 0, one low search line held at 0.69 V | margin_threshold, tt | met |
| loop_overshoot (own) | ≤ 20 % | 10.5 to 18.9 %, highest at fs_hot | stability, every corner | met |
| loop_settled (own) | ≤ 2 % | 0.069 % or less | stability, every corner | met |
| reference_clocked (own) | 0.75 to 1.25 | 0.99 to 1.14, highest at ss_hot | reference, every corner | met |
| restart_low, restart_high (own) | ≤ 12 cycles | 0 at every corner from the operating point with CLK high; after a long clock stop 3 at ss_hot (restart_stop, below) | restart benches | met |
| restart_stop (own) | ≤ 12 cycles | 3 at ss_hot, 0 elsewhere | restart_stop | met |
| model_agreement | ≤ 15 % | 8.3 to 13.0 %, highest at ff_hot | model, every corner | met |
| sequencer_bench, sequencer_reset | 0 | 0 failed checks, 0 unknown outputs | sequencer_bench | met |
| sequencer setup, hold, route | ≥ 0 ns, 0 | 0.120 ns setup, 0.011 ns hold, 0 violations | sequencer_flow | met |
| self_test, self_test_early (own) | PASS ≥ 0.9 VDD at the end, ≤ 0.1 VDD before | 0.998 VDD or more at the end at every corner, at most 0.034 VDD before | self_test, every corner | met |

Each open row stands in `signoff/pending` with its figure and the analysis,
and CI prints that list. doc/failures.rst records the designs that were tried
and why they were left, and doc/design_review.rst keeps the reviews of the
plan and of the sense with the run that covers each finding.

## Drawn sense

The sense is drawn by layout/sense.tcl in Magic from the kit's device
generators, with explicit wires and no router. The mirror, the amplifier
pairs, the replica mirror and the return-mirror outputs are placed in common
centroid with dummies, the replica bank is an array of identical two-device
stacks, and a substrate tie ring closes the cell. Logic gates have their PMOS
directly above their NMOS, and the trunks of G, X, MI, PRESET, MISS and the
cascode bias VCAS are placed first, next to their rows, so that no clock
trunk runs beside VCAS. The floors, the VPRE generator, the
reference bias and the long bias sinks have rows of their own, so that no row
passes about 40 um and every N+ area stays within 20 um of the tie ring. The
cell is 40.6 × 168.8 um (6,860 um² of drawn area, the sense.area_um2 figure
of `signoff run signoff/sense.toml`).

![sense layout](doc/sense_layout.png)

`signoff run signoff/sense.toml` checks the drawn sense on its own: DRC with
the kit's deck, LVS against cells/sense.spice (261 devices after parallel
devices are merged), and the discrimination bench on the extracted netlist
with its own rows. It ends SIGNOFF PASS in the CI run of commit 6418f58, and
both of its planted faults are caught. From the operating point with CLK
high, the far-end miss at ss_hot takes 1.214 ns drawn and 1.531 ns on the
schematic (miss_delay bench, the CI run of 6418f58 and signoff sim with
`--schematic` of the same sense at bd9a6b6), so the drawn core is 0.32 ns
faster than its schematic, whose wire estimates now overstate the drawn
wires; the sense of commit 6549aa0 lost 0.21 ns to its drawing and the first
drawn core 0.6 ns. After a long clock stop the drawn core takes 1.365 ns
(miss_delay_stop bench, the same CI run). The extracted wire capacitance
on the nets that set the speed is listed below: the sum of the coupling
capacitors on each net in the extracted sense of that run.

| Net | Wire (fF) | Net | Wire (fF) |
|---|---|---|---|
| G | 19.3 | VTH | 32.0 |
| MI | 13.1 | VPRE | 35.2 |
| X | 15.3 | reference_drain | 27.1 |
| MISS | 7.4 | margin_drain | 25.5 |
| PRESET | 9.0 | VCAS | 17.0 |
| tail_main | 23.2 | ml_release | 10.6 |

reference_drain and margin_drain sit behind the cascodes, so their wire no
longer loads X as it falls.

`make rules` measures two kit rules that the KLayout deck leaves to the
designer: every part of an N+ area outside a well lies within 20 um of a
substrate tie (LU.b), and the wider space beside wide lines on Metal1 to
Metal5 and TopMetal2. tools/kit_rules.py does this, and tests/test_kit_rules.py
checks it on small layouts drawn in the test, one of each rule violated
among them.

Two planted faults are run in signoff/sense.toml. margin_switch_polarity
exchanges MARGIN and MARGIN_B on the switches of the MARGIN cascode's gate,
in the schematic and the layout script alike, and the sense_margin_ratio row
of the extracted sense catches it. tie_ring_sides drops the tie ring's long
sides, and `make rules` reports the LU.b violation. signoff/mudtagmatch.toml
runs three more: mirror_out_half draws the eight main mirror outputs at half
width and model_agreement catches it (23.6 % at ss_hot and 23.2 % at tt,
signoff sim of the patched tree of bd9a6b6; its far-end miss also rises to
1.235 ns at sf_cold), gate_preset_clock drives the switch
that joins G to VPRE from CLK instead of PRESET, so G is pulled toward VPRE
through every evaluation and floats through every precharge, and the
gate_restored row catches it (G 0.095 to 0.230 V apart before the edges
after a miss and after a match at tt, ss_hot and ff_hot, signoff sim of the
patched tree; every result stays right, because the 40/0.5 tail overpowers
the 1 um switch), and pass_skips_bit39 is the sequencer's logic fault.

## Range crossings

`make crossings` runs the headroom, inputs and write_setup benches once at
the crossings that the CI corners do not cover, with the extracted sense.
It was run once on the tree of commit c92dfe9, whose sense and row are
those of this design (each bench through `signoff sim bench/crossings.toml`,
as the Makefile target does). The headroom and inputs figures are the same
to the printed digit as on the tree of bd9a6b6, before the clock driver's
WE path changed.

| Crossing | MOS, supply, temperature, passives | Miss delay | FOOT at MISS | Input errors | Write window errors |
|---|---|---|---|---|---|
| slow_cold | ss, 1.08 V, -20 C, wcs | 1.241 ns | 0.152 V | 0 | 0 |
| fast_hot_low | ff, 1.08 V, 110 C, bcs | 0.871 ns | 0.203 V | 0 | 0 |
| typical_cold | tt, 1.2 V, -20 C | 0.848 ns | 0.213 V | 0 | 0 |
| typical_hot | tt, 1.2 V, 110 C | 0.916 ns | 0.231 V | 0 | 0 |
| fast_wcs_passives | ff, 1.32 V, 110 C, wcs | 0.723 ns | 0.293 V | 0 | 0 |
| slow_bcs_passives | ss, 1.08 V, 110 C, bcs | 1.149 ns | 0.158 V | 0 | 0 |

Every input case is right at every crossing, the MARGIN-high miss included,
and so is every search after a write at the late end of the write window.
At slow_cold the far-end miss takes longer than at ss_hot, above the 1.2 ns
of the miss_delay row, and at four crossings FOOT stands above the 0.2 V
that the foot_at_miss row allows at its own corners.
Both are listed in signoff/pending.

## Routed sequencer

`make sequencer-spice` runs flow/run.py, which takes the sequencer through the
kit's stock OpenROAD flow and then writes the routed design as a CDL
subcircuit with OpenROAD's `write_cdl` (flow/write_cdl.tcl). The masters are
the kit's sg13g2_stdcell.cdl, whose pin order is that of the kit's cell SPICE,
which the benches include. The flow platform's copy of that CDL differs from
the kit's and is not used. The self_test, power and standby benches include
the subcircuit with one instance of it, which tools/subcircuit_instance.py
writes from the subcircuit's port line. The instance puts TEST on TEST_SEQ
and VDD on the switched rail VSEQ, and gives each bus bit the bench's node
name (SEQ_SL[3] on SEQ_SL3), because `write_cdl` orders the ports by name and
keeps the brackets.

The routed Verilog of this flow run is byte for byte the one that the CI run
of 83ebf13 used, and the CDL holds the same 238 cells with the same
connections as the SPICE subcircuit that the project wrote from that Verilog
before, when compared cell by cell with each internal net matched by the pins
that it joins. The self-test gives the same figures to every printed digit:

| Corner | Figure | CI run of 83ebf13 | signoff sim of the tree with the flow's netlist |
|---|---|---|---|
| tt | pass_share | 0.999916 | 0.999916 |
| tt | early_share | 0.0240319 | 0.0240319 |
| ss_hot | pass_share | 0.998259 | 0.998259 |
| ss_hot | early_share | 0.0244511 | 0.0244511 |

## Ports

The SPICE top is `mudtagmatch` in cells/mudtagmatch.spice. Its supply port is
named VPWR, because ngspice replaces a node called vdd inside a subcircuit by
the benches' vdd parameter.

| Port | Direction | Function |
|---|---|---|
| VPWR, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 250 MHz clock; high evaluates, low precharges |
| TAG0..39, TAGB0..39 | input | search tag and complement; change from 0.3 ns after CLK falls until 0.3 ns before it rises |
| WDATA0..39, WE | input | write port, same window (settled 0.3 ns before CLK rises); written while CLK and WE are high |
| TEST | input | hands the search and write lines to the sequencer and powers it through its header switch; low holds it in reset and off; raise it within 0.5 ns after a CLK rise, and the self-test starts at the next rise, because the switch releases the sequencer's reset 1.7 to 2.7 ns after TEST |
| MARGIN | input | doubles the reference; change only while CLK is low |
| SEQ_SL0..39, SEQ_SLB0..39, SEQ_WDATA0..39, SEQ_WE | input | sequencer side of the TEST multiplexers, driven by the sequencer |
| PASS | output (sequencer) | high after a self-test in which every result was right, until TEST falls |
| SL0..39, SLB0..39, BL0..39, BLB0..39 | output | search and bit lines, for the other rows of a bank |
| MISS | output | high when a bit differs; for a latch that samples at the falling edge of CLK |

Inputs outside their rules behave as follows, and the inputs bench exercises
each case:

| Case | Behaviour |
|---|---|
| TAG and TAGB both high on a bit | that bit forces a miss |
| TAG and TAGB both low on a bit | that bit is masked and never misses |
| MARGIN changing while CLK is high | MISS of that cycle is undefined; later cycles are correct |
| WE changing while CLK is high | the stored word is undefined until it is written again |

## Using it

You need the IHP SG13G2 PDK under PDK_ROOT, ngspice 45, Magic, Icarus Verilog,
Yosys and OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3 with
pytest, matplotlib and the klayout module, GNU make, and `signoff`, the project's
sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

```
make            # draws the sense, then simulates the row at tt: each input case's result and the miss delay
make test       # what CI runs: layout, kit rules, pytest, then signoff run on every configuration, then the pending list
make crossings  # headroom and inputs benches at the range crossings, outside CI
make sequencer-bench  # the sequencer's self-checking Icarus bench around the model
make sequencer-flow   # the sequencer through the kit's OpenROAD flow, with its slack
make datasheet        # the datasheet's plots from a sign-off run (DATASHEET_RUN)
```

`make` takes about 5 minutes on one core, going by the bench times below. `.ci/run` installs what is
missing and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit per leaf block, and the generated tag_row and mudtagmatch levels |
| layout/ | the Magic script that draws the sense |
| bench/ | ngspice decks, the neighbour-row load, generated bench wrappers and the crossing configuration |
| tests/cases/ | generated stimulus, sampling measures and expected results, from tools/gen_stimulus.py |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| measure/ | the function-error measurement that the clocked benches run after ngspice |
| tools/ | the netlist and stimulus generators, the kit rule script, and the layout and datasheet plots with their shared helpers |
| signoff/ | the configurations, the locked limits and the pending list |
| rtl/ | the self-test sequencer |
| flow/ | the sequencer's OpenROAD flow configuration, its script and the kit and work folder lookup |
| model/ | the real-number model, its characterisation command and plot |
| doc/ | the datasheet, the model guide, the design review, the design failures and the plots |

## Bench run times

Wall time of one bench at one corner in the sign-off run of this design,
with eight ngspice runs sharing eight cores. These are single observations.

| Bench | Simulated time | Wall time |
|---|---|---|
| function | 410 ns | 22 to 24 min |
| margin | 330 ns | 19 min (ss_hot) |
| power | 166 ns, reltol 1e-3 | 8.4 min (tt) |
| self_test | 92 ns, with the routed sequencer behind its switch, reltol 1e-3 | 6.0 to 6.8 min |
| consecutive_miss | 90 ns | 5.0 to 5.4 min |
| miss_delay_stop | 82 ns | 4.4 min (ss_hot) |
| inputs | 70 ns | 4.0 to 4.3 min |
| noise_margin | 86 ns | 4.0 to 4.1 min |
| standby | 121 ns | 3.3 min (ff_hot) |
| model | block runs and the whole-row miss | 2.6 to 3.2 min a corner |
| write_setup | 42 ns | 2.5 to 2.6 min |
| margin_threshold | 42 ns | 2.5 min (tt) |
| restart_low, restart_high, restart_stop | 70 ns, reltol 1e-3 | 1.9 to 2.3 min |
| headroom | 26 ns | 1.6 to 2.2 min |
| miss_delay | 22 ns | 1.5 min (ss_hot) |
| reference | clocked and DC | 1.0 to 1.4 min |
| sequencer_flow | OpenROAD flow on two cores | 1.0 min |
| stability | 445 ns of current steps | under 0.5 min |
| discrimination | DC, 30 samples a corner | under 7 s a sample |
| sequencer_bench | Icarus | under 1 s |

The times are from the deck's writing to the end of its log in the CI run of
6418f58, so a run that waited for a free core counts its wait too. The
function, inputs and margin benches run at a reltol of 1e-4; the self-test,
restart and power benches at ngspice's default of 1e-3, which halves them
(at 1e-3 the function bench moved from 22 to 60 errors at ss_hot on the
first drawn sense, where its late misses sat at the latch edge, so it stays
at 1e-4). The whole `.ci/run` on a clean clone of 6418f58 took 58.1 minutes
and ended with `signoff run signoff/mudtagmatch.toml` at SIGNOFF OPEN (spec
2478 s, every failing row on the pending list; faults 899 s, all three
caught) and `signoff run signoff/sense.toml` at SIGNOFF PASS. The spec stage
is bound by the cores: its runs add up to about 320 core-minutes, of which the
five function runs take 115, so it cannot end much before 40 minutes on 8
cores. The CI time is above the aim of 30 minutes, which stands in
signoff/pending.
