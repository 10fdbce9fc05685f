"""Ring oscillator bench: band and DAC range, overlap, monotonicity, fine gain, pushing and power.

Each run is a short transient of the ring and DAC loaded by the divide-by-2 and the output c2c, biased
by the bias cell, with vfine driven from the bias cell's vfine_ref through 10 kOhm. The frequency is
counted over a fixed number of rising zero crossings of outp - outn after a fixed number of settling
cycles.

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
from ngspice_run import SimulationError, corner, preamble, run  # noqa: E402

BANDS = 16
CODES = 1024
SETTLE_CYCLES = 8
COUNT_CYCLES = 12
STEPS_PER_CYCLE = 60
LEAST_STEPS_PER_CYCLE = 50
FINE_STEP = 0.05
SUPPLY_STEP = 0.05
FINE_SERIES = "10k"
LOGIC_SERIES = "1k"
CODE_POINTS = (0, 256, 512, 768, 1023)
DAC_HOLD = 40e-9
DAC_EDGE = 50e-12
DAC_START = 500e-9
DAC_HEADROOM = 1.0
POWERUP_RAMP = 20e-9
POWERUP_SETTLE = 20e-9
SWITCH_HOLD = 8e-9
LOGIC_EDGE = 50e-12

# tuning curve, used only to size the run length and time step; a run that comes out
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
    """Expected frequency in Hz, for the run length only."""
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


def ring_deck(settings, band, code, fine_offset=0.0, supply_offset=0.0, table="ring.txt",
              settle=SETTLE_CYCLES, count=COUNT_CYCLES, slowest=SLOWEST, fastest=FASTEST, ramp=None,
              switch=None, cells=None):
    """Ring, DAC, bias and loads for one band, DAC code, vfine offset from vfine_ref and vcml offset.

    With RAMP (seconds) both supplies rise from zero over that time and the bias is left to settle.
    With SWITCH = (band, start, hold) the band inputs step to that band at START and back after HOLD.
    CELLS maps ring, dac, div2, c2c and bias to other subcircuit names."""
    names = {cell: cell for cell in ("ring", "dac", "div2", "c2c", "bias")} | (cells or {})
    expected = estimate(settings, band, code)
    stop = (settle + count + 3) / (slowest * expected)
    step = 1 / (STEPS_PER_CYCLE * fastest * expected)
    levels = {f"band{bit}": level for bit, level in enumerate(bits(band, 4))}
    levels.update({f"code{bit}": level for bit, level in enumerate(bits(code, 10))})
    if ramp:
        logic = "\n".join(f"bl_{port} l_{port} 0 v = {{{level}*vdd}}*min(time/{ramp:.4e},1)\nrl_{port} l_{port} {port} {LOGIC_SERIES}"
                          for port, level in sorted(levels.items()))
    else:
        logic = "\n".join(f"vl_{port} l_{port} 0 {{{level}*vdd}}\nrl_{port} l_{port} {port} {LOGIC_SERIES}"
                          for port, level in sorted(levels.items()))
    if switch:
        other, start, hold = switch
        stop = start + 2 * hold
        step = min(step, 1 / (STEPS_PER_CYCLE * fastest * estimate(settings, other, code)))
        for bit, (first, second) in enumerate(zip(bits(band, 4), bits(other, 4))):
            if first != second:
                logic = logic.replace(f"vl_band{bit} l_band{bit} 0 {{{first}*vdd}}",
                                      f"vl_band{bit} l_band{bit} 0 pulse({{{first}*vdd}} {{{second}*vdd}} "
                                      f"{start:.4e} {LOGIC_EDGE:.1e} {LOGIC_EDGE:.1e} {hold:.4e} 1)")
    vcml, vdd = f"{{vcml+{supply_offset:.6f}}}", "{vdd}"
    if ramp:
        stop = ramp + POWERUP_SETTLE
        vcml, vdd = (f"pwl(0 0 {ramp:.4e} {level})" for level in (vcml, vdd))
    kick = ("* one short kick starts the ring from its balanced operating point\n"
            f"ikick outp 0 pulse(0 300u {1 / expected / 20:.4e} 10p 10p {1 / expected / 4:.4e} 1)")
    if ramp:
        kick = "* the supply ramp starts the ring"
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

* bias outputs near their working levels, so that the operating point converges at ss and -40 C
.nodeset v(ibias_ring)=0.8 v(ibias_dac)=0.8 v(ibias_div2)=0.8 v(ibias_c2c_out)=0.8 v(vfine_ref)=0.5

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


def frequency(time, difference, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Frequency over COUNT cycles after SETTLE cycles, and the window that was counted."""
    if settle < 0 or count < 1:
        raise MeasurementError(f"settle {settle} and count {count} cycles make no window")
    edges = crossings(time, difference)
    if edges.size < settle + count + 1:
        raise MeasurementError(f"{edges.size} rising crossings, {settle + count + 1} needed")
    window = edges[settle:settle + count + 1]
    periods = np.diff(window)
    if np.any(periods <= 0) or periods.max() > 1.5 * periods.min():
        raise MeasurementError("the counted cycles are not periodic")
    return count / (window[-1] - window[0]), (window[0], window[-1])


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


def powerup_headroom(settings, folder, name, band, code=0):
    """Largest Vce and base-collector forward voltage of any ring transistor while both supplies ramp up."""
    table = f"{name}.txt"
    path = Path(folder) / table
    if path.exists():
        path.unlink()
    run(ring_deck(settings, band, code, table=table, ramp=POWERUP_RAMP), folder, name)
    data = read_table(path, STAGE_NODES + SUPPLIES)
    vce = max((data[c] - data[e]).max() for c, b, e in transistors())
    vbc = max((data[b] - data[c]).max() for c, b, e in transistors())
    return {"vce": vce, "vbc": vbc}


def band_switch_headroom(settings, folder, name, band, other, code=0):
    """Largest Vce and base-collector forward voltage while the band inputs step to OTHER and back."""
    table = f"{name}.txt"
    path = Path(folder) / table
    if path.exists():
        path.unlink()
    start = SETTLE_CYCLES / estimate(settings, min(band, other), code)
    run(ring_deck(settings, band, code, table=table, switch=(other, start, SWITCH_HOLD)), folder, name)
    data = read_table(path, STAGE_NODES + SUPPLIES)
    after = data["time"] > start / 2
    vce = max((data[c][after] - data[e][after]).max() for c, b, e in transistors())
    vbc = max((data[b][after] - data[c][after]).max() for c, b, e in transistors())
    return {"vce": vce, "vbc": vbc}


def ring_frequency(settings, folder, name, band, code, fine_offset=0.0, supply_offset=0.0,
                   settle=SETTLE_CYCLES, count=COUNT_CYCLES, cells=None):
    """Run one ring deck and return its frequency, ring and DAC power and headroom figures."""
    table = f"{name}.txt"
    path = Path(folder) / table
    slowest, fastest = SLOWEST, FASTEST
    for attempt in range(3):
        if path.exists():
            path.unlink()
        run(ring_deck(settings, band, code, fine_offset, supply_offset, table, settle, count, slowest, fastest,
                      cells=cells), folder, name)
        data = read_table(path, STAGE_NODES + SUPPLIES)
        time = data["time"]
        edges = crossings(time, data["outp"] - data["outn"])
        if edges.size < settle + count + 1:
            slowest *= 0.6
            continue
        found, window = frequency(time, data["outp"] - data["outn"], settle, count)
        steps = np.diff(time[(time >= window[0]) & (time <= window[1])]).max()
        if steps * found > 1 / LEAST_STEPS_PER_CYCLE:
            fastest *= 1.2 * steps * found * LEAST_STEPS_PER_CYCLE
            continue
        break
    else:
        raise SimulationError(f"{name}: no run of the ring held {settle + count} cycles at {LEAST_STEPS_PER_CYCLE} steps each")
    vcml = settings["vcml"] + supply_offset
    power = -(vcml * average(time, data["vring_vcml#branch"] + data["vdac_vcml#branch"], window)
              + settings["vdd"] * average(time, data["vring_vdd#branch"] + data["vdac_vdd#branch"], window))
    inside = (time >= window[0]) & (time <= window[1])
    vce = max((data[c][inside] - data[e][inside]).max() for c, b, e in transistors())
    vbc = max((data[b][inside] - data[c][inside]).max() for c, b, e in transistors())
    return {"frequency": found, "power": power, "vce": vce, "vbc": vbc}


def dac_transfer_deck(settings, table="dac.txt"):
    """DAC alone, its output held at the ring's idac operating point, stepped through every code in one transient."""
    hold, edge = DAC_HOLD, DAC_EDGE
    logic = "\n".join(f"vcode{bit} code{bit} 0 pulse(0 {{vdd}} {DAC_START + hold * 2 ** bit - edge / 2:.4e} {edge:.1e} {edge:.1e} "
                      f"{hold * 2 ** bit - edge:.4e} {hold * 2 ** (bit + 1):.4e})" for bit in range(10))
    return f"""* haavi-fabric dac transfer, every code
{preamble(settings)}
vcml vcml 0 {{vcml}}
vdd vdd 0 {{vdd}}
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 bias
xdac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout vcml vdd 0 dac
.nodeset v(ibias_dac)=0.8 v(vfine_ref)=0.5
vsense idac iout 0
vidac idac 0 {{vcml-{DAC_HEADROOM}}}
{logic}

* gear, because trapezoidal steps ring on the sensed current after each code change
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vsense#branch
tran {hold / 20:.4e} {DAC_START + hold * CODES:.4e} 0 {hold / 10:.4e}
linearize
let current = vsense#branch
wrdata {table} current
.endc
.end
"""


def dac_transfer(settings, folder):
    """DAC output current for every code, taken at the end of each code's hold."""
    path = Path(folder) / "dac.txt"
    if path.exists():
        path.unlink()
    run(dac_transfer_deck(settings, path.name), folder, "dac")
    data = read_table(path, ["current"])
    samples = DAC_START + (np.arange(CODES) + 0.95) * DAC_HOLD
    if data["time"][-1] < samples[-1]:
        raise MeasurementError(f"{path} ends at {data['time'][-1]:g} s, before the last code")
    return np.interp(samples, data["time"], data["current"])


def main():
    settings = corner()
    folder = Path(settings["dir"]) / "ring"
    folder.mkdir(parents=True, exist_ok=True)
    top = BANDS - 1
    middle = CODES // 2

    # every band at both DAC ends, codes through the top band, fine gain and pushing at mid-scale
    runs = {f"b{band}_d{code}": ((band, code), {}) for band in range(BANDS) for code in (0, CODES - 1)}
    runs.update({f"b{top}_d{code}": ((top, code), {}) for code in CODE_POINTS})
    runs["fine_up"] = ((top, middle), {"fine_offset": FINE_STEP})
    runs["fine_down"] = ((top, middle), {"fine_offset": -FINE_STEP})
    runs["vcml_up"] = ((top, middle), {"supply_offset": SUPPLY_STEP})
    runs["vcml_down"] = ((top, middle), {"supply_offset": -SUPPLY_STEP})

    # one ngspice at a time, because signoff already runs the corners side by side on every core
    current = dac_transfer(settings, folder)
    results = {name: ring_frequency(settings, folder, name, *args, **options) for name, (args, options) in runs.items()}
    fine_bw = fine_bandwidth(settings, folder, "fine_ac", top, middle)
    powerup = [powerup_headroom(settings, folder, f"powerup_b{band}", band) for band in (0, top)]
    switching = [band_switch_headroom(settings, folder, f"switch_b{band}_b{other}", band, other)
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
