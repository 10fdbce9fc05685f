"""Linear phase-domain model of the locked loop, with the phase error in seconds.

L(s) = exp(-sT/2) [Ip R K_fine / (N s (1 + s/wp) (1 + s/wf)) + Ki exp(-sT) / (N s^2 (1 + s tau))]
with Ki = 2 G g K_dac / 1024, the integral path's frequency step per cycle for each second of error."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

ACCUMULATOR_UNIT = 1024
CROSSOVER_HZ = 2.7e6  # the top of the bandwidth row less a trim step, for the ring's white noise
ZERO_RATIO = 6.5  # keeps the integral path's bang-bang slope of a 2 MHz crossover with a zero at fc/5
TRIM_RANGE = (1, 31)
GAIN_RANGE = (1, 255)


@dataclass
class LoopParams:
    n: int
    ref_period: float
    ip_r: float
    k_fine: float
    ripple_pole: float
    tdc_gain: float
    gain: float
    k_dac: float
    dac_tau: float
    fine_pole: float = math.inf

    def __post_init__(self):
        for name in ("n", "ip_r", "k_fine", "ripple_pole", "fine_pole"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} = {getattr(self, name)!r} is not positive")
        for name in ("ref_period", "tdc_gain", "gain", "k_dac", "dac_tau"):
            if not getattr(self, name) >= 0:
                raise ValueError(f"{name} = {getattr(self, name)!r} is negative")

    @classmethod
    def from_corner(cls, corner, m, band, dac, trim, gain):
        return cls(n=2 * m, ref_period=corner.ref_period, ip_r=corner.ip_r(trim), k_fine=corner.k_fine(band, dac),
                   ripple_pole=corner.ripple_pole, tdc_gain=corner.tdc_gain(), gain=gain,
                   k_dac=corner.k_dac(band, dac), dac_tau=corner.dac_tau)

    @property
    def k_proportional(self):
        return self.ip_r * self.k_fine

    @property
    def k_integral(self):
        return 2 * self.tdc_gain * self.gain / ACCUMULATOR_UNIT * self.k_dac


def proportional(s, p):
    return p.k_proportional / (p.n * s) / (1 + s / (2 * np.pi * p.ripple_pole)) / (1 + s / (2 * np.pi * p.fine_pole))


def integral(s, p):
    latency = np.exp(-s * p.ref_period)
    return p.k_integral * latency / (p.n * s ** 2) / (1 + s * p.dac_tau)


def open_loop(s, p):
    sampling = np.exp(-s * p.ref_period / 2)
    return sampling * (proportional(s, p) + integral(s, p))


def closed_loop(s, p):
    """Reference to output phase, both in seconds, so 1 at DC."""
    gain = open_loop(s, p)
    return gain / (1 + gain)


def error_transfer(s, p):
    return 1 / (1 + open_loop(s, p))


def _jw(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def _first_fall(function, level, high, low=1e3):
    """Lowest frequency above LOW at which FUNCTION(f) falls through LEVEL."""
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    values = function(grid) - level
    below = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    if below.size == 0:
        raise ValueError(f"no crossing of {level} between {low:.3g} and {high:.3g} Hz")
    k = below[0]
    return brentq(lambda f: function(f) - level, grid[k], grid[k + 1], xtol=1e-6, rtol=1e-12)


def _top(p):
    return 0.5 / p.ref_period if p.ref_period > 0 else 1e12


def bandwidth_hz(p):
    """Closed-loop -3 dB frequency."""
    return _first_fall(lambda f: np.abs(closed_loop(_jw(f), p)), 1 / math.sqrt(2), _top(p))


def crossover_hz(p):
    return _first_fall(lambda f: np.abs(open_loop(_jw(f), p)), 1.0, _top(p))


def phase_margin_deg(p):
    """Phase margin in degrees and the unity-gain crossover in Hz."""
    crossover = crossover_hz(p)

    # unwrapped from well below the crossover, where the two integrators hold the phase near -180
    grid = np.logspace(math.log10(crossover) - 3, math.log10(crossover), 600)
    phase = np.degrees(np.unwrap(np.angle(open_loop(_jw(grid), p))))
    phase -= 360 * np.round((phase[0] + 180) / 360)
    return float(180 + phase[-1]), crossover


def peaking_db(p):
    grid = np.logspace(3, math.log10(_top(p)), 4000)
    return float(20 * np.log10(np.max(np.abs(closed_loop(_jw(grid), p)))))


def design_trim(corner, m, band, dac, crossover=CROSSOVER_HZ):
    """Pump trim whose Ip*R*K_fine lies nearest 2 pi fc N."""
    target = 2 * math.pi * crossover * 2 * m / corner.k_fine(band, dac)
    return min(range(TRIM_RANGE[0], TRIM_RANGE[1] + 1), key=lambda trim: abs(corner.ip_r(trim) - target))


def design_gain(corner, m, band, dac, crossover=CROSSOVER_HZ, zero_ratio=ZERO_RATIO):
    """Accumulator gain that puts the integral zero at fc / ZERO_RATIO: Ki = wc^2 N / ZERO_RATIO."""
    k_integral = (2 * math.pi * crossover) ** 2 * 2 * m / zero_ratio
    gain = round(k_integral * ACCUMULATOR_UNIT / (2 * corner.tdc_gain() * corner.k_dac(band, dac)))
    return min(max(gain, GAIN_RANGE[0]), GAIN_RANGE[1])


def error_step(times, p, step=1.0, top_hz=2e9, points=200_001):
    """Phase error at TIMES after the reference moves by STEP: the inverse Laplace transform of
    STEP / (s (1 + L)), taken as (2/pi) int Im(E(jw)) / w cos(wt) dw, which holds for a causal
    response and converges because Im(E) falls as 1/w above the crossover."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    w = np.linspace(0.0, 2 * np.pi * top_hz, points)[1:]
    weight = np.imag(error_transfer(1j * w, p)) / w
    response = np.array([np.trapezoid(weight * np.cos(w * t), w) for t in times])
    return step * 2 / np.pi * response
