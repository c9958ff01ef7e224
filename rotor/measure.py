# ==============================================================================
# measure.py                         Waveform measurements for Rotor-stack benches
# ==============================================================================

import math
import os
import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} points, expected {length} to match t")
    if array.size < 2:
        raise MeasureError(f"{name}: {array.size} points, need at least 2")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name}: non-finite value at index {bad}")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({value!r})")
    if positive and number <= 0.0:
        raise MeasureError(f"{name}: must be positive, got {number:g}")
    return number


def _waveform(t, **signals):
    # Equal neighbouring time points are accepted because ngspice writes them at breakpoints.
    time = _vector("t", t)
    steps = np.diff(time)
    if np.any(steps < 0.0):
        bad = int(np.flatnonzero(steps < 0.0)[0])
        raise MeasureError(f"t: time goes backwards at index {bad + 1} "
                           f"({time[bad]:.6g} s to {time[bad + 1]:.6g} s)")
    return [time] + [_vector(name, value, time.size) for name, value in signals.items()]


# ------------------------------------------------------------------------------
# ngspice wrdata reader
# ------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    path = Path(path)
    names = [str(name) for name in ([names] if isinstance(names, str) else names)]
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    if len(set(names)) != len(names) or "t" in names:
        raise MeasureError(f"{path}: vector names must be unique and not 't': {names}")
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")

    # optional wr_vecnames header
    header_rows = 0
    header = None
    with open(path, "r", errors="replace") as handle:
        for line in handle:
            header_rows += 1
            tokens = line.split()
            if tokens:
                if not all(_is_number(token) for token in tokens):
                    header = tokens
                else:
                    header_rows -= 1
                break
        else:
            raise MeasureError(f"{path}: file is empty")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, dtype=float, comments=None, skiprows=header_rows, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: garbled or truncated data ({exc})") from None

    if data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[0]} data rows, need at least 2")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}: non-finite value in data row {row + 1}")

    columns = data.shape[1]
    if header is not None and len(header) != columns:
        raise MeasureError(f"{path}: header has {len(header)} names but data has "
                           f"{columns} columns")

    # paired (t y1 t y2 ...) or single scale (t y1 y2 ...)
    count = len(names)
    if columns == 2 * count:
        result = {"t": data[:, 0]}
        for index, name in enumerate(names):
            if not np.array_equal(data[:, 2 * index], data[:, 0]):
                raise MeasureError(f"{path}: scale column of {name} differs from the first")
            result[name] = data[:, 2 * index + 1]
    elif columns == count + 1:
        result = {"t": data[:, 0]}
        for index, name in enumerate(names):
            result[name] = data[:, index + 1]
    else:
        raise MeasureError(f"{path}: {columns} columns do not fit {count} vectors "
                           f"(expected {2 * count} or {count + 1})")
    return result


def read_printed(path, names):
    """Values of an ngspice 'print ... > file' listing, one 'name = value' line each, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or len(value.split()) != 1 or not _is_number(value.strip()):
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        values[name.strip()] = float(value)
    result = {}
    for name in ([names] if isinstance(names, str) else names):
        if name not in values:
            raise MeasureError(f"{path}: no value of {name}")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
        result[name] = values[name]
    return result


# ------------------------------------------------------------------------------
# Edges, frequency, duty cycle
# ------------------------------------------------------------------------------

def _edges(time, values, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def crossings(t, v, level, edge="rise"):
    time, values = _waveform(t, v=v)
    level = _number("level", level)
    times = _edges(time, values, level, edge)
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of level {level:g} "
                           f"(signal spans {values.min():g} to {values.max():g})")
    return times


def frequency(t, v, level, skip=0.0):
    time, values = _waveform(t, v=v)
    level = _number("level", level)
    skip = _number("skip", skip)
    rises = _edges(time, values, level, "rise")
    rises = rises[rises >= skip]
    if rises.size < 3:
        raise MeasureError(f"frequency: {rises.size} rising crossings of {level:g} after "
                           f"{skip:g} s, need at least 3")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_pct(t, p, n=None, level=None, skip=0.0):
    skip = _number("skip", skip)
    if n is None:
        time, values = _waveform(t, p=p)
        if level is None:
            window = values[time >= skip]
            if window.size < 2:
                raise MeasureError(f"duty_pct: fewer than 2 points after {skip:g} s")
            level = 0.5 * (window.max() + window.min())
    else:
        time, positive, negative = _waveform(t, p=p, n=n)
        values = positive - negative
        if level is None:
            level = 0.0
    level = _number("level", level)

    rises = _edges(time, values, level, "rise")
    falls = _edges(time, values, level, "fall")
    rises = rises[rises >= skip]
    if rises.size < 2:
        raise MeasureError(f"duty_pct: {rises.size} rising crossings of {level:g} after "
                           f"{skip:g} s, need 2 for one whole period")

    # first fall inside each rise-to-rise period
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] > rises[1:]):
        raise MeasureError("duty_pct: a period has no falling crossing")
    high = falls[index] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


# ------------------------------------------------------------------------------
# Loop measurements
# ------------------------------------------------------------------------------

def phase_errors(t, ref, fb, level):
    time, reference, feedback = _waveform(t, ref=ref, fb=fb)
    level = _number("level", level)
    ref_edges = _edges(time, reference, level, "rise")
    fb_edges = _edges(time, feedback, level, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError(f"phase_errors: {ref_edges.size} ref and {fb_edges.size} fb rising "
                           f"crossings of {level:g}, need at least one of each")
    nearest = np.abs(fb_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return fb_edges - ref_edges[nearest]


def band_overlap_pct(bands):
    try:
        table = np.asarray(bands, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"bands: not numeric ({exc})") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError(f"bands: expected a list of (f_min, f_max), got shape {table.shape}")
    if table.shape[0] < 2:
        raise MeasureError(f"bands: {table.shape[0]} band(s), need at least 2")
    if not np.all(np.isfinite(table)):
        raise MeasureError("bands: non-finite frequency")
    low, high = table[:, 0], table[:, 1]
    if np.any(high <= low):
        band = int(np.flatnonzero(high <= low)[0])
        raise MeasureError(f"bands: band {band} has f_max {high[band]:g} <= f_min {low[band]:g}")

    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(overlap / narrower) * 100.0)


def spur_dbc(t, v, f_ref, kvco_hz_per_v):
    time, values = _waveform(t, v=v)
    f_ref = _number("f_ref", f_ref, positive=True)
    kvco = _number("kvco_hz_per_v", kvco_hz_per_v, positive=True)

    # whole reference periods at the end of the record
    period = 1.0 / f_ref
    cycles = int(math.floor((time[-1] - time[0]) * f_ref * (1.0 + 1e-9)))
    if cycles < 2:
        raise MeasureError(f"spur_dbc: record holds {cycles} reference period(s), need 2")
    steps = np.diff(time)
    step = np.median(steps[steps > 0.0]) if np.any(steps > 0.0) else period
    per_cycle = int(min(max(math.ceil(period / step), 64), 4096))
    samples = cycles * per_cycle
    start = time[-1] - cycles * period
    grid = start + np.arange(samples) * (period / per_cycle)
    uniform = np.interp(grid, time, values)

    # single-bin DFT
    amplitude = 2.0 * abs(np.dot(uniform, np.exp(-2j * np.pi * f_ref * (grid - start)))) / samples
    if amplitude == 0.0:
        raise MeasureError("spur_dbc: no ripple at f_ref (amplitude is exactly zero)")
    beta = kvco * amplitude / f_ref
    return 20.0 * math.log10(beta / 2.0)


def static_phase_error(offsets_s, charge_c):
    offsets = _vector("offsets_s", offsets_s)
    charge = _vector("charge_c", charge_c, offsets.size)
    order = np.argsort(offsets, kind="stable")
    offsets, charge = offsets[order], charge[order]
    if np.any(np.diff(offsets) == 0.0):
        raise MeasureError("static_phase_error: repeated offset")

    roots = list(offsets[charge == 0.0])
    for i in np.flatnonzero(charge[:-1] * charge[1:] < 0.0):
        x0, x1, q0, q1 = offsets[i], offsets[i + 1], charge[i], charge[i + 1]
        roots.append(x0 - q0 * (x1 - x0) / (q1 - q0))
    if not roots:
        raise MeasureError(f"static_phase_error: net charge never changes sign "
                           f"({charge.min():.3g} to {charge.max():.3g} C)")
    if len(roots) > 1:
        raise MeasureError(f"static_phase_error: net charge reaches zero {len(roots)} times "
                           f"(at {', '.join(f'{r:.3g}' for r in sorted(roots))} s)")
    return float(roots[0])


def settling_time(t, err, tol, start=0.0):
    time, error = _waveform(t, err=err)
    tol = _number("tol", tol, positive=True)
    start = _number("start", start)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"settling_time: fewer than 2 points after {start:g} s")
    time, error = time[keep], error[keep]

    outside = np.flatnonzero(np.abs(error) > tol)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        raise MeasureError(f"settling_time: |err| = {abs(error[-1]):.3g} is outside {tol:.3g} "
                           f"at the end of the record ({time[-1]:.6g} s)")
    boundary = math.copysign(tol, error[last])
    fraction = (error[last] - boundary) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def peak_overshoot(err, final):
    error = _vector("err", err)
    final = _number("final", final)
    offset = error - final
    moved = np.flatnonzero(offset != 0.0)
    if moved.size == 0:
        return 0.0
    side = math.copysign(1.0, offset[moved[0]])
    return float(max(0.0, np.max(-side * offset)))


# ------------------------------------------------------------------------------
# Start-up of the V-to-I
# ------------------------------------------------------------------------------

def startup_offsets(t, pd, vref_f, fast, level, operating, times):
    """Release of pd, opening of the start-up bypass and vref_f's shortfall at times after the release.

    pd falls through level at the release, and the bypass opens where fast
    first falls through level after it. The shortfall is the operating point
    less vref_f, the vctrl offset that the steering pair sees. times are
    taken from the release and must lie within the record.
    """
    time, drive, reference, bypass = _waveform(t, pd=pd, vref_f=vref_f, fast=fast)
    level = _number("level", level)
    operating = _number("operating", operating)
    moments = np.asarray(times, dtype=float)
    if moments.ndim != 1 or moments.size == 0 or not np.all(np.isfinite(moments)) or np.any(moments < 0.0):
        raise MeasureError("startup: times must be a list of finite times from the release, not negative")
    if drive[0] < level:
        raise MeasureError(f"startup: pd starts low ({drive[0]:.3g} V), so nothing is released")
    falls = _edges(time, drive, level, "fall")
    if falls.size != 1 or np.any(_edges(time, drive, level, "rise")):
        raise MeasureError(f"startup: pd falls {falls.size} times and must fall once, never to rise")
    release = float(falls[0])
    if np.interp(release, time, bypass) < level:
        raise MeasureError("startup: the bypass is already open at the release")
    opened = _edges(time, bypass, level, "fall")
    opened = opened[opened > release]
    if opened.size == 0:
        raise MeasureError(f"startup: the bypass never opens within {(time[-1] - release) * 1e6:.3g} us "
                           f"of the release")
    if release + moments.max() > time[-1]:
        raise MeasureError(f"startup: the record ends {(time[-1] - release) * 1e6:.3g} us after the release, "
                           f"before {moments.max() * 1e6:.3g} us")
    offsets = operating - np.interp(release + moments, time, reference)
    return {"release_s": release, "bypass_open_s": float(opened[0] - release), "offset_v": offsets}


# ------------------------------------------------------------------------------
# CPU time of a deck
# ------------------------------------------------------------------------------

def deck_cpu_seconds(path, ticks=None):
    # ngspice reports only elapsed time, so each deck ends by copying its own
    # /proc stat line, and user plus system time are read from it.
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found, the deck wrote no CPU time")
    text = path.read_text(errors="replace").strip()
    head, _, tail = text.rpartition(")")
    pid, _, name = head.partition(" (")
    fields = tail.split()
    if "\n" in text or not pid.isdigit() or name != "ngspice" or len(fields) < 13:
        raise MeasureError(f"{path}: not the stat line of an ngspice process")
    try:
        count = int(fields[11]) + int(fields[12])
    except ValueError:
        raise MeasureError(f"{path}: unreadable CPU time fields") from None
    if count < 0:
        raise MeasureError(f"{path}: negative CPU time")
    return count / (ticks or os.sysconf("SC_CLK_TCK"))


def bench_cpu_seconds(path):
    # the deck's time and the post script's own so far
    own = os.times()
    return deck_cpu_seconds(path) + own.user + own.system


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

SUPPLY_RAILS = ("vdd", "vcc")
SUPPLY_SIDES = ("up", "down")


def supply_run(path, skip, min_swing):
    """Ring frequency of one stepped-rail run, with the means of vdd, vcc and vctrl after skip.

    The file holds the two ring outputs, vdd, vcc and vctrl, in that order.
    """
    data = read_wrdata(path, ["p", "n", "vdd", "vcc", "vctrl"])
    late = data["t"] >= skip
    if np.count_nonzero(late) < 100:
        raise MeasureError(f"{path}: fewer than 100 points after {skip:g} s")
    diff = data["p"] - data["n"]
    if np.ptp(diff[late]) < min_swing:
        raise MeasureError(f"{path}: no oscillation, differential swing {np.ptp(diff[late]) * 1e3:.1f} mV")
    means = {name: float(np.mean(data[name][late])) for name in ("vdd", "vcc", "vctrl")}
    return frequency(data["t"], diff, 0.0, skip=skip), means


def supply_pushing(runs, rate, vctrl, tolerance, hold):
    """Centred frequency change per volt of each rail (Hz/V), and the mean frequency of the runs.

    runs maps (rail, side) to supply_run's result. Each step is read from the
    rails themselves, and the other rail must hold within 1% of that step and
    vctrl within hold of vctrl. The runs must lie within tolerance of rate.
    """
    result, centre = {}, []
    for rail in SUPPLY_RAILS:
        try:
            (f_up, up), (f_down, down) = runs[rail, "up"], runs[rail, "down"]
        except KeyError:
            raise MeasureError(f"no up and down runs of {rail}") from None
        step = up[rail] - down[rail]
        if not step > 0:
            raise MeasureError(f"{rail} runs: the up run's {rail} is not above the down run's")
        for other in SUPPLY_RAILS:
            if other != rail and abs(up[other] - down[other]) > 0.01 * step:
                raise MeasureError(f"{rail} runs: {other} moved by {(up[other] - down[other]) * 1e3:.2f} mV")
        for means in (up, down):
            if abs(means["vctrl"] - vctrl) > hold:
                raise MeasureError(f"{rail} runs: vctrl at {means['vctrl']:.4f} V, not held at {vctrl:.4f} V")
        result[rail] = (f_up - f_down) / step
        centre += [f_up, f_down]
    middle = float(np.mean(centre))
    if abs(middle / rate - 1) > tolerance:
        raise MeasureError(f"ring at {middle / 1e9:.4f} GHz, more than {tolerance:.0%} from {rate / 1e9:g} GHz")
    return result, middle
