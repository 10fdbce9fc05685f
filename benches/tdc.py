"""TDC bench: PFD, TVC and SAR with the bias cell, one reference cycle per input point.

Every reference cycle of a run carries its own phase error T, the delay of the fb rising
edge after the ref rising edge (T > 0: ref leads, the net pulse is UP). The first cycle of a
run only brings the TVC through its first reset and is not measured.

Figures (times in ps, voltages in V):

ivt_error_pct  worst, over every measured cycle with 5 ps <= |T| <= 200 ps in both edge
               orders and at both duty cycles, of 100 * |V_tvc - I*T/C| / |I*T/C|, where
               V_tvc = v(vinp) - v(vinn) at the rising crossing of sample through vdd/2 and I
               and C are the converter's own values at the corner and sample, from a separate
               operating-point run of the same cells. There each side integrates in turn, with
               up (or dn) held high, done high and the TVC's reset net held low so that the
               bottom plates and the CDAC sit in their integrating state, and its node forced to
               the mid-range voltage 0.1 V by a source. I is the DC current into that source and
               C the node capacitance from its AC current at 1 MHz, the capacitance that holds
               the charge by the time of the sample. A node that holds more at low frequency
               than a short pulse sees (a steering path or source that stores charge), a charge
               packet per pulse, clipping, compression or a wrong sign all show here.
               T > 0 is judged against the vinp side, T < 0 against the vinn side.
tdc_gain_mv_per_ps
               least-squares slope of V_tvc against T over the same cycles, the corner's gain
               for the loop model (1 mV/ps by design, 200 uA on 200 fF).
ideal_gain_up_mv_per_ps, ideal_gain_dn_mv_per_ps
               I/C of each side, the gain that the row judges against.
current_up_ua, current_dn_ua, capacitance_up_ff, capacitance_dn_ff
               I and C of the vinp and vinn sides.
offset_ps      |T| at the 7/8 code transition, bounded from above. A bisection over T (several
               probes a round, one cycle each) ends in a bracket that holds the transition, and
               the figure is the larger of the bracket's two ends in magnitude, so it can exceed
               the true offset by up to the bracket's width but never reads below it.
offset_bracket_ps
               width of that final bracket.
peak_tvc_v     largest of v(vinp) and v(vinn) from 0.45 ns before the ref edge to the
               sample edge, over the cycles with |T| <= 200 ps. headroom_v is vdd less it.
residue_lsb    largest |v(vinp) - v(vinn)| 0.45 ns before a ref edge, after the previous
               cycle's reset, in SAR LSB (25 mV).
sample_delay_ns, done_ns, reset_end_ns
               latest sample rise, done rise and fall of the TVC reset after a ref edge.
reset_length_ns
               shortest TVC reset, from its rise after done to its fall.
code_*         the SAR code at the ref edge after the conversion, where the logic registers it.
code_error_lsb largest |code - ideal code| over the sweep, the ideal code being
               8 + floor(V_tvc / 25 mV) held to 0..15 (the SAR alone, against its own input).

With --codes the bench runs one short deck of CODE_SWEEP instead, for the rows that ask only
whether the converter works at all: where the deck finds no operating point it is run again
from supplies ramped from zero, with ref starting once the bias has settled.

code_follows   1 when every measured cycle samples, converts and registers a code at logic
               levels, the codes never fall as T rises, every T <= -50 ps reads below 8 and
               every T >= +50 ps at or above 8, and the codes at +-150 ps lie at least
               MIN_CODE_SPAN apart; else 0.
sampled_cycles, converted_cycles
               measured cycles with a sample rise, and with a done rise after it.
code_span      code at +150 ps less code at -150 ps (-1 where either is unread).
ramped         1 when the deck ran from the supply ramp.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_run import REFINED_STEP, SimulationError, corner, preamble, run, step_too_small  # noqa: E402

PERIOD = 8e-9
LEAD = 2e-9
EDGE = 60e-12
TAIL = 1.2e-9
SETTLE = 0.45e-9
CURRENT = 200e-6
CAPACITANCE = 200e-15
LSB = 0.025
FULL_SCALE = 200e-12
FIT_FROM = 5e-12
PROBE_DUTY = 0.45
MID_RANGE = CURRENT * FULL_SCALE / CAPACITANCE / 2
AC_FREQUENCY = 1e6
GRID = 5e-12
GRID_SPAN = (-50e-12, 1.2e-9)

SWEEP = [0, 1, -1, 5, -5, 25, -25, 50, -50, 100, -100, 200, -200, 300, -300]
CODE_SWEEP = [0, 50, -50, 100, -100, 150, -150]
CODE_SIGN_FROM = 50e-12
MIN_CODE_SPAN = 8
RAMP = 200e-9
RAMP_LEAD = 1e-6
RAMP_STEP = 100e-12
SWEEP_55 = [25, -25, 200, -200]
SIGNALS = ["ref", "sample", "done", "vinp", "vinn", "c3", "c2", "c1", "c0", "xtvc.reset"]
UNUSED_BIAS = {"ibias_ring": "hv", "ibias_dac": "hv", "ibias_div2": "hv", "ibias_c2c_out": "hv",
               "ibias_c2c_fb": "hv", "ibias_cp": "lv"}


def edges(plan, lead=LEAD):
    """Rising edge times of ref and fb for each cycle of PLAN, one closing edge included."""
    ref = [lead + k * PERIOD for k in range(len(plan) + 1)]
    fb = [t + error for t, (error, _) in zip(ref, list(plan) + [(0.0, 0.5)])]
    return ref, fb


def pwl(rises, highs):
    points = ["0 0"]
    for rise, high in zip(rises, highs):
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{rise + high:.6e} {{vdd}}", f"{rise + high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def grid(rises):
    """PWL source whose corners put a time point every GRID over GRID_SPAN around each rise."""
    points = ["0 0"]
    count = round((GRID_SPAN[1] - GRID_SPAN[0]) / GRID)
    for rise in rises:
        points += [f"{rise + GRID_SPAN[0] + i * GRID:.6e} {i % 2}m" for i in range(count + 1)]
    return "pwl(" + " ".join(points) + ")"


def header(settings, title):
    netlist = Path(settings["netlist"]).read_text(errors="replace")
    lines = [title, preamble(settings).rstrip()]
    # the netlist carries only the kit cells that the listed blocks use
    if any(f".subckt {cell} " not in netlist.lower() for cell in ("sg13g2_buf_2", "sg13g2_dfrbp_1")):
        lines.append(".include {}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice".format(
            os.environ["PDK_ROOT"]))
    return lines


def deck(settings, plan, data, fine=False, ramp=False, step=RAMP_STEP):
    """Deck for PLAN, a list of (phase error in s, ref duty), which writes its waveforms to DATA.

    FINE puts a time point every GRID around each ref edge, for the sweep that judges V_tvc.
    The offset search and the benches that read only codes leave it out. RAMP starts every
    node at zero and ramps both supplies over RAMP, with the first ref edge at RAMP_LEAD, and
    limits its time step to STEP.
    """
    ref, fb = edges(plan, RAMP_LEAD if ramp else LEAD)
    duties = [duty for _, duty in plan] + [0.5]
    stop = ref[-1] + TAIL
    lines = header(settings, f"tdc bench, {len(plan)} cycles")
    if ramp:
        lines += [
            f"vdd vdd 0 pwl(0 0 {RAMP:.6e} {{vdd}})",
            f"vcml vcml 0 pwl(0 0 {RAMP:.6e} {{vcml}})",
        ]
    else:
        lines += ["vdd vdd 0 {vdd}", "vcml vcml 0 {vcml}"]
    lines += [
        "vss vss 0 0",
        "* clocks through a source impedance and kit buffers",
        f"vref refsource 0 {pwl(ref, [duty * PERIOD for duty in duties])}",
        f"vfb fbsource 0 {pwl(fb, [0.5 * PERIOD] * len(fb))}",
        "rref refsource refin 100",
        "rfb fbsource fbin 100",
        "xbref ref refin vdd vss sg13g2_buf_2",
        "xbfb fb fbin vdd vss sg13g2_buf_2",
        "xpfd ref fb up upb dn dnb vdd vss pfd",
        "xtvc up upb dn dnb ref done sample vinp vinn ibias_tvc vdd vss tvc",
        "xsar vinp vinn vrefp vrefn sample c3 c2 c1 c0 done vdd vss sar",
        "xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb"
        " vrefp vrefn vfine_ref vcml vdd vss bias",
        "* pump switch gates on the pfd outputs",
    ]
    if fine:
        lines += [
            "* a time point every 5 ps through the net pulses and the pfd reset, which a 40 ps step",
            "* integrates a few tenths of a mV wrong, against 0.5 mV that the row allows at 5 ps",
            f"vgrid grid 0 {grid(ref[:-1])}",
            "rgrid grid 0 1k",
        ]
    for net in ("up", "upb", "dn", "dnb"):
        lines.append(f"xload_{net} vss {net} vss vss sg13_lv_nmos w=4u l=0.13u")
    lines.append("* diode loads on the bias outputs that this bench does not use")
    for net, kind in UNUSED_BIAS.items():
        lines.append(f"xload_{net} {net} {net} vss vss sg13_{kind}_nmos w=2u l=1u")
    lines.append("* the logic's input on each code bit, read at the next ref edge")
    for bit in range(4):
        lines.append(f"cload_c{bit} c{bit} vss 2f")
    # in some mismatch samples the first plain Newton step of the operating point runs a kit
    # buffer into NaN and every fallback starts from there, so the deck starts with gmin stepping
    lines.append(".option noopiter")
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 40p {stop:.6e} 0 {step:.6e} uic" if ramp else f"tran 40p {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata {} {}".format(data, " ".join(f"v({name})" for name in SIGNALS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SIDES = {"up": {"up": "{vdd}", "upb": "0", "dn": "0", "dnb": "{vdd}"},
         "dn": {"up": "0", "upb": "{vdd}", "dn": "{vdd}", "dnb": "0"}}


def source_deck(settings):
    """Operating point and AC deck that measures each side's current and node capacitance."""
    lines = header(settings, "tdc source bench") + ["vdd vdd 0 {vdd}", "vcml vcml 0 {vcml}", "vss vss 0 0"]
    for side, levels in SIDES.items():
        node = {"up": "vinp", "dn": "vinn"}[side]
        for net, level in list(levels.items()) + [("ref", "0"), ("done", "{vdd}")]:
            lines.append(f"v{net}_{side} {net}_{side} 0 {level}")
        for net in ("vinp", "vinn"):
            stimulus = f" ac 1" if net == node else ""
            lines.append(f"vforce_{net}_{side} {net}_{side} 0 dc {MID_RANGE:.6g}{stimulus}")
        # the tvc holds its nodes in reset whenever no window is open, dc included, so its reset net is held low
        lines.append(f"vwindow_{side} xtvc_{side}.reset 0 0")
        lines += [
            f"xtvc_{side} up_{side} upb_{side} dn_{side} dnb_{side} ref_{side} done_{side} sample_{side}"
            f" vinp_{side} vinn_{side} ibias_tvc_{side} vdd vss tvc",
            f"xsar_{side} vinp_{side} vinn_{side} vrefp_{side} vrefn_{side} sample_{side}"
            f" c3_{side} c2_{side} c1_{side} c0_{side} done_sar_{side} vdd vss sar",
            f"xbias_{side} ibias_cp_{side} ibias_tvc_{side} ibias_ring_{side} ibias_dac_{side} ibias_div2_{side}"
            f" ibias_c2c_out_{side} ibias_c2c_fb_{side} vrefp_{side} vrefn_{side} vfine_ref_{side} vcml vdd vss bias",
        ]
        for net, kind in UNUSED_BIAS.items():
            lines.append(f"xload_{net}_{side} {net}_{side} {net}_{side} vss vss sg13_{kind}_nmos w=2u l=1u")
    omega = 2 * math.pi * AC_FREQUENCY
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let current_up = i(vforce_vinp_up)",
        "let current_dn = i(vforce_vinn_dn)",
        "print current_up current_dn",
        f"ac lin 1 {AC_FREQUENCY:.6e} {AC_FREQUENCY:.6e}",
        f"let capacitance_up = -imag(i(vforce_vinp_up)) / {omega:.9e}",
        f"let capacitance_dn = -imag(i(vforce_vinn_dn)) / {omega:.9e}",
        "print capacitance_up capacitance_dn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def source_values(figures):
    """(current, capacitance) of the up and dn sides from the source run's figures, each checked."""
    values = {}
    for side in ("up", "dn"):
        pair = []
        for name, low, high in (("current", 50e-6, 2e-3), ("capacitance", 50e-15, 1e-12)):
            value = figures.get(f"{name}_{side}")
            if value is None or not math.isfinite(value):
                raise SimulationError(f"source run gave no {name}_{side}")
            if not low <= value <= high:
                raise SimulationError(f"{name}_{side} = {value:.4g} lies outside {low:.3g} to {high:.3g}")
            pair.append(value)
        values[side] = tuple(pair)
    return values


def read_table(path, names):
    """Columns of an ngspice wrdata file (single time scale, vector names on top) as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time"] + [f"v({name})" for name in names]
    if [word.lower() for word in header] != wanted:
        raise SimulationError(f"{path}: header {header} is not {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(values) != len(wanted) or not all(map(math.isfinite, values)):
            raise SimulationError(f"{path}:{number}: expected {len(wanted)} finite values")
        rows.append(values)
    if len(rows) < 10:
        raise SimulationError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return {name: table[:, i] for i, name in enumerate(["time"] + list(names))}


def rising(time, wave, level, after, before=math.inf):
    """First time after AFTER and before BEFORE at which WAVE rises through LEVEL, interpolated."""
    index = np.nonzero((time[1:] > after) & (time[1:] < before) & (wave[:-1] < level) & (wave[1:] >= level))[0]
    if not len(index):
        raise SimulationError(f"no rising crossing of {level:.3g} between {after:.4g} and {before:.4g} s")
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def falling(time, wave, level, after, before=math.inf):
    """First time after AFTER and before BEFORE at which WAVE falls through LEVEL."""
    return rising(time, -wave, -level, after, before)


def at(time, wave, moment):
    if not time[0] <= moment <= time[-1]:
        raise SimulationError(f"{moment:.4g} s lies outside the simulated time")
    return float(np.interp(moment, time, wave))


def code_from_bits(bits):
    """Offset-binary code from its bits, most significant first."""
    code = 0
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is neither 0 nor 1")
        code = 2 * code + bit
    return code


def ideal_code(voltage):
    return min(15, max(0, 8 + math.floor(voltage / LSB)))


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise SimulationError(f"code bit at {value:.3f} V is no logic level")


def cycles(table, plan, vdd):
    """Per measured cycle: error, duty, V_tvc, code, residue, peak node voltage, sample and done delay."""
    time = table["time"]
    ref, _ = edges(plan)
    results = []
    for k in range(1, len(plan)):
        start, end = ref[k], ref[k + 1]
        sample = rising(time, table["sample"], vdd / 2, start, end)
        done = rising(time, table["done"], vdd / 2, sample, end)
        reset = falling(time, table["xtvc.reset"], vdd / 2, done, end + SETTLE)
        reset_start = rising(time, table["xtvc.reset"], vdd / 2, sample, reset)
        window = (time >= start - SETTLE) & (time <= sample)
        bits = [logic_level(at(time, table[f"c{bit}"], end), vdd) for bit in (3, 2, 1, 0)]
        results.append({
            "error": plan[k][0],
            "duty": plan[k][1],
            "vtvc": at(time, table["vinp"], sample) - at(time, table["vinn"], sample),
            "code": code_from_bits(bits),
            "residue": abs(at(time, table["vinp"], start - SETTLE) - at(time, table["vinn"], start - SETTLE)),
            "peak": float(max(table["vinp"][window].max(), table["vinn"][window].max())),
            "sample_delay": sample - start,
            "done_delay": done - start,
            "reset_end": reset - start,
            "reset_length": reset - reset_start,
        })
    return results


def error_label(error):
    """Figure-name form of a phase error: plus50, minus50, 0."""
    size = round(abs(error) * 1e12)
    return f"{'' if size == 0 else 'plus' if error > 0 else 'minus'}{size}"


def code_cycles(table, plan, vdd, lead=LEAD):
    """Per measured cycle: error, whether it sampled and converted, and the registered code.

    Unlike cycles, a cycle with no sample or done is recorded, not raised, and a code bit
    off its logic levels leaves the code as None.
    """
    time = table["time"]
    ref, _ = edges(plan, lead)
    if time[-1] < ref[-1]:
        raise SimulationError(f"the run ends at {time[-1]:.4g} s, before the last ref edge")
    results = []
    for k in range(1, len(plan)):
        start, end = ref[k], ref[k + 1]
        try:
            sample = rising(time, table["sample"], vdd / 2, start, end)
        except SimulationError:
            sample = None
        converted = False
        if sample is not None:
            try:
                rising(time, table["done"], vdd / 2, sample, end)
                converted = True
            except SimulationError:
                pass
        try:
            code = code_from_bits([logic_level(at(time, table[f"c{bit}"], end), vdd) for bit in (3, 2, 1, 0)])
        except SimulationError:
            code = None
        results.append({"error": plan[k][0], "sampled": sample is not None, "converted": converted, "code": code})
    return results


def code_figures(results, low=-150e-12, high=150e-12):
    """code_follows and its parts from code_cycles' results, LOW and HIGH being the span's ends."""
    if not results:
        raise ValueError("no measured cycle")
    by_error = {}
    for r in results:
        if not math.isfinite(r["error"]):
            raise ValueError("non-finite phase error")
        by_error.setdefault(round(r["error"] * 1e15), []).append(r)
    for end in (low, high):
        if round(end * 1e15) not in by_error:
            raise ValueError(f"no cycle at {end * 1e12:.0f} ps")
    ordered = sorted(results, key=lambda r: r["error"])
    codes = [r["code"] for r in ordered]
    complete = all(r["sampled"] and r["converted"] and r["code"] is not None for r in results)
    ends = [by_error[round(end * 1e15)][0]["code"] for end in (low, high)]
    span = ends[1] - ends[0] if None not in ends else -1
    follows = (complete
               and all(a <= b for a, b in zip(codes, codes[1:]))
               and all(r["code"] < 8 for r in ordered if r["error"] <= -CODE_SIGN_FROM + 1e-15)
               and all(r["code"] >= 8 for r in ordered if r["error"] >= CODE_SIGN_FROM - 1e-15)
               and span >= MIN_CODE_SPAN)
    figures = {
        "code_follows": int(follows),
        "sampled_cycles": sum(r["sampled"] for r in results),
        "converted_cycles": sum(r["converted"] for r in results),
        "cycles": len(results),
        "code_span": span,
    }
    for r in results:
        figures[f"code_{error_label(r['error'])}"] = -1 if r["code"] is None else r["code"]
    return figures


OPERATING_POINT_FAILED = ("operating point could not be simulated", "transient op failed", "dc solution failed")


def operating_point_failed(log):
    """True when an ngspice log shows that the run stopped at its operating point."""
    text = log.lower()
    return any(phrase in text for phrase in OPERATING_POINT_FAILED)


def ivt_error_pct(points, up, dn, low=FIT_FROM, high=FULL_SCALE):
    """Worst 100*|V - I*T/C|/|I*T/C| over the (T, V) points with low <= |T| <= high.

    UP and DN are the (I, C) of the side that integrates for T > 0 and for T < 0.
    """
    for current, capacitance in (up, dn):
        if not (current > 0 and capacitance > 0):
            raise ValueError(f"current {current!r} and capacitance {capacitance!r} must be positive")
    errors = []
    for error, voltage in points:
        if not (math.isfinite(error) and math.isfinite(voltage)):
            raise ValueError("non-finite point")
        if low - 1e-15 <= abs(error) <= high + 1e-15:
            current, capacitance = up if error > 0 else dn
            ideal = current * error / capacitance
            errors.append(100 * abs(voltage - ideal) / abs(ideal))
    if not errors:
        raise ValueError("no point within the fitted range")
    return max(errors)


def transfer_gain(points, low=FIT_FROM, high=FULL_SCALE):
    """Least-squares slope of V against T over the points with low <= |T| <= high, in V/s."""
    chosen = [(error, voltage) for error, voltage in points if low - 1e-15 <= abs(error) <= high + 1e-15]
    if any(not (math.isfinite(error) and math.isfinite(voltage)) for error, voltage in chosen):
        raise ValueError("non-finite point")
    if len({round(error * 1e15) for error, _ in chosen}) < 2:
        raise ValueError("fewer than two distinct inputs within the fitted range")
    errors, voltages = np.array(chosen).T
    return float(np.polyfit(errors, voltages, 1)[0])


def find_transition(probe, low, high, points=(1,) * 6, threshold=8):
    """Bisection of the input at which probe's code reaches THRESHOLD.

    probe takes a list of inputs and returns their codes. Round i probes points[i] inputs
    evenly inside the bracket (one for plain bisection) and keeps the sub-bracket where the
    code first reaches THRESHOLD. The first round probes both ends too, which must lie below
    and at or above THRESHOLD. Returns (low, high) of the final bracket.
    """
    for round_, count in enumerate(points):
        inputs = [low + (high - low) * (i + 1) / (count + 1) for i in range(count)]
        asked = [low] + inputs + [high] if round_ == 0 else inputs
        codes = probe(asked)
        if len(codes) != len(asked):
            raise SimulationError(f"{len(codes)} codes for {len(asked)} inputs")
        if round_ == 0:
            if not (codes[0] < threshold <= codes[-1]):
                raise SimulationError(f"codes {codes[0]} and {codes[-1]} at {low:.4g} and {high:.4g} "
                                      f"do not bracket {threshold}")
            codes = codes[1:-1]
        grid = [low] + inputs + [high]
        flags = [False] + [code >= threshold for code in codes] + [True]
        first = flags.index(True)
        low, high = grid[first - 1], grid[first]
    return low, high


def offset_figures(low, high):
    """offset_ps and offset_bracket_ps from the final bracket (LOW, HIGH] of the transition, in s."""
    ends = (low, high)
    if not all(isinstance(end, (int, float)) and math.isfinite(end) for end in ends) or not low < high:
        raise ValueError(f"bracket {ends!r} is no finite interval")
    return {"offset_ps": max(abs(low), abs(high)) * 1e12, "offset_bracket_ps": (high - low) * 1e12}


class Bench:
    def __init__(self, settings):
        self.settings = settings
        self.folder = Path(settings["dir"])
        self.runs = 0
        self.known = {}

    def simulate(self, plan, fine=False):
        self.runs += 1
        name = f"tdc{self.runs:02d}"
        data = f"{name}.dat"
        path = self.folder / data
        if path.exists():
            path.unlink()
        run(deck(self.settings, plan, data, fine), self.folder, name)
        results = cycles(read_table(path, SIGNALS), plan, self.settings["vdd"])
        for result in results:
            if result["duty"] == PROBE_DUTY:
                self.known[round(result["error"] * 1e15)] = result["code"]
        return results

    def probe(self, errors):
        """Codes at ERRORS (45% duty), simulating only those not yet known."""
        missing = [error for error in errors if round(error * 1e15) not in self.known]
        if missing:
            self.simulate([(0.0, PROBE_DUTY)] + [(error, PROBE_DUTY) for error in missing])
        return [self.known[round(error * 1e15)] for error in errors]


def code_run(settings, folder):
    """code_cycles of CODE_SWEEP and whether the deck ramped.

    Where the operating point fails the deck runs from a supply ramp, and a ramp deck whose
    transient stalls runs once more at REFINED_STEP of its step limit (trapezoidal integration
    stalled at a kit buffer's edge with ss MOS and bcs passives at -40 C and 1.26 V).
    """
    plan = [(0.0, PROBE_DUTY)] + [(error * 1e-12, PROBE_DUTY) for error in CODE_SWEEP]

    def attempt(name, ramp, step=RAMP_STEP):
        path = Path(folder) / f"{name}.dat"
        if path.exists():
            path.unlink()
        run(deck(settings, plan, path.name, ramp=ramp, step=step), folder, name)
        return code_cycles(read_table(path, SIGNALS), plan, settings["vdd"], RAMP_LEAD if ramp else LEAD), ramp

    try:
        return attempt("codes", False)
    except SimulationError:
        log = Path(folder) / "codes.log"
        if not (log.exists() and operating_point_failed(log.read_text(errors="replace"))):
            raise
    print("codes: no operating point, run again from a supply ramp", file=sys.stderr)
    try:
        return attempt("codes_ramp", True)
    except SimulationError:
        if not step_too_small(folder, "codes_ramp"):
            raise
    print(f"codes_ramp: timestep too small; run again at {REFINED_STEP:g} of the step", file=sys.stderr)
    return attempt("codes_ramp_fine", True, REFINED_STEP * RAMP_STEP)


def sweep_figures(results, vdd, sources):
    figures = {}
    within = [r for r in results if abs(r["error"]) <= FULL_SCALE + 1e-15]
    points = [(r["error"], r["vtvc"]) for r in results]
    figures["ivt_error_pct"] = ivt_error_pct(points, sources["up"], sources["dn"])
    figures["tdc_gain_mv_per_ps"] = transfer_gain(points) * 1e-9
    for side in ("up", "dn"):
        figures[f"current_{side}_ua"] = sources[side][0] * 1e6
        figures[f"capacitance_{side}_ff"] = sources[side][1] * 1e15
        figures[f"ideal_gain_{side}_mv_per_ps"] = sources[side][0] / sources[side][1] * 1e-9
    figures["peak_tvc_v"] = max(r["peak"] for r in within)
    figures["headroom_v"] = vdd - figures["peak_tvc_v"]
    figures["residue_lsb"] = max(r["residue"] for r in results) / LSB
    figures["code_error_lsb"] = max(abs(r["code"] - ideal_code(r["vtvc"])) for r in results)
    figures["sample_delay_ns"] = max(r["sample_delay"] for r in results) * 1e9
    figures["done_ns"] = max(r["done_delay"] for r in results) * 1e9
    figures["reset_end_ns"] = max(r["reset_end"] for r in results) * 1e9
    figures["reset_length_ns"] = min(r["reset_length"] for r in results) * 1e9
    for r in results:
        figures[f"code_{error_label(r['error'])}_d{round(r['duty'] * 100)}"] = r["code"]
    return figures


def transfer_figures(settings, bench):
    """The sweep's figures and the offset at the corner, or the offset alone in a mismatch sample."""
    figures = {}
    if settings["seed"]:
        try:
            low, high = find_transition(bench.probe, -60e-12, 60e-12, points=(5, 5))
        except SimulationError as narrow:
            print(f"{narrow}, searching +-250 ps", file=sys.stderr)
            low, high = find_transition(bench.probe, -250e-12, 250e-12, points=(5, 5, 5))
    else:
        plan = [(0.0, 0.45)] + [(error * 1e-12, 0.45) for error in SWEEP] + [(error * 1e-12, 0.55) for error in SWEEP_55]
        sources = source_values(run(source_deck(settings), bench.folder, "sources"))
        figures.update(sweep_figures(bench.simulate(plan, fine=True), settings["vdd"], sources))
        # the sweep already holds the first round's codes
        low, high = find_transition(bench.probe, -50e-12, 50e-12, points=(3, 6))
    figures.update(offset_figures(low, high))
    return figures


def main():
    settings = corner()
    bench = Bench(settings)
    if sys.argv[1:] == ["--codes"]:
        results, ramped = code_run(settings, bench.folder)
        figures = dict(code_figures(results), ramped=int(ramped))
    elif not sys.argv[1:]:
        figures = transfer_figures(settings, bench)
    else:
        raise ValueError(f"unknown arguments {sys.argv[1:]}")
    times = os.times()
    figures["cpu_s"] = times.children_user + times.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"tdc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
