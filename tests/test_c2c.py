import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import clock  # noqa: E402
import lv_stress  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def flat_devices():
    deck = (CASES / "lv_stress_deck.sp").read_text()
    return lv_stress.deck_devices(deck, CASES)


def test_flattener_finds_every_lv_device_with_flat_nets():
    devices = dict(flat_devices())
    assert sorted(devices) == ["xmtop", "xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp"]
    assert devices["xtop.x1.xp"] == {"d": "xtop.mid", "g": "a", "s": "vdd", "b": "vdd"}
    assert devices["xtop.x2.xn"] == {"d": "b", "g": "xtop.mid", "s": "0", "b": "0"}
    assert devices["xmtop"] == {"d": "b", "g": "a", "s": "0", "b": "0"}
    assert lv_stress.nets(flat_devices()) == ["a", "b", "vdd", "xtop.mid"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(lv_stress.NetlistError):
        lv_stress.deck_devices(".include nowhere.spice\nxa 1 2 0 0 sg13_lv_nmos\n.end\n", tmp_path)


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(lv_stress.NetlistError):
        lv_stress.deck_devices("xa 1 2 mystery\n.end\n", tmp_path)


def test_wrong_port_count_and_unclosed_subcircuit_fail(tmp_path):
    with pytest.raises(lv_stress.NetlistError):
        lv_stress.deck_devices(".subckt cell a b\nxm a b 0 0 sg13_lv_nmos\n.ends\nx1 n1 cell\n", tmp_path)
    with pytest.raises(lv_stress.NetlistError):
        lv_stress.deck_devices(".subckt cell a b\nxm a b 0 0 sg13_lv_nmos\n", tmp_path)


def stress_table(gate_peak, drain_peak):
    time = np.linspace(0, 1e-6, 101)
    gate = 0.2 + (gate_peak - 0.2) * np.sin(np.pi * time / 1e-6)
    drain = np.full_like(time, drain_peak)
    return {"v(g)": gate, "v(d)": drain, "v(s)": np.zeros_like(time)}


def test_worst_stress_known_answer_either_order():
    devices = [("first", {"d": "d", "g": "g", "s": "s", "b": "0"}),
               ("second", {"d": "s", "g": "d", "s": "0", "b": "0"})]
    volts, device, pair = lv_stress.worst_stress(stress_table(1.5, 1.2), devices)
    assert volts == pytest.approx(1.5)
    assert (device, pair) == ("first", "gs")
    volts, device, pair = lv_stress.worst_stress(stress_table(0.6, 1.3), devices)
    assert volts == pytest.approx(1.3)
    assert device == "first" and pair == "ds"
    volts, device, pair = lv_stress.worst_stress(stress_table(0.6, 1.3), devices[::-1])
    assert volts == pytest.approx(1.3)
    assert device == "second"


def test_negative_gate_counts_by_magnitude():
    devices = [("only", {"d": "d", "g": "g", "s": "s", "b": "0"})]
    table = stress_table(-1.4, 0.0)
    assert lv_stress.worst_stress(table, devices)[0] == pytest.approx(1.4)


def test_unsaved_or_garbled_net_fails():
    devices = [("only", {"d": "x", "g": "g", "s": "s", "b": "0"})]
    with pytest.raises(lv_stress.NetlistError):
        lv_stress.worst_stress(stress_table(1.0, 0.0), devices)
    table = stress_table(1.0, 0.0)
    table["v(g)"][5] = np.nan
    with pytest.raises(lv_stress.NetlistError):
        lv_stress.worst_stress(table, [("only", {"d": "d", "g": "g", "s": "s", "b": "0"})])


def square(duty, period=1 / 3.5e9, cycles=40, supply=1.2, edge=10e-12):
    """Trapezoid clock of the given duty with edges of EDGE, sampled finely."""
    corners, levels = [], []
    for cycle in range(cycles):
        start = cycle * period
        corners += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [0.0, supply, supply, 0.0]
    time = np.arange(0, cycles * period, period / 400)
    return time, np.interp(time, corners, levels)


def test_duty_cycle_known_answer():
    time, wave = square(0.4)
    duty, periods = clock.duty_cycle(time, wave, 0.6, 5 / 3.5e9)
    assert duty == pytest.approx(40.0, abs=0.2)
    assert periods.mean() == pytest.approx(1 / 3.5e9, rel=1e-3)
    time, wave = square(0.6)
    assert clock.duty_cycle(time, wave, 0.6, 5 / 3.5e9)[0] == pytest.approx(60.0, abs=0.2)


def test_inverted_clock_gives_the_other_duty():
    time, wave = square(0.3)
    duty = clock.duty_cycle(time, 1.2 - wave, 0.6, 5 / 3.5e9)[0]
    assert duty == pytest.approx(70.0, abs=0.2)


def test_stuck_clock_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        clock.duty_cycle(time, np.full_like(time, 0.9), 0.6, 1e-9)


def test_rail_gap_either_side():
    assert clock.rail_gap_pct([0.0, 1.08], 1.2) == pytest.approx(10.0)
    assert clock.rail_gap_pct([0.12, 1.2], 1.2) == pytest.approx(10.0)
    assert clock.rail_gap_pct([0.06, 1.14], 1.2) == pytest.approx(5.0)
    assert clock.rail_gap_pct([0.03, 1.08], 1.2) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        clock.rail_gap_pct([], 1.2)


def test_ring_output_moves_with_vcml_and_unknown_corner_fails():
    low, high = clock.ring_output({"process": "tt", "temp": "27", "corner": "tt", "vcml": 2.5})
    assert (low, high) == pytest.approx((2.2737, 2.4545))
    low, high = clock.ring_output({"process": "ss", "temp": "-40.0", "corner": "ss", "vcml": 2.625})
    assert (low, high) == pytest.approx((2.3430, 2.5748))
    with pytest.raises(SimulationError):
        clock.ring_output({"process": "tt", "temp": "105", "corner": "tt", "vcml": 2.5})


def test_include_path_keeps_its_case(tmp_path):
    folder = tmp_path / "Run.AbC"
    folder.mkdir()
    (folder / "Header.spice").write_text("R1 a b 1k\n")
    deck = f".include {folder / 'Header.spice'}\nC1 A 0 1f\n"
    lines = lv_stress.expand(deck, folder)
    assert lines == ["r1 a b 1k", "c1 a 0 1f"]
