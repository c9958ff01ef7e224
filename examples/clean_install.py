#!/usr/bin/env python3
# ==============================================================================
# clean_install.py                        Example bench run from a clean install
# ==============================================================================

import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "examples" / "phy_bench"
COCOTB  = "cocotb==2.1.0"
SKIP    = shutil.ignore_patterns("__pycache__", "sim_build", "results.xml", "*.egg-info")


def run(command, **options):
    print("+ " + " ".join(str(part) for part in command), flush=True)
    subprocess.run([str(part) for part in command], check=True, **options)


def main():
    started = time.time()
    with tempfile.TemporaryDirectory(prefix="rotor_example_") as scratch:
        scratch = Path(scratch)

        # the package from a copy of its sources, so no build output lands in the tree
        source = scratch / "source"
        source.mkdir()
        shutil.copy(ROOT / "pyproject.toml", source)
        shutil.copytree(ROOT / "rotor", source / "rotor", ignore=SKIP)
        bench = scratch / EXAMPLE.name
        shutil.copytree(EXAMPLE, bench, ignore=SKIP)

        # A PYTHONPATH that reaches this tree would hide the installed package.
        environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
        environment["ROTOR_RTL"] = str(ROOT / "rtl")
        environment["PIP_DISABLE_PIP_VERSION_CHECK"] = "1"

        run([sys.executable, "-m", "venv", scratch / "venv"], env=environment)
        python = scratch / "venv" / "bin" / "python"
        run([python, "-m", "pip", "install", "--quiet", source, COCOTB], env=environment, cwd=scratch)
        where = subprocess.run([python, "-c", "import rotor; print(rotor.__file__)"], env=environment, cwd=bench,
                               capture_output=True, text=True, check=True).stdout.strip()
        if not Path(where).is_relative_to(scratch / "venv"):
            raise SystemExit(f"clean_install: rotor was imported from {where}, not from the new venv")
        run([python, "run.py"], env=environment, cwd=bench)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"example bench from a clean install: {usage.ru_utime + usage.ru_stime:.1f} CPU s, "
          f"{time.time() - started:.1f} s wall")


if __name__ == "__main__":
    try:
        main()
    except subprocess.CalledProcessError as error:
        sys.exit(f"clean_install: {error}")
