"""Random jitter of the locked loop by source, as single-sideband phase noise L(f) at the output.

Every level here is an estimate built from the corner's simulated sensitivities (ISF, gains) and
device noise (.noise currents), through the linear loop of model.linear. None is a measured spectrum.
Levels are linear (1/Hz); dbc() gives dBc/Hz. The output carrier is N / T."""

import math
from fractions import Fraction

import numpy as np

from . import linear

BOLTZMANN = 1.380649e-23
JITTER_BAND = (1e4, 62.5e6)
POINTS_PER_DECADE = 400
CARRIER_TOLERANCE = 0.05


def dbc(level):
    return 10 * np.log10(level)


def carrier(p):
    return p.n / p.ref_period


def frequency_grid(low=JITTER_BAND[0], high=JITTER_BAND[1]):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * POINTS_PER_DECADE) + 1)


def rms_jitter(f, level, f0, band=JITTER_BAND):
    """sigma_t = sqrt(2 int L df) / (2 pi f0) over BAND, L linear and single-sideband."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(level, dtype=float)
    if f.size != level.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError(f"{level.size} levels on {f.size} rising frequencies are no spectrum")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the spectrum from {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the band {band}")
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise ValueError("the spectrum holds a negative or non-finite level")
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    return math.sqrt(2 * np.trapezoid(level[inside], f[inside])) / (2 * math.pi * f0)


def _isf(gamma):
    gamma = np.asarray(gamma, dtype=float)
    if gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise ValueError("an ISF needs two or more finite samples")
    return gamma


def isf_rms(gamma):
    """rms of an impulse sensitivity function sampled evenly over one period."""
    return float(np.sqrt(np.mean(_isf(gamma) ** 2)))


def isf_dc(gamma):
    return float(np.mean(_isf(gamma)))


def isf_from_kicks(phase_shifts, charge, qmax):
    """ISF samples from the ring's phase shifts (rad) after charge kicks spread over one period, from
    Hajimiri's dphi = Gamma dq / q_max."""
    if charge == 0 or qmax <= 0:
        raise ValueError("a kick needs a charge and the node a positive q_max")
    return _isf(phase_shifts) * qmax / charge


def _jw(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def frequency_to_phase(s_f, f):
    """Single-sideband L of a ring whose frequency carries a noise of one-sided PSD S_f (Hz^2/Hz)."""
    return s_f / np.asarray(f, dtype=float) ** 2 / 2


def ring_free_running(f, ring):
    """Hajimiri's L(df) = nodes (Gamma_rms^2 S_w + Gamma_dc^2 S_flicker(df)) / (2 q_max^2 dw^2).

    The ring has 2 stages single-ended nodes: each output of a CML stage has its own load resistor
    and transistor, so the given noise current and q_max are per node and the nodes add in power.
    The white part falls as 1/f^2, the flicker part, upconverted through Gamma_dc, as 1/f^3."""
    f = np.asarray(f, dtype=float)
    nodes = 2 * ring["stages"]
    injected = ring["gamma_rms"] ** 2 * ring["white_a2_per_hz"] + ring["gamma_dc"] ** 2 * ring["flicker_a2"] / f
    return nodes * injected / (2 * ring["qmax_c"] ** 2 * (2 * np.pi * f) ** 2)


def ring(f, noise, p):
    """Free-running ring noise high-passed by the loop's error transfer."""
    return ring_free_running(f, noise["ring"]) * np.abs(linear.error_transfer(_jw(f), p)) ** 2


def pump(f, noise, p, r_ohm, temperature=None):
    """Pump current noise for its on-time in each reference period (a sampled source, so scaled by
    the duty on_s f_ref) and 4kTR of the series resistor, both on vfine through the ripple pole and
    into K_fine as frequency noise, then shaped by the loop."""
    f = np.asarray(f, dtype=float)
    source = noise["pump"]
    temperature = noise["temperature_k"] if temperature is None else temperature
    duty = source["on_s"] / p.ref_period
    current = duty * (source["white_a2_per_hz"] + source["flicker_a2"] / f)
    volts = current * r_ohm ** 2 + 4 * BOLTZMANN * temperature * r_ohm
    ripple = np.abs(1 / (1 + _jw(f) / (2 * np.pi * p.ripple_pole))) ** 2
    s_f = p.k_fine ** 2 * volts * ripple
    return frequency_to_phase(s_f, f) * np.abs(linear.error_transfer(_jw(f), p)) ** 2


def reference(f, noise, p):
    """Time noise of the ref path and PFD, times (2 pi f0)^2 (N^2 in reference phase), low-passed by the
    closed loop."""
    s_phase = (2 * np.pi * carrier(p)) ** 2 * noise["reference"]["white_s2_per_hz"]
    return s_phase / 2 * np.abs(linear.closed_loop(_jw(f), p)) ** 2


def dac(f, noise, p):
    """Tail current noise of the DAC, bias and DAC filter, as ring frequency through the DAC filter,
    shaped by the loop."""
    f = np.asarray(f, dtype=float)
    source = noise["dac"]
    current = source["white_a2_per_hz"] + source["flicker_a2"] / f
    filtered = np.abs(1 / (1 + _jw(f) * p.dac_tau)) ** 2
    s_f = source["hz_per_a"] ** 2 * current * filtered
    return frequency_to_phase(s_f, f) * np.abs(linear.error_transfer(_jw(f), p)) ** 2


def tdc(f, p, lsb=None):
    """SAR quantisation, LSB / sqrt(12) of white time noise sampled at f_ref (one-sided 2 sigma^2 / f_ref),
    through the integral path alone. The LSB is 1 / G unless given."""
    lsb = 1 / p.tdc_gain if lsb is None else lsb
    s_time = 2 * lsb ** 2 / 12 * p.ref_period
    s = _jw(f)
    through = linear.integral(s, p) * np.exp(-s * p.ref_period / 2) * linear.error_transfer(s, p)
    return (2 * np.pi * carrier(p)) ** 2 * s_time * np.abs(through) ** 2 / 2


def spectra(f, corner, p):
    """Closed-loop L(f) of every random source."""
    if corner.noise is None:
        raise ValueError(f"corner {corner.name} was read without its noise figures")
    measured = corner.noise["ring"]["frequency_hz"]
    if abs(carrier(p) / measured - 1) > CARRIER_TOLERANCE:
        raise ValueError(f"the ring's noise figures were taken at {measured / 1e9:.4g} GHz, "
                         f"not at the carrier of {carrier(p) / 1e9:.4g} GHz")
    return {"ring": ring(f, corner.noise, p),
            "pump": pump(f, corner.noise, p, corner.r_ohm),
            "reference": reference(f, corner.noise, p),
            "dac": dac(f, corner.noise, p),
            "tdc": tdc(f, p)}


def jitter_by_source(corner, p, band=JITTER_BAND):
    """rms jitter in s of each source over BAND, and their root sum of squares as "total"."""
    f = frequency_grid(*band)
    jitter = {name: rms_jitter(f, level, carrier(p), band) for name, level in spectra(f, corner, p).items()}
    jitter["total"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return jitter


def delta_sigma_lines(fraction):
    """Lines of a first-order delta-sigma's carries, each held over its reference period, for an
    accumulator fraction (in DAC LSB, 0..1), as frequencies in units of f_ref and amplitudes in LSB.

    For x = k/q in lowest terms the carries repeat every q periods, so the lines lie at m/q f_ref up to
    f_ref / 2, each weighted by the hold's sinc. Images above f_ref / 2 are left out."""
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction {fraction!r} is not in 0..1")
    ratio = Fraction(fraction).limit_denominator(1 << 20)
    k, q = ratio.numerator, ratio.denominator
    if k == 0:
        return np.zeros(0), np.zeros(0)
    carries = (np.arange(1, q + 1) * k) // q - (np.arange(q) * k) // q
    lines = np.fft.rfft(carries - k / q) / q
    m = np.arange(1, q // 2 + 1)
    return m / q, 2 * np.abs(lines[m]) * np.abs(np.sinc(m / q))


def delta_sigma_tone(fraction, p):
    """The first-order delta-sigma's tones for an accumulator fraction (in DAC LSB, 0..1).

    Each line passes the DAC filter, frequency modulates the ring by K_dac per LSB, and the loop's error
    transfer suppresses it. The tones are deterministic and are kept apart from the random jitter.
    Returns the strongest tone's frequency and level in dBc (each sideband), and the rms time error of
    all of them in s."""
    where, amplitude = delta_sigma_lines(fraction)
    if where.size == 0:
        return 0.0, -math.inf, 0.0
    tone = where / p.ref_period
    s = 2j * np.pi * tone
    deviation = p.k_dac * amplitude * np.abs(1 / (1 + s * p.dac_tau)) * np.abs(linear.error_transfer(s, p))
    beta = deviation / tone
    strongest = int(np.argmax(beta))
    jitter = math.sqrt(float(np.sum(beta ** 2)) / 2) / (2 * math.pi * carrier(p))
    return float(tone[strongest]), 20 * math.log10(beta[strongest] / 2), jitter


def worst_tone(p, fractions=None):
    """The fraction with the largest delta-sigma time error, with its tone."""
    fractions = np.arange(1, 1024) / 1024 if fractions is None else fractions
    tones = [(fraction, *delta_sigma_tone(fraction, p)) for fraction in fractions]
    if not tones:
        raise ValueError("no fractions to search")
    return max(tones, key=lambda tone: tone[3])


def levels_dbc(corner, p, offsets=(1e5, 1e6, 1e7)):
    """L(f) of every random source in dBc/Hz at OFFSETS."""
    return {name: dbc(level) for name, level in spectra(np.asarray(offsets, dtype=float), corner, p).items()}
