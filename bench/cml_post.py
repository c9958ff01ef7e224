#!/usr/bin/env python3
# ==============================================================================
# cml_post.py                    Divider chain figures from the cml testbench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rotor.measure import MeasureError, bench_cpu_seconds, crossings, deck_cpu_seconds, duty_pct, read_wrdata  # noqa: E402,F401
from rotor.netlist import devices as kit_devices  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK         = Path("bench/cml.sp")
NETLISTS     = [Path("netlist/cml_div2.sp"), Path("netlist/cml2cmos.sp")]
LABELS       = ["bottom", "2g5", "4g0", "top"]
FIXED_HZ     = {1: 2.5e9, 2: 4.0e9}
DELAY_RATE   = 2
LATCH_NODES  = ["v(d1p)", "v(d1n)", "v(d2p)", "v(d2n)",
                "v(x1.mp)", "v(x1.mn)", "v(x2.mp)", "v(x2.mn)"]
SKIP_PERIODS = 8
RATIO        = 4
PERIOD_TOL   = 0.125
MIN_EDGES    = 5

# ------------------------------------------------------------------------------
# Waveform access
# ------------------------------------------------------------------------------

def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: no vector-name header")
    names = [name.lower() for name in header[1:]]
    data = read_wrdata(path, names)
    return data


def node(data, net):
    if net in ("0", "gnd"):
        return np.zeros_like(data["t"])
    key = f"v({net})"
    if key not in data:
        raise MeasureError(f"node {net} was not written by the deck")
    return data[key]


def headroom(data, devices):
    kinds = {kind for _, kind, _ in devices}
    if kinds != {"hbt", "mos"}:
        raise MeasureError(f"headroom: found device kinds {sorted(kinds)}, expected hbt and mos")
    vbc_max = -np.inf
    mos_max = 0.0
    for name, kind, nets in devices:
        volts = [node(data, net) for net in nets]
        if kind == "hbt":
            collector, base = volts[0], volts[1]
            vbc_max = max(vbc_max, float(np.max(base - collector)))
        else:
            stack = np.vstack(volts)
            span = stack.max(axis=0) - stack.min(axis=0)
            mos_max = max(mos_max, float(np.max(span)))
    return vbc_max, mos_max


def window_mean(t, v, start):
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("averaging window is empty")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def latest_before(events, times):
    index = np.searchsorted(events, times, side="left") - 1
    keep = index >= 0
    return times[keep] - events[index[keep]]


# ------------------------------------------------------------------------------
# Division check and delay
# ------------------------------------------------------------------------------

def divides(t, vin, out, level, rate, skip):
    inputs = crossings(t, vin, 0.0, "rise")
    try:
        rises = crossings(t, out, level, "rise")
    except MeasureError:
        return False
    rises = rises[rises >= skip]
    if rises.size < MIN_EDGES:
        return False
    periods = np.diff(rises) * rate
    if np.any(np.abs(periods - RATIO) > RATIO * PERIOD_TOL):
        return False
    # Move the output edges back by up to one input period, so they sit midway
    # between input rises and an output edge that lands on an input edge
    # cannot make a count ambiguous. Moving back keeps every window inside the
    # recorded input.
    phase = np.angle(np.mean(np.exp(2j * np.pi * (rises - inputs[0]) * rate))) / (2 * np.pi)
    shifted = rises - ((phase - 0.5) % 1.0) / rate
    counts = [np.count_nonzero((inputs > start) & (inputs <= stop))
              for start, stop in zip(shifted[:-1], shifted[1:])]
    return all(count == RATIO for count in counts)


def chain_delay(t, vin, first, second, out, level, skip):
    # The slave latch opens on the falling input, the second divider on the
    # falling first output, and the converter does not invert.
    stages = [(vin, "fall", first, 0.0, ("rise", "fall")),
              (first, "fall", second, 0.0, ("rise", "fall")),
              (second, "rise", out, level, ("rise",))]
    total = 0.0
    for source, source_edge, target, target_level, target_edges in stages:
        events = crossings(t, source, 0.0, source_edge)
        times = np.sort(np.concatenate([crossings(t, target, target_level, edge)
                                        for edge in target_edges]))
        delays = latest_before(events, times[times >= skip])
        if delays.size == 0:
            raise MeasureError("delay: no edge after the settling time")
        total += float(np.mean(delays))
    return total


def read_rates(path):
    # chain input rates, the first and last from the deck's own ring runs
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found, the ring did not run")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["index", "rate"]:
        raise MeasureError(f"{path}: no header")
    rates = {}
    for fields in lines[1:]:
        try:
            index, rate = int(float(fields[0])), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable row {' '.join(fields)!r}") from None
        if len(fields) != 2 or not np.isfinite(rate) or rate <= 0:
            raise MeasureError(f"{path}: unreadable row {' '.join(fields)!r}")
        rates[index] = rate
    if sorted(rates) != list(range(len(LABELS))):
        raise MeasureError(f"{path}: rates {sorted(rates)}, expected {len(LABELS)}")
    for index, fixed in FIXED_HZ.items():
        if abs(rates[index] - fixed) > 1e-6 * fixed:
            raise MeasureError(f"{path}: rate {index} is {rates[index]:g}, expected {fixed:g}")
    if not rates[0] < rates[1] < rates[2] < rates[3]:
        raise MeasureError(f"{path}: the ring's reach does not span 2.5 to 4.0 GHz")
    return [rates[index] for index in range(len(LABELS))]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = kit_devices(DECK, NETLISTS)
    rates = read_rates(folder / "cml_rates.txt")

    results = {}
    swings = []
    vbc_worst = -np.inf
    mos_worst = 0.0
    for index, (rate, label) in enumerate(zip(rates, LABELS)):
        data = read_run(folder / f"cml_{index}")
        t = data["t"]
        skip = SKIP_PERIODS / rate
        keep = t >= skip
        vin = data["v(inp)"] - data["v(inn)"]
        first = data["v(d1p)"] - data["v(d1n)"]
        second = data["v(d2p)"] - data["v(d2n)"]
        out = data["v(cko)"]
        level = 0.5 * window_mean(t, data["v(vdd_c)"], 0.0)

        ok = divides(t, vin, out, level, rate, skip)
        results[label] = ok
        print(f"div_ok_{label} = {int(ok)}")
        swings += [np.ptp(data[name][keep]) for name in LATCH_NODES]

        vbc, mos = headroom(data, devices)
        vbc_worst = max(vbc_worst, vbc)
        mos_worst = max(mos_worst, mos)

        if index == DELAY_RATE:
            if not ok:
                raise MeasureError(f"no delay: the chain does not divide at {rate / 1e9:g} GHz")
            delay = chain_delay(t, vin, first, second, out, level, skip)
            print(f"div_delay_ps = {delay * 1e12:.1f}")
            print(f"div1_swing_mv = {np.ptp(data['v(d1p)'][keep]) * 1e3:.1f}")
            print(f"div2_swing_mv = {np.ptp(data['v(d2p)'][keep]) * 1e3:.1f}")
            print(f"c2c_duty_pct = {duty_pct(t, out, None, level=level, skip=skip):.2f}")
            print(f"i_div1_ma = {window_mean(t, data['ivcc1'], skip) * 1e3:.3f}")
            print(f"i_div2_ma = {window_mean(t, data['ivcc2'], skip) * 1e3:.3f}")
            print(f"i_c2c_ma = {window_mean(t, data['ivddc'], skip) * 1e3:.3f}")

    good = [rate for rate, label in zip(rates, LABELS) if results[label]]
    print(f"div_bottom_ghz = {rates[0] / 1e9:.4f}")
    print(f"div_top_ghz = {rates[-1] / 1e9:.4f}")
    print(f"div_ok = {int(len(good) == len(rates))}")
    print(f"div_swing_min_mv = {min(swings) * 1e3:.1f}")
    print(f"div_swing_max_mv = {max(swings) * 1e3:.1f}")
    print(f"cb_margin_min_v = {0.3 - vbc_worst:.4f}")
    print(f"mos_v_max_v = {mos_worst:.4f}")
    print(f"div_rates_ok = {len(good)}")
    if not good:
        raise MeasureError("the chain divides at none of the rates")
    print(f"div_fmax_ghz = {max(good) / 1e9:.4g}")
    print(f"div_fmin_ghz = {min(good) / 1e9:.4g}")
    print(f"cpu_seconds = {bench_cpu_seconds(folder / 'cml_cpu.txt'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cml_post: {error}", file=sys.stderr)
        sys.exit(1)
