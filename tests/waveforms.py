"""Test waveforms"""

import numpy as np


def ramp_clock(period, delay, stop, step=1e-12, swing=1.2, edge=40e-12):
    """Trapezoid clock with linear edges, rising first at delay."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - delay, period)
    high = period / 2
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    v[t < delay] = 0.0
    return t, swing * v
