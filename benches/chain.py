"""Divider chain at the ring's highest setting: ring cycles per fb period at M = 7 and M = 14.

One run counts M = 7 from reset, then the program steps to M = 14 between two fb edges. The period
in which it steps is not counted, and the periods from the next fb edge on are counted at M = 14,
where the measurement counter also counts a window of prescaler edges.
"""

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
ORDER = (7, 14)
RESET_CYCLES = 6
# fb first rises on the seventh prescaler clock after reset, four ring cycles each
FIRST_EDGE_CYCLES = 29
CHANGE_CYCLES = 9
STOP_CYCLES = 2
STEPS_PER_CYCLE = 50
TOP_ESTIMATE_GHZ = {"tt": 5.46, "ss": 4.352, "ff": 6.518}
SLOWER_ACCEPTED = 0.985
FASTER_ACCEPTED = 1.0
MEASURE_START_CYCLES = 10
MEASURE_CYCLES = 150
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


def program_input(name, first, second, change, vdd, edge):
    """A control level from the logic that steps from FIRST to SECOND at CHANGE, through the same impedance."""
    return (f"v{name} {name}_src 0 pwl(0 {first * vdd} {change:.6e} {first * vdd} {change + edge:.6e} {second * vdd})\n"
            f"r{name} {name}_src {name} 1k")


def timeline(frequency_ghz):
    """Reset release, program change, measurement window and stop in seconds, planned at FREQUENCY_GHZ.

    The change comes CHANGE_CYCLES after the last counted fb edge at the first M, after fb has fallen
    and the counter has loaded the first program once more, and well before the next fb edge."""
    period = 1e-9 / frequency_ghz
    first, second = (2 * m for m in ORDER)
    release = RESET_CYCLES * period
    change = release + (FIRST_EDGE_CYCLES + PERIODS * first + CHANGE_CYCLES) * period
    window = (change + MEASURE_START_CYCLES * period, change + (MEASURE_START_CYCLES + MEASURE_CYCLES) * period)
    stop = change + (first - CHANGE_CYCLES + PERIODS * second + STOP_CYCLES) * period / SLOWER_ACCEPTED
    return release, change, window, stop


def deck(settings, netlist_text, frequency_ghz):
    period = 1e-9 / frequency_ghz
    edge = 50e-12
    vdd = settings["vdd"]
    release, change, (start, stop), tstop = timeline(frequency_ghz)
    lines = [f"divider chain at M = {ORDER[0]} then {ORDER[1]}", preamble(settings)] + kit_include(netlist_text)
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
    # without them the operating point fails at ss since the ring's DAC mirror filter
    lines.append(".nodeset v(ibias_ring)=0.8 v(ibias_dac)=0.8 v(ibias_div2)=0.8 v(ibias_c2c_out)=0.8 v(vfine_ref)=0.5")

    # program, reset and measurement window
    (p_first, s_first, _), (p_second, s_second, _) = (plan(m) for m in ORDER)
    for name, first, second in (("p2", p_first >> 2 & 1, p_second >> 2 & 1), ("p1", p_first >> 1 & 1, p_second >> 1 & 1),
                                ("p0", p_first & 1, p_second & 1), ("s", s_first, s_second)):
        lines.append(static_input(name, first) if first == second else program_input(name, first, second, change, vdd, edge))
    lines.append(logic_input("rst", f"pwl(0 {vdd} {release} {vdd} {release + edge} 0)"))
    lines.append(logic_input("meas_en", f"pwl(0 0 {start} 0 {start + edge} {vdd} {stop} {vdd} {stop + edge} 0)"))

    bits = " ".join(f"meas_count{k}" for k in range(BITS - 1, -1, -1))
    lines += ["xdivider outp outn p2 p1 p0 s rst meas_en fb",
              f"+ {bits}",
              "+ ibias_div2 ibias_c2c_fb vcml vdd 0 divider",
              "xfbload fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1", "cfb fb 0 6f"]
    lines += [f"c{name} {name} 0 5f" for name in bits.split()]

    step = period / STEPS_PER_CYCLE
    vectors = " ".join(["v(outp)", "v(outn)", "v(fb)", "v(meas_en)", "v(xdivider.pclk)", "v(rst)"]
                       + [f"v({name})" for name in bits.split()])
    lines += [".option method=trap",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              f"save {vectors}",
              f"tran {step:.4e} {tstop:.6e} 0 {step:.4e}",
              f"wrdata chain.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", release, change


def run_fits(frequency, estimate):
    """True when a run planned at the estimate covered its cycles at the resolution asked for."""
    if estimate <= 0 or frequency <= 0:
        raise ValueError("frequencies must be positive")
    return SLOWER_ACCEPTED <= frequency / estimate <= FASTER_ACCEPTED


def vector(waves, name):
    if name not in waves:
        raise SimulationError(f"no vector {name} in the waveforms")
    return waves[name]


def measure(waves, release, change, vdd):
    """Ring cycles per fb period before and after the program change, and the ring frequency.

    The first list counts the periods between fb edges after release and before the change, the second
    those from the first fb edge after the change on, so the period in which it changes is left out."""
    time = vector(waves, "time")
    ring = rising_edges(time, vector(waves, "v(outp)") - vector(waves, "v(outn)"), 0.0)
    ring = ring[ring > release]
    if len(ring) < 2:
        raise SimulationError("the ring input shows no cycles")
    fb = rising_edges(time, vector(waves, "v(fb)"), vdd / 2)
    before = cycle_counts(ring, fb[(fb > release) & (fb < change)])
    after = cycle_counts(ring, fb[fb > change])
    frequency = (len(ring) - 1) / (ring[-1] - ring[0])
    return before, after, frequency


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
    estimate = TOP_ESTIMATE_GHZ.get(settings["corner"], 5.46)

    # the program change and the stop are planned from the estimate, so a ring off it is run again
    for _ in range(2):
        text, release, change = deck(settings, netlist_text, estimate)
        run(text, folder, "chain")
        waves = read_waveforms(folder / "chain.txt")
        before, after, frequency = measure(waves, release, change, settings["vdd"])
        if run_fits(frequency / 1e9, estimate):
            break
        print(f"ring at {frequency / 1e9:.4f} GHz against {estimate} GHz planned, run again", file=sys.stderr)
        estimate = 1.002 * frequency / 1e9
    else:
        raise SimulationError(f"the ring ran at {frequency / 1e9:.4f} GHz against {estimate:.4f} GHz planned")

    total_errors = 0
    for m, counts in zip(ORDER, (before, after)):
        _, _, n = plan(m)
        errors = count_errors(counts, n, PERIODS)
        total_errors += errors
        print(f"ring cycles per fb period at M = {m}: {counts}", file=sys.stderr)
        print(f"count_errors_m{m} = {errors}")
    value, distance = measure_counter(waves, settings["vdd"])
    print(f"meas_count = {value}")
    print(f"meas_count_errors = {distance}")
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"count_errors = {total_errors}")
    print(f"f_ring_ghz = {frequency / 1e9:.4f}")
    print(f"cpu_s = {now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
