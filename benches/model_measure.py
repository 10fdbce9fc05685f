#!/usr/bin/env python3
"""Block measurements for the loop model at one corner, written as the corner's parameter file.

The ring, pump, TDC, DAC and bias run on transistors from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one
ngspice at a time. Noise figures are sensitivities and device noise from .noise, since ngspice has
no periodic noise analysis: they feed an estimate of random jitter, never a measured jitter."""

import json
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias_startup  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import tdc  # noqa: E402
from cp_modes import includes  # noqa: E402
from loop_measure import MeasurementError, read_table, rise_time, rising_edges  # noqa: E402
from ngspice_run import SimulationError, corner, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/haavi.limits.toml"
FORMAT = 1
BOLTZMANN = 1.380649e-23

REF_PERIOD = loop.REF_PERIOD
TARGETS = {14: 28 / REF_PERIOD, 7: 14 / REF_PERIOD}
BANDS = 16
SPREAD = (8, 12, 15, 4, 0)
DAC_CODES = (0, 256, 512, 768, 1023)
MIDDLE = 512
FINE_OFFSETS = (-0.15, -0.05, 0.05, 0.15, 0.3)
PUSH_STEP = 0.05
FINE_PLAN = 0.9
DAC_SPAN = (0.90, 1.08)

KICK_SETTLE_CYCLES = 12
SETTLE_CYCLES = 2
JUMP_SETTLE_CYCLES = 3
COUNT_CYCLES = 4
PLAN_MARGIN = 0.97
LEAST_STEPS = 50
STEPS = 52

TRIMS = (1, 8, 16, 24, 31)
TDC_TOP = 15

ISF_KICKS = 20
ISF_CHECKS = 4
ISF_SPACING = 3
ISF_SETTLE = 4
ISF_CHARGE = 0.1e-15
ISF_WIDTH = 4e-12
ISF_EDGE = 1e-12
STAGE_POINTS = 6

NOISE_SWEEP = "dec 5 1e3 1e9"
FIT_BAND = (1e3, 1e8)
AC_SWEEP = "dec 20 1e4 1e10"
PUMP_TEST = 10e-6


# deck edits

def shift_supplies(deck, vdd_shift=0.0, vcml_shift=0.0):
    """DECK with every {expression} reading vdd + VDD_SHIFT for vdd and vcml + VCML_SHIFT for vcml."""
    def shifted(match):
        text = match.group(1)
        if vdd_shift:
            text = re.sub(r"\bvdd\b", f"(vdd+{vdd_shift:.6f})", text)
        if vcml_shift:
            text = re.sub(r"\bvcml\b", f"(vcml+{vcml_shift:.6f})", text)
        return "{" + text + "}"
    return re.sub(r"\{([^{}]*)\}", shifted, deck)


def with_lines(deck, lines):
    """DECK with LINES placed ahead of its first .options or .control card."""
    match = re.search(r"(?m)^\.(options|control)\b", deck)
    if not match:
        raise SimulationError("the deck has no .options or .control card")
    return deck[:match.start()] + lines.rstrip("\n") + "\n" + deck[match.start():]


def analysis_temperatures(log):
    """Every temperature that ngspice reports an analysis at in LOG."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not found:
        raise SimulationError("the log reports no analysis temperature")
    return found


def other_ends(limits_text, name):
    """(temp_c, vdd, vcml) of each end of the temperature range in LIMITS_TEXT that corner NAME does not
    run at, with the supplies of the corner at that end."""
    corners = tomllib.loads(limits_text).get("corner", [])
    here = [entry for entry in corners if entry.get("name") == name]
    if not here:
        raise SimulationError(f"the limits name no corner {name}")
    extremes = {min(entry["temp"] for entry in corners), max(entry["temp"] for entry in corners)}
    ends = {}
    for entry in corners:
        if entry["temp"] in extremes and entry["temp"] != here[0]["temp"]:
            ends.setdefault(entry["temp"], (float(entry["temp"]), float(entry["vdd"]), float(entry["params"]["vcml"])))
    if not ends:
        raise SimulationError(f"no corner runs at another temperature than {name}")
    return [ends[temp] for temp in sorted(ends)]


# ring plant

def pick_band(bands_hz, target, span=DAC_SPAN):
    """Band whose span about its frequency at DAC 512, SPAN = (f(0) / f(512), f(1023) / f(512)), holds
    TARGET nearest its geometric middle, with unmeasured bands interpolated geometrically."""
    measured = sorted((band, value) for band, value in bands_hz.items() if value)
    if len(measured) < 2:
        raise MeasurementError("the band pick needs two measured bands")
    bands, values = zip(*measured)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasurementError("the ring frequency does not rise with the band")
    every = np.arange(BANDS)
    middle = np.interp(every, bands, np.log(values)) + 0.5 * math.log(span[0] * span[1])
    return int(every[np.argmin(np.abs(middle - math.log(target)))])


def curve_code(points, target):
    """DAC code at which the DAC curve POINTS ([code, Hz], rising) reaches TARGET, by a monotone cubic
    through the points."""
    from scipy.interpolate import PchipInterpolator
    codes, values = np.array(sorted(points), dtype=float).T
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("the DAC curve does not rise with the code")
    if not values[0] <= target <= values[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the band's {values[0]:g} to {values[-1]:g} Hz")
    return int(round(float(PchipInterpolator(values, codes)(target))))


def curve_slope(points, code):
    """Slope of the DAC curve POINTS in Hz per code at CODE, from the same monotone cubic."""
    from scipy.interpolate import PchipInterpolator
    codes, values = np.array(sorted(points), dtype=float).T
    if codes.size < 3 or np.any(np.diff(values) <= 0):
        raise MeasurementError("the slope needs three points of a rising DAC curve")
    return float(PchipInterpolator(codes, values).derivative()(code))


class RingRuns:
    """Ring runs of the ring bench's deck, each from the stage state of an earlier run where given."""

    def __init__(self, settings, folder):
        self.settings = settings
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.results = {}

    def run(self, name, band, code, offset=0.0, start=None, planned=None, vcml_shift=0.0, vdd_shift=0.0,
            temp=None, extra="", settle=None, count=COUNT_CYCLES, stop=None, top=None, guess=None):
        """Frequency run. PLANNED, the lowest frequency expected, sets its length, and TOP, the highest,
        its time step."""
        settings, folder = self.settings, self.folder
        table = f"{name}.txt"
        expected = ring.estimate(settings, band, code)
        if start is None:
            settle = KICK_SETTLE_CYCLES if settle is None else settle
            state, fastest = None, ring.FASTEST
            stop = stop or (settle + count + 2) / (ring.SLOWEST * expected)
        else:
            settle = SETTLE_CYCLES if settle is None else settle
            planned = planned or start["frequency"]
            state = {node: value + vcml_shift for node, value in start["state"].items()}
            fastest = STEPS / ring.STEPS_PER_CYCLE * (top or planned) / expected
            # At the start run's band and code its operating point spares the run the gmin stepping that
            # a held state needs. At another band or code it can leave the held state with no solution.
            if guess is None and (band, code) == (start["band"], start["code"]):
                guess = ring.operating_point(start["log"].read_text())
            stop = stop or (settle + count + 1) / (PLAN_MARGIN * planned)

        def deck(held, seed, length):
            text = ring.ring_deck(settings, band, code, offset, vcml_shift, table, length or stop, fastest, held, seed)
            text = shift_supplies(text, vdd_shift)
            lines = extra + (f".temp {temp:g}\n" if temp is not None else "")
            return with_lines(text, lines) if lines else text

        for attempt in range(4):
            (folder / table).unlink(missing_ok=True)
            ring.run_started(folder, name, deck, state, guess)
            data = read_table(folder / table, ring.STAGE_NODES)
            time, difference = data["time"], data["outp"] - data["outn"]
            edges = ring.crossings(time, difference)
            if edges.size < settle + count + 1:
                stop *= 1.5
                continue
            try:
                found, window = ring.frequency(time, difference, settle, count)
            except MeasurementError:
                # a held state can start the ring at a higher mode for a few cycles
                settle += 3
                stop *= 1.5
                continue
            longest = np.diff(time[(time >= window[0]) & (time <= window[1])]).max()
            if longest * found > 1 / LEAST_STEPS:
                fastest *= 1.2 * longest * found * LEAST_STEPS
                continue
            break
        else:
            raise SimulationError(f"{name}: no run of the ring held {settle + count} cycles at {LEAST_STEPS} steps each")
        if temp is not None:
            used = set(analysis_temperatures((folder / f"{name}.log").read_text()))
            if used != {float(temp)}:
                raise SimulationError(f"{name} ran at {sorted(used)} C, not {temp:g} C")
        result = {"frequency": found, "state": ring.start_state(time, data, vcml_shift), "band": band, "code": code,
                  "offset": offset, "data": data, "edges": edges, "log": folder / f"{name}.log"}
        self.results[name] = result
        return result

    def nearest(self, band, code=None):
        """The earlier run nearest BAND (and CODE where given), whose state starts the next run."""
        runs = [result for result in self.results.values() if result["offset"] == 0.0]
        if not runs:
            return None
        return min(runs, key=lambda result: (abs(result["band"] - band), abs(result["code"] - (code or MIDDLE))))

    def at(self, band, code, name=None):
        """Frequency run at BAND and CODE, vfine at vfine_ref, once."""
        name = name or f"b{band}_d{code}"
        if name not in self.results:
            source = self.nearest(band, code)
            if source is None:
                self.run(name, band, code)
            else:
                jump = abs(source["band"] - band) > 0
                ratio = ring.estimate(self.settings, band, code) / ring.estimate(self.settings, source["band"], source["code"])
                # the rough estimate's steps are uneven, so a run is planned wide of it
                margin = 0.08 if jump else 0.04
                estimate = source["frequency"] * ratio
                self.run(name, band, code, start=source, planned=(1 - margin) * estimate, top=(1 + margin) * estimate,
                         settle=JUMP_SETTLE_CYCLES if jump else SETTLE_CYCLES)
        return self.results[name]["frequency"]


def band_curve(runs, band):
    return [[code, runs.at(band, code)] for code in DAC_CODES]


def target_band(runs, bands_hz, target, span):
    """Band holding TARGET over its DAC span, from a first pick moved by measured band ends."""
    band = pick_band(bands_hz, target, span)
    tried = set()
    for attempt in range(3):
        tried.add(band)
        curve = band_curve(runs, band)
        bands_hz[band] = curve[2][1]
        if target < curve[0][1] and band > 0 and band - 1 not in tried:
            band -= 1
        elif target > curve[-1][1] and band < BANDS - 1 and band + 1 not in tried:
            band += 1
        else:
            break
    if not curve[0][1] <= target <= curve[-1][1]:
        raise MeasurementError(f"band {band} spans {curve[0][1]:g} to {curve[-1][1]:g} Hz, not {target:g} Hz")
    return band, curve


# impulse sensitivity

def kick_plan(first, period, kicks=ISF_KICKS, checks=ISF_CHECKS, spacing=ISF_SPACING):
    """(time, scale) of every kick: KICKS at phases spread evenly over a period, one every SPACING
    periods from FIRST, then CHECKS at twice the charge at a subset of the same phases."""
    if kicks < 2 or spacing < 2 or period <= 0:
        raise MeasurementError("the kick plan needs two kicks, two periods apart, and a period")
    plan = [(first + (index * spacing + index / kicks) * period, 1.0) for index in range(kicks)]
    for index in range(checks):
        slot = kicks + index
        plan.append((first + (slot * spacing + index / checks) * period, 2.0))
    return plan


def kick_source(plan, charge, width=ISF_WIDTH, edge=ISF_EDGE, node_plus="outp", node_minus="outn"):
    """Current source that puts CHARGE times each kick's scale into NODE_PLUS and takes it from NODE_MINUS."""
    level = charge / (width + edge)
    points = ["0 0"]
    for time, scale in plan:
        begin = time - width / 2 - edge / 2
        points += [f"{begin:.6e} 0", f"{begin + edge:.6e} {level * scale:.6e}",
                   f"{begin + edge + width:.6e} {level * scale:.6e}", f"{begin + 2 * edge + width:.6e} 0"]
    return f"iisf {node_minus} {node_plus} pwl({' '.join(points)})\n"


def kick_shifts(reference, kicked, plan):
    """Phase (radians from the rising crossing before the kick) and phase shift of every kick in PLAN,
    from the rising crossings of a reference run and of the same run kicked. The shift of a kick is the
    move of the crossing before the next kick against the crossing before this one, so a kick that
    brings the edges earlier advances the phase."""
    reference, kicked = np.asarray(reference, dtype=float), np.asarray(kicked, dtype=float)
    count = min(reference.size, kicked.size)
    if count < 3:
        raise MeasurementError("the runs hold under three rising crossings")
    reference, kicked = reference[:count], kicked[:count]
    if np.any(np.abs(kicked - reference) > 0.25 * np.diff(reference).min()):
        raise MeasurementError("a kicked crossing moved over a quarter period, so the runs do not pair")
    times = [time for time, _ in plan]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("the kicks are not in time order")
    moved = kicked - reference
    phases, shifts = [], []
    for index, time in enumerate(times):
        before = np.nonzero(reference < time)[0]
        if before.size == 0 or before[-1] + 1 >= count:
            raise MeasurementError(f"kick {index} has no crossing on both sides")
        edge = before[-1]
        period = reference[edge + 1] - reference[edge]
        following = times[index + 1] if index + 1 < len(times) else time + 3 * period
        after = np.nonzero(reference < following)[0][-1]
        if after <= edge or after >= count:
            raise MeasurementError(f"kick {index} has no crossing before the next kick")
        phases.append(2 * math.pi * (time - reference[edge]) / period)
        shifts.append(-2 * math.pi * (moved[after] - moved[edge]) / period)
    return np.array(phases), np.array(shifts)


def periodic_grid(phases, values, points=256):
    """VALUES at phases spread evenly over one period, interpolated periodically from PHASES."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(phases)
    grid = np.arange(points) * 2 * math.pi / points
    return grid, np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=2 * math.pi)


def isf_figures(phases, shifts, scales, charge, qmax):
    """Impulse sensitivity from kicks of CHARGE times SCALES: Γ/q_max in radians per coulomb at each
    single kick's phase, Γ rms and dc over the period, and the worst departure of the double kicks from
    twice the single ones, as a fraction of the largest single shift."""
    phases, shifts, scales = (np.asarray(values, dtype=float) for values in (phases, shifts, scales))
    single = scales == 1.0
    if np.count_nonzero(single) < 8 or qmax <= 0 or charge <= 0:
        raise MeasurementError("the ISF needs eight single kicks, a charge and a q_max")
    if not np.all(np.isfinite(shifts)):
        raise MeasurementError("a kick's phase shift is not finite")
    sensitivity = shifts[single] / charge
    grid, gamma = periodic_grid(phases[single], sensitivity * qmax)
    largest = np.abs(shifts[single]).max()
    departures = [abs(shift / scale - np.interp(phase % (2 * math.pi), grid, gamma, period=2 * math.pi) * charge / qmax)
                  for phase, shift, scale in zip(phases[~single], shifts[~single], scales[~single])]
    return {"phases": phases[single], "per_coulomb": sensitivity, "grid": grid, "gamma": gamma,
            "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))), "gamma_dc": float(np.mean(gamma)),
            "linearity": float(max(departures) / largest) if departures else math.nan}


# noise spectra

def fit_noise(frequency, psd, band=FIT_BAND):
    """White and flicker parts of a one-sided PSD, S(f) = white + flicker / f, by least squares on the
    relative error over BAND."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 3:
        raise MeasurementError("the spectrum needs three or more frequencies, one PSD each")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise MeasurementError("the spectrum holds a PSD that is not positive and finite")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("the spectrum has under three points in the fit band")
    f, s = frequency[inside], psd[inside]
    basis = np.stack([1 / s, 1 / (f * s)], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    if white <= 0:
        raise MeasurementError(f"the white part fits to {white:g}")
    return float(white), float(max(flicker, 0.0))


def weighted_stage_noise(phases, parts, grid, gamma):
    """Stage noise at bias points of the cycle (PHASES over half a period, PARTS as (white, flicker))
    weighted as the ISF GAMMA on GRID weights it: white by Γ², flicker by Γ through its amplitude.
    Returns the white and flicker levels and the Γ_dc that pairs with that flicker level."""
    phases = np.asarray(phases, dtype=float)
    white, flicker = (np.asarray(values, dtype=float) for values in zip(*parts))
    if phases.size < 2:
        raise MeasurementError("the stage noise needs two bias points")
    # the differential pair is symmetric, so the second half period repeats the first
    folded = np.mod(grid, math.pi)
    order = np.argsort(np.mod(phases, math.pi))
    at_white = np.interp(folded, np.mod(phases, math.pi)[order], white[order], period=math.pi)
    at_flicker = np.interp(folded, np.mod(phases, math.pi)[order], flicker[order], period=math.pi)
    weights = gamma ** 2
    white_level = float(np.sum(weights * at_white) / np.sum(weights))
    flicker_level = float(np.sum(weights * at_flicker) / np.sum(weights))
    gamma_dc = float(np.mean(gamma * np.sqrt(at_flicker / flicker_level))) if flicker_level > 0 else float(np.mean(gamma))
    return white_level, flicker_level, gamma_dc


def overlap_width(time, up, dn, threshold):
    """Mean time per pulse that UP and DN are both above THRESHOLD."""
    time, up, dn = (np.asarray(values, dtype=float) for values in (time, up, dn))
    both = ((up > threshold) & (dn > threshold)).astype(float)
    starts = rising_edges(time, both, 0.5)
    if starts.size == 0:
        raise MeasurementError("up and down never overlap")
    return float(np.trapezoid(both, time) / starts.size)


def edge_time_noise(current_psd, rise, drive, period):
    """One-sided PSD of the time error of one edge per PERIOD, from the driving stage's output noise
    current CURRENT_PSD, integrated as charge over the edge's 20 to 80% RISE time and divided by its
    DRIVE current."""
    if rise <= 0 or drive <= 0 or period <= 0 or current_psd < 0:
        raise MeasurementError("the edge noise needs a rise time, a drive current, a period and a PSD")
    variance = current_psd / 2 * rise / drive ** 2
    return 2 * variance * period


# decks

def supplies():
    return "vvdd vdd 0 {vdd}\nvvcml vcml 0 {vcml}\n"


# .noise needs an input source with an AC value, and this one is apart from the circuit
NOISE_INPUT = "vnoise noise_in 0 dc 0 ac 1\nrnoise noise_in 0 1meg\n"


def logic_sources(levels):
    return "".join(f"v{port} {port} 0 {{{level}*vdd}}\n" for port, level in sorted(levels.items()))


def bits(name, value, count):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(count)}


BIAS = ("xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb\n"
        "+ vrefp vrefn vfine_ref vcml vdd 0 bias\n")
NODESETS = ".nodeset v(ibias_ring)=0.8 v(ibias_dac)=0.8 v(ibias_div2)=0.8 v(ibias_c2c_out)=0.8 v(vfine_ref)=0.5\n"
RING = """xdac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ibias_dac idac vcml vdd 0 dac
xring band3 band2 band1 band0 vfine idac ibias_ring outp outn vcml vdd 0 ring
xdiv2 outp outn halfp halfn ibias_div2 vcml 0 div2
xout outp outn clk_out ibias_c2c_out vcml vdd 0 c2c
xload load clk_out vdd 0 sg13g2_inv_4
"""
PUMP_PORTS = "mode1 mode0 trim4 trim3 trim2 trim1 trim0 ibias_cp vfine_ref vfine vdd 0 cp"


def read_columns(path, names):
    """Columns of a wrdata table whose first column is frequency."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or [name.lower() for name in lines[0].split()] != ["frequency", *[name.lower() for name in names]]:
        raise MeasurementError(f"{path} is not a table of {', '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds no finite sweep")
    return data.T


def small_signal_deck(settings, band, code, trim):
    """Ring, DAC, bias and pump (normal mode, switches off) at their operating point, an AC current into
    vfine and another into the DAC output, for the ripple pole, the series R and the DAC filter."""
    levels = bits("band", band, 4) | bits("dac", code, 10) | bits("trim", trim, 5) | {"mode1": 0, "mode0": 1}
    return f"""haavi-fabric model bench, vfine and DAC filter small signal
{includes(settings)}
{supplies()}{logic_sources(levels)}{BIAS}{RING}
xcp 0 vdd 0 vdd {PUMP_PORTS}
ifine 0 vfine dc 0 ac 1
idac 0 idac dc 0 ac 1
{NODESETS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac {AC_SWEEP}
let fine = mag(v(vfine))
let series = real(v(vfine) - v(vfine_ref))
let filter = mag(v(xring.vdnf) / v(xring.vdn))
wrdata small_signal.txt fine series filter
.endc
.end
"""


def pump_noise_deck(settings, trim):
    """The pump with up and down both on, and parked. vfine is held through a sensed source at a noiseless
    copy of vfine_ref's DC level, so all of the pump's noise current reaches the sense and none is lost
    into C3."""
    cells = []
    for label, levels in (("on", "vdd 0 vdd 0 0 vdd"), ("parked", "vdd 0 vdd 0 0 0")):
        bits_text = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(4, -1, -1))
        up, upb, dn, dnb, mode1, mode0 = levels.split()
        cells.append(f"""xcp_{label} {up} {upb} {dn} {dnb} {mode1} {mode0} {bits_text} ibias_cp_{label} vfine_ref_{label} vfine_{label} vdd 0 cp
xbias_{label} ibias_cp_{label} ibias_tvc_{label} ibias_ring_{label} ibias_dac_{label} ibias_div2_{label}
+ ibias_c2c_out_{label} ibias_c2c_fb_{label} vrefp_{label} vrefn_{label} vfine_ref_{label} vcml vdd 0 bias
rcopy_{label} vfine_ref_{label} quiet_{label} 1e9 noisy=0
ccopy_{label} quiet_{label} 0 1
ehold_{label} held_{label} 0 quiet_{label} 0 1
vhold_{label} vfine_{label} held_{label} 0
hsense_{label} sense_{label} 0 vhold_{label} 1
""")
    return f"""haavi-fabric model bench, pump output noise
{includes(settings)}
{supplies()}{NOISE_INPUT}{''.join(cells)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(sense_on) vnoise {NOISE_SWEEP}
setplot previous
wrdata pump_on.txt onoise_spectrum
noise v(sense_parked) vnoise {NOISE_SWEEP}
setplot previous
wrdata pump_parked.txt onoise_spectrum
.endc
.end
"""


def dac_noise_deck(settings, band, code):
    """DAC, bias and ring at the operating point, with the noise at the DAC filter's output referred to
    a current into the DAC output."""
    levels = bits("band", band, 4) | bits("dac", code, 10)
    return f"""haavi-fabric model bench, DAC noise into the ring tail
{includes(settings)}
{supplies()}{logic_sources(levels)}{BIAS}{RING}
vfine vfine vfine_ref 0
itest 0 idac dc 0 ac 1
{NODESETS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
noise v(xring.vdnf) itest {NOISE_SWEEP}
setplot previous
wrdata dac_noise.txt inoise_spectrum
.endc
.end
"""


STAGE_OUTPUTS = (("xring.o1p", "xring.o1n"), ("xring.o2p", "xring.o2n"), ("outp", "outn"))


def stage_noise_deck(settings, band, code, points, frequency):
    """Ring at bias points of its cycle, each stage's differential output held by a source at its value
    there, with the noise current of the last stage's holding source and the admittance it sees."""
    levels = bits("band", band, 4) | bits("dac", code, 10)
    holds = "".join(f"vhold{index} {plus} {minus} {points[0][index]:.6f} ac 0\n"
                    for index, (plus, minus) in enumerate(STAGE_OUTPUTS))
    runs = []
    for number, values in enumerate(points):
        alters = "".join(f"alter vhold{index} dc = {value:.6f}\n" for index, value in enumerate(values))
        runs.append(f"{alters}noise v(sense) vnoise {NOISE_SWEEP}\nsetplot previous\nwrdata stage_noise{number}.txt onoise_spectrum\n")
    return f"""haavi-fabric model bench, ring stage noise at bias points of the cycle
{includes(settings)}
{supplies()}{logic_sources(levels)}{BIAS}{RING.replace("xring band3 band2 band1 band0 vfine", "xring band3 band2 band1 band0 vfine_ref")}
{holds}hsense sense 0 vhold2 1
{NOISE_INPUT}
{NODESETS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{''.join(runs)}alter vhold2 dc = 0
alter vhold0 dc = 0
alter vhold1 dc = 0
alter vhold2 ac = 1
ac lin 1 {frequency:.6e} {frequency:.6e}
let admittance = -i(vhold2)
let capacitance = imag(admittance) / (2 * pi * real(frequency))
echo "stage_capacitance = $&capacitance"
.endc
.end
"""


def edge_noise_deck(settings):
    """The PFD's output inverter alone: its noise current at its switching point, output held there,
    and its drive current into its output held at half the supply, input low as for a rising edge."""
    return f"""haavi-fabric model bench, PFD output stage noise
{includes(settings)}
vvdd vdd 0 {{vdd}}
xself middle middle vdd 0 sg13g2_inv_4
vin in 0 dc 0 ac 1
xgate out in vdd 0 sg13g2_inv_4
vhold out 0 0
hsense sense 0 vhold 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let trip = v(middle)
let halfway = 0.5 * v(vdd)
set trip_level = $&trip
set half_level = $&halfway
alter vhold dc = $half_level
alter vin dc = 0
op
let drive = abs(i(vhold))
echo "edge_drive = $&drive"
echo "edge_trip = $trip_level"
alter vin dc = $trip_level
alter vhold dc = $trip_level
noise v(sense) vin {NOISE_SWEEP}
setplot previous
wrdata edge_noise.txt onoise_spectrum
.endc
.end
"""


def overlap_deck(settings, cycles=2):
    """PFD driven by ref and fb together through kit buffers, loaded by the pump as in the loop."""
    waves = []
    for label in ("ref", "fb"):
        points = ["0 0"]
        for cycle in range(cycles):
            rise = REF_PERIOD / 4 + cycle * REF_PERIOD
            points += [f"{rise - 15e-12:.6e} 0", f"{rise + 15e-12:.6e} {{vdd}}",
                       f"{rise + REF_PERIOD / 2 - 15e-12:.6e} {{vdd}}", f"{rise + REF_PERIOD / 2 + 15e-12:.6e} 0"]
        waves.append(f"v{label} {label}_source 0 pwl({' '.join(points)})\nr{label} {label}_source {label}_in 50\n"
                     f"xdrive_{label} {label} {label}_in vdd 0 sg13g2_buf_4\n")
    return f"""haavi-fabric model bench, PFD reset overlap
{includes(settings)}
{supplies()}{''.join(waves)}xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb 0 vdd vdd 0 0 0 0 ibias_cp vfine_ref vfine vdd 0 cp
{BIAS}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1p {cycles * REF_PERIOD:.6e} 0 5p
wrdata overlap.txt up dn
.endc
.end
"""


# measurements

def cpu_time():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Figures(dict):
    """Figures in print order, with the CPU time of each group."""

    def __init__(self):
        super().__init__()
        self.mark = cpu_time()

    def group(self, name):
        now = cpu_time()
        self[f"cpu_{name}_s"] = now - self.mark
        self.mark = now


def measure_ring(settings, folder, figures):
    runs = RingRuns(settings, Path(folder) / "ring")
    bands_hz = {}
    for band in SPREAD:
        bands_hz[band] = runs.at(band, MIDDLE)
    chosen, span = {}, DAC_SPAN
    for m in (14, 7):
        band, curve = target_band(runs, bands_hz, TARGETS[m], span)
        span = (curve[0][1] / curve[2][1], curve[-1][1] / curve[2][1])
        chosen[m] = (band, curve)
    for band, _ in chosen.values():
        for neighbour in (band - 1, band + 1):
            if 0 <= neighbour < BANDS:
                bands_hz[neighbour] = runs.at(neighbour, MIDDLE)
    figures.group("ring_bands")

    fine_curves, locks = [], {}
    for m in (14, 7):
        band, curve = chosen[m]
        code = curve_code(curve, TARGETS[m])
        source = runs.results[f"b{band}_d{min(DAC_CODES, key=lambda point: abs(point - code))}"]
        if m == 14:
            lock = isf_runs(runs, band, code, source, TARGETS[m])
        else:
            lock = runs.run(f"lock_m{m}", band, code, start=source, planned=TARGETS[m])
        locks[m] = lock
        points = [[0.0, lock["frequency"]]]
        for offset in FINE_OFFSETS:
            low, high = (lock["frequency"] * (1 + FINE_PLAN * shift) for shift in (min(offset, 0), max(offset, 0)))
            found = runs.run(f"fine_m{m}_{offset:+.2f}", band, code, offset, start=lock, planned=low, top=high)
            points.append([offset, found["frequency"]])
        fine_curves.append({"band": band, "dac": code, "points": sorted(points)})
    figures.group("ring_curves")

    band, code = chosen[14][0], locks[14]["code"]
    pushed = [runs.run(f"vcml_{label}", band, code, start=locks[14], vcml_shift=shift)["frequency"]
              for label, shift in (("up", PUSH_STEP), ("down", -PUSH_STEP))]
    pushing = (pushed[0] - pushed[1]) / (2 * PUSH_STEP)
    drift = []
    for temp, vdd, vcml in other_ends(LIMITS.read_text(), settings["corner"]):
        # A hot end runs the ring slower, so the run is planned low. The operating point at -40 C with
        # the high supplies fails at tt from the bias nodesets alone, and converges from the lock run's.
        # An end whose operating point fails leaves its drift case unmeasured, and the drift row with it,
        # while the corner's other figures still stand.
        try:
            found = runs.run(f"end_{temp:+.0f}c", band, code, start=locks[14], temp=temp, settle=JUMP_SETTLE_CYCLES,
                             planned=0.85 * locks[14]["frequency"], top=1.15 * locks[14]["frequency"],
                             vdd_shift=vdd - settings["vdd"], vcml_shift=vcml - settings["vcml"])
        except SimulationError as error:
            print(f"ring at {temp:g} C, vdd {vdd:g} V, vcml {vcml:g} V: no result ({error})")
            figures["ring_end_failures"] = figures.get("ring_end_failures", 0) + 1
            continue
        drift.append({"temp_c": temp, "vdd": vdd, "vcml": vcml, "factor": found["frequency"] / locks[14]["frequency"]})
    figures.setdefault("ring_end_failures", 0)
    figures.group("ring_ends")

    dac_curves = [{"band": chosen[m][0], "points": chosen[m][1]} for m in (14, 7)]
    k_dac = curve_slope(chosen[14][1], code)
    plant = {"bands_hz": [bands_hz.get(band) for band in range(BANDS)], "dac_curves": dac_curves,
             "fine_curves": fine_curves, "pushing_vcml_hz_per_v": pushing, "temperature_drift": drift}
    return plant, runs, locks, k_dac


def isf_runs(runs, band, code, source, planned):
    """The 3.5 GHz lock setting run twice with the same kick sources, without and with their charge.
    The unkicked run is the lock setting's frequency run. Both keep the same breakpoints, so their
    time steps match up to the first kick."""
    period = 1 / planned
    cycles = ISF_SETTLE + (ISF_KICKS + ISF_CHECKS + 1) * ISF_SPACING
    stop = cycles * period / PLAN_MARGIN
    plan = kick_plan(ISF_SETTLE * period, period)
    reference = runs.run("isf_reference", band, code, start=source, planned=planned, settle=ISF_SETTLE,
                         count=cycles - ISF_SETTLE - 2, stop=stop, extra=kick_source(plan, 0.0))
    kicked = runs.run("isf_kicked", band, code, start=source, planned=planned, settle=ISF_SETTLE,
                      count=cycles - ISF_SETTLE - 2, stop=stop, extra=kick_source(plan, ISF_CHARGE))
    runs.results["lock_m14"] = reference
    reference["plan"] = plan
    reference["kicked"] = kicked
    return reference


def measure_isf(settings, folder, runs, lock, band, code, figures):
    """Γ from the kicked runs, and the stage noise at bias points of the cycle weighted by it."""
    reference, kicked, plan = lock, lock["kicked"], lock["plan"]
    phases, shifts = kick_shifts(reference["edges"], kicked["edges"], plan)
    data = reference["data"]
    time = data["time"]
    late = time > time[-1] / 2
    swing = float(np.abs(data["outp"] - data["outn"])[late].max())

    # bias points over half a period after a late rising crossing of the reference
    edges = reference["edges"]
    start, period = edges[-3], edges[-2] - edges[-3]
    instants = start + np.arange(STAGE_POINTS) * period / (2 * STAGE_POINTS)
    points = [[float(np.interp(instant, time, data[plus] - data[minus])) for plus, minus in STAGE_OUTPUTS]
              for instant in instants]
    stage_phases = 2 * math.pi * (instants - start) / period
    noise_folder = Path(folder) / "noise"
    figures_run = run(stage_noise_deck(settings, band, code, points, 1 / period), noise_folder, "stage_noise")
    if "stage_capacitance" not in figures_run or figures_run["stage_capacitance"] <= 0:
        raise MeasurementError("the stage noise run gave no positive output capacitance")
    capacitance = figures_run["stage_capacitance"]
    qmax = capacitance * swing
    isf = isf_figures(phases, shifts, [scale for _, scale in plan], ISF_CHARGE, qmax)
    parts = []
    for number in range(len(points)):
        frequency, spectrum = read_columns(noise_folder / f"stage_noise{number}.txt", ["onoise_spectrum"])
        parts.append(fit_noise(frequency, spectrum ** 2))
    white, flicker, gamma_dc = weighted_stage_noise(stage_phases, parts, isf["grid"], isf["gamma"])
    figures.group("isf")
    figures["isf_rms_rad_per_c"] = isf["gamma_rms"] / qmax / 2
    figures["isf_dc_rad_per_c"] = abs(gamma_dc) / qmax / 2
    figures["isf_gamma_rms_differential"] = isf["gamma_rms"]
    figures["isf_gamma_dc_differential"] = gamma_dc
    figures["stage_white_differential_a2_per_hz"] = white
    figures["stage_flicker_differential_a2"] = flicker
    # The kicks and the noise are differential, and the file holds each single-ended output as a node
    # of its own. For two equal uncorrelated nodes a node's noise is twice the differential current's
    # and its sensitivity half the differential kick's, at the same q_max, which keeps the phase noise.
    # The flicker term takes Γ_dc squared, so its magnitude is written.
    return {"frequency_hz": reference["frequency"], "stages": 3, "gamma_rms": isf["gamma_rms"] / 2,
            "gamma_dc": abs(gamma_dc) / 2, "qmax_c": qmax, "white_a2_per_hz": 2 * white,
            "flicker_a2": 2 * flicker}, isf, capacitance, swing, parts


def tdc_probes(loop_bench):
    """SAR code against phase error of the PFD, TVC and SAR at the loop bench's probes, after one warm-up
    cycle at zero error."""
    plan = [(0.0, 0.5)] + [(error, 0.5) for error in sorted(loop.TDC_PROBES)]
    table = "tdc_probes.txt"
    loop_bench.simulate(tdc.deck(loop_bench.settings, plan, table), "tdc_probes")
    cycles = tdc.cycles(tdc.read_table(loop_bench.folder / table, tdc.SIGNALS), plan, loop_bench.settings["vdd"])
    probes = [[cycle["error"], cycle["code"]] for cycle in cycles]
    check_probes(probes)
    return probes


def check_probes(probes):
    """Fail on a TDC transfer that does not rise with the error or come within a code of both rails."""
    errors, codes = (np.array(values, dtype=float) for values in zip(*probes))
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("the TDC probes are not in rising order of error")
    if np.any(np.diff(codes) < 0):
        raise MeasurementError("the SAR code falls as the phase error rises")
    if codes[0] > 1 or codes[-1] < TDC_TOP - 1:
        raise MeasurementError(f"the SAR code spans {codes[0]:g} to {codes[-1]:g}, not within a code of 0 to {TDC_TOP}")


def lock_error(probes):
    """Phase error at which the probes' SAR code crosses 7.5, interpolated between the probes beside it."""
    errors, codes = (np.array(values, dtype=float) for values in zip(*probes))
    above = np.nonzero(codes >= 7.5)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError("the SAR code does not cross 7.5 within the probes")
    index = above[0]
    return float(np.interp(7.5, codes[index - 1:index + 1], errors[index - 1:index + 1]))


def measure_front(settings, folder, k_fine, band, code, figures):
    """Pump, TDC, DAC and bias start-up."""
    bench = loop.Loop(settings, (), Path(folder) / "front")
    swings = [[trim, loop.pump_swing(bench, trim) * trim] for trim in TRIMS]
    unit = float(np.polyfit([trim for trim, _ in swings], [swing for _, swing in swings], 1)[0])
    trim = min(31, max(1, round(2 * math.pi * loop.FC * 28 / (k_fine * unit))))
    figures["pump_unit_mv"] = unit * 1e3
    figures["pump_trim"] = trim
    figures.group("pump_swing")

    probes = tdc_probes(bench)
    error = lock_error(probes)
    figures["tdc_lock_error_ps"] = error * 1e12
    figures.group("tdc")

    offset = loop.pump_offset(bench, trim, error)
    figures.group("pump_offset")

    low = min(code, 1023 - loop.DAC_STEP)
    currents = loop.dac_currents(bench, (low, low + loop.DAC_STEP))
    lsb = (currents[1] - currents[0]) / loop.DAC_STEP
    if lsb <= 0:
        raise MeasurementError(f"the DAC current does not rise with the code ({lsb:g} A per code)")

    small = Path(folder) / "small_signal"
    run(small_signal_deck(settings, band, code, trim), small, "small_signal")
    frequency, fine, series, filtered = read_columns(small / "small_signal.txt", ["fine", "series", "filter"])
    ripple = ring.bandwidth(frequency, fine)
    tau = 1 / (2 * math.pi * ring.bandwidth(frequency, filtered))
    resistance = float(series[0])
    if resistance <= 0:
        raise MeasurementError(f"the series R reads {resistance:g} ohm")
    figures.group("dac_and_filters")

    start = bias_start(settings, Path(folder) / "bias")
    figures.group("bias")
    pump = {"ip_r_v": swings, "r_ohm": resistance, "ripple_pole_hz": ripple, "offset_v": offset}
    return pump, probes, {"tau_s": tau, "lsb_a": lsb}, {"start_s": start}, trim


def bias_start(settings, folder):
    """Bias settling to 1% from the supply ramps, the worse of the two ramp orders."""
    folder.mkdir(parents=True, exist_ok=True)
    settles = {}
    for order in ("vdd_first", "vcml_first"):
        run(bias_startup.startup_deck(settings, folder, order), folder, f"startup_{order}")
        found = bias_startup.startup_figures(bias_startup.read_table(folder / f"startup_{order}.txt"), order, settings)
        if not found[f"started_{order}"]:
            raise MeasurementError(f"the bias does not start with {order.replace('_', ' ')}")
        settles[order] = found[f"settle_ns_{order}"] * 1e-9
    return worst(settles)


def worst(values):
    """Largest of VALUES (a dict), failing on an empty or non-finite one."""
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
        raise MeasurementError("no finite values to take the worst of")
    return max(values.values())


def measure_noise(settings, folder, band, code, trim, k_dac, lsb, figures):
    """Pump, DAC and reference noise."""
    noise = Path(folder) / "noise"
    run(pump_noise_deck(settings, trim), noise, "pump_noise")
    frequency, on = read_columns(noise / "pump_on.txt", ["onoise_spectrum"])
    _, parked = read_columns(noise / "pump_parked.txt", ["onoise_spectrum"])
    excess = on ** 2 - parked ** 2
    pump = fit_noise(frequency, excess)

    run(overlap_deck(settings), noise, "overlap")
    table = read_table(noise / "overlap.txt", ["up", "dn"])
    vdd = settings["vdd"]
    # the first cycle starts the flip-flops from the operating point
    settled = table["time"] > REF_PERIOD
    on_time = overlap_width(table["time"][settled], table["up"][settled], table["dn"][settled], vdd / 2)
    rise = rise_time(table["time"], table["up"], 0.2 * vdd, 0.8 * vdd, REF_PERIOD)

    run(dac_noise_deck(settings, band, code), noise, "dac_noise")
    frequency, referred = read_columns(noise / "dac_noise.txt", ["inoise_spectrum"])
    dac = fit_noise(frequency, referred ** 2)

    found = run(edge_noise_deck(settings), noise, "edge_noise")
    if "edge_drive" not in found:
        raise MeasurementError("the edge noise run printed no drive current")
    frequency, edge = read_columns(noise / "edge_noise.txt", ["onoise_spectrum"])
    white, _ = fit_noise(frequency, edge ** 2)
    reference = edge_time_noise(white, rise, found["edge_drive"], REF_PERIOD)
    figures["pfd_rise_ps"] = rise * 1e12
    figures["pfd_drive_ua"] = found["edge_drive"] * 1e6
    figures.group("noise")
    return {"pump": {"white_a2_per_hz": pump[0], "flicker_a2": pump[1], "on_s": on_time},
            "dac": {"white_a2_per_hz": dac[0], "flicker_a2": dac[1], "hz_per_a": k_dac / lsb},
            "reference": {"white_s2_per_hz": reference}}


def measure(settings, folder):
    """Every figure of the corner's parameter file, measured at the corner of SETTINGS in FOLDER.
    Returns the parameter file's fields and the printed figures."""
    folder = Path(folder)
    figures = Figures()
    plant, runs, locks, k_dac = measure_ring(settings, folder, figures)
    lock = locks[14]
    band, code = lock["band"], lock["code"]
    fine = next(curve for curve in plant["fine_curves"] if curve["band"] == band and curve["dac"] == code)["points"]
    slope = dict(fine)
    k_fine = (slope[0.05] - slope[-0.05]) / 0.1
    ring_noise, isf, capacitance, swing, parts = measure_isf(settings, folder, runs, lock, band, code, figures)
    pump, probes, dac, bias, trim = measure_front(settings, folder, k_fine, band, code, figures)
    noise = measure_noise(settings, folder, band, code, trim, k_dac, dac["lsb_a"], figures)
    if not settings.get("temp"):
        raise SimulationError("SIGNOFF_TEMP is unset, so the corner's temperature is unknown")
    temperature = float(settings["temp"])
    parameters = {
        "format": FORMAT, "corner": settings["corner"], "run": None, "source": "schematic",
        "vdd": settings["vdd"], "vcml": settings["vcml"], "temp_c": temperature, "ref_period_s": REF_PERIOD,
        "ring": plant, "pump": pump, "tdc": {"probes": probes}, "dac": dac, "bias": bias,
        "noise": {"temperature_k": temperature + 273.15, "ring": ring_noise, **noise}}
    figures.update({"ring_k_dac_mhz_per_lsb": k_dac / 1e6, "ring_k_fine_ghz_per_v": k_fine / 1e9,
                    "isf_linearity_pct": 100 * isf["linearity"], "isf_kicks": int(np.size(isf["phases"])),
                    "stage_capacitance_ff": capacitance * 1e15, "stage_swing_v": swing})
    for index, (white, flicker) in enumerate(parts):
        figures[f"stage_point{index}_white_a2_per_hz"] = white
        figures[f"stage_point{index}_flicker_a2"] = flicker
    return parameters, figures


def flatten(value, prefix=""):
    """'name = number' pairs of every number in VALUE, named by its path."""
    if isinstance(value, dict):
        for key, item in value.items():
            yield from flatten(item, f"{prefix}_{key}" if prefix else str(key))
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from flatten(item, f"{prefix}{index}")
    elif isinstance(value, (int, float)) and not isinstance(value, bool) and value is not None:
        yield prefix, value


REQUIRED = {
    "ring": ("bands_hz", "dac_curves", "fine_curves", "pushing_vcml_hz_per_v", "temperature_drift"),
    "pump": ("ip_r_v", "r_ohm", "ripple_pole_hz", "offset_v"),
    "tdc": ("probes",), "dac": ("tau_s", "lsb_a"), "bias": ("start_s",),
    "noise": ("temperature_k", "ring", "pump", "dac", "reference"),
}


def check_parameters(parameters):
    """Fail on a parameter file with a missing section or field, or a number that is not finite."""
    for key in ("format", "corner", "run", "source", "vdd", "vcml", "temp_c", "ref_period_s"):
        if key not in parameters:
            raise MeasurementError(f"the parameter file has no {key}")
    for section, keys in REQUIRED.items():
        missing = [key for key in keys if key not in parameters.get(section, {})]
        if missing:
            raise MeasurementError(f"the parameter file's {section} has no {', '.join(missing)}")
    for name, value in flatten(parameters):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    if sum(1 for value in parameters["ring"]["bands_hz"] if value) < 2:
        raise MeasurementError("the parameter file holds under two measured bands")


def revision():
    """The checked-out commit, marked where the work tree differs from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "commit not known"
    changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changed else "")


def main():
    settings = corner()
    folder = Path(settings["dir"]).resolve()
    parameters, figures = measure(settings, folder)
    parameters["run"] = f"model bench at corner {settings['corner']} under signoff, {revision()}"
    check_parameters(parameters)
    (folder / "corner.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, value in list(flatten({key: value for key, value in parameters.items() if key != "run"})) + list(figures.items()):
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_time():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
