import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"


def example():
    return json.loads(EXAMPLE.read_text())


def test_example_loads():
    corner = Corner.load(EXAMPLE)
    assert corner.name == "tt"
    assert "not a measurement" in corner.run
    assert corner.ref_period == 8e-9
    assert corner.dac_tau == 31e-9
    assert corner.ripple_pole == 20e6
    assert corner.pump_offset == pytest.approx(-0.605e-3)


@pytest.mark.parametrize("path", [("vdd",), ("ring", "pushing_vcml_hz_per_v"), ("pump", "r_ohm"), ("tdc", "probes"),
                                  ("dac", "tau_s"), ("bias", "start_s"), ("noise", "ring", "qmax_c")])
def test_missing_field_fails(tmp_path, path):
    data = example()
    block = data
    for key in path[:-1]:
        block = block[key]
    del block[path[-1]]
    (tmp_path / "corner.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match=path[-1]):
        Corner.load(tmp_path / "corner.json")


@pytest.mark.parametrize("path, value", [(("vdd",), "1.2"), (("ref_period_s",), -8e-9), (("dac", "tau_s"), None),
                                         (("pump", "ripple_pole_hz"), True), (("corner",), "nokit"),
                                         (("noise", "ring", "stages"), 2.5), (("format",), True),
                                         (("ring", "bands_hz"), [3.5e9] * 15)])
def test_garbled_value_fails(tmp_path, path, value):
    data = example()
    block = data
    for key in path[:-1]:
        block = block[key]
    block[path[-1]] = value
    (tmp_path / "corner.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Corner.load(tmp_path / "corner.json")


def test_garbled_curves_fail():
    falling = example()
    falling["ring"]["dac_curves"][0]["points"][3][1] = 3.0e9
    with pytest.raises(ValueError, match="monoton"):
        Corner(falling)
    one_sided = example()
    one_sided["ring"]["fine_curves"][0]["points"] = [[0.0, 3.4955e9], [0.05, 3.6093e9], [0.15, 3.8152e9]]
    with pytest.raises(ValueError, match="both signs"):
        Corner(one_sided)
    backwards = example()
    backwards["tdc"]["probes"][4][1] = 12
    with pytest.raises(ValueError, match="falls"):
        Corner(backwards)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError):
        Corner.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(EXAMPLE.read_text()[:200])
    with pytest.raises(ValueError):
        Corner.load(tmp_path / "cut.json")


def test_ring_meets_its_measured_points():
    corner = Corner.load(EXAMPLE)
    data = example()["ring"]
    for code, hz in data["dac_curves"][0]["points"]:
        assert corner.frequency(10, code) == pytest.approx(hz, rel=1e-12)
    fine = data["fine_curves"][0]
    for volts, hz in fine["points"]:
        assert corner.frequency(10, fine["dac"], volts) == pytest.approx(hz, rel=1e-12)


def test_bands_geometric_between_and_beyond():
    corner = Corner.load(EXAMPLE)
    bands = example()["ring"]["bands_hz"]
    assert corner.bands_hz[5] == pytest.approx(math.sqrt(bands[0] * bands[10]), rel=1e-12)
    step = (bands[15] / bands[10]) ** 0.2
    assert corner.bands_hz[12] == pytest.approx(bands[10] * step ** 2, rel=1e-12)

    # band 15 left out: extrapolated from bands 0 and 10
    data = example()
    data["ring"]["bands_hz"][15] = None
    top = Corner(data).bands_hz[15]
    assert top == pytest.approx(bands[10] * (bands[10] / bands[0]) ** 0.5, rel=1e-12)

    # one measured band serves that band alone
    data["ring"]["bands_hz"][10] = None
    alone = Corner(data)
    measured = int(alone.measured_bands[0])
    assert alone.frequency(measured, 512) == pytest.approx(data["ring"]["bands_hz"][measured], rel=1e-9)
    with pytest.raises(ValueError, match="not measured"):
        alone.frequency((measured + 1) % 16, 512)

    data["ring"]["bands_hz"][measured] = None
    with pytest.raises(ValueError, match="no measured band"):
        Corner(data)


def test_band_order_fails():
    data = example()
    data["ring"]["bands_hz"][0], data["ring"]["bands_hz"][10] = data["ring"]["bands_hz"][10], data["ring"]["bands_hz"][0]
    with pytest.raises(ValueError):
        Corner(data)


def test_gains_are_local_slopes():
    corner = Corner.load(EXAMPLE)
    delta = 1e-4
    slope = (corner.frequency(10, 145, delta) - corner.frequency(10, 145, -delta)) / (2 * delta)
    assert corner.k_fine(10, 145) == pytest.approx(slope, rel=1e-4)
    assert 2.2e9 < corner.k_fine(10, 145) < 2.5e9
    slope = (corner.frequency(10, 146) - corner.frequency(10, 144)) / 2
    assert corner.k_dac(10, 145) == pytest.approx(slope, rel=1e-3)

    # other bands scale with their frequency
    ratio = corner.bands_hz[4] / corner.bands_hz[10]
    assert corner.k_dac(4, 300) == pytest.approx(corner.k_dac(10, 300) * ratio, rel=1e-12)


def test_fine_curve_keeps_its_compression():
    corner = Corner.load(EXAMPLE)
    secant = (corner.frequency(10, 145, 0.3) - corner.frequency(10, 145, 0.0)) / 0.3
    assert secant / corner.k_fine(10, 145) == pytest.approx(0.81, abs=0.04)


def test_pump_line():
    corner = Corner.load(EXAMPLE)
    assert corner.ip_r(0) == 0.0
    assert corner.ip_r(16) == pytest.approx(0.156)
    assert corner.ip_r(12) == pytest.approx(0.117)
    assert corner.ip_r(4) == pytest.approx(0.039)
    with pytest.raises(ValueError):
        corner.ip_r(32)


def test_tdc_codes_and_gain():
    corner = Corner.load(EXAMPLE)
    for error, code in example()["tdc"]["probes"]:
        assert corner.code(error) == code
    assert corner.code(-1e-9) == 0
    assert corner.code(1e-9) == 15
    codes = [corner.code(k * 1e-12) for k in range(-250, 251)]
    assert all(b >= a for a, b in zip(codes, codes[1:]))
    assert 4.0e10 < corner.tdc_gain() < 4.4e10
    with pytest.raises(ValueError):
        corner.code(math.nan)


def test_tdc_on_an_exact_line():
    # one code every 25 ps with 8 at zero: the 7/8 transition and the lock error lie at -12.5 ps
    data = example()
    data["tdc"]["probes"] = [[k * 25e-12, min(8 + k, 15)] for k in range(-7, 9)]
    corner = Corner(data)
    assert corner.tdc_gain() == pytest.approx(4e10, rel=1e-9)
    assert corner.lock_error() == pytest.approx(-12.5e-12, rel=1e-9)
    assert corner.code(-12.4e-12) == 8 and corner.code(-12.6e-12) == 7
    assert corner.code(37.6e-12) == 10 and corner.code(300e-12) == 15


def test_tdc_curve_that_folds_over_fails():
    # steep about zero and flat beyond: the odd cubic through these falls again at +-150 ps
    data = example()
    errors = [-150, -120, -90, -60, -30, -10, 0, 10, 30, 60, 90, 120, 150]
    codes = [3, 4, 4, 4, 4, 6, 8, 10, 11, 11, 11, 11, 12]
    data["tdc"]["probes"] = [[error * 1e-12, code] for error, code in zip(errors, codes)]
    with pytest.raises(ValueError, match="rise"):
        Corner(data)


def test_temperature_drift_single_or_list():
    data = example()
    data["ring"]["temperature_drift"] = {"temp_c": 105, "factor": 0.945}
    assert Corner(data).temperature_drift == [{"temp_c": 105.0, "factor": 0.945, "vdd": None, "vcml": None}]
    data["ring"]["temperature_drift"] = [{"temp_c": 105, "vdd": 1.14, "vcml": 2.375, "factor": 0.94},
                                         {"temp_c": -40, "vdd": 1.26, "vcml": 2.625, "factor": 1.05}]
    assert [entry["factor"] for entry in Corner(data).temperature_drift] == [0.94, 1.05]
    data["ring"]["temperature_drift"] = [{"temp_c": 105}]
    with pytest.raises(ValueError, match="factor"):
        Corner(data)



def test_noise_block_may_be_left_unread():
    data = example()
    del data["noise"]
    corner = Corner(data, noise=False)
    assert corner.noise is None
    assert corner.frequency(10, 145) == pytest.approx(3.4955e9)
    with pytest.raises(ValueError, match="noise"):
        Corner(data)
