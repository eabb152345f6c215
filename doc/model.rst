Row model
=========

model/mudtagmatch_model.sv is a real-number SystemVerilog model of the row
(``timescale 1ns/1ps``). It stores the written word, compares it with the search
lines in each high phase of CLK and raises MISS after the delay that the
equations below give for the conducting position, provided the mirrored
current beats the reference. MISS falls with CLK. Its parameters are fitted at
each corner from block simulations of the row. They are declared once, in
model/mudtagmatch_model_parameters.svh, which the model and its testbench both
include, so you compile either with ``-I model``. The model is checked
against the whole row on transistors by the model bench of
signoff/mudtagmatch.toml.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - high evaluates, low precharges; MISS falls on the falling edge
   * - WE, WDATA[39:0]
     - input
     - WDATA is stored at the rising edge while WE is high; WE moving in the
       high phase leaves the word unknown
   * - TAG[39:0], TAGB[39:0]
     - input
     - search lines; both high on a bit forces a miss, both low masks it
   * - TEST
     - input
     - selects SEQ_SL, SEQ_SLB, SEQ_WDATA and SEQ_WE over the pins
   * - MARGIN
     - input
     - multiplies the reference by MARGIN_FACTOR
   * - SEQ_SL, SEQ_SLB, SEQ_WDATA [39:0], SEQ_WE
     - input
     - sequencer side of the TEST selection
   * - MISS
     - output
     - high when a conducting branch beats the reference

Every parameter has a default taken from the typical corner, so the model runs
with none given. SEED = 0 gives the nominal row. Any other seed draws each of
the 40 branch currents, the leakage, the reference and the mirror ratio once
from their sigmas, with a fixed sequence for that seed.

Miss delay
----------

A miss at position k rises after the sum of four stages, times in ns, currents
in uA and capacitances in fF.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Stage
     - Equation
     - What it stands for
   * - clock and search line
     - T_CLOCK + max(T_SEARCH + k T_CLOCK_PER_BIT, T_PRESET)
     - the clock driver, then the later of the search line at 50 % and the
       release of the FOOT preset
   * - foot
     - sqrt(2 C_FOOT C_GATE V_GATE / (GM_LOOP I)) + k T_FOOT_PER_BIT
     - FOOT integrates the branch current I, and the amplifier's current into
       G integrates FOOT's rise, until G reaches the mirror's conduction level
   * - comparison
     - ramp of the mirror output to MIRROR_RATIO SATURATION_GAIN I over
       T_RAMP, then the charge C_X (VDD - V_SWITCH) less the reference
     - X falls once the mirrored current beats the reference (doubled with
       MARGIN) and has fallen far enough at the MISS gate's switching point
   * - MISS gate
     - T_MISS
     - X at the switching point to MISS at 50 %

I is the sum of the conducting branches and the full-match leakage. The wires
along the row are lumped capacitances in the netlists, so no block run
measures a position term, and T_CLOCK_PER_BIT and T_FOOT_PER_BIT are 0. The
near-end and far-end delays of the nominal row are then equal, and the
positions differ only by their drawn mismatch.

Characterisation
----------------

``python3 -m model.characterise`` runs as a command bench once per corner. It
writes its own decks into the run folder, each including $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the sense is the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Content
     - Parameters
   * - sense_dc
     - sense with its row held through an open word line, clock high
     - I_REF (X at half supply, G held low), I_LEAK (full match), the DC
       transfer of G against a current into FOOT
   * - sense_ac
     - the same, each node on its own source at 10 MHz
     - C_FOOT, C_GATE, the clock pin loads, V_SWITCH from a DC sweep of X
   * - drivers
     - clock driver, 40 search drivers, the cell row and the neighbour rows,
       the sense's clock pins as their measured capacitance
     - T_CLOCK, T_SEARCH and the edge times for the loop deck
   * - loop
     - sense and row through one precharge and one bit-39 miss, clock and
       search lines shaped as the drivers'
     - T_PRESET, the branch current I_BRANCH (G read through the DC
       transfer), T_RAMP, V_GATE and GM_LOOP
   * - mirror_device
     - one device of Xmirror_in's size, saturated at half supply
     - SATURATION_GAIN, the saturated output over the input at the loop
       threshold, for the same G
   * - compare
     - sense alone, G held low, a current step at the mirror drain
     - C_X from the charge to V_SWITCH, T_MISS
   * - mismatch_1 to 8
     - sense_dc with the kit's mismatch sections, seeds 1 to 8
     - SIGMA_BRANCH, SIGMA_LEAK, SIGMA_REF, SIGMA_MIRROR

The main mirror's ratio (MIRROR_RATIO = 4) and MARGIN's factor
(MARGIN_FACTOR = 2) are the design's values, because no block run measures
them. Note that the mirror output is never measured, so a mirror drawn away
from its ratio moves the transistor delay and not the model's.

The command then runs the model in Icarus (model/mudtagmatch_model_tb.sv) for
every single-bit miss on the nominal row and 16 seeds, checks that the
nominal far-end delay equals the fitted sum, and simulates the whole row's
far-end miss delay on transistors as the miss_delay bench does. It prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - delay_error_pct
     - model far-end delay against the transistor far-end delay, in percent,
       absolute (the model_agreement row)
   * - far_delay_ns, near_delay_ns
     - nominal model, bit 39 and bit 0
   * - transistor_delay_ns
     - whole row on transistors, bit 39, worse of both stored values; not
       printed when MISS does not rise in the cycle of either search, and
       delay_error_pct is then 100, the limit of the error as the transistor
       delay grows without bound
   * - delay_spread_ns, worst_delay_ns
     - far-end spread over the seeds, and the slowest position of any seed
   * - far_margin_delay_ns
     - nominal model, bit 39, MARGIN high
   * - branch_ua, branch_dc_ua, reference_ua, leak_na
     - branch current in the loop run and at DC, reference, full-match leakage
   * - branch_over_ref, ref_over_leak
     - the current ratios of the fitted model

model_delay.csv in the run folder holds the delay of every seed and position.
``make model-plot`` draws it from the last ``signoff run`` (MODEL_CORNER=ss_hot by
default, matplotlib needed). A run fails when a deck fails, a figure or a
table cannot be read, a fit leaves its range, or the model bench reports a
missed or a spurious MISS.

Results
-------

Each corner comes from the model bench of the CI sign-off run of commit
6418f58, the sense extracted from its drawn layout and the rest of the row on
its schematic, with the mirror gain of 8 that the model takes as
MIRROR_RATIO. Delays are CLK at 50 % to MISS at 50 % for the miss at bit 39.
The spread is over the 16 mismatch seeds, and the row's limit on the error is
the specification's 15 %.

.. list-table::
   :header-rows: 1
   :widths: 12 13 14 11 12 13 13 12

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - Error (%)
     - Spread (ns)
     - MARGIN high (ns)
     - Branch over reference
     - Command (s)
   * - tt
     - 0.768
     - 0.851
     - 9.7
     - 0.033
     - 0.792
     - 3.3
     - 192
   * - ss_hot
     - 1.113
     - 1.214
     - 8.3
     - 0.051
     - 1.142
     - 3.2
     - 170
   * - ff_hot
     - 0.592
     - 0.680
     - 13.0
     - 0.024
     - 0.612
     - 3.3
     - 154
   * - sf_cold
     - 0.987
     - 1.101
     - 10.4
     - 0.051
     - 1.024
     - 2.4
     - 178
   * - fs_hot
     - 0.662
     - 0.749
     - 11.6
     - 0.024
     - 0.680
     - 3.9
     - 170

The whole-row run takes about half of each command's time.

Planted fault
-------------

tests/faults/mirror_out_half.patch draws the eight main mirror outputs at
half their width in the schematic and in the layout script, a mirror gain of
4 where the model keeps 8. The [[fault]] entry mirror_out_half expects the
model_agreement row to fail.

The patched copy of the tree of commit bd9a6b6 was run with signoff sim
(schematic cells, extracted sense) at tt and ss_hot; the other three corners
were not run for this design. The model's far-end delay moves by 3 to 4 %
from the good design's (0.768 and 1.113 ns), and the transistor delay grows
by 12 to 16 % (from 0.851 and 1.214 ns; model bench, signoff sim of the tree
of bd9a6b6 without the patch). The whole-row miss
at sf_cold, from the miss_delay bench of the same copy, rises from 1.102 to
1.235 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 20 34 30

   * - Corner
     - Model (ns)
     - Transistors (ns)
     - Error (%)
   * - tt
     - 0.735
     - 0.957
     - 23.2
   * - ss_hot
     - 1.074
     - 1.406
     - 23.6

Limits of the model
-------------------

The reference is the DC one with the clock held high. The clocked reference
is 0.99 to 1.14 times it (reference_clocked row, signoff sim of the tree of
commit bd9a6b6). The sigmas
come from 8 samples, so they are known to about a quarter of their value.
SATURATION_GAIN comes from a device of the mirror input's size alone, not from
the drawn mirror.
