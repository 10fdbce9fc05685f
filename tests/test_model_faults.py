import importlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "corner_example.json"

# deliberate test bug: the pump pushes vfine the wrong way, both forced up and in normal mode
SWAPPED_PUMP = """\
--- a/model/plant.py
+++ b/model/plant.py
@@ -113,9 +113,9 @@
         mode = self.drive.cp_mode
         ip_r = self.corner.ip_r(self.drive.cp_trim)
         if mode == FORCED_UP:
-            return ip_r
+            return -ip_r
         if mode == NORMAL:
-            return self.static_offset(ip_r) + ip_r * ((self.up_since is not None) - (self.down_since is not None))
+            return self.static_offset(ip_r) - ip_r * ((self.up_since is not None) - (self.down_since is not None))
         return 0.0
 
     def static_offset(self, ip_r):
"""


def load_model(root):
    """The model package under ROOT, imported afresh."""
    for name in [name for name in sys.modules if name == "model" or name.startswith("model.")]:
        del sys.modules[name]
    sys.path.insert(0, str(root))
    try:
        return importlib.import_module("model.corner"), importlib.import_module("model.plant")
    finally:
        sys.path.remove(str(root))
        for name in [name for name in sys.modules if name == "model" or name.startswith("model.")]:
            del sys.modules[name]


def forced_up_raises(corner_module, plant_module):
    corner = corner_module.Corner.load(EXAMPLE)
    plant = plant_module.Plant(corner, 14, settled=True)

    def drive(mode):
        return plant_module.Drive(band=10, dac=145, cp_mode=mode, cp_trim=16, meas_en=False, div_rst=False, p=7, s=0)

    parked = plant.cycle(drive(0)).frequency
    for _ in range(10):
        forced = plant.cycle(drive(2)).frequency
    return forced > parked


def late_fb_pulls_in(corner_module, plant_module):
    corner = corner_module.Corner.load(EXAMPLE)
    errors = []
    for mode in (0, 1):
        plant = plant_module.Plant(corner, 14, settled=True, start_error=60e-12)
        drive = plant_module.Drive(band=10, dac=150, cp_mode=mode, cp_trim=16, meas_en=False, div_rst=False, p=7, s=0)
        errors.append([plant.cycle(drive).error for _ in range(4)][-1])
    return errors[1] < errors[0]


def test_product_pump_sign():
    corner_module, plant_module = load_model(ROOT)
    assert forced_up_raises(corner_module, plant_module)
    assert late_fb_pulls_in(corner_module, plant_module)


def test_swapped_pump_is_caught(tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "benches", tmp_path / "benches", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--quiet"], input=SWAPPED_PUMP, text=True, cwd=tmp_path,
                          capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    corner_module, plant_module = load_model(tmp_path)
    assert "-ip_r" in Path(plant_module.__file__).read_text()
    assert not forced_up_raises(corner_module, plant_module)
    assert not late_fb_pulls_in(corner_module, plant_module)


@pytest.fixture(autouse=True)
def fresh_model():
    yield
    for name in [name for name in sys.modules if name == "model" or name.startswith("model.")]:
        del sys.modules[name]
