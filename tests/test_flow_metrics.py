# ==============================================================================
# test_flow_metrics.py          Known-answer tests of the flow report reader
# ==============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"

spec    = importlib.util.spec_from_file_location("flow_metrics", ROOT / "flow" / "metrics.py")
metrics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(metrics)

REPORTS = ("rotor_slack.rpt", "6_finish.rpt")
LOGS    = ("5_2_route.json", "6_report.json")


def work_tree(folder, garbled=None, missing=None):
    for kind, names in (("reports", REPORTS), ("logs", LOGS)):
        target = folder / kind / metrics.STAGE
        target.mkdir(parents=True, exist_ok=True)
        for name in names:
            if name == missing:
                continue
            source = CASES / ("garbled" if name == garbled else "known") / name
            shutil.copy(source, target / name)
    return folder


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    values = metrics.figures(work_tree(tmp_path))

    assert values["route_violations"] == 5
    assert values["slack_slow_ns"] == pytest.approx(0.3)
    assert values["slack_fast_ns"] == pytest.approx(0.2)
    assert values["cells"] == 1200
    assert values["cell_area_um2"] == pytest.approx(20000.5)
    assert values["core_area_um2"] == pytest.approx(50000.25)
    assert values["power_slow_mw"] == pytest.approx(1.5)
    assert values["power_fast_mw"] == pytest.approx(3.0)


# ------------------------------------------------------------------------------
# Worst slack in both orders
# ------------------------------------------------------------------------------

def test_worst_slack_either_check():
    hold_worse  = "slow setup 1.0\nslow hold 0.4\nfast setup 2.0\nfast hold 0.7\n"
    setup_worse = "slow setup 0.4\nslow hold 1.0\nfast setup 0.7\nfast hold 2.0\n"

    for text in (hold_worse, setup_worse):
        assert metrics.corner_slacks(text) == {"slow": 0.4, "fast": 0.7}
        reversed_lines = "\n".join(reversed(text.splitlines()))
        assert metrics.corner_slacks(reversed_lines) == {"slow": 0.4, "fast": 0.7}


def test_negative_slack_kept():
    text = "slow setup -0.25\nslow hold 0.1\nfast setup 0.3\nfast hold -0.05\n"
    assert metrics.corner_slacks(text) == {"slow": -0.25, "fast": -0.05}


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", REPORTS + LOGS)
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(metrics.FlowError):
        metrics.figures(work_tree(tmp_path, missing=name))


@pytest.mark.parametrize("name", REPORTS + LOGS)
def test_garbled_report_fails(tmp_path, name):
    with pytest.raises(metrics.FlowError):
        metrics.figures(work_tree(tmp_path, garbled=name))


def test_missing_corner_fails():
    with pytest.raises(metrics.FlowError, match="fast"):
        metrics.corner_slacks("slow setup 1.0\nslow hold 0.4\nfast setup 2.0\n")


def test_bench_exits_non_zero_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "metrics.py"),
                             "--no-run", "--work", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert " = " not in result.stdout
