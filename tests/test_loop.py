import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import loop_measure as measure  # noqa: E402

PERIOD = 8e-9
VDD = 1.2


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


def synthetic_run(errors, dac_codes, vdd_current=-10e-3, vcml_current=-8e-3, ring_cycles=28):
    cycles = len(errors)
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * 800 + 1)
    ref = PERIOD / 2 + np.arange(cycles) * PERIOD
    data = {"time": time, "ref": square(time, ref), "fb": square(time, ref + np.asarray(errors))}
    # ring edges half a ring period away from every ref edge
    ring = 0.2 * np.sin(2 * np.pi * ring_cycles / PERIOD * (time - PERIOD / 2 - PERIOD / ring_cycles / 2))
    data["outp"], data["outn"] = ring, -ring
    levels = np.zeros((10, time.size))
    for cycle, code in enumerate(dac_codes):
        window = time >= ref[cycle] + 0.2e-9
        for bit in range(10):
            levels[bit, window] = VDD * ((code >> bit) & 1)
    for bit in range(10):
        data[f"dac{bit}"] = levels[bit]
    for bit in range(4):
        data[f"code{bit}"] = np.full_like(time, VDD if bit == 3 else 0.0)
    data["vvdd#branch"] = np.full_like(time, vdd_current)
    data["vvcml#branch"] = np.full_like(time, vcml_current)
    return data, ref


def test_loop_figures_known_answer():
    errors = np.concatenate([np.linspace(100e-12, 0, 30), np.full(20, -12e-12)])
    codes = [600 + (cycle % 2) for cycle in range(50)]
    data, ref = synthetic_run(errors, codes)
    result = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 50)
    assert result["errors"] == pytest.approx(errors, abs=0.05e-12)
    assert list(result["dac"]) == codes
    assert set(result["code"]) == {8}
    assert result["locked"] == 1
    assert result["power"] == pytest.approx(1.2 * 10e-3 + 2.5 * 8e-3, rel=1e-6)
    assert (result["count_errors"], result["sign_errors"], result["cycles_correct"]) == (0, 0, 1)


def test_loop_figures_wrong_divider_count():
    data, ref = synthetic_run(np.full(30, 5e-12), [600] * 30, ring_cycles=27)
    result = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 30)
    assert result["count_errors"] == 29
    assert result["cycles_correct"] == 0


def test_loop_figures_unlocked_and_short():
    errors = np.concatenate([np.full(45, 5e-12), np.full(5, 30e-12)])
    data, ref = synthetic_run(errors, [600] * 50)
    assert loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 50)["locked"] == 0
    with pytest.raises(measure.MeasurementError):
        loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 60)


def test_target_levels():
    levels = loop.target_levels({"band": 10, "dac": 513, "mode": 1, "trim": 8, "m": 13})
    assert [levels[f"band{bit}"] for bit in range(3, -1, -1)] == [1, 0, 1, 0]
    assert [levels[f"dac{bit}"] for bit in range(9, -1, -1)] == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert (levels["cp_mode1"], levels["cp_mode0"]) == (0, 1)
    assert [levels[f"cp_trim{bit}"] for bit in range(4, -1, -1)] == [0, 1, 0, 0, 0]
    assert [levels["p2"], levels["p1"], levels["p0"], levels["s"]] == [1, 1, 0, 1]
    assert (levels["meas_en"], levels["div_rst"]) == (0, 1)
    assert set(levels) == set(loop.LOGIC_OUTPUTS)


def parked_run(ring_hz, first_fb, ref_edge, stop=16e-9):
    time = np.linspace(0, stop, 32001)
    ring = np.sin(2 * np.pi * ring_hz * (time - 1e-9))
    return {"time": time, "ref": square(time, [ref_edge]), "fb": square(time, [first_fb], width=2e-9),
            "outp": 0.2 * ring, "outn": -0.2 * ring}


def test_parked_timing_known_answer():
    data = parked_run(3.5e9, 14.2e-9, loop.PARKED_PROBE + 60e-12)
    first, ring, driver = loop.parked_timing(data, VDD, 3.5e9)
    assert first == pytest.approx(14.2e-9, abs=1e-13)
    assert ring == pytest.approx(3.5e9, rel=1e-4)
    assert driver == pytest.approx(60e-12, abs=0.5e-12)
    early = loop.parked_timing(parked_run(1.75e9, 10.1e-9, loop.PARKED_PROBE - 40e-12), VDD, 1.75e9)
    assert early[0] == pytest.approx(10.1e-9, abs=1e-13)
    assert early[1] == pytest.approx(1.75e9, rel=1e-4)
    assert early[2] == pytest.approx(-40e-12, abs=0.5e-12)


def test_first_fb_after_release():
    data = parked_run(3.5e9, 11.28e-9, loop.PARKED_PROBE)
    data["fb"] = square(data["time"], [loop.RELEASE - 1e-9, 11.28e-9, 12.3e-9], width=0.2e-9)
    assert loop.first_fb(data, VDD) == pytest.approx(11.28e-9, abs=1e-13)
    data["fb"] = square(data["time"], [loop.RELEASE - 1e-9], width=0.2e-9)
    with pytest.raises(measure.MeasurementError):
        loop.first_fb(data, VDD)


def test_parked_timing_fails_without_edges():
    before_release = parked_run(3.5e9, loop.RELEASE - 1e-9, loop.PARKED_PROBE)
    with pytest.raises(measure.MeasurementError):
        loop.parked_timing(before_release, VDD, 3.5e9)
    stopped = parked_run(3.5e9, 14.2e-9, loop.PARKED_PROBE)
    stopped["outp"] = np.zeros_like(stopped["time"])
    stopped["outn"] = np.zeros_like(stopped["time"])
    with pytest.raises(measure.MeasurementError):
        loop.parked_timing(stopped, VDD, 3.5e9)
    no_ref = parked_run(3.5e9, 14.2e-9, loop.PARKED_PROBE)
    no_ref["ref"] = np.zeros_like(no_ref["time"])
    with pytest.raises(measure.MeasurementError):
        loop.parked_timing(no_ref, VDD, 3.5e9)


def test_cycle_errors_known_answer():
    fb = np.arange(6) * PERIOD
    ring = np.arange(5 * 28) * PERIOD / 28 + 10e-12
    errors = np.array([60e-12, -60e-12, 20e-12, -20e-12, 0.0])
    codes = np.array([9, 6, 7, 8, 8])
    assert measure.cycle_errors(ring, fb, errors, codes, 28, 25e-12) == (0, 0)
    assert measure.cycle_errors(ring, fb, errors, codes, 14, 25e-12) == (5, 0)
    for swapped in ([6, 6, 7, 8, 8], [9, 9, 7, 8, 8]):
        assert measure.cycle_errors(ring, fb, errors, np.array(swapped), 28, 25e-12) == (0, 1)
    assert measure.cycle_errors(ring, fb, -errors, codes, 28, 25e-12) == (0, 2)
    short = np.delete(ring, 40)
    assert measure.cycle_errors(short, fb, errors, codes, 28, 25e-12) == (1, 0)
    gap = errors.copy()
    gap[4] = np.nan
    assert measure.cycle_errors(ring, fb, gap, codes, 28, 25e-12) == (0, 1)


def test_cycle_errors_missing_input():
    with pytest.raises(measure.MeasurementError):
        measure.cycle_errors(np.arange(28), [0.0], [0.0], [8], 28, 25e-12)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_errors(np.arange(28), [0.0, PERIOD], [0.0, 1e-12], [8], 28, 25e-12)


def test_first_edge_moves_with_the_ring():
    later = loop.first_edge(14e-9, 3.5e9, 3.5e9 / 1.01)
    earlier = loop.first_edge(14e-9, 3.5e9, 3.5e9 * 1.01)
    assert later - 14e-9 == pytest.approx((14e-9 - loop.RELEASE) * 0.01, rel=1e-9)
    assert earlier - 14e-9 == pytest.approx((14e-9 - loop.RELEASE) * (1 / 1.01 - 1), rel=1e-9)
    assert loop.first_edge(14e-9, 3.5e9, 3.5e9) == pytest.approx(14e-9, abs=1e-18)
    with pytest.raises(measure.MeasurementError):
        loop.first_edge(14e-9, 3.5e9, 0.0)


def test_phase_fit_known_answer():
    ring = {"band": 10, "dac": 146, "frequency": 3.49e9, "k_dac": 8.0e5, "k_fine": 2.3e9}
    fit = loop.phase_fit(ring, 3.4958e9, 0.4998, (14.1e-6, 96.9e-9), 13.67e-9)
    assert fit == {"nom": 3.4958e9, "f": 3.4958e9, "band": 10, "kdac": 8.0e5, "idac": 14.1e-6,
                   "ilsb": 96.9e-9, "kfine": 2.3e9, "vfine": 0.4998, "first": 13.67e-9,
                   "release": loop.RELEASE, "m": loop.M}
    with pytest.raises(measure.MeasurementError):
        loop.phase_fit(ring, 3.4958e9, 0.4998, (14.1e-6, -96.9e-9), 13.67e-9)
    with pytest.raises(measure.MeasurementError):
        loop.phase_fit(dict(ring, k_fine=-2.3e9), 3.4958e9, 0.4998, (14.1e-6, 96.9e-9), 13.67e-9)


def test_loop_figures_short_window_and_no_ring():
    errors = np.concatenate([np.full(5, 3e-12), np.full(5, -4e-12)])
    data, ref = synthetic_run(errors, [611] * 10)
    # power steps down half way, so only the window's share counts
    data["vvdd#branch"] = np.where(data["time"] < ref[5], -30e-3, -10e-3)
    result = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 10, window=4, ring=False)
    assert result["locked"] == 1
    assert result["power"] == pytest.approx(1.2 * 10e-3 + 2.5 * 8e-3, rel=1e-6)
    assert "cycles_correct" not in result
    whole = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 10, window=10)
    assert whole["power"] == pytest.approx(1.2 * (30e-3 * 5 + 10e-3 * 4) / 9 + 2.5 * 8e-3, rel=1e-3)
    assert whole["cycles_correct"] == 1
    with pytest.raises(measure.MeasurementError):
        loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 10, window=12)


def accumulated(codes, before, preset, gain):
    """DAC codes of the accumulator, computed step by step as the logic does it."""
    accumulator = (preset << 10) + 512
    dac = []
    for code in [before, *codes[:-1]]:
        accumulator = min(max(accumulator + (2 * code - 15) * gain, 0), (1 << 20) - 1)
        dac.append(accumulator >> 10)
    return np.array(dac)


def test_integral_errors_known_answer():
    codes = np.array([12, 12, 12, 12, 11, 11, 9, 8, 7, 8, 8, 6])
    dac = accumulated(codes, 8, 151, 14)
    assert list(dac[:6]) == [151, 151, 151, 151, 152, 152]
    assert measure.integral_errors(dac, codes, 8, 151, 14) == 0
    # twice the gain, the opposite sign and a stuck DAC all show
    doubled = accumulated(codes, 8, 151, 28)
    assert measure.integral_errors(doubled, codes, 8, 151, 14) > 0
    flipped = accumulated(15 - codes, 7, 151, 14)
    assert measure.integral_errors(flipped, codes, 8, 151, 14) > 0
    assert measure.integral_errors(np.full(codes.size, 151), codes, 8, 151, 14) > 0
    # the accumulator stops at zero and climbs back from there
    assert measure.integral_errors([0, 3, 7, 11], [15] * 4, 0, 3, 255) == 0
    assert measure.integral_errors([0, 3, 7, 10], [15] * 4, 0, 3, 255) == 1
    assert measure.integral_errors([0, 0, 0, 0], [0, 0, 0, 0], 0, 3, 255) == 0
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
    codes = [600] * 30
    data, ref = synthetic_run(errors, codes)
    data["code2"] = np.full_like(data["time"], VDD)
    presets = {"dac": 600, "gain": 14}
    plain = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 30)
    assert plain["locked"] == 1
    # the SAR reads code 12 throughout, so a live accumulator would have moved the DAC up by 3 LSB
    dead = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 30, presets=presets)
    assert dead["integral_errors"] > 0
    assert dead["toward"] == 0
    assert dead["locked"] == 0
    live = [600 + ((512 + 126 * (cycle + 1)) >> 10) for cycle in range(30)]
    data, ref = synthetic_run(errors, live)
    data["code2"] = np.full_like(data["time"], VDD)
    result = loop.loop_figures(data, {"vdd": VDD, "vcml": 2.5}, ref[0], 30, presets=presets)
    assert (result["integral_errors"], result["toward"]) == (0, 1)
