import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear, noise  # noqa: E402
from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"
F0 = 3.5e9
SIX_DB = 10 * math.log10(4)


def example():
    corner = Corner.load(EXAMPLE)
    return corner, linear.LoopParams.from_corner(corner, 14, 10, 150, 16, 13)


def test_flat_profile_jitter():
    f = np.linspace(1e6, 10e6, 9001)
    level = np.full_like(f, 1e-10)

    # -100 dBc/Hz over 9 MHz: sqrt(2 * 1e-10 * 9e6) / (2 pi 3.5 GHz)
    expected = math.sqrt(1.8e-3) / (2 * math.pi * F0)
    assert expected == pytest.approx(1.929e-12, rel=1e-3)
    assert noise.rms_jitter(f, level, F0, band=(1e6, 10e6)) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_jitter(f, 4 * level, F0, band=(1e6, 10e6)) == pytest.approx(2 * expected, rel=1e-9)


def test_one_over_f_squared_profile_jitter():
    f = noise.frequency_grid()

    # L = 1e-10 (1 MHz / f)^2 integrates to 1e-10 1e12 (1 / 10 kHz - 1 / 62.5 MHz)
    level = 1e-10 * (1e6 / f) ** 2
    expected = math.sqrt(2 * 1e2 * (1 / 1e4 - 1 / 62.5e6)) / (2 * math.pi * F0)
    assert noise.rms_jitter(f, level, F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_band_must_be_covered_and_finite():
    f = np.linspace(1e6, 10e6, 11)
    with pytest.raises(ValueError, match="cover"):
        noise.rms_jitter(f, np.ones_like(f) * 1e-10, F0)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.full_like(f, np.nan), F0, band=(1e6, 10e6))


def test_isf_of_known_waveforms():
    phase = np.arange(1000) / 1000 * 2 * np.pi
    assert noise.isf_rms(np.sin(phase)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert noise.isf_dc(np.sin(phase)) == pytest.approx(0.0, abs=1e-12)
    assert noise.isf_rms(0.3 + np.sin(phase)) == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-9)
    assert noise.isf_dc(0.3 + np.sin(phase)) == pytest.approx(0.3, rel=1e-9)


def test_ring_free_running_by_hand():
    corner, _ = example()
    ring = corner.noise["ring"]

    # six nodes, white 0.2^2 2.5e-22 and flicker 0.02^2 2.5e-16 / 1 MHz, over 2 (5e-14)^2 (2 pi 1 MHz)^2
    white = 6 * 0.04 * 2.5e-22 / (2 * 2.5e-27 * (2 * math.pi * 1e6) ** 2)
    flicker = 6 * 4e-4 * 2.5e-22 / (2 * 2.5e-27 * (2 * math.pi * 1e6) ** 2)
    assert noise.ring_free_running(1e6, ring) == pytest.approx(white + flicker, rel=1e-9)
    assert noise.dbc(white) == pytest.approx(-95.2, abs=0.1)

    # white falls 20 dB a decade, flicker 30
    ratio = noise.ring_free_running(1e7, dict(ring, flicker_a2=0.0)) / noise.ring_free_running(1e6, dict(ring, flicker_a2=0.0))
    assert ratio == pytest.approx(0.01)
    ratio = noise.ring_free_running(1e5, dict(ring, white_a2_per_hz=0.0)) / noise.ring_free_running(1e4, dict(ring, white_a2_per_hz=0.0))
    assert ratio == pytest.approx(0.001)


def test_in_band_levels_by_hand():
    corner, p = example()
    f = np.array([1e3])

    # the closed loop passes reference time noise and the TDC's LSB / sqrt(12) at 1 kHz
    expected = (2 * math.pi * F0) ** 2 * 1.6e-34 / 2
    assert noise.reference(f, corner.noise, p)[0] == pytest.approx(expected, rel=1e-3)
    lsb = 1 / corner.tdc_gain()
    expected = (2 * math.pi * F0) ** 2 * 2 * lsb ** 2 / 12 * 8e-9 / 2
    assert noise.tdc(f, p)[0] == pytest.approx(expected, rel=2e-3)


def test_pump_level_by_hand():
    corner, p = example()
    f = 40e6
    duty = 0.5e-9 / 8e-9
    volts = duty * (6e-24 + 1e-17 / f) * 3000.0 ** 2 + 4 * 1.380649e-23 * 300.15 * 3000.0
    s_f = p.k_fine ** 2 * volts / (1 + (f / 20e6) ** 2)
    shaped = abs(linear.error_transfer(2j * math.pi * f, p)) ** 2
    assert noise.pump(np.array([f]), corner.noise, p, 3000.0)[0] == pytest.approx(s_f / f ** 2 / 2 * shaped, rel=1e-9)


def test_dac_level_by_hand():
    corner, p = example()
    f = 40e6
    s_f = 8.26e12 ** 2 * (1e-24 + 1e-18 / f) / (1 + (2 * math.pi * f * 31e-9) ** 2)
    shaped = abs(linear.error_transfer(2j * math.pi * f, p)) ** 2
    assert noise.dac(np.array([f]), corner.noise, p)[0] == pytest.approx(s_f / f ** 2 / 2 * shaped, rel=1e-9)


def doubled(corner, source, keys):
    """A copy of the corner whose SOURCE noise current (or time) doubles: its PSDs grow four times."""
    changed = copy.copy(corner)
    changed.noise = copy.deepcopy(corner.noise)
    for key in keys:
        changed.noise[source][key] *= 4
    return changed


@pytest.mark.parametrize("source, keys", [("ring", ["white_a2_per_hz", "flicker_a2"]),
                                          ("dac", ["white_a2_per_hz", "flicker_a2"]),
                                          ("reference", ["white_s2_per_hz"])])
def test_doubled_source_gains_six_db(source, keys):
    corner, p = example()
    f = noise.frequency_grid()
    before = noise.spectra(f, corner, p)[source]
    after = noise.spectra(f, doubled(corner, source, keys), p)[source]
    assert noise.dbc(after) - noise.dbc(before) == pytest.approx(np.full(f.size, SIX_DB), abs=1e-9)
    jitter = noise.jitter_by_source(doubled(corner, source, keys), p)[source]
    assert jitter == pytest.approx(2 * noise.jitter_by_source(corner, p)[source], rel=1e-9)


def test_doubled_pump_current_and_resistor_noise_gain_six_db():
    corner, p = example()
    f = noise.frequency_grid()
    current = noise.pump(f, corner.noise, p, 3000.0, temperature=0.0)
    louder = doubled(corner, "pump", ["white_a2_per_hz", "flicker_a2"])
    assert noise.dbc(noise.pump(f, louder.noise, p, 3000.0, temperature=0.0)) - noise.dbc(current) == pytest.approx(
        np.full(f.size, SIX_DB), abs=1e-9)
    quiet = doubled(corner, "pump", [])
    quiet.noise["pump"]["white_a2_per_hz"] = quiet.noise["pump"]["flicker_a2"] = 0.0
    resistor = noise.pump(f, quiet.noise, p, 3000.0)
    hotter = noise.pump(f, quiet.noise, p, 3000.0, temperature=4 * 300.15)
    assert noise.dbc(hotter) - noise.dbc(resistor) == pytest.approx(np.full(f.size, SIX_DB), abs=1e-9)


def test_doubled_tdc_lsb_gains_six_db():
    _, p = example()
    f = noise.frequency_grid()
    lsb = 1 / p.tdc_gain
    assert noise.dbc(noise.tdc(f, p, 2 * lsb)) - noise.dbc(noise.tdc(f, p)) == pytest.approx(
        np.full(f.size, SIX_DB), abs=1e-9)


def test_budget_sums_in_power():
    corner, p = example()
    jitter = noise.jitter_by_source(corner, p)
    parts = [jitter[name] for name in ("ring", "pump", "reference", "dac", "tdc")]
    assert jitter["total"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)))
    assert 0.1e-12 < jitter["total"] < 8e-12


def held_carries(fraction, periods=1024, steps=64):
    """First-order delta-sigma carries for FRACTION, each held over its period, STEPS points a period."""
    residue, carries = 0.0, []
    for _ in range(periods):
        residue += fraction
        carries.append(int(residue >= 1))
        residue -= carries[-1]
    return np.repeat(np.array(carries, dtype=float) - fraction, steps)


@pytest.mark.parametrize("fraction", [3 / 8, 5 / 8, 1 / 2, 1 / 16, 0.75, 77 / 1024])
def test_delta_sigma_lines_against_the_held_waveform(fraction):
    periods = 1024
    spectrum = np.abs(np.fft.rfft(held_carries(fraction, periods))) / (periods * 64) * 2
    where, amplitude = noise.delta_sigma_lines(fraction)
    bins = np.round(where * periods).astype(int)
    # 64 points a period hold the carries within 1e-4 of a continuous hold
    assert spectrum[bins] == pytest.approx(amplitude, rel=1e-3)
    others = np.delete(spectrum[1:periods // 2 + 1], bins - 1)
    assert np.all(others < 1e-9)


def test_delta_sigma_lines_by_hand():
    # one carry in 16 periods: a pulse train of duty 1/16, 2 / 16 sinc(pi / 16) on its first line
    where, amplitude = noise.delta_sigma_lines(1 / 16)
    assert where[0] == 1 / 16
    assert amplitude[0] == pytest.approx(2 / 16 * math.sin(math.pi / 16) / (math.pi / 16), rel=1e-9)

    # a half: a square wave of one LSB peak to peak at f_ref / 2
    where, amplitude = noise.delta_sigma_lines(0.5)
    assert list(where) == [0.5] and amplitude[0] == pytest.approx(2 / math.pi, rel=1e-9)

    # three eighths: 2 sin(3 pi / 8) / (8 sin(pi / 8)) on the line at 3/8, held
    where, amplitude = noise.delta_sigma_lines(3 / 8)
    assert amplitude[2] == pytest.approx(2 * math.sin(3 * math.pi / 8) / (8 * math.sin(math.pi / 8))
                                         * np.sinc(3 / 8), rel=1e-9)
    assert noise.delta_sigma_lines(0.0)[0].size == 0


def test_delta_sigma_tone_level():
    _, p = example()
    tone, level, jitter = noise.delta_sigma_tone(0.5, p)
    assert tone == pytest.approx(62.5e6)
    s = 2j * math.pi * tone
    # a square wave of one LSB peak to peak, its one line
    deviation = p.k_dac * 2 / math.pi / abs(1 + s * 31e-9) * abs(linear.error_transfer(s, p))
    assert level == pytest.approx(20 * math.log10(deviation / tone / 2), abs=1e-9)
    assert jitter == pytest.approx(deviation / tone / math.sqrt(2) / (2 * math.pi * F0), rel=1e-9)
    assert noise.delta_sigma_tone(0.0, p)[2] == 0.0
    with pytest.raises(ValueError):
        noise.delta_sigma_tone(1.0, p)


@pytest.mark.parametrize("fractions", [[0.25, 0.5], [0.5, 0.25]])
def test_worst_tone_either_order(fractions):
    _, p = example()
    jitters = {fraction: noise.delta_sigma_tone(fraction, p)[2] for fraction in fractions}
    assert jitters[0.25] != jitters[0.5]
    worst = noise.worst_tone(p, fractions)
    assert worst[0] == max(jitters, key=jitters.get)
    with pytest.raises(ValueError):
        noise.worst_tone(p, [])


def test_jitter_without_noise_figures_fails():
    data = json.loads(EXAMPLE.read_text())
    corner = Corner(data, noise=False)
    p = linear.LoopParams.from_corner(corner, 14, 10, 150, 16, 13)
    with pytest.raises(ValueError, match="noise"):
        noise.jitter_by_source(corner, p)


def test_jitter_at_another_carrier_fails():
    corner = Corner.load(EXAMPLE)
    p = linear.LoopParams.from_corner(corner, 7, 4, 263, 15, 14)
    with pytest.raises(ValueError, match="carrier"):
        noise.jitter_by_source(corner, p)


def test_garbled_spectrum_or_isf_fails():
    f = np.linspace(1e4, 62.5e6, 101)
    with pytest.raises(ValueError):
        noise.rms_jitter(f, np.ones(100) * 1e-10, F0)
    with pytest.raises(ValueError):
        noise.rms_jitter(f[::-1], np.ones(101) * 1e-10, F0)
    with pytest.raises(ValueError):
        noise.isf_rms([])
    with pytest.raises(ValueError):
        noise.isf_dc([0.1, math.nan])


def test_isf_from_known_kicks():
    # kicks of 1 fC on a node of 100 fC swing shift the phase by Gamma / 100
    phase = np.arange(40) / 40 * 2 * np.pi
    gamma = 0.1 + 0.5 * np.sin(phase)
    recovered = noise.isf_from_kicks(gamma * 1e-15 / 1e-13, 1e-15, 1e-13)
    assert recovered == pytest.approx(gamma, rel=1e-12)
    assert noise.isf_rms(recovered) == pytest.approx(math.sqrt(0.01 + 0.125), rel=1e-12)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(gamma, 0.0, 1e-13)


def test_levels_in_dbc():
    corner, p = example()
    levels = noise.levels_dbc(corner, p, [1e6])
    assert set(levels) == {"ring", "pump", "reference", "dac", "tdc"}
    assert levels["ring"][0] == pytest.approx(noise.dbc(noise.ring(np.array([1e6]), corner.noise, p))[0])
