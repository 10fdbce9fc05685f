import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import drift, linear, supply  # noqa: E402
from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"
WC = 2 * math.pi * 2e6


def nominal_loop():
    return linear.LoopParams(n=28, ref_period=8e-9, ip_r=0.15, k_fine=WC * 28 / 0.15, ripple_pole=20e6,
                             tdc_gain=4.27e10, gain=WC ** 2 * 28 / 5 * 1024 / (2 * 4.27e10 * 0.8e6), k_dac=0.8e6,
                             dac_tau=0.0, fine_pole=50e6)


def corner_with(drift_entry):
    data = json.loads(EXAMPLE.read_text())
    data["ring"]["temperature_drift"] = drift_entry
    return Corner(data)


def test_fm_jitter_known_answer():
    # 10 MHz peak at 1 MHz swings the phase by 10 rad peak, 10 / sqrt 2 / (2 pi 3.5 GHz) rms
    expected = 10 / math.sqrt(2) / (2 * math.pi * 3.5e9)
    assert expected == pytest.approx(321.5e-12, rel=1e-3)
    assert supply.fm_jitter(10e6, 1e6, 3.5e9) == pytest.approx(expected, rel=1e-12)
    assert supply.fm_jitter(10e6, 2e6, 3.5e9) == pytest.approx(expected / 2, rel=1e-12)
    with pytest.raises(ValueError):
        supply.fm_jitter(10e6, 0.0, 3.5e9)


def test_loop_suppresses_by_its_error_transfer():
    loop = nominal_loop()
    suppression = abs(1 / (1 + linear.open_loop(2j * math.pi * 1e6, loop)))
    assert supply.suppression(loop) == pytest.approx(suppression, rel=1e-12)
    assert 0.4 < suppression < 0.65
    open_loop = supply.fm_jitter(4.84e8 * 0.02, 1e6, 3.5e9)
    assert supply.supply_jitter(4.84e8, loop) == pytest.approx(open_loop * suppression, rel=1e-12)

    # twice the pushing, twice the jitter
    assert supply.supply_jitter(9.68e8, loop) == pytest.approx(2 * supply.supply_jitter(4.84e8, loop), rel=1e-12)


def test_no_drift_needs_the_lock_code():
    corner = Corner.load(EXAMPLE)
    result = drift.track(corner, 10, 300, 1.0)
    assert result.needed == pytest.approx(300, abs=1e-4)
    assert (result.band, result.hops, result.held) == (10, 0, True)
    assert result.margin == pytest.approx(300, abs=1e-4)


def test_slower_ring_needs_a_higher_code():
    corner = Corner.load(EXAMPLE)
    target = corner.frequency(10, 300)
    result = drift.track(corner, 10, 300, 0.98)
    assert 0.98 * corner.frequency(10, result.needed) == pytest.approx(target, rel=1e-9)
    assert result.needed > 300 and result.hops == 0


def test_band_tracking_moves_toward_the_rail():
    corner = Corner.load(EXAMPLE)
    target = corner.frequency(10, 150)

    # 6% faster: band 10 would need a code below 0, band 9 holds it
    result = drift.track(corner, 10, 150, 1.06)
    assert result.needed < 64
    assert (result.band, result.hops, result.held) == (9, 1, True)
    assert 1.06 * corner.frequency(9, result.code) == pytest.approx(target, rel=1e-9)

    # 5% slower: up, a band at a time while the code stays within the guard
    result = drift.track(corner, 10, 900, 0.95)
    assert result.needed > 1023 - 64 and result.band > 10 and result.held
    assert result.hops == result.band - 10
    assert 64 <= result.code <= 1023 - 64
    assert 0.95 * corner.frequency(result.band, result.code) == pytest.approx(corner.frequency(10, 900), rel=1e-9)


def test_end_band_runs_onto_the_rail():
    corner = Corner.load(EXAMPLE)
    result = drift.track(corner, 15, 900, 0.8)
    assert result.band == 15 and result.code > 1023
    assert not result.held and result.margin < 0
    assert result.note == "no band beyond the end band"

    # within the guard of the top rail but off it, the end band still holds
    result = drift.track(corner, 15, 900, 0.99)
    assert 1023 - 64 < result.code < 1023
    assert result.held and result.note


def test_band_step_from_mid_scale():
    corner = Corner.load(EXAMPLE)
    step = drift.band_step(corner, 10, 11)
    assert corner.frequency(11, 512 + step) == pytest.approx(corner.frequency(10, 512), rel=1e-9)
    assert -300 < step < 0


def test_band_step_past_the_other_guard_is_not_held():
    # bands 30% apart against a DAC span of 21%: band 11 needs a code below the guard, and the step
    # back down lands above the top guard, so the tracker would swing between the two
    data = json.loads(EXAMPLE.read_text())
    data["ring"]["bands_hz"] = [3.7676e9 * 1.3 ** (band - 10) for band in range(16)]
    corner = Corner(data)
    result = drift.track(corner, 10, 990, 0.97)
    assert drift.needed_code(corner, 11, corner.frequency(10, 990), 0.97) < 64
    assert result.hops == 2 and result.shifted > 1023 - 64
    assert not result.held
    assert result.note == "the band step lands within the guard of the other rail"


def test_drift_factors_single_entry_takes_the_pushing_both_ways():
    corner = corner_with({"temp_c": 105, "factor": 0.945})
    cases = drift.drift_factors(corner, 3.5e9)
    push = 4.84e8 * 0.125 / 3.5e9
    assert [factor for _, factor in cases] == pytest.approx([0.945 * (1 - push), 0.945 * (1 + push)])


def test_drift_factors_list_taken_as_measured():
    corner = corner_with([{"temp_c": 105, "vdd": 1.14, "vcml": 2.375, "factor": 0.93},
                          {"temp_c": -40, "vdd": 1.26, "vcml": 2.625, "factor": 1.04}])
    assert [factor for _, factor in drift.drift_factors(corner, 3.5e9)] == [0.93, 1.04]


@pytest.mark.parametrize("order", [[0.93, 1.04], [1.04, 0.93]])
def test_worst_drift_either_order(order):
    corner = corner_with([{"temp_c": 105 if factor < 1 else -40, "vcml": 2.5, "factor": factor} for factor in order])
    results, worst = drift.drift_margin(corner, 10, 700)

    # from code 700, 7% slower needs more codes than the 1023 - 64 guard, 4% faster leaves about 450
    margins = {result.factor: result.margin for result in results}
    assert margins[0.93] != margins[1.04]
    assert worst.factor == min(margins, key=margins.get)
    with pytest.raises(ValueError):
        drift.worst([])


def test_no_drift_entries_fails():
    with pytest.raises(ValueError):
        drift.drift_margin(Corner.load(EXAMPLE), 10, 150)
