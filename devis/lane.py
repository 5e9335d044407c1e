"""DEVIS lane bench"""

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import drivers  # noqa: E402
from devis import measure, spice_io  # noqa: E402
from channel.prbs import prbs  # noqa: E402

UI = 500e-12
BIT_RATE = 1 / UI
CLOCK_PERIOD = 2 * UI
CODE_COUNT = 128
DAC_STEP = 2.5e-3
PAD_LIMIT = 5e-3
IREF = 50e-6

START = 2e-9
CLOCK_START = 0.5e-9
PRBS_BITS = 160
TAIL = 6e-9
SETTLE_WORDS = 3
MAX_LATENCY = 48
PULSE_SPAN = 14e-9
PULSE_LEAD = 4
APERTURE_COARSE = 25
APERTURE_FINE = 17
APERTURE_SPAN = 64e-12

# Clock edges and the slicers bound the time step; a longer cap costs accuracy for little speed
LONGEST_STEP = 40e-12

# The demultiplexers' clocked inverters leave nodes floating at DC, so a 1 Gohm shunt lets the
# operating point converge, and a plain op ahead of each transient gives the transient a start
# where its own operating-point search failed. The looser tolerances move clock edges by under
# 2 ps and cut the whole lane's CPU time about threefold.
SOLVER_OPTIONS = "rshunt=1e9 reltol=3e-3 vntol=1e-5 abstol=1e-10"

CODE_PINS = [f"c{k}" for k in range(7)]
SLICERS = ["d0", "e0", "d1", "e1"]
DAC_PINS = [f"{s}{p}" for s in SLICERS for p in ["s"] + [f"m{k}" for k in range(7)]]
WORD_PINS = [f"{s}q{k}" for s in SLICERS for k in range(4)]


def say(text):
    print(f"[lane] {text}", flush=True)


class Setup:
    """The corner's header, cells and run folder, as the sign-off tool hands them over."""

    def __init__(self):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"lane: {path} is missing")

    def preamble(self, title):
        return [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'lane' / 'rx_lane.sp'}",
            f".include {ROOT / 'channel' / 'channel.sp'}",
        ]


def run_deck(setup, name, lines, vectors, stop, step, longest=None):
    """Run one transient in its own folder; return the vectors on a uniform time grid."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "waves.txt"
    control = [
        f".options {SOLVER_OPTIONS}",
        f".tran {step:.3e} {stop:.4e} 0 {longest or step:.3e}",
        ".control",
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
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines + control) + "\n")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    failed = [line for line in text.splitlines() if "error" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {name}: {'; '.join(failed[:4]) or result.returncode}")
    say(f"{name}: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.0f} s of CPU")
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


def code_levels(pi_code, dac_codes):
    """Pin levels for a PI code and sign-magnitude DAC codes (negative sets the sign bit)."""
    levels = {pin: (pi_code >> k) & 1 for k, pin in enumerate(CODE_PINS)}
    for slicer in SLICERS:
        code = int(dac_codes.get(slicer, 0))
        levels[f"{slicer}s"] = 1 if code < 0 else 0
        for k in range(7):
            levels[f"{slicer}m{k}"] = (abs(code) >> k) & 1
    levels["cal"] = 0
    return levels


def supply_lines():
    """Lane supply, and the reference current from the bench's own supply."""
    return ["vlane vdd 0 {vdd}", "vbench vbench 0 {vdd}", f"iiref vbench iref {IREF:.3e}"]


def channel_lines(victim, aggressor):
    """Drivers and channel up to the pads; the aggressor's far end is a terminated receiver."""
    return victim + aggressor + [
        "xchannel vin_p vin_n ain_p ain_n rxp rxn aout_p aout_n channel",
    ] + drivers.aggressor_load_lines("aout_p", "aout_n")


def lane_instance():
    pins = ["rxp", "rxn", "ck0", "ck90", "ck180", "ck270", "iref", "cal"] + CODE_PINS + DAC_PINS + WORD_PINS
    return [f"xlane {' '.join(pins)} clk250 vdd 0 rx_lane"]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# Pulse response and sampling delay

def front_end_run(setup, name, bits):
    """Differential CTLE output for a victim pattern, front end loaded by the four slicers."""
    lines = setup.preamble(f"front end, {name}")
    lines += channel_lines(drivers.driver_lines("vic", "vin_p", "vin_n", bits, ui=UI, start=START),
                           drivers.driver_lines("agg", "ain_p", "ain_n", [], ui=UI, start=START))
    lines += supply_lines()
    lines += ["xfe rxp rxn cal iref ctlep ctlen dbias vdd 0 rx_frontend"]
    lines += static_pins({pin: 0 for pin in DAC_PINS + ["cal", "slo"]}, "s")
    # Hold the slicers in reset as the CTLE's load; 15 fF on q stands in for a demultiplexer input and its wire
    for slicer in SLICERS:
        pins = " ".join(f"{slicer}{p}" for p in ["s"] + [f"m{k}" for k in range(7)])
        lines.append(f"x{slicer} ctlep ctlen slo {pins} dbias q{slicer} vdd 0 slicer")
        lines.append(f"cq{slicer} q{slicer} 0 15f")
    waves = run_deck(setup, name, lines, ["v(ctlep)", "v(ctlen)"], START + PULSE_SPAN, 10e-12)
    return waves["time"] - START, waves["v(ctlep)"] - waves["v(ctlen)"]


def pulse_response(setup):
    """Symbol response at the CTLE output: half the difference between a lone 1 and all 0s."""
    count = int(PULSE_SPAN / UI) - 2
    lone = [0] * PULSE_LEAD + [1] + [0] * (count - PULSE_LEAD - 1)
    t_one, one = front_end_run(setup, "pulse_one", lone)
    t_zero, zero = front_end_run(setup, "pulse_zero", [0] * count)
    pulse = (one - np.interp(t_one, t_zero, zero)) / 2
    return t_one - PULSE_LEAD * UI, pulse


def best_delay(t, pulse):
    """Delay after launch at which the peak-distortion eye is widest open, with its main cursor."""
    peak = t[np.argmax(pulse)]
    best = None
    for delay in np.arange(peak - UI / 2, peak + UI / 2, UI / 64):
        times = delay + UI * np.arange(-int(delay // UI), int((t[-1] - delay) // UI))
        cursors = np.interp(times, t, pulse)
        main = float(np.interp(delay, t, pulse))
        inner = 2 * (main - (np.abs(cursors).sum() - abs(main)))
        if best is None or inner > best[1]:
            best = (float(delay), float(inner), main)
    return best


# Slicer aperture

def aperture_sweep(setup, name, offsets):
    """One transient of the slicer behind the clock buffer, its input swapping sign once a cycle.

    Cycle n's input ramp is centred offsets[n] after the bench clock's nominal edge. Returns the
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
    lines += [f"vck cks 0 pulse(0 {{vdd}} {edge0 - 20e-12:.4e} 40p 40p {CLOCK_PERIOD / 2 - 40e-12:.4e} {CLOCK_PERIOD:.4e})",
              "rck cks ckin 100",
              "xclkbuf ckin clk clkb vdd 0 clkbuf"]
    lines += ["xbias iref nb1 nb2 dbias vdd 0 bias"]
    lines += static_pins({pin: 0 for pin in ["sgn", "m0", "m1", "m2", "m3", "m4", "m5", "m6", "ctl5", "ctl2"]}, "s")
    lines += ["xdut inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd 0 slicer",
              "xodd inp inn clkb sgn m0 m1 m2 m3 m4 m5 m6 dbias qodd vdd 0 slicer",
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
    """Sampling instant after the clock's mid-rail crossing at the slicer pin, coarse sweep then fine."""
    # Start the sweep well before the bench edge and end it late, so that the clock buffer's delay
    # at any corner leaves the sampling instant inside
    coarse = np.linspace(-300e-12, 900e-12, APERTURE_COARSE)
    lead, follows = aperture_sweep(setup, "aperture_coarse", coarse)
    rough = aperture_from_sweep(lead, follows)
    skew = float(np.median(coarse - lead))
    fine = rough + skew + np.linspace(-APERTURE_SPAN / 2, APERTURE_SPAN / 2, APERTURE_FINE)
    lead, follows = aperture_sweep(setup, "aperture_fine", fine)
    return aperture_from_sweep(lead, follows)


# Clock path

def code_sources(codes, dwell, start):
    """PI code pins stepping through `codes`, one every `dwell`, through 1 kohm with 50 ps edges."""
    lines = []
    for k, pin in enumerate(CODE_PINS):
        level = (codes[0] >> k) & 1
        points = [f"0 {level * 1.0:g}"]
        for n, code in enumerate(codes[1:], start=1):
            new = (code >> k) & 1
            if new != level:
                change = start + n * dwell
                points += [f"{change:.4e} {level:g}", f"{change + 50e-12:.4e} {new:g}"]
                level = new
        lines.append(f"v{pin} {pin}u 0 pwl({' '.join(points)})")
        lines.append(f"e{pin} {pin}s 0 {pin}u 0 {{vdd}}")
        lines.append(f"r{pin} {pin}s {pin} 1k")
    return lines


def clock_sweep(setup, codes, dwell=2.5e-9):
    """Mid-rail rising edges of clk and clkb at the slicers, modulo the clock period, for each code in turn."""
    lead = 4e-9
    lines = setup.preamble(f"clock path over {len(codes)} codes")
    lines += channel_lines(drivers.driver_lines("vic", "vin_p", "vin_n", [], ui=UI, start=START),
                           drivers.driver_lines("agg", "ain_p", "ain_n", [], ui=UI, start=START))
    lines += supply_lines() + clock_sources() + code_sources(codes, dwell, lead - dwell)
    levels = code_levels(0, {})
    lines += static_pins({pin: level for pin, level in levels.items() if pin not in CODE_PINS}, "s")
    lines += lane_instance()
    stop = lead + (len(codes) - 1) * dwell
    name = f"clock_{codes[0]:03d}_{len(codes)}"
    waves = run_deck(setup, name, lines, ["v(xlane.clk)", "v(xlane.clkb)"], stop, 5e-12, LONGEST_STEP)
    t = waves["time"]
    even = crossings(t, waves["v(xlane.clk)"], setup.vdd / 2)
    odd = crossings(t, waves["v(xlane.clkb)"], setup.vdd / 2)
    phases = {}
    for n, code in enumerate(codes):
        end = lead + n * dwell
        inside_even = even[(even > end - 1.2 * CLOCK_PERIOD) & (even <= end)]
        inside_odd = odd[(odd > end - 1.2 * CLOCK_PERIOD) & (odd <= end)]
        if not len(inside_even) or not len(inside_odd):
            raise RuntimeError(f"clock path: no clock at the slicers for code {code}")
        phases[code] = (float(np.mod(inside_even[-1], CLOCK_PERIOD)), float(np.mod(inside_odd[-1], CLOCK_PERIOD)))
    return phases


def wrap(x, period):
    return (x + period / 2) % period - period / 2


def choose_code(setup, target, aperture):
    """PI code whose even sampling instant lands nearest target, modulo a UI, on the transistor clock path."""
    coarse = list(range(0, CODE_COUNT, 32))
    phases = clock_sweep(setup, coarse, dwell=4e-9)
    even = [phases[coarse[0]][0]]
    for previous, code in zip(coarse, coarse[1:]):
        nominal = (code - previous) * CLOCK_PERIOD / CODE_COUNT
        step = nominal + wrap(phases[code][0] - phases[previous][0] - nominal, CLOCK_PERIOD)
        if step <= 0:
            raise RuntimeError(f"clock path: phase falls from code {previous} to {code}")
        even.append(even[-1] + step)
    codes = np.arange(CODE_COUNT)
    predicted = np.interp(codes, coarse + [CODE_COUNT], list(even) + [even[0] + CLOCK_PERIOD])
    guess = int(codes[np.argmin(np.abs(wrap(predicted + aperture - target, UI)))])
    near = [(guess + k) % CODE_COUNT for k in range(-1, 2)]

    # Repeat the first code, because the AC-coupled interpolator is still settling when a sweep starts
    phases.update(clock_sweep(setup, near[:1] + near))
    misses = {code: wrap(phases[code][0] + aperture - target, UI) for code in near}

    # Step past an end of the window while the best code sits on it
    low, high = near[0], near[-1]
    for _ in range(2):
        code = min(misses, key=lambda c: abs(misses[c]))
        if code == low:
            low = beyond = (low - 1) % CODE_COUNT
        elif code == high:
            high = beyond = (high + 1) % CODE_COUNT
        else:
            break
        phases.update(clock_sweep(setup, [beyond, beyond]))
        misses[beyond] = wrap(phases[beyond][0] + aperture - target, UI)
    for code in sorted(misses):
        say(f"code {code}: sampling {misses[code] * 1e12:+.1f} ps from the eye centre")
    code = min(misses, key=lambda c: abs(misses[c]))
    return code, phases[code]


# Lane with PRBS7 and the aggressor

def run_prbs(setup, pi_code, dac_codes, bits, aggressor):
    lines = setup.preamble("lane with PRBS7 and PRBS9 aggressor")
    lines += channel_lines(drivers.driver_lines("vic", "vin_p", "vin_n", bits, ui=UI, start=START),
                           drivers.driver_lines("agg", "ain_p", "ain_n", aggressor, ui=UI, start=START))
    lines += supply_lines() + clock_sources()
    lines += static_pins(code_levels(pi_code, dac_codes), "s")
    lines += lane_instance()
    stop = START + len(bits) * UI + TAIL
    vectors = ["v(rxp)", "v(rxn)", "v(xlane.ctlep)", "v(xlane.ctlen)", "v(clk250)", "i(vlane)",
               "v(xlane.clk)", "v(xlane.clkb)"] + [f"v({pin})" for pin in WORD_PINS]
    return run_deck(setup, "prbs", lines, vectors, stop, 5e-12, LONGEST_STEP)


def words(setup, waves):
    """Each demultiplexer's bits, read at clk250's rising edges, oldest first."""
    t = waves["time"]
    edges = crossings(t, waves["v(clk250)"], setup.vdd / 2)
    streams = {}
    for slicer in SLICERS:
        samples = [np.interp(edges, t, waves[f"v({slicer}q{k})"]) > setup.vdd / 2 for k in range(4)]
        streams[slicer] = np.stack(samples, axis=1).reshape(-1).astype(np.uint8)
    return streams, edges


def error_slicer_check(sent, stream, latency, settle):
    """Error-slicer decisions against the data they sample, at the data stream's latency.

    With its threshold at the positive data level, an error slicer must read 0 on every sent 0.
    Returns the count of such false 1s, the 0s compared, and the share of 1s read on sent 1s.
    """
    sent = np.asarray(sent, dtype=np.uint8)
    stream = np.asarray(stream, dtype=np.uint8)
    first = max(settle, latency)
    last = min(len(stream), len(sent) + latency)
    if last <= first:
        raise ValueError("error stream too short to compare")
    read = stream[first:last]
    truth = sent[first - latency:last - latency]
    zeros = truth == 0
    if not zeros.any() or zeros.all():
        raise ValueError("error stream check needs both bit values")
    return int(np.count_nonzero(read[zeros])), int(np.count_nonzero(zeros)), float(read[~zeros].mean())


def main():
    setup = Setup()
    say(f"corner {setup.corner}, vdd {setup.vdd} V")
    bits = prbs(7, PRBS_BITS)
    aggressor = prbs(9, PRBS_BITS)

    say("front-end pulse response")
    t, pulse = pulse_response(setup)
    delay, inner, main_cursor = best_delay(t, pulse)
    say(f"pulse peak {pulse.max() * 1e3:.1f} mV, sampling delay {delay * 1e12:.0f} ps, main cursor {main_cursor * 1e3:.1f} mV")
    error_code = int(np.clip(round(main_cursor / DAC_STEP), 0, 127))
    dac_codes = {"d0": 0, "d1": 0, "e0": error_code, "e1": error_code}

    say("slicer aperture")
    aperture = slicer_aperture(setup)
    say(f"aperture {aperture * 1e12:.1f} ps after the clock edge")

    say("clock path")
    pi_code, (even_edge, odd_edge) = choose_code(setup, START + delay, aperture)
    say(f"even edge {even_edge * 1e12:.0f} ps, odd edge {odd_edge * 1e12:.0f} ps modulo the clock period")

    say(f"lane at PI code {pi_code}, error-slicer code {error_code}")
    waves = run_prbs(setup, pi_code, dac_codes, bits, aggressor)
    t = waves["time"]

    pad = abs(waves["v(rxp)"][0] - waves["v(rxn)"][0])
    print(f"pad_offset_mv = {pad * 1e3:.3f}")

    streams, edges = words(setup, waves)
    settle = SETTLE_WORDS * 4
    errors, checked, false_ones, ones_share = 0, 0, 0, []

    # The even and odd slicers must carry opposite halves of the bits
    pairs = []
    for even_parity in (0, 1):
        results = [measure.compare_bits(bits[parity::2], streams[data], MAX_LATENCY, settle=settle)
                   for data, parity in (("d0", even_parity), ("d1", 1 - even_parity))]
        pairs.append((sum(r["bit_errors"] for r in results), even_parity, results))
    _, even_parity, results = min(pairs, key=lambda pair: pair[0])
    for (data, error), best, parity in zip((("d0", "e0"), ("d1", "e1")), results, (even_parity, 1 - even_parity)):
        sent = bits[parity::2]
        errors += best["bit_errors"]
        checked += best["bits_checked"]
        say(f"{data}: {best['bit_errors']} errors in {best['bits_checked']} bits, latency {best['latency']}")
        wrong, zeros, share = error_slicer_check(sent, streams[error], best["latency"], settle)
        false_ones += wrong
        ones_share.append(share)
        say(f"{error}: {wrong} false 1s on {zeros} sent 0s, {share:.0%} 1s on sent 1s")

    diff = waves["v(xlane.ctlep)"] - waves["v(xlane.ctlen)"]
    first = measure.find_bit_delay(t, diff, bits, UI, (START, START + 6e-9))
    eye = measure.eye(t, diff, bits, UI, first, phases=64, skip=16)
    sample_times = crossings(t, waves["v(xlane.clk)"], setup.vdd / 2) + aperture
    odd_times = crossings(t, waves["v(xlane.clkb)"], setup.vdd / 2) + aperture
    margins = []
    for times in (sample_times, odd_times):
        phase = float(np.median(np.mod(times[times > first + 20 * UI] - first, UI)) / UI)
        margins.append(measure.timing_margin(eye, phase))
    window = (t > START + 20 * UI) & (t < START + len(bits) * UI)
    current = -waves["i(vlane)"]
    energy = measure.energy_per_bit_pj(t[window], current[window] + IREF, setup.vdd, BIT_RATE, t[window][0], t[window][-1])

    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"error_slicer_false_ones = {false_ones}")
    print(f"error_slicer_ones_pct = {100 * min(ones_share):.1f}")
    print(f"ctle_eye_height_mv = {eye['height_max'] * 1e3:.2f}")
    print(f"ctle_eye_width_ui = {eye['width_ui']:.4f}")
    print(f"timing_margin_early_ui = {min(m[0] for m in margins):.4f}")
    print(f"timing_margin_late_ui = {min(m[1] for m in margins):.4f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"pi_code = {pi_code}")
    print(f"error_code = {error_code}")
    print(f"aperture_ps = {aperture * 1e12:.2f}")
    print(f"pulse_main_cursor_mv = {main_cursor * 1e3:.2f}")
    print("codes_from_logic = 0")
    print(f"lane_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if pad > PAD_LIMIT:
        say(f"differential pad voltage at time zero is {pad * 1e3:.1f} mV, over {PAD_LIMIT * 1e3:.0f} mV")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
