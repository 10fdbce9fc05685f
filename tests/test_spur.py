import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_measure as measure  # noqa: E402
import spur  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

F_REF = 125e6
PERIOD = 1 / F_REF


def uneven_time(stop, step=5e-12, seed=3):
    """A rising, unevenly spaced time axis like a simulator's, from 0 to STOP."""
    generator = np.random.default_rng(seed)
    steps = step * (0.3 + 1.4 * generator.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_harmonic_amplitude_of_known_sinusoid():
    time = uneven_time(5 * PERIOD)
    wave = 0.5 + 2e-4 * np.sin(2 * np.pi * F_REF * time + 0.7) + 5e-5 * np.cos(2 * np.pi * 3 * F_REF * time)
    amplitudes = spur.harmonic_amplitudes(time, wave, F_REF, 1.5 * PERIOD, 3)
    assert amplitudes[0] == pytest.approx(2e-4, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0, abs=1e-7)
    assert amplitudes[2] == pytest.approx(5e-5, rel=1e-2)
    assert amplitudes[3] == pytest.approx(0, abs=1e-7)


def test_harmonic_amplitude_with_settling_drift():
    # a ramp over the window would read as a fundamental of about 1/pi of its rise a period
    time = uneven_time(6 * PERIOD)
    wave = 1e-4 * np.sin(2 * np.pi * F_REF * time) + 1e-3 * time / PERIOD
    amplitude = spur.harmonic_amplitudes(time, wave, F_REF, 2 * PERIOD, 3)[0]
    assert amplitude == pytest.approx(1e-4, rel=1e-3)


def test_harmonic_window_outside_waveform_fails():
    time = uneven_time(3 * PERIOD)
    wave = np.sin(2 * np.pi * F_REF * time)
    with pytest.raises(measure.MeasurementError):
        spur.harmonic_amplitudes(time, wave, F_REF, 1.5 * PERIOD, 2)


def test_harmonic_garbled_waveform_fails():
    time = uneven_time(3 * PERIOD)
    wave = np.sin(2 * np.pi * F_REF * time)
    wave[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        spur.harmonic_amplitudes(time, wave, F_REF, 0.0, 2)
    with pytest.raises(measure.MeasurementError):
        spur.harmonic_amplitudes(time[::-1], np.sin(2 * np.pi * F_REF * time), F_REF, 0.0, 2)


def test_sideband_of_known_index():
    # beta = 0.02 puts each sideband at beta / 2 = 0.01, -40 dBc
    assert spur.sideband_dbc(0.02 * F_REF, F_REF) == pytest.approx(-40.0, abs=1e-9)
    # 1.9 GHz/V and 0.2 mV at 125 MHz: beta = 3.04e-3, each sideband at -56.363 dBc
    assert spur.sideband_dbc(1.9e9 * 0.2e-3, F_REF) == pytest.approx(-56.363, abs=1e-3)


def test_sideband_of_no_deviation_fails():
    for deviation in (0.0, -1e3, math.nan):
        with pytest.raises(measure.MeasurementError):
            spur.sideband_dbc(deviation, F_REF)


def test_worst_harmonic_in_both_orders():
    levels = {1: -60.0, 2: -52.5, 3: -70.0}
    assert spur.worst(levels) == (2, -52.5)
    assert spur.worst(dict(reversed(list(levels.items())))) == (2, -52.5)
    assert spur.worst({1: -41.0, 2: -45.0}) == (1, -41.0)
    assert spur.worst({2: -45.0, 1: -41.0}) == (1, -41.0)
    with pytest.raises(measure.MeasurementError):
        spur.worst({})
    with pytest.raises(measure.MeasurementError):
        spur.worst({1: math.nan, 2: -50.0})


def modulated_edges(carrier, deviation, stop, drift=0.0):
    """Rising edges of a carrier whose frequency is CARRIER + DEVIATION cos(2 pi f_ref t) + DRIFT t."""
    time = np.linspace(0, stop, 400001)
    frequency = carrier + deviation * np.cos(2 * np.pi * F_REF * time) + drift * time
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    return np.interp(np.arange(1, math.floor(cycles[-1])), cycles, time)


def test_edge_deviation_known_answer():
    edges = modulated_edges(3.5e9, 2e6, 3.2 * PERIOD, drift=5e6 / PERIOD)
    deviation, mean = spur.edge_deviation(edges, F_REF, PERIOD, 2)
    assert deviation == pytest.approx(2e6, rel=1e-2)
    assert mean == pytest.approx(3.5e9 + 5e6 * 2, rel=1e-3)
    assert spur.sideband_dbc(deviation, F_REF) == pytest.approx(20 * math.log10(2e6 / 2 / F_REF), abs=0.1)


def test_edge_deviation_swapped_edges_fail():
    edges = modulated_edges(3.5e9, 2e6, 3.2 * PERIOD)
    edges[40], edges[41] = edges[41], edges[40]
    with pytest.raises(measure.MeasurementError):
        spur.edge_deviation(edges, F_REF, PERIOD, 2)


def test_edge_deviation_short_or_garbled_list_fails():
    edges = modulated_edges(3.5e9, 2e6, 3.2 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        spur.edge_deviation(edges[edges < 2 * PERIOD], F_REF, PERIOD, 2)
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        spur.edge_deviation(garbled, F_REF, PERIOD, 2)


def write_ring_table(path, time, outp, outn):
    lines = ["time outp outn"] + [f"{t:.12e} {p:.9e} {n:.9e}" for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(lines) + "\n")


def test_ripple_deviation_from_table(tmp_path):
    time = np.arange(0, 3.2 * PERIOD, 2e-12)
    phase = 2 * np.pi * 3.5e9 * time + 1.5e6 / F_REF * np.sin(2 * np.pi * F_REF * time)
    write_ring_table(tmp_path / "ripple.txt", time, 1.5 + 0.3 * np.sin(phase), 1.5 - 0.3 * np.sin(phase))
    deviation, mean = spur.ripple_deviation(tmp_path / "ripple.txt", F_REF, PERIOD, 2)
    assert deviation == pytest.approx(1.5e6, rel=2e-2)
    assert mean == pytest.approx(3.5e9, rel=1e-4)


def test_ripple_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        spur.ripple_deviation(tmp_path / "absent.txt", F_REF, PERIOD, 2)
    time = np.arange(0, 3.2 * PERIOD, 2e-12)
    write_ring_table(tmp_path / "ripple.txt", time, np.sin(2 * np.pi * 3.5e9 * time), 0 * time)
    lines = (tmp_path / "ripple.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "ripple.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        spur.ripple_deviation(tmp_path / "ripple.txt", F_REF, PERIOD, 2)
    (tmp_path / "noring.txt").write_text("time outp\n0 0\n1e-12 1\n")
    with pytest.raises(measure.MeasurementError):
        spur.ripple_deviation(tmp_path / "noring.txt", F_REF, PERIOD, 2)


def test_lock_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError):
        spur.read_lock_table(tmp_path / "absent.txt")
    header = "time " + " ".join(f"v({name})" for name in spur.LOCK_SIGNALS)
    rows = [" ".join(["{:.6e}".format(step * 1e-11)] + ["0.5"] * len(spur.LOCK_SIGNALS)) for step in range(20)]
    (tmp_path / "lock.txt").write_text("\n".join([header] + rows) + "\n")
    assert spur.read_lock_table(tmp_path / "lock.txt")["vfine"][3] == 0.5
    rows[7] = rows[7][: len(rows[7]) // 2]
    (tmp_path / "lock.txt").write_text("\n".join([header] + rows) + "\n")
    with pytest.raises(SimulationError):
        spur.read_lock_table(tmp_path / "lock.txt")
    (tmp_path / "short.txt").write_text("time v(vfine)\n" + "\n".join(f"{k}e-12 0.5" for k in range(20)) + "\n")
    with pytest.raises(SimulationError):
        spur.read_lock_table(tmp_path / "short.txt")


def test_pump_trim_from_own_swing():
    # 2 pi 2.7 MHz 28 / (1.9 GHz/V * 1.5 mV) = 166.7, held to the top code
    assert spur.pump_trim(1.9e9, 1.5e-3) == 31
    # 2 pi 2.7 MHz 28 / (1.9 GHz/V * 12.5 mV) = 20.0, and twice the swing a step halves the code
    assert spur.pump_trim(1.9e9, 12.5e-3) == 20
    assert spur.pump_trim(1.9e9, 25e-3) == 10
    with pytest.raises(SimulationError):
        spur.pump_trim(0.0, 1e-3)
