#!/usr/bin/env python3
# ==============================================================================
# cpu_time.py                       CPU minutes of each bench in a run
# ==============================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("post.log", "command.log",         # deck benches, command benches
        "clean-*.log")                     # a command fault's clean copy
FIGURE = re.compile(r"^\s*cpu_(seconds|minutes)\s*=\s*(\S+)\s*$", re.M)
CORNERS = ("tt", "slow", "fast")


class CpuError(RuntimeError):
    pass


def run_cpu_minutes(log):
    """CPU minutes that a run's own figure gives, from the last figure in its log."""
    text = Path(log).read_text(errors="replace")
    found = FIGURE.findall(text)
    if not found:
        return None
    unit, value = found[-1]
    try:
        minutes = float(value)
    except ValueError:
        raise CpuError(f"{log}: cpu_{unit} is not a number: {value!r}") from None
    if not minutes >= 0 or minutes == float("inf"):
        raise CpuError(f"{log}: cpu_{unit} is {value}")
    return minutes / 60 if unit == "seconds" else minutes


def place(out, log):
    """(group, bench, corner) of a run log: group is '' for the spec check, else the fault's folder.

    A command fault runs its own command in the fault's folder and once on a
    clean copy, with no corner that the log names, so its corner is ''.
    """
    parts = log.relative_to(out).parts
    if parts[0] == "faults" and len(parts) == 3 and parts[2] == "command.log":
        return parts[1], "command", ""
    if parts[0] == "faults" and len(parts) == 2 and parts[1].startswith("clean-"):
        return "clean copy", "command", ""
    spec = [index for index, part in enumerate(parts) if part == "spec"]
    if not spec or spec[-1] + 3 > len(parts):
        return None
    index = spec[-1]
    group = "/".join(parts[1:index - 1]) if parts[0] == "faults" else ""
    corner = parts[index + 2].split("_")[0]
    return group, parts[index + 1], corner


def collect(out):
    """Minutes by (group, bench, corner), the run count of each, and the logs with no figure."""
    out = Path(out)
    if not out.is_dir():
        raise CpuError(f"{out}: no sign-off folder")
    minutes, runs, missing = defaultdict(float), defaultdict(int), []
    for log in sorted(log for name in LOGS for log in out.rglob(name)):
        where = place(out, log)
        if where is None:
            continue
        value = run_cpu_minutes(log)
        if value is None:
            missing.append(log)
            continue
        minutes[where] += value
        runs[where] += 1
    if not minutes and not missing:
        raise CpuError(f"{out}: no bench run")
    return minutes, runs, missing


def table(out):
    minutes, runs, missing = collect(out)
    keys = sorted({(group, bench) for group, bench, _ in minutes} |
                  {place(Path(out), log)[:2] for log in missing})
    lines = [f"CPU minutes by bench, as each run prints them ({out})",
             f"{'bench':<36}" + "".join(f"{corner:>8}" for corner in CORNERS) + f"{'runs':>7}{'total':>9}"]
    total = 0.0
    for group, bench in keys:
        name = f"{group}: {bench}" if group else bench
        cells = [minutes.get((group, bench, corner)) for corner in CORNERS]
        count = sum(number for (g, b, _), number in runs.items() if (g, b) == (group, bench))
        sum_bench = sum(value for (g, b, _), value in minutes.items() if (g, b) == (group, bench))
        total += sum_bench
        lines.append(f"{name:<36}" + "".join(f"{cell:8.1f}" if cell is not None else f"{'-':>8}" for cell in cells)
                     + f"{count:7d}{sum_bench:9.1f}")
    lines.append(f"{'all benches':<36}{'':24}{sum(runs.values()):7d}{total:9.1f}")
    for log in missing:
        lines.append(f"no CPU figure in {log}")
    return "\n".join(lines), total, missing


def main(arguments):
    if len(arguments) != 1:
        raise CpuError("usage: cpu_time.py build/signoff/NAME")
    text, _, _ = table(arguments[0])
    print(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CpuError, OSError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        sys.exit(1)
