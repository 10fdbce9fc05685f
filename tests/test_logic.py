import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import logic_measure as measure  # noqa: E402

PERIOD = 8e-9


def test_window_frequency_errors_sign_and_size():
    # a ring fast by 100 ppm moves fb earlier by 0.8 ps a period
    errors = -0.8e-12 * np.arange(200)
    deviation = measure.window_frequency_errors(errors, PERIOD, window=64)
    assert deviation.size == 136
    assert deviation == pytest.approx(np.full(136, 100e-6), rel=1e-9)
    assert measure.window_frequency_errors(-errors, PERIOD, window=64) == pytest.approx(np.full(136, -100e-6), rel=1e-9)


def test_settle_index_after_last_miss():
    # 2 ps a period (250 ppm) up to index 99, then still: the windows from 74 on see at most 51.2 ps
    errors = np.concatenate([2e-12 * np.arange(100), np.full(300, 198e-12)])
    assert measure.settle_index(errors, PERIOD) == 73 + 1 + 64
    assert measure.settle_index(errors[::-1], PERIOD) is None


def test_settle_index_unknown_error_misses():
    errors = np.zeros(300)
    errors[250] = math.nan
    assert measure.settle_index(errors, PERIOD) == 250 - 64 + 1 + 64
    errors[-1] = math.nan
    assert measure.settle_index(errors, PERIOD) is None


def test_settle_index_short_record():
    assert measure.settle_index(np.zeros(64), PERIOD) is None


def test_first_index():
    assert measure.first_index([0, 0, 1, 0, 1]) == 2
    assert measure.first_index([0, 0]) is None


def test_ideal_trim_known_answer():
    # 9.75 mV a code and 2.35 GHz/V at M = 14: 2 pi 2.7 MHz 28 = 475.0 MHz needs 20.73 codes
    trim = measure.ideal_trim(lambda code: 9.75e-3 * code, 2.35e9, 14)
    assert trim == pytest.approx(2 * math.pi * 2.7e6 * 28 / (9.75e-3 * 2.35e9), rel=1e-4)
    assert measure.ideal_trim(lambda code: 9.75e-3 * code, 2.35e9, 7) == pytest.approx(trim / 2, rel=1e-3)


def test_crossover_agrees_with_the_logic():
    """The logic's trim and gain constants follow the model's design rule."""
    from model import linear
    text = (Path(__file__).resolve().parents[1] / "rtl/haavi_logic.sv").read_text()
    constants = {name: int(value) for name, value in
                 re.findall(r"localparam int (TRIM_CONSTANT|GAIN_CONSTANT) = (\d+);", text)}
    fc = linear.CROSSOVER_HZ
    assert constants["TRIM_CONSTANT"] == round(16 * 2 * 12 * 2 * math.pi * fc * 8e-9 * 256)
    assert constants["GAIN_CONSTANT"] == round(16 * 1024 * (2 * math.pi * fc) ** 2 * 25e-12 * 8e-9 / (2 * linear.ZERO_RATIO) * 256 * 256)


def test_ideal_trim_out_of_range_fails():
    with pytest.raises(measure.MeasurementError):
        measure.ideal_trim(lambda code: 1e-4 * code, 2.35e9, 14)


def test_trim_excess():
    assert measure.trim_excess(15, 15.4) == 0.0
    assert measure.trim_excess(17, 15.0) == pytest.approx(1.5 / 15)
    assert measure.trim_excess(13, 15.0) == pytest.approx(1.5 / 15)
    with pytest.raises(measure.MeasurementError):
        measure.trim_excess(15, 0.0)


def test_ideal_gain_known_answer():
    # the loop bench's own formula at 0.7 MHz per LSB and M = 14
    assert measure.ideal_gain(0.7e6, 14) == pytest.approx(1024 * (2 * math.pi * 2.7e6) ** 2 * 28 * 25e-12 / (13 * 0.7e6))
    assert measure.ideal_gain(0.7e6, 7) == pytest.approx(measure.ideal_gain(0.7e6, 14) / 2)
    with pytest.raises(measure.MeasurementError):
        measure.ideal_gain(-1.0, 14)


def test_peaks_around_and_changes():
    errors = np.zeros(100)
    errors[52] = -30e-12
    errors[20] = 10e-12
    events = measure.changes([3] * 50 + [4] * 50)
    assert events == [50]
    assert measure.peaks_around(errors, events, before=8, after=10) == pytest.approx([30e-12])
    assert measure.peaks_around(errors, [25], before=8, after=10) == pytest.approx([10e-12])
    errors[55] = math.nan
    assert measure.peaks_around(errors, events) == [math.inf]


def record(case, checks, figures=None):
    return {"case": case, "passed": all(checks.values()), "checks": checks, "figures": figures or {}}


def test_read_results(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(record("a", {"x": True})) + "\n" + json.dumps(record("b", {"x": True, "y": False})) + "\n")
    records = measure.read_results(path, ["a", "b"])
    assert records["a"]["passed"] and not records["b"]["passed"]


def test_read_results_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_results(tmp_path / "none.jsonl", ["a"])


def test_read_results_garbled_line_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(record("a", {"x": True})) + "\n{\"case\": \"b\", \"pass")
    with pytest.raises(measure.MeasurementError):
        measure.read_results(path, ["a"])


def test_read_results_missing_case_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps(record("a", {"x": True})) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_results(path, ["a", "b"])


def test_read_results_inconsistent_verdict_fails(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps({"case": "a", "passed": True, "checks": {"x": False}, "figures": {}}) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_results(path, ["a"])
    path.write_text(json.dumps({"case": "a", "passed": True, "checks": {}, "figures": {}}) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_results(path, ["a"])


def test_read_reset():
    text = "unknown lock\nunknown dac[3]\nreset_unknowns = 2\nreset test done\n"
    assert measure.read_reset(text) == (2, ["lock", "dac[3]"])
    assert measure.read_reset("reset_unknowns = 0\nreset test done\n") == (0, [])


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "reset_unknowns = x\nreset test done\n",
                                  "unknown lock\nreset_unknowns = 0\nreset test done\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\nreset test done\n"])
def test_read_reset_garbled_fails(text):
    with pytest.raises(measure.MeasurementError):
        measure.read_reset(text)


def test_expected_cases_cover_every_corner():
    cases = logic.expected_cases(["tt", "ss"])
    assert "cold_start_ss_m7" in cases and "cold_start_tt_m14" in cases
    assert "slow_reference" in cases and f"manual_{len(logic.MANUAL_PRESETS) - 1}" in cases


def test_summary_lists_missed_checks():
    line = logic.summary(record("drift", {"lock_held": False, "band_changes": True}, {"peak": 1.5}))
    assert "FAILED (lock_held)" in line and "peak 1.5" in line
