# ==============================================================================
# ring_post.py                     Band, tuning and headroom figures of the ring
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, str(Path(__file__).resolve().parent))
from rotor.measure import (MeasureError, SUPPLY_RAILS, SUPPLY_SIDES, band_overlap_pct, frequency,  # noqa: E402
                           read_wrdata, supply_pushing, supply_run)
from cml_post import bench_cpu_seconds  # noqa: E402

CODES       = range(16)
TARGET_HZ   = 3.5e9
RATES_HZ    = (2.5e9, 3.0e9, 3.5e9, 4.0e9)
END_BANDS   = (0, 15)
TIE_FRAC    = 0.005
TUNES       = ("0.30", "0.435", "0.57", "0.705", "0.84")
SKIP_S      = 1e-9
MIN_DIFF_V  = 0.06
VBC_LIMIT_V = 0.3
PUSH_RATES  = (3.5e9, 4.0e9)
PUSH_TOL    = 0.02
PUSH_HOLD_V = 1e-3


def fail(message):
    print(f"ring_post: {message}", file=sys.stderr)
    sys.exit(1)


def run_figures(path):
    data = read_wrdata(path, ["o1p", "o1n", "o3p", "o3n", "iring"])
    t = data["t"]
    late = t >= SKIP_S
    if np.count_nonzero(late) < 100:
        raise MeasureError(f"{path}: fewer than 100 points after {SKIP_S:g} s")

    # oscillation check
    diff = data["o1p"] - data["o1n"]
    diff_pp = np.ptp(diff[late])
    if diff_pp < MIN_DIFF_V:
        raise MeasureError(f"{path}: no oscillation, differential swing {diff_pp * 1e3:.1f} mV")
    freq = frequency(t, diff, 0.0, skip=SKIP_S)

    # A dying ring can still show a few crossings, so the last third of the
    # window must keep the swing of the first.
    thirds = np.array_split(diff[late], 3)
    if np.ptp(thirds[2]) < 0.8 * np.ptp(thirds[0]):
        raise MeasureError(f"{path}: oscillation decays, {np.ptp(thirds[0]) * 1e3:.1f} mV "
                           f"to {np.ptp(thirds[2]) * 1e3:.1f} mV")

    # single-ended swing of both outputs
    swing = [np.ptp(data[name][late]) for name in ("o1p", "o1n")]

    # stage 1 base-collector forward bias, signal and cross-coupled pairs
    vbc = max(np.max(data["o3n"] - data["o1n"]), np.max(data["o3p"] - data["o1p"]),
              np.max(data["o1n"] - data["o1p"]), np.max(data["o1p"] - data["o1n"]))

    # ring supply current, time average after start-up
    current = -np.trapezoid(data["iring"][late], t[late]) / (t[late][-1] - t[late][0])

    return freq, min(swing), max(swing), vbc, current


def read_picks(path):
    # rate and band the deck chose for the vctrl end runs
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["rate", "code"]:
        raise MeasureError(f"{path}: no header")
    picks = {}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            rate, code = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable row {line!r}") from None
        if len(fields) != 2 or code != int(code) or int(code) not in CODES:
            raise MeasureError(f"{path}: unreadable row {line!r}")
        picks[rate] = int(code)
    if sorted(picks) != sorted(RATES_HZ):
        raise MeasureError(f"{path}: rates {sorted(picks)}, expected {list(RATES_HZ)}")
    return picks


def check_picks(picks, mid_hz):
    # The deck's pick must be the nearest band, or tie with it within TIE_FRAC.
    for rate, code in picks.items():
        errors = np.abs(mid_hz - rate)
        if errors[code] - errors.min() > TIE_FRAC * rate:
            raise MeasureError(f"band {code} kept for {rate / 1e9:g} GHz, but band "
                               f"{int(np.argmin(errors))} is nearer")


def read_bias(path):
    # pump bias current (A) and filter resistor (ohm) at the corner
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text().split("\n")
    if len(lines) < 2 or lines[0].split() != ["i_pump", "r_filter"]:
        raise MeasureError(f"{path}: no header")
    try:
        current, resistance = (float(value) for value in lines[1].split())
    except ValueError:
        raise MeasureError(f"{path}: unreadable row {lines[1]!r}") from None
    if not (np.isfinite(current) and np.isfinite(resistance)) or current <= 0 or resistance <= 0:
        raise MeasureError(f"{path}: pump current and filter resistor must be positive")
    return current, resistance


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

def read_push(path):
    """Rate, band, vctrl and rail step of each pushing pair, in the deck's order."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["rate", "code", "vtune", "step"]:
        raise MeasureError(f"{path}: no header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            rate, code, vtune, step = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}: unreadable row {line!r}") from None
        if code != int(code) or int(code) not in CODES or not step > 0:
            raise MeasureError(f"{path}: unreadable row {line!r}")
        if not vtune > 0:
            raise MeasureError(f"band {int(code)} does not reach {rate / 1e9:g} GHz between its sweep points")
        rows.append((rate, int(code), vtune, step))
    if [row[0] for row in rows] != list(PUSH_RATES):
        raise MeasureError(f"{path}: rates {[row[0] for row in rows]}, expected {list(PUSH_RATES)}")
    return rows


def push_run(path):
    return supply_run(path, SKIP_S, MIN_DIFF_V)


def pushing(runs, rate, vtune):
    return supply_pushing(runs, rate, vtune, PUSH_TOL, PUSH_HOLD_V)


def main_top(folder):
    """Band 0 at the top of vctrl alone, read as the sweep reads its own run."""
    try:
        freq, low, high, vbc, current = run_figures(folder / f"ring_0_{TUNES[-1]}.txt")
    except MeasureError as exc:
        fail(f"band 0, vctrl {TUNES[-1]} V: {exc}")
    print(f"f_high_ghz = {freq / 1e9:.4f}")
    print(f"swing_min_mv = {low * 1e3:.1f}")
    print(f"swing_max_mv = {high * 1e3:.1f}")
    print(f"cb_margin_min_v = {VBC_LIMIT_V - vbc:.4f}")
    print(f"ring_current_ma = {current * 1e3:.4f}")
    try:
        print(f"cpu_seconds = {bench_cpu_seconds(folder / 'ring_cpu.txt'):.1f}")
    except MeasureError as exc:
        fail(str(exc))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    folder = Path(folder)

    # The drawn ring's own bench runs band 0 at the top of vctrl alone.
    if sys.argv[1:] == ["--top"]:
        main_top(folder)
        return
    if sys.argv[1:]:
        fail(f"unknown arguments {' '.join(sys.argv[1:])}")

    freq = np.zeros((len(CODES), len(TUNES)))
    swings, vbcs, currents = [], [], []
    for code in CODES:
        for column, tune in enumerate(TUNES):
            path = folder / f"ring_{code}_{tune}.txt"
            try:
                f, low, high, vbc, current = run_figures(path)
            except MeasureError as exc:
                fail(f"band {code}, vctrl {tune} V: {exc}")
            freq[code, column] = f
            swings += [low, high]
            vbcs.append(vbc)
            currents.append(current)

    # bands run at both ends of vctrl
    try:
        picks = read_picks(folder / "ring_ends.txt")
        check_picks(picks, freq[:, TUNES.index("0.57")])
    except MeasureError as exc:
        fail(str(exc))
    end_codes = sorted(set(END_BANDS) | set(picks.values()))
    ends = {}
    end_swings = []
    for code in end_codes:
        for side in (0, 1):
            path = folder / f"ring_end_{code}_{side}.txt"
            try:
                f, low, high, vbc, _ = run_figures(path)
            except MeasureError as exc:
                fail(f"band {code}, vctrl at {'vdd' if side else '0 V'}: {exc}")
            ends[code, side] = f
            end_swings += [low, high]
            vbcs.append(vbc)

    # device voltages written by the deck
    summary = folder / "ring_summary.txt"
    if not summary.is_file():
        fail(f"{summary}: file not found")
    rows = [line.split() for line in summary.read_text().splitlines()[1:] if line.strip()]
    seen = set()
    mos_max = 0.0
    for row in rows:
        try:
            values = [float(value) for value in row]
        except ValueError:
            fail(f"{summary}: unreadable row {' '.join(row)!r}")
        if len(values) != 11:
            fail(f"{summary}: expected 11 columns, got {len(values)}")
        seen.add((int(values[0]), f"{values[1]:.3f}"))
        mos_max = max(mos_max, max(values[2:]))
    expected = {(code, f"{float(tune):.3f}") for code in CODES for tune in TUNES}
    if not expected <= seen:
        fail(f"{summary}: {len(expected - seen)} runs missing")
    extra = seen - expected
    if len(rows) != len(expected) + 2 * len(end_codes) or {code for code, _ in extra} != set(end_codes):
        fail(f"{summary}: end runs do not match bands {end_codes}")

    # bands
    ghz = freq / 1e9
    low_column, mid_column, high_column = 0, TUNES.index("0.57"), len(TUNES) - 1
    below, above = TUNES.index("0.435"), TUNES.index("0.705")
    step_v = float(TUNES[above]) - float(TUNES[below])
    kvco = (ghz[:, above] - ghz[:, below]) / step_v
    kvco_per_f = kvco / ghz[:, mid_column]
    bands = [(ghz[code, low_column], ghz[code, high_column]) for code in CODES]
    try:
        overlap = band_overlap_pct(bands)
    except MeasureError as exc:
        fail(f"band overlap: {exc}")

    print(f"f_low_ghz = {ghz[:, low_column].min():.4f}")
    print(f"f_high_ghz = {ghz[:, high_column].max():.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    for code in CODES:
        print(f"band{code}_fmin_ghz = {ghz[code, low_column]:.4f}")
        print(f"band{code}_fmax_ghz = {ghz[code, high_column]:.4f}")
        print(f"band{code}_kvco_ghz_per_v = {kvco[code]:.4f}")
    # band and vctrl for 3.5 GHz, nearest the middle of the tuning range
    volts = np.array([float(tune) for tune in TUNES])
    choices = []
    for code in CODES:
        curve = freq[code]
        if np.all(np.diff(curve) > 0) and curve[0] <= TARGET_HZ <= curve[-1]:
            choices.append((abs(np.interp(TARGET_HZ, curve, volts) - 0.57), code,
                            np.interp(TARGET_HZ, curve, volts)))
    if not choices:
        fail("no band reaches 3.5 GHz")
    _, lock_band, lock_vctrl = min(choices)
    print(f"band_3g5 = {lock_band}")
    print(f"vctrl_3g5_v = {lock_vctrl:.4f}")

    # I_CP R K_VCO/f at 3.5 GHz, with the pump's bias standing for I_CP
    try:
        pump_a, filter_ohm = read_bias(folder / "ring_bias.txt")
    except MeasureError as exc:
        fail(str(exc))
    kvco_3g5 = kvco[lock_band] / (TARGET_HZ / 1e9)
    print(f"kvco_per_f_3g5 = {kvco_3g5:.4f}")
    print(f"ib_pump_ua = {pump_a * 1e6:.3f}")
    print(f"r_filter_kohm = {filter_ohm / 1e3:.4f}")
    print(f"ib_r_kvco_per_f = {pump_a * filter_ohm * kvco_3g5:.5f}")

    for rate, code in sorted(picks.items()):
        label = f"{rate / 1e9:.1f}".replace(".", "g")
        print(f"band_{label}_nearest = {code}")
    for code in end_codes:
        print(f"band{code}_f_v0_ghz = {ends[code, 0] / 1e9:.4f}")
        print(f"band{code}_f_vdd_ghz = {ends[code, 1] / 1e9:.4f}")
    print(f"f_top_ghz = {max(ends[code, 1] for code in end_codes) / 1e9:.4f}")
    print(f"f_bottom_v0_ghz = {min(ends[code, 0] for code in end_codes) / 1e9:.4f}")
    print(f"kvco_per_f_min = {kvco_per_f.min():.4f}")
    print(f"kvco_per_f_max = {kvco_per_f.max():.4f}")
    print(f"swing_min_mv = {min(swings) * 1e3:.1f}")
    print(f"swing_max_mv = {max(swings) * 1e3:.1f}")
    print(f"swing_ends_min_mv = {min(end_swings) * 1e3:.1f}")
    print(f"swing_ends_max_mv = {max(end_swings) * 1e3:.1f}")
    print(f"cb_margin_min_v = {VBC_LIMIT_V - max(vbcs):.4f}")
    print(f"mos_v_max_v = {mos_max:.4f}")
    print(f"ring_current_ma = {np.mean(currents) * 1e3:.4f}")

    # pushing in the bands picked for 3.5 and 4.0 GHz
    try:
        push_rows = read_push(folder / "ring_push.txt")
    except MeasureError as exc:
        fail(str(exc))
    for rate, code, vtune, _ in push_rows:
        label = f"{rate / 1e9:.1f}".replace(".", "g")
        if code != picks[rate]:
            fail(f"pushing at {rate / 1e9:g} GHz ran band {code}, not the picked band {picks[rate]}")
        runs = {}
        try:
            for rail in SUPPLY_RAILS:
                for side in SUPPLY_SIDES:
                    runs[rail, side] = push_run(folder / f"ring_push_{RATES_HZ.index(rate)}_{rail}_{side}.txt")
            slopes, middle = pushing(runs, rate, vtune)
        except MeasureError as exc:
            fail(f"pushing at {rate / 1e9:g} GHz: {exc}")
        print(f"push_band_{label} = {code}")
        print(f"push_vctrl_{label}_v = {vtune:.4f}")
        print(f"push_f_{label}_ghz = {middle / 1e9:.4f}")
        for rail in SUPPLY_RAILS:
            print(f"push_{rail}_mhz_per_mv_{label} = {slopes[rail] / 1e9:.4f}")

    try:
        print(f"cpu_seconds = {bench_cpu_seconds(folder / 'ring_cpu.txt'):.1f}")
    except MeasureError as exc:
        fail(str(exc))


if __name__ == "__main__":
    main()
