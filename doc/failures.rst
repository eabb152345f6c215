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

The far-end miss delay was 1.90 ns at ss_hot on the schematic (miss_delay
bench), against 1.2 ns. The waveforms showed MI rising to 0.2 V while G rose
at about 0.3 V/ns, because the tail (a 1/0.5 PMOS switched by CLKB) gave only a
few microamperes at 1.08 V. The tail is now a current source mirrored from a
clocked rhigh bias. The steps that followed are the entries below.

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
evaluation. The sources are now tied to VSS, the replica foot and mirror chain
run continuously, and only the held gate is sampled, so the cause is gone.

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

Tail current from the bias alone
--------------------------------

With the tail mirrored four times from a sampled bias, G still rose at only
0.45 V/ns at ss_hot and the miss delay was 1.87 ns. The PMOS sample switch of
the first bias could not pass the 0.42 V diode level, and the sampled VBP then
took several cycles to settle from VPWR. VBP is now held at VSS in precharge,
so the diode lifts it with a large current at the clock edge and the tail
starts strong.

Pair in strong inversion
------------------------

With 2.4/0.26 and 1.2/0.26 pair devices and a 60 uA tail, both pair devices
ran in moderate to strong inversion, 0.1 V on MI steered only about 8% of the
tail into G, and the delay stayed near 1.8 ns. Pair devices of 19.2/0.5 and
then 9.6/0.5 stay in weak inversion and brought the delay to 1.2 to 1.3 ns
(miss_delay bench, ss_hot, one run each).

Loads that cut off the pair at the fast corner
----------------------------------------------

With 2/0.26 NMOS loads and the larger tail, the load diode rose to 0.4 V at
ff_hot, the MI-side pair device left saturation, and G stood at 0.28 V with
no current into FOOT. The idle mirror output came to 0.2 to 0.6 of the
reference (discrimination bench, 30 samples). Wider loads of 8/0.5 cured it.

Reference spread at the slow corner
-----------------------------------

The replica was regulated at the pair's ratio threshold, which the operating
points put at 1 to 13 mV, at or below kT/q. The replica input device then ran
in triode, its outputs copied 9 to 111 times its current, and a millivolt of
amplifier offset moved the reference by 5 to 16% (read from operating-point
runs at ff_hot, ss_hot and tt). The reference at ss_hot spread from 0.4 to
2.5 uA over 30 samples. A 4/1 replica mirror made it worse (3.7 to 12.7 uA).
Both loops now regulate to one threshold VTH, about 45 to 60 mV, set by an
rppd resistor under the bias resistor, and the reference at ss_hot spreads
from 1.6 to 1.8 uA (discrimination bench, 30 samples).

A bias floor in the reference
-----------------------------

At the cold and slow corners the leakage replica gives a reference that is
small and spreads with the amplifier offsets. A PMOS floor from the held bias
was added to the reference and to the MARGIN output. At ff_hot it is about a
quarter of the reference, so the replica part stays above half.

Clocked reference away from its DC value
----------------------------------------

The clocked-reference bench read 0.2 to 3 times the DC reference while the
design went through these states: VBP and the floor rising through each
evaluation, RGA collapsing to VSS in precharge and sharing its charge with RG
when the sample switch closed, the return-mirror diode reset to VPWR in each
precharge, and the replica input kicked by the replica tail waking. The fixes
taken were a held VHOLD for the floor and the replica tail, a late SAMPLE
clock, a continuous replica chain and the shared threshold. The row is met at
ff_hot and still open at the other corners (signoff/pending).

Preset delay
------------

Gates of 1 um in the preset delay chain released FOOT, MI and G about 1 ns
after the clock edge at ss_hot, and MISS never rose within the evaluation.
Gates of 0.35 um still cost 0.3 ns. The chain was given 0.2 um gates, and a
NAND with CLK sets PRESET again as soon as CLK falls.

Preset release with the drawn wires
-----------------------------------

In the first drawn sense, the preset chain and G carried 20 to 30 fF of wire
each, and in the row at ss_hot PRESET did not fall within the evaluation. The
wires were shortened (G from 25.6 to 9.5 fF, X from 26.5 to 6.3 fF, each
delay node to under 3.5 fF), and the far-end miss delay at ss_hot came to
2.05 ns against 1.32 ns on the schematic (miss_delay bench). The waveforms
showed PRESET falling 0.58 ns after clk_row instead of 0.29 ns, because the
chain's 0.15 um NMOS and 0.3/0.2 PMOS, sized for gate loads alone, now drove
about 3 fF of wire each, and the 0.6 um NAND stack drove 6.5 fF on PRESET.
Doubling those devices at their 0.2 um lengths left 1.74 ns. The delay stages
are now 0.3/0.13 and 0.6/0.13 and the NAND stack 1.2 um, so the release comes
0.30 ns after clk_row at ss_hot and 0.13 ns at ff_hot, as on the schematic
before. The extracted delay was then 1.69 ns, with the sampling fault
described below still in place.

MISS left high in precharge with the drawn sense
------------------------------------------------

With the sense extracted, MISS was still at 0.13 to 0.15 V 0.5 ns after the
falling edge in every miss cycle at ss_hot, above a tenth of VDD, so the
inputs, function and restart benches counted each miss as an error (64
errors in the function bench). The 0.5 um clock NMOS of the MISS gate pulled
down 4.5 fF of drawn wire and the 5 fF output load alone, after CLKB had
risen 0.2 ns behind CLK. It is now 1 um, and the inputs bench at ss_hot shows
no MISS in precharge above 6 mV.

Sampling lost at the slow corners in the drawn sense
----------------------------------------------------

In the drawn sense sample_delay_b carries about 3 fF of wire, and the
0.15/8 NMOS pulled it down so slowly that SAMPLE never rose within the
evaluation at ss_hot (sample_delay_b was still at 0.8 V when CLK fell). The
held reference then kept the value of the operating point. The clocked
benches, which start from that point, passed, but restart_high at ss_hot and
sf_cold found no correct result in 29 cycles, and the 1.69 ns miss delay of
that layout was measured with a reference that never moved. A 0.15/2.5
device gave SAMPLE from 1.89 to 2.60 ns at ss_hot, and the miss delay rose to
1.88 ns, because the bias then ran 0.6 ns into precharge and VTH started each
evaluation higher. A NOR with CLKB that ends the sample with the clock gave
1.75 ns on a hand-edited netlist, but the layout script found no room for its
trunk. The sense now has a 0.15/1.8 device with a 1 um pull-up and a 0.5 um
inverter NMOS: SAMPLE is high from 1.62 to 2.39 ns at ss_hot and from 0.79 to
2.19 ns at ff_hot, and the extracted miss delay at ss_hot is 1.81 ns
(miss_delay bench).

Faster tail and wider G diode
-----------------------------

Two changes were tried on the extracted sense at ss_hot and the fast corners,
before the sampling was restored, and not kept. A 16/0.5 main tail in place
of 12/0.5 cut the far-end miss delay only from 1.69 to 1.67 ns (miss_delay
bench), so G is not held back by the tail current. A 1.5/0.26 G diode in place of 1/0.26 cut the overshoot of
the 19 uA step from 22.9 to 11.6 % at fs_hot (stability bench), but the miss
delay rose to 1.82 ns, and the idle mirror output at ff_hot did not move
(discrimination bench, three samples).

Lower loop threshold
--------------------

With sampling restored the far-end miss at ss_hot came at 1.81 ns on the
extracted sense, and the latch at the falling edge missed every miss at
ss_hot. The rppd resistor under the bias was shortened from 11.4 to 8.5 and
7 um, which lowers VTH and lets G rise earlier. The delay fell to 1.73 and
1.69 ns, but the MARGIN-high miss at ss_hot was still late (inputs bench),
the noise-margin peak at ff_hot rose to 0.175 V and then to a full false miss
(1.34 V), and the idle mirror output at ff_hot rose from about 0.08 to 0.12
and 0.16 of the reference (discrimination bench, six samples). The
11.4 um resistor was kept.

Mirror gain of two
------------------

To speed the fall of X, the main mirror output was doubled (4 um with a 2 um
cascode) and the replica chain and floors were doubled with it, so that the
ratios stay put. At ss_hot the branch ratio held (12 or more over 30 samples),
but at ff_hot the idle mirror current came to 0.137 of the reference, mean plus
three sigma, against 0.1, and the leakage ratio fell to 3.9, because the
reference rose only to 9 to 11 uA while the standing mirror current doubled
(discrimination bench, 30 samples each). The gain of one was kept.

Bias current in precharge
-------------------------

The first clocked bias reset VBP to VSS while the 1/0.5 diode was still tied
to VPWR, so 25 to 55 uA flowed through the diode and the reset device during
every precharge and the whole clock stop (design review of the revised sense,
operating-point runs). A head switch now opens the branch before VBP is reset.

MISS high in precharge at the slow corners
------------------------------------------

At ss_hot and sf_cold MISS was still at 0.2 to 1.1 V 0.5 ns after CLK fell,
because G had to be cleared and X recharged before the MISS inverter could
switch (inputs bench). MISS is now a NOR of X and CLKB, so it falls with the
clock, and the hold device then lets X go.

Standby bench from an undefined held state
------------------------------------------

The standby bench read 56 uA at ff_hot, most of it the bias current in
precharge above. The bench also started from an operating point with CLK low,
where the held nodes float and the solver places them freely, so it could not
show the replica's own standby current. The clocked benches and the standby
bench now start with CLK high, so the operating point has the held reference
at its settled level, and the standby bench stops the clock at 1 ns.

Foot preset to the loop threshold and a G preset level
------------------------------------------------------

To shorten the G swing after the preset, FOOT and MI were preset to VTH
instead of VSS, and G through its preset switch to a diode-connected twin of
the mirror fed from the bias by a 0.15/1.5 or 0.15/3 PMOS that runs while CLK
is high. The far-end miss delay at ss_hot fell from 1.20 to 1.12 ns on the
schematic sense, with either source (miss_delay bench, schematic, one run
each). The waveforms showed the preset level reaching only 0.2 V 1.4 ns after
the clock: a source of a few hundred nanoamperes cannot lift G's 20 fF within
the 0.3 ns preset window, and one strong enough to do so would leave a
branch-level current in the mirror in every full match. The gain came from
FOOT and MI starting at VTH, and FOOT reached 0.1 V only 0.03 ns earlier. It
was not kept: 0.08 ns closes no row, and the full-match benches were not run
on it.

Smaller tail and a tail stopped by MISS
---------------------------------------

Two ways to bring the sense's power down were run on the schematic sense at
tt (power bench) and ss_hot (miss_delay bench), one run each. Against 0.482 mW
(sense 0.144 mW) and 1.20 ns: a 6/0.5 main tail gave 0.439 mW (sense 0.102)
and 1.39 ns; a 2 um PMOS gated by MISS in series with the tail switch gave
0.432 mW (sense 0.096) and 1.41 ns, because the series device takes the
tail's headroom at 1.08 V. With both series devices at 4 um the delay cost
fell to 0.04 ns (1.29 against 1.25 ns with the 1.2 um G diode below) and the
power to 0.450 mW (sense 0.113). None
reaches 0.4 mW: the search lines alone draw 0.26 mW, so the sense and the
clock must share 0.14 mW, and every microampere taken from the tail lengthens
the miss delay, which is already over its limit. None was kept.

Wider G diode
-------------

The 19 uA step into FOOT overshot by 22.8 % at fs_hot and 21.6 % at ff_hot on
the extracted sense with the 1/0.26 G diode (stability bench). A 1.2/0.26
diode gave 18.0 % at fs_hot and 17.4 % at ff_hot, but in the whole sign-off
run with it the extracted far-end miss delay at ss_hot rose from 1.81 to
1.88 ns, the function errors at ss_hot from 22 to 73, and restart_low at
sf_cold found a miss latched late in cycles 14 and 16, while the replica foot
charged by the restart was still lifting the reference (restart_low 17 and
restart_high 5 at sf_cold, against 0 and 3 with the 1/0.26 diode in the same
benches). With the 1.5/0.26 diode above, this is the third diode that trades
the overshoot against the slow corners. The 1/0.26 diode was kept, and
loop_overshoot stands open.

MARGIN ratio spread
-------------------

Over 30 samples the MARGIN ratio of the extracted sense spread with a sigma
of 0.037 at tt, so mean less and plus three sigma fell at 1.884 and 2.108,
outside 1.9 to 2.1. On the schematic sense, return-mirror outputs of 4/2 in
place of 2/1 left the spread where it was (sigma 0.0277 both), while the two
bias floors at 0.8/2 in place of 0.4/1, the same ratio at four times the
area, brought it to 0.0135: the floors set the spread. With the larger floors
drawn, the extracted sense gives 1.962 to 2.039 at tt and at least 1.951 and
at most 2.049 at every corner (discrimination bench, 30 samples each). Kept.

Sequencer leakage in standby
----------------------------

With the routed sequencer on the kit's cell SPICE added to the standby bench,
held in reset by TEST low, the standby current at ff_hot rose from 2.04 to
6.47 uA, against 3 uA (standby bench, one run). The plan gave the sequencer
about 60 cells and 0.5 uA. The routed netlist has 238 cells, and 122 of them
are the output drivers that its 123 ports need, because every port takes its
own buffer and the synthesis shares each pattern bit among many ports. The
cells leak about 19 nA each at ff, 1.32 V and 110 C.

A flow run without the port drivers (DONT_BUFFER_PORTS) gave 117 cells and
cut the slow Liberty's leakage from 0.214 to 0.126 uW, which scaled from the
4.4 uA above still leaves about 2.6 uA for the sequencer, and it showed a hold
slack of -0.070 ns at the MISS latch at the slow corner; it was not kept.

The sequencer now sits on a rail of its own, VSEQ, which a 40/0.13 PMOS
header (cells/sequencer_switch.spice) joins to VPWR only while TEST is high,
with a 30 x 30 um MIM reservoir on it. In standby the sequencer leaks through
the off header, and the standby bench reads 2.43 uA at ff_hot (signoff sim,
one run). The first cut of the switch released the sequencer's reset (its
TEST input) 0.6 ns after TEST rose, while VSEQ was still at 0.8 V at ss_hot:
the flops came up in any state, SEQ_* and PASS rose to 0.9 V before the
reset took hold, and the self-test bench read PASS at 0.87 VDD before the
end. Two 1.5 um long inverter stages now hold the reset 1.7 ns (ff_hot) to
2.7 ns (ss_hot) past TEST, after VSEQ has reached 95 % (0.7 to 1.6 ns), and a
clamp holds PASS at VSS until the reset is released. With a 1 um clamp PASS
still reached 0.105 VDD for 0.3 ns at ff_hot; a 3 um clamp on the slow chain's
own node lengthened the delay to 3.3 ns at ss_hot, leaving 0.5 ns to the
clock edge, so the 3 um clamp now has an inverter of its own after TEST_SEQ.
The self-test now raises TEST 0.2 ns after a clock rise, and its first cycle
is the next rise. PASS then rose at the end at every corner and stayed under
0.035 VDD before it (self_test bench, signoff sim at each corner), and the
idle sequencer's share of the power at tt fell from 0.008 mW to 2.4 nW. VSEQ
droops to 0.999 V at ss_hot and 1.196 V at ff_hot at the clock edges through
the test; the sequencer's flow times it at the nominal supply with a 5 %
derate, so the droop is covered only by the self-test on transistors.

Halved input pair
-----------------

The main pair was cut to 4.8/0.5 to take drain capacitance off G. At the
tail current it then left weak inversion, and with MI 0.15 V above VTH the
MI-side device still carried about 30 % of the tail at ss_hot, which the load
mirror took back out of G. The far-end miss took 1.827 ns (miss_delay bench,
ss_hot, drawn). The 9.6/0.5 pair is kept. A 19.2/0.5 pair was no better
(1.868 ns, same bench), because its drains add more to G than its steering
gains.

Six-times tail
--------------

A 6/0.5 tail, half the old one, gave only 27 uA at ss_hot, and about 10 uA of
it reached G, whose load is about 50 fF with the gain of 4. G rose at
0.2 V/ns and the far-end miss took 1.907 ns (miss_delay bench, ss_hot,
drawn). The tail is back at 12/0.5, which gives 1.710 ns.

Narrow mirror
-------------

A 1/0.26 mirror input with four 1/0.26 outputs halves the gate load on G, but
G must then rise further to carry the branch at VTH, and the outputs sink
less from X. The far-end miss took 1.821 ns against 1.710 ns with 2/0.26
devices (miss_delay bench, ss_hot, drawn). The 2/0.26 devices are kept, which
also keeps the headroom bench's one-finger observer at half the mirror input.

Clocked foot under the mirror outputs
-------------------------------------

With the outputs' foot on CLK, mirror_source floated up to 0.11 to 0.14 V in
precharge, and its fall at the clock edge pulled G and VPRE down by about
50 mV through the output gates, on top of the amplifier's own pull-down. The
foot now takes the running signal of the stop detector, so it opens only in
a clock stop. The far-end miss moved from 1.710 to 1.724 ns (miss_delay
bench, ss_hot, drawn), within the run-to-run spread of the layout, and the
outputs now conduct about a third of the reference through X's precharge
device in each precharge phase.

Far-end miss still over its limit
---------------------------------

With G preset to VPRE, the quiet edge and the gain of 4, and a 12/0.5 tail,
the far-end miss at ss_hot was 1.565 ns on the drawn core, against 1.2 ns,
and the loop speed 0.905 ns against 0.3 ns (miss_delay and headroom benches,
ss_hot, drawn). The amplifier lifts G at about 0.25 V/ns: the 9.6/0.5 pair
sits in moderate inversion at the tail current, so even with MI 0.1 V above
VTH a third of the tail returns through the load mirror, and G carries about
50 fF (12.3 fF of it wire, five mirror gates). With the reference cascodes
added the miss came to 1.634 ns, because the held VBP rises from 0.25 to
0.44 V through the evaluation and the 12/0.5 tail then gives G only about
16 uA. A 24/0.5 tail behind a 4 um switch brought it to 1.416 ns (1.446 ns
with the held match-line precharge and the layout that carries it), at a
noise-case MISS peak of 0.073 to 0.092 V at ff_hot, and it gave 0 errors in
the function bench at every corner. It was not kept: in the discrimination
bench at ff_hot the mirror output with no match-line current rose to 0.31 to
0.93 of the reference over 30 samples, and the reference over the full-match
leakage fell to 0.56 (mean less three sigma, against 2; sign-off run of
69067be). The larger tail lifts the loads' node until the MI-side pair
device leaves saturation, as the first cut's 2/0.26 loads did. 8/0.26 loads
brought the ratio back only to 1.22 and the idle output to 0.31. The 12/0.5
tail stays, at 1.657 ns, with the leakage ratio at 3.91 and the idle output
at 0.135 (discrimination bench, ff_hot, 30 samples, drawn). A faster loop
needs either much less capacitance on G or an amplifier that steers its
whole tail with tens of millivolts on MI.

Tail mirrored 48 times
----------------------

A 24/0.5 tail on a 0.5/0.5 bias diode took the far-end miss at ss_hot to
1.286 ns on the drawn core, but the noise case at ff_hot became a false miss
in every full match (MISS 1.354 V, noise_margin bench, drawn). The tail's
wake-up at the clock edge charges the load diode's node from about 0.2 to
0.45 V, and until the load mirror follows, the VTH side's current runs into
G and lifts it some 0.1 V above VPRE, far enough that the gain-4 output beats
the reference.

Held threshold
--------------

VTH is held on its 64 um^2 MIM while the bias branch is open, but the pairs'
gates still couple it to the tails. When the tails stop at the falling edge
VTH drops from about 0.09 V to 0.04 to 0.06 V at ff_hot, and the bias branch
takes some 0.5 ns of the next evaluation to restore it (noise_margin bench,
ff_hot, drawn). In the noise case the tail's wake-up then lifts G about 48 mV
above VPRE some 0.5 ns after the edge, before the load mirror has caught up,
and X dips to 1.152 V, 0.168 V under VDD, although MISS stays at 0.023 V. A
larger hold capacitor, or a pair whose tail runs into a dump instead of
stopping, would keep VTH still.
Clocked sinks in the reference bias
-----------------------------------

The first reference bias branch switched its two 0.15/8 NMOS sinks with CLK
on their gates. At ff_hot on the schematic sense (reference bench) the gate
charge of the long devices kicked the floor bias to 1.87 V and VCAS to 1.06 V
at each rising edge and pulled both under VSS at each falling edge, and the
sample window, which outlasts the rising edge of BIAS_OFF by a gate delay,
carried the low floor bias onto VHOLD, so VHOLD sat at 0.39 V against 0.59 V
settled. The sinks now keep their gates on VPWR, and minimum NMOS switches on
CLK join them to the bias nodes.

With the switches at the VSS end of the sinks, the channel of each sink
stayed on the bias node through precharge and took its charge, so the floor
bias fell from 0.59 to 0.29 V and VCAS from 0.62 to 0.33 V in every
precharge at ff_hot. The switches now sit between the bias nodes and the
sinks. The floor bias still loses about 0.1 V to the sink's drain at each
rising edge on the drawn sense and recovers within 1 ns, but VHOLD is only
joined to it late in the evaluation, and it holds within 15 mV of its DC
value at ss_hot, tt and ff_hot.

Reference devices in the logic rows
-----------------------------------

The four-finger 3.2/2 floors and the 0.15/8 sinks first went into the logic
rows, which grew to 58 um, and KLayout found LU.a and LU.b violations in the
middle of the cell. The floors, the bias diodes and their head now have a row
of their own (reference), the sinks share the loads row, and the sink switches
went into the logic row once the loads row reached 40.5 um and the project's
rule script found four LU.b violations at x = 20.7 um.

Replica tail four times wider
-----------------------------

In clocked use the held replica gate RG sits well above its DC value
(0.10 against 0.056 V at ff_hot on the schematic, 0.20 to 0.25 against
0.042 V at tt drawn), because the replica amplifier drives RG upward through
the sample window while its diode load is still settling from precharge. A
2/0.5 replica tail in place of 0.5/0.5 was run once at ff_hot on the
schematic sense (reference bench): the clocked RG rose to 0.12 V and the DC
one to 0.075 V, so the replica part moved further from its DC value. A
replica tail left on through precharge, run once at tt on the extracted
sense, left the clocked RG at 0.20 to 0.27 V. A 0.3/0.13 NMOS on CLK between
the replica load diode and the gates of both loads, so that the loads keep
their bias through precharge, was run once at ff_hot and tt on the schematic
sense: the clocked RG came to 0.089 to 0.095 V at ff_hot (DC 0.057 V) and
stayed at 0.21 V at tt (DC 0.053 V). At tt and in DC the replica amplifier
is at the bottom of its range, with RMI 25 mV under VTH, so the DC replica
part there is set by that limit and not by the bank's leakage. None of these
was kept, and the reference_clocked row stays open.
Match-line precharge released with the clock
--------------------------------------------

The 1 um match-line precharge took CLK on its gate, so ML floated from the
clock edge on. In every full match the forty rising search lines then lifted
it through the search devices' gate overlap, to 1.607 V at ff_hot (noise_margin
bench, extracted sense), 43 mV under the 1.65 V that the kit's process
specification allows across the thin oxide. The precharge now takes its own
delayed copy of the clock, so ML is held through the search-line edge.

Tried on a copy of the extracted netlist at ff_hot, a release about 0.2 ns
after CLK (a 0.15/0.5 NMOS in the first delay stage) came while the lines
were still rising, and ML was left floating at 1.46 V. With a 0.15/1.2 NMOS
the release came after the edge, but the 1 um device could not hold ML
against the coupling, which still reached 1.47 V during the edge. A 2 um
precharge holds it to 1.43 V.

On the drawn sense the 0.15/1.2 NMOS released ML 0.65 ns after CLK at ff_hot
and 1.3 ns at ss_hot. The miss delay at ss_hot fell from 1.814 to 1.712 ns,
because the far-end branch drew from the held precharge, but the power at tt
rose from 0.522 to 0.539 mW (sense 0.183 to 0.197 mW, clock 0.077 to
0.080 mW). The random tags of the power bench flip about twenty bits, and
every conducting branch draws from the supply until ML is released. A
0.15/0.7 NMOS releases ML at 0.44 and 0.96 ns, with the same 1.43 V peak, a
miss delay of 1.720 ns and 0.536 mW.

In the layout, a logic column of its own for the four delay devices widened
the logic rows, so N+ in the middle of the cell was more than 20 um from the
tie ring (LU.b, two violations). The NMOS placed under the bias floors at the
far end of the row instead gave ml_delay_b and ml_release 17 and 11 fF of
wire, with 2 fF of coupling into VBP and 0.6 fF into VTH. The four devices
now share the precharge's column, with 6 and 4.5 fF of wire.

MARGIN decision at a DC-chosen level
------------------------------------

The margin_threshold bench first held the low line of bit 0 at 0.505 V,
where a DC sweep of the discrimination bench at tt puts the mirrored current
at 1.46 references. In clocked use at tt MISS never rose, with MARGIN low or
high (five errors in ten cycles, extracted sense). The waveforms show the
loop holding MI at VTH and G at 0.36 V, with X falling only 0.11 V within the
evaluation. The net current into X, about 1 uA, cannot slew X (about 20 fF)
to the MISS threshold in the 2 ns phase. At 0.66 V and 0.72 V (5.3 and 7.2
references at DC) MISS still never rose. The clocked decision is therefore
set by a current several times the reference, and MARGIN moves it by one
reference only. The bench now holds the line at 0.78 V (9.1 references at
DC), where MISS rises with MARGIN low and stays low with MARGIN high.

Replica chain running through a clock stop
------------------------------------------

With the replica gain raised from 2 to 8 for the mirror gain of 4, the
replica mirror's eight outputs kept drawing eight copies of the bank leakage
through the return diode while the clock was stopped, and the standby
current at ff_hot rose to 3.045 uA against 3 uA (2.916 uA from 100 ns after
the stop; standby bench, drawn, sign-off run of 69067be). The replica cascode's gate
now takes the stop detector's running signal instead of VPWR, so the chain
stops in a clock stop and return_gate rests on its MIM. Standby fell to
2.378 uA (2.224 uA late).

Clocked reference read with the mirror
--------------------------------------

With G preset to VPRE, the reference bench read the net current into X in a
full match 0.9 ns into the evaluation, and there the main mirror still
carried the lift of G from the clock edge, so the clocked figure came out at
-2.04 to -0.21 times the held one (reference bench, every corner, sign-off
run of 69067be). The bench now holds G at VSS through the same measuring
switch as the DC discrimination bench, so both read the reference alone, and
the clocked reference is 1.18 to 1.21 times the held one at every corner.

Self-test run stopped at sf_cold
--------------------------------

With the revised sense, the self_test bench at sf_cold stopped 0.88 ns into
the run with a timestep too small on the clock driver's inverted clock, at a
100 ps step limit and reltol 1e-3 (CI run of b5dbbf5), so the row had no
figure there. A 50 ps step limit lets it run through: PASS ends at 0.9998
VDD and stays under 0.0023 VDD before (a copy of that run's deck, sf_cold).

VPRE generator's diode as a planted fault
-----------------------------------------

The first planted fault for the preset drew the VPRE generator's diode at
the mirror input's own size (2/0.26 instead of 16/0.26). It raised G before
each rising edge by about 70 mV (0.355 against 0.285 V at ss_hot), but the
amplifier still pulled G down in every full match, so the consecutive_miss
bench gave no wrong result at any corner, the noise case's MISS stayed at
0.020 V at ff_hot, and the only rows it moved (gate_restored, noise_x_drop)
fail already (fault run of the CI run of b5dbbf5, and signoff sim of the
patched copy). The fault was replaced by gate_preset_clock, the preset
switch's gate taken from CLK, which the input_cases row then caught; with
the faster sense it is caught by the gate_restored row instead (entry
"Preset fault no longer caught by the inputs bench" below).

Amplifier too slow for the far-end miss
---------------------------------------

With G preset, the far-end miss still took 1.657 ns at ss_hot on the drawn
core (miss_delay bench, commit 6549aa0). Read from the waveforms, G dipped
30 mV in the first 0.4 ns and then rose at about 0.3 V/ns, because the
9.6/0.5 pair sat in moderate inversion and steered only 28 of its 39 uA to G
with MI 100 mV over VTH, while the load mirror sank the rest from G. An ideal
amplifier of gain 8 on the same drawn netlist gave 0.90 ns, so the comparison
node and MISS gate were not the limit. Each lever was then tried on a copy of
the extracted netlist at ss_hot, with the discrimination bench at ff_hot
beside it:

- a pair four times wider: 1.93 ns, from its drain on G and its gate on VTH;
- a 9.6/0.13 pair: 1.38 ns, with the leakage ratio unchanged;
- with it, a 24/0.5 tail: 1.30 ns, but the leakage ratio fell to 1.8
  (mean less three sigma), because at ff_hot the tail carries 2.8 times its
  ss_hot current and G then rests too high in a full match;
- load mirrors of ratio 0.5 or 0.25 with VTH raised to match: 1.20 to
  1.22 ns, but G could no longer be pulled down at ff_hot (leakage ratio 0.2
  to 0.5);
- a tail boosted by a sensing device on the reference side: no faster,
  because its PMOS mirror started each evaluation fully on;
- a lag on the load mirror's gate: 1.18 ns, but a false miss in the noise
  case at ff_hot (MISS to 0.61 V).

The faster design that followed (commits be9df2e to 8e8bb26) took the
9.6/0.13 pair, a mirror gain of 8 with the reference scaled by a 1/1 return
diode, VTH raised to about 90 mV, 4 um MISS PMOS, a preset at about 0.85 of
the reference, an 8 um tail switch and a 40/0.5 tail with a 450 ohm rppd
resistor at its source, which takes back most of the tail's extra current at
ff_hot, where the bias is largest. It was withdrawn once (commit 60bd289),
for the reason in the entry "MISS held up in precharge by the faster design"
below, and then taken again with the mends in the entries after that one.

Tail switch starved the tail
----------------------------

Redrawn with the 24/0.5 tail, the far-end miss took 1.251 ns at ss_hot,
0.08 ns more than the patched netlist had promised. The 2/0.13 tail switch
dropped about 0.1 V at the tail's current; 8/0.13 gave 1.128 ns on the same
drawn core. The larger switch, though, took the leakage ratio at ff_hot to
0.89 (discrimination bench, drawn), which the degenerated tail above mends.

Threshold resistor beside the clock
-----------------------------------

With VTH raised, the longer rppd resistor no longer fitted its row and was
first drawn in the row of the folded mirror, where its trunk ran 4.3 fF from
CLK. The clock edge then lifted the held VTH from 52 to 70 mV and the
far-end miss took 1.362 ns at ss_hot. Moved to the loads row, where it
coupled to no clocked net, it left VTH at about 53 mV through the edge at
ss_hot.

Leakage ratio and miss delay share the tail
-------------------------------------------

The tail's resistor sets the last trade. At 2/3 um (about 400 ohm) the
far-end miss took 1.185 ns at ss_hot and the leakage ratio at ff_hot was
1.98 (mean less three sigma of 30 samples), under its limit of 2. At 2/3.4
um the patched netlist gave 1.193 ns and 2.26, and at 2/3.8 um 1.201 ns and
2.54. The drawn core took 2/3.4 um.

Loop overshoot with the faster pair
-----------------------------------

The spec stage of a CI run of be9df2e, with the 1/0.26 G diode, read from
its run folders before the run was stopped, gave the far-end miss in
1.193 ns at ss_hot, but the stability bench's mirrored current overshot by
22.1 % at fs_hot and 21.7 % at tt, above the 20 % of the loop_overshoot row,
which the 12/0.5 tail and 9.6/0.5 pair had held (19.8 % at most). The G
diode, the pole that damps the loop, was then made 1.25/0.26: on copies of that
run's decks the overshoot is 18.4 % at tt and 18.9 % at fs_hot, and the
far-end miss 1.207 ns. A 1.5/0.26 diode gave 15.3 and 15.9 % and 1.221 ns.
A higher preset (G diode 1.25/0.26, generator diode 17/0.26) gave 1.200 ns
and, with the tail resistor also cut to 2/3.2 um, 1.190 ns, but that leaves
the leakage ratio at ff_hot near 2.1 and the mirror output at VPRE at 0.93 of
the reference, so neither was taken.

MISS held up in precharge by the faster design
----------------------------------------------

A CI run of 8e8bb26, read from its run folders and stopped before its fault
stage, gave 74 wrong cycles in the function bench at ss_hot, 6 in the inputs
bench and 81 errors in the margin bench, and 17 cycles in both restart
benches there, with 0 at every other corner but 2 cycles of restart_high at
ff_hot. The stopped run of be9df2e gave the same function, inputs and margin
figures. Its post-processing log names the cause:
after every miss MISS stood at 0.25 to 0.26 V in precharge, above the tenth
of the supply that the function row allows, so the latched results were
right but the precharge check failed. The MISS gate's series PMOS had been
doubled to 4 um against the same 1 um clock NMOS, and CLKB also carried the
8 um tail switch; in the waveform at ss_hot MISS stays at the supply until
CLKB has risen, about 0.3 ns after CLK falls, and reaches 0.31 V only 0.5 ns
after it. The reference_clocked row was also missed
at ss_hot (1.27 against 1.25). The far-end miss was 1.207 ns, the leakage
ratio 2.57 and the overshoot 18.9 % at most. No run of the function bench at
ss_hot was made before the whole CI, which was the error in the method: the
design was checked at ss_hot only with the miss_delay, headroom and
discrimination benches. The design was withdrawn so that main stays at the
sense of commit 17114c3, whose CI run passed; a wider clock NMOS in the MISS
gate (2 um or more) and a stronger CLKB driver are the next things to try
with it, each checked with the function bench at ss_hot.

A copy of that run's miss_delay deck at ss_hot, with the MISS gate's clock
NMOS at 2 um instead of 1 um and nothing else changed, brings MISS under a
tenth of the supply 0.5 ns after the falling edge (7 mV, against 0.31 V with
the 1 um device), which is the timing the precharge check needs.

Taken again with that 2 um device on the same drawn core, the inputs bench
and both restart benches at ss_hot gave 0 errors (signoff sim of each,
before the two changes that follow), against 6 and 17 before; its function
bench there was stopped unfinished when the next fault was found. That drawn core, though, still
missed the reference_clocked row (next entry).

Cascode bias kicked by CLKB
---------------------------

The clocked reference was 1.27 times the held one at ss_hot (reference
bench, drawn). Read from the waveforms, VCAS fell from 0.545 to 0.338 V at
each rising clock edge and crept back only towards its held 0.409 V within
the evaluation, and the extraction put the CLKB trunk 6.3 fF from VCAS. With
VCAS low, the reference drains sat 0.15 V under VPWR instead of 0.11 V, and
the floors, which work in triode there at ss_hot, gave some 20 % more current.
VCAS is now one of the nets whose trunks are placed first and kept clear of
other trunks in layout/sense.tcl. The clocked reference is then 0.99 to 1.14
times the held one at the five corners (reference bench, drawn, signoff sim
of each). The far-end miss moved from 1.217 to 1.240 ns at ss_hot with the
new routing; a wider rule that kept six held bias nets (VCAS, VBP, VTH,
VHOLD, RG, VPRE) off six clocked nets' trunks and tracks gave 1.276 ns, and
that rule beside VCAS among the first-placed nets 1.266 ns, so neither was
kept.

MISS late into precharge after the redraw
-----------------------------------------

On the redrawn core both restart benches gave 17 cycles at ss_hot again,
the function bench two errors and the margin bench one: after each miss
MISS stood at 0.109 to 0.123 V 0.5 ns after CLK fell, just above the tenth of the supply that the
precharge check allows (0.108 V). The rising CLKB was the limit: it reached
half the supply only 0.28 ns after CLK, through the clock driver's 3 um
PMOS into about 40 fF, and MISS can fall only once CLKB has risen. The
clock driver's CLKB stage was sized for the 15 fF of the first sense; its
rising-edge devices (the CLKB PMOS and the NMOS before it, both on while the
clock is stopped, so no standby cost) were doubled and made 1.5 times wider,
and MISS then stands at 1.5 mV at that time in the restart_low bench at
ss_hot, with both restart benches at 0 cycles (signoff sim). The falling
CLKB edge, which starts the tail, was also slow (0.33 ns after CLK to half
the supply): tripling the CLKB NMOS and doubling the PMOS before it took the
far-end miss from 1.244 to 1.214 ns at ss_hot on a copy of that miss_delay
deck, and moved the standby current at ff_hot from 2.435 to 2.462 uA and
the noise case's MISS from 0.026 to 0.026 V at ff_hot and 0.023 to 0.022 V
at fs_hot (copies of those decks).

Far-end miss still over its row
-------------------------------

With the changes above, the far-end miss takes 1.214 ns at ss_hot on the
drawn core (miss_delay bench, signoff sim), over the 1.2 ns of its row. Read
from the waveforms, CLKB is down 0.15 ns after CLK, the far search line at
half the supply at 0.31 ns, FOOT starts at 0.4 ns, G then climbs from 0.27
to 0.44 V at about 0.3 V/ns while MI runs up to 0.15 V over a VTH of 53 mV,
X is at half the supply at 1.04 ns and MISS 0.15 ns later. Small changes
tried on copies of that deck each gave a few picoseconds: search-line
drivers 1.5 times wider, 1.211 ns (standby); the CLKI PMOS 1.5 times wider,
1.205 ns (standby); the search drivers' clocked NMOS doubled, 1.213 ns; the
VPRE generator's diode at 17/0.26, 1.208 ns (the mirror output nearer the
reference at VPRE); the MISS gate's X NMOS halved, 1.211 ns; the wider
CLKI PMOS, the 17/0.26 diode and the halved X NMOS together, 1.197 ns. None was kept, because together they meet the row
by 3 ps at one corner while each costs standby current or noise margin, and
the range crossings and mismatch need far more room than that. The loop is
the limit, as the loop_speed row says: the amplifier steers too little of
the tail into G while MI is within a few thermal voltages of VTH.

MARGIN decision level
---------------------

The first CI run of the faster sense taken again (commit 3605439) ended
SIGNOFF FAIL for two reasons. The first: with the low line of bit 0 held at
0.71 V, the margin_threshold bench at tt latched its three MARGIN-high
cycles as misses (margin_decision row, 3 errors), since the mirror gain of 8
and the higher preset move the clocked decision. A new clocked sweep at tt
on copies of that run's deck gave: at 0.68 V the first held cycle, after a
match, is latched as a match; at 0.695 V and above the first MARGIN-high
cycle, after three misses, is latched as a miss; at 0.69 V every cycle is
right. The bench now holds the line at 0.69 V. The window is about 15 mV
wide, against about 60 mV for the sense of commit 17114c3, because at this
level the decision turns on the cycle before.

Preset fault no longer caught by the inputs bench
-------------------------------------------------

The second: the planted fault gate_preset_clock, which drives the switch
from G to VPRE with CLK instead of PRESET, gave 0 input errors at every
corner (fault stage of the same CI run), so the input_cases row no longer
caught it. The 40/0.5 tail overpowers the 1 um switch, so G still rises on a
miss although the switch holds it toward VPRE through the evaluation.
On the patched tree at tt, ss_hot and ff_hot (signoff sim), the consecutive
miss bench still gave every result right, but G stood 0.230, 0.189 and
0.095 V apart before the rising edges after a miss and after a match,
against 0.014, 0.019 and 0.012 V without the patch, and the model's error at
tt stayed at 10.8 %. The fault is now expected to fail the gate_restored
row, which is the row written for the preset.

Write enable released late
--------------------------

With WE and WDATA returning low 0.3 ns before CLK rose, at the late end of
their window, the cycle after a write wrote again at ss_hot. The 1 um NMOS
that pulls WEN down, behind a 0.4 um PMOS in the inverter before it, had
been sized for the rising edge only, and WEN crossed half supply 0.33 ns
after CLK while clk_row rose at 0.14 ns. The word line opened to 1.07 V with
the write drivers still enabled, the word was overwritten with WDATA, and
the four full matches that followed were latched as misses (write_setup
bench, schematic clock driver, extracted sense). At slow_cold the word line
rose to 0.58 V and no cell flipped. No bench had moved WE within 1 ns of the
rise. WEN's NMOS is now 4 um, the PMOS before it 1.5 um and that inverter's
NMOS 1 um, so WEN falls 0.03 ns before CLK at ss_hot. On copies of the
write_setup deck with WE and WDATA settled only 0.2 and 0.1 ns before the
rise, the word line stayed under 5 mV at ss_hot and at slow_cold, and the
write that WE starts 0.3 ns before the rise opens the word line 0.01 ns
later than before. The devices widened are on in standby but the 1 um
NMOS, and the standby current rose by 3 nA to 2.465 uA (CI run of 6418f58).
In that run the far-end miss at ff_hot takes 0.680 ns against 0.674 ns.
Waveforms of copies of the miss_delay deck at ff_hot with either clock
driver show the sense alike up to FOOT, but VHOLD 22 mV higher from the
first precharge on, after slightly different clock edges at the start (WEN
now held more firmly at the CLK edge). VHOLD keeps such an offset for many
cycles, as the next entry explains.

Held floor bias after a long clock stop
---------------------------------------

Every bench started from the operating point with CLK high, where SAMPLE
joins VHOLD to the settled floor bias. After a long clock stop VHOLD sits
near VPWR instead, and at ss_hot it stays there (1.00 V after 20 cycles,
miss_delay_stop bench). Waveforms of the miss_delay and miss_delay_stop
benches at ss_hot show why: SAMPLE reaches only 0.43 V by the falling edge
and peaks at 0.65 V just after it, so the 0.3/0.13 sampling switch barely
conducts, and VHOLD keeps the level that it starts from. From the CLK-high
start that level is the settled one, which hid the fault. With VHOLD near
VPWR the floors and the VPRE generator's floor devices carry nothing, so
VPRE follows G through the preset and G starts each evaluation at about
its last level (0.13 V after a match and 0.22 V after a miss, 50 ps before
the edges, against 0.28 to 0.30 V in the miss_delay bench from the CLK-high
start). The far-end miss then takes 1.365 ns at ss_hot against 1.214 ns,
and the first far-end miss after the stop reaches MISS too late for the
latch (restart_stop bench, 3 cycles at ss_hot, within the 12 that the
restart rows allow). The far-end miss after a stop stands in
signoff/pending, and the sense is unchanged.
