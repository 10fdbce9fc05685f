import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

PS = 1e-12


# i*t/c error

UNIT = (200e-6, 200e-15)


def test_ivt_error_exact_transfer_is_zero():
    points = [(t * PS, t * 1e-3) for t in (-200, -100, -50, 50, 100, 200)]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(0, abs=1e-9)


def test_ivt_error_uses_each_side_own_current_and_capacitance():
    up, dn = (400e-6, 250e-15), (380e-6, 200e-15)
    points = [(100 * PS, 0.16), (-100 * PS, -0.19)]
    assert tdc.ivt_error_pct(points, up, dn) == pytest.approx(0, abs=1e-9)
    assert tdc.ivt_error_pct(points, dn, up) == pytest.approx(100 * (0.19 - 0.16) / 0.16)


def test_ivt_error_known_gain_error():
    points = [(t * PS, 1.1 * t * 1e-3) for t in (50, -120, 200)]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(10)


def test_ivt_error_catches_factor_of_two_and_sign():
    assert tdc.ivt_error_pct([(100 * PS, 0.2)], UNIT, UNIT) == pytest.approx(100)
    assert tdc.ivt_error_pct([(100 * PS, -0.1)], UNIT, UNIT) == pytest.approx(200)
    assert tdc.ivt_error_pct([(100 * PS, 0.1)], (400e-6, 200e-15), UNIT) == pytest.approx(50)


def test_ivt_error_worst_in_both_orders():
    points = [(-100 * PS, -0.097), (100 * PS, 0.108)]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(8)
    assert tdc.ivt_error_pct(points[::-1], UNIT, UNIT) == pytest.approx(8)
    points = [(-100 * PS, -0.092), (100 * PS, 0.103)]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(8)
    assert tdc.ivt_error_pct(points[::-1], UNIT, UNIT) == pytest.approx(8)


def test_ivt_error_ignores_points_outside_the_range():
    points = [(1 * PS, 0.005), (300 * PS, 0.2), (150 * PS, 0.153)]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(2)


def test_ivt_error_judges_from_five_ps():
    assert tdc.FIT_FROM == pytest.approx(5 * PS)
    points = [(5 * PS, 0.0052), (-5 * PS, -0.0049), (200 * PS, 0.2)]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(4)


SWEEP = [5, -5, 25, -25, 50, -50, 100, -100, 200, -200]


def test_ivt_error_catches_a_factor_two_gain_error_in_either_order():
    for factor in (2, 0.5):
        points = [(t * PS, factor * t * 1e-3) for t in SWEEP]
        assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(100 * abs(factor - 1))
        # the same in one edge order only
        points = [(t * PS, (factor if t < 0 else 1) * t * 1e-3) for t in SWEEP]
        assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(100 * abs(factor - 1))


def test_ivt_error_catches_a_fixed_charge_packet_per_pulse():
    # 0.5 fC to the leading side on 200 fF is 2.5 mV, 50% at 5 ps and 1.25% at 200 ps
    packet = 0.5e-15 / 200e-15
    points = [(t * PS, t * 1e-3 + math.copysign(packet, t)) for t in SWEEP]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(50)
    assert tdc.ivt_error_pct(points, UNIT, UNIT, low=50 * PS) == pytest.approx(5)


def test_ivt_error_judges_against_the_low_frequency_capacitance():
    # a node that holds 200 fF at low frequency but takes its charge on 180 fF reads 11% high
    points = [(t * PS, 200e-6 * t * PS / 180e-15) for t in SWEEP]
    assert tdc.ivt_error_pct(points, UNIT, UNIT) == pytest.approx(100 / 9)


def test_ivt_error_without_points_in_range_fails():
    with pytest.raises(ValueError):
        tdc.ivt_error_pct([(1 * PS, 0.001), (300 * PS, 0.3)], UNIT, UNIT)
    with pytest.raises(ValueError):
        tdc.ivt_error_pct([(100 * PS, math.nan)], UNIT, UNIT)


def test_ivt_error_without_a_valid_source_fails():
    with pytest.raises(ValueError):
        tdc.ivt_error_pct([(100 * PS, 0.1)], (0.0, 200e-15), UNIT)
    with pytest.raises(ValueError):
        tdc.ivt_error_pct([(100 * PS, 0.1)], UNIT, (200e-6, math.nan))


# transfer gain

def test_gain_is_the_slope_in_volts_per_second():
    points = [(t * PS, 0.003 + 1.7e-3 * t) for t in (-200, -100, -50, 50, 100, 200)]
    assert tdc.transfer_gain(points) == pytest.approx(1.7e9)
    assert tdc.transfer_gain(points) * 1e-9 == pytest.approx(1.7)


def test_gain_ignores_points_outside_the_range_and_keeps_its_sign():
    points = [(t * PS, -1e-3 * t) for t in (-100, 100)] + [(300 * PS, 0.0), (0.0, 0.5)]
    assert tdc.transfer_gain(points) == pytest.approx(-1e9)


def test_gain_needs_two_inputs():
    with pytest.raises(ValueError):
        tdc.transfer_gain([(100 * PS, 0.1), (100 * PS, 0.11), (300 * PS, 0.2)])
    with pytest.raises(ValueError):
        tdc.transfer_gain([(100 * PS, 0.1), (-100 * PS, math.nan)])


# current and capacitance run

def test_source_values_per_side():
    figures = {"current_up": 4.1e-4, "current_dn": 3.9e-4, "capacitance_up": 2.3e-13, "capacitance_dn": 2.5e-13}
    assert tdc.source_values(figures) == {"up": (4.1e-4, 2.3e-13), "dn": (3.9e-4, 2.5e-13)}


@pytest.mark.parametrize("change", [{"current_dn": None}, {"capacitance_up": math.nan},
                                    {"current_up": -4e-4}, {"capacitance_dn": 2.3e-10}])
def test_source_values_missing_or_garbled_fail(change):
    figures = {"current_up": 4.1e-4, "current_dn": 3.9e-4, "capacitance_up": 2.3e-13, "capacitance_dn": 2.5e-13}
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(SimulationError):
        tdc.source_values(figures)


def test_source_deck_forces_each_side_and_runs_op_and_ac():
    settings = {"header": "h.spice", "netlist": __file__}
    deck = tdc.source_deck(settings)
    assert "vforce_vinp_up vinp_up 0 dc 0.1 ac 1" in deck
    assert "vforce_vinn_dn vinn_dn 0 dc 0.1 ac 1" in deck
    assert "vforce_vinn_up vinn_up 0 dc 0.1\n" in deck
    assert "vup_up up_up 0 {vdd}" in deck and "vdn_up dn_up 0 0" in deck
    assert "vup_dn up_dn 0 0" in deck and "vdn_dn dn_dn 0 {vdd}" in deck
    assert "vdone_up done_up 0 {vdd}" in deck
    assert "vwindow_up xtvc_up.reset 0 0" in deck and "vwindow_dn xtvc_dn.reset 0 0" in deck
    assert "\nop\n" in deck and "ac lin 1 1.000000e+06" in deck
    assert tdc.AC_FREQUENCY <= 10e6
    assert "set num_threads=1" in deck


# bisection of the 7/8 transition

def quantiser(transition, calls=None, rising=True):
    def probe(inputs):
        if calls is not None:
            calls.append(list(inputs))
        codes = []
        for value in inputs:
            code = 8 + math.floor((value - transition) / (25 * PS))
            codes.append(min(15, max(0, code if rising else 15 - code)))
        return codes
    return probe


@pytest.mark.parametrize("transition", [13 * PS, -21 * PS])
def test_bisection_brackets_the_transition(transition):
    calls = []
    low, high = tdc.find_transition(quantiser(transition, calls), -60 * PS, 60 * PS, points=(1,) * 8)
    assert low < transition <= high
    assert high - low == pytest.approx(120 * PS / 2 ** 8)
    assert len(calls) == 8 and len(calls[0]) == 3 and all(len(call) == 1 for call in calls[1:])


def test_several_probes_a_round():
    low, high = tdc.find_transition(quantiser(7 * PS), -60 * PS, 60 * PS, points=(6, 6))
    assert low < 7 * PS <= high
    assert high - low == pytest.approx(120 * PS / 49)


def test_bisection_fails_on_a_swapped_sign():
    with pytest.raises(SimulationError):
        tdc.find_transition(quantiser(0, rising=False), -60 * PS, 60 * PS)


def test_bisection_fails_outside_the_bracket():
    with pytest.raises(SimulationError):
        tdc.find_transition(quantiser(90 * PS), -60 * PS, 60 * PS)


def test_bisection_fails_on_missing_codes():
    with pytest.raises(SimulationError):
        tdc.find_transition(lambda inputs: [0, 15], -60 * PS, 60 * PS, points=(3,))



# offset figure

@pytest.mark.parametrize("transition", [25.3 * PS, -25.3 * PS])
def test_offset_just_over_the_limit_fails_it(transition):
    # the seeded search ends in a 3.33 ps bracket whose midpoint reads 25.0 here
    low, high = tdc.find_transition(quantiser(transition), -60 * PS, 60 * PS, points=(5, 5))
    assert abs(low + high) / 2 == pytest.approx(25 * PS)
    figures = tdc.offset_figures(low, high)
    assert figures["offset_ps"] == pytest.approx(26.6667, abs=1e-3)
    assert figures["offset_ps"] > 25
    assert figures["offset_bracket_ps"] == pytest.approx(120 / 36)


def test_offset_is_the_end_farthest_from_zero():
    assert tdc.offset_figures(10 * PS, 11 * PS)["offset_ps"] == pytest.approx(11)
    assert tdc.offset_figures(-11 * PS, -10 * PS)["offset_ps"] == pytest.approx(11)
    assert tdc.offset_figures(-1 * PS, 2.5 * PS)["offset_ps"] == pytest.approx(2.5)
    assert tdc.offset_figures(-2.5 * PS, 1 * PS)["offset_ps"] == pytest.approx(2.5)
    assert tdc.offset_figures(-2.5 * PS, 1 * PS)["offset_bracket_ps"] == pytest.approx(3.5)


@pytest.mark.parametrize("start, end, points", [(-60, 60, (5, 5)), (-250, 250, (5, 5, 5)), (-50, 50, (3, 6))])
def test_offset_never_reads_below_the_transition(start, end, points):
    for transition in np.linspace(start + 0.1, end - 0.1, 397) * PS:
        low, high = tdc.find_transition(quantiser(transition), start * PS, end * PS, points=points)
        figures = tdc.offset_figures(low, high)
        assert abs(transition) * 1e12 <= figures["offset_ps"] <= abs(transition) * 1e12 + figures["offset_bracket_ps"]


@pytest.mark.parametrize("low, high", [(math.nan, 1 * PS), (-1 * PS, math.inf), (2 * PS, 1 * PS),
                                       (1 * PS, 1 * PS), (None, 1 * PS), ("-1e-12", 1 * PS)])
def test_offset_from_a_garbled_bracket_fails(low, high):
    with pytest.raises(ValueError):
        tdc.offset_figures(low, high)


# codes and levels

def test_code_is_offset_binary_msb_first():
    assert tdc.code_from_bits([1, 0, 0, 1]) == 9
    assert tdc.code_from_bits([0, 1, 1, 1]) == 7
    with pytest.raises(ValueError):
        tdc.code_from_bits([1, 2, 0, 0])


def test_ideal_code_steps_at_each_lsb():
    lsb = tdc.LSB
    assert lsb == pytest.approx(0.025)
    voltages = (0.0, -0.001, 0.98 * lsb, 1.02 * lsb, -1.02 * lsb, 12 * lsb, -12 * lsb)
    assert [tdc.ideal_code(v) for v in voltages] == [8, 7, 8, 9, 6, 15, 0]


def test_only_the_fine_deck_has_the_time_grid():
    plan = [(0.0, 0.45), (25 * PS, 0.45)]
    assert "vgrid grid 0 pwl(" in tdc.deck({"header": "h.spice", "netlist": __file__}, plan, "x.dat", fine=True)
    assert "vgrid" not in tdc.deck({"header": "h.spice", "netlist": __file__}, plan, "x.dat")


def test_transient_deck_has_no_nodeset():
    deck = tdc.deck({"header": "h.spice", "netlist": __file__}, [(0.0, 0.45), (25 * PS, 0.45)], "x.dat")
    assert ".nodeset" not in deck and ".ic" not in deck
    assert ".option noopiter" in deck
    assert "option method=trap" in deck and "set num_threads=1" in deck


def test_mid_rail_bit_fails():
    assert tdc.logic_level(1.15, 1.2) == 1
    assert tdc.logic_level(0.05, 1.2) == 0
    with pytest.raises(SimulationError):
        tdc.logic_level(0.6, 1.2)


def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([1.0, 0.0, 0.4, 0.8, 0.0])
    assert tdc.rising(time, wave, 0.6, 0.5) == pytest.approx(2.5)
    with pytest.raises(SimulationError):
        tdc.rising(time, wave, 0.9, 0.5)


# waveform file

def write_table(path, rows, names=tdc.SIGNALS):
    header = " ".join(["time"] + [f"v({name})" for name in names])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_table_reads_columns(tmp_path):
    rows = [[i * 1e-9] + [float(j) for j in range(len(tdc.SIGNALS))] for i in range(12)]
    write_table(tmp_path / "a.dat", rows)
    table = tdc.read_table(tmp_path / "a.dat", tdc.SIGNALS)
    assert table["vinn"][3] == 4.0 and table["time"][-1] == pytest.approx(11e-9)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        tdc.read_table(tmp_path / "none.dat", tdc.SIGNALS)
    rows = [[i * 1e-9] + [0.0] * len(tdc.SIGNALS) for i in range(12)]
    write_table(tmp_path / "b.dat", rows)
    text = (tmp_path / "b.dat").read_text().splitlines()
    text[5] = text[5].replace("0.000000e+00", "nan", 1)
    (tmp_path / "b.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        tdc.read_table(tmp_path / "b.dat", tdc.SIGNALS)
    text[5] = "Error: no such vector"
    (tmp_path / "b.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        tdc.read_table(tmp_path / "b.dat", tdc.SIGNALS)
    write_table(tmp_path / "c.dat", rows, names=tdc.SIGNALS[::-1])
    with pytest.raises(SimulationError):
        tdc.read_table(tmp_path / "c.dat", tdc.SIGNALS)


# one cycle's measurement

def synthetic(plan, codes, vdd=1.2):
    """Waveforms of an ideal converter: sample 1.5 ns and done 3.5 ns after each ref edge,
    the code valid from done until the next sample and cleared in between."""
    ref, _ = tdc.edges(plan)
    time = np.arange(0, ref[-1] + tdc.TAIL, 5e-12)
    table = {name: np.zeros_like(time) for name in tdc.SIGNALS}
    table["time"] = time
    for k, (error, _) in enumerate(plan):
        start = ref[k]
        table["sample"][(time > start + 1.5e-9) & (time < start + 4e-9)] = vdd
        table["done"][(time > start + 3.5e-9) & (time < start + 4e-9)] = vdd
        table["xtvc.reset"][(time > start + 4e-9) & (time < start + 5.2e-9)] = vdd
        ramp = (time > start) & (time < start + 4e-9)
        table["vinp"][ramp] = max(error, 0) * 1e9
        table["vinn"][ramp] = max(-error, 0) * 1e9
        bits = [(codes[k] >> (3 - i)) & 1 for i in range(4)]
        held = (time >= start + 3.5e-9) & (time < ref[k + 1] + 1.5e-9)
        for i, bit in enumerate(bits):
            table[f"c{3 - i}"][held] = vdd * bit
    return table


def test_cycles_take_voltage_at_sample_and_code_at_the_next_edge():
    plan = [(0.0, 0.45), (100 * PS, 0.45), (-50 * PS, 0.55)]
    table = synthetic(plan, [8, 12, 6])
    results = tdc.cycles(table, plan, 1.2)
    assert [r["code"] for r in results] == [12, 6]
    assert results[0]["vtvc"] == pytest.approx(0.1, rel=1e-6)
    assert results[1]["vtvc"] == pytest.approx(-0.05, rel=1e-6)
    assert results[0]["sample_delay"] == pytest.approx(1.5e-9, abs=6e-12)
    assert results[1]["done_delay"] == pytest.approx(3.5e-9, abs=6e-12)
    assert results[0]["reset_end"] == pytest.approx(5.2e-9, abs=6e-12)
    assert results[1]["reset_length"] == pytest.approx(1.2e-9, abs=6e-12)
    assert results[0]["peak"] == pytest.approx(0.1, rel=1e-6)


def test_cycle_without_done_fails():
    plan = [(0.0, 0.45), (100 * PS, 0.45)]
    table = synthetic(plan, [8, 12])
    table["done"][:] = 0
    with pytest.raises(SimulationError):
        tdc.cycles(table, plan, 1.2)


def test_sweep_figures_pick_the_worst_of_both_orders():
    base = {"residue": 0.005, "sample_delay": 1.5e-9, "done_delay": 3.2e-9, "reset_end": 5e-9,
            "reset_length": 1.6e-9, "duty": 0.45}
    results = [dict(base, error=100 * PS, vtvc=0.104, code=12, peak=0.11, reset_end=5.3e-9),
               dict(base, error=-100 * PS, vtvc=-0.095, code=4, peak=0.12, reset_length=1.2e-9),
               dict(base, error=300 * PS, vtvc=0.2, code=13, peak=0.5, residue=0.01)]
    sources = {"up": (200e-6, 200e-15), "dn": (190e-6, 200e-15)}
    figures = tdc.sweep_figures(results, 1.2, sources)
    assert figures["ivt_error_pct"] == pytest.approx(4)
    assert figures["tdc_gain_mv_per_ps"] == pytest.approx(0.995)
    assert figures["current_dn_ua"] == pytest.approx(190) and figures["capacitance_up_ff"] == pytest.approx(200)
    assert figures["peak_tvc_v"] == pytest.approx(0.12)
    assert figures["headroom_v"] == pytest.approx(1.08)
    assert figures["residue_lsb"] == pytest.approx(0.4)
    assert figures["code_minus100_d45"] == 4 and figures["code_plus300_d45"] == 13
    assert figures["code_plus100_d45"] == 12
    assert figures["code_error_lsb"] == 2
    assert figures["reset_end_ns"] == pytest.approx(5.3) and figures["reset_length_ns"] == pytest.approx(1.2)
    assert figures["ideal_gain_dn_mv_per_ps"] == pytest.approx(0.95)
    figures = tdc.sweep_figures(results[::-1], 1.2, sources)
    assert figures["ivt_error_pct"] == pytest.approx(4) and figures["peak_tvc_v"] == pytest.approx(0.12)
    assert figures["reset_end_ns"] == pytest.approx(5.3) and figures["reset_length_ns"] == pytest.approx(1.2)


def test_cycle_without_a_reset_rise_fails():
    plan = [(0.0, 0.45), (100 * PS, 0.45)]
    table = synthetic(plan, [8, 12])
    table["xtvc.reset"][:] = 0
    with pytest.raises(SimulationError):
        tdc.cycles(table, plan, 1.2)


def test_grid_puts_a_point_every_five_ps_around_each_ref_edge():
    text = tdc.grid([2e-9, 10e-9])
    times = [float(word) for word in text[4:-1].split()[0::2]]
    inside = [t for t in times if 2e-9 - 60 * PS < t < 2e-9 + 1.3e-9]
    assert min(inside) == pytest.approx(2e-9 - 50 * PS) and max(inside) == pytest.approx(3.2e-9)
    assert np.diff(inside) == pytest.approx(5 * PS)
    assert all(np.diff(times) > 0)


def test_probe_simulates_only_unknown_inputs(tmp_path):
    bench = tdc.Bench({"dir": str(tmp_path), "vdd": 1.2})
    plans = []

    def simulate(plan, fine=False):
        assert not fine
        plans.append(plan)
        for error, duty in plan[1:]:
            bench.known[round(error * 1e15)] = 8 if error >= 0 else 7
        return []

    bench.simulate = simulate
    bench.known[round(25 * PS * 1e15)] = 9
    assert bench.probe([-25 * PS, 25 * PS]) == [7, 9]
    assert plans == [[(0.0, 0.45), (-25 * PS, 0.45)]]
    assert bench.probe([25 * PS, -25 * PS]) == [9, 7] and len(plans) == 1


# code sweep

CODE_PLAN = [(0.0, 0.45)] + [(t * PS, 0.45) for t in tdc.CODE_SWEEP]


def ideal_codes(plan, gain=1.0):
    """Codes of a converter of GAIN mV/ps, exact at whole LSBs."""
    return [min(15, max(0, 8 + math.floor(gain * error / PS / 25 + 1e-9))) for error, _ in plan]


def test_code_cycles_read_each_cycle_code_at_the_next_edge():
    table = synthetic(CODE_PLAN, ideal_codes(CODE_PLAN))
    results = tdc.code_cycles(table, CODE_PLAN, 1.2)
    assert [r["error"] for r in results] == [t * PS for t in tdc.CODE_SWEEP]
    assert [r["code"] for r in results] == [8, 10, 6, 12, 4, 14, 2]
    assert all(r["sampled"] and r["converted"] for r in results)


def test_code_cycles_record_a_missing_sample_or_done():
    table = synthetic(CODE_PLAN, [8] * len(CODE_PLAN))
    table["done"][:] = 0
    results = tdc.code_cycles(table, CODE_PLAN, 1.2)
    assert all(r["sampled"] and not r["converted"] for r in results)
    table["sample"][:] = 0
    results = tdc.code_cycles(table, CODE_PLAN, 1.2)
    assert not any(r["sampled"] or r["converted"] for r in results)
    assert [r["code"] for r in results] == [8] * len(tdc.CODE_SWEEP)


def test_code_cycles_mid_rail_bit_reads_no_code():
    table = synthetic(CODE_PLAN, ideal_codes(CODE_PLAN))
    table["c2"][:] = 0.6
    assert all(r["code"] is None for r in tdc.code_cycles(table, CODE_PLAN, 1.2))


def test_code_cycles_of_a_run_cut_short_fail():
    table = synthetic(CODE_PLAN, ideal_codes(CODE_PLAN))
    ref, _ = tdc.edges(CODE_PLAN)
    kept = table["time"] < ref[-2]
    with pytest.raises(SimulationError):
        tdc.code_cycles({name: wave[kept] for name, wave in table.items()}, CODE_PLAN, 1.2)


def code_results(codes, sampled=True, converted=True):
    return [{"error": t * PS, "sampled": sampled, "converted": converted, "code": code}
            for t, code in zip(tdc.CODE_SWEEP, codes)]


def test_code_figures_of_the_ideal_converter():
    figures = tdc.code_figures(code_results([8, 10, 6, 12, 4, 14, 2]))
    assert figures["code_follows"] == 1 and figures["code_span"] == 12
    assert figures["sampled_cycles"] == 7 and figures["converted_cycles"] == 7 and figures["cycles"] == 7
    assert figures["code_plus150"] == 14 and figures["code_minus150"] == 2 and figures["code_0"] == 8


def test_code_figures_fail_a_parked_code():
    figures = tdc.code_figures(code_results([8] * 7, sampled=False, converted=False))
    assert figures["code_follows"] == 0 and figures["sampled_cycles"] == 0 and figures["code_span"] == 0
    assert tdc.code_figures(code_results([8] * 7))["code_follows"] == 0


def test_code_figures_fail_a_swapped_sign():
    figures = tdc.code_figures(code_results([8, 6, 10, 4, 12, 2, 14]))
    assert figures["code_follows"] == 0 and figures["code_span"] == -12


def test_code_figures_fail_half_the_gain():
    codes = ideal_codes(CODE_PLAN, gain=0.5)[1:]
    figures = tdc.code_figures(code_results(codes))
    assert figures["code_span"] == 6 and figures["code_follows"] == 0
    codes = ideal_codes(CODE_PLAN, gain=0.7)[1:]
    assert tdc.code_figures(code_results(codes))["code_follows"] == 1


def test_code_figures_fail_a_wrong_side_at_fifty_ps():
    assert tdc.code_figures(code_results([8, 8, 8, 12, 4, 14, 2]))["code_follows"] == 0
    assert tdc.code_figures(code_results([7, 9, 7, 12, 4, 14, 2]))["code_follows"] == 1
    assert tdc.code_figures(code_results([7, 7, 6, 12, 4, 14, 2]))["code_follows"] == 0


def test_code_figures_fail_a_fall_in_either_order():
    codes = [8, 10, 6, 12, 4, 11, 2]
    results = code_results(codes)
    assert tdc.code_figures(results)["code_follows"] == 0
    assert tdc.code_figures(results[::-1])["code_follows"] == 0
    results = code_results([8, 10, 6, 12, 4, 14, 2])
    assert tdc.code_figures(results[::-1]) == tdc.code_figures(results)


def test_code_figures_fail_one_missed_cycle_or_code():
    results = code_results([8, 10, 6, 12, 4, 14, 2])
    results[3]["converted"] = False
    assert tdc.code_figures(results)["code_follows"] == 0
    results = code_results([8, 10, 6, 12, 4, 14, 2])
    results[5]["code"] = None
    figures = tdc.code_figures(results)
    assert figures["code_follows"] == 0 and figures["code_span"] == -1 and figures["code_plus150"] == -1


def test_code_figures_without_an_end_or_with_garbled_input_fail():
    with pytest.raises(ValueError):
        tdc.code_figures([])
    with pytest.raises(ValueError):
        tdc.code_figures(code_results([8, 10, 6, 12, 4, 14]))
    results = code_results([8, 10, 6, 12, 4, 14, 2])
    results[2]["error"] = math.nan
    with pytest.raises(ValueError):
        tdc.code_figures(results)


NO_OPERATING_POINT = """Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small

Error: The operating point could not be simulated successfully.
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ref"
"""


def test_operating_point_failure_is_told_from_other_failures():
    assert tdc.operating_point_failed(NO_OPERATING_POINT)
    assert tdc.operating_point_failed("DC solution failed -\n")
    assert not tdc.operating_point_failed("doAnalyses: TRAN:  Timestep too small; trouble with node \"x\"\n")
    assert not tdc.operating_point_failed("")


def test_ramp_deck_starts_from_zero_and_ref_after_the_ramp():
    settings = {"netlist": "/dev/null", "header": "header.spice"}
    text = tdc.deck(dict(settings, netlist=__file__), CODE_PLAN, "codes.dat", ramp=True)
    assert "vdd vdd 0 pwl(0 0 2.000000e-07 {vdd})" in text
    assert "vcml vcml 0 pwl(0 0 2.000000e-07 {vcml})" in text
    assert "uic" in text.split("tran ")[1].splitlines()[0]
    assert "1.000000e-06 0" in text.split("vref refsource 0 ")[1].splitlines()[0]
    assert ".nodeset" not in text and ".ic" not in text
    plain = tdc.deck(dict(settings, netlist=__file__), CODE_PLAN, "codes.dat")
    assert "uic" not in plain and "vdd vdd 0 {vdd}" in plain


def test_code_run_ramps_only_where_the_operating_point_fails(tmp_path, monkeypatch):
    settings = {"netlist": __file__, "header": "header.spice", "vdd": 1.2}
    decks = []

    def fake_run(deck, folder, name, log=NO_OPERATING_POINT):
        decks.append(name)
        if name == "codes":
            (Path(folder) / f"{name}.log").write_text(log)
            raise SimulationError("ngspice exit 1")
        table = synthetic(CODE_PLAN, ideal_codes(CODE_PLAN))
        ref, _ = tdc.edges(CODE_PLAN, tdc.RAMP_LEAD)
        shift = ref[0] - tdc.LEAD
        rows = np.column_stack([table["time"] + shift] + [table[name] for name in tdc.SIGNALS])
        rows = np.vstack([[0.0] * (len(tdc.SIGNALS) + 1), rows])
        write_table(Path(folder) / f"{name}.dat", rows.tolist())
        return {}

    monkeypatch.setattr(tdc, "run", fake_run)
    results, ramped = tdc.code_run(settings, tmp_path)
    assert ramped and decks == ["codes", "codes_ramp"]
    assert [r["code"] for r in results] == [8, 10, 6, 12, 4, 14, 2]

    decks.clear()
    monkeypatch.setattr(tdc, "run", lambda deck, folder, name: fake_run(deck, folder, name, log="Error: unknown model\n"))
    with pytest.raises(SimulationError):
        tdc.code_run(settings, tmp_path)
    assert decks == ["codes"]


STOPPED_ON_STEP = """doAnalyses: TRAN:  Timestep too small; time = 1.05109e-06, timestep = 1.25e-22: trouble with node "xbref.net1"
tran simulation(s) aborted
"""


def test_code_run_takes_a_finer_step_once_where_the_ramp_deck_stalls(tmp_path, monkeypatch):
    settings = {"netlist": __file__, "header": "header.spice", "vdd": 1.2}
    decks = []

    def fake_run(deck, folder, name, stalls=("codes_ramp",)):
        decks.append((name, deck.split("tran ")[1].splitlines()[0]))
        if name == "codes":
            (Path(folder) / f"{name}.log").write_text(NO_OPERATING_POINT)
            raise SimulationError("ngspice exit 1")
        if name in stalls:
            (Path(folder) / f"{name}.log").write_text(STOPPED_ON_STEP)
            raise SimulationError("ngspice exit 1")
        table = synthetic(CODE_PLAN, ideal_codes(CODE_PLAN))
        shift = tdc.RAMP_LEAD - tdc.LEAD
        rows = np.column_stack([table["time"] + shift] + [table[name] for name in tdc.SIGNALS])
        write_table(Path(folder) / f"{name}.dat", np.vstack([[0.0] * (len(tdc.SIGNALS) + 1), rows]).tolist())
        return {}

    monkeypatch.setattr(tdc, "run", fake_run)
    results, ramped = tdc.code_run(settings, tmp_path)
    assert ramped and [name for name, _ in decks] == ["codes", "codes_ramp", "codes_ramp_fine"]
    assert decks[1][1].split()[3] == "1.000000e-10" and decks[2][1].split()[3] == "7.000000e-11"
    assert [r["code"] for r in results] == [8, 10, 6, 12, 4, 14, 2]

    decks.clear()
    monkeypatch.setattr(tdc, "run", lambda deck, folder, name: fake_run(deck, folder, name,
                                                                         stalls=("codes_ramp", "codes_ramp_fine")))
    with pytest.raises(SimulationError):
        tdc.code_run(settings, tmp_path)
    assert len(decks) == 3


def test_step_failure_is_told_from_other_failures(tmp_path):
    (tmp_path / "stalled.log").write_text(STOPPED_ON_STEP)
    (tmp_path / "model.log").write_text("Error: unknown model\n")
    assert tdc.step_too_small(tmp_path, "stalled") and not tdc.operating_point_failed(STOPPED_ON_STEP)
    assert not tdc.step_too_small(tmp_path, "model") and not tdc.step_too_small(tmp_path, "missing")
