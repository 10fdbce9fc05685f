import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import chain  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

VDD = 1.2


def sine(frequency, cycles, steps=50, phase=0.0):
    time = np.arange(int(cycles * steps) + 1) / (frequency * steps)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def pulses(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = VDD
    return value


def chain_waves(n, periods, frequency=4.5e9, skip=None, release_cycles=20, count=0):
    """Ring input and fb as the bench records them, fb rising once every n ring cycles."""
    total = release_cycles + (periods + 2) * n
    time, ring = sine(frequency, total)
    fb_edges = [(release_cycles + 3 + k * n + 0.3) / frequency for k in range(periods + 1)]
    if skip is not None:
        fb_edges.pop(skip)
    waves = {"time": time, "v(outp)": 2.2 + 0.1 * ring, "v(outn)": 2.2 - 0.1 * ring,
             "v(fb)": pulses(time, fb_edges, 2 / frequency)}
    for k in range(chain.BITS):
        waves[f"v(meas_count{k})"] = np.full_like(time, VDD * (count >> k & 1))
    return waves, release_cycles / frequency


# frequency plan

@pytest.mark.parametrize("m, expected", [(7, (3, 1, 14)), (8, (4, 0, 16)), (13, (6, 1, 26)), (14, (7, 0, 28))])
def test_plan(m, expected):
    assert chain.plan(m) == expected


@pytest.mark.parametrize("m", [6, 15])
def test_plan_outside_range(m):
    with pytest.raises(ValueError):
        chain.plan(m)


# edges

def test_rising_edges_of_a_sine():
    time, value = sine(1e9, 10)
    edges = chain.rising_edges(time, value, 0.0)
    assert len(edges) == 9
    assert np.diff(edges) == pytest.approx(np.full(8, 1e-9), rel=1e-6)
    assert edges[0] == pytest.approx(1e-9, rel=1e-4)


def test_rising_edges_ignore_falling_crossings():
    time, value = sine(1e9, 10)
    rising = chain.rising_edges(time, value, 0.5)
    falling = chain.rising_edges(time, -value, -0.5)
    assert (rising % 1e-9) == pytest.approx(np.full(len(rising), 1e-9 / 12), abs=1e-12)
    assert (falling % 1e-9) == pytest.approx(np.full(len(falling), 5e-9 / 12), abs=1e-12)


# cycle counts

def test_counts_of_a_correct_divider():
    ring = np.arange(200) * 1.0
    fb = np.arange(5, 200, 28) + 0.4
    assert chain.cycle_counts(ring, fb) == [28] * 6


def test_count_errors_flags_wrong_and_missing_periods():
    assert chain.count_errors([28] * 6, 28, 6) == 0
    assert chain.count_errors([28, 27, 28, 29, 28, 28], 28, 6) == 2
    assert chain.count_errors([14, 14, 14, 14, 14, 14], 28, 6) == 6
    assert chain.count_errors([28, 28], 28, 6) == 4
    assert chain.count_errors([], 28, 6) == 6


def test_count_errors_looks_only_at_the_fixed_periods():
    assert chain.count_errors([28] * 6 + [3], 28, 6) == 0


def test_count_errors_rejects_a_bad_request():
    with pytest.raises(ValueError):
        chain.count_errors([28], 0, 6)


# whole measurement on synthetic waveforms

def test_measure_counts_a_correct_chain():
    waves, release = chain_waves(14, 7)
    counts, errors, frequency = chain.measure(waves, 7, release, VDD)
    assert counts[:6] == [14] * 6
    assert errors == 0
    assert frequency == pytest.approx(4.5e9, rel=1e-4)


def test_measure_catches_a_halved_divider():
    waves, release = chain_waves(14, 7)
    _, errors, _ = chain.measure(waves, 14, release, VDD)
    assert errors == 6


def test_measure_catches_a_missing_fb_edge():
    waves, release = chain_waves(28, 7, skip=3)
    counts, errors, _ = chain.measure(waves, 14, release, VDD)
    assert 56 in counts
    assert errors >= 1


def test_measure_needs_a_ring():
    waves, release = chain_waves(14, 7)
    waves["v(outp)"] = np.full_like(waves["time"], 2.2)
    waves["v(outn)"] = np.full_like(waves["time"], 2.2)
    with pytest.raises(SimulationError):
        chain.measure(waves, 7, release, VDD)


# measurement counter

def test_expected_count_clear_of_edges():
    edges = np.arange(1, 11) * 1e-9
    assert chain.expected_meas_counts(edges, 2.5e-9, 7.5e-9, 30e-12) == {5}


def test_expected_count_edge_just_after_start_may_be_missed():
    edges = np.arange(1, 11) * 1e-9
    assert chain.expected_meas_counts(edges, 2.99e-9, 7.5e-9, 30e-12) == {4, 5}


def test_expected_count_edge_just_after_stop_may_count():
    edges = np.arange(1, 11) * 1e-9
    assert chain.expected_meas_counts(edges, 2.5e-9, 6.99e-9, 30e-12) == {4, 5}


def test_expected_count_needs_a_window():
    with pytest.raises(ValueError):
        chain.expected_meas_counts(np.arange(5) * 1e-9, 3e-9, 2e-9, 30e-12)


def test_read_count_most_significant_first():
    bits = [VDD] + [0.0] * 11
    assert chain.read_count(bits, VDD) == 2048
    assert chain.read_count(bits[::-1], VDD) == 1


def test_read_count_value():
    bits = [0.0] * 6 + [VDD, 0.0, 0.0, VDD, 0.0, VDD]
    assert chain.read_count(bits, VDD) == 37


def test_read_count_rejects_a_mid_level_bit():
    with pytest.raises(SimulationError):
        chain.read_count([0.0] * 11 + [0.6], VDD)


def test_read_count_rejects_a_short_word():
    with pytest.raises(SimulationError):
        chain.read_count([0.0] * 11, VDD)


def test_measure_reads_the_counter_against_the_clock():
    waves, _ = chain_waves(28, 7, count=37)
    time = waves["time"]
    pclk_edges = np.arange(1, 400) * 1e-9 + 0.1e-9
    pclk_edges = pclk_edges[pclk_edges < time[-1] - 1e-9]
    waves["v(xdivider.pclk)"] = pulses(time, pclk_edges, 0.4e-9)
    start, stop = 10.5e-9, 47.5e-9
    waves["v(meas_en)"] = pulses(time, [start], stop - start)
    assert chain.measure_counter(waves, VDD) == (37, 0)
    waves, _ = chain_waves(28, 7, count=18)
    waves["v(xdivider.pclk)"] = pulses(time, pclk_edges, 0.4e-9)
    waves["v(meas_en)"] = pulses(waves["time"], [start], stop - start)
    assert chain.measure_counter(waves, VDD) == (18, 19)


def test_measure_needs_one_enable_window():
    waves, _ = chain_waves(28, 7, count=37)
    waves["v(xdivider.pclk)"] = np.zeros_like(waves["time"])
    waves["v(meas_en)"] = np.zeros_like(waves["time"])
    with pytest.raises(SimulationError):
        chain.measure_counter(waves, VDD)


def test_measure_counter_needs_its_vectors():
    waves, _ = chain_waves(28, 7, count=37)
    with pytest.raises(SimulationError):
        chain.measure_counter(waves, VDD)


# waveform files

def test_read_waveforms(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(fb) v(outp)\n 0 0 2.2\n 1e-12 0.1 2.25\n 2e-12 0.2 2.3\n")
    waves = chain.read_waveforms(path)
    assert list(waves) == ["time", "v(fb)", "v(outp)"]
    assert waves["v(outp)"][-1] == pytest.approx(2.3)


def test_read_waveforms_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        chain.read_waveforms(tmp_path / "none.txt")


@pytest.mark.parametrize("body", [
    " time v(fb)\n 0 0\n 1e-12\n 2e-12 0.2\n",
    " time v(fb)\n 0 0\n 1e-12 nan?\n 2e-12 0.2\n",
    " time v(fb)\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n",
    " time v(fb)\n",
])
def test_read_waveforms_garbled(tmp_path, body):
    path = tmp_path / "w.txt"
    path.write_text(body)
    with pytest.raises(SimulationError):
        chain.read_waveforms(path)


# run length

def test_run_fits_near_the_estimate():
    assert chain.run_fits(5.4, 5.4)
    assert chain.run_fits(5.3, 5.4)


def test_run_fits_rejects_a_ring_far_off():
    assert not chain.run_fits(2.7, 5.4)
    assert not chain.run_fits(6.0, 5.4)
    assert not chain.run_fits(5.4, 2.7)


def test_run_fits_needs_positive_frequencies():
    with pytest.raises(ValueError):
        chain.run_fits(0.0, 5.4)


# kit cells of the deck itself


def test_kit_library_added_when_the_netlist_lacks_a_deck_cell():
    assert chain.kit_include(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n") == [f".include {chain.STDCELLS}"]


def test_no_kit_library_when_the_netlist_carries_the_deck_cells():
    text = ".SUBCKT sg13g2_buf_2 X A VDD VSS\n.ends\n.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n"
    assert chain.kit_include(text) == []
