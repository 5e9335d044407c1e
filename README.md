# DEVIS

DEVIS is a 2 GBd NRZ receiver lane in IHP SG13G2 1.2 V CMOS. It takes data from a pad pair,
through termination and a two-stage CTLE, to four half-rate StrongARM slicers and their 1:4
demultiplexers, which hand 16 data and error bits a 250 MHz cycle to the logic. The logic forms
16-bit words at 125 MHz and trains the lane itself: it calibrates each slicer's offset with the
inputs shorted, adapts the error slicers' level, locks a baud-rate Mueller-Muller loop on the
phase interpolator and centres it on both phases. Every slicer carries a sign plus 7-bit
current-mirror DAC that injects into the latch's internal nodes, so one DAC trims the slicer's
offset, sets the error slicer's threshold for the detector, and sweeps that threshold for an
in-situ eye scan. The DAC's bias comes from a replica of the slicer's degenerated input pair, so
its step follows the pair's transconductance over corners.

The circuits are hand-written ngspice subcircuits on the PDK's own devices, the logic is
SystemVerilog, and the channel, the statistical-eye model and the benches are Python.

```
 bench driver ── channel ── rxp/rxn ─ pad_esd ─ term ─┬─ ctle_stage ─ ctle_stage ─┬─ slicer d0 ─ demux ─┐
 (PRBS7)        (RLGC,       x2                  cal_switch  (stage 1)   (stage 2) ├─ slicer e0 ─ demux ─┤ 16 bits
 aggressor ───  FEXT)                                                           ├─ slicer d1 ─ demux ─┤ at 250 MHz
 (PRBS9)                                                                        └─ slicer e1 ─ demux ─┤
 ck0 ck90 ck180 ck270 ── pi ── clkbuf ── clk, clkb ──► slicers, divider ── clk250 ──► pi (rclk) ─────┤
 iref ── bias ──► CTLE tails, slicer DACs              ▲ pi_code, dac codes, cal_short                ▼
                                                       └──────────────────────────────── devis_logic ─► word[15:0] at 125 MHz
```

## How the lane is judged

The sign-off tool `signoff` judges every figure against the specification's rows, which are
locked in `signoff/devis.limits.toml`. The project needs it, and only a run whose last line reads
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on
the open list, `signoff/pending`, which CI prints.

At each corner the bench `model` simulates the blocks (the victim and crosstalk pulses at the
slicer inputs, the front end's noise, the DAC's threshold against code, the slicer aperture and
the interpolator's sampling instants), fills the model's parameters, brings the RTL up on the
model in cocotb and Icarus, and judges the statistical eye at the phase the logic reaches. The
bench `lane` does the same and then runs the whole transistor lane, with PRBS7 through pads and
channel and the PRBS9 aggressor running, on the interpolator and DAC codes that the logic drives
at the end of training. The logic's own bench, `logic`, closes its loops around the model in eleven
cases.

## Results

Every figure below is from the schematic (hand-written netlists with the PDK's junction areas and
estimated wire loads) or from the model built on the schematic's block runs, as the last column
says; nothing is drawn or extracted yet. This session changed the slicer's DAC drivers and the DAC
bias, and the clean-clone run of `.ci/run` on the commit with those changes (74ad1c2) was stopped
after every lane bench hit its 60-minute time-out under the run's load. So the rows that the
change touches come from single bench runs outside CI on the committed cells, named in the last
column with "outside CI", and the rows it does not touch (front end, interpolator, clock buffer,
logic) still come from the last complete clean-clone run, on 8cbdbf2. The lane bench carries 200
PRBS7 bits with the PRBS9 aggressor running and compares 184 to 192 of them, which proves no low
error rate. The statistical eye gives the estimate. It assumes 0.01 UI rms of random jitter, the
deterministic jitter in its row, and the noise of the block runs: the front end's `.noise`
integrated to 10 GHz with the slicer's input-referred estimate.

| Row | Limit | typ | slow | fast | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bit errors after settling, aggressor on (`prbs_errors`) | 0 | 0 in 184 | 0 in 184 | 0 in 192 | schematic, lane, outside CI |
| Codes from the logic trained on the model (`lane_codes_from_logic`) | 1 | 1 | 1 | 1 | schematic, lane, outside CI |
| CTLE output eye height (`ctle_eye_height`) | ≥ 70 mV | 271.7 mV | 253.6 mV | 283.8 mV | schematic, lane, outside CI |
| CTLE output eye width at 0 V (`ctle_eye_width`) | ≥ 0.5 UI | 0.780 UI | 0.770 UI | 0.800 UI | schematic, lane, outside CI |
| Model against transistors, CTLE eye height (`model_agreement`) | ≤ 20 % | 2.60 % | 2.07 % | 0.25 % | model and schematic, lane, outside CI |
| Statistical eye before the sampling phase, BER 1e-12 (`stat_eye_early`) | ≥ 0.15 UI | 0.262 UI | 0.253 UI | 0.273 UI | model, lane, outside CI |
| Statistical eye after the sampling phase (`stat_eye_late`) | ≥ 0.15 UI | 0.333 UI | 0.330 UI | 0.338 UI | model, lane, outside CI |
| Random and deterministic jitter assumed (`stat_eye_rj`, `stat_eye_dj`) | ≥ 0.01 UI | 0.010, 0.034 UI | 0.010, 0.032 UI | 0.010, 0.030 UI | model, lane, outside CI |
| Estimated BER, aggressor 6 dB louder (`xtalk_plus_6db`, stretch) | ≥ 12 decades | ≥ 30 (cap) | ≥ 30 (cap) | ≥ 30 (cap) | model, lane, outside CI |
| Lane energy, clock buffers in, logic out (`energy`) | ≤ 18 pJ/bit at typ | 3.31 pJ/bit | (2.65) | (4.14) | schematic, lane, outside CI |
| Threshold reach up, after trim (`threshold_reach_up`) | ≥ 150 mV | 263.7 mV | 253.0 mV | withheld | schematic, slicer_dac short form, outside CI, with a looser check (see below) |
| Threshold reach down, after trim (`threshold_reach_down`) | ≥ 150 mV | 290.5 mV | 281.8 mV | withheld | schematic, slicer_dac short form, outside CI, with a looser check (see below) |
| Largest threshold step (`threshold_step`) | ≤ 4 mV | 6.04 mV, open | 2.50 mV | withheld | schematic, slicer_dac short form, outside CI, with a looser check (see below) |
| Smallest threshold step (`threshold_monotonic`) | ≥ 0 mV | 0.943 mV | 1.539 mV | withheld | schematic, slicer_dac short form, outside CI, with a looser check (see below) |
| Data-slicer offset after trim, worst of 30 samples (`slicer_offset`) | ≤ 12 mV | 2.95 mV, 28 of 30 | 3.15 mV, 30 of 30 | 2.75 mV, 29 of 30 | schematic, slicer_offset (typ and fast: stopped clean-clone run; slow: outside CI) |
| Return loss at the pad, 10 MHz to 1 GHz (`return_loss`) | ≥ 16 dB | 26.0 dB | 25.0 dB | 25.3 dB | schematic, return_loss, 8cbdbf2 |
| Interpolator largest step (`pi_step`) | ≤ 20 ps | 16.05 ps | 18.47 ps | 16.66 ps | schematic, interpolator, 8cbdbf2 |
| Interpolator smallest step (`pi_monotonic`) | ≥ 0 ps | 2.24 ps | 1.19 ps | 1.31 ps | schematic, interpolator, 8cbdbf2 |
| Edges lost or added on code steps (own row `pi_crossing_edges`) | 0 | 0 | 0 | 0 | schematic, pi_crossing, 8cbdbf2 |
| Even and odd clock split at the slicers (own row `clk_split`) | ≤ 15 ps | 3.14 ps | 4.91 ps | 1.85 ps | schematic, clkbuf, 8cbdbf2 |
| Even and odd split in the PRBS run (own row `even_odd_spacing`) | ≤ 15 ps | 4.09 ps | 5.04 ps | 2.43 ps | schematic, lane, outside CI |
| Logic bench: failures, cases, calibration flagged, unknown bits after reset (`logic_*`) | 0, ≥ 4, 1, 0 | 0, 11, 1, 0 | | | model and RTL, logic, 8cbdbf2 |
| Pad common mode settled after power-up (own row `cm_settle_before_cal`) | ≤ 10 ms | 5.57 ms | 5.43 ms | 4.92 ms | schematic, cm_settling, 8cbdbf2 |

The typical and slow threshold figures come from runs whose consistency check sat 250 µV plus
0.1 % of the threshold to one side. The committed bench keeps the original 150 µV, and with it the
same runs had covered 29 and 39 of their 41 codes without a lost check when they were stopped, so
these four rows stay open until the committed bench prints them. The threshold benches read every
threshold after a decision forced to 0, and wait after each code
change for a number of decisions that grows with the unit gates switched, because the slicer's
threshold depends on its previous decisions and the DAC bias needs a few nanoseconds after a large
change. The memory still reaches two decisions back through the DAC bias. At fast that makes
slicer_dac lose its consistency check at code −62 and withhold its figures, and at typical it
leaves single thresholds near the carries 1 to 2 mV off, which is where the 6.04 mV step at the
63 to 64 carry comes from (the next step is 0.94 mV). A few slicer_offset samples lose their check
for the same reason, and one fast sample read 0 at every level of its raw search. These rows stay
open. Energy is a row at typical only, so slow and fast are shown in brackets.

The logic reaches RUN on the model at every corner in the runs above, and the transistor lane
carries PRBS7 without error on its codes. The error slicers read 15.4, 7.8 and 5.4 % ones on sent 1s in the
transistor lane, not the half that a data level gives, so the slicer's threshold for a moving input
sits above the law that the block runs measure with a still input. That is listed as open. With the
DAC's break-before-make drivers each slicer has 112 more devices, and the lane bench now costs
2,871 CPU s at slow, the model's block runs 1,236 s, the short slicer_dac about 45 minutes a corner
and slicer_offset about 2 minutes a sample. The open list, `signoff/pending`, has every row, cell
and fault not yet met, with its best figure.

The training trace below is the bring-up at typical on the model from the typical lane run above:
the loop locks, centring sweeps both phases' eyes, and the code settles while `dlev` rises to the
data level. The statistical eye is the model's at slow about the codes the logic reached, from the
slow lane run, and the CTLE eye is the typical transistor lane's, folded over the bits after
settling.

![Channel loss and FEXT](doc/channel_loss.png)
![Training trace at typical](doc/training_typ.png)
![Statistical eye at slow](doc/stateye_slow.png)
![CTLE output eye at typical](doc/eye_ctle_typ.png)

The design review and its coverage are in `doc/design_review.rst`, the design failures met on the
way in `doc/design_notes.rst`, the crossed-corner runs in `doc/crossed_corners.rst`, and the
logic's ports, registers and sequences in `doc/logic.rst`.

## Running it

You need the tools of this machine's image: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog, Yosys, Python 3.11 and `signoff`. The Python packages that the project imports
(numpy, scipy, matplotlib, pytest and cocotb) are in `requirements.txt`, and every target installs
them.

| Command | What it does |
|---|---|
| `make check` | pytest, then `signoff run signoff/devis.toml` at every corner, as CI does |
| `make lane CORNER=slow` | the trained transistor lane at one corner |
| `make model CORNER=slow` | the block runs, the logic on the model and the statistical eye at one corner |
| `make logic` | the logic bench in cocotb and Icarus |
| `make model-case` | regenerates `tests/cases/model_typ.json` from the model bench at typical |
| `make plots` | the channel loss, the CTLE eye, the statistical eye and the training trace from the last runs |

## Layout of the project

| Folder | Holds |
|---|---|
| `cells/` | One leaf block a file, as an ngspice subcircuit |
| `lane/` | The lane's top level, which instantiates the cells and defines none |
| `channel/` | The channel model, the bench drivers, the PRBS generator and their measurements |
| `benches/` | Block benches, as plain ngspice decks, with their post scripts |
| `devis/` | The model (parameters, time-domain lane, statistical eye), the block runs and the command bench |
| `rtl/` | The logic, `devis_logic`, one SystemVerilog module a file |
| `tb/` | The logic bench in cocotb, the bring-up used by the lane bench, and the Icarus reset test |
| `signoff/` | The sign-off configuration, the locked limits and the open list |
| `tests/` | pytest, with `cases/` for inputs the project writes and `faults/` for the planted faults |
| `doc/` | The logic's guide, the design review, the design notes, the crossed-corner runs and the plots |
