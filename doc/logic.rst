Lane logic
==========

``devis_logic`` trains and runs one lane. It takes the four 1:4 demultiplexer streams with
``clk250``, divides ``clk250`` by two to make ``clk125``, and runs everything but the 2:1 stage
and the output registers at 125 MHz. It drives the interpolator code, the four slicer DAC codes
and the calibration switch, and delivers 16-bit words at 125 MHz. The RTL is in ``rtl/``, one
module a file, and compiles in Icarus Verilog (``-g2012``) and in Yosys through ``read_slang``.

Every flop is reset by ``rst_n``, which is asserted asynchronously and released through a
two-flop synchroniser in each clock domain. The divider is held while ``clk250`` is in reset, so
``clk125`` starts after the release. The Icarus reset test (``tb/reset.py``) holds ``rst_n`` low
with every input unknown, releases it with the inputs driven, and counts the output bits that are
unknown.

The outputs to the lane (``pi_code``, the four DAC codes and ``cal_short``) leave from registers
on ``clk250`` that load only on the edge where ``clk125`` falls. Their sources change on the edge
where ``clk125`` rises, so the interpolator's own register, clocked by ``clk250`` in the lane,
takes the code a whole ``clk250`` cycle after it leaves the logic.

Normal operation
----------------

After reset the sequencer starts by itself and walks through the states below. Each state that
waits on the lane has a time-out, counted in ``clk125`` cycles, that ends in ``TRAIN_ERROR``.
The alignment search is bounded by a number of attempts instead.

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 6 14 50 30

   * - Code
     - State
     - Action
     - Leaves on
   * - 0
     - ``IDLE``
     - Entered from reset only.
     - The next cycle
   * - 1
     - ``SETTLE``
     - Waits for the input common mode to settle.
     - ``SETTLE_CYCLES``
   * - 2
     - ``WAIT_IDLE``
     - Waits for the synchronised ``far_end_idle``.
     - Idle, or ``IDLE_TIMEOUT`` (error)
   * - 3
     - ``CALIBRATE``
     - Closes ``cal_short`` and trims the four slicers.
     - Done, or ``CAL_TIMEOUT`` or no usable phase (error)
   * - 4
     - ``WAIT_DATA``
     - Waits for the far end to start sending.
     - Not idle, or ``DATA_TIMEOUT`` (error)
   * - 5
     - ``ADAPT``
     - Runs ``dlev`` adaptation and the phase loop with one word-alignment candidate.
     - ``LOCK_CYCLES``
   * - 6
     - ``ALIGN``
     - Resynchronises the PRBS checker and needs ``ALIGN_CYCLES`` clean words. A candidate that
       fails sends the sequencer back to ``ADAPT`` with the next one.
     - Clean words, or ``ALIGN_ATTEMPTS`` failures (error)
   * - 7
     - ``CENTRE``
     - Finds both eye edges of both phases and sets the phase-offset bias.
     - Done, or ``CENTRE_TIMEOUT`` (error)
   * - 8
     - ``CHECK``
     - Counts PRBS errors with the loops running.
     - ``CHECK_CYCLES``, then ``RUN``, or ``TRAIN_ERROR`` above ``CHECK_ERRORS``
   * - 9
     - ``RUN``
     - Delivers words (``train_done``). The eye scan can run.
     - A restart
   * - 10
     - ``TRAIN_ERROR``
     - Holds ``train_error``. ``FAILED_STATE`` holds the state that timed out.
     - A restart

A write of 1 to ``CONTROL.start`` restarts training from ``SETTLE`` in any state.

2:1 stage and word alignment
   Each demultiplexer gives four bits a ``clk250`` cycle, bit 0 the oldest. The stage captures
   the older four on the ``clk250`` edge where ``clk125`` rises and closes the pair on the other
   edge, so that a ``clk125`` flop always samples a stable pair. It then interleaves the two
   phases in serial order (``d0q0 d1q0 d0q1 d1q1 ...``) into 16 data and 16 error bits a
   ``clk125`` cycle. The lane does not fix which demultiplexer holds the earlier bit, nor whether
   the odd stream is one of its own bits late. ``ALIGNMENT.order`` puts the ``d1``/``e1`` stream
   first, and ``ALIGNMENT.odd_delay`` delays the second stream by one of its own bits. Together
   they cover an odd window from two of its own bits early to one late. Because a phase shift of
   one UI moves every bit to the other slicer phase, the candidate is chosen after the loop has
   locked: the sequencer tries ``(order, odd_delay)`` as (0, 0), (1, 0), (0, 1), (1, 1) from the
   register's value and keeps the first on which the checker runs clean. ``ALIGNMENT.slip`` (0 to
   15) shifts the word boundary of ``word`` only. A PRBS7 stream has no word boundary, so the
   sequencer leaves the slip at its register value (0 after reset), for a link layer to set.
   ``word`` is one cycle behind the words that the loops use, and ``word_valid`` is high in
   ``RUN`` except while an eye-scan point is being measured.

Offset calibration
   With the input shorted, a slicer reads 1 for codes below its trim and 0 above. The four
   slicers are searched together by successive approximation of the signed code, 8 steps of 256
   decisions each (32 cycles after an 8-cycle settling wait), keeping each search bit where at
   least half the decisions are 1. The result is the largest code that reads mostly 1, so the
   trim sits up to one code below the switching point. A vote then counts 256 decisions at the
   result minus 16 codes and at the result plus 16 codes. At least 231 must be 1 below and at
   most 25 must be 1 above (90 % one-sided), else the slicer is flagged as not quiet and keeps
   its old trim. A slicer whose output never changed during calibration is flagged as stuck and
   keeps its old trim too. Calibration takes about 420 cycles.

dlev adaptation
   One level serves both error slicers. On every data 1 of a usable phase, ``dlev`` rises by one
   step if that phase's error slicer read 1 and falls by one otherwise. The sum of a cycle's
   steps is limited to ±4 before it enters the 10-bit accumulator, whose top 7 bits are the
   level's DAC code, so ``dlev`` moves at most half a code a cycle. The accumulator saturates at
   0 and 1023. Each error slicer's code is its trim plus ``dlev``, saturated to ±127, and each
   data slicer's code is its trim.

Mueller-Muller detector
   The detector uses the error decision of a sample whose data is 1 and whose two neighbours
   differ. With the error slicers at ``+dlev``, that decision carries the sign of the residual
   intersymbol interference, and ``e[k]·(d[k-1] - d[k+1])/2`` (with e and d as ±1) estimates the
   post-cursor minus the pre-cursor. Sampling later shrinks the post-cursor and grows the
   pre-cursor, so a positive estimate means the phase is early. A positive vote therefore moves
   the phase later, which is ``pi_code`` up, because a higher code samples later. The estimates
   of the 16 UI of a cycle (bit 15 of the last word and bits 0 to 14 of this one) are summed into
   the vote. The loop settles where the post-cursor equals the pre-cursor.

Phase loop
   A 23-bit phase accumulator with 16 fractional bits drives ``pi_code`` from its top 7 bits, and
   wraps, because the interpolator is cyclic over 2 UI. Each cycle it adds the proportional step
   (half a code, signed by the biased vote, nothing on a zero), the integral (a signed rate in
   1/65536 code a cycle) and any centring or scan ramp (half a code). In ``ADAPT`` the loop
   starts after ``DLEV_FIRST`` cycles and the integral after ``INTEGRAL_FIRST`` cycles, and the
   integral steps by 128 units until ``FAST_CYCLES`` and by 8 afterwards. At the change of gain
   the integral is loaded with its own average over the last 256 cycles, because the fast
   integral dithers by several hundred units. The integral is held at ±24576 units (0.375 code a
   cycle, against 0.31 code a cycle at 300 ppm) without winding up. Because the proportional
   path, the ramps and the settling step below never act together, ``pi_code`` moves less than
   one code a cycle, and no clip acts on it. A decision reaches ``pi_code`` within 3 ``clk125``
   cycles, and the interpolator's register a ``clk250`` cycle later.

Holds
   While the proportional path is held (by a register, by centring or by a scan point), the
   integral is not updated, because a loop left with its integral alone would swing on votes
   taken away from the lock point. The phase then advances at a measured rate. A rate estimator
   takes the difference of the mean phase over two adjacent windows of 1024 cycles, over the
   square of the window, and keeps the last value from windows that began at least 256 cycles
   after the end of a hold. Until it has one, the held rate is the integral's average over the
   last 1024 cycles. When a hold begins on a loop that has tracked for 128 cycles, the phase
   first steps back, at half a code a cycle, to its mean over the last 32 cycles, so that the
   hold does not keep the loop's dither. The estimator needs about 2,300 cycles of tracking
   without a hold, which ``CHECK`` gives after centring.

Phase-offset bias
   ``BIAS`` is added to the vote ahead of the sign, once for each estimate in the vote, in 1/64
   of an estimate, and its fraction is dithered from cycle to cycle. The loop then settles where
   the mean estimate equals minus ``BIAS``/64, so a positive bias moves the lock point later. Its
   reach ends where the mean estimate saturates at ±1.

Centring
   After alignment, the proportional path and ``dlev`` are held, both error slicers go to their
   trims (threshold 0), and the phase is swept from the lock point in steps of ``STEP`` codes
   (2), ramped at half a code a cycle. At each step, after 6 cycles, each error slicer is
   compared with the free-running PRBS reference for 16 cycles (128 bits a phase). The first step
   with at least 2 mismatches is that phase's edge. The sweep goes early to the edge of both
   phases (or 64 codes), returns, lets the loop run for 64 cycles, then does the same on the late
   side. The middle of the two phases' common opening, ``max(early)`` to ``min(late)``, is the
   target. If it lies more than one code from the lock point, the bias is moved toward it (half a
   unit a half code at first, halved after each overshoot, at most 16 units a pass, held within
   ±56), the loop settles for 256 cycles, and the sweep is repeated, up to 8 passes. A sweep
   whose opening is a single step either side means that the last bias drove the loop off its
   lock. The bias then goes back to the last good value and the integral is found again on its
   fast gain. ``STATUS.centre_converged`` tells whether the lock point ended within one code of
   the middle. ``EDGES_EVEN`` and ``EDGES_ODD`` hold the edges of the last sweep, in codes from
   the lock point (even is the ``d0``/``e0`` phase on ``clk``).

PRBS7 checker
   The checker predicts each bit from the bits 6 and 7 before it (x^7 + x^6 + 1). After 4
   consecutive clean words it loads its own register from the last word and free-runs, so that
   errors at the eye edge during centring and the eye scan do not corrupt the reference. In
   ``CHECK`` and ``RUN`` it drops back to self-synchronisation after 8 consecutive words with
   more than 4 errors, except during a scan point. ``PRBS_ERRORS`` saturates at 65535.
   ``PRBS_BITS_LOW`` and ``PRBS_BITS_HIGH`` count the bits checked, and a read of the low half
   holds the high half for the next read.

Eye scan
   In ``RUN``, a write of 1 to ``SCAN_CONTROL.start`` measures one point. The controller holds
   the proportional path and ``dlev``, ramps the phase to ``SCAN_PHASE`` codes from the lock
   point at half a code a cycle, sets the selected error slicer (``SCAN_CONTROL.select``, 0 for
   ``e0``, 1 for ``e1``) to its trim plus ``SCAN_THRESHOLD``, waits 6 cycles, and counts that
   slicer's decisions that differ from the PRBS reference over ``SCAN_DWELL`` cycles (8 bits a
   cycle, at most 4096 cycles). It then restores the threshold, ramps back to the lock point,
   waits 6 cycles and raises ``SCAN_CONTROL.done`` with the count in ``SCAN_COUNT``. The loop
   runs between points, so you scan a whole eye point by point.

Special cases
-------------

Flagged slicers
   A flagged slicer (stuck or not quiet) is left out of the loops. A flagged error slicer removes
   its phase from ``dlev`` adaptation, the detector and centring. A flagged data slicer removes
   its phase from ``dlev``, and because every estimate needs both neighbours, from the detector
   altogether. When calibration leaves no usable phase, training ends in ``TRAIN_ERROR`` at once,
   with ``FAILED_STATE`` at 3 (``CALIBRATE``) and the flags in ``CAL_FLAGS``.

Overrides
   The trims can be written at any time. ``CONTROL.cal_bypass`` skips calibration and keeps the
   written trims. ``CONTROL.centre_bypass`` skips centring and keeps the written bias.
   ``CONTROL.align_manual`` makes the sequencer retry the written alignment only. ``DLEV`` can be
   written. ``CONTROL.hold_proportional`` and ``CONTROL.hold_dlev`` hold the proportional path
   and ``dlev``. A write to ``CONTROL`` writes every control bit, so you must repeat the ones you
   want to keep.

Frequency offset
   During a hold the phase drifts at the difference between the held rate and the true rate. The
   longest hold that training itself makes is one side of a centring sweep, about ``(RANGE /
   STEP)·(2·STEP + 6 + 16)`` plus ``2·RANGE`` cycles, and one scan point holds for its ramps, 12
   cycles and its dwell. Centring runs before the rate estimator has a value, so its sweeps use
   the integral's average, and the relock between the two sides of a sweep removes what has
   drifted.

Ports
-----

.. list-table:: devis_logic ports
   :header-rows: 1
   :widths: 20 8 8 18 46

   * - Port
     - Dir
     - Width
     - Clock
     - Meaning
   * - ``clk250``
     - in
     - 1
     -
     - From the lane's divider
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - Reset, released synchronously in each domain
   * - ``d0q``, ``e0q``, ``d1q``, ``e1q``
     - in
     - 4 each
     - ``clk250``
     - Demultiplexer outputs, bit 0 the oldest
   * - ``far_end_idle``
     - in
     - 1
     - asynchronous
     - The link partner sends no data, synchronised inside
   * - ``pi_code``
     - out
     - 7
     - ``clk250`` register
     - Interpolator code
   * - ``d0_code``, ``e0_code``, ``d1_code``, ``e1_code``
     - out
     - 8 each
     - ``clk250`` register
     - DAC codes, ``{sign, magnitude[6:0]}``
   * - ``cal_short``
     - out
     - 1
     - ``clk250`` register
     - Closes the calibration switch
   * - ``clk125``
     - out
     - 1
     -
     - ``clk250`` divided by 2
   * - ``word``
     - out
     - 16
     - ``clk125``
     - Aligned data word, bit 0 the oldest
   * - ``word_valid``
     - out
     - 1
     - ``clk125``
     - ``word`` carries data
   * - ``reg_addr``
     - in
     - 6
     - ``clk125``
     - Register address
   * - ``reg_wr``
     - in
     - 1
     - ``clk125``
     - Writes ``reg_wdata`` at the rising edge
   * - ``reg_wdata``
     - in
     - 16
     - ``clk125``
     - Write data
   * - ``reg_rdata``
     - out
     - 16
     - ``clk125``
     - Read data, registered, one cycle after ``reg_addr``
   * - ``train_done``
     - out
     - 1
     - ``clk125``
     - The sequencer is in ``RUN``
   * - ``train_error``
     - out
     - 1
     - ``clk125``
     - The sequencer is in ``TRAIN_ERROR``

Parameters
----------

All counts are ``clk125`` cycles. Set ``SETTLE_CYCLES`` short in simulation.

.. list-table:: devis_logic parameters
   :header-rows: 1
   :widths: 22 14 64

   * - Parameter
     - Default
     - Use
   * - ``SETTLE_CYCLES``
     - 1,250,000
     - Settling wait, 10 ms
   * - ``IDLE_TIMEOUT``
     - 2,500,000
     - Wait for ``far_end_idle``
   * - ``CAL_TIMEOUT``
     - 8192
     - Calibration
   * - ``DATA_TIMEOUT``
     - 2,500,000
     - Wait for the far end to send
   * - ``DLEV_FIRST``
     - 256
     - Cycles of ``ADAPT`` with ``dlev`` alone, before the phase loop starts
   * - ``INTEGRAL_FIRST``
     - 256
     - Cycles of ``ADAPT`` before the integral starts
   * - ``FAST_CYCLES``
     - 1536
     - Cycle of ``ADAPT`` where the integral's gain drops from 128 to 8
   * - ``LOCK_CYCLES``
     - 2048
     - Length of ``ADAPT``
   * - ``SYNC_TIMEOUT``
     - 256
     - Wait for the checker to synchronise in ``ALIGN``
   * - ``ALIGN_CYCLES``
     - 64
     - Clean words that accept a candidate
   * - ``ALIGN_ATTEMPTS``
     - 8
     - Candidates tried before ``TRAIN_ERROR``
   * - ``CENTRE_TIMEOUT``
     - 262,144
     - Centring
   * - ``CHECK_CYCLES``
     - 4096
     - Length of ``CHECK``
   * - ``CHECK_ERRORS``
     - 0
     - PRBS errors allowed in ``CHECK``

Registers
---------

Signed fields are two's complement and read back sign-extended to 16 bits. Bits not listed read
as 0.

.. list-table:: Register map
   :header-rows: 1
   :widths: 7 18 7 68

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - ``CONTROL``
     - rw
     - 0 start (write 1, reads 0), 1 hold_proportional, 2 hold_dlev, 3 cal_bypass,
       4 centre_bypass, 5 align_manual, 6 prbs_clear (write 1), 7 prbs_resync (write 1)
   * - 0x01
     - ``STATUS``
     - r
     - 3:0 state, 4 locked (``CENTRE`` to ``RUN``), 5 train_done, 6 train_error, 7 prbs_synced,
       8 far_end_idle, 9 centre_converged, 10 cal_busy, 11 centre_busy, 12 scan_busy
   * - 0x02
     - ``FAILED_STATE``
     - r
     - 3:0 the state that ended in ``TRAIN_ERROR``
   * - 0x03
     - ``ALIGNMENT``
     - rw
     - 0 order, 1 odd_delay, 5:2 slip. The sequencer writes 1:0 during its search.
   * - 0x04 to 0x07
     - ``TRIM_D0``, ``TRIM_E0``, ``TRIM_D1``, ``TRIM_E1``
     - rw
     - 7:0 signed trim code. Calibration writes them.
   * - 0x08
     - ``CAL_FLAGS``
     - r
     - 3:0 stuck (``d0``, ``e0``, ``d1``, ``e1``), 7:4 not quiet (same order)
   * - 0x09
     - ``DLEV``
     - rw
     - 9:0 accumulator, 9:3 the level's DAC code
   * - 0x0A
     - ``PI_CODE``
     - r
     - 6:0 interpolator code
   * - 0x0B
     - ``INTEGRAL``
     - r
     - 15:0 signed rate, 1/65536 code a cycle
   * - 0x0C
     - ``BIAS``
     - rw
     - 7:0 signed phase-offset bias, 1/64 of an estimate. Centring writes it.
   * - 0x0D
     - ``PRBS_ERRORS``
     - r
     - 15:0 errors, saturating
   * - 0x0E
     - ``PRBS_BITS_LOW``
     - r
     - 15:0 bits checked, low half. A read holds the high half.
   * - 0x0F
     - ``PRBS_BITS_HIGH``
     - r
     - 15:0 bits checked, high half, as held
   * - 0x10
     - ``SCAN_PHASE``
     - rw
     - 7:0 signed phase of the scan point, codes from the lock point
   * - 0x11
     - ``SCAN_THRESHOLD``
     - rw
     - 7:0 signed threshold of the scan point, codes from the trim
   * - 0x12
     - ``SCAN_CONTROL``
     - rw
     - 0 start (write 1), 1 select (0 ``e0``, 1 ``e1``), 8 done (read), 9 busy (read)
   * - 0x13
     - ``SCAN_DWELL``
     - rw
     - 15:0 dwell in cycles, 256 after reset, at most 4096
   * - 0x14
     - ``SCAN_COUNT``
     - r
     - 15:0 mismatches of the last point, saturating
   * - 0x15
     - ``EDGES_EVEN``
     - r
     - 7:0 early edge, 15:8 late edge of the ``d0``/``e0`` phase, signed codes from the lock point
   * - 0x16
     - ``EDGES_ODD``
     - r
     - The same for the ``d1``/``e1`` phase

``tb/registers.py`` holds the same map as a Python dict for the testbenches.

Files
-----

.. list-table:: RTL modules
   :header-rows: 1
   :widths: 30 70

   * - File
     - Module
   * - ``devis_logic.sv``
     - Top level: clocks, resets, slicer codes, output registers
   * - ``devis_reset_sync.sv``
     - Reset synchroniser
   * - ``devis_deserializer.sv``
     - 2:1 stage, interleaving and bit slip
   * - ``devis_sequencer.sv``
     - Bring-up sequencer with time-outs
   * - ``devis_offset_cal.sv``
     - Offset calibration, vote and flags
   * - ``devis_dlev.sv``
     - ``dlev`` adaptation
   * - ``devis_mm_detector.sv``
     - Mueller-Muller detector and 16-UI vote
   * - ``devis_phase_loop.sv``
     - Bias, second-order loop, phase accumulator and ramp
   * - ``devis_rate_estimator.sv``
     - Phase rate measured for holds
   * - ``devis_centring.sv``
     - Centring sweep and bias search
   * - ``devis_prbs_checker.sv``
     - PRBS7 checker and counters
   * - ``devis_eye_scan.sv``
     - Eye-scan controller
   * - ``devis_registers.sv``
     - Register block
