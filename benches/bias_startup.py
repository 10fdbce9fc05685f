#!/usr/bin/env python3
"""Bias cell start-up from both supply orders, its output currents, compliance and references.

Run by signoff as a command bench, or by hand with --corner after make netlists.
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cp_modes import PERIOD, bench_settings, includes, pwl, read_table, window_mean  # noqa: E402
from lv_stress import NetlistError, deck_devices, nets, worst_stress  # noqa: E402
from ngspice_run import SimulationError, run  # noqa: E402

OUTPUTS = ("ibias_cp", "ibias_tvc", "ibias_ring", "ibias_dac", "ibias_div2", "ibias_c2c_out", "ibias_c2c_fb")
REFERENCES = ("vrefp", "vrefn", "vfine_ref")
NOMINAL = 20e-6
RAMP, GAP, SETTLE = 50, 25, 250
STRESS_CHUNK = 40


def settle_time(time, value, final, tolerance, start):
    """Time after START at which VALUE last entered the band final +- tolerance*|final|."""
    time, value = np.asarray(time), np.asarray(value)
    if final == 0 or not time[0] <= start < time[-1]:
        raise SimulationError(f"no settling window from {start} with final value {final}")
    after = time >= start
    outside = np.abs(value[after] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    if last == len(times) - 1:
        return float(times[-1] - start)
    return float(times[last + 1] - start)


def started(currents, nominal=NOMINAL):
    """1 when every final current is within a factor of two of nominal, else 0."""
    values = np.asarray(list(currents))
    if values.size == 0:
        raise SimulationError("no currents to judge")
    return int(np.all((values > 0.5 * nominal) & (values < 2 * nominal)))


def spread_pct(values, nominal):
    """Peak-to-peak of VALUES in percent of NOMINAL."""
    values = np.asarray(values)
    if values.size < 2 or nominal == 0:
        raise SimulationError("spread needs two values and a nominal")
    return float(100 * (values.max() - values.min()) / abs(nominal))


def loads():
    """Each output sinks into a stand-in of its block's input diode, except the pump and the clock c2c.

    The c2c's inputs stand for the ring's outputs, which sit at vcml while the ring's tail is off, and its
    output drives a clock-tree buffer."""
    meters = "".join(f"Vm_{net} {net} l_{net} 0\n" for net in OUTPUTS)
    return meters + """xcp 0 vdd 0 vdd 0 0 trim4 0 0 0 0 l_ibias_cp vfine_ref vfine vdd 0 cp
xtrim4 trim4 vdd vdd 0 sg13g2_buf_1
XLtvc l_ibias_tvc l_ibias_tvc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=8
XLring l_ibias_ring l_ibias_ring 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XLdac l_ibias_dac l_ibias_dac 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XLdiv l_ibias_div2 l_ibias_div2 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Vc2c vcml vcml_c2c 0
xc2c ring_p ring_n clk_out l_ibias_c2c_out vcml_c2c vdd 0 c2c
Rring_p vcml_c2c ring_p 1k
Rring_n vcml_c2c ring_n 1k
xclock clock_tree clk_out vdd 0 sg13g2_buf_16
Cclock clk_out 0 50f
Ctree clock_tree 0 200f
XLcf l_ibias_c2c_fb l_ibias_c2c_fb 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XCdacp vrefp 0 cap_cmim w=11.5u l=11.5u m=1
XCdacn vrefn 0 cap_cmim w=11.5u l=11.5u m=1
XLfine 0 vfine 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1
"""


def ramp(first, edge=RAMP * PERIOD, gap=GAP * PERIOD):
    start = 0.0 if first else edge + gap
    return start, start + edge


def ramp_points(start, end, value):
    return [(0.0, 0.0)] + ([(start, 0.0)] if start > 0 else []) + [(end, value)]


def startup_deck(settings, folder, order, stress=()):
    vdd_start, vdd_end = ramp(order == "vdd_first")
    vcml_start, vcml_end = ramp(order == "vcml_first")
    stop = (2 * RAMP + GAP + SETTLE) * PERIOD
    vectors = " ".join([f"i(Vm_{net})" for net in OUTPUTS] + [f"v({net})" for net in REFERENCES]
                       + ["i(Vcml)", "i(Vc2c)", "i(Vsupply)", "v(xbias.start)", "v(xbias.vcn)"])
    return f"""* bias_startup {order}
{includes(settings)}
Vdd vdd 0 {pwl(ramp_points(vdd_start, vdd_end, settings['vdd']))}
Vcml vcml 0 {pwl(ramp_points(vcml_start, vcml_end, settings['vcml']))}
Vsupply vdd vdd_bias 0
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd_bias 0 bias
{loads()}
* gear: trapezoidal steps of up to 1 ns ring on the clock buffer's edges and read as terminal stress
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.4e} 0 1n
wrdata {folder}/startup_{order}.txt {vectors}
{stress_lines(folder, order, stress)}.endc
.end
"""


def stress_lines(folder, order, stress, chunk=STRESS_CHUNK):
    """wrdata commands for the nets of the 1.2 V MOS, a few dozen to a file."""
    groups = [stress[start:start + chunk] for start in range(0, len(stress), chunk)]
    return "".join(f"wrdata {folder}/stress_{order}_{index}.txt " + " ".join(f"v({net})" for net in group) + "\n"
                   for index, group in enumerate(groups))


def read_stress(folder, order, count, chunk=STRESS_CHUNK):
    table = {}
    for index in range((count + chunk - 1) // chunk):
        table.update(read_table(Path(folder) / f"stress_{order}_{index}.txt"))
    return table


def compliance_deck(settings, folder):
    """Every output into one swept source, and vfine_ref from a 200 uA sink to a 100 uA source."""
    meters = "".join(f"Vo_{net} {net} sweep 0\n" for net in OUTPUTS)
    currents = " ".join(f"i(Vo_{net})" for net in OUTPUTS)
    return f"""* bias_startup compliance
{includes(settings)}
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{vcml}}
Vsweep sweep 0 0.5
{meters}Iload vfine_ref 0 0
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 bias
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep 0.3 1.0 0.025
wrdata {folder}/compliance.txt {currents}
dc Iload -200u 100u 10u
wrdata {folder}/regulation.txt v(vfine_ref)
.endc
.end
"""


def startup_figures(table, order, settings):
    time = table["time"]
    start = (2 * RAMP + GAP) * PERIOD
    stop = time[-1]
    figures = {}
    finals = {}
    settle = []
    for net in OUTPUTS:
        current = table[f"i(vm_{net})"]
        finals[net] = window_mean(time, current, stop - 25 * PERIOD, stop)
        settle.append(settle_time(time, current, finals[net], 0.01, start))
    for net in REFERENCES:
        voltage = table[f"v({net})"]
        final = window_mean(time, voltage, stop - 25 * PERIOD, stop)
        settle.append(settle_time(time, voltage, final, 0.01, start))
        if order == "vdd_first":
            figures[f"{net}_v"] = final
    figures[f"settle_ns_{order}"] = 1e9 * max(settle)
    figures[f"started_{order}"] = started(finals.values())
    if order == "vdd_first":
        for net, value in finals.items():
            figures[f"{net.replace('ibias_', 'i_')}_ua"] = 1e6 * value
        bias_vdd = window_mean(time, table["i(vsupply)"], stop - 25 * PERIOD, stop)
        bias_vcml = -window_mean(time, table["i(vcml)"] + table["i(vc2c)"], stop - 25 * PERIOD, stop)
        figures["start_off_v"] = window_mean(time, table["v(xbias.vcn)"] - table["v(xbias.start)"],
                                             stop - 25 * PERIOD, stop)
        figures["power_mw"] = 1e3 * (settings["vdd"] * bias_vdd + settings["vcml"] * bias_vcml)
    return figures


def compliance_figures(folder):
    figures = {}
    table = read_table(Path(folder) / "compliance.txt")
    spreads = {net: spread_pct(table[f"i(vo_{net})"], NOMINAL) for net in OUTPUTS}
    figures["compliance_lv_pct"] = max(spreads[net] for net in OUTPUTS[:2])
    window = table["v-sweep"] <= 0.8 + 1e-9
    figures["compliance_lv_08_pct"] = max(spread_pct(table[f"i(vo_{net})"][window], NOMINAL) for net in OUTPUTS[:2])
    figures["compliance_hv_pct"] = max(spreads[net] for net in OUTPUTS[2:])
    table = read_table(Path(folder) / "regulation.txt")
    figures["vfine_ref_load_mv"] = 1e3 * float(np.ptp(table["v(vfine_ref)"]))
    return figures


def main():
    settings = bench_settings("bias_startup", ("cp", "bias", "c2c"))
    folder = Path(settings["dir"]).resolve()
    figures = {}
    worst = []
    for order in ("vdd_first", "vcml_first"):
        devices = deck_devices(startup_deck(settings, folder, order), folder)
        saved = nets(devices)
        run(startup_deck(settings, folder, order, saved), folder, f"startup_{order}")
        figures.update(startup_figures(read_table(folder / f"startup_{order}.txt"), order, settings))
        volts, device, pair = worst_stress(read_stress(folder, order, len(saved)), devices)
        figures[f"lv_stress_v_{order}"] = volts
        worst.append((volts, order, device, pair))
    figures["started"] = min(figures["started_vdd_first"], figures["started_vcml_first"])
    volts, order, device, pair = max(worst)
    figures["lv_stress_v"] = volts
    figures["lv_devices"] = len(devices)
    print(f"lv_stress at {device}, {pair[0]} to {pair[1]}, {order.replace('_', ' ')}")
    run(compliance_deck(settings, folder), folder, "compliance")
    figures.update(compliance_figures(folder))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
