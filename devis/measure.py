"""Lane measurements"""

import numpy as np

# Weakest normalized correlation accepted as an alignment of the bits
MIN_CORRELATION = 0.5

# Alignment search steps, in UI
COARSE_STEP = 1 / 64
FINE_STEP = 1 / 4096

# Alignments scored in one array
CHUNK = 1024


def _bits(values, label):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty 1-D bit sequence")
    if array.dtype == bool:
        array = array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{label} is not numeric ({array.dtype})")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{label} holds values other than 0 and 1")
    return array.astype(np.int8)


def _waveform(t, v, label="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError(f"t and {label} must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {label} is not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t must increase")
    return t, v


def _positive(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} must be a number, got {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive, got {value}")
    return value


def _count(value, label, least=0):
    try:
        whole = int(value)
    except (TypeError, ValueError):
        whole = None
    if whole is None or whole != value or whole < least:
        raise ValueError(f"{label} must be an integer of at least {least}, got {value!r}")
    return whole


def compare_bits(sent, received, max_latency, settle=0):
    """Compare received[k] with sent[k - latency] at the latency with the fewest errors."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_latency = _count(max_latency, "max_latency")
    settle = _count(settle, "settle")

    # Search every latency over one common window
    start = max(settle, max_latency)
    stop = min(len(received), len(sent))
    if stop <= start:
        raise ValueError(
            f"too short to compare: {len(received)} received, {len(sent)} sent,"
            f" settle {settle}, max_latency {max_latency}"
        )
    window = received[start:stop]
    errors = [np.count_nonzero(window != sent[start - lag : stop - lag]) for lag in range(max_latency + 1)]
    latency = int(np.argmin(errors))

    # Count over every pair of the chosen latency
    first = max(settle, latency)
    last = min(len(received), len(sent) + latency)
    bit_errors = np.count_nonzero(received[first:last] != sent[first - latency : last - latency])
    return {"latency": latency, "bit_errors": int(bit_errors), "bits_checked": int(last - first)}


def _area(t, v):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))


def _area_at(times, t, v, area):
    # Integrate the piecewise-linear waveform exactly up to each time
    index = np.clip(np.searchsorted(t, times, side="right") - 1, 0, len(t) - 2)
    step = t[index + 1] - t[index]
    offset = times - t[index]
    slope = np.divide(v[index + 1] - v[index], step, out=np.zeros_like(offset), where=step > 0)
    return area[index] + v[index] * offset + slope * offset**2 / 2


def find_bit_delay(t, v, bits, ui, search):
    """Return the time at which bit 0 of `bits` starts in v(t), searched over `search` = (earliest, latest)."""
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    ui = _positive(ui, "ui")
    earliest, latest = (float(value) for value in search)
    if not latest >= earliest:
        raise ValueError(f"search range {search} is empty")
    if np.all(bits == bits[0]):
        raise ValueError("bits have no transition to align on")

    # Keep alignments whose bits lie inside the waveform
    count = len(bits)
    earliest = max(earliest, t[0])
    latest = min(latest, t[-1] - count * ui)
    if latest < earliest:
        raise ValueError(f"{count} bits of {ui:g} s do not fit the waveform inside the search range {search}")

    # Correlate through the running integral, so each bit costs one difference
    symbols = 2.0 * bits - 1.0
    weights = np.zeros(count + 1)
    weights[:-1] -= symbols
    weights[1:] += symbols
    edges = np.arange(count + 1) * ui
    area = _area(t, v)

    def scores(offsets):
        result = np.empty(len(offsets))
        for begin in range(0, len(offsets), CHUNK):
            part = offsets[begin : begin + CHUNK]
            result[begin : begin + CHUNK] = _area_at(part[:, None] + edges, t, v, area) @ weights
        return result

    # Search coarsely, then refine about the best
    coarse = np.append(np.arange(earliest, latest, COARSE_STEP * ui), latest)
    best = coarse[np.argmax(scores(coarse))]
    fine_low = max(earliest, best - COARSE_STEP * ui)
    fine_high = min(latest, best + COARSE_STEP * ui)
    fine = np.append(np.arange(fine_low, fine_high, FINE_STEP * ui), fine_high)
    fine_scores = scores(fine)
    t_first = float(fine[np.argmax(fine_scores)])

    # Reject a match that is weak against the signal, such as a swapped sign or a wrong pattern
    magnitude = _area(t, np.abs(v))
    span = np.interp([t_first, t_first + count * ui], t, magnitude)
    total = span[1] - span[0]
    correlation = fine_scores.max() / total if total > 0 else 0.0
    if correlation < MIN_CORRELATION:
        raise ValueError(
            f"bits do not match the waveform: best normalized correlation {correlation:.2f}"
            f" at {t_first:.4g} s, below {MIN_CORRELATION}"
        )
    return t_first


def eye(t, v, bits, ui, t_first, phases=64, skip=0):
    """Fold v(t) over the UI with the known bits and return the inner eye at each phase."""
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    ui = _positive(ui, "ui")
    phases = _count(phases, "phases", least=4)
    skip = _count(skip, "skip")
    if skip >= len(bits):
        raise ValueError(f"skip {skip} leaves none of {len(bits)} bits")

    # Sample every bit at every phase
    used = bits[skip:]
    phase_ui = np.arange(phases) / phases
    times = t_first + (np.arange(skip, len(bits))[:, None] + phase_ui) * ui
    if times[0, 0] < t[0] or times[-1, -1] > t[-1]:
        raise ValueError(
            f"bits {skip}..{len(bits) - 1} span {times[0, 0]:.4g} to {times[-1, -1]:.4g} s,"
            f" outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)"
        )
    if not (np.any(used == 1) and np.any(used == 0)):
        raise ValueError("the folded bits need both ones and zeros")
    samples = np.interp(times, t, v)

    # Take the inner eye
    ones_min = samples[used == 1].min(axis=0)
    zeros_max = samples[used == 0].max(axis=0)
    height = ones_min - zeros_max
    best = int(np.argmax(height))
    return {
        "phase_ui": phase_ui,
        "height": height,
        "height_max": float(height[best]),
        "best_phase_ui": float(phase_ui[best]),
        "width_ui": _width(height),
        "ones_min": ones_min,
        "zeros_max": zeros_max,
    }


def _margin(eye_result, threshold):
    if threshold is None:
        return np.asarray(eye_result["height"], dtype=float)
    ones = np.asarray(eye_result["ones_min"], dtype=float) - threshold
    zeros = threshold - np.asarray(eye_result["zeros_max"], dtype=float)
    return np.minimum(ones, zeros)


def _open_extent(margin, position):
    # Return the open distance before and after `position` (in phase steps), None when open everywhere
    count = len(margin)
    below = int(np.floor(position))
    above = below + 1
    fraction = position - below
    value = margin[below % count] + fraction * (margin[above % count] - margin[below % count])
    if value <= 0:
        return 0.0, 0.0
    if np.all(margin > 0):
        return None

    # Walk back to the last closed phase, then forward to the next
    index = below
    while margin[index % count] > 0:
        index -= 1
    closed, opened = margin[index % count], margin[(index + 1) % count]
    start = index + closed / (closed - opened)
    index = above
    while margin[index % count] > 0:
        index += 1
    opened, closed = margin[(index - 1) % count], margin[index % count]
    end = index - 1 + opened / (opened - closed)
    return position - start, end - position


def _width(margin):
    best = int(np.argmax(margin))
    extent = _open_extent(margin, best)
    if extent is None:
        return 1.0
    return float(sum(extent) / len(margin))


def eye_width_at_threshold(eye_result, threshold=0.0):
    """Width in UI of the run of phases where every 1 is above and every 0 below the threshold."""
    return _width(_margin(eye_result, float(threshold)))


def timing_margin(eye_result, sample_phase_ui, threshold=None):
    """Return how far (early_ui, late_ui) the eye stays open before and after the sampling phase."""
    margin = _margin(eye_result, threshold)
    count = len(margin)
    extent = _open_extent(margin, (float(sample_phase_ui) % 1.0) * count)
    if extent is None:
        raise ValueError("the eye is open at every phase, so its edges are not resolved")
    early, late = extent
    return early / count, late / count


def energy_per_bit_pj(t, current, vdd, bit_rate, t_start, t_stop):
    """Return vdd times the mean supply current over the window, divided by the bit rate, in pJ."""
    t, current = _waveform(t, current, "current")
    vdd = _positive(vdd, "vdd")
    bit_rate = _positive(bit_rate, "bit_rate")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside {t[0]:.4g} to {t[-1]:.4g} s")

    # Integrate the window with its end points interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, current)
    charge = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    mean = charge / (t_stop - t_start)

    # A swapped sign or a wrong vector must not pass as a low energy
    if mean <= 0:
        raise ValueError(f"mean supply current {mean:.4g} A is not positive")
    return vdd * mean / bit_rate * 1e12
