# mudtagmatch

mudtagmatch is one 40-bit row of a CAM tag array for the L1 tag of a 64-bit
application processor, on IHP SG13G2 with sg13_lv devices at 1.08 to 1.32 V
and -20 to 110 C. Each 10T cell keeps its bit in 6T storage and adds two
compare branches of two series NMOS from the match line (ML) to a shared foot
line (FOOT). The match line has no keeper. During evaluation FOOT feeds a
regulated cascode current mirror, and the mirrored current is compared at the
node X with a reference copied from a bank of off compare branches, so a
single differing bit is told from the full-match leakage by current, not by a
voltage threshold on the match line. This is a first cut: every block is
transistors, the row does its job at the typical corner, and the figures
below say where it does not yet meet the specification.

```
 CLK ──► clock_driver ──► clk_row, clkb_row, WL, wen_row, test_row
 TAG, TAG_B ─┐
 SEQ_SL/SLB ─┴► search_driver x40 ─► SL, SLB ─┬─► tag_cell x40 ─► ML ──────┐
                                              └─► 7 neighbour rows (bench)  │
 WDATA, WE ──┐                                                             ▼
 SEQ_WDATA ──┴► write_driver x40 ─► BL, BLB ──► tag_cell x40 ─► FOOT ─► sense ─► MISS
 MARGIN ─► sense                                            (sequencer: not built yet)
```

## Results

Every figure comes from one `signoff run signoff/mudtagmatch.toml` of this
revision (the CI command) on the schematic, with the kit's `cparasitic` wire
estimates; nothing is extracted yet, because the sensing core is not drawn.
Mismatch rows use 30 fixed-seed samples.

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| function_typical | 0 errors | 0 errors in 100 searches | function, tt | met |
| function | 0 errors | 0 at tt, ff_hot, fs_hot; 121 at ss_hot, 73 at sf_cold (late MISS) | function, all corners | open |
| miss_delay | ≤ 1.2 ns | 1.90 ns (1.12 ns at tt) | miss_delay, ss_hot | open |
| noise_margin | ≤ 0.132 V | 0.0012 V | noise_margin, ff_hot | met |
| discrimination_branch | ≥ 2 (mean − 3σ) | 17 to 164, mean − 3σ −11 | discrimination, ss_hot | open |
| discrimination_leak | ≥ 2 (mean − 3σ) | 6.1 to 32, mean − 3σ −3.9 | discrimination, ff_hot | open |
| power | ≤ 0.4 mW | 0.416 mW (search 0.264, clock 0.074, sense 0.077) | power, tt | open |
| standby | ≤ 3 uA | 1.82 uA, sequencer not included | standby, ff_hot | met |
| loop_overshoot (own) | ≤ 20 % | 0 % (response still creeping at the end of the window) | stability, all corners | met |
| input_cases (own) | 0 errors | 1 at tt, ff_hot, fs_hot; 5 at sf_cold; 9 at ss_hot | inputs, all corners | open |
| model_agreement, sequencer rows | | not built | | open |

The open items, with their reasons, are listed in `signoff/pending`, which CI
prints. doc/failures.rst records the input stages that were tried, and
doc/design_review.rst keeps the review of the plan.

## Ports

The SPICE top is `mudtagmatch` in cells/mudtagmatch.spice. Its supply port is
named VPWR, because ngspice replaces a node called vdd inside a subcircuit by
the benches' vdd parameter.

| Port | Direction | Function |
|---|---|---|
| VPWR, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 250 MHz clock; high evaluates, low precharges |
| TAG0..39, TAGB0..39 | input | search tag and complement; change from 0.3 ns after CLK falls until 0.3 ns before it rises |
| WDATA0..39, WE | input | write port, same window; written while CLK and WE are high |
| TEST | input | hands the search and write lines to SEQ_SL, SEQ_SLB, SEQ_WDATA and SEQ_WE |
| MARGIN | input | doubles the reference; change only while CLK is low |
| SEQ_SL0..39, SEQ_SLB0..39, SEQ_WDATA0..39, SEQ_WE | input | sequencer side of the TEST multiplexers; tie low while the sequencer is absent |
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

You need the IHP SG13G2 PDK under PDK_ROOT, ngspice 45, Python 3 with pytest,
GNU make, and `signoff`, the project's sign-off tool. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
failing item stands in signoff/pending.

```
make        # generates the netlists and stimulus, simulates the whole row at tt and prints its results
make test   # what CI runs: pytest, then signoff run on every configuration in signoff/, then the pending list
```

`make crossings` runs the shortest whole-row bench at the range crossings
that CI does not cover. It has not been run yet.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit per leaf block, and the generated tag_row and mudtagmatch levels |
| bench/ | ngspice decks, the neighbour-row load and generated bench wrappers |
| tests/cases/ | generated stimulus, sampling measures and expected results, from tools/gen_stimulus.py |
| measure/ | the function-error measurement that the clocked benches run after ngspice |
| tools/ | the netlist and stimulus generators |
| signoff/ | the configuration, the locked limits and the pending list |

## Bench run times

Wall time of one `signoff sim` at one corner on this machine, with up to eight
runs sharing it. These are single observations, not benchmarks.

| Bench | Simulated time | Wall time |
|---|---|---|
| function | 410 ns | 45 min (tt) |
| miss_delay | 22 ns | 1.5 min (tt), 2.3 min (ss_hot) |
| headroom | 22 ns | 3 min (ss_hot) |
| inputs | 58 ns | 6 to 7 min |
| power | 166 ns | about 19 min (tt) |
| standby | 40 ns | under 1 min (ff_hot) |
| noise_margin | 86 ns | 7 min (ff_hot) |
| discrimination | DC, 30 samples | about 1 min |
| stability | 15 ns | under 1 min |
