#!/usr/bin/env python3
"""Reference spur at 3.5 GHz from the PFD, pump, TVC and SAR on transistors in lock, with the ring's gain.

In lock the accumulator rests where the SAR code crosses 7.5, and fb stays later than ref by the error
there, read from the corner's TDC transfer. The PFD, pump (with its R and C3, and a replica of the
ring's fine transistor on vfine), TVC and SAR run at that error, driven as in the TDC bench, so the
pump's own mismatch and the converter's load on the PFD outputs are in vfine's ripple. The ring turns
the ripple into frequency modulation through its fine gain, from its own runs at the corner with vfine
50 mV either side of vfine_ref. The pump's trim comes from its own Ip*R a step.

vdd_spur_dbc is the sideband from 10 mV of ripple at 125 MHz on vdd, which reaches the ring through its
fine pair, referenced to a tap of vdd. The ring runs as in the loop bench's ring runs, with the idle
pump holding vfine to vfine_ref, and the ripple is on the vdd of every cell in that deck. It is printed
and gates nothing."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
import loop_measure as measure  # noqa: E402
import tdc  # noqa: E402
from ngspice_run import SimulationError, corner  # noqa: E402

REF_PERIOD = loop.REF_PERIOD
F_REF = 1 / REF_PERIOD
N = 2 * loop.M
FINE_STEP = 0.05
# the bands that the loop bench finds at 3.5 GHz
START_BANDS = {"tt": 10, "ss": 13, "ff": 6}
TDC_PROBES = tuple(step * 1e-12 for step in (0, 20, -20, 40, -40, 60, -60, 80, -80))
LOCK_CYCLES = 6
WINDOW = 2
LOCK_STEP = 10e-12
LOCK_CODES = (7, 8)
HARMONICS = 4
GRID = 2000
RIPPLE = 0.01
RIPPLE_START = REF_PERIOD
RIPPLE_PERIODS = 2
LOCK_SIGNALS = tdc.SIGNALS + ["vfine", "vfine_ref"]


def harmonic_amplitudes(time, wave, frequency, start, periods, orders=HARMONICS, points=GRID):
    """Peak amplitude of harmonics 1 to ORDERS of WAVE at FREQUENCY, by a DFT over PERIODS whole periods
    from START on a uniform grid of POINTS a period. A line through the means of the single periods is
    taken off first, because vfine's mean can still be settling toward the pump's offset in lock, and a
    drift over the window would leak into the fundamental."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise measure.MeasurementError("time and wave differ in length or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise measure.MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time does not rise")
    if int(periods) != periods or periods < 1 or frequency <= 0:
        raise measure.MeasurementError(f"{periods} periods at {frequency:g} Hz is no window")
    periods = int(periods)
    end = start + periods / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-12):
        raise measure.MeasurementError(f"the window {start:.4g} to {end:.4g} s lies outside the waveform")

    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, wave)
    means = samples.reshape(periods, points).mean(axis=1)
    if periods > 1:
        centres = start + (np.arange(periods) + 0.5) / frequency
        slope, intercept = np.polyfit(centres, means, 1)
        samples = samples - (slope * grid + intercept)
    else:
        samples = samples - means[0]

    phase = 2 * np.pi * frequency * (grid - start)
    return [float(2 * abs(np.mean(samples * np.exp(-1j * order * phase)))) for order in range(1, orders + 1)]


def sideband_dbc(deviation, offset):
    """Level of each first sideband, in dBc, of a carrier frequency-modulated with a peak deviation of
    DEVIATION Hz by a tone at OFFSET Hz. The index beta = DEVIATION / OFFSET is small, so each sideband
    is beta / 2 of the carrier. A ripple of V volts peak on vfine gives DEVIATION = K_fine * V, so at
    the reference offset

        spur_dbc = 20 log10(K_fine * V / (2 * f_ref))"""
    if not (math.isfinite(deviation) and math.isfinite(offset)) or deviation <= 0 or offset <= 0:
        raise measure.MeasurementError(f"a deviation of {deviation:g} Hz at {offset:g} Hz gives no sideband")
    beta = deviation / offset
    return 20 * math.log10(beta / 2)


def worst(levels):
    """The order and level of the highest of LEVELS, a mapping from harmonic order to dBc."""
    if not levels:
        raise measure.MeasurementError("no sideband levels to compare")
    if not all(math.isfinite(level) for level in levels.values()):
        raise measure.MeasurementError("a sideband level is not finite")
    order = max(levels, key=lambda key: levels[key])
    return order, levels[order]


def edge_deviation(edges, frequency, start, periods):
    """Peak frequency deviation at FREQUENCY of an oscillator from its rising EDGES over PERIODS whole
    periods from START, and its mean frequency. Each pair of neighbouring edges gives the frequency at
    their midpoint, and a least-squares fit of a quadratic and the tone gives the deviation. The
    quadratic takes the ring's slow drift as its bias line and DAC filter recover from start-up."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasurementError("the edge list holds a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("the edges are not in rising order")
    end = start + periods / frequency
    middles = (edges[1:] + edges[:-1]) / 2
    inside = (middles >= start) & (middles <= end)
    if edges.size < 2 or middles[0] > start + 0.1 / frequency or middles[-1] < end - 0.1 / frequency:
        raise measure.MeasurementError(f"the edges do not span the window {start:.4g} to {end:.4g} s")
    if np.count_nonzero(inside) < 8 * periods:
        raise measure.MeasurementError(f"{np.count_nonzero(inside)} ring periods in {periods} reference periods")

    times = middles[inside]
    instantaneous = 1 / np.diff(edges)[inside]
    phase = 2 * np.pi * frequency * times
    scaled = (times - (start + end) / 2) * frequency
    basis = np.column_stack([np.ones_like(times), scaled, scaled ** 2, np.cos(phase), np.sin(phase)])
    fit = np.linalg.lstsq(basis, instantaneous, rcond=None)[0]
    return float(math.hypot(fit[3], fit[4])), float(instantaneous.mean())


def ripple_deviation(path, frequency, start, periods):
    """Peak frequency deviation at FREQUENCY and mean frequency of the ring in the table at PATH."""
    data = measure.read_table(path, ["outp", "outn"])
    edges = measure.rising_edges(data["time"], data["outp"] - data["outn"], 0.0)
    return edge_deviation(edges, frequency, start, periods)


def read_lock_table(path):
    return tdc.read_table(path, LOCK_SIGNALS)


def lock_window(cycles=LOCK_CYCLES, window=WINDOW):
    """Start of the last WINDOW reference periods of a lock run of CYCLES cycles."""
    return tdc.LEAD + (cycles - window) * REF_PERIOD


def ring_setting(bench, band):
    """Band and DAC code for the target, searched as the loop bench does from BAND, and the fine gain
    at vfine_ref from runs at +-FINE_STEP there."""
    runs = {}

    def frequency_at(at, code, offset=0.0):
        key = (at, code, offset)
        if key not in runs:
            label = "" if offset == 0 else f"_{'up' if offset > 0 else 'down'}"
            runs[key] = loop.ring_frequency(bench, f"ring_b{at}_d{code}{label}", at, code, offset)[0]
        return runs[key]

    band = loop.find_band(frequency_at, band)
    low, high = frequency_at(band, 0), frequency_at(band, 1023)
    if not low < loop.TARGET <= high:
        raise SimulationError(f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, "
                              f"not {loop.TARGET / 1e9:.4f}")

    # the tuning curve bends, so one run at the interpolated code corrects it
    dac = round(1023 * (loop.TARGET - low) / (high - low))
    dac = min(1023, max(0, round(dac + 1023 * (loop.TARGET - frequency_at(band, dac)) / (high - low))))
    faster = frequency_at(band, dac, FINE_STEP)
    slower = frequency_at(band, dac, -FINE_STEP)
    k_fine = (faster - slower) / (2 * FINE_STEP)
    if k_fine <= 0:
        raise SimulationError(f"the ring's fine gain is {k_fine:g} Hz/V")
    return {"band": band, "dac": dac, "frequency": (faster + slower) / 2, "k_fine": k_fine, "runs": len(runs)}


def pump_trim(k_fine, ip_r):
    """Trim code whose Ip*R gives the loop's proportional gain for the design rule's crossover at N."""
    if k_fine <= 0 or ip_r <= 0:
        raise SimulationError(f"K_fine {k_fine:g} Hz/V and Ip*R {ip_r:g} V must be positive")
    return min(31, max(1, round(2 * math.pi * loop.FC * N / (k_fine * ip_r))))


def trim_bits(trim, high="vdd", low="vss"):
    return " ".join(high if (trim >> bit) & 1 else low for bit in range(4, -1, -1))


def tdc_line(bench):
    """SAR code against phase error at this corner as (zero, slope), from probes around the 7/8 transition."""
    plan = [(0.0, 0.5)] + [(error, 0.5) for error in TDC_PROBES]
    table = "tdc_probes.txt"
    bench.simulate(tdc.deck(bench.settings, plan, table), "tdc_probes")
    cycles = tdc.cycles(tdc.read_table(bench.folder / table, tdc.SIGNALS), plan, bench.settings["vdd"])
    for cycle in cycles:
        print(f"tdc_probe error_ps {cycle['error'] * 1e12:6.1f} code {cycle['code']:3d}")
    return measure.code_transfer([cycle["error"] for cycle in cycles], [cycle["code"] for cycle in cycles])


def lock_deck(settings, error, trim, cycles, table):
    """PFD, pump, TVC and SAR with fb ERROR after ref in every cycle, ref and fb driven as in the TDC
    bench, whose transfer gives the error."""
    plan = [(error, 0.5)] * cycles
    ref, fb = tdc.edges(plan)
    stop = ref[-1] + tdc.TAIL
    lines = tdc.header(settings, f"haavi-fabric reference spur, fb {error * 1e12:.2f} ps after ref")
    lines += [
        "vdd vdd 0 {vdd}",
        "vcml vcml 0 {vcml}",
        "vss vss 0 0",
        "",
        "* clocks through a source impedance and kit buffers",
        f"vref refsource 0 {tdc.pwl(ref, [REF_PERIOD / 2] * len(ref))}",
        f"vfb fbsource 0 {tdc.pwl(fb, [REF_PERIOD / 2] * len(fb))}",
        "rref refsource refin 100",
        "rfb fbsource fbin 100",
        "xbref ref refin vdd vss sg13g2_buf_2",
        "xbfb fb fbin vdd vss sg13g2_buf_2",
        "",
        "* detector, pump in normal mode and converter",
        "xpfd ref fb up upb dn dnb vdd vss pfd",
        f"xcp up upb dn dnb vss vdd {trim_bits(trim)} ibias_cp vfine_ref vfine vdd vss cp",
        "xtvc up upb dn dnb ref done sample vinp vinn ibias_tvc vdd vss tvc",
        "xsar vinp vinn vrefp vrefn sample c3 c2 c1 c0 done vdd vss sar",
        "xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb"
        " vrefp vrefn vfine_ref vcml vdd vss bias",
        "",
        "* the ring's fine transistor on vfine, with half of the fine pair's tail as in the ring",
        "xfine_diode ibias_ring ibias_ring vss vss sg13_hv_nmos w=1u l=0.9u m=3",
        "xfine_mirror fine_gate ibias_ring vss vss sg13_hv_nmos w=1u l=0.9u m=6",
        "xfine_source fine_gate fine_gate vcml vcml sg13_hv_pmos w=4u l=0.9u m=1",
        "xfine_tail fine_tail fine_gate vcml vcml sg13_hv_pmos w=4u l=0.9u m=1",
        "xfine_resistor fine_tail fine_common vss rppd w=0.5u l=3u m=1 b=0",
        "xfine vss vfine fine_common vcml sg13_hv_pmos w=16u l=0.45u m=1",
        "",
        "* diode loads on the bias outputs that this bench does not use",
    ]
    for net, kind in tdc.UNUSED_BIAS.items():
        if net not in ("ibias_cp", "ibias_ring"):
            lines.append(f"xload_{net} {net} {net} vss vss sg13_{kind}_nmos w=2u l=1u")
    lines.append("* the logic's input on each code bit")
    for bit in range(4):
        lines.append(f"cload_c{bit} c{bit} vss 2f")
    # as in the tdc bench, the operating point starts with gmin stepping
    lines += [
        ".option noopiter",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 1p {stop:.6e} 0 {LOCK_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata {} {}".format(table, " ".join(f"v({name})" for name in LOCK_SIGNALS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan


def lock_run(bench, error, trim):
    """vfine's harmonics, its mean offset from vfine_ref and the SAR codes, with the pump at TRIM and fb
    ERROR after ref."""
    table = "lock.txt"
    deck, plan = lock_deck(bench.settings, error, trim, LOCK_CYCLES, table)
    bench.simulate(deck, "lock")
    data = read_lock_table(bench.folder / table)
    codes = [cycle["code"] for cycle in tdc.cycles(data, plan, bench.settings["vdd"])]
    start = lock_window()
    amplitudes = harmonic_amplitudes(data["time"], data["vfine"], F_REF, start, WINDOW)
    inside = (data["time"] >= start) & (data["time"] <= start + WINDOW * REF_PERIOD)
    time = data["time"][inside]
    offset = np.trapezoid(data["vfine"][inside] - data["vfine_ref"][inside], time) / (time[-1] - time[0])
    return {"amplitudes": amplitudes, "offset": float(offset), "codes": codes}


def ripple_deck(bench, name, band, dac, trim, table):
    """The loop bench's ring deck with RIPPLE at F_REF on vdd, and vfine held to vfine_ref by the pump's
    own resistor and C3 as in lock, the pump idle at TRIM."""
    stop = RIPPLE_START + RIPPLE_PERIODS * REF_PERIOD
    deck = loop.ring_deck(bench, name, band, dac, 0.0, math.ceil(stop * loop.TARGET) + 2, table)
    supply = "vvdd vdd 0 {vdd}\n"
    fine = "voffset fine_source vfine_ref 0.000000\nrfine fine_source vfine 10k\n"
    for text in (supply, fine):
        if deck.count(text) != 1:
            raise SimulationError(f"the loop bench's ring deck holds {deck.count(text)} of {text.splitlines()[0]!r}")
    deck = deck.replace(supply, f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE:g} {F_REF:.6e} 0 0 0)\n")
    return deck.replace(fine, f"xcp 0 vdd 0 vdd 0 vdd {trim_bits(trim, low='0')} ibias_cp vfine_ref vfine vdd 0 "
                              f"{bench.cell('cp')}\n")


def main():
    settings = corner()
    folder = Path(settings["dir"]).resolve()
    bench = loop.Loop(settings, (), folder)

    # ring at the target and its fine gain
    ring = ring_setting(bench, START_BANDS.get(settings["corner"], loop.EXPECTED_BAND))
    print(f"ring_band = {ring['band']}")
    print(f"ring_dac = {ring['dac']}")
    print(f"ring_frequency_ghz = {ring['frequency'] / 1e9:.5f}")
    print(f"ring_runs = {ring['runs']}")
    print(f"k_fine_ghz_per_v = {ring['k_fine'] / 1e9:.5f}")

    # proportional gain
    ip_r = loop.pump_swing(bench)
    trim = pump_trim(ring["k_fine"], ip_r)
    print(f"ip_r_unit_mv = {ip_r * 1e3:.4f}")
    print(f"cp_trim = {trim}")
    print(f"ip_r_mv = {ip_r * trim * 1e3:.3f}")

    # static error where the accumulator rests
    zero, slope = tdc_line(bench)
    error = loop.lock_error((zero, slope))
    print(f"tdc_zero_code = {zero:.3f}")
    print(f"tdc_codes_per_100ps = {slope * 100e-12:.3f}")
    print(f"static_error_ps = {error * 1e12:.2f}")

    # PFD, pump, TVC and SAR in lock
    lock = lock_run(bench, error, trim)
    for cycle, code in enumerate(lock["codes"], start=2):
        print(f"lock_cycle {cycle} code {code}")
    held = lock["codes"][-WINDOW:]
    if any(code not in LOCK_CODES for code in held):
        raise SimulationError(f"the SAR codes {held} at the static error are not those of lock, {LOCK_CODES}")
    print(f"vfine_offset_mv = {lock['offset'] * 1e3:.4f}")
    # the pump's net charge a cycle, mismatch included, as a time at its full current
    print(f"equivalent_error_ps = {lock['offset'] * REF_PERIOD / (ip_r * trim) * 1e12:.2f}")
    levels = {}
    for order, amplitude in enumerate(lock["amplitudes"], start=1):
        print(f"vfine_h{order}_uv = {amplitude * 1e6:.3f}")
        levels[order] = sideband_dbc(ring["k_fine"] * amplitude, order * F_REF)
        print(f"spur_h{order}_dbc = {levels[order]:.2f}")
    order, level = worst(levels)
    print(f"worst_spur_order = {order}")
    print(f"worst_spur_dbc = {level:.2f}")
    print(f"spur_dbc = {levels[1]:.2f}")

    # vdd ripple through the ring's fine pair
    table = "ripple.txt"
    bench.simulate(ripple_deck(bench, "ripple", ring["band"], ring["dac"], trim, table), "ripple")
    deviation, frequency = ripple_deviation(folder / table, F_REF, RIPPLE_START, RIPPLE_PERIODS)
    print(f"ripple_ring_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"vdd_ripple_deviation_khz = {deviation / 1e3:.3f}")
    print(f"vdd_spur_dbc = {sideband_dbc(deviation, F_REF):.2f}")

    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as failure:
        print(f"spur bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
