Design notes
============

Each note records a design failure met while building the lane, with its cause and the fix. The
figures come from the schematic unless a note says otherwise.

Channel
-------

FEXT far below its target
   The first channel gave -40 dB of far-end crosstalk at 1 GHz with a 1.2 nH package and a
   coupling factor of 0.4, because its inductive and capacitive terms partly cancelled and all
   the coupled signal then crossed the 14 dB loss. A 2 nH package with K = 0.67, K = 0.5 in the
   vias, a small mutual capacitance and coupling on both victim legs gives -28.0 dB.

Inverse-FFT pulse offset
   The pulse predicted from the AC sweep sat 0.8 % of its peak below the transient everywhere.
   The DC bin took the real part of the response at 25 MHz, which the 4 ns delay rotates. Taking
   its magnitude brought the error to 0.04 %.

Front end
---------

Termination 26 % high
   The first termination (rppd 4 µm by 0.7 µm) measured 63 Ω, because the model adds about
   8.75 Ω of head resistance at each end of a 4 µm wide resistor. At 0.5 µm long it gives 49.9 Ω.

Calibration switch too resistive
   Sized for 15 fF a side (24 µm wide), the switch measured 166 Ω at typical and 203 Ω at slow.
   The on-resistance and off-capacitance product is about 52 Ω times 54 fF at slow, so the two
   targets cannot both hold. The switch was widened to 112 µm, which meets 60 Ω at slow (52 Ω)
   with 61 fF a side. Return loss stays above 24 dB at every corner with it.

Switch measured at the wrong common mode
   A 96 µm switch met 60 Ω at a 0.85 V bias but measured 60.7 Ω at slow, where the centre tap,
   which follows the supply, sits at 0.81 V. The bench now measures at the tap's own voltage.

Return-loss minimum on the wrong grid point
   A ``meas ... min`` to 1 GHz stopped at the 947 MHz grid point and missed the worst value. The
   bench now ends its sweep exactly at 1 GHz and takes the minimum of the whole vector.

CTLE
----

Output pole too low
   A 40 µm input pair left the second stage's output pole at 2.08 GHz at typical, from the slicer
   load and the pair's own drain and Miller capacitance. A 28 µm pair gives 2.59 GHz.

Tail out of saturation at slow
   With a 4 µm by 0.5 µm tail unit the first stage's tail (0.21 V at slow) was below saturation.
   A 12 µm unit with two fingers saturates at 0.19 V. The tail drain then sits about 0.2 V below
   the reference diode, so each tail is eleven units to give 0.5 mA.

Output common mode outside its window at the corners
   A mirrored tail current into loads tied to the supply makes the output common mode follow the
   supply, and the rppd corner adds about ±30 mV, so it spans 0.86 to 1.03 V over the corners
   against a 0.90 to 1.0 V window. The slicers work across that span, and the fix, a tail
   reference that tracks the supply across an rppd, waits for the corners work.

Slicer
------

Hysteresis from the output latch
   A NAND set-reset latch loaded the StrongARM outputs by its own state and gave 10 mV of
   hysteresis. Inverters ahead of a NOR latch bring the offset at code 0 to 0.03 mV.

DAC step set by edge charge
   With the bit switches sized per bit, bit 1 came out 3.7 times bit 0 and code 8 read below
   code 7, because the charge injected at the clock edge did not scale with the unit count. Each
   leg is now built from 2^k identical units. Most of the step still came from edge charge rather
   than the mirror current, so it grew at slow; see the current slicer notes.

Bit switches bounced by the bench
   Switch gates driven through the bench's 1 kΩ resistors bounced during evaluation, so code 64
   read below code 63. Each leg has a local buffer in the cell.

Slow decisions
   The first slicer took 464 ps from clock to q for a 2 mV input at typical and loaded its clock
   pin with 71 fF, so the demultiplexer, which samples q half a clock period after the edge, had
   about 40 ps of setup. One shared clocked switch for the DAC in place of 127 per-leg switches,
   a 4 µm tail, 3 µm latch devices and a set-reset stage that takes one gate on either edge of q
   brought it to 246 ps at 50 mV and 347 ps at 2 mV, with 19 fF on the clock pin.

Incomplete reset
   Shrinking the output precharge devices to 0.6 µm left about ±5 mV of hysteresis, because the
   outputs did not reset within the 500 ps low phase. They stay at 1 µm.

DAC on the tail node
   Returning the DAC units to the tail node raised the tail and starved the input pair, so the
   threshold grew superlinearly and code 1 stepped the wrong way. The units return through their
   own clocked switch.

DAC threshold superlinear in the code
   A ±127 code range of 2.5 mV steps asks the StrongARM to stay linear to about ±320 mV. Near the
   end codes the DAC current becomes comparable to the pair current and the input-referred
   threshold runs away: at typical it moves about 1.25 mV a code near zero and over 4 mV near the
   ends. The threshold rows stay open until the DAC and input pair are reworked (a higher
   overdrive pair, or injection at another node).

Interpolator and clock buffer
-----------------------------

Disabled legs sharing charge with the mixing node
   With the input device next to the output, disabled legs shared charge with the mixing node
   and gave a -14 ps step at the 31 to 32 quadrant edge. The enable device now sits at the
   output and the input device at the rail.

Select nodes kicked by the clock
   Pass-gate XOR outputs drove the leg enables directly, and clock kickback on those weak nodes
   moved the ck0 and ck180 paths apart by up to 75 ps. Each select is restored by two inverters.

Interpolator duty drift at slow
   The interpolator output sat at 42 % duty at slow and stuck for codes past about 70. The output
   is now AC-coupled (100 fF of cap_cmim and 20 kΩ of rhigh to a trip-point replica).

Keeper stronger than its driver
   The clock buffer's keeper latch overpowered its driver at slow and the outputs stopped
   toggling. The keepers are now 0.4 µm by 1.2 µm.

Divider and demultiplexer
-------------------------

Load phase on an edge in one polarity
   The first demultiplexer delayed the retimed load phase through an RC and two inverters, about
   500 ps in all, which put it on an edge of its own clock when clkb drives the cell (3 ps of
   hold). The RC was removed and the own-clock buffer made faster.

Divider toggle hold
   Each divide-by-two loop had 135 ps of hold at typical. It now closes through two minimum
   inverters, which gives 184 ps.

Lane bench
----------

Whole-lane CPU time
   The first whole-lane runs cost about 100 ms of CPU a time step, 872 of the lane's 1,500
   transistors being the four demultiplexers. A demultiplexer of C2MOS flops (96 transistors in
   place of 218), a 40 ps cap on the time step, looser tolerances (which move clock edges by
   under 2 ps) and 160 PRBS bits in place of 200 brought the bench from about 33 to 9 to 12 CPU
   minutes a corner.

Operating point of the whole lane
   The demultiplexers' clocked inverters float at DC, and the transient's own operating-point
   search failed on the PRBS deck at typical. A 1 GΩ shunt on every node and a plain operating
   point ahead of each transient let it converge.

Aperture sweep missing the sampling instant
   The coarse aperture sweep was centred on the bench clock, and at slow the clock buffer's
   420 ps delay left the sampling instant outside it. The sweep now runs from 300 ps before to
   900 ps after the bench edge.

Interpolator phase read before it settled
   The AC-coupled interpolator takes several cycles to settle after a large code change at slow,
   so four coarse codes read 2.5 ns apart did not rise in phase. The coarse codes now dwell 4 ns,
   steps are unwrapped against the nominal 7.8 ps a code, and the first code of each fine sweep is
   read twice.

Measurements
------------

Running integral on coarse samples
   The bit-delay search integrated the waveform with straight-line steps, which moved the found
   bit position by 5 to 10 ps when ngspice wrote samples 40 ps apart. Integrating each linear
   segment exactly removed the error, and the 40 ps case is now a test.
