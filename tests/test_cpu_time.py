# ==============================================================================
# test_cpu_time.py                  CPU minutes gathered from bench run logs
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("cpu_time", ROOT / "bench" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)


def test_minutes_by_bench_and_corner():
    minutes, runs, missing = cpu_time.collect(CASES / "cpu_run")
    assert minutes[("", "ring", "tt")] == pytest.approx(1.5)
    # the last figure of a log counts, not the first
    assert minutes[("", "ring", "slow")] == pytest.approx(2.5)
    assert minutes[("", "pump", "tt")] == pytest.approx(1.0)
    assert runs[("", "pump", "tt")] == 2
    assert minutes[("", "loop", "fast")] == pytest.approx(12.5)
    assert minutes[("pump_bit3_weight", "model", "tt")] == pytest.approx(3.25)
    # a command fault's own run and its clean copy, with no corner of their own
    assert minutes[("pump_command", "command", "")] == pytest.approx(8.0)
    assert minutes[("clean copy", "command", "")] == pytest.approx(7.5)
    assert [log.parent.name for log in missing] == ["tt"]
    assert missing[0].parent.parent.name == "tspc"


def test_table_lists_every_bench_and_the_unmeasured_run():
    text, total, missing = cpu_time.table(CASES / "cpu_run")
    assert total == pytest.approx(1.5 + 2.5 + 1.0 + 12.5 + 3.25 + 8.0 + 7.5)
    assert "pump_bit3_weight: model" in text
    command = next(line for line in text.splitlines() if line.startswith("pump_command: command"))
    assert command.split()[2:] == ["-", "-", "-", "1", "8.0"]
    assert "no CPU figure in" in text and "tspc" in text
    ring = next(line for line in text.splitlines() if line.startswith("ring"))
    assert ring.split()[1:4] == ["1.5", "2.5", "-"]


def test_garbled_figure_fails():
    with pytest.raises(cpu_time.CpuError, match="not a number"):
        cpu_time.collect(CASES / "cpu_garbled")


def test_missing_folder_fails():
    with pytest.raises(cpu_time.CpuError, match="no sign-off folder"):
        cpu_time.collect(CASES / "cpu_nothing_here")


def test_folder_without_runs_fails():
    with pytest.raises(cpu_time.CpuError, match="no bench run"):
        cpu_time.collect(CASES / "cpu_run" / "spec")
