"""Divider chain at the ring's highest setting: ring cycles per fb period at M = 7 and M = 14."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_measure import cycle_counts  # noqa: E402
from ngspice_run import SimulationError, corner, preamble, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DIVIDER = ROOT / "netlist" / "divider.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECK_CELLS = ("sg13g2_buf_2", "sg13g2_dfrbp_1")

PERIODS = 6
RESET_CYCLES = 20
FIRST_EDGE_CYCLES = 7 * 6
STEPS_PER_CYCLE = 50
TOP_ESTIMATE_GHZ = {"tt": 5.4, "ss": 4.3, "ff": 6.4}
SLOWER_ACCEPTED = 0.97
FASTER_ACCEPTED = 1.05
MEASURE_START_CYCLES = 10
MEASURE_CYCLES = 150
MEASURE_M = 14
SAMPLE_MARGIN_PS = 30.0
BITS = 12


def plan(m):
    """P and S of the frequency plan for M, with N = 2M."""
    if not 7 <= m <= 14:
        raise ValueError(f"M = {m} is outside 7 to 14")
    s = m % 2
    return (m - s) // 2, s, 2 * m


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path} line {number}: {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path} line {number}: not a number") from None
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def rising_edges(time, value, level):
    """Interpolated times where value crosses level going up."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_errors(counts, n, periods):
    """fb periods whose ring-cycle count differs from n, a missing period counting as one."""
    if n <= 0 or periods <= 0:
        raise ValueError("n and periods must be positive")
    counts = list(counts)[:periods]
    return sum(1 for count in counts if count != n) + periods - len(counts)


def expected_meas_counts(clock_edges, start, stop, margin):
    """Counts the synchronised counter may hold for an enable from start to stop.

    The first flop samples meas_en on each clock rising edge, so the counter advances once
    for every edge in (start, stop]. An edge closer than margin to either end may be
    sampled either way, which widens the set.
    """
    if stop <= start:
        raise ValueError("the enable window must have positive length")
    edges = np.asarray(clock_edges)
    inside = int(np.count_nonzero((edges > start) & (edges <= stop)))
    may_drop = np.count_nonzero((edges > start) & (edges < start + margin))
    may_drop += np.count_nonzero((edges > stop - margin) & (edges <= stop))
    may_add = np.count_nonzero((edges > start - margin) & (edges <= start))
    may_add += np.count_nonzero((edges > stop) & (edges < stop + margin))
    return set(range(max(inside - int(may_drop), 0), inside + int(may_add) + 1))


def read_count(final_bits, vdd):
    """Value of meas_count11..meas_count0 from their final voltages (most significant first)."""
    if len(final_bits) != BITS:
        raise SimulationError(f"{len(final_bits)} count bits for {BITS}")
    value = 0
    for voltage in final_bits:
        if 0.2 * vdd < voltage < 0.8 * vdd:
            raise SimulationError(f"count bit at {voltage:.3f} V is neither low nor high")
        value = 2 * value + int(voltage > vdd / 2)
    return value


def missing_cells(netlist_text):
    """Cells that the chain needs and the netlist lacks."""
    return [cell for cell in ("ring", "dac", "bias", "div2", "c2c", "prescaler", "counter")
            if f".subckt {cell} " not in netlist_text.lower()]


def kit_include(netlist_text):
    """The kit library, when the netlist lacks a kit cell that the deck places itself."""
    if all(f".subckt {cell} " in netlist_text.lower() for cell in DECK_CELLS):
        return []
    return [f".include {STDCELLS}"]


def static_input(name, level):
    """A static control level from the logic through a real source impedance."""
    return f"v{name} {name}_src 0 {{{level}*vdd}}\nr{name} {name}_src {name} 1k"


def logic_input(name, wave):
    """A bench logic source through a real source impedance and a kit buffer."""
    return (f"v{name} {name}_src 0 {wave}\n"
            f"r{name} {name}_src {name}_in 200\n"
            f"x{name}buf {name} {name}_in vdd 0 sg13g2_buf_2\n")


def deck(settings, m, netlist_text, stop_cycles, frequency_ghz):
    p, s, n = plan(m)
    period = 1e-9 / frequency_ghz
    edge = 50e-12
    vdd = settings["vdd"]
    release = RESET_CYCLES * period
    lines = [f"divider chain at M = {m}", preamble(settings)] + kit_include(netlist_text)
    lines += [f".include {DIVIDER}", "vvdd vdd 0 {vdd}", "vvcml vcml 0 {vcml}"]

    # ring at its top setting
    lines += [static_input(f"band{k}", 1) for k in range(4)]
    lines += [static_input(f"code{k}", 1) for k in range(10)]
    codes = " ".join(f"code{k}" for k in range(9, -1, -1))
    lines += ["rvfine vdd vfine 10k",
              "xring band3 band2 band1 band0 vfine idac ibias_ring outp outn vcml vdd 0 ring",
              f"xdac {codes} ibias_dac idac vcml vdd 0 dac",
              f"ikick outp 0 pulse(0 300u {period / 20:.4e} 10p 10p {period / 4:.4e} 1)"]
    lines += ["xload outp outn clk_out ibias_c2c_out vcml vdd 0 c2c", "cclk_out clk_out 0 20f"]

    # bias
    lines.append("xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb"
                 " vrefp vrefn vfine_ref vcml vdd 0 bias")
    for name in ("ibias_cp", "ibias_tvc"):
        lines.append(f"xd{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1")
    lines += ["cvrefp vrefp 0 100f", "cvrefn vrefn 0 100f", "cvfine_ref vfine_ref 0 100f"]

    # program, reset and measurement window
    for name, level in (("p2", p >> 2 & 1), ("p1", p >> 1 & 1), ("p0", p & 1), ("s", s)):
        lines.append(static_input(name, level))
    lines.append(logic_input("rst", f"pwl(0 {vdd} {release} {vdd} {release + edge} 0)"))
    if m == MEASURE_M:
        start = (RESET_CYCLES + MEASURE_START_CYCLES) * period
        stop = start + MEASURE_CYCLES * period
        lines.append(logic_input("meas_en", f"pwl(0 0 {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)"))
    else:
        lines.append(logic_input("meas_en", "dc 0"))

    bits = " ".join(f"meas_count{k}" for k in range(BITS - 1, -1, -1))
    lines += ["xdivider outp outn p2 p1 p0 s rst meas_en fb",
              f"+ {bits}",
              "+ ibias_div2 ibias_c2c_fb vcml vdd 0 divider",
              "xfbload fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1", "cfb fb 0 6f"]
    lines += [f"c{name} {name} 0 5f" for name in bits.split()]

    step = period / STEPS_PER_CYCLE
    tstop = stop_cycles * period
    vectors = " ".join(["v(outp)", "v(outn)", "v(fb)", "v(meas_en)", "v(xdivider.pclk)", "v(rst)"]
                       + [f"v({name})" for name in bits.split()])
    lines += [".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"tran {step:.4e} {tstop:.6e} 0 {step:.4e}",
              f"wrdata chain_m{m}.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", release


def run_fits(frequency, estimate):
    """True when a run planned at the estimate covered its cycles at the resolution asked for."""
    if estimate <= 0 or frequency <= 0:
        raise ValueError("frequencies must be positive")
    return SLOWER_ACCEPTED <= frequency / estimate <= FASTER_ACCEPTED


def vector(waves, name):
    if name not in waves:
        raise SimulationError(f"no vector {name} in the waveforms")
    return waves[name]


def measure(waves, m, release, vdd):
    """Ring cycles per fb period after reset, their errors against N, and the ring frequency."""
    _, _, n = plan(m)
    time = vector(waves, "time")
    ring = rising_edges(time, vector(waves, "v(outp)") - vector(waves, "v(outn)"), 0.0)
    ring = ring[ring > release]
    if len(ring) < 2:
        raise SimulationError("the ring input shows no cycles")
    fb = rising_edges(time, vector(waves, "v(fb)"), vdd / 2)
    counts = cycle_counts(ring, fb[fb > release])
    frequency = (len(ring) - 1) / (ring[-1] - ring[0])
    return counts, count_errors(counts, n, PERIODS), frequency


def measure_counter(waves, vdd):
    """Final count of the measurement counter and its distance from the prescaler edges seen."""
    time = vector(waves, "time")
    enable = vector(waves, "v(meas_en)")
    starts = rising_edges(time, enable, vdd / 2)
    stops = rising_edges(time, -enable, -vdd / 2)
    if len(starts) != 1 or len(stops) != 1:
        raise SimulationError("meas_en does not show exactly one window")
    pclk = rising_edges(time, vector(waves, "v(xdivider.pclk)"), vdd / 2)
    allowed = expected_meas_counts(pclk, starts[0], stops[0], SAMPLE_MARGIN_PS * 1e-12)
    value = read_count([vector(waves, f"v(meas_count{k})")[-1] for k in range(BITS - 1, -1, -1)], vdd)
    return value, min(abs(value - count) for count in allowed)


def main():
    settings = corner()
    folder = Path(settings["dir"])
    netlist_text = Path(settings["netlist"]).read_text()
    missing = missing_cells(netlist_text)
    if missing:
        raise SimulationError("the netlist lacks " + ", ".join(missing))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_errors = 0
    frequencies = []
    estimate = TOP_ESTIMATE_GHZ.get(settings["corner"], 5.4)
    for m in (7, 14):
        _, _, n = plan(m)
        stop_cycles = RESET_CYCLES + FIRST_EDGE_CYCLES + PERIODS * n + n // 2

        # the length is planned from the estimate, and a ring off it by more than the margin is run again
        for _ in range(2):
            text, release = deck(settings, m, netlist_text, stop_cycles, estimate)
            run(text, folder, f"chain_m{m}")
            waves = read_waveforms(folder / f"chain_m{m}.txt")
            counts, errors, frequency = measure(waves, m, release, settings["vdd"])
            if run_fits(frequency / 1e9, estimate):
                break
            print(f"M = {m}: ring at {frequency / 1e9:.3f} GHz against {estimate} GHz planned, run again",
                  file=sys.stderr)
            estimate = frequency / 1e9
        total_errors += errors
        frequencies.append(frequency)
        print(f"ring cycles per fb period at M = {m}: {counts}", file=sys.stderr)
        print(f"count_errors_m{m} = {errors}")
        if m == MEASURE_M:
            value, distance = measure_counter(waves, settings["vdd"])
            print(f"meas_count = {value}")
            print(f"meas_count_errors = {distance}")
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"count_errors = {total_errors}")
    print(f"f_ring_ghz = {np.mean(frequencies) / 1e9:.4f}")
    print(f"cpu_s = {now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
