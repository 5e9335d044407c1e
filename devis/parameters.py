"""Link model parameters"""

import dataclasses
import json
import math
import pathlib

import numpy as np

CODE_COUNT = 128
SLICERS = ("d0", "e0", "d1", "e1")

# Transmit jitter of the link budget in "Modeling, Optimization and Power Efficiency Comparison of
# High-Speed Inter-Chip Electrical and Optical Interconnect Architectures in Nanometer CMOS
# Technologies", section 3.2, Table I; DJ is peak to peak
RANDOM_JITTER_UI = 0.01
DETERMINISTIC_JITTER_UI = 0.01


# A stored window's area may differ from 1 by this much, from the printed digits
WINDOW_AREA_TOLERANCE = 1e-6


class ParameterError(ValueError):
    """A parameter file or set that the model cannot use."""


@dataclasses.dataclass
class LinkParameters:
    corner: str
    generator: str
    ui: float
    pulse_dt: float
    pulse_t0: float
    pulse: list
    fext: list
    noise_rms_v: float
    dac_codes: list
    dac_thresholds_v: list
    slicer_offsets_v: dict
    sample_even_s: list
    sample_odd_s: list
    rj_ui_rms: float
    dj_ui: float
    cal_leak: float
    window_dt: float
    window_t0: float
    windows: dict

    def __post_init__(self):
        validate(self)

    @property
    def clock_period(self):
        return 2 * self.ui

    @property
    def nominal_step_s(self):
        return self.clock_period / CODE_COUNT

    def threshold_v(self, code):
        """DAC threshold at a signed code, less the threshold at code 0, linear between measured codes."""
        code = int(code)
        codes = self.dac_codes
        if not codes[0] <= code <= codes[-1]:
            raise ParameterError(f"DAC code {code} lies outside the measured codes {codes[0]}..{codes[-1]}")
        for lower, upper, low_v, high_v in zip(codes, codes[1:], self.dac_thresholds_v, self.dac_thresholds_v[1:]):
            if lower <= code <= upper:
                return low_v + (high_v - low_v) * (code - lower) / (upper - lower)
        return self.dac_thresholds_v[-1]

    def dac_step_v(self):
        """Mean step of the two codes either side of code 0."""
        return (self.threshold_v(1) - self.threshold_v(-1)) / 2

    def window_times(self):
        """Times of the window samples after the clock's mid-rail rising crossing at the slicer pin."""
        return self.window_t0 + self.window_dt * np.arange(len(self.windows[SLICERS[0]]))

    def window_centroid(self, slicer):
        weights = np.asarray(self.windows[slicer])
        return float(np.sum(weights * self.window_times()) * self.window_dt)

    def windowed(self, slicer):
        """Victim and FEXT responses seen through one slicer's window, on the pulse grid.

        Sampled at a clock edge, they give what that slicer decides on.
        """
        return (convolve_window(self.pulse, self.pulse_dt, self.pulse_t0, self.windows[slicer], self.window_dt, self.window_t0),
                convolve_window(self.fext, self.pulse_dt, self.pulse_t0, self.windows[slicer], self.window_dt, self.window_t0))

    def save(self, path):
        path = pathlib.Path(path)
        path.write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")
        return path

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParameterError(f"{path} does not exist") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not valid JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold a JSON object")
        return cls.from_dict(data, source=str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        extra = [name for name in data if name not in names]
        if missing:
            raise ParameterError(f"{source} lacks {', '.join(missing)}")
        if extra:
            raise ParameterError(f"{source} has unknown keys {', '.join(extra)}")
        try:
            return cls(**data)
        except ParameterError as error:
            raise ParameterError(f"{source}: {error}") from None


def normalise_window(weights, dt):
    """Scale a window to unit area; a window whose area is not positive is refused."""
    weights = np.asarray(weights, dtype=float)
    area = float(np.sum(weights) * dt)
    if not np.all(np.isfinite(weights)) or not area > 0:
        raise ParameterError(f"a window of area {area:g} can't be normalised")
    return weights / area


def convolve_window(values, dt, t0, weights, window_dt, window_t0):
    """Response r(t) = sum_k w_k r0(t + t0_w + k dt_w) dt_w on the response's own grid.

    The response is taken as zero outside its grid and linear between its samples.
    """
    values = np.asarray(values, dtype=float)
    grid = t0 + dt * np.arange(len(values))
    result = np.zeros(len(values))
    for k, weight in enumerate(weights):
        if weight:
            result += weight * window_dt * np.interp(grid + window_t0 + k * window_dt, grid, values, left=0.0, right=0.0)
    return result


def save(params, path):
    return params.save(path)


def load(path):
    return LinkParameters.load(path)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite ({value})")
    return float(value)


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ParameterError(f"{name} must be positive, got {value}")
    return value


def _numbers(values, name, length=None, least=1):
    if not isinstance(values, (list, tuple)):
        raise ParameterError(f"{name} must be a list, got {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ParameterError(f"{name} holds {len(values)} values, not {length}")
    if len(values) < least:
        raise ParameterError(f"{name} holds {len(values)} values, fewer than {least}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def validate(params):
    """Check types, lengths and finiteness, and normalise lists to floats."""
    for name in ("corner", "generator"):
        if not isinstance(getattr(params, name), str) or not getattr(params, name):
            raise ParameterError(f"{name} must be a non-empty string")
    for name in ("ui", "pulse_dt", "noise_rms_v"):
        setattr(params, name, _positive(getattr(params, name), name))
    for name in ("rj_ui_rms", "dj_ui", "cal_leak", "pulse_t0"):
        setattr(params, name, _number(getattr(params, name), name))
    if params.rj_ui_rms < 0 or params.dj_ui < 0:
        raise ParameterError("jitter must not be negative")
    if not 0 <= params.cal_leak <= 1:
        raise ParameterError(f"cal_leak must lie in 0..1, got {params.cal_leak}")

    # Pulses on one grid
    params.pulse = _numbers(params.pulse, "pulse", least=4)
    params.fext = _numbers(params.fext, "fext", length=len(params.pulse))
    if max(params.pulse) <= 0:
        raise ParameterError("pulse has no positive peak")

    # DAC law
    codes = params.dac_codes
    if not isinstance(codes, (list, tuple)) or not all(isinstance(c, int) and not isinstance(c, bool) for c in codes):
        raise ParameterError("dac_codes must be a list of integers")
    params.dac_thresholds_v = _numbers(params.dac_thresholds_v, "dac_thresholds_v", length=len(codes), least=3)
    params.dac_codes = list(codes)
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ParameterError("dac_codes must ascend")
    if 0 not in codes or codes[0] >= 0 or codes[-1] <= 0:
        raise ParameterError("dac_codes must hold code 0 and codes of both signs")
    if params.dac_thresholds_v[codes.index(0)] != 0:
        raise ParameterError("dac_thresholds_v must be 0 at code 0")

    # Slicer offsets
    offsets = params.slicer_offsets_v
    if not isinstance(offsets, dict) or sorted(offsets) != sorted(SLICERS):
        raise ParameterError(f"slicer_offsets_v must have exactly the keys {', '.join(SLICERS)}")
    params.slicer_offsets_v = {name: _number(offsets[name], f"slicer_offsets_v[{name}]") for name in SLICERS}

    # Sensitivity windows on one grid, each of unit area
    params.window_dt = _positive(params.window_dt, "window_dt")
    params.window_t0 = _number(params.window_t0, "window_t0")
    windows = params.windows
    if not isinstance(windows, dict) or sorted(windows) != sorted(SLICERS):
        raise ParameterError(f"windows must have exactly the keys {', '.join(SLICERS)}")
    length = len(windows[SLICERS[0]]) if isinstance(windows[SLICERS[0]], (list, tuple)) else None
    params.windows = {name: _numbers(windows[name], f"windows[{name}]", length=length) for name in SLICERS}
    for name, weights in params.windows.items():
        area = sum(weights) * params.window_dt
        if abs(area - 1) > WINDOW_AREA_TOLERANCE:
            raise ParameterError(f"windows[{name}] has area {area:.6f}, not 1")

    # Sampling instants
    for name in ("sample_even_s", "sample_odd_s"):
        values = _numbers(getattr(params, name), name, length=CODE_COUNT)
        if any(not 0 <= value < 2 * params.ui for value in values):
            raise ParameterError(f"{name} must lie in 0..{2 * params.ui:g} s (modulo the clock period)")
        setattr(params, name, values)
    return params


# Provisional typical set, made before the block runs existed
PROVISIONAL_WINDOW = 40e-9
PROVISIONAL_SAMPLE = 5e-12
PROVISIONAL_TOP = 12.5e9
PROVISIONAL_LAUNCH = 1e-9
PROVISIONAL_SPAN = (-0.5e-9, 16e-9)

# CTLE stage at typical as the architecture and design notes give it
CTLE_ZERO = 250e6
CTLE_PEAKING_DB = 6.5
CTLE_OUTPUT_POLE = 2.59e9

# The DC gain is fitted to the CTLE output eye of the typical transistor lane run in CI
LANE_EYE_TYP_MV = 286.0

# The lane bench's ck0 edge falls 0.52 ns after a bit launch, modulo the clock period. The
# interpolator, loaded clock buffer and slicer aperture are estimated at 200 ps, about half
# of it the clock buffer (design review of the lane plan, R1).
CLOCK_DELAY = 0.52e-9 + 0.2e-9

# Calibration switch at slow, from the design notes, used here as an upper bound
SWITCH_OHMS = 52.0

# Estimates, not simulated: front-end and slicer noise combined, and the schematic slicer's
# threshold at code 0 without mismatch
NOISE_RMS = 1.5e-3
OFFSET_AT_ZERO = 3e-5
DAC_STEP = 2.5e-3


def channel_transfers(frequencies):
    """AC transfer from each bench driver's open-circuit source to the victim's differential pads."""
    from channel import analysis, drivers

    first, last, count = frequencies
    lines = ["* Victim and FEXT transfers to the victim's pads", f".include {drivers.CHANNEL_DECK}", ""]
    for copy, driven in (("thru", "vic"), ("cross", "agg")):
        for name, node in (("vic", "in"), ("agg", "agg")):
            lines += drivers.driver_lines(f"{copy}{name}", f"{copy}_{node}_p", f"{copy}_{node}_n", [],
                                          ac=(name == driven))
        lines.append(f"x{copy} {copy}_in_p {copy}_in_n {copy}_agg_p {copy}_agg_n {copy}_rxp {copy}_rxn "
                     f"{copy}_aout_p {copy}_aout_n channel")
        lines += drivers.aggressor_load_lines(f"{copy}_aout_p", f"{copy}_aout_n", prefix=f"r{copy}agg")

        # Termination to an AC ground and the pad capacitance at each victim pad
        for leg in ("p", "n"):
            lines.append(f"r{copy}term{leg} {copy}_rx{leg} 0 {drivers.AGGRESSOR_LOAD_RESISTANCE:g}")
            lines.append(f"c{copy}pad{leg} {copy}_rx{leg} 0 {drivers.PAD_CAPACITANCE:g}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {int(count)} {first:g} {last:g}",
              "let thru = v(thru_rxp) - v(thru_rxn)", "let cross = v(cross_rxp) - v(cross_rxn)",
              "wrdata transfers.txt thru cross", ".endc", ".end"]
    data, _ = analysis.run_ngspice("\n".join(lines) + "\n", ["transfers.txt"])
    frequency, vectors = data["transfers.txt"]
    return frequency, vectors["thru"], vectors["cross"]


def ctle_transfer(frequency, dc_gain):
    """Two stages, each a zero, a pole the peaking above it and the output pole."""
    s = 1j * np.asarray(frequency)
    boost = 10 ** (CTLE_PEAKING_DB / 20)
    stage = dc_gain * (1 + s / CTLE_ZERO) / ((1 + s / (CTLE_ZERO * boost)) * (1 + s / CTLE_OUTPUT_POLE))
    return stage**2


def provisional_typical(path):
    """Write the provisional typical set: the channel's AC transfer through a fitted CTLE."""
    from channel import analysis, drivers
    from channel.prbs import prbs
    from devis.stateye import ctle_eye_from_bits

    # Channel transfers on the bins of the window
    bin_step = 1 / PROVISIONAL_WINDOW
    bins = int(round(PROVISIONAL_TOP / bin_step))
    frequency, thru, cross = channel_transfers((bin_step, bins * bin_step, bins))

    # Half the difference of a lone 1 and all 0s at the open-circuit source
    grid = np.arange(int(round(PROVISIONAL_WINDOW / PROVISIONAL_SAMPLE))) * PROVISIONAL_SAMPLE
    count = int(round(PROVISIONAL_WINDOW / 500e-12)) - 10
    source = (drivers.source_waveform(grid, [1] + [0] * (count - 1), start=PROVISIONAL_LAUNCH)
              - drivers.source_waveform(grid, [0] * count, start=PROVISIONAL_LAUNCH)) / 2
    keep = (grid >= PROVISIONAL_LAUNCH + PROVISIONAL_SPAN[0]) & (grid <= PROVISIONAL_LAUNCH + PROVISIONAL_SPAN[1])
    t0 = float(grid[keep][0] - PROVISIONAL_LAUNCH)

    def responses(dc_gain):
        shaping = ctle_transfer(frequency, dc_gain)
        victim = analysis.predicted_pulse(frequency, thru * shaping, source, PROVISIONAL_SAMPLE)
        coupled = analysis.predicted_pulse(frequency, cross * shaping, source, PROVISIONAL_SAMPLE)
        return victim[keep], coupled[keep]

    # PI table: 2 UI over 128 codes behind the clock delay
    ui = 500e-12
    step = 2 * ui / CODE_COUNT
    even = [float(np.mod(CLOCK_DELAY + code * step, 2 * ui)) for code in range(CODE_COUNT)]
    odd = [float(np.mod(value + ui, 2 * ui)) for value in even]

    # A closed switch in parallel with the termination divides the source's 100 ohm
    shunt = SWITCH_OHMS * 100 / (SWITCH_OHMS + 100)
    leak = 2 * shunt / (100 + shunt)

    def parameters(dc_gain):
        victim, coupled = responses(dc_gain)
        codes = list(range(-127, 128))
        return LinkParameters(
            corner="typ",
            generator=("python3 -m devis.parameters tests/cases/model_typ.json: PROVISIONAL, not from block runs. "
                       "Channel AC transfer (channel.sp with pads and termination) through a two-stage CTLE of "
                       f"{CTLE_PEAKING_DB} dB peaking a stage, zero {CTLE_ZERO / 1e6:g} MHz, output pole "
                       f"{CTLE_OUTPUT_POLE / 1e9:g} GHz, DC gain {dc_gain:.3f} a stage fitted to the {LANE_EYE_TYP_MV:g} mV "
                       "CTLE eye of the typical transistor lane run; PI table a straight line of 2 UI over 128 codes "
                       f"behind {CLOCK_DELAY * 1e12:.0f} ps of clock delay; every window a unit impulse at the clock "
                       "edge, as the delay holds the aperture; DAC 2.5 mV a code; noise, offsets and cal_leak estimated"),
            ui=ui,
            pulse_dt=PROVISIONAL_SAMPLE,
            pulse_t0=t0,
            pulse=[float(value) for value in victim],
            fext=[float(value) for value in coupled],
            noise_rms_v=NOISE_RMS,
            dac_codes=codes,
            dac_thresholds_v=[DAC_STEP * code for code in codes],
            slicer_offsets_v={name: OFFSET_AT_ZERO for name in SLICERS},
            sample_even_s=even,
            sample_odd_s=odd,
            rj_ui_rms=RANDOM_JITTER_UI,
            dj_ui=DETERMINISTIC_JITTER_UI,
            cal_leak=float(leak),
            window_dt=PROVISIONAL_SAMPLE,
            window_t0=0.0,
            windows={name: [1 / PROVISIONAL_SAMPLE] for name in SLICERS},
        )

    # Fit the DC gain to the lane's eye on the lane bench's bits (the eye scales with the gain)
    victim_bits, aggressor_bits = prbs(7, 160), prbs(9, 160)
    gain = 1.0
    for _ in range(4):
        height, _ = ctle_eye_from_bits(parameters(gain), victim_bits, aggressor_bits)
        gain *= np.sqrt(LANE_EYE_TYP_MV / height)
    params = parameters(gain)
    height, width = ctle_eye_from_bits(params, victim_bits, aggressor_bits)
    print(f"[parameters] DC gain {gain:.3f} a stage, CTLE eye {height:.1f} mV, {width:.3f} UI", flush=True)
    return params.save(path)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m devis.parameters OUTPUT.json")
    provisional_typical(sys.argv[1])
