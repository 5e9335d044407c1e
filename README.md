# DEVIS

DEVIS is a 2 GBd NRZ receiver lane in IHP SG13G2 1.2 V CMOS. It takes data from a pad pair,
through termination and a two-stage CTLE, to four half-rate double-tail slicers and their 1:4
demultiplexers, which hand 16 data and error bits a 250 MHz cycle to the logic. The logic forms
16-bit words at 125 MHz and trains the lane itself: it calibrates each slicer's offset with the
inputs shorted, adapts the error slicers' level, locks a baud-rate Mueller-Muller loop on the
phase interpolator and centres it on both phases. Every slicer carries a sign plus 7-bit current
DAC that steers its units between the input stage's drains, so one DAC trims the slicer's offset,
sets the error slicer's threshold for the detector, and sweeps that threshold for an in-situ eye
scan. Each slicer's DAC units sit on its own reference diode, fed by a current that the bias cell
makes from a replica of the slicer's degenerated input stage, so the step follows the pair's
transconductance over corners and no slicer's decisions or code reach another's DAC.

The circuits are hand-written ngspice subcircuits on the PDK's own devices, the logic is
SystemVerilog, and the channel, the statistical-eye model and the benches are Python.

```
 bench driver ── channel ── rxp/rxn ─ pad_esd ─ term ─┬─ ctle_stage ─ ctle_stage ─┬─ slicer d0 ─ demux ─┐
 (PRBS7)        (RLGC,       x2                  cal_switch  (stage 1)   (stage 2) ├─ slicer e0 ─ demux ─┤ 16 bits
 aggressor ───  FEXT)                                                           ├─ slicer d1 ─ demux ─┤ at 250 MHz
 (PRBS9)                                                                        └─ slicer e1 ─ demux ─┤
 ck0 ck90 ck180 ck270 ── pi ── clkbuf ── clk, clkb ──► slicers, divider ── clk250 ──► pi (rclk) ─────┤
 iref ── bias ──► CTLE tails, slicer DAC references    ▲ pi_code, dac codes, cal_short                ▼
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
says; nothing is drawn or extracted yet. Each comes from the clean-clone run of `.ci/run` on
commit 7ef7c88, which took 62 minutes on 8 cores and ended SIGNOFF OPEN: every failing row is on
the open list, and the three planted faults (`mm_sign`, `ctle_degeneration` and `dac_sign`) were
caught. Energy is a row at typical only, so slow and fast are shown in brackets. The lane bench
carries 200 PRBS7 bits with the PRBS9 aggressor running and compares 184 to 192 of them, which
proves no low error rate. The statistical eye gives the estimate. It assumes 0.01 UI rms of random jitter, the deterministic
jitter in its row, and the noise of the block runs: the front end's `.noise` integrated to 10 GHz
with the slicer's input-referred estimate.

| Row | Limit | typ | slow | fast | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bit errors after settling, aggressor on (`prbs_errors`) | 0 | 0 in 184 | 0 in 184 | 0 in 192 | schematic, lane |
| Codes from the logic trained on the model (`lane_codes_from_logic`) | 1 | 1 | 1 | 1 | schematic, lane |
| CTLE output eye height (`ctle_eye_height`) | ≥ 70 mV | 270.7 mV | 252.0 mV | 278.5 mV | schematic, lane |
| CTLE output eye width at 0 V (`ctle_eye_width`) | ≥ 0.5 UI | 0.786 UI | 0.763 UI | 0.792 UI | schematic, lane |
| Model against transistors, CTLE eye height (`model_agreement`) | ≤ 20 % | 1.64 % | 0.93 % | 0.44 % | model and schematic, lane |
| Statistical eye before the sampling phase, BER 1e-12 (`stat_eye_early`) | ≥ 0.15 UI | 0.343 UI | 0.284 UI | 0.322 UI | model, model |
| Statistical eye after the sampling phase (`stat_eye_late`) | ≥ 0.15 UI | 0.270 UI | 0.283 UI | 0.284 UI | model, model |
| Random and deterministic jitter assumed (`stat_eye_rj`, `stat_eye_dj`) | ≥ 0.01 UI | 0.010, 0.033 UI | 0.010, 0.032 UI | 0.010, 0.029 UI | model, model |
| Estimated BER, aggressor 6 dB louder (`xtalk_plus_6db`, stretch) | ≥ 12 decades | ≥ 30 (cap) | ≥ 30 (cap) | ≥ 30 (cap) | model, model |
| Lane energy, clock buffers in, logic out (`energy`) | ≤ 18 pJ/bit at typ | 3.63 pJ/bit | (2.85) | (4.64) | schematic, lane |
| Model and transistor share of ones on sent 1s at an error slicer, worst difference (own row `error_slicer_share`) | ≤ 10 points | 11.3, open | 19.2, open | 35.9, open | model and schematic, lane |
| 1 mV decision, rising clock to q, at −40 / 125 °C (own row `slicer_decision_1mv`) | ≤ 600 ps | 339 / 347 ps | 510 / 461 ps | 256 / 280 ps | schematic, slicer_timing |
| 1 mV decisions wrong or erased (own row `slicer_decision_lost`) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic, slicer_timing |
| 10 mV decision at −40 / 125 °C (own row `slicer_decision_10mv`) | ≤ 400 ps | 271 / 298 ps | 367 / 387 ps | 214 / 241 ps | schematic, slicer_timing |
| Fastest decision, 350 mV, at −40 / 125 °C (printed for the demultiplexer's hold) | | 185 / 208 ps | 241 / 265 ps | 149 / 169 ps | schematic, slicer_timing |
| Threshold reach up and down after trim (`threshold_reach_up`, `threshold_reach_down`) | ≥ 150 mV | 228.2, 256.4 mV | 265.1, 289.2 mV | 208.2, 236.8 mV | schematic, slicer_dac |
| Largest and smallest threshold step (`threshold_step`, `threshold_monotonic`) | ≤ 4, ≥ 0 mV | 3.11, 1.51 mV | 3.69, 1.81 mV | 3.21, 1.21 mV | schematic, slicer_dac |
| Largest threshold step at ff, 1.26 V, 125 °C (own row `threshold_step_fast_hot`) | ≤ 4 mV | | | 4.79 mV, open (hand run of `signoff sim`, not the clean-clone run) | schematic, slicer_dac |
| Threshold after a large 1 less after a large 0 (own row `slicer_memory`) | ≤ 0.2 mV | 0.68 mV, open | 2.49 mV, open | 1.04 mV, open | schematic, slicer_dac |
| Data-slicer offset after trim, worst of 30 samples (`slicer_offset`) | ≤ 12 mV | 2.38 mV | 3.38 mV | 2.38 mV | schematic, slicer_offset |
| Threshold reach after each sample's own trim toward +127, worst of 30 (own row `reach_after_trim_up`) | ≥ 200 mV | 134.9 mV, open | 185.1 mV, open | 115.9 mV, open | schematic, slicer_offset |
| Threshold reach after each sample's own trim toward −127, worst of 30 (own row `reach_after_trim_down`) | ≥ 150 mV | 77.3 mV, open | 134.1 mV, open | 53.0 mV, open | schematic, slicer_offset |
| Carry steps after each sample's trim, largest and smallest (own rows `carry_step`, `carry_step_monotonic`) | ≤ 4, ≥ 0 mV | withheld, 0.63 mV | withheld, 0.79 mV | withheld, 0.54 mV | schematic, slicer_offset |
| DAC reference spread from nominal, bias cell alone, worst of 30 (own row `dref_spread`) | ≤ 6 % | 55.2 %, open | 46.9 %, open | 55.2 %, open | schematic, bias_mismatch |
| Bit 0's smaller weight either side of code 0 after trim (own row `dac_bit0_weight`) | ≥ 0.5 mV | 1.51 mV | | | schematic, dac_bit0 |
| Return loss at the pad, 10 MHz to 1 GHz (`return_loss`) | ≥ 16 dB | 26.0 dB | 25.0 dB | 25.3 dB | schematic, return_loss |
| Interpolator largest step (`pi_step`) | ≤ 20 ps | 16.05 ps | 18.47 ps | 16.66 ps | schematic, interpolator |
| Interpolator smallest step (`pi_monotonic`) | ≥ 0 ps | 2.24 ps | 1.19 ps | 1.31 ps | schematic, interpolator |
| Edges lost or added on code steps (own row `pi_crossing_edges`) | 0 | 0 | 0 | 0 | schematic, pi_crossing |
| Even and odd clock split at the slicers (own row `clk_split`) | ≤ 15 ps | 2.83 ps | 5.57 ps | 1.70 ps | schematic, clkbuf |
| Even and odd split in the PRBS run (own row `even_odd_spacing`) | ≤ 15 ps | 4.59 ps | 4.95 ps | 3.11 ps | schematic, lane |
| Logic bench: failures, cases, calibration flagged, unknown bits after reset (`logic_*`) | 0, ≥ 4, 1, 0 | 0, 11, 1, 0 | | | model and RTL, logic |
| Pad common mode settled after power-up (own row `cm_settle_before_cal`) | ≤ 10 ms | 5.57 ms | 5.43 ms | 4.92 ms | schematic, cm_settling |

The slicer is a double-tail latch whose DAC steers each bit's two halves between the input stage's
drains, and whose units sit on its own reference. It decides 10 mV within 400 ps and 1 mV within
600 ps at every corner and at −40 and 125 °C. The threshold benches read the time at which the
latch escapes to a 0, which follows a logarithmic law of the input's distance from the threshold
and lies within about 0.1 mV of bisected decisions at typical. slicer_dac reads the trim, the
lowest, highest and an interior instance of every carry on each sign, ±64, ±127 and twelve check
codes fitted to a law of summed bit weights, 76 codes at reltol 1e-3 with a 2 ps step limit, which
agrees with reltol 1e-4 and a 1 ps step within 43 µV. It takes 510 to 640 CPU s a corner against
6 minutes planned. At slow the latch escapes late, and the escape law's zero there lies 0.36 to
0.52 mV below the threshold that `q` gives, which is open. The nominal DAC reaches at least
208 mV either way, is monotonic, and its largest step stays under 4 mV at every locked corner, but
the step limit is missed at ff, 1.26 V and 125 °C, where the DAC's gain is highest: 4.79 mV (own
row `threshold_step_fast_hot`, open; the fixes tried are in the design notes). The step
at mid-scale is 1.84 to 2.17 mV, under the 2.5 mV that the specification names. The threshold's
memory of the previous decision (0.68 to 2.49 mV, held on the DAC's half nodes) is open after
three attempts.

On a die the DAC is not yet as good as the nominal cell. The four references come from one
replica driven by 40 mV, which spreads them up to 55 % from nominal over 30 samples, so
slicer_offset, which trims each sample as the logic does and reads its thresholds at ±64 and ±127
by decisions, finds samples that keep only 116 mV of reach toward +127 and 53 mV toward −127
after their own trim. A reference from a full-scale replica is designed and meets the 6 % row,
with every typical sample's reach then above 204 mV, but it follows its input resistor over
corners and takes the present slicer's largest step at slow to 4.28 mV, so it is not in the cell
yet (design notes). The carries after trim are mapped from the drains in reset, which reads them
low against decisions, so the largest is withheld and only the smallest is judged. The DAC sign
fault is aimed at the short bench dac_bit0, which reads bit 0's weight on each side of code 0.

The logic reaches RUN on the model at every corner, and the transistor lane carries PRBS7 without
error on its codes. The lane's error slicers read 11 to 36 points away from the model's share of
ones on sent 1s, as if the model's error threshold sat a few millivolts off the signal, with
opposite signs at slow and fast. Model decks that drive the slicers from a transistor CTLE stage
with all four slicers moved the error thresholds by most of that gap at slow and half of it at
fast, but cost about 4,500 CPU s a corner, so they are not in the model yet (design notes). The lane and model benches stay
above their budgets. The open list, `signoff/pending`, has every row, cell and fault not yet met,
with its best figure.

Outside CI, each block's shortest bench ran once at the six crossings of the specification's
ranges (slow cold, fast hot at 1.14 V, and the passives against the transistors, both ways and at
both temperatures; schematic, runs on d521955 named in the crossed-corner record). The front end,
slicer_timing, pi_crossing, clkbuf and demux_startup held every row there. The interpolator read
19.86 ps against the 20 ps of `pi_step` at ss, 1.14 V, −40 °C with fast passives, and 16.45 ps
for the same step at reltol 1e-4 with a 5 ps step cap, so its bench's settings read that step
about 3.4 ps high. Three bench faults were
found and mended: slicer_dac took a late 1 at slow cold for a lost reading, divider_demux changed
its bits inside the slicer's integration at slow cold, and pi_crossing's operating point did not
converge at ss with fast passives. Still open: the largest threshold step is 4.35 mV at ff,
1.14 V, 125 °C; slicer_dac cannot read code 0 at ff, 1.14 V, 125 °C with slow passives; with its
bits centred, divider_demux loses one bit in 28 words at ss, 1.14 V, −40 °C with either set of
passives, because its first flop closes 100 to 150 ps after a 2 mV decision arrives, less than the
flop's own setup there (the plan's capture on the next clock edge is the fix, with the clock path
work); the clock buffer gives no `clkb` edge for the first 4.7 ns from its control at 0.5 V there;
and the CTLE's output common mode falls to 0.86 V at fast, hot and 1.14 V.

The training trace below is the bring-up at typical on the model from the model bench of that run:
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
| `make carry-check CORNER=typ` | slicer_offset's 30 samples, then samples 14 and 26 again at converged settings with their carries read by decisions, against the carries mapped from the drains in reset |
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
