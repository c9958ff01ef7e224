# ==============================================================================
# test_lint.py                       Verilator and Yosys read the control logic
# ==============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_logic_lints_clean():
    done = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
