import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import demo  # noqa: E402

PS = 1e-12


def cycles(gain_mv_per_ps, inputs=(0, 50, -50, 100, -100, 200, -200)):
    return [{"error": t * PS, "vtvc": gain_mv_per_ps * t * 1e-3, "code": min(15, max(0, 8 + t // 25))}
            for t in inputs]


def test_tdc_figures_known_answer():
    figures = demo.tdc_figures(cycles(1.0))
    assert figures["tdc_gain_mv_per_ps"] == pytest.approx(1.0)
    assert figures["tdc_code_0ps"] == 8
    assert figures["tdc_code_plus100ps"] == 12 and figures["tdc_code_minus100ps"] == 4
    assert figures["tdc_code_plus200ps"] == 15 and figures["tdc_code_minus200ps"] == 0


def test_tdc_figures_catch_factor_of_two_and_sign():
    assert demo.tdc_figures(cycles(2.0))["tdc_gain_mv_per_ps"] == pytest.approx(2.0)
    assert demo.tdc_figures(cycles(-1.0))["tdc_gain_mv_per_ps"] == pytest.approx(-1.0)


def test_tdc_figures_name_each_code_by_its_own_input():
    swapped = [dict(cycle, error=-cycle["error"]) for cycle in cycles(1.0)]
    figures = demo.tdc_figures(swapped)
    assert figures["tdc_code_minus100ps"] == 12 and figures["tdc_code_plus100ps"] == 4
    assert figures["tdc_gain_mv_per_ps"] == pytest.approx(-1.0)


@pytest.mark.parametrize("garble", [
    lambda table: [],
    lambda table: table[:1],
    lambda table: table + table[1:2],
    lambda table: table[:1] + [dict(table[1], vtvc=math.nan)] + table[2:],
    lambda table: [{key: value for key, value in table[0].items() if key != "code"}] + table[1:],
])
def test_tdc_figures_missing_or_garbled_fail(garble):
    with pytest.raises((ValueError, KeyError)):
        demo.tdc_figures(garble(cycles(1.0)))
