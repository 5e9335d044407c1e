"""Lane model driver for the logic bench"""

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge

SLICERS = ("d0", "e0", "d1", "e1")
MAGNITUDE_BITS = 7
LARGEST_CODE = (1 << MAGNITUDE_BITS) - 1
DECISIONS = {0, 1}


def decode_code(value):
    """Return the signed code of an 8-bit {sign, magnitude} word."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"DAC code {value!r} is not an integer")
    if not 0 <= value <= 0xFF:
        raise ValueError(f"DAC code {value} does not fit 8 bits")
    magnitude = value & LARGEST_CODE
    return -magnitude if value >> MAGNITUDE_BITS else magnitude


def pack_bits(bits):
    """Return four decisions as a 4-bit word, bit 0 the oldest."""
    if len(bits) != 4:
        raise ValueError(f"expected 4 decisions, got {len(bits)}")
    first, second, third, fourth = bits
    if not {first, second, third, fourth} <= DECISIONS:
        raise ValueError(f"decisions {bits!r} are not all 0 or 1")
    return int(first) | int(second) << 1 | int(third) << 2 | int(fourth) << 3


def parse_bits(text, name="signal"):
    """Return the value of a binary string from the simulator, failing on any unknown bit."""
    if not text or text.strip("01"):
        raise ValueError(f"{name} is unknown or garbled: {text!r}")
    return int(text, 2)


def read_unsigned(handle):
    """Return a signal's value, failing on any unknown bit."""
    # Read the simulator's string directly, because building a LogicArray for each of the six
    # reads a cycle costs more than the lane model does
    return parse_bits(handle._handle.get_signal_val_binstr(), handle._name)


class ModelDriver:
    """Closes the logic's loops around a LaneModel, one call a clk250 cycle.

    The codes are read at the falling edge of clk250, half a cycle before the interpolator's own
    register takes them, and the decisions of the following 8 UI are driven at once, so the logic
    samples them at the next rising edge. Nothing in the logic is clocked on the falling edge, so
    the writes are immediate and need no ReadWrite phase.
    """

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.cycle = 0
        self.idle_pin = 1
        self.calibrated = False
        self.hooks = []
        self._clock = dut.clk250
        self._pi_code = dut.pi_code
        self._cal_short = dut.cal_short
        self._codes = [(name, getattr(dut, f"{name}_code")) for name in SLICERS]
        self._outputs = [(name, getattr(dut, f"{name}q")) for name in SLICERS]

    def start(self):
        for _, handle in self._outputs:
            handle.value = 0
        return cocotb.start_soon(self._run())

    def set_far_end(self, sending):
        """Make the link partner send PRBS7 or sit idle, with the idle pin to match."""
        self.lane.far_end_idle = not sending
        self.idle_pin = 0 if sending else 1
        self.dut.far_end_idle.value = self.idle_pin

    def _partner_step(self, cal_short):
        # Raise the idle pin until calibration has run, then send
        if cal_short:
            self.calibrated = True
        elif self.calibrated and self.idle_pin:
            self.set_far_end(True)

    async def _run(self):
        edge = FallingEdge(self._clock)
        while True:
            await edge
            pi_code = read_unsigned(self._pi_code)
            cal_short = read_unsigned(self._cal_short)
            codes = {name: decode_code(read_unsigned(handle)) for name, handle in self._codes}
            self._partner_step(cal_short)
            bits = self.lane.cycle(pi_code, codes, cal_short)
            for name, handle in self._outputs:
                handle.set(Immediate(pack_bits(bits[name])))
            self.cycle += 1
            for hook in self.hooks:
                hook(self, pi_code, codes, cal_short)
