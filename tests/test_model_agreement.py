import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import drift, linear, step  # noqa: E402
from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"
CYCLES = 60
STEP = -100e-12


@pytest.fixture(scope="module")
def responses():
    """The plant's response to a -100 ps reference step after its fifth cycle, less the same run without
    the step, from the code that holds 3.5 GHz, with the linear loop at the same gains."""
    data = json.loads(EXAMPLE.read_text())
    data["pump"]["offset_v"] = None
    corner = Corner(data)
    code = drift.needed_code(corner, 10, 3.5e9, 1.0)
    accumulator = round(code * 1024)
    held = step.step_run(corner, 14, 15, 13, 10, accumulator, 0.0, 0.0, 5, CYCLES + 5)
    stepped = step.step_run(corner, 14, 15, 13, 10, accumulator, 0.0, STEP, 5, CYCLES + 5)
    loop = linear.LoopParams.from_corner(corner, 14, 10, code, 15, 13)
    return (stepped.errors - held.errors)[5:], loop


def gaps(responses, loop):
    plant, _ = responses
    model = linear.error_step(np.arange(CYCLES) * 8e-9, loop, STEP)
    return np.abs(plant - model)


def test_error_step_of_the_textbook_loop():
    wn, zeta, n = 2 * np.pi * 1e6, 0.7, 28
    loop = linear.LoopParams(n=n, ref_period=0.0, ip_r=1.0, k_fine=2 * zeta * wn * n, ripple_pole=1e30,
                             tdc_gain=4.27e10, gain=wn ** 2 * n * 1024 / (2 * 4.27e10 * 0.8e6), k_dac=0.8e6,
                             dac_tau=0.0)
    t = np.array([8e-9, 1e-7, 3e-7, 1e-6])
    wd = wn * np.sqrt(1 - zeta ** 2)
    expected = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert linear.error_step(t, loop) == pytest.approx(expected, abs=1e-5)


def test_plant_follows_the_linear_loop(responses):
    # the linear loop's half-period sampling delay puts it up to 7.4 ps behind the plant in the first cycles
    gap = gaps(responses, responses[1])
    assert gap.max() < 10e-12
    assert gap[15:].max() < 5e-12


@pytest.mark.parametrize("field, factor", [("ip_r", 2), ("ip_r", 0.5), ("gain", 2), ("gain", 0.5)])
def test_a_factor_two_in_the_linear_loop_is_seen(responses, field, factor):
    _, loop = responses
    changed = dataclasses.replace(loop, **{field: getattr(loop, field) * factor})
    assert gaps(responses, changed)[15:].max() > 5e-12
