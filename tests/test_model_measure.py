import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_measure as mm  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vcml = 2.5 }
[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 105
params = { vcml = 2.375 }
[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
params = { vcml = 2.625 }
"""


# deck edits

def test_shift_supplies_rewrites_every_expression():
    deck = "vvdd vdd 0 {vdd}\nvb b 0 {1*vdd}\nvc c 0 {vcml-0.5}\nvx x 0 0.6\n"
    shifted = mm.shift_supplies(deck, 0.06, -0.125)
    assert "vvdd vdd 0 {(vdd+0.060000)}" in shifted
    assert "{1*(vdd+0.060000)}" in shifted
    assert "{(vcml+-0.125000)-0.5}" in shifted
    assert "vx x 0 0.6" in shifted
    assert "vvdd vdd 0" in shifted


def test_shift_supplies_without_shift_leaves_deck():
    deck = "vvdd vdd 0 {vdd}\nvc c 0 {vcml}\n"
    assert mm.shift_supplies(deck) == deck


def test_with_lines_goes_before_options():
    deck = "title\nr1 a 0 1k\n.options method=trap\n.control\nop\n.endc\n"
    edited = mm.with_lines(deck, ".temp 105")
    assert edited.index(".temp 105") < edited.index(".options")
    assert edited.index("r1 a 0 1k") < edited.index(".temp 105")


def test_with_lines_needs_a_card():
    with pytest.raises(SimulationError):
        mm.with_lines("title\nr1 a 0 1k\n.end\n", ".temp 105")


def test_analysis_temperatures():
    log = "Doing analysis at TEMP = 105.000000 and TNOM = 27\nfoo\nDoing analysis at TEMP = -40.000000 and TNOM = 27\n"
    assert mm.analysis_temperatures(log) == [105.0, -40.0]
    with pytest.raises(SimulationError):
        mm.analysis_temperatures("no analysis here")


def test_other_ends_of_each_corner():
    assert mm.other_ends(LIMITS, "tt") == [(-40.0, 1.26, 2.625), (105.0, 1.14, 2.375)]
    assert mm.other_ends(LIMITS, "ss") == [(-40.0, 1.26, 2.625)]
    assert mm.other_ends(LIMITS, "ff") == [(105.0, 1.14, 2.375)]


def test_other_ends_unknown_corner_fails():
    with pytest.raises(SimulationError):
        mm.other_ends(LIMITS, "nokit")


def test_other_ends_of_the_project_limits():
    ends = mm.other_ends(mm.LIMITS.read_text(), "ss")
    assert ends and all(temp != 105 for temp, _, _ in ends)


# ring plant

def geometric_bands(first=1.5e9, step=1.095):
    return {band: first * step ** band for band in range(16)}


def test_pick_band_known_answer():
    bands = geometric_bands()
    # span 0.9 to 1.08 about f(512), so a band's middle is 0.986 f(512)
    target = 1.5e9 * 1.095 ** 9 * math.sqrt(0.9 * 1.08)
    assert mm.pick_band(bands, target) == 9
    assert mm.pick_band(bands, target * 1.095) == 10


def test_pick_band_interpolates_between_measured_bands():
    every = geometric_bands()
    measured = {band: every[band] for band in (0, 4, 8, 12, 15)}
    target = every[10] * math.sqrt(0.9 * 1.08)
    assert mm.pick_band(measured, target) == 10
    assert mm.pick_band({**measured, 3: None}, target) == 10


def test_pick_band_fails_on_falling_or_single_band():
    with pytest.raises(MeasurementError):
        mm.pick_band({0: 2e9, 4: 1.9e9}, 1.95e9)
    with pytest.raises(MeasurementError):
        mm.pick_band({4: 2e9}, 2e9)


def test_curve_code_known_answer():
    points = [[code, 3.0e9 + 1e6 * code] for code in (0, 256, 512, 768, 1023)]
    assert mm.curve_code(points, 3.15e9) == 150
    assert mm.curve_code(list(reversed(points)), 3.5e9) == 500


def test_curve_code_outside_or_falling_fails():
    points = [[code, 3.0e9 + 1e6 * code] for code in (0, 256, 512, 768, 1023)]
    with pytest.raises(MeasurementError):
        mm.curve_code(points, 2.9e9)
    with pytest.raises(MeasurementError):
        mm.curve_code([[code, 4e9 - 1e6 * code] for code in (0, 256, 512, 768, 1023)], 3.5e9)


def test_curve_slope_of_a_concave_curve():
    points = [[code, 3.0e9 + 2e6 * code - 600 * code ** 2] for code in (0, 256, 512, 768, 1023)]
    assert mm.curve_slope(points, 150) == pytest.approx(2e6 - 1200 * 150, rel=0.03)
    assert mm.curve_slope(points, 700) == pytest.approx(2e6 - 1200 * 700, rel=0.03)
    assert mm.curve_slope(points, 150) > mm.curve_slope(points, 700)


# impulse sensitivity

def test_kick_plan_spreads_phases():
    plan = mm.kick_plan(1e-9, 300e-12, kicks=10, checks=2, spacing=3)
    assert len(plan) == 12
    phases = np.array([(time - 1e-9) / 300e-12 for time, _ in plan[:10]])
    assert np.allclose(np.exp(2j * math.pi * phases), np.exp(2j * math.pi * np.arange(10) / 10))
    assert [scale for _, scale in plan] == [1.0] * 10 + [2.0] * 2
    assert all(later - earlier >= 2 * 300e-12 for (earlier, _), (later, _) in zip(plan, plan[1:]))


def test_kick_plan_fails_on_one_kick():
    with pytest.raises(MeasurementError):
        mm.kick_plan(0.0, 300e-12, kicks=1)


def test_kick_source_charge():
    text = mm.kick_source([(1e-9, 1.0), (2e-9, 2.0)], 0.2e-15, width=4e-12, edge=1e-12)
    assert text.startswith("iisf outn outp pwl(")
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")\n").split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current[:5], time[:5]) == pytest.approx(0.2e-15, rel=1e-6)
    assert np.trapezoid(current, time) == pytest.approx(0.6e-15, rel=1e-6)


def synthetic_edges(period, plan, sensitivity, cycles=120, first=0.3e-9):
    """Rising crossings of a ring whose phase advances by sensitivity(phase) * scale at each kick,
    settling over one cycle after it."""
    reference = first + np.arange(cycles) * period
    moved = np.zeros(cycles)
    for time, scale in plan:
        phase = 2 * math.pi * ((time - first) / period % 1)
        shift = -sensitivity(phase) * scale * period / (2 * math.pi)
        after = reference > time
        moved[after] += shift
        nearest = np.nonzero(after)[0][0]
        moved[nearest] -= 0.3 * shift
    return reference, reference + moved


def test_kick_shifts_known_answer():
    period = 285e-12
    plan = mm.kick_plan((4.05 * period) + 0.3e-9, period, kicks=12, checks=0)
    reference, kicked = synthetic_edges(period, plan, lambda phase: 0.02 * math.sin(phase) + 0.004)
    phases, shifts = mm.kick_shifts(reference, kicked, plan)
    assert np.allclose(phases, 2 * math.pi * (np.arange(12) / 12 + 0.05), atol=1e-6)
    assert np.allclose(shifts, 0.02 * np.sin(phases) + 0.004, atol=1e-9)


def test_kick_shifts_sign_earlier_edges_advance():
    period = 300e-12
    plan = [(1e-9 + 0.25 * period, 1.0), (1e-9 + 3.25 * period, 1.0)]
    reference = 0.1e-9 + np.arange(20) * period
    kicked = reference.copy()
    kicked[reference > plan[0][0]] -= 1e-12
    phases, shifts = mm.kick_shifts(reference, kicked, plan)
    assert shifts[0] == pytest.approx(2 * math.pi * 1e-12 / period)
    assert shifts[1] == pytest.approx(0.0, abs=1e-12)


def test_kick_shifts_fails_on_unpaired_runs():
    period = 300e-12
    plan = [(1e-9, 1.0), (2e-9, 1.0)]
    reference = np.arange(20) * period
    with pytest.raises(MeasurementError):
        mm.kick_shifts(reference, reference + 0.4 * period, plan)
    with pytest.raises(MeasurementError):
        mm.kick_shifts(reference[:2], reference[:2], plan)
    with pytest.raises(MeasurementError):
        mm.kick_shifts(reference, reference, list(reversed(plan)))


def test_isf_figures_known_answer():
    charge, qmax = 0.1e-15, 20e-15
    phases = 2 * math.pi * np.arange(24) / 24
    gamma = 0.5 * np.sin(phases) + 0.1
    shifts = gamma * charge / qmax
    checks = phases[::6]
    doubles = 2 * (0.5 * np.sin(checks) + 0.1) * charge / qmax
    result = mm.isf_figures(np.r_[phases, checks], np.r_[shifts, doubles], [1.0] * 24 + [2.0] * 4, charge, qmax)
    assert result["gamma_rms"] == pytest.approx(math.sqrt(0.125 + 0.01), rel=0.01)
    assert result["gamma_dc"] == pytest.approx(0.1, rel=0.02)
    assert result["per_coulomb"][6] == pytest.approx(0.6 / qmax, rel=1e-9)
    assert result["linearity"] == pytest.approx(0.0, abs=0.01)


def test_isf_figures_reports_nonlinear_doubles():
    charge, qmax = 0.1e-15, 20e-15
    phases = 2 * math.pi * np.arange(12) / 12
    shifts = 0.5 * np.sin(phases) * charge / qmax
    check = np.array([math.pi / 2])
    double = np.array([1.8 * 0.5 * charge / qmax])
    result = mm.isf_figures(np.r_[phases, check], np.r_[shifts, double], [1.0] * 12 + [2.0], charge, qmax)
    assert result["linearity"] == pytest.approx(0.1, rel=0.02)


def test_isf_figures_fails_on_few_or_nan_kicks():
    with pytest.raises(MeasurementError):
        mm.isf_figures([0.1, 0.2], [1e-3, 2e-3], [1.0, 1.0], 1e-16, 1e-14)
    phases = np.linspace(0, 6, 10)
    shifts = np.full(10, 1e-3)
    shifts[3] = math.nan
    with pytest.raises(MeasurementError):
        mm.isf_figures(phases, shifts, [1.0] * 10, 1e-16, 1e-14)


# noise spectra

def test_fit_noise_known_answer():
    frequency = np.logspace(3, 9, 31)
    white, flicker = 1e-23, 1e-17
    found = mm.fit_noise(frequency, white + flicker / frequency)
    assert found[0] == pytest.approx(white, rel=1e-3)
    assert found[1] == pytest.approx(flicker, rel=1e-3)


def test_fit_noise_white_only_and_corner_order():
    frequency = np.logspace(3, 9, 31)
    assert mm.fit_noise(frequency, np.full(31, 4e-24))[1] == pytest.approx(0.0, abs=1e-30)
    low = mm.fit_noise(frequency, 1e-23 + 1e-15 / frequency)
    high = mm.fit_noise(frequency, 1e-23 + 1e-19 / frequency)
    assert low[1] / high[1] == pytest.approx(1e4, rel=1e-3)


def test_fit_noise_fails_on_garbled_spectrum():
    frequency = np.logspace(3, 9, 31)
    spectrum = np.full(31, 1e-23)
    spectrum[4] = math.nan
    with pytest.raises(MeasurementError):
        mm.fit_noise(frequency, spectrum)
    with pytest.raises(MeasurementError):
        mm.fit_noise(frequency, -np.ones(31))
    with pytest.raises(MeasurementError):
        mm.fit_noise(frequency[:2], spectrum[:2])


def test_weighted_stage_noise_weights_by_gamma():
    grid = np.arange(256) * 2 * math.pi / 256
    gamma = np.where(np.mod(grid, math.pi) < math.pi / 2, 1.0, 0.0)
    phases = np.array([0.2, 0.6, 1.0, 1.8, 2.3, 2.8])
    parts = [(4e-23, 1e-16) if phase < math.pi / 2 else (1e-23, 1e-18) for phase in phases]
    white, flicker, gamma_dc = mm.weighted_stage_noise(phases, parts, grid, gamma)
    assert white == pytest.approx(4e-23, rel=0.1)
    assert flicker == pytest.approx(1e-16, rel=0.1)
    assert gamma_dc * math.sqrt(flicker) == pytest.approx(np.mean(gamma) * math.sqrt(1e-16), rel=0.1)


def test_weighted_stage_noise_flat_parts():
    grid = np.arange(64) * 2 * math.pi / 64
    gamma = 0.4 * np.sin(grid) + 0.05
    white, flicker, gamma_dc = mm.weighted_stage_noise([0.0, 1.0, 2.0], [(2e-23, 3e-17)] * 3, grid, gamma)
    assert (white, flicker) == (pytest.approx(2e-23), pytest.approx(3e-17))
    assert gamma_dc == pytest.approx(np.mean(gamma))


def pulses(time, starts, width):
    return np.where(np.any([(time >= start) & (time < start + width) for start in starts], axis=0), 1.2, 0.0)


def test_overlap_width_known_answer():
    time = np.linspace(0, 24e-9, 24001)
    up = pulses(time, [1e-9, 9e-9, 17e-9], 1.0e-9)
    dn = pulses(time, [1.4e-9, 9.4e-9, 17.4e-9], 0.6e-9)
    assert mm.overlap_width(time, up, dn, 0.6) == pytest.approx(0.6e-9, rel=0.01)
    assert mm.overlap_width(time, dn, up, 0.6) == pytest.approx(0.6e-9, rel=0.01)


def test_overlap_width_fails_without_overlap():
    time = np.linspace(0, 8e-9, 8001)
    with pytest.raises(MeasurementError):
        mm.overlap_width(time, pulses(time, [1e-9], 0.5e-9), pulses(time, [3e-9], 0.5e-9), 0.6)


def test_edge_time_noise_known_answer():
    # 1e-22 A^2/Hz over a 20 ps edge driven by 1 mA: variance 1e-22 / 2 * 20e-12 / 1e-6 = 1e-27 s^2
    assert mm.edge_time_noise(1e-22, 20e-12, 1e-3, 8e-9) == pytest.approx(2 * 1e-27 * 8e-9)
    assert mm.edge_time_noise(1e-22, 20e-12, 2e-3, 8e-9) == pytest.approx(mm.edge_time_noise(1e-22, 20e-12, 1e-3, 8e-9) / 4)
    with pytest.raises(MeasurementError):
        mm.edge_time_noise(1e-22, 0.0, 1e-3, 8e-9)


# front end

def probes():
    return [[error * 1e-12, code] for error, code in
            ((-240, 0), (-120, 2), (-60, 5), (-25, 7), (0, 7), (25, 9), (60, 11), (120, 14), (240, 15))]


def test_lock_error_interpolates_the_crossing():
    assert mm.lock_error(probes()) == pytest.approx(6.25e-12)
    shifted = [[error, min(15, code + 1)] for error, code in probes()]
    assert mm.lock_error(shifted) == pytest.approx(-33.75e-12)


def test_lock_error_fails_without_crossing():
    with pytest.raises(MeasurementError):
        mm.lock_error([[error, 3] for error, _ in probes()])


def test_check_probes():
    mm.check_probes(probes())
    falling = probes()
    falling[5][1] = 6
    with pytest.raises(MeasurementError):
        mm.check_probes(falling)
    mm.check_probes([[error, min(14, max(1, code))] for error, code in probes()])
    with pytest.raises(MeasurementError):
        mm.check_probes(probes()[2:])
    with pytest.raises(MeasurementError):
        mm.check_probes(probes()[:-2])
    with pytest.raises(MeasurementError):
        mm.check_probes(list(reversed(probes())))


def test_worst_in_both_orders():
    assert mm.worst({"vdd_first": 3.5e-7, "vcml_first": 4.9e-7}) == 4.9e-7
    assert mm.worst({"vdd_first": 4.9e-7, "vcml_first": 3.5e-7}) == 4.9e-7
    with pytest.raises(MeasurementError):
        mm.worst({})
    with pytest.raises(MeasurementError):
        mm.worst({"vdd_first": math.nan})


# parameter file

def parameters():
    return json.loads((CASES / "model_tt.json").read_text())


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameter_files_are_complete(corner):
    found = json.loads((CASES / f"model_{corner}.json").read_text())
    mm.check_parameters(found)
    assert found["corner"] == corner
    assert found["source"] == "schematic"
    assert f"--corner {corner}" in found["run"]
    bands = [value for value in found["ring"]["bands_hz"] if value]
    assert all(later > earlier for earlier, later in zip(bands, bands[1:]))


def test_check_parameters_fails_on_missing_or_garbled_fields():
    good = parameters()
    mm.check_parameters(good)
    for section, key in (("pump", "r_ohm"), ("noise", "ring"), ("ring", "dac_curves")):
        broken = copy.deepcopy(good)
        del broken[section][key]
        with pytest.raises(MeasurementError):
            mm.check_parameters(broken)
    broken = copy.deepcopy(good)
    broken["dac"]["tau_s"] = math.nan
    with pytest.raises(MeasurementError):
        mm.check_parameters(broken)
    broken = copy.deepcopy(good)
    del broken["run"]
    with pytest.raises(MeasurementError):
        mm.check_parameters(broken)


def test_flatten_names_by_path():
    found = dict(mm.flatten({"ring": {"bands_hz": [None, 2e9], "stages": 3}, "source": "schematic"}))
    assert found == {"ring_bands_hz1": 2e9, "ring_stages": 3}


def test_read_columns_fails_on_garbled_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-12\n 1e4 1e-12\n 1e5 1e-12\n")
    frequency, spectrum = mm.read_columns(path, ["onoise_spectrum"])
    assert frequency[1] == 1e4
    with pytest.raises(MeasurementError):
        mm.read_columns(path, ["inoise_spectrum"])
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-12\n 1e4 x\n 1e5 1e-12\n")
    with pytest.raises(MeasurementError):
        mm.read_columns(path, ["onoise_spectrum"])
    with pytest.raises(MeasurementError):
        mm.read_columns(tmp_path / "missing.txt", ["onoise_spectrum"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_model_reads_committed_parameter_files(corner):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model.corner import Corner
    found = Corner.load(CASES / f"model_{corner}.json")
    assert found.name == corner
    assert found.noise is not None
