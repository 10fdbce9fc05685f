"""Phase error, lock and power of a closed-loop transient."""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, names.index(name.lower())] for name in ["time", *columns]}


def rising_edges(time, voltage, threshold):
    """Times at which VOLTAGE rises through THRESHOLD, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage differ in length or hold under two points")
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, period):
    """fb edge time less ref edge time for every ref edge, NaN where no fb edge lies within half a period.

    Positive means that ref leads, which drives the code up."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasurementError("the reference period must be positive")
    errors = np.full(ref_edges.size, np.nan)
    if fb_edges.size == 0:
        return errors
    for cycle, edge in enumerate(ref_edges):
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors[cycle] = nearest - edge
    return errors


def cycle_counts(ring_edges, fb_edges):
    """Ring rising edges in each interval [fb_k, fb_k+1)."""
    ring_edges = np.asarray(ring_edges)
    return [int(np.count_nonzero((ring_edges >= start) & (ring_edges < stop)))
            for start, stop in zip(fb_edges[:-1], fb_edges[1:])]


def sample_bits(time, bits, instants, threshold):
    """Unsigned value of a bus (most significant bit first) at each instant."""
    values = np.zeros(len(instants), dtype=int)
    for bit in bits:
        level = np.interp(instants, time, bit)
        values = 2 * values + (level > threshold).astype(int)
    return values


def lock_verdict(errors, dac_codes, window=20, phase_limit=25e-12, dac_limit=2):
    """1 when the last WINDOW cycles hold the phase error within the limit and the DAC code within DAC_LIMIT LSB."""
    errors = np.asarray(errors, dtype=float)
    dac_codes = np.asarray(dac_codes)
    if errors.size < window or dac_codes.size < window:
        raise MeasurementError(f"lock needs {window} cycles, the run has {min(errors.size, dac_codes.size)}")
    tail = errors[-window:]
    if np.any(np.isnan(tail)):
        return 0
    codes = dac_codes[-window:]
    return int(np.all(np.abs(tail) <= phase_limit) and codes.max() - codes.min() <= dac_limit)


def accumulate(codes, before, preset, gain, preset_fraction=0, fraction=10):
    """DAC codes that the logic gives for the SAR CODES, and its accumulator after the last of them.

    The accumulator registers each cycle's SAR code at the next ref edge, and BEFORE at the first one.
    It starts from the preset with PRESET_FRACTION (eight bits) below it, and saturates at the DAC's
    ends. A first-order delta-sigma, cleared at the preset, adds the fraction's carry to the DAC code."""
    if not 0 <= int(preset_fraction) <= 255:
        raise MeasurementError(f"a preset fraction of {preset_fraction} is not eight bits")
    accumulator = (int(preset) << fraction) + (int(preset_fraction) << (fraction - 8))
    residue = 0
    mask = (1 << fraction) - 1
    expected = []
    for code in [before, *codes[:-1]]:
        accumulator = min(max(accumulator + (2 * int(code) - 15) * int(gain), 0), (1024 << fraction) - 1)
        residue += accumulator & mask
        expected.append(min(1023, (accumulator >> fraction) + (residue >> fraction)))
        residue &= mask
    if codes:
        accumulator = min(max(accumulator + (2 * int(codes[-1]) - 15) * int(gain), 0), (1024 << fraction) - 1)
    return np.array(expected, dtype=int), accumulator


def integral_errors(dac_codes, codes, before, preset, gain, preset_fraction=0):
    """Cycles whose DAC code differs from the one that the accumulated (2*code - 15)*gain gives."""
    dac_codes = np.asarray(dac_codes)
    codes = [int(code) for code in codes]
    if dac_codes.size != len(codes) or dac_codes.size == 0:
        raise MeasurementError(f"{dac_codes.size} DAC codes for {len(codes)} SAR codes")
    expected, _ = accumulate(codes, before, preset, gain, preset_fraction)
    return int(np.count_nonzero(dac_codes != expected))


def first_move(dac_codes, preset):
    """Sign of the DAC code's first step away from the preset, 0 where it never moves."""
    moved = np.nonzero(np.asarray(dac_codes) != preset)[0]
    return 0 if moved.size == 0 else int(np.sign(dac_codes[moved[0]] - preset))


def average_power(time, supplies, start, stop):
    """Mean power drawn from the supplies over [START, STOP].

    SUPPLIES is a list of (voltage, current) pairs, current as ngspice gives a source's branch,
    so a supply that delivers power shows a negative current."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:g} to {stop:g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    total = np.zeros_like(grid)
    for voltage, current in supplies:
        total -= voltage * np.interp(grid, time, current)
    return np.trapezoid(total, grid) / (stop - start)


def unsaturated_probes(errors, codes, full_scale, top):
    """Probe errors and codes as arrays, and which lie within FULL_SCALE with a code inside 1..TOP - 1."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.size != codes.size:
        raise MeasurementError(f"{errors.size} probe errors for {codes.size} codes")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise MeasurementError("a probe error or code is not finite")
    inside = (np.abs(errors) <= full_scale) & (codes > 0) & (codes < top)
    return errors, codes, inside


def code_transfer(errors, codes, full_scale=200e-12, top=15):
    """Least-squares line code = zero + slope * error over the probes within FULL_SCALE whose code lies
    inside 1..TOP - 1, as (zero, slope) with the slope in codes per second. A saturated code would
    flatten the line."""
    errors, codes, inside = unsaturated_probes(errors, codes, full_scale, top)
    if np.unique(errors[inside]).size < 2:
        raise MeasurementError("the code transfer needs two unsaturated probes within full scale")
    slope, zero = np.polyfit(errors[inside], codes[inside], 1)
    return float(zero), float(slope)


def code_curve(errors, codes, full_scale=200e-12, top=15):
    """Least-squares odd curve code = zero + slope * error + cubic * error**3 over the same probes as
    code_transfer, as (zero, slope, cubic). The TVC's gain falls toward full scale, and a line through
    the probes reads more than a code low between them."""
    errors, codes, inside = unsaturated_probes(errors, codes, full_scale, top)
    if np.unique(errors[inside]).size < 3:
        raise MeasurementError("the code curve needs three unsaturated probes within full scale")
    scale = full_scale
    x = errors[inside] / scale
    basis = np.stack([np.ones_like(x), x, x ** 3], axis=1)
    (zero, slope, cubic), *_ = np.linalg.lstsq(basis, codes[inside], rcond=None)
    return float(zero), float(slope / scale), float(cubic / scale ** 3)


def code_errors(errors, codes, transfer, threshold=50e-12, tolerance=1, top=15):
    """Cycles whose SAR code lies more than TOLERANCE from the code that TRANSFER (a line, or the odd
    curve of code_curve) predicts, held to
    0..TOP, among the cycles beyond THRESHOLD of phase error and the first. The TVC holds its reset
    through the first cycle after a stopped reference, so that cycle's code is judged against a zero
    input. A transfer whose code falls with the error predicts nothing, so then every judged cycle
    counts, and so does a cycle with no phase error."""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if errors.size != codes.size or errors.size == 0:
        raise MeasurementError(f"{errors.size} phase errors for {codes.size} codes")
    zero, slope, cubic = (*transfer, 0.0) if len(transfer) == 2 else transfer
    missing = np.isnan(errors)
    inputs = np.where(missing, 0.0, errors)
    inputs[0] = 0.0
    judged = np.abs(inputs) > threshold
    judged[0] = True
    if slope <= 0:
        return int(np.count_nonzero(judged | missing))
    predicted = np.clip(np.round(zero + slope * inputs + cubic * inputs ** 3), 0, top)
    wrong = judged & (np.abs(codes - predicted) > tolerance)
    return int(np.count_nonzero(wrong | missing))


def slope(values):
    """Least-squares slope of VALUES against their index, per index."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"a slope needs two or more finite values, not {values.size}")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def step_decays(errors, start, step):
    """1 when the phase error from cycle START on keeps the sign of STEP and ends smaller in magnitude
    than it was at START."""
    after = np.asarray(errors, dtype=float)[start:]
    if after.size < 2:
        raise MeasurementError(f"the step at cycle {start} leaves {after.size} cycles")
    if np.any(np.isnan(after)):
        return 0
    return int(np.all(np.sign(after) == np.sign(step)) and abs(after[-1]) < abs(after[0]))


def step_mismatches(errors, codes, reference_errors, reference_codes, start, error_limit, code_limit=1):
    """Cycles from START on where a run's phase error differs from the reference run's by more than
    ERROR_LIMIT, or its SAR code by more than CODE_LIMIT."""
    arrays = [np.asarray(values, dtype=float) for values in (errors, codes, reference_errors, reference_codes)]
    if len({array.size for array in arrays}) != 1 or arrays[0].size <= start:
        raise MeasurementError("the run and its reference differ in length or end before the step")
    errors, codes, reference_errors, reference_codes = (array[start:] for array in arrays)
    apart = np.abs(errors - reference_errors)
    wrong = np.isnan(apart) | (apart > error_limit) | (np.abs(codes - reference_codes) > code_limit)
    return int(np.count_nonzero(wrong))


def step_error_pct(errors, model_errors, start, step):
    """Largest difference between a run's phase error and the model's over the cycles from START on,
    in percent of the STEP."""
    errors, model_errors = (np.asarray(values, dtype=float) for values in (errors, model_errors))
    if errors.size != model_errors.size or errors.size <= start:
        raise MeasurementError("the run and the model differ in length or end before the step")
    if step == 0:
        raise MeasurementError("a step of zero gives no scale")
    apart = np.abs(errors[start:] - model_errors[start:])
    if not np.all(np.isfinite(apart)):
        raise MeasurementError("the run or the model holds an error that is not finite after the step")
    return float(100 * apart.max() / abs(step))


def rise_time(time, voltage, low, high, after):
    """Time from VOLTAGE's first rise through LOW after AFTER to its next rise through HIGH."""
    start = rising_edges(time, voltage, low)
    start = start[start > after]
    if start.size == 0:
        raise MeasurementError(f"no rise through {low:g} after {after:g} s")
    end = rising_edges(time, voltage, high)
    end = end[end > start[0]]
    if end.size == 0:
        raise MeasurementError(f"no rise through {high:g} after {start[0]:g} s")
    return float(end[0] - start[0])


def recovery_step(time, voltage, begin, end, slices=8, floor=2e-6):
    """Step of a node from its operating point, the value at time zero, as the exponential recovery
    toward that point that is fitted to the mean deviation in SLICES equal slices from BEGIN to END
    gives it at time zero. Where no slice mean is FLOOR away from the operating point there is no step
    to resolve, and the step is zero."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size or not np.all(np.isfinite(voltage)):
        raise MeasurementError("the recovery needs a finite waveform")
    if time[0] != 0.0:
        raise MeasurementError(f"the waveform starts at {time[0]:g} s, not at the operating point")
    if not 0 < begin < end <= time[-1]:
        raise MeasurementError(f"no recovery window from {begin:g} to {end:g} s in a run of {time[-1]:g} s")
    bounds = np.linspace(begin, end, slices + 1)
    centres, means = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 3:
            raise MeasurementError(f"the slice from {start:g} to {stop:g} s holds too few points")
        centres.append(np.mean(time[inside]))
        means.append(np.mean(voltage[inside]) - voltage[0])
    means = np.array(means)
    if np.all(np.abs(means) < floor):
        return 0.0
    sign = np.sign(means[0])
    if np.any(np.sign(means) != sign) or np.any(np.abs(means) < floor):
        raise MeasurementError("the node crosses its operating point in the recovery window")
    rate, intercept = np.polyfit(centres, np.log(np.abs(means)), 1)
    if rate >= 0:
        raise MeasurementError("the node moves away from its operating point instead of recovering")
    return float(sign * np.exp(intercept))
