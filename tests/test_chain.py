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

def stepped_waves(first, second, periods=6, frequency=4.5e9, release_cycles=6, skip=None, transition=None):
    """Ring input and fb with fb every FIRST ring cycles, a program change, then every SECOND."""
    fb_cycles = [release_cycles + 29 + k * first + 0.3 for k in range(periods + 1)]
    change_cycles = fb_cycles[-1] + 9
    fb_cycles.append(fb_cycles[-1] + (first if transition is None else transition))
    fb_cycles += [fb_cycles[-1] + k * second for k in range(1, periods + 2)]
    if skip is not None:
        fb_cycles.pop(skip)
    time, ring = sine(frequency, fb_cycles[-1] + 4)
    waves = {"time": time, "v(outp)": 2.2 + 0.1 * ring, "v(outn)": 2.2 - 0.1 * ring,
             "v(fb)": pulses(time, [cycles / frequency for cycles in fb_cycles], 2 / frequency)}
    return waves, release_cycles / frequency, change_cycles / frequency


def test_measure_counts_a_correct_chain():
    waves, release, change = stepped_waves(14, 28)
    before, after, frequency = chain.measure(waves, release, change, VDD)
    assert before == [14] * 6
    assert after[:6] == [28] * 6
    assert frequency == pytest.approx(4.5e9, rel=1e-4)


def test_measure_leaves_out_the_period_of_the_change():
    waves, release, change = stepped_waves(14, 28, transition=19)
    before, after, _ = chain.measure(waves, release, change, VDD)
    assert 19 not in before + after
    assert chain.count_errors(before, 14, 6) == 0
    assert chain.count_errors(after, 28, 6) == 0


def test_measure_keeps_the_two_programs_apart():
    waves, release, change = stepped_waves(28, 14)
    before, after, _ = chain.measure(waves, release, change, VDD)
    assert chain.count_errors(before, 14, 6) == 6
    assert chain.count_errors(after, 28, 6) == 6
    assert chain.count_errors(before, 28, 6) == 0
    assert chain.count_errors(after, 14, 6) == 0


def test_measure_catches_a_halved_divider_after_the_change():
    waves, release, change = stepped_waves(14, 14)
    _, after, _ = chain.measure(waves, release, change, VDD)
    assert chain.count_errors(after, 28, 6) == 6


def test_measure_catches_a_missing_fb_edge():
    waves, release, change = stepped_waves(14, 28, skip=10)
    _, after, _ = chain.measure(waves, release, change, VDD)
    assert 56 in after
    assert chain.count_errors(after, 28, 6) >= 1


def test_measure_counts_a_short_run_as_errors():
    waves, release, change = stepped_waves(14, 28, periods=3)
    before, after, _ = chain.measure(waves, release, change, VDD)
    assert chain.count_errors(before, 14, 6) == 3
    assert chain.count_errors(after, 28, 6) >= 2


def test_measure_needs_a_ring():
    waves, release, change = stepped_waves(14, 28)
    waves["v(outp)"] = np.full_like(waves["time"], 2.2)
    waves["v(outn)"] = np.full_like(waves["time"], 2.2)
    with pytest.raises(SimulationError):
        chain.measure(waves, release, change, VDD)


def test_measure_needs_fb():
    waves, release, change = stepped_waves(14, 28)
    del waves["v(fb)"]
    with pytest.raises(SimulationError):
        chain.measure(waves, release, change, VDD)


# run plan

def test_timeline_in_cycles():
    release, change, (start, stop), end = chain.timeline(5.0)
    period = 0.2e-9
    assert release == pytest.approx(6 * period)
    assert change == pytest.approx((6 + 29 + 6 * 14 + 9) * period)
    assert start == pytest.approx(change + 10 * period)
    assert stop - start == pytest.approx(150 * period)
    assert end == pytest.approx(change + (14 - 9 + 6 * 28 + 2) * period / 0.985)


def test_timeline_scales_with_the_ring():
    fast, slow = chain.timeline(6.0), chain.timeline(3.0)
    assert slow[1] == pytest.approx(2 * fast[1])
    assert slow[3] == pytest.approx(2 * fast[3])


def test_deck_steps_the_program_from_m7_to_m14():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vcml": 2.5}
    text, release, change = chain.deck(settings, "", 5.0)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert lines["vp2"].startswith("vp2 p2_src 0 pwl(0 0.0 ") and lines["vp2"].endswith(" 1.2)")
    assert lines["vs"].startswith("vs s_src 0 pwl(0 1.2 ") and lines["vs"].endswith(" 0.0)")
    assert f"{change:.6e}" in lines["vp2"] and f"{change:.6e}" in lines["vs"]
    assert lines["vp1"] == "vp1 p1_src 0 {1*vdd}" and lines["vp0"] == "vp0 p0_src 0 {1*vdd}"
    assert "meas_en" in text and release < change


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
    assert chain.run_fits(5.35, 5.4)


def test_run_fits_rejects_a_ring_off_the_plan():
    assert not chain.run_fits(5.3, 5.4)
    assert not chain.run_fits(5.41, 5.4)
    assert not chain.run_fits(2.7, 5.4)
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
