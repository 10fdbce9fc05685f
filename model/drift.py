"""The DAC code that lock needs once the ring drifts with temperature and supply, and whether band
tracking keeps that code off the DAC's rails."""

from dataclasses import dataclass

from scipy.optimize import brentq

from .corner import BANDS, DAC_TOP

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
    margin: float
    held: bool


def needed_code(corner, band, target, factor):
    """Code, continued past the rails along the DAC curve's end slopes, at which FACTOR times the ring
    in BAND runs at TARGET."""
    def excess(code):
        return factor * corner.frequency(band, code) - target
    low, high = -4 * DAC_TOP, 5 * DAC_TOP
    if excess(low) > 0 or excess(high) < 0:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz within four DAC spans of its rails")
    return brentq(excess, low, high, xtol=1e-6)


def track(corner, band, dac, factor, label=""):
    """Band tracking from lock at BAND and DAC: while the code lies within GUARD of a rail, one band
    toward that rail, the accumulator shifted by the band step, and the integral path settling on the
    code that the new band needs."""
    target = corner.frequency(band, dac)
    needed = code = needed_code(corner, band, target, factor)
    hops = 0
    visited = {band}
    while True:
        if code > DAC_TOP - GUARD and band < BANDS - 1:
            band += 1
        elif code < GUARD and band > 0:
            band -= 1
        else:
            break
        if band in visited:
            break
        visited.add(band)
        hops += 1
        code = needed_code(corner, band, target, factor)
    margin = min(code, DAC_TOP - code)
    held = margin >= 1 and not (code > DAC_TOP - GUARD and band < BANDS - 1) and not (code < GUARD and band > 0)
    return Drift(label, factor, needed, band, code, hops, margin, held)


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
            cases.append((f"{name}, vcml {corner.vcml + volts:+.3f} V".replace("+", ""), entry["factor"] * push))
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
