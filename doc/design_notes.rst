Design notes
============

Each note records a failure met while the circuit was built, with its cause and
the fix now in the cells. Figures name the run that showed them. Block benches
run through ``make block BENCH=... CORNER=...``; whole-circuit figures come from
``signoff sim signoff/residue_amp.toml BENCH --corner ...`` on the schematic.
The first part covers the first cut, the second part the second cut.

Cascodes that never conducted
-----------------------------

In the first core run (ideal phases, typical) the C1 nodes fell to 0.16 V while
the outputs stayed at VDD. A 24 um by 0.13 um cascode needs about 0.4 V of gate
drive with its body effect, and the boosted line sat at only 0.6 V. The cascodes
are now 64 um by 0.2 um, whose lower threshold and lower overdrive keep the C1
node near 0.3 V, and the line boost capacitor is 200 fF (beta3 about 0.45).

Too little pair current
-----------------------

With the pair at 20 um by 0.5 um per instance the C1 nodes fell at only
0.8 V/ns, because the gate common mode drops by about 40 mV while C1 falls 0.9 V
(the pair's Cgd charges the floating gates). The instances are now 40 um by
0.25 um, the same gate area with twice the W/L, and the gate boost capacitor is
300 fF.

First detect inverter too slow
------------------------------

A 4 um by 4 um auto-zeroed first inverter tripped 0.3 V of output common mode
late: its Miller capacitance on the sense node cut the coupling from the outputs
by half. A 1 um inverter did not settle within a 0.4 ns zero pulse. The first
inverter is now 2 um by 2 um with 1 um zero switches, the coupling capacitors are
30 fF each, and the zero pulse is 0.5 ns long. The inverter still lags the sense
node by about 160 ps at typical, which is part of the stop latency below.

Stop latency and final common-mode drop
---------------------------------------

At typical the chain from the sense node crossing its trip point to the tail
turning off takes about 0.4 ns, so the outputs fall about 0.28 V past the
threshold. With the boost step on the outputs (about 0.08 V through the cascode
gate capacitance) the final drop is 0.42 V, against about 0.33 V in the architecture.
``ready`` now follows the latch's first node, which saved about 0.17 ns. The
latency keeps the integration time at typical near 2 ns and is the main open
item for the integration row.

Outputs leaking into C1 during the hold
---------------------------------------

The droop bench at fast gave 25 mV. After the stop the cascode line sat at
vcmi, which itself rises by the line's charge, while the C1 nodes sat at about
0.2 V, so the cascodes kept conducting from the outputs into C1. The C1 reset
switches are now gated by the tail, so the C1 nodes return to VDD as soon as the
detect turns the tail off. The cascodes then see a negative gate drive through
the hold. Droop at fast fell to 1.9 mV in that run. With the later phase
generator and the larger Cs it is 6.26 mV in CI, most of it while the outputs
still settle in the first 250 ps after ``ready``, and it stays open.

Cascode line pulled to vcmi instead of ground
---------------------------------------------

Pulling the cascode line to ground at the stop would leave the line to be
recharged from vcmi in every reset, about 0.16 pC, which the replica cannot
supply in its pulse without moving vcmi. The detect therefore connects the line
to vcmi, and ``cm_detect`` has a ``vcmi`` port that the architecture did not list. This
changes the architecture. The line's charge still moves vcmi during the hold, which is
the open item on vcmi below.

Boost onto floating bottom plates
---------------------------------

When the gate boost rose together with amplify, the bottom plates were still
floating because the bootstrapped vcm switches take about 125 ps to turn on.
The gates overshot by about 0.4 V and took 0.25 to 0.7 ns to settle. The phase
generator now raises boost two gate delays after amplify and drops it with
amplify.

Phase generator too slow
------------------------

A first phase generator took 0.8 ns from the clock edge to the boost edge. The
present one opens the top-plate switches with a NOR driven by the clock pin,
feeds the non-overlap NOR pair directly from the loaded outputs, and takes about
0.58 ns to the boost edge at typical.

Pulse widths from a resistor and a capacitor
--------------------------------------------

The bias and zero pulses are timed by poly resistors into 10 fF capacitors, so
that they move less over corners than an inverter line and draw no crowbar
current. The first rhigh delays came out three times longer than R times C, and
rhigh stopped the DC operating point at ss and -40 C (NaN on the clock buffer).
The delays are now rppd, sized from simulation.

Operating point at the slow corner
----------------------------------

At ss, 1.08 V and -40 C the DC operating point of the whole circuit failed in
gmin and source stepping: several nodes are held only by devices that are off.
Every bench runs with ngspice's ``rshunt`` of 100 GOhm from each node to ground,
which draws about 6 nA in all at typical and is included in the idle-current
rows.

vcmi starting point
-------------------

vcmi floats in the DC operating point, because the replica runs only in the bias
pulse. The conversion benches start the reservoir and the gates at 0.24 V with
``.ic`` and discard their first conversions. The start-up bench ramps the supply
instead and shows the real settling.

Noise bench observed where the cascodes are off
-----------------------------------------------

Holding the core at mid-integration and observing the outputs sees almost none
of the pair's noise, because the cascodes are off for most of the window. The
held core now has the cascodes on, so the pair's noise current and the signal
current reach the held outputs by the same path. The first version also held the
gates through inductors, which blocked the AC drive of the transfer run, and read
alpha 100 ps after amplify, before the bottom plates were held. The gates are now
driven directly and alpha is read at the boost edge.

Sampler
-------

Long-channel transmission gates could not meet 0.15 V of overdrive at ss,
1.08 V and -40 C (about 0.13 V on the NMOS, none on the PMOS), so the input and
vcm switches are bootstrapped. A bootstrap whose pass gate stayed low after
turn-off drew 0.34 mA through its recharge device; a small PMOS now returns that
gate to VDD. Even finger counts on the shorting switches gave 0.3 mV of offset
from unequal junctions; both now have odd finger counts. Cs is now 1.2 pF, which
raised alpha from about 0.45 to 0.55 with the present pair.

Second cut
==========

The second cut follows the second revision of the architecture. Figures below
come from the whole-circuit benches at the stated corner unless a block bench
is named.

Reference made afresh each cycle
--------------------------------

The replica now pulls the joined top plates to its own level in the bias pulse
and a step capacitor lifts them by beta1 VDD before the opening. The first step
driver (2u/1u) could not move the 400 fF step capacitor within the sample
phase, so the step finished after the opening and lifted the isolated reference
by 0.2 V (integrator block bench, typical); it is now 8u/4u. A replica of
20 uA settled from above within a few pulses but took about 50 conversions from
below, which is where the operating point leaves it. A 2u/0.5u source (about
130 uA) still left the joined top plates at 0.35 V against the replica's own
0.49 V at slow; the source is now 4u/0.5u into the 160 um replica, and every
conversion bench runs 20 warm-up conversions. The reference now ends about
31 mV above the replica twin's own level at typical, fast and slow
(``reference_error_mv``, gain bench), against the 5 mV asked for: the twin
runs at its source's whole current, while the joined plates stop short of it
within the pulse.

Miller loss and neutralization
------------------------------

With the pair's Cgd unneutralized the gain came out 12.1 V/V where the charge
predicted 16.5 V/V (integrator block bench, typical). Cross-coupled 32 fF
capacitors from each C1 node to the opposite gate raised it to 15.6 V/V at the
same energy, at the cost of twice the common-mode drift of the gates.

Pair current collapse
---------------------

The pair's current falls about threefold during an integration, because the
gates drift down by 0.10 to 0.12 V and the C1 node's fall lowers the current
through drain-induced barrier lowering (45% from 1.2 V to 0.3 V of drain at
0.13 um in a DC sweep). The pair moved from 0.25 um to 0.13 um, which gives
1.6 times the current per gate capacitance at the same overdrive.

Common-mode detect
------------------

A first detect with a sense node precharged to VDD and a footed inverter took
192 ps from threshold to tail at typical and 335 ps at slow (block bench with a
current-source model of the core), and its threshold moved from 0.13 to 0.40
VDD over the conditions. Three other first stages were tried on the whole core:

- A common-gate charge transfer into the sense node. The sense node rose with
  the outputs in the reset faster than the sink could pull it back, and the
  transfer device leaked through the integration, so the trip came out
  gradual.
- An NMOS pair comparing the sense node with a stepped reference node. With
  both gates near VDD the pair's drains sit at its sources' level, so it had no
  gain, and it conducted backwards into the held first node (160 uA with the
  clock stopped low until a header was added).
- An auto-zeroed inverter. Its auto-zero switch passes the inverter's trip
  point, which at ss, 1.08 V, -40 C lies within both halves' threshold of the
  rails, so the sense node did not settle at slow. It fired in every
  conversion at typical and fast, gave 15.8 V/V (typical) and 13.7 V/V (fast),
  but only 90.6% at 33 mV at typical, because its arming came after the outputs
  had started to fall.

The present detect holds the sense node at VDD, a rail, through the output
reset and from the stop to the next amplify edge, so its switches have full
drive at every corner and the first inverter draws no current through a clock
stop. A 48 fF step from the reset line moves the threshold as the hold opens.
The arming latch is gone: the sense node cannot cross the threshold while it is
held, and the trip is low at every amplify edge. Its threshold still depends on
where the sense node sits when the hold opens, about 50 mV above VDD because
the outputs are still rising then, and a shorter output reset (rppd 45 um
instead of 60 um) left the outputs below VDD at the release and the detect
never tripped at typical. At ss, 1.08 V, -40 C its first inverter takes about
0.5 ns to move once the sense node crosses its trip point, because both halves
sit near threshold there and the outputs have slowed near the C1 nodes; a 5 fF
regeneration capacitor from the second inverter back to the sense node did not
shorten it enough.

Phase generator and sampler
---------------------------

The phase generator now reaches amplify in four stages (136 ps at typical, 209
ps at slow in its block bench). Inverter-delay pulses spread 2.2 to 2.5 times
over the conditions, more than the reset window allows, so the reset and bias
pulses keep resistor-timed delays. A delay cell latched mid-rail until its
restore device was made three to five times stronger than its feedback, and
short-channel readers sat in subthreshold at ss, 1.08 V, -40 C until they were
lengthened. The reset driver was later widened to 8u, because the output reset
gates and the detect load it with 75 fF instead of the 40 fF it was sized for.

The sampler's switches sit on lines kicked about 0.9 VDD above the level they
pass, from capacitors on the phase pins, so no switch gate is charged from the
supply and the top-plate kick draws no net charge from vtop. The tracking lag
of 60 ohm into 0.75 pF (1.26% error with the top line falling at sample_early)
was reduced to 0.34% at typical by rppd delays in the kick paths. The
bottom-plate hold switches were widened to 12u after the input switches' charge
pushed the bottom plates 90 to 140 mV down. At fast with slow passives the
hold switches first turned on 2 ps before the top plates opened; a 15 ps delay
on the hold kick fixed the order.

Attempts at the missed rows
---------------------------

The following rows are missed on the schematic of the second cut. Each attempt
names what was changed and what it gave.

Energy, 5.12 pJ at typical (energy bench, rail-held detect): integrator 2.64,
detect 1.61, phase generator 0.88, cascode line 0.16. With the auto-zeroed
detect it was 5.10 pJ (integrator 2.37, detect 1.86).

1. Neutralization of the pair's Cgd (integrator block bench with an ideal
   detect, typical): 15.6 V/V for 1.76 pJ drawn by the integrator, against
   12.1 V/V for 1.74 pJ without it. Kept.
2. Twelve C1 units, a 14-unit step and a 32 um replica at about 65 uA (same
   bench): 1.69 pJ at 13.4 V/V. Sixteen units, a 20-unit step and a 160 um
   replica at about 130 uA gave 1.96 pJ at 14.5 V/V and were kept, because with
   the smaller replica the slow corner's reference was still rising after 16
   conversions.
3. Detect first stages (energy bench, typical, each with the rest of the
   circuit as it then stood): comparator on a stepped reference 1.40 pJ,
   auto-zeroed inverter with a transmission gate 1.31 pJ, the
   auto-zeroed inverter with its footer and latch-gated pull-ups 1.86 pJ, and
   the present rail-held detect 1.61 pJ. Most of the detect's energy is the
   tail and cascode drive and the fight between their pull-ups and the trip
   pull-downs until the latch turns the pull-ups off; turning them off from
   the second inverter instead removed the fight but cut the typical gain to
   11.2 V/V, so it was not kept.

Slow corner (gain, integration_time and the rows that fail at slow). Each
attempt below was run on the gain bench at slow, typical and fast.

1. Auto-zero switch variants on the first detect: a 4u transmission gate, a
   bootstrapped NMOS (whose line reached only 0.82 V at slow in 0.3 ns in a
   test deck) and a comparator without any mid-rail switch. No conversion
   completed at slow.
2. Reference and tail: with the ideal phases of the integrator block bench the
   joined top plates settled only to 0.35 V at slow against the replica's own
   0.49 V, because the 2u/0.5u source charged 2.6 pF from below; and the tail
   took 0.8 ns to fall after a missed stop, so the C1 nodes were still low in
   the bias pulse. A 4u/0.5u source and 4u/2u idle pull-downs on the tail and
   cascode drive made the core integrate at slow in that bench (outputs falling
   0.5 ns after the tail), but the auto-zeroed detect still tripped 1 ns late.
3. The rail-held detect described above, with a 20 fF to 48 fF step, 2u/1u
   latch and a 5 fF regeneration capacitor: conversions complete at slow, but
   ready rises about 0.5 ns after the clock falls (integration 2.60 ns, gain
   5.1 V/V, outputs near 0.1 V at the stop). Thirty units of step capacitance
   instead of 24 left the slow integration at 2.54 ns and cut the typical gain
   to 9.5 V/V; ten line-step units instead of eight gave 4.4 V/V at slow and
   9.3 V/V at typical. Neither was kept.

At slow the clock edge reaches the tail in 0.45 ns (target 0.36 ns), the
output reset ends 0.7 ns after the edge with the C1 nodes already at 0.8 V,
and the detect's first inverter adds about 0.5 ns, so the conversion takes
about 2.6 ns. What is left to try: a shorter clock-to-tail path, an output
reset timed from the tail rather than from a resistor, and a first stage with
gain at the slow corner (for example a current-starved pair biased from the
replica).

Gain at 33 mV: with the auto-zeroed detect, a threshold step of 0.13 VDD
stopped the large conversions with one cascode conducting (80% at fast), and
0.25 VDD met the row at fast but gave 90.6% at typical, because the arming
arrived after the outputs had started to fall. The rail-held detect, which
needs no arming, gives 97.4% at typical and 99.3% at fast (gain bench), at a
gain of 12.2 V/V and 12.6 V/V: the outputs now fall to about 0.2 V at the stop
at typical, so the gain sits close to the row's lower limit. The cascode
line's step trades the two rows at typical (gain bench, typical and fast):

1. Eight 20 fF step units (kept): 12.16 V/V and 97.4% at typical, 12.64 V/V
   and 99.3% at fast. The sampled sine at typical then gives 11.97 to
   13.93 V/V, just under the function row.
2. Seven units: 14.48 V/V but 89.2% at typical; 12.78 V/V and 99.4% at fast.
3. Seven units and one 10 fF unit: 13.27 V/V and 92.9% at typical; 12.71 V/V
   and 99.4% at fast.

A bigger threshold step (5.6 um square against 4.8 um and 6.4 um) and the
pull-ups turned off by the second inverter, so that they never fight the trip
pull-down, each lowered the typical gain (10.6 and 11.2 V/V), because the
delay from the threshold to the tail grew with the smaller share of the
outputs on the sense node.

Memory, 1.51 mV at typical, 0.55 mV at fast (gain bench): the output reset
(12u to VDD and an 8u short) leaves part of the last differential, because the
reset pulse ends close to the cascodes' turn-on. It was 1.63 mV with the
auto-zeroed detect. Each attempt below was run on the gain bench at typical and
fast:

1. A shorter reset (rppd 45 um instead of 60 um) left the outputs below VDD and
   the detect stopped tripping at typical.
2. A 24u short across the outputs instead of 8u: 1.04 mV and 11.05 V/V at
   typical, 0.28 mV and 12.80 V/V at fast. The larger short loads the outputs
   and lowers the typical gain below the row.
3. A longer reset (rppd 75 um): 0.54 mV, 14.53 V/V and 95.4% at 33 mV at
   typical; 0.09 mV and 11.74 V/V at fast. The later end of the reset moves the
   detect's threshold, which trades the gain at fast and the 33 mV row at
   typical against the memory.

Neither was kept; the row stays open at 1.51 mV.

Trim search
-----------

The trim bench (``trim``, a command bench over the listed cells) chooses the
code one bit at a time from the top at the corner's process, 1.2 V and 27 C,
then holds it at the corner's supply and temperature. At typical it measured
12.16 V/V at code 100, 12.00 at 010, 11.79 at 001 and 11.67 at 000: less trim
capacitance gives less gain, not more, because the outputs then fall faster,
the detect's fixed delay adds more to the final drop, and the outputs bottom
out. The trim cannot reach 16 V/V on this design point; ``trimmed_gain`` is a
stretch row and prints the error (26% at typical in that run).

Crossings
---------

``make crossings`` runs every block bench at ss 1.08 V 105 C, ff 1.32 V -40 C,
and with the resistors and capacitors at the corner opposite the transistors
(ss with bcs, ff with wcs). Run once with the rail-held detect:

.. list-table::
   :header-rows: 1

   * - Block bench
     - ss, 105 C
     - ff, -40 C
     - ss, fast passives
     - ff, slow passives
   * - phase_generator
     - clock to amplify 214 ps, reset 320 ps, bias pulse ends 578 ps before
       the edge
     - 92 ps, 200 ps, 1151 ps
     - 196 ps, 306 ps, 732 ps
     - 105 ps, 228 ps, 939 ps; 0.23 uA with the clock stopped high
   * - sampler
     - alpha 0.83, tracking error 0.93%
     - 0.79, 0.04%
     - 0.79, 0.82%
     - 0.82, 0.23%
   * - cm_detect
     - fails: no stop (its core model's outputs do not return to VDD in the
       bench's 0.2 ns reset)
     - 11 of 11 stops, 34 ps latency
     - fails, as at ss 105 C
     - 11 of 11 stops, 37 ps latency
   * - integrator
     - ran (waveforms only)
     - ran
     - ran
     - ran

The detect's failures at the two slow crossings are listed in
``signoff/pending`` (``crossing_detect``), with the slow corner itself.

Operating range
---------------

``make range`` runs the sampled sine at typical over one quantity at a time
about the nominal point (input common mode at VDD/2, 100 ohm source, 50% duty)
and records whether every conversion stays in the gain row (12 to 18 V/V).
Run once with the rail-held detect:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Gain, V/V
     - In the row
   * - input common mode from VDD/2
     - -150, -100, -50 mV
     - 3.5 to 3.9, 7.0 to 8.0, 9.7 to 11.3
     - no
   * - input common mode from VDD/2
     - 0, +50, +100, +150 mV
     - 12.0 to 13.9, 14.0 to 16.3, 14.9 to 17.4, 15.3 to 17.9
     - no (11.97), yes, yes, yes
   * - source resistance
     - 50, 200, 400, 1000 ohm
     - 12.0 to 14.0, 11.8 to 13.7, 11.4 to 13.3, 10.1 to 12.5
     - yes, no, no, no
   * - clock duty
     - 40, 45, 55, 60%
     - 11.0 to 12.8, 11.4 to 13.3, 12.9 to 15.0, 14.6 to 16.7
     - no, no, yes, yes

The input common mode moves the gates' common mode by alpha times its offset
from ``vcm`` when the bottom plates switch, and so the pair's overdrive: the
input must sit within a few tens of millivolts of ``vcm``. A longer clock-high
half lets the slow conversions finish. At the nominal point the design sits on
the lower edge of the row, so most of the sweep leaves it.

Error budget against the benches
--------------------------------

The error budget (``make budget``) now steps one conversion in time from the
gm/ID tables: the gates' common mode drifts with the C1 nodes through the
pair's Cgd and the neutralization capacitors, the pair leaves saturation as its
drain falls below Vdsat, the detect trips when the sense node reaches its
first inverter's balance point, and the stop follows three FO4 delays later.
``make compare`` prints it beside the gain bench at typical, slow and fast and
the energy bench at typical. Run once on the schematic, 12 of 31 figures
agreed within 10%:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, budget / bench
     - Slow
     - Fast
   * - gain, V/V
     - 16.1 / 12.2
     - 13.7 / 5.1
     - 13.9 / 12.6
   * - integration time, ns
     - 0.93 / 1.33
     - 1.35 / 2.60
     - 0.73 / 1.00
   * - clock to tail, ps
     - 281 / 301
     - 440 / 453
     - 205 / 228
   * - gate common mode at tail on, mid, stop, V
     - 0.60, 0.51, 0.51 / 0.68, 0.56, 0.54
     - 0.67, 0.59, 0.59 / 0.71, 0.59, 0.56
     - 0.51, 0.41, 0.41 / 0.56, 0.46, 0.44
   * - C1 node at the stop, V
     - 0.35 / 0.19
     - 0.32 / 0.07
     - 0.37 / 0.24
   * - final common-mode drop, V
     - 0.52 / 0.93
     - 0.64 / 0.95
     - 0.44 / 0.75

Energy at typical, budget against bench: integrator 1.82 / 2.64 pJ, cascode
line 0.14 / 0.16 pJ, detect 0.22 / 1.61 pJ, total 2.18 / 5.12 pJ (the budget
leaves out the phase generator).

The drift, the reference and the clock-to-tail path agree. The budget differs
where the circuit departs from its ideal blocks: in the bench the C1 nodes go
on falling after the cascodes conduct, down to 0.19 V at typical, so the pair
ends in triode; the first detect inverter crosses slowly and the outputs fall
0.93 V instead of 0.52 V before the tail turns off; and most of the detect's
energy is the fight between its pull-ups and the trip pull-downs, which the
budget does not model. The budget's sizes therefore do not count yet, and the
budget stays in ``signoff/pending``. It does show where the gain is lost: with
a detect that stopped at its designed drop, this design point would give
about 16 V/V at typical.

Drawn core
----------

``layout/core.py`` draws the integrator and cm_detect from their schematics
with the kit's PCells: transistors in rows, each row between a lower channel
for its gates and an upper channel for its drains, sources and ties, and the
MIM units in blocks whose columns share a TopMetal1 strap. Each net runs on one
Metal3 track a channel and on a Metal4 spine at the nearer side where it spans
channels. The pair and the replica share one common-centroid row (replica
halves outside, ABBA BAAB inside, dummies at both ends); C1 is a 4 by 10 array
of interleaved columns with a dummy column at each end, and C2 a row of two
units between two dummies. Both blocks are DRC clean and match in LVS
(``signoff run signoff/integrator.toml`` and ``signoff/cm_detect.toml``).

The script's first drawings failed DRC and LVS in ways that are now mended in
it: the kit's PMOS PCell draws each Metal1 strip and gate twice, which the
script first read as extra fingers and so shorted source to drain (strips and
gates are now taken once a position); the gate contacts overhung a
single-finger poly bar (the bar now reaches 0.15 um past the outer
contacts); and the via pads, one-terminal tracks and a small unit's TopMetal1
strap were under the minimum areas and widths.

The first drawing failed its own rows on the extracted netlists:

1. Integrator, 0.6 um track pitch: the held differential moved by 24 mV in
   the integrator's hold bench at typical (0.15 mV on the schematic), because
   the C1 nodes, the source and the line coupled unequally into the two
   output tracks as they reset (C1 to output 17 fF on one side against 16 fF
   and 1.8 fF on the other). A 1.2 um pitch halved the couplings (8.8 mV);
   vss shields beside every track brought it to 2.3 mV but loaded the line
   so that beta3 fell and the windowed gain dropped from 11.6 to 1.2 V/V;
   shields beside the output tracks only and spines at the nearer side give
   0.57 mV and 11.7 V/V (against 17.0 V/V on the schematic), and are kept.
2. cm_detect: with spines on one side the sense node carried 32 fF of wiring,
   27 fF with its devices moved next to its capacitors, against about 100 fF
   of designed capacitance, so the coupling from the outputs fell from 0.4 to
   0.3 of the sense node and the detect never tripped. The stop latch
   (2u/1u NORs on 40 fF of wiring) took 0.5 ns to set, and the ready chain's
   0.5u gates another 0.5 ns. The latch, its complement, the rise NAND and
   the ready chain are now three to four times wider. The reset-line
   inverter (2u/1u) reached only 0.77 V in the block bench's 0.2 ns reset
   into the larger step capacitor and its wiring, so the step fell short; it
   is now 6u/3u.
3. cm_detect thresholds in the whole circuit (extracted gain bench,
   typical): with 20 fF couplings, steps of 5.6u, 7.2u, 8.4u and 9.6u gave
   3.7, 3.8, 3.7 and 1.3 V/V, the outputs bottoming out before the trip each
   time. With 40 fF couplings, steps of 7.6u, 8.0u and 9.6u gave 1.0, 0.9 and
   0.2 V/V; a first run with the 8.4u step gave 9.5 V/V, but the sign-off run
   and a rerun of the same extracted cells gave 0.75 V/V. The 20 fF couplings
   and the 7.2u step are kept (3.8 V/V at typical, 13.4 V/V at fast, gain
   bench). With the detect drawn and the integrator on its schematic the gain
   was 1.7 V/V with the 7.2u step, so the drawn detect alone breaks the
   conversion.

One extracted conversion bench (the gain bench at typical, with both blocks
extracted) took 115 s, against 38 s for the schematic gain bench at slow in an
earlier run, and the whole
sign-off of ``signoff/residue_amp.toml`` 617 s of benches on 8 cores, so CI
stays well under 30 minutes.

The detect's threshold is a ratio of capacitors on a floating node, read by
an inverter whose trip point moves with the corner; the drawn node's wiring
is a quarter of its capacitance, and the trip is steep in the ratio. The
extracted figures of every row are in the CI run and the open rows in
``signoff/pending``.

Third cut
=========

The third cut follows the third revision of the architecture. Block figures
come from ``make block BENCH=... CORNER=...``. The integrator's block bench
drives the core with ideal phases and a stand-in stop that turns the tail and
cascode drive off 90 ps after the outputs' common mode has fallen by VDD/4.

Overdrive lost at slow
----------------------

The second cut's pair drew 196 uA at mid-integration at slow against 916 uA at
typical. Three causes added up: the replica was fed from a PMOS whose current
fell with the supply and at -40 C, so the reference sat low at slow; the 30 um
tail switch put the pair's source at the same level at every corner, so the
gates' common-mode drift took a larger share of a smaller overdrive; and the
pair's current fell with its drain through drain-induced barrier lowering at
0.13 um. The replica is now fed through a PMOS mirror from an NMOS reference at
full gate drive, whose current holds within about 15% at the three corners. A
10 um tail switch, whose common-mode drop evens the pair current over the
corners, and an 80 fF capacitor from the tail to each gate, which lifts the
gates by about 0.07 VDD as the tail rises, gave a pair current at
mid-integration of 0.76 (slow) and 1.05 (fast) times its typical value, against
0.21 and 1.58 before (integrator block bench with the 10 um tail, 2 warm-up
conversions). In the whole circuit the tail only reached about 0.9 V at slow
and its drop took most of the overdrive there, so the tail switch is now 20 um
(section Whole circuit below).

Attempts on the way, each on the integrator block bench at typical, slow and
fast:

1. A 4 x 20 um pair with 20 fF neutralization and a 10 um replica on a PMOS
   source: 1.85 mA at typical, gain 9.7 V/V, C1 ending at 0.15 V.
2. A replica fed from an rppd: pair current 0.25 of typical at slow.
3. A 250 uA replica: the reference was right, but the pair current was 0.43
   and 1.47 of typical at slow and fast.
4. A larger gate boost, or a 0.4 um pair: 0.56 to 0.69 of typical at slow.
5. A 320 um replica: reference 15 to 24 mV low, and no better spread.

Reference within one pulse
--------------------------

The joined top plates and the reference carry about 2.5 pF. In the whole
circuit the reference ended 30 to 50 mV below the replica twin's own level at
typical and fast (gain bench, ``reference_error_mv``), and at slow the plates
never reached it. Three faults added up, each found in the waveforms of the
gain bench at slow:

1. The beta1 step fell at the start of the bias pulse, while the plates were
   joined to vtop, so it pulled them about 0.15 V below the replica's level
   and the replica's 140 uA source had to charge 2.5 pF back up. The step now
   falls with the clock (``step_b`` from the phase generator), while vtop is
   still apart from the plates, so the replica settles the joined plates from
   above, where it sinks milliamperes. The error fell to 5.2 mV at typical and
   5.6 mV at fast.
2. The sampler's top-plate line rested at vtop and its 0.6 um restore device
   could not recharge the 0.43 pF kick plate in the amplify phase: the line
   rested near 0.1 V, took the kick plate's charge from vtop in every cycle,
   and was kicked to only about 1.1 V, so the top switches barely conducted
   at ss, 1.08 V, -40 C. The line now rests at vcm through a 3 um restore, and
   the input and hold lines' restores are 4 um and 3 um for the same reason
   (their lines rested 0.3 V low for several conversions after power-up, and
   the bottom plates sampled 0.15 V above the input).
3. The 2 um top switches took about 6 ns to move 1.25 pF at slow. They are
   16 um.

The bias pulse now starts when sample_early joins the plates, because a pulse
that began at the falling clock lost half its width before the plates joined.
A feedback pull-up and pull-down on vtop, tried in the integrator block bench,
ended 30 mV low because its pull-down fired first, and a 60 um mirror (about
840 uA into the replica) raised the replica's own level and left the
reference 53 to 63 mV off (gain bench, typical and fast); neither was kept.
A 0.3 um by 10 um PMOS parks vtop near VDD through a clock stop.

Gain trim switches and memory
-----------------------------

With the output reset ended by the tail, one 1 um transmission gate on the
four units of bit 2 followed the reset too slowly at slow and left 0.53 mV of
memory (integrator block bench). One 4 um gate on each bit gave 0.02 mV at
slow in the same bench, but the gate's channel and junctions add about 11 fF
to an enabled bit whatever its units, against a 6.3 fF unit. The bits then
added 17.4, 24.0 and 37.3 fF a side (weights 1 : 1.38 : 2.14), and code 100
added 4.1 fF less than code 011 (``trim_weights`` bench, typical, schematic
of the trim). The trim search, which picks one bit at a time from the top,
assumes binary weights.

Each unit now has its own 1 um gate and park device, so every bit is 1, 2 or
4 copies of one unit cell and its added capacitance scales with its weight,
switches included. Each unit sees the time constant that the 4 um gate gave
on four units. The ``trim_weights`` bench gives 9.52, 19.04 and 38.07 fF at
typical, 9.77, 19.54 and 39.06 fF at slow and 8.97, 17.95 and 35.90 fF at
fast, every code step rising and the weights within 0.08% of 1 : 2 : 4.
With the core drawn (``signoff sim``, one bench at a time) the change moved
the gain from 4.95 to 5.05 V/V at typical and from 6.95 to 7.04 at fast, the
memory from 0.019 to 0.017 mV and from 0.28 to 0.27 mV, the droop at fast
from 23.8 to 24.5 mV and the least gain of the short sine at fast from 0.56
to 0.53 V/V. Energy (8.43 pJ), noise (100 uV), the idle currents and the
sampled sine moved by 2% or less, and slow still gives no conversion. The
offset and start-up benches were not rerun for this change.

Gain centre
-----------

With the stand-in stop the integrator block bench gave 12.8 V/V at typical,
11.1 at fast and 11.3 at ss, 1.08 V, 105 C, with C1 at fourteen units and no
C2. Each change below was run at typical, fast, slow and ss 105 C:

1. Sixteen C1 units and an 8 um output short: 13.3, 11.5, 15.8 and 11.5 V/V.
2. Fifteen beta1 step units instead of eleven (more overdrive): 12.9, 11.2,
   15.5 and 11.6 V/V, with the pair current 13% higher. The spread with
   temperature stays, because the gates drift down by about 0.24 V through
   the integration and the pair ends it near weak inversion, where gm/ID
   follows 1/T.
3. Twenty C1 units with a 20 fF C2 unit restored at each output: 13.7, 11.9,
   16.1 and 10.4 V/V; at ss 105 C the conversion ran past the stand-in's
   window.
4. The pair at 28 um by 0.18 um (20 um2 a side) with the replica at the same
   length: 13.9, 12.3, 16.4 and 12.0 V/V. Kept.

Common-mode detect
------------------

The detect now follows the third revision. Two 10.6 fF units from each far
plate and one onto a full-swing step line make Cstep/2Cc exactly 1/4, so the
threshold is VDD/4. The far plates sit on the outputs from the amplify edge to
the stop, through a 2 um NMOS on a kicked line and a 2 um PMOS, and return to
VDD after the stop. In the bias pulse a T-switch on a kicked line shorts the
first stage (a 4 um NMOS common source with a 1.2 um by 0.3 um PMOS load) as a
diode, and its middle node sits at VDD while it is off. The step arms the
detect when the output reset ends. The second stage is a copy of the first.
Tail and cascode drive are charged by a one-shot at the amplify edge, held by
keepers of a tenth of the trip pull-down, and discharged by the trip, and a
reset-dominant NOR latch holds the stop.

The threshold is a capacitor ratio as intended: ``delta_v2_v`` lies within 6%
of Cstep VDD/2Cc at typical and fast and 7% and 10% above it at slow and at
ss, 1.08 V, 105 C (detect block bench, first cut of the cell). The stop chain
is too slow: 255 ps from the crossing to the tail and cascode drive half down
at typical, 363 ps at slow, 196 ps at fast, against the 96 ps that the
headroom window leaves at slow. The first stage took about 57 ps to slew to
its level, the second (then at a quarter of the first's width) about 90 ps,
the trip driver 55 ps and the tail 25 ps. The final drop in the block bench
is therefore 0.94 to 1.07 V at every corner, against the window of 0.30 to
0.45 V. Attempts, each on the detect block bench at typical:

1. A 2 um first stage on a 0.6 um by 0.5 um load (32 uA) and a second stage at
   half its width: 284 ps from the crossing to the stop, 1.08 pJ.
2. A 4 fF regeneration capacitor from the second stage back to the sense
   node: no faster (300 ps), and at slow the second stage fought its hold-up
   in the setting and latched a false stop. Removed.
3. A 1.2 um by 0.3 um load (about 90 uA), a quarter-width second stage, a 6 um
   trip driver and 8 um pull-downs: 255 ps.
4. The second stage at the first stage's full width (whole circuit): the
   stop latency from the trip node to the tail is 57 ps at typical and 43 ps
   at fast (gain bench, ``stop_latency_ps``), but the chain ahead of the trip
   node still takes most of the time.

Neither way that the architecture names for the slow corner is built yet: a
chain under 96 ps needs several times the stage current, and a two-step stop
needs a second threshold with a one-stage path onto the cascode drive. Both
also need the detect's energy line revisited, because the tail and cascode
drive alone draw 0.36 pJ against the line of 0.3 pJ.

The threshold moves with the sense node's wiring more than the architecture
allows: ``make wiring`` (first cut of the cell) moved ``delta_v2_v`` by up to
20% at ss, 1.08 V, 105 C between no wiring and 56 fF, and the final drop by up
to 8%. The residual errors that do not cancel (the first stage turning on at
the step and the set switch's charge as it opens) divide by the outputs'
share of the sense node, which falls from 0.73 without wiring to 0.49 with the
28 fF of the drawn node.

The first set switch (0.3 um) sat in subthreshold at 0.7 V on a 1.36 V kicked
line at slow and the set level wandered between 0.4 and 1.0 V; it is two
0.6 um devices on a 20 fF kick. A two-gate kick delay let the line reach only
0.2 V before the kick, so the set switch never closed and the detect latched
at power-up; the kick waits four gates. At ff, 1.32 V, -40 C the far-plate
NMOS sees 1.46 V from gate to output and the park PMOS 1.50 V, against 1.45 V,
because the late stop takes the outputs near 0 V; this stays open with the
stop chain.

Phase generator
---------------

The output reset now starts at the clock edge (73 ps at typical, 108 ps at
slow) and ends two gates after the tail crosses VDD/2 (87 and 129 ps): a latch
armed while the clock is low is discharged by the tail, and the reset is
NAND(clk, armed), so it also ends when the clock falls if the tail never
rises. Clock pin to amplify is 122 ps at typical and 189 ps at slow with the
real loads (phase generator block bench). The bias pulse now starts when
sample_early joins the top plates, and a new phase ``step_b`` is high from the
falling clock to the end of the bias pulse for the integrator's beta1 step.

The phase generator and sampler draw 0.94 pJ in the block bench at typical
against the line of 0.3 pJ. The loads alone take 0.54 pJ (the sampler's
kicked lines 0.24, the output reset gates 0.14, the bias load 0.07, the
detect's amplify input 0.05, wires 0.05). Attempts, each on the phase
generator block bench at typical and slow:

1. An 8 um amplify inverter with smaller drivers: clock to amplify 183 ps at
   typical, 1.00 pJ.
2. A 14 um amplify inverter, 6 um NAND, 8 um reset PMOS: 130 and 200 ps,
   1.07 pJ, and the reset ended 168 ps after the tail at slow.
3. An 18 um amplify inverter: 198 ps at slow, slower, because the larger
   input load on amplify_b outweighs the drive.

The old generator drew 0.92 pJ in the same bench, so the new reset costs
nothing, but the line of 0.3 pJ cannot be met while the loads stay as they
are.

Whole circuit
-------------

With the blocks together, the gain bench on the schematic showed the faults
below one after the other. Each step gives typical, slow and fast (gain, share
at 33 mV, integration time), from ``signoff sim signoff/residue_amp.toml gain
--schematic``:

1. The blocks as first built: 16.8 V/V, 96.0%, 2.15 ns at typical; no
   conversion at slow; 9.6 V/V at fast. The tail reached only 1.05 V, because
   its one-shot ended before the tail had charged its boost capacitors, and
   its 0.3 um keeper could not finish the charge.
2. Second stage at full width, 0.8 um tail keeper, 8 um PMOS on the
   sample_early NOR and a 280 uA replica: 16.4 V/V, 95.0%, 2.06 ns at
   typical, 12.0 V/V at fast, no conversion at slow.
3. 8 um top switches, the top line rested at vcm with a 3 um restore: 16.1
   V/V, 98.4%, 2.16 ns at typical, 11.1 V/V at fast, no conversion at slow.
4. Four of the line's eight units stepped instead of three: 15.6 V/V, 97.7%,
   2.01 ns at typical, 10.8 V/V at fast.
5. Eighteen beta1 units instead of twelve: 15.7 V/V at typical, 11.3 at fast,
   and the reference 49 to 70 mV low; not kept. The gate boost removed with
   twenty-four beta1 units: no stop at typical; not kept.
6. The beta1 step falling with the clock (``step_b``): reference within
   5.2 mV (typical) and 5.6 mV (fast) of the twin, 15.4 V/V, 96.0%, 1.80 ns at
   typical, 10.9 V/V at fast.
7. The 4 um tail hold and the input and hold lines' 4 um and 3 um restores:
   the same at typical and fast, still no conversion at slow.
8. A 20 um tail switch and a five-gate one-shot: 14.7 V/V, 95.4%, 1.45 ns at
   typical, 10.5 V/V and 1.25 ns at fast; at slow the conversions complete
   from the fourth after power-up.
9. 16 um top switches: 14.6 V/V, 95.7%, 1.48 ns at typical; 19.9 V/V, 85.7%,
   2.48 ns at slow; 8.9 V/V, 87.5%, 1.29 ns at fast. Kept.

The gain spreads 2.2 times from slow to fast. Two terms set it. The pair
still ends the integration near weak inversion, where gm/ID follows 1/T,
because its gates drift down by 0.1 to 0.2 V through the integration. And the
slow stop chain adds a final drop that depends on the corner: the outputs fall
for 0.25 to 0.36 ns past the threshold.

Detect level over long runs and after a supply ramp
----------------------------------------------------

The detect's first stage does not set the sense node's level afresh in every
cycle. The level at the arming step drifts over hundreds of conversions, and
the gain moves with it, so every gain figure holds only for the conversions
that its bench reads after two warm-up conversions from the DC operating
point. The noise row's estimate refers the output reset's noise by the gain
of the noise bench's first conversion with an input, so it holds for that
gain. After a supply ramp with the clock running the sense node comes up high
and never trips at typical, and at slow and fast the conversions settle long
after the second, so the start-up row fails at every corner. These were not
mended in the third cut; the README and ``signoff/pending`` state them, and
the schematic figures of an earlier netlist (Whole circuit, step 9) are no
longer quoted there.

Drawn core, third cut
---------------------

``layout/core.py`` now flattens the small gate subcircuits of a cell, packs
the detect's remaining devices in rows of about 60 um (each NMOS row beside
the PMOS row of the same gates, with a tie at least every 30 um), draws the
sense node's coupling and step capacitors as one common-centroid row whose
columns keep their own bottom plates, and runs each net's Metal4 spine in the
first clear column among its terminals instead of at the cell's edge. The
detect's tracks are on a 0.6 um pitch, the integrator's on 1.2 um. Both blocks
are DRC clean and match in LVS (``signoff run signoff/integrator.toml`` and
``signoff/cm_detect.toml``).

The drawn detect failed where its schematic worked. Each attempt below was run
on the detect block bench with the extracted cell at typical (``signoff sim
signoff/cm_detect.toml detect``):

1. First drawing, devices in netlist order, tracks on a 1.2 um pitch, spines at
   the cell's edges: the logic nets carried 50 to 90 fF each, the set level
   wandered between 0.1 and 1.2 V and no conversion stopped in time.
2. The sense node's stages, the set switch, the far-plate switches and the
   two kick plates in rows beside the capacitor group, spines among the
   terminals, a 0.6 um pitch, and kick plates of 40 and 55 fF instead of 10
   and 20 fF: the sense node, the first stage and the kicked lines came down
   to 13 to 20 fF, but the four-gate kick delay (0.3 um gates on 30 to 60 fF
   of wiring) took 0.6 ns, longer than the bias pulse, so the set switch never
   closed.
3. Every gate of the detect doubled or more, the kick driver 6u/3u and its
   charge PMOS 4u: the level is now set (0.57 to 0.74 V), but the first
   stage was biased 0.6 ns after the step, through a three-gate chain, while
   the outputs were already falling; no conversion stopped.
4. The first stage biased from ``armed`` directly, and the arming gates 4u
   to 6u: 7 of 10 conversions stop, with ``delta_v2_v`` 0.40 to 0.60 V against
   0.30 V, a trip delay of about 390 ps and 6.0 pJ a conversion in the block
   bench (schematic of the same cell: 0.29 V, 237 ps, 2.7 pJ).

The detect's logic is too large for a channel-routed cell: its wiring is as
large as its gates, so every gate had to grow, and its energy with it. A
drawn detect that keeps its schematic's timing needs a placement by hand of
the stop path and the arming logic, or fewer gates.

Wiring sweep of the detect
--------------------------

``make wiring`` runs the detect's block bench on its schematic with 0, 28 and
56 fF added on the sense node. Last run, with the cell as committed:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``delta_v2_v``, V (0, 28, 56 fF)
     - Change
     - ``final_drop_v``, V (0, 28, 56 fF)
     - Change
   * - typical
     - 0.285, 0.300, 0.307
     - 7.7%
     - 0.915, 0.949, 0.982
     - 7.4%
   * - slow
     - 0.313, 0.381, 0.423
     - 35.0%
     - 0.875, 0.908, 0.944
     - 7.9%
   * - fast
     - 0.311, 0.323, 0.328
     - 5.7%
     - 0.973, 1.015, 1.050
     - 8.0%
   * - ss, 1.08 V, 105 C
     - 0.337, 0.421, 0.478
     - 41.9%
     - 0.926, 0.971, 1.008
     - 8.9%
   * - ff, 1.32 V, -40 C
     - 0.307, 0.321, 0.327
     - 6.7%
     - 1.007, 1.047, 1.086
     - 7.8%

The final drop moves by under 10% everywhere, but it lies far outside the
headroom window, and at the slow crossings the threshold itself moves by 35%
and 42%: there the first stage's turn-on at the step and the set switch's
charge, which the ratio does not cancel, grow against the outputs' share of
the sense node. The first cut of the cell (before its gates were resized)
gave 18% and 20% at the same crossings.

Crossings
---------

``make crossings`` ran every block bench at the four crossings and the whole
circuit's gain and sine benches, with the drawn integrator and detect
extracted, at ss, 1.08 V, 105 C and ff, 1.32 V, -40 C. Last run, with the
cells as committed:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 105 C
     - ff, -40 C
     - ss, fast passives
     - ff, slow passives
   * - phase_generator
     - 884 fJ, idle 3.9 and 7.8 nA
     - 1340 fJ, idle 13 and 15 nA
     - 840 fJ
     - 1430 fJ, idle 179 and 346 nA
   * - sampler
     - alpha 0.81, tracking error 0.35%
     - alpha 0.63, 0.43%
     - alpha 0.78, 0.71%
     - fails: alpha 0.06, tracking error 2.2%
   * - cm_detect
     - 9 of 10 stops, final drop 0.93 V, trip delay 333 ps
     - 10 of 10, 1.01 V, 160 ps
     - 9 of 10, 0.97 V, 325 ps
     - 10 of 10, 0.89 V, 190 ps
   * - integrator (stand-in stop)
     - 10.9 V/V, 96.9%
     - 10.8 V/V, 76.9%
     - 13.3 V/V, 95.8%
     - 11.1 V/V, 98.4%
   * - gain, whole circuit
     - fails: no conversion stops
     - 7.0 V/V, 1.19 ns
     -
     -
   * - sine, whole circuit
     - fails: no conversion stops
     - 2.5 to 19.3 V/V
     -
     -

The sampler fails at fast transistors with slow passives, and its alpha falls
to 0.63 at ff, 1.32 V, -40 C; the second cut's sampler gave 0.82 and 0.79
there. The change since is the top-plate line resting at vcm, the wider top
switches and the stronger restores, whose order against the slower kick
resistors at slow passives was not rechecked. Both are listed in
``signoff/pending``.

A new user's commands
---------------------

``make setup main`` failed on a fresh clone in two ways. The bench needed the
drawn blocks before any layout was built, so ``main`` and the bench targets
now build the layout first. With HOME unset, Magic crashed during extraction
(exit -11 in the sign-off's extraction log), so the Makefile gives the tools
``build/home`` where HOME is unset. ``make setup main`` then ran to its end on
a fresh clone with HOME unset and printed the 20 conversions of the sampled
sine (1.5 to 2.3 V/V with the drawn core).
