#!/usr/bin/env python3
# ==============================================================================
# run.py                          Builds rotor_ctrl in Icarus and runs the bench
# ==============================================================================

import os
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

HERE    = Path(__file__).resolve().parent
TOP     = "rotor_ctrl"
SOURCES = ["rotor_pkg.sv", "rotor_sync.sv", "rotor_gray_count.sv", "rotor_meter.sv", "rotor_lock.sv",
           "rotor_watchdog.sv", "rotor_regs.sv", "rotor_seq.sv", "rotor_ctrl.sv"]


def main():
    folder = os.environ.get("ROTOR_RTL")
    if not folder:
        return "run.py: set ROTOR_RTL to the rtl folder of the Rotor-stack repository"
    sources = [Path(folder) / name for name in SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        return f"run.py: ROTOR_RTL lacks {', '.join(missing)}"

    build = HERE / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="test_lock", hdl_toplevel=TOP, build_dir=build, test_dir=HERE, seed=1)
    tests, failed = get_results(results)
    if tests == 0:
        return "run.py: no test ran"
    print(f"{tests - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
