Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirement and the plan.
They worked concrete cases through it and reported the faults below, each with its failing case.
A second reading of the plan added cases R1 to R4. A second round read the first loop as built,
with short runs of its own oscillator and divider decks at the three corners, and the plan for the
logic, the model, the corners, the layout and the flow, and added findings 12 to 20. A third round
read the logic, model and corners as built and the plan for a quieter oscillator, and added
findings 21 to 29, of which 21, 23, 28 and 29 belong to the lock-keeping work. A fourth round read
the drawn core as built and added findings 30 to 33. The table
gives the fix that the design carries and the test or run that covers each finding. Runs named by
a letter are those of the README's results. Where the covering test fails or is not built, the
cell says so, and the finding stays open in the pending list.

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
     - Filter sized from the oscillator gain and pump current measured at the band for 800 MHz
       (146 MHz/V and 60.1 µA), with crossover near 1.2 MHz and the zero and pole 16 apart (hand
       calculation in the design notes).
     - ctest ``model_open_loop`` checks the model's crossover and margin with the plan's parts
       (1.20 MHz and 57°, each within 2%, and 55.5° with a 45 MHz replica loop). Row
       ``phase_margin`` of the ``model`` bench is met at 53.3°, 52.7° and 52.5° at tt, ss_hot and
       ff_cold in the ``.ci/run`` of 5ba4243 (run S). An earlier run on older netlists read
       49.5°, 47.9° and 50.1° (run M2).
   * - 2
     - Band search kept the band below the target, which the fine range could not reach.
     - critical
     - Bands B and B+1 are both counted and the nearer is kept. The fine range is 3.7 to 4.0 band
       steps at every corner.
     - ``model`` bench cold starts with the band table shifted by 0 to 0.9 of a step at N = 8 and
       16 at every corner (``lock_n8`` and ``lock_n16`` met in runs M1 and M2). ``logic`` bench
       cases ``nearer_band_0.8_step_n16`` and ``_n8`` (band B+1 kept) and ``cold_start_n8`` to
       ``_n16``. The ``vco`` bench gives an overlap of 71 to 74% at every corner (run V).
   * - 3
     - CHECK rejected good bands at N = 8.
     - critical
     - CHECK limit set per N from the half fine range. ACQUIRE tries the neighbouring band after
       40 µs before ``cal_fail``.
     - ``logic`` bench cases ``check_n8_shift_0.0`` to ``0.9`` (CHECK passes at every tenth of a
       step), ``cal_fail_range_below_n16`` and ``cal_fail_range_above_n8`` (``cal_fail``, pump off,
       lock never high), ``acquire_neighbour_n16`` and ``acquire_fail_n16`` (run G). The limits
       (13, 12, 11, 10 and 9 counts at N = 8 to 16) come from the ``vco`` bench's worst half band
       step and the fine range that the drift row leaves (design notes), and the ``logic`` bench
       passes with them (run X).
   * - 4
     - Replica loop lag missing from the margin.
     - major
     - Replica loop with 1.3 pF on ``vbp``, 56 to 111 MHz of small-signal unity gain, and its lag
       fitted into the model.
     - The ``vco`` bench prints ``lag_ns``, fitted on a 100 ns record after a 10 mV step at the
       band for 800 MHz, and the opened replica loop's gain, unity-gain frequency and margin, held
       by the project rows ``replica_lag``, ``replica_gain``, ``replica_unity`` and
       ``replica_margin`` (run X). The model's characterisation fits the lag through the same code
       and uses it in ``phase_margin_deg``.
   * - 5
     - The transistor run started from an undefined phase step.
     - major
     - Divider flip-flops set by initial conditions, first reference edge placed 2 ns ahead of the
       first feedback edge found in a placement run, first detector error measured and printed,
       and the model started from that error and the filter voltages.
     - The ``loop`` bench prints the first detector error at every corner (run L0), and the tt
       rerun with the reference 1 ns later is recorded in the design notes. ctest
       ``meas_settling`` checks the settling measurement on a decaying error with a 120 ps offset.
       The model answers the same step, and ``settle_error_pct`` and
       ``peak_error_pct`` are at most 4.3% and 5.2% at every corner (run L1, outside
       ``signoff``).
   * - 6
     - Lock declared on a slipping loop.
     - major
     - Lock qualified on phase at the strobe, on ``up`` at ``fb_early`` and on a matching count.
     - ``logic`` bench cases ``slip_fast_*`` and ``slip_slow_*`` with ``vctrl`` pinned 0.1, 0.3 and
       1% off (run G). The ``model`` bench's review cases with the oscillator off target pass at
       every corner (run M1).
   * - 7
     - A change of N while locked raised ``ref_lost`` and jumped bands.
     - major
     - A write of ``n_code`` restarts at SEARCH with both detectors disarmed, and the band and
       divider code change only once the strobe domain holds the search setting.
     - ``logic`` bench cases ``n_change_16_to_12``, ``n_change_16_to_8`` and ``n_change_8_to_16``
       (run G), and the ``model`` bench's review cases of the same writes at every corner (run M1).
   * - 8
     - Loss of reference outside LOCKED went unflagged.
     - major
     - Detector armed in every state, flagging in ACQUIRE, LOCKED and HOLD on two empty strobes or
       on one after an early last edge.
     - ``logic`` bench cases ``ref_stop_acquire_n8_*``, ``ref_stop_acquire_n16_*`` and
       ``ref_return_acquire_n8``, ``_n16`` (run G). Rows ``reference_loss_flag`` and
       ``reference_loss_hold`` of the ``model`` bench are met at every corner (1.24 to 1.28
       periods and 0.98 to 2.44%, run M2).
   * - 9
     - The held DN after a missing reference edge pulled the output by 5 to 9%.
     - major
     - Strobe on the next ÷2 falling edge (``fb_strobe`` of the ÷M). The flag clears ``pump_en``,
       and a strobe that finds ``dn`` high stops the pump until the next reference edge.
     - The ``pump`` bench stops the reference with DN held until ``pump_en`` falls 1.5 ns after
       the feedback edge and prints the ``vctrl`` step (``lor_vctrl_peak_mv`` −30 to −43 mV, run P).
       ``lor_drift_pct`` of the ``model`` bench at N = 8 and 16 (run M2), and ``logic`` bench
       cases ``ref_stop_locked_n16`` and ``_n8``.
   * - 10
     - Charge sharing in the source-switched pump left about 2 fC a cycle.
     - major
     - Cascoded units on one shared source node a side, with one switch and one clamp that holds
       the node at the opposite rail while the side is off, so the cut-off charge comes from the
       supply.
     - The ``pump`` bench at every corner: the real detector with aligned edges into the pump,
       the charge of the third cycle at 0.45 V, 0.85 V and the lock voltage, and the static phase
       error it implies (``offset_ps``). The lock point meets 1 fC at every corner, but the ss_hot
       window ends miss it (1.24 and −3.32 fC, run P).
   * - 11
     - CPU time of the longest runs.
     - minor
     - Corrected loop gain, 25 ps steps and a loop run that ends 20 cycles after lock, short
       oscillator runs of the core alone.
     - CPU time of each bench from its own runs, recorded in the README's results. The ``loop`` bench takes 27 to 28 CPU
       minutes a corner (run L1), over its budget, and no whole ``.ci/run`` has been timed on the
       redesigned blocks.
   * - 12
     - Raising ``pump_en`` shared 4.8 pF of grounded pump gates and decoupling with ``vbn_ref``
       (0.46 to 0.27 V), and the ring stalled for about 20 ns.
     - critical
     - Unit gates biased at all times through an rppd and cap_cmim filter. ``pump_en`` and
       ``m[2:0]`` switch static enables in the group sources.
     - The ``pump`` bench's enable run at every corner: references, core at the band for 800 MHz
       and pump, ``pump_en`` 0→1→0 and ``m`` 100→000→100. ``vbn_ref_dip_mv`` is at most 0.002 and
       ``period_change_pct`` at most 0.57 (run P). The first pump in the same run gave a 204 mV
       dip and a stalled ring.
   * - 13
     - In lock ``up`` and ``dn`` both pulse at the feedback edge, so a flop clocked by ``fb_clk``
       finds ``up`` high in every cycle and lock never comes.
     - critical
     - The ÷M gives ``fb_early``, the ÷2 falling edge before each ``fb_clk`` edge, taken from the
       terminal count on the opposite phase, and the logic samples ``up`` there.
     - The ``divider`` bench prints how far ``fb_early`` leads ``fb_clk`` at every N and corner (0.99 to
       1.06 ns at 880 MHz, run D) and counts a misplaced early edge as a miscount. ``logic`` bench
       cases ``delays_reset_293ps_*`` and ``delays_reset_443ps_*`` at N = 8 and 16, with the
       measured reset widths and buffer delays. Fault ``logic_no_early_sample``. The transistor
       bench of the detector, the ÷M and a kit flop with offsets of 0, ±50 ps and ±2 ns is not
       built.
   * - 14
     - A 2 µs reference gap inside a search count at ss_hot cleared a bit that should be kept and
       ended in ``cal_fail`` with no flag.
     - major
     - Loss-of-reference detector armed in SETTLE, SEARCH and CHECK on six empty strobes. A loss
       discards the count, raises ``ref_lost`` and restarts at SETTLE once the reference is back.
     - ``logic`` bench cases ``ref_gap_step1``, ``ref_gap_step2``, ``ref_gap_step6``,
       ``ref_gap_count_b`` and ``ref_gap_count_b1`` at N = 8 and 16, each ending locked on the
       right band (run G). The ``model`` bench's review cases of the same gaps pass at every corner
       (run M1).
   * - 15
     - A whole run was about 310 CPU minutes, beyond 30 minutes on 8 cores and two hours on 2.
     - major
     - The budget table of the architecture: ``loop`` 20 minutes a corner, ``vco`` from DC sweeps
       of the tail current with transient anchors, detector and pump benches folded into ``pump``.
     - Single-bench runs: ``vco`` 191 to 240 s a corner and 71 to 108 s a sample (run VS, four
       of ten over 90 s), ``pump`` 83 to 98 s, ``divider`` 68 to 71 s, ``model`` 237 to 254 s
       without the jitter estimate (run M1), which alone took 114 to 143 s at tt (run J). The ``loop``
       bench took 1631 to 1700 s against its 1200 (run L1). In the whole ``.ci/run`` of 225fcc9
       on 8 cores (run U) every bench is inside its budget (``loop`` 927 to 982 s, ``vco`` 175 to
       204 s and 55 to 83 s a sample, ``model`` 153 to 253 s with the jitter estimate, ``pump`` 67
       to 70 s), and the run took 24.7 minutes. The same ``.ci/run`` limited to two cores took
       41.4 minutes.
   * - 16
     - With the feedback 1% slow in ACQUIRE, two empty strobes flagged 2.03 periods after the
       first missing edge.
     - minor
     - One empty strobe flags when the last reference edge of the interval before came ahead of
       ``fb_early``. The reference gray count is also sampled at ``fb_early``.
     - ``lor_flag_periods`` of the ``model`` bench over the loss time swept across a period with
       the feedback ±1% off at N = 8 and 16: 1.24 to 1.28 periods (run M2). ``logic`` bench cases
       ``ref_stop_acquire_*`` over ten phases: at most 1.19 periods (run G).
   * - 17
     - The lowest band ran at 416 MHz at ff_cold and the highest reached only 873 MHz at ss_hot.
     - critical
     - Band DAC with a base of 6 units, the ring's load capacitors removed, and long tails on a
       mirror with headroom.
     - The ``vco`` bench at every corner: lowest band 274, 261 and 233 MHz, highest 1297, 1204 and
       1361 MHz at tt, ss_hot and ff_cold (run V). Ten mismatch samples at tt give 240 to 291 MHz
       and 1231 to 1348 MHz (run VS).
   * - 18
     - The fine gain compressed at ss_hot to 28.5 MHz/V at the top of the window.
     - major
     - The fine device has its own PMOS mirror into ``vbn``, the DAC's diode is 80 µm wide, and the
       tails are 96u/1u.
     - Five-point gains of the ``vco`` bench: 108 to 217 MHz/V over five bands and the band for
       800 MHz at every corner (run V), inside 0.55 to 1.8 times the 146 MHz/V for which the
       filter is sized. Row ``phase_margin`` is met (52.5° to 53.3°, run S). The ``loop`` bench settles
       inside 200 ps at 1.058 µs at ss_hot (run S).
   * - 19
     - Parking the filter on a tap of the ``v_low`` divider moved the replica's reference for
       about 2 µs at a cold start.
     - minor
     - ``v_mid`` has an rppd divider of its own.
     - A development run at tt showed no move of ``v_low`` while the filter parks from 0 V (482 mV
       before). The model's characterisation measures the park time constant
       (``benches/model_park.sp``, 0.79, 1.26 and 0.51 µs at tt, ss_hot and ff_cold, run K), and
       its cold starts use it and lock (runs M1 and M2). SETTLE now lasts 384 reference cycles
       (7.68 µs) and every search starts there, so about 1 mV of a 0.65 V park is left at the first
       count at ss_hot (model at 4ec9bb1). Six logic bench cases park from 0 V, from 1.2 V and
       after a new N with a 1.6 µs time constant (run G).
   * - 20
     - A supply step of 60 mV or a temperature change of 58 °C after calibration took the first
       cut out of lock.
     - critical
     - ``i_ref`` from a PMOS diode's Vsg, a copy of the fine device on a fixed gate that cancels
       its Vgs drift, and an amplifier of its own in the swing reference.
     - The ``vco`` bench prints the pushing and temperature coefficient at the band for 800 MHz
       and ``drift_margin_pct`` for every band used at N = 8 to 16, held by the project row
       ``vco_drift_margin``, met at every corner since the quieter core (3.97, 4.10 and 2.94%, run X).
       ``make supply-step`` runs the locked transistor loop through a 60 mV step in 10 ns at every
       corner (design notes, "Supply step in lock"). The ``logic`` bench has no drift case.
   * - 21
     - A loss of lock in ``LOCKED`` restarts calibration, although the loop rode a 60 mV supply
       step through with no slip.
     - critical
     - ``TRACK``, which keeps the band and the pump (architecture, Logic).
     - ``make supply-step`` runs the transistor loop on the extracted core with the logic joined in
       Icarus at tt, ss_hot and ff_cold with −60 and +60 mV (run S2): the logic stayed in
       ``LOCKED`` through every step, with no bad strobe, no slip and no band change, and the
       smallest strobe margin was 59 ps. A return from ``TRACK`` on transistors was therefore not
       exercised. ``logic`` bench cases ``jump_*``, ``lock_loss_jump_n16`` and
       ``phase_kick_1.5ns_n16`` lose lock and return to it on the same band, and the ctest
       ``loopbench.wrapper`` takes the logic of the supply step runs through ``TRACK`` and back on
       ideal detector signals.
   * - 22
     - The ``v_low`` filter went to ground, so a 60 mV supply step moved the free-running ring by
       9.5% and threw ``vctrl`` out of its window in lock.
     - critical
     - Every filter capacitor returns to the rail its node is referred to: the ``v_low`` filter is
       split in the divider's ratio between ``vdd`` and ``vss``, and the replica's compensation
       goes to ``vdd``. The band line filter is referred to ``vss`` like the tails' gates.
     - The ``vco`` bench's ``supply_step_pct``, held by the project row ``vco_supply_step``
       (1.07, 0.84 and 0.65%, run X), and ``make supply-step`` at the three corners (design notes). The
       static pushing of ``i_ref`` at ff_cold, which arrives through the band line filter over
       tens of microseconds, is not fixed (design notes, "Supply-following references").
   * - 23
     - A count limit in ``TRACK`` never restarts a band that the fine range cannot hold.
     - critical
     - The slip sum: (count − 256) summed over the windows since the loss of lock, carried for four
       windows after a return to ``LOCKED``, restarts calibration at ±4 counts.
     - ``logic`` bench cases ``beyond_reach_*`` (the oscillator 0.3 and 0.6% fast and slow beyond the
       reach of ``vctrl``: restart, lock on the neighbouring band, ``cal_fail`` low) and ``jump_*``
       (0.5, 1 and 3% both ways: band kept, lock back), the same cases as ``model`` bench review lines at
       every corner, and the fault ``logic_no_slip_restart``.
   * - 24
     - A fine device or a quiet DAC unit with its drain on the tail node has no headroom at ss_hot.
     - major
     - The band DAC, the fine device and its temperature copy sit on the input side of the band
       and fine diodes, whose outputs are the tails. The band tail (768u/2u) and the fine tail
       (48u/0.26u) are the only devices on the tail node.
     - The ``vco`` bench prints the tails' smallest drain voltage above saturation with ``vctrl``
       at 0.85 V over the bands used at N = 8 to 16, held by the project row ``tail_headroom``
       of 50 mV (132.8, 60.3 and 201.3 mV, run X), and the five-point local gains at every corner.
   * - 25
     - Power cannot buy the replica's share of the noise while the ring moves 9.4 GHz/V on ``vbp``.
     - major
     - The replica's noise follows its relative current noise, so the replica is two cells of the
       larger ring with loads of twice the length, and its amplifier has 32u/1u inputs at 80 µA.
       The sensitivity fell only to about 6.3 GHz/V against the 4.7 GHz/V aimed at.
     - The ``model`` bench prints ``dfdvbp_ghz_per_v`` and each source's jitter as figures
       (replica cells 4.2 ps, amplifier 2.2 ps, ``jitter_ps`` 8.60 ps,
       run X).
   * - 26
     - A filtered DAC line is kicked at every band change of the search.
     - major
     - The filter sits between the band diode and the band tails' gates and is bypassed while
       ``vctrl_hold`` is high, so the search's band changes reach the tails unfiltered and settle
       within about 25 ns.
     - The ``vco`` bench steps the band by eight units with the bypass closed, as in the search,
       and prints the frequency error 160 ns later (``kick_start_pct``, −0.011, −0.021 and −0.012%, run X).
       ``make band-kick`` follows it to the end of the count.
   * - 27
     - The filter's own resistor is a noise source.
     - minor
     - 200 kΩ with about 50 pF of tail gates, a corner near 16 kHz.
     - A source of its own in the estimate, ``jitter_band_filter_ps`` (2.3 ps, run X).
   * - 28
     - The static phase error is read in the tail of the step response.
     - minor
     - A run that starts at rest (architecture, Loop dynamics).
     - The ``loop`` bench reads ``phase_error_ps`` over the last 20 of 40 cycles of a transistor run
       that starts at the step run's settled ``vctrl`` on both capacitors with the edges aligned:
       18.90, 73.84 and 8.52 ps at tt, ss_hot and ff_cold (run Z). At ss_hot the run is still
       moving when it is measured (design notes, "Static phase error from rest"). The bench then
       took 1114 to 1253 s of CPU a corner, over its 1200 at ff_cold.
   * - 29
     - The pump stop after a late ``dn`` blanks the next DN pulse.
     - major
     - The stop also ends at the next feedback edge.
     - ``logic`` bench cases ``lead_*`` (leads of 0.9 to 1.2 ns at N = 16 and 2.0 to 2.4 ns at N = 8
       shrink every cycle, to under half by the seventh, with no restart) and ``phase_kick_1.5ns_n16``,
       the same leads as ``model`` bench review lines at every corner, and the fault
       ``logic_stop_until_reference``. ``reference_loss_hold`` stays met (2.48, 1.72 and 3.16%, run Y).
   * - 30
     - The merged extraction leaves out device capacitance: a 160u/0.13u NMOS of 16 fingers has
       Cgg of 197 fF finger by finger and 137 fF merged with ``ng=16`` and ``pre_layout=0``, so the
       extracted core ran faster than its schematic.
     - critical
     - Each merged device is ``m`` copies of one finger with Magic's ``pre_layout=0``, which
       matches the fingers exactly (``ng`` divides the kit's outer fringe term by the finger
       count). The design was mended on that netlist: the loop filter was sized again for
       175 MHz/V, and the swing reference follows 0.45 of a supply step (finding 33).
     - ``make device-caps``: Cgg 203.85 fF and Cdd 134.50 fF both finger by finger and merged,
       199.97 and 97.19 fF for the schematic device. The ``core`` bench's ratio of extracted to
       schematic frequency at both band ends, row ``core_ratio``, 0.8354, 0.8158 and 0.8644 at
       tt, ss_hot and ff_cold (run Q2). Every row again on that netlist in run Q2, where
       ``replica_gain`` misses at ss_hot (30.79 dB) and stays open (design notes, "Replica gain
       and tail headroom at ss_hot").
   * - 31
     - The bias-line sensitivities were one-sided differences, which near the frequency's maximum
       against the tail current measured the curvature.
     - minor
     - Central differences of 0.5 mV steps up and down, with the two one-sided values required
       to agree within 0.15 GHz/V or the jitter figure is withheld.
     - ctest ``noise_sense`` (quadratic responses with either sign of curvature, missing and
       garbled tables). The ``model`` bench prints both one-sided values and the central one for
       ``vbn``, ``vbp`` and ``vbf`` (run Q2).
   * - 32
     - The run from rest at ss_hot still moved while it was measured, because the band line
       started from another state than the step run's.
     - minor
     - The run from rest starts the band line where the step run left it, corrected for the
       ring's start kick by a secant step until it lands within 0.01 mV.
     - ``loop`` bench at ss_hot: ``phase_error_ps`` 1.26 ps, 0.74 and −3.26 ps over the two
       halves (run Q2).
   * - 33
     - A supply step in lock used most of the detector's window, the free-running excursion
       missed its row at every corner, and the +60 mV run stopped with a time reversal in the
       Icarus shim.
     - major
     - Holding each bias line in turn showed the fast path through ``vbn``: the tails' drains
       follow ``v_low`` and kick the band line through their gate-drain capacitance. ``v_low``
       now follows 0.45 of a supply step at the same level. The ``d_cosim`` output delay is the
       largest time step plus 5 ps, so ngspice never cuts back a step that the logic has passed.
     - ``make supply-path`` (held-line table in the design notes). ``vco_supply_step`` 0.573 to
       0.889% over the corners (run Q2). ``make supply-step`` at three corners and both signs with
       the strobe margins (run S2, README).
   * - R1
     - The plan gave two readings of ``m[2:0]`` (M itself and M − 4), so a logic driving M − 4 into
       a divider decoding M would lock N = 8 at 800 MHz with every row still passing.
     - critical
     - One encoding: ``m[2:0]`` = M − 4. Code 000 divides the ÷2 clock by 4 and turns on 4 pump
       units, code 100 divides by 8 with 8 units, codes 101 to 111 are not used.
     - The ``divider`` bench runs every code, the ``pump`` bench drives 100 and 000, and the
       ``loop`` bench drives 100 for N = 16. The logic drives ``m_o`` = ``n_code`` (reset 100), and
       every lock case of the ``logic`` bench checks it. The model's divider counts 2(m + 4) output
       cycles and its pump scales by m + 4 units. The ``codes`` deck writes every ``n_code``
       through the logic's registers with the logic in Icarus and checks the ÷M ratio and the
       number of pump units on transistors (``code_errors`` 0 at every corner, run C). It is not
       yet an entry of the sign-off configuration.
   * - R2
     - The jitter estimate left out the noise of ``i_ref``, which is common to every stage and
       reaches frequency through the replica loop. At 50 µA and gm/ID of 10 it alone gives about
       10 ps rms against the 12 ps limit.
     - major
     - The reference mirror node carries a 2 pF filter capacitor. The noise of ``i_ref``, the
       swing reference and the replica enters the jitter sum with simulated frequency
       sensitivities, under a budget line of its own.
     - The noise estimate at tt gives ``i_ref`` 29.5 ps, the swing reference divider 16.8 ps and
       the replica 29.6 ps, 45.1 ps on the references line against its budget of 3 ps, and a total
       of 53.1 ps against the 12 ps limit (run J). The ``model`` bench now runs it at tt, and row
       ``jitter`` has no recorded run.
   * - R3
     - With ``up`` and ``dn`` sampled only 1.25 ns after the feedback edge, a reference lead of 2 ns
       and one of 18 ns look the same. A loop 0.1% slow with ``vctrl`` at the top of the window
       keeps ``lock`` for about 18 µs while the phase slides, and the false lock pre-empts the
       ACQUIRE timeout.
     - major
     - The lock detector also samples ``up`` at ``fb_early`` and counts a high there as a bad
       strobe.
     - ``logic`` bench cases ``slip_*`` (run G). With the fault ``logic_no_early_sample`` applied,
       ``slip_slow_0.1pct_n16`` holds lock for 18.44 µs and ``slip_slow_0.3pct_n16`` for 5.14 µs,
       and the bench fails.
   * - R4
     - Two control points per band give only the mean slope. A band with 100 MHz/V on average and
       40 MHz/V at 0.45 V crosses over near 0.56 MHz with about 48° of margin, while the model
       reads 55°.
     - major
     - The phase margin uses the lowest and highest local gain of each band from five control
       points across the window.
     - The model's characterisation gives every band at 0.45 to 0.85 V in 0.1 V steps, and
       ``phase_margin_deg`` takes the smallest and largest segment slope of every band that can
       hold each N. The ``vco`` bench prints the five-point gains of bands 0, 16, 32, 48, 63 and
       the band for 800 MHz (run V). The margin row is met (52.5° to 53.3°, run S).
