Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

Passive diode mirror at the foot
--------------------------------

A diode-connected NMOS on the single 100 fF foot line was the first input
stage. With one far-end branch conducting, X fell only to 0.86 V within the
evaluation at ss_hot, so MISS never rose, and at tt MISS rose 1.75 ns after the
clock (stand-in row, ideal search-line edges). The cause is the diode's
swing: it needs about 0.3 V more on FOOT to pass a branch current than to pass
the full-match leakage, and the branch must charge the whole foot line and the
mirror gates by that much. A 2/0.5 diode sat at 0.41 V with 9 uA at tt, where
the branch itself is cut to the same current. The stage was replaced by the
regulated input below.

Segmented passive foot
----------------------

Splitting FOOT into eight segments of five cells, each with its own diode and
mirror output, cut the time to 5 uA of mirror output to 0.86 ns after the
clock at ss_hot, still about 0.3 ns over the budget once the clock buffer and
the MISS inverter are added, and it needs eight clocked feet and eight mirror
inputs. It was dropped for the regulated input.

Clock kick at the start of evaluation
-------------------------------------

The first regulated input released the FOOT and MI presets with CLKB. The
clocked foot's channel charge then lifted MI by about 60 mV at the clock edge,
above the amplifier threshold, and MISS rose in full matches at tt and
ff_hot. The presets are now released by PRESET, CLK delayed by three
inverters, so the kick and the amplifier wake-up are absorbed first.

Amplifier threshold and loads
-----------------------------

With a 1.25:1 input pair the threshold was under 20 mV and search-line
coupling into FOOT fired the loop in full matches. With a 0.5 um NMOS mirror
load the pair device on the MI side sat in triode, G rested at 0.36 V with MI
at VSS, and the mirror conducted a standing current. The fix is a 2:1 pair
(threshold near 50 mV) and 2 um loads.

Regulation loop overshoot
-------------------------

The stability bench showed 97 % overshoot of the mirrored current after a
20 uA step into FOOT at tt, with an 8:1 mirror over the G diode. A 4:1 mirror
gave 44 %, and the 2:1 mirror now used gives 12 % at tt and 5 % at ss_hot
(stability bench, one run each).

Supply net named like the supply parameter
------------------------------------------

Inside a subcircuit two levels down, ngspice replaced the node VDD by the
bench parameter vdd, so every PMOS source in the row hung on a dead node and
the internal clock rose to 0.13 V. The netlists name the supply VPWR, and the
benches name their top-level supply node VPWR too.

Internal clock shorted to the pin
---------------------------------

The first top netlist named the buffered clock clk next to the pin CLK (and
test next to TEST). SPICE names are case-insensitive, so the clock driver's
output drove the pin. The internal nets are now clk_row, test_row and so on,
and a script check found no other pair of names that differ only in case.

Miss delay at ss_hot
--------------------

The far-end miss delay is 1.90 ns at ss_hot on the schematic (miss_delay
bench), against 1.2 ns. The headroom bench shows FOOT at 0.23 V when MISS
rises, 0.66 ns from the clock edge to FOOT at 0.1 V, and the amplifier output
G rising slowly, because its tail gives only a few microamperes at 1.08 V. The
row stays open.

Held reference pumped above its DC level
----------------------------------------

In clocked operation the held replica gate climbs well above its DC value.
On a stand-in row with ideal search-line edges, after 16 cycles at tt, the
replica gate RG sat at 0.37 V and the return-mirror gate at 0.56 V, where the
DC discrimination bench puts RG near 0.1 V. The reference is then tens of
times the DC figure, so it slows every miss, and with MARGIN high at tt a
single-bit miss was not detected within the evaluation (inputs bench, cycle 9).
A passive diode in place of the replica amplifier still left RG at 0.30 V, so
the amplifier is not the cause. The likely cause is the switched common
source of the replica devices: it floats up while CLK is low, couples RG up
through about 16 fF of gate-source capacitance, and is reset in every
evaluation. The fix is open and the rows it affects stand in signoff/pending.

Late MISS at ss_hot
-------------------

At ss_hot MISS rises about 1.9 ns after the clock edge, at the falling edge
where the bench latch samples, so the latch holds 0 and MISS is still high in
precharge (inputs bench at ss_hot, nine errors). This is the miss-delay
shortfall above, seen as function errors.

Stability bench reading
-----------------------

With the row's data set by .nodeset, the step response read 12 % overshoot at
tt and 5 % at ss_hot. Once the bench held the row through an open word line,
it read no overshoot at any corner, with the mirrored current still moving at
the end of the window. The bench shows no ringing, but it does not show a
settled loop, and a loop-gain run stays open.
