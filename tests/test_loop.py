import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import loop_measure as measure  # noqa: E402

PERIOD = 8e-9
VDD = 1.2
SETTINGS = {"vdd": VDD, "vcml": 2.5}

# line through tdc_code at the bench's probes, the two saturated ones left out
TRANSFER = (7.6, 1380 / 36000 / 1e-12)


def tdc_code(error):
    return int(np.clip(8 + np.floor(error / loop.TDC_LSB), 0, 15))


def square(time, edges, width=4e-9, rise=50e-12):
    """A clock of VDD swing whose rising edges cross VDD/2 at EDGES."""
    voltage = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - width) / rise + 0.5, 0, 1)
        voltage += VDD * (up - down)
    return voltage


def test_rising_edges_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    voltage = square(time, [2e-9, 7.5e-9], width=1e-9)
    edges = measure.rising_edges(time, voltage, VDD / 2)
    assert edges == pytest.approx([2e-9, 7.5e-9], abs=1e-14)


def test_phase_error_sign_follows_edge_order():
    ref = np.arange(5) * PERIOD + 1e-9
    late = measure.phase_errors(ref, ref + 40e-12, PERIOD)
    early = measure.phase_errors(ref, ref - 40e-12, PERIOD)
    assert late == pytest.approx([40e-12] * 5)
    assert early == pytest.approx([-40e-12] * 5)


def test_phase_error_missing_fb_edge():
    ref = np.arange(4) * PERIOD
    errors = measure.phase_errors(ref, np.array([0.0, PERIOD + 5e-12, 3 * PERIOD]), PERIOD)
    assert np.isnan(errors[2])
    assert errors[1] == pytest.approx(5e-12)
    assert np.all(np.isnan(measure.phase_errors(ref, np.array([]), PERIOD)))


def test_lock_verdict():
    errors = np.full(30, 10e-12)
    codes = np.full(30, 500)
    assert measure.lock_verdict(errors, codes) == 1
    for index in (9, -20, -1):
        bad = errors.copy()
        bad[index] = -26e-12
        assert measure.lock_verdict(bad, codes) == (1 if index == 9 else 0)
    for spread in ([500, 503], [503, 500]):
        drift = codes.copy()
        drift[-20], drift[-1] = spread
        assert measure.lock_verdict(errors, drift) == 0
    wobble = codes.copy()
    wobble[-5] = 502
    assert measure.lock_verdict(errors, wobble) == 1
    gap = errors.copy()
    gap[-3] = np.nan
    assert measure.lock_verdict(gap, codes) == 0
    with pytest.raises(measure.MeasurementError):
        measure.lock_verdict(errors[:10], codes[:10])


def test_average_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    vdd_current = np.where(time < 5e-9, -20e-3, -10e-3)
    vcml_current = np.full_like(time, -4e-3)
    power = measure.average_power(time, [(1.2, vdd_current), (2.5, vcml_current)], 6e-9, 10e-9)
    assert power == pytest.approx(1.2 * 10e-3 + 2.5 * 4e-3, rel=1e-6)
    both = measure.average_power(time, [(1.2, vdd_current)], 0, 10e-9)
    assert both == pytest.approx(1.2 * 15e-3, rel=1e-2)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, [(1.2, vdd_current)], 5e-9, 11e-9)


def test_sample_bits_order():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, VDD if bit in (9, 0) else 0.0) for bit in range(9, -1, -1)]
    assert list(measure.sample_bits(time, bits, [0.5], VDD / 2)) == [513]


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    write_table(good, ["time", "ref", "fb"], [[0, 1e-9, 2e-9], [0, 1, 0], [1, 0, 1]])
    data = measure.read_table(good, ["ref", "fb"])
    assert list(data["fb"]) == [1, 0, 1]

    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["ref"])
    with pytest.raises(measure.MeasurementError):
        measure.read_table(good, ["ref", "vfine"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time ref fb\n0 0 1\n1e-9 x 0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(garbled, ["ref", "fb"])
    short = tmp_path / "short.txt"
    short.write_text("time ref fb\n0 0 1\n1e-9 1\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(short, ["ref", "fb"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(empty, ["ref"])


def bus_levels(time, ref, values, width, first=0, delay=0.2e-9):
    """Bit levels of a bus that takes each cycle's value DELAY after its ref edge, and FIRST before."""
    levels = np.zeros((width, time.size))
    for start, value in [(-np.inf, first), *zip(np.asarray(ref) + delay, values)]:
        window = time >= start
        for bit in range(width):
            levels[bit, window] = VDD * ((int(value) >> bit) & 1)
    return levels


def synthetic_run(errors, dac_codes, vdd_current=-10e-3, vcml_current=-8e-3, ring_cycles=28,
                  codes=None, before=8, ref=None):
    cycles = len(errors)
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * 800 + 1)
    ref = PERIOD / 2 + np.arange(cycles) * PERIOD if ref is None else np.asarray(ref, dtype=float)
    data = {"time": time, "ref": square(time, ref), "fb": square(time, ref + np.asarray(errors))}
    # ring edges half a ring period away from every ref edge
    ring = 0.2 * np.sin(2 * np.pi * ring_cycles / PERIOD * (time - PERIOD / 2 - PERIOD / ring_cycles / 2))
    data["outp"], data["outn"] = ring, -ring
    for bit, level in enumerate(bus_levels(time, ref, dac_codes, 10)):
        data[f"dac{bit}"] = level
    # the SAR's code settles half a period after its ref edge
    codes = [8] * cycles if codes is None else codes
    for bit, level in enumerate(bus_levels(time, ref, codes, 4, before, PERIOD / 2)):
        data[f"code{bit}"] = level
    data["vvdd#branch"] = np.full_like(time, vdd_current)
    data["vvcml#branch"] = np.full_like(time, vcml_current)
    return data, ref


def converted(errors):
    """SAR codes of a run started from a stopped ref, whose TVC holds its reset through the first cycle."""
    return [tdc_code(0.0)] + [tdc_code(error) for error in errors[1:]]


def test_loop_figures_known_answer():
    errors = np.concatenate([np.linspace(100e-12, 0, 30), np.full(20, -12e-12)])
    dac = [600 + (cycle % 2) for cycle in range(50)]
    codes = converted(errors)
    data, ref = synthetic_run(errors, dac, codes=codes)
    result = loop.loop_figures(data, SETTINGS, ref[0], 50, TRANSFER)
    assert result["errors"] == pytest.approx(errors, abs=0.05e-12)
    assert list(result["dac"]) == dac
    assert list(result["code"]) == codes
    assert result["locked"] == 1
    assert result["power"] == pytest.approx(1.2 * 10e-3 + 2.5 * 8e-3, rel=1e-6)
    assert (result["count_errors"], result["code_errors"]) == (0, 0)

    # a SAR held at mid-scale misses the 14 cycles beyond 50 ps after the TVC's reset cycle
    data, ref = synthetic_run(errors, dac)
    result = loop.loop_figures(data, SETTINGS, ref[0], 50, TRANSFER)
    assert (result["code_errors"], result["locked"]) == (14, 0)


def test_loop_figures_wrong_divider_count():
    data, ref = synthetic_run(np.full(30, 5e-12), [600] * 30, ring_cycles=27)
    result = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER)
    assert (result["count_errors"], result["code_errors"]) == (29, 0)


def test_loop_figures_unlocked_and_short():
    errors = np.concatenate([np.full(45, 5e-12), np.full(5, 30e-12)])
    data, ref = synthetic_run(errors, [600] * 50)
    assert loop.loop_figures(data, SETTINGS, ref[0], 50, TRANSFER)["locked"] == 0
    with pytest.raises(measure.MeasurementError):
        loop.loop_figures(data, SETTINGS, ref[0], 60, TRANSFER)


def test_target_levels():
    levels = loop.target_levels({"band": 10, "dac": 513, "mode": 1, "trim": 8, "m": 13})
    assert [levels[f"band{bit}"] for bit in range(3, -1, -1)] == [1, 0, 1, 0]
    assert [levels[f"dac{bit}"] for bit in range(9, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert (levels["cp_mode1"], levels["cp_mode0"]) == (0, 1)
    assert [levels[f"cp_trim{bit}"] for bit in range(4, -1, -1)] == [0, 1, 0, 0, 0]
    assert [levels["p2"], levels["p1"], levels["p0"], levels["s"]] == [1, 1, 0, 1]
    assert (levels["meas_en"], levels["div_rst"]) == (0, 1)
    assert set(levels) == set(loop.LOGIC_OUTPUTS)


def aligned_run(ring_hz, first_fb, ref_edge=None, stop=16e-9):
    time = np.linspace(0, stop, 32001)
    ring = np.sin(2 * np.pi * ring_hz * (time - 1e-9))
    ref = np.zeros_like(time) if ref_edge is None else square(time, [ref_edge])
    # vfine steps down once the probe's dn pulse starts, so the value at the fb edge must be read there
    vfine = np.where(time < first_fb + 50e-12, 0.4998, 0.45)
    return {"time": time, "ref": ref, "fb": square(time, [first_fb], width=2e-9),
            "outp": 0.2 * ring, "outn": -0.2 * ring, "vfine": vfine}


def test_aligned_timing_known_answer():
    probe = 14.6e-9
    timing = loop.aligned_timing(aligned_run(3.5e9, 14.2e-9, probe + 60e-12), VDD, probe)
    assert timing["first"] == pytest.approx(14.2e-9, abs=1e-13)
    assert timing["frequency"] == pytest.approx(3.5e9, rel=1e-4)
    assert timing["vfine"] == pytest.approx(0.4998, abs=1e-6)
    assert timing["driver"] == pytest.approx(60e-12, abs=0.5e-12)
    # the square clock ramps through VDD in 50 ps, so 20 to 80% takes 30 ps
    assert timing["rise"] == pytest.approx(30e-12, abs=0.5e-12)
    slow = loop.aligned_timing(aligned_run(1.75e9, 10.1e-9, 10.5e-9 + 85e-12), VDD, 10.5e-9)
    assert slow["first"] == pytest.approx(10.1e-9, abs=1e-13)
    assert slow["frequency"] == pytest.approx(1.75e9, rel=1e-4)
    assert slow["driver"] == pytest.approx(85e-12, abs=0.5e-12)
    held = loop.aligned_timing(aligned_run(3.5e9, 14.2e-9), VDD)
    assert (held["first"], held["frequency"], held["vfine"]) == pytest.approx((14.2e-9, 3.5e9, 0.4998), rel=1e-4)
    assert held["driver"] is None


def test_rise_time_known_answer():
    time = np.linspace(0, 10e-9, 100001)
    slow = square(time, [2e-9, 6e-9], width=1e-9, rise=100e-12)
    assert measure.rise_time(time, slow, 0.2 * VDD, 0.8 * VDD, 0.0) == pytest.approx(60e-12, abs=0.2e-12)
    fast = square(time, [2e-9, 6e-9], width=1e-9, rise=50e-12)
    assert measure.rise_time(time, fast, 0.2 * VDD, 0.8 * VDD, 0.0) == pytest.approx(30e-12, abs=0.2e-12)
    assert measure.rise_time(time, slow, 0.2 * VDD, 0.8 * VDD, 5e-9) == pytest.approx(60e-12, abs=0.2e-12)
    with pytest.raises(measure.MeasurementError):
        measure.rise_time(time, slow, 0.2 * VDD, 0.8 * VDD, 7e-9)
    with pytest.raises(measure.MeasurementError):
        measure.rise_time(time, slow, 0.2 * VDD, 1.5 * VDD, 0.0)


def test_first_fb_after_release():
    data = aligned_run(3.5e9, 11.28e-9)
    data["fb"] = square(data["time"], [loop.RELEASE - 1e-9, 11.28e-9, 12.3e-9], width=0.2e-9)
    assert loop.first_fb(data, VDD) == pytest.approx(11.28e-9, abs=1e-13)
    data["fb"] = square(data["time"], [loop.RELEASE - 1e-9], width=0.2e-9)
    with pytest.raises(measure.MeasurementError):
        loop.first_fb(data, VDD)


def test_aligned_timing_fails_without_edges():
    before_release = aligned_run(3.5e9, loop.RELEASE - 1e-9, 14.6e-9)
    with pytest.raises(measure.MeasurementError):
        loop.aligned_timing(before_release, VDD, 14.6e-9)
    stopped = aligned_run(3.5e9, 14.2e-9, 14.66e-9)
    stopped["outp"] = np.zeros_like(stopped["time"])
    stopped["outn"] = np.zeros_like(stopped["time"])
    with pytest.raises(measure.MeasurementError):
        loop.aligned_timing(stopped, VDD, 14.6e-9)
    with pytest.raises(measure.MeasurementError):
        loop.aligned_timing(aligned_run(3.5e9, 14.2e-9), VDD, 14.6e-9)
    # a probe edge ahead of the fb edge would have pumped the ring before it
    with pytest.raises(measure.MeasurementError):
        loop.aligned_timing(aligned_run(3.5e9, 14.2e-9, 14.1e-9), VDD, 14.0e-9)


def test_cycle_counts_known_answer():
    fb = np.arange(6) * PERIOD
    ring = np.arange(5 * 28) * PERIOD / 28 + 10e-12
    assert measure.cycle_counts(ring, fb) == [28] * 5
    assert measure.cycle_counts(np.delete(ring, 40), fb) == [28, 27, 28, 28, 28]
    # an edge on an fb edge opens the interval that starts there
    assert measure.cycle_counts([PERIOD], fb) == [0, 1, 0, 0, 0]


def test_loop_figures_without_fb_edges():
    data, ref = synthetic_run(np.full(30, 5e-12), [600] * 30)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasurementError):
        loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER)


def test_loop_figures_dac_bit_stuck_high():
    errors = np.concatenate([np.linspace(60e-12, 5e-12, 10), np.full(20, 5e-12)])
    codes = converted(errors)
    stuck = accumulated(codes, 8, 600, 60) | 1
    data, ref = synthetic_run(errors, stuck, codes=codes)
    result = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER, presets={"dac": 600, "gain": 60})
    assert result["integral_errors"] == np.count_nonzero(accumulated(codes, 8, 600, 60) % 2 == 0) > 0
    assert (result["code_errors"], result["toward"], result["locked"]) == (0, 1, 0)


def test_loop_figures_first_move_away_from_the_error():
    errors = np.concatenate([np.linspace(40e-12, 5e-12, 10), np.full(20, 5e-12)])
    codes = [7] * 30
    data, ref = synthetic_run(errors, accumulated(codes, 7, 600, 60), codes=codes, before=7)
    result = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER, presets={"dac": 600, "gain": 60})
    assert (result["code_errors"], result["integral_errors"]) == (0, 0)
    assert (result["toward"], result["locked"]) == (0, 0)

    # within a TDC LSB of lock the first move may go either way
    errors = np.concatenate([np.linspace(20e-12, 5e-12, 10), np.full(20, 5e-12)])
    data, ref = synthetic_run(errors, accumulated(codes, 7, 600, 60), codes=codes, before=7)
    result = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER, presets={"dac": 600, "gain": 60})
    assert (result["toward"], result["locked"]) == (1, 1)


def test_first_edge_moves_with_the_ring():
    later = loop.first_edge(14e-9, 3.5e9, 3.5e9 / 1.01)
    earlier = loop.first_edge(14e-9, 3.5e9, 3.5e9 * 1.01)
    assert later - 14e-9 == pytest.approx((14e-9 - loop.RELEASE) * 0.01, rel=1e-9)
    assert earlier - 14e-9 == pytest.approx((14e-9 - loop.RELEASE) * (1 / 1.01 - 1), rel=1e-9)
    assert loop.first_edge(14e-9, 3.5e9, 3.5e9) == pytest.approx(14e-9, abs=1e-18)
    # a ring that runs from the start of the run gains phase before the release too
    assert loop.first_edge(14e-9, 3.5e9, 3.5e9 / 1.01, 0.0) - 14e-9 == pytest.approx(14e-9 * 0.01, rel=1e-9)
    assert loop.first_edge(14e-9, 3.5e9, 3.5e9 * 1.01, 0.0) - 14e-9 == pytest.approx(14e-9 * (1 / 1.01 - 1), rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        loop.first_edge(14e-9, 3.5e9, 0.0)


def test_phase_fit_known_answer():
    ring = {"band": 10, "dac": 146, "frequency": 3.49e9, "k_dac": 8.0e5, "k_fine": 2.3e9}
    fit = loop.phase_fit(ring, 3.4958e9, 0.4998, (14.1e-6, 96.9e-9), 13.67e-9, 62.6e-12)
    steep = fit.pop("steep")
    assert fit == {"nom": 3.4958e9, "f": 3.4958e9, "band": 10, "kdac": 8.0e5, "idac": 14.1e-6,
                   "ilsb": 96.9e-9, "kfine": 2.3e9, "vfine": 0.4998, "first": 13.67e-9,
                   "release": loop.RELEASE, "m": loop.M}

    # the steepness gives back the rise time on the phase-domain divider's own edge
    cycles = np.linspace(-0.2, 0.2, 400001)
    edge = (1 + np.tanh(steep * np.sin(np.pi * cycles / loop.M))) / 2
    times = cycles / 3.4958e9
    assert np.interp(0.8, edge, times) - np.interp(0.2, edge, times) == pytest.approx(62.6e-12, rel=1e-3)
    faster = loop.phase_fit(ring, 3.4958e9, 0.4998, (14.1e-6, 96.9e-9), 13.67e-9, 31.3e-12)["steep"]
    assert faster == pytest.approx(2 * steep, rel=1e-9)

    with pytest.raises(measure.MeasurementError):
        loop.phase_fit(ring, 3.4958e9, 0.4998, (14.1e-6, -96.9e-9), 13.67e-9, 62.6e-12)
    with pytest.raises(measure.MeasurementError):
        loop.phase_fit(dict(ring, k_fine=-2.3e9), 3.4958e9, 0.4998, (14.1e-6, 96.9e-9), 13.67e-9, 62.6e-12)
    for rise in (0.0, -10e-12, 2e-9):
        with pytest.raises(measure.MeasurementError):
            loop.phase_fit(ring, 3.4958e9, 0.4998, (14.1e-6, 96.9e-9), 13.67e-9, rise)


def test_loop_figures_short_window_and_no_ring():
    errors = np.concatenate([np.full(5, 3e-12), np.full(5, -4e-12)])
    data, ref = synthetic_run(errors, [611] * 10)
    # power steps down half way, so only the window's share counts
    data["vvdd#branch"] = np.where(data["time"] < ref[5], -30e-3, -10e-3)
    result = loop.loop_figures(data, SETTINGS, ref[0], 10, TRANSFER, window=4, ring=False)
    assert result["locked"] == 1
    assert result["power"] == pytest.approx(1.2 * 10e-3 + 2.5 * 8e-3, rel=1e-6)
    assert "count_errors" not in result
    whole = loop.loop_figures(data, SETTINGS, ref[0], 10, TRANSFER, window=10)
    assert whole["power"] == pytest.approx(1.2 * (30e-3 * 5 + 10e-3 * 4) / 9 + 2.5 * 8e-3, rel=1e-3)
    assert (whole["count_errors"], whole["code_errors"]) == (0, 0)
    with pytest.raises(measure.MeasurementError):
        loop.loop_figures(data, SETTINGS, ref[0], 10, TRANSFER, window=12)


def accumulated(codes, before, preset, gain, fraction=0):
    """DAC codes of the accumulator and its delta-sigma, computed step by step as the logic does it."""
    accumulator = preset * 1024 + fraction * 4
    residue = 0
    dac = []
    for code in [before, *codes[:-1]]:
        accumulator = min(max(accumulator + (2 * code - 15) * gain, 0), 1024 * 1024 - 1)
        carry, residue = divmod(residue + accumulator % 1024, 1024)
        dac.append(min(1023, accumulator // 1024 + carry))
    return np.array(dac)


def test_integral_errors_known_answer():
    codes = np.array([12, 12, 12, 12, 11, 11, 9, 8, 7, 8, 8, 6])
    dac = accumulated(codes, 8, 151, 14)
    # the fraction reaches 518/1024 at the fifth edge, and its carry first lifts the DAC there
    assert list(dac[:6]) == [151, 151, 151, 151, 152, 151]
    assert measure.integral_errors(dac, codes, 8, 151, 14) == 0
    # twice the gain, the opposite sign and a stuck DAC all show
    doubled = accumulated(codes, 8, 151, 28)
    assert measure.integral_errors(doubled, codes, 8, 151, 14) > 0
    flipped = accumulated(15 - codes, 7, 151, 14)
    assert measure.integral_errors(flipped, codes, 8, 151, 14) > 0
    assert measure.integral_errors(np.full(codes.size, 151), codes, 8, 151, 14) > 0
    # the accumulator stops at zero and climbs back from there
    assert measure.integral_errors([0, 3, 8, 11], [15] * 4, 0, 3, 255) == 0
    assert measure.integral_errors([0, 3, 7, 11], [15] * 4, 0, 3, 255) == 1
    assert measure.integral_errors([0, 0, 0, 0], [0, 0, 0, 0], 0, 3, 255) == 0
    # a preset half an LSB up alternates the DAC from its second edge
    assert measure.integral_errors([3, 4, 3, 4], [7] * 4, 7, 3, 0, 128) == 0
    assert measure.integral_errors([4, 3, 4, 3], [7] * 4, 7, 3, 0, 128) == 4
    assert measure.integral_errors([3, 3, 3, 3], [7] * 4, 7, 3, 0, 128) == 2
    expected, accumulator = measure.accumulate([12, 6], 8, 151, 14, 64)
    assert list(expected) == [151, 151] and accumulator == 151 * 1024 + 256 + 14 + 126 - 42
    with pytest.raises(measure.MeasurementError):
        measure.integral_errors([3, 4], [7, 7], 7, 3, 0, 256)
    with pytest.raises(measure.MeasurementError):
        measure.integral_errors(dac[:-1], codes, 8, 151, 14)
    with pytest.raises(measure.MeasurementError):
        measure.integral_errors([], [], 8, 151, 14)


def test_first_move():
    assert measure.first_move([151, 151, 152, 150], 151) == 1
    assert measure.first_move([151, 150, 152], 151) == -1
    assert measure.first_move([151, 151], 151) == 0


def test_loop_figures_dead_integral_path():
    errors = np.concatenate([np.linspace(60e-12, 5e-12, 10), np.full(20, 5e-12)])
    codes = converted(errors)
    presets = {"dac": 600, "gain": 60}
    data, ref = synthetic_run(errors, [600] * 30, codes=codes)
    plain = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER)
    assert (plain["code_errors"], plain["locked"]) == (0, 1)

    # the SAR reads 8 to 10 throughout, so a live accumulator would have moved the DAC up
    live = accumulated(codes, 8, 600, 60)
    assert live[-1] - 600 >= 2
    dead = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER, presets=presets)
    assert dead["integral_errors"] == np.count_nonzero(live != 600)
    assert dead["toward"] == 0
    assert dead["locked"] == 0

    data, ref = synthetic_run(errors, live, codes=codes)
    result = loop.loop_figures(data, SETTINGS, ref[0], 30, TRANSFER, presets=presets)
    assert (result["integral_errors"], result["toward"], result["locked"]) == (0, 1, 1)


def test_code_transfer_known_answer():
    probes = [0.0, 60e-12, -60e-12, 120e-12, -120e-12, 180e-12, -180e-12]
    codes = [tdc_code(error) for error in probes]
    assert codes == [8, 10, 5, 12, 3, 15, 0]
    zero, slope = measure.code_transfer(probes, codes)
    assert zero == pytest.approx(7.6, rel=1e-9)
    assert slope == pytest.approx(1380 / 36000 / 1e-12, rel=1e-9)

    # a mirrored converter gives the same line falling
    zero, slope = measure.code_transfer(probes, [15 - code for code in codes])
    assert (zero, slope) == pytest.approx((7.4, -1380 / 36000 / 1e-12), rel=1e-9)


def test_code_transfer_leaves_out_saturated_and_distant_probes():
    errors = [0.0, 60e-12, 120e-12, 180e-12, -180e-12, 250e-12]
    codes = [8, 10, 12, 15, 0, 14]
    assert measure.code_transfer(errors, codes) == pytest.approx((8.0, 2 / 60e-12), rel=1e-9)
    assert measure.code_transfer(errors, codes, full_scale=300e-12) != pytest.approx((8.0, 2 / 60e-12), rel=1e-3)


def test_code_transfer_too_few_or_garbled_probes():
    with pytest.raises(measure.MeasurementError):
        measure.code_transfer([0.0, 180e-12, -180e-12], [8, 15, 0])
    with pytest.raises(measure.MeasurementError):
        measure.code_transfer([60e-12, 60e-12], [10, 10])
    with pytest.raises(measure.MeasurementError):
        measure.code_transfer([0.0, 60e-12, 120e-12], [8, 10])
    with pytest.raises(measure.MeasurementError):
        measure.code_transfer([0.0, np.nan, 120e-12], [8, 10, 12])


def judged(errors, codes, line, **options):
    """code_errors on a run whose first cycle, the TVC's reset cycle, read the zero code."""
    return measure.code_errors([0.0, *errors], [8, *codes], line, **options)


def test_code_errors_tolerance_both_sides():
    line = (8.0, 0.04e12)
    assert judged([100e-12, -100e-12], [12, 4], line) == 0
    assert judged([100e-12, -100e-12], [11, 5], line) == 0
    assert judged([100e-12, -100e-12], [13, 3], line) == 0
    assert judged([100e-12, -100e-12], [14, 4], line) == 1
    assert judged([100e-12, -100e-12], [12, 2], line) == 1
    assert judged([100e-12, -100e-12], [10, 6], line) == 2


def test_code_errors_catch_a_factor_of_two_and_a_swapped_sign():
    line = (8.0, 0.04e12)
    errors = [100e-12, -100e-12]
    codes = [12, 4]
    assert judged(errors, codes, line) == 0
    assert judged(errors, codes, (8.0, 0.08e12)) == 2
    assert judged(errors, codes, (8.0, 0.02e12)) == 2
    assert judged(-np.array(errors), codes, line) == 2
    assert judged(errors, codes[::-1], line) == 2


def test_code_errors_first_cycle_reads_zero():
    line = (7.5, 0.04e12)
    # the first cycle's pulse falls in the TVC's reset, so its code is the zero code whatever the error
    assert measure.code_errors([100e-12, 95e-12], [7, 11], line) == 0
    assert measure.code_errors([-100e-12, -95e-12], [8, 4], line) == 0
    assert measure.code_errors([100e-12, 95e-12], [12, 11], line) == 1
    assert measure.code_errors([5e-12, 5e-12], [3, 8], line) == 1
    assert measure.code_errors([5e-12, 5e-12], [8, 3], line) == 0


def test_code_errors_threshold_and_clipping():
    line = (8.0, 0.04e12)
    assert judged([50e-12, -50e-12], [0, 15], line) == 0
    assert judged([51e-12, -51e-12], [0, 15], line) == 2
    assert judged([30e-12], [0], line, threshold=25e-12) == 1
    # the line held to 0..15
    assert judged([300e-12, -300e-12], [14, 1], line) == 0
    assert judged([300e-12, -300e-12], [13, 2], line) == 2


def test_code_errors_falling_transfer_and_missing_errors():
    errors = [100e-12, -100e-12, 10e-12]
    codes = [12, 4, 8]
    assert measure.code_errors(errors, codes, (8.0, -0.04e12)) == 2
    assert measure.code_errors(errors, [8, 8, 8], (8.0, 0.0)) == 2
    assert measure.code_errors([np.nan, 10e-12], [8, 8], (8.0, 0.04e12)) == 1
    assert measure.code_errors([np.nan, 100e-12], [8, 12], (8.0, -0.04e12)) == 2
    with pytest.raises(measure.MeasurementError):
        measure.code_errors(errors, codes[:2], (8.0, 0.04e12))
    with pytest.raises(measure.MeasurementError):
        measure.code_errors([], [], (8.0, 0.04e12))


def test_slope_known_answer():
    assert measure.slope([3.0, 3.5, 4.0, 4.5]) == pytest.approx(0.5, rel=1e-12)
    assert measure.slope([4.5, 4.0, 3.5, 3.0]) == pytest.approx(-0.5, rel=1e-12)
    assert measure.slope([1e-12, 0.0]) == pytest.approx(-1e-12, rel=1e-9)
    assert measure.slope([2.0, 2.0, 2.0]) == pytest.approx(0.0, abs=1e-15)
    for garbled in ([1.0], [], [1.0, np.nan, 2.0], [1.0, np.inf]):
        with pytest.raises(measure.MeasurementError):
            measure.slope(garbled)


def test_step_decays_both_signs():
    assert measure.step_decays([0, 0, 0, -100e-12, -80e-12, -60e-12], 3, -100e-12) == 1
    assert measure.step_decays([0, 0, 0, 100e-12, 80e-12, 60e-12], 3, 100e-12) == 1
    assert measure.step_decays([0, 0, 0, 100e-12, 80e-12, 60e-12], 3, -100e-12) == 0
    assert measure.step_decays([0, 0, 0, -100e-12, -80e-12, -60e-12], 3, 100e-12) == 0
    # cycles before the step do not count
    assert measure.step_decays([50e-12, 50e-12, 50e-12, -100e-12, -50e-12], 3, -100e-12) == 1


def test_step_decays_overshoot_and_growth():
    assert measure.step_decays([0, 0, 0, -100e-12, -40e-12, 10e-12, -5e-12], 3, -100e-12) == 0
    assert measure.step_decays([0, 0, 0, -100e-12, -40e-12, 0.0], 3, -100e-12) == 0
    assert measure.step_decays([0, 0, 0, -100e-12, -120e-12], 3, -100e-12) == 0
    assert measure.step_decays([0, 0, 0, -100e-12, -50e-12, -100e-12], 3, -100e-12) == 0
    assert measure.step_decays([0, 0, 0, -100e-12, np.nan, -50e-12], 3, -100e-12) == 0
    with pytest.raises(measure.MeasurementError):
        measure.step_decays([0, 0, 0, -100e-12], 3, -100e-12)


def test_step_mismatches_known_answer():
    reference = np.array([5, 5, 5, 100, 90, 80]) * 1e-12
    codes = [8, 8, 8, 12, 11, 11]
    assert measure.step_mismatches(reference, codes, reference, codes, 3, 20e-12) == 0
    # cycles before the start are not compared
    early = reference + np.array([50, 0, 0, 0, 0, 0]) * 1e-12
    assert measure.step_mismatches(early, [0, 8, 8, 12, 11, 11], reference, codes, 3, 20e-12) == 0
    for apart in (21e-12, -21e-12):
        moved = reference + np.array([0, 0, 0, 0, apart, 0])
        assert measure.step_mismatches(moved, codes, reference, codes, 3, 20e-12) == 1
        assert measure.step_mismatches(reference, codes, moved, codes, 3, 20e-12) == 1
    near = reference + np.array([0, 0, 0, 19, -19, 0]) * 1e-12
    assert measure.step_mismatches(near, codes, reference, codes, 3, 20e-12) == 0
    for shifted in ([8, 8, 8, 14, 11, 11], [8, 8, 8, 12, 9, 11]):
        assert measure.step_mismatches(reference, shifted, reference, codes, 3, 20e-12) == 1
        assert measure.step_mismatches(reference, codes, reference, shifted, 3, 20e-12) == 1
    assert measure.step_mismatches(reference, [8, 8, 8, 13, 10, 12], reference, codes, 3, 20e-12) == 0


def test_step_mismatches_missing_and_garbled():
    reference = np.array([5, 5, 5, 100, 90, 80]) * 1e-12
    codes = [8, 8, 8, 12, 11, 11]
    gap = reference.copy()
    gap[5] = np.nan
    assert measure.step_mismatches(gap, codes, reference, codes, 3, 20e-12) == 1
    assert measure.step_mismatches(reference, codes, gap, codes, 3, 20e-12) == 1
    with pytest.raises(measure.MeasurementError):
        measure.step_mismatches(reference[:5], codes[:5], reference, codes, 3, 20e-12)
    with pytest.raises(measure.MeasurementError):
        measure.step_mismatches(reference, codes[:5], reference, codes, 3, 20e-12)
    with pytest.raises(measure.MeasurementError):
        measure.step_mismatches(reference, codes, reference, codes, 6, 20e-12)


def test_reference_edges_step():
    start = 20e-9
    plain = np.array(loop.reference_edges(start, 6))
    assert plain == pytest.approx(start + np.arange(7) * PERIOD, abs=1e-18)
    for step in (loop.STEP, 40e-12):
        edges = np.array(loop.reference_edges(start, 6, step))
        assert edges.size == 7
        assert edges[:loop.STEP_CYCLE] == pytest.approx(plain[:loop.STEP_CYCLE], abs=1e-18)
        # ref comes earlier by the step, so the phase error (fb less ref) grows by it
        assert edges[loop.STEP_CYCLE:] - plain[loop.STEP_CYCLE:] == pytest.approx([-step] * 4, abs=1e-18)


def pwl_rises(source):
    """Midpoints of the rising ramps of a pwl source written by reference_wave."""
    assert source.startswith("pwl(") and source.endswith(")")
    words = source[4:-1].split()
    points = [(float(time), value) for time, value in zip(words[::2], words[1::2])]
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    return np.array([(first + second) / 2 for (first, low), (second, high) in zip(points, points[1:])
                     if low == "0" and high == "{vdd}"])


def test_reference_wave_step():
    start = 20e-9
    plain = pwl_rises(loop.reference_wave(start, 6))
    assert plain == pytest.approx(loop.reference_edges(start, 6), abs=0.01e-12)
    stepped = pwl_rises(loop.reference_wave(start, 6, loop.STEP))
    assert stepped == pytest.approx(loop.reference_edges(start, 6, loop.STEP), abs=0.01e-12)
    shift = stepped - plain
    assert shift[:loop.STEP_CYCLE] == pytest.approx([0.0] * loop.STEP_CYCLE, abs=0.01e-12)
    assert shift[loop.STEP_CYCLE:] == pytest.approx([-loop.STEP] * 4, abs=0.01e-12)
    assert loop.reference_wave(None, 6) == "0"
    assert loop.reference_wave(None, 6, loop.STEP) == "0"


def bare_loop(phase):
    """A Loop with its file names set and nothing read, enough to write a deck."""
    bench = object.__new__(loop.Loop)
    bench.settings = {"header": "header.spice", "netlist": "netlist.spice", "vdd": VDD, "vcml": 2.5}
    bench.behavioural = tuple(loop.PHASE_BLOCKS) if phase else ()
    bench.phase = phase
    bench.folder = Path("run")
    bench.stdcells = Path("run/stdcells.spice")
    bench.top = Path("run/haavi_top.spice")
    bench.divider = Path("run/divider_lock.spice")
    bench.bias_start = None
    return bench


@pytest.mark.parametrize("phase, step", [(False, loop.STEP), (True, loop.STEP), (True, 0.0), (False, 0.0)],
                         ids=["locked", "phase_step", "settling", "parked"])
def test_deck_drives_the_ref_step(phase, step):
    presets = {"band": 10, "dac": 600, "mode": 1, "trim": 8, "m": loop.M, "gain": 14, "integral": 1,
               "release": 4000}
    deck = bare_loop(phase).deck("run", presets, 20e-9, 10, "run.txt", fit={"f": 3.5e9}, step=step)
    assert f"vstimulus stimulus 0 {loop.reference_wave(20e-9, 10, step)}\n" in deck
    timestep = loop.SETTLE_STEP if phase else 1 / (loop.TARGET * loop.STEPS_PER_CYCLE)
    assert f" 0 {timestep:.6e}\n" in deck


K_DAC = 0.8e6
GAIN = 14
PRESET = 600
PRESETS = {"dac": PRESET, "gain": GAIN}


def stuck_sar(error):
    return 9


def mirrored_tvc(error):
    return 15 - tdc_code(error)


def per_cycle_loop(ref, start, sar=tdc_code, pump=0.1, lock=PRESET + 0.3):
    """Phase error, DAC code and SAR code at each ref edge of REF, and the SAR code before the first.

    The ring runs (DAC - LOCK) * K_DAC fast, and the pump pulls the next fb edge in by PUMP times the
    error, which is negative with up and down swapped."""
    before = previous = sar(0.0)
    accumulator = PRESET << 10
    residue = 0
    fb = ref[0] + start
    errors, dac, codes = [], [], []
    for edge in ref:
        errors.append(fb - edge)
        accumulator = min(max(accumulator + (2 * previous - 15) * GAIN, 0), (1 << 20) - 1)
        carry, residue = divmod(residue + (accumulator & 1023), 1024)
        dac.append(min(1023, (accumulator >> 10) + carry))
        # the TVC holds its reset through the first cycle after a stopped ref
        previous = sar(errors[-1] if len(errors) > 1 else 0.0)
        codes.append(previous)

        # vfine's swing limits the pump to 20 ps a cycle, which keeps a runaway loop within half a period
        proportional = np.clip(pump * errors[-1], -20e-12, 20e-12)
        fb += PERIOD * (1 - (dac[-1] - lock) * K_DAC / loop.TARGET) - proportional
    return np.array(errors), dac, codes, before


def settling(sar=tdc_code, pump=0.1):
    ref = PERIOD / 2 + np.arange(loop.SETTLE_CYCLES) * PERIOD
    errors, dac, codes, before = per_cycle_loop(ref, loop.START_ERROR, sar, pump)
    data, _ = synthetic_run(errors, dac, codes=codes, before=before, ref=ref)
    return loop.loop_figures(data, SETTINGS, ref[0], loop.SETTLE_CYCLES, TRANSFER, presets=PRESETS)


def stepped(sar=tdc_code, pump=0.1, ring=True, start=0.0, lock=PRESET):
    cycles = loop.LOCKED_CYCLES
    ref = np.array(loop.reference_edges(PERIOD / 2, cycles, loop.STEP)[:cycles])
    errors, dac, codes, before = per_cycle_loop(ref, start, sar, pump, lock)
    data, _ = synthetic_run(errors, dac, codes=codes, before=before, ref=ref)
    return loop.loop_figures(data, SETTINGS, ref[0], cycles, TRANSFER, cycles, ring=ring, presets=PRESETS)


def test_verdict_good_loop_settles():
    result = settling()
    assert result["errors"][0] == pytest.approx(100e-12, abs=0.05e-12)
    assert np.all(np.abs(result["errors"][25:]) <= 25e-12)
    assert (result["code_errors"], result["integral_errors"], result["toward"], result["locked"]) == (0, 0, 1, 1)


def test_verdict_stuck_sar():
    result = settling(sar=stuck_sar)
    assert set(result["code"]) == {9}
    assert result["code_errors"] == 2
    assert result["locked"] == 0


def test_verdict_swapped_pump():
    result = settling(pump=-0.1)
    assert np.min(np.abs(result["errors"][-20:])) > 25e-12
    assert (result["code_errors"], result["integral_errors"], result["toward"]) == (0, 0, 1)
    assert result["locked"] == 0


def test_verdict_swapped_tvc():
    result = settling(sar=mirrored_tvc)
    assert result["code_errors"] > 0
    assert (result["integral_errors"], result["toward"], result["locked"]) == (0, 0, 0)


def test_step_verdict_good_loop():
    result, reference = stepped(), stepped(ring=False)
    assert result["errors"][:loop.STEP_CYCLE] == pytest.approx([0.0] * loop.STEP_CYCLE, abs=0.05e-12)
    assert (result["code_errors"], result["integral_errors"]) == (0, 0)

    # the error steps by STEP and decays in that sign
    jump = result["errors"][loop.STEP_CYCLE]
    assert jump == pytest.approx(loop.STEP, abs=0.05e-12)
    assert measure.step_decays(result["errors"], loop.STEP_CYCLE, jump) == 1

    verdict = loop.step_verdict(result, reference)
    assert abs(verdict["drift"]) <= loop.SLOPE_LIMIT
    assert (verdict["held"], verdict["mismatches"], verdict["decays"], verdict["locked"]) == (1, 0, 1, 1)


@pytest.mark.parametrize("fault", [{"sar": stuck_sar}, {"pump": -0.1}, {"sar": mirrored_tvc}],
                         ids=["stuck_sar", "swapped_pump", "swapped_tvc"])
def test_step_verdict_faults(fault):
    verdict = loop.step_verdict(stepped(**fault), stepped(ring=False))
    assert verdict["mismatches"] > 0
    assert verdict["locked"] == 0


def test_step_verdict_swapped_pump_in_both_runs():
    result, reference = stepped(pump=-0.1), stepped(pump=-0.1, ring=False)
    after = result["errors"][loop.STEP_CYCLE:]
    assert abs(after[-1]) > abs(after[0])
    assert measure.step_decays(result["errors"], loop.STEP_CYCLE, after[0]) == 0

    verdict = loop.step_verdict(result, reference)
    assert abs(verdict["drift"]) <= loop.SLOPE_LIMIT
    assert (verdict["held"], verdict["mismatches"], result["code_errors"], result["integral_errors"]) == (1, 0, 0, 0)
    assert (verdict["decays"], verdict["locked"]) == (0, 0)


@pytest.mark.parametrize("sar", [stuck_sar, mirrored_tvc], ids=["stuck_sar", "swapped_tvc"])
def test_step_verdict_same_converter_fault_in_both_runs(sar):
    result, reference = stepped(sar), stepped(sar, ring=False)
    verdict = loop.step_verdict(result, reference)
    assert (verdict["held"], verdict["mismatches"]) == (1, 0)
    assert result["code_errors"] > 0
    assert verdict["locked"] == 0


def test_step_verdict_needs_the_accumulated_codes():
    result, reference = stepped(), stepped(ring=False)
    verdict = loop.step_verdict(dict(result, integral_errors=1), reference)
    assert (verdict["held"], verdict["mismatches"], verdict["locked"]) == (1, 0, 0)


def test_step_verdict_vfine_gain_off_the_fit():
    result, reference = stepped(pump=0.2), stepped(ring=False)
    verdict = loop.step_verdict(result, reference)
    assert (verdict["held"], result["code_errors"], result["integral_errors"]) == (1, 0, 0)
    assert verdict["mismatches"] == 4
    assert verdict["locked"] == 0


def test_step_verdict_before_the_step():
    # the ring 0.4 LSB fast at the preset, so the error falls 0.7 ps a cycle
    result, reference = stepped(lock=PRESET - 0.4), stepped(ring=False, lock=PRESET - 0.4)
    verdict = loop.step_verdict(result, reference)
    assert verdict["drift"] == pytest.approx(-0.695e-12, abs=0.01e-12)
    assert (verdict["held"], verdict["mismatches"], verdict["locked"]) == (1, 0, 0)

    # held at 30 ps by the ring 1.64 LSB slow at the preset
    offset = 30e-12 * 0.1 * loop.TARGET / (K_DAC * PERIOD)
    result = stepped(start=30e-12, lock=PRESET + offset)
    reference = stepped(ring=False, start=30e-12, lock=PRESET + offset)
    verdict = loop.step_verdict(result, reference)
    assert result["errors"][:loop.STEP_CYCLE] == pytest.approx([30e-12] * loop.STEP_CYCLE, abs=0.05e-12)
    assert abs(verdict["drift"]) <= 0.05e-12
    assert (verdict["held"], verdict["mismatches"], verdict["locked"]) == (0, 0, 0)


def test_step_verdict_compares_from_the_step():
    result, reference = stepped(), stepped(ring=False)
    for cycle, shift in ((loop.STEP_CYCLE, 2), (loop.LOCKED_CYCLES - 1, -2)):
        codes = np.array(reference["code"])
        codes[cycle] += shift
        verdict = loop.step_verdict(result, dict(reference, code=codes))
        assert (verdict["mismatches"], verdict["locked"]) == (1, 0)
    codes = np.array(reference["code"])
    codes[loop.STEP_CYCLE - 1] += 2
    assert loop.step_verdict(result, dict(reference, code=codes))["mismatches"] == 0


def test_lock_error_and_preset():
    assert loop.lock_error((7.25, 5.333e10)) == pytest.approx(4.688e-12, rel=1e-3)
    assert loop.lock_error((7.75, 5.333e10)) == pytest.approx(-4.688e-12, rel=1e-3)
    assert loop.lock_error((7.5, 3.8e10)) == 0.0
    with pytest.raises(measure.MeasurementError):
        loop.lock_error((7.25, -5.333e10))

    # a pump that lifts vfine in lock speeds the ring, so the preset falls
    ring = {"dac": 145, "k_dac": 0.8e6, "k_fine": 2.28e9}
    assert loop.dac_preset(ring, loop.TARGET - 4.8e6, 0.0) == 151
    assert loop.dac_preset(ring, loop.TARGET - 4.8e6, 0.6e-3) == 149
    assert loop.dac_preset(ring, loop.TARGET - 4.8e6, -0.6e-3) == 153
    assert loop.dac_preset(ring, loop.TARGET + 1e9, 0.0) == 0
    assert loop.dac_preset(ring, loop.TARGET - 1e9, 0.0) == 1023


def test_pump_offset_deck():
    bench = bare_loop(False)
    decks = []
    bench.simulate = lambda deck, name: decks.append(deck) or {"pump_offset": -0.6e-3}
    assert loop.pump_offset(bench, 8, 4.7e-12) == -0.6e-3
    waves = {}
    for line in decks[0].splitlines():
        if line.startswith(("vref ", "vfb ")):
            points = line.split("pwl(")[1].rstrip(")").split()
            times = [float(value) for value in points[0::2]]
            waves[line.split()[0]] = np.array(times)
    # fb's edges come the error after ref's, so fb is late for a positive error
    assert waves["vfb"][1:] - waves["vref"][1:] == pytest.approx([4.7e-12] * (waves["vref"].size - 1), abs=1e-16)
    assert "xcp up upb dn dnb 0 vdd 0 1 0 0 0" not in decks[0]
    assert "xcp up upb dn dnb 0 vdd 0 vdd 0 0 0 " in decks[0]

    bench.simulate = lambda deck, name: {}
    with pytest.raises(loop.SimulationError):
        loop.pump_offset(bench, 8, 0.0)


def test_dac_filter_start():
    tau = loop.DAC_TAU
    # a start that decays to the fraction at the first ref edge
    start = loop.filter_start(0.75, 12e-9)
    assert start == pytest.approx(0.75 * np.exp(12e-9 / tau), rel=1e-12)
    assert start * np.exp(-12e-9 / tau) == pytest.approx(0.75, rel=1e-12)
    assert loop.filter_start(0.0, 12e-9) == 0.0

    # the excess over a window is the integral of the decay, in LSB seconds
    lead = loop.filter_lead(1.0, 0.0, 12e-9)
    assert lead == pytest.approx(tau * (1 - np.exp(-12e-9 / tau)), rel=1e-12)
    assert loop.filter_lead(1.0, 4e-9, 12e-9) < lead
    assert loop.filter_lead(1.0, 12e-9, 4e-9) < 0
    assert loop.filter_lead(1.0, 0.0, 1e-12) == pytest.approx(1e-12, rel=1e-3)


def test_deck_carries_initial_conditions():
    presets = {"band": 10, "dac": 600, "mode": 1, "trim": 8, "m": loop.M, "gain": 14, "integral": 1,
               "release": 4000, "fraction": 192}
    deck = bare_loop(False).deck("run", presets, 20e-9, 10, "run.txt", initial=".ic v(xtop.xring.vdnf)=0.612\n")
    assert ".ic v(xtop.xring.vdnf)=0.612\n" in deck
    assert deck.index(".ic v(xtop.xring.vdnf)") < deck.index(".control")
    assert '"+fraction=192"' in deck


def test_warm_up_cycle():
    edges = loop.reference_edges(0.0, 6, loop.STEP, loop.STEP_CYCLE + loop.WARM_UP)
    shift = np.array(edges) - np.arange(7) * PERIOD
    assert shift[:loop.STEP_CYCLE + loop.WARM_UP] == pytest.approx([0.0] * (loop.STEP_CYCLE + loop.WARM_UP), abs=1e-18)
    assert shift[loop.STEP_CYCLE + loop.WARM_UP:] == pytest.approx([-loop.STEP] * (7 - loop.STEP_CYCLE - loop.WARM_UP))

    # the judged cycles start after the warm-up, with the step after their third
    result = {"ref": np.arange(11), "errors": np.arange(11) * 1e-12, "dac": list(range(11)), "code": list(range(11)),
              "code_errors": 0}
    judged = loop.stepped_cycles(result)
    assert list(judged["dac"]) == list(range(loop.WARM_UP, 11))
    assert judged["errors"][0] == pytest.approx(loop.WARM_UP * 1e-12)
    assert judged["code_errors"] == 0 and len(judged["ref"]) == 11 - loop.WARM_UP


def test_code_curve_known_answer():
    # a transfer whose gain falls toward full scale, as the TVC's does
    def curve(error):
        return 7.5 + 4.3e10 * error - 3.9e29 * error ** 3
    probes = np.array([60e-12, -60e-12, 120e-12, -120e-12, 180e-12, -180e-12])
    zero, slope, cubic = measure.code_curve(probes, curve(probes))
    assert (zero, slope, cubic) == pytest.approx((7.5, 4.3e10, -3.9e29), rel=1e-6)
    # the line through the same probes reads low between them, and the curve does not
    line = measure.code_transfer(probes, curve(probes))
    assert curve(80e-12) - (line[0] + line[1] * 80e-12) > 0.3
    codes = [int(np.round(curve(error))) for error in (0.0, 80e-12, -80e-12)]
    assert measure.code_errors([0.0, 80e-12, -80e-12], [8, codes[1], codes[2]], (zero, slope, cubic), 50e-12) == 0
    # a swapped converter falls with the error and is caught in both orders
    assert measure.code_errors([0.0, 80e-12, -80e-12], [8, codes[2], codes[1]], (zero, slope, cubic), 50e-12) == 2
    with pytest.raises(measure.MeasurementError):
        measure.code_curve([60e-12, -60e-12, 180e-12], [10, 5, 15])
    with pytest.raises(measure.MeasurementError):
        measure.code_curve([60e-12, -60e-12, 120e-12, np.nan], [10, 5, 12, 3])
    with pytest.raises(measure.MeasurementError):
        measure.code_curve([60e-12, -60e-12, 120e-12], [10, 5])


def counter_lines(bits=12, vss="vss"):
    """A counter subcircuit shaped as the netlisted one: program counter, enable, and BITS ripple bits."""
    ports = " ".join(f"meas_count{bit}" for bit in range(bits - 1, -1, -1))
    lines = [".subckt other a b", "xbit0 a b c d vdd vss counter_bitn", ".ends",
             f".subckt counter clk p2 p1 p0 s rst mc fb meas_en {ports}", f"+ vdd {vss}",
             f"xprogram clk p2 p1 p0 s rstb mc fb_int vdd {vss} counter_program",
             f"xenable clk meas_en rst rstb gclk clear clearb vdd {vss} counter_enable"]
    for bit in range(bits):
        kind, clear = ("counter_bitn", "clearb") if bit % 2 == 0 else ("counter_bitp", "clear")
        lines.append(f"xbit{bit} net{bit} net{bit + 1} meas_count{bit} {clear} vdd {vss} {kind}")
    lines += [f"cw_clk clk {vss} 18f m=1", ".ends counter"]
    return lines


def test_lock_counter_leaves_out_the_ripple_bits():
    text = loop.lock_counter(counter_lines())
    lines = text.splitlines()
    assert lines[0].startswith(".subckt counter_lock clk p2 p1 p0 s rst mc fb meas_en meas_count11 ")
    assert lines[0].endswith(" vdd vss")
    assert lines[-1] == ".ends counter_lock"
    assert "counter_bit" not in text
    assert any(line.startswith("xprogram ") for line in lines)
    assert any(line.startswith("xenable ") for line in lines)
    assert "cw_clk clk vss 18f m=1" in lines
    holds = [line for line in lines if line.startswith("rhold_")]
    assert sorted(holds) == sorted(f"rhold_meas_count{bit} meas_count{bit} vss 1meg" for bit in range(12))


def test_lock_counter_refuses_other_counters():
    with pytest.raises(loop.SimulationError):
        loop.lock_counter(counter_lines(bits=11))
    with pytest.raises(loop.SimulationError):
        loop.lock_counter(counter_lines(vss="gnd"))
    with pytest.raises(loop.SimulationError):
        loop.lock_counter(counter_lines()[:-1])
    with pytest.raises(loop.SimulationError):
        loop.lock_counter([line.replace("subckt counter ", "subckt counters ") for line in counter_lines()])


def test_gated_clock_must_stay_low():
    time = np.linspace(0, 10e-9, 1001)
    loop.gated_still(np.full_like(time, 0.02), VDD)
    pulse = square(time, [5e-9], width=0.1e-9)
    with pytest.raises(measure.MeasurementError):
        loop.gated_still(pulse, VDD)
    with pytest.raises(measure.MeasurementError):
        loop.gated_still(np.array([]), VDD)
    with pytest.raises(measure.MeasurementError):
        loop.gated_still(np.array([0.0, np.nan]), VDD)


@pytest.mark.parametrize("phase", [False, True], ids=["transistor", "phase"])
def test_deck_saves_the_gated_clock_with_the_transistor_divider(phase):
    presets = {"band": 10, "dac": 600, "mode": 1, "trim": 8, "m": loop.M, "gain": 14, "integral": 1,
               "release": 2000}
    deck = bare_loop(phase).deck("run", presets, 20e-9, 10, "run.txt", fit={"f": 3.5e9})
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    assert (loop.GATED_CLOCK in save.split()) is not phase
    assert (".include run/divider_lock.spice" in deck) is not phase


def recovering_node(step, tau=15e-9, ripple=40e-6, stop=4.6e-9):
    """A node at 0.9 V that steps by STEP at the start and recovers with TAU, under a 7 GHz ripple."""
    time = np.linspace(0.0, stop, 4001)
    voltage = 0.9 + step * np.exp(-time / tau) + ripple * np.sin(2 * np.pi * 7e9 * time)
    voltage[0] = 0.9
    return time, voltage


@pytest.mark.parametrize("step", [280e-6, -120e-6, 60e-6])
def test_recovery_step_known_answer(step):
    time, voltage = recovering_node(step)
    assert measure.recovery_step(time, voltage, 1.5e-9, 4.6e-9) == pytest.approx(step, rel=0.05)


def test_recovery_step_tells_time_constants_apart():
    # a faster recovery reads the same step, so the fit does not take the window's mean for it
    for tau in (5e-9, 30e-9):
        time, voltage = recovering_node(200e-6, tau=tau)
        assert measure.recovery_step(time, voltage, 1.5e-9, 4.6e-9) == pytest.approx(200e-6, rel=0.05)


def test_recovery_step_flat_node_and_bad_input():
    time, voltage = recovering_node(0.0, ripple=1e-6)
    assert measure.recovery_step(time, voltage, 1.5e-9, 4.6e-9) == 0.0
    time, voltage = recovering_node(100e-6)
    with pytest.raises(measure.MeasurementError):
        measure.recovery_step(time, voltage, 1.5e-9, 9e-9)
    with pytest.raises(measure.MeasurementError):
        measure.recovery_step(time[1:], voltage[1:], 1.5e-9, 4.6e-9)
    garbled = voltage.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.recovery_step(time, garbled, 1.5e-9, 4.6e-9)
    growing = 0.9 + 100e-6 * (1 - np.exp(-time / 15e-9))
    with pytest.raises(measure.MeasurementError):
        measure.recovery_step(time, growing, 1.5e-9, 4.6e-9)
    crossing = 0.9 + 100e-6 * np.cos(2 * np.pi * time / 4e-9)
    crossing[0] = 0.9
    with pytest.raises(measure.MeasurementError):
        measure.recovery_step(time, crossing, 1.5e-9, 4.6e-9)


@pytest.mark.parametrize("phase", [False, True], ids=["transistor", "phase"])
def test_deck_starts_the_ring_bias_low(phase):
    presets = {"band": 10, "dac": 600, "mode": 1, "trim": 8, "m": loop.M, "gain": 14, "integral": 1,
               "release": 2000}
    bench = bare_loop(phase)
    assert ".ic v(xtop.ibias_ring)" not in bench.deck("run", presets, 20e-9, 10, "run.txt", fit={"f": 3.5e9})
    bench.bias_start = 0.8464713
    deck = bench.deck("run", presets, 20e-9, 10, "run.txt", fit={"f": 3.5e9})
    assert (".ic v(xtop.ibias_ring)=0.8464713\n" in deck) is not phase


class Bands:
    """Band ends of a ring whose bands step by RATIO, each spanning SPAN of its bottom, that counts the
    band ends it is asked for."""

    def __init__(self, bottom, ratio=1.06, span=0.16, linear=False):
        self.bottom, self.ratio, self.span, self.linear = bottom, ratio, span, linear
        self.asked = []

    def __call__(self, band, code):
        self.asked.append((band, code))
        low = self.bottom * (1 + (self.ratio - 1) * band) if self.linear else self.bottom * self.ratio ** band
        return low * (1 + self.span * code / 1023)

    def holds(self, band):
        return self(band, 0) <= loop.TARGET <= self(band, 1023)


@pytest.mark.parametrize("band_holding", [0, 3, 6, 9, 10, 11, 13, 15])
@pytest.mark.parametrize("linear", [False, True], ids=["geometric", "linear"])
def test_find_band_lands_on_the_band(band_holding, linear):
    # bands 7% wide stepping 6%, so that only band_holding holds the target, 40% into its span
    ratio, span = 1.06, 0.07
    grow = (1 + (ratio - 1) * band_holding) if linear else ratio ** band_holding
    ring = Bands(loop.TARGET / (1 + 0.4 * span) / grow, ratio, span, linear)
    band = loop.find_band(ring, 10)
    assert ring.holds(band)
    if not linear:
        assert band == band_holding


def test_find_band_jumps():
    ring = Bands(loop.TARGET / (1 + 0.4 * 0.07) / 1.06 ** 5, span=0.07)
    assert loop.find_band(ring, 10) == 5
    # a band at a time would read both ends of band 10 and the low ends of bands 9 to 5; the jump
    # from band 9 passes over 8 and 7
    asked = set(ring.asked)
    assert {(10, 1023), (10, 0), (9, 0), (5, 0)} <= asked
    assert not {(8, 0), (7, 0)} & asked


def test_find_band_stops_in_a_gap():
    # bands of 3% span stepping 6% leave the target between bands 4 and 5, and the search ends next to it
    ring = Bands(loop.TARGET / 1.045 / 1.06 ** 4, span=0.03)
    band = loop.find_band(ring, 10)
    assert band in (4, 5)
    assert not ring.holds(band)


def test_filter_start_voltage_known_answer():
    ring = {"mirror": 0.7216, "dac": 189, "mirror_per_code": 0.2647e-3, "filter_step": 188e-6}
    # nine codes and three quarters up from the ring's code, less the start-up step
    assert loop.filter_start_voltage(ring, 198.75) == pytest.approx(0.7216 + 9.75 * 0.2647e-3 - 188e-6, abs=1e-9)
    # a step of the other sign starts the node higher
    assert loop.filter_start_voltage(dict(ring, filter_step=-50e-6), 189) == pytest.approx(0.7216 + 50e-6, abs=1e-9)


def test_ring_start_known_answer(tmp_path):
    time, bias = recovering_node(290e-6, tau=11e-9)
    _, filter_node = recovering_node(-180e-6, tau=40e-9)
    write_table(tmp_path / "ring_b6_d189.txt", ["time", "xring.vdnf", "ibias_ring"], [time, filter_node + 0.82, bias])
    bench = bare_loop(False)
    bench.folder = tmp_path
    filter_step, bias_start = loop.ring_start(bench, "ring_b6_d189")
    # each step keeps its sign: the filter node here falls at the start, the bias line rises
    assert filter_step == pytest.approx(-180e-6, rel=0.05)
    assert bias_start == pytest.approx(0.9 - 290e-6, abs=15e-6)
    with pytest.raises(measure.MeasurementError):
        loop.ring_start(bench, "ring_b6_d190")


def test_step_error_pct_known_and_both_orders():
    run = [0, 0, 0, -100e-12, -80e-12, -64e-12]
    model = [5e-12, 0, 0, -90e-12, -85e-12, -64e-12]
    # cycles before the step are not judged
    assert measure.step_error_pct(run, model, 3, -100e-12) == pytest.approx(10.0)
    assert measure.step_error_pct(model, run, 3, -100e-12) == pytest.approx(10.0)
    assert measure.step_error_pct(run, model, 3, -50e-12) == pytest.approx(20.0)
    late = [0, 0, 0, -100e-12, -80e-12, -40e-12]
    assert measure.step_error_pct(run, late, 3, 100e-12) == pytest.approx(24.0)


def test_step_error_pct_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct([0, 0, -1e-10], [0, 0], 1, -1e-10)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct([0, 0, -1e-10], [0, 0, float("nan")], 1, -1e-10)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct([0, 0, -1e-10], [0, 0, -1e-10], 3, -1e-10)
    with pytest.raises(measure.MeasurementError):
        measure.step_error_pct([0, 0, -1e-10], [0, 0, -1e-10], 1, 0.0)


def test_stop_unlocked_prints_a_failed_verdict(capsys):
    with pytest.raises(SystemExit) as stop:
        loop.stop_unlocked("settling", [], 12.5)
    assert stop.value.code == 0
    out = capsys.readouterr().out
    assert "locked = 0" in out.splitlines()
    assert "cycles_correct = 0" in out.splitlines()
    assert "cpu_s = 12.5" in out.splitlines()
    with pytest.raises(SystemExit):
        loop.stop_unlocked("settling", ["ring"], 1.0)
    lines = capsys.readouterr().out.splitlines()
    assert "behavioural_locked = 0" in lines and "locked = 0" not in lines


# solver fallbacks of a transistor deck

def test_klu_deck_falls_back_to_sparse_and_then_to_gmin_stepping(tmp_path, monkeypatch):
    bench = object.__new__(loop.Loop)
    bench.folder, bench.cpu, bench.phase = tmp_path, 0.0, False
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck.splitlines()[1])
        if "noopiter" not in deck:
            raise loop.SimulationError("ngspice exit 1")
        return {"ok": 1.0}

    monkeypatch.setattr(loop, "run", fake_run)
    assert bench.simulate(f"title\n{loop.KLU}\n", "deck") == {"ok": 1.0}
    assert decks == [loop.KLU, ".options method=trap", ".options method=trap noopiter"]

    decks.clear()

    def always_fails(deck, folder, name):
        decks.append(deck)
        raise loop.SimulationError("ngspice exit 1")

    monkeypatch.setattr(loop, "run", always_fails)
    with pytest.raises(loop.SimulationError):
        bench.simulate(f"title\n{loop.KLU}\n", "deck")
    assert len(decks) == 3
