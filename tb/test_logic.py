"""Logic bench cases"""

import json
import math
import os
import pathlib

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, with_timeout

from devis.link import LaneModel
from devis.parameters import LinkParameters
from tb import registers
from tb.model_driver import SLICERS, ModelDriver, decode_code, read_unsigned

CLOCK_NS = 4
CODES_PER_UI = 64
POLL_CYCLES = 64
EDGE_LIMIT = 16

# Sequencer states
RUN = registers.STATES["RUN"]
TRAIN_ERROR = registers.STATES["TRAIN_ERROR"]
CALIBRATE = registers.STATES["CALIBRATE"]
ALIGN = registers.STATES["ALIGN"]

# Sequencer time-outs, in clk125 cycles, as elaborated. A wait for the end of bring-up is bounded
# by their sum with a quarter more, so a sequencer that reaches neither RUN nor its error state
# within that has hung.
TIMEOUTS = ("SETTLE_CYCLES", "IDLE_TIMEOUT", "CAL_TIMEOUT", "DATA_TIMEOUT", "CENTRE_TIMEOUT", "CHECK_CYCLES")
ATTEMPT_CYCLES = ("LOCK_CYCLES", "SYNC_TIMEOUT", "ALIGN_CYCLES")
LIMIT_MARGIN = 1.25

# Centring tolerance. At the model's typical parameters the noiseless eye at threshold 0 is
# open over about 50 codes of each phase (0.78 UI), 25 codes either side of its centre. A
# centred code within 4 codes (0.0625 UI) of the model's centre keeps at least 21 codes
# (0.33 UI) on its narrower side, which covers the 0.15 UI row with 0.18 UI left for random
# and deterministic jitter, and is twice the centring's own tolerance of 2 codes.
CENTRE_TOLERANCE_CODES = 4

# Offsets planted for the calibration case, and the trim error allowed: the search ends on a
# code, and noise (1.5 mV rms at typical) and the aggressor move a 256-decision vote by about
# a code
PLANTED_OFFSETS_MV = {"d0": 20.0, "e0": -15.0, "d1": 8.0, "e1": -25.0}
TRIM_TOLERANCE_CODES = 2

# Proportional hold
DRIFT_LIMIT_CODES = 2.0
PHASE_WINDOW = 128

# Eye scan grid (codes from the lock point, and DAC codes), dwell in clk125 cycles
SCAN_PHASES = (-32, -16, 0, 16, 32)
SCAN_THRESHOLDS = (-100, 0, 100)
SCAN_DWELL = 32
SCAN_POINT_LIMIT = 4096

CHECK_WORDS = 1024
TRACE_EVERY = 16

# Outputs while reset is asserted: code 0 on every lane pin and the calibration switch open
RESET_VALUES = {"pi_code": 0, "d0_code": 0, "e0_code": 0, "d1_code": 0, "e1_code": 0, "cal_short": 0,
                "word_valid": 0, "train_done": 0, "train_error": 0}


def rtl_value(handle):
    return read_unsigned(handle)


def bringup_limit(dut):
    """clk250 cycles that bound a wait for the end of bring-up."""
    clk125 = sum(rtl_value(getattr(dut, name)) for name in TIMEOUTS)
    clk125 += rtl_value(dut.ALIGN_ATTEMPTS) * sum(rtl_value(getattr(dut, name)) + 2 for name in ATTEMPT_CYCLES)
    return int(2 * LIMIT_MARGIN * clk125)


def longest_sweep_cycles(dut):
    """clk125 cycles of the longest centring sweep, which holds the proportional path from the
    lock point out to the range and back, at the RTL's own centring parameters."""
    centring = dut.centring
    step = rtl_value(centring.STEP)
    reach = rtl_value(centring.RANGE)
    point = 2 * step + rtl_value(centring.SETTLE_WAIT) + rtl_value(centring.DWELL_CYCLES) + 1
    return (reach // step) * point + 2 * reach


def scan_cycles(dut):
    """clk125 cycles that the bench's whole scan holds the loop: out at half a code a cycle, settle, dwell, back."""
    settle = rtl_value(dut.eye_scan.SETTLE_WAIT)
    return 2 * len(SCAN_THRESHOLDS) * sum(4 * abs(phase) + settle + SCAN_DWELL for phase in SCAN_PHASES)


def popcount(value):
    return bin(value).count("1")


def circular_mean(codes, count=128):
    angles = np.asarray(codes, dtype=float) * 2 * np.pi / count
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean * count / (2 * np.pi)) % count


def code_distance(a, b, count=128):
    return abs((a - b + count / 2) % count - count / 2)


def to_signed(value, bits=16):
    return value - (1 << bits) if value >> (bits - 1) else value


class Record:
    """Checks and figures of one case, written where the runner reads them."""

    def __init__(self, name, settings):
        self.name = name
        self.checks = []
        self.figures = {}
        self.extra = {"settings": settings}
        self.log = cocotb.log

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": str(detail)})
        self.log.info("%s %s: %s", "pass" if passed else "FAIL", name, detail)
        return passed

    def figure(self, name, value):
        self.figures[name] = value
        self.log.info("%s = %s", name, value)

    @property
    def passed(self):
        return bool(self.checks) and all(check["passed"] for check in self.checks)

    def write(self):
        path = os.environ.get("DEVIS_CASE_RECORD")
        if path:
            data = {"case": self.name, "checks": self.checks, "figures": self.figures, **self.extra}
            pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def finish(self):
        self.write()
        failed = [check["name"] for check in self.checks if not check["passed"]]
        assert self.checks, "the case made no check"
        assert not failed, f"failed checks: {', '.join(failed)}"


class WordChecker:
    """The bench's own PRBS7 check of the word output, with its word alignment.

    Each word is placed in the sent sequence by its 16 bits. Alignment is the sequence position
    less 16 bits a clk125 cycle, so it stays fixed while no bit slips, through the gaps where
    word_valid is low too.
    """

    def __init__(self, dut, sequence):
        self.sequence = [int(bit) for bit in sequence]
        self.period = len(self.sequence)
        self.windows = {}
        for position in range(self.period):
            value = sum(self.sequence[(position + k) % self.period] << k for k in range(16))
            self.windows[value] = position
        self.dut = dut
        self.words = []
        self.enabled = False

    def expected(self, position):
        return sum(self.sequence[(position + k) % self.period] << k for k in range(16))

    def __call__(self, driver, pi_code, codes, cal_short):
        if not self.enabled:
            return
        # A word is new where clk125 is high at the falling edge of clk250
        if read_unsigned(self.dut.clk125) and read_unsigned(self.dut.word_valid):
            self.words.append((driver.cycle // 2, read_unsigned(self.dut.word)))

    def alignments(self, words):
        return [(self.windows[value] - 16 * index) % self.period for index, value in words if value in self.windows]

    def judge(self, words):
        """Return (alignment, bit errors, bits) of a run of words, alignment None when none matches."""
        found = self.alignments(words)
        if not found:
            return None, 16 * len(words), 16 * len(words)
        alignment = max(set(found), key=found.count)
        errors = sum(popcount(value ^ self.expected((alignment + 16 * index) % self.period)) for index, value in words)
        return alignment, errors, 16 * len(words)


class PhaseProbe:
    """Sampling phase in the far end's bit frame, for drift while a path is held."""

    def __init__(self, lane):
        self.lane = lane
        self.values = []
        self.enabled = False

    def __call__(self, driver, pi_code, codes, cal_short):
        if self.enabled:
            lane = self.lane
            self.values.append(lane.instant(lane.pi_code) / lane.bit_period - 8 * lane.cycle_count)

    def window(self, first, count=PHASE_WINDOW):
        return float(np.mean(self.values[first:first + count]))


class TraceRecorder:
    """pi_code, dlev and the four trims every few cycles, read from the signals level and trims inside the logic."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []

    def __call__(self, driver, pi_code, codes, cal_short):
        if driver.cycle % TRACE_EVERY:
            return
        level = read_unsigned(self.dut.level)
        trims = read_unsigned(self.dut.trims)
        row = [driver.cycle, pi_code, level >> 3]
        row += [to_signed((trims >> (8 * k)) & 0xFF, 8) for k in range(4)]
        self.rows.append(tuple(row))


class Bench:
    """The logic around a LaneModel: clock, reset, register port and bounded waits."""

    def __init__(self, dut, record, seed=None, **model_options):
        self.dut = dut
        self.record = record
        path = os.environ.get("DEVIS_MODEL_PARAMETERS")
        if not path:
            raise RuntimeError("DEVIS_MODEL_PARAMETERS is not set")
        self.params = LinkParameters.load(path)
        seed = int(os.environ.get("DEVIS_SEED", "1")) if seed is None else seed
        self.lane = LaneModel(self.params, seed=seed, **model_options)
        self.driver = ModelDriver(dut, self.lane)
        self.checker = WordChecker(dut, self.lane.victim_sequence)
        self.probe = PhaseProbe(self.lane)
        self.driver.hooks += [self.checker, self.probe]
        self.mm_lock_code = None
        self.mm_lock_margins = None
        self.state_entered = {}

    async def start(self):
        dut = self.dut
        Clock(dut.clk250, CLOCK_NS, unit="ns", impl="gpi").start()
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wr.value = 0
        dut.reg_wdata.value = 0
        self.driver.set_far_end(False)
        await Timer(3 * CLOCK_NS, "ns")
        self.driver.start()
        await Timer(5 * CLOCK_NS, "ns")
        dut.rst_n.value = 1

    async def reset(self, cycles=8):
        """Assert reset asynchronously, check the outputs, release it, and restart the partner."""
        dut = self.dut
        await Timer(CLOCK_NS // 4, "ns")
        dut.rst_n.value = 0
        await Timer(CLOCK_NS // 4, "ns")
        outputs = {name: read_unsigned(getattr(dut, name)) for name in RESET_VALUES}
        self.driver.calibrated = False
        self.driver.set_far_end(False)
        await Timer(cycles * CLOCK_NS, "ns")
        dut.rst_n.value = 1
        self.state_entered = {}
        self.mm_lock_code = None
        return outputs

    # Register port in the clk125 domain
    async def edge(self, trigger):
        # Bound each edge too, so that a stopped clk125 fails the case instead of hanging it
        await with_timeout(trigger, EDGE_LIMIT * CLOCK_NS, "ns")

    async def read(self, name):
        dut = self.dut
        await self.edge(FallingEdge(dut.clk125))
        dut.reg_addr.value = registers.ADDRESSES[name]
        dut.reg_wr.value = 0
        await self.edge(RisingEdge(dut.clk125))
        await self.edge(FallingEdge(dut.clk125))
        return read_unsigned(dut.reg_rdata)

    async def write(self, name, value):
        dut = self.dut
        await self.edge(FallingEdge(dut.clk125))
        dut.reg_addr.value = registers.ADDRESSES[name]
        dut.reg_wdata.value = value & 0xFFFF
        dut.reg_wr.value = 1
        await self.edge(FallingEdge(dut.clk125))
        dut.reg_wr.value = 0

    async def status(self):
        value = await self.read("STATUS")
        return {field: (value >> low) & ((1 << width) - 1) for field, (low, width) in registers.STATUS_FIELDS.items()}

    async def trims(self):
        return {name: to_signed(await self.read(f"TRIM_{name.upper()}")) for name in SLICERS}

    async def run_cycles(self, cycles):
        await Timer(cycles * CLOCK_NS, "ns")

    def state(self):
        return read_unsigned(self.dut.state)

    async def wait_for_end(self, limit=None):
        """Poll until RUN or the error state; return the cycles taken, or None when the bound runs out."""
        limit = bringup_limit(self.dut) if limit is None else limit
        began = self.driver.cycle
        while self.driver.cycle - began < limit:
            await self.run_cycles(POLL_CYCLES)
            state = self.state()
            if state not in self.state_entered:
                self.state_entered[state] = self.driver.cycle
            if state >= ALIGN and self.mm_lock_code is None and state != TRAIN_ERROR:
                self.note_mm_lock()
            if state in (RUN, TRAIN_ERROR):
                return self.driver.cycle - began
        return None

    def note_mm_lock(self):
        """Keep the Mueller-Muller lock point before centring, with the model's margins there."""
        # Average only 16 cycles, over which the code moves about 2 codes at 300 ppm
        self.mm_lock_code = circular_mean(self.lane.sampling_code_history[-16:])
        margins = self.lane.eye_margins()
        code = int(round(self.mm_lock_code)) % 128
        self.mm_lock_margins = {label: float(values[code]) for label, values in margins.items()}

    async def bring_up(self):
        """Run the sequencer from reset to its end; check that it reached RUN."""
        record = self.record
        cycles = await self.wait_for_end()
        state = self.state()
        self.check_mm_lock()
        if cycles is not None:
            record.figure("bringup_cycles", cycles)
        if not record.check("bringup_ended", cycles is not None,
                            f"state {state} after {bringup_limit(self.dut)} cycles" if cycles is None else f"{cycles} clk250 cycles"):
            return False
        flags = await self.read("CAL_FLAGS")
        failed_state = await self.read("FAILED_STATE")
        record.figure("cal_flags", flags)
        return record.check("reached_run", state == RUN,
                            f"state {state}, failed in state {failed_state}, cal flags {flags:#x}")

    def check_mm_lock(self):
        """The Mueller-Muller loop must lock inside the model's open eye, on both phases."""
        if self.mm_lock_code is None:
            return self.record.check("mm_lock_in_eye", False, "the loop never reached ALIGN")
        margins = self.mm_lock_margins
        detail = (f"lock code {self.mm_lock_code:.1f}, model margin even {1e3 * margins['even']:.1f} mV, "
                  f"odd {1e3 * margins['odd']:.1f} mV")
        self.record.figure("mm_lock_code", round(self.mm_lock_code, 1))
        return self.record.check("mm_lock_in_eye", min(margins.values()) > 0, detail)

    async def check_prbs(self, label, words=CHECK_WORDS):
        """Count PRBS errors with the logic's checker and the bench's own over a run of words."""
        record = self.record
        await self.write("CONTROL", registers.CONTROL_BITS["prbs_clear"])
        self.checker.words = []
        self.checker.enabled = True
        await self.run_cycles(2 * words)
        self.checker.enabled = False
        errors = await self.read("PRBS_ERRORS")
        low = await self.read("PRBS_BITS_LOW")
        high = await self.read("PRBS_BITS_HIGH")
        bits = (high << 16) | low
        alignment, bench_errors, bench_bits = self.checker.judge(self.checker.words)
        alignments = set(self.checker.alignments(self.checker.words))
        record.figure(f"{label}_prbs_errors", errors)
        record.figure(f"{label}_prbs_bits", bits)
        record.figure(f"{label}_bench_errors", bench_errors)
        record.check(f"{label}_logic_counts_bits", bits >= 16 * (words - 8), f"{bits} bits counted in {words} words")
        record.check(f"{label}_zero_errors", errors == 0 and bench_errors == 0 and bench_bits > 0,
                     f"logic {errors} in {bits} bits, bench {bench_errors} in {bench_bits} bits")
        record.check(f"{label}_alignment_steady", alignment is not None and len(alignments) == 1,
                     f"alignments seen {sorted(alignments)}")
        return alignment, errors, bits

    async def final_codes(self):
        dut = self.dut
        await self.edge(FallingEdge(dut.clk250))
        return {name: decode_code(read_unsigned(getattr(dut, f"{name}_code"))) for name in SLICERS}

    async def centred_codes(self):
        """Each phase's centred code: the lock point plus the middle of the edges that centring found."""
        lock = circular_mean(self.lane.sampling_code_history[-4 * POLL_CYCLES:])
        even = await self.read("EDGES_EVEN")
        odd = await self.read("EDGES_ODD")
        edges = {"even": (to_signed(even & 0xFF, 8), to_signed(even >> 8, 8)),
                 "odd": (to_signed(odd & 0xFF, 8), to_signed(odd >> 8, 8))}
        centres = {label: (lock + (early + late) / 2) % 128 for label, (early, late) in edges.items()}
        return lock, edges, centres


def case_settings(**model):
    return {"rtl": json.loads(os.environ.get("DEVIS_RTL_PARAMETERS", "{}")), "model": model}


async def prepare(dut, name, **model):
    record = Record(name, case_settings(**model))
    bench = Bench(dut, record, **model)
    await bench.start()
    return bench, record


async def lock_and_check(dut, name, ppm):
    """Bring-up at a frequency offset, then zero PRBS errors over a run."""
    bench, record = await prepare(dut, name, ppm=ppm)
    try:
        if await bench.bring_up():
            await bench.check_prbs("run")
    finally:
        record.finish()


# Cases
@cocotb.test()
async def bringup(dut):
    """Whole bring-up, then 1,024 words of PRBS7 with zero errors.

    Model: seed 1, 0 ppm, aggressor and noise on. RTL: the bench's short settling wait and
    time-outs (tb/run.py), bounded by their sum.
    """
    bench, record = await prepare(dut, "bringup", ppm=0.0)
    try:
        if await bench.bring_up():
            flags = await bench.read("CAL_FLAGS")
            record.check("no_cal_flags", flags == 0, f"cal flags {flags:#x}")
            await bench.check_prbs("run")
    finally:
        record.finish()


async def calibration_fails(dut, name, stuck=None, sending=False):
    """Calibration that can't succeed must end flagged within the time-outs, never hang."""
    bench, record = await prepare(dut, name, stuck=stuck)
    if sending:
        # Keep the idle pin raised while the partner sends, so the vote sees live data
        bench.lane.far_end_idle = False
    old = {name: 0 for name in SLICERS}
    try:
        cycles = await bench.wait_for_end()
        state = bench.state()
        ended = record.check("ended", cycles is not None and state in (RUN, TRAIN_ERROR),
                             f"state {state} after {cycles if cycles is not None else bringup_limit(dut)} cycles")
        entered = bench.state_entered.get(CALIBRATE)
        flags = await bench.read("CAL_FLAGS")
        trims = await bench.trims()
        record.figure("cal_flags", flags)
        record.figure("final_state", state)
        if state == TRAIN_ERROR:
            record.figure("failed_state", await bench.read("FAILED_STATE"))
        flagged = record.check("flagged", flags != 0, f"cal flags {flags:#x}")
        if stuck:
            for slicer in stuck:
                bit = registers.CAL_FLAG_BITS[f"stuck_{slicer}"]
                record.check(f"{slicer}_stuck_flagged", flags >> bit & 1, f"cal flags {flags:#x}")
                record.check(f"{slicer}_trim_kept", trims[slicer] == old[slicer], f"trim {trims[slicer]}")
        if sending:
            kept = [slicer for slicer in SLICERS if flags >> registers.CAL_FLAG_BITS[f"not_quiet_{slicer}"] & 1]
            record.check("not_quiet_flagged", kept, f"not quiet: {kept}")
            record.check("trims_kept", all(trims[slicer] == old[slicer] for slicer in kept), f"trims {trims}")
        later = [cycle for state_seen, cycle in bench.state_entered.items() if state_seen > CALIBRATE]
        if record.check("calibration_entered", entered is not None, ""):
            spent = min(later) - entered if later else None
            allowed = 2 * rtl_value(dut.CAL_TIMEOUT) + 2 * POLL_CYCLES
            record.check("calibration_within_timeout", spent is not None and spent <= allowed,
                         f"{spent} clk250 cycles in calibration, time-out {allowed}")
        if ended and state == RUN:
            await bench.check_prbs("run")
        record.extra["ended_flagged"] = bool(ended and flagged)
    finally:
        record.finish()


@cocotb.test()
async def cal_stuck_slicer(dut):
    """Error slicer e1 stuck at 0: flagged as stuck, its trim kept, and the sequencer goes on
    without it or stops in its error state.

    Model: seed 1, 0 ppm, aggressor and noise on, e1 stuck at 0. RTL: calibration time-out 1,024
    clk125 cycles, the bench's other short time-outs.
    """
    await calibration_fails(dut, "cal_stuck_slicer", stuck={"e1": 0})


@cocotb.test()
async def cal_far_end_sending(dut):
    """The far end sends PRBS7 while far_end_idle claims idle, so the inputs are flagged as not quiet.

    Model: seed 1, 0 ppm, aggressor and noise on, victim sending from the start. RTL: calibration
    time-out 1,024 clk125 cycles, the bench's other short time-outs.
    """
    await calibration_fails(dut, "cal_far_end_sending", sending=True)


@cocotb.test()
async def cal_with_aggressor(dut):
    """Calibration with the aggressor running finds offsets planted on each slicer, with no flag.

    Model: seed 1, 0 ppm, aggressor and noise on, slicer offsets of +20, -15, +8 and -25 mV
    (d0, e0, d1, e1). RTL: calibration time-out 1,024 clk125 cycles.
    """
    record = Record("cal_with_aggressor", case_settings(aggressor=True, offsets_mv=PLANTED_OFFSETS_MV))
    bench = Bench(dut, record, aggressor=True)
    for slicer, millivolts in PLANTED_OFFSETS_MV.items():
        bench.lane.offsets[slicer] = millivolts * 1e-3
    await bench.start()
    step = bench.params.dac_step_v()
    try:
        began = bench.driver.cycle
        while bench.driver.cycle - began < bringup_limit(dut):
            await bench.run_cycles(POLL_CYCLES)
            if bench.state() > CALIBRATE:
                break
        state = bench.state()
        record.check("calibration_ended", state > CALIBRATE and state != TRAIN_ERROR, f"state {state}")
        flags = await bench.read("CAL_FLAGS")
        trims = await bench.trims()
        record.figure("cal_flags", flags)
        record.check("no_cal_flags", flags == 0, f"cal flags {flags:#x}")
        for slicer, millivolts in PLANTED_OFFSETS_MV.items():
            wanted = -millivolts * 1e-3 / step
            record.figure(f"trim_{slicer}", trims[slicer])
            record.check(f"{slicer}_trim", abs(trims[slicer] - wanted) <= TRIM_TOLERANCE_CODES,
                         f"trim {trims[slicer]}, offset needs {wanted:.1f}")
    finally:
        record.finish()


@cocotb.test()
async def lock_plus_300ppm(dut):
    """Bring-up and zero PRBS errors with the far end 300 ppm fast (model seed 1, aggressor and noise on)."""
    await lock_and_check(dut, "lock_plus_300ppm", 300.0)


@cocotb.test()
async def lock_minus_300ppm(dut):
    """Bring-up and zero PRBS errors with the far end 300 ppm slow (model seed 1, aggressor and noise on)."""
    await lock_and_check(dut, "lock_minus_300ppm", -300.0)


async def hold_and_measure(dut, name, ppm):
    """Lock at a frequency offset, then hold the proportional path for the longest centring sweep
    and a whole eye scan of the bench's grid, back to back; the phase must drift less than 2 codes.

    The hold is continuous, which is harder than the scan itself, where the loop relocks between points.
    """
    bench, record = await prepare(dut, name, ppm=ppm)
    hold_cycles = longest_sweep_cycles(dut) + scan_cycles(dut)
    record.figure("hold_clk125_cycles", hold_cycles)
    try:
        if await bench.bring_up():
            bench.probe.enabled = True
            await bench.run_cycles(2 * PHASE_WINDOW)
            before = bench.probe.window(len(bench.probe.values) - PHASE_WINDOW)
            record.figure("integral_at_hold", to_signed(await bench.read("INTEGRAL")))
            await bench.write("CONTROL", registers.CONTROL_BITS["hold_proportional"])
            await bench.run_cycles(2 * hold_cycles)
            after = bench.probe.window(len(bench.probe.values) - PHASE_WINDOW)
            await bench.write("CONTROL", 0)
            drift = abs(after - before) * CODES_PER_UI
            record.figure("drift_codes", round(drift, 2))
            record.check("drift", drift < DRIFT_LIMIT_CODES, f"{drift:.2f} codes over {hold_cycles} clk125 cycles held")
            await bench.run_cycles(2 * PHASE_WINDOW)
            await bench.check_prbs("after_hold")
    finally:
        record.finish()


@cocotb.test()
async def hold_proportional_plus_300ppm(dut):
    """Proportional path held at +300 ppm (model seed 1, aggressor and noise on)."""
    await hold_and_measure(dut, "hold_proportional_plus_300ppm", 300.0)


@cocotb.test()
async def hold_proportional_minus_300ppm(dut):
    """Proportional path held at -300 ppm (model seed 1, aggressor and noise on)."""
    await hold_and_measure(dut, "hold_proportional_minus_300ppm", -300.0)


async def eye_scan(bench):
    """Scan the error slicers over the grid; return {(phase, threshold, select): count}, None on a hang."""
    counts = {}
    await bench.write("SCAN_DWELL", SCAN_DWELL)
    for select in (0, 1):
        for phase in SCAN_PHASES:
            for threshold in SCAN_THRESHOLDS:
                await bench.write("SCAN_PHASE", phase & 0xFF)
                await bench.write("SCAN_THRESHOLD", threshold & 0xFF)
                await bench.write("SCAN_CONTROL", registers.SCAN_BITS["start"] | select << registers.SCAN_BITS["select_shift"])
                began = bench.driver.cycle
                while True:
                    await bench.run_cycles(16)
                    control = await bench.read("SCAN_CONTROL")
                    if control >> registers.SCAN_BITS["done_shift"] & 1 and not control >> registers.SCAN_BITS["busy_shift"] & 1:
                        break
                    if bench.driver.cycle - began > SCAN_POINT_LIMIT:
                        return None
                counts[(phase, threshold, select)] = await bench.read("SCAN_COUNT")
    return counts


@cocotb.test()
async def eye_scan_plus_300ppm(dut):
    """Eye scan at +300 ppm, after which the PRBS errors are zero and the word alignment is unchanged.

    Model: seed 1, +300 ppm, aggressor and noise on. Scan: phases -32 to +32 codes in steps of 16,
    thresholds -100, 0 and +100, both error slicers, dwell 32 clk125 cycles a point.
    """
    bench, record = await prepare(dut, "eye_scan_plus_300ppm", ppm=300.0)
    try:
        if await bench.bring_up():
            alignment, _, _ = await bench.check_prbs("before")
            rtl_alignment = await bench.read("ALIGNMENT")
            counts = await eye_scan(bench)
            if record.check("scan_ended", counts is not None, "a scan point never finished"):
                centre = [counts[(0, 0, select)] for select in (0, 1)]
                high = [counts[(0, SCAN_THRESHOLDS[-1], select)] for select in (0, 1)]
                outside = [counts[(SCAN_PHASES[-1], 0, select)] + counts[(SCAN_PHASES[0], 0, select)] for select in (0, 1)]
                record.figure("scan_centre_counts", centre)
                record.check("scan_centre_clean", max(centre) == 0, f"counts {centre}")
                record.check("scan_sees_threshold", min(high) > 0, f"counts {high}")
                record.check("scan_sees_edges", min(outside) > 0, f"counts {outside}")
            after, _, _ = await bench.check_prbs("after")
            record.check("alignment_unchanged", after == alignment and await bench.read("ALIGNMENT") == rtl_alignment,
                         f"bench alignment {alignment} then {after}, logic {rtl_alignment:#x}")
            record.check("still_run", bench.state() == RUN, f"state {bench.state()}")
    finally:
        record.finish()


@cocotb.test()
async def centring(dut):
    """Both phases' centred codes within 4 codes of the model's eye centres (model seed 1, 0 ppm)."""
    bench, record = await prepare(dut, "centring", ppm=0.0)
    try:
        if await bench.bring_up():
            converged = (await bench.status())["centre_converged"]
            record.check("centring_converged", converged, "")
            lock, edges, centres = await bench.centred_codes()
            model = bench.lane.eye_centre_codes(near=int(round(lock)) % 128)
            record.figure("lock_code", round(lock, 1))
            for label in ("even", "odd"):
                error = code_distance(centres[label], model[label])
                record.figure(f"{label}_centre_code", round(centres[label], 1))
                record.figure(f"model_{label}_centre_code", model[label])
                record.check(f"{label}_centred", error <= CENTRE_TOLERANCE_CODES,
                             f"{centres[label]:.1f} against {model[label]}, edges {edges[label]}")
    finally:
        record.finish()


@cocotb.test()
async def reset_mid_run(dut):
    """Reset in the middle of a run: outputs at their reset values at once, then a clean bring-up.

    Model: seed 1, 0 ppm, aggressor and noise on; the far end goes idle with the reset and sends
    again once calibration has run.
    """
    bench, record = await prepare(dut, "reset_mid_run", ppm=0.0)
    try:
        if await bench.bring_up():
            await bench.run_cycles(500)
            outputs = await bench.reset()
            wrong = {name: value for name, value in outputs.items() if value != RESET_VALUES[name]}
            record.check("reset_values", not wrong, f"outputs off their reset values: {wrong}")
            if await bench.bring_up():
                await bench.check_prbs("after_reset")
    finally:
        record.finish()


async def lane_bringup(dut, write_trace):
    """Bring-up for the lane bench, with its training trace; the record carries the codes at the end."""
    record = Record("lane_bringup", case_settings(ppm=0.0))
    bench = Bench(dut, record)
    trace = TraceRecorder(dut)
    bench.driver.hooks.append(trace)
    await bench.start()
    try:
        reached = await bench.bring_up()
        record.extra["reached_run"] = False
        if reached:
            alignment, errors, bits = await bench.check_prbs("run")
            lock, edges, centres = await bench.centred_codes()
            codes = await bench.final_codes()
            level = await bench.read("DLEV")
            record.extra.update({
                "reached_run": record.passed,
                "pi_code": int(read_unsigned(dut.pi_code)),
                "codes": codes,
                "trims": await bench.trims(),
                "dlev": level >> 3,
                "cal_flags": await bench.read("CAL_FLAGS"),
                "prbs_errors": errors,
                "bits_checked": bits,
                "even_code": int(round(centres["even"])) % 128,
                "odd_code": int(round(centres["odd"])) % 128,
            })
        if not reached:
            # Record where training left the lane, so that the model can judge the eye at that phase
            pi_code = int(read_unsigned(dut.pi_code))
            record.extra.update({
                "pi_code": pi_code,
                "codes": await bench.final_codes(),
                "trims": await bench.trims(),
                "dlev": await bench.read("DLEV") >> 3,
                "cal_flags": await bench.read("CAL_FLAGS"),
                "prbs_errors": 0,
                "bits_checked": 0,
                "even_code": pi_code,
                "odd_code": pi_code,
            })
        if not record.passed:
            record.extra["reason"] = "; ".join(f"{c['name']}: {c['detail']}" for c in record.checks if not c["passed"])
        path = os.environ.get("DEVIS_TRACE")
        if path and trace.rows:
            record.extra["trace"] = str(write_trace(path, trace.rows))
    finally:
        record.finish()
