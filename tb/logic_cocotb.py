"""cocotb testbench of haavi_logic closed around the loop model. The code and count that the plant
returns for the period after a ref edge stand on the pins before the next edge."""

import json
import math
import os
import random
import sys
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_measure as measure  # noqa: E402
import loop_measure  # noqa: E402
from model.corner import Corner  # noqa: E402
from model.plant import Drive, Plant  # noqa: E402

CONFIG = json.loads(Path(os.environ["HAAVI_LOGIC_CONFIG"]).read_text())
LOCK_LIMIT = 20e-6
RUN_AFTER = 2e-6
PHASE_LIMIT = 25e-12
TRIM_LIMIT = 0.05
GAIN_LIMIT = 0.10
PRESET_LIMIT = 0.01
REF_LOST_LIMIT = 1e-6
SEED = 1
DRIFT_SLOW = 4e-6
DRIFT_MARGIN = 64 + 100
SEARCH_STATE = 1

ADDRESS = {"control": 0, "band": 1, "preset_low": 2, "preset_high": 3, "cp": 4, "m": 5, "gain": 6,
           "dac_low": 7, "dac_high": 8, "code": 9, "fraction": 10, "status": 11, "trim": 12,
           "gain_result": 13, "band_step": 14, "unmapped": 15}
MANUAL = 0b1000
ACTIVE = []


def record(case, checks, figures):
    checks = {name: bool(value) for name, value in checks.items()}
    line = {"case": case, "passed": bool(checks) and all(checks.values()), "checks": checks, "figures": figures}
    with open(CONFIG["results"], "a") as results:
        results.write(json.dumps(line) + "\n")
    cocotb.log.info(f"{case}: {'passed' if line['passed'] else 'FAILED'} {figures}")
    return line


class Harness:
    """The logic on its ref clock, with fb from the plant's own period, one plant period a ref slot."""

    def __init__(self, dut, plant=None, ref_period=8e-9):
        self.dut = dut
        self.plant = plant
        self.period = round((plant.ref_period if plant else ref_period) * 1e12)
        self.high = self.period // 2
        self.slots = []
        self.time = 0.0
        self.code = 8
        dut.clk.value = 0
        dut.fb.value = 0
        self.idle()
        dut.code.value = 8
        dut.meas_count.value = 0
        self.fb_task = cocotb.start_soon(self.fb_clock())
        ACTIVE.append(self)

    def idle(self):
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(self.dut, name).value = 0

    async def fb_clock(self):
        while True:
            ready = self.plant is not None and self.plant.drive is not None
            period = self.plant.fb_period() if ready else self.period * 1e-12
            half = max(1, round(period * 0.5e12))
            self.dut.fb.value = 1
            await Timer(half, "ps")
            self.dut.fb.value = 0
            await Timer(half, "ps")

    def stop(self):
        if self in ACTIVE:
            ACTIVE.remove(self)
            self.fb_task.cancel()

    def drive(self):
        dut = self.dut
        return Drive(band=int(dut.band.value), dac=int(dut.dac.value), cp_mode=int(dut.cp_mode.value),
                     cp_trim=int(dut.cp_trim.value), meas_en=bool(int(dut.meas_en.value)),
                     div_rst=bool(int(dut.div_rst.value)), p=int(dut.p.value), s=int(dut.s.value))

    async def step(self, ref_edge=True, code=None):
        """One reference slot: the ref edge (unless stopped), the outputs it sets, and the plant's period."""
        dut = self.dut
        await Timer(self.period - self.high - 1, "ps")
        if ref_edge:
            dut.clk.value = 1
        await Timer(1, "ps")
        drive = self.drive()
        slot = {"time": self.time, "drive": drive, "lock": int(dut.lock.value), "ref_lost": int(dut.ref_lost.value),
                "cal_fail": int(dut.cal_fail.value), "pslverr": int(dut.pslverr.value), "state": int(dut.state.value)}
        if self.plant is not None:
            sense = self.plant.cycle(drive, ref_edge)
            self.time = self.plant.time
            slot.update(code=sense.code, error=sense.error, frequency=sense.frequency)
            dut.code.value = sense.code
            dut.meas_count.value = sense.meas_count
        else:
            self.time += self.period * 1e-12
            self.code = self.code if code is None else code
            slot.update(code=self.code, error=math.nan, frequency=math.nan)
            dut.code.value = self.code
        self.slots.append(slot)
        await Timer(self.high - 1, "ps")
        dut.clk.value = 0
        await Timer(1, "ps")
        return slot

    async def run(self, slots, ref_edge=True):
        for _ in range(slots):
            await self.step(ref_edge)

    async def reset(self, slots=3):
        self.dut.rst_n.value = 0
        await self.run(slots)
        self.dut.rst_n.value = 1
        return len(self.slots)

    async def write(self, name, data):
        """APB write, setup then access phase; returns PSLVERR of the access phase."""
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = ADDRESS[name]
        dut.pwdata.value = data
        dut.penable.value = 0
        await self.step()
        dut.penable.value = 1
        slot = await self.step()
        self.idle()
        if self.plant is not None and name == "m" and not slot["pslverr"]:
            # the divider follows p and s from the edge that writes them
            self.plant.m = data
            self.plant.ratio = 2 * data
        return slot["pslverr"]

    async def read(self, name):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = ADDRESS[name]
        dut.penable.value = 0
        await self.step()
        dut.penable.value = 1
        await Timer(1, "ps")
        value, error = int(dut.prdata.value), int(dut.pslverr.value)
        await self.step()
        self.idle()
        return value, error

    def series(self, key, begin=0):
        return [slot[key] for slot in self.slots[begin:]]


def lock_figures(harness, corner, m, release, target_ratio=None):
    """Lock, settling and calibration figures of the slots from RELEASE on."""
    plant = harness.plant
    period = plant.ref_period
    slots = harness.slots[release:]
    locks = [slot["lock"] for slot in slots]
    errors = [slot["error"] for slot in slots]
    start = harness.slots[release]["time"]
    first = measure.first_index(locks)
    settled = measure.settle_index(errors, period)
    figures = {"lock_us": None, "settle_us": None, "locked": first is not None}
    checks = {}
    if first is not None:
        figures["lock_us"] = (slots[first]["time"] - start) * 1e6
        checks["lock_held"] = all(locks[first:])
    checks["lock_within_20us"] = first is not None and slots[first]["time"] - start <= LOCK_LIMIT
    if settled is not None:
        figures["settle_us"] = (slots[settled]["time"] - start) * 1e6
    checks["ring_100ppm_within_20us"] = settled is not None and slots[settled]["time"] - start <= LOCK_LIMIT
    if first is None:
        return figures, checks

    # calibration against the plant's own gains at the lock point
    dut = harness.dut
    drive = slots[first]["drive"]
    band, dac = drive.band, drive.dac
    trim, gain = int(dut.cal_trim.value), int(dut.cal_gain.value)
    preset = int(dut.preset.value) / 1024
    target = 2 * m / period
    k_fine = corner.k_fine(band, dac)
    k_dac = corner.k_dac(band, dac)
    ideal = measure.ideal_trim(corner.ip_r, k_fine, m)
    figures.update(band=band, dac=dac, preset=preset, trim=trim, gain=gain,
                   trimmed_gain_ratio=corner.ip_r(trim) * k_fine / (2 * math.pi * measure.FC * 2 * m),
                   ideal_trim=ideal, trim_excess=measure.trim_excess(trim, ideal),
                   kdac_ratio=gain / measure.ideal_gain(k_dac, m),
                   preset_error=corner.frequency(band, preset) / target - 1)
    checks["trim_within_5pct"] = figures["trim_excess"] <= TRIM_LIMIT
    checks["gain_within_10pct"] = abs(figures["kdac_ratio"] - 1) <= GAIN_LIMIT
    checks["preset_within_1pct"] = abs(figures["preset_error"]) <= PRESET_LIMIT
    return figures, checks


async def cold(dut, corner, m, ref_period=None, seed=SEED):
    plant = Plant(corner, m, ref_period, seed)
    harness = Harness(dut, plant)
    release = await harness.reset()
    if m != 14:
        await harness.write("m", m)
    return harness, release


def slots_for(harness, span):
    return math.ceil(span / harness.plant.ref_period)


async def run_until(harness, flag, span, after):
    """Slots until FLAG rises and AFTER more seconds have passed, or SPAN seconds in all."""
    for _ in range(slots_for(harness, span)):
        slot = await harness.step()
        if slot[flag]:
            await harness.run(slots_for(harness, after))
            return


async def guarded(case, body):
    try:
        return await body()
    except Exception as error:
        cocotb.log.error(traceback.format_exc())
        for harness in list(ACTIVE):
            harness.stop()
        return record(case, {"ran": False}, {"error": f"{type(error).__name__}: {error}"})


@cocotb.test()
async def cold_starts(dut):
    """Cold start at M = 7, 10 and 14 for every parameter set."""
    for path in CONFIG["corners"]:
        corner = Corner.load(ROOT / path)
        for m in (7, 10, 14):
            case = f"cold_start_{corner.name}_m{m}"

            async def body():
                harness, release = await cold(dut, corner, m)
                await harness.run(slots_for(harness, LOCK_LIMIT + RUN_AFTER))
                harness.stop()
                figures, checks = lock_figures(harness, corner, m, release)
                return record(case, checks, figures)

            await guarded(case, body)


@cocotb.test()
async def single_cold_start(dut):
    """One cold start for the model bench, at the corner, M and reference period of the configuration."""
    setting = CONFIG["cold_start"]
    corner = Corner.load(setting["corner"])
    m = int(setting["m"])
    case = "single_cold_start"

    async def body():
        harness, release = await cold(dut, corner, m, setting["ref_period"], setting.get("seed", SEED))
        await run_until(harness, "lock", LOCK_LIMIT + RUN_AFTER, 1e-6)
        harness.stop()
        figures, checks = lock_figures(harness, corner, m, release)
        return record(case, checks, figures)

    await guarded(case, body)


def beyond_band(corner, low):
    """Reference period a sixth beyond what the bottom band (M = 7) or top band (M = 14) can reach."""
    if low:
        return 2 * 7 / corner.frequency(0, 0) * 1.15, 7
    return 2 * 14 / corner.frequency(15, 1023) * 0.85, 14


@cocotb.test()
async def unreachable_references(dut):
    """References too slow and too fast for every band: calibration fails and lock never rises."""
    corner = Corner.load(ROOT / CONFIG["corners"][0])
    for low, case in ((True, "slow_reference"), (False, "fast_reference")):

        async def body():
            ref_period, m = beyond_band(corner, low)
            harness, release = await cold(dut, corner, m, ref_period)
            # the sequence is counted in reference cycles, so a slow reference takes longer to fail
            await run_until(harness, "cal_fail", (LOCK_LIMIT + RUN_AFTER) * ref_period / corner.ref_period, 1e-6)
            harness.stop()
            fails = harness.series("cal_fail", release)
            locks = harness.series("lock", release)
            flagged = measure.first_index(fails)
            end_band = harness.slots[-1]["drive"].band
            figures = {"ref_period_ns": ref_period * 1e9, "m": m, "end_band": end_band,
                       "cal_fail_us": None if flagged is None else
                       (harness.slots[release + flagged]["time"] - harness.slots[release]["time"]) * 1e6}
            checks = {"cal_fail": flagged is not None and all(fails[flagged:]), "never_locked": not any(locks),
                      "end_band": end_band == (0 if low else 15)}
            return record(case, checks, figures)

        await guarded(case, body)


async def locked_harness(dut, corner, m=14, seed=SEED):
    harness, release = await cold(dut, corner, m, seed=seed)
    for _ in range(slots_for(harness, LOCK_LIMIT)):
        slot = await harness.step()
        if slot["lock"]:
            break
    await harness.run(64)
    if not harness.slots[-1]["lock"]:
        raise AssertionError("no lock to start from")
    return harness, release


@cocotb.test()
async def reference_stopped(dut):
    """ref stopped while locked, then restored."""
    corner = Corner.load(ROOT / CONFIG["corners"][0])
    case = "reference_stopped"

    async def body():
        harness, _ = await locked_harness(dut, corner)
        stop = len(harness.slots)
        stopped_at = harness.slots[-1]["time"]
        held = harness.slots[-1]["drive"].dac
        await harness.run(slots_for(harness, 2e-6), ref_edge=False)
        stopped = harness.slots[stop:]
        lost = measure.first_index([slot["ref_lost"] for slot in stopped])
        unlocked = measure.first_index([not slot["lock"] for slot in stopped])
        figures = {"ref_lost_ns": None if lost is None else (stopped[lost]["time"] - stopped_at) * 1e9,
                   "lock_low_ns": None if unlocked is None else (stopped[unlocked]["time"] - stopped_at) * 1e9}
        checks = {"ref_lost_within_1us": lost is not None and stopped[lost]["time"] - stopped_at <= REF_LOST_LIMIT,
                  "lock_low_within_1us": unlocked is not None
                  and stopped[unlocked]["time"] - stopped_at <= REF_LOST_LIMIT}
        if lost is not None:
            checks["pump_parked"] = all(slot["drive"].cp_mode in (0, 3) for slot in stopped[lost:])
            checks["ref_lost_held"] = all(slot["ref_lost"] for slot in stopped[lost:])
        checks["dac_held"] = all(slot["drive"].dac == held for slot in stopped)

        restart = len(harness.slots)
        restarted_at = harness.slots[-1]["time"]
        await run_until(harness, "lock", LOCK_LIMIT, 1e-6)
        harness.stop()
        after = harness.slots[restart:]
        cleared = measure.first_index([not slot["ref_lost"] for slot in after])
        relock = measure.first_index([slot["lock"] for slot in after])
        figures["relock_us"] = None if relock is None else (after[relock]["time"] - restarted_at) * 1e6
        checks["ref_lost_cleared"] = cleared is not None and not any(slot["ref_lost"] for slot in after[cleared:])
        checks["lock_regained"] = relock is not None and all(slot["lock"] for slot in after[relock:])
        return record(case, checks, figures)

    await guarded(case, body)


@cocotb.test()
async def drift(dut):
    """The ring drifting 10% slow, and from a new lock 10% fast. The ramp slows to a static error of
    about one TDC code near the codes where the logic changes band and while lock is low, and runs
    2.5 times faster elsewhere to keep the run short."""
    corner = Corner.load(ROOT / CONFIG["corners"][0])
    case = "drift"

    async def body():
        figures = {"slots": 0, "band_changes": 0, "bands": [], "peak_error_ps": [], "unlocked_slots": 0,
                   "searches": 0, "largest_error_ps": 0.0}
        all_locked, all_peaks = True, []
        for target in (0.9, 1.1):
            harness, _ = await locked_harness(dut, corner)
            begin = len(harness.slots)
            factor = 1.0
            while abs(target - factor) > 1e-12:
                slot = harness.slots[-1]
                near = slot["drive"].dac < DRIFT_MARGIN or slot["drive"].dac > 1023 - DRIFT_MARGIN
                rate = DRIFT_SLOW if near or not slot["lock"] else 2.5 * DRIFT_SLOW
                factor = min(factor + rate, target) if target > factor else max(factor - rate, target)
                harness.plant.frequency_factor = factor
                await harness.step()
            harness.stop()
            bands = [slot["drive"].band for slot in harness.slots[begin:]]
            errors = harness.series("error", begin)
            locks = harness.series("lock", begin)
            states = harness.series("state", begin)
            events = [event for event in measure.changes(bands) if locks[event - 1]]
            peaks = measure.peaks_around(errors, events)
            all_locked = all_locked and all(locks)
            all_peaks += peaks
            figures["slots"] += len(bands)
            figures["band_changes"] += len(events)
            figures["bands"] = sorted(set(figures["bands"]) | set(bands))
            figures["peak_error_ps"] += [round(peak * 1e12, 1) for peak in peaks]
            figures["unlocked_slots"] += int(len(locks) - sum(locks))
            figures["searches"] += len(measure.changes([state == SEARCH_STATE for state in states])) // 2
            figures["largest_error_ps"] = max(figures["largest_error_ps"],
                                              round(float(np.nanmax(np.abs(errors))) * 1e12, 1))
        checks = {"band_changes": bool(all_peaks), "lock_held": all_locked,
                  "phase_through_band_changes": bool(all_peaks) and max(all_peaks) <= PHASE_LIMIT}
        return record(case, checks, figures)

    await guarded(case, body)


@cocotb.test()
async def register_writes(dut):
    """Bad writes answer PSLVERR and change nothing, and M rewritten while locked relocks at the new M."""
    corner = Corner.load(ROOT / CONFIG["corners"][0])
    case = "register_writes"

    async def body():
        harness, _ = await locked_harness(dut, corner)
        checks = {}
        before = {name: (await harness.read(name))[0] for name in ("m", "control", "gain")}
        state = int(dut.state.value)
        for name, data in (("unmapped", 0x5A), ("dac_low", 0x12), ("status", 0xFF), ("trim", 3), ("m", 6), ("m", 15),
                           ("m", 0x8E)):
            checks[f"pslverr_{name}_{data}"] = await harness.write(name, data) == 1
        after = {name: (await harness.read(name))[0] for name in before}
        checks["values_unchanged"] = after == before
        checks["unmapped_read_pslverr"] = (await harness.read("unmapped"))[1] == 1
        checks["still_locked"] = harness.slots[-1]["lock"] == 1 and int(dut.state.value) == state

        checks["m_write_accepted"] = await harness.write("m", 10) == 0
        release = len(harness.slots)
        await harness.run(slots_for(harness, LOCK_LIMIT + RUN_AFTER))
        figures, lock_checks = lock_figures(harness, corner, 10, release)
        checks["m_read_back"] = (await harness.read("m"))[0] == 10
        harness.stop()
        checks.update({f"relock_{name}": value for name, value in lock_checks.items()})
        return record(case, checks, figures)

    await guarded(case, body)


@cocotb.test()
async def reset_during_search(dut):
    """Reset in the middle of the band search, then a whole cold start from its release."""
    corner = Corner.load(ROOT / CONFIG["corners"][0])
    case = "reset_during_search"

    async def body():
        harness, _ = await cold(dut, corner, 14)
        await harness.run(300)
        searching = int(dut.state.value)
        dut.rst_n.value = 0
        await Timer(1, "ps")
        outputs = (int(dut.band.value), int(dut.dac.value), int(dut.cp_mode.value), int(dut.div_rst.value),
                   int(dut.meas_en.value), int(dut.lock.value), int(dut.cal_fail.value))
        release = await harness.reset()
        await harness.run(slots_for(harness, LOCK_LIMIT + RUN_AFTER))
        harness.stop()
        figures, checks = lock_figures(harness, corner, 14, release)
        figures["state_at_reset"] = searching
        checks["searching_at_reset"] = searching in (1, 2)
        checks["reset_outputs"] = outputs == (8, 512, 0, 1, 0, 0, 0)
        return record(case, checks, figures)

    await guarded(case, body)


@cocotb.test()
async def manual_mode(dut):
    """Manual mode against the loop bench's twin of the accumulator, for a random code stream."""
    presets = CONFIG.get("manual_presets", [])
    generator = random.Random(SEED)
    for index, preset in enumerate(presets):
        case = f"manual_{index}"

        async def body():
            harness = Harness(dut)
            await harness.reset()
            await harness.run(2)
            for name, data in (("control", MANUAL | 0b010), ("band", preset["band"]), ("fraction", preset["fraction"]),
                               ("preset_low", preset["dac"] & 0xFF), ("preset_high", preset["dac"] >> 8),
                               ("cp", (1 << 5) | preset["trim"]), ("m", preset["m"]), ("gain", preset["gain"]),
                               ("control", MANUAL | 0b001)):
                await harness.write(name, data)
            begin = len(harness.slots)
            for _ in range(preset.get("cycles", 400)):
                await harness.step(code=generator.randrange(16))
            harness.stop()

            # the first integrating edge takes the code that the write's access phase left on the pins
            slots = harness.slots[begin - 1:]
            codes = [slot["code"] for slot in slots]
            dacs = [slot["drive"].dac for slot in slots[1:]]
            expected, _ = loop_measure.accumulate(codes[1:], codes[0], preset["dac"], preset["gain"], preset["fraction"])
            mismatches = int(np.count_nonzero(np.asarray(dacs) != expected))
            drives = [slot["drive"] for slot in slots[1:]]
            others = all(d.band == preset["band"] and d.cp_mode == 1 and d.cp_trim == preset["trim"]
                         and d.p == preset["m"] >> 1 and d.s == preset["m"] & 1 and not d.meas_en and not d.div_rst
                         for d in drives)
            figures = {"cycles": len(dacs), "mismatches": mismatches, "dac_range": [min(dacs), max(dacs)]}
            return record(case, {"dac_equals_twin": mismatches == 0, "registers_drive_outputs": others}, figures)

        await guarded(case, body)
