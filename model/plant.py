"""The analog loop around the logic, one reference period a step.

The ring's phase is integrated over each period with its frequency following the filtered DAC code,
vfine and the bias start-up. A tri-state PFD compares ref and fb edges, its pulses drive vfine through
R with the ripple pole in normal mode, and the TVC and SAR turn the net pulse into a code."""

import math
from dataclasses import dataclass

import numpy as np

LOGIC_DELAY = 0.2e-9
SUBSTEPS = 4
COUNTER_WRAP = 4096
PARKED, NORMAL, FORCED_UP = 0, 1, 2

# three-point gauss-legendre on [0, 1]
NODES = (1 + np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])) / 2
WEIGHTS = np.array([5, 8, 5]) / 18


@dataclass
class Drive:
    band: int
    dac: int
    cp_mode: int
    cp_trim: int
    meas_en: bool
    div_rst: bool
    p: int
    s: int


@dataclass
class Sense:
    code: int
    meas_count: int
    error: float
    frequency: float
    fine: float


class Plant:
    def __init__(self, corner, m, ref_period=None, seed=1, start_error=0.0, settled=False):
        """SETTLED starts the plant with its bias settled, as in a loop that is already running."""
        if not 2 <= int(m) <= 64 or int(m) != m:
            raise ValueError(f"M = {m!r} is not a divide ratio")
        self.corner = corner
        self.m = int(m)
        self.ratio = 2 * self.m
        self.ref_period = corner.ref_period if ref_period is None else float(ref_period)
        self.rng = np.random.default_rng(seed)
        self.start_error = float(start_error)
        self.settled = settled
        self.frequency_factor = 1.0
        self.time = 0.0

        # analog state
        self.fine = 0.0
        self.dac_filtered = None
        self.phase = None
        self.up_since = None
        self.down_since = None
        self.pulse = None
        self.code = 0

        # logic outputs as applied
        self.drive = None
        self.counter_phase = 0.0

    # ring

    def bias(self, time):
        if self.settled:
            return np.ones_like(np.asarray(time, dtype=float))
        tau = self.corner.bias_start / math.log(100)
        return 1 - np.exp(-np.asarray(time, dtype=float) / tau)

    def _state(self, time, start):
        """vfine and the filtered DAC code at TIME within a segment of constant drive from START."""
        lapse = np.asarray(time) - start
        fine = self.fine_target + (self.fine - self.fine_target) * np.exp(-lapse / self.ripple_tau)
        dac = self.drive.dac + (self.dac_filtered - self.drive.dac) * np.exp(-lapse / self.corner.dac_tau)
        return fine, dac

    def ring_frequency(self, time, start=None):
        start = self.time if start is None else start
        fine, dac = self._state(time, start)
        hz = self.corner.frequency(self.drive.band, dac, fine)
        return self.frequency_factor * self.bias(time) * hz

    def _cycles(self, start, stop):
        """Ring cycles from START to STOP, both within the present segment."""
        times = start + (stop - start) * NODES
        return float((stop - start) * np.dot(WEIGHTS, self.ring_frequency(times, self.time)))

    def _settle(self, stop):
        fine, dac = self._state(stop, self.time)
        self.fine, self.dac_filtered = float(fine), float(dac)
        self.time = stop

    def fb_period(self):
        return self.ratio / float(self.ring_frequency(self.time))

    # pump

    @property
    def ripple_tau(self):
        return 1 / (2 * math.pi * self.corner.ripple_pole)

    @property
    def fine_target(self):
        mode = self.drive.cp_mode
        ip_r = self.corner.ip_r(self.drive.cp_trim)
        if mode == FORCED_UP:
            return ip_r
        if mode == NORMAL:
            return self.static_offset(ip_r) + ip_r * ((self.up_since is not None) - (self.down_since is not None))
        return 0.0

    def static_offset(self, ip_r):
        """vfine's offset from the pump alone. The corner's offset was read in lock, with the pulses of the
        lock error in it, and the plant makes those pulses itself, so they are taken out."""
        if self.corner.pump_offset is None:
            return 0.0
        return self.corner.pump_offset - ip_r * self.corner.lock_error() / self.corner.ref_period

    # pfd

    def _ref_edge(self):
        """Tri-state PFD at a ref edge: a pending DN pulse ends, otherwise UP starts (or stays on)."""
        if self.down_since is not None:
            self.pulse = self.down_since - self.time
            self.down_since = None
        elif self.up_since is None:
            self.up_since = self.time
            self.pulse = None
        else:
            self.pulse = math.inf

    def _fb_edge(self):
        if self.up_since is not None:
            width = self.time - self.up_since
            if self.pulse is None:
                self.pulse = width
            self.up_since = None
        elif self.down_since is None:
            self.down_since = self.time

    # divider and counter

    def _advance(self, stop):
        """Integrates the ring to STOP, taking each fb edge on the way as a PFD event."""
        step = self.ref_period / SUBSTEPS
        while self.time < stop - 1e-18:
            end = min(self.time + step, stop)
            cycles = self._cycles(self.time, end)
            self._count(cycles)
            if self.phase is not None and self.phase + cycles >= self.ratio:
                edge = self._edge_time(self.ratio - self.phase, end, cycles)
                self._count(-self._cycles(edge, end))
                self._settle(edge)
                self.phase = 0.0
                self._fb_edge()
                continue
            if self.phase is not None:
                self.phase += cycles
            self._settle(end)

    def _edge_time(self, remaining, end, cycles):
        """Time within the present sub-step, which holds CYCLES, at which the ring has run REMAINING more."""
        start = self.time
        edge = start + (end - start) * remaining / cycles
        for _ in range(4):
            hz = float(self.ring_frequency(edge))
            if hz <= 0:
                break
            edge = min(max(edge + (remaining - self._cycles(start, edge)) / hz, start), end)
        return edge

    def _count(self, cycles):
        if self.drive.meas_en and not self.drive.div_rst:
            self.counter_phase += cycles * self.drive.p / self.ratio

    def _apply_counter(self, drive):
        """Counter changes taken at the ref edge: cleared in divider reset, opened with a random phase on meas_en rising."""
        opening = drive.meas_en and (self.drive is None or not self.drive.meas_en or self.drive.div_rst)
        if drive.div_rst:
            self.counter_phase = 0.0
        elif opening:
            self.counter_phase = float(self.rng.random())

    # one period

    def _start(self, drive):
        """First period: the DAC filter at the code in a settled plant and empty from power-up, unless
        already set, and the divider placed for START_ERROR on the settled ring."""
        self.drive = drive
        if self.dac_filtered is None:
            self.dac_filtered = float(drive.dac) if self.settled else 0.0
        if drive.div_rst:
            return
        hz = self.frequency_factor * self.corner.frequency(drive.band, self.dac_filtered, 0.0)
        if self.start_error >= 0:
            self.phase = self.ratio - hz * self.start_error
        else:
            self.phase = -hz * self.start_error
            self.down_since = self.time + self.start_error

    def cycle(self, drive, ref_edge=True):
        if not 0 <= drive.cp_mode <= 3 or not 0 <= drive.dac <= 1023:
            raise ValueError(f"drive {drive} is out of range")
        period_start = self.time
        first = self.drive is None
        self._apply_counter(drive)
        if first:
            self._start(drive)
            previous = drive
        else:
            previous = self.drive
        self.drive = Drive(previous.band, previous.dac, previous.cp_mode, previous.cp_trim,
                           drive.meas_en, drive.div_rst, drive.p, drive.s)

        # divider reset and release at the ref edge
        if drive.div_rst:
            self.phase = None
        elif self.phase is None:
            self.phase = 0.0

        self.pulse = None
        if ref_edge:
            self._ref_edge()
        self._advance(period_start + LOGIC_DELAY)
        self.drive = drive
        self._advance(period_start + self.ref_period)

        error = math.nan
        if ref_edge:
            pulse = math.inf if self.pulse is None else self.pulse
            self.code = self.corner.code(max(min(pulse, self.ref_period), -self.ref_period))
            if abs(pulse) <= self.ref_period / 2 and not drive.div_rst:
                error = pulse
        return Sense(code=self.code, meas_count=int(math.floor(self.counter_phase)) % COUNTER_WRAP, error=error,
                     frequency=float(self.ring_frequency(self.time)), fine=self.fine)
