"""The loop bench's own measurement functions, shared so that the model judges codes and accumulates
exactly as the bench does."""

import importlib.util
from pathlib import Path

_PATH = Path(__file__).resolve().parents[1] / "benches" / "loop_measure.py"
_SPEC = importlib.util.spec_from_file_location("loop_measure", _PATH)
loop_measure = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop_measure)

accumulate = loop_measure.accumulate
code_transfer = loop_measure.code_transfer
code_curve = loop_measure.code_curve
