mudtagmatch datasheet
=====================

mudtagmatch is one 40-bit row of a content-addressable tag array for the L1
tag of a 64-bit application processor, built on IHP SG13G2 from sg13_lv
devices. You write a 40-bit tag into the row, and every later search raises
MISS when a searched bit differs from the stored one.

Each 10T cell keeps its bit in 6T storage and adds two compare branches of two
series NMOS from the match line (ML) to a shared foot line (FOOT). The match
line has no keeper. During evaluation the sense amplifier regulates FOOT a few
tens of millivolts above VSS and mirrors its current into the comparison node
X, where it is compared with a reference copied from a bank of 80 off compare
branches. One conducting branch is therefore told from the leakage of a full
match by current, not by a voltage threshold on the match line. MARGIN doubles
the reference as a production screen, and a self-test sequencer drives the row
while TEST is high and reports PASS.

The row is a hard block of transistors. The sense amplifier is drawn in Magic
and is simulated as extracted from its layout, and the other blocks are
simulated from their schematics with the PDK's wire estimates.

Block diagram
-------------

::

   CLK, WE, SEQ_WE, TEST ──► clock_driver ──► clk_row, clkb_row, WL, wen_row, test_row

   TAG, TAGB ──┐
   SEQ_SL/SLB ─┴─► search_driver x40 ──► SL, SLB ──┬──► tag_cell x40 ──► ML ──────┐
                                                   └──► other rows of the bank    │
   WDATA ──────┐                                                                  ▼
   SEQ_WDATA ──┴─► write_driver x40 ──► BL, BLB ──► tag_cell x40 ──► FOOT ──► sense ──► MISS
   MARGIN ─────────────────────────────────────────────────────────────────► sense

   TEST, CLK, MISS ──► mudtagmatch_sequencer ──► SEQ_WE, SEQ_SL, SEQ_SLB, SEQ_WDATA, PASS

The drawn sense amplifier is shown below (40.6 × 168.8 um). Its mirror,
amplifier pairs and return-mirror outputs are placed in common centroid with
dummies, and a substrate tie ring closes the cell.

.. image:: sense_layout.png
   :width: 30%

Pins
----

The SPICE top is the subcircuit ``mudtagmatch``. PASS belongs to the
sequencer, ``mudtagmatch_sequencer``, which takes CLK, TEST and MISS and
drives the SEQ_* pins of the row.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Function
   * - VPWR
     - supply
     - Supply. It is named VPWR because ngspice replaces a subcircuit node
       called vdd by a parameter of that name.
   * - VSS
     - supply
     - Ground and substrate.
   * - CLK
     - input
     - Clock. High evaluates a search or a write, low precharges.
   * - TAG0 to TAG39
     - input
     - Search tag.
   * - TAGB0 to TAGB39
     - input
     - Complement of the search tag.
   * - WDATA0 to WDATA39
     - input
     - Word to write.
   * - WE
     - input
     - Write enable. The word is written while CLK and WE are high.
   * - MARGIN
     - input
     - High doubles the reference current.
   * - TEST
     - input
     - High hands the search and write lines to the SEQ_* pins and powers
       the sequencer. Raise it within 0.5 ns after a CLK rise; that cycle's
       MISS and write are undefined, and the self-test starts at the next
       CLK rise.
   * - SEQ_SL0 to SEQ_SL39, SEQ_SLB0 to SEQ_SLB39
     - input
     - Search tag and complement from the sequencer, used while TEST is high.
   * - SEQ_WDATA0 to SEQ_WDATA39, SEQ_WE
     - input
     - Write port from the sequencer, used while TEST is high. Tie every
       SEQ_* pin low if you leave the sequencer out.
   * - SL0 to SL39, SLB0 to SLB39
     - output
     - Search lines for the other rows of the bank. They are low while CLK
       is low.
   * - BL0 to BL39, BLB0 to BLB39
     - output
     - Bit lines for the other rows of the bank.
   * - MISS
     - output
     - High in the evaluation when a searched bit differs, low while CLK is
       low. It is meant for a latch that samples at the falling edge of CLK.
   * - PASS (sequencer)
     - output
     - High once a complete self-test found all six results right, until TEST
       falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply (VPWR)
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -20 to 110 C
   * - Clock
     - 250 MHz bench clock with 50 ps edges through 50 ohm, high for half
       the period
   * - Other inputs
     - driven through 1 kohm with 50 ps edges in the testbenches
   * - Load on MISS
     - the bench latch (sg13g2_dlhq_1 with its gate on CLK) and 5 fF of wire
   * - Load on SL, SLB, BL and BLB
     - seven neighbouring rows, lumped as one device of seven times the width
       and 5.6 fF of wire on each line

Every figure of this datasheet is taken at one of the corners below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 22

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - typical
     - 1.2
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.08
     - 110
     - worst case
   * - ff_hot
     - fast
     - 1.32
     - 110
     - best case
   * - sf_cold
     - slow NMOS, fast PMOS
     - 1.08
     - -20
     - worst case
   * - fs_hot
     - fast NMOS, slow PMOS
     - 1.32
     - 110
     - best case

Operation
---------

While CLK is low the row precharges. ML is pulled to VPWR and held there
until the search lines have risen in the next evaluation, X is held high,
FOOT and the mirror input are held at VSS, the mirror gate is held at a
preset level that tracks the corner (after a long clock stop at ss_hot, near
its level of the last evaluation, as Restart count explains), the search
lines are low and MISS is low. You set up the next operation in this phase.
TAG, TAGB, WDATA and WE may change from 0.3 ns after CLK falls and must be
settled 0.3 ns before it rises. MARGIN must change only while CLK is low.

When CLK rises the row evaluates. In a search (WE low) the search drivers
raise SL or SLB on every bit, and a bit that differs from its stored value
opens one compare branch. The sense releases FOOT with the clock edge, and if
a branch conducts, X falls and MISS rises. MISS must be
high before CLK falls, because the latch that reads it samples at the falling
edge. MISS falls with CLK, since it is the NOR of X and the inverted clock.
In a write (WE high) the word on WDATA is written into the cells while CLK is
high, and no search takes place. MISS of a write cycle is not a result and
must be ignored: when a write flips many bits, the charge that the flipping
cells couple into FOOT can raise it (MISS rose in the self-test's write of the
complement over its pattern, all 40 bits flipping, in a self_test run at
ss_hot read by its waveforms).

::

   time after CLK rises          0                             2.0                           4.0
   (ns)                                            miss delay      2.3                   3.7
                                 |                 |           |   |                     |   |
   CLK                     ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________/‾‾‾‾‾
   TAG, TAGB, WDATA, WE    xx=======================================xxxxxxxxxxxxxxxxxxxxx==========
   MARGIN                  xxxxxx==============================xxxxxxxxxxxxxxxxxxxxxxxxxxxxxx======
   SL or SLB               __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________/‾
   write, WE high                |------- cells written -------|
   MISS, a bit differs     ________________________/‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________
   MISS, full match        ________________________________________________________________________
   bench latch                                                 ^ samples MISS

In the diagram ``=`` marks an input that must be held and ``x`` one that may
change. The miss delay, from CLK rising through 50 % to MISS rising through
50 %, and its limit are given in the electrical characteristics below.

Inputs outside these rules behave as follows. The inputs testbench runs each
case.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Behaviour
   * - TAG and TAGB both high on a bit
     - that bit forces a miss
   * - TAG and TAGB both low on a bit
     - that bit is masked and never misses
   * - MARGIN changing while CLK is high
     - MISS of that cycle is undefined, and later cycles are correct
   * - WE changing while CLK is high
     - the stored word is undefined until it is written again

Self-test
---------

While TEST is high the row takes its search and write lines from the
sequencer, whose clock is gated by TEST through the PDK's integrated clock
gate. The sequencer's cells sit on a rail of their own, which a PMOS header
joins to VPWR only while TEST is high (cells/sequencer_switch.spice), so in
standby and in normal use the sequencer leaks only through the off header.
The switch holds the sequencer's reset for 1.7 to 2.7 ns after TEST rises,
until the rail is up, and holds PASS low until then, so TEST must rise in the
first 0.5 ns after a CLK rise for the self-test to start at the next one. Every SEQ_* output is launched on the falling edge of the clock, so it
changes while the search gating holds the lines low. The sequencer samples
MISS in a latch that is transparent while the clock is high, the same point
as the bench latch, and reads it at the next rising edge. Cycles are counted
by rising edges of the gated clock after the reset is released, and the pattern P is
``AA_AAAA_AAAA`` (hexadecimal), so the searches of P and its complement use
both branches of each end cell.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cycle
     - Operation
     - Expected MISS
   * - 1 to 12
     - none, while the held reference settles
     - not read
   * - 13
     - write P
     - not read
   * - 14
     - search P
     - low
   * - 15
     - search P with bit 0 inverted
     - high
   * - 16
     - search P with bit 39 inverted
     - high
   * - 17
     - write the complement of P
     - not read
   * - 18
     - search the complement
     - low
   * - 19
     - search the complement with bit 0 inverted
     - high
   * - 20
     - search the complement with bit 39 inverted
     - high

PASS rises at the falling edge of cycle 21 if all six results were right, and
stays high until TEST falls. If any result is wrong, PASS stays low. To run
the self-test again, you take TEST low and raise it again.

Restart count
~~~~~~~~~~~~~

The sense holds its replica gate, its floor bias, its loop threshold and its
tail bias on MIM capacitors through precharge. A clock stop of more than
about 6 ns raises the sense's own STOP signal, which turns off the VPRE
generator, the mirror outputs and the replica chain, so these nodes decay in
a long stop. After power-up or a long clock stop they can sit anywhere
between the rails, and the first results could be wrong until they have
settled. The sequencer therefore waits 12 cycles, the count that the restart
rows allow, before its first write. In normal use, give the row at least the
same 12 cycles of running clock after a clock stop before you rely on MISS.

The restart testbenches count the cycles until every later result is
correct. restart_low and restart_high start from the operating point with
CLK high, with the replica gate and the return gate at opposite rails (and
the replica foot charged in restart_low), and every result was correct from
the first cycle at every corner. restart_stop starts from the operating
point with CLK low, the state of a long clock stop. At ss_hot its first
far-end miss reaches MISS too late for the latch and reads as a match, so
correct results start at the third cycle (a count of 3); at the other
corners every result was correct from the first cycle. At ss_hot the floor
bias VHOLD stays near VPWR after such a stop for as long as the clock runs,
because the sampling switch barely opens there, so the far-end miss stays
slower than after a settled start (the miss delay row below). The self_test
testbench runs the whole self-test on transistors, with the routed sequencer
on the PDK's cell SPICE driving the row, and PASS rose at the end and never
before at every corner.

Electrical characteristics
--------------------------

"Extracted" means the sense amplifier extracted from its drawn layout
(capacitance only) in a row whose other blocks are schematics with the PDK's
``cparasitic`` wire estimates. Mismatch rows use 30 fixed-seed samples.

Every row comes from the sign-off run of one clean-clone CI run of commit
6418f58 (``.ci/run``, which ends in
``signoff run signoff/mudtagmatch.toml``), unless it names another run.
Where a figure is unmet, the row says so with its figure.

.. csv-table::
   :header: Parameter, Limit, Figure, Corner, Netlist, Run, Status
   :widths: 24, 10, 20, 10, 9, 15, 12

   "Miss delay, CLK to MISS at 50 %, one far-end branch", ≤ 1.2 ns (stretch ≤ 0.8 ns), "1.214 ns from the operating point with CLK high, after a write that flips every bit (1.531 ns with the schematic sense, signoff sim of bd9a6b6); 1.365 ns after a long clock stop, far-end miss after a full match", ss_hot, extracted, "CI sign-off run of 6418f58, miss_delay and miss_delay_stop benches", unmet
   "Wrong results in 100 searches (full match, near and far misses), or MISS above a tenth of the supply in precharge", 0, 0, every corner, extracted, "CI sign-off run of 6418f58, function bench", met
   Wrong results with inputs at and outside their rules, 0, 0, every corner, extracted, "CI sign-off run of 6418f58, inputs bench", met
   "Wrong results after writes whose WE and WDATA rise, then fall with WDATA changed, 0.3 ns before CLK rises", 0, 0, "every corner; every crossing", extracted, "CI sign-off run of 6418f58, write_setup bench; make crossings on the tree of c92dfe9", met
   Wrong full matches after eight far-end misses of each branch polarity, 0, 0, every corner, extracted, "CI sign-off run of 6418f58, consecutive_miss bench", met
   "Undetected single-bit misses with MARGIN high, of 80 (stretch goal)", 0, 0, ss_hot, extracted, "CI sign-off run of 6418f58, margin bench", met
   Highest MISS in a full match with one low search line at 0.24 V DC, ≤ 0.132 V, 0.026 V, ff_hot, extracted, "CI sign-off run of 6418f58, noise_margin bench", met
   Rise of G and drop of X in that full match, "≤ 0.01 V, ≤ 0.1 V", "0.0058 V and 0.124 V at ff_hot, 0.0068 V and 0.144 V at fs_hot", "ff_hot, fs_hot", extracted, "CI sign-off run of 6418f58, noise_margin bench", "G met, X unmet"
   "Highest ML in a full match, against the 1.65 V gate rating", ≤ 1.65 V, 1.430 V, "ff_hot, fs_hot", extracted, "CI sign-off run of 6418f58, noise_margin bench", met
   "Branch current over reference, mean less 3 sigma", ≥ 2, 14.0, ss_hot, extracted, "CI sign-off run of 6418f58, discrimination bench", met
   "Reference over full-match leakage, mean less 3 sigma", ≥ 2, 2.24, ff_hot, extracted, "CI sign-off run of 6418f58, discrimination bench", met
   "Mirror output with no branch over reference, mean plus 3 sigma", ≤ 0.1, "0.234 at ss_hot, 0.259 at ff_hot, 0.118 at fs_hot", "ff_hot, fs_hot, ss_hot", extracted, "CI sign-off run of 6418f58, discrimination bench", unmet
   "Reference with MARGIN high over MARGIN low, mean less and plus 3 sigma", 1.9 to 2.1, 1.936 to 2.062, tt, extracted, "CI sign-off run of 6418f58, discrimination bench", met
   Clocked reference over the reference with CLK held high, 0.75 to 1.25, "0.99 to 1.14, highest at ss_hot", every corner, extracted, "CI sign-off run of 6418f58, reference bench", met
   "Power at 250 MHz, random tags with half misses, drivers included", ≤ 0.4 mW, "0.609 mW (search drivers 0.262, sense 0.229, clock 0.118, idle sequencer behind its switch 0.000002)", tt, "extracted, sequencer on the kit's cell SPICE", "CI sign-off run of 6418f58, power bench", unmet
   "Standby current, clock stopped in precharge, 20 to 40 ns and 100 to 120 ns after the stop", ≤ 3 uA, "2.47 uA and 2.28 uA, the sequencer behind its switch included", ff_hot, "extracted, sequencer on the kit's cell SPICE", "CI sign-off run of 6418f58, standby bench", met
   "FOOT when MISS crosses 50 %, one far-end branch", ≤ 0.2 V, "0.222 V at tt, 0.167 V at ss_hot, 0.168 V at sf_cold", "tt, ss_hot, sf_cold", extracted, "CI sign-off run of 6418f58, headroom bench", unmet at tt
   Far search line at 80 % to 80 % of the branch current in the mirror, ≤ 0.3 ns, "0.812 ns at ss_hot, 0.815 ns at sf_cold", "ss_hot, sf_cold", extracted, "CI sign-off run of 6418f58, headroom bench", unmet
   "CLK to FOOT at 0.1 V, one far-end branch", ≤ 0.55 ns, "0.415 ns at tt, 0.738 ns at ss_hot, 0.613 ns at sf_cold", "tt, ss_hot, sf_cold", extracted, "CI sign-off run of 6418f58, headroom bench", unmet at ss_hot and sf_cold
   "G 50 ps before each rising edge after a search, highest less lowest, from the operating point with CLK high", ≤ 0.02 V, "0.019 V at ss_hot, 0.010 to 0.017 V elsewhere; after a long clock stop far wider (0.088 V at ss_hot in the miss_delay_stop bench, 0.145 V at tt in its signoff sim of 5f38184)", every corner, extracted, "CI sign-off run of 6418f58, consecutive_miss bench", met
   Overshoot of the mirrored current after steps into FOOT, ≤ 20 %, "10.5 to 18.9 %, highest at fs_hot", every corner, extracted, "CI sign-off run of 6418f58, stability bench", met
   Drift of the mirrored current at the end of each step, ≤ 2 %, "0.069 % at fs_hot, the highest", every corner, extracted, "CI sign-off run of 6418f58, stability bench", met
   "Cycles to correct results after a restart from the low or the high held state, and after a long clock stop", ≤ 12, "0 at every corner; after a long clock stop 3 at ss_hot, 0 elsewhere", every corner, extracted, "CI sign-off run of 6418f58, restart_low, restart_high and restart_stop benches", met
   Model far-end miss delay against the extracted transistors, ≤ 15 %, "8.3 to 13.0 %, highest at ff_hot", every corner, model and extracted, "CI sign-off run of 6418f58, model bench", met
   "Self-test on transistors: PASS at the end, and its highest before, as shares of VDD", "≥ 0.9, ≤ 0.1", "0.998 or more at every corner; at most 0.034 before, at ff_hot", every corner, "extracted, sequencer on the kit's cell SPICE", "CI sign-off run of 6418f58, self_test bench", met
   Sequencer bench failures and unknowns after reset, "0, 0", "0, 0", none, logic, "CI sign-off run of 6418f58, sequencer_bench", met
   "Sequencer setup and hold slack over the slow and fast Liberty corners with a 5 % derate, routing violations", "≥ 0 ns, ≥ 0 ns, 0", "0.120 ns, 0.011 ns, 0", "slow, fast", routed, "CI sign-off run of 6418f58, sequencer_flow", met

Plots
-----

tools/plot_datasheet.py draws these plots from a sign-off run folder, and
``make datasheet`` reruns the far-end miss first to write its waveforms. Each
plot names the run and the testbench that it comes from in its bottom line
(give the run's name with DATASHEET_NAME, for example ``make datasheet
DATASHEET_RUN=... DATASHEET_NAME="CI run of 83ebf13"``, or its folder is
printed). The plots here come from the CI run of 83ebf13.
The script needs matplotlib, and it exits with an error when an input is
missing or cannot be read.

.. figure:: datasheet_miss_waves.png
   :width: 80%

   The far-end miss at ss_hot, from a copy of the miss_delay testbench of the
   sign-off run that writes CLK, MISS, X, FOOT and the mirror gate G. The
   dashed line is the specification's miss delay.

.. figure:: datasheet_discrimination.png
   :width: 80%

   Both discrimination ratios over the 30 samples of every corner that the
   discrimination testbench ran. The blue samples are at the corner where
   each ratio is held, and each bar is the mean less three sigma.

.. figure:: datasheet_power.png
   :width: 65%

   Power by block at tt from the power testbench. The write drivers and the
   cells themselves draw almost nothing from their own supplies.

.. figure:: datasheet_model_delay.png
   :width: 65%

   The model's miss delay at ss_hot against the position of the differing
   bit, for the nominal row and 16 mismatch seeds, from the model testbench
   of the sign-off run.
