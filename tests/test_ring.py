import math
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
    signal[1000:1200] = 0.25
    with pytest.raises(MeasurementError):
        ring.frequency(time, signal, settle=8, count=12)


def test_frequency_waits_for_the_fundamental():
    # noise grows from the balanced point at a faster mode before the full-swing fundamental takes over
    fast, slow = 7.5e9, 3.5e9
    time_fast = np.arange(4 * 60) / (fast * 60)
    time_slow = np.arange(20 * 60) / (slow * 60)
    time = np.concatenate([time_fast, time_fast[-1] + time_fast[1] + time_slow])
    signal = np.concatenate([1e-4 * np.sin(2 * np.pi * fast * time_fast), 0.25 * np.sin(2 * np.pi * slow * time_slow)])
    found, window = ring.frequency(time, signal, settle=2, count=6)
    assert found == pytest.approx(slow, rel=1e-3)
    assert window[0] > time_fast[-1]


def test_frequency_skips_cycles_that_disagree():
    # periods that step by 5% are not counted until they repeat
    periods = [400e-12, 380e-12, 361e-12] + [300e-12] * 10
    time, signal, start = [], [], 0.0
    for period in periods:
        local = np.arange(60) * period / 60
        time.append(start + local)
        signal.append(0.25 * np.sin(2 * np.pi * local / period + 0.3))
        start += period
    time, signal = np.concatenate(time), np.concatenate(signal)
    assert ring.settled_start(time, signal, settle=0, count=6) >= 3
    found, _ = ring.frequency(time, signal, settle=0, count=6)
    assert found == pytest.approx(1 / 300e-12, rel=1e-3)


def test_frequency_never_settling_fails():
    time, signal = differential(3.0e9, 30)
    drift = time * (1 + 0.03 * np.floor(time * 3.0e9))
    with pytest.raises(MeasurementError):
        ring.frequency(drift, signal, settle=2, count=6)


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


# start state

def ring_table(frequency=3.0e9, cycles=6, steps=60, phase=0.3, swing=0.2, offset=0.0):
    time = np.arange(int(cycles * steps) + 1) / (frequency * steps)
    angle = 2 * np.pi * frequency * time + phase
    data = {"time": time, "outp": 2.3 + offset + swing * np.sin(angle), "outn": 2.3 + offset - swing * np.sin(angle)}
    for index, node in enumerate(ring.STAGE_NODES[2:]):
        data[node] = 2.0 + offset + 0.01 * index + 0.05 * np.cos(angle)
    return data


def test_start_state_at_the_last_falling_crossing():
    data = ring_table()
    state = ring.start_state(data["time"], data)
    # outp - outn falls through zero where sin is zero going down, so the cosine terms sit at -1
    assert list(state) == ring.STAGE_NODES
    assert state["outp"] == pytest.approx(2.3, abs=1e-4)
    assert state["outn"] == pytest.approx(2.3, abs=1e-4)
    assert state["xring.o1p"] == pytest.approx(2.0 - 0.05, abs=1e-3)
    assert state["xring.tl3"] == pytest.approx(2.09 - 0.05, abs=1e-3)


def test_start_state_not_the_rising_crossing():
    data = ring_table()
    swapped = dict(data, outp=data["outn"], outn=data["outp"])
    state = ring.start_state(data["time"], swapped)
    assert state["xring.o1p"] == pytest.approx(2.0 + 0.05, abs=1e-3)


def test_start_state_removes_the_vcml_offset():
    data = ring_table(offset=0.05)
    state = ring.start_state(data["time"], data, offset=0.05)
    assert state["outp"] == pytest.approx(2.3, abs=1e-4)
    assert state["xring.o1p"] == pytest.approx(1.95, abs=1e-3)


def test_start_state_needs_oscillation():
    data = ring_table()
    data["outp"] = np.full_like(data["time"], 2.4)
    data["outn"] = np.full_like(data["time"], 2.2)
    with pytest.raises(MeasurementError):
        ring.start_state(data["time"], data)


@pytest.mark.parametrize("node", ["xring.tm2", "xring.o2n"])
def test_start_state_needs_every_node(node):
    data = ring_table()
    del data[node]
    with pytest.raises(KeyError):
        ring.start_state(data["time"], data)


def test_deck_starts_from_a_state_instead_of_a_kick():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vcml": 2.5, "process": "tt"}
    state = {node: 2.0 + 0.01 * index for index, node in enumerate(ring.STAGE_NODES)}
    deck = ring.ring_deck(settings, 15, 512, state=state, guess={"outp": 1.0, "xbias.p_tail": 0.46})
    assert "ikick" not in deck
    assert ".ic v(outp)=2.000000 v(outn)=2.010000" in deck
    assert ".nodeset v(xbias.p_tail)=0.46" in deck and "v(outp)=1" not in deck.split(".nodeset")[1]
    assert "ikick" in ring.ring_deck(settings, 15, 512)


def test_kicked_deck_has_no_fixed_nodeset():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vcml": 2.5, "process": "tt"}
    assert ".nodeset" not in ring.ring_deck(settings, 15, 512)
    assert ".nodeset" not in ring.ring_deck(settings, 0, 0, ramp=2e-8)


def test_dac_transfer_deck_has_no_nodeset():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vcml": 2.5}
    deck = ring.dac_transfer_deck(settings)
    assert ".nodeset" not in deck and "dc vcode 0 1023 1" in deck


# start from a state

def test_run_started_seeds_a_failed_start_from_the_balanced_point(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, name):
        calls.append((name, deck))
        if len(calls) == 1:
            raise ring.SimulationError("timestep too small")
        (tmp_path / f"{name}.log").write_text(LOG)

    monkeypatch.setattr(ring, "run", fake_run)
    ring.run_started(tmp_path, "vcml_down", lambda held, seed, length: (held, seed, length), {"outp": 2.3})
    assert [name for name, _ in calls] == ["vcml_down", "vcml_down_op", "vcml_down"]
    assert calls[0][1] == ({"outp": 2.3}, None, None)
    assert calls[1][1][0] is None and calls[1][1][2] > 0
    assert calls[2][1] == ({"outp": 2.3}, {"vcml_ring": 2.5, "xbias.p_tail": 0.464065, "xring.xq1a.t": 2.68145}, None)


def test_run_started_treats_the_transient_op_as_a_lost_start(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, name):
        calls.append(name)
        fallback = "Note: Transient op started\nNote: Transient op finished successfully\n" if len(calls) == 1 else ""
        (tmp_path / f"{name}.log").write_text(LOG + fallback)

    monkeypatch.setattr(ring, "run", fake_run)
    ring.run_started(tmp_path, "b10_d1023", lambda held, seed, length: (held, seed, length), {"outp": 2.3})
    assert calls == ["b10_d1023", "b10_d1023_op", "b10_d1023"]


def test_run_started_fails_where_the_seeded_start_is_lost_too(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        (tmp_path / f"{name}.log").write_text(LOG + "Note: Transient op started\n")

    monkeypatch.setattr(ring, "run", fake_run)
    with pytest.raises(ring.SimulationError):
        ring.run_started(tmp_path, "b10_d1023", lambda held, seed, length: "", {"outp": 2.3})


def test_run_started_fails_a_kicked_run(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        raise ring.SimulationError("no operating point")

    monkeypatch.setattr(ring, "run", fake_run)
    with pytest.raises(ring.SimulationError):
        ring.run_started(tmp_path, "b15_d512", lambda held, seed, length: "", None)


def test_run_started_fails_where_the_balanced_point_does_not_help(tmp_path, monkeypatch):
    def fake_run(deck, folder, name):
        if name.endswith("_op"):
            (tmp_path / f"{name}.log").write_text(LOG)
            return
        raise ring.SimulationError("no operating point")

    monkeypatch.setattr(ring, "run", fake_run)
    with pytest.raises(ring.SimulationError):
        ring.run_started(tmp_path, "b3_d0", lambda held, seed, length: "", {"outp": 2.3})


# run plan

SETTINGS = {"process": "tt"}


def test_plan_from_the_rough_curve_below_the_source():
    planned = ring.planned_frequency(SETTINGS, (15, 256), (15, 512), 4.6e9)
    low, high = 1 + 0.3 * 256 / 1023, 1 + 0.3 * 512 / 1023
    assert planned == pytest.approx(4.6e9 * low / high, rel=1e-9)


def test_plan_never_above_the_source():
    assert ring.planned_frequency(SETTINGS, (15, 768), (15, 512), 4.6e9) == pytest.approx(4.6e9)


def test_plan_extends_the_band_ratio():
    # bands 3, 2 and 1 at 2.0, 1.8 and 1.6 GHz give ratios 0.9 and 0.8889, so band 0 is planned at 0.8779 x 1.6
    planned = ring.planned_frequency(SETTINGS, (0, 0), (1, 0), 1.6e9, [1.8e9, 2.0e9])
    assert planned == pytest.approx(1.6e9 * (1.6 / 1.8) ** 2 / (1.8 / 2.0), rel=1e-9)


def test_plan_takes_the_lower_of_curve_and_one_ratio():
    steep = ring.planned_frequency(SETTINGS, (13, 0), (14, 0), 4.0e9, [4.1e9])
    flat = ring.planned_frequency(SETTINGS, (13, 0), (14, 0), 4.0e9, [6.0e9])
    assert steep == pytest.approx(4.0e9 * ring.estimate(SETTINGS, 13, 0) / ring.estimate(SETTINGS, 14, 0), rel=1e-9)
    assert flat == pytest.approx(4.0e9 * 4.0 / 6.0, rel=1e-9)


@pytest.mark.parametrize("found, above", [(0.0, []), (float("nan"), []), (1e9, [-1e9]), (1e9, [1.2e9, float("inf")])])
def test_plan_rejects_a_bad_frequency(found, above):
    with pytest.raises(MeasurementError):
        ring.planned_frequency(SETTINGS, (0, 0), (1, 0), found, above)


# operating point from the log

LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vcml_ring                                  2.5
xbias.p_tail                          0.464065
XRING.XQ1A.T                           2.68145
vring_vcml#branch                  -0.00144033

 Reference value :  0.00000e+00
"""


def test_operating_point_known_answer():
    assert ring.operating_point(LOG) == {"vcml_ring": 2.5, "xbias.p_tail": 0.464065, "xring.xq1a.t": 2.68145}


@pytest.mark.parametrize("text", ["no solution here", LOG.replace("0.464065", "nan"),
                                  LOG.replace("0.464065", "0.46x"), LOG.split("vcml_ring")[0]])
def test_operating_point_garbled_fails(text):
    with pytest.raises(MeasurementError):
        ring.operating_point(text)


def test_guess_leaves_out_the_dac_and_code_inputs():
    voltages = {"code3": 1.2, "l_code3": 1.2, "xdac.n1": 0.3, "idac": 1.5, "xring.tm1": 1.55, "band2": 1.2}
    assert ring.guess_from(voltages) == {"xring.tm1": 1.55, "band2": 1.2}


# dac sweep

@pytest.mark.parametrize("code", [0, 1, 2, 511, 512, 700, 1023])
def test_code_levels_give_the_binary_code(code):
    vdd = 1.2
    levels = []
    for bit in range(10):
        expression = ring.code_levels("code", bit).replace("{vdd}", str(vdd)).replace("v(code)", str(float(code)))
        levels.append(eval(expression, {"floor": math.floor}))
    assert levels == [vdd * ((code >> bit) & 1) for bit in range(10)]


def dac_file(tmp_path, codes, currents, header=" v-sweep           current"):
    path = tmp_path / "dac.txt"
    path.write_text(header + "\n" + "".join(f" {code:.10e}  {current:.10e}\n" for code, current in zip(codes, currents)))
    return path


def test_dac_currents_known_answer(tmp_path):
    codes = np.arange(ring.CODES)
    path = dac_file(tmp_path, codes, 1e-7 * codes)
    assert ring.dac_currents(path) == pytest.approx(1e-7 * codes)


@pytest.mark.parametrize("change", ["short", "order", "header", "nan"])
def test_dac_currents_garbled_fail(tmp_path, change):
    codes = np.arange(ring.CODES, dtype=float)
    currents = 1e-7 * codes
    header = " v-sweep           current"
    if change == "short":
        codes, currents = codes[:-1], currents[:-1]
    elif change == "order":
        codes[[3, 4]] = codes[[4, 3]]
    elif change == "header":
        header = " v-sweep           gain"
    else:
        currents[10] = float("nan")
    with pytest.raises(MeasurementError):
        ring.dac_currents(dac_file(tmp_path, codes, currents, header))


def test_dac_currents_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ring.dac_currents(tmp_path / "none.txt")


# finer step after a stopped transient

def write_ring_run(path, frequency, steps):
    data = ring_table(frequency=frequency, cycles=12, steps=steps)
    data.update({supply: np.full_like(data["time"], -1e-3) for supply in ring.SUPPLIES})
    columns = ["time"] + ring.STAGE_NODES + ring.SUPPLIES
    rows = np.column_stack([data[column] for column in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def ring_runs(tmp_path, monkeypatch, first_log):
    calls = []

    def fake_run_started(folder, name, make_deck, state, guess=None):
        deck = make_deck(state, guess, None)
        step = float(deck.split("\ntran ", 1)[1].split()[0])
        calls.append(step)
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text(first_log)
            raise ring.SimulationError(f"ngspice exit 1 on {name}.sp")
        (tmp_path / f"{name}.log").write_text(LOG)
        write_ring_run(tmp_path / f"{name}.txt", 3.0e9, 60)

    monkeypatch.setattr(ring, "run_started", fake_run_started)
    settings = {"process": "tt", "vdd": 1.2, "vcml": 2.5, "header": "h.spice", "netlist": "n.spice"}
    start = {"state": {node: 2.3 for node in ring.STAGE_NODES}, "band": 1, "code": 0}
    return calls, lambda: ring.ring_frequency(settings, tmp_path, "b0_d0", 0, 0, planned=3.0e9, start=start)


def test_stopped_transient_runs_again_at_a_finer_step(tmp_path, monkeypatch):
    calls, measure = ring_runs(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1.6e-10\n")
    result = measure()
    assert len(calls) == 2
    assert calls[1] == pytest.approx(calls[0] * ring.REFINED_STEP, rel=1e-3)
    assert result["frequency"] == pytest.approx(3.0e9, rel=1e-3)


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    calls, measure = ring_runs(tmp_path, monkeypatch, "Error: no such vector\n")
    with pytest.raises(ring.SimulationError):
        measure()
    assert len(calls) == 1
