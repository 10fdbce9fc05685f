"""Jitter from a sinusoid on vcml, which frequency modulates the ring through its pushing."""

import math

from . import linear

RIPPLE_V = 0.02
RIPPLE_HZ = 1e6


def fm_jitter(deviation, modulation, f0):
    """rms time error of a carrier F0 frequency modulated by DEVIATION (Hz, peak) at MODULATION (Hz):
    the phase swings by beta = deviation / modulation radians peak, so beta / (sqrt 2 2 pi f0) rms."""
    if modulation <= 0 or f0 <= 0:
        raise ValueError("modulation and carrier frequencies must be positive")
    return abs(deviation) / modulation / math.sqrt(2) / (2 * math.pi * f0)


def suppression(p, modulation=RIPPLE_HZ):
    """|1 / (1 + L)| at the modulation frequency."""
    return float(abs(linear.error_transfer(2j * math.pi * modulation, p)))


def supply_jitter(pushing, p, amplitude=RIPPLE_V, modulation=RIPPLE_HZ):
    """rms output time jitter from AMPLITUDE volts peak at MODULATION on vcml, the ring's pushing in Hz/V."""
    deviation = pushing * amplitude
    return fm_jitter(deviation, modulation, p.n / p.ref_period) * suppression(p, modulation)
