Design notes
============

Each note records a failure met while the first cut was built at the typical
corner, with its cause and the fix now in the cells. Figures name the run
that showed them; runs by hand used the project's decks with the kit's models
at the stated corner.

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

Open items
----------

The following are known and listed in ``signoff/pending``:

- Energy is 5.78 pJ at typical (energy bench), about three times the row. A
  copy of the energy bench with one supply a block split it at typical into
  2.34 pJ in the integrator, 2.30 pJ in the phase generator with the boost
  drive, 0.67 pJ in the detect and 0.46 pJ in the sampler.
- Nothing completes at slow: ``ready`` never rises before the clock falls, and
  after the start-up ramp vcmi is still settling (gain 8.2 to 9.7 V/V over the
  first six conversions). At fast the gain sits at the bottom of the row
  (11.3 to 12.4 V/V).
- The gain at 33 mV is 90% of the small-signal gain at typical: late in the
  long phase after the stop threshold the C1 nodes fall below 0.2 V and the pair
  leaves saturation.
- At slow, vcmi settles to about 0.45 V instead of its replica level, because
  the charge that the line and the gates return in each cycle exceeds what the
  bias pulse removes (run by hand without the ``.ic``).
- The sampled sine shows about 0.8 mV of input-referred memory from one
  conversion to the next (gain 15.9 or 14.2 for inputs of the same size).
- The phase generator's block bench (``benches/blocks/phase_generator.sp``,
  typical, with its own switch-gate loads) gives 44 ps between the later of
  sample and sample_b and the earlier of amplify and amplify_b, against 80 ps in
  the architecture, because sample_b is one inverter after sample. The same run
  gives 275 ps from amplify to boost, as now intended, and 0.90 pJ drawn by the
  block itself.
- A phase generator that met every pulse window of the block bench at all five
  conditions by choosing its bias and zero taps from a measured speed class drew
  3.3 pJ a period at typical and went wrong in the first low half after a long
  clock stop, so it was not adopted.
- The error budget (``make budget``) does not yet model the drop of the gate
  common mode through the pair's Cgd, so it predicts about four times the pair
  current and twice the gain that the gain bench shows. Its figures are not
  used for any row.
