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
     - The model takes the sampling instant of each code from the transistor interpolator, the
       loaded clock buffer and the slicer's measured aperture, at the corner being judged, and
       the clock buffer's duty loop holds the even and odd split.
     - The model bench's interpolator table through the loaded clock buffer and the slicer
       aperture, the lane bench's printed timing margins at the applied instant, and
       ``model_agreement`` at every corner.
   * - R2
     - A sign-sign Mueller-Muller loop locks 0.02 to 0.3 UI before the eye centre, and a constant
       added to the interpolator code is absorbed by the integral path.
     - Serious
     - Phase offset as a signed bias on the 16-UI vote, and a centring state after lock.
     - Logic bench case ``centring`` (both phases' centred codes within 4 codes of the model's eye
       centres), and ``stat_eye_early``, ``stat_eye_late`` at the codes the logic reaches.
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
     - Logic bench case ``eye_scan_plus_300ppm``: zero PRBS errors and the same word alignment after
       the scan.
   * - R5
     - The self-synchronising checker rebuilt its reference from errored bits at the eye edge.
     - Moderate
     - The checker free-runs once synchronised and serves as the reference for centring and scan.
     - Logic bench cases ``centring`` and ``eye_scan_plus_300ppm``.
   * - R6
     - A 1 kΩ calibration switch left 95 % of a live input in place, so a search with the far end
       sending ended tens of codes off and nothing was flagged.
     - Moderate
     - PMOS-led transmission gate of at most 60 Ω at slow, a far-end-idle bit, a one-sided vote
       around the result, and flagged slicers left out.
     - Switch: 37 Ω at typical and 52 Ω at slow (frontend measurements, schematic), at 61 fF a
       side instead of about 15 fF, see the design notes. Logic bench cases
       ``cal_far_end_sending`` (flagged, no hang) and ``cal_stuck_slicer``.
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
     - Bench ``pi_crossing`` walks the code one step a clk125 cycle through each quadrant edge and
       the wrap, both ways, from flops on the lane's own clock with skewed bits, and counts clock
       edges. The project's own row ``pi_crossing_edges`` holds it at every corner. The first-cut
       interpolator lost 15 edges in 16 crossings at typical.
   * - C2
     - Calibration can finish milliseconds before the input common mode has settled after
       power-up, and store trims for the wrong common mode.
     - Serious
     - A settling state of at least 10 ms before calibration, shortened by a parameter in
       simulation. The bench ``cm_settling`` shows 5.6 ms at typical (1.25 ms time constant
       through the centre tap's 6.2 kΩ), so a 10 ms wait covers it.
     - The project's own row ``cm_settle_before_cal`` holds the settling time under 10 ms at
       every corner. The sequencer waits ``SETTLE_CYCLES`` (1,250,000 cycles of clk125, 10 ms) by
       default.
   * - C3
     - Calibration with the neighbouring pair active fails the 90 % one-sided vote at two codes
       from the result and flags all four slicers.
     - Moderate
     - Vote about 16 codes either side of the result: an alternating aggressor at -28 dB gives
       about ±18 mV at the slicers, which averages out over that span, while victim data
       through the closed switch (about ±90 mV) is still caught.
     - Logic bench case ``cal_with_aggressor``: no slicer flagged and every trim within two codes.

Review of the first lane
------------------------

The first transistor lane was read as a designer reads it at a design review: every cell netlist,
the top level, the benches and the waveforms of the clean-clone CI run. Its findings, L1 to L8,
and the four faults P1 to P4 found when the changed plan was reviewed again, are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The threshold DAC trimmed a 32 mV offset in 21 codes at typical, 6 at slow and 74 at fast,
       and stepped 1.25 mV a code near zero and over 4 mV near the ends, so no threshold row could
       be measured.
     - Serious
     - Degenerated input pair, a DAC of paired unit sources with a clocked return switch a unit
       (no shared switch with a code-dependent drop), and the DAC bias from a replica of the
       degenerated pair in the bias cell, so the step tracks the pair's transconductance.
     - ``threshold_reach_up``, ``threshold_reach_down``, ``threshold_step`` and
       ``threshold_monotonic`` at every corner on ``slicer_dac``, the tracker's known-answer tests
       in ``tests/test_slicer_dac.py``, and the planted fault ``dac_sign``.
   * - L2
     - The interpolator lost 15 clock edges in 16 quadrant crossings with skewed code bits at
       typical, and stepped back 10.4 ps at the 111 to 112 carry at slow.
     - Serious
     - The code is registered inside the cell on ``rclk`` (the lane's ``clk250``), and c4 to c0
       are decoded to 32 unit legs, each with its own switch and flop.
     - ``pi_crossing_edges`` and ``pi_monotonic`` at every corner.
   * - L3
     - The odd bits were sampled up to 41 ps away from half a period after the even bits.
     - Serious
     - A duty-cycle loop in the clock buffer steers only the edge that makes the rising ``clkb``,
       so ``clk`` and with it every even sampling instant is independent of the loop state.
     - The project's own row ``even_odd_spacing`` from the lane bench at every corner, and the
       measured split in the model's deterministic jitter.
   * - L4
     - The error slicers' codes came from the pulse's main cursor at a nominal 2.5 mV a code, so
       they read 0 % or 100 % ones on sent 1s and a Mueller-Muller detector would get nothing.
     - Moderate
     - ``dlev`` is trained by the logic on the model at the same corner, and the lane runs on the
       codes the logic drives.
     - ``lane_codes_from_logic``, and the printed ``error_slicer_ones_pct`` at every corner.
   * - L5
     - The CTLE output common mode spanned 0.86 to 1.03 V over corners, which moves the slicer
       pair's transconductance and the DAC step, and slicer kickback was absent from the model.
     - Moderate
     - The DAC step now follows the degenerated pair through its replica bias, and the model's
       pulse is compared with the transistors on the same bits.
     - ``threshold_*`` and ``model_agreement`` at every corner.
   * - L6
     - A 2 mV decision took 554 ps at slow, and the demultiplexer's load setup (90 ps at slow) and
       shift hold (135 ps at fast) were below 150 ps.
     - Moderate
     - See the design notes of the slicer and the demultiplexer.
     - The crossed-corner runs, and ``prbs_errors`` at every corner.
   * - L7
     - The lane bench cost about 2 CPU s a bit and up to 707 CPU s a corner before the model's runs.
     - Moderate
     - The block runs share one ngspice run where they can, and the interpolator table measures a
       subset of codes on the loaded clock path.
     - The CPU seconds that the model and lane benches print, recorded at each landing.
   * - L8
     - A behavioural stand-in that no test covered sat in the lane folder, the channel's figures
       imported from ``devis/``, and the aggressor's far-end load was written twice.
     - Minor
     - The stand-ins are removed, the PRBS generator is in ``channel/``, and the far-end load is
       defined once in the channel's drivers.
     - Reading of the tree.
   * - P1
     - A small full-scale DAC current could not reach the top codes, and the pair's compression
       pushed the step past 4 mV from about code ±100 at slow.
     - Serious
     - Full scale of about one tail current, a degenerated pair, and a step of 2.0 to 3.0 mV a code.
     - ``slicer_dac`` at slow through codes ±127, and the ``threshold_*`` rows at every corner.
   * - P2
     - A one-code-a-cycle clip wound up the loop's integral at +300 ppm, so a held proportional
       path slipped 0.6 UI a µs.
     - Serious
     - A phase accumulator with fractional bits and a half-code proportional step, an integral that
       saturates, and a hold that advances at a rate measured from the phase itself.
     - The logic bench's case ``hold_proportional`` at ±300 ppm, under 2 codes of drift.
   * - P3
     - Registering the code left the static carry step of the binary-weighted legs in place.
     - Serious
     - Thermometer-decoded unit legs.
     - ``pi_monotonic`` at every corner, with the interpolator bench printing the step at each
       former c4 carry.
   * - P4
     - Centring on one error slicer put the whole even and odd difference on the other phase.
     - Serious
     - The split is corrected in the clock buffer's loop, and centring finds both phases' eye edges
       and sets the lock at the middle of their common opening.
     - The own row ``even_odd_spacing``, and the logic bench's case ``centring`` against the
       model's eye centres.


Closing the corners
-------------------

Running the model and the lane at every corner found the faults below. Each was checked on the
schematic and fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The interpolator's code register had a positive hold time at slow. Its register clock
       arrived 350 ps after ``rclk``, and a code bit that changed 140 ps after ``rclk`` was taken on
       the same edge, so a 32-code step read as code 0 for a cycle and the model bench stopped at
       slow.
     - Serious
     - Wider register clock buffers, and four inverters on each code pin ahead of the decoder. The
       hold time is negative at every corner, and the setup stays under 1 ns of the 4 ns cycle.
     - The model bench's interpolator table at every corner, and ``pi_crossing_edges``, whose
       code flops run on the lane's own clock.
   * - K2
     - The model's table read an even and odd split of 34 to 52 ps, because each 32-code step
       disturbs the duty loop for several cycles, while the lane held the split within 4 ps. The
       model's deterministic jitter carried the false split.
     - Moderate
     - The table reads ``clk`` in the stepped cycles and the split after four cycles at a held code.
     - The printed ``table_even_odd_error_ps`` against the lane's ``even_odd_spacing`` at every
       corner, and the tests of the split reader.
   * - K3
     - A 40 ps cap on the time step moved single clock edges by up to 15 ps at fast, read as a
       16.5 ps even and odd split in the lane.
     - Moderate
     - A 20 ps cap in every block run and in the lane, at 10 % more CPU time.
     - ``even_odd_spacing`` at every corner.
   * - K4
     - The interpolator bench read its first code before the duty loop had settled, which gave a
       32.8 ps step at slow, and the crossing bench ended inside its own end guard and counted 7 of
       its 8 code steps.
     - Moderate
     - Both benches start the duty loop near its settled point, the crossing bench runs 4 ns
       longer, and its script withholds the figure when a step is not counted.
     - ``pi_step`` and ``pi_crossing_edges`` at every corner, and the script's tests.
   * - K5
     - The odd data demultiplexer lost 2 of 92 bits in the slow lane run with every slicer decision
       right, because word 2 loaded the output of a slow delay inverter as it settled.
     - Serious
     - Word 2 loads the slave node ahead of the delay, with an inverter for its polarity.
     - ``prbs_errors`` at every corner.
   * - K6
     - The slicer's threshold depends on its previous decision, by 0.8 mV at code 113 at typical
       and 0.5 mV at code 0 at slow, so the threshold benches lost their 150 µV checks and withheld
       every figure.
     - Moderate
     - Found to come from the floating source nodes of the pair and the DAC banks and from kicks
       on ``dbias``. Precharging the nodes cost 34 ps of decision time and 18 fF of clock load and
       left 0.6 mV at slow, so the cell keeps the memory, which is under the slicer's noise, and
       the threshold benches read each threshold after a decision forced to 0. The memory still
       reaches two decisions back through ``dbias``, so slicer_dac withholds its fast figures and a
       few slicer_offset samples give none. Superseded by T2, because the double-tail slicer has
       no shared ``dbias`` line.
     - ``threshold_*`` and ``slicer_offset`` at every corner (typical and slow read within their limits
       outside CI, except ``threshold_step`` at typical, but only with a looser trial check), and the tracker's test against a stand-in comparator with
       0.4 mV of memory and a lagging code.
   * - K7
     - At ss and -40 °C the clock buffer loses clkb while its loop control is under about 0.55 V,
       and it starts there when its input is high at time zero.
     - Moderate
     - None yet. Two steering changes each missed ``clk_split`` at another corner and were withdrawn.
     - The crossed-corner record, open.
   * - K8
     - The interpolator's register clock moves its output edge by up to 4 ps with the edge's place in
       the ``clk250`` cycle at slow.
     - Minor
     - None yet.
     - ``pi_step`` at slow (18.47 ps in the clean-clone run), open.
   * - K9
     - A DAC bank's pass and ground devices were driven from one slow NOR gate, so both conducted
       for about 700 ps at a code change and pulled ``dbias`` down by up to 230 mV. Every slicer's
       threshold was wrong for several nanoseconds after a large step, which made the old threshold
       benches trim to code 64.
     - Serious
     - A cross-coupled NOR pair a bank, sized for its gates, drives the two devices
       break-before-make.
     - ``threshold_*`` and ``slicer_offset`` at every corner (the trim lands at code 13 to 16 with
       the 32 mV offset), and the dbias step deck recorded in the design notes.
   * - K10
     - The mean of the decision kicks moved ``dbias`` by 10 mV with one slicer at code −112, so
       the error slicers' ``dlev`` would have shifted the data slicers' trims by several
       millivolts.
     - Moderate
     - 6 pF and a 600 µA reference on ``dbias`` bring the shift to about 2.5 mV.
     - ``prbs_errors`` and ``model_agreement`` at every corner. No row measures the trims' shift
       with ``dlev`` directly, so it is listed.


Review of the trained lane, the slicer
--------------------------------------

Four reviewers read the trained lane, one on each part, and a fifth read the plan that their fixes
changed. The slicer's findings are below. The clock path's (T5 to T13, Q1 and the
demultiplexer's part of Q4) are taken with the clock path and capture. A row marked open is in
``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The StrongARM slicer could not resolve inputs under about ±1 to ±10 mV before its clock fell
       at ss, 1.14 V and −40 °C, where the error slicers and offset calibration work.
     - Serious
     - A double-tail latch: an integrating input stage with the degenerated pair and PMOS
       precharge, and a latch stage clocked from an inverter of ``clk`` that regenerates from the
       rails. Its latch stage was resized so that the winner regenerates on a wider PMOS pair
       and the inverters behind it trip sooner. At ss and 1.14 V the 10 mV decision takes 367 and
       387 ps at −40 and 125 °C and the 1 mV decision 510 and 461 ps, never erased (clean-clone
       run on e9d463c).
     - The own rows ``slicer_decision_1mv``, ``slicer_decision_lost`` and
       ``slicer_decision_10mv`` on ``slicer_timing`` at −40 and 125 °C at every corner.
   * - T2
     - The gate-switched DAC hung every slicer's history and code on one slow shared bias line
       and needed 112 break-before-make devices a slicer.
     - Serious
     - Every unit gate sits on the slicer's own reference diode, fed by its own current from the
       bias cell and decoupled by a cap_cmim. Each bit's two halves are steered to ``dp`` or
       ``dn``, so no gate line switches and +0 and −0 are one state. The clocked switch of the
       plan could not stop matched units within the low phase, so the units conduct in both
       phases. 192 devices a slicer. At slow the threshold at −127 lay near −430 mV, where the
       pair has little gain left, so the references were cut from two ninths to a sixth of the
       replica's difference. The DAC then reaches at least 210 mV either way at every corner,
       is monotonic, and its largest step is 3.12, 3.74 and 3.18 mV at typical, slow and fast
       (clean-clone run on e9d463c). The mid-scale step is 1.97, 2.17 and 1.84 mV, under the
       plan's 2.0 mV at typical and fast. The threshold remembers the previous decision by
       0.67, 2.49 and 1.03 mV, held on the DAC's half nodes and, at −127, on the pair's sources;
       three attempts failed, and it is open. The law's deck still saw an error slicer move 3 to
       5.6 mV with the other slicers' codes, which is open.
     - The ``threshold_*`` rows and the own row ``slicer_memory`` on ``slicer_dac`` at every
       corner.
   * - T3
     - The threshold benches resolved below the simulator's accuracy. The 63 to 64 carry read
       6.04 mV on one bench and 3.84 mV on another.
     - Serious
     - A convergence run on the StrongARM cell put that carry at 3.85 mV at default tolerances and
       2.21 to 2.22 mV at reltol 1e-5 or 1e-6 with a fine time grid after each clock edge. On the
       double-tail cell the drains' reading missed the decisions by 8.2 and 23.7 mV, so slicer_dac
       reads the latch's escape time with every decision 0, fits its logarithmic law through four
       readings at the gain codes, and checks it within 20 µV. Its zero lies within 32 to 101 µV
       of bisected decisions at typical, and reltol 1e-4 with a 1 ps step limit converges it to
       1.5 µV. At slow the bench reads 5 to 8 mV below the threshold, where the latch escapes
       before 480 ps, and there the law's zero lies 0.36 to 0.52 mV below the threshold that
       ``q`` gives, which is open. slicer_dac takes about 35 CPU minutes a corner against 6
       planned. slicer_offset trims as the logic does and bisects the thresholds at code 0 and at
       the trim code by decisions at reltol 1e-3, which agree with the tight settings within
       50 µV, in 9 to 16 CPU s a sample. It does not read the carries.
     - ``slicer_dac`` and ``slicer_offset`` at every corner, and their tests against a stand-in
       slicer with known laws, a slow latch, a bent reading, a missing event and an unsettled
       code.
   * - T4
     - The model sampled at an instant what the slicer integrates over a window, so the ``dlev``
       that the logic found sat above the transistors' data level.
     - Serious
     - The model convolves the victim and crosstalk pulses with each slicer's sensitivity window,
       measured by decisions at the corner at the lane's codes. The pulses are taken with the four
       slicers clocking, and the DAC law with four slicers on their own references at the lane's
       code mix. The searches run at the lane's tolerances, which is open. With the references
       at a sixth the share differs by 11.3, 19.2 and 35.9 points at typical, slow and fast
       (clean-clone run on e9d463c). Rerun with the error threshold moved, the model matches the
       transistors only with its threshold a few millivolts lower at typical, about 10 mV higher
       at slow and 8 to 10 mV lower at fast, alike at both error slicers, and moving its sampling
       instant by 30 ps does not cover it. Open and not traced.
     - The own row ``error_slicer_share`` on the lane bench at every corner.
   * - Q2
     - A bit at 0 split between two switches puts their mismatch on every carry.
     - Serious
     - Each bit's units are two equal halves, each always switched wholly to one drain, so the
       zero rests on unit matching. The units are 1 µm by 10 µm. The trimmed offset is at most
       about 3 mV in 30 samples at each corner. The carries after trim need escape-time readings
       at about 4 CPU minutes a sample and are not read, so both carry rows are open.
     - The own rows ``carry_step`` and ``carry_step_monotonic`` on ``slicer_offset``.
   * - Q3
     - A slope at ±380 mV within 1.6 times its slope at zero allowed a step past the limit.
     - Serious
     - The pair's DC slope at 360 mV is 0.88 of its slope at zero at ss and −40 °C and 0.92 to
       0.93 at typical and fast (DC sweeps of the cell). With the references at two ninths the
       steps near full scale reached 4.29 mV at typical. At a sixth the largest step is 3.12,
       3.74 and 3.18 mV at typical, slow and fast (clean-clone run on e9d463c). The steps still
       repeat in fours, because bits 1 and 2 weigh more than 2 and 4 steps of bit 0, and the
       cause is not settled.
     - ``threshold_step`` at every corner.
   * - Q4
     - A slicer meeting 400 ps for 10 mV at ss and −40 °C decides a large input at ff and −40 °C
       in about 140 ps, short of the demultiplexer's hold.
     - Serious
     - ``slicer_timing`` prints the fastest decision, for 350 mV: 153 ps at fast and −40 °C, 191 ps
       at typical. The demultiplexer's capture is changed with the clock path.
     - The printed ``decision_fastest_ps``, and the demultiplexer's own margin row with the clock
       path.
   * - S1
     - Found in the clean-clone run on ba51c72. The lane deck solves its operating point with
       ``clk`` high, so the slicers on ``clk`` start with their DAC units in triode, and the
       reference node, with a time constant of microseconds, stays off for the whole run. The
       error slicer on ``clk`` reads 0 % ones on sent 1s at every corner.
     - Serious
     - Every deck starts each slicer in reset, with initial conditions that hold ``dp`` and ``dn``
       at the supply during the operating point. In the PRBS deck at typical the four references
       then agree within 0.2 mV after about 5 ns, and the error slicer on ``clk`` reads 43.2 %
       ones on sent 1s where it read 0 %. The whole lane bench at typical then read 45.5 and
       44.7 % against the model's 48.8 and 46.5 %, a share of 3.4 points (clean-clone run on
       0638f1d).
     - ``error_slicer_share`` at every corner, and a test that every slicer in a deck gets the
       initial conditions.
   * - S2
     - Found in the same run. At slow the crossing bench counted no step from code 95 to 96 and
       withheld its figure, after the slicers' clock-pin load fell from 50 to 56 fF to about 35 fF.
     - Moderate
     - None yet. The clean-clone run on 0638f1d, after the slicer's latch stage was resized, read
       0 edges at slow. The withholding was not traced, so it is listed and taken with the clock
       path, whose crossing bench is rebuilt there.
     - ``pi_crossing_edges`` at slow, and the listed item ``pi_crossing_slow``.
   * - S3
     - Found on the escape-time sweep. The DAC reference of the slicer under test rises by
       0.7 mV over 600 ns at code 64 and is still rising, because the clocked units pump it away
       from its operating point through a node with a time constant of microseconds. A sweep is
       tilted by up to about 1 mV at the ends of its range.
     - Moderate
     - None yet. The bench must start from the reference's clocked level, or the reference must
       settle faster.
     - Listed as ``dref_settling``, open.
   * - S4
     - Found on the slow sweep. At ss and 125 °C the latch escapes after 480 ps within about 4 mV
       of the threshold, and the seek's first readings after the bracket's forced 0 were still
       about 1 ps early, which threw the fit 25 mV off. slicer_dac gave no figure at slow.
     - Serious
     - slicer_dac doubles its margin while a reading escapes late, spaces the law readings a third
       of the margin apart, and skips two cycles after the forced 0. It reads every code at slow
       (clean-clone run on e9d463c). The law's zero against ``q`` at slow is listed as
       ``threshold_reading_slow``.
     - The ``threshold_*`` rows at slow, and a stand-in test with a slow latch.
   * - S5
     - The planted fault ``dac_sign`` (bit 0's sign inputs swapped) needed a short bench: a full
       sweep at three corners after everything else would have taken CI past its time.
     - Moderate
     - slicer_dac stops at the first threshold more than 1 mV below the code before it and
       prints that step. With the fault it stops at code −126 at typical and slow with −2.17 and
       −2.94 mV in about 150 CPU s. At fast the faulted cell loses code −127, so the row gives no
       value there, and in the clean-clone run on e9d463c the sign-off tool did not count the
       fault as caught. The fault is now aimed at the short bench ``dac_bit0`` (review item V3).
     - Stand-in tests of a falling step and a reversed sign, and the fault ``dac_sign`` on the
       own row ``dac_bit0_weight``.
   * - S6
     - Found in the offset samples. The raw offset is about 16 mV rms at typical and 19 mV at fast
       over 30 samples, against the plan's 8 mV. The pair alone gives about 3.6 mV, so most of it is
       likely the latch stage's offset behind the input stage's low gain, which is not split yet.
       The trim then takes up to 50 codes at fast, which leaves about 140 mV on one
       side, under the data level of about 170 mV there.
     - Serious
     - None yet. The trimmed offset is within 3.4 mV in every sample, but an error slicer with
       such an offset could not reach ``dlev`` on one side. Listed under ``cell_targets``.
     - ``slicer_offset`` prints the raw offset and the trim code of every sample.


Review of the double-tail slicer
--------------------------------

The slicer, its bias cell, their benches and the lane were read after three landings, with a
clean-clone run and three independent runs: a statistical eye computed afresh from the model's
parameters, thresholds bisected by decisions on the nominal slicer, and the DAC law bisected on
three mismatch samples. A reviewer then read the plan that their fixes changed (W1 to W5). A row
marked open is in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - On slicer_offset's sample 14 the DAC's gain is 0.88 mV a code at typical against 1.86 on
       sample 26, so after trim its threshold reaches only 82 mV below zero. The four references
       come from one replica driven by 40 mV on 0.15 by 0.13 µm tails, and a die shares it.
     - Serious
     - Open. The bias cell alone puts a reference up to 55.2 % from nominal. A reference from a
       full-scale replica on the slicer's own devices, its input the bench current across an
       rppd, meets 5.17 % at worst and holds every typical sample's gain within 1.80 to
       1.99 mV a code, but its current follows the rppd, so the present slicer's largest step
       at slow reads 4.28 mV. It is described in the design notes and not yet in the cell. In
       the clean-clone run on 7ef7c88 the worst reach after trim is 115.9 mV up and 53.0 mV down.
     - The own row ``dref_spread`` on ``bias_mismatch``, and ``reach_after_trim_up`` and
       ``reach_after_trim_down`` on ``slicer_offset``, 30 samples at every corner.
   * - V2
     - CI cost about 30,000 CPU s against 12,000, slicer_dac alone 2,200 to 2,450 CPU s a
       corner.
     - Serious
     - slicer_dac reads the codes that decide its rows (every carry's lowest, highest and an
       interior instance on each sign, ±64, ±127 and twelve check codes) at reltol 1e-3 with a
       2 ps step, which agrees with reltol 1e-4 and a 1 ps step within 43 µV. It took 510, 640
       and 553 CPU s at typical, slow and fast in the clean-clone run on 7ef7c88, over the 360
       planned, which is open. That run took 62 minutes on 8 cores.
     - Each bench's CPU in the sign-off report, and the listed item ``bench_cpu_budgets``.
   * - V3
     - The DAC sign fault gave no value at fast on the full sweep, so it was out of the
       configuration.
     - Serious
     - The short bench ``dac_bit0`` reads codes −1, 0 and +1 after the trim, at typical only.
       The clean cell's smaller bit-0 weight is 1.51 mV, and the faulted cell stops with a
       falling step of −1.60 mV.
     - The fault ``dac_sign`` on the own row ``dac_bit0_weight``.
   * - V4
     - The model's error slicers sit 11 to 36 points from the transistors' share of ones on
       sent 1s, and the block decks drive the slicers from 100 to 300 Ω with typed-in clock
       edges.
     - Moderate
     - Open. Decks that drive the slicers from a transistor ``ctle_stage`` with all four
       slicers, clocked through the clock buffer, moved the error thresholds by +7 to +9 mV at
       slow and −3 to −5 mV at fast, most of the slow gap and half the fast one, but cost about
       4,500 CPU s a corner, so they are not in the model. Recorded in the design notes.
     - The own row ``error_slicer_share`` on the lane bench.
   * - V5
     - The threshold follows the previous input by 0.7 mV at typical and 2.7 mV at slow.
     - Moderate
     - Open after three recorded attempts.
     - The own row ``slicer_memory``.
   * - V6
     - The slicer's output has no wire load, and with 10 fF the 10 mV decision at ss and
       125 °C takes 400.9 ps.
     - Moderate
     - Open. The layout sets the wire.
     - ``slicer_decision_10mv`` once the drawn slicer stands in the lane.
   * - V7
     - The trim is read at reltol 1e-3 with a 20 ps step, where thresholds move by up to 5 mV.
     - Minor
     - On samples 14 and 26 the loose readings of ±64 and ±127 lie 3 to 5 % short of the
       converged ones, so the reach reads short, on the safe side of its rows.
     - ``slicer_offset``, and the make target ``carry-check``.
   * - V8
     - ``dref`` rises by about 1.2 µV a cycle for microseconds after start.
     - Minor
     - Open. slicer_dac reads each step from codes read close together in time, because the
       threshold drifts by 1 to 2 mV over a run.
     - The listed item ``dref_settling``.
   * - W1
     - ``slicer_offset`` could not read carries within 20 s a sample by decisions.
     - Serious
     - The carries are mapped from the drains' difference in reset through each sample's own
       thresholds at ±64 and ±127. The mapping reads every carry 0.31 to 1.09 mV low against
       decisions on two samples, so only the smallest carry is printed, and the largest is
       withheld, which is open.
     - ``carry_step`` (open) and ``carry_step_monotonic``, 30 samples at every corner.
   * - W2
     - A reduced code set missed the largest step, a carry into bit 2 near full scale.
     - Serious
     - slicer_dac reads the highest and lowest instance of every carry type on each sign and an
       interior one, which must lie within their bounds, and prints the residual of twelve
       check codes against a cubic of the summed bit weights.
     - ``threshold_step`` and ``threshold_monotonic`` at every corner.
   * - W3
     - 150 mV of reach after trim does not clear a data level of 170 to 180 mV on every die, and
       a ±10 % gain spread does not fit the step limit.
     - Serious
     - Open. The raw offset is mostly the latch PMOS pair's length spread (61 % of the variance)
       and the clocked tails (28 %). Equal switch density a unit cut the largest step from 1.67
       to 1.29 times the gain but raised the offset and made the threshold benches lose codes,
       so it is not adopted.
     - ``reach_after_trim_up`` (200 mV) and ``reach_after_trim_down`` (150 mV) on
       ``slicer_offset`` at every corner.
   * - W4
     - A replica sized by the pair's area alone leaves the reference near 4.5 % σ.
     - Serious
     - As V1. The drawn reference budgets each contributor beside its devices (about 1.3 % σ a
       slicer at typical).
     - ``dref_spread`` on ``bias_mismatch``.
   * - W5
     - A 485 Ω source does not reproduce the lane's kickback on the slicers.
     - Serious
     - As V4, open.
     - ``error_slicer_share``.
   * - X1
     - At ff, 1.26 V, 125 °C the largest threshold step is 4.79 mV; bits 0 and 1 weigh 0.61
       and 0.86 units.
     - Moderate
     - Open: each fix tried worsened another row or listed miss (design notes).
     - Own row ``threshold_step_fast_hot``.

Crossed corners on the present cells
------------------------------------

Each block's shortest bench ran once outside CI at the six crossed points of the specification's
ranges, on the cells of d521955 (the crossed-corner record, "Runs on the present cells"). The
rows below are what failed or came within a picosecond there. A row marked open is in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - slicer_dac lost code −127 at ss, 1.14 V, −40 °C (and at ss, −40 °C with fast passives): a
       check 3 mV above the threshold decided 1, but the latch split 3 ps after the bench's window.
     - Minor
     - A check whose q decides as expected while its latch has not split is read again with the
       margin doubled. slicer_dac then read every figure at slow cold (largest step 2.68 mV).
     - Stand-in test ``test_bench_reads_a_late_check_further_below``; the crossed-corner record.
   * - Y2
     - slicer_dac lost code 0 at ff, 1.14 V, 125 °C with wcs passives: its escape law put the
       threshold about 1 mV too high.
     - Moderate
     - Open; the bench has no reading that does not rest on the escape law.
     - The crossed-corner record.
   * - Y3
     - At ff, 1.14 V, 125 °C with bcs passives the largest threshold step is 4.35 mV (123 to 124),
       the fault of X1 at the low supply.
     - Moderate
     - Open, as X1.
     - Own row ``threshold_step_fast_hot`` at 1.26 V; the crossed-corner record at 1.14 V.
   * - Y4
     - divider_demux changed its bits 84 to 123 ps after the sampling edge at ss, 1.14 V, −40 °C,
       inside the slicer's integration, and read 9 bits in 28 words as the next bit; a twelfth data
       crossing near the run's end left measures with nothing to find at three points; word 2 was
       read on a node that the cell does not load.
     - Serious
     - Each stream is launched on the other clock's rising edge, the crossings that leave a capture
       edge are counted first, word 2 is read on ``tap1_s``, and errors are printed by stream.
     - divider_demux at every corner and at the crossed points.
   * - Y5
     - With the bits centred, divider_demux loses one bit in 28 words at ss, 1.14 V, −40 °C and at
       the same point with fast passives: the first flop's master closes 100 to 150 ps after the
       2 mV decision reaches ``d`` and is left at mid-supply. The odd cells' retimed load phase has
       39 ps of setup there.
     - Serious
     - Open. The plan's fix (T5), capturing ``q`` on the next rising edge of the slicer's clock and
       the odd cells taking the even cells' load through one flop on ``clkb``, belongs to the
       clock path and capture work.
     - The crossed-corner record.
   * - Y6
     - pi_crossing stopped in its operating point at ss, 1.14 V, 125 °C with bcs passives.
     - Minor
     - A 100 MΩ shunt on every node in place of 1 GΩ.
     - ``pi_crossing_edges`` at every corner; the crossed-corner record.
   * - Y7
     - From its control at 0.5 V the clock buffer gave no ``clkb`` edge until 4.7 ns at ss,
       1.14 V, −40 °C and 3.8 ns with fast passives: K7 seen again in divider_demux.
     - Moderate
     - Open, as K7; the duty loop's start is the clock path work's (T6).
     - The crossed-corner record.
   * - Y8
     - The CTLE's output common mode is 0.858 V at ff, 1.14 V, 125 °C with wcs passives and
       0.867 V with bcs, under its 0.90 V window.
     - Minor
     - Open; not a row, the lane's eye rows judge the CTLE.
     - The crossed-corner record.
   * - Y9
     - The interpolator's step from 96 to 97 reads 19.86 ps at ss, 1.14 V, −40 °C with fast
       passives, 0.14 ps inside ``pi_step``, where the register clock's feedthrough widens it (K8);
       at reltol 1e-4 with a 5 ps step cap it reads 16.45 ps, so the bench's settings read it
       about 3.4 ps high.
     - Minor
     - Open with K8; the registers leave the cell with the clock path work (T10).
     - The crossed-corner record.
