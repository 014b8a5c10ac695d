Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirement and the plan.
They worked concrete cases through it and reported the faults below, each with its failing case.
A second reading of the plan added cases R1 to R4. The table gives the fix that the design carries
and the test or run that covers each finding. Where that test belongs to a part that is not built
yet, the part is named and the finding stays open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Loop gain solved without the detector's 1/2π: 0.30 MHz crossover and 34.5° margin.
     - critical
     - Filter sized from the oscillator gain and pump current measured at the preset band, with
       crossover near 1.2 MHz and the zero and pole 16 apart (hand calculation in the design notes).
     - Hand calculation in the design notes from the ``loop`` bench's measured gain and the
       ``charge`` bench's current. The model's known-answer test of crossover and margin, and
       row ``phase_margin``, come with the loop model.
   * - 2
     - Band search kept the band below the target, which the fine range could not reach.
     - critical
     - Bands B and B+1 are both counted and the nearer is kept; fine range of at least two band
       steps.
     - Band search and its sweep come with the logic and the loop model. The ``loop`` bench prints
       the band step and the fine range of the preset band.
   * - 3
     - CHECK rejected good bands at N = 8.
     - critical
     - CHECK limit set per N from the half fine range.
     - Logic bench and model sweep, with the logic.
   * - 4
     - Replica loop lag missing from the margin.
     - major
     - Replica loop kept fast and its lag fitted into the model.
     - A 10 mV control step on the ``vco`` bench at ss_hot and ff_cold, with the ``vco`` bench and
       the model.
   * - 5
     - The transistor run started from an undefined phase step.
     - major
     - Divider flip-flops set by initial conditions, first reference edge placed 2 ns ahead of the
       first feedback edge found in a placement run, first detector error measured and printed.
     - ``loop`` bench at every corner prints the first detector error. The tt rerun with the
       reference 1 ns later is recorded in the design notes. The settling measurement has a
       known-answer test on a decaying error with a 120 ps offset (``meas_settling``).
   * - 6
     - Lock declared on a slipping loop.
     - major
     - Lock qualified on phase at the strobe and on a matching count.
     - Model runs with the oscillator off target, with the logic and the loop model.
   * - 7
     - A change of N while locked raised ``ref_lost`` and jumped bands.
     - major
     - A write of ``n_code`` restarts at SEARCH with both detectors disarmed.
     - Logic bench and model cases, with the logic.
   * - 8
     - Loss of reference outside LOCKED went unflagged.
     - major
     - Detector armed in ACQUIRE and HOLD too.
     - Model and logic-bench runs, with the logic.
   * - 9
     - The held DN after a missing reference edge pulled the output by 5 to 9%.
     - major
     - Strobe on the next ÷2 falling edge (``fb_strobe`` of the ÷M), flag clears ``pump_en``.
     - ``fb_strobe`` is built in the ÷M. Rows ``reference_loss_flag`` and ``reference_loss_hold``
       and the pump bench with the reference stopped come with the model.
   * - 10
     - Charge sharing in the source-switched pump left about 2 fC a cycle.
     - major
     - Cascoded units on one shared source node a side, with one switch and one clamp that holds
       the node at the opposite rail while the side is off, so the cut-off charge comes from the
       supply.
     - ``charge`` bench at every corner: both switches pulsed for the reset width every 20 ns,
       net charge a cycle and the static phase error it implies.
   * - 11
     - CPU time of the longest runs.
     - minor
     - Corrected loop gain, 2 µs closed-loop run, short oscillator runs from initial conditions.
     - CPU time of each bench in a whole run, recorded in the README's results.
   * - R1
     - The plan gave two readings of ``m[2:0]`` (M itself and M − 4), so a logic driving M − 4 into
       a divider decoding M would lock N = 8 at 800 MHz with every row still passing.
     - critical
     - One encoding: ``m[2:0]`` = M − 4. Code 000 divides the ÷2 clock by 4 and turns on 4 pump
       units, code 100 divides by 8 with 8 units, codes 101 to 111 are not used.
     - The divider, the pump and the transistor benches use M − 4 (the ``loop`` bench drives 100
       for N = 16, the ``divider`` bench runs every code). The logic and the model must use the
       same table when they are written.
   * - R2
     - The jitter estimate left out the noise of ``i_ref``, which is common to every stage and
       reaches frequency through the replica loop. At 50 µA and gm/ID of 10 it alone gives about
       10 ps rms against the 12 ps limit.
     - major
     - The reference mirror node carries a 2 pF filter capacitor. The noise of ``i_ref``, the
       swing reference and the replica op-amp must enter the jitter sum with simulated frequency
       sensitivities, under a budget line of their own.
     - Comes with the loop model's noise estimate (row ``jitter``).
   * - R3
     - With ``up`` and ``dn`` sampled only 1.25 ns after the feedback edge, a reference lead of 2 ns
       and one of 18 ns look the same. A loop 0.1% slow with ``vctrl`` at the top of the window
       keeps ``lock`` for about 18 µs while the phase slides, and the false lock pre-empts the
       ACQUIRE timeout.
     - major
     - The lock detector must also sample ``up`` at the ÷2 falling edge just before each
       ``fb_clk`` edge and count a high there as an unlocked strobe.
     - Comes with the logic and its bench.
   * - R4
     - Two control points per band give only the mean slope. A band with 100 MHz/V on average and
       40 MHz/V at 0.45 V crosses over near 0.56 MHz with about 48° of margin, while the model
       reads 55°.
     - major
     - The phase margin must use the lowest and highest local gain of each band from at least five
       control points across the window.
     - The ``loop`` bench measures five control points of the preset band and prints the lowest and
       highest local gain. The ``vco`` bench over every band and the model's margin come later.
