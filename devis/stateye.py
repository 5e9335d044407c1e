"""Statistical eye"""

import dataclasses

import numpy as np
from scipy.special import log_ndtr, logsumexp

from devis import measure
from devis.link import Pulse, superpose, wrap
from devis.parameters import CODE_COUNT

# Waveform layout of the transistor lane bench, so that both are measured alike
BENCH_START = 2e-9
BENCH_SEARCH = 6e-9
BENCH_TAIL = 10e-9
EYE_PHASES = 64
EYE_SKIP = 16


def ctle_waveform(params, victim_bits, aggressor_bits, step=None):
    """Noiseless differential CTLE output for the given bits, both drivers launching at BENCH_START."""
    victim_bits = np.asarray(victim_bits)
    aggressor_bits = np.asarray(aggressor_bits)
    if victim_bits.ndim != 1 or aggressor_bits.ndim != 1 or not len(victim_bits):
        raise ValueError("victim and aggressor bits must be 1-D sequences")
    for label, bits in (("victim", victim_bits), ("aggressor", aggressor_bits)):
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{label} bits hold values other than 0 and 1")
    step = params.pulse_dt if step is None else step
    stop = BENCH_START + len(victim_bits) * params.ui + BENCH_TAIL
    t = np.arange(0.0, stop, step)
    victim = Pulse(params.pulse, params.pulse_dt, params.pulse_t0)
    fext = Pulse(params.fext, params.pulse_dt, params.pulse_t0)
    v = superpose(victim, 2.0 * victim_bits - 1.0, t, params.ui, BENCH_START)
    if len(aggressor_bits):
        v += superpose(fext, 2.0 * aggressor_bits - 1.0, t, params.ui, BENCH_START)
    return t, v


def ctle_eye_from_bits(params, victim_bits, aggressor_bits):
    """Eye height (mV) and width (UI) of the model's CTLE output, measured as the lane bench does."""
    t, v = ctle_waveform(params, victim_bits, aggressor_bits)
    first = measure.find_bit_delay(t, v, victim_bits, params.ui, (BENCH_START, BENCH_START + BENCH_SEARCH))
    eye = measure.eye(t, v, victim_bits, params.ui, first, phases=EYE_PHASES, skip=EYE_SKIP)
    return eye["height_max"] * 1e3, eye["width_ui"]


# Voltage grid of the ISI and FEXT distributions. Each cursor is split between two bins, which
# widens the distribution by at most dv/2 rms a cursor, under 0.2 mV over 60 cursors.
VOLTAGE_STEP = 0.05e-3

# Cursors smaller than this go into the Gaussian noise as their variance, because their
# two-point distributions no longer matter one by one
SMALL_CURSOR = 0.1e-3

# Phase offsets at which the distributions are built, and the finer grid of the jitter
OFFSET_SPAN_UI = 0.75
OFFSET_STEP_UI = 1 / 64
FINE_STEP_UI = 1 / 1024
GAUSSIAN_SPAN = 9

# Aggressor launch phases tried, evenly over a UI; the worst at each offset is kept
AGGRESSOR_PHASES = 8

# The stretch figure is capped here: past 30 decades the estimate rests only on the far
# Gaussian tail of the noise, which no measurement supports
DECADES_CAP = 30.0

LOG10 = np.log(10.0)


@dataclasses.dataclass
class StatisticalEye:
    open_early_ui: float
    open_late_ui: float
    rj_ui_rms: float
    dj_ui: float
    ber_at_centre: float
    log10_ber_at_centre: float
    bathtub: dict
    jitter: dict
    phases: dict
    threshold_v: float


def shift_add(pdf, cursor, step):
    """Distribution of X + c*b with b = +-1 equally likely, c split linearly between two bins."""
    position = abs(cursor) / step
    whole = int(position)
    part = position - whole
    count = len(pdf)
    if whole + 1 >= count:
        raise ValueError("cursor reaches past the voltage grid")
    total = np.zeros_like(pdf)
    for shift, weight in ((whole, 1 - part), (whole + 1, part)):
        if weight == 0:
            continue
        total[shift:] += weight * pdf[:count - shift]
        total[:count - shift] += weight * pdf[shift:]
    return 0.5 * total


def cursor_distribution(cursors, step, half):
    """Distribution of sum_j c_j b_j on bins -half..half of `step`, and the variance of the small cursors left out."""
    pdf = np.zeros(2 * half + 1)
    pdf[half] = 1.0
    cursors = np.asarray(cursors, dtype=float)
    small = np.abs(cursors) < SMALL_CURSOR
    for cursor in cursors[~small]:
        pdf = shift_add(pdf, cursor, step)
    return pdf, float(np.sum(cursors[small] ** 2))


def log_error_rate(pdf, step, main, sigma, threshold):
    """Natural log of the BER of a +-main symbol with ISI of this distribution, Gaussian noise and a threshold."""
    half = (len(pdf) - 1) // 2
    inside = pdf > 0
    voltage = (np.arange(len(pdf))[inside] - half) * step
    weight = np.log(pdf[inside])
    ones = logsumexp(weight + log_ndtr((threshold - main - voltage) / sigma))
    zeros = logsumexp(weight + log_ndtr((voltage - main - threshold) / sigma))
    return float(np.log(0.5) + np.logaddexp(ones, zeros))


def jitter_budget(params, even_code, odd_code, dither_codes):
    """Deterministic jitter, peak to peak in UI: the set's own, PI steps, even and odd difference, loop dither."""
    nominal = params.nominal_step_s
    worst_step = 0.0
    for table in (params.sample_even_s, params.sample_odd_s):
        table = np.asarray(table)
        steps = wrap(np.diff(np.append(table, table[0])), params.clock_period)
        worst_step = max(worst_step, float(np.max(np.abs(steps - nominal))))
    split = max(abs(float(wrap(params.sample_odd_s[code] - params.sample_even_s[code] - params.ui, params.clock_period)))
                for code in {even_code, odd_code})
    parts = {
        "dj_set_ui": params.dj_ui,
        "pi_step_ui": worst_step / params.ui,
        "even_odd_ui": split / params.ui,
        "dither_ui": 2 * dither_codes * nominal / params.ui,
    }
    return sum(parts.values()), parts


def offset_grid():
    count = round(OFFSET_SPAN_UI / OFFSET_STEP_UI)
    return np.arange(-count, count + 1) * OFFSET_STEP_UI


def offset_cursors(params, instant, offsets, launches, xtalk_gain=1.0, slicer="d0"):
    """Main cursor, ISI cursors and FEXT cursors (one array for each aggressor launch) at each offset.

    The responses are those seen through the slicer's window, sampled at its clock edge. The bit
    decided is the one with the largest cursor at the instant, and stays that bit at every offset.
    """
    ui = params.ui
    seen_victim, seen_fext = params.windowed(slicer)
    victim = Pulse(seen_victim, params.pulse_dt, params.pulse_t0)
    fext = Pulse(seen_fext, params.pulse_dt, params.pulse_t0)
    phase = instant % ui
    values, lags = victim.cursors(phase, ui)
    main_lag = lags[int(np.argmax(values))]

    # Take every bit whose pulse reaches any offset
    first = int(np.floor((victim.t0 - phase) / ui)) - 2
    last = int(np.ceil((victim.t0 + victim.span - phase) / ui)) + 2
    lags = np.arange(first, last + 1)
    times = phase + (np.asarray(offsets)[:, None] + lags[None, :]) * ui
    cursors = victim(times)
    main = cursors[:, lags == main_lag][:, 0]
    isi = cursors[:, lags != main_lag]
    coupled = [xtalk_gain * fext(times - launch * ui) for launch in launches]
    return main, isi, coupled


def grid_half(isi, coupled):
    reach = np.max(np.sum(np.abs(isi), axis=1)) + max(np.max(np.sum(np.abs(c), axis=1)) for c in coupled)
    return int(np.ceil(reach / VOLTAGE_STEP)) + 4


def row_distribution(params, isi, coupled, half):
    """ISI and FEXT distribution of one offset, with the noise variance that the small cursors add."""
    pdf, variance = cursor_distribution(np.concatenate((isi, coupled)), VOLTAGE_STEP, half)
    return pdf, params.noise_rms_v**2 + variance


def bathtub(params, instant, xtalk_gain=1.0, aggressor_phases=AGGRESSOR_PHASES, threshold=None, slicer="d0"):
    """Natural log of the jitter-free BER against phase offset (UI) about one sampling instant.

    The aggressor's launch is tried at `aggressor_phases` phases over a UI and the worst BER
    at each offset kept.
    """
    threshold = params.dac_step_v() / 2 if threshold is None else threshold
    offsets = offset_grid()
    launches = np.arange(aggressor_phases) / aggressor_phases
    main, isi, coupled = offset_cursors(params, instant, offsets, launches, xtalk_gain, slicer)
    half = grid_half(isi, coupled)

    # Build the victim's distribution once an offset, then add each aggressor launch to it
    log_ber = np.full(len(offsets), -np.inf)
    for row in range(len(offsets)):
        base, base_variance = cursor_distribution(isi[row], VOLTAGE_STEP, half)
        for aggressor in coupled:
            pdf = base
            small = np.abs(aggressor[row]) < SMALL_CURSOR
            for cursor in aggressor[row][~small]:
                pdf = shift_add(pdf, cursor, VOLTAGE_STEP)
            variance = params.noise_rms_v**2 + base_variance + float(np.sum(aggressor[row][small] ** 2))
            value = log_error_rate(pdf, VOLTAGE_STEP, main[row], np.sqrt(variance), threshold)
            log_ber[row] = max(log_ber[row], value)
    return offsets, log_ber


def sample_density(params, instant, xtalk_gain=1.0, aggressor_launch=0.0, voltage_step=1e-3, slicer="d0"):
    """Density of the slicer input against phase offset, both symbols, noise included, for a plot.

    Returns the offsets (UI), the voltage bin centres (V) and the density (1/V), one row an offset.
    """
    offsets = offset_grid()
    main, isi, coupled = offset_cursors(params, instant, offsets, [aggressor_launch], xtalk_gain, slicer)
    half = grid_half(isi, coupled) + int(np.ceil(max(abs(main)) / VOLTAGE_STEP))
    merge = max(1, int(round(voltage_step / VOLTAGE_STEP)))
    half = (half // merge + 8) * merge + merge // 2
    rows = []
    for row in range(len(offsets)):
        pdf, variance = row_distribution(params, isi[row], coupled[0][row], half)
        shift = int(round(main[row] / VOLTAGE_STEP))
        both = 0.5 * (np.roll(pdf, shift) + np.roll(pdf, -shift))
        sigma = np.sqrt(variance) / VOLTAGE_STEP
        reach = int(np.ceil(6 * sigma))
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) / sigma) ** 2)
        density = np.convolve(both, kernel / kernel.sum(), mode="same")
        rows.append(density[: len(density) // merge * merge].reshape(-1, merge).sum(axis=1))
    centres = (np.arange(len(rows[0])) * merge + (merge - 1) / 2 - half) * VOLTAGE_STEP
    return offsets, centres, np.array(rows) / (merge * VOLTAGE_STEP)


def add_jitter(offsets, log_ber, rj_ui, dj_ui):
    """Convolve a log-BER bathtub with dual-Dirac DJ (peak to peak) and Gaussian RJ, on a fine grid."""
    span = offsets[-1]
    fine = np.arange(-round(span / FINE_STEP_UI), round(span / FINE_STEP_UI) + 1) * FINE_STEP_UI
    if rj_ui > 0:
        count = int(np.ceil(GAUSSIAN_SPAN * rj_ui / FINE_STEP_UI))
        tau = np.arange(-count, count + 1) * FINE_STEP_UI
        weight = -0.5 * (tau / rj_ui) ** 2
        weight -= logsumexp(weight)
    else:
        tau, weight = np.zeros(1), np.zeros(1)
    terms = []
    for dirac in (-dj_ui / 2, dj_ui / 2):
        shifted = np.interp(fine[:, None] + tau[None, :] + dirac, offsets, log_ber)
        terms.append(shifted + weight[None, :] + np.log(0.5))
    return fine, logsumexp(np.concatenate(terms, axis=1), axis=1)


def opening(fine, log_ber, target):
    """Distances before and after offset 0 to the first offset whose BER exceeds the target."""
    limit = np.log(target)
    centre = int(np.argmin(np.abs(fine)))
    if log_ber[centre] > limit:
        return 0.0, 0.0
    sides = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(fine) and log_ber[index + direction] <= limit:
            index += direction
        if not 0 <= index + direction < len(fine):
            raise RuntimeError(f"the eye stays open past {fine[index]:+.3f} UI, the edge of the sweep")
        inner, outer = log_ber[index], log_ber[index + direction]
        crossing = fine[index] + direction * FINE_STEP_UI * (limit - inner) / (outer - inner)
        sides.append(abs(crossing))
    return sides[0], sides[1]


def statistical_eye(params, even_code, odd_code, ber=1e-12, xtalk_gain=1.0, dither_codes=0.5,
                    aggressor_phases=AGGRESSOR_PHASES):
    """Statistical eye about the sampling instants of two PI codes, on clk (d0) and clkb (d1).

    The data slicer's threshold is taken half a DAC step from the eye's middle, the most
    that a trim to the nearest code leaves; the ISI distribution is symmetric, so either
    sign gives the same BER. The aggressor's launch is tried at `aggressor_phases` phases
    over a UI and the worst kept at each offset.
    """
    for code in (even_code, odd_code):
        if int(code) != code or not 0 <= code < CODE_COUNT:
            raise ValueError(f"PI code {code!r} outside 0..{CODE_COUNT - 1}")
    if not 0 < ber < 0.5:
        raise ValueError(f"target BER {ber} must lie between 0 and 0.5")
    dj, parts = jitter_budget(params, even_code, odd_code, dither_codes)
    threshold = params.dac_step_v() / 2
    phases = {}
    for label, instant, slicer in (("even", params.sample_even_s[even_code], "d0"),
                                   ("odd", params.sample_odd_s[odd_code], "d1")):
        offsets, raw = bathtub(params, instant, xtalk_gain, aggressor_phases, threshold, slicer)
        fine, log_ber = add_jitter(offsets, raw, params.rj_ui_rms, dj)
        early, late = opening(fine, log_ber, ber)
        centre = float(log_ber[int(np.argmin(np.abs(fine)))])
        phases[label] = {"open_early_ui": float(early), "open_late_ui": float(late), "log10_ber_at_centre": centre / LOG10,
                         "instant_s": float(instant), "log10_ber": log_ber / LOG10}
    worst = max(phases[label]["log10_ber_at_centre"] for label in phases)
    return StatisticalEye(
        open_early_ui=min(phases[label]["open_early_ui"] for label in phases),
        open_late_ui=min(phases[label]["open_late_ui"] for label in phases),
        rj_ui_rms=params.rj_ui_rms,
        dj_ui=dj,
        ber_at_centre=float(10**worst),
        log10_ber_at_centre=worst,
        bathtub={"phase_ui": fine, "log10_ber_even": phases["even"]["log10_ber"],
                 "log10_ber_odd": phases["odd"]["log10_ber"],
                 "log10_ber": np.maximum(phases["even"]["log10_ber"], phases["odd"]["log10_ber"])},
        jitter=parts,
        phases={label: {key: value for key, value in phase.items() if key != "log10_ber"} for label, phase in phases.items()},
        threshold_v=threshold,
    )


def xtalk_stretch_decades(params, even_code, odd_code, dither_codes=0.5, gain=2.0, cap=DECADES_CAP):
    """Minus log10 of the estimated BER at the sampling instants with the aggressor's coupling raised, capped."""
    eye = statistical_eye(params, even_code, odd_code, xtalk_gain=gain, dither_codes=dither_codes)
    return min(cap, -eye.log10_ber_at_centre)


def figures(params, even_code, odd_code, dither_codes=0.5, victim_bits=None, aggressor_bits=None):
    """The model's printed figures at two sampling codes, the CTLE eye on the lane bench's bits by default."""
    from channel.prbs import prbs

    victim_bits = prbs(7, 160) if victim_bits is None else victim_bits
    aggressor_bits = prbs(9, 160) if aggressor_bits is None else aggressor_bits
    eye = statistical_eye(params, even_code, odd_code, dither_codes=dither_codes)
    height, width = ctle_eye_from_bits(params, victim_bits, aggressor_bits)
    return {
        "open_early_ui": eye.open_early_ui,
        "open_late_ui": eye.open_late_ui,
        "rj_ui_rms": eye.rj_ui_rms,
        "dj_ui": eye.dj_ui,
        "log10_ber_at_centre": eye.log10_ber_at_centre,
        "xtalk6_ber_decades": xtalk_stretch_decades(params, even_code, odd_code, dither_codes=dither_codes),
        "model_ctle_eye_height_mv": height,
        "model_ctle_eye_width_ui": width,
    }


if __name__ == "__main__":
    import sys

    from devis.parameters import load

    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m devis.stateye PARAMETERS.json EVEN_CODE ODD_CODE")
    for name, value in figures(load(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3])).items():
        print(f"{name} = {value:.4f}")
