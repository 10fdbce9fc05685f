"""The loop's figures at one corner: its lock point, gains, bandwidth, margin, jitter, tones and drift."""

import math

from . import drift, linear, noise, supply
from .corner import BANDS, DAC_MIDDLE, DAC_TOP

LEVEL_OFFSETS = (1e5, 1e6, 1e7)


def lock_point(corner, m):
    """Band and fractional DAC code at which the ring runs at 2M f_ref with vfine at the pump's offset,
    in the band whose code lies nearest mid-scale."""
    target = 2 * m / corner.ref_period
    offset = corner.pump_offset or 0.0
    best = None
    for band in range(BANDS):
        factor = corner.frequency(band, DAC_MIDDLE, offset) / corner.frequency(band, DAC_MIDDLE)
        try:
            code = drift.needed_code(corner, band, target, factor)
        except ValueError:
            continue
        if 0 <= code <= DAC_TOP and (best is None or abs(code - DAC_MIDDLE) < abs(best[1] - DAC_MIDDLE)):
            best = (band, code)
    if best is None:
        raise ValueError(f"no band of corner {corner.name} reaches {target / 1e9:.4f} GHz")
    return best


def figures(corner, m, band=None, dac=None, trim=None, gain=None):
    """Every figure of the loop locked at 2M f_ref. The band and code default to lock_point, the trim and
    gain to the design rule (crossover 2.7 MHz, integral zero at fc/6.5)."""
    if band is None or dac is None:
        band, dac = lock_point(corner, m)
    held = int(dac)
    trim = linear.design_trim(corner, m, band, held) if trim is None else trim
    gain = linear.design_gain(corner, m, band, held) if gain is None else gain
    p = linear.LoopParams.from_corner(corner, m, band, dac, trim, gain)
    margin, crossover = linear.phase_margin_deg(p)
    result = {"band": band, "dac": dac, "trim": trim, "gain": gain, "k_fine_hz_per_v": p.k_fine,
              "k_dac_hz": p.k_dac, "crossover_hz": crossover, "margin_deg": margin,
              "bandwidth_hz": linear.bandwidth_hz(p), "peaking_db": linear.peaking_db(p),
              "jitter_s": None,
              "supply_jitter_s": supply.supply_jitter(corner.pushing_vcml, p),
              "supply_suppression": supply.suppression(p),
              "tone_at_lock": noise.delta_sigma_tone(dac - math.floor(dac), p),
              "worst_tone": noise.worst_tone(p)}
    measured = corner.noise["ring"]["frequency_hz"] if corner.noise else None
    if measured and abs(noise.carrier(p) / measured - 1) <= noise.CARRIER_TOLERANCE:
        result["jitter_s"] = noise.jitter_by_source(corner, p)
        result["levels_dbc"] = noise.levels_dbc(corner, p, LEVEL_OFFSETS)
    result["loop"] = p
    if corner.temperature_drift:
        result["drift"], result["worst_drift"] = drift.drift_margin(corner, band, held)
    return result


def lines(result):
    """The figures as name = value lines, times in ps and frequencies in MHz."""
    text = [f"band = {result['band']}", f"dac = {result['dac']:.3f}", f"cp_trim = {result['trim']}",
            f"accumulator_gain = {result['gain']}", f"k_fine_ghz_per_v = {result['k_fine_hz_per_v'] / 1e9:.4f}",
            f"k_dac_mhz = {result['k_dac_hz'] / 1e6:.4f}", f"crossover_mhz = {result['crossover_hz'] / 1e6:.4f}",
            f"pm = {result['margin_deg']:.2f}", f"bw = {result['bandwidth_hz'] / 1e6:.4f}",
            f"peaking_db = {result['peaking_db']:.2f}"]
    if result["jitter_s"] is None:
        text.append("rj_ps: not estimated, the corner holds no ring noise figures at this carrier")
    else:
        for source, value in result["jitter_s"].items():
            if source != "total":
                text.append(f"rj_{source}_ps = {value * 1e12:.4f}")
        text.append(f"rj_ps = {result['jitter_s']['total'] * 1e12:.4f}")
        for source, levels in result["levels_dbc"].items():
            text.append(f"l_{source}_dbc = " + " ".join(f"{level:.1f}" for level in levels)
                        + " at " + " ".join(f"{offset:.0e}" for offset in LEVEL_OFFSETS) + " Hz")
    text.append(f"supply_suppression = {result['supply_suppression']:.4f}")
    text.append(f"supply_jitter_ps = {result['supply_jitter_s'] * 1e12:.4f}")
    tone, level, jitter = result["tone_at_lock"]
    text.append(f"tone_at_lock_mhz = {tone / 1e6:.4f}, {level:.2f} dBc, {jitter * 1e12:.4f} ps")
    fraction, tone, level, jitter = result["worst_tone"]
    text.append(f"worst_tone_mhz = {tone / 1e6:.4f}, {level:.2f} dBc, {jitter * 1e12:.4f} ps at fraction {fraction:.4f}")
    for case in result.get("drift", []):
        text.append(f"drift {case.label}: factor {case.factor:.4f}, code {case.needed:.1f} in band, "
                    f"band {case.band} code {case.code:.1f} after {case.hops} hops, margin {case.margin:.1f}, "
                    f"held {int(case.held)}" + (f" ({case.note})" if case.note else ""))
    if "worst_drift" in result:
        text.append(f"drift_margin_codes = {result['worst_drift'].margin:.1f}")
        text.append(f"drift_held = {int(all(case.held for case in result['drift']))}")
    return text


def plot_noise(corner, p, path):
    """Closed-loop L(f) by source and their sum, as a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = noise.frequency_grid()
    levels = noise.spectra(f, corner, p)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, level in levels.items():
        axes.semilogx(f, noise.dbc(level), label=name)
    axes.semilogx(f, noise.dbc(sum(levels.values())), "k", label="sum")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{corner.name}, {noise.carrier(p) / 1e9:.3g} GHz, {corner.source}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
