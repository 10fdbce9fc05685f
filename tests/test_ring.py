import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402


def differential(frequency, cycles, steps=60, phase=0.3):
    time = np.arange(int(cycles * steps)) / (frequency * steps)
    return time, 0.25 * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_known_answer():
    time, signal = differential(3.5e9, 30)
    found, window = ring.frequency(time, signal, settle=8, count=12)
    assert found == pytest.approx(3.5e9, rel=1e-4)
    assert window[1] - window[0] == pytest.approx(12 / 3.5e9, rel=1e-4)


def test_frequency_counts_after_settling():
    slow, fast = 1.5e9, 2.0e9
    time_slow, signal_slow = differential(slow, 10, phase=0.0)
    time_fast, signal_fast = differential(fast, 20, phase=0.0)
    time = np.concatenate([time_slow, time_slow[-1] + (time_slow[1] - time_slow[0]) + time_fast])
    signal = np.concatenate([signal_slow, signal_fast])
    found, _ = ring.frequency(time, signal, settle=12, count=6)
    assert found == pytest.approx(fast, rel=1e-3)


def test_frequency_either_output_order():
    time, signal = differential(2.2e9, 30)
    straight, _ = ring.frequency(time, signal, settle=4, count=20)
    swapped, _ = ring.frequency(time, -signal, settle=4, count=20)
    assert straight == pytest.approx(2.2e9, rel=1e-4)
    assert swapped == pytest.approx(2.2e9, rel=1e-4)


def test_frequency_too_few_cycles_fails():
    time, signal = differential(3.0e9, 10)
    with pytest.raises(MeasurementError):
        ring.frequency(time, signal, settle=8, count=12)


def test_frequency_flat_signal_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasurementError):
        ring.frequency(time, np.full_like(time, 0.1), settle=2, count=4)


def test_frequency_garbled_signal_fails():
    time, signal = differential(3.0e9, 30)
    signal[700:900] = 0.25
    with pytest.raises(MeasurementError):
        ring.frequency(time, signal, settle=8, count=12)


def test_frequency_mismatched_arrays_fail():
    time, signal = differential(3.0e9, 30)
    with pytest.raises(MeasurementError):
        ring.frequency(time[:-5], signal, settle=8, count=12)


def test_overlap_known_answer():
    spans = [(1.0e9, 1.2e9), (1.1e9, 1.3e9), (1.25e9, 1.5e9)]
    # pairs: 0.1 GHz about 1.15 GHz, 0.05 GHz about 1.275 GHz
    assert ring.overlap_pct(spans) == pytest.approx(100 * 0.05 / 1.275, rel=1e-9)


def test_overlap_least_pair_either_end():
    narrow_first = [(1.0e9, 1.1e9), (1.09e9, 1.3e9), (1.2e9, 1.45e9)]
    narrow_last = [(1.0e9, 1.2e9), (1.1e9, 1.3e9), (1.29e9, 1.45e9)]
    assert ring.overlap_pct(narrow_first) == pytest.approx(100 * 0.01e9 / 1.095e9, rel=1e-9)
    assert ring.overlap_pct(narrow_last) == pytest.approx(100 * 0.01e9 / 1.295e9, rel=1e-9)


def test_overlap_gap_is_negative():
    assert ring.overlap_pct([(1.0e9, 1.1e9), (1.2e9, 1.3e9)]) == pytest.approx(-100 * 0.1 / 1.15, rel=1e-9)


@pytest.mark.parametrize("spans", [
    [(1.0e9, 1.2e9)],
    [],
    [(1.0e9, 1.2e9), (1.3e9, 1.1e9)],
    [(1.0e9, 1.2e9), (float("nan"), 1.4e9)],
    [(0.0, 1.2e9), (1.1e9, 1.4e9)],
])
def test_overlap_garbled_spans_fail(spans):
    with pytest.raises(MeasurementError):
        ring.overlap_pct(spans)


def test_deck_sets_band_and_code_bits():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vcml": 2.5, "process": "tt"}
    deck = ring.ring_deck(settings, 10, 513, fine_offset=0.05)
    assert "vl_band3 l_band3 0 {1*vdd}" in deck and "vl_band2 l_band2 0 {0*vdd}" in deck
    assert "vl_band1 l_band1 0 {1*vdd}" in deck and "vl_band0 l_band0 0 {0*vdd}" in deck
    assert "vl_code9 l_code9 0 {1*vdd}" in deck and "vl_code0 l_code0 0 {1*vdd}" in deck
    assert "vl_code1 l_code1 0 {0*vdd}" in deck
    assert "vfine_offset fine_source vfine_ref 0.050000" in deck


def test_bandwidth_single_pole():
    frequency = np.logspace(6, 10, 81)
    gain = 0.4 / np.sqrt(1 + (frequency / 80e6) ** 2)
    assert ring.bandwidth(frequency, gain) == pytest.approx(80e6, rel=0.01)


def test_bandwidth_flat_sweep_fails():
    frequency = np.logspace(6, 10, 81)
    with pytest.raises(MeasurementError):
        ring.bandwidth(frequency, np.full_like(frequency, 0.4))


@pytest.mark.parametrize("gain", [np.array([0.0, 0.1, 0.05]), np.array([0.4, np.nan, 0.1])])
def test_bandwidth_garbled_gain_fails(gain):
    with pytest.raises(MeasurementError):
        ring.bandwidth(np.array([1e6, 1e7, 1e8]), gain)
