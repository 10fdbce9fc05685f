"""Figures of the logic bench: settling of the ring against its target, the calibration's gains
against the plant's own, and the records that the cocotb testbench and the reset test leave."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.linear import CROSSOVER_HZ as FC, ZERO_RATIO  # noqa: E402
TDC_LSB = 25e-12
RING_WINDOW = 64
PPM_LIMIT = 100e-6


class MeasurementError(Exception):
    pass


def window_frequency_errors(errors, period, window=RING_WINDOW):
    """Mean fractional frequency error of the ring over each WINDOW reference periods, from the
    phase errors (fb later than ref positive) at the window's ends. A ring fast by x moves fb
    earlier by x*PERIOD every period."""
    errors = np.asarray(errors, dtype=float)
    if window < 1 or period <= 0:
        raise MeasurementError(f"window {window} and period {period} must be positive")
    if errors.size <= window:
        return np.array([])
    return -(errors[window:] - errors[:-window]) / (window * period)


def settle_index(errors, period, limit=PPM_LIMIT, window=RING_WINDOW):
    """First index from which every window of mean frequency ends within LIMIT of the target,
    None where the last window misses it or no window is complete. A window with an unknown
    phase error misses."""
    deviation = window_frequency_errors(errors, period, window)
    if deviation.size == 0:
        return None
    bad = ~(np.abs(deviation) <= limit)
    if bad[-1]:
        return None
    misses = np.nonzero(bad)[0]
    return int(window if misses.size == 0 else misses[-1] + 1 + window)


def first_index(flags):
    """Index of the first true flag, None where there is none."""
    hits = np.nonzero(np.asarray(flags, dtype=bool))[0]
    return int(hits[0]) if hits.size else None


def ideal_trim(ip_r, k_fine, m, trims=np.linspace(0.0, 31.0, 3101)):
    """Trim code, continuous, at which IP_R(trim)*K_FINE gives 2*pi*fc*2M."""
    target = 2 * math.pi * FC * 2 * m / k_fine
    levels = np.array([ip_r(trim) for trim in trims])
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("Ip*R does not rise with the trim code")
    if not levels[0] <= target <= levels[-1]:
        raise MeasurementError(f"no trim code gives {target * 1e3:.2f} mV of Ip*R")
    return float(np.interp(target, levels, trims))


def trim_excess(trim, ideal):
    """Error of an integer TRIM against the IDEAL continuous code, beyond half a step, as a fraction."""
    if ideal <= 0:
        raise MeasurementError(f"ideal trim {ideal} is not positive")
    return max(0.0, abs(trim - ideal) - 0.5) / ideal


def ideal_gain(k_dac, m):
    """Accumulator gain, continuous, for K_DAC Hz per DAC LSB at M."""
    if k_dac <= 0:
        raise MeasurementError(f"K_dac of {k_dac} Hz is not positive")
    return 1024 * (2 * math.pi * FC) ** 2 * 2 * m * TDC_LSB / (2 * ZERO_RATIO * k_dac)


def peaks_around(errors, events, before=8, after=200):
    """Largest absolute phase error from BEFORE periods ahead of each event index to AFTER past it,
    infinite where a phase error in that span is unknown."""
    errors = np.asarray(errors, dtype=float)
    peaks = []
    for event in events:
        span = errors[max(0, event - before):event + after]
        peaks.append(float(np.max(np.abs(span))) if span.size and np.all(np.isfinite(span)) else math.inf)
    return peaks


def changes(values):
    """Indices at which VALUES differs from the value before it."""
    values = np.asarray(values)
    return [int(index) + 1 for index in np.nonzero(values[1:] != values[:-1])[0]]


def read_results(path, cases):
    """Records of the cocotb testbench, one JSON object a line with case, passed, checks and figures,
    for every one of CASES."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no results file {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if (not isinstance(record, dict) or not isinstance(record.get("case"), str)
                or not isinstance(record.get("passed"), bool) or not isinstance(record.get("checks"), dict)
                or not isinstance(record.get("figures"), dict)):
            raise MeasurementError(f"{path}:{number}: not a case record")
        if any(not isinstance(value, bool) for value in record["checks"].values()):
            raise MeasurementError(f"{path}:{number}: a check that is not true or false")
        if record["passed"] != (bool(record["checks"]) and all(record["checks"].values())):
            raise MeasurementError(f"{path}:{number}: passed disagrees with the checks")
        if record["case"] in records:
            raise MeasurementError(f"{path}:{number}: case {record['case']} twice")
        records[record["case"]] = record
    missing = [case for case in cases if case not in records]
    if missing:
        raise MeasurementError(f"{path}: no record of " + ", ".join(missing))
    return records


def read_reset(text):
    """Unknown output bits that the reset test prints, with their names."""
    counts = re.findall(r"^reset_unknowns = (\S+)$", text, re.MULTILINE)
    if len(counts) != 1 or not counts[0].isdigit():
        raise MeasurementError("the reset test printed no single reset_unknowns count")
    if not re.search(r"^reset test done$", text, re.MULTILINE):
        raise MeasurementError("the reset test did not finish")
    names = re.findall(r"^unknown (\S+)$", text, re.MULTILINE)
    if len(names) != int(counts[0]):
        raise MeasurementError(f"the reset test counts {counts[0]} unknown bits and names {len(names)}")
    return int(counts[0]), names
