"""Channel measurements"""

import re
import resource
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from channel import drivers

PORT_RESISTANCE = 50.0
FAILURE = re.compile(r"^\s*(error|fatal)|aborted|timestep too small|singular matrix",
                     re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(RuntimeError):
    """ngspice failed or left output that cannot be trusted."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors, complex where the file holds a
    real and an imaginary column under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    if not names or NUMBER.match(names[0]):
        raise SimulationError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or not all(NUMBER.match(field) for field in fields):
            raise SimulationError(f"{path} line {number} does not parse: {line!r}")
        rows.append([float(field) for field in fields])
    table = np.array(rows)

    # Pair repeated names into complex vectors
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return table[:, 0], vectors


def run_ngspice(deck, outputs, timeout=600):
    """Run a deck in a temporary folder and read its wrdata files.

    Returns a dict of (scale, vectors) for each output file and the CPU
    seconds that ngspice used.
    """
    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        folder = Path(folder)
        (folder / "deck.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                    capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"ngspice ran past {timeout} s") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        errors = [line for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or errors:
            tail = "\n".join(errors or log.splitlines()[-20:])
            raise SimulationError(f"ngspice failed (exit {result.returncode}):\n{tail}")
        data = {name: read_wrdata(folder / name) for name in outputs}
    return data, cpu


def port_deck(frequencies, pad_capacitance=0.0, output="ports.txt"):
    """AC deck of the channel between 50 ohm ports, two copies.

    The copy `thru` is driven at the victim's near end and the copy `fext`
    at the aggressor's near end.  Every other port is terminated in 50 ohm a
    side.  `pad_capacitance` is placed from every port node to ground.
    """
    first, last, count = frequencies
    lines = ["* Channel between 50 ohm ports", f".include {drivers.CHANNEL_DECK}", ""]
    ports = ("in_p", "in_n", "agg_in_p", "agg_in_n",
             "out_p", "out_n", "agg_out_p", "agg_out_n")
    for copy, driven in (("thru", ("in_p", "in_n")), ("fext", ("agg_in_p", "agg_in_n"))):
        nodes = [f"{copy}_{port}" for port in ports]

        # Differential source of 1 V open circuit
        lines.append(f"v{copy}_p {copy}_src_p 0 dc 0 ac 0.5")
        lines.append(f"v{copy}_n {copy}_src_n 0 dc 0 ac 0.5 180")
        for port, node in zip(ports, nodes):
            if port == driven[0]:
                lines.append(f"r{node} {copy}_src_p {node} {PORT_RESISTANCE:g}")
            elif port == driven[1]:
                lines.append(f"r{node} {copy}_src_n {node} {PORT_RESISTANCE:g}")
            else:
                lines.append(f"r{node} {node} 0 {PORT_RESISTANCE:g}")
            if pad_capacitance > 0:
                lines.append(f"c{node} {node} 0 {pad_capacitance:g}")
        lines.append(f"x{copy} {' '.join(nodes)} channel")
        lines.append("")

    # The incident differential wave is half the open-circuit source
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {int(count)} {first:g} {last:g}",
              "let sdd21 = 2 * (v(thru_out_p) - v(thru_out_n))",
              "let fext = 2 * (v(fext_out_p) - v(fext_out_n))",
              f"wrdata {output} sdd21 fext", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_response(frequencies=(10e6, 4e9, 400), pad_capacitance=0.0):
    """Differential thru and FEXT responses of the channel between 50 ohm ports."""
    data, _ = run_ngspice(port_deck(frequencies, pad_capacitance), ["ports.txt"])
    frequency, vectors = data["ports.txt"]
    for name in ("sdd21", "fext"):
        if name not in vectors or not np.iscomplexobj(vectors[name]):
            raise SimulationError(f"port sweep lacks the complex vector {name}")
    return frequency, vectors["sdd21"], vectors["fext"]


def gain_db(frequency, response, at):
    """20 log10 of the response magnitude at one frequency, from a sweep."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ValueError("frequency and response must be matching 1-D sweeps")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at} Hz is outside the sweep")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("response has a zero or non-finite point")
    return float(np.interp(at, frequency, 20 * np.log10(magnitude)))


def insertion_loss_db(frequency, sdd21, at=1e9):
    """Differential insertion loss in dB, positive for a loss."""
    return -gain_db(frequency, sdd21, at)


def fext_db(frequency, fext, at=1e9):
    """Far-end crosstalk in dB, negative for a coupling below unity."""
    return gain_db(frequency, fext, at)


def pulse_response(one, zero):
    """Pulse response from the runs of a lone 1 and of all zeros.

    Both runs start at zero differential, so the difference of the two is the
    response to one full-swing UI pulse.
    """
    one = np.asarray(one, dtype=float)
    zero = np.asarray(zero, dtype=float)
    if one.shape != zero.shape or one.ndim != 1 or len(one) == 0:
        raise ValueError("pulse runs must be matching 1-D waveforms")
    return one - zero


def cursors(time, pulse, ui=500e-12, pre=1, post=3):
    """Main cursor at the pulse peak, with pre- and post-cursors one UI apart."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or len(time) < 2:
        raise ValueError("time and pulse must match")
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0:
        raise ValueError("pulse has no positive peak")
    centre = time[peak]
    taps = {"main": float(pulse[peak]), "time": float(centre)}
    for index in list(range(-pre, 0)) + list(range(1, post + 1)):
        at = centre + index * ui
        if not time[0] <= at <= time[-1]:
            raise ValueError(f"cursor {index} at {at} s is outside the waveform")
        taps[index] = float(np.interp(at, time, pulse))
    return taps


def predicted_pulse(frequency, transfer, source, sample):
    """Pulse predicted from an AC transfer and the source samples.

    `source` holds the samples, `sample` seconds apart, over one window, and
    `frequency` must be the bins 1 to K of the window's DFT.  Bins above K are taken as zero.  The DC bin takes the
    magnitude at the first bin, because the coupling capacitors' high-pass corner sits
    far below the first bin and would otherwise remove the pulse area from
    the whole window.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    source = np.asarray(source, dtype=float)
    count = len(source)
    if frequency.shape != transfer.shape or len(frequency) < 2:
        raise ValueError("frequency and transfer must match")
    step = 1 / (count * sample)
    bins = frequency / step
    if not np.allclose(bins, np.arange(1, len(frequency) + 1), rtol=0, atol=1e-6):
        raise ValueError("frequency is not the bins 1 to K of a uniform grid")
    spectrum = np.fft.rfft(source)
    if len(frequency) >= len(spectrum):
        raise ValueError("sweep reaches past the source's Nyquist frequency")
    shaped = np.zeros_like(spectrum)
    shaped[0] = spectrum[0] * abs(transfer[0])
    shaped[1:len(frequency) + 1] = spectrum[1:len(frequency) + 1] * transfer
    return np.fft.irfft(shaped, n=count)


def pulse_mismatch(measured, predicted):
    """Largest difference between two pulses, as a fraction of the measured peak."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape:
        raise ValueError("pulses must match")
    peak = np.max(np.abs(measured))
    if peak <= 0:
        raise ValueError("measured pulse is empty")
    return float(np.max(np.abs(measured - predicted)) / peak)


def channel_pulse(ui=500e-12, start=1e-9, window=40e-9, sample=5e-12, step=2e-12,
                  top=12.5e9):
    """Pulse through driver, channel and far-end load, from a transient and from AC.

    Returns the time grid, the transient pulse, the pulse predicted from an AC
    sweep of the same deck up to `top`, and the transient CPU seconds.
    """
    count = int(round(window / ui)) - 10
    one = [1] + [0] * (count - 1)
    zero = [0] * count
    grid = np.arange(int(round(window / sample))) * sample

    # Transients of a lone 1 and of all zeros
    waves = []
    cpu = 0.0
    for bits in (one, zero):
        deck = drivers.deck_text(bits, ui=ui, start=start, stop=window, step=step)
        data, seconds = run_ngspice(deck, ["wave.txt"])
        time, vectors = data["wave.txt"]
        waves.append(np.interp(grid, time, vectors["vout"]))
        cpu += seconds
    pulse = pulse_response(*waves)

    # AC sweep of the same deck on the bins of the window
    bin_step = 1 / window
    bins = int(round(top / bin_step))
    deck = drivers.deck_text(one, ui=ui, start=start, analysis="ac",
                             frequencies=(bin_step, bins * bin_step, bins))
    data, _ = run_ngspice(deck, ["wave.txt"])
    frequency, vectors = data["wave.txt"]
    source = (drivers.source_waveform(grid, one, ui, start)
              - drivers.source_waveform(grid, zero, ui, start))
    predicted = predicted_pulse(frequency, vectors["vout"], source, sample)
    return grid, pulse, predicted, cpu
