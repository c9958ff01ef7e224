# ==============================================================================
# pump_post.py                    Figures of the detector and pump testbench
# ==============================================================================

import os
import sys
from pathlib import Path

# One BLAS thread, because the script's fits are tiny and the threads' start
# and spin doubled its CPU time in every run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.getcwd())
from rotor import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

F_REF       = 125e6
T_REF       = 1.0 / F_REF
T_FIRST     = 4e-9
T_RIPPLE    = 100e-9
OFFSETS     = np.array([-50e-12, 50e-12, -2e-9, 2e-9])
SMALL       = [0, 1]
DOWN_ALONE  = 2
UP_ALONE    = 3
VHOLDS      = ["0.30", "0.57", "0.84"]
FULL_SAMPLE = "0.57"
RIPPLE_CYC  = (3, 7)
GAIN_STEP   = 0.06
SKIP_RING   = 1.5e-9
T_STARTUP   = 500e-9

STATIC_VECTORS = ["i_out", "up", "dn", "upb", "dnb", "in_window", "vdd",
                  "psrc", "nsrc", "rep", "rx", "vbp"]
RIPPLE_VECTORS = ["out", "up", "dn", "vdd", "psrc", "nsrc", "rep", "rx", "vbp"]
GAIN_VECTORS   = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n",
                  "t1an", "t1ap", "t1bp", "t1bn", "t2an", "t2ap", "t2bp", "t2bn",
                  "t3an", "t3ap", "t3bp", "t3bn",
                  "vcc", "vctrl", "tail_s", "tail_l", "source_a", "emitter_s", "emitter_l"]


def fail(message):
    print(f"pump_post: {message}", file=sys.stderr)
    sys.exit(1)


def show(name, value):
    if not np.isfinite(value):
        fail(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def window_charge(t, i, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(times, t, i), times))


def cycle_start(k, first=T_FIRST):
    return first + k * T_REF - 2.5e-9


def rail_stress(data, names):
    # each MOS on these nodes has its bulk or source on a rail
    vdd = float(np.max(data["vdd"]))
    return max(max(float(np.max(data[n])), vdd - float(np.min(data[n]))) for n in names)


def overlap(t, up, dn, level, start, stop):
    inside = (t > start) & (t < stop)
    tt = t[inside]
    up_rise = measure.crossings(tt, up[inside], level, "rise")
    up_fall = measure.crossings(tt, up[inside], level, "fall")
    dn_rise = measure.crossings(tt, dn[inside], level, "rise")
    dn_fall = measure.crossings(tt, dn[inside], level, "fall")
    return min(up_fall[0], dn_fall[0]) - max(up_rise[0], dn_rise[0])


def read_keys(path):
    if not path.is_file():
        fail(f"{path}: file not found")
    keys = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) != 2:
            fail(f"{path}: unreadable line {line!r}")
        try:
            keys[parts[0]] = float(parts[1])
        except ValueError:
            fail(f"{path}: unreadable value in {line!r}")
    return keys


# ------------------------------------------------------------------------------
# Static runs
# ------------------------------------------------------------------------------

def line_zero(offsets, charges):
    # Offset where the line through two (offset, charge) points crosses zero.
    # It may lie outside the pair, because a sample can sit past +-50 ps.
    (x0, x1), (q0, q1) = offsets, charges
    if not all(np.isfinite([x0, x1, q0, q1])) or x1 == x0:
        fail(f"static points unusable (offsets {x0:.3g}, {x1:.3g} s)")
    gain = (q1 - q0) / (x1 - x0)
    if gain <= 0:
        fail(f"net charge does not grow as fb lags ({q0:.3g} to {q1:.3g} C)")
    return x0 - q0 / gain, gain


def pulse_currents(t, i_out):
    # one pump alone, read well inside the 2 ns pulses
    dn_at = T_FIRST + DOWN_ALONE * T_REF
    up_at = T_FIRST + UP_ALONE * T_REF
    i_dn = -window_charge(t, i_out, dn_at - 1.2e-9, dn_at - 0.2e-9) / 1e-9
    i_up = window_charge(t, i_out, up_at + 0.8e-9, up_at + 1.8e-9) / 1e-9
    return i_up, i_dn


def static_figures(run, sample=False):
    errors, mismatch, pulses, dead = [], [], [], []
    window_ok = 1
    span = 0.0
    reference = None

    # 0.57 V first, because a sample has its one-sided cycles only there
    for vh in sorted(VHOLDS, key=lambda v: v != FULL_SAMPLE):
        data = measure.read_wrdata(run / f"static_{vh}.txt", STATIC_VECTORS)
        t = data["t"]
        level = float(np.max(data["vdd"])) / 2
        cycles = len(OFFSETS) if not sample or vh == FULL_SAMPLE else len(SMALL)
        if t[-1] < cycle_start(cycles) - 0.05e-9:
            fail(f"static_{vh}.txt ends at {t[-1]:.4g} s, before cycle {cycles - 1} does")
        charge = np.array([window_charge(t, data["i_out"], cycle_start(k), cycle_start(k) + T_REF)
                           for k in range(cycles)])

        error, gain = line_zero(OFFSETS[SMALL], charge[SMALL])
        errors.append(error)
        tag = vh.replace(".", "p")

        if cycles == len(OFFSETS):
            i_up, i_dn = pulse_currents(t, data["i_out"])
            if i_up <= 0 or i_dn <= 0:
                fail(f"vctrl {vh} V: pump current has the wrong sign (up {i_up:.3g}, down {i_dn:.3g} A)")
            difference = (i_up - i_dn) / (0.5 * (i_up + i_dn)) * 100
            show(f"i_up_ua_{tag}", i_up * 1e6)
            show(f"i_dn_ua_{tag}", i_dn * 1e6)
            show(f"mismatch_pct_{tag}", difference)
            mismatch.append(difference)
            reference = 0.5 * (i_up + i_dn)
        show(f"static_error_ps_{tag}", error * 1e12)

        pulses.append(overlap(t, data["up"], data["dn"], level, cycle_start(0), cycle_start(1)))

        # dead zone: the small-offset pair gains less than half the pump current
        dead.append(float(np.ptp(OFFSETS[SMALL])) if gain < 0.5 * reference else 0.0)

        # in_window read just before the next cycle
        for k in range(cycles):
            sample_at = float(np.interp(cycle_start(k) + T_REF - 0.5e-9, t, data["in_window"]))
            expected = abs(OFFSETS[k]) < 0.3e-9
            if (sample_at > level) != expected:
                window_ok = 0

        span = max(span, rail_stress(data, ["up", "dn", "upb", "dnb", "in_window", "vdd",
                                          "psrc", "nsrc", "rep", "rx", "vbp"]))

    show("static_phase_error_ps", max(abs(e) for e in errors) * 1e12)
    show("mismatch_max_pct", max(abs(m) for m in mismatch))
    show("reset_pulse_ps", max(pulses) * 1e12)
    show("dead_zone_ps", max(dead) * 1e12)
    show("window_ok", window_ok)
    return span


# ------------------------------------------------------------------------------
# Ring gain
# ------------------------------------------------------------------------------

def ring_frequency(data):
    return measure.frequency(data["t"], data["o1p"] - data["o1n"], 0.0, skip=SKIP_RING)


def headroom(data):
    stages = [("o1p", "o1n", "o3n", "o3p"), ("o2p", "o2n", "o1p", "o1n"), ("o3p", "o3n", "o2p", "o2n")]
    forward = []
    for out_p, out_n, in_p, in_n in stages:
        forward += [data[in_p] - data[out_n], data[in_n] - data[out_p],
                    data[out_n] - data[out_p], data[out_p] - data[out_n]]
    for k in (1, 2, 3):
        forward += [data[f"t{k}bp"] - data[f"t{k}an"], data[f"t{k}bn"] - data[f"t{k}ap"]]
    cb_margin = 0.3 - max(float(np.max(v)) for v in forward)

    mos = [data["vcc"] - data["source_a"], data["source_a"] - data["vctrl"],
           data["source_a"] - data["tail_l"], data["emitter_s"], data["emitter_l"],
           data["tail_s"], data["tail_l"]]
    return cb_margin, max(float(np.max(np.abs(v))) for v in mos)


def gain_figures(run):
    band = read_keys(run / "gain_band.txt")
    files = {name: measure.read_wrdata(run / f"gain_{name}.txt", GAIN_VECTORS)
             for name in ("c0", "c15", "pick", "next", "low", "high")}

    f_pick = ring_frequency(files["pick"])
    f_next = ring_frequency(files["next"])
    nearer = band["code_pick"] if abs(f_pick - 3.5e9) <= abs(f_next - 3.5e9) else band["code_next"]
    if nearer != band["code_band"]:
        fail(f"band choice differs from the deck's ({nearer:g} against {band['code_band']:g})")

    kvco = abs(ring_frequency(files["high"]) - ring_frequency(files["low"])) / GAIN_STEP
    show("band_3p5ghz", band["code_band"])
    show("f_band_ghz", (f_pick if nearer == band["code_pick"] else f_next) / 1e9)
    show("kvco_ghz_per_v", kvco / 1e9)

    margins = [headroom(data) for data in files.values()]
    return kvco, min(m[0] for m in margins), max(m[1] for m in margins)


# ------------------------------------------------------------------------------
# Ripple and spur
# ------------------------------------------------------------------------------

def ripple_figures(run, kvco):
    data = measure.read_wrdata(run / "ripple.txt", RIPPLE_VECTORS)
    t, vctrl = data["t"], data["out"]
    start, stop = cycle_start(RIPPLE_CYC[0], T_RIPPLE), cycle_start(RIPPLE_CYC[1], T_RIPPLE)
    inside = (t >= start) & (t <= stop)
    tt, vv = t[inside], vctrl[inside]

    # The fb offset is the line fit of the static run, so a residual drift of
    # vctrl remains. It is removed through the cycle boundaries before the
    # sideband is read, because the closed loop would cancel it.
    bounds = start + T_REF * np.arange(RIPPLE_CYC[1] - RIPPLE_CYC[0] + 1)
    slope, intercept = np.polyfit(bounds, np.interp(bounds, t, vctrl), 1)
    flat = vv - (slope * tt + intercept)

    show("ripple_mv", (float(np.max(flat)) - float(np.min(flat))) * 1e3)
    show("drift_mv_per_cycle", slope * T_REF * 1e3)
    if kvco is not None:
        show("spur_dbc", measure.spur_dbc(tt, flat, F_REF, kvco))
    return rail_stress(data, ["out", "up", "dn", "vdd", "psrc", "nsrc", "rep", "rx", "vbp"])


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------

def startup_figures(run, sample):
    # A sample run skips the power-up and reads the bias at its operating point.
    if sample:
        keys = read_keys(run / "bias_op.txt")
        if "bias_a" not in keys:
            fail(f"{run / 'bias_op.txt'}: no bias_a line")
        current = keys["bias_a"]
    else:
        data = measure.read_wrdata(run / "startup.txt", ["i_bias", "vdd", "pb", "nb", "rx", "rep"])
        current = float(np.interp(T_STARTUP, data["t"], data["i_bias"]))
    show("bias_ua", current * 1e6)
    # The bias gives 14.3 uA at slow and -40 C and 25.0 uA at fast, 125 C and
    # low supplies by design, and near zero if it failed to start.
    show("bias_ok", 1 if 12e-6 <= current <= 28e-6 else 0)


# ------------------------------------------------------------------------------
# Simulator CPU time
# ------------------------------------------------------------------------------

def simulator_seconds(path, ticks=None):
    try:
        return measure.deck_cpu_seconds(path, ticks)
    except measure.MeasureError as error:
        fail(str(error))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    run = Path(folder)

    # mismatch samples run the operating point and static runs alone
    sample = read_keys(run / "run_kind.txt")["sample"] == 1

    try:
        startup_figures(run, sample)
        span = static_figures(run, sample)
        if not sample:
            kvco, cb_margin, mos_ring = gain_figures(run)
            span = max(span, ripple_figures(run, kvco), mos_ring)
            show("cb_margin_min_v", cb_margin)
    except measure.MeasureError as exc:
        fail(str(exc))

    show("mos_v_max_v", span)
    show("cpu_seconds", simulator_seconds(run / "cpu_stat.txt"))


if __name__ == "__main__":
    main()
