import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import step  # noqa: E402
from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"
PERIOD = 8e-9


def fast_pump_corner():
    """The example with a 200 MHz ripple pole and no pump offset, so each pulse acts within its own cycle."""
    data = json.loads(EXAMPLE.read_text())
    data["pump"]["ripple_pole_hz"] = 2e8
    data["pump"]["offset_v"] = None
    return Corner(data)


def test_proportional_path_alone_decays_first_order():
    corner = fast_pump_corner()
    errors, codes = step.step_response(corner, 14, 16, 0, 10, 150 << 10, 100e-12, 0.0, 0, 30)

    # each pulse of width e moves the next fb edge by a e, and the ring at code 150 loses d a cycle
    hz = corner.frequency(10, 150)
    a = corner.ip_r(16) * corner.k_fine(10, 150) / hz
    d = 28 / hz - PERIOD
    rest = d / a
    expected = rest + (errors[0] - rest) * (1 - a) ** np.arange(30)
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    assert a == pytest.approx(0.1046, abs=0.001)
    # about e / 2 tau of each pulse's area lies within the pulse and moves its own fb edge, not the next
    assert errors == pytest.approx(expected, abs=1e-12)

    # the first code is the TVC's from reset, the rest follow the error
    assert codes[0] == corner.code(0.0) != corner.code(errors[0])
    assert list(codes[1:4]) == [corner.code(error) for error in errors[1:4]]


def test_reference_step_moves_the_error_by_the_step():
    corner = fast_pump_corner()
    errors, _ = step.step_response(corner, 14, 16, 0, 10, 150 << 10, 20e-12, -100e-12, 5, 8)
    hz = corner.frequency(10, 150)
    a = corner.ip_r(16) * corner.k_fine(10, 150) / hz
    d = 28 / hz - PERIOD
    assert errors[5] == pytest.approx(errors[4] * (1 - a) + d - 100e-12, abs=0.3e-12)
    assert errors[4] == pytest.approx(errors[3] * (1 - a) + d, abs=0.3e-12)


def test_integral_path_follows_the_accumulated_codes():
    corner = Corner.load(EXAMPLE)
    run = step.step_run(corner, 14, 16, 13, 10, 148 << 10, 100e-12, 0.0, 0, 12)
    expected, final = step.accumulate(list(run.codes), corner.code(0.0), 148, 13)
    assert list(run.dac) == list(expected)
    assert run.accumulator == final

    # every code above 8 pushes the DAC up toward the late fb edge
    assert run.dac[-1] > 148
    assert np.all(np.diff(run.errors[:6]) < 0)


def test_preset_splits_the_accumulator():
    assert step.preset((153 << 10) + 768) == (153, 192)
    with pytest.raises(ValueError):
        step.preset(1024 << 10)
