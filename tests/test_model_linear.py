import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402
from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"
N = 28
FC = 2e6
WC = 2 * math.pi * FC
TDC_GAIN = 4.27e10
K_DAC = 0.8e6


def integral_gain(k_integral):
    """Accumulator gain that gives the integral path K_INTEGRAL in Hz per cycle per second of error."""
    return k_integral * 1024 / (2 * TDC_GAIN * K_DAC)


def type_two(a, b):
    """L = (a s + b) / s^2: proportional and integral paths alone, no delay and no poles."""
    return linear.LoopParams(n=N, ref_period=0.0, ip_r=1.0, k_fine=a * N, ripple_pole=1e30,
                             tdc_gain=TDC_GAIN, gain=integral_gain(b * N), k_dac=K_DAC, dac_tau=0.0)


def nominal_loop(**changes):
    """Crossover 2 MHz, zero at a fifth of it, ripple pole 20 MHz, PFD sampling, one cycle of integral
    latency and a fine-control pole at 50 MHz."""
    loop = linear.LoopParams(n=N, ref_period=8e-9, ip_r=0.15, k_fine=WC * N / 0.15, ripple_pole=20e6,
                             tdc_gain=TDC_GAIN, gain=integral_gain(WC ** 2 * N / 5), k_dac=K_DAC, dac_tau=0.0,
                             fine_pole=50e6)
    return dataclasses.replace(loop, **changes)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_textbook_type_two_loop(zeta):
    wn = 2 * math.pi * 1e6
    loop = type_two(2 * zeta * wn, wn ** 2)

    # H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert linear.bandwidth_hz(loop) == pytest.approx(w3 / (2 * math.pi), rel=1e-4)

    # |L| = 1 at wc^2 = 2 zeta^2 wn^2 + wn^2 sqrt(4 zeta^4 + 1), margin atan(2 zeta wc / wn)
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin, crossover = linear.phase_margin_deg(loop)
    assert crossover == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta * wc / wn)), abs=0.01)

    s = 2j * math.pi * np.array([1e4, 1e6, 1e7])
    expected = (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    assert linear.closed_loop(s, loop) == pytest.approx(expected, rel=1e-9)
    assert linear.error_transfer(s, loop) == pytest.approx(1 - expected, rel=1e-9, abs=1e-12)


def test_nominal_loop():
    margin, crossover = linear.phase_margin_deg(nominal_loop())
    assert margin == pytest.approx(67.6, abs=0.5)
    assert crossover == pytest.approx(2e6, rel=0.03)
    assert linear.bandwidth_hz(nominal_loop()) == pytest.approx(2.9e6, rel=0.04)
    assert linear.peaking_db(nominal_loop()) == pytest.approx(1.2, abs=0.1)


@pytest.mark.parametrize("field", ["ip_r", "k_fine"])
def test_double_proportional_gain_is_caught(field):
    loop = nominal_loop()
    doubled = dataclasses.replace(loop, **{field: 2 * getattr(loop, field)})
    assert linear.bandwidth_hz(doubled) > 1.8 * linear.bandwidth_hz(loop)
    assert linear.phase_margin_deg(doubled)[1] > 1.8e6 * 2


@pytest.mark.parametrize("field", ["tdc_gain", "gain", "k_dac"])
def test_double_integral_gain_is_caught(field):
    loop = nominal_loop()
    doubled = dataclasses.replace(loop, **{field: 2 * getattr(loop, field)})
    assert linear.phase_margin_deg(doubled)[0] < linear.phase_margin_deg(loop)[0] - 8
    halved = dataclasses.replace(loop, **{field: getattr(loop, field) / 2})
    assert linear.phase_margin_deg(halved)[0] > linear.phase_margin_deg(loop)[0] + 4


def test_delays_and_poles_cost_margin():
    bare = nominal_loop(ref_period=1e-15, ripple_pole=1e15, fine_pole=1e15)
    assert linear.phase_margin_deg(bare)[0] == pytest.approx(math.degrees(math.atan(5)), abs=0.3)
    assert linear.phase_margin_deg(nominal_loop(fine_pole=math.inf))[0] == pytest.approx(67.6 + 2.3, abs=0.5)


def test_from_corner():
    corner = Corner.load(EXAMPLE)
    loop = linear.LoopParams.from_corner(corner, 14, 10, 150, 16, 13)
    assert loop.n == 28
    assert loop.k_proportional == pytest.approx(corner.ip_r(16) * corner.k_fine(10, 150))
    assert loop.k_integral == pytest.approx(2 * corner.tdc_gain() * 13 / 1024 * corner.k_dac(10, 150))
    assert loop.dac_tau == 31e-9
    margin, crossover = linear.phase_margin_deg(loop)
    assert 1.5e6 < crossover < 3e6 and margin > 55


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        nominal_loop(ip_r=0.0)
    with pytest.raises(ValueError):
        nominal_loop(gain=-1.0)
    with pytest.raises(ValueError):
        nominal_loop(k_fine=math.nan)


def test_design_trim_and_gain():
    corner = Corner.load(EXAMPLE)
    k_fine = corner.k_fine(10, 150)

    # 2 pi 2 MHz 28 / K_fine is 0.1499 V, nearest trim 15 (0.14625 V) against 16 (0.156 V)
    assert 2 * math.pi * 2e6 * 28 / k_fine == pytest.approx(0.1499, abs=1e-4)
    assert linear.design_trim(corner, 14, 10, 150, crossover=FC) == 15

    # wc^2 28 / 5 1024 / (2 G K_dac) = 13.24 with 4.18 codes per 100 ps and 0.818 MHz per LSB
    expected = WC ** 2 * 28 / 5 * 1024 / (2 * corner.tdc_gain() * corner.k_dac(10, 150))
    assert corner.tdc_gain() == pytest.approx(4.1835e10, rel=1e-3)
    assert corner.k_dac(10, 150) == pytest.approx(0.8177e6, rel=1e-3)
    assert expected == pytest.approx(13.24, abs=0.01)
    assert linear.design_gain(corner, 14, 10, 150, crossover=FC, zero_ratio=5) == 13
    assert linear.design_gain(corner, 14, 10, 150, crossover=FC, zero_ratio=2.5) == 26


def test_proportional_crossover_matches_the_plant_decay():
    """The plant's per-cycle decay a = Ip R K_fine / f is wc T of the proportional path alone."""
    corner = Corner.load(EXAMPLE)
    loop = dataclasses.replace(linear.LoopParams.from_corner(corner, 14, 10, 150, 16, 0), ref_period=1e-15,
                               ripple_pole=1e15)
    a = corner.ip_r(16) * corner.k_fine(10, 150) / corner.frequency(10, 150)
    assert 2 * math.pi * linear.crossover_hz(loop) * 8e-9 == pytest.approx(a, rel=1e-3)


def test_unstable_loop_has_a_negative_margin():
    # fifty times the integral gain puts the zero above the crossover, where the phase is below -180
    margin, crossover = linear.phase_margin_deg(nominal_loop(gain=50 * nominal_loop().gain))
    assert margin == pytest.approx(-11.9, abs=0.5)
    assert crossover == pytest.approx(6.58e6, rel=0.01)
