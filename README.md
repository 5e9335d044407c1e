# DEVIS

DEVIS is a 2 GBd NRZ receiver lane in IHP SG13G2 1.2 V CMOS. It takes data from a pad pair,
through termination and a two-stage CTLE, to four half-rate StrongARM slicers and their 1:4
demultiplexers, which hand 16 data and error bits a 250 MHz cycle to the logic. Every slicer
carries a sign plus 7-bit current-mirror DAC that injects into the latch's internal nodes, so one
DAC trims the slicer's offset, sets the error slicer's threshold for a baud-rate Mueller-Muller
detector, and sweeps that threshold for an in-situ eye scan. The circuits are hand-written ngspice
subcircuits on the PDK's own devices, and the benches and measurements are Python.

```
 bench driver ── channel ── rxp/rxn ─ pad_esd ─ term ─┬─ ctle_stage ─ ctle_stage ─┬─ slicer d0 ─ demux ─┐
 (PRBS7)        (RLGC,       x2                  cal_switch  (stage 1)   (stage 2) ├─ slicer e0 ─ demux ─┤ 16 bits
 aggressor ───  FEXT)                                                           ├─ slicer d1 ─ demux ─┤ at 250 MHz
 (PRBS9)                                                                        └─ slicer e1 ─ demux ─┘
 ck0 ck90 ck180 ck270 ── pi ── clkbuf ── clk, clkb ──► slicers, divider ── clk250
 iref ── bias ──► CTLE tails, slicer DACs
```

## Results

Every figure below is from the schematic (hand-written netlists with the PDK's junction areas
and estimated wire loads); nothing is extracted or drawn yet, and the model is not built. Each
figure comes from CI's run of `signoff run signoff/devis.toml` (through `make check`) on a clean
clone, and the last column names the bench in that run that printed it.
The lane bench carries 160 PRBS7 bits with the PRBS9 aggressor running, which proves no low error
rate: a rate would come from the model, which is not built.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors after settling, aggressor on (`prbs_errors`) | 0 | 0 | 0 | 0 | lane |
| PRBS7 bits compared (`prbs_bits`) | ≥ 127 | 144 | 144 | 152 | lane |
| CTLE output eye height (`ctle_eye_height`) | ≥ 70 mV | 286 mV | 271 mV | 285 mV | lane |
| CTLE output eye width at 0 V (`ctle_eye_width`) | ≥ 0.5 UI | 0.79 UI | 0.75 UI | 0.81 UI | lane |
| Lane energy, clock buffers in, logic out (`energy`) | ≤ 18 pJ/bit at typ | 3.03 pJ/bit | (2.52) | (3.64) | lane |
| Return loss at the pad, 10 MHz to 1 GHz (`return_loss`) | ≥ 16 dB | 26.0 dB | 25.0 dB | 25.3 dB | return_loss |
| Interpolator largest step (`pi_step`) | ≤ 20 ps | 13.4 ps | 17.1 ps | 13.7 ps | interpolator |
| Interpolator smallest step (`pi_monotonic`) | ≥ 0 ps | 0.9 ps | −10.4 ps, open | 2.9 ps | interpolator |
| Threshold reach, step and monotonicity (`threshold_*`) | ±150 mV, ≤ 4 mV, ≥ 0 | not measured, open | not measured | not measured | slicer_dac |
| Data-slicer offset after trim (`slicer_offset`) | ≤ 12 mV | bench not built, open | | | |
| Statistical eye, jitter and model agreement (`stat_eye_*`, `model_agreement`) | see the specification | model not built, open | | | |
| Codes from the logic (`lane_codes_from_logic`) | 1 | 0, open | 0 | 0 | lane |
| Pad common mode settled after power-up (own row `cm_settle_before_cal`) | ≤ 10 ms | 5.57 ms | 5.43 ms | 4.92 ms | cm_settling |
| Clock edges lost in quadrant crossings (own row `pi_crossing_edges`) | 0 | 15, open | | | pi_crossing |

The lane bench runs the channel, pads, termination, both CTLE stages, four slicers with their
DACs, the interpolator, the clock buffer, the divider and four demultiplexers, all as
transistors, and compares the two data demultiplexers' outputs with the bits sent after finding
their latency. Its interpolator code is chosen from the eye centre of the front end's simulated
pulse, placed by the sampling instant measured at that corner on the transistor interpolator,
loaded clock buffer and slicer; its error-slicer codes come from the pulse's main cursor. These
codes are not yet the logic's, which is not built. The rows are met with schematic slicers; the
specification's rows call for extracted ones once the slicer is drawn. Energy is a row at
typical only; the slow and fast figures are shown in brackets. The lane bench takes 9 to 12
CPU minutes a corner, and the whole of CI about 20 minutes on 8 cores.

The eye below is the CTLE output of the same typical lane run, folded over the bits after
settling.

Open items, including every row, cell and fault not yet built, are in `signoff/pending`, which CI
prints. The design review and its coverage are in `doc/design_review.rst`, and the design failures
met on the way, with their causes and fixes, in `doc/design_notes.rst`.

![Channel loss and FEXT](doc/channel_loss.png)
![CTLE output eye at typical](doc/eye_ctle_typ.png)

## Running it

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 and the sign-off tool `signoff`. The project needs `signoff` to judge its figures, and
only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means
that every failing item is on the open list, `signoff/pending`.

To set up and run the lane at the typical corner and print its figures:

```
make lane
```

To pass the tests, as CI does (pytest, then `signoff run signoff/devis.toml` at every corner):

```
make check
```

`make lane CORNER=slow` runs another corner. The Python packages that the project imports are in
`requirements.txt`, and both targets install them.

## Layout of the project

| Folder | Holds |
|---|---|
| `cells/` | One leaf block a file, as an ngspice subcircuit |
| `lane/` | The lane's top level, which instantiates the cells and defines none |
| `channel/` | The channel model, the bench drivers and their measurements |
| `benches/` | Block benches, as plain ngspice decks |
| `devis/` | The lane bench and its measurements |
| `signoff/` | The sign-off configuration, the locked limits and the open list |
| `tests/` | pytest, with `cases/` for inputs the project writes |
| `doc/` | The design review, design notes and plots |
