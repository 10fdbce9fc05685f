#!/usr/bin/env python3
"""Charge pump with the bias cell in its off, forced-up and normal modes.

Run by signoff as a command bench, or by hand with --corner after make netlists.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import SimulationError, corner, preamble, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", temp=27, vdd=1.2, vcml=2.5),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", temp=105, vdd=1.14,
               vcml=2.375),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", temp=-40, vdd=1.26,
               vcml=2.625),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", temp=-40, vdd=1.14,
                    vcml=2.375),
    "ff_hot_low": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", temp=105,
                       vdd=1.14, vcml=2.375),
    "ss_fast_passives": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", hbt="hbt_wcs", dio="dio_ss", temp=105,
                             vdd=1.14, vcml=2.375),
    "ff_slow_passives": dict(mos="mos_ff", res="res_wcs", cap="cap_wcs", hbt="hbt_bcs", dio="dio_ff", temp=-40,
                             vdd=1.26, vcml=2.625),
}
PERIOD = 8e-9
TRIMS = (1, 16, 31)
BIAS_PORTS = ("ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb "
              "vrefp vrefn vfine_ref vcml vdd 0")


def hand_settings(name, cells):
    """Header and netlist of a hand run at the corner given on the command line."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()
    values = CORNERS[args.corner]
    folder = Path(args.dir or f"/tmp/runs/cpbias/{name}/{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f".lib {MODELS}/cornerMOSlv.lib {values['mos']}\n"
        f".lib {MODELS}/cornerMOShv.lib {values['mos']}\n"
        f".lib {MODELS}/cornerRES.lib {values['res']}\n"
        f".lib {MODELS}/cornerCAP.lib {values['cap']}\n"
        f".lib {MODELS}/cornerHBT.lib {values['hbt']}\n"
        f".lib {MODELS}/cornerDIO.lib {values['dio']}\n"
        f".temp {values['temp']}\n"
        f".param vdd={values['vdd']} vcml={values['vcml']}\n")
    netlist = folder / "cells.spice"
    parts = []
    for cell in cells:
        path = ROOT / "build/cells" / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing, run make netlists")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    return dict(corner=args.corner, vdd=values["vdd"], vcml=values["vcml"], dir=str(folder),
                header=str(header), netlist=str(netlist))


def bench_settings(name, cells):
    if os.environ.get("SIGNOFF_CORNER"):
        return corner()
    return hand_settings(name, cells)


def includes(settings):
    """Model, cell and standard-cell includes, the last only where the netlist lacks them."""
    paths = [Path(settings["header"]), Path(settings["netlist"])]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError("missing " + ", ".join(missing))
    text = "".join(path.read_text() for path in paths)
    used = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_buf_2")
    extra = "" if all(f".subckt {cell} " in text.lower() for cell in used) else f".include {STDCELLS}\n"
    return preamble(settings) + extra


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} does not match {len(names)} columns")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def series_resistance(vfine, vref, ammeter):
    """Least-squares resistance of the series resistor from the off-mode sweep."""
    drop, current = np.asarray(vfine) - np.asarray(vref), np.asarray(ammeter)
    if drop.size < 2 or not np.any(current):
        raise SimulationError("off-mode sweep has no current")
    return float(np.sum(drop * drop) / np.sum(drop * current))


def pump_current(vfine, vref, ammeter, resistance):
    """Pump current into vfine, from the bench source current and the drop on the series resistor."""
    return (np.asarray(vfine) - np.asarray(vref)) / np.asarray(resistance) - np.asarray(ammeter)


def at(x, y, point):
    """y at x = point, linear between samples, and an error outside the sweep."""
    x = np.asarray(x)
    if not x.min() <= point <= x.max():
        raise SimulationError(f"{point} is outside the sweep {x.min()} to {x.max()}")
    return float(np.interp(point, x, y))


def worst_mismatch_pct(vfine, up, down, low=0.3, high=0.8):
    """Largest |up - down| over the window, in percent of their mean."""
    vfine, up, down = map(np.asarray, (vfine, up, down))
    window = (vfine >= low - 1e-9) & (vfine <= high + 1e-9)
    if not window.any():
        raise SimulationError("no sweep points between %g and %g V" % (low, high))
    ratio = np.abs(up[window] - down[window]) / (0.5 * (up[window] + down[window]))
    return float(100 * ratio.max())


def window_mean(time, value, start, stop):
    """Mean of value over [start, stop], weighted by the time steps."""
    time, value = np.asarray(time), np.asarray(value)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise SimulationError(f"window {start} to {stop} is outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def charge_per_cycle(mean_drop, baseline, resistance, period=PERIOD):
    """Charge a cycle from the mean drop on the series resistor, less the idle drop."""
    return (mean_drop - baseline) * period / resistance


def pulse_mismatch(up, down, zero, current, overlap):
    """Up against down gain of the net pulses, and the equal-pulse charge against the overlap charge."""
    gain_up, gain_down = up - zero, zero - down
    if gain_up <= 0 or gain_down <= 0:
        raise SimulationError(f"net pulses moved the wrong way: up {up:.3g} C, down {down:.3g} C, zero {zero:.3g} C")
    return {"updn_gain_mismatch_pct": 200 * (gain_up - gain_down) / (gain_up + gain_down),
            "overlap_mismatch_pct": 100 * zero / (current * overlap)}


def digital(name, node, wave):
    """A bench logic source through 100 ohm into a kit buffer, as the logic drives the pump."""
    return (f"V{name} s_{name} 0 {wave}\n"
            f"R{name} s_{name} r_{name} 100\n"
            f"x{name} {node} r_{name} vdd 0 sg13g2_buf_2\n")


def loads():
    """Bias outputs and vfine loaded as in the loop."""
    return """XLtvc ibias_tvc ibias_tvc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=8
XLring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XLdac ibias_dac ibias_dac 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XLdiv ibias_div2 ibias_div2 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XLco ibias_c2c_out ibias_c2c_out 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XLcf ibias_c2c_fb ibias_c2c_fb 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
XCdacp vrefp 0 cap_cmim w=11.5u l=11.5u m=1
XCdacn vrefn 0 cap_cmim w=11.5u l=11.5u m=1
XLfine 0 vfine 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XCfine vfine 0 cap_cmim w=5.8u l=5.8u m=1
"""


STATES = {
    "off": dict(mode1=0, mode0=0, up=0, upb=1, dn=0, dnb=1),
    "up": dict(mode1=1, mode0=0, up=0, upb=1, dn=0, dnb=1),
    "down": dict(mode1=0, mode0=1, up=0, upb=1, dn=1, dnb=0),
}


def static_deck(settings, folder, trim, state):
    """DC sweep of vfine in one state at one trim, run on its own from a fresh operating point."""
    vdd = settings["vdd"]
    levels = dict(STATES[state], **{f"trim{bit}": (trim >> bit) & 1 for bit in range(5)})
    sources = "".join(digital(name, name, f"dc {vdd * value}") for name, value in levels.items())
    return f"""* cp_modes static sweep {state} trim {trim}
{includes(settings)}
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{vcml}}
xbias {BIAS_PORTS} bias
{loads()}
{sources}
xcp up upb dn dnb mode1 mode0 trim4 trim3 trim2 trim1 trim0 ibias_cp vfine_ref vfine vdd 0 cp
Vforce force 0 0.5
Rforce force meter 10
Vammeter meter vfine 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vforce 0.2 1.0 0.025
wrdata {folder}/dc_{state}_{trim}.txt v(vfine) v(vfine_ref) i(Vammeter)
.endc
.end
"""


def static_figures(folder):
    figures = {}
    mismatch = []
    for trim in TRIMS:
        off = read_table(folder / f"dc_off_{trim}.txt")
        resistance = series_resistance(off["v(vfine)"], off["v(vfine_ref)"], off["i(vammeter)"])
        currents = {}
        for state in ("up", "down"):
            table = read_table(folder / f"dc_{state}_{trim}.txt")
            sign = 1 if state == "up" else -1
            currents[state] = sign * pump_current(table["v(vfine)"], table["v(vfine_ref)"],
                                                  table["i(vammeter)"], resistance)
        vfine = off["v(vfine)"]
        figures[f"i_up_ua_t{trim}"] = 1e6 * at(vfine, currents["up"], 0.5)
        figures[f"i_dn_ua_t{trim}"] = 1e6 * at(vfine, currents["down"], 0.5)
        mismatch.append(worst_mismatch_pct(vfine, currents["up"], currents["down"]))
        if trim == 31:
            figures["r_ohm"] = resistance
            figures["up_compliance_pct"] = 100 * (at(vfine, currents["up"], 0.85) / at(vfine, currents["up"], 0.5) - 1)
            figures["dn_compliance_pct"] = 100 * (at(vfine, currents["down"], 0.3)
                                                  / at(vfine, currents["down"], 0.5) - 1)
    figures["updn_mismatch_pct"] = max(mismatch)
    return figures


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def level_wave(levels, cycles, vdd, edge=50e-12):
    """Piecewise-constant logic wave: one level a segment of CYCLES reference cycles."""
    points = [(0.0, vdd * levels[0])]
    for index in range(1, len(levels)):
        start = index * cycles * PERIOD
        points += [(start, vdd * levels[index - 1]), (start + edge, vdd * levels[index])]
    return pwl(points)


def forced_deck(settings, folder, cycles):
    """Off, then forced up at trim 1, 16 and 31, a segment of CYCLES reference cycles each."""
    vdd = settings["vdd"]
    trims = (16,) + TRIMS
    mode1 = (0, 1, 1, 1)
    waves = {"up": "dc 0", "upb": f"dc {vdd}", "dn": "dc 0", "dnb": f"dc {vdd}", "mode0": "dc 0",
             "mode1": level_wave(mode1, cycles, vdd)}
    for bit in range(4, -1, -1):
        waves[f"trim{bit}"] = level_wave([(trim >> bit) & 1 for trim in trims], cycles, vdd)
    sources = "".join(digital(name, name, wave) for name, wave in waves.items())
    stop = (len(trims) * cycles + 1) * PERIOD
    return f"""* cp_modes forced up
{includes(settings)}
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{vcml}}
xbias {BIAS_PORTS} bias
{loads()}
{sources}
xcp up upb dn dnb mode1 mode0 trim4 trim3 trim2 trim1 trim0 ibias_cp vfine_ref vfine vdd 0 cp
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 100p
wrdata {folder}/forced.txt v(vfine) v(vfine_ref)
.endc
.end
"""


def pulse_points(width_up, width_dn, cycles_idle, cycles, vdd, edge=30e-12, delay=1e-9):
    """UP and DN pulses that end together, as a PFD's reset does: idle, then one segment for each width pair."""
    up, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    cycle = cycles_idle
    for wide_up, wide_dn in zip(width_up, width_dn):
        for _ in range(cycles):
            end = cycle * PERIOD + delay + max(wide_up, wide_dn)
            for points, width in ((up, wide_up), (dn, wide_dn)):
                start = end - width
                points += [(start, 0.0), (start + edge, vdd), (end, vdd), (end + edge, 0.0)]
            cycle += 1
    return up, dn


def normal_deck(settings, folder, cycles_idle, cycles, widths):
    """Normal mode at trim 16 with PFD-like pulses: idle, up ahead, down ahead, equal."""
    vdd = settings["vdd"]
    up, dn = pulse_points([w[0] for w in widths], [w[1] for w in widths], cycles_idle, cycles, vdd)
    waves = {"up": pwl(up), "upb": pwl([(t, vdd - v) for t, v in up]),
             "dn": pwl(dn), "dnb": pwl([(t, vdd - v) for t, v in dn]),
             "mode1": "dc 0", "mode0": f"dc {vdd}"}
    for bit in range(4, -1, -1):
        waves[f"trim{bit}"] = f"dc {vdd * ((16 >> bit) & 1)}"
    sources = "".join(digital(name, name, wave) for name, wave in waves.items())
    stop = (cycles_idle + len(widths) * cycles + 1) * PERIOD
    return f"""* cp_modes normal
{includes(settings)}
Vdd vdd 0 {{vdd}}
Vcml vcml 0 {{vcml}}
xbias {BIAS_PORTS} bias
{loads()}
{sources}
Vsupply vdd vdd_cp 0
xcp up upb dn dnb mode1 mode0 trim4 trim3 trim2 trim1 trim0 ibias_cp vfine_ref vfine vdd_cp 0 cp
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop:.4e} 0 25p
wrdata {folder}/normal.txt v(vfine) v(vfine_ref) i(Vsupply)
.endc
.end
"""


def segment_drop(table, segment, cycles, offset=0, average=5):
    """Mean vfine - vfine_ref over the last AVERAGE cycles of a segment."""
    stop = (offset + (segment + 1) * cycles) * PERIOD
    drop = table["v(vfine)"] - table["v(vfine_ref)"]
    return window_mean(table["time"], drop, stop - average * PERIOD, stop)


def main():
    settings = bench_settings("cp_modes", ("cp", "bias"))
    folder = Path(settings["dir"]).resolve()
    figures = {}

    # static sweeps
    for trim in TRIMS:
        for state in STATES:
            run(static_deck(settings, folder, trim, state), folder, f"cp_static_{state}_{trim}")
    figures.update(static_figures(folder))
    resistance = figures["r_ohm"]

    # off and forced up
    cycles = 30
    run(forced_deck(settings, folder, cycles), folder, "cp_forced")
    table = read_table(folder / "forced.txt")
    figures["vfine_off_mv"] = 1e3 * segment_drop(table, 0, cycles)
    for index, trim in enumerate(TRIMS):
        figures[f"ipr_mv_t{trim}"] = 1e3 * segment_drop(table, index + 1, cycles)

    # normal mode pulses
    idle, cycles = 20, 25
    widths = [(0.6e-9, 0.5e-9), (0.5e-9, 0.6e-9), (0.5e-9, 0.5e-9)]
    run(normal_deck(settings, folder, idle, cycles, widths), folder, "cp_normal")
    table = read_table(folder / "normal.txt")
    baseline = window_mean(table["time"], table["v(vfine)"] - table["v(vfine_ref)"],
                           (idle - 5) * PERIOD, idle * PERIOD)
    charges = [charge_per_cycle(segment_drop(table, index, cycles, offset=idle), baseline, resistance)
               for index in range(len(widths))]
    figures["q_up_fc"], figures["q_dn_fc"], figures["q_zero_fc"] = (1e15 * q for q in charges)
    stop = (idle + len(widths) * cycles) * PERIOD
    figures["power_mw"] = 1e3 * settings["vdd"] * window_mean(table["time"], table["i(vsupply)"],
                                                            stop - cycles * PERIOD, stop)
    figures.update(pulse_mismatch(*charges, 0.5e-6 * (figures["i_up_ua_t16"] + figures["i_dn_ua_t16"]),
                                  widths[2][0]))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
