"""DEVIS model and lane benches"""

import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import drivers  # noqa: E402
from channel.prbs import prbs  # noqa: E402
from devis import blocks, measure  # noqa: E402
from devis.blocks import SLICERS, START, UI, WORD_PINS, crossings  # noqa: E402

BIT_RATE = 1 / UI
PAD_LIMIT = 5e-3
PRBS_BITS = 200
TAIL = 6e-9
SETTLE_WORDS = 3
DUTY_LOOP_SETTLE = 50e-9
MAX_LATENCY = 48

# Half-rate bits that may pass before the clock path starts
MAX_LEAD = 16

BER = 1e-12

# Plus 6 dB of aggressor coupling
XTALK_GAIN = 2.0

# The model's share of 1s on sent 1s is counted over these bits, past the channel's start and
# clear of the bits that follow the sequence
SHARE_FIRST_BIT = 24
SHARE_LAST_BITS = 8


def say(text):
    print(f"[lane] {text}", flush=True)


def cpu_seconds():
    """CPU time of this process and every simulation, bring-up and model run it started."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


# Model bench

def run_model(setup, bench):
    """Block runs, model parameters, logic bring-up on the model and the statistical eye."""
    from devis.stateye import ctle_eye_from_bits, statistical_eye, xtalk_stretch_decades
    from tb.bringup import run_bringup

    fields, block_figures = blocks.measure_blocks(setup)
    for name, value in block_figures.items():
        figure(name, value, 3)

    # Save the parameters that the logic and the eye use
    generator = (f"python3 devis/lane.py {bench} at corner {setup.corner}, from its block runs; "
                 "make model-case copies the typical file to tests/cases/model_typ.json")
    params = blocks.link_parameters(fields, generator)
    path = params.save(setup.folder / "parameters.json")
    say(f"model parameters in {path}")

    # Bring the logic up on the model
    say("logic bring-up on the model")
    began = cpu_seconds()
    result = run_bringup(path, setup.folder / "bringup", seed=1, keep_failed=True)
    say(f"bring-up: PI code {result['pi_code']}, codes {result['codes']}, dlev {result['dlev']}, "
        f"{result['bits_checked']} bits checked, {cpu_seconds() - began:.0f} s of CPU")

    # Judge a failed bring-up at the phase where the logic stopped, which is where the lane samples
    if not result["reached_run"]:
        say(f"bring-up did not reach RUN ({result['reason']}); the eye is judged where the logic stopped")
    print(f"bringup_reached_run = {int(result['reached_run'])}")

    # Judge the statistical eye at the codes the logic reached
    eye = statistical_eye(params, result["even_code"], result["odd_code"], ber=BER)
    loud = xtalk_stretch_decades(params, result["even_code"], result["odd_code"], gain=XTALK_GAIN)
    bits, aggressor = prbs(7, PRBS_BITS), prbs(9, PRBS_BITS)
    height_mv, width_ui = ctle_eye_from_bits(params, bits, aggressor)

    figure("open_early_ui", eye.open_early_ui)
    figure("open_late_ui", eye.open_late_ui)
    figure("rj_ui_rms", eye.rj_ui_rms)
    figure("dj_ui", eye.dj_ui)
    figure("log10_ber_at_centre", eye.log10_ber_at_centre, 2)
    figure("xtalk6_ber_decades", loud, 2)
    figure("model_ctle_eye_height_mv", height_mv, 2)
    figure("model_ctle_eye_width_ui", width_ui)
    print(f"pi_code = {result['pi_code']}")
    print(f"even_code = {result['even_code']}")
    print(f"odd_code = {result['odd_code']}")
    print(f"dlev = {result['dlev']}")
    for slicer in SLICERS:
        print(f"{slicer}_code = {result['codes'][slicer]}")
    return params, result


# Lane with PRBS7 and the aggressor

def logic_codes(result):
    """PI code and signed DAC codes exactly as the logic drives them at the end of bring-up."""
    pi_code = result["pi_code"]
    codes = result["codes"]
    if sorted(codes) != sorted(SLICERS):
        raise RuntimeError(f"bring-up gave codes for {sorted(codes)}, not {SLICERS}")
    for value in [pi_code] + list(codes.values()):
        if isinstance(value, bool) or not isinstance(value, int):
            raise RuntimeError(f"bring-up gave a code that is not an integer: {value!r}")
    if not 0 <= pi_code < blocks.CODE_COUNT or any(not -127 <= c <= 127 for c in codes.values()):
        raise RuntimeError(f"bring-up gave codes out of range: {pi_code}, {codes}")
    return pi_code, dict(codes)


def run_prbs(setup, pi_code, dac_codes, bits, aggressor):
    lines = setup.preamble("lane with PRBS7 and PRBS9 aggressor")
    lines += blocks.channel_lines(drivers.driver_lines("vic", "vin_p", "vin_n", bits, ui=UI, start=START),
                                  drivers.driver_lines("agg", "ain_p", "ain_n", aggressor, ui=UI, start=START))
    lines += blocks.supply_lines() + blocks.clock_sources()
    lines += blocks.static_pins(blocks.code_levels(pi_code, dac_codes), "s")
    lines += blocks.lane_instance()
    lines += blocks.duty_loop_start("xlane.xclocks.xclkbuf")
    lines += blocks.reset_start([f"xlane.{blocks.LANE_SLICERS[s]}" for s in SLICERS], setup.vdd)
    stop = START + len(bits) * UI + TAIL
    vectors = ["v(rxp)", "v(rxn)", "v(xlane.ctlep)", "v(xlane.ctlen)", "v(clk250)", "i(vlane)",
               "v(xlane.clk)", "v(xlane.clkb)"] + [f"v({pin})" for pin in WORD_PINS]
    return blocks.run_deck(setup, "prbs", lines, vectors, stop, 5e-12, blocks.LONGEST_STEP)


def words(setup, waves):
    """Each demultiplexer's bits, read at clk250's rising edges, oldest first."""
    t = waves["time"]
    edges = crossings(t, waves["v(clk250)"], setup.vdd / 2)
    streams = {}
    for slicer in SLICERS:
        samples = [np.interp(edges, t, waves[f"v({slicer}q{k})"]) > setup.vdd / 2 for k in range(4)]
        streams[slicer] = np.stack(samples, axis=1).reshape(-1).astype(np.uint8)
    return streams, edges


def compare_stream(sent, stream, settle):
    """Compare a slicer's stream with its half of the bits, allowing its first bits to be lost.

    The clock path starts some nanoseconds into the run, so a stream can begin after the first
    bits sent. Returns compare_bits' result at the count of leading bits never sampled that gives
    the fewest errors, the smallest count among equals, with that count added.
    """
    best = None
    for lead in range(MAX_LEAD + 1):
        result = measure.compare_bits(sent[lead:], stream, MAX_LATENCY, settle=settle)
        if best is None or result["bit_errors"] < best["bit_errors"]:
            best = dict(result, lead=lead)
    return best


def error_slicer_check(sent, stream, latency, settle):
    """Error-slicer decisions against the data they sample, at the data stream's latency.

    Returns the count of 1s read on sent 0s, the 0s compared, and the 1s read and the 1s compared.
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
    return (int(np.count_nonzero(read[zeros])), int(np.count_nonzero(zeros)),
            int(np.count_nonzero(read[~zeros])), int(np.count_nonzero(~zeros)))


def even_odd_error(t, clk, clkb, vdd, after):
    """Worst distance of each clkb rising edge from half a clock period after the clk rising edge before it."""
    even = crossings(t, clk, vdd / 2)
    odd = crossings(t, clkb, vdd / 2)
    even = even[even > after]
    worst = None
    for edge in even:
        following = odd[(odd > edge) & (odd < edge + blocks.CLOCK_PERIOD)]
        if not len(following):
            continue
        error = abs(following[0] - edge - UI)
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise ValueError("no clk edge followed by a clkb edge")
    return float(worst)


def model_shares(params, bits, aggressor, pi_code, dac_codes):
    """The model's share of 1s on sent 1s at each error slicer, from its own decisions in time."""
    from devis.link import ones_on_sent_ones, slicer_decisions

    shares = {}
    for slicer in ("e0", "e1"):
        decided, decisions = slicer_decisions(params, bits, aggressor, pi_code, dac_codes[slicer], slicer)
        shares[slicer], _ = ones_on_sent_ones(decided, decisions, bits, SHARE_FIRST_BIT, len(bits) - SHARE_LAST_BITS)
    return shares


def run_lane(setup, params, result):
    """The transistor lane on the logic's codes, compared with what was sent and with the model."""
    from devis.stateye import ctle_eye_from_bits

    pi_code, dac_codes = logic_codes(result)
    bits = prbs(7, PRBS_BITS)
    aggressor = prbs(9, PRBS_BITS)
    say(f"lane at PI code {pi_code}, DAC codes {dac_codes}")
    waves = run_prbs(setup, pi_code, dac_codes, bits, aggressor)
    t = waves["time"]

    pad = abs(waves["v(rxp)"][0] - waves["v(rxn)"][0])
    figure("pad_offset_mv", pad * 1e3, 3)

    streams, word_edges = words(setup, waves)
    settle = SETTLE_WORDS * 4
    errors, checked, false_ones, ones, sent_ones = 0, 0, 0, 0, 0
    lane_shares = {}

    # The even and odd slicers must carry opposite halves of the bits
    pairs = []
    for even_parity in (0, 1):
        results = [compare_stream(bits[parity::2], streams[data], settle)
                   for data, parity in (("d0", even_parity), ("d1", 1 - even_parity))]
        pairs.append((sum(r["bit_errors"] for r in results), even_parity, results))
    _, even_parity, results = min(pairs, key=lambda pair: pair[0])
    for (data, error), best, parity in zip((("d0", "e0"), ("d1", "e1")), results, (even_parity, 1 - even_parity)):
        sent = bits[parity::2][best["lead"]:]
        errors += best["bit_errors"]
        checked += best["bits_checked"]
        say(f"{data}: {best['bit_errors']} errors in {best['bits_checked']} bits, "
            f"latency {best['latency']}, first {best['lead']} bits never sampled")
        wrong, zeros, read_ones, compared = error_slicer_check(sent, streams[error], best["latency"], settle)
        false_ones += wrong
        ones += read_ones
        sent_ones += compared
        lane_shares[error] = read_ones / compared
        say(f"{error}: {wrong} 1s on {zeros} sent 0s, {read_ones} 1s on {compared} sent 1s")

    # Error slicers in the model on the same bits and codes
    shares = model_shares(params, bits, aggressor, pi_code, dac_codes)
    for error in ("e0", "e1"):
        say(f"{error}: 1s on sent 1s {100 * lane_shares[error]:.1f} % in the lane, {100 * shares[error]:.1f} % in the model")
        figure(f"{error}_lane_ones_pct", 100 * lane_shares[error], 1)
        figure(f"{error}_model_ones_pct", 100 * shares[error], 1)
    share_pp = max(abs(lane_shares[e] - shares[e]) for e in ("e0", "e1")) * 100

    # Eye at the CTLE output, and the margins at the sampling instants applied
    diff = waves["v(xlane.ctlep)"] - waves["v(xlane.ctlen)"]
    first = measure.find_bit_delay(t, diff, bits, UI, (START, START + 6e-9))
    eye = measure.eye(t, diff, bits, UI, first, phases=64, skip=16)
    # Sample the CTLE eye at each data slicer's window centroid after its clock edge
    margins = []
    for clock, slicer in (("v(xlane.clk)", "d0"), ("v(xlane.clkb)", "d1")):
        times = crossings(t, waves[clock], setup.vdd / 2) + params.window_centroid(slicer)
        phase = float(np.median(np.mod(times[times > first + 20 * UI] - first, UI)) / UI)
        margins.append(measure.timing_margin(eye, phase))
    # Judge the spacing once the clock buffer's duty loop has settled from its start-up
    spacing = even_odd_error(t, waves["v(xlane.clk)"], waves["v(xlane.clkb)"], setup.vdd,
                             max(word_edges[SETTLE_WORDS], START + DUTY_LOOP_SETTLE))

    window = (t > START + 20 * UI) & (t < START + len(bits) * UI)
    current = -waves["i(vlane)"]
    energy = measure.energy_per_bit_pj(t[window], current[window] + blocks.IREF, setup.vdd, BIT_RATE,
                                       t[window][0], t[window][-1])

    height_mv = eye["height_max"] * 1e3
    model_mv, _ = ctle_eye_from_bits(params, bits, aggressor)
    if height_mv <= 0:
        raise RuntimeError(f"the transistor CTLE eye is closed ({height_mv:.1f} mV), so the model error is undefined")

    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print("codes_from_logic = 1")
    figure("ctle_eye_height_mv", height_mv, 2)
    figure("ctle_eye_width_ui", eye["width_ui"])
    figure("eye_height_error_pct", abs(model_mv - height_mv) / height_mv * 100, 2)
    figure("error_slicer_ones_pct", 100 * ones / sent_ones, 1)
    figure("error_slicer_share_pp", share_pp, 1)
    print(f"error_slicer_false_ones = {false_ones}")
    figure("even_odd_error_ps", spacing * 1e12, 2)
    figure("energy_pj_per_bit", energy, 3)
    figure("timing_margin_early_ui", min(m[0] for m in margins))
    figure("timing_margin_late_ui", min(m[1] for m in margins))
    return pad


def main(argv):
    benches = ("model", "lane")
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 devis/lane.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    bench = argv[1]
    setup = blocks.Setup()
    params, result = run_model(setup, bench)
    if bench == "model":
        figure("model_cpu_s", cpu_seconds(), 0)
        return 0
    pad = run_lane(setup, params, result)
    figure("lane_cpu_s", cpu_seconds(), 0)
    if pad > PAD_LIMIT:
        say(f"differential pad voltage at time zero is {pad * 1e3:.1f} mV, over {PAD_LIMIT * 1e3:.0f} mV")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
