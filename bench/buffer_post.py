#!/usr/bin/env python3
# ==============================================================================
# buffer_post.py                 Output buffer figures from the buffer testbench
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rotor.measure import MeasureError, crossings, duty_pct  # noqa: E402
from rotor.netlist import devices as kit_devices  # noqa: E402
from cml_post import bench_cpu_seconds, headroom, read_run, window_mean  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECK           = Path("bench/buffer.sp")
NETLISTS       = [Path("netlist/buffer.sp")]
RING_RUNS      = [(0, 2.5e9, "2g5"), (1, 4.0e9, "4g0")]
BYPASS_RUN     = 2
SKIP_PERIODS   = 8
REF_RATE       = 125e6
BYPASS_SKIP    = 0.5e-9
BYPASS_LAG_MAX = 1.5e-9
SWING_MIN      = 0.1


# ------------------------------------------------------------------------------
# Bypass check
# ------------------------------------------------------------------------------

def follows_reference(t, ref, level, out):
    # Every reference rise in the window must be answered by exactly one
    # output rise within the lag limit, and the output must make no others.
    end = t[-1] - BYPASS_LAG_MAX
    ref_rises = crossings(t, ref, level, "rise")
    ref_rises = ref_rises[(ref_rises >= BYPASS_SKIP) & (ref_rises <= end)]
    out_rises = crossings(t, out, 0.0, "rise")
    out_rises = out_rises[out_rises >= BYPASS_SKIP]
    if ref_rises.size < 2:
        raise MeasureError(f"bypass: {ref_rises.size} reference rises in the window, need 2")
    lags = []
    for rise in ref_rises:
        answers = out_rises[(out_rises > rise) & (out_rises <= rise + BYPASS_LAG_MAX)]
        if answers.size != 1:
            return False, None
        lags.append(answers[0] - rise)
    answered = (out_rises > ref_rises[0]) & (out_rises <= ref_rises[-1] + BYPASS_LAG_MAX)
    extra = np.count_nonzero(answered) - ref_rises.size
    period = np.diff(ref_rises).mean()
    rate_ok = abs(1.0 / period - REF_RATE) < 0.01 * REF_RATE
    return extra == 0 and rate_ok, float(np.mean(lags))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = kit_devices(DECK, NETLISTS)
    vbc_worst = -np.inf
    mos_worst = 0.0

    duties = {}
    swings = []
    for index, rate, label in RING_RUNS:
        data = read_run(folder / f"buffer_{index}")
        t = data["t"]
        skip = SKIP_PERIODS / rate
        positive, negative = data["v(clkp)"], data["v(clkn)"]
        duties[label] = duty_pct(t, positive, negative, skip=skip)
        keep = t >= skip
        swings.append(min(np.ptp(positive[keep]), np.ptp(negative[keep])))
        vbc, mos = headroom(data, devices)
        vbc_worst = max(vbc_worst, vbc)
        mos_worst = max(mos_worst, mos)
        if label == "4g0":
            current = window_mean(t, data["ivccb"], skip)

    data = read_run(folder / f"buffer_{BYPASS_RUN}")
    t = data["t"]
    level = 0.5 * window_mean(t, data["v(vdd)"], 0.0)
    out = data["v(clkp)"] - data["v(clkn)"]
    follows, lag = follows_reference(t, data["v(ref)"], level, out)
    keep = t >= BYPASS_SKIP
    bypass_swing = np.ptp(data["v(clkp)"][keep])
    vbc, mos = headroom(data, devices)
    vbc_worst = max(vbc_worst, vbc)
    mos_worst = max(mos_worst, mos)

    worst = max(duties.values(), key=lambda duty: abs(duty - 50.0))
    print(f"duty_pct = {worst:.3f}")
    for label, duty in duties.items():
        print(f"duty_{label}_pct = {duty:.3f}")
    print(f"swing_mv = {min(swings) * 1e3:.1f}")
    print(f"bypass_ok = {int(follows and bypass_swing >= SWING_MIN)}")
    if lag is not None:
        print(f"bypass_delay_ps = {lag * 1e12:.1f}")
    print(f"bypass_swing_mv = {bypass_swing * 1e3:.1f}")
    print(f"i_buf_ma = {current * 1e3:.3f}")
    print(f"cb_margin_min_v = {0.3 - vbc_worst:.4f}")
    print(f"mos_v_max_v = {mos_worst:.4f}")
    print(f"cpu_seconds = {bench_cpu_seconds(folder / 'buffer_cpu.txt'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"buffer_post: {error}", file=sys.stderr)
        sys.exit(1)
