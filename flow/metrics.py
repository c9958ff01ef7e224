#!/usr/bin/env python3
# ==============================================================================
# metrics.py                     Figures of the stock flow's reports
# ==============================================================================

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE   = Path("ihp-sg13g2") / "rotor_ctrl" / "base"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics in {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable metrics in {path}")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"no {key} in {source}")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError):
        raise FlowError(f"{key} in {source} is not a number: {metrics[key]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{key} in {source} is not finite")
    return value


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{key} in {source} is not a count: {metrics[key]!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def route_violations(metrics, source="route metrics"):
    drc     = count(metrics, "detailedroute__route__drc_errors", source)
    antenna = count(metrics, "detailedroute__antenna__violating__nets", source)
    return drc + antenna


# Lines of "corner check slack", as slack.tcl writes them
def corner_slacks(text, corners=CORNERS):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"unparsed slack line: {line!r}")
        corner, check, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack line: {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"no finite slack in line: {line!r}")
        found.setdefault(corner, {})[check] = slack

    worst = {}
    for corner in corners:
        checks = found.get(corner, {})
        for check in ("setup", "hold"):
            if check not in checks:
                raise FlowError(f"no {check} slack at the {corner} corner")
        worst[corner] = min(checks.values())
    return worst


# The Total line of each corner's power table in the final report
def corner_power(text, corners=CORNERS):
    power  = {}
    corner = None
    for line in text.splitlines():
        heading = re.match(r"\s*Corner:\s*(\S+)", line)
        if heading:
            corner = heading.group(1)
            continue
        if corner and line.startswith("Total"):
            fields = line.split()
            try:
                power[corner] = float(fields[4])
            except (IndexError, ValueError):
                raise FlowError(f"unparsed power line at {corner}: {line!r}") from None
            corner = None
    for corner in corners:
        if corner not in power:
            raise FlowError(f"no total power at the {corner} corner")
    return power


def figures(work):
    reports = Path(work) / "reports" / STAGE
    logs    = Path(work) / "logs" / STAGE

    route  = read_metrics(logs / "5_2_route.json")
    final  = read_metrics(logs / "6_report.json")
    slacks = corner_slacks(read_text(reports / "rotor_slack.rpt"))
    power  = corner_power(read_text(reports / "6_finish.rpt"))
    source = "6_report.json"

    return {
        "route_violations": route_violations(route, "5_2_route.json"),
        "slack_slow_ns":    slacks["slow"],
        "slack_fast_ns":    slacks["fast"],
        "cells":            count(final, "finish__design__instance__count__stdcell", source),
        "cell_area_um2":    number(final, "finish__design__instance__area__stdcell", source),
        "core_area_um2":    number(final, "finish__design__core__area", source),
        "power_slow_mw":    power["slow"] * 1e3,
        "power_fast_mw":    power["fast"] * 1e3,
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cpu_seconds():
    own      = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--no-run", action="store_true",
                        help="read the reports of the last run only")
    arguments = parser.parse_args()

    started = time.time()
    try:
        if not arguments.no_run:
            result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")],
                                    env={**os.environ,
                                    "ROTOR_FLOW_WORK": arguments.work})
            if result.returncode != 0:
                raise FlowError(f"flow/run.sh exited with {result.returncode}")
        values = figures(arguments.work)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    print(f"# wall time {time.time() - started:.0f} s, work folder {arguments.work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
