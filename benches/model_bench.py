#!/usr/bin/env python3
"""Loop model at one corner, characterised from the corner's own block runs.

The block runs (ring curves, pump, TDC, DAC, bias start-up, impulse sensitivity and device noise) are
benches/model_measure.py's. The cold starts run the logic's own RTL in Icarus through cocotb against
the model's plant, so the sequencer, search and trim are the product's. Bandwidth and margin take the
trim and accumulator gain that those cold starts chose. Random jitter is an estimate from simulated
sensitivities and device noise, because ngspice has no periodic noise analysis."""

import json
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
import model_measure  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402
from ngspice_run import SimulationError, corner  # noqa: E402

from model import drift, linear, noise, supply  # noqa: E402
from model.corner import DAC_TOP, Corner  # noqa: E402
from model.figures import lock_point  # noqa: E402

REF_PERIOD = 8e-9
DIVIDE_RATIOS = range(7, 15)
LOCK_LIMIT = 20e-6
EDGE_MARGIN = 0.005


def edge_reference(corner_model, m):
    """Reference period that puts the target of M just inside the top of the band that holds it at
    125 MHz, where the search must choose between two bands and the DAC pair sits near a rail."""
    band, _ = lock_point(corner_model, m)
    edge = corner_model.frequency(band, DAC_TOP) * (1 - EDGE_MARGIN)
    return 2 * m / edge


def cold_starts(path, corner_model, folder):
    """The logic's cold start at every M, at 125 MHz and with the target at a band edge."""
    starts = {}
    for m in DIVIDE_RATIOS:
        for label, period in (("", REF_PERIOD), ("_edge", edge_reference(corner_model, m))):
            result = logic.cold_start(path, m, period, folder / f"cold_start_m{m}{label}")
            starts[(m, label)] = dict(result, ref_period=period)
            print(f"cold_start m{m}{label}: ref {1e-6 / period:.3f} MHz, locked {result['locked']}, "
                  f"lock {result['lock_us']} us, band {result['band']}, preset {result['preset']}, "
                  f"trim {result['trim']}, gain {result['gain']}, trimmed gain {result['trimmed_gain_ratio']}, "
                  f"kdac {result['kdac_ratio']}")
    return starts


def worst_lock(starts):
    """The longest lock time of STARTS, or None where any start failed to lock."""
    if any(not start["locked"] or start["lock_us"] is None for start in starts.values()):
        return None
    return max(float(start["lock_us"]) for start in starts.values())


def loop_figures(corner_model, m, start):
    """Bandwidth and margin of the loop locked at M with the band, preset, trim and gain of START."""
    p = linear.LoopParams.from_corner(corner_model, m, start["band"], start["preset"], start["trim"],
                                      start["gain"])
    margin, crossover = linear.phase_margin_deg(p)
    return p, {"bw": linear.bandwidth_hz(p), "pm": margin, "crossover": crossover,
               "trimmed": p.k_proportional / (2 * math.pi * linear.CROSSOVER_HZ * 2 * m)}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def committed(path, folder):
    """Cold start and loop figures at M = 7 and 14 from a committed parameter file, with no block runs."""
    corner_model = Corner.load(path)
    print(f"parameters from: {corner_model.run}")
    for m in (7, 14):
        start = dict(logic.cold_start(path, m, REF_PERIOD, folder / f"cold_start_m{m}"))
        if not start["locked"]:
            raise ValueError(f"the cold start at M = {m} did not lock")
        _, result = loop_figures(corner_model, m, start)
        print(f"m{m}: lock {float(start['lock_us']):.2f} us, band {start['band']}, preset {start['preset']}, "
              f"trim {start['trim']}, gain {start['gain']}, trimmed gain {result['trimmed']:.3f}, "
              f"bandwidth {result['bw'] / 1e6:.3f} MHz, margin {result['pm']:.1f} deg")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--parameters":
        committed(Path(sys.argv[2]).resolve(), ROOT / "build/model")
        return
    settings = corner()
    folder = Path(settings["dir"]).resolve()

    # block runs at this corner
    parameters, measured = model_measure.measure(settings, folder)
    parameters["run"] = f"model bench at corner {settings['corner']} under signoff, {model_measure.revision()}"
    model_measure.check_parameters(parameters)
    path = folder / "corner.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    for name, value in list(model_measure.flatten({key: value for key, value in parameters.items() if key != "run"})) \
            + list(measured.items()):
        print(f"{name} = {value:.6g}")
    corner_model = Corner.load(path)

    # cold start of the logic around the plant
    starts = cold_starts(path, corner_model, folder)
    lock_us = worst_lock(starts)
    print(f"cold_start_failures = {sum(1 for start in starts.values() if not start['locked'])}")
    if lock_us is not None:
        print(f"lock_us = {lock_us:.3f}")

    # loop dynamics with the trim and gain the logic chose at 125 MHz
    dynamics = {}
    for m in (7, 14):
        p, result = loop_figures(corner_model, m, starts[(m, "")])
        dynamics[m] = p
        print(f"trim_m{m} = {starts[(m, '')]['trim']}")
        print(f"gain_m{m} = {starts[(m, '')]['gain']}")
        print(f"trimmed_gain_m{m} = {result['trimmed']:.4f}")
        print(f"crossover_m{m}_mhz = {result['crossover'] / 1e6:.4f}")
        print(f"bw_m{m}_mhz = {result['bw'] / 1e6:.4f}")
        print(f"pm_m{m}_deg = {result['pm']:.2f}")

    # jitter at 3.5 GHz
    p = dynamics[14]
    jitter = noise.jitter_by_source(corner_model, p)
    for source, value in jitter.items():
        if source != "total":
            print(f"rj_{source}_ps = {value * 1e12:.4f}")
    print(f"rj_ps = {jitter['total'] * 1e12:.4f}")
    tone, level, tone_jitter = noise.worst_tone(p)[1:]
    print(f"delta_sigma_worst_tone_mhz = {tone / 1e6:.4f}")
    print(f"delta_sigma_worst_tone_dbc = {level:.2f}")
    print(f"delta_sigma_jitter_ps = {tone_jitter * 1e12:.4f}")
    print(f"supply_suppression = {supply.suppression(p):.4f}")
    print(f"supply_jitter_ps = {supply.supply_jitter(corner_model.pushing_vcml, p) * 1e12:.4f}")

    # the DAC after the corner's supply and temperature move to their other ends
    # an end whose ring run failed leaves drift_held unprinted, so its row fails as not measured
    start = starts[(14, "")]
    cases = []
    if corner_model.temperature_drift:
        cases, worst = drift.drift_margin(corner_model, start["band"], int(start["preset"]))
        for case in cases:
            print(f"drift {case.label}: factor {case.factor:.4f}, code {case.needed:.1f} in the lock band, "
                  f"band {case.band} code {case.code:.1f} after {case.hops} band steps, margin {case.margin:.1f}"
                  + (f", {case.note}" if case.note else ""))
        print(f"drift_margin_codes = {worst.margin:.1f}")
    if cases and measured.get("ring_end_failures", 1) == 0:
        print(f"drift_held = {int(all(case.held for case in cases))}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, logic.BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
