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
says; nothing is drawn or extracted yet. Each comes from one clean-clone run of `.ci/run` (pytest,
then `signoff run signoff/devis.toml`) on the commit that starts the duty loop from its control node, and the last column
names the bench in that run that printed it. The lane bench carries 200 PRBS7 bits with the PRBS9
aggressor running and compares 184 to 192 of them, which proves no low error rate. The statistical
eye gives the estimate. It assumes 0.01 UI rms of random jitter, the deterministic jitter in its row,
and the noise of the block runs: the front end's `.noise` integrated to 10 GHz with the slicer's
input-referred estimate.

| Row | Limit | typ | slow | fast | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bit errors after settling, aggressor on (`prbs_errors`) | 0 | 0 in 184 | 0 in 184 | 0 in 192 | schematic, lane |
| Codes from the logic trained on the model (`lane_codes_from_logic`) | 1 | 1 | 1 | 1 | schematic, lane |
| CTLE output eye height (`ctle_eye_height`) | ≥ 70 mV | 271.6 mV | 251.9 mV | 290.1 mV | schematic, lane |
| CTLE output eye width at 0 V (`ctle_eye_width`) | ≥ 0.5 UI | 0.780 UI | 0.773 UI | 0.800 UI | schematic, lane |
| Model against transistors, CTLE eye height (`model_agreement`) | ≤ 20 % | 2.61 % | 2.75 % | 1.93 % | model and schematic, lane |
| Statistical eye before the sampling phase, BER 1e-12 (`stat_eye_early`) | ≥ 0.15 UI | 0.309 UI | 0.253 UI | 0.273 UI | model, model |
| Statistical eye after the sampling phase (`stat_eye_late`) | ≥ 0.15 UI | 0.271 UI | 0.315 UI | 0.323 UI | model, model |
| Random and deterministic jitter assumed (`stat_eye_rj`, `stat_eye_dj`) | ≥ 0.01 UI | 0.010, 0.034 UI | 0.010, 0.032 UI | 0.010, 0.030 UI | model, model |
| Estimated BER, aggressor 6 dB louder (`xtalk_plus_6db`, stretch) | ≥ 12 decades | ≥ 30 (cap) | ≥ 30 (cap) | ≥ 30 (cap) | model, model |
| Lane energy, clock buffers in, logic out (`energy`) | ≤ 18 pJ/bit at typ | 3.02 pJ/bit | (2.44) | (3.77) | schematic, lane |
| Return loss at the pad, 10 MHz to 1 GHz (`return_loss`) | ≥ 16 dB | 26.0 dB | 25.0 dB | 25.3 dB | schematic, return_loss |
| Interpolator largest step (`pi_step`) | ≤ 20 ps | 16.05 ps | 18.47 ps | 16.66 ps | schematic, interpolator |
| Interpolator smallest step (`pi_monotonic`) | ≥ 0 ps | 2.24 ps | 1.19 ps | 1.31 ps | schematic, interpolator |
| Edges lost or added on code steps (own row `pi_crossing_edges`) | 0 | 0 | 0 | 0 | schematic, pi_crossing |
| Even and odd clock split at the slicers (own row `clk_split`) | ≤ 15 ps | 3.14 ps | 4.91 ps | 1.85 ps | schematic, clkbuf |
| Even and odd split in the PRBS run (own row `even_odd_spacing`) | ≤ 15 ps | 4.10 ps | 5.47 ps | 3.21 ps | schematic, lane |
| Threshold reach, step and monotonicity (`threshold_*`) | ±150 mV, ≤ 4 mV, ≥ 0 | not measured, open | not measured, open | not measured, open | schematic, slicer_dac |
| Data-slicer offset after trim (`slicer_offset`) | ≤ 12 mV | not measured, open | not measured, open | not measured, open | schematic, slicer_offset |
| Logic bench: failures, cases, calibration flagged, unknown bits after reset (`logic_*`) | 0, ≥ 4, 1, 0 | 0, 11, 1, 0 | | | model and RTL, logic |
| Pad common mode settled after power-up (own row `cm_settle_before_cal`) | ≤ 10 ms | 5.57 ms | 5.43 ms | 4.92 ms | schematic, cm_settling |

The threshold and offset benches withhold their figures at every corner. The slicer's threshold
depends on its previous decision by 0.1 to 0.8 mV at large DAC codes, so their searches lose the
consistency check that resolves a threshold to 0.1 mV, and with the committed gate-switched DAC the
bias also recovers too slowly after a large code step. The model bench's own threshold search, which
sets each code from the operating point, reads 2.04 mV a code at typical, 1.95 mV at slow and
2.23 mV at fast. Energy is a row at typical only, so slow and fast are shown in brackets.

The logic reaches RUN on the model at every corner, locks the interpolator at codes 102, 4 and 3 at
typical, slow and fast, with `dlev` at 80, 78 and 71, and the transistor lane carries PRBS7 without
error on those codes. Its timing margins at the applied sampling instants are 0.33 to 0.47 UI. The
error slicers read 13 to 15 % ones on sent 1s in the transistor lane, not the half that a data level
gives, so the slicer's threshold for a moving input sits about a tenth above the law that the block
runs measure with a still input. That is listed as open. The model bench costs 727 to 850 CPU
s a corner and the lane bench 1,875 to 2,109, and the whole of CI took about 66 minutes on 8
cores, against a 30-minute aim. The open list, `signoff/pending`, has every row, cell and fault not
yet met, with its best figure.

The training trace below is the bring-up at typical on the model from the same run: the loop locks,
centring sweeps both phases' eyes, and the code settles while `dlev` rises to the data level. The
statistical eye is the model's at slow about the codes the logic reached, and the CTLE eye is the
transistor lane's at typical, folded over the bits after settling.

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
