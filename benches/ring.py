"""Ring oscillator bench: band and DAC range, overlap, monotonicity, fine gain, pushing and power.

Each run is a short transient of the ring and DAC loaded by the divide-by-2 and the output c2c, biased
by the bias cell, with vfine driven from the bias cell's vfine_ref through 10 kOhm. The first run starts
from a kick and every later one from the stage voltages of an earlier run at a falling zero crossing of
outp - outn, taken at the same code in the band above or at a nearby code or offset in the top band.
The frequency is counted over a fixed number of rising zero crossings, from the first crossing after a
fixed number of settling cycles at which every counted cycle holds at least half the run's largest swing
and lasts within 1% of the cycle before it. A run is lengthened until it holds such a window.

overlap_pct is the least, over the adjacent band pairs (k, k + 1), of

    100 * (f_high[k] - f_low[k + 1]) / ((f_high[k] + f_low[k + 1]) / 2)

where f_low and f_high are a band's frequencies at DAC code 0 and 1023. It is the width of the
frequency interval that both bands reach, as a percentage of the frequency in its middle, and is
negative where the two spans leave a gap.
"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_measure import MeasurementError, read_table, rising_edges  # noqa: E402
from ngspice_run import REFINED_STEP, SimulationError, corner, preamble, run, step_too_small  # noqa: E402

BANDS = 16
CODES = 1024
KICK_SETTLE_CYCLES = 20
SETTLE_CYCLES = 2
COUNT_CYCLES = 6
PERIOD_AGREEMENT = 0.01
SWING_FRACTION = 0.5
PLAN_MARGIN = 0.97
POWERUP_SETTLE_CYCLES = 4
STEPS_PER_CYCLE = 60
LEAST_STEPS_PER_CYCLE = 50
FINE_STEP = 0.05
SUPPLY_STEP = 0.05
FINE_SERIES = "10k"
LOGIC_SERIES = "1k"
CODE_POINTS = (0, 256, 512, 768, 1023)
DAC_HEADROOM = 1.0
POWERUP_RAMP = 20e-9
SWITCH_HOLD = 8e-9
LOGIC_EDGE = 50e-12

# tuning curve, used to size the time step and the first run; a run that comes out
# too short or too coarse is run again with a longer stop or a finer step
LOW_GHZ = 1.12
HIGH_GHZ = 4.2
DAC_SPAN = 0.30
PROCESS_SCALE = {"tt": 1.0, "ss": 0.8, "ff": 1.25}
SLOWEST = 0.85
FASTEST = 1.15

STAGE_NODES = ["outp", "outn", "xring.o1p", "xring.o1n", "xring.o2p", "xring.o2n",
               "xring.tm1", "xring.tm2", "xring.tm3", "xring.tl1", "xring.tl2", "xring.tl3"]
SUPPLIES = ["vring_vcml#branch", "vring_vdd#branch", "vdac_vcml#branch", "vdac_vdd#branch"]


def estimate(settings, band, code):
    """Rough frequency in Hz, for the time step and the first run's length."""
    base = LOW_GHZ + (HIGH_GHZ - LOW_GHZ) * (band / (BANDS - 1)) ** 1.1
    scale = PROCESS_SCALE.get(settings.get("process", "tt"), 1.0)
    return base * scale * (1 + DAC_SPAN * code / (CODES - 1)) * 1e9


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def transistors():
    """(collector, base, emitter) of every ring transistor, as saved node names."""
    stages = [("outp", "outn", "xring.o1p", "xring.o1n"), ("xring.o1p", "xring.o1n", "xring.o2p", "xring.o2n"),
              ("xring.o2p", "xring.o2n", "outn", "outp")]
    found = []
    for stage, (inp, inn, outp, outn) in enumerate(stages, 1):
        main, latch = f"xring.tm{stage}", f"xring.tl{stage}"
        found += [(outn, inp, main), (outp, inn, main), (outn, outp, latch), (outp, outn, latch)]
    return found


def ring_deck(settings, band, code, fine_offset=0.0, supply_offset=0.0, table="ring.txt", stop=None,
              fastest=FASTEST, state=None, guess=None, ramp=None, switch=None, cells=None):
    """Ring, DAC, bias and loads for one band, DAC code, vfine offset from vfine_ref and vcml offset.

    STOP is the run length in seconds, by default the kick start's settling and counted cycles at the
    rough estimate or the whole band switch. With STATE (node voltages) the ring starts from that state
    instead of a kick.
    GUESS (node voltages), an operating point of this bench's own earlier runs, seeds the operating point.
    With RAMP (seconds) both supplies rise from zero over that time and the bias is left to settle.
    With SWITCH = (band, start, hold) the band inputs step to that band at START and back after HOLD.
    CELLS maps ring, dac, div2, c2c and bias to other subcircuit names."""
    names = {cell: cell for cell in ("ring", "dac", "div2", "c2c", "bias")} | (cells or {})
    expected = estimate(settings, band, code)
    step = 1 / (STEPS_PER_CYCLE * fastest * expected)
    levels = {f"band{bit}": level for bit, level in enumerate(bits(band, 4))}
    levels.update({f"code{bit}": level for bit, level in enumerate(bits(code, 10))})
    if ramp:
        logic = "\n".join(f"bl_{port} l_{port} 0 v = {{{level}*vdd}}*min(time/{ramp:.4e},1)\nrl_{port} l_{port} {port} {LOGIC_SERIES}"
                          for port, level in sorted(levels.items()))
    else:
        logic = "\n".join(f"vl_{port} l_{port} 0 {{{level}*vdd}}\nrl_{port} l_{port} {port} {LOGIC_SERIES}"
                          for port, level in sorted(levels.items()))
    if stop is None:
        stop = switch[1] + 2 * switch[2] if switch else (KICK_SETTLE_CYCLES + COUNT_CYCLES + 3) / (SLOWEST * expected)
    if switch:
        other, start, hold = switch
        step = min(step, 1 / (STEPS_PER_CYCLE * fastest * estimate(settings, other, code)))
        for bit, (first, second) in enumerate(zip(bits(band, 4), bits(other, 4))):
            if first != second:
                logic = logic.replace(f"vl_band{bit} l_band{bit} 0 {{{first}*vdd}}",
                                      f"vl_band{bit} l_band{bit} 0 pulse({{{first}*vdd}} {{{second}*vdd}} "
                                      f"{start:.4e} {LOGIC_EDGE:.1e} {LOGIC_EDGE:.1e} {hold:.4e} 1)")
    vcml, vdd = f"{{vcml+{supply_offset:.6f}}}", "{vdd}"
    if ramp:
        vcml, vdd = (f"pwl(0 0 {ramp:.4e} {level})" for level in (vcml, vdd))
    if ramp:
        kick = "* the supply ramp starts the ring"
    elif state:
        kick = ("* the ring starts from an earlier run's stage voltages at a falling zero crossing\n"
                ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in state.items()))
    else:
        kick = ("* one short kick starts the ring from its balanced operating point\n"
                f"ikick outp 0 pulse(0 300u {1 / expected / 20:.4e} 10p 10p {1 / expected / 4:.4e} 1)")
    if guess and state:
        guess = {node: value for node, value in guess.items() if node not in state}
    nodeset = ""
    if guess:
        nodeset = ("* operating point of earlier runs at this code and in this band, at the same vcml\n"
                   ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()))
    saved = " ".join(STAGE_NODES + SUPPLIES)
    return f"""* haavi-fabric ring, band {band}, code {code}, vfine offset {fine_offset:g} V, vcml offset {supply_offset:g} V
{preamble(settings)}
vring_vcml vcml_ring 0 {vcml}
vring_vdd vdd_ring 0 {vdd}
vdac_vcml vcml_dac 0 {vcml}
vdac_vdd vdd_dac 0 {vdd}
vload_vcml vcml 0 {vcml}
vload_vdd vdd 0 {vdd}
{logic}
vfine_offset fine_source vfine_ref {fine_offset:.6f}
rfine fine_source vfine {FINE_SERIES}

xring band3 band2 band1 band0 vfine idac ibias_ring outp outn vcml_ring vdd_ring 0 {names["ring"]}
xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac idac vcml_dac vdd_dac 0 {names["dac"]}
xdiv2 outp outn divp divn ibias_div2 vcml 0 {names["div2"]}
xc2c outp outn clk_out ibias_c2c_out vcml vdd 0 {names["c2c"]}
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 {names["bias"]}

{kick}

{nodeset}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saved}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {table} {saved}
.endc
.end
"""


def crossings(time, difference):
    """Rising zero crossings of a differential signal."""
    return rising_edges(time, difference, 0.0)


def settled_start(time, difference, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Index of the first rising crossing, SETTLE or later, that opens COUNT settled cycles, or None.

    A settled cycle holds at least SWING_FRACTION of the largest swing of any whole cycle and lasts
    within PERIOD_AGREEMENT of the cycle before it, so a start-up transient or noise growing from the
    balanced point is never counted."""
    if settle < 0 or count < 1:
        raise MeasurementError(f"settle {settle} and count {count} cycles make no window")
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    edges = crossings(time, difference)
    if edges.size < 3:
        return None
    periods = np.diff(edges)
    swings = np.array([np.ptp(difference[(time >= first) & (time <= second)])
                       for first, second in zip(edges[:-1], edges[1:])])
    full = swings >= SWING_FRACTION * swings.max()
    agrees = np.zeros(periods.size, dtype=bool)
    agrees[1:] = np.abs(periods[1:] / periods[:-1] - 1) <= PERIOD_AGREEMENT
    settled = full & agrees & (periods > 0)
    for first in range(max(settle, 1), periods.size - count + 1):
        if settled[first:first + count].all():
            return first
    return None


def frequency(time, difference, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Frequency over COUNT settled cycles after SETTLE cycles, and the window that was counted."""
    first = settled_start(time, difference, settle, count)
    if first is None:
        raise MeasurementError(f"no {count} cycles at full swing after {settle} agree within {PERIOD_AGREEMENT:.0%}")
    window = crossings(time, difference)[first:first + count + 1]
    return count / (window[-1] - window[0]), (window[0], window[-1])


def start_state(time, data, offset=0.0):
    """Stage node voltages at the last falling zero crossing of outp - outn, less the run's vcml offset."""
    falling = crossings(time, data["outn"] - data["outp"])
    if falling.size < 2:
        raise MeasurementError("no falling zero crossing of outp - outn to start from")
    state = {node: float(np.interp(falling[-1], time, data[node])) - offset for node in STAGE_NODES}
    if not all(math.isfinite(value) for value in state.values()):
        raise MeasurementError("the start state holds a value that is not finite")
    return state


def planned_frequency(settings, target, source, found, above=()):
    """Frequency in Hz to plan a run at TARGET = (band, code) from one at SOURCE, kept on the low side.

    FOUND is the source run's frequency. ABOVE holds the frequencies found at the same code one and two
    bands above the source, whose band-to-band ratios are extended down in place of the rough curve."""
    if found <= 0 or not math.isfinite(found) or any(not (value > 0 and math.isfinite(value)) for value in above):
        raise MeasurementError("a frequency to plan from is not positive and finite")
    ratio = min(1.0, estimate(settings, *target) / estimate(settings, *source))
    if len(above) >= 1:
        ratio = min(ratio, found / above[0])
    if len(above) >= 2:
        ratio = min(1.0, (found / above[0]) ** 2 / (above[0] / above[1]))
    return found * ratio


def operating_point(text):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = text.split("Initial Transient Solution", 1)
    if len(lines) < 2:
        raise MeasurementError("the log holds no initial transient solution")
    voltages = {}
    for line in lines[1].splitlines()[1:]:
        fields = line.split()
        if not fields or set(fields[0]) <= {"-"} or fields[0] == "Node":
            if voltages:
                break
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasurementError(f"operating point line {line.strip()!r} is not a node and a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"node {fields[0]} is at {value}")
        if "#" not in fields[0]:
            voltages[fields[0].lower()] = value
    if not voltages:
        raise MeasurementError("the initial transient solution lists no node")
    return voltages


def guess_from(voltages):
    """An earlier operating point less the code inputs and the DAC, which a change of code moves."""
    return {node: value for node, value in voltages.items()
            if not node.startswith(("code", "l_code", "xdac.", "idac"))}


def overlap_pct(spans):
    """Least overlap of adjacent bands, in percent of the frequency in the middle of the overlap.

    SPANS holds (f_low, f_high) for band 0 up to the top band."""
    spans = [tuple(map(float, span)) for span in spans]
    if len(spans) < 2:
        raise MeasurementError("overlap needs at least two bands")
    for band, (low, high) in enumerate(spans):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise MeasurementError(f"band {band} spans {low:g} to {high:g}")
    least = math.inf
    for (_, high), (low, _) in zip(spans, spans[1:]):
        least = min(least, 100 * (high - low) / ((high + low) / 2))
    return least


def average(time, value, window):
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        raise MeasurementError("the averaging window holds under two points")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def fine_bandwidth(settings, folder, name, band, code):
    """-3 dB frequency from vfine to the fine-current mirror gate, at the ring's operating point."""
    table = f"{name}.txt"
    path = Path(folder) / table
    if path.exists():
        path.unlink()
    deck = ring_deck(settings, band, code, table=table)
    deck = deck.replace("vfine_offset fine_source vfine_ref 0.000000", "vfine_offset fine_source vfine_ref dc 0 ac 1")
    head, tail = deck.split(".control\n")
    tail = (f"set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"ac dec 20 1e6 1e10\nlet gain = mag(v(xring.vfn))\nwrdata {table} gain\n.endc\n.end\n")
    run(head + ".control\n" + tail, folder, name)
    lines = path.read_text().split("\n") if path.is_file() else []
    if not lines or lines[0].split() != ["frequency", "gain"]:
        raise MeasurementError(f"{path} is not the fine-path sweep")
    try:
        frequency, gain = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()]).T
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return bandwidth(frequency, gain)


def bandwidth(frequency, gain):
    """First frequency at which GAIN falls 3 dB under its value at the lowest frequency, log-interpolated."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the sweep needs rising frequencies, one gain each")
    if not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise MeasurementError("the sweep holds a gain that is not positive and finite")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasurementError(f"no -3 dB point below {frequency[-1]:g} Hz")
    index = below[0]
    return float(np.exp(np.interp(np.log(level), np.log(gain[[index, index - 1]]), np.log(frequency[[index, index - 1]]))))


def held_start_lost(folder, name):
    """True where ngspice fell back to its transient op, which drops the held stage voltages and
    leaves the ring at its balanced point with no kick."""
    return "Transient op started" in (Path(folder) / f"{name}.log").read_text()


def run_started(folder, name, make_deck, state, guess=None):
    """Run the deck that MAKE_DECK(state, guess, stop) writes, started from STATE with GUESS seeding its
    operating point, and seed it from the balanced operating point of a kicked copy where that fails."""
    try:
        run(make_deck(state, guess, None), folder, name)
        if state and held_start_lost(folder, name):
            raise SimulationError("the operating point with the stage voltages held fell back to the transient op")
    except SimulationError as error:
        if not state:
            raise
        # the operating point with the stage voltages held fails at some corners (vcml_down at ff and
        # -40 C) and converges from the balanced one, which a one-step run of the kicked deck gives
        print(f"{name}: {error}; run again from the balanced operating point", file=sys.stderr)
        run(make_deck(None, None, 1e-12), folder, f"{name}_op")
        balanced = operating_point((Path(folder) / f"{name}_op.log").read_text())
        run(make_deck(state, balanced, None), folder, name)
        if held_start_lost(folder, name):
            raise SimulationError(f"{name}: the held start fell back to the transient op from the balanced point too") from None


def headroom(data, after=None):
    """Largest Vce and base-collector forward voltage of any ring transistor, over AFTER where given."""
    inside = np.ones(data["time"].size, dtype=bool) if after is None else after
    vce = max((data[c][inside] - data[e][inside]).max() for c, b, e in transistors())
    vbc = max((data[b][inside] - data[c][inside]).max() for c, b, e in transistors())
    return {"vce": vce, "vbc": vbc}


def powerup_headroom(settings, folder, name, band, found, code=0):
    """Largest Vce and base-collector forward voltage while both supplies ramp up and the ring settles.

    FOUND is the ring's frequency at this band and code, which counts the cycles after the ramp."""
    table = f"{name}.txt"
    path = Path(folder) / table
    if path.exists():
        path.unlink()
    stop = POWERUP_RAMP + POWERUP_SETTLE_CYCLES / found
    run(ring_deck(settings, band, code, table=table, stop=stop, ramp=POWERUP_RAMP), folder, name)
    return headroom(read_table(path, STAGE_NODES + SUPPLIES))


def band_switch_headroom(settings, folder, name, band, other, start, code=0):
    """Largest Vce and base-collector forward voltage while the band inputs step to OTHER and back.

    START holds the ring's frequency and stage voltages at this band and code."""
    table = f"{name}.txt"
    path = Path(folder) / table
    if path.exists():
        path.unlink()
    step_time = SETTLE_CYCLES / start["frequency"]
    run_started(folder, name, lambda held, seed, length: ring_deck(
        settings, band, code, table=table, stop=length, state=held, guess=seed, switch=(other, step_time, SWITCH_HOLD)),
        start["state"])
    data = read_table(path, STAGE_NODES + SUPPLIES)
    return headroom(data, data["time"] > step_time / 2)


def ring_frequency(settings, folder, name, band, code, fine_offset=0.0, supply_offset=0.0, planned=None,
                   start=None, guess=None, cells=None):
    """Run one ring deck and return its frequency, ring and DAC power, headroom, final state and operating point.

    Without START the ring is kicked and the run is sized from the rough estimate. START is an earlier
    run's result, whose state starts the ring, and PLANNED the frequency in Hz that sizes the run.
    GUESS seeds the operating point."""
    table = f"{name}.txt"
    path = Path(folder) / table
    fastest = FASTEST
    if start:
        settle = SETTLE_CYCLES
        state = {node: value + supply_offset for node, value in start["state"].items()}
        stop = (settle + COUNT_CYCLES + 1) / (PLAN_MARGIN * planned)
    else:
        settle, state = KICK_SETTLE_CYCLES, None
        stop = (settle + COUNT_CYCLES + 3) / (SLOWEST * estimate(settings, band, code))
    refined = False
    for attempt in range(4):
        if path.exists():
            path.unlink()
        try:
            run_started(folder, name, lambda held, seed, length: ring_deck(
                settings, band, code, fine_offset, supply_offset, table, length or stop, fastest, held, seed, cells=cells),
                state, guess)
        except SimulationError:
            # with ss MOS and bcs HBT the HBT model stops some transients on a smooth waveform, and the
            # same run passes that point at 0.7 or 0.5 of the step, so a finer step is tried once
            if refined or not step_too_small(folder, name):
                raise
            print(f"{name}: timestep too small; run again at {REFINED_STEP:g} of the step", file=sys.stderr)
            fastest /= REFINED_STEP
            refined = True
            continue
        data = read_table(path, STAGE_NODES + SUPPLIES)
        time = data["time"]
        if settled_start(time, data["outp"] - data["outn"], settle, COUNT_CYCLES) is None:
            stop *= 1.5
            continue
        found, window = frequency(time, data["outp"] - data["outn"], settle, COUNT_CYCLES)
        steps = np.diff(time[(time >= window[0]) & (time <= window[1])]).max()
        if steps * found > 1 / LEAST_STEPS_PER_CYCLE:
            fastest *= 1.2 * steps * found * LEAST_STEPS_PER_CYCLE
            continue
        break
    else:
        raise SimulationError(f"{name}: no run of the ring held {COUNT_CYCLES} settled cycles at {LEAST_STEPS_PER_CYCLE} steps each")
    vcml = settings["vcml"] + supply_offset
    power = -(vcml * average(time, data["vring_vcml#branch"] + data["vdac_vcml#branch"], window)
              + settings["vdd"] * average(time, data["vring_vdd#branch"] + data["vdac_vdd#branch"], window))
    inside = (time >= window[0]) & (time <= window[1])
    return {"frequency": found, "power": power, **headroom(data, inside),
            "state": start_state(time, data, supply_offset), "band": band, "code": code, "offset": supply_offset,
            "operating_point": operating_point((Path(folder) / f"{name}.log").read_text())}


def code_levels(sweep, bit):
    """B-source expression of code bit BIT for the code held as a voltage on SWEEP."""
    return f"{{vdd}}*(floor((v({sweep})+0.5)/{2 ** bit})-2*floor((v({sweep})+0.5)/{2 ** (bit + 1)}))"


def dac_transfer_deck(settings, table="dac.txt"):
    """DAC alone, its output held at the ring's idac operating point, swept through every code at DC."""
    logic = "\n".join(f"bcode{bit} code{bit} 0 v = {code_levels('code', bit)}" for bit in range(10))
    return f"""* haavi-fabric dac transfer, every code
{preamble(settings)}
vcml vcml 0 {{vcml}}
vdd vdd 0 {{vdd}}
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 bias
xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout vcml vdd 0 dac
vsense idac iout 0
vidac idac 0 {{vcml-{DAC_HEADROOM}}}
vcode code 0 0
{logic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vsense#branch
dc vcode 0 {CODES - 1} 1
let current = vsense#branch
wrdata {table} current
.endc
.end
"""


def dac_transfer(settings, folder):
    """DAC output current for every code."""
    path = Path(folder) / "dac.txt"
    if path.exists():
        path.unlink()
    run(dac_transfer_deck(settings, path.name), folder, "dac")
    return dac_currents(path)


def dac_currents(path):
    """Currents of a DC sweep table with one row for each code from 0 up."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if not lines or len(lines[0].split()) != 2 or lines[0].split()[1] != "current":
        raise MeasurementError(f"{path} is not the DAC sweep")
    try:
        codes, current = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()]).T
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if codes.size != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6) or not np.all(np.isfinite(current)):
        raise MeasurementError(f"{path} does not hold one finite current for each of the {CODES} codes")
    return current


def main():
    settings = corner()
    folder = Path(settings["dir"]) / "ring"
    folder.mkdir(parents=True, exist_ok=True)
    top = BANDS - 1
    middle = CODES // 2
    results = {}
    guessing = True

    def measure(name, band, code, source=None, fine_offset=0.0, supply_offset=0.0):
        nonlocal guessing
        planned, guess = None, None
        if source:
            start = results[source]
            above = []
            if start["band"] == band + 1:
                above = [results[f"b{higher}_d{code}"]["frequency"] for higher in (band + 2, band + 3)
                         if f"b{higher}_d{code}" in results]
            planned = planned_frequency(settings, (band, code), (start["band"], start["code"]), start["frequency"], above)
        same_code = [result for result in results.values() if result["code"] == code and result["offset"] == supply_offset]
        same_band = [result for result in results.values() if result["band"] == band and result["offset"] == supply_offset]
        if guessing and same_code and same_band:
            guess = same_code[-1]["operating_point"] | guess_from(same_band[-1]["operating_point"])
        results[name] = ring_frequency(settings, folder, name, band, code, fine_offset, supply_offset, planned,
                                       results.get(source), guess)

        # a guess that still ends in gmin stepping costs more than none (ss), so later runs go without
        if guess and "gmin stepping" in (folder / f"{name}.log").read_text():
            guessing = False

    # one ngspice at a time, because signoff already runs the corners side by side on every core
    current = dac_transfer(settings, folder)

    # top band from a kick at mid-scale, then nearby codes and offsets from its state
    measure(f"b{top}_d{middle}", top, middle)
    measure("fine_up", top, middle, f"b{top}_d{middle}", fine_offset=FINE_STEP)
    measure("fine_down", top, middle, f"b{top}_d{middle}", fine_offset=-FINE_STEP)
    measure("vcml_up", top, middle, f"b{top}_d{middle}", supply_offset=SUPPLY_STEP)
    measure("vcml_down", top, middle, f"b{top}_d{middle}", supply_offset=-SUPPLY_STEP)
    measure(f"b{top}_d256", top, 256, f"b{top}_d{middle}")
    measure(f"b{top}_d0", top, 0, f"b{top}_d256")
    measure(f"b{top}_d768", top, 768, f"b{top}_d{middle}")
    measure(f"b{top}_d{CODES - 1}", top, CODES - 1, f"b{top}_d768")

    # every other band at both DAC ends, each from the band above at the same code
    for band in range(top - 1, -1, -1):
        for code in (CODES - 1, 0):
            measure(f"b{band}_d{code}", band, code, f"b{band + 1}_d{code}")

    fine_bw = fine_bandwidth(settings, folder, "fine_ac", top, middle)
    powerup = [powerup_headroom(settings, folder, f"powerup_b{band}", band, results[f"b{band}_d0"]["frequency"])
               for band in (0, top)]
    switching = [band_switch_headroom(settings, folder, f"switch_b{band}_b{other}", band, other, results[f"b{band}_d0"])
                 for band, other in ((0, top), (7, 8))]

    spans = [(results[f"b{band}_d0"]["frequency"], results[f"b{band}_d{CODES - 1}"]["frequency"]) for band in range(BANDS)]
    for band, (low, high) in enumerate(spans):
        print(f"band{band}_low_ghz = {low / 1e9:.4f}")
        print(f"band{band}_high_ghz = {high / 1e9:.4f}")
    curve = [results[f"b{top}_d{code}"]["frequency"] for code in CODE_POINTS]
    kfine = (results["fine_up"]["frequency"] - results["fine_down"]["frequency"]) / (2 * FINE_STEP)
    pushing = (results["vcml_up"]["frequency"] - results["vcml_down"]["frequency"]) / (2 * SUPPLY_STEP)
    steps = np.diff(current)
    lsb = (current[-1] - current[0]) / (CODES - 1)

    rising = all(b[0] > a[0] and b[1] > a[1] for a, b in zip(spans, spans[1:]))
    rising = rising and all(high > low for low, high in spans)
    rising = rising and all(b > a for a, b in zip(curve, curve[1:])) and kfine > 0 and steps.min() > 0

    print(f"f_min_ghz = {spans[0][0] / 1e9:.4f}")
    print(f"f_max_ghz = {spans[top][1] / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(spans):.3f}")
    print(f"dac_span_min_pct = {min(100 * (high - low) / low for low, high in spans):.3f}")
    print(f"monotonic = {int(rising)}")
    print(f"kfine_ghz_per_v = {kfine / 1e9:.4f}")
    print(f"kfine_at_ghz = {(results['fine_up']['frequency'] + results['fine_down']['frequency']) / 2e9:.4f}")
    print(f"fine_bw_mhz = {fine_bw / 1e6:.1f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"power_mw = {results[f'b{top}_d{CODES - 1}']['power'] * 1e3:.3f}")
    print(f"dac_lsb_na = {lsb * 1e9:.2f}")
    print(f"dac_dnl_min_lsb = {steps.min() / lsb:.3f}")
    print(f"vce_max_v = {max(result['vce'] for result in results.values()):.3f}")
    print(f"vbc_max_v = {max(result['vbc'] for result in results.values()):.3f}")
    print(f"vce_powerup_max_v = {max(result['vce'] for result in powerup):.3f}")
    print(f"vbc_powerup_max_v = {max(result['vbc'] for result in powerup):.3f}")
    print(f"vce_switch_max_v = {max(result['vce'] for result in switching):.3f}")
    print(f"vbc_switch_max_v = {max(result['vbc'] for result in switching):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
