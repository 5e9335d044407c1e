"""Lane model in time"""

import collections
import math

import numpy as np

from channel.prbs import prbs
from devis.parameters import CODE_COUNT, SLICERS, ParameterError

PERIODS_PER_CYCLE = 4
LARGEST_CODE = 127

# The time model rounds each sampling instant to a thousandth of a bit (0.5 ps), which moves a
# sample by under 1 mV on the steepest edge of the typical pulse
TABLE_ROWS = 1000

# Cycles of jitter and noise drawn at once
NOISE_BLOCK = 256


def wrap(value, period):
    """Value folded into (-period/2, period/2]."""
    return value - period * np.ceil(value / period - 0.5)


class Pulse:
    """A symbol response on a uniform grid, zero outside it."""

    def __init__(self, values, dt, t0):
        self.values = np.asarray(values, dtype=float)
        self.dt = float(dt)
        self.t0 = float(t0)
        self.span = (len(self.values) - 1) * self.dt

        # Pad with a zero so that the last interval interpolates without a bounds test
        self.padded = np.append(self.values, 0.0)

    def __call__(self, tau):
        """Linear interpolation at times tau after the launch, zero outside the grid."""
        position = (np.asarray(tau, dtype=float) - self.t0) / self.dt
        inside = (position >= 0) & (position <= len(self.values) - 1)
        position = np.where(inside, position, 0.0)
        index = np.minimum(position.astype(np.int64), len(self.values) - 1)
        fraction = position - index
        value = self.padded[index] * (1 - fraction) + self.padded[index + 1] * fraction
        return np.where(inside, value, 0.0)

    def cursor_count(self, period):
        return int(np.ceil(self.span / period)) + 2

    def cursors(self, phase, period):
        """Samples at phase + j * period for every j that reaches the grid, with those j."""
        first = int(np.ceil((self.t0 - phase) / period))
        last = int(np.floor((self.t0 + self.span - phase) / period))
        offsets = np.arange(first, last + 1)
        return self(phase + offsets * period), offsets


def superpose(pulse, symbols, times, period, delay=0.0):
    """Sum of symbols[k] * pulse(t - k * period - delay) at the given times, symbols before 0 idle."""
    symbols = np.asarray(symbols, dtype=float)
    times = np.asarray(times, dtype=float)
    total = np.zeros_like(times)
    for k in np.nonzero(symbols)[0]:
        start = k * period + delay + pulse.t0
        inside = (times >= start) & (times <= start + pulse.span)
        total[inside] += symbols[k] * pulse(times[inside] - k * period - delay)
    return total


def slicer_decisions(params, victim_bits, aggressor_bits, pi_code, code, slicer, xtalk_gain=1.0):
    """Noiseless decisions of one slicer in time, bits launched k UI after time 0, at a PI code and DAC code.

    The slicer decides once a clock period at its edge from the PI table, on the responses seen
    through its own window, against its offset plus its code's threshold. Returns the index of
    the bit each decision belongs to (the bit with the largest cursor at the edge) and the
    decisions, for every period whose bit lies in the sequence.
    """
    ui = params.ui
    seen_victim, seen_fext = params.windowed(slicer)
    victim = Pulse(seen_victim, params.pulse_dt, params.pulse_t0)
    fext = Pulse(seen_fext, params.pulse_dt, params.pulse_t0)
    table = params.sample_even_s if slicer in ("d0", "e0") else params.sample_odd_s
    instant = float(table[pi_code])
    phase = instant % ui
    values, lags = victim.cursors(phase, ui)
    main = int(lags[int(np.argmax(values))])

    count = len(victim_bits)
    times = instant + params.clock_period * np.arange(int(np.ceil((count + main + 2) * ui / params.clock_period)) + 1)
    bits = np.round((times - phase) / ui).astype(int) - main
    keep = (bits >= 0) & (bits < count)
    times, bits = times[keep], bits[keep]
    samples = superpose(victim, 2.0 * np.asarray(victim_bits, dtype=float) - 1.0, times, ui)
    samples += xtalk_gain * superpose(fext, 2.0 * np.asarray(aggressor_bits, dtype=float) - 1.0, times, ui)
    limit = params.slicer_offsets_v[slicer] + params.threshold_v(code)
    return bits, samples > limit


def ones_on_sent_ones(bits, decisions, sent, first=0, last=None):
    """Share of 1s that a slicer read on the sent 1s among the bits first..last, and the count compared."""
    sent = np.asarray(sent)
    last = len(sent) if last is None else last
    bits = np.asarray(bits)
    decisions = np.asarray(decisions, dtype=bool)
    chosen = (bits >= first) & (bits < last)
    chosen &= sent[np.clip(bits, 0, len(sent) - 1)] == 1
    compared = int(np.count_nonzero(chosen))
    if not compared:
        raise ValueError("no sent 1 among the bits compared")
    return float(np.count_nonzero(decisions[chosen]) / compared), compared


def cursor_table(victim, fext, period, count, rows):
    """Cursors of both responses at each phase of a bit period, by phase, then lag (oldest first), then response.

    Row r, lag l holds pulse(t0 + (r / rows + l) * period), with l running from count - 1 down
    to 0, so that a flattened row lines up with the flattened slice of the bit history that
    ends at the newest bit.
    """
    phase = victim.t0 + (np.arange(rows)[:, None] / rows + np.arange(count)[None, ::-1]) * period
    return np.stack((victim(phase), fext(phase)), axis=2), rows


def threshold_table(params):
    """DAC threshold of each signed code -127..127, NaN where the law was not measured."""
    codes = np.arange(-LARGEST_CODE, LARGEST_CODE + 1)
    table = np.interp(codes, params.dac_codes, params.dac_thresholds_v)
    table[(codes < params.dac_codes[0]) | (codes > params.dac_codes[-1])] = np.nan
    return table


def eye_margin(victim, fext, phase, period, sequence, xtalk_gain=1.0, threshold=0.0):
    """Least distance of a noiseless sample from the threshold over a periodic sequence.

    The bit decided is the one with the largest cursor at this phase, and the aggressor
    adds its peak distortion.
    """
    cursors, offsets = victim.cursors(phase, period)
    if not len(cursors):
        return -np.inf
    main = int(np.argmax(cursors))
    symbols = 2.0 * np.asarray(sequence, dtype=float) - 1.0
    count = len(symbols)
    alignment = (np.arange(count)[:, None] - offsets[None, :]) % count
    samples = symbols[alignment] @ cursors
    decided = symbols[(np.arange(count) - offsets[main]) % count]
    margin = np.min(decided * (samples - threshold))
    if fext is not None:
        coupled, _ = fext.cursors(phase, period)
        margin -= xtalk_gain * np.sum(np.abs(coupled))
    return float(margin)


class LaneModel:
    """Slicer decisions in time for the logic's bench, one clk250 cycle a call.

    The slicer input is

        y(t) = sum_k b_k p(t - k T) + g sum_j a_j f(t - j T) + n

    with b and a the victim's and aggressor's symbols (+-1, or 0 while the far end is
    idle), p and f the victim and FEXT symbol responses seen through the slicer's own
    sensitivity window, g the coupling gain, n Gaussian noise of noise_rms_v and T the far
    end's bit period, UI (1 - ppm 1e-6). A slicer reads 1 when y exceeds its offset plus the
    DAC threshold of its code, at its clock edge from the PI table plus Gaussian random jitter.

    The aggressor's driver launches its bits at the same instants as the victim's, as the
    two bench drivers do in the transistor lane. With `noise` False the model drops both
    the voltage noise and the random jitter.
    """

    def __init__(self, params, seed=1, ppm=0.0, aggressor=True, noise=True, stuck=None,
                 xtalk_gain=1.0, code_latency=2):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.ppm = float(ppm)
        self.aggressor = bool(aggressor)
        self.noise = bool(noise)
        self.stuck = dict(stuck or {})
        unknown = [name for name in self.stuck if name not in SLICERS]
        if unknown or any(value not in (0, 1) for value in self.stuck.values()):
            raise ValueError(f"stuck must map slicers {SLICERS} to 0 or 1, got {stuck!r}")
        self.xtalk_gain = float(xtalk_gain)
        if int(code_latency) != code_latency or code_latency < 0:
            raise ValueError(f"code_latency must be a whole number of cycles, got {code_latency!r}")
        self.code_latency = int(code_latency)
        self.far_end_idle = False

        # Clocks
        self.ui = params.ui
        self.clock_period = params.clock_period
        self.bit_period = params.ui * (1 - self.ppm * 1e-6)
        self.even = np.asarray(params.sample_even_s)
        self.odd = np.asarray(params.sample_odd_s)

        # Responses through each slicer's window and their cursor tables, the aggressor's scaled by its gain
        self.victim = Pulse(params.pulse, params.pulse_dt, params.pulse_t0)
        self.seen = {name: tuple(Pulse(values, params.pulse_dt, params.pulse_t0) for values in params.windowed(name))
                     for name in SLICERS}
        self.cursor_count = self.victim.cursor_count(self.bit_period)
        self.tables = {False: {}, True: {}}
        for name, (victim, fext) in self.seen.items():
            table, self.rows = cursor_table(victim, fext, self.bit_period, self.cursor_count, rows=TABLE_ROWS)
            table[:, :, 1] *= self.xtalk_gain if self.aggressor else 0.0

            # Scale the FEXT with the victim while the switch is closed, because the aggressor's far-end
            # crosstalk reaches the pads along the victim's own line and is shorted with it
            self.tables[False][name] = table.reshape(self.rows, -1)
            self.tables[True][name] = (table * params.cal_leak).reshape(self.rows, -1)
        self.row_scale = self.rows / self.bit_period

        # Symbol history of (victim, aggressor), indexed by bit number plus the cursor count
        self.history = np.zeros((1 << 16, 2))
        self.next_bit = 0
        victim = prbs(7, 127)
        aggressor = prbs(9, 511, seed=int(self.rng.integers(1, 512)))
        self.victim_bits = victim.tolist() * 2
        self.victim_tiles = np.tile(2.0 * victim - 1.0, 2)
        self.aggressor_tiles = np.tile(2.0 * aggressor - 1.0, 2)
        self.victim_sequence = victim
        self.victim_count = 0
        self.sent = []
        self.windows = self._windows()

        # Thresholds and offsets
        self.thresholds = threshold_table(params)
        self.offsets = dict(params.slicer_offsets_v)
        self.limits = None
        self.limit_codes = None

        # Register pipeline and the applied state
        self.pending = collections.deque()
        self.applied = (0, {name: 0 for name in SLICERS}, False)
        self.pi_code = 0
        self.phase = float(self.even[0])
        self.offsets_in_cycle = self._offsets_in_cycle(0)
        self.cycle_count = 0
        self.sampling_code_history = []
        self.noise_scale = np.concatenate((np.full(2 * PERIODS_PER_CYCLE, params.rj_ui_rms * self.ui),
                                           np.full(2 * PERIODS_PER_CYCLE, params.noise_rms_v)))
        self.draws = []

    def _draw(self):
        """Jitter of the eight instants, then noise of the eight samples, drawn in blocks of cycles."""
        if not self.draws:
            block = self.rng.standard_normal((NOISE_BLOCK, 4 * PERIODS_PER_CYCLE)) * self.noise_scale
            self.draws = block.tolist()[::-1]
        return self.draws.pop()

    def _offsets_in_cycle(self, code):
        odd = float(np.mod(self.odd[code] - self.even[code], self.clock_period))
        even = [period * self.clock_period for period in range(PERIODS_PER_CYCLE)]
        return even + [value + odd for value in even]

    def _apply_pi(self, code):
        if not 0 <= code < CODE_COUNT:
            raise ValueError(f"PI code {code} outside 0..{CODE_COUNT - 1}")
        if code != self.pi_code:
            # Unwrap the table so that a step through the wrap moves the clock by one step
            self.phase += float(wrap(self.even[code] - self.even[self.pi_code], self.clock_period))
            self.pi_code = code
            self.offsets_in_cycle = self._offsets_in_cycle(code)

    def _fill(self, last_bit):
        """Launch bits up to last_bit; an idle far end drives 0 V and its PRBS waits."""
        first = self.next_bit
        if last_bit < first:
            return
        count = last_bit + 1 - first
        while last_bit + self.cursor_count >= len(self.history):
            self.history = np.concatenate((self.history, np.zeros_like(self.history)))
            self.windows = self._windows()
        rows = slice(first + self.cursor_count, last_bit + 1 + self.cursor_count)
        if self.far_end_idle:
            self.history[rows, 0] = 0.0
        else:
            start = self.victim_count % 127
            if count <= 127:
                self.history[rows, 0] = self.victim_tiles[start:start + count]
                self.sent.extend(self.victim_bits[start:start + count])
            else:
                picked = np.arange(start, start + count) % 127
                self.history[rows, 0] = self.victim_tiles[picked]
                self.sent.extend(self.victim_sequence[picked].tolist())
            self.victim_count += count
        start = first % 511
        if count <= 511:
            self.history[rows, 1] = self.aggressor_tiles[start:start + count]
        else:
            self.history[rows, 1] = self.aggressor_tiles[np.arange(start, start + count) % 511]
        self.next_bit = last_bit + 1

    def _windows(self):
        """Read-only view whose row j is the flattened history rows j .. j + cursor_count - 1."""
        flat = self.history.reshape(-1)
        return np.lib.stride_tricks.as_strided(
            flat, shape=(len(self.history) - self.cursor_count + 1, 2 * self.cursor_count),
            strides=(2 * flat.itemsize, flat.itemsize), writeable=False)

    def _samples(self, times, cal_short):
        """Noiseless input that each slicer decides on, the even times for d0 and e0, the odd for d1 and e1.

        A cycle holds only eight samples, so the instants are placed with plain floats,
        which cost less here than array expressions.
        """
        origin = self.victim.t0
        scale = self.row_scale
        places = [divmod(math.floor((t - origin) * scale + 0.5), self.rows) for t in times]
        newest = [place[0] + 1 for place in places]
        self._fill(max(newest) - 1)

        # History row k + cursor_count holds bit k, so the window from row newest + 1 ends at the newest bit
        rows = [place[1] for place in places]
        histories = self.windows[newest]
        tables = self.tables[cal_short]
        even, odd = rows[:PERIODS_PER_CYCLE], rows[PERIODS_PER_CYCLE:]
        half = PERIODS_PER_CYCLE
        return {
            "d0": np.einsum("ij,ij->i", tables["d0"][even], histories[:half]).tolist(),
            "e0": np.einsum("ij,ij->i", tables["e0"][even], histories[:half]).tolist(),
            "d1": np.einsum("ij,ij->i", tables["d1"][odd], histories[half:]).tolist(),
            "e1": np.einsum("ij,ij->i", tables["e1"][odd], histories[half:]).tolist(),
        }

    def _limits(self, codes):
        """Decision threshold of each demux bit in slicer order d0, e0, d1, e1."""
        key = tuple(codes[name] for name in SLICERS)
        if key != self.limit_codes:
            limits = []
            for name in SLICERS:
                threshold = self.thresholds[codes[name] + LARGEST_CODE]
                if threshold != threshold:
                    raise ParameterError(f"{name} code {codes[name]} lies outside the measured DAC law")
                limits.append(self.offsets[name] + threshold)
            self.limits = dict(zip(SLICERS, limits))
            self.limit_codes = key
        return self.limits

    def cycle(self, pi_code, dac_codes, cal_short):
        """One clk250 cycle (8 UI): apply codes given code_latency calls ago, return demux words."""
        codes = {name: int(dac_codes[name]) for name in SLICERS}
        if max(codes.values()) > LARGEST_CODE or min(codes.values()) < -LARGEST_CODE:
            raise ValueError(f"DAC codes {codes} outside -127..127")
        self.pending.append((int(pi_code), codes, bool(cal_short)))
        if len(self.pending) > self.code_latency:
            self.applied = self.pending.popleft()
        pi, codes, short = self.applied
        self._apply_pi(pi)
        self.sampling_code_history.append(pi)

        # Sampling instants of the four clock periods, even then odd, with random jitter
        start = self.cycle_count * PERIODS_PER_CYCLE * self.clock_period + self.phase
        times = [start + offset for offset in self.offsets_in_cycle]
        if self.noise:
            draws = self._draw()
            times = [t + jitter for t, jitter in zip(times, draws)]
            samples = self._samples(times, short)
            noise = draws[2 * PERIODS_PER_CYCLE:]
            for name, first in (("d0", 0), ("e0", 0), ("d1", PERIODS_PER_CYCLE), ("e1", PERIODS_PER_CYCLE)):
                samples[name] = [v + n for v, n in zip(samples[name], noise[first:first + PERIODS_PER_CYCLE])]
        else:
            samples = self._samples(times, short)
        self.cycle_count += 1

        # Slice each slicer's own samples
        limits = self._limits(codes)
        words = {}
        for name in SLICERS:
            limit = limits[name]
            words[name] = [1 if v > limit else 0 for v in samples[name]]
        for name, value in self.stuck.items():
            words[name] = [value] * PERIODS_PER_CYCLE
        return words

    def instant(self, code, odd=False):
        """Absolute sampling instant of a PI code in the current clock period."""
        base = self.cycle_count * PERIODS_PER_CYCLE * self.clock_period + self.phase
        base += float(wrap(self.even[code] - self.even[self.pi_code], self.clock_period))
        if odd:
            base += float(np.mod(self.odd[code] - self.even[code], self.clock_period))
        return base

    def eye_margins(self):
        """Noiseless PRBS7 eye margin at threshold 0 for every code, even (d0) and odd (d1)."""
        margins = {}
        for label, odd, name in (("even", False, "d0"), ("odd", True, "d1")):
            victim, fext = self.seen[name]
            fext = fext if self.aggressor else None
            margins[label] = np.array([
                eye_margin(victim, fext, self.instant(code, odd) % self.bit_period, self.bit_period,
                           self.victim_sequence, self.xtalk_gain)
                for code in range(CODE_COUNT)])
        return margins

    def eye_centre_codes(self, near=None):
        """Code at the middle of each phase's open eye, the one nearest `near` (the applied code by default).

        The codes cover two UI, so each phase has two centres about 64 codes apart.
        """
        near = self.pi_code if near is None else int(near)
        centres = {}
        for label, margin in self.eye_margins().items():
            found = open_centres(margin)
            if not found:
                raise RuntimeError(f"the model's {label} eye has no open run of codes")
            distance = [abs(wrap(centre - near, CODE_COUNT)) for centre in found]
            centres[label] = int(round(found[int(np.argmin(distance))])) % CODE_COUNT
        return centres


def open_centres(margin):
    """Middles of the runs of positive margin on a circular code axis, edges interpolated."""
    margin = np.asarray(margin, dtype=float)
    count = len(margin)
    if np.all(margin > 0) or not np.any(margin > 0):
        return []
    centres = []
    for start in range(count):
        if margin[start] > 0 and margin[start - 1] <= 0:
            end = start
            while margin[(end + 1) % count] > 0:
                end += 1
            before, first = margin[start - 1], margin[start]
            rise = start - 1 + (-before) / (first - before)
            last, after = margin[end % count], margin[(end + 1) % count]
            fall = end + last / (last - after)
            centres.append(((rise + fall) / 2) % count)
    return centres
