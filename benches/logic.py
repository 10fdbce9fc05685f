#!/usr/bin/env python3
"""Self-checking bench of the logic around the loop model in Icarus, with the reset test."""

import json
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(ROOT / "benches"))

import logic_measure as measure  # noqa: E402

# measured parameter sets replace the example once the model bench writes them
PARAMETER_SETS = ("tests/cases/model_tt.json", "tests/cases/model_ss.json", "tests/cases/model_ff.json")
SOURCES = ("rtl/haavi_logic.sv",)
TOP = "haavi_logic"
TESTBENCH = "logic_cocotb"
TESTS = ("cold_starts", "unreachable_references", "reference_stopped", "drift", "register_writes",
         "reset_during_search", "manual_mode")
MANUAL_PRESETS = (
    {"band": 10, "dac": 153, "trim": 16, "m": 14, "gain": 14, "fraction": 0},
    {"band": 13, "dac": 783, "trim": 16, "m": 14, "gain": 15, "fraction": 192},
    {"band": 6, "dac": 198, "trim": 16, "m": 14, "gain": 13, "fraction": 192},
    {"band": 10, "dac": 1000, "trim": 16, "m": 14, "gain": 200, "fraction": 0},
    {"band": 10, "dac": 20, "trim": 16, "m": 7, "gain": 200, "fraction": 192},
)
COLD_START_MS = (7, 10, 14)


class BenchError(Exception):
    pass


def expected_cases(corner_names):
    cases = [f"cold_start_{name}_m{m}" for name in corner_names for m in COLD_START_MS]
    cases += ["slow_reference", "fast_reference", "reference_stopped", "drift", "register_writes",
              "reset_during_search"]
    cases += [f"manual_{index}" for index in range(len(MANUAL_PRESETS))]
    return cases


def runner(folder):
    """Icarus runner with the logic built in FOLDER, compiled only where a source is newer."""
    from cocotb_tools.runner import get_runner

    simulator = get_runner("icarus")
    build = Path(folder) / "sim_build"
    simulator.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel=TOP, build_dir=build,
                    timescale=("1ps", "1ps"), log_file=Path(folder) / "build.log")
    return simulator, build


def simulate(folder, tests, config):
    """Run TESTS of the cocotb testbench with CONFIG, returning the results file."""
    folder = Path(folder)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    config = dict(config, results=str(results))
    config_path = folder / "logic_config.json"
    config_path.write_text(json.dumps(config, indent=1))
    simulator, build = runner(folder)

    # the runner hands its own module path to the simulator's Python
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    try:
        simulator.test(test_module=TESTBENCH, hdl_toplevel=TOP, testcase=list(tests), build_dir=build,
                       test_dir=folder, results_xml=str(folder / "results.xml"),
                       extra_env={"HAAVI_LOGIC_CONFIG": str(config_path)}, log_file=folder / "cocotb.log", seed=1)
    except (SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb run failed: {error}") from error
    return results


def reset_test(folder):
    """Icarus run of the reset testbench, returning the count of unknown output bits and their names."""
    folder = Path(folder)
    vvp = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "haavi_logic_reset", "-o", str(vvp),
                            *[str(ROOT / source) for source in SOURCES], str(ROOT / "tb/haavi_logic_reset.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("the reset test does not build:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test ended with {run.returncode}")
    return measure.read_reset(run.stdout)


def cold_start(corner_path, m, ref_period, folder, seed=1):
    """One cold start of the logic around the plant at CORNER_PATH, M and REF_PERIOD, in FOLDER. SEED
    sets the counter's window phases."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = {"corners": [], "cold_start": {"corner": str(Path(corner_path).resolve()), "m": int(m),
                                            "ref_period": float(ref_period), "seed": int(seed)}}
    results = simulate(folder, ["single_cold_start"], config)
    record = measure.read_results(results, ["single_cold_start"])["single_cold_start"]
    figures = record["figures"]
    if "error" in figures:
        raise BenchError(f"the cold start at M = {m} stopped: {figures['error']}")
    keys = ("lock_us", "locked", "band", "preset", "trim", "gain", "trimmed_gain_ratio", "kdac_ratio")
    return {key: figures.get(key) for key in keys}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def summary(record):
    figures = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in record["figures"].items())
    missed = [name for name, value in record["checks"].items() if not value]
    verdict = "passed" if record["passed"] else "FAILED (" + ", ".join(missed) + ")"
    return f"{record['case']}: {verdict}; {figures}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)

    from model.corner import Corner

    names = [Corner.load(ROOT / path).name for path in PARAMETER_SETS]
    config = {"corners": list(PARAMETER_SETS), "manual_presets": list(MANUAL_PRESETS)}
    results = simulate(folder, TESTS, config)
    records = measure.read_results(results, expected_cases(names))
    failed = [record["case"] for record in records.values() if not record["passed"]]
    for record in records.values():
        print(summary(record))

    unknowns, bits = reset_test(folder)
    print(f"reset test: {unknowns} unknown output bits after reset" + (": " + " ".join(bits) if bits else ""))

    slow = records["slow_reference"]
    flagged = int(slow["checks"].get("cal_fail", False) and slow["checks"].get("never_locked", False))
    if failed:
        print("failed cases: " + " ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"slow_reference_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    try:
        main()
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
