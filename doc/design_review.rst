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
     - Ratio bias. The pair runs at a replica threshold plus a gate boost of
       beta1 VDD, and the C1 swing and the detect threshold are VDD ratios
       over the same replica, so the gain is a ratio of capacitor ratios.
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
     - Every switch that passes a mid-rail level has at least 0.15 V of
       overdrive at that corner: bootstrapped input and vcm switches in the
       sampler, long-channel top-plate switches at the low vcmi level.
     - Sampler block bench (``benches/blocks/sampler.sp``) at slow; rows
       ``gain`` and ``integration_time`` at slow.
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
     - W L = 40 um2 a side as four instances, Cs about 0.9 pF for alpha
       about 0.6.
     - Row ``offset`` (30 fixed-seed samples); never a fault's target.
   * - 6
     - The outputs keep falling during the detect-to-cutoff latency, 0.1 to
       0.2 V, and ``ready`` could rise while the cascodes still conduct.
     - high
     - The final drop is the threshold plus the latency term. The detect
       pulls the tail gate to ground and the cascode line to vcmi directly,
       and the latch holds both. ``ready`` follows the latch after the line
       has been pulled down. Droop is measured from ``ready``.
     - Row ``gain_at_33mv`` at every corner, row ``droop``; the ``gain`` bench
       prints ``stop_latency_ps`` and ``final_cm_drop_v``.
   * - 7
     - A charge-shared cascode gate line must supply the channel charge of the
       cascodes at turn-on, about 0.15 V of droop.
     - high
     - Fixed capacitance on the line beside its boost capacitor; its level at
       detect is printed.
     - ``gain`` bench (``cascode_at_detect_v``) at every corner; rows
       ``integration_time`` and ``gain`` at slow.
   * - 8
     - The replica charges about 0.8 pF on vcmi too slowly and the diode left
       on vcmi discharges it by 30 mV before sample_early.
     - high
     - Reservoir capacitor on vcmi, the replica's source opened after the
       bias pulse, replica current sized for the charge drawn each cycle, a
       200 ns supply ramp in the start-up bench.
     - Rows ``startup`` and ``first_after_stop``.
   * - 9
     - Auto-zeroed inverters at their trip point conduct until the amplify
       edge, or for ever with the clock stopped low, and the latch may start
       set.
     - medium
     - Both inverters are power-gated (the first in the zero pulse and while
       integrating, the second only while integrating) and the latch is
       reset-dominant through the whole reset phase.
     - Rows ``idle_current_high`` and ``idle_current_low``; every conversion
       bench fails when ``ready`` never rises.
   * - 10
     - The energy budget left out the switch gate drive, 0.5 to 0.7 pJ.
     - medium
     - Every switched gate is listed by size in the error budget.
     - Row ``energy``.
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
     - Row ``trimmed_gain``; its bench is not built yet and is pending.
   * - 13
     - The C1-node swing couples back through Cgd onto the floating gates, so
       the C1 term comes out about 16% low.
     - medium
     - The (1 - m) term in the gain equation.
     - Error budget; row ``model_gain``, whose model is not built yet and is
       pending.
   * - 14
     - The benches add up to about 300 extracted conversions, so CI time
       depends on the cost of one.
     - low
     - One conversion of the top cell is timed before the benches are sized;
       the offset row is never a fault's target.
     - The duration that ``.ci/run`` prints.
   * - 15
     - The noise bench held at mid-integration sits where the cascodes are
       still off, so a .noise run observed at the outputs sees almost none of
       the pair's noise: a pair with 250 uV of noise would pass.
     - high
     - The held core takes the pair's noise current through conducting
       cascodes into its outputs, weights it over the whole integration window
       and divides by the gain to the same node over the same window, so
       noise and signal share one path. Reset noise of C1 and the outputs is
       added.
     - Row ``noise`` and the known-answer tests of ``measure/noise.py``.

Changes since the review
------------------------

The first cut changed the architecture in three places, for the reasons given in
the design notes. These changes have not yet had a review of their own, and that
review is listed in ``signoff/pending``.

- The detect pulls the cascode line to vcmi rather than to ground, so
  ``cm_detect`` has a ``vcmi`` port.
- The C1 reset switches are gated by the tail rather than by ``reset_b``, so
  the C1 nodes return to VDD as soon as the integration stops.
- ``boost`` rises two gate delays after ``amplify`` instead of with it, and the
  bias and zero pulses are timed by poly resistors into MIM capacitors.
