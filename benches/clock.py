#!/usr/bin/env python3
"""Clock-output c2c at the top of the range, driven like the ring and loading a clock-tree root."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cp_modes import CORNERS, bench_settings, includes, read_table  # noqa: E402
from loop_measure import MeasurementError, rising_edges  # noqa: E402
from ngspice_run import SimulationError, run  # noqa: E402

FREQUENCY = 3.5e9
SETTLE_CYCLES = 70
DRIFT_START = 20
COUNT_CYCLES = 20
STEPS_PER_CYCLE = 200
SOURCE_RESISTANCE = 600
WIRE_LOAD = "50f"
TREE_LOAD = "200f"

# ring outputs at 3.5 GHz, single-ended (low, high) and the vcml of the run in volts, keyed by process
# and temperature. From the ring bench's deck run alone at each setting (band and DAC code given) on the
# schematic of commit 75c3cb5, over six cycles after fourteen.
RING_OUTPUT = {
    ("tt", 27): (2.2737, 2.4545, 2.5),     # band 10, code 151, 3.5017 GHz
    ("ss", 105): (2.0930, 2.3248, 2.375),  # band 13, code 782, 3.5006 GHz
    ("ff", -40): (2.4079, 2.5711, 2.625),  # band 6, code 196, 3.5036 GHz
    ("ff", 105): (2.0909, 2.3097, 2.375),  # vdd 1.14 V, band 8, code 200, 3.5047 GHz
}

# the ring finds no operating point at ss and -40 C (the bias cell's floating compensation node), so
# that crossing takes the ss levels, moved with vcml
BORROWED = {("ss", -40): ("ss", 105)}

UNUSED_BIAS = ("ibias_cp", "ibias_tvc", "ibias_ring", "ibias_dac", "ibias_div2", "ibias_c2c_fb")


def ring_output(settings):
    """Low and high level of each ring output at this corner, which must be one that was measured."""
    process = settings.get("process") or settings["corner"]
    temp = settings.get("temp") or CORNERS[settings["corner"]]["temp"]
    key = (process, round(float(temp)))
    key = BORROWED.get(key, key)
    if key not in RING_OUTPUT:
        raise SimulationError(f"no ring output level measured at {key[0]} and {key[1]} C")
    low, high, vcml = RING_OUTPUT[key]
    return low + settings["vcml"] - vcml, high + settings["vcml"] - vcml


def clock_deck(settings, folder):
    low, high = ring_output(settings)
    common, amplitude = (low + high) / 2, (high - low) / 2
    period = 1 / FREQUENCY
    step = period / STEPS_PER_CYCLE
    stop = (SETTLE_CYCLES + COUNT_CYCLES + 1) * period
    loads = "".join(f"xload_{net} {net} {net} 0 0 sg13_hv_nmos w=2u l=1u\n" for net in UNUSED_BIAS if net != "ibias_cp")
    return f"""* clock-output c2c at {FREQUENCY / 1e9:g} GHz
{includes(settings)}
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{vcml}}
Vc2c vcml vcml_c2c 0
Vsource_p source_p 0 sin({common:.4f} {amplitude:.4f} {FREQUENCY:.6e} 0 0 0)
Vsource_n source_n 0 sin({common:.4f} {amplitude:.4f} {FREQUENCY:.6e} 0 0 180)
Rsource_p source_p inp {SOURCE_RESISTANCE}
Rsource_n source_n inn {SOURCE_RESISTANCE}
xc2c inp inn clk_out ibias_c2c_out vcml_c2c vdd 0 c2c
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 bias
xload_ibias_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u
{loads}xclock clock_tree clk_out vdd 0 sg13g2_buf_16
Cwire clk_out 0 {WIRE_LOAD}
Ctree clock_tree 0 {TREE_LOAD}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {folder}/clock.txt v(clk_out) v(inp) v(inn) v(clock_tree) i(Vc2c)
.endc
.end
"""


def falling_edges(time, voltage, threshold):
    return rising_edges(time, -np.asarray(voltage, dtype=float), -threshold)


def duty_cycle(time, voltage, threshold, start, name="clk_out"):
    """Mean high time over mean period of the whole cycles after START in percent, and the periods."""
    time = np.asarray(time, dtype=float)
    rises = rising_edges(time, voltage, threshold)
    falls = falling_edges(time, voltage, threshold)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasurementError(f"{name}: {rises.size} rising edges after {start:.3e} s, three needed")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError(f"{name}: {inside.size} falling edges between rises at {first:.4e} and "
                                   f"{second:.4e} s")
        highs.append(inside[0] - first)
    periods = np.diff(rises)
    return 100 * float(np.sum(highs) / np.sum(periods)), periods


def rail_gap_pct(voltage, supply):
    """Larger of the gaps from the high level to the supply and from the low level to ground, in percent."""
    voltage = np.asarray(voltage, dtype=float)
    if voltage.size < 2 or supply <= 0:
        raise MeasurementError("no clock samples or no supply")
    return 100 * max(supply - float(voltage.max()), float(voltage.min())) / supply


def delay_drift_ps(time, difference, clock, threshold, start, cycles):
    """Mean delay from the input's rising zero crossings to clk_out's rising edges over the last CYCLES,
    less that over the first CYCLES after START, in ps."""
    inputs = rising_edges(time, difference, 0.0)
    outputs = rising_edges(time, clock, threshold)
    inputs = inputs[inputs >= start]
    delays = []
    for edge in inputs:
        later = outputs[outputs > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 2 * cycles:
        raise MeasurementError(f"{len(delays)} input edges with a clk_out edge after them, {2 * cycles} needed")
    delays = np.asarray(delays[:-1])
    return 1e12 * float(delays[-cycles:].mean() - delays[:cycles].mean())


def clock_figures(table, supply, vcml, frequency=FREQUENCY):
    time = table["time"]
    period = 1 / frequency
    start = SETTLE_CYCLES * period
    window = time >= start
    if time[-1] < start + COUNT_CYCLES * period:
        raise MeasurementError(f"the run ends at {time[-1]:.3e} s, before the counted cycles")
    clock = table["v(clk_out)"]
    duty, periods = duty_cycle(time, clock, supply / 2, start)
    if periods.size < COUNT_CYCLES - 1 or np.any(np.abs(periods - period) > 0.05 * period):
        raise MeasurementError(f"clk_out does not follow the input: {periods.size} periods from "
                               f"{periods.min():.4e} to {periods.max():.4e} s")
    return {
        "clock_duty_pct": duty,
        "clock_rail_gap_pct": rail_gap_pct(clock[window], supply),
        "clock_high_v": float(clock[window].max()),
        "clock_low_v": float(clock[window].min()),
        "delay_drift_ps": delay_drift_ps(time, table["v(inp)"] - table["v(inn)"], clock, supply / 2,
                                         DRIFT_START * period, 10),
        "tree_duty_pct": duty_cycle(time, table["v(clock_tree)"], supply / 2, start, "clock_tree")[0],
        "input_pp_v": float(np.ptp(table["v(inp)"][window] - table["v(inn)"][window])),
        "c2c_vcml_ma": 1e3 * float(np.mean(table["i(vc2c)"][window])),
        "c2c_vcml_mw": 1e3 * vcml * float(np.mean(table["i(vc2c)"][window])),
    }


def main():
    settings = bench_settings("clock", ("c2c", "bias"))
    folder = Path(settings["dir"]).resolve()
    run(clock_deck(settings, folder), folder, "clock")
    figures = clock_figures(read_table(folder / "clock.txt"), settings["vdd"], settings["vcml"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
