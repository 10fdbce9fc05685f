import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def phase_run(folder, current, vfine, cycles=4):
    """fb edges of the phase-domain oscillator and divider at a fixed DAC current and vfine."""
    deck = f"""phase-domain oscillator and divider
.include {ROOT / 'netlist/behavioural.spice'}
.param vdd=1.2 vcml=2.5
.param beh_fit_nom=3.5e9 beh_fit_f=3.5e9 beh_fit_band=10 beh_fit_kdac=1e6 beh_fit_idac=10e-6
.param beh_fit_ilsb=100e-9 beh_fit_kfine=2e9 beh_fit_vfine=0.5 beh_fit_first=14e-9
.param beh_fit_release=6e-9 beh_fit_m=14 beh_fit_steep=28
vvdd vdd 0 1.2
vvcml vcml 0 2.5
vband3 band3 0 1.2
vband2 band2 0 0
vband1 band1 0 1.2
vband0 band0 0 0
vfine vfine 0 {vfine}
idac idac 0 {current}
xring band3 band2 band1 band0 vfine idac ibias phase ret vcml vdd 0 ring_phase_beh
xdivider phase ret 0 0 0 0 0 0 fb c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 b1 b2 vcml vdd 0 divider_phase_beh
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {6e-9 + cycles * 8e-9:.4e} 0 2p
wrdata fb.txt fb
.endc
.end
"""
    (folder / "phase.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "phase.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = measure.read_table(folder / "fb.txt", ["fb"])
    return measure.rising_edges(data["time"], data["fb"], 0.6)


def test_phase_domain_edges_follow_the_fit(tmp_path):
    # 35 DAC codes and 10 mV of vfine above the fit point: 3.5 GHz + 35 MHz + 20 MHz
    frequency = 3.5e9 + 35e6 + 20e6
    edges = phase_run(tmp_path, 10e-6 + 35 * 100e-9, 0.51)
    first = (3.5e9 * 14e-9 + (frequency - 3.5e9) * 6e-9) / frequency
    assert edges.size == 4
    assert edges[0] == pytest.approx(first, abs=0.5e-12)
    assert np.diff(edges) == pytest.approx([28 / frequency] * 3, abs=0.5e-12)
    # at the fit point the first edge is the fitted one
    assert phase_run(tmp_path, 10e-6, 0.5)[0] == pytest.approx(14e-9, abs=0.5e-12)
