import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice_run  # noqa: E402


def test_figures_keep_last_value_and_lower_case():
    text = "Circuit: x\nTPD = 1.5e-11\nnoise line\ntpd = 2.5e-11 targ= 1e-9\nf_max_ghz = 3.71\n"
    figures = ngspice_run.parse_figures(text)
    assert figures["tpd"] == pytest.approx(2.5e-11)
    assert figures["f_max_ghz"] == pytest.approx(3.71)


def test_negative_and_exponent_values():
    figures = ngspice_run.parse_figures("offset = -1.25e+01\nzero = 0\n")
    assert figures["offset"] == pytest.approx(-12.5)
    assert figures["zero"] == 0.0


def test_text_without_figures_gives_nothing():
    assert ngspice_run.parse_figures("Error: no such vector\n") == {}


@pytest.mark.parametrize("line", [
    "Error: &vcml: no such variable.",
    "meas tran tpd failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "simulation(s) aborted",
])
def test_failures_raise(line):
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.check_log("Circuit: x\n" + line + "\n")


def test_clean_log_passes():
    ngspice_run.check_log("Circuit: x\nNo. of Data Rows : 432\ntpd = 1e-11\n")


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.corner()
