#!/usr/bin/env python3
"""Integral DAC with the bias cell: every code at DC into the ring's DAC input, its LSB, DNL, INL and
monotonicity.

The LSB is the end-point one, (I[1023] - I[0]) / 1023, of the run's own transfer, so a mismatch sample
is judged against its own gain. DNL[k] = (I[k + 1] - I[k]) / LSB - 1 for k = 0 to 1022, and the
transfer is monotonic when every step rises.
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_measure import MeasurementError  # noqa: E402
from ngspice_run import SimulationError, corner, preamble, run  # noqa: E402

BITS = 10
STEPS_PER_CODE = 4
CODES = 2 ** BITS
UNUSED_BIAS = ("ibias_cp", "ibias_tvc", "ibias_div2", "ibias_c2c_out", "ibias_c2c_fb")


def code_level(bit):
    """B-source expression of code bit BIT for the code held as a voltage on node code.

    Between two codes each bit moves linearly from its level at the lower code to its level at the
    upper one, so the sweep's quarter steps carry the operating point across each change of code."""
    lower = "floor(v(code)+1e-6)"
    fraction = f"min(max(v(code)-{lower},0),1)"

    def level(code):
        return f"(floor(({code})/{2 ** bit})-2*floor(({code})/{2 ** (bit + 1)}))"

    return f"{{vdd}}*((1-{fraction})*{level(lower)}+{fraction}*{level(lower + '+1')})"


def deck(settings, table):
    logic = "\n".join(f"bcode{bit} code{bit} 0 v = {code_level(bit)}" for bit in range(BITS))
    codes = " ".join(f"code{bit}" for bit in range(BITS - 1, -1, -1))
    unused = "\n".join(f"xload_{net} {net} {net} 0 0 sg13_hv_nmos w=2u l=1u" for net in UNUSED_BIAS)
    return f"""* haavi-fabric dac transfer, every code at dc
{preamble(settings)}
vcml vcml 0 {{vcml}}
vdd vdd 0 {{vdd}}
xbias ibias_cp ibias_tvc ibias_ring ibias_dac ibias_div2 ibias_c2c_out ibias_c2c_fb
+ vrefp vrefn vfine_ref vcml vdd 0 bias
xdac {codes} ibias_dac iout vcml vdd 0 dac

* the ring's dac input: the pmos diode and its offset sink from the ring's bias diode
vsense idac iout 0
xload_diode idac idac vcml vcml sg13_hv_pmos w=4u l=0.9u ng=1 m=4
xload_offset idac ibias_ring 0 0 sg13_hv_nmos w=1u l=0.9u ng=1 m=1
xload_ring ibias_ring ibias_ring 0 0 sg13_hv_nmos w=1u l=0.9u ng=1 m=3

* bias outputs that this bench does not use
{unused}

vcode code 0 0
{logic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vsense#branch v(idac)
dc vcode 0 {CODES - 1} {1 / STEPS_PER_CODE}
let current = vsense#branch
let node = v(idac)
wrdata {table} current node
.endc
.end
"""


def read_sweep(path):
    """Output current and node voltage at each whole code of a DC sweep table."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or lines[0].split() != ["v-sweep", "current", "node"]:
        raise MeasurementError(f"{path} is not the DAC sweep")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise MeasurementError(f"{path} has rows of the wrong length")
    rows = rows[np.abs(rows[:, 0] - np.round(rows[:, 0])) < 1e-6]
    codes, current, node = rows.T
    if codes.size != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise MeasurementError(f"{path} does not hold each of the {CODES} codes once, in order")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(node))):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return current, node


def linearity(current):
    """End-point LSB, DNL of each step, INL of each code and monotonicity of a transfer from code 0 up."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 3 or not np.all(np.isfinite(current)):
        raise MeasurementError("the transfer needs at least three finite codes")
    lsb = (current[-1] - current[0]) / (current.size - 1)
    if not lsb > 0:
        raise MeasurementError(f"the transfer does not rise from its first code to its last ({lsb:g} a code)")
    steps = np.diff(current)
    dnl = steps / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(current.size)
    return {"lsb": lsb, "dnl": dnl, "inl": inl, "monotonic": int(np.all(steps > 0))}


def figures(current, node):
    found = linearity(current)
    dnl, inl = found["dnl"], found["inl"]
    worst = int(np.argmax(np.abs(dnl)))
    return {
        "monotonic": found["monotonic"],
        "dnl_lsb": float(abs(dnl[worst])),
        "dnl_code": worst,
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "inl_lsb": float(np.abs(inl).max()),
        "lsb_na": found["lsb"] * 1e9,
        "full_scale_ua": (current[-1] - current[0]) * 1e6,
        "zero_na": current[0] * 1e9,
        "iout_v_min": float(node.min()),
    }


def check_operating_points(log):
    """Raise where a sweep point found no DC operating point and fell back to ngspice's transient op."""
    failed = log.count("source stepping failed")
    if failed:
        raise SimulationError(f"{failed} sweep points found no DC operating point (gmin and source stepping failed)")


def main():
    settings = corner()
    folder = Path(settings["dir"]) / "dac"
    path = folder / "dac.txt"
    if path.exists():
        path.unlink()
    run(deck(settings, path.name), folder, "dac")
    check_operating_points((folder / "dac.log").read_text())
    found = figures(*read_sweep(path))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
