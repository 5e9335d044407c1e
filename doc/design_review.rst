Design review
=============

The plan of the lane was reviewed before design work by reviewers who had no part in it and were
given only the requirements and the plan. Each finding below is a failing case worked through the
plan, with its severity, the fix now in the design, and the test or run that covers it. A second
reading of the plan added the cases C1 to C3. Where the part that a fix needs is not built yet, the
table says so and the item is listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's phase table stopped at the interpolator, so the transistor slicers would sample
       0.15 to 0.5 UI late once the loaded clock buffer and the slicer aperture were added, and a
       ±3 % duty error put the odd bits ±30 ps from the even ones.
     - Serious
     - The lane bench takes the sampling instant of each code from the transistor interpolator,
       the loaded clock buffer and the slicer's measured aperture, at the corner being run. The
       clock buffer is designed for 50 ± 1.5 % duty.
     - Lane bench: printed ``aperture_ps`` and ``timing_margin_early_ui`` and
       ``timing_margin_late_ui`` at the applied instant. ``model_agreement`` is not built yet.
   * - R2
     - A sign-sign Mueller-Muller loop locks 0.02 to 0.3 UI before the eye centre, and a constant
       added to the interpolator code is absorbed by the integral path.
     - Serious
     - Phase offset as a signed bias on the 16-UI vote, and a centring state after lock.
     - Not built yet (logic). Rows ``stat_eye_early`` and ``stat_eye_late`` are pending.
   * - R3
     - A PWL driver held at its first bit charges the 100 nF coupling capacitors to a data level,
       which decays with a 10 µs time constant and closes every eye of a 100 ns run.
     - Serious
     - The drivers sit at zero differential when the operating point is solved, and the first bit
       enters through an edge.
     - The lane bench exits non-zero above 5 mV of differential pad voltage at time zero, and
       prints ``pad_offset_mv``. The channel tests check the driver at time zero.
   * - R4
     - An eye scan that froze the loop slipped about 1,260 UI at +300 ppm.
     - Serious
     - Proportional path and ``dlev`` held during a scan, integral path tracking, bounded dwell,
       return to the lock point between points.
     - Not built yet (logic).
   * - R5
     - The self-synchronising checker rebuilt its reference from errored bits at the eye edge.
     - Moderate
     - The checker free-runs once synchronised and serves as the reference for centring and scan.
     - Not built yet (logic).
   * - R6
     - A 1 kΩ calibration switch left 95 % of a live input in place, so a search with the far end
       sending ended tens of codes off and nothing was flagged.
     - Moderate
     - PMOS-led transmission gate of at most 60 Ω at slow, a far-end-idle bit, a one-sided vote
       around the result, and flagged slicers left out.
     - Switch: 37 Ω at typical and 52 Ω at slow (frontend measurements, schematic), at 61 fF a
       side instead of about 15 fF, see the design notes. Logic: not built yet.
   * - R7
     - With no mismatch the threshold bench would print 127 steps of reach instead of the 107
       left after trim, and an idle sign leg could make codes −0 and +0 differ.
     - Moderate
     - The slicer_dac bench trims a 32 mV input offset first and sweeps the codes through the
       saturating sum from the trimmed zero. The sign steers no current at zero magnitude.
     - ``threshold_reach_up``, ``threshold_reach_down``, ``threshold_monotonic``.
   * - R8
     - At the 3.6 mV corner code ±127 asks for ±457 mV and the compressed input pair grows the
       step past 4 mV.
     - Moderate
     - Step at most 3.2 mV at mid-scale and 3.6 mV at ±127 over corners.
     - ``threshold_step`` at every corner with codes ±127 in the sweep.
   * - R9
     - 8 dB of peaking a stage leaves a 59 to 67 mV inner eye at slow, against 70 mV.
     - Moderate
     - 6 to 7 dB a stage at typical, zero near 250 MHz, gm·RL ≥ 2.1 at slow.
     - ``ctle_eye_height`` at every corner, from the lane bench.
   * - R10
     - Three CPU budgets were too low (interpolator, model, lane).
     - Moderate
     - Benches re-costed, the fault that moves a model row aimed at the model bench.
     - CI run time, recorded at each landing.
   * - C1
     - A code change on a running clock can drop or add a 1 GHz edge when skewed binary bits pass
       through a distant code at a quadrant edge.
     - Serious
     - Retime the decoded selects inside the interpolator; the logic moves one code a step.
     - Bench ``pi_crossing`` crosses each quadrant edge both ways with skewed bits and counts
       clock edges. The first-cut interpolator loses 15 edges in 16 crossings at typical, and
       a version retimed on one edge still lost 4, so the project's own row
       ``pi_crossing_edges`` is open in ``signoff/pending``.
   * - C2
     - Calibration can finish milliseconds before the input common mode has settled after
       power-up, and store trims for the wrong common mode.
     - Serious
     - A settling state of at least 10 ms before calibration, shortened by a parameter in
       simulation. The bench ``cm_settling`` shows 5.6 ms at typical (1.25 ms time constant
       through the centre tap's 6.2 kΩ), so a 10 ms wait covers it.
     - The project's own row ``cm_settle_before_cal`` holds the settling time under 10 ms at
       every corner. Sequencer: not built yet, listed in ``signoff/pending``.
   * - C3
     - Calibration with the neighbouring pair active fails the 90 % one-sided vote at two codes
       from the result and flags all four slicers.
     - Moderate
     - Vote about 16 codes either side of the result: an alternating aggressor at -28 dB gives
       about ±18 mV at the slicers, which averages out over that span, while victim data
       through the closed switch (about ±90 mV) is still caught.
     - Not built yet (logic). Listed in ``signoff/pending``.
