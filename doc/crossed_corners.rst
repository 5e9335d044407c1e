Crossed corners
===============

The locked corners move process, supply, temperature and passives together (typ; ss at 1.14 V,
125 °C with wcs passives; ff at 1.26 V, −40 °C with bcs passives). The specification's ranges also
allow their crossings, so each block's shortest bench was run once outside CI at four more points.
The locked corners stay as they are, and none of these runs is part of CI.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Name
     - Process, supply, temperature, passives
     - How it was run
   * - slow cold
     - ss, 1.14 V, −40 °C, res, cap and hbt wcs
     - ``signoff sim CONFIG BENCH --corner slow --at temp=-40``
   * - fast hot low
     - ff, 1.14 V, 125 °C, res, cap and hbt bcs
     - ``signoff sim CONFIG BENCH --corner fast --at temp=125 --at vdd=1.14``
   * - ss with fast passives
     - ss, 1.14 V, 125 °C, res, cap and hbt bcs
     - ``signoff sim PRIVATE BENCH --corner ss_rcfast``
   * - ff with slow passives
     - ff, 1.26 V, −40 °C, res, cap and hbt wcs
     - ``signoff sim PRIVATE BENCH --corner ff_rcslow``

CONFIG is a copy of ``signoff/devis.toml``. PRIVATE is a configuration of kind models that holds
the same cells and benches, no rows, and the corners ``ss_rcfast`` and ``ff_rcslow`` of the table.
Every figure below comes from the schematic, with the cells as they stood during the runs, and is
recorded as printed.

Front end
---------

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
------

.. list-table::
   :header-rows: 1
   :widths: 16 18 46 20

   * - Bench
     - Corner
     - Figures
     - Failed
   * - slicer_timing
     - slow cold
     - no figure
     - operating point did not converge with the latch bistable; mended with a 10 GΩ shunt, not rerun
   * - slicer_timing
     - fast hot low
     - 2 mV decision 402 ps, 50 mV 321 ps, 169 fJ a decision, clock pin 56 fF
     - 2 mV decision over 350 ps, as at the locked corners
   * - slicer_dac, short form
     - every point
     - no figure
     - the bench withholds its figures at every corner (see the pending list)

Clock buffer
------------

The clkbuf testbench drives the clock buffer from the interpolator at code 16 and loads it with four
slicers, the divider and the demultiplexer pins. It runs 80 ns from the operating point and judges
the last 20 ns. Its row is ``clk_split`` (at most 15 ps). The table lists every run, in order, with
three versions of the steering stage at the buffer's input:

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
-------------------------

The earlier runs are kept as they were recorded. demux_startup recovered from all 17 forced states at
every point. divider_demux, with the clock buffer driving four slicers, their demultiplexers and the
divider, lost bits at every crossed point. At slow cold the clock buffer lost its clkb edges (see
Clock buffer above). At the other points the slicer's 2 mV decision (400 to 665 ps) came after the
demultiplexer's sampling edge. Those runs used the demultiplexer before its sampling delay was
added. The divider's toggle hold stayed at or above 165 ps everywhere.

The runs below use the demultiplexer with its sampling delay, the committed clock buffer and the slicer in the
tree at the time of each run. divider_demux now starts the duty loop with ctl at 0.5 V and the sense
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
----------

The interpolator testbench was not run at any crossed point. It costs about 20 CPU minutes a run,
and the clock buffer came first.

What failed and what is open
----------------------------

- At slow cold the committed clock buffer loses clkb while ctl is below about 0.55 V, and it starts
  there in any testbench whose clock input is high at time zero. It then needs about 40 ns to recover.
  Neither change tried (A, B) met ``clk_split`` at every corner, so the cell is unchanged and this
  stays open. A floor that scales with the loop's own bias, rather than a fixed MOS, is the next
  thing to try.
- The error amplifier has a systematic offset whenever ctl settles away from its mirror's diode
  voltage (6.9 mV at the sense nodes for 0.16 V). The committed cell meets the row at slow cold with
  13.58 ps, within 1.5 ps of the limit.
- The interpolator's 4 ns pattern adds about ±5 ps to the split at ss.
- Clock edges are 85 to 91 ps at ss and 64 ps at typical, against the block's 60 ps target.
- divider_demux at slow cold: the outputs of both 2 mV slicers made no crossing after 12 ns, so the
  demultiplexer figures that rest on them are stale and the bench withheld them. 37 bit errors. The
  clock buffer kept both clocks there (split 493.65 ps).
- divider_demux at ss with fast passives: 13 bit errors, because the slicer's 2 mV decision (670 and
  636 ps) comes after the demultiplexer's sampling edge. This is the slicer's decision time, and the
  slicer was not changed.
- The slicer's decision time at 2 mV, the CTLE's common mode at fast, hot and low supply, and the
  slicer's short DAC bench at every crossed point, as recorded above.
- Not run at any crossed point: the interpolator, and the clkbuf testbench at fast hot low, ss with
  fast passives and ff with slow passives.
