#!/usr/bin/env python3
"""Key figures of the PLL at one corner in about two CPU minutes, from the decks and measurements of the
ring, tdc and loop benches."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import ring  # noqa: E402
import tdc  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402
from ngspice_run import SimulationError, corner  # noqa: E402

# DAC code at which the loop settles in band 10 at tt (loop bench), near 3.5 GHz
LOOP_DAC = 153
TDC_INPUTS_PS = (0, 50, -50, 100, -100, 200, -200)
TRIM = 16


def tdc_figures(cycles):
    """Code at each input and the gain in mV/ps, from the tdc bench's measured cycles."""
    figures = {}
    for cycle in cycles:
        picoseconds = round(cycle["error"] * 1e12)
        sign = "minus" if picoseconds < 0 else "plus" if picoseconds > 0 else ""
        name = f"tdc_code_{sign}{abs(picoseconds)}ps"
        if name in figures:
            raise ValueError(f"two cycles at {picoseconds} ps")
        figures[name] = cycle["code"]
    figures["tdc_gain_mv_per_ps"] = tdc.transfer_gain([(cycle["error"], cycle["vtvc"]) for cycle in cycles]) * 1e-9
    return figures


def main():
    settings = corner()
    folder = Path(settings["dir"]).resolve()
    figures = {}

    # output range, each end from a kick
    bottom = ring.ring_frequency(settings, folder, "ring_bottom", 0, 0)
    top = ring.ring_frequency(settings, folder, "ring_top", ring.BANDS - 1, ring.CODES - 1)

    # the loop's band starts from the top band's state, which saves the kick's settling cycles
    band = loop.EXPECTED_BAND
    planned = ring.planned_frequency(settings, (band, LOOP_DAC), (top["band"], top["code"]), top["frequency"])
    target = ring.ring_frequency(settings, folder, f"ring_band{band}", band, LOOP_DAC, planned=planned, start=top)
    figures["ring_bottom_ghz"] = bottom["frequency"] / 1e9
    figures["ring_top_ghz"] = top["frequency"] / 1e9
    figures[f"ring_band{band}_ghz"] = target["frequency"] / 1e9
    figures[f"ring_band{band}_dac"] = LOOP_DAC
    figures[f"ring_dac_power_band{band}_mw"] = target["power"] * 1e3

    # tdc, one reference cycle for each input after the first reset
    bench = tdc.Bench(settings)
    plan = [(0.0, tdc.PROBE_DUTY)] + [(error * 1e-12, tdc.PROBE_DUTY) for error in TDC_INPUTS_PS]
    figures.update(tdc_figures(bench.simulate(plan)))

    # pump forced up against parked, one operating point
    pump = loop.Loop(settings, (), folder / "pump")
    figures[f"ip_r_t{TRIM}_mv"] = loop.pump_swing(pump, TRIM) * TRIM * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
