"""Deck runner shared by the bench scripts."""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\b")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|measure.*fail|meas.*failed|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE)


# a stalled transient is run once more with its step limit scaled by this
REFINED_STEP = 0.7


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    keys = ("CORNER", "PROCESS", "VDD", "TEMP", "VCML", "SEED", "DIR", "HEADER", "NETLIST")
    missing = [key for key in ("CORNER", "VDD", "VCML", "DIR", "HEADER", "NETLIST")
               if not os.environ.get("SIGNOFF_" + key)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    settings = {key.lower(): os.environ.get("SIGNOFF_" + key, "") for key in keys}
    settings["vdd"] = float(settings["vdd"])
    settings["vcml"] = float(settings["vcml"])
    return settings


def preamble(settings):
    """Model and cell includes for a deck written by a bench script."""
    return (f".include {settings['header']}\n"
            f".include {settings['netlist']}\n")


def parse_figures(text):
    """Every 'name = number' line of ngspice's output, last value kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def check_log(text):
    """Raise on any ngspice error or failed measurement."""
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise SimulationError("; ".join(bad[:5]))


def step_too_small(folder, name):
    """True where ngspice stopped a transient because its time step fell too small."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "Timestep too small" in log.read_text()


def run(deck, folder, name):
    """Write DECK to FOLDER/NAME.sp, run ngspice in batch mode there and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(folder / "cpu.csv", "a") as record:
        record.write(f"{name},{cpu:.1f}\n")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {path}")
    check_log(log)
    return parse_figures(result.stdout)
