"""Bench drivers for the lane channel"""

from pathlib import Path

import numpy as np

CHANNEL_DECK = Path(__file__).resolve().with_name("channel.sp")

# Edge shaping: a linear ramp into one RC pole gives 40 ps from 20 to 80 %
RAMP = 50e-12
FILTER_RESISTANCE = 1e3
FILTER_CAPACITANCE = 22e-15

# The RC pole puts the 50 % crossing this long after the centre of the ramp
EDGE_DELAY = 19e-12

SOURCE_RESISTANCE = 50.0
COUPLING_CAPACITANCE = 100e-9
PAD_CAPACITANCE = 200e-15

# Aggressor far end: a terminated receiver like the victim's
AGGRESSOR_LOAD_RESISTANCE = 50.0
AGGRESSOR_LOAD_CAPACITANCE = 200e-15


def aggressor_load_lines(out_p, out_n, prefix="ragg"):
    """Resistor and pad capacitance from each leg of the aggressor's far end to ground."""
    lines = []
    for leg, node in (("p", out_p), ("n", out_n)):
        lines.append(f"r{prefix}{leg} {node} 0 {AGGRESSOR_LOAD_RESISTANCE:g}")
        lines.append(f"c{prefix}{leg} {node} 0 {AGGRESSOR_LOAD_CAPACITANCE:g}")
    return lines


def bit_levels(bits, amplitude):
    """Differential open-circuit level of each bit."""
    levels = []
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is neither 0 nor 1")
        levels.append(amplitude / 2 if bit else -amplitude / 2)
    return levels


def ramp_points(bits, ui=500e-12, start=1e-9, amplitude=0.8):
    """Corner points (time, volts) of the unfiltered differential ramp."""
    if ui <= RAMP:
        raise ValueError(f"UI of {ui} s is shorter than the {RAMP} s ramp")
    if start <= RAMP / 2:
        raise ValueError(f"start {start} s leaves no room for the first half ramp")
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(bit_levels(bits, amplitude)):
        if level == previous:
            continue
        centre = start + index * ui
        points.append((centre - RAMP / 2, previous))
        points.append((centre + RAMP / 2, level))
        previous = level
    return points


def pwl_text(points, per_line=6):
    """PWL argument list split over continuation lines."""
    pairs = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    lines = []
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    return lines


def driver_lines(prefix, out_p, out_n, bits, ui=500e-12, start=1e-9, amplitude=0.8,
                 ac=False):
    """SPICE lines of one bench driver that ends at the channel's near-end nodes.

    The first bit enters through an edge centred at `start`, and the source
    sits at zero differential before it.  `amplitude` is the open-circuit
    differential peak-to-peak swing in volts.  With `ac` the ramp source also
    carries an AC magnitude of 1, so an AC sweep gives the transfer from the
    open-circuit differential source.
    """
    if not prefix or not prefix.replace("_", "").isalnum():
        raise ValueError(f"prefix {prefix!r} is not a plain name")
    ramp = f"{prefix}_ramp"
    filtered = f"{prefix}_filt"
    lines = [f"* Driver {prefix}"]

    # Shape the edges
    stimulus = "dc 0 ac 1 pwl(" if ac else "dc 0 pwl("
    lines.append(f"v{prefix}_ramp {ramp} 0 {stimulus}")
    lines.extend(pwl_text(ramp_points(bits, ui, start, amplitude)))
    lines.append("+ )")
    lines.append(f"r{prefix}_filt {ramp} {filtered} {FILTER_RESISTANCE:g}")
    lines.append(f"c{prefix}_filt {filtered} 0 {FILTER_CAPACITANCE:g}")

    # Split into a Thevenin source on each side
    lines.append(f"e{prefix}_p {prefix}_thp 0 {filtered} 0 0.5")
    lines.append(f"e{prefix}_n {prefix}_thn 0 {filtered} 0 -0.5")
    lines.append(f"r{prefix}_p {prefix}_thp {prefix}_sp {SOURCE_RESISTANCE:g}")
    lines.append(f"r{prefix}_n {prefix}_thn {prefix}_sn {SOURCE_RESISTANCE:g}")

    # Board coupling and driver pad
    lines.append(f"c{prefix}_acp {prefix}_sp {out_p} {COUPLING_CAPACITANCE:g}")
    lines.append(f"c{prefix}_acn {prefix}_sn {out_n} {COUPLING_CAPACITANCE:g}")
    lines.append(f"c{prefix}_padp {out_p} 0 {PAD_CAPACITANCE:g}")
    lines.append(f"c{prefix}_padn {out_n} 0 {PAD_CAPACITANCE:g}")
    return lines


def deck_text(bits, aggressor_bits=None, ui=500e-12, start=1e-9, amplitude=0.8,
              stop=None, step=2e-12, load_resistance=50.0, load_capacitance=200e-15,
              analysis="tran", frequencies=None, output="wave.txt"):
    """Stand-alone deck of driver, channel and far-end load.

    The far end of each pair is loaded by `load_capacitance` and
    `load_resistance` from each pad to ground.  Without `aggressor_bits` the
    aggressor's near end is terminated in 50 ohm a side.  A transient writes
    time, the differential far-end voltage `vout` and the open-circuit source
    `vsource` to `output`, and an AC sweep over `frequencies` (a start, a stop
    and a point count, linear) writes the complex `vout`.
    """
    lines = ["* Channel bench", f".include {CHANNEL_DECK}", ""]
    lines.extend(driver_lines("drv", "near_p", "near_n", bits, ui, start, amplitude,
                              ac=(analysis == "ac")))
    lines.append("")
    if aggressor_bits is None:
        lines.append("ragg_p agg_near_p 0 50")
        lines.append("ragg_n agg_near_n 0 50")
    else:
        lines.extend(driver_lines("agg", "agg_near_p", "agg_near_n", aggressor_bits,
                                  ui, start, amplitude))
    lines.append("")
    lines.append("xchannel near_p near_n agg_near_p agg_near_n far_p far_n agg_far_p "
                 "agg_far_n channel")

    # Far-end loads
    for node in ("far_p", "far_n", "agg_far_p", "agg_far_n"):
        lines.append(f"rload_{node} {node} 0 {load_resistance:g}")
        if load_capacitance > 0:
            lines.append(f"cload_{node} {node} 0 {load_capacitance:g}")
    lines.append("")

    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    if analysis == "tran":
        if stop is None:
            stop = start + (len(bits) + 20) * ui
        lines.append(f"tran {step:g} {stop:g} 0 {step:g}")
        lines.append("let vout = v(far_p) - v(far_n)")
        lines.append("let vsource = v(drv_thp) - v(drv_thn)")
        lines.append(f"wrdata {output} vout vsource")
    elif analysis == "ac":
        if frequencies is None:
            raise ValueError("an AC deck needs frequencies")
        first, last, count = frequencies
        lines.append(f"ac lin {int(count)} {first:g} {last:g}")
        lines.append("let vout = v(far_p) - v(far_n)")
        lines.append(f"wrdata {output} vout")
    else:
        raise ValueError(f"unknown analysis {analysis!r}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def write_deck(path, bits, **options):
    """Write the stand-alone deck of `deck_text` to `path`."""
    Path(path).write_text(deck_text(bits, **options))
    return Path(path)


def source_waveform(time, bits, ui=500e-12, start=1e-9, amplitude=0.8):
    """The unfiltered ramp at the given times, for predictions from an AC sweep."""
    points = np.array(ramp_points(bits, ui, start, amplitude))
    return np.interp(time, points[:, 0], points[:, 1])
