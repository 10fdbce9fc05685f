"""Measured parameters of one corner, read from its JSON parameter file, and the ring, pump and TDC built on them."""

import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .bench import code_curve, code_transfer

BANDS = 16
DAC_TOP = 1023
DAC_MIDDLE = 512
TRIM_TOP = 31
CODE_TOP = 15


class Curve:
    """Monotone cubic through measured points, continued beyond them along its end slopes."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.spline = PchipInterpolator(self.x, self.y)
        self.slope = self.spline.derivative()
        self.ends = (self.x[0], self.x[-1])
        self.end_slopes = (float(self.slope(self.x[0])), float(self.slope(self.x[-1])))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        low, high = self.ends
        inside = self.spline(np.clip(x, low, high))
        below = self.y[0] + self.end_slopes[0] * (x - low)
        above = self.y[-1] + self.end_slopes[1] * (x - high)
        return np.where(x < low, below, np.where(x > high, above, inside))

    def derivative(self, x):
        x = np.asarray(x, dtype=float)
        low, high = self.ends
        inside = self.slope(np.clip(x, low, high))
        return np.where(x < low, self.end_slopes[0], np.where(x > high, self.end_slopes[1], inside))


def _field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"{where}: no field {key!r}")
    return data[key]


def _number(data, key, where, positive=False, nullable=False):
    value = _field(data, key, where)
    if value is None and nullable:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}.{key}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise ValueError(f"{where}.{key}: {value!r} is not positive")
    return float(value)


def _points(value, where, minimum=2):
    if not isinstance(value, list) or len(value) < minimum:
        raise ValueError(f"{where}: needs a list of at least {minimum} points")
    points = []
    for point in value:
        if (not isinstance(point, list) or len(point) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in point)):
            raise ValueError(f"{where}: {point!r} is not a pair of finite numbers")
        points.append((float(point[0]), float(point[1])))
    points.sort()
    x, y = np.array(points).T
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{where}: repeated abscissa")
    return x, y


def _rising(x, y, where):
    if np.any(np.diff(y) <= 0) or np.any(y <= 0):
        raise ValueError(f"{where}: frequency does not rise monotonically")
    return Curve(x, y)


def _band(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < BANDS:
        raise ValueError(f"{where}: band {value!r} is not 0..{BANDS - 1}")
    return value


def _drift(value):
    """Ring frequency ratio at the other temperature or supply end, as a list of entries."""
    if value is None:
        return []
    entries = value if isinstance(value, list) else [value]
    drift = []
    for index, entry in enumerate(entries):
        where = f"ring.temperature_drift[{index}]"
        item = {"temp_c": _number(entry, "temp_c", where), "factor": _number(entry, "factor", where, positive=True)}
        for key in ("vdd", "vcml"):
            item[key] = _number(entry, key, where, positive=True, nullable=True) if key in entry else None
        drift.append(item)
    return drift


def _noise(data):
    where = "noise"
    noise = {"temperature_k": _number(data, "temperature_k", where, positive=True)}
    fields = {
        "ring": ("frequency_hz", "stages", "gamma_rms", "gamma_dc", "qmax_c", "white_a2_per_hz", "flicker_a2"),
        "pump": ("white_a2_per_hz", "flicker_a2", "on_s"),
        "dac": ("white_a2_per_hz", "flicker_a2", "hz_per_a"),
        "reference": ("white_s2_per_hz",),
    }
    for source, keys in fields.items():
        block = _field(data, source, where)
        noise[source] = {key: _number(block, key, f"{where}.{source}") for key in keys}
        if any(value < 0 for value in noise[source].values()):
            raise ValueError(f"{where}.{source}: a negative noise figure")
    stages = noise["ring"]["stages"]
    if stages < 2 or stages != int(stages):
        raise ValueError(f"noise.ring.stages: {stages!r} is not a stage count")
    noise["ring"]["stages"] = int(stages)
    for key in ("frequency_hz", "qmax_c"):
        if noise["ring"][key] <= 0:
            raise ValueError(f"noise.ring.{key}: not positive")
    return noise


class Corner:
    def __init__(self, data, noise=True):
        """NOISE False leaves the noise block unread, for a bench that measures the loop but not its noise."""
        version = _field(data, "format", "file")
        if isinstance(version, bool) or version != 1:
            raise ValueError(f"format {version!r} is not 1")
        self.name = _field(data, "corner", "file")
        if self.name not in ("tt", "ss", "ff"):
            raise ValueError(f"corner {self.name!r} is not tt, ss or ff")
        self.run = _field(data, "run", "file")
        if not isinstance(self.run, str) or not self.run.strip():
            raise ValueError("run: names no run")
        self.source = _field(data, "source", "file")
        if self.source not in ("schematic", "extracted"):
            raise ValueError(f"source {self.source!r} is not schematic or extracted")
        self.vdd = _number(data, "vdd", "file", positive=True)
        self.vcml = _number(data, "vcml", "file", positive=True)
        self.temp_c = _number(data, "temp_c", "file")
        self.ref_period = _number(data, "ref_period_s", "file", positive=True)

        ring = _field(data, "ring", "file")
        self._rings = {}
        self._load_bands(_field(ring, "bands_hz", "ring"))
        self.dac_curves = {}
        for index, entry in enumerate(_field(ring, "dac_curves", "ring")):
            where = f"ring.dac_curves[{index}]"
            band = _band(_field(entry, "band", where), where)
            codes, hz = _points(_field(entry, "points", where), where, minimum=3)
            if codes[0] < 0 or codes[-1] > DAC_TOP:
                raise ValueError(f"{where}: a code outside 0..{DAC_TOP}")
            self.dac_curves[band] = _rising(codes, hz, where)
        self.fine_curves = {}
        for index, entry in enumerate(_field(ring, "fine_curves", "ring")):
            where = f"ring.fine_curves[{index}]"
            band = _band(_field(entry, "band", where), where)
            _number(entry, "dac", where)
            volts, hz = _points(_field(entry, "points", where), where, minimum=3)
            if not (volts[0] < 0 < volts[-1]) or 0.0 not in volts:
                raise ValueError(f"{where}: offsets must include 0 and both signs")
            self.fine_curves[band] = _rising(volts, hz, where)
        if not self.dac_curves or not self.fine_curves:
            raise ValueError("ring: needs a DAC curve and a fine curve")
        self.pushing_vcml = _number(ring, "pushing_vcml_hz_per_v", "ring")
        self.temperature_drift = _drift(_field(ring, "temperature_drift", "ring"))

        pump = _field(data, "pump", "file")
        trims, volts = _points(_field(pump, "ip_r_v", "pump"), "pump.ip_r_v")
        if trims[0] < 1 or trims[-1] > TRIM_TOP or np.any(np.diff(volts) <= 0) or volts[0] <= 0:
            raise ValueError("pump.ip_r_v: trims must lie in 1..31 and Ip*R must rise with them")
        self._trims = np.concatenate([[0.0], trims])
        self._ip_r = np.concatenate([[0.0], volts])
        self.r_ohm = _number(pump, "r_ohm", "pump", positive=True)
        self.ripple_pole = _number(pump, "ripple_pole_hz", "pump", positive=True)
        self.pump_offset = _number(pump, "offset_v", "pump", nullable=True)

        errors, codes = _points(_field(_field(data, "tdc", "file"), "probes", "tdc"), "tdc.probes", minimum=3)
        if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > CODE_TOP:
            raise ValueError("tdc.probes: a code is not an integer in 0..15")
        if np.any(np.diff(codes) < 0):
            raise ValueError("tdc.probes: the code falls as the error rises")
        self._probe_errors, self._probe_codes = errors, codes
        self._fit_tdc()

        dac = _field(data, "dac", "file")
        self.dac_tau = _number(dac, "tau_s", "dac", positive=True)
        self.dac_lsb_a = _number(dac, "lsb_a", "dac", positive=True)
        self.bias_start = _number(_field(data, "bias", "file"), "start_s", "bias", positive=True)
        self.noise = _noise(_field(data, "noise", "file")) if noise else None

    @classmethod
    def load(cls, path, noise=True):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: {error}") from error
        return cls(data, noise)

    def _load_bands(self, bands):
        if not isinstance(bands, list) or len(bands) != BANDS:
            raise ValueError(f"ring.bands_hz: needs {BANDS} entries")
        measured = []
        for band, value in enumerate(bands):
            if value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"ring.bands_hz[{band}]: {value!r} is not a frequency")
            measured.append((band, float(value)))
        if not measured:
            raise ValueError("ring.bands_hz: no measured band")
        index, hz = np.array(measured).T
        if len(measured) == 1:
            # a bench that measured one band can use that band alone
            self.measured_bands = index.astype(int)
            self.bands_hz = np.full(BANDS, np.nan)
            self.bands_hz[int(index[0])] = hz[0]
            return
        if np.any(np.diff(hz) <= 0):
            raise ValueError("ring.bands_hz: frequency does not rise with the band")
        self.measured_bands = index.astype(int)

        # geometric between measured bands, and along the two nearest at either end
        log_hz = np.log(hz)
        everywhere = np.arange(BANDS)
        inside = np.interp(everywhere, index, log_hz)
        low = log_hz[0] + (everywhere - index[0]) * (log_hz[1] - log_hz[0]) / (index[1] - index[0])
        high = log_hz[-1] + (everywhere - index[-1]) * (log_hz[-1] - log_hz[-2]) / (index[-1] - index[-2])
        self.bands_hz = np.exp(np.where(everywhere < index[0], low, np.where(everywhere > index[-1], high, inside)))

    def _nearest(self, curves, band):
        return curves[min(curves, key=lambda measured: (abs(measured - band), measured))]

    def _check_band(self, band):
        if not 0 <= int(band) < BANDS or int(band) != band:
            raise ValueError(f"band {band!r} is not 0..{BANDS - 1}")
        return int(band)

    def _ring(self, band):
        """DAC and fine curves that serve BAND, and the scale that puts the band at its frequency."""
        band = self._check_band(band)
        if not np.isfinite(self.bands_hz[band]):
            raise ValueError(f"band {band} was not measured, and one measured band gives no other")
        if band not in self._rings:
            shape = self._nearest(self.dac_curves, band)
            fine_shape = self._nearest(self.fine_curves, band)
            scale = self.bands_hz[band] / float(shape(DAC_MIDDLE)) / float(fine_shape(0.0))
            self._rings[band] = (shape, fine_shape, scale)
        return self._rings[band]

    def frequency(self, band, dac, fine=0.0):
        shape, fine_shape, scale = self._ring(band)
        hz = scale * shape(dac) * fine_shape(fine)
        return float(hz) if np.ndim(hz) == 0 else hz

    def k_fine(self, band, dac):
        fine_shape = self._nearest(self.fine_curves, self._check_band(band))
        return float(self.frequency(band, dac) * fine_shape.derivative(0.0) / fine_shape(0.0))

    def k_dac(self, band, dac):
        band = self._check_band(band)
        shape = self._nearest(self.dac_curves, band)
        return float(self.bands_hz[band] * shape.derivative(dac) / shape(DAC_MIDDLE))

    def ip_r(self, trim):
        if not 0 <= trim <= TRIM_TOP:
            raise ValueError(f"trim {trim!r} is not 0..{TRIM_TOP}")
        if trim <= self._trims[-1]:
            return float(np.interp(trim, self._trims, self._ip_r))
        slope = (self._ip_r[-1] - self._ip_r[-2]) / (self._trims[-1] - self._trims[-2])
        return float(self._ip_r[-1] + slope * (trim - self._trims[-1]))

    def _fit_tdc(self):
        """The loop bench's line and odd cubic through the probes. The cubic must rise over the probes,
        and beyond them it runs on along its end slopes."""
        errors, codes = self._probe_errors, self._probe_codes
        self._tdc_line = code_transfer(errors, codes)
        self._tdc_curve = code_curve(errors, codes)
        zero, slope, cubic = self._tdc_curve
        ends = np.array([errors[0], errors[-1]])
        if slope <= 0 or np.any(slope + 3 * cubic * ends ** 2 <= 0):
            raise ValueError("tdc.probes: the curve through the probes does not rise over them")
        self._tdc_ends = ends
        self._tdc_gain = self._curve_slope(self.lock_error())

    def _curve(self, error):
        zero, slope, cubic = self._tdc_curve
        return zero + slope * error + cubic * error ** 3

    def _curve_slope(self, error):
        _, slope, cubic = self._tdc_curve
        return slope + 3 * cubic * error ** 2

    def code(self, error):
        if not math.isfinite(error):
            raise ValueError(f"phase error {error!r} is not finite")
        low, high = self._tdc_ends
        end = min(max(error, low), high)
        level = self._curve(end) + self._curve_slope(end) * (error - end)
        return int(min(max(math.floor(level + 0.5), 0), CODE_TOP))

    def tdc_gain(self):
        """Slope of the curve where the line through the probes crosses 7.5, in codes per second."""
        return self._tdc_gain

    def lock_error(self):
        """Phase error at which the line through the probes crosses 7.5, where the accumulator rests."""
        zero, slope = self._tdc_line
        return (CODE_TOP / 2 - zero) / slope
