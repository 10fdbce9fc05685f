"""The DAC code that lock needs once the ring drifts with temperature and supply, and whether band
tracking keeps that code off the DAC's rails."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .corner import BANDS, DAC_MIDDLE, DAC_TOP

GUARD = 64
SUPPLY_SPAN = 0.05


@dataclass
class Drift:
    label: str
    factor: float
    needed: float
    band: int
    code: float
    hops: int
    shifted: float
    margin: float
    held: bool
    note: str


def needed_code(corner, band, target, factor):
    """Code, continued past the rails along the DAC curve's end slopes, at which FACTOR times the ring
    in BAND runs at TARGET."""
    def excess(code):
        return factor * corner.frequency(band, code) - target
    low, high = -4 * DAC_TOP, 5 * DAC_TOP
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz within four DAC spans of its rails")
    return brentq(excess, low, high, xtol=1e-6)


def band_step(corner, band, other):
    """Codes that the accumulator moves by from BAND to OTHER, as the search measures it at mid-scale."""
    return needed_code(corner, other, corner.frequency(band, DAC_MIDDLE), 1.0) - DAC_MIDDLE


def _toward(code):
    return 1 if code > DAC_TOP - GUARD else -1 if code < GUARD else 0


def track(corner, band, dac, factor, label=""):
    """Band tracking from lock at BAND and DAC: while the code lies within GUARD of a rail, one band
    toward that rail with the accumulator shifted by the band step, then the integral path settling
    on the code that the new band needs. A shift that lands within GUARD of the other rail would send
    the tracker straight back."""
    target = corner.frequency(band, dac)
    needed = code = needed_code(corner, band, target, factor)
    hops, shifted, note = 0, math.nan, ""
    settled = True
    for _ in range(2 * BANDS):
        direction = _toward(code)
        if direction == 0:
            break
        if not 0 <= band + direction < BANDS:
            note = "no band beyond the end band"
            break
        shifted = code + band_step(corner, band, band + direction)
        band += direction
        hops += 1
        if _toward(shifted) == -direction:
            note = "the band step lands within the guard of the other rail"
            settled = False
            break
        code = shifted if _toward(shifted) == direction else needed_code(corner, band, target, factor)
    else:
        settled = False
    margin = min(code, DAC_TOP - code)
    held = settled and margin >= 1
    return Drift(label, factor, needed, band, code, hops, shifted, margin, held, note)


def drift_factors(corner, lock_hz):
    """Ring frequency ratios at the corner's other ends: each temperature_drift entry measured at its own
    supply as it stands, and one given at temperature alone also with vcml SUPPLY_SPAN above and below
    through the pushing."""
    cases = []
    for entry in corner.temperature_drift:
        name = f"{entry['temp_c']:g} C"
        if entry["vcml"] is not None:
            cases.append((f"{name}, vcml {entry['vcml']:g} V", entry["factor"]))
            continue
        for sign in (-1, 1):
            volts = sign * SUPPLY_SPAN * corner.vcml
            push = 1 + corner.pushing_vcml * volts / lock_hz
            cases.append((f"{name}, vcml {corner.vcml + volts:.3f} V", entry["factor"] * push))
    return cases


def worst(results):
    """The case with the least margin to a rail."""
    if not results:
        raise ValueError("no drift cases")
    return min(results, key=lambda result: result.margin)


def drift_margin(corner, band, dac):
    """Every drift case of the corner from lock at BAND and DAC, and the worst of them."""
    lock_hz = corner.frequency(band, dac)
    results = [track(corner, band, dac, factor, label) for label, factor in drift_factors(corner, lock_hz)]
    if not results:
        raise ValueError(f"corner {corner.name} holds no temperature drift")
    return results, worst(results)
