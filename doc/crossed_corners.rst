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
     - a private configuration under ``build/`` with that corner
   * - ff with slow passives
     - ff, 1.26 V, −40 °C, res, cap and hbt wcs
     - the same private configuration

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

Divider and demultiplexer
-------------------------

demux_startup recovered from all 17 forced states at every point. divider_demux, with the clock
buffer driving four slicers, their demultiplexers and the divider, lost bits at every crossed point.
At slow cold the clock buffer's duty loop lost its clkb edges. At the other points the slicer's 2 mV
decision (400 to 665 ps) came after the demultiplexer's sampling edge. These runs used the
demultiplexer before its sampling delay was added. The divider's toggle hold stayed at or above
165 ps everywhere.

Clock path
----------

The interpolator and clock buffer benches were not run at any crossed point. The interpolator costs
about 20 CPU minutes a run and the clock buffer about 11, and the runs at the locked corners came
first.

What failed
-----------

At the crossed points, the clock buffer lost clkb at slow cold, the slicer's slow small-signal
decision lost bits in the demultiplexer, and the CTLE's output common mode left its window at fast,
hot and low supply. The interpolator, the clock buffer and the slicer's threshold were not measured
at any crossed point.
