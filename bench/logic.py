#!/usr/bin/env python3
# ==============================================================================
# logic.py                        Control logic cases and reset test in Icarus
# ==============================================================================

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# after PYTHONPATH, which may hold a loop model from another tree
sys.path.append(str(ROOT))

RTL = ["rotor_pkg.sv", "rotor_sync.sv", "rotor_gray_count.sv", "rotor_meter.sv", "rotor_lock.sv",
       "rotor_watchdog.sv", "rotor_regs.sv", "rotor_seq.sv", "rotor_ctrl.sv"]
TOP  = "rotor_ctrl"
SEED = 1


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own      = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder, sources):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    testbench = ROOT / "tests" / "logic" / "reset_tb.sv"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
                           + [str(source) for source in sources] + [str(testbench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test stopped with code {run.returncode}")

    figures = dict(re.findall(r"^(unknown_outputs|reset_failures) = (\d+)$", run.stdout, re.M))
    if set(figures) != {"unknown_outputs", "reset_failures"} or "$finish called" not in run.stdout + run.stderr:
        raise BenchError("reset test ended without its figures")
    for line in run.stdout.splitlines():
        if line.startswith(("unknown output", "reset value")):
            print(f"# reset: {line}")
    return int(figures["unknown_outputs"]), int(figures["reset_failures"])


# ------------------------------------------------------------------------------
# Cocotb cases
# ------------------------------------------------------------------------------

def cocotb_cases(folder, sources, plants, only):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "checks.jsonl"
    if results.exists():
        results.unlink()

    # The runner hands its own sys.path to the simulator. cocotb's pytest
    # import hook is left out, because it reads pytest.ini and would put this
    # tree ahead of a loop model on PYTHONPATH. The cases count their own
    # checks and need no assertion rewriting.
    sys.path.append(str(ROOT / "tests" / "logic"))

    runner = get_runner("icarus")
    log = folder / "cocotb.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        xml = runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "sim",
                          test_dir=folder, seed=SEED, testcase=only or None, log_file=log,
                          extra_env={"COCOTB_REWRITE_ASSERTION_FILES": "",
                                     "ROTOR_PLANTS": str(plants),
                                     "ROTOR_LOGIC_RESULTS": str(results)})
    except (SystemExit, Exception) as error:
        raise BenchError(f"the cocotb run failed: {error}; see {log}") from None

    if not Path(xml).is_file():
        raise BenchError(f"the simulation wrote no results; see {log}")
    tests = ElementTree.parse(xml).getroot().iter("testcase")
    outcome = {}
    for test in tests:
        name = test.get("name")
        failed = test.find("failure") is not None or test.find("error") is not None
        outcome[name] = failed

    checks = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            checks[record["case"]] = record
    return outcome, checks


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Control logic cases and reset test in Icarus")
    parser.add_argument("--plants", default=os.environ.get("ROTOR_PLANTS", str(ROOT / "rotor" / "plants")),
                        help="folder of the plant_{tt,slow,fast}.json parameters")
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    arguments = parser.parse_args()

    started = time.time()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    plants = Path(arguments.plants).resolve()
    try:
        from rotor.parameters import Parameters
    except ImportError as error:
        raise BenchError(f"the loop model can't be imported: {error}") from None
    for corner in ("tt", "slow", "fast"):
        try:
            Parameters.load(plants / f"plant_{corner}.json")
        except ValueError as error:
            raise BenchError(f"plant parameters: {error}") from None

    folder  = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    sources = [ROOT / "rtl" / name for name in RTL]

    unknown, reset_failures = reset_test(folder / "reset", sources)
    outcome, checks = cocotb_cases(folder / "cases", sources, plants, arguments.only)
    if not outcome:
        raise BenchError("no case ran")

    # A case that stopped on an exception has judged nothing.
    crashed = [name for name in outcome if name not in checks]
    if crashed:
        raise BenchError(f"cases stopped on an error: {', '.join(crashed)}; see {folder / 'cases' / 'cocotb.log'}")

    failures = reset_failures
    missed = ["reset"] if reset_failures or unknown else []
    for name, failed in outcome.items():
        record = checks[name]
        failures += len(record["failures"])
        if failed or record["failures"]:
            missed.append(f"{name} ({len(record['failures'])} failed checks)")
            if failed and not record["failures"]:
                failures += 1

    for name in missed:
        print(f"failed case: {name}")
    print(f"cases = {len(outcome) + 1}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    print(f"# wall time {time.time() - started:.0f} s, build folder {folder}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
