import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dac  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402
from ngspice_run import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 100e-9


def ideal(codes=dac.CODES, lsb=LSB, offset=2e-9):
    return offset + lsb * np.arange(codes)


# linearity

def test_ideal_transfer():
    found = dac.linearity(ideal())
    assert found["lsb"] == pytest.approx(LSB)
    assert np.abs(found["dnl"]).max() == pytest.approx(0, abs=1e-9)
    assert found["monotonic"] == 1


def test_known_step_error():
    current = ideal()
    current[512:] += 0.6 * LSB
    found = dac.figures(current, np.ones(dac.CODES))
    lsb = (current[-1] - current[0]) / (dac.CODES - 1)
    assert found["lsb_na"] == pytest.approx(lsb * 1e9)
    assert found["dnl_lsb"] == pytest.approx(1.6 * LSB / lsb - 1)
    assert found["dnl_code"] == 511
    assert found["monotonic"] == 1


def test_end_point_lsb_catches_factor_of_two():
    current = ideal()
    current[-1] += dac.CODES * LSB
    found = dac.linearity(current)
    assert found["lsb"] == pytest.approx((current[-1] - current[0]) / (dac.CODES - 1))
    assert found["lsb"] > 1.9 * LSB


def test_worst_dnl_either_sign_either_order():
    rising, falling = ideal(), ideal()
    rising[100:] += 0.7 * LSB
    rising[700:] -= 0.9 * LSB
    falling[100:] -= 0.9 * LSB
    falling[700:] += 0.7 * LSB
    one = dac.figures(rising, np.ones(dac.CODES))
    other = dac.figures(falling, np.ones(dac.CODES))
    assert one["dnl_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert one["dnl_code"] == 699
    assert one["dnl_min_lsb"] == pytest.approx(-0.9, rel=1e-3)
    assert other["dnl_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert other["dnl_code"] == 99
    assert other["dnl_max_lsb"] == pytest.approx(0.7, rel=1e-3)


def test_falling_step_is_not_monotonic():
    current = ideal()
    current[512:] -= 1.2 * LSB
    found = dac.figures(current, np.ones(dac.CODES))
    assert found["monotonic"] == 0
    assert found["dnl_min_lsb"] < -1
    assert found["dnl_lsb"] == pytest.approx(-found["dnl_min_lsb"])


def test_flat_step_is_not_monotonic():
    current = ideal()
    current[8:] -= LSB
    assert dac.linearity(current)["monotonic"] == 0


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError):
        dac.linearity(-ideal())


def test_garbled_transfer_fails():
    current = ideal()
    current[300] = np.nan
    with pytest.raises(MeasurementError):
        dac.linearity(current)
    with pytest.raises(MeasurementError):
        dac.linearity(ideal(codes=2))


# sweep table

def write_table(path, sweep, current, node):
    lines = [" v-sweep           current           node             "]
    lines += [f" {s:.10e}  {c:.10e}  {n:.10e} " for s, c, n in zip(sweep, current, node)]
    path.write_text("\n".join(lines) + "\n")


def quarter_table(path, drop=None):
    sweep = np.arange(0, dac.CODES - 1 + 1e-9, 0.25)
    current = 2e-9 + LSB * sweep
    node = 1.7 - 4e3 * current
    if drop is not None:
        keep = np.abs(sweep - drop) > 1e-9
        sweep, current, node = sweep[keep], current[keep], node[keep]
    write_table(path, sweep, current, node)


def test_read_sweep_takes_whole_codes(tmp_path):
    path = tmp_path / "dac.txt"
    quarter_table(path)
    current, node = dac.read_sweep(path)
    assert current.size == dac.CODES
    assert current[10] == pytest.approx(2e-9 + 10 * LSB)
    assert node[0] == pytest.approx(1.7 - 4e3 * 2e-9)


def test_read_sweep_mismatch_sample():
    current, node = dac.read_sweep(CASES / "dac_tt_sample18.txt")
    found = dac.figures(current, node)
    assert found["monotonic"] == 0
    assert found["dnl_code"] == 511
    assert found["dnl_lsb"] == pytest.approx(19.7165, rel=1e-4)
    assert found["dnl_min_lsb"] == pytest.approx(-19.7165, rel=1e-4)
    assert found["lsb_na"] == pytest.approx(92.3349, rel=1e-4)


def test_read_sweep_missing_code_fails(tmp_path):
    path = tmp_path / "dac.txt"
    quarter_table(path, drop=437)
    with pytest.raises(MeasurementError):
        dac.read_sweep(path)


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        dac.read_sweep(tmp_path / "dac.txt")


def test_read_sweep_garbled_fails(tmp_path):
    path = tmp_path / "dac.txt"
    quarter_table(path)
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        dac.read_sweep(path)


def test_read_sweep_wrong_columns_fails(tmp_path):
    path = tmp_path / "dac.txt"
    shutil.copy(CASES / "dac_tt_sample18.txt", path)
    text = path.read_text().replace("current", "node", 1)
    path.write_text(text)
    with pytest.raises(MeasurementError):
        dac.read_sweep(path)


# operating point

def test_transient_op_fallback_fails():
    log = ("Note: Starting source stepping\nWarning: source stepping failed\n"
           "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(SimulationError):
        dac.check_operating_points(log)


def test_gmin_stepping_alone_passes():
    dac.check_operating_points("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
