Design review
=============

The architecture was reviewed before any design work by reviewers who had only
the specification and the architecture. Each finding below was shown with a failing case
worked by hand. The table gives the fix that the design carries and the bench
or row of ``signoff/residue_amp.toml`` that covers it. A finding whose test
belongs to a part that is not built yet says so, and that part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An open-loop integrator with a fixed input common mode spreads 2 to 3
       times over the corners. At fixed inversion gm/ID alone moves 1.62 times
       from -40 C to 105 C, so slow came out near 23 V/V and fast near 11 V/V.
     - high
     - Ratio bias. The pair runs at a replica level plus a step of beta1 VDD
       on the joined top plates, and the cascode line and the detect threshold
       are VDD ratios, so the gain is close to a ratio of capacitor ratios.
     - Rows ``gain`` and ``function_corners_*`` at every corner; the error
       budget (``make budget``) at the three corners and two crossings. The
       crossing runs outside CI belong to the corner work and are pending.
   * - 2
     - With the cascode gate at 0.75 VDD the C1 nodes stop at Vcas - Vgs, so
       the C1 swing is about 0.85 V rather than 0.5 V, and the gain at the
       stated C1/Co is 24 V/V.
     - high
     - Design point recomputed with the C1 swing set by the boosted cascode
       line.
     - Error budget; the ``gain`` bench prints the C1 node at cascode turn-on
       (``c1_at_cascode_on_v``), the pair current at mid-integration
       (``pair_current_mid_ua``, from the C1 slope) and the replica's level
       (``replica_level_v``). The replica's own current is not printed, only
       the level that it sets.
   * - 3
     - At ss, 1.08 V, -40 C an NMOS top-plate switch passing vcmi has no
       overdrive, and a transmission gate at VDD/2 needs Vtn + abs(Vtp) above
       the supply.
     - high
     - Every sampler switch that passes a mid-rail level sits on a line kicked
       about 0.9 VDD above that level (at least 0.37 V of overdrive at slow in
       the sampler block bench). The detect no longer passes a mid-rail
       level: its sense node is held at VDD, a rail, and stepped down by a
       capacitor.
     - Sampler block bench (``benches/blocks/sampler.sp``) at the seven
       conditions; rows ``gain`` and ``integration_time`` at slow (pending).
   * - 4
     - Shorted bottom plates anchor the gate common mode only through their
       parasitics, so the tail edge and the pair's Cgd pull the gates down by
       0.1 V and the pair turns off.
     - high
     - The bottom plates go to ``vcm`` during amplify; ``vcm`` is a sampler
       port.
     - ``gain`` and ``sine`` benches at typical; the ``gain`` bench prints
       the gate common mode at mid-integration (``gate_cm_mid_v``).
   * - 5
     - The kit's pair mismatch with W L = 8 um2 and alpha = 0.72 gives 2.6 to
       3.4 mV of input offset.
     - high
     - Four instances of 32 um by 0.13 um a side (16.6 um2), Cs 0.75 pF for
       alpha about 0.79. The area is below the 20 um2 of the plan, which the
       offset row is left to judge.
     - Row ``offset`` (30 fixed-seed samples); never a fault's target.
   * - 6
     - The outputs keep falling during the detect-to-cutoff latency, 0.1 to
       0.2 V, and ``ready`` could rise while the cascodes still conduct.
     - high
     - The final drop is the threshold plus the latency term. The trip node
       pulls the tail gate and the cascode step drive down directly, and the
       latch holds both. ``ready`` rises once both are below about 0.1 VDD.
       Droop is measured from ``ready``.
     - Row ``gain_at_33mv`` at every corner, row ``droop``; the ``gain`` bench
       prints ``stop_latency_ps`` and ``final_cm_drop_v``.
   * - 7
     - A charge-shared cascode gate line must supply the channel charge of the
       cascodes at turn-on, about 0.15 V of droop.
     - high
     - The line is stepped by a capacitor from the detect's drive and has
       fixed capacitance beside it; its level at the trip is printed.
     - ``gain`` bench (``line_at_trip_v``) at every corner; rows
       ``integration_time`` and ``gain`` at slow.
   * - 8
     - The replica charges about 0.8 pF on vcmi too slowly and the diode left
       on vcmi discharges it by 30 mV before sample_early.
     - high
     - Replaced by the second revision's scheme (finding 16): the replica sets
       the joined top plates in each bias pulse and a capacitor steps them.
     - Rows ``startup`` and ``first_after_stop``.
   * - 9
     - Auto-zeroed inverters at their trip point conduct until the amplify
       edge, or for ever with the clock stopped low, and the latch may start
       set.
     - medium
     - The detect's sense node is held at VDD outside the integration, so the
       first inverter has its input at a rail through a clock stop, and the
       latch is cleared while amplify is low.
     - Rows ``idle_current_high`` and ``idle_current_low``; every conversion
       bench fails when ``ready`` never rises.
   * - 10
     - The energy budget left out the switch gate drive, 0.5 to 0.7 pJ.
     - medium
     - The energy bench prints each block's share from current probes on the
       blocks' supply pins.
     - Row ``energy`` (pending at 5.12 pJ on the schematic, 6.40 pJ with the
       core drawn).
   * - 11
     - With 32 samples of an 18.75 mV sine one sample lies within 1.8 mV of
       zero, where 0.3 mV of input-referred error moves the ratio past 18.
     - medium
     - The sine runs at fs/8 from 22.5 degrees, so no sample lies within
       4 mV of zero, and the input is read at the opening of the top-plate
       switch.
     - Benches ``sine`` and ``sine_corners`` (``smallest_input_mv``), and the
       known-answer tests in ``tests/test_measure.py``.
   * - 12
     - Choosing the trim code at each corner hides the drift that the trimmed
       row is about.
     - medium
     - The code is chosen at the corner's process with 1.2 V and 27 C, then
       held at the corner's supply and temperature.
     - Row ``trimmed_gain`` from the ``trim`` command bench, which prints the
       code chosen and the held gain.
   * - 13
     - The C1-node swing couples back through Cgd onto the floating gates, so
       the C1 term comes out about 16% low.
     - medium
     - The (1 - m) term in the gain equation, and neutralization capacitors
       from each C1 node to the opposite gate that cancel the pair's Cgd; with them the gain rose from 12.1 to 15.6 V/V in
       the integrator block bench at typical, at the same charge.
     - ``gain`` bench; row ``model_gain``, whose model is not built yet.
   * - 14
     - The benches add up to about 300 extracted conversions, so CI time
       depends on the cost of one.
     - low
     - One conversion of the top cell is timed before the benches are sized;
       the offset row is never a fault's target.
     - The duration that ``.ci/run`` prints.
   * - 15
     - At slow, +33 mV turns the second cascode on after a common-mode drop of
       0.24 V, while the stop term pushes the final drop past the headroom
       window.
     - high
     - The trip node acts on the tail and the cascode step drive directly, so
       the stop term is the trip-to-tail latency (45 to 60 ps) times the
       slope; the threshold is a capacitor step.
     - ``gain`` bench prints ``cm_drop_second_cascode_v``, ``stop_term_v``
       and ``stop_latency_ps``; rows ``gain_at_33mv`` and ``gain``.
   * - 16
     - A small stepped reference shared with the top plates remembers its
       history for tens of conversions.
     - high
     - The replica sets the joined top plates in every bias pulse and a
       capacitor steps them by beta1 VDD; no reservoir is shared.
     - Rows ``startup`` and ``first_after_stop``; the ``gain`` bench prints
       ``reference_step_mv`` between openings.
   * - 17
     - At alpha 0.8 the gates drift by about 60 mV, halving the overdrive.
     - high
     - vtop is set for the drifted point; the drift is 0.10 to 0.12 V in the
       second cut, larger than planned because of the neutralization.
     - ``gain`` bench prints the gate common mode at tail-on, mid-integration
       and stop.
   * - 18
     - ss, 1.08 V, 105 C is the slowest integration.
     - medium
     - Own row ``integration_time_slow_hot``.
     - Row ``integration_time_slow_hot`` (pending: no value, the slow
       conversions end after the clock falls).
   * - 19
     - The energy budget had no line for the cascode line.
     - medium
     - The energy bench prints the charge into the line's step capacitor.
     - ``energy_line_pj`` of the energy bench, 0.16 pJ at typical.

Third round
-----------

The third revision replaced the rail-held detect with a threshold set as a
capacitor ratio on a sense node that the detect levels itself, and was
reviewed like the first two. Each finding was worked by hand from the kit's
tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At slow the outputs fall at about 2.2 V/ns, so a stop chain of three
       FO4 (264 ps) adds about 0.6 V to the threshold, where the headroom
       window leaves 0.21 V.
     - high
     - Tail and cascode drive are pulled down by the trip node directly and
       held by a reset-dominant latch. The chain is not yet fast enough, and
       the two-step stop is not built (design notes, Common-mode detect).
     - Row ``final_drop`` of ``signoff/cm_detect.toml`` (the detect block
       bench's final drop at every corner, pending); the ``gain`` bench
       prints ``low_output_33mv_v``, ``stop_term_v`` and
       ``final_cm_drop_v``; row ``integration_time``.
   * - 21
     - The trip level leaves out the next stage's threshold and the set
       switch's leakage, so the trip comes 0.17 V early at fast.
     - high
     - The second stage is a copy of the first at the same width, length and
       density; the set switch is a T-switch whose middle node sits at VDD
       while it is off; the detect is armed as the output reset ends.
     - Detect block bench: ``delta_v2_v`` against ``delta_v2_design_v`` and
       ``sense_drift_mv`` at the three corners and two crossings, and
       ``make wiring``; row ``gain_at_33mv`` at fast.
   * - 22
     - A level set on the outputs cannot settle in the reset at ff, 1.32 V,
       -40 C, and set in the sample phase it adds the last conversion's drop.
     - medium
     - Far plates at VDD while the level is set in the bias pulse, switched to
       the outputs at the amplify edge, inside the output reset.
     - Detect block bench, which runs conversions in a row from the held
       outputs, with clock stops high and low; row ``memory``.
   * - 23
     - The cascode line's energy allowance and its droop limit exclude each
       other: energy times droop is r(1 - r) Q VDD squared.
     - medium
     - The line is sized from that product (four stepped and four fixed
       units) and its droop is carried in the C1 swing.
     - ``gain`` bench prints ``line_at_trip_v`` beside ``c1_at_stop_v``;
       ``energy_line_pj`` of the energy bench.
   * - 24
     - The energy budget does not cover the nodes that the new stop switches,
       and the integrator and phase generator sit far above their lines.
     - high
     - Every block's share is printed; the phase generator's and detect's
       switched nodes are listed in the design notes. The row is not met
       (pending, with three recorded attempts).
     - Row ``energy``; the energy bench prints each block's share and the
       core's swings (``delta_v1_v``, ``delta_v4_v``, ``c1_total_ff``).
   * - 25
     - Far-plate switches opened in the hold inject into the held outputs
       inside the droop window.
     - medium
     - The far plates leave the outputs at the stop, before ``ready``.
     - Row ``droop`` at fast.

Third cut
---------

The third cut's own work, beside the findings above, and the check that covers
each part.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - What is built
     - Check
   * - Output reset ended by the core
     - The reset starts at the clock edge and ends two gates after the tail
       crosses VDD/2, or when the clock falls.
     - Phase generator block bench (``reset_end_after_tail_ps``); row
       ``memory``; ``clock_to_tail_ps`` of the gain bench.
   * - Overdrive held and reference within one cycle
     - Mirror-fed replica, beta1 step falling with the clock, top line
       rested at vcm, wider top switches, 20 um tail.
     - ``gain`` bench: ``pair_current_mid_ua``, ``reference_error_mv`` and
       ``reference_step_mv`` at every corner; every bench runs two warm-up
       conversions; rows ``startup`` and ``first_after_stop``.
   * - Wiring on the ratio nets
     - The detect's threshold is a capacitor ratio; the integrator's windowed
       gain was run with the drawn wiring added.
     - ``make wiring`` (detect) and the integrator block bench's ``wiring``
       parameter (design notes); rows on the extracted cells.
   * - Crossings
     - ``make crossings`` runs the whole circuit's gain and sine at ss,
       1.08 V, 105 C and ff, 1.32 V, -40 C beside every block bench.
     - Results in the design notes; row ``integration_time_slow_hot``.
   * - Layout
     - ``layout/core.py`` flattens gate subcircuits, packs the detect's
       devices in paired NMOS and PMOS rows, draws the sense node's coupling
       and step capacitors as one common-centroid group, and runs each net's
       spine among its terminals.
     - ``drc`` and ``lvs`` of both block configurations; the layout fault
       ``missing_gate_via``.
   * - Binary gain trim
     - One 4 um switch a bit added about 11 fF to every bit alike, so the
       bits weighed 1 : 1.38 : 2.14. Each unit now has its own 1 um switch.
     - Rows ``trim_monotonic`` and ``trim_binary`` (``trim_weights`` bench)
       at every corner.

Review of the first cut
-----------------------

Each item below was seen in the first cut's waveforms. The table gives the
change in the second cut and the figure that keeps the case visible.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Change
     - Covered by
   * - The replica never set the gate reference; benches preset it.
     - No bench presets the reference or the gates. The benches run 20
       warm-up conversions.
     - ``gain`` bench: ``reference_v`` beside ``replica_level_v`` from a
       replica twin held in its pulse. They differ by about 31 mV at typical
       and fast, more than the 5 mV asked for; listed in the design notes.
   * - Clock edge to tail on took 456 ps.
     - Four stages from the clock to amplify, and the tail pulled up from
       amplify.
     - ``clock_to_tail_ps``: 301 at typical, 228 at fast and 453 at slow
       (gain bench), against 250 and 360; not met.
   * - Gate common mode fell 0.2 V; C1 ended at 0.17 V.
     - Overdrive set for the drifted point; cascode line raised.
     - ``gate_cm_*_v`` and ``c1_at_stop_v``: 0.19 V at typical, 0.24 V at
       fast, 0.07 V at slow (gain bench), below the 0.25 V asked for.
   * - Stop latency made most of the final drop.
     - Direct pull-downs from the trip node.
     - ``stop_latency_ps`` and ``stop_term_share``.
   * - Energy 5.78 pJ.
     - Per-block split from the blocks' supply pins.
     - ``energy_*_pj`` of the energy bench; 5.12 pJ on the schematic, 6.40 pJ
       with the core drawn (pending).
   * - Outputs reset 0.4 ns after ready.
     - Output reset at the amplify edge; the droop bench runs the 4 ns clock.
     - Row ``droop``: 0.45 mV at fast on the schematic, where the planted
       fault ``reset_on_amplify`` (reset wired to amplify) was caught by the
       same row (410 mV). With the core drawn the row fails at 18.7 mV, so the
       fault catches nothing and is pending.
   * - The cascode line lifted vcmi at each stop.
     - The line has its own replica and never touches vtop.
     - ``reference_step_mv``.
   * - The detect fired early at slow, then never.
     - The sense node is held at VDD until the output reset ends, so it cannot
       fire early; own block bench.
     - ``benches/blocks/cm_detect.sp`` and ``make crossings``; at slow the
       stop now comes about 0.5 ns after the clock falls (pending).
   * - A conversion remembered 0.8 mV.
     - Own row ``memory``.
     - Row ``memory``: 1.51 mV at typical on the schematic, 0.62 mV with the
       core drawn (pending).
   * - The budget predicted 31 V/V against 15 V/V.
     - The budget steps a conversion in time with the gate drift, the pair's
       saturation and the stop latency; ``make compare`` prints it beside the
       gain and energy benches.
     - ``make compare``, run once outside CI: 12 of 31 figures agree within
       10% (design notes, Error budget against the benches); pending item
       ``budget``.
   * - The .noise estimate scaled the windowed gain from a 10 MHz transfer.
     - The windowed gain is the held core's own step response at the
       window's end, computed from its transfer; the bench prints its five
       largest contributors.
     - Row ``noise``: 57.9 uV at typical, the pair 54.2 uV of it, against
       82 uV in the time-stepped budget's pair term. They differ by more than
       30% because the budget's conversion draws 0.38 pC a side where the
       bench's C1 nodes and outputs fall further and draw about 0.52 pC, which
       is the same disagreement as in its gain (pending item ``budget``).
   * - The held noise point had the cascodes off (found after the first cut).
     - The held core has the cascodes on.
     - Row ``noise`` and the tests of ``measure/noise.py``.

Drawn core
----------

The second cut's core is drawn and extracted. Each part below names the check
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - What is built
     - Check
   * - Layout of the integrator and cm_detect
     - ``layout/core.py`` (``make layout``): kit PCells, the pair and replica
       in common centroid with dummies, C1 and C2 as interleaved unit arrays
       with dummy columns, every port labelled on Metal3 in the top cell.
     - ``drc`` and ``lvs`` of ``signoff/integrator.toml`` and
       ``signoff/cm_detect.toml``; plots in ``doc/``.
   * - Sign-off of the drawn blocks
     - ``layout`` keys in ``signoff/residue_amp.toml``; the estimated wire
       loads on the drawn blocks' nets removed; one row each in
       ``signoff/integrator.toml`` (``hold_droop``) and
       ``signoff/cm_detect.toml`` (``stops``).
     - Every row of ``signoff/residue_amp.toml`` on the extracted netlists at
       every corner; most miss with the drawn detect (pending, design notes,
       Drawn core).
   * - Planted layout fault
     - ``tests/faults/missing_gate_via.patch`` leaves out the gate Via1 in the
       layout script.
     - Caught by ``lvs`` of ``signoff/integrator.toml``.
