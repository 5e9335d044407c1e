Crossed corners
===============

The locked corners move process, supply, temperature and passives together (typ; ss at 1.14 V,
125 °C with wcs passives; ff at 1.26 V, −40 °C with bcs passives). The specification's ranges also
allow their crossings, so each block's shortest bench was run once outside CI at six more points,
and slicer_dac at a seventh. The locked corners stay as they are. Of these points only fast hot
high is also part of CI, through the own row ``threshold_step_fast_hot`` on slicer_dac, and slow
cold for slicer_timing, whose own rows run at −40 °C at every corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Name
     - Process, supply, temperature, passives
     - Configuration corner
   * - slow cold
     - ss, 1.14 V, −40 °C, res, cap and hbt wcs
     - ``slow_cold``
   * - fast hot low
     - ff, 1.14 V, 125 °C, res, cap and hbt bcs
     - ``fast_hot_low``
   * - ss with fast passives
     - ss, 1.14 V, 125 °C, res, cap and hbt bcs
     - ``ss_rcfast``
   * - ff with slow passives
     - ff, 1.26 V, −40 °C, res, cap and hbt wcs
     - ``ff_rcslow``
   * - ss cold with fast passives
     - ss, 1.14 V, −40 °C, res, cap and hbt bcs
     - ``ss_cold_rcfast``
   * - ff hot low with slow passives
     - ff, 1.14 V, 125 °C, res, cap and hbt wcs
     - ``ff_hot_low_rcslow``
   * - fast hot high
     - ff, 1.26 V, 125 °C, res, cap and hbt bcs
     - ``fast_hot_high``; slicer_dac only, and CI's own row ``threshold_step_fast_hot``

Each run is ``signoff sim PRIVATE BENCH --corner POINT --schematic`` in a copy of the project of its
own, one ngspice thread a run. PRIVATE is a configuration of kind models that holds the cells and
benches of ``signoff/devis.toml``, no rows, and the seven points of the table as its corners.
Every figure below comes from the schematic and is recorded as printed. Run folders are named
``BENCH_POINT`` and are not committed.

Runs on the present cells
-------------------------

These runs, on 23 December, used the cells of d521955, which the clean-clone run of that landing
signed off as OPEN. Three benches failed at a crossed point in a way that was the bench's, and were
mended (see "What failed"); their runs below are of the mended benches, and the mended
pi_crossing and divider_demux were also run at the three locked corners. A bench of a block whose
cells have not changed since an earlier record is named with that record.

Front end
~~~~~~~~~

return_loss, cm_settling, ctle_ac, ctle_pulse and ctle_range ran at all six points. Nothing failed
against a row.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 10 10 10 12

   * - Point
     - Return loss to 1 GHz (dB)
     - Common mode settled (ms)
     - CTLE output common mode (V)
     - gm·RL, stage 1
     - Peaking, stage 1 (dB)
     - Zero, stage 1 (MHz)
     - Output pole, stage 2 (GHz)
   * - slow cold
     - 23.85
     - 7.76
     - 0.943
     - 1.81
     - 6.10
     - 207
     - 1.78
   * - fast hot low
     - 23.65
     - 3.30
     - 0.867
     - 1.66
     - 5.90
     - 295
     - 2.02
   * - ss with fast passives
     - 23.69
     - 3.30
     - 0.911
     - 1.54
     - 5.42
     - 298
     - 2.20
   * - ff with slow passives
     - 23.71
     - 7.92
     - 0.973
     - 2.17
     - 6.97
     - 210
     - 1.58
   * - ss cold with fast passives
     - 25.35
     - 4.81
     - 0.946
     - 1.71
     - 5.69
     - 302
     - 2.20
   * - ff hot low with slow passives
     - 24.94
     - 5.43
     - 0.858
     - 1.75
     - 6.33
     - 203
     - 1.61

``return_loss`` (at least 16 dB) and ``cm_settle_before_cal`` (at most 10 ms) hold at every point.
The CTLE's output common mode falls under its 0.90 V window at fast and hot with 1.14 V, to 0.867 V
with bcs passives and 0.858 V with wcs, because the tail reference follows the supply through an
rppd and the hot fast NMOS moves it the same way. gm·RL stays under the plan's 2.1 at every point
but ff with slow passives. None of these is a row: the lane's eye rows judge the CTLE.

Slicer
~~~~~~

slicer_timing ran at the five points other than slow cold, where CI runs it through the own rows at
−40 °C. Nothing failed.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 10 10 12

   * - Point
     - 1 mV decision (ps)
     - 10 mV decision (ps)
     - 350 mV decision (ps)
     - Lost
     - Energy (fJ)
     - Clock pin (fF)
   * - fast hot low
     - 312.5
     - 267.9
     - 188.2
     - 0
     - 635.4
     - 38.30
   * - ss with fast passives
     - 460.2
     - 384.7
     - 263.2
     - 0
     - 459.9
     - 33.59
   * - ff with slow passives
     - 256.5
     - 215.2
     - 150.0
     - 0
     - 810.3
     - 39.66
   * - ss cold with fast passives
     - 505.4
     - 362.5
     - 239.2
     - 0
     - 442.9
     - 34.42
   * - ff hot low with slow passives
     - 314.0
     - 269.8
     - 190.0
     - 0
     - 635.2
     - 38.29

The 10 mV decision at ss with fast passives, 384.7 ps, is 15 ps inside the 400 ps of
``slicer_decision_10mv``; the 1 mV decision at ss cold with fast passives, 505.4 ps, is 95 ps inside
600 ps.

slicer_dac ran at all six points (fast hot high is in the record below, "Threshold DAC at fast hot
high"). The limits are those of the locked rows: largest step at most 4 mV, smallest at least 0,
reach at least 150 mV each way, memory at most 0.2 mV (``slicer_memory``, listed as open at every
corner).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 18 10 10 16

   * - Point
     - Largest step (mV)
     - Smallest step (mV)
     - Reach up, down (mV)
     - Mid-scale step (mV)
     - Memory (mV)
     - Failed
   * - slow cold
     - 2.68 (−124 to −123)
     - 1.68
     - 218.7, 250.2
     - 1.89
     - 1.15
     - memory; first run lost code −127 (bench, mended)
   * - fast hot low
     - 4.35 (123 to 124)
     - 1.40
     - 257.6, 284.9
     - 2.16
     - 1.11
     - largest step, memory
   * - ss with fast passives
     - 3.38 (−124 to −123)
     - 1.67
     - 241.5, 265.7
     - 2.00
     - 2.50
     - memory
   * - ff with slow passives
     - 3.56 (119 to 120)
     - 1.34
     - 234.6, 262.6
     - 2.03
     - 1.11
     - memory
   * - ss cold with fast passives
     - 2.35 (123 to 124)
     - 1.48
     - 189.1, 220.4
     - 1.66
     - 1.16
     - memory; first run lost code −127 (bench, mended)
   * - ff hot low with slow passives
     - none
     - none
     - none
     - none
     - none
     - the bench lost code 0, no figures

At slow cold and at ss cold with fast passives the mended bench doubled its reading margin to
6 mV from code −127, and at slow cold to 12 mV from −111, because the latch escapes late there;
readings that far below the threshold carry the uncertainty described under
``threshold_reading_slow`` in the open list.

At fast hot low the carry from 123 to 124 reads 4.35 mV, the fault of ``threshold_step_fast_hot``
at 1.14 V: the DAC's half nodes give charge back to the drains in evaluation, and bits 0 and 1,
with fewer units a switch finger, weigh less than their share when the silicon is fast and hot
(design notes, "Threshold step over 4 mV at fast silicon when hot"). At ff hot low with slow
passives the bench lost code 0: the escape law from readings 1.3 to 4.4 mV below the threshold put
it about 1 mV too high, the check 0.5 mV below it decided 1, and the reading again at half the
margin did not settle in seven cycles. Decisions in the same run put the threshold between −33.55
and −32.36 mV on the bench's input. This is the misplaced escape law of the design notes at fast
silicon when hot; the slicer decided every cycle.

Bias cell
~~~~~~~~~

bias_mismatch ran without mismatch at all six points, which gives each DAC reference's nominal
current: 1.29, 1.75, 1.18, 2.28, 1.24 and 1.72 µA in the order of the first table, at 0.27 to
0.43 mW. The spread row needs the 30 mismatch samples of CI and was not run at the crossed points.

Clock path
~~~~~~~~~~

pi_crossing ran at all six points; its first run at ss with fast passives stopped in the operating
point and was run again after the bench's shunt was lowered (see "What failed"). clkbuf ran at all
six. The interpolator's cells, bench and post script have not changed since its record below
("Clock path"), which stands for the first four points, so it ran at the two new ones only:

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 12 14 16

   * - Point
     - Largest step (ps)
     - Smallest step (ps)
     - Span (ps)
     - Repeat error (ps)
     - Quadrant edges 31, 63, 95 and wrap (ps)
   * - ss cold with fast passives
     - 19.86 (96 to 97)
     - 0.30
     - 1000
     - 3.50
     - 3.06, 3.58, 3.31, 3.19
   * - ff hot low with slow passives
     - 13.19
     - 0.72
     - 999.2
     - 0.81
     - 0.84, 0.88, 0.72, 1.58

At ss cold with fast passives the step from 96 to 97 reads 19.86 ps, 0.14 ps inside ``pi_step``. It
is the step that the register clock's feedthrough widens at ss (19.11 ps at ss with fast passives in
the record below, 18.47 ps at slow in CI). The bench's own deck run by hand at that point with
tighter settings read the same step 16.80 ps with trtol 7 and a 10 ps step cap (run folder
``probe_pi_a``) and 16.45 ps with reltol 1e-4 and a 5 ps cap (``probe_pi_b``), so the bench's
settings (trtol 20, a 25 ps cap) read it about 3.4 ps high, and the converged step is about 3.5 ps
inside the row.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 10 10 10

   * - Point
     - pi_crossing edges lost or added
     - pi_crossing period error (ps)
     - clkbuf split error (ps)
     - Split mean (ps)
     - ctl (V)
     - Slowest edge (ps)
     - Clock buffer (mW)
   * - slow cold
     - 0
     - 25.49
     - 14.15
     - 507.8
     - 0.566
     - 69.4
     - 0.843
   * - fast hot low
     - 0
     - 17.77
     - 9.06
     - 491.8
     - 0.331
     - 53.4
     - 0.960
   * - ss with fast passives
     - 0
     - 26.39
     - 4.36
     - 498.6
     - 0.498
     - 72.6
     - 0.882
   * - ff with slow passives
     - 0
     - 17.16
     - 3.57
     - 502.7
     - 0.431
     - 40.3
     - 1.111
   * - ss cold with fast passives
     - 0
     - 29.63
     - 9.91
     - 505.8
     - 0.565
     - 69.7
     - 0.865
   * - ff hot low with slow passives
     - 0
     - 21.65
     - 4.69
     - 496.3
     - 0.324
     - 54.4
     - 0.927

``pi_crossing_edges`` and ``clk_split`` hold at every point, the split by 0.85 ps at slow cold.
The settled control lies between 0.32 and 0.57 V. At slow cold it settles 16 mV above the level,
about 0.55 V, under which the buffer loses ``clkb`` (K7 below), and divider_demux, which starts it
at 0.5 V, saw the first rising ``clkb`` only at 4.7 ns there and at 3.8 ns at ss cold with fast
passives. The slowest edge is over the block's 60 ps at the ss points (69 to 73 ps); none of these is a
row. The period error is the largest deviation of a clock period from 1 ns while the code walks,
printed by the bench and not a row.

Divider and demultiplexer
~~~~~~~~~~~~~~~~~~~~~~~~~

demux_startup recovered from all 17 forced states at all six points. divider_demux ran at all six
points and at the three locked corners with the mended bench, whose bits now change half a period
from each slicer's sampling edge. The margins are the time between a data crossing and the capture
clock's crossing at half supply, with no setup or hold of the flop taken off; the plan asks 150 ps
beyond the flops' own.

.. list-table::
   :header-rows: 1
   :widths: 20 12 13 13 13 13 13 13

   * - Point
     - Bit errors (stream)
     - Sample setup / hold (ps)
     - Shift setup / hold (ps)
     - Load setup / hold (ps)
     - Word setup / hold (ps)
     - Divider hold (ps)
     - 2 mV decision even / odd (ps)
   * - slow cold
     - 1 in 28 words (odd2)
     - 149 / 470
     - 247 / 219
     - 39 / 367
     - 293 / 244
     - 314
     - 495 / 529
   * - fast hot low
     - 0 in 28 words
     - 338 / 506
     - 665 / 254
     - 230 / 231
     - 336 / 389
     - 218
     - 310 / 276
   * - ss with fast passives
     - 0 in 24 words
     - 284 / 515
     - 578 / 343
     - 86 / 374
     - 385 / 299
     - 333
     - 450 / 423
   * - ff with slow passives
     - 0 in 24 words
     - 376 / 521
     - 793 / 158
     - 300 / 184
     - 434 / 403
     - 166
     - 235 / 222
   * - ss cold with fast passives
     - 1 in 28 words (even2)
     - 158 / 511
     - 646 / 269
     - 93 / 367
     - 476 / 293
     - 313
     - 490 / 525
   * - ff hot low with slow passives
     - 0 in 28 words
     - 320 / 492
     - 665 / 255
     - 216 / 231
     - 322 / 390
     - 218
     - 311 / 278
   * - typ (locked)
     - 0 in 24 words
     - 331 / 522
     - 720 / 228
     - 216 / 258
     - 427 / 375
     - 229
     - 332 / 310
   * - slow (locked)
     - 0 in 24 words
     - 285 / 519
     - 578 / 343
     - 89 / 373
     - 382 / 301
     - 333
     - 451 / 424
   * - fast (locked)
     - 0 in 24 words
     - 378 / 520
     - 794 / 158
     - 300 / 184
     - 434 / 414
     - 166
     - 234 / 222

What failed, and what was mended
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the six crossed points, on the cells of d521955:

- Mended, bench: slicer_dac lost code −127 at slow cold and at ss cold with fast passives with the
  same message. At slow cold, where it was probed, a check 3 mV above the threshold split the latch
  3 ps after the bench's 500 ps window while q took the right decision. Such a check now reads its code again with the margin doubled (design notes,
  "Check decided as the clock fell at slow cold"); slow cold then read every figure.
- Mended, bench: divider_demux changed its bits 84 to 123 ps after the sampling edge at slow cold,
  inside the slicer's integration, and read 9 bits in 28 words as the next bit; at three points a
  measure found no capture edge after a crossing near the run's end; word 2 was read on a node that
  the cell does not load. Each stream is now launched on the other clock's rising edge, the
  crossings are counted first, word 2 is read on ``tap1_s`` (design notes, "Bits inside the
  slicer's integration at slow cold").
- Mended, bench: pi_crossing's operating point did not converge at ss with fast passives; its
  shunt is now 100 MΩ (design notes, "Crossing bench stopped in its operating point at ss with fast
  passives"). The mended pi_crossing counted no edge lost or added at typ, slow and fast (run
  folders ``pi_crossing_typ_main``, ``pi_crossing_slow_main``, ``pi_crossing_fast_main``).
- Open, listed: the largest threshold step is 4.35 mV at fast hot low (123 to 124), the fault of
  ``threshold_step_fast_hot`` at 1.14 V.
- Open, listed: slicer_dac gives no figures at ff hot low with slow passives, because the escape
  law of code 0 put its threshold about 1 mV too high.
- Open, listed: with its bits centred, divider_demux still loses one bit in 28 words at slow cold
  (odd 2 mV stream) and at ss cold with fast passives (even 2 mV stream). The first flop's master
  closes 100 to 150 ps after the 2 mV decision reaches ``d``, less than its own setup there, and is
  left at mid-supply (design notes, "First flop's setup at ss and −40 °C"); the odd cells' retimed
  load phase also has only 39 ps of setup at slow cold. The plan's fix (T5: capture on the next
  rising edge of the slicer's clock, the odd cells taking the even cells' load through one flop on
  ``clkb``) belongs to the clock path and capture work, with the own rows ``demux_errors`` and
  ``demux_margin``.
- Open, listed: from its control at 0.5 V the clock buffer gives no ``clkb`` edge until 4.7 ns at
  slow cold and 3.8 ns at ss cold with fast passives (K7); the split settles within ``clk_split``
  at every point, by 0.85 ps at slow cold.
- Open, listed, not a row: the CTLE's output common mode is 0.858 to 0.867 V at fast, hot and
  1.14 V, under its 0.90 V window.
- Held, by less than the bench's tolerance moves it: the interpolator's step from 96 to 97 reads
  19.86 ps at ss cold with fast passives, 0.14 ps inside ``pi_step``, and 16.45 ps at reltol 1e-4
  with a 5 ps step cap; the bench's settings read it about 3.4 ps high (listed with the register
  clock's feedthrough).
- Not run at a crossed point: the mismatch benches (slicer_offset, bias_mismatch with samples) and
  the lane.

The waveforms looked at: at slow cold, the slicer_dac deck of the failing run with the latch nodes
written (``outp``, ``outn``, the drains, ``setn``, ``q``) at cycles 27, 44 and 45, which show the
late split and q rising to 0.68 V at 530 ps; and the divider_demux deck with every node written,
before and after the bench's fix, which shows the clocks at the slicers (``clk`` rising about
0.02 ns after each whole nanosecond, ``clkb`` drifting from 0.47 to 0.54 ns as the duty loop
settles, its first edge at 4.7 ns), every 2 mV decision 490 to 535 ps after its edge with the
bits centred (up to 610 ps before), each demultiplexer's sampling edge 640 to 770 ps after it, the
first flop's master and slave nodes left at mid-supply in the two lost bits, and the words against
the decisions. The CTLE output was read through ctle_ac and ctle_pulse's printed figures only.

Earlier records
---------------

The runs below were made before 23 December, on the cells of their day. The slicer runs under
"Slicer" and "Divider and demultiplexer" are of the StrongARM slicer with its shared ``dbias``
line, which the double-tail slicer has replaced, except the tables "Double-tail slicer" and
"Threshold DAC at fast hot high". They used CONFIG, a copy of ``signoff/devis.toml`` with
``--at temp`` and ``--at vdd``, for the first points, and a private configuration for the points
with crossed passives, all with ``-j 1``.

The slicer and the bias cell changed twice on 21 December, so each run names the version it used.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Version
     - Slicer and bias cell
     - Runs
   * - earlier
     - DAC banks driven from one inverter, 1.5 pF on dbias, sources left floating
     - the earlier runs kept below, marked as superseded
   * - precharged trial
     - floating sources of the pair and of every DAC bank precharged to vdd, DAC pass and ground
       switches driven break-before-make, 6 pF on dbias, dbias reference about 150 µA
     - slicer_timing at every point
   * - committed
     - as the precharged trial without the precharge devices (``xrst5``, ``xrst6``, ``xpre0`` to ``xpre6``),
       and a dbias reference four times stronger (about 600 µA)
     - clkbuf, divider_demux, slicer_timing again at slow cold, and the interpolator (which loads
       the clocks with capacitors and uses no slicer)

Front end
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 18 46 20

   * - Bench
     - Corner
     - Figures
     - Failed
   * - return_loss
     - every point
     - worst return loss 23.65 to 23.85 dB to 1 GHz
     - nothing
   * - cm_settling
     - slow cold, ff with slow passives
     - settled in 7.76 and 7.92 ms (τ 1.74 ms)
     - nothing (10 ms wait)
   * - cm_settling
     - fast hot low, ss with fast passives
     - settled in 3.30 ms (τ 0.75 ms)
     - nothing
   * - ctle_ac
     - slow cold
     - output common mode 0.943 V, gm·RL 1.90, peaking 6.15 dB, zero 207 MHz, pole 2.27 GHz
     - gm·RL and pole under their targets
   * - ctle_ac
     - fast hot low
     - output common mode 0.867 V, gm·RL 1.66, peaking 5.95 dB, zero 295 MHz, pole 2.59 GHz
     - common mode under 0.90 V, not mended
   * - ctle_ac
     - ss with fast passives
     - output common mode 0.911 V, gm·RL 1.57, peaking 5.46 dB, zero 298 MHz, pole 2.85 GHz
     - gm·RL and peaking under their targets
   * - ctle_ac
     - ff with slow passives
     - output common mode 0.973 V, gm·RL 2.20, peaking 7.04 dB, zero 210 MHz, pole 2.00 GHz
     - pole under 2.5 GHz

The CTLE's output common mode falls under its window at fast, hot and low supply, because the tail
reference current follows the supply through an rppd and the hot rppd and fast NMOS move it the same
way. None of these CTLE figures is a specification row. The lane's eye rows judge the CTLE's effect.

Slicer
~~~~~~

Double-tail slicer
^^^^^^^^^^^^^^^^^^

The double-tail slicer with its latch stage resized for the 10 mV decision ran slicer_timing once at
each crossed point (``signoff sim`` with a private configuration of the three crossed corners, run
folders ``crossed`` and ``st``). Slow cold is the locked row at ss, 1.14 V and −40 °C,
run by CI. Nothing failed.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 10 10 10

   * - Point
     - 1 mV decision (ps)
     - 10 mV decision (ps)
     - 350 mV decision (ps)
     - Lost
     - Energy (fJ)
     - Clock pin (fF)
   * - fast hot low
     - 305.6
     - 263.1
     - 185.4
     - 0
     - 652.6
     - 38.38
   * - ss with fast passives
     - 454.6
     - 380.6
     - 259.3
     - 0
     - 472.1
     - 33.57
   * - ff with slow passives
     - 251.0
     - 210.9
     - 146.7
     - 0
     - 836.3
     - 39.78
   * - ss, 1.14 V, 125 °C, slow passives (locked, for comparison)
     - 455.4
     - 383.1
     - 261.1
     - 0
     - 472.9
     - 33.57

Threshold DAC at fast hot high
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

slicer_dac ran at ff, 1.26 V and 125 °C with bcs passives, with the present bench, on the
present cell, which is that of the clean-clone run on 7ef7c88 (run folder ``base_dac_ffhot``), and
on the trial cell whose units of bits 0 and 1 are 1.2 and 1.08 µm wide (run folder
``e3c_ffhot``). The present cell fails there: its carries into bits 2 to 4 read up to 4.79 mV
against the 4 mV of ``threshold_step``. CI runs the point through the own row
``threshold_step_fast_hot``, which is open; the trial cell is not adopted (design notes).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 22 12 16

   * - Cell
     - Largest step (mV)
     - Smallest step (mV)
     - Reach up, down (mV)
     - Memory (mV)
     - Failed
   * - present
     - 4.79
     - 1.22
     - 267.5, 295.0
     - 1.08
     - largest step, carry 123 to 124
   * - trial, bits 0 and 1 wider
     - 3.80
     - 1.74
     - 268.4, 297.3
     - 1.08
     - nothing here

Earlier StrongARM slicer
^^^^^^^^^^^^^^^^^^^^^^^^

The slicer_timing testbench drives one slicer through 300 Ω a side with real clock edges and loads
it with a demultiplexer. It ran at the four points with the slicer and bias cell of the precharged trial,
and once more at slow cold with the committed ones.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 14

   * - Point
     - 2 mV decision (ps)
     - 50 mV decision (ps)
     - Clock pin (fF)
     - Clock edge (ps)
     - Energy (fJ)
     - Full scale (fJ)
     - Offset (mV)
     - Failed
   * - slow cold
     - none
     - 580.3
     - 62.85
     - 141.8
     - 247.3
     - 233.7
     - 3.718
     - 2 mV decision never made, see below
   * - fast hot low
     - 421.7
     - 340.7
     - 73.23
     - 104.4
     - 268.5
     - 258.8
     - 0.007
     - 2 mV decision over 350 ps
   * - ss with fast passives
     - none
     - 563.7
     - 60.79
     - 155.8
     - 252.4
     - 251.4
     - 0.173
     - 2 mV decision never made, see below
   * - ff with slow passives
     - 359.1
     - 287.0
     - 83.10
     - 71.0
     - 278.3
     - 271.2
     - 0.007
     - 2 mV decision over 350 ps
   * - slow cold, committed slicer
     - none
     - 494.1
     - 48.89
     - 91.4
     - 148.0
     - 172.9
     - 2.112
     - 2 mV decision never made

The aperture was 107.6, 74.0, 99.3, 79.1 and 92.4 ps in the same order. The precharged trial slicer draws more than
the 150 fJ target at every point, and the committed one draws 148.0 fJ at slow cold. In the three runs
at ss the bench reports that its 2 mV measures found nothing. It then prints
the demultiplexer's output node ``d1`` in place of the failed measure, so the ``delay_2mv_ps`` line of
those logs is a vector near 1.14·10¹² and is not a figure.

Two short decks (the bench's own deck at the corner with a waveform dump and an amplitude sweep) show
the cause. At ss the latch does not resolve ±1 mV within the clock's high phase. The StrongARM needs
about 250 ps after the clock's 50 % point to pull outp and outn from vdd to about 0.7 V, and its
regeneration then starts near 0.55 V, where the latch's NMOS and PMOS are both close to threshold.
At slow cold the difference between outp and outn is 1.9 mV at 240 ps, 15 mV at 400 ps and 37 mV when
the clock falls at 480 ps, so the reset erases the decision and q never moves. At ss with fast
passives it reaches 72 mV by the clock's fall, and is erased the same way. With the alternating input
raised, q first toggled at 20 mV peak to peak at slow cold (656 and 607 ps) and at 6 mV at ss with
fast passives (672 and 627 ps). The offset of 3.7 mV at slow cold is the same effect. The bench's
bisection reads an unresolved decision as a low output, so it finds the input at which the slicer
first decides within the window and not an offset. The slicer in the tree before 21 December read
6.0 mV there for the same reason.

The slicer figures of the earlier record (fast hot low: 402 ps at 2 mV, 321 ps at 50 mV, 169 fJ,
56 fF) were taken before the slicer changed and are superseded by the table above. The earlier
record's slow cold row (no figure, operating point not converged) is superseded as well, because
the operating point now converges with the 10 GΩ shunt. The short
slicer_dac testbench, which withheld its figures at every point in the earlier runs, was not
rerun.

Note that the testbench's clock driver (a 4 µm by 2 µm inverter) gives 142 and 156 ps edges into the
61 to 63 fF clock pin at the two ss points, while the clock buffer gives 85 to 88 ps there (see Clock
buffer). Part of the late start of the latch in this testbench comes from that slower edge. The
committed slicer, without the precharge devices, has a 48.9 fF pin and a 91 ps edge at slow cold,
decides 50 mV in 494 ps instead of 580 ps, and still does not resolve 2 mV, so the edge is not the
whole cause. Its offset of 2.1 mV is again the smallest input that resolves in the window.

Clock buffer
~~~~~~~~~~~~

The clkbuf testbench drives the clock buffer from the interpolator at code 16 and loads it with four
slicers, the divider and the demultiplexer pins. It runs 80 ns from the operating point and judges
the last 20 ns. Its row is ``clk_split`` (at most 15 ps). The runs below use the committed clock
buffer and the committed slicer as the load.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 10 10 10 12 18

   * - Point
     - split_error_ps
     - split_mean_ps
     - ctl (V)
     - Interpolator duty (%)
     - edge_max_ps
     - Clock buffer (mW)
     - Failed
   * - slow cold
     - 13.44
     - 507.7
     - 0.56611
     - 49.855
     - 84.85
     - 0.93341
     - nothing, 1.6 ps inside ``clk_split``
   * - fast hot low
     - 8.376
     - 492.3
     - 0.33052
     - 56.446
     - 62.81
     - 1.0691
     - nothing
   * - ss with fast passives
     - 3.629
     - 498.8
     - 0.49769
     - 43.922
     - 87.75
     - 0.97397
     - nothing
   * - ff with slow passives
     - 3.569
     - 502.8
     - 0.43135
     - 57.963
     - 46.98
     - 1.2389
     - nothing

Every point meets ``clk_split``. At slow cold the split and the loop's settling point are those of
the earlier run with the old slicer (13.58 ps, ctl 0.56611 V), so the heavier slicer clock pin did not
move the loop. Slow cold stays the tightest point, because ctl settles 0.05 V above the error
amplifier's mirror voltage there, which needs an input offset. The slowest 20 to 80 % edge is above
the block's 60 ps target at both ss points (85 and 88 ps) and just above it at fast hot low
(62.8 ps). None of these edges is a row.

Earlier clock buffer runs
^^^^^^^^^^^^^^^^^^^^^^^^^

These runs used the slicer before 21 December. The committed cell's figures are superseded by the
table above, and the withdrawn versions A and B are kept as the record of what was tried. The table
lists every run, in order, with three versions of the steering stage at the buffer's input:

- committed: ``xm1p`` 0.6 µm, ``xm1c`` 10 µm, floor ``xm1w`` 0.15 µm by 0.4 µm (in the tree)
- A: ``xm1p`` 1 µm, ``xm1c`` 4 µm, floor 0.3 µm by 0.13 µm (withdrawn)
- B: ``xm1p`` 0.6 µm, ``xm1c`` 10 µm, floor 0.3 µm by 0.13 µm (withdrawn)

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 12 12 22

   * - Cell
     - Corner
     - split_error_ps
     - split_mean_ps
     - ctl (V)
     - edge_max_ps
     - Failed
   * - committed
     - slow cold
     - 13.58
     - 507.5
     - 0.56611
     - 85.39
     - nothing, both clocks kept
   * - A
     - slow cold
     - 16.07
     - 510.1
     - 0.67865
     - 88.85
     - clk_split
   * - A
     - typ
     - 3.441
     - 502.3
     - 0.50475
     - 64.3
     - nothing
   * - A
     - slow
     - 22.14
     - 516.5
     - 0.70429
     - 90.92
     - clk_split
   * - A
     - fast
     - 2.894
     - 497.8
     - 0.40373
     - 48.25
     - nothing
   * - B
     - slow cold
     - 9.209
     - 505
     - 0.5236
     - 87.28
     - nothing
   * - B
     - slow
     - 6.963
     - 498.5
     - 0.4735
     - 89.47
     - nothing
   * - B
     - typ
     - 30.11
     - 470.6
     - 0.24155
     - 64.98
     - clk_split, ctl near its weak end
   * - B
     - fast
     - 51.59
     - 448.7
     - 0.077453
     - 48.15
     - clk_split, ctl at its weak end

The interpolator's duty in these runs was 49.8 % at slow cold, 42.3 % at slow, 56.4 % at typical and
57.7 % at fast, and the clock buffer drew 0.94 to 1.32 mW. The edge figure is the slowest 20 to 80 %
edge on clk or clkb. It is above the 60 ps of the block's target at ss (85 to 91 ps) and at typical
(64 ps). None of these edges is a row.

The committed cell kept both clocks in this testbench at slow cold, because its operating point leaves
ctl at 1.06 V, the loop's strong end. divider_demux starts the other way. Its clock input is high at
time zero, which leaves clk low, clkb high and ctl at 0 V. At ss, 1.14 V and −40 °C the committed
floor device cannot pull the steered node down within half a period, so clkb stops below about
0.55 V on ctl (open loop, square input, four slicers: split 303 ps at ctl 1.1 V, 332 ps at 0.7 V and
430 ps at 0.6 V). The error amplifier's tail then carries about 12 µA, and ctl climbs at about
12 mV/ns, so clkb came back only after about 40 ns of the 44 ns run. That is the loss in the earlier
record.

Attempt A moved the loop's settling point up, away from that edge, with a narrower steering device,
a wider fixed pull-up and a stronger floor. Open loop at slow cold it kept clkb at every ctl, with
the split 701 ps at 0 V, 684 ps at 0.5 V, 488 ps at 0.7 V and 403 ps at 1.1 V (at ff and −40 °C,
580, 552, 480 and 448 ps). A missed at slow cold and at slow,
because ctl now settled 0.15 to 0.2 V above the voltage of the error amplifier's diode-connected
mirror (0.52 V at slow cold). The five-transistor amplifier then needs an input offset to hold ctl
there. A DC run of the amplifier alone at slow cold, ctl held at 0.68 V, gives 6.9 mV between the two
sense nodes, and the clkbuf run shows the matching 14.1 mV between the mean voltages of clk and clkb.
B returns to the committed steering stage and keeps only A's floor. ctl then settles at 0.524 V at
slow cold, against a mirror voltage of 0.518 V, and at 0.474 V at slow (mirror 0.543 V), and both
meet the row. At typical and fast the stronger floor alone pulls the steered edge in so far that
clkb rises 30 to 50 ps early with ctl at its weak end, so B was withdrawn and the committed cell
stands. A floor that keeps clkb at ss and −40 °C is strong enough at ff to use up the loop's late
range, because a MOS floor tracks the process the wrong way. B was not swept open loop.

Every run at ss shows a 4 ns pattern of about ±5 ps on the split. Both edges of the interpolator's
output move with it, in opposite directions, so it comes from the interpolator, whose registers run
on clk250. It is inside the 15 ps row, but takes a third of it.

Divider and demultiplexer
~~~~~~~~~~~~~~~~~~~~~~~~~

divider_demux drives the clock buffer with a square wave and loads it with four slicers, their
demultiplexers and the divider. Two slicers on each clock see PRBS4 bits at 2 mV and at 300 mV peak
to peak. It starts the duty loop with ctl at 0.5 V and the sense nodes at 0.3 V, runs 44 ns and
scores the words from 12 ns on. The runs below use the committed slicer.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 8 12 12 14 20

   * - Point
     - Bit errors
     - Sample setup / hold (ps)
     - Shift hold (ps)
     - Load setup / hold (ps)
     - Word setup / hold (ps)
     - Split, 2 mV decision even / odd (ps)
     - Failed
   * - slow cold
     - 37 in 28 words
     - 125.63 / 305.86
     - 266.48
     - 30.14 / 377.9
     - 447.42 / 286.92
     - 493.27, 323.01 / 60.48
     - bits lost; neither 2 mV output crossed after 12 ns, so its sampling and decision figures are stale
   * - fast hot low
     - 0 in 24 words
     - 263.24 / 548.72
     - 255.96
     - 221.11 / 237.01
     - 305.71 / 386.47
     - 491.89, 399.74 / 357.64
     - nothing, every capture point 221 ps or more; divider hold 222.37 ps
   * - ss with fast passives
     - 11 in 24 words
     - 66.1 / 651.36
     - 181.41
     - 79.12 / 380.64
     - −4626.53 / 305.58
     - 498.13, 669.5 / 636.39
     - bits lost; the 2 mV outputs miss transitions, so the word setup rests on failed measures
   * - ff with slow passives
     - 0 in 24 words
     - 296.78 / 552.47
     - 158.04
     - 294.18 / 188.47
     - 414.95 / 405.86
     - 503.42, 317.93 / 286.59
     - nothing, every capture point 158 ps or more; divider hold 170.65 ps

Where a measure found nothing, ngspice keeps the value of the last one that did, so the figures of
those runs that rest on a missing crossing are stale and are recorded only as printed. At slow cold
the 2 mV decisions (323.01 and 60.48 ps) are such values. The clock split, the 300 mV slicers and
the divider are measured there. The two points with ff devices met every capture point, and their
figures are within a few picoseconds of the earlier runs with the old slicer.

The waveforms of the run at ss with fast passives were dumped from a copy of the bench's deck, cut
to 26 ns. The clocks are clean. The split settles at 495 to 498 ps with ctl at 0.46 V, clk500 and
clk250 rise every 2 and 4 ns, and the demultiplexers' sample, shift and load clocks of both phases
come at a fixed place in every period with no missing or extra edge. dbias holds 0.4695 V. The
300 mV slicers switch 410 to 470 ps after their clock. The errors come from the 2 mV slicers alone,
whose outputs made 2 (even) and 4 (odd) transitions after 10 ns where the bits called for about 8.
Inside the slicer, where the bit stays the same the latch reaches about 650 to 750 mV by the clock's
fall, and where it changes the latch reaches only about 180 to 220 mV and q does not move. Note that
the bench's bits change 60 to 100 ps after the rising clock at the slicer (the clock buffer places
clk at 0.04 ns past each nanosecond and the bits move at 0.10 to 0.14 ns), which is inside the
slicer's aperture of 74 to 107 ps. Each slicer therefore integrates a part of the old bit before the
new one, and at 2 mV and ss that leaves too little time to resolve.

Earlier divider and demultiplexer runs
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

These runs used the slicer before 21 December and are superseded by the table above. They are kept
as they were recorded.

In the first runs demux_startup recovered from all 17 forced states at every point. divider_demux,
with the clock buffer driving four slicers, their demultiplexers and the
divider, lost bits at every crossed point. At slow cold the clock buffer lost its clkb edges (see
Clock buffer above). At the other points the slicer's 2 mV decision (400 to 665 ps) came after the
demultiplexer's sampling edge. Those runs used the demultiplexer before its sampling delay was
added. The divider's toggle hold stayed at or above 165 ps everywhere.

The runs in the table use the demultiplexer with its sampling delay, the committed clock buffer and
the slicer in the tree at the time of each run. divider_demux now starts the duty loop with ctl at 0.5 V and the sense
nodes at 0.3 V, as the other clock testbenches do, because from its own operating point the loop
would still be slewing at the end of the 44 ns run.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 8 12 12 14 20

   * - Corner
     - Bit errors
     - Sample setup / hold (ps)
     - Shift hold (ps)
     - Load setup / hold (ps)
     - Word setup / hold (ps)
     - Split, 2 mV decision even / odd (ps)
     - Failed
   * - slow cold
     - 37 in 28 words
     - 125.92 / 304.66
     - 267.75
     - 30.36 / 377.9
     - 413.43 / 286.82
     - 493.65, 323.01 / 63.72
     - figures withheld: neither 2 mV slicer output crossed after 12 ns, so the sample and td figures are stale
   * - fast hot low
     - 0 in 24 words
     - 263.22 / 548.7
     - 255.69
     - 221.13 / 237.01
     - 253.5 / 386.13
     - 491.92, 399.75 / 357.64
     - nothing, every capture point 221 ps or more; divider hold 222.37 ps
   * - ss with fast passives
     - 13 in 24 words
     - 66.06 / 651.38
     - 170.9
     - 79.14 / 380.64
     - -4626.22 / 300.88
     - 498.14, 669.52 / 636.37
     - figures withheld: 2 mV decisions of 670 and 636 ps came after the sampling edge, some crossings missing
   * - ff with slow passives
     - 0 in 24 words
     - 296.78 / 552.48
     - 158.08
     - 294.18 / 188.47
     - 384.53 / 405.95
     - 503.43, 317.93 / 286.58
     - nothing, every capture point 158 ps or more; divider hold 170.65 ps

demux_startup, with the divider alone, recovered from all 17 forced states (``startup_states`` 17,
``startup_failures`` 0) at every point. divider_demux printed its figures in every run, but the
figures that rest on a failed measurement are the values of an earlier one, so read them as printed
and not as margins.

Clock path
~~~~~~~~~~

The interpolator testbench sweeps the 128 codes and the wrap, 2 ns a code, with the clock buffer and
the divider behind the interpolator and the slicers and demultiplexers as capacitors on the clocks.
Its rows are ``pi_step`` (at most 20 ps) and ``pi_monotonic`` (at least 0 ps). It uses no slicer,
so it does not depend on the slicer's version.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 22 12 10

   * - Point
     - Largest step (ps)
     - Smallest step (ps)
     - Span (ps)
     - Repeat error (ps)
     - c4 carry at 15, 47, 79, 111 (ps)
     - Quadrant edges 31, 63, 95 and wrap (ps)
     - Failed
   * - slow cold
     - 16.58 (78 to 79)
     - 1.13
     - 1002
     - 3.675
     - 2.457, 4.092, 3.608, 11.19
     - 1.448, 1.577, 1.418, 1.328
     - nothing
   * - fast hot low
     - 13.5 (4 to 5)
     - 0.9047
     - 999.7
     - 1.672
     - 8.642, 7.998, 7.846, 8.418
     - 1.066, 1.132, 0.9047, 1.94
     - nothing
   * - ss with fast passives
     - 19.11 (96 to 97)
     - 1.109
     - 1001
     - 3.197
     - 5.405, 6.38, 5.864, 10.17
     - 3.037, 2.646, 3.08, 2.27
     - nothing, 0.9 ps inside ``pi_step``
   * - ff with slow passives
     - 16.01
     - 1.164
     - 998.9
     - 0.2692
     - 8.261, 8.855, 8.472, 7.768
     - 1.164, 1.388, 1.268, 1.362
     - nothing

The interpolator drew 0.838, 0.992, 0.812 and 1.294 mW and the clock buffer 1.031, 1.132, 1.069 and 1.317 mW
over the sweep at slow cold, fast hot low, ss with fast passives and ff with slow passives. The ff
run with slow passives was stopped once and run again to its end alone. The mean step is 7.84 ps at each point. At the
two ss points the steps alternate between about 1 and 16 ps every two to four codes (30 steps over
12 ps at slow cold). This is the register clock's feedthrough into the output edge that is known at
slow, and it gives the largest step at ss with fast passives, 96 to 97, the same step that reads
18.1 ps at slow. At fast hot low the steps follow the mixing curve instead, 11 to 13.5 ps at the
start of each quadrant and 5.5 to 7 ps towards its end.

What failed in the earlier records
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- slicer_timing at slow cold and at ss with fast passives: the 2 mV decision is never made. The
  latch is still resolving when the clock falls (37 and 72 mV between outp and outn) and the reset
  erases it. The bench then prints a vector in place of ``delay_2mv_ps``, and its offset at slow
  cold (3.7 mV) is the smallest input that resolves within the window, not an offset. The slicer
  resolves 20 mV peak to peak at slow cold and 6 mV at ss with fast passives.
- slicer_timing at fast hot low and ff with slow passives: the 2 mV decision takes 421.7 and
  359.1 ps against the 350 ps target. The precharged trial slicer misses the 150 fJ energy target at every
  point (247 to 278 fJ).
- divider_demux at slow cold: 37 bit errors in 28 words. Neither 2 mV slicer output crossed after
  12 ns, so the sampling and 2 mV decision figures of that run are stale.
- divider_demux at ss with fast passives: 11 bit errors in 24 words from the 2 mV slicers, which
  resolve only where the bit does not change (see the waveforms above). The word setup of
  −4626.53 ps rests on failed measures.
- divider_demux places the bits' transitions 60 to 100 ps after the rising clock at the slicer, inside
  the slicer's aperture, rather than half a period away from it as its comments say.
- The slicer_timing testbench's clock edge at ss (142 to 156 ps with the precharged trial slicer) is slower
  than the clock buffer's (85 to 88 ps), so it overstates the decision time there.
- ``clk_split`` is met at every crossed point, by 1.6 ps at slow cold (13.44 ps). The clock edges
  are 85 to 88 ps at the ss points and 62.8 ps at fast hot low, against the block's 60 ps target.
- At slow cold the committed clock buffer still loses clkb while ctl is under about 0.55 V, and
  needs about 40 ns to recover from a start at ctl 0 V (see Earlier clock buffer runs). clkbuf
  starts with ctl at its strong end and divider_demux near its settled point, so no run above
  covers it.
- The interpolator's 4 ns pattern (about ±5 ps on the split at ss) is still in the cells.
- ``pi_step`` is met at every point that ran, by 0.9 ps at ss with fast passives (19.11 ps at
  96 to 97), where the register clock's feedthrough sets the largest step.
- The CTLE's common mode at fast, hot and low supply, and the front-end figures recorded above, were
  not rerun and stand.
- slicer_timing ran with the precharged trial slicer at the four points. The committed slicer
  (no precharge devices, a stronger dbias reference) ran at slow cold only, and misses the
  2 mV decision there too. It was not run at the other three points.
- The interpolator testbench stands in 68 fF for each slicer's clock pin. slicer_timing read 61 to
  83 fF with the precharged trial slicer and 48.9 fF with the committed one at slow cold, so the stand-in must
  follow whichever slicer is kept.
- Not rerun with the new slicer: slicer_dac (short form) at any crossed point, and demux_startup
  (it uses no slicer).
- ``pi_step`` and ``pi_monotonic`` are met at ff with slow passives too (16.01 and 1.164 ps).
