import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.corner import Corner  # noqa: E402
from model.plant import LOGIC_DELAY, Drive, Plant  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"
PERIOD = 8e-9


def corner(offset=True):
    data = json.loads(EXAMPLE.read_text())
    if not offset:
        data["pump"]["offset_v"] = None
    return Corner(data)


def drive(dac=145, mode=0, trim=16, meas_en=False, div_rst=False, band=10):
    return Drive(band=band, dac=dac, cp_mode=mode, cp_trim=trim, meas_en=meas_en, div_rst=div_rst, p=7, s=0)


def run(plant, drives):
    return [plant.cycle(item) for item in drives]


def test_ring_meets_measured_dac_points():
    loop = corner()
    for code, hz in [(0, 3.372e9), (177, 3.5212e9), (512, 3.7676e9), (1023, 4.082e9)]:
        plant = Plant(loop, 14, settled=True)
        sense = run(plant, [drive(dac=code)] * 3)[-1]
        assert sense.frequency == pytest.approx(hz, rel=1e-9)
        assert sense.fine == 0.0


def test_forced_up_raises_the_ring():
    loop = corner()
    plant = Plant(loop, 14, settled=True)
    parked = run(plant, [drive()] * 2)[-1]
    forced = run(plant, [drive(mode=2, trim=16)] * 30)[-1]

    # thirty periods are thirty ripple time constants, so vfine sits at Ip*R
    assert forced.fine == pytest.approx(loop.ip_r(16), rel=1e-6)
    assert forced.frequency == pytest.approx(loop.frequency(10, 145, loop.ip_r(16)), rel=1e-9)
    assert forced.frequency > parked.frequency + 300e6


def test_parked_ring_drifts_by_its_period():
    loop = corner()
    plant = Plant(loop, 14, settled=True, start_error=20e-12)
    errors = [sense.error for sense in run(plant, [drive()] * 6)]
    drift = 28 / loop.frequency(10, 145) - PERIOD
    assert errors[0] == pytest.approx(20e-12, abs=1e-15)
    assert np.diff(errors) == pytest.approx([drift] * 5, rel=1e-6)


@pytest.mark.parametrize("dac, start", [(145, 50e-12), (177, 0.0)])
def test_one_pump_pulse_moves_fb_by_its_area(dac, start):
    """A pulse of width e through the ripple pole keeps its area Ip*R*e, which moves fb by Ip*R*e*K_fine/f.
    At code 145 the pump sees the UP pulses of the first two ref edges, because the park reaches it a
    logic delay after the second. At code 177 the fast ring's fb comes 48 ps early and the one pulse is
    DN before the second ref edge."""
    loop = corner(offset=False)
    reference = Plant(loop, 14, settled=True, start_error=start)
    pulsed = Plant(loop, 14, settled=True, start_error=start)
    parked = run(reference, [drive(dac)] * 12)
    moved = run(pulsed, [drive(dac, mode=1)] + [drive(dac)] * 11)
    width = start + parked[1].error
    assert abs(parked[1].error) > 40e-12
    shift = loop.ip_r(16) * width * loop.k_fine(10, dac) / loop.frequency(10, dac)
    assert parked[-1].error - moved[-1].error == pytest.approx(shift, rel=0.02)


def test_early_fb_gives_a_down_pulse():
    loop = corner(offset=False)
    plant = Plant(loop, 14, settled=True, start_error=-40e-12)
    sense = plant.cycle(drive(mode=1))
    assert sense.error == pytest.approx(-40e-12, abs=1e-15)
    assert sense.code == loop.code(-40e-12) < 7
    assert sense.frequency < loop.frequency(10, 145)


def test_dac_filter_follows_the_code():
    loop = corner()
    plant = Plant(loop, 14, settled=True)
    run(plant, [drive(dac=145)] * 2)
    sense = plant.cycle(drive(dac=177))
    level = 177 + (145 - 177) * math.exp(-(PERIOD - LOGIC_DELAY) / 31e-9)
    assert sense.frequency == pytest.approx(loop.frequency(10, level), rel=1e-9)


def test_divider_reset_and_release():
    loop = corner()
    plant = Plant(loop, 14, settled=True)
    held = run(plant, [drive(div_rst=True)] * 3)
    assert all(math.isnan(sense.error) for sense in held)

    # fb resumes 28 ring cycles after the release edge, so the stale UP pulse ends a little after the next ref edge
    released = run(plant, [drive()] * 3)
    assert math.isnan(released[1].error) and released[1].code == 15
    assert released[2].error == pytest.approx(2 * 28 / loop.frequency(10, 145) - 2 * PERIOD, rel=1e-6)


def test_slow_ring_saturates_the_pfd():
    loop = corner()
    plant = Plant(loop, 14, settled=True)
    senses = run(plant, [drive(dac=0)] * 16)
    errors = np.array([sense.error for sense in senses])
    assert errors[1] == pytest.approx(28 / 3.372e9 - PERIOD, rel=1e-6)
    assert all(sense.code == 15 for sense in senses[1:])
    assert np.isnan(errors[-1])


def test_stopped_reference_holds_the_code():
    loop = corner()
    plant = Plant(loop, 14, settled=True, start_error=60e-12)
    first = plant.cycle(drive())
    stopped = plant.cycle(drive(), ref_edge=False)
    assert stopped.code == first.code == loop.code(60e-12)
    assert math.isnan(stopped.error)


def window_count(plant, periods, before=2, after=3):
    run(plant, [drive()] * before)
    senses = run(plant, [drive(meas_en=True)] * periods + [drive()] * after)
    return senses


def test_counter_known_window():
    loop = corner()
    plant = Plant(loop, 14, settled=True, seed=1)
    senses = window_count(plant, 100)

    # 100 periods of a 3.4955 GHz ring, 7 prescaler pulses a fb period of 28 cycles, window phase 0.5118
    phase = np.random.default_rng(1).random()
    assert phase == pytest.approx(0.5118, abs=1e-4)
    expected = math.floor(phase + 100 * PERIOD * 3.4955e9 * 7 / 28)
    assert expected == 699
    assert senses[99].meas_count == expected
    assert [sense.meas_count for sense in senses[100:]] == [expected] * 3


def test_counter_wraps_and_clears():
    loop = corner()
    plant = Plant(loop, 14, settled=True, seed=1)
    senses = window_count(plant, 600)
    phase = np.random.default_rng(1).random()
    assert senses[599].meas_count == math.floor(phase + 600 * PERIOD * 3.4955e9 / 4) % 4096 == 99
    assert plant.cycle(drive(div_rst=True)).meas_count == 0


def test_bias_start_up_slows_the_ring():
    loop = corner()
    plant = Plant(loop, 14)
    senses = run(plant, [drive(div_rst=True)] * 50)
    # the DAC filter charges from empty a logic delay after power-up
    rise = 1 - math.exp(-50 * PERIOD * math.log(100) / 350e-9)
    level = 145 * (1 - math.exp(-(50 * PERIOD - LOGIC_DELAY) / 31e-9))
    assert senses[-1].frequency == pytest.approx(rise * loop.frequency(10, level), rel=1e-9)
    assert senses[0].frequency < 0.1 * 3.4955e9
    assert plant.bias(350e-9) == pytest.approx(0.99)


def test_frequency_factor_multiplies_the_ring():
    loop = corner()
    plant = Plant(loop, 14, settled=True)
    plant.frequency_factor = 0.95
    assert plant.cycle(drive()).frequency == pytest.approx(0.95 * 3.4955e9, rel=1e-9)
    assert plant.fb_period() == pytest.approx(28 / (0.95 * 3.4955e9), rel=1e-9)


def test_bad_drive_fails():
    plant = Plant(corner(), 14, settled=True)
    with pytest.raises(ValueError):
        plant.cycle(drive(dac=1024))
    with pytest.raises(ValueError):
        plant.cycle(drive(band=16))
    with pytest.raises(ValueError):
        Plant(corner(), 0)


def test_divider_running_from_power_up():
    loop = corner()
    plant = Plant(loop, 14)
    senses = run(plant, [drive()] * 60)

    # the first fb edge is placed on the first ref edge, then the ring starting from rest puts fb late
    assert senses[0].error == 0.0 and senses[0].frequency < 0.2 * 3.4955e9
    assert all(sense.code == 15 for sense in senses[1:])
    assert senses[-1].frequency == pytest.approx(3.4955e9, rel=0.01)


def test_pump_offset_leaves_out_the_lock_pulses():
    loop = corner()

    # the probes' line crosses 7.5 at (7.5 - 83/11) / (143/110 per 30 ps)
    lock_error = (7.5 - 83 / 11) / (143 / 110 / 30e-12)
    assert loop.lock_error() == pytest.approx(lock_error, rel=1e-9)
    plant = Plant(loop, 14, settled=True)
    assert plant.static_offset(0.156) == pytest.approx(-0.605e-3 - 0.156 * lock_error / PERIOD, rel=1e-9)
    assert Plant(corner(offset=False), 14).static_offset(0.156) == 0.0
