"""Block runs for the lane model"""

import os
import pathlib
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import drivers  # noqa: E402
from devis import spice_io  # noqa: E402

UI = 500e-12
CLOCK_PERIOD = 2 * UI
CLK250_PERIOD = 8 * UI
CODE_COUNT = 128
IREF = 50e-6
BOLTZMANN = 1.380649e-23

START = 2e-9
CLOCK_START = 0.5e-9
PULSE_SPAN = 12e-9
PULSE_LEAD = 4
PULSE_STEP = 10e-12

# Steps of up to 25 ps moved a lone 1 at the CTLE output by at most 1.4 mV against 10 ps steps,
# at 40 % of the CPU time, so the pulse runs take steps of up to 20 ps
FRONT_END_LONGEST = 20e-12
SOURCE_AMPLITUDE = 0.8

# Noise is integrated over 10 MHz to 10 GHz. The top lies past the CTLE's output pole and the
# slicer's integration bandwidth, and the model counts flicker noise slower than 100 ns as offset.
NOISE_BAND = (10e6, 10e9)

# The slicer pair's thermal noise factor; short channels sit near 1 rather than 2/3
NOISE_GAMMA = 1.0
SLICER_NOISE_STEP = 5e-3

# Codes of each group of four slicers on one bias cell. The first group holds all four at code 0,
# as during offset calibration, and gives the offsets; every later group keeps two slicers at
# small codes and two at large ones, as the lane runs.
THRESHOLD_GROUPS = [
    {"d0": 0, "e0": 0, "d1": 0, "e1": 0},
    {"d0": 0, "e0": 64, "d1": 0, "e1": 72},
    {"d0": 8, "e0": 48, "d1": -8, "e1": 56},
    {"d0": 16, "e0": 80, "d1": -16, "e1": 96},
    {"d0": 32, "e0": 127, "d1": -32, "e1": -64},
    {"d0": 1, "e0": -127, "d1": -1, "e1": 40},
]

# Every threshold is found by decisions. The readout of the drains' differential where their
# common mode falls through 0.7 V is linear only near the threshold, missed the decision
# threshold by about 2 mV at code 0 on the first double-tail cell, and moved with the previous
# decision by up to 1 mV there.
READ_FIRST_EDGE = 1.0e-9
READ_STEP = 2e-12

# A slicer whose threshold at code 0 lies this far out has not been read, whatever its offset
OFFSET_LIMIT = 0.1

# Search by successive approximation over +-TRACK_RANGE, to TRACK_RANGE / 2^TRACK_STEPS. Every
# comparison follows a period whose input lies TRACK_FORCE below, so that each decision read comes
# after a 0, because the threshold moves with the previous decision. Each move charges the
# tracking capacitor in a window that starts this long after the bench clock edge, once even a
# slow decision has resolved, and ends before the next edge.
TRACK_RANGE = 0.8
TRACK_STEPS = 13
TRACK_SETTLE = 2
TRACK_UPDATE = 0.7e-9
TRACK_WINDOW = 0.15e-9
TRACK_FORCE = 0.1

# Sensitivity window: each copy of a slicer carries a short pulse at one delay after its clock
# edge in every period, and a search by decisions, each after a forced 0, finds the still input
# at which it decides. The shift from a copy without the pulse, over the pulse's area at the pins,
# samples the window, whose area then comes out near 1 by itself. The drains' differential at a
# common-mode event is not used here: on the first double-tail cell a pulse at the event fed
# through to the drains, and a pulse after it moved the next period's reading by up to 0.8 mV.
WINDOW_SWEEP = (-160e-12, 240e-12)
WINDOW_SWEEP_STEP = 20e-12
WINDOW_PULSE = 40e-3
WINDOW_PULSE_WIDTH = 30e-12
WINDOW_PULSE_RAMP = 10e-12
WINDOW_RANGE = 24e-3
WINDOW_STEPS = 10
WINDOW_DECKS = 3

# The bench clock's ramp that gives about the clock buffer's 48 ps edge (20 to 80 %) at the pins
WINDOW_CLOCK_RAMP = 70e-12

# A window whose ends reach this share of its peak is not contained in the sweep
WINDOW_END_SHARE = 0.15

APERTURE_COARSE = 25
APERTURE_FINE = 17
APERTURE_SPAN = 120e-12
APERTURE_GUESS = 40e-12

# The loaded clock path costs about 9 CPU s a nanosecond at typical, so the table measures every
# 32nd code and fills the codes between on a straight line
TABLE_STRIDE = 32

# The clock path's first clk250 cycle is long, so the table run lasts this many cycles beyond its
# codes before the hold
TABLE_START_CYCLES = 3

# The clock buffer's duty loop takes several cycles to recover from each 32-code step, while clk
# does not depend on the loop. The table therefore reads clk in the stepped cycles, then holds the
# code for these cycles and reads the split that the loop settles to over the last few periods.
TABLE_HOLD_CYCLES = 4
TABLE_SPLIT_PERIODS = 6

# A 40 ps cap on the time step moved single clock edges by up to 15 ps at fast, against 3 ps with
# a 20 ps cap at 10 % more CPU time
LONGEST_STEP = 20e-12

# The demultiplexers' clocked inverters leave nodes floating at DC, so a 1 Gohm shunt lets the
# operating point converge, and a plain op ahead of each transient gives the transient a start
# where its own operating-point search failed. The looser tolerances move clock edges by under
# 2 ps and cut the whole lane's CPU time about threefold.
SOLVER_OPTIONS = "rshunt=1e9 reltol=3e-3 vntol=1e-5 abstol=1e-10"

# Decisions read to a millivolt need tighter settings: at reltol 1e-3 and 20 ps steps a decision
# threshold moved by about 3 mV against reltol 1e-5 with a time point every 2 ps for 300 ps after
# each clock edge. At reltol 1e-4 with those points the law's deck ran for more than 16 CPU minutes,
# which the model bench cannot afford at every corner, so the searches run at the lane's settings
# for now and their millivolt figures are not shown to be converged.
DECISION_OPTIONS = SOLVER_OPTIONS
DECISION_POINT_STEP = 2e-12
DECISION_POINT_SPAN = 0.0

CODE_PINS = [f"c{k}" for k in range(7)]
SLICERS = ["d0", "e0", "d1", "e1"]
SLICER_CLOCK = {"d0": "clk", "e0": "clk", "d1": "clkb", "e1": "clkb"}
LANE_SLICERS = {"d0": "xsd0", "e0": "xse0", "d1": "xsd1", "e1": "xse1"}
REFERENCES = {"d0": "dref0", "e0": "dref1", "d1": "dref2", "e1": "dref3"}
MAGNITUDE_PINS = [f"m{k}" for k in range(7)]

# The lane's code mix while it runs: data slicers at their trim, error slicers at the data level
DATA_LEVEL_CODE = 64
LANE_CODES = {"d0": 0, "e0": DATA_LEVEL_CODE, "d1": 0, "e1": DATA_LEVEL_CODE}

# Independent block runs go side by side, one ngspice thread each. DEVIS_BLOCK_JOBS lowers the
# count where the machine is shared.
BLOCK_JOBS = int(os.environ.get("DEVIS_BLOCK_JOBS", "3"))
DAC_PINS = [f"{s}{p}" for s in SLICERS for p in ["s"] + [f"m{k}" for k in range(7)]]
WORD_PINS = [f"{s}q{k}" for s in SLICERS for k in range(4)]


def say(text):
    print(f"[blocks] {text}", flush=True)


class Setup:
    """The corner's header, cells and run folder, as the sign-off tool hands them over."""

    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
        if missing:
            raise SystemExit(f"blocks: {', '.join(missing)} not set")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"blocks: {path} is missing")

    def preamble(self, title):
        return [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'lane' / 'rx_lane.sp'}",
            f".include {ROOT / 'channel' / 'channel.sp'}",
        ]


# CPU seconds of each finished ngspice run, by run name
RUN_CPU = {}


def run_ngspice(setup, name, text):
    """Run one deck in its own folder and return its log; any ngspice error fails the run."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text)
    log_path = folder / "run.log"
    began = time.monotonic()

    # Reap the run with wait4, so that its own CPU time is known while other runs go on beside it
    with log_path.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU[name] = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    failed = [line for line in log.splitlines()
              if "error" in line.lower() or "aborted" in line.lower() or "no such vector" in line.lower()]
    if process.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {name}: {'; '.join(failed[:4]) or process.returncode}")
    say(f"{name}: {RUN_CPU[name]:.0f} s of CPU, {time.monotonic() - began:.0f} s of wall time")
    return log


def forced_points(edges):
    """A source whose corners put a time point every DECISION_POINT_STEP after each edge."""
    points = ["0 0"]
    count = int(round(DECISION_POINT_SPAN / DECISION_POINT_STEP))
    for edge in sorted(edges):
        points += [f"{edge + k * DECISION_POINT_STEP:.5e} {(k % 2) * 1e-6:g}" for k in range(count + 1)]
    return [f"vpoints points 0 pwl({' '.join(points)})", "rpoints points 0 1k"]


def reset_start(instances, vdd):
    """Initial conditions that start each named slicer in reset, its drains at the supply.

    An operating point solved with a slicer's clock high leaves its DAC units in triode. The channel
    charge they give up when the first falling clock puts them into saturation lifts the slicer's
    reference node by tens of millivolts, and the node settles over microseconds, far longer than
    any run here. With the drains held at the supply the units start in saturation, as they sit at
    the end of every reset phase, whatever the clock's level at time zero.
    """
    if not instances:
        return []
    return [".ic " + " ".join(f"v({path}.{node})={vdd:g}" for path in instances for node in ("dp", "dn"))]


def slicer_instances(lines):
    """Names of the slicers instantiated at the top of a deck."""
    names = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "xX" and fields[-1] == "slicer":
            names.append(fields[0])
    return names


def run_deck(setup, name, lines, vectors, stop, step, longest=None, options=SOLVER_OPTIONS):
    """Run one transient in its own folder; return the vectors on a uniform time grid."""
    data = setup.folder / name / "waves.txt"
    control = reset_start(slicer_instances(lines), setup.vdd) + [
        f".options {options}",
        f".tran {step:.3e} {stop:.4e} 0 {longest or step:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "op",
        "run",
        f"linearize {' '.join(vectors)}",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    run_ngspice(setup, name, "\n".join(lines + control) + "\n")
    return spice_io.read_wrdata(data, vectors)


def static_pins(levels, prefix):
    """Drive each control pin to a rail through 1 kohm, as a register output would."""
    lines = [f"v{prefix}hi {prefix}hi 0 {{vdd}}", f"v{prefix}lo {prefix}lo 0 0"]
    for pin, level in levels.items():
        lines.append(f"r{prefix}{pin} {prefix}{'hi' if level else 'lo'} {pin} 1k")
    return lines


def clock_sources():
    """Quadrature 1 GHz clocks, 40 ps ramps, 100 ohm each."""
    lines = []
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = CLOCK_START + k * CLOCK_PERIOD / 4
        width = CLOCK_PERIOD / 2 - 40e-12
        lines.append(f"v{name} {name}s 0 pulse(0 {{vdd}} {delay:.4e} 40p 40p {width:.4e} {CLOCK_PERIOD:.4e})")
        lines.append(f"r{name} {name}s {name} 100")
    return lines


def dac_levels(code):
    """Sign and magnitude pin levels of a signed DAC code, sign first."""
    code = int(code)
    if not -127 <= code <= 127:
        raise ValueError(f"DAC code {code} is outside -127..127")
    return [1 if code < 0 else 0] + [(abs(code) >> k) & 1 for k in range(7)]


def code_levels(pi_code, dac_codes, cal=0):
    """Pin levels for a PI code and signed DAC codes (negative sets the sign bit)."""
    if not 0 <= int(pi_code) < CODE_COUNT:
        raise ValueError(f"PI code {pi_code} is outside 0..127")
    levels = {pin: (int(pi_code) >> k) & 1 for k, pin in enumerate(CODE_PINS)}
    for slicer in SLICERS:
        for pin, level in zip(["s"] + [f"m{k}" for k in range(7)], dac_levels(dac_codes.get(slicer, 0))):
            levels[f"{slicer}{pin}"] = level
    levels["cal"] = int(bool(cal))
    return levels


def supply_lines():
    """Lane supply, and the reference current from the bench's own supply."""
    return ["vlane vdd 0 {vdd}", "vbench vbench 0 {vdd}", f"iiref vbench iref {IREF:.3e}"]


def channel_lines(victim, aggressor):
    """Drivers and channel up to the pads; the aggressor's far end is a terminated receiver."""
    return victim + aggressor + [
        "xchannel vin_p vin_n ain_p ain_n rxp rxn aout_p aout_n channel",
    ] + drivers.aggressor_load_lines("aout_p", "aout_n")


def symbol_driver_lines(prefix, out_p, out_n, at):
    """A bench driver that leaves zero differential for one UI at half the data swing.

    Half the swing for one UI is the symbol response's own stimulus, (lone 1 - all 0s)/2, taken
    about zero differential.
    """
    lines = drivers.driver_lines(prefix, out_p, out_n, [], ui=UI, start=START)
    ramp = drivers.RAMP
    level = SOURCE_AMPLITUDE / 2
    points = [(0.0, 0.0), (at - ramp / 2, 0.0), (at + ramp / 2, level),
              (at + UI - ramp / 2, level), (at + UI + ramp / 2, 0.0)]
    opening = next(k for k, line in enumerate(lines) if line.startswith(f"v{prefix}_ramp"))
    closing = lines.index("+ )", opening)
    return lines[:opening + 1] + drivers.pwl_text(points) + lines[closing:]


def bench_clock_lines(clk, clkb, first_edge, prefix="b", ramp=40e-12):
    """Complementary 1 GHz clocks from the bench, linear ramps behind 100 ohm, clk rising at first_edge.

    The slicer-level runs take their clocks from the bench rather than the clock buffer, whose duty
    loop takes longer to settle than these runs last.
    """
    width = CLOCK_PERIOD / 2 - ramp
    return [f"v{prefix}clk {prefix}clks 0 pulse(0 {{vdd}} {first_edge - ramp / 2:.4e} {ramp:.4e} {ramp:.4e} {width:.4e} {CLOCK_PERIOD:.4e})",
            f"v{prefix}clkb {prefix}clkbs 0 pulse(0 {{vdd}} {first_edge + UI - ramp / 2:.4e} {ramp:.4e} {ramp:.4e} {width:.4e} {CLOCK_PERIOD:.4e})",
            f"r{prefix}clk {prefix}clks {clk} 100", f"r{prefix}clkb {prefix}clkbs {clkb} 100",
            f"c{prefix}wclk {clk} 0 30f $ wire load estimate, as in the clock buffer",
            f"c{prefix}wclkb {clkb} 0 30f $ wire load estimate, as in the clock buffer"]


# Duty loop of the clock buffer near its settled state. Started from the operating point the loop
# takes about 40 ns to settle, longer than the table run and a third of the PRBS run, so its
# control node starts where the clock buffer bench finds it settled. The averaging nodes settle
# in a few nanoseconds by themselves, and forcing them too stopped the operating point converging
# at fast.
DUTY_LOOP_START = {"ctl": 0.47}


def duty_loop_start(clkbuf_path):
    """Initial conditions for the clock buffer's duty loop at the given instance path."""
    return [".ic " + " ".join(f"v({clkbuf_path}.{node})={level}" for node, level in DUTY_LOOP_START.items())]


def lane_instance():
    pins = ["rxp", "rxn", "ck0", "ck90", "ck180", "ck270", "iref", "cal"] + CODE_PINS + DAC_PINS + WORD_PINS
    return [f"xlane {' '.join(pins)} clk250 vdd 0 rx_lane"]


def slicer_load_lines(inp, inn, prefix="l", codes=None, clocks=None, demux=True, references=None):
    """The four lane slicers on one input, DACs driven by register pins, each with its demultiplexer.

    Without `demux` each output carries 15 fF for a demultiplexer input and its wire, which suits
    slicers held in reset.
    """
    clocks = clocks or SLICER_CLOCK
    references = references or REFERENCES
    codes = codes or {}
    levels = {}
    for slicer in SLICERS:
        for pin, level in zip(["s"] + MAGNITUDE_PINS, dac_levels(codes.get(slicer, 0))):
            levels[f"{prefix}{slicer}{pin}"] = level
    lines = static_pins(levels | {f"{prefix}ctl": 0}, f"{prefix}p")
    for slicer in SLICERS:
        pins = " ".join(f"{prefix}{slicer}{p}" for p in ["s"] + MAGNITUDE_PINS)
        clock = clocks[slicer]
        lines.append(f"x{prefix}{slicer} {inp} {inn} {clock} {pins} {references[slicer]} {prefix}q{slicer} vdd 0 slicer")
        if demux:
            lines.append(f"x{prefix}{slicer}dmx {prefix}q{slicer} {clock} {prefix}ctl {prefix}ctl "
                         f"{prefix}{slicer}w0 {prefix}{slicer}w1 {prefix}{slicer}w2 {prefix}{slicer}w3 vdd 0 demux")
        else:
            lines.append(f"c{prefix}q{slicer} {prefix}q{slicer} 0 15f")
    return lines


def slicer_block_lines(inputs, codes, references, first_edge, prefix="k"):
    """The lane's four slicers and demultiplexers, clocked as in the lane by the clock buffer and divider.

    A bench clock of 40 ps edges behind 100 ohm, as from the interpolator, drives the clock buffer, which
    drives the slicers, the demultiplexers and the divider. `inputs` maps each slicer to its pair
    of input nodes. The clocks at the slicer pins are {prefix}clk and {prefix}clkb.
    """
    width = CLOCK_PERIOD / 2 - 40e-12

    # Start the bench edge high, so that the operating point is solved with clk low
    lines = [f"v{prefix}src {prefix}srcs 0 pulse({{vdd}} 0 {first_edge - 20e-12:.4e} 40p 40p {width:.4e} {CLOCK_PERIOD:.4e})",
             f"r{prefix}src {prefix}srcs {prefix}in 100",
             f"x{prefix}clkbuf {prefix}in {prefix}clk {prefix}clkb vdd 0 clkbuf",
             f"x{prefix}div {prefix}clk {prefix}clkb {prefix}clk500 {prefix}clk250 vdd 0 divider"]
    lines += duty_loop_start(f"x{prefix}clkbuf")
    levels = {}
    for slicer in SLICERS:
        for pin, level in zip(["s"] + MAGNITUDE_PINS, dac_levels(codes[slicer])):
            levels[f"{prefix}{slicer}{pin}"] = level
    lines += static_pins(levels, f"{prefix}p")
    for slicer in SLICERS:
        inp, inn = inputs[slicer]
        clock = f"{prefix}{SLICER_CLOCK[slicer]}"
        pins = " ".join(f"{prefix}{slicer}{p}" for p in ["s"] + MAGNITUDE_PINS)
        lines += [f"x{prefix}{slicer} {inp} {inn} {clock} {pins} {references[slicer]} {prefix}q{slicer} vdd 0 slicer",
                  f"x{prefix}{slicer}dmx {prefix}q{slicer} {clock} {prefix}clk500 {prefix}clk250 "
                  f"{prefix}{slicer}w0 {prefix}{slicer}w1 {prefix}{slicer}w2 {prefix}{slicer}w3 vdd 0 demux"]
    return lines


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def wrap(x, period):
    return (x + period / 2) % period - period / 2


# Victim and aggressor pulses

def front_end_common(setup):
    """Common mode of the CTLE output at the operating point, both drivers at zero differential."""
    lines = setup.preamble("front-end common mode")
    quiet = [drivers.driver_lines(prefix, p, n, [], ui=UI, start=START)
             for prefix, p, n in (("vic", "vin_p", "vin_n"), ("agg", "ain_p", "ain_n"))]
    lines += channel_lines(*quiet)
    lines += supply_lines()
    lines += ["xfe rxp rxn cal iref ctlep ctlen dref0 dref1 dref2 dref3 vdd 0 rx_frontend"]
    lines += static_pins({"cal": 0, "slo": 0}, "f")
    lines += slicer_load_lines("ctlep", "ctlen", clocks={s: "slo" for s in SLICERS}, demux=False)
    lines += [f".options {SOLVER_OPTIONS}", ".control", "set num_threads=1", "op",
              "let front_end_common_v = (v(ctlep) + v(ctlen)) / 2", "print front_end_common_v", ".endc", ".end"]
    log = run_ngspice(setup, "common", "\n".join(lines) + "\n")
    value = spice_io.read_measures(log, ["front_end_common_v"])["front_end_common_v"]
    if not 0.3 * setup.vdd < value < setup.vdd:
        raise RuntimeError(f"common: CTLE output common mode {value:.3f} V is not plausible")
    return value


def front_end_run(setup, name, victim, aggressor, cal=0):
    """CTLE output for the given driver lines, loaded by the lane's four slicers clocking at the lane's codes.

    Each slicer has its demultiplexer and its own reference from the front end's bias cell, so
    the slicers' kickback is in the result.
    """
    lines = setup.preamble(f"front end, {name}")
    lines += channel_lines(victim, aggressor)
    lines += supply_lines()
    lines += ["xfe rxp rxn cal iref ctlep ctlen dref0 dref1 dref2 dref3 vdd 0 rx_frontend"]
    lines += static_pins({"cal": cal}, "f")
    lines += slicer_block_lines({s: ("ctlep", "ctlen") for s in SLICERS}, LANE_CODES, REFERENCES, CLOCK_START)
    vectors = ["v(ctlep)", "v(ctlen)", "v(rxp)", "v(rxn)"]
    return run_deck(setup, name, lines, vectors, START + PULSE_SPAN, PULSE_STEP, FRONT_END_LONGEST)


def pulse_grid():
    return np.arange(0, PULSE_SPAN - PULSE_LEAD * UI, PULSE_STEP)


def on_grid(waves, launch):
    """Differential CTLE output and its common mode, on the pulse grid after a launch time."""
    t = waves["time"]
    diff = waves["v(ctlep)"] - waves["v(ctlen)"]
    common = (waves["v(ctlep)"] + waves["v(ctlen)"]) / 2
    grid = pulse_grid() + launch
    return np.interp(grid, t, diff), np.interp(grid, t, common)


def pulse_decks():
    """Driver lines of the front-end runs, by run name: (victim, aggressor, cal).

    Every response is a difference of two runs with the same clocks and the same slicer
    decisions away from the symbol, so the slicers' periodic kickback cancels. The victim sends
    0s rather than idling wherever the slicers decide, because an idle input sits on the data
    slicers' threshold and their metastable kickback would not cancel.
    """
    count = int(PULSE_SPAN / UI) - 2
    lone = [0] * PULSE_LEAD + [1] + [0] * (count - PULSE_LEAD - 1)
    launch = START + PULSE_LEAD * UI
    quiet = drivers.driver_lines("agg", "ain_p", "ain_n", [], ui=UI, start=START)
    zeros = drivers.driver_lines("vic", "vin_p", "vin_n", [0] * count, ui=UI, start=START)
    one = drivers.driver_lines("vic", "vin_p", "vin_n", lone, ui=UI, start=START)
    symbol = symbol_driver_lines("agg", "ain_p", "ain_n", launch)
    return {
        "pulse_one": (one, quiet, 0),
        "pulse_zero": (zeros, quiet, 0),
        "fext": (zeros, symbol, 0),
        "cal_one": (one, quiet, 1),
        "cal_zero": (zeros, quiet, 1),
    }


# The kickback is compared over the pulse grid's last nanoseconds, where the pulse has decayed
KICKBACK_SPAN = 4e-9


def kickback_ripple(diff, period_samples):
    """Peak-to-peak of what is left of a waveform after its mean over each clock period is taken off."""
    diff = np.asarray(diff, dtype=float)
    kernel = np.ones(period_samples) / period_samples
    smooth = np.convolve(diff, kernel, mode="same")
    inner = slice(period_samples, len(diff) - period_samples)
    residue = (diff - smooth)[inner]
    return float(residue.max() - residue.min())


def pulses_from_runs(waves):
    """Victim pulse, FEXT, calibration leak and the kickback figures from the five front-end runs."""
    launch = START + PULSE_LEAD * UI
    grid = {name: on_grid(run, launch) for name, run in waves.items()}
    pulse = (grid["pulse_one"][0] - grid["pulse_zero"][0]) / 2
    fext = grid["fext"][0] - grid["pulse_zero"][0]
    leak_pulse = (grid["cal_one"][0] - grid["cal_zero"][0]) / 2
    leak = float(np.max(np.abs(leak_pulse)) / np.max(np.abs(pulse)))
    common = float(np.mean(np.concatenate([grid["pulse_one"][1], grid["pulse_zero"][1]])))

    # Compare the kickback in the last nanoseconds of one run with what is left of it in the pulse
    period = int(round(CLOCK_PERIOD / PULSE_STEP))
    tail = slice(-int(round(KICKBACK_SPAN / PULSE_STEP)), None)
    kickback = {"zero_run_ripple_mv": kickback_ripple(grid["pulse_zero"][0][tail], period) * 1e3,
                "pulse_tail_ripple_mv": kickback_ripple(pulse[tail], period) * 1e3}
    return pulse, fext, leak, common, kickback


# Noise

def front_end_noise(setup):
    """Differential output noise of pads, termination and both CTLE stages, integrated.

    The pads see the line's 50 ohm a side through the board coupling capacitors, whose resistors'
    noise is the line's own; the channel's ladder is left out because it costs a minute of CPU here.
    """
    lines = setup.preamble("front-end noise")
    lines += ["vnsrc nsrc 0 dc 0 ac 1",
              "enp nthp 0 nsrc 0 0.5", "enn nthn 0 nsrc 0 -0.5",
              f"rnp nthp nsp {drivers.SOURCE_RESISTANCE:g}", f"rnn nthn nsn {drivers.SOURCE_RESISTANCE:g}",
              f"cnp nsp rxp {drivers.COUPLING_CAPACITANCE:g}", f"cnn nsn rxn {drivers.COUPLING_CAPACITANCE:g}"]
    lines += supply_lines()
    lines += ["xfe rxp rxn cal iref ctlep ctlen dref0 dref1 dref2 dref3 vdd 0 rx_frontend"]
    lines += static_pins({"cal": 0, "slo": 0}, "f")
    lines += slicer_load_lines("ctlep", "ctlen", clocks={s: "slo" for s in SLICERS}, demux=False)
    # KLU returns wrong noise, so the sparse solver is named here
    lines += [
        ".options sparse",
        ".control",
        "set num_threads=1",
        "op",
        f"noise v(ctlep,ctlen) vnsrc dec 10 {NOISE_BAND[0]:.3e} {NOISE_BAND[1]:.3e}",
        "setplot noise2",
        "let front_end_noise_v = sqrt(onoise_total^2)",
        "print front_end_noise_v",
        ".endc",
        ".end",
    ]
    log = run_ngspice(setup, "noise", "\n".join(lines) + "\n")
    value = spice_io.read_measures(log, ["front_end_noise_v"])["front_end_noise_v"]
    if not 0 < value < 0.1:
        raise RuntimeError(f"noise: front-end output noise {value} V is not plausible")
    return value


def strongarm_noise(temp_c, capacitance, gain):
    """Input-referred rms noise of a StrongARM front, from its integration capacitance and gain.

    The pair's drain noise integrated over the window gives 4kT*gamma/(gm*T) at the input, and the
    reset noise of the two precharged nodes adds 2kT/C through the gain A = gm*T/C.
    """
    if capacitance <= 0 or gain <= 0:
        raise ValueError(f"slicer noise needs a positive capacitance and gain, got {capacitance}, {gain}")
    kt = BOLTZMANN * (temp_c + 273.15)
    return float(np.sqrt(kt / capacitance * (4 * NOISE_GAMMA / gain + 2 / gain ** 2)))


def integration_figures(t, dp, dn, current, clock, vdd, step):
    """Integration capacitance and gain of one StrongARM decision.

    The first integration phase ends when the common mode of the pair's drains has fallen by a
    third of the supply, where the latch's NMOS take over. Its capacitance is the pair's current
    over twice the common-mode slope, and its gain the drain difference over the input step.
    """
    edges = crossings(t, clock, vdd / 2)
    if len(edges) < 2:
        raise RuntimeError("slicer noise: fewer than two clock edges")
    edge = edges[-1]
    common = (dp + dn) / 2
    after = t > edge
    below = np.nonzero(after & (common < vdd - vdd / 3))[0]
    if not len(below):
        raise RuntimeError("slicer noise: the drains never discharge")
    end = t[below[0]]
    early = (t > edge) & (t < edge + (end - edge) / 2)
    slope = -np.polyfit(t[early], common[early], 1)[0]
    mean_current = float(np.mean(np.abs(current[early])))
    if slope <= 0 or mean_current <= 0:
        raise RuntimeError("slicer noise: no discharge during integration")
    capacitance = mean_current / (2 * slope)
    gain = abs(float(np.interp(end, t, dp - dn))) / step
    return capacitance, gain


def slicer_noise(setup, common):
    """The slicer's input-referred noise, estimated from one decision at a small input."""
    lines = setup.preamble("slicer integration")
    lines += supply_lines() + ["xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias"]
    lines += [f"vcm cm 0 {common:.4f}", f"vstep inps cm {SLICER_NOISE_STEP:.4e}",
              "rinp inps inp 300", "rinn cm inn 300"]
    lines += bench_clock_lines("clk", "clkb", 1.0e-9)
    lines += static_pins({f"n{p}": 0 for p in ["s"] + [f"m{k}" for k in range(7)]} | {"nctl": 0}, "n")
    lines += ["vsink sink 0 0",
              "xdut inp inn clk ns nm0 nm1 nm2 nm3 nm4 nm5 nm6 dref0 q vdd sink slicer",
              "xdmx q clk nctl nctl w0 w1 w2 w3 vdd 0 demux"]
    vectors = ["v(clk)", "v(xdut.dp)", "v(xdut.dn)", "i(vsink)"]
    waves = run_deck(setup, "slicer_noise", lines, vectors, 3.0e-9, 1e-12, 2e-12)
    capacitance, gain = integration_figures(waves["time"], waves["v(xdut.dp)"], waves["v(xdut.dn)"],
                                            waves["i(vsink)"], waves["v(clk)"], setup.vdd, SLICER_NOISE_STEP)
    return strongarm_noise(setup.temp, capacitance, gain), capacitance, gain


# Thresholds

def pulse_train(starts, width, level=1.0, ramp=20e-12):
    """PWL points of trapezoid pulses of `level` at the given start times, `width` long at the base."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.5e} 0", f"{start + ramp:.5e} {level:g}",
                   f"{start + width - ramp:.5e} {level:g}", f"{start + width:.5e} 0"]
    return " ".join(points)


def tracking_deck_lines(setup, common, groups):
    """Groups of four slicers on one bias cell each, each slicer tracking its own threshold by successive approximation.

    Each decision moves its slicer's input by half the previous move, down after a 1 and up after
    a 0. The input is the tracking voltage, split about the common mode behind 300 ohm. Returns
    the lines and the time at which the thresholds are read.
    """
    edge = READ_FIRST_EDGE
    lines = setup.preamble("slicer thresholds by decisions")
    lines += ["vlane vdd 0 {vdd}", "vbench vbench 0 {vdd}"]
    for clock, lag in (("clk", 0.0), ("clkb", UI)):
        search, read = search_lines(clock, edge + lag, TRACK_STEPS, TRACK_RANGE)
        lines += search
    effective = TRACK_WINDOW - 20e-12
    for index, codes in enumerate(groups):
        group = f"g{index}"
        lines += group_lines(group, codes, edge)
        for slicer in SLICERS:
            name = f"{group}{slicer}"
            clock = SLICER_CLOCK[slicer]
            lines += [
                f"btrack{name} 0 track{name} i = -1p/{effective:.4e} * v(update_{clock}) * v(move_{clock})"
                f" * tanh(40*(v(q{name}) - {setup.vdd / 2:g}))",
                f"ctrack{name} track{name} 0 1p",
                f"rtrack{name} track{name} 0 1e12",
                f"bp{name} p{name}s 0 v = {common:.4f} + (v(track{name}) - v(force_{clock}))/2",
                f"bn{name} n{name}s 0 v = {common:.4f} - (v(track{name}) - v(force_{clock}))/2",
            ] + slicer_in_group(group, slicer)
    return lines, read


def search_periods(steps):
    """Clock periods of a search: the settling periods, then a forcing and a comparing period a step."""
    return TRACK_SETTLE + 2 * steps + 1


def search_lines(suffix, edge, steps, search_range):
    """Sources of a search on one clock whose first rising edge is at `edge`: move, update window and force.

    Step k compares in period TRACK_SETTLE + 2k + 1, after a forced 0 in the period before, and
    moves by search_range / 2^(k + 1) once decided. Returns the lines and the time to read the result.
    """
    moves, updates, force = ["0 0"], [], ["0 0"]
    for k in range(steps):
        forced = edge + (TRACK_SETTLE + 2 * k) * CLOCK_PERIOD
        at = forced + CLOCK_PERIOD + TRACK_UPDATE
        move = search_range / 2 ** (k + 1)
        moves += [f"{at - 0.3e-9:.5e} {move:.6g}", f"{at + 0.6e-9:.5e} {move:.6g}"]
        updates.append(at)
        start, stop = forced - CLOCK_PERIOD / 4, forced + 3 * CLOCK_PERIOD / 4
        force += [f"{start - 20e-12:.5e} 0", f"{start + 20e-12:.5e} {TRACK_FORCE:g}",
                  f"{stop - 20e-12:.5e} {TRACK_FORCE:g}", f"{stop + 20e-12:.5e} 0"]
    lines = [f"vmove_{suffix} move_{suffix} 0 pwl({' '.join(moves)})",
             f"vupdate_{suffix} update_{suffix} 0 pwl({pulse_train(updates, TRACK_WINDOW)})",
             f"vforce_{suffix} force_{suffix} 0 pwl({' '.join(force)})"]
    return lines, updates[-1] + TRACK_WINDOW + 0.05e-9


def group_lines(group, codes, edge, ramp=40e-12):
    """A group's bias cell, bench clocks and code pins."""
    lines = [f"i{group} vbench {group}iref {IREF:.3e}",
             f"x{group}bias {group}iref {group}nb1 {group}nb2 {group}dref0 {group}dref1 {group}dref2 {group}dref3 vdd 0 bias"]
    lines += bench_clock_lines(f"{group}clk", f"{group}clkb", edge, prefix=group, ramp=ramp)
    pins = {}
    for slicer in SLICERS:
        for pin, level in zip(["s"] + MAGNITUDE_PINS, dac_levels(codes[slicer])):
            pins[f"{group}{slicer}{pin}"] = level
    return lines + static_pins(pins, f"{group}p")


def slicer_in_group(group, slicer, clock=None):
    """One slicer of a group behind 300 ohm from its sources p{name}s and n{name}s, q loaded by 15 fF."""
    name = f"{group}{slicer}"
    pins = " ".join(f"{name}{p}" for p in ["s"] + MAGNITUDE_PINS)
    clock = clock or f"{group}{SLICER_CLOCK[slicer]}"
    return [f"rp{name} p{name}s p{name} 300",
            f"rn{name} n{name}s n{name} 300",
            f"x{name} p{name} n{name} {clock} {pins} {group}{REFERENCES[slicer]} q{name} vdd 0 slicer",
            f"cq{name} q{name} 0 15f"]


def thresholds(setup, common, groups=None):
    """Threshold of every slicer of every group, found by decisions in one run."""
    groups = groups or THRESHOLD_GROUPS
    lines, read = tracking_deck_lines(setup, common, groups)
    edges = READ_FIRST_EDGE + CLOCK_PERIOD * np.arange(search_periods(TRACK_STEPS))
    lines += forced_points(np.concatenate((edges, edges + UI)))
    vectors = [f"v(trackg{g}{s})" for g in range(len(groups)) for s in SLICERS]
    waves = run_deck(setup, "thresholds", lines, vectors, read + 0.05e-9, 20e-12, LONGEST_STEP, DECISION_OPTIONS)
    found = [{s: float(np.interp(read, waves["time"], waves[f"v(trackg{g}{s})"])) for s in SLICERS}
             for g in range(len(groups))]
    limit = TRACK_RANGE * (1 - 2.0 ** (1 - TRACK_STEPS))
    for codes, values in zip(groups, found):
        for slicer, value in values.items():
            if abs(value) > limit:
                raise RuntimeError(f"thresholds: {slicer} at code {codes[slicer]} sits at the search limit ({value:.3f} V)")
    wild = {s: v for s, v in found[0].items() if abs(v) > OFFSET_LIMIT}
    if wild:
        raise RuntimeError(f"thresholds: code-0 thresholds {wild} V lie beyond {OFFSET_LIMIT} V")
    return found


def dac_law(plan, found):
    """Each measured code's threshold less its own slicer's threshold at code 0, and the code-0 thresholds."""
    if not plan or any(code != 0 for code in plan[0].values()):
        raise ValueError("the first block must hold every slicer at code 0")
    offsets = {s: float(found[0][s]) for s in SLICERS}
    law = {0: 0.0}
    for codes, values in zip(plan[1:], found[1:]):
        for slicer, code in codes.items():
            if code != 0:
                law[code] = float(values[slicer]) - offsets[slicer]
    codes = sorted(law)
    return codes, [law[c] for c in codes], offsets


# Sensitivity windows

def window_delays():
    """Delays of the window pulses after the bench's clock edge."""
    count = int(round((WINDOW_SWEEP[1] - WINDOW_SWEEP[0]) / WINDOW_SWEEP_STEP)) + 1
    return WINDOW_SWEEP[0] + WINDOW_SWEEP_STEP * np.arange(count)


def window_parts(codes, thresholds):
    """The copies of the window search, deck by deck: kind, code, centre of its search and pulse delay.

    Each deck holds, for each kind (data and error, on clk), one copy without the pulse and one
    copy a delay of its share of the delays, because the searches of identical copies in different
    decks differed by up to 5.6 mV at code 70. Two probe copies of the data kind in the first deck,
    held still far below the threshold, one with a pulse, give the pulse's area and timing at the pins.
    """
    shares = np.array_split(window_delays(), WINDOW_DECKS)
    parts = []
    for index, delays in enumerate(shares):
        copies = []
        if not index:
            copies += [{"kind": "probe", "code": codes["data"], "centre": thresholds["data"] - WINDOW_RANGE,
                        "delay": delay, "track": False} for delay in (None, 0.0)]
        for kind in ("data", "error"):
            for delay in [None] + [float(value) for value in delays]:
                copies.append({"kind": kind, "code": codes[kind], "centre": thresholds[kind], "delay": delay, "track": True})
        parts.append(copies)
    return parts


def window_deck_lines(setup, common, copies, part):
    """One deck of the window search: copies in groups of four on a bias cell, every slicer on clk."""
    edge = READ_FIRST_EDGE
    lines = setup.preamble(f"slicer sensitivity windows, part {part}")
    lines += ["vlane vdd 0 {vdd}", "vbench vbench 0 {vdd}"]
    search, read = search_lines("clk", edge, WINDOW_STEPS, WINDOW_RANGE)
    lines += search
    effective = TRACK_WINDOW - 20e-12
    periods = search_periods(WINDOW_STEPS)
    for first in range(0, len(copies), len(SLICERS)):
        group = f"g{first // len(SLICERS)}"
        members = copies[first:first + len(SLICERS)]
        codes = {slicer: copy["code"] for slicer, copy in zip(SLICERS, members)}
        codes |= {slicer: 0 for slicer in SLICERS[len(members):]}
        lines += group_lines(group, codes, edge, ramp=WINDOW_CLOCK_RAMP)
        for slicer, copy in zip(SLICERS, members):
            name = f"{group}{slicer}"
            lines += [f"ctrack{name} track{name} 0 1p", f"rtrack{name} track{name} 0 1e12"]
            drive = f"{copy['centre']:.6f}"
            if copy["track"]:
                lines.append(f"btrack{name} 0 track{name} i = -1p/{effective:.4e} * v(update_clk) * v(move_clk)"
                             f" * tanh(40*(v(q{name}) - {setup.vdd / 2:g}))")
                drive += f" + v(track{name}) - v(force_clk)"
            train = "0 0"
            if copy["delay"] is not None:
                starts = edge + copy["delay"] + CLOCK_PERIOD * np.arange(periods) - WINDOW_PULSE_WIDTH / 2
                train = pulse_train(starts, WINDOW_PULSE_WIDTH, WINDOW_PULSE / 2, WINDOW_PULSE_RAMP)
            lines += [f"vk{name} k{name} 0 pwl({train})",
                      f"bp{name} p{name}s 0 v = {common:.5f} + ({drive})/2 + v(k{name})",
                      f"bn{name} n{name}s 0 v = {common:.5f} - ({drive})/2 - v(k{name})"]
            lines += slicer_in_group(group, slicer, clock=f"{group}clk")
    return lines, read


def window_search(setup, common, copies, part):
    """Run one deck of the window search; returns each copy's found input, the waves and the probes' names."""
    lines, read = window_deck_lines(setup, common, copies, part)
    lines += forced_points(READ_FIRST_EDGE + CLOCK_PERIOD * np.arange(search_periods(WINDOW_STEPS)))
    names = [f"g{k // len(SLICERS)}{SLICERS[k % len(SLICERS)]}" for k in range(len(copies))]
    probes = [name for name, copy in zip(names, copies) if copy["kind"] == "probe"]
    vectors = ["v(g0clk)"] + [f"v(track{name})" for name in names]
    vectors += [f"v(p{name})" for name in probes] + [f"v(n{name})" for name in probes]
    waves = run_deck(setup, f"window_{part}", lines, vectors, read + 0.05e-9, READ_STEP, LONGEST_STEP, DECISION_OPTIONS)
    found = [float(np.interp(read, waves["time"], waves[f"v(track{name})"])) for name in names]
    return found, waves, probes


def probe_pulse(waves, probes, vdd):
    """Area of the probe pulse at the pins, its centroid's lag behind its delay, and the clock pin's lag behind the bench edge."""
    t = waves["time"]
    plain, pulsed = probes
    difference = (waves[f"v(p{pulsed})"] - waves[f"v(n{pulsed})"]) - (waves[f"v(p{plain})"] - waves[f"v(n{plain})"])
    periods = np.arange(TRACK_SETTLE, search_periods(WINDOW_STEPS) - 1)
    bench = READ_FIRST_EDGE + CLOCK_PERIOD * periods
    edges = crossings(t, waves["v(g0clk)"], vdd / 2)[periods]
    areas, centroids = pulse_centroids(t, difference, bench, bench)
    return float(np.median(areas)), float(np.median(centroids)), float(np.median(edges - bench))


def pulse_centroids(t, difference, centres, edges):
    """Area and centroid after its clock edge of each pulse in a differential waveform."""
    areas, centroids = [], []
    for centre, edge in zip(centres, edges):
        inside = (t > centre - 40e-12) & (t < centre + 120e-12)
        area = np.trapezoid(difference[inside], t[inside])
        if not area > 0:
            raise RuntimeError(f"windows: the pulse at {centre * 1e9:.3f} ns has no positive area at the pins")
        areas.append(area)
        centroids.append(np.trapezoid(t[inside] * difference[inside], t[inside]) / area - edge)
    return np.array(areas), np.array(centroids)


def window_from_samples(centroids, responses, dt):
    """Window on a uniform grid from samples of the threshold shift a volt-second of pulse gives.

    Returns the grid's first time, the weights scaled to unit area and the raw area, which is
    near 1 when the sweep holds the whole window.
    """
    order = np.argsort(centroids)
    centroids = np.asarray(centroids, dtype=float)[order]
    responses = np.asarray(responses, dtype=float)[order]
    first = np.ceil(centroids[0] / dt) * dt
    grid = first + dt * np.arange(int(np.floor((centroids[-1] - first) / dt)) + 1)
    raw = np.interp(grid, centroids, responses)
    peak = np.max(np.abs(raw))
    ends = max(abs(raw[0]), abs(raw[-1]))
    if ends > WINDOW_END_SHARE * peak:
        raise RuntimeError(f"windows: the window's ends reach {ends / peak:.0%} of its peak, so the sweep does not hold it")
    area = float(np.sum(raw) * dt)
    from devis.parameters import normalise_window
    return float(first), normalise_window(raw, dt), area


def windows_from_search(parts, found, area, lag, skew):
    """Data and error windows from the search: first time, weights, raw area, centroid and samples of each.

    Each copy's shift is taken from the copy without the pulse in its own deck. `area` and `lag`
    are the probe pulse's area and its centroid's lag behind its delay, and `skew` the clock pin's
    edge after the bench edge, so that each sample sits at its pulse's centroid after the edge at
    the pin.
    """
    result = {}
    for kind in ("data", "error"):
        delays, shifts = [], []
        for copies, values in zip(parts, found):
            reference = [value for copy, value in zip(copies, values) if copy["kind"] == kind and copy["delay"] is None]
            if len(reference) != 1:
                raise RuntimeError(f"windows: {len(reference)} reference copies of the {kind} slicer in a deck")
            for copy, value in zip(copies, values):
                if copy["kind"] == kind and copy["delay"] is not None:
                    delays.append(copy["delay"] + lag - skew)
                    shifts.append(reference[0] - value)
        delays, shifts = np.array(delays), np.array(shifts)
        first, weights, raw_area = window_from_samples(delays, shifts / area, PULSE_STEP)
        centroid = float(np.sum(weights * (first + PULSE_STEP * np.arange(len(weights)))) * PULSE_STEP)
        result[kind] = {"t0": first, "weights": weights, "area": raw_area, "centroid": centroid,
                        "samples": (delays, shifts)}
    return result


def common_window_grid(found, dt):
    """The windows of all slicers on one grid, each still of unit area."""
    first = min(item["t0"] for item in found.values())
    last = max(item["t0"] + dt * (len(item["weights"]) - 1) for item in found.values())
    count = int(round((last - first) / dt)) + 1
    windows = {}
    for slicer, item in found.items():
        offset = int(round((item["t0"] - first) / dt))
        weights = np.zeros(count)
        weights[offset:offset + len(item["weights"])] = item["weights"]
        windows[slicer] = [float(w) for w in weights]
    return first, windows


def data_level_code(codes, law, level):
    """The positive code whose threshold, on the measured law, is nearest a level."""
    codes = np.asarray(codes)
    law = np.asarray(law)
    positive = codes > 0
    code = int(round(float(np.interp(level, law[positive], codes[positive]))))
    return min(max(code, 1), 127)


# Slicer aperture

def aperture_sweep(setup, name, offsets):
    """One transient of a slicer on each clock, the input swapping sign once a cycle.

    Cycle n's input ramp is centred offsets[n] after the clock's nominal edge. Returns the
    ramp's lead on the clock's mid-rail crossing at the slicer pin, cycle by cycle, and whether
    that cycle's decision followed the new sign.
    """
    edge0 = 1.2e-9
    swing = 20e-3
    common = 0.95
    points_p, points_n = [f"0 {common}"], [f"0 {common}"]
    level = -1
    centres = edge0 + np.arange(len(offsets)) * CLOCK_PERIOD + np.asarray(offsets)
    for centre in centres:
        before, after = common + level * swing / 2, common - level * swing / 2
        points_p += [f"{centre - 30e-12:.5e} {before:.5f}", f"{centre + 30e-12:.5e} {after:.5f}"]
        points_n += [f"{centre - 30e-12:.5e} {2 * common - before:.5f}", f"{centre + 30e-12:.5e} {2 * common - after:.5f}"]
        level = -level
    lines = setup.preamble("slicer aperture")
    lines += supply_lines()
    lines += [f"vinp inps 0 pwl({' '.join(points_p)})", f"vinn inns 0 pwl({' '.join(points_n)})",
              "rinp inps inp 300", "rinn inns inn 300"]
    lines += bench_clock_lines("clk", "clkb", edge0)
    lines += ["xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias"]
    lines += static_pins({pin: 0 for pin in ["sgn", "m0", "m1", "m2", "m3", "m4", "m5", "m6", "ctl5", "ctl2"]}, "s")
    lines += ["xdut inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dref0 q vdd 0 slicer",
              "xodd inp inn clkb sgn m0 m1 m2 m3 m4 m5 m6 dref2 qodd vdd 0 slicer",
              "xdmx q clk ctl5 ctl2 w0 w1 w2 w3 vdd 0 demux",
              "xdmxodd qodd clkb ctl5 ctl2 v0 v1 v2 v3 vdd 0 demux"]
    stop = centres[-1] + 0.9 * CLOCK_PERIOD
    waves = run_deck(setup, name, lines, ["v(clk)", "v(q)"], stop, 5e-12, LONGEST_STEP)
    t = waves["time"]
    edges = crossings(t, waves["v(clk)"], setup.vdd / 2)
    nearest = np.array([edges[np.argmin(np.abs(edges - (edge0 + n * CLOCK_PERIOD)))] for n in range(len(offsets))])
    if np.any(np.abs(nearest - edge0 - np.arange(len(offsets)) * CLOCK_PERIOD) > CLOCK_PERIOD / 2):
        raise RuntimeError("aperture: clock edges missing at the slicer")
    decisions = np.interp(nearest + 0.8 * CLOCK_PERIOD, t, waves["v(q)"]) > setup.vdd / 2
    wanted = (np.arange(len(offsets)) % 2) == 0
    return centres - nearest, decisions == wanted


def aperture_from_sweep(lead, follows):
    """Lead at which decisions stop following the input: the sampling instant after the clock edge."""
    lead = np.asarray(lead, dtype=float)
    follows = np.asarray(follows, dtype=bool)
    order = np.argsort(lead)
    lead, follows = lead[order], follows[order]
    if len(lead) < 2 or not follows[0] or follows[-1]:
        raise RuntimeError(f"aperture: decisions do not flip across the sweep ({follows.astype(int)})")
    flip = int(np.argmin(follows))
    if follows[flip:].any():
        raise RuntimeError(f"aperture: decisions flip more than once ({follows.astype(int)})")
    return float((lead[flip - 1] + lead[flip]) / 2)


def slicer_aperture(setup):
    """Sampling instant after the clock's mid-rail crossing at the slicer pin.

    One sweep spans the usual instant. Where the decisions do not flip inside it, a coarse sweep
    finds the instant first.
    """
    fine = APERTURE_GUESS + np.linspace(-APERTURE_SPAN / 2, APERTURE_SPAN / 2, APERTURE_FINE)
    lead, follows = aperture_sweep(setup, "aperture", fine)
    try:
        return aperture_from_sweep(lead, follows)
    except RuntimeError as error:
        say(f"{error}; sweeping coarsely")
    coarse = np.linspace(-300e-12, 600e-12, APERTURE_COARSE)
    lead, follows = aperture_sweep(setup, "aperture_coarse", coarse)
    rough = aperture_from_sweep(lead, follows)
    skew = float(np.median(coarse - lead))
    fine = rough + skew + np.linspace(-APERTURE_SPAN / 2, APERTURE_SPAN / 2, APERTURE_FINE)
    lead, follows = aperture_sweep(setup, "aperture_fine", fine)
    return aperture_from_sweep(lead, follows)


# Interpolator table

def interpolator_registered(netlist):
    """Whether the interpolator cell in the netlist registers its code on an rclk pin."""
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if len(words) > 2 and words[0] == ".subckt" and words[1] == "pi":
            return "rclk" in words[2:]
    raise RuntimeError(f"{netlist} defines no interpolator cell")


def counter_lines(vdd, stride):
    """A ripple counter on clk250 that adds `stride` to the code pins at each rising edge, up to its first wrap.

    The pins are driven through 1 kohm, as from the logic's flops, and change just after each edge,
    so a registered interpolator takes each code one clk250 cycle later. The count stops once the
    top bit falls, so the pins then hold code 0.
    """
    low = int(np.log2(stride))
    if 2 ** low != stride or not 1 <= stride < CODE_COUNT:
        raise ValueError(f"stride {stride} is not a power of 2 below {CODE_COUNT}")
    lines = [
        ".model tbridge adc_bridge(in_low=0.3 in_high=0.9 rise_delay=1p fall_delay=1p)",
        ".model tflop d_tff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=10p fall_delay=10p)",
        ".model tone d_pullup(load=1f)",
        f".model tpin dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p)",
        ".model tstop d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=10p fall_delay=10p)",
        ".model tgate d_and(rise_delay=1p fall_delay=1p)",
        "abridge [clk250] [count_edge] tbridge",
        "aone one tone",
        "astop one bit6b NULL NULL stopped running tstop",
        "agate [count_edge running] count_clock tgate",
        f"aflop{low} one count_clock NULL NULL bit{low} bit{low}b tflop",
    ]
    for k in range(low + 1, 7):
        lines.append(f"aflop{k} one bit{k - 1}b NULL NULL bit{k} bit{k}b tflop")
    for k in range(low, 7):
        lines += [f"apin{k} [bit{k}] [drive{k}] tpin", f"rpin{k} drive{k} c{k} 1k"]
    lines += static_pins({f"c{k}": 0 for k in range(low)}, "t")
    return lines


def table_deck_lines(setup, common, stride):
    lines = setup.preamble("interpolator table")
    lines += supply_lines() + clock_sources() + ["xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias"]
    lines += ["xclocks ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 clk clkb clk500 clk250 vdd 0 rx_clocks"]
    lines += duty_loop_start("xclocks.xclkbuf")
    lines += counter_lines(setup.vdd, stride)
    lines += [f"vcm cm 0 {common:.4f}", "vstep inps cm 10m", "rinp inps sinp 300", "rinn cm sinn 300"]
    lines += slicer_load_lines("sinp", "sinn")
    return lines


def table_from_edges(clk250, codes, even, odd, registered, stride):
    """Rising edges of clk and clkb that belong to each code read on the pins at the clk250 edges.

    The edges in the last clock period before a clk250 edge belong to the code that the
    interpolator held through that cycle: the code read at the edge before for a registered
    interpolator, and the code read at that edge otherwise, because the pins change just after
    each edge. Each step of `stride` codes stretches one clock period, so a cycle lasts 4 ns plus
    that step; a cycle of another length, or whose last period lacks one edge of each clock, is
    still starting up and is passed over. Returns {code: (even_edge, odd_edge)} in absolute
    time; a later cycle of a code replaces an earlier one.
    """
    edges = np.asarray(clk250, dtype=float)
    table = {}
    for n in range(1, len(edges)):
        end = edges[n]
        code = int(codes[n - 1] if registered else codes[n])
        window_even = even[(even > end - CLOCK_PERIOD) & (even <= end)]
        window_odd = odd[(odd > end - CLOCK_PERIOD) & (odd <= end)]
        cycle = CLK250_PERIOD + stride * CLOCK_PERIOD / CODE_COUNT
        steady = abs(end - edges[n - 1] - cycle) < CLOCK_PERIOD / 8
        if steady and len(window_even) == 1 and len(window_odd) == 1:
            table[code] = (float(window_even[0]), float(window_odd[0]))
    return table


def settled_split(even, odd, end, periods=TABLE_SPLIT_PERIODS):
    """Mean distance of clkb's rising edge from half a period after clk's, over the last clk periods before end."""
    even = np.asarray(even, dtype=float)
    odd = np.asarray(odd, dtype=float)
    last = even[even < end - CLOCK_PERIOD][-periods:]
    if len(last) < periods:
        raise RuntimeError(f"interpolator table: {len(last)} clk edges in the hold, {periods} needed")
    splits = []
    for edge in last:
        following = odd[(odd > edge) & (odd < edge + CLOCK_PERIOD)]
        if len(following) != 1:
            raise RuntimeError(f"interpolator table: {len(following)} clkb edges in the period after {edge:.4e} s")
        splits.append(following[0] - edge - UI)
    return float(np.mean(splits))


def fill_table(table):
    """Edges of all 128 codes, straight between the measured codes in the unwrapped phase."""
    codes = sorted(table)
    if len(codes) < 2:
        raise RuntimeError(f"interpolator table: {len(codes)} codes measured")
    filled = []
    for side in (0, 1):
        phase = [float(np.mod(table[codes[0]][side], CLOCK_PERIOD))]
        for previous, code in zip(codes, codes[1:]):
            nominal = (code - previous) * CLOCK_PERIOD / CODE_COUNT
            step = nominal + wrap(table[code][side] - table[previous][side] - nominal, CLOCK_PERIOD)
            if step <= 0:
                raise RuntimeError(f"interpolator table: the phase falls from code {previous} to {code}")
            phase.append(phase[-1] + step)
        wrap_step = (codes[0] + CODE_COUNT - codes[-1]) * CLOCK_PERIOD / CODE_COUNT
        end = phase[0] + CLOCK_PERIOD
        if end - phase[-1] <= 0 or abs(end - phase[-1] - wrap_step) > CLOCK_PERIOD / 4:
            raise RuntimeError("interpolator table: the measured codes do not close one clock period")
        filled.append(np.interp(np.arange(CODE_COUNT), codes + [codes[0] + CODE_COUNT], phase + [end]))
    return {code: (float(filled[0][code]), float(filled[1][code])) for code in range(CODE_COUNT)}


def interpolator_table(setup, common):
    """Rising edges of clk and clkb at the slicers, every TABLE_STRIDE codes measured, the rest in between.

    One transient of the loaded clock path steps the code once a clk250 cycle through the measured
    codes, once the clock path has started, and then holds code 0. Each code's clk edge comes from
    its stepped cycle and its clkb edge from the split that the duty loop settles to in the hold.
    """
    registered = interpolator_registered(setup.netlist)
    measured = CODE_COUNT // TABLE_STRIDE
    stop = (measured + TABLE_START_CYCLES + TABLE_HOLD_CYCLES) * CLK250_PERIOD + 0.5e-9
    vectors = ["v(clk)", "v(clkb)", "v(clk250)"] + [f"v(c{k})" for k in range(7)]
    waves = run_deck(setup, "interpolator_table", table_deck_lines(setup, common, TABLE_STRIDE), vectors,
                     stop, 5e-12, LONGEST_STEP)
    t = waves["time"]
    half = setup.vdd / 2
    clk250 = crossings(t, waves["v(clk250)"], half)
    codes = np.zeros(len(clk250), dtype=int)
    for k in range(7):
        codes += (np.interp(clk250, t, waves[f"v(c{k})"]) > half).astype(int) << k

    even = crossings(t, waves["v(clk)"], half)
    odd = crossings(t, waves["v(clkb)"], half)
    table = table_from_edges(clk250, codes, even, odd, registered, TABLE_STRIDE)
    missing = sorted(set(range(0, CODE_COUNT, TABLE_STRIDE)) - set(table))
    if missing:
        raise RuntimeError(f"interpolator table: no edges for codes {missing}")

    # Check the hold, then put clkb at the settled split from clk
    held = clk250[-TABLE_HOLD_CYCLES:]
    if len(clk250) < TABLE_HOLD_CYCLES + 2 or np.any(codes[-TABLE_HOLD_CYCLES - 1:] != 0):
        raise RuntimeError(f"interpolator table: the code was not held at 0 over the last cycles ({list(codes)})")
    split = settled_split(even, odd, t[-1])
    say(f"settled split {split * 1e12:.1f} ps over the last {TABLE_SPLIT_PERIODS} periods from {held[0] * 1e9:.1f} ns")
    return {code: (edges[0], edges[0] + UI + split) for code, edges in table.items()}


def sampling_instants(table):
    """Rising edges at the slicer pins of every code on clk and clkb, modulo 1 ns, bit k launched at k*UI."""
    even = [float(np.mod(table[c][0] - START, CLOCK_PERIOD)) for c in range(CODE_COUNT)]
    odd = [float(np.mod(table[c][1] - START, CLOCK_PERIOD)) for c in range(CODE_COUNT)]
    return even, odd


def even_odd_spacing(table):
    """Worst distance of clkb's rising edge from half a period after clk's, over the codes, s."""
    return max(abs(wrap(odd - even - UI, CLOCK_PERIOD)) for even, odd in table.values())


# All block runs

def measure_blocks(setup, jobs=BLOCK_JOBS):
    """Every block run at the corner, up to `jobs` side by side; returns the model's fields and the figures."""
    began = time.monotonic()
    RUN_CPU.clear()
    say(f"corner {setup.corner}, vdd {setup.vdd} V, {setup.temp} C, {jobs} runs at once")
    common = front_end_common(setup)
    say(f"slicer input common mode {common:.3f} V at the operating point")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Queue the longest runs first
        table_run = pool.submit(interpolator_table, setup, common)
        law_run = pool.submit(thresholds, setup, common)
        fronts = {name: pool.submit(front_end_run, setup, name, *deck) for name, deck in pulse_decks().items()}
        noise_run = pool.submit(front_end_noise, setup)
        slicer_run = pool.submit(slicer_noise, setup, common)
        aperture_run = pool.submit(slicer_aperture, setup)

        # Read the law at the lane's code mix
        found = law_run.result()
        codes, law, offsets = dac_law(THRESHOLD_GROUPS, found)
        say("DAC law " + ", ".join(f"{c}: {v * 1e3:.2f} mV" for c, v in zip(codes, law)))
        say("offsets " + ", ".join(f"{s}: {v * 1e3:.2f} mV" for s, v in offsets.items()))
        shift = max(abs(found[1][s] - found[0][s]) for s in ("d0", "d1"))
        say(f"data thresholds move by up to {shift * 1e3:.3f} mV with the error slicers at the data level")

        # Put the error slicers' windows at the code of the main cursor
        waves = {name: future.result() for name, future in fronts.items()}
        pulse, fext, leak, _, kickback = pulses_from_runs(waves)
        level = data_level_code(codes, law, float(pulse.max()))
        kinds = {"data": 0, "error": level}
        say(f"pulse peak {pulse.max() * 1e3:.1f} mV, FEXT peak {np.max(np.abs(fext)) * 1e3:.2f} mV, "
            f"leak {leak:.3f} of the pulse; windows at codes {kinds}")
        say(f"kickback {kickback['zero_run_ripple_mv']:.2f} mV peak to peak in a run, "
            f"{kickback['pulse_tail_ripple_mv']:.3f} mV left in the pulse's tail")
        centres = {"data": offsets["d0"], "error": offsets["e0"] + float(np.interp(level, codes, law))}
        parts = window_parts(kinds, centres)
        searches = [pool.submit(window_search, setup, common, part, index) for index, part in enumerate(parts)]

        front = noise_run.result()
        slicer, capacitance, gain = slicer_run.result()
        aperture = aperture_run.result()
        measured = table_run.result()
        searched = [future.result() for future in searches]

    noise = float(np.hypot(front, slicer))
    say(f"noise: front end {front * 1e3:.3f} mV, slicer {slicer * 1e3:.3f} mV rms "
        f"({capacitance * 1e15:.1f} fF, gain {gain:.2f}), combined {noise * 1e3:.3f} mV")

    # Windows of the data and error slicers, each used on both clocks
    found = [values for values, _, _ in searched]
    limit = WINDOW_RANGE * (1 - 2.0 ** (1 - WINDOW_STEPS))
    for copies, values in zip(parts, found):
        for copy, value in zip(copies, values):
            if copy["track"] and abs(value) > limit:
                raise RuntimeError(f"windows: a {copy['kind']} copy at delay {copy['delay']} sits at the search limit")
    area, lag, skew = probe_pulse(searched[0][1], searched[0][2], setup.vdd)
    clock = searched[0][1]
    top, bottom = (crossings(clock["time"], clock["v(g0clk)"], share * setup.vdd) for share in (0.8, 0.2))
    count = min(len(top), len(bottom))
    say(f"probe pulse {area * 1e15:.2f} mV ps at the pins, {lag * 1e12:.1f} ps late; clock pin "
        f"{skew * 1e12:.1f} ps after the bench edge, rising 20 to 80 % in {np.median(top[:count] - bottom[:count]) * 1e12:.1f} ps")
    by_kind = windows_from_search(parts, found, area, lag, skew)
    found_windows = {"d0": by_kind["data"], "d1": by_kind["data"], "e0": by_kind["error"], "e1": by_kind["error"]}
    window_t0, windows = common_window_grid(found_windows, PULSE_STEP)
    for kind, item in by_kind.items():
        delays, values = item["samples"]
        say(f"{kind} window at code {kinds[kind]}: centroid {item['centroid'] * 1e12:.1f} ps, raw area {item['area']:.3f}, "
            "threshold shifts " + ", ".join(f"{d * 1e12:.0f} ps {v * 1e3:.2f} mV" for d, v in zip(delays, values)))
    say(f"aperture by decisions {aperture * 1e12:.1f} ps after the clock edge")

    # Clock edges
    for code, (even_edge, odd_edge) in sorted(measured.items()):
        say(f"code {code}: clk at {np.mod(even_edge - START, CLOCK_PERIOD) * 1e12:.1f} ps, "
            f"clkb at {np.mod(odd_edge - START, CLOCK_PERIOD) * 1e12:.1f} ps")
    spacing = even_odd_spacing(measured)
    even, odd = sampling_instants(fill_table(measured))
    say(f"even and odd spacing error up to {spacing * 1e12:.1f} ps over the codes")

    wall = time.monotonic() - began
    for name, seconds in sorted(RUN_CPU.items(), key=lambda item: -item[1]):
        say(f"run {name}: {seconds:.0f} s of CPU")
    say(f"block runs: {sum(RUN_CPU.values()):.0f} s of CPU in {wall:.0f} s of wall time")

    fields = {
        "corner": setup.corner,
        "ui": UI,
        "pulse_dt": PULSE_STEP,
        "pulse_t0": 0.0,
        "pulse": [float(x) for x in pulse],
        "fext": [float(x) for x in fext],
        "noise_rms_v": noise,
        "dac_codes": codes,
        "dac_thresholds_v": law,
        "slicer_offsets_v": offsets,
        "sample_even_s": even,
        "sample_odd_s": odd,
        "rj_ui_rms": 0.01,
        "dj_ui": 0.01,
        "cal_leak": leak,
        "window_dt": PULSE_STEP,
        "window_t0": window_t0,
        "windows": windows,
    }
    figures = {
        "pulse_peak_mv": float(pulse.max() * 1e3),
        "fext_peak_mv": float(np.max(np.abs(fext)) * 1e3),
        "cal_leak": leak,
        "kickback_ripple_mv": kickback["zero_run_ripple_mv"],
        "kickback_left_mv": kickback["pulse_tail_ripple_mv"],
        "front_end_noise_mv": front * 1e3,
        "slicer_noise_mv": slicer * 1e3,
        "dac_step_mv": float((law[codes.index(16)] - law[codes.index(-16)]) / 32 * 1e3),
        "data_threshold_shift_mv": shift * 1e3,
        "aperture_ps": aperture * 1e12,
        "table_even_odd_error_ps": spacing * 1e12,
        "blocks_cpu_s": sum(RUN_CPU.values()),
        "blocks_wall_s": wall,
    }
    for kind, item in by_kind.items():
        figures[f"window_{kind}_centroid_ps"] = item["centroid"] * 1e12
        figures[f"window_{kind}_raw_area"] = item["area"]
    return fields, figures


def link_parameters(fields, generator):
    """The model's LinkParameters from the block runs' fields."""
    from devis.parameters import LinkParameters
    return LinkParameters(generator=generator, **fields)
