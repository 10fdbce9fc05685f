import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_startup  # noqa: E402
import cp_modes  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402


# wrdata tables

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" v-sweep v(vfine) i(Vammeter)\n 0.3 0.3 1e-5\n 0.4 0.4 2e-5\n")
    table = cp_modes.read_table(path)
    assert table["i(vammeter)"][1] == pytest.approx(2e-5)
    assert list(table["v(vfine)"]) == [0.3, 0.4]


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        cp_modes.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 nan-ish\n",
    " time v(a)\n 0 1 2\n 1e-9 1 2\n",
    " time v(a)\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        cp_modes.read_table(path)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2 vcml=2.5\n")
    settings = dict(header=str(header), netlist=str(tmp_path / "cells.spice"))
    with pytest.raises(SimulationError):
        cp_modes.includes(settings)


def test_stdcells_included_only_when_absent(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2 vcml=2.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp a b\n.ends\n")
    settings = dict(header=str(header), netlist=str(netlist))
    assert "sg13g2_stdcell.spice" in cp_modes.includes(settings)
    netlist.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert "sg13g2_stdcell.spice" in cp_modes.includes(settings)
    netlist.write_text("".join(f".SUBCKT {cell} Y A VDD VSS\n.ends\n"
                               for cell in ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_buf_2")))
    assert "sg13g2_stdcell.spice" not in cp_modes.includes(settings)


# pump currents from the sweeps

def test_resistance_and_pump_current_known_answer():
    vref = np.full(5, 0.5)
    vfine = np.linspace(0.3, 0.7, 5)
    off = (vfine - vref) / 3500.0
    assert cp_modes.series_resistance(vfine, vref, off) == pytest.approx(3500.0)
    up = off - 100e-6
    assert cp_modes.pump_current(vfine, vref, up, 3500.0) == pytest.approx(np.full(5, 100e-6))
    down = off + 100e-6
    assert cp_modes.pump_current(vfine, vref, down, 3500.0) == pytest.approx(np.full(5, -100e-6))


def test_resistance_without_current_fails():
    with pytest.raises(SimulationError):
        cp_modes.series_resistance([0.5, 0.6], [0.5, 0.5], [0.0, 0.0])


def test_interpolation_and_range():
    assert cp_modes.at([0.2, 0.4], [10.0, 30.0], 0.25) == pytest.approx(15.0)
    with pytest.raises(SimulationError):
        cp_modes.at([0.2, 0.4], [10.0, 30.0], 0.85)


def test_mismatch_is_worst_in_window_either_order():
    vfine = np.array([0.2, 0.3, 0.5, 0.8, 0.9])
    up = np.array([100.0, 100.0, 100.0, 100.0, 100.0])
    down = np.array([50.0, 95.0, 100.0, 90.0, 50.0])
    expected = 100 * 10 / 95
    assert cp_modes.worst_mismatch_pct(vfine, up, down) == pytest.approx(expected)
    assert cp_modes.worst_mismatch_pct(vfine, down, up) == pytest.approx(expected)
    assert cp_modes.worst_mismatch_pct(vfine, up, up / 2) == pytest.approx(100 * 50 / 75)


def test_mismatch_needs_points_in_window():
    with pytest.raises(SimulationError):
        cp_modes.worst_mismatch_pct([0.1, 0.2], [1.0, 1.0], [1.0, 1.0])


# charge per cycle

def test_window_mean_of_a_pulse_train():
    period = 8e-9
    time = np.linspace(0, 10 * period, 100001)
    value = np.where((time % period) < 2e-9, 1.0, 0.0)
    assert cp_modes.window_mean(time, value, 5 * period, 10 * period) == pytest.approx(0.25, abs=2e-3)
    with pytest.raises(SimulationError):
        cp_modes.window_mean(time, value, 5 * period, 11 * period)


def test_charge_sign_and_size():
    # 100 uA for 100 ps a cycle into 3.5 kohm raises the mean drop by 10 fC * 125 MHz * 3.5 kohm
    drop = 10e-15 / 8e-9 * 3500.0
    assert cp_modes.charge_per_cycle(drop + 1e-3, 1e-3, 3500.0) == pytest.approx(10e-15)
    assert cp_modes.charge_per_cycle(-drop, 0.0, 3500.0) == pytest.approx(-10e-15)


def test_pulse_mismatch_known_answer_and_swapped_sign():
    figures = cp_modes.pulse_mismatch(11e-15, -9e-15, 1e-15, 100e-6, 0.5e-9)
    assert figures["updn_gain_mismatch_pct"] == pytest.approx(0.0)
    assert figures["overlap_mismatch_pct"] == pytest.approx(2.0)
    figures = cp_modes.pulse_mismatch(12e-15, -8e-15, 0.0, 100e-6, 0.5e-9)
    assert figures["updn_gain_mismatch_pct"] == pytest.approx(40.0)
    figures = cp_modes.pulse_mismatch(8e-15, -12e-15, 0.0, 100e-6, 0.5e-9)
    assert figures["updn_gain_mismatch_pct"] == pytest.approx(-40.0)


def test_pulse_mismatch_with_swapped_edges_fails():
    with pytest.raises(SimulationError):
        cp_modes.pulse_mismatch(-10e-15, 10e-15, 0.0, 100e-6, 0.5e-9)


def test_pulses_end_together_and_the_wider_starts_first():
    up, dn = cp_modes.pulse_points([0.6e-9], [0.5e-9], 2, 1, 1.2)
    up_rise = next(t for t, v in up if v > 0)
    dn_rise = next(t for t, v in dn if v > 0)
    assert dn_rise - up_rise == pytest.approx(0.1e-9)
    assert up[-2][0] == pytest.approx(dn[-2][0])
    assert up_rise > 2 * cp_modes.PERIOD


# bias start-up

def test_settle_time_of_an_exponential():
    tau = 50e-9
    time = np.linspace(0, 1e-6, 200001)
    value = 20e-6 * (1 - np.exp(-time / tau))
    settle = bias_startup.settle_time(time, value, 20e-6, 0.01, 0.0)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-3)
    later = bias_startup.settle_time(time, value, 20e-6, 0.01, 100e-9)
    assert later == pytest.approx(tau * np.log(100) - 100e-9, rel=1e-3)


def test_settle_time_of_a_signal_that_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(np.arange(1001) % 2 == 0, 19e-6, 21e-6)
    assert bias_startup.settle_time(time, value, 20e-6, 0.01, 0.0) == pytest.approx(1e-6)


def test_settle_time_needs_a_window():
    with pytest.raises(SimulationError):
        bias_startup.settle_time([0.0, 1e-9], [1.0, 1.0], 1.0, 0.01, 2e-9)
    with pytest.raises(SimulationError):
        bias_startup.settle_time([0.0, 1e-9], [0.0, 0.0], 0.0, 0.01, 0.0)


def test_started_flag_catches_one_dead_output_in_any_place():
    assert bias_startup.started([20e-6, 19e-6, 23e-6]) == 1
    assert bias_startup.started([0.1e-6, 20e-6, 20e-6]) == 0
    assert bias_startup.started([20e-6, 20e-6, 0.1e-6]) == 0
    assert bias_startup.started([20e-6, 45e-6]) == 0
    with pytest.raises(SimulationError):
        bias_startup.started([])


def test_spread_either_order():
    assert bias_startup.spread_pct([18e-6, 22e-6], 20e-6) == pytest.approx(20.0)
    assert bias_startup.spread_pct([22e-6, 18e-6], 20e-6) == pytest.approx(20.0)
    with pytest.raises(SimulationError):
        bias_startup.spread_pct([20e-6], 20e-6)
