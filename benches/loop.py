#!/usr/bin/env python3
"""Closed loop at 3.5 GHz from a preset band and DAC code with a 100 ps phase error.

The whole transistor loop needs about an hour of CPU time to settle, so two runs stand in for it:
a settling run with the oscillator and dividers behavioural and fitted at the corner, and ten
reference cycles of the whole loop on transistors, started in lock.

The specification asks for every analog block on transistors and whatever logic acts during the run.
The measurement counter's twelve ripple bits do not act in these runs: meas_en is low, and the
counter's enable cell holds their clock gclk low. The loop decks leave them out and keep the enable
cell, which loads the prescaler output as in the circuit, and every transistor run fails if gclk rises."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_measure as measure  # noqa: E402
import tdc  # noqa: E402
from ngspice_run import SimulationError, corner, run  # noqa: E402

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT))

from model.linear import CROSSOVER_HZ as FC, ZERO_RATIO  # noqa: E402

BLOCKS = ("pfd", "cp", "tvc", "sar", "dac", "ring", "c2c", "divider", "bias")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REF_PERIOD = 8e-9
M = 14
TARGET = 2 * M / REF_PERIOD
STEPS_PER_CYCLE = 50
RELEASE = 2e-9
START_ERROR = 100e-12
SETTLE_CYCLES = 36
SETTLE_STEP = 40e-12
LOCKED_CYCLES = 10
LOCK_CYCLES = 20
DAC_STEP = 32
TDC_LSB = 25e-12
FINE_STEP = 0.05
EXPECTED_BAND = 10
RING_CYCLES = 16
RING_SETTLE = 2e-9
BIAS_FIT_BEGIN = 1.5e-9
PROBE_TAIL = 0.3e-9
STEP = -100e-12
STEP_CYCLE = 3
WARM_UP = 2
CODE_THRESHOLD = 50e-12
FOLLOW_ERROR = 20e-12
SLOPE_LIMIT = 0.5e-12
DAC_TAU = 31e-9
FIRST_EDGE_LIMIT = 2e-12
PUMP_R = 3.0e3
RIPPLE_POLE = 20e6
TDC_PROBES = (0.0,) + tuple(sign * step * 1e-12 for step in (30, 60, 90, 120, 150, 180) for sign in (1, -1))
KICK = 300e-6
KLU = ".options method=trap klu"
LOCK_COUNTER = "counter_lock"
MEASURE_BITS = ("counter_bitn", "counter_bitp")
GATED_CLOCK = "xtop.xdivider.xcounter.gclk"
PHASE_BLOCKS = {"ring": "ring_phase_beh", "c2c": "c2c_phase_beh", "divider": "divider_phase_beh"}

LOGIC_OUTPUTS = ([f"band{bit}" for bit in range(3, -1, -1)] + [f"dac{bit}" for bit in range(9, -1, -1)]
                 + ["cp_mode1", "cp_mode0"] + [f"cp_trim{bit}" for bit in range(4, -1, -1)]
                 + ["p2", "p1", "p0", "s", "meas_en", "div_rst"])
CODE_BITS = [f"code{bit}" for bit in range(3, -1, -1)]
DAC_BITS = [f"dac{bit}" for bit in range(9, -1, -1)]
MEAS_COUNT = [f"meas_count{bit}" for bit in range(11, -1, -1)]


def spice_lines(path, seen=None):
    """Lines of a SPICE file with its .include and .lib files read in."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            lines += spice_lines((path.parent / words[1].strip("'\"")), seen)
        else:
            lines.append(line)
    return lines


def statements(lines):
    """SPICE statements of LINES with their continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def called_cell(statement):
    """Subcircuit that STATEMENT calls where it is an X instance, else None."""
    words = statement.split()
    if not words or words[0][0].lower() != "x":
        return None
    return [word for word in words if "=" not in word][-1].lower()


def subcircuits(lines):
    """Names defined by .subckt and names that instances call."""
    defined, called = set(), set()
    for statement in statements(lines):
        words = statement.split()
        if called_cell(statement):
            called.add(called_cell(statement))
        elif words and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    return defined, called


def lock_counter(lines, name=LOCK_COUNTER):
    """The counter subcircuit of LINES as NAME, without the ripple bits of its measurement counter, each
    meas_count output held at vss through 1 Mohm instead. While meas_en is low the enable cell holds
    the bits' clock gclk low, so they take no part in a run in lock, and the enable cell stays to load
    the prescaler output as in the circuit."""
    body, inside = [], False
    for statement in statements(lines):
        words = statement.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "counter":
            inside, ports = True, words[2:]
            body.append(" ".join([".subckt", name] + ports))
        elif inside and words and words[0].lower().startswith(".ends"):
            break
        elif inside:
            body.append(statement)
    else:
        raise SimulationError("the netlist has no complete counter subcircuit")
    kept = [line for line in body[1:] if called_cell(line) not in MEASURE_BITS]
    dropped = len(body) - 1 - len(kept)
    outputs = [port for port in ports if port.lower().startswith("meas_count")]
    if dropped != len(outputs) or dropped != 12:
        raise SimulationError(f"the counter holds {dropped} ripple bits for {len(outputs)} meas_count outputs, not 12")
    if "vss" not in ports:
        raise SimulationError("the counter has no vss port")
    holds = [f"rhold_{port} {port} vss 1meg" for port in outputs]
    return "\n".join([body[0]] + kept + holds + [f".ends {name}"]) + "\n"


def stdcell_library(needed, folder, name="stdcells.spice"):
    """The kit standard cells named in NEEDED, written to FOLDER/NAME."""
    text = STDCELLS.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.S | re.M | re.I):
        blocks[match.group(1).lower()] = match.group(0)
    missing = sorted(name for name in needed if name not in blocks)
    if missing:
        raise SimulationError("no subcircuit for " + ", ".join(missing))
    path = Path(folder) / name
    path.write_text("\n".join(blocks[cell] for cell in sorted(needed)) + "\n")
    return path


def top_level(swaps, path):
    """The top level with blocks swapped for the subcircuits that SWAPS names, written to PATH."""
    text = (ROOT / "netlist/haavi_top.spice").read_text()
    for block, name in swaps.items():
        text = re.sub(rf"(?m)^([x+].*\s){block}\s*$", rf"\g<1>{name}", text)
    Path(path).write_text(text)
    return Path(path)


def gmin_first(deck):
    """DECK with gmin stepping ahead of the plain first Newton step of its operating point."""
    return deck.replace(".options method=trap", ".options method=trap noopiter")


class Loop:
    def __init__(self, settings, behavioural, folder, phase=False):
        self.settings = settings
        self.behavioural = tuple(behavioural) + (tuple(PHASE_BLOCKS) if phase else ())
        self.phase = phase
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = 0.0
        self.bias_start = None

        # kit cells the leaves and the bench call but the netlist lacks
        lines = spice_lines(settings["netlist"])
        divider = ROOT / "netlist/divider.spice"
        if "divider" not in self.behavioural:
            if not divider.is_file():
                raise SimulationError(f"no {divider}")
            # the divider as in the circuit, but for the measurement counter's idle ripple bits
            text, count = re.subn(r"(?m)^([x+].*\s)counter\s*$", rf"\g<1>{LOCK_COUNTER}", divider.read_text())
            if count != 1:
                raise SimulationError(f"{divider} places the counter {count} times, not once")
            self.divider = self.folder / "divider_lock.spice"
            self.divider.write_text("* written by benches/loop.py: the divider with its counter as counter_lock, whose\n"
                                    "* measurement ripple bits, held still by gclk while meas_en is low, are left out\n"
                                    + lock_counter(lines) + text)
            lines += spice_lines(self.divider)
        defined, called = subcircuits(lines)
        needed = {block for block in BLOCKS if block not in self.behavioural}
        absent = sorted(needed - defined)
        if absent:
            raise SimulationError("the netlist has no subcircuit " + ", ".join(absent))
        kit = {name for name in called - defined if name.startswith("sg13g2_")}
        kit |= {"sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_inv_4"} - defined
        label = "_phase" if phase else ""
        self.stdcells = stdcell_library(kit, self.folder, f"stdcells{label}.spice")
        swaps = {block: f"{block}_beh" for block in self.behavioural}
        if phase:
            swaps.update(PHASE_BLOCKS)
        self.top = top_level(swaps, self.folder / f"haavi_top{label}.spice")

        vvp = ROOT / "build/rtl/haavi_logic_cosim.vvp"
        if not vvp.is_file():
            raise SimulationError(f"no {vvp}: run make rtl")
        shutil.copy(vvp, self.folder / "haavi_logic.vvp")

    def cell(self, block):
        return f"{block}_beh" if block in self.behavioural else block

    def includes(self):
        lines = [f".include {self.settings['header']}", f".include {self.settings['netlist']}",
                 f".include {self.stdcells}", f".include {ROOT / 'netlist/behavioural.spice'}"]
        if "divider" not in self.behavioural:
            lines.append(f".include {self.divider}")
        lines.append(f".include {self.top}")
        return "\n".join(lines)

    def initial_states(self, latches=("xtop.xdivider.halfp", "xtop.xdivider.halfn",
                                      "xtop.xdivider.xdiv2.mp", "xtop.xdivider.xdiv2.mn"), prefix="xtop.", bias=True):
        """Set states of the divide-by-2 latches, which give the operating point a single solution, a
        current kick that starts the ring from its balanced operating point and, with BIAS, the start
        of the ring's bias line that ring_frequency gives."""
        lines = []
        if "ring" not in self.behavioural:
            # held stage voltages leave no operating point at ss and ff, so the ring starts balanced
            lines.append(f"ikick outp 0 pulse(0 {KICK:g} {0.05 / TARGET:.4e} 10p 10p {0.25 / TARGET:.4e} 1)")
        if "bias" not in self.behavioural:
            # without it KLU finds no operating point for the ring at ss in band 13 with DAC 1023
            outputs = ("ibias_ring", "ibias_dac", "ibias_div2", "ibias_c2c_out")
            lines.append(".nodeset " + " ".join(f"v({prefix}{node})=0.8" for node in outputs)
                         + f" v({prefix}vfine_ref)=0.5")
        if "divider" not in self.behavioural:
            pairs = [f"v({node})={{vcml-{0.05 if index % 2 == 0 else 0.5}}}" for index, node in enumerate(latches)]
            lines.append(".ic " + " ".join(pairs))
        if bias and "ring" not in self.behavioural and self.bias_start is not None:
            # the ring's bias line starts low by the charge that the ring's start-up puts on it
            lines.append(f".ic v({prefix}ibias_ring)={self.bias_start:.7f}")
        return "".join(line + "\n" for line in lines)

    def options(self):
        """Solver of the deck. KLU is kept for the decks with the transistor ring, where it took 18 to 40%
        less CPU time than SPARSE."""
        return ".options method=trap" if "ring" in self.behavioural else KLU

    def simulate(self, deck, name):
        """Run DECK. A KLU deck whose operating point fails runs again on the SPARSE solver, which finds
        some balanced starts that KLU does not (the ring at ss in band 12 with DAC 1023), and then once
        more with gmin stepping first, where the plain first Newton step leads the later fallbacks astray
        (the whole-loop alignment deck at ss in band 13 with DAC 790). A phase-domain deck runs again
        with gmin stepping first, because a plain first Newton step can take the ref driver to NaN (the
        phase-domain step run at ff)."""
        if KLU in deck:
            sparse = deck.replace(KLU, ".options method=trap")
            attempts = [(deck, "on the SPARSE solver"), (sparse, "with gmin stepping first"), (gmin_first(sparse), None)]
        elif self.phase:
            attempts = [(deck, "with gmin stepping first"), (gmin_first(deck), None)]
        else:
            attempts = [(deck, None)]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            for text, next_attempt in attempts:
                try:
                    return run(text, self.folder, name)
                except SimulationError as error:
                    if next_attempt is None:
                        raise
                    print(f"{name}: {error}; run again {next_attempt}", file=sys.stderr)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    def deck(self, name, presets, ref_start, cycles, table, stop=None, fit=None, step=0.0, initial="",
             step_from=STEP_CYCLE):
        """Whole loop with the logic in d_cosim. REF_START None holds ref low for CYCLES reference periods.
        STOP, where given, ends the run instead of the last of CYCLES reference periods. FIT holds the
        beh_fit_* parameters of the phase-domain blocks. STEP moves the phase error of every cycle from
        STEP_CYCLE + 1 on."""
        time_step = SETTLE_STEP if self.phase else 1 / (TARGET * STEPS_PER_CYCLE)
        if self.phase and not fit:
            raise SimulationError("the phase-domain oscillator and divider need their fit")
        parameters = "".join(f".param beh_fit_{key} = {value:.9g}\n" for key, value in (fit or {}).items())
        if stop is None:
            stop = RELEASE + cycles * REF_PERIOD if ref_start is None else ref_start + cycles * REF_PERIOD
        arguments = " ".join(f'"+{key}={int(value)}"' for key, value in presets.items())
        source = f"vstimulus stimulus 0 {reference_wave(ref_start, cycles, step, step_from=step_from)}"
        logic_analog = " ".join(f"l_{port}" for port in LOGIC_OUTPUTS)
        logic_digital = " ".join(f"d_{port}" for port in LOGIC_OUTPUTS)
        levels = target_levels(presets)
        buffers = "\n".join(f"xbuffer_{port} {port} l_{port} vdd 0 {'sg13g2_inv_1' if levels[port] else 'sg13g2_buf_1'}"
                             for port in LOGIC_OUTPUTS)
        saved = self.saved()
        return f"""haavi-fabric closed loop, {name}
{self.includes()}
{parameters}
* supplies, the bench's own driver and load on a rail apart
vvdd vdd 0 {{vdd}}
vvcml vcml 0 {{vcml}}
vbench bench 0 {{vdd}}

* reference through a 50 ohm source
{source}
rsource stimulus ref_in 50
xdriver ref ref_in bench 0 sg13g2_buf_4

* logic in d_cosim, its outputs through bridges and kit buffers
ainputs [ref {' '.join(CODE_BITS)}] [d_ref d_code3 d_code2 d_code1 d_code0] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
alogic [d_ref d_code3 d_code2 d_code1 d_code0] [{logic_digital}] logic
.model logic d_cosim simulation="ivlng" delay=100p sim_args=["haavi_logic.vvp" {arguments}]
aoutputs [{logic_digital}] [{logic_analog}] from_logic
.model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=30p t_fall=30p
{buffers}

xtop ref {' '.join(LOGIC_OUTPUTS[:4])} {' '.join(DAC_BITS)}
+ cp_mode1 cp_mode0 cp_trim4 cp_trim3 cp_trim2 cp_trim1 cp_trim0
+ p2 p1 p0 s meas_en div_rst {' '.join(CODE_BITS)}
+ {' '.join(MEAS_COUNT)}
+ fb clk_out outp outn vfine vcml vdd 0 haavi_top
xload load clk_out bench 0 sg13g2_inv_4

{self.initial_states()}{initial}
{self.options()}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {' '.join(saved)}
tran 1p {stop:.6e} 0 {time_step:.6e}
wrdata {table} {' '.join(saved)}
.endc
.end
"""

    def saved(self):
        """Vectors that a loop deck writes, with the measurement counter's gated clock where the divider
        is on transistors."""
        gated = [] if "divider" in self.behavioural else [GATED_CLOCK]
        return ["ref", "fb", "outp", "outn", "vfine", *CODE_BITS, *DAC_BITS, "vvdd#branch", "vvcml#branch", *gated]

    def transient(self, name, presets, ref_start, cycles, stop=None, fit=None, step=0.0, initial="",
                  step_from=STEP_CYCLE):
        table = f"{name}.txt"
        self.simulate(self.deck(name, presets, ref_start, cycles, table, stop, fit, step, initial, step_from), name)
        data = measure.read_table(self.folder / table, self.saved())
        if GATED_CLOCK in data:
            gated_still(data[GATED_CLOCK], self.settings["vdd"])
        return data


def gated_still(gclk, vdd):
    """Fail where the measurement counter's gated clock GCLK rose past half of VDD, since the loop decks
    leave out the ripple bits that it clocks."""
    if gclk.size == 0 or not np.all(np.isfinite(gclk)):
        raise measure.MeasurementError("the measurement counter's gated clock has no finite waveform")
    if gclk.max() > vdd / 2:
        raise measure.MeasurementError(f"the measurement counter's gated clock rose to {gclk.max():.3f} V, "
                                       "so its ripple bits, left out of the loop decks, would have counted")


def reference_edges(ref_start, cycles, step=0.0, step_from=STEP_CYCLE):
    """Rising edges of ref, one a reference period from REF_START. Those from index STEP_FROM on come
    STEP earlier, so that the phase error (fb less ref) steps by STEP."""
    return [ref_start + cycle * REF_PERIOD - (step if cycle >= step_from else 0.0) for cycle in range(cycles + 1)]


def reference_wave(ref_start, cycles, step=0.0, edge=30e-12, step_from=STEP_CYCLE):
    """Source of the bench's ref driver: held low where REF_START is None, else pulses at half duty."""
    if ref_start is None:
        return "0"
    points = ["0 0"]
    for rise in reference_edges(ref_start, cycles, step, step_from):
        fall = rise + REF_PERIOD / 2
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {{vdd}}",
                   f"{fall - edge / 2:.6e} {{vdd}}", f"{fall + edge / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def target_levels(presets):
    """Level of every logic output once the presets are written, which the d_cosim wrapper drives as zero."""
    fields = [("band", presets["band"], 4), ("dac", presets["dac"], 10), ("cp_mode", presets["mode"], 2),
              ("cp_trim", presets["trim"], 5), ("p", presets["m"] >> 1, 3), ("s", presets["m"] & 1, 1),
              ("meas_en", 0, 1), ("div_rst", 1, 1)]
    levels = {}
    for name, value, width in fields:
        for bit in range(width):
            levels[name if width == 1 else f"{name}{bit}"] = (value >> bit) & 1
    return levels


def ring_deck(loop, name, band, dac, offset, cycles, table):
    """Ring and DAC loaded by the divide-by-2 and the output buffer as in the loop, logic inputs from the bench."""
    step = 1 / (TARGET * STEPS_PER_CYCLE)
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({f"dac{bit}": (dac >> bit) & 1 for bit in range(10)})
    sources = "\n".join(f"v{port} {port}_source 0 {{{level}*vdd}}\nr{port} {port}_source {port} 1k"
                         for port, level in sorted(levels.items()))
    div2 = "div2_beh" if "divider" in loop.behavioural else "div2"
    probes = "" if "ring" in loop.behavioural else "xring.vdn xring.vdnf ibias_ring"
    stop = cycles / TARGET
    return f"""haavi-fabric ring for the loop preset, {name}
{loop.includes()}

vvdd vdd 0 {{vdd}}
vvcml vcml 0 {{vcml}}
{sources}
voffset fine_source vfine_ref {offset:.6f}
rfine fine_source vfine 10k

xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ibias_dac idac vcml vdd 0 {loop.cell("dac")}
xring band3 band2 band1 band0 vfine idac ibias_ring outp outn vcml vdd 0 {loop.cell("ring")}
xout outp outn clk_out ibias_c2c_out vcml vdd 0 {loop.cell("c2c")}
xdiv2 outp outn halfp halfn ibias_div2 vcml 0 {div2}
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 {loop.cell("bias")}
xload load clk_out vdd 0 sg13g2_inv_4
{loop.initial_states(("halfp", "halfn", "xdiv2.mp", "xdiv2.mn"), "", bias=False)}
{loop.options()}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn {probes}
tran 1p {stop:.6e} 0 {step:.6e}
wrdata {table} outp outn {probes}
.endc
.end
"""


def ring_frequency(loop, name, band, dac, offset=0.0, cycles=RING_CYCLES):
    """Ring frequency at a band, DAC code and vfine offset from vfine_ref, over the last two thirds of the run,
    and the voltage of the ring's DAC mirror diode at the operating point (None for the behavioural ring)."""
    table = f"{name}.txt"
    loop.simulate(ring_deck(loop, name, band, dac, offset, cycles, table), name)
    transistor = "ring" not in loop.behavioural
    data = measure.read_table(loop.folder / table,
                              ["outp", "outn"] + (["xring.vdn", "xring.vdnf", "ibias_ring"] if transistor else []))
    edges = measure.rising_edges(data["time"], data["outp"] - data["outn"], 0.0)
    edges = edges[edges > data["time"][-1] / 3]
    if edges.size < cycles / 3:
        raise SimulationError(f"{name}: the ring gave {edges.size} edges in the last two thirds")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return frequency, float(data["xring.vdn"][0]) if transistor else None


def ring_start(loop, name):
    """The step that the ring's start-up puts on its DAC filter node, and the start of its bias line that
    leaves the line settled once the ring oscillates, from the transistor ring run NAME.

    The start-up puts charge on the ring's bias line and on the filtered gates of its DAC mirror, which
    then recover toward the operating point over some 15 and 40 ns, and the ring follows them. Started
    lower by the steps that the recoveries extrapolate to, both sit at their settled levels once the
    ring oscillates."""
    data = measure.read_table(loop.folder / f"{name}.txt", ["xring.vdnf", "ibias_ring"])
    time, bias = data["time"], data["ibias_ring"]
    filter_step = measure.recovery_step(time, data["xring.vdnf"], BIAS_FIT_BEGIN, time[-1])
    return filter_step, float(bias[0] - measure.recovery_step(time, bias, BIAS_FIT_BEGIN, time[-1]))


def find_band(frequency_at, band):
    """Band whose span holds TARGET, searched from BAND with FREQUENCY_AT(band, code), which reads first
    the band end that decides the next step. After one band step the step between the two bands' ends
    gives the number of bands still to go, and the search moves by that number rounded. A move of one
    band keeps its direction, so that a target in a gap between bands ends the search; after a longer
    move the search may turn back."""
    direction_kept, last = 0, None
    for attempt in range(16):
        if direction_kept >= 0 and band < 15 and TARGET > frequency_at(band, 1023):
            direction, code = 1, 1023
        elif direction_kept <= 0 and band > 0 and TARGET < frequency_at(band, 0):
            direction, code = -1, 0
        else:
            return band
        edge = frequency_at(band, code)
        jump = 1
        if last is not None and last[1] == code and last[0] != band:
            per_band = (edge - last[2]) / (band - last[0])
            if per_band > 0:
                jump = max(1, round(abs(TARGET - edge) / per_band))
        last = (band, code, edge)
        band = min(15, max(0, band + direction * jump))
        direction_kept = direction if jump == 1 else 0
    return band


def preset_from_ring(loop, band=None, dac=None):
    """Band holding the target, the DAC code for the target, K_dac and K_fine. The search reads the
    band end that decides its next step first, so a band passed on the way costs one run."""
    band = EXPECTED_BAND if band is None else band
    runs = {}

    def run_at(code, offset=0.0):
        key = (band, code, offset)
        if key not in runs:
            runs[key] = ring_frequency(loop, f"ring_b{band}_d{code}" + ("_fine" if offset else ""), band, code, offset)
        return runs[key]

    def frequency_at(code, offset=0.0):
        return run_at(code, offset)[0]

    def band_end(at, code):
        nonlocal band
        band = at
        return frequency_at(code)

    band = find_band(band_end, band)
    low, high = frequency_at(0), frequency_at(1023)
    if high <= low:
        raise SimulationError(f"band {band}: frequency falls with the DAC code ({low:g} to {high:g} Hz)")
    if not low <= TARGET <= high:
        raise SimulationError(f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, not {TARGET / 1e9:.4f}")
    if dac is None:
        # the tuning curve bends, so one run at the interpolated code corrects it
        dac = round(1023 * (TARGET - low) / (high - low))
        dac = min(1023, max(0, round(dac + 1023 * (TARGET - frequency_at(dac)) / (high - low))))
    frequency = frequency_at(dac)
    step = 32 if dac < 992 else -32
    stepped = frequency_at(dac + step)
    fine = frequency_at(dac, FINE_STEP)
    k_dac = (stepped - frequency) / step
    k_fine = (fine - frequency) / FINE_STEP
    if k_dac <= 0 or k_fine <= 0:
        raise SimulationError(f"ring gains must be positive, K_dac {k_dac:g} Hz, K_fine {k_fine:g} Hz/V")
    mirror, stepped_mirror = run_at(dac)[1], run_at(dac + step)[1]
    per_code = filter_step = bias_start = None
    if mirror is not None:
        per_code = (stepped_mirror - mirror) / step
        filter_step, bias_start = ring_start(loop, f"ring_b{band}_d{dac}")
    return {"band": band, "dac": dac, "frequency": frequency, "k_dac": k_dac, "k_fine": k_fine,
            "mirror": mirror, "mirror_per_code": per_code, "filter_step": filter_step, "bias_start": bias_start}


def first_fb(data, vdd):
    """First fb edge after the divider's release."""
    fb = measure.rising_edges(data["time"], data["fb"], vdd / 2)
    fb = fb[fb > RELEASE]
    if fb.size == 0:
        raise measure.MeasurementError("the loop gave no fb edge after the divider reset")
    return fb[0]


def aligned_timing(data, vdd, probe=None):
    """First fb edge after the divider's release, the ring frequency from RING_SETTLE to that edge,
    vfine there, the edge's 20 to 80% rise time, and where a ref edge was driven from the source at
    PROBE after that fb edge, the delay of the bench's ref driver (else None)."""
    first = first_fb(data, vdd)
    ring = measure.rising_edges(data["time"], data["outp"] - data["outn"], 0.0)
    ring = ring[(ring > RING_SETTLE) & (ring < first)]
    if ring.size < 10:
        raise measure.MeasurementError(f"the ring gave {ring.size} cycles from {RING_SETTLE * 1e9:g} ns to the first fb edge")
    timing = {"first": first, "frequency": (ring.size - 1) / (ring[-1] - ring[0]),
              "vfine": float(np.interp(first, data["time"], data["vfine"])),
              "rise": measure.rise_time(data["time"], data["fb"], 0.2 * vdd, 0.8 * vdd, first - REF_PERIOD / 8),
              "driver": None}
    if probe is not None:
        ref = measure.rising_edges(data["time"], data["ref"], vdd / 2)
        ref = ref[ref > probe - REF_PERIOD / 4]
        if ref.size == 0:
            raise measure.MeasurementError("the probe gave no ref edge")
        if ref[0] <= first:
            raise measure.MeasurementError(f"the probe's ref edge at {ref[0] * 1e9:.4f} ns came before the first fb edge")
        timing["driver"] = ref[0] - probe
    return timing


def loop_figures(data, settings, ref_start, cycles, transfer, window=LOCK_CYCLES, ring=True, presets=None):
    """Per-cycle phase error, DAC code and SAR code, the SAR codes against the corner's TDC TRANSFER, and
    lock and power over the last WINDOW cycles. Where the run has a ring waveform, it also gives the
    divider's count. With the PRESETS the DAC code must also follow the accumulated SAR codes, and
    where the run starts away from lock, first move toward the starting error."""
    threshold = settings["vdd"] / 2
    ref = measure.rising_edges(data["time"], data["ref"], threshold)
    ref = ref[ref > ref_start - REF_PERIOD / 4][:cycles]
    if ref.size < cycles:
        raise measure.MeasurementError(f"the run holds {ref.size} ref edges, {cycles} wanted")
    fb = measure.rising_edges(data["time"], data["fb"], threshold)
    errors = measure.phase_errors(ref, fb, REF_PERIOD)
    time = data["time"]
    dac = measure.sample_bits(time, [data[bit] for bit in DAC_BITS], ref + 0.75 * REF_PERIOD, threshold)
    code = measure.sample_bits(time, [data[bit] for bit in CODE_BITS], ref + 0.9 * REF_PERIOD, threshold)
    code_errors = measure.code_errors(errors, code, transfer, CODE_THRESHOLD)
    locked = int(measure.lock_verdict(errors, dac, window) and code_errors == 0)
    result = {"code_errors": code_errors}
    if presets:
        before = measure.sample_bits(time, [data[bit] for bit in CODE_BITS], ref[:1] - 0.05 * REF_PERIOD, threshold)[0]
        fraction = presets.get("fraction", 0)
        integral = measure.integral_errors(dac, code, before, presets["dac"], presets["gain"], fraction)
        result["accumulator"] = measure.accumulate(list(code), before, presets["dac"], presets["gain"], fraction)[1]
        toward = measure.first_move(dac, presets["dac"]) == np.sign(errors[0]) or abs(errors[0]) <= TDC_LSB
        result.update(integral_errors=integral, toward=int(toward))
        locked = int(locked and integral == 0 and toward)
    power = measure.average_power(time, [(settings["vdd"], data["vvdd#branch"]), (settings["vcml"], data["vvcml#branch"])],
                                  ref[-window], ref[-1])
    result.update(ref=ref, errors=errors, dac=dac, code=code, locked=locked, power=power)
    if ring:
        edges = measure.rising_edges(time, data["outp"] - data["outn"], 0.0)
        fb = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < ref[-1] + REF_PERIOD / 2)]
        if fb.size < 2:
            raise measure.MeasurementError(f"{fb.size} fb edges give no fb period")
        result["count_errors"] = sum(1 for count in measure.cycle_counts(edges, fb) if count != 2 * M)
    return result


def stepped_cycles(result, warm_up=WARM_UP):
    """The judged cycles of a stepped run, those after its WARM_UP cycles."""
    return dict(result, ref=result["ref"][warm_up:], errors=result["errors"][warm_up:],
                dac=result["dac"][warm_up:], code=result["code"][warm_up:])


def step_verdict(result, reference):
    """Lock of a run started in lock whose ref steps by STEP at cycle STEP_CYCLE + 1: within the lock
    limits and drifting under SLOPE_LIMIT before the step, then decaying from it with the SAR codes
    and phase errors of REFERENCE, the phase-domain run given the same step, and the DAC code
    following the accumulated SAR codes throughout. Both runs hold their judged cycles only."""
    errors, dac = result["errors"], result["dac"]
    before = errors[:STEP_CYCLE]
    held = measure.lock_verdict(before, dac[:STEP_CYCLE], STEP_CYCLE)
    drift = measure.slope(before) if np.all(np.isfinite(before)) else math.nan
    decays = measure.step_decays(errors, STEP_CYCLE, STEP)
    mismatches = measure.step_mismatches(errors, result["code"], reference["errors"], reference["code"],
                                         STEP_CYCLE, FOLLOW_ERROR)
    locked = (held and abs(drift) <= SLOPE_LIMIT and decays and mismatches == 0
              and result["code_errors"] == 0 and result["integral_errors"] == 0)
    return {"held": held, "drift": drift, "decays": decays, "mismatches": mismatches, "locked": int(locked)}


def write_cycles(path, result):
    lines = ["cycle,ref_s,phase_error_ps,dac,code"]
    for cycle, (edge, error, dac, code) in enumerate(zip(result["ref"], result["errors"], result["dac"], result["code"]),
                                                      start=1):
        lines.append(f"{cycle},{edge:.6e},{error * 1e12:.3f},{dac},{code}")
    Path(path).write_text("\n".join(lines) + "\n")


def first_edge(first, f_start, f_new, origin=RELEASE):
    """First fb edge after the divider's release with the ring at F_NEW, from FIRST at F_START, for a
    ring whose phase counts from ORIGIN: the release for the phase-domain ring, and the start of the
    run for the transistor ring, which runs before the divider's release too."""
    if f_start <= 0 or f_new <= 0:
        raise measure.MeasurementError(f"ring frequencies must be positive, {f_start:g} and {f_new:g} Hz")
    return first + (first - origin) * (f_start / f_new - 1)


def phase_fit(ring, f_start, vfine_start, currents, first, rise):
    """beh_fit_* parameters of the phase-domain oscillator and divider: the ring's frequency in the
    transistor loop at its DAC code and vfine, its gains per DAC code and per volt of vfine, CURRENTS
    (the DAC's current at that code and per code), the first fb edge after the divider's release,
    and the steepness that gives fb the transistor divider's 20 to 80% RISE time, so that the PFD
    sees alike edges in both loops."""
    current, lsb = currents
    if lsb <= 0:
        raise measure.MeasurementError(f"the DAC current does not rise with the code ({lsb:g} A per code)")
    if ring["k_dac"] <= 0 or ring["k_fine"] <= 0 or f_start <= 0:
        raise measure.MeasurementError("the ring's frequency and gains must be positive")
    if not 0 < rise < REF_PERIOD / 8:
        raise measure.MeasurementError(f"an fb rise time of {rise:g} s is no edge")
    # fb follows (1 + tanh(steep * sin(pi * cycles / M))) / 2, which spans 20 to 80% over 2 atanh(0.6)
    steep = 2 * math.atanh(0.6) * M / (math.pi * f_start * rise)
    return {"nom": f_start, "f": f_start, "band": ring["band"], "kdac": ring["k_dac"], "idac": current,
            "ilsb": lsb, "kfine": ring["k_fine"], "vfine": vfine_start, "first": first,
            "release": RELEASE, "m": M, "steep": steep}


def print_cycles(label, result):
    print(f"{label} cycle phase_error_ps dac code")
    for cycle, (error, code_dac, code) in enumerate(zip(result["errors"], result["dac"], result["code"]), start=1):
        print(f"{label} {cycle:5d} {error * 1e12:14.2f} {code_dac:4d} {code:4d}")


def print_steps(transistor, phase, model):
    """The three responses to the ref step, cycle by cycle."""
    print("step cycle transistor_ps phase_domain_ps model_ps transistor_code phase_domain_code model_code")
    rows = zip(transistor["errors"], phase["errors"], model["errors"], transistor["code"], phase["code"], model["code"])
    for cycle, (error, reference, modelled, code, reference_code, model_code) in enumerate(rows, start=1):
        print(f"step {cycle:5d} {error * 1e12:13.2f} {reference * 1e12:15.2f} {modelled * 1e12:8.2f} "
              f"{code:15d} {reference_code:17d} {model_code:10d}")


def tdc_probes(loop):
    """Phase error and SAR code of each probe of the PFD, TVC and SAR alone at this corner."""
    plan = [(error, 0.5) for error in TDC_PROBES]
    table = "tdc_transfer.txt"
    loop.simulate(tdc.deck(loop.settings, plan, table), "tdc_transfer")
    cycles = tdc.cycles(tdc.read_table(loop.folder / table, tdc.SIGNALS), plan, loop.settings["vdd"])
    for cycle in cycles:
        print(f"tdc_probe error_ps {cycle['error'] * 1e12:8.1f} code {cycle['code']:3d}")
    return [(cycle["error"], cycle["code"]) for cycle in cycles]


def probe_transfers(probes):
    """The line (zero, slope) and the odd curve (zero, slope, cubic) through the TDC PROBES."""
    errors, codes = [error for error, _ in probes], [code for _, code in probes]
    return measure.code_transfer(errors, codes), measure.code_curve(errors, codes)


def tdc_transfer(loop):
    """SAR code against phase error of the PFD, TVC and SAR alone at this corner, as the line (zero, slope)
    and the odd curve (zero, slope, cubic) through the same probes."""
    return probe_transfers(tdc_probes(loop))


def model_parameters(settings, fit, fit_code, ip_r, probes, lsb, offset):
    """Parameter set of the loop model from this bench's own measurements at the corner: the ring as the
    phase-domain run has it (the transistor loop's frequency at FIT_CODE, linear in the DAC code and in
    vfine about it with the fit's gains), the pump's Ip*R per trim step, the TDC PROBES, the DAC's LSB
    current and the pump's mean OFFSET on vfine in lock. The ripple pole and the DAC filter are the
    cells' design values, and the bias start-up is left out because the step runs start settled."""
    codes = sorted({max(0, fit_code - 64), fit_code, min(1023, fit_code + 64)})
    if len(codes) < 3:
        raise measure.MeasurementError(f"DAC code {fit_code} leaves no span for the model's ring")
    curve = [[code, fit["f"] + (code - fit_code) * fit["kdac"]] for code in codes]
    at_middle = fit["f"] + (512 - fit_code) * fit["kdac"]
    bands = [None] * 16
    bands[fit["band"]] = at_middle
    fine = [[volts, fit["f"] + volts * fit["kfine"]] for volts in (-FINE_STEP, 0.0, FINE_STEP)]
    return {
        "format": 1, "corner": settings["corner"], "source": "schematic",
        "run": f"loop bench at {settings['corner']}: ring fit, pump, TDC probes and DAC LSB of this run",
        "vdd": settings["vdd"], "vcml": settings["vcml"], "temp_c": float(settings.get("temp") or 27),
        "ref_period_s": REF_PERIOD,
        "ring": {"bands_hz": bands, "dac_curves": [{"band": fit["band"], "points": curve}],
                 "fine_curves": [{"band": fit["band"], "dac": fit_code, "points": fine}],
                 "pushing_vcml_hz_per_v": 0.0, "temperature_drift": None},
        "pump": {"ip_r_v": [[trim, ip_r * trim] for trim in (1, 16, 31)], "r_ohm": PUMP_R,
                 "ripple_pole_hz": RIPPLE_POLE, "offset_v": offset},
        "tdc": {"probes": [[error, code] for error, code in probes]},
        "dac": {"tau_s": DAC_TAU, "lsb_a": lsb},
        "bias": {"start_s": RELEASE},
    }


def model_step(parameters, trim, gain, band, accumulator, start_error):
    """The loop model's response to the stepped runs' ref step, from the same start: per-cycle phase
    errors, SAR codes and DAC codes over the warm-up and judged cycles."""
    from model.corner import Corner
    from model.step import step_run

    corner = Corner(parameters, noise=False)
    return step_run(corner, M, trim, gain, band, accumulator, start_error, STEP, STEP_CYCLE + WARM_UP,
                    LOCKED_CYCLES + WARM_UP)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks to run behavioural, comma separated")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="reference cycles of the settling run")
    parser.add_argument("--band", type=int)
    parser.add_argument("--dac", type=int)
    options = parser.parse_args()
    behavioural = [block for block in options.behavioural.split(",") if block]
    unknown = sorted(set(behavioural) - set(BLOCKS))
    if unknown:
        raise SimulationError("no behavioural block " + ", ".join(unknown))

    settings = corner()
    folder = Path(settings["dir"]).resolve()
    loop = Loop(settings, behavioural, folder)
    settle = Loop(settings, behavioural, folder, phase=True)
    vdd = loop.settings["vdd"]

    # proportional gain and the TDC's own transfer at this corner
    ip_r = pump_swing(loop)
    print(f"ip_r_unit_mv = {ip_r * 1e3:.4f}")
    probes = tdc_probes(loop)
    line, transfer = probe_transfers(probes)
    print(f"tdc_zero_code = {line[0]:.3f}")
    print(f"tdc_codes_per_100ps = {line[1] * 100e-12:.3f}")
    print(f"tdc_curve_codes_at_60_120_ps = {transfer[1] * 60e-12 + transfer[2] * 60e-12 ** 3:.3f} "
          f"{transfer[1] * 120e-12 + transfer[2] * 120e-12 ** 3:.3f}")

    # band and DAC preset from the ring alone
    ring = preset_from_ring(loop, options.band, options.dac)
    for key in ("band", "dac", "frequency", "k_dac", "k_fine"):
        print(f"ring_{key} = {ring[key]:.6g}")
    if ring["bias_start"] is not None:
        print(f"ring_bias_start_v = {ring['bias_start']:.7f}")
        print(f"ring_filter_step_uv = {ring['filter_step'] * 1e6:.1f}")
        loop.bias_start = ring["bias_start"]
    trim = min(31, max(1, round(2 * math.pi * FC * 2 * M / (ring["k_fine"] * ip_r))))
    gain = min(255, max(1, round(1024 * (2 * math.pi * FC) ** 2 * 2 * M * TDC_LSB / ZERO_RATIO / (2 * ring["k_dac"]))))
    print(f"cp_trim = {trim}")
    print(f"accumulator_gain = {gain}")

    # A run of the locked deck with ref held low up to its first fb edge gives the transistor loop's
    # own frequency and vfine at the ring's code, to which the phase-domain oscillator is fitted.
    # It drives one ref edge after that fb edge, which gives the delay of the bench's ref driver.
    presets = {"band": ring["band"], "dac": ring["dac"], "mode": 1, "trim": trim, "m": M, "gain": gain,
               "integral": 1, "release": round(RELEASE * 1e12)}
    starts = {}

    def start_at(code, due, probe=False):
        if code not in starts:
            presets.update(dac=code)
            late = due + REF_PERIOD / 8
            stop = late + PROBE_TAIL if probe else due + REF_PERIOD / 16
            # the DAC filter node starts below its level by the ring's start-up step, as in the stepped run
            initial = "" if ring["mirror"] is None else f".ic v(xtop.xring.vdnf)={filter_start_voltage(ring, code):.6f}\n"
            data = loop.transient(f"aligned_d{code}", presets, late if probe else None, 0, stop=stop, initial=initial)
            starts[code] = aligned_timing(data, vdd, late if probe else None)
            print(f"aligned_d{code}_f_ghz = {starts[code]['frequency'] / 1e9:.6f}")
            print(f"aligned_d{code}_vfine_v = {starts[code]['vfine']:.5f}")
            print(f"aligned_d{code}_fb_rise_ps = {starts[code]['rise'] * 1e12:.2f}")
        return starts[code]

    anchor = start_at(ring["dac"], RELEASE + 2 * M / ring["frequency"], probe=True)
    f_ring, driver = anchor["frequency"], anchor["driver"]
    print(f"driver_delay_ps = {driver * 1e12:.2f}")
    # In lock the pump leaves vfine off vfine_ref, at the error where the SAR code crosses 7.5, so
    # the preset takes the code that holds the target with that offset
    error = lock_error(line)
    offset = pump_offset(loop, trim, error)
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"pump_offset_mv = {offset * 1e3:.4f}")
    dac = dac_preset(ring, f_ring, offset)
    print(f"dac_preset = {dac}")

    # DAC current at the preset and per code
    low = min(dac, 1023 - DAC_STEP)
    currents = dac_currents(loop, (low, low + DAC_STEP))
    lsb = (currents[1] - currents[0]) / DAC_STEP
    print(f"dac_lsb_na = {lsb * 1e9:.4f}")

    def fitted(code, k_dac):
        start = starts[code]
        return code, phase_fit(dict(ring, k_dac=k_dac), start["frequency"], start["vfine"],
                               (currents[0] + (code - low) * lsb, lsb), start["first"], start["rise"])

    def fit_at(code):
        return fit["f"] + (code - fit_code) * fit["kdac"]

    # Settling run from +100 ps with the oscillator and dividers behavioural and fitted to the
    # transistor loop, then the same ref step in the phase domain and in the whole loop on
    # transistors, both started at the settled accumulator and at the error that the settling
    # run would give next. The whole loop's own first fb edge gives its frequency at the held
    # code: where that is over a quarter LSB from the fit, the fit moves there and all three run
    # again, and where the edge comes away from its prediction, the transistor run starts again.
    fit_code, fit = fitted(ring["dac"], ring["k_dac"])
    for attempt in range(2):
        print(f"fit_f_ghz = {fit['f'] / 1e9:.6f} at DAC {fit_code}, {fit['kdac'] / 1e6:.5f} MHz per LSB")
        label = "" if attempt == 0 else "_refit"
        presets.update(dac=dac, fraction=0)
        ref_start = first_edge(fit["first"], fit["f"], fit_at(dac)) - START_ERROR - driver
        data = settle.transient("settling" + label, presets, ref_start, options.cycles, fit=fit)
        settling = loop_figures(data, settle.settings, ref_start, options.cycles, transfer, presets=presets)
        if not settling["locked"]:
            write_cycles(folder / "settling_cycles.csv", settling)
            print_cycles("settling", settling)
            stop_unlocked("settling" + label, behavioural, loop.cpu + settle.cpu)

        accumulator = settling["accumulator"]
        held, fraction = accumulator >> 10, (accumulator & 1023) >> 2
        tail = settling["errors"][-5:]
        static = float(tail[-1] + measure.slope(tail)) if np.all(np.isfinite(tail)) else 0.0
        presets.update(dac=held, fraction=fraction)

        # The DAC holds the integer code up to the first ref edge, where the delta-sigma starts, so the
        # filter on the ring's DAC mirror starts high enough to decay to the fraction there. Its excess
        # moves the first fb edge earlier.
        f_held = fit_at(held)
        current = fit["idac"] + (held - fit_code) * fit["ilsb"]
        due = first_edge(fit["first"], fit["f"], f_held)
        above = filter_start(fraction / 256, due - static)
        due -= fit["kdac"] * filter_lead(above, RELEASE, due) / f_held
        initial = f".ic v(xtop.xring.dacf)={current + above * fit['ilsb']:.9e}\n"
        ref_start = due - static - driver
        data = settle.transient("phase_step" + label, presets, ref_start, LOCKED_CYCLES + WARM_UP, fit=fit,
                                step=STEP, initial=initial, step_from=STEP_CYCLE + WARM_UP)
        phase = loop_figures(data, settle.settings, ref_start, LOCKED_CYCLES + WARM_UP, transfer, LOCKED_CYCLES,
                             ring=False, presets=presets)

        due = first_edge(fit["first"], fit["f"], f_held, 0.0)
        above = filter_start(fraction / 256, due - static)
        due -= fit["kdac"] * filter_lead(above, 0.0, due) / f_held
        if ring["mirror"] is None:
            initial = f".ic v(xtop.xring.dacf)={current + above * fit['ilsb']:.9e}\n"
        else:
            initial = f".ic v(xtop.xring.vdnf)={filter_start_voltage(ring, held + above):.6f}\n"
        for rerun in range(2):
            name = "locked" + label + ("_again" if rerun else "")
            data = loop.transient(name, presets, due - static - driver, LOCKED_CYCLES + WARM_UP, step=STEP,
                                  initial=initial, step_from=STEP_CYCLE + WARM_UP)
            start = aligned_timing(data, vdd)
            moved = start["first"] - due
            print(f"{name}_first_fb_moved_ps = {moved * 1e12:.2f}")
            if abs(moved) <= FIRST_EDGE_LIMIT or rerun == 1:
                break
            due = start["first"]
        ref_start = due - static - driver
        locked = loop_figures(data, loop.settings, ref_start, LOCKED_CYCLES + WARM_UP, transfer, LOCKED_CYCLES,
                              presets=presets)

        # the ring frequency up to the first fb edge, less the filter's excess there, against the fit
        excess = filter_lead(above, RING_SETTLE, start["first"]) / (start["first"] - RING_SETTLE)
        start = dict(start, frequency=start["frequency"] - fit["kdac"] * excess)
        gap = start["frequency"] - f_held
        print(f"frequency_gap_mhz = {gap / 1e6:.4f} at DAC {held}")
        # a refit mends a drift from the frequency gap, never a wrong code, count or DAC step
        mendable = locked["code_errors"] == 0 and locked["integral_errors"] == 0 and locked["count_errors"] == 0
        if abs(gap) <= fit["kdac"] / 4 or attempt == 1 or not mendable:
            break
        starts[held] = start
        k_dac = (start["frequency"] - f_ring) / (held - ring["dac"]) if abs(held - ring["dac"]) >= 4 else ring["k_dac"]
        fit_code, fit = fitted(held, k_dac)

    write_cycles(folder / "settling_cycles.csv", settling)
    print_cycles("settling", settling)
    print(f"settling_start_error_ps = {settling['errors'][0] * 1e12:.2f}")
    print(f"settling_final_error_ps = {settling['errors'][-1] * 1e12:.2f}")
    print(f"settling_code_errors = {settling['code_errors']}")
    print(f"settling_integral_errors = {settling['integral_errors']}")
    print(f"settling_toward_error = {settling['toward']}")
    print(f"settling_locked = {settling['locked']}")
    print(f"held_dac = {held + fraction / 256:.4f}")
    print(f"start_error_ps = {static * 1e12:.2f}")

    # the first two cycles of each stepped run carry the hand-over from the settling run (the pump's
    # offset building up, the TVC's first conversion from reset, the delta-sigma from a cleared
    # residue) and are not judged
    write_cycles(folder / "locked_cycles.csv", locked)
    write_cycles(folder / "phase_step_cycles.csv", phase)
    for cycle in range(WARM_UP):
        print(f"locked_warm_up{cycle + 1}_error_ps = {locked['errors'][cycle] * 1e12:.2f}")
        print(f"phase_step_warm_up{cycle + 1}_error_ps = {phase['errors'][cycle] * 1e12:.2f}")
    # the loop model from the stepped runs' start, with this run's own gains
    parameters = model_parameters(loop.settings, fit, fit_code, ip_r, probes, lsb, offset)
    (folder / "model_corner.json").write_text(json.dumps(parameters, indent=1) + "\n")
    response = model_step(parameters, trim, gain, fit["band"], (held << 10) | (fraction << 2), locked["errors"][0])
    model = dict(locked, errors=response.errors, code=response.codes, dac=response.dac)
    write_cycles(folder / "model_step_cycles.csv", model)

    locked, phase, model = stepped_cycles(locked), stepped_cycles(phase), stepped_cycles(model)
    verdict = step_verdict(locked, phase)
    print_steps(locked, phase, model)
    print(f"locked_start_error_ps = {locked['errors'][0] * 1e12:.2f}")
    print(f"locked_drift_ps_per_cycle = {verdict['drift'] * 1e12:.3f}")
    if np.all(np.isfinite(phase["errors"][:STEP_CYCLE])):
        print(f"phase_step_drift_ps_per_cycle = {measure.slope(phase['errors'][:STEP_CYCLE]) * 1e12:.3f}")
    print(f"locked_step_decays = {verdict['decays']}")
    print(f"locked_step_mismatches = {verdict['mismatches']}")
    print(f"locked_code_errors = {locked['code_errors']}")
    print(f"locked_integral_errors = {locked['integral_errors']}")
    print(f"locked_held = {verdict['locked']}")

    # a run with any behavioural block reports under other names, so that it can never meet a row
    prefix = "behavioural_" if behavioural else ""
    correct = locked["count_errors"] == 0 and locked["code_errors"] == 0 and verdict["decays"]
    print(f"count_errors = {locked['count_errors']}")
    print(f"{prefix}locked = {int(settling['locked'] and verdict['locked'])}")
    print(f"{prefix}cycles_correct = {int(correct)}")
    print(f"{prefix}power_mw = {locked['power'] * 1e3:.3f}")
    print(f"{prefix}step_error_pct = {measure.step_error_pct(locked['errors'], model['errors'], STEP_CYCLE, STEP):.2f}")
    print(f"cpu_s = {loop.cpu + settle.cpu:.1f}")


def stop_unlocked(run, behavioural, cpu):
    """Print the verdict of a loop whose RUN failed its own checks and stop, so that a broken path is
    judged without the later runs and refits."""
    prefix = "behavioural_" if behavioural else ""
    print(f"the {run} run failed its verdict, so the later runs were not made")
    print(f"{prefix}locked = 0")
    print(f"{prefix}cycles_correct = 0")
    print(f"cpu_s = {cpu:.1f}")
    sys.exit(0)


def operating_point(loop, name, title, netlist, prints):
    """Run an operating point of NETLIST on the corner's supplies and return the figures that PRINTS echoes."""
    deck = f"""haavi-fabric {title}
{loop.includes()}

vvdd vdd 0 {{vdd}}
vvcml vcml 0 {{vcml}}
{netlist}

.control
set num_threads=1
op
{prints}
.endc
.end
"""
    return loop.simulate(deck, name)


def dac_currents(loop, codes):
    """The DAC's output current at each code into the ring's tail voltage, each DAC with its own bias."""
    lines = []
    for index, code in enumerate(codes):
        if not 0 <= code <= 1023:
            raise SimulationError(f"DAC code {code} is outside 0 to 1023")
        bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(9, -1, -1))
        lines.append(f"""xdac{index} {bits} ibias_dac{index} idac{index} vcml vdd 0 {loop.cell("dac")}
vtail{index} tail{index} 0 {{beh_tail/2.5*vcml}}
vsense{index} tail{index} idac{index} 0
xbias{index} ibias_cp{index} ibias_tvc{index} ibias_ring{index} ibias_dac{index} ibias_div2{index}
+ ibias_c2c_out{index} ibias_c2c_fb{index} vrefp{index} vrefn{index} vfine_ref{index} vcml vdd 0 {loop.cell("bias")}""")
    prints = "\n".join(f"let current{index} = i(vsense{index})\necho \"dac_current{index} = $&current{index}\""
                        for index in range(len(codes)))
    figures = operating_point(loop, "dac_current", "DAC current for the phase-domain ring", "\n".join(lines), prints)
    missing = [index for index in range(len(codes)) if f"dac_current{index}" not in figures]
    if missing:
        raise SimulationError("the DAC current run printed no current for code " + ", ".join(str(codes[i]) for i in missing))
    return tuple(figures[f"dac_current{index}"] for index in range(len(codes)))


def filter_start_voltage(ring, code):
    """Start of the transistor ring's DAC filter node for a filtered CODE (held code and excess in LSB):
    the mirror's voltage at that code, interpolated between two ring runs at their operating points,
    less the step that the ring's start-up puts on the node."""
    return ring["mirror"] + (code - ring["dac"]) * ring["mirror_per_code"] - ring["filter_step"]


def filter_start(offset, first_ref, tau=DAC_TAU):
    """Start of the DAC filter above the held code's level (in LSB) that decays to OFFSET at FIRST_REF,
    where the delta-sigma starts, while the DAC holds the integer code."""
    return offset * math.exp(first_ref / tau)


def filter_lead(start, begin, end, tau=DAC_TAU):
    """Integral of the DAC filter's excess START * exp(-t / tau) from BEGIN to END, in LSB seconds."""
    return start * tau * (math.exp(-begin / tau) - math.exp(-end / tau))


def lock_error(transfer):
    """Phase error where the SAR code of TRANSFER (zero, slope) crosses 7.5, so that the accumulator rests."""
    zero, slope = transfer
    if slope <= 0:
        raise measure.MeasurementError(f"the TDC transfer falls with the error ({slope:g} codes per second)")
    return (7.5 - zero) / slope


def dac_preset(ring, f_ring, offset):
    """DAC code for the target with the transistor loop at F_RING on the ring's code and vfine OFFSET from
    vfine_ref."""
    return min(1023, max(0, round(ring["dac"] + (TARGET - f_ring - ring["k_fine"] * offset) / ring["k_dac"])))


def pump_offset(loop, trim, error, cycles=6):
    """Mean of vfine less vfine_ref over the last half of CYCLES reference periods, with the PFD and
    pump at TRIM driven by ref and by fb ERROR later, as in lock."""
    bits = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(4, -1, -1))
    waves = []
    for shift in (0.0, error):
        points = ["0 0"]
        for cycle in range(cycles):
            rise = REF_PERIOD / 2 + cycle * REF_PERIOD + shift
            points += [f"{rise - 15e-12:.6e} 0", f"{rise + 15e-12:.6e} {{vdd}}",
                       f"{rise + REF_PERIOD / 2 - 15e-12:.6e} {{vdd}}", f"{rise + REF_PERIOD / 2 + 15e-12:.6e} 0"]
        waves.append("pwl(" + " ".join(points) + ")")
    stop = cycles * REF_PERIOD
    deck = f"""haavi-fabric pump offset in lock
{loop.includes()}

vvdd vdd 0 {{vdd}}
vvcml vcml 0 {{vcml}}
vref ref 0 {waves[0]}
vfb fb 0 {waves[1]}
xpfd ref fb up upb dn dnb vdd 0 {loop.cell("pfd")}
xcp up upb dn dnb 0 vdd {bits} ibias_cp vfine_ref vfine vdd 0 {loop.cell("cp")}
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 {loop.cell("bias")}

.options method=trap
.control
set num_threads=1
tran 1p {stop:.6e} 0 10p
let fine = v(vfine) - v(vfine_ref)
meas tran offset avg fine from={stop / 2:.6e} to={stop:.6e}
echo "pump_offset = $&offset"
.endc
.end
"""
    figures = loop.simulate(deck, "pump_offset")
    if "pump_offset" not in figures:
        raise SimulationError("the pump offset run printed no offset")
    return figures["pump_offset"]


def pump_swing(loop, trim=16):
    """Ip*R of one trim step, from the pump forced up against the pump parked."""
    bits = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(4, -1, -1))
    pumps = []
    for label, mode in (("up", "vdd 0"), ("parked", "0 0")):
        pumps.append(f"""xcp_{label} 0 vdd 0 vdd {mode} {bits} ibias_cp_{label} vfine_ref_{label} vfine_{label} vdd 0 {loop.cell("cp")}
xbias_{label} ibias_cp_{label} ibias_tvc_{label} ibias_ring_{label} ibias_dac_{label} ibias_div2_{label}
+ ibias_c2c_out_{label} ibias_c2c_fb_{label} vrefp_{label} vrefn_{label} vfine_ref_{label} vcml vdd 0 {loop.cell("bias")}""")
    prints = "\n".join(["let swing = v(vfine_up) - v(vfine_ref_up)",
                        "let parked = v(vfine_parked) - v(vfine_ref_parked)",
                        'echo "pump_swing = $&swing"',
                        'echo "pump_parked = $&parked"'])
    figures = operating_point(loop, "pump", "pump swing for the loop trim", "\n".join(pumps), prints)
    if "pump_swing" not in figures or "pump_parked" not in figures:
        raise SimulationError("pump check printed no swing")
    swing = figures["pump_swing"] - figures["pump_parked"]
    if swing <= 0:
        raise SimulationError(f"pump forced up moves vfine by {swing:g} V")
    return swing / trim


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
