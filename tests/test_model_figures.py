import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures  # noqa: E402
from model.corner import Corner  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"


def test_lock_point_runs_at_the_target():
    corner = Corner.load(EXAMPLE)
    band, code = figures.lock_point(corner, 14)
    assert corner.frequency(band, code, corner.pump_offset) == pytest.approx(3.5e9, rel=1e-9)
    assert 64 < code < 1023 - 64


def test_lock_point_out_of_reach_fails():
    data = json.loads(EXAMPLE.read_text())
    data["ref_period_s"] = 1e-9
    with pytest.raises(ValueError, match="no band"):
        figures.lock_point(Corner(data), 14)


def test_figures_at_a_given_lock():
    corner = Corner.load(EXAMPLE)
    result = figures.figures(corner, 14, band=10, dac=150.25, trim=16, gain=13)
    assert (result["band"], result["trim"], result["gain"]) == (10, 16, 13)
    assert 1.5e6 < result["crossover_hz"] < 2.5e6
    assert result["margin_deg"] > 55
    assert result["tone_at_lock"][0] == pytest.approx(0.25 * 125e6)
    assert "drift" not in result
    text = figures.lines(result)
    assert "cp_trim = 16" in text
    assert any(line.startswith("rj_ps = ") for line in text)


def test_command_prints_and_fails_plainly(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model", str(EXAMPLE)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "pm = " in done.stdout and "supply_jitter_ps = " in done.stdout
    (tmp_path / "bad.json").write_text("{}")
    done = subprocess.run([sys.executable, "-m", "model", str(tmp_path / "bad.json")], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "error" in done.stderr


@pytest.mark.parametrize("m, band", [(7, 4), (11, 7)])
def test_lock_point_takes_the_band_nearest_mid_scale(m, band):
    """At M = 7 the upper of two bands lies nearer mid-scale (codes 951 and 261), at M = 11 the lower
    (codes 774 and 142)."""
    corner = Corner.load(EXAMPLE)
    assert figures.lock_point(corner, m)[0] == band


def test_figures_at_another_carrier_leave_out_the_jitter():
    corner = Corner.load(EXAMPLE)
    result = figures.figures(corner, 7)
    assert result["jitter_s"] is None
    assert not any(line.startswith("rj_ps = ") for line in figures.lines(result))
    assert figures.figures(corner, 14)["jitter_s"]["total"] > 0


def test_noise_plot_is_written(tmp_path):
    corner = Corner.load(EXAMPLE)
    result = figures.figures(corner, 14)
    figures.plot_noise(corner, result["loop"], tmp_path / "noise.png")
    assert (tmp_path / "noise.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert any(line.startswith("l_ring_dbc = ") for line in figures.lines(result))
