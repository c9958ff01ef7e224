#!/usr/bin/env python3
# ==============================================================================
# tspc_post.py                   Divider and receiver figures from tspc bench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rotor.measure import MeasureError, crossings, read_wrdata  # noqa: E402
from rotor.netlist import devices as kit_devices  # noqa: E402
from cml_post import bench_cpu_seconds  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK        = Path("bench/tspc.sp")
NETLISTS    = [Path("netlist/tspc_div.sp"), Path("netlist/tspc_div4.sp"),
               Path("netlist/receiver.sp")]
KIT_CELLS   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

MODULI      = {5: "5", 6: "6", 7: "7", 8: "8"}
F_TOP       = 1.83e9
F_LOW       = 0.35e9
T_DWELL     = 16e-9
T_SETTLE    = 1.5e-9
SKIP_CYCLES = 6
MIN_PERIODS = 2
MIN_HALVES  = 2
MIN_EDGES   = 3

# instances whose devices are checked for terminal voltage, per run file
HEADROOM    = {"tspc_top": ["x7"], "tspc_low": ["xd4a", "xra"]}


def fail(message):
    print(f"tspc_post: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Checked devices
# ------------------------------------------------------------------------------

def headroom_devices(instance_names):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set, kit cells can't be read")
    found = kit_devices(DECK, NETLISTS + [Path(pdk) / KIT_CELLS], instance_names)
    devices = [(name, nets) for name, kind, nets in found if kind == "mos"]
    if not devices:
        raise MeasureError(f"no MOS devices found under {instance_names}")
    return devices


def header_names(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with open(path, errors="replace") as handle:
        tokens = handle.readline().split()
    if len(tokens) < 2 or tokens[0] != "time":
        raise MeasureError(f"{path}: no vector name header")
    return tokens[1:]


def mos_v_max(data, devices, path):
    zero = np.zeros_like(data["t"])
    worst = 0.0
    for name, nodes in devices:
        waves = []
        for node in nodes:
            if node == "0":
                waves.append(zero)
                continue
            key = f"v({node})"
            if key not in data:
                raise MeasureError(f"{path}: {key} of {name} was not written")
            waves.append(data[key])
        stack = np.vstack(waves)
        worst = max(worst, float(np.max(stack.max(axis=0) - stack.min(axis=0))))
    return worst


# ------------------------------------------------------------------------------
# Edge checks
# ------------------------------------------------------------------------------

def rising(t, v, level, start=0.0, stop=None):
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    return edges if stop is None else edges[edges <= stop]


def clean(t, v, vdd, start, stop):
    # every swing must pass from 20% to 80%, so a runt shows as a count mismatch
    mask = (t >= start) & (t <= stop)
    counts = {crossings(t[mask], v[mask], f * vdd, "rise").size for f in (0.2, 0.5, 0.8)}
    return len(counts) == 1


def period_counts(clock_edges, out_edges):
    return [int(np.sum((clock_edges > a) & (clock_edges <= b)))
            for a, b in zip(out_edges[:-1], out_edges[1:])]


def divides(t, clk, out, vdd, ratio, start, stop):
    ck = rising(t, clk, vdd / 2, start, stop)
    ob = rising(t, out, vdd / 2, start, stop)
    counts = period_counts(ck, ob)
    good = len(counts) >= MIN_PERIODS and all(c == ratio for c in counts)
    return good and clean(t, out, vdd, start, stop), counts


def supply_ua(t, current, edges):
    if edges.size < 2:
        raise MeasureError("too few output edges to average a supply current")
    mask = (t >= edges[0]) & (t <= edges[-1])
    return 1e6 * np.trapezoid(current[mask], t[mask]) / (t[mask][-1] - t[mask][0])


def high_pct(t, v, level, start):
    up = rising(t, v, level, start)
    down = crossings(t, v, level, "fall")
    if up.size < 2:
        raise MeasureError("too few edges for a duty cycle")
    shares = []
    for a, b in zip(up[:-1], up[1:]):
        fall = down[(down > a) & (down < b)]
        if fall.size != 1:
            raise MeasureError("duty cycle: not one falling edge per period")
        shares.append((fall[0] - a) / (b - a))
    return 100.0 * float(np.mean(shares))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def load(run_dir, stem):
    path = run_dir / f"{stem}.txt"
    names = header_names(path)
    return read_wrdata(path, names), path


def top_run(data, vdd, figures):
    t = data["t"]
    ok = True
    fmax = []
    for ratio, tag in MODULI.items():
        clk, out = data[f"v(clk_{tag})"], data[f"v(out_{tag})"]
        good, counts = divides(t, clk, out, vdd, ratio, SKIP_CYCLES / F_TOP, T_DWELL)
        if not good:
            print(f"tspc_post: /{ratio} at {F_TOP / 1e9:g} GHz counted {counts}",
                  file=sys.stderr)
        ok &= good

        # ramp: rate at the end of the last correct period, a lower bound
        ck = rising(t, clk, vdd / 2, T_DWELL)
        ob = rising(t, out, vdd / 2, T_DWELL)
        counts = period_counts(ck, ob)
        reached = 0.0
        for a, b, count in zip(ob[:-1], ob[1:], counts):
            if count != ratio:
                break
            inside = ck[(ck > a) & (ck <= b)]
            reached = 1.0 / (inside[-1] - inside[-2])
        fmax.append(max(reached, F_TOP if good else 0.0))

    # /7 edge and duty at the top rate
    out = data["v(out_7)"]
    ob = rising(t, out, vdd / 2, T_SETTLE, T_DWELL)
    lo = rising(t, out, 0.1 * vdd, T_SETTLE, T_DWELL)
    hi = rising(t, out, 0.9 * vdd, T_SETTLE, T_DWELL)
    rises = [hi[hi > edge][0] - edge for edge in lo if np.any(hi > edge)]
    if len(rises) < 2:
        raise MeasureError("too few /7 edges for a rise time")
    window = t <= T_DWELL
    duty = min(high_pct(t[window], data[f"v(out_{tag})"][window], vdd / 2, T_SETTLE)
               for tag in MODULI.values())

    figures["tspc_top_ok"] = int(ok)
    figures["tspc_fmax_ghz"] = min(fmax) / 1e9
    figures["tspc_rise_ps"] = 1e12 * float(np.mean(rises))
    figures["tspc_duty_min_pct"] = duty
    figures["tspc_idd_ua"] = supply_ua(t[window], data["i_tspc_7"][window], ob)

    # /4 at the search rate
    d4 = rising(t, data["v(d4out_a)"], vdd / 2, T_SETTLE)
    figures["div4_idd_ua"] = supply_ua(t, data["i_div4_a"], d4)
    div4_a = div4_check(t, data["v(d4clk_a)"], data["v(d4out_a)"], vdd)

    # receiver at both edge rates
    delays, duties = [], []
    for tag in ("a", "b"):
        ref_in, ref_clk = data[f"v(ref_{tag})"], data[f"v(ref_clk_{tag})"]
        inputs = rising(t, ref_in, vdd / 2, T_SETTLE)
        outputs = rising(t, ref_clk, vdd / 2, T_SETTLE)
        pairs = [o - inputs[inputs < o][-1] for o in outputs if np.any(inputs < o)]
        if len(pairs) < MIN_EDGES:
            raise MeasureError(f"receiver {tag}: too few edges")
        delays.append(np.mean(pairs))
        duties.append(high_pct(t, ref_clk, vdd / 2, T_SETTLE))
    figures["receiver_delay_ps"] = 1e12 * float(max(delays))
    figures["receiver_duty_pct"] = max(duties, key=lambda d: abs(d - 50.0))
    rx = rising(t, data["v(ref_clk_a)"], vdd / 2, T_SETTLE)
    figures["receiver_idd_ua"] = supply_ua(t, data["i_rx_a"], rx)
    figures["receiver_disable_ok"] = int(float(np.max(data["v(ref_clk_off)"][t >= T_SETTLE]))
                                         < 0.1 * vdd)
    return ok, div4_a


def div4_check(t, clk, out, vdd):
    # both output edges count, so two input periods per half period
    ck = rising(t, clk, vdd / 2, T_SETTLE)
    edges = np.sort(np.concatenate([rising(t, out, vdd / 2, T_SETTLE),
                                    crossings(t, out, vdd / 2, "fall")]))
    edges = edges[edges >= T_SETTLE]
    counts = period_counts(ck, edges)
    good = len(counts) >= MIN_HALVES and all(c == 2 for c in counts)
    if not good:
        print(f"tspc_post: /4 counted {counts} half periods", file=sys.stderr)
    return good and clean(t, out, vdd, T_SETTLE, t[-1])


def low_run(data, vdd, figures):
    t = data["t"]
    ok = True
    for ratio, tag in MODULI.items():
        good, counts = divides(t, data[f"v(clk_{tag})"], data[f"v(out_{tag})"], vdd,
                               ratio, SKIP_CYCLES / F_LOW, t[-1])
        if not good:
            print(f"tspc_post: /{ratio} at {F_LOW / 1e9:g} GHz counted {counts}",
                  file=sys.stderr)
        ok &= good

    # /7 delay, timed here because at the top rate it nears a clock period
    ck = rising(t, data["v(clk_7)"], vdd / 2)
    ob = rising(t, data["v(out_7)"], vdd / 2, T_SETTLE)
    delays = [b - ck[ck < b][-1] for b in ob if np.any(ck < b)]
    if not delays:
        raise MeasureError("no /7 output edge to time")
    figures["tspc_delay_ps"] = 1e12 * float(np.mean(delays))

    div4_b = div4_check(t, data["v(d4clk_b)"], data["v(d4out_b)"], vdd)
    return ok, div4_b


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is missing or not a number")

    figures = {}
    try:
        top, top_path = load(run_dir, "tspc_top")
        low, low_path = load(run_dir, "tspc_low")
        top_ok, div4_a = top_run(top, vdd, figures)
        low_ok, div4_b = low_run(low, vdd, figures)
        worst = 0.0
        for data, path, stem in ((top, top_path, "tspc_top"), (low, low_path, "tspc_low")):
            worst = max(worst, mos_v_max(data, headroom_devices(HEADROOM[stem]), path))
    except MeasureError as exc:
        fail(str(exc))

    figures["tspc_ok"] = int(top_ok and low_ok)
    figures["div4_ok"] = int(div4_a and div4_b)
    figures["mos_v_max_v"] = worst
    for name in ("tspc_ok", "tspc_top_ok", "tspc_fmax_ghz", "tspc_delay_ps", "tspc_rise_ps",
                 "tspc_duty_min_pct", "tspc_idd_ua", "div4_ok", "div4_idd_ua",
                 "receiver_delay_ps", "receiver_duty_pct", "receiver_disable_ok",
                 "receiver_idd_ua", "mos_v_max_v"):
        value = figures[name]
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    try:
        print(f"cpu_seconds = {bench_cpu_seconds(run_dir / 'tspc_cpu.txt'):.1f}")
    except MeasureError as exc:
        fail(str(exc))


if __name__ == "__main__":
    main()
