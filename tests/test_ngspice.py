# ==============================================================================
# test_ngspice.py                  Deck runner, errors, limits and CPU count
# ==============================================================================

import os
import stat
import time
from pathlib import Path

import pytest

from rotor import ngspice

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "ngspice_stand_in.py"


@pytest.fixture
def env(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nexec python3 {STAND_IN} \"$@\"\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return {"header": "header.spice", "netlist": "cells.spice", "folder": folder}


def overlap(folder, names):
    """Largest number of stand-in runs that were going at the same moment."""
    spans = [tuple(map(float, (folder / f"{name}.times").read_text().split())) for name in names]
    return max(sum(start <= moment < end for start, end in spans) for moment, _ in spans)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def test_deck_and_log_of_a_good_run(env):
    log = ngspice.simulate(env, "good", "* stand-in write good.txt\n* stand-in say all fine\n"
                           "wrdata good.txt v(a)", "Good run", ["extra.sp"])

    assert log == env["folder"] / "good.log"
    assert "all fine" in log.read_text()
    assert (env["folder"] / "good.sp").read_text() == (
        "Good run\n.include header.spice\n.include cells.spice\n.include extra.sp\n"
        ".options rshunt=1e12 noopiter\n* stand-in write good.txt\n* stand-in say all fine\n"
        "wrdata good.txt v(a)\n.end\n")
    assert not (env["folder"] / "good.stderr").exists()


@pytest.mark.parametrize("name, body, message", [
    ("quiet", "wrdata absent.txt v(a)", "wrote no absent.txt"),
    ("quiet", "op\nprint all > op.txt", "wrote no op.txt"),
    ("broken", "* stand-in say Error: unknown subckt: xq0", "Error: unknown subckt"),
    ("vector", "* stand-in say wrdata: no such vector v(b)", "no such vector"),
    ("crash", "* stand-in write crash.txt\n* stand-in exit 3\nwrdata crash.txt v(a)", "exit code 3"),
])
def test_failed_run_fails(env, name, body, message):
    with pytest.raises(ngspice.BenchError, match=message):
        ngspice.simulate(env, name, body)


def test_stale_output_is_not_taken(env):
    (env["folder"] / "old.txt").write_text("0 1\n")
    with pytest.raises(ngspice.BenchError, match="wrote no old.txt"):
        ngspice.simulate(env, "stale", "wrdata old.txt v(a)")


def test_missing_simulator_fails(env, monkeypatch):
    monkeypatch.setenv("PATH", str(env["folder"]))
    with pytest.raises(ngspice.BenchError, match="did not start"):
        ngspice.simulate(env, "nothing", "op")


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ngspice.BenchError, match="SIGNOFF_TEMP"):
        ngspice.environment()


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def test_at_most_three_runs_at_once(env):
    names = [f"slow{index}" for index in range(7)]
    with ngspice.Pool(workers=7) as pool:
        runs = [pool.submit(ngspice.simulate, env, name, "* stand-in sleep 0.4") for name in names]
        for run in runs:
            run.result()

    assert ngspice.PARALLEL_RUNS == 3
    assert overlap(env["folder"], names) == 3


def test_cpu_of_concurrent_runs_is_summed(env):
    names = [f"spin{index}" for index in range(3)]
    before = ngspice.cpu_seconds()
    with ngspice.Pool() as pool:
        runs = [pool.submit(ngspice.simulate, env, name, "* stand-in spin 0.5") for name in names]
        for run in runs:
            run.result()
    used = ngspice.cpu_seconds() - before

    assert overlap(env["folder"], names) >= 2
    # three spins of 0.5 s each, plus interpreter start-up, counted once each
    assert 1.2 <= used < 2.1


def test_cpu_of_each_run_is_recorded(env):
    ngspice.simulate(env, "long", "* stand-in spin 1.0")
    ngspice.simulate(env, "short", "* stand-in say done")
    with pytest.raises(ngspice.BenchError):
        ngspice.simulate(env, "failed", "* stand-in spin 0.2\n* stand-in exit 2")

    rows = [line.split() for line in (env["folder"] / ngspice.CPU_RECORD).read_text().splitlines()]
    assert [row[0] for row in rows] == ["long", "short", "failed"]
    seconds = {name: float(value) for name, value in rows}
    # the spin counts the interpreter's own start-up, which the short run
    # also pays (0.1 to 0.3 s on a loaded machine)
    assert 0.95 <= seconds["long"] < 1.6
    assert seconds["short"] < seconds["long"] - 0.5
    assert seconds["failed"] >= 0.15


def test_pool_takes_lowest_priority_first(env):
    order = []
    with ngspice.Pool(workers=1) as pool:
        pool.submit(time.sleep, 0.2, priority=0)
        for name, priority in (("late", 2), ("first", 0), ("middle", 1)):
            pool.submit(order.append, name, priority=priority)

    assert order == ["first", "middle", "late"]


def test_failed_call_raises_from_its_future(env):
    with ngspice.Pool() as pool:
        good = pool.submit(ngspice.simulate, env, "fine", "* stand-in sleep 0.1")
        bad = pool.submit(ngspice.simulate, env, "fault", "* stand-in exit 2")
        good.result()
        with pytest.raises(ngspice.BenchError, match="exit code 2"):
            bad.result()


def test_failure_cancels_the_queue_and_stops_runs(env):
    start = time.time()
    with pytest.raises(RuntimeError, match="seen by the caller"):
        with ngspice.Pool(workers=1) as pool:
            running = pool.submit(ngspice.simulate, env, "long", "* stand-in sleep 5")
            later = pool.submit(ngspice.simulate, env, "later", "op")
            time.sleep(0.5)
            raise RuntimeError("failure seen by the caller")

    assert time.time() - start < 3
    assert later.cancelled()
    assert not (env["folder"] / "later.sp").exists()
    with pytest.raises(ngspice.BenchError, match="exit code -15"):
        running.result()
