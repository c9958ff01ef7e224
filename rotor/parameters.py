# ==============================================================================
# parameters.py                 Block parameters of one corner from a plant file
# ==============================================================================

import bisect
import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from rotor import constants

PLANTS  = Path(__file__).resolve().parent / "plants"
CORNERS = ("tt", "slow", "fast", "rc_slow", "rc_fast")

CHARGE_FIT_FROM = 15e-12          # offsets below this show the dead zone, above it the gain
SUPPLY_RAILS    = ("vdd", "vcc")

# Drift runs of the model lose lock within about 15 mV of the point where the
# weaker side of the pump falls to this share of the stronger.
REACH_SHARE  = 0.5
REACH_STEP   = 1e-3               # V


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Checked values
# ------------------------------------------------------------------------------

def require(data, key, path, where=""):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{path}: missing key {where}{key}")
    return data[key]


def plain_numbers(value):
    """True for a number or nested lists of numbers, where a string or a truth value is not one."""
    if isinstance(value, np.ndarray):
        return value.dtype.kind in "iuf"
    if isinstance(value, (list, tuple)):
        return all(plain_numbers(item) for item in value)
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, (bool, np.bool_))


def numeric(value, name, path, length=None, positive=False):
    # numpy reads "1.2" as a number, so a quoted value must be refused first
    if not plain_numbers(value):
        raise ParameterError(f"{path}: {name} is not numeric")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{path}: {name} is not numeric") from None
    if array.size == 0:
        raise ParameterError(f"{path}: {name} is empty")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{path}: {name} holds a value that is not finite")
    if length is not None and array.shape[-1] != length:
        raise ParameterError(f"{path}: {name} has {array.shape[-1]} points, expected {length}")
    if positive and np.any(array <= 0):
        raise ParameterError(f"{path}: {name} must be positive")
    return array


def scalar(data, key, path, where="", positive=True):
    value = numeric(require(data, key, path, where), where + key, path, positive=positive)
    if value.ndim != 0:
        raise ParameterError(f"{path}: {where}{key} must be a single number")
    return float(value)


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def reset_pulse(detector):
    """Both pumps' common on-time, the mean over the small-offset cycles."""
    up = np.asarray(detector["up_width_s"])
    down = np.asarray(detector["down_width_s"])
    return float(np.mean(np.minimum(up, down)))


def charge_line(detector, smallest=CHARGE_FIT_FROM):
    """Net pump charge a cycle against the fb offset: the intercept (C) and slope (A)."""
    offset = np.asarray(detector["offset_s"], dtype=float)
    charge = np.asarray(detector["charge_c"], dtype=float)
    chosen = np.abs(offset) >= smallest
    if np.count_nonzero(chosen & (offset > 0)) < 1 or np.count_nonzero(chosen & (offset < 0)) < 1:
        raise ParameterError(f"detector: need offsets of both signs beyond {smallest * 1e12:.0f} ps")
    slope, intercept = np.polyfit(offset[chosen], charge[chosen], 1)
    if slope <= 0:
        raise ParameterError(f"detector: net charge falls as fb lags ({slope:.3g} A)")
    return float(intercept), float(slope)


def pump_gain(detector):
    """Slope (A) of the settled charge against the fb offset over the gain offsets."""
    gain = detector["gain"]
    if not isinstance(gain, dict) or "offset_s" not in gain or "charge_c" not in gain:
        raise ParameterError("detector: gain needs offset_s and charge_c")
    offset = np.asarray(gain["offset_s"], dtype=float)
    charge = np.asarray(gain["charge_c"], dtype=float)
    if offset.shape != charge.shape or offset.ndim != 1:
        raise ParameterError(f"detector: gain has {offset.size} offsets and {charge.size} charges")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(charge))):
        raise ParameterError("detector: gain holds a value that is not finite")
    if np.count_nonzero(offset > 0) < 1 or np.count_nonzero(offset < 0) < 1:
        raise ParameterError("detector: gain needs offsets of both signs")
    slope = float(np.polyfit(offset, charge, 1)[0])
    if slope <= 0:
        raise ParameterError(f"detector: settled charge falls as fb lags ({slope:.3g} A)")
    return slope


def dead_zone(detector, smallest=CHARGE_FIT_FROM):
    """Largest small offset whose charge step from zero offset is under half what the slope gives."""
    _, slope = charge_line(detector, smallest)
    offset = np.asarray(detector["offset_s"], dtype=float)
    charge = np.asarray(detector["charge_c"], dtype=float)
    zero = charge[np.argmin(np.abs(offset))]
    dead = [abs(o) for o, q in zip(offset, charge)
            if 1e-13 < abs(o) < smallest and (q - zero) * np.sign(o) < 0.5 * slope * abs(o)]
    return float(max(dead)) if dead else 0.0


# ------------------------------------------------------------------------------
# Pump trim path
# ------------------------------------------------------------------------------

TRIM_START       = 2        # balanced cycles of the run's start, left out
TRIM_TAIL        = 2        # lags that carry the dumped charge of rep
TRIM_BEFORE_MIN  = 4        # balanced cycles needed before the one-sided ones
TRIM_AFTER_MIN   = 24       # balanced cycles needed after the tail
TRIM_SMOOTHING   = 30.0     # weight of the kernel's second difference
TRIM_FLOOR       = 1e-18    # C, scatter of a balanced cycle's charge at the 50 ps step
TRIM_RESOLVED    = 10       # response over the scatter that counts as measured
TRIM_MISFIT      = 0.1      # largest misfit over the response
TRIM_PASSES      = 4        # rest charge and kernel solved in turn
TRIM_AGREE       = 0.1      # kernel spread over the clocks' drive, against its peak, that ends the kernel
TRIM_LOBE        = 40       # trim lags that hold the path's first lobe, 14 to 26 cycles to its peak
TRIM_REST_SHARE  = 0.35     # largest rest charge over the one-sided cycles' charge beyond it

# The trim path takes the clocks' start as a step of the rest charge and
# of a drive of the clocks' own, which undriven trim runs read as 69 and
# 93 aF a cycle at tt and rc_slow, and 97 and 84 aF with the pump fault at
# tt and fast.
TRIM_CLOCKS        = 85e-18     # C a cycle
TRIM_CLOCKS_SPREAD = 20e-18


def _trim_arrays(section, path):
    if not isinstance(section, dict):
        raise ParameterError(f"{path}: pump_trim must be an object")
    cycles = [numeric(require(section, key, path, "pump_trim."), "pump_trim." + key, path)
              for key in ("edge_s", "offset_s", "charge_c")]
    samples = [numeric(require(section, key, path, "pump_trim."), "pump_trim." + key, path)
               for key in ("sample_s", "rep_offset_v")]
    for group, names in ((cycles, "edge_s, offset_s and charge_c"), (samples, "sample_s and rep_offset_v")):
        if any(array.ndim != 1 or array.size != group[0].size for array in group):
            raise ParameterError(f"{path}: pump_trim {names} must be lists of one length")
    if cycles[0].size < 6 or samples[0].size < 8:
        raise ParameterError(f"{path}: pump_trim holds {cycles[0].size} cycles and {samples[0].size} samples, "
                             f"need at least 6 and 8")
    if np.any(np.diff(cycles[0]) <= 0) or np.any(np.diff(samples[0]) <= 0):
        raise ParameterError(f"{path}: pump_trim edge_s and sample_s must rise")
    return cycles, samples, scalar(section, "period_s", path, "pump_trim.")


def trim_design(charge, drive, rows, lags, carried):
    """Columns of the kernel's lags at each row.

    A carried lag takes the net charge k cycles back less the cycle's own,
    and a trim lag the trim path's drive k cycles back.
    """
    design = np.zeros((rows.size, lags))
    for row, n in enumerate(rows):
        reach = min(n, lags)
        design[row, :reach] = drive[n - 1::-1][:reach]
        design[row, :min(carried, reach)] = charge[n - 1::-1][:min(carried, reach)] - charge[n]
    return design


def trim_kernel(charge, drive, rows, lags, carried, target, weight):
    """Kernel h[1..lags] by least squares, with a penalty on the second difference of the trim lags."""
    design = trim_design(charge, drive, rows, lags, carried)
    steps = np.eye(lags) - np.eye(lags, k=-1)
    curvature = (steps @ steps)[carried + 2:]
    system = np.vstack([design, math.sqrt(weight) * curvature])
    kernel = np.linalg.lstsq(system, np.concatenate([target, np.zeros(curvature.shape[0])]), rcond=None)[0]
    return kernel


def _trim_cycles(section, path):
    """Cycles of a trim run: charges, which are one-sided, and the rest and one-sided charge levels."""
    (edges, offsets, charges), _, period = _trim_arrays(section, path)
    offsets = offsets - np.median(offsets)
    largest = np.max(np.abs(offsets))
    pushed = np.abs(offsets) > 0.5 * largest
    balanced = np.abs(offsets) < 0.1 * largest
    if largest == 0 or np.count_nonzero(pushed) < 2 or np.count_nonzero(pushed | balanced) < edges.size:
        raise ParameterError(f"{path}: pump_trim needs one-sided cycles of one offset and balanced ones")
    first, last = np.flatnonzero(pushed)[[0, -1]]
    if np.count_nonzero(~pushed[first:last + 1]):
        raise ParameterError(f"{path}: pump_trim one-sided cycles must be consecutive")
    if last - first < TRIM_TAIL:
        raise ParameterError(f"{path}: pump_trim needs more than {TRIM_TAIL} one-sided cycles")

    # the first cycles of the run settle from the operating point
    index = np.arange(edges.size)
    before = balanced & (index >= TRIM_START) & (index < first)
    after = balanced & (index > last + TRIM_TAIL)
    if np.count_nonzero(before) < TRIM_BEFORE_MIN or np.count_nonzero(after) < TRIM_AFTER_MIN:
        raise ParameterError(f"{path}: pump_trim holds {np.count_nonzero(before)} balanced cycles before and "
                             f"{np.count_nonzero(after)} after the one-sided ones, need {TRIM_BEFORE_MIN} "
                             f"and {TRIM_AFTER_MIN}")
    rest = float(np.mean(charges[before]))
    one_sided = float(np.mean(charges[first + TRIM_TAIL:last + 1]))
    if np.any((charges[pushed] - rest) * np.sign(offsets[pushed]) <= 0):
        raise ParameterError(f"{path}: pump_trim one-sided charge does not follow the offset's sign")
    return {"charges": charges, "period": period, "pushed": pushed, "balanced": balanced, "before": before,
            "after": after, "first": first, "last": last, "rest": rest, "one_sided": one_sided}


def trim_needs_undriven(section, path="parameters"):
    """True where the rest charge is too large against the one-sided charge for the driven run alone."""
    cycles = _trim_cycles(section, path)
    return abs(cycles["rest"]) > TRIM_REST_SHARE * abs(cycles["one_sided"] - cycles["rest"])


def trim_fit(section, path="parameters"):
    """Share of a cycle's pump charge that the pump's slow paths put into each later cycle, from the trim run.

    The pump is taken as linear in the net charge that it gives out in
    every cycle. The first TRIM_TAIL lags hold the dumped charge of rep,
    which leaves a cycle and returns in the next ones, so the cycle keeps 1
    less their sum. Every lag after them is the trim path. The clocks start
    with the run, so the balanced cycles' rest charge drives the trim path
    as a step from the first cycle on, beside the clocks' own drive, which
    the charges can't tell from the kernel's late lags. The kernel is solved
    with that drive at TRIM_CLOCKS and TRIM_CLOCKS +- TRIM_CLOCKS_SPREAD,
    and it ends at the first lag where the three part by more than
    TRIM_AGREE of the peak over its first TRIM_LOBE trim lags. A run with
    undriven charges, the same deck without the one-sided cycles, has the
    step taken out by their difference, and its kernel keeps every lag.

    The one-sided charge is the mean of the one-sided cycles after the
    first TRIM_TAIL, and the kernel and the rest charge are solved in turn
    by least squares over the balanced cycles after the run's start, with a
    penalty on the trim lags' second difference that keeps them smooth over
    the ten one-sided cycles, whose responses the balanced charges only show
    summed.
    """
    cycles = _trim_cycles(section, path)
    charges, pushed, balanced = cycles["charges"], cycles["pushed"], cycles["balanced"]
    before, after, rest, one_sided = cycles["before"], cycles["after"], cycles["rest"], cycles["one_sided"]
    undriven = None
    if "undriven_charge_c" in section:
        undriven = numeric(section["undriven_charge_c"], "pump_trim.undriven_charge_c", path, length=charges.size)
        if undriven.ndim != 1:
            raise ParameterError(f"{path}: pump_trim.undriven_charge_c must be a list")

        # the undriven run holds the rest charge and the step, so only the drive is left
        charges = charges - undriven
        one_sided = one_sided - float(np.mean(undriven[cycles["first"] + TRIM_TAIL:cycles["last"] + 1]))
        rest = 0.0
    elif abs(rest) > TRIM_REST_SHARE * abs(one_sided - rest):
        # Above this share the step of the clocks' start swamps the response.
        # Synthetic runs leave up to 14% of the kernel's peak at 0.35 and half
        # of it at 0.45.
        raise ParameterError(f"{path}: pump_trim rest charge of {rest * 1e18:.0f} aF is over {TRIM_REST_SHARE} of "
                             f"the one-sided cycles' {(one_sided - rest) * 1e18:.0f} aF beyond it, so the charges "
                             f"resolve no response of the trim path without an undriven run")
    scatter = max(float(np.std(charges[before])), TRIM_FLOOR)
    response = float(np.max(np.abs(charges[after] - rest)))
    if response < TRIM_RESOLVED * scatter:
        raise ParameterError(f"{path}: pump_trim balanced cycles move by {response * 1e18:.1f} aF after the "
                             f"one-sided ones, under {TRIM_RESOLVED} times their scatter of "
                             f"{scatter * 1e18:.1f} aF")

    # Only balanced cycles are fitted, because the one-sided cycles' charge
    # scatters by about 20 aF with the time step. Charges in fC keep the
    # design and the penalty of one scale.
    index = np.arange(charges.size)
    rows = index[balanced & (index >= TRIM_START)]
    lags = int(rows[-1])
    target = charges[rows] * 1e15
    weight = TRIM_SMOOTHING * (one_sided * 1e15) ** 2
    pushed_unit, rest_unit = np.where(pushed, 1.0, 0.0), np.where(pushed, 0.0, 1.0)
    clocks_on = 0.0 if undriven is not None else 1.0

    def solve(clocks):
        level = rest
        for _ in range(TRIM_PASSES if undriven is None else 1):
            charge = np.where(pushed, one_sided, level) * 1e15
            kernel = trim_kernel(charge, charge + rest_unit * clocks * 1e15, rows, lags, TRIM_TAIL,
                                 target - charge[rows], weight)
            if undriven is not None:
                break

            # the rest charge enters linearly once the kernel is known
            pushed_charge = one_sided * 1e15 * pushed_unit
            known = trim_design(pushed_charge, pushed_charge + clocks * 1e15 * rest_unit, rows, lags,
                                TRIM_TAIL) @ kernel
            unit = trim_design(rest_unit, rest_unit, rows, lags, TRIM_TAIL) @ kernel + 1
            level = float(np.dot(unit, target - known) / np.dot(unit, unit)) * 1e-15
        charge = np.where(pushed, one_sided, level) * 1e15
        design = trim_design(charge, charge + rest_unit * clocks * 1e15, rows, lags, TRIM_TAIL)
        return kernel, level, (target - charge[rows] - design @ kernel) * 1e-15

    kernel, rest, misfit = solve(TRIM_CLOCKS * clocks_on)
    spread = float(np.sqrt(np.mean((charges[after] - rest) ** 2)))
    rms = float(np.sqrt(np.mean(misfit ** 2)))
    if rms > TRIM_MISFIT * spread:
        raise ParameterError(f"{path}: pump_trim kernel leaves {rms * 1e18:.1f} aF of misfit against a response "
                             f"of {spread * 1e18:.1f} aF rms")

    # the kernel ends where the clocks' drive moves it by a share of its first lobe's peak
    resolved = lags
    if undriven is None:
        peak = float(np.max(np.abs(kernel[TRIM_TAIL:TRIM_TAIL + TRIM_LOBE])))
        parted = np.max([np.abs(solve(TRIM_CLOCKS + side * TRIM_CLOCKS_SPREAD)[0] - kernel) for side in (-1, 1)],
                        axis=0)
        beyond = np.flatnonzero(parted[TRIM_TAIL:] > TRIM_AGREE * peak)
        resolved = TRIM_TAIL + (int(beyond[0]) if beyond.size else lags - TRIM_TAIL)
    peak_lag = TRIM_TAIL + 1 + int(np.argmax(np.abs(kernel[TRIM_TAIL:resolved]))) if resolved > TRIM_TAIL else 0
    if peak_lag == 0 or peak_lag >= resolved - 1:
        raise ParameterError(f"{path}: pump_trim resolves the kernel to lag {resolved} only, before its peak, "
                             f"so the charges resolve no response of the trim path")
    kernel = kernel[:resolved]
    return {"kernel": kernel, "period_s": cycles["period"], "carried": float(np.sum(kernel[:TRIM_TAIL])),
            "rest_c": cycles["rest"], "one_sided_c": cycles["one_sided"], "misfit_c": rms,
            "gain": float(np.sum(kernel[TRIM_TAIL:])), "peak_lag": peak_lag, "resolved_lags": resolved,
            "record_lags": lags, "undriven": undriven is not None}


def trim_figures(params):
    if params.trim is None:
        raise ParameterError(f"{params.path}: no trim run of the pump")
    trim = params.trim
    return {"trim_gain": trim["gain"], "trim_carried": trim["carried"], "trim_peak_lag": trim["peak_lag"],
            "trim_lags": trim["resolved_lags"], "trim_record_lags": trim["record_lags"],
            "trim_rest_af": trim["rest_c"] * 1e18,
            "trim_misfit_af": trim["misfit_c"] * 1e18}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

class Parameters:
    """Block parameters of one corner, from the model bench's parameters.json."""

    def __init__(self, data, path="parameters"):
        self.data = data
        self.path = str(path)
        p = self.path
        if not isinstance(data, dict):
            raise ParameterError(f"{p}: expected a JSON object")
        self.corner = require(data, "corner", p)
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"{p}: corner must be a name")
        self.vdd = scalar(data, "vdd", p)
        self.temperature = scalar(data, "temp_c", p, positive=False)

        # band curves
        bands = require(data, "bands", p)
        if not isinstance(bands, list) or len(bands) != constants.BANDS:
            raise ParameterError(f"{p}: bands must list {constants.BANDS} curves")
        self.band_vctrl, self.band_frequency, self.band_curves = [], [], []
        for index, band in enumerate(bands):
            if band is None:
                # a loop-bench file measures the loop's own band alone
                self.band_vctrl.append(None)
                self.band_frequency.append(None)
                self.band_curves.append(None)
                continue
            volts = numeric(require(band, "vctrl_v", p, f"bands[{index}]."), f"bands[{index}].vctrl_v", p)
            hertz = numeric(require(band, "frequency_hz", p, f"bands[{index}]."),
                             f"bands[{index}].frequency_hz", p, length=volts.size, positive=True)
            if volts.size < 2 or np.any(np.diff(volts) <= 0):
                raise ParameterError(f"{p}: bands[{index}].vctrl_v must rise through at least 2 points")
            self.band_vctrl.append(volts)
            self.band_frequency.append(hertz)
            self.band_curves.append(BandCurve(volts, hertz, tuning(band, p, f"bands[{index}].")))
        if all(volts is None for volts in self.band_vctrl):
            raise ParameterError(f"{p}: no band curve")

        # pump
        pump = require(data, "pump", p)
        self.pump_vctrl = numeric(require(pump, "vctrl_v", p, "pump."), "pump.vctrl_v", p)
        count = self.pump_vctrl.size
        self.pump_up = numeric(require(pump, "up_a", p, "pump."), "pump.up_a", p, length=count)
        self.pump_down = numeric(require(pump, "down_a", p, "pump."), "pump.down_a", p, length=count)
        self.pump_off = numeric(require(pump, "off_a", p, "pump."), "pump.off_a", p, length=count)
        if self.pump_up.shape != (4, count) or self.pump_down.shape != (4, count):
            raise ParameterError(f"{p}: pump.up_a and pump.down_a need one curve a code bit")
        self.preset_v = scalar(pump, "preset_v", p, "pump.")
        self.preset_ohm = scalar(pump, "preset_ohm", p, "pump.")
        self.pump_noise = scalar(pump, "noise_on_a2_per_hz", p, "pump.")
        self.pump_noise_off = scalar(pump, "noise_off_a2_per_hz", p, "pump.", positive=False)

        # detector
        detector = require(data, "detector", p)
        for key in ("offset_s", "up_width_s", "down_width_s", "charge_c"):
            numeric(require(detector, key, p, "detector."), "detector." + key, p,
                     length=len(detector["offset_s"]))
        self.reset_pulse = reset_pulse(detector)
        if self.reset_pulse <= 0:
            raise ParameterError(f"{p}: detector reset pulse is not positive")
        self.dead_zone = dead_zone(detector)

        # The pulse currents differ from the DC ones, so the DC curves are
        # scaled to the measured charge gain at code 8 and the detector's vout,
        # and the detector gets the skew that leaves the measured static phase
        # error. Files without repeated cycles take the gain from the small
        # offsets, which reads about a sixth low because their signs alternate.
        intercept, slope = charge_line(detector)
        self.static_error = -intercept / slope
        self.pump_gain = pump_gain(detector) if "gain" in detector else slope
        up, down = self._dc_current(8, scalar(detector, "vout_v", p, "detector."))
        self.pump_scale = self.pump_gain / ((up + down) / 2)
        own = (up - down) * self.pump_scale * self.reset_pulse
        self.skew = self.static_error + own / self.pump_gain
        window = require(detector, "window_s", p, "detector.")
        self.window_lag = scalar(window, "lag", p, "detector.window_s.")
        self.window_lead = scalar(window, "lead", p, "detector.window_s.")

        # dividers, filter, V-to-I
        self.divider_delay = scalar(data, "divider_delay_s", p)
        loop_filter = require(data, "filter", p)
        self.r = scalar(loop_filter, "r_ohm", p, "filter.")
        self.c1 = scalar(loop_filter, "c1_f", p, "filter.")
        self.c2 = scalar(loop_filter, "c2_f", p, "filter.")
        # Files of the filter alone have no branch, and files without a
        # trim run have no trim state.
        self.branch_r = self.branch_c = None
        if "branch_r_ohm" in loop_filter or "branch_c_f" in loop_filter:
            self.branch_r = scalar(loop_filter, "branch_r_ohm", p, "filter.")
            self.branch_c = scalar(loop_filter, "branch_c_f", p, "filter.")
        self.trim = trim_fit(data["pump_trim"], p) if "pump_trim" in data else None
        self.v2i_pole = scalar(data, "v2i_pole_hz", p)
        self.noise = data.get("noise")

        # The V-to-I's start-up, as an offset on vctrl from the release of pd.
        # Files of the loop bench have none, and only a power-up run needs it.
        self.startup = None
        if "startup" in data:
            section = require(data, "startup", p)
            times = numeric(require(section, "time_s", p, "startup."), "startup.time_s", p)
            offsets = numeric(require(section, "vctrl_offset_v", p, "startup."), "startup.vctrl_offset_v", p,
                              length=times.size)
            if times.ndim != 1 or offsets.ndim != 1 or times.size < 2 or times[0] != 0 or np.any(np.diff(times) <= 0):
                raise ParameterError(f"{p}: startup.time_s must rise from 0 through at least 2 points")
            self.startup = {"time_s": times, "offset_v": offsets,
                            "bypass_open_s": scalar(section, "bypass_open_s", p, "startup.")}

        # Supply pushing, measured in a band or two at one rate. Files from
        # before it have none, and their ring ignores the rails.
        self.supply = None
        if "supply" in data:
            runs = require(data, "supply", p)
            if not isinstance(runs, list) or not runs:
                raise ParameterError(f"{p}: supply must list at least one band's pushing")
            self.supply = {}
            for index, run in enumerate(runs):
                where = f"supply[{index}]."
                band = scalar(run, "band", p, where, positive=False)
                if band != int(band) or not 0 <= band < constants.BANDS:
                    raise ParameterError(f"{p}: {where}band must be a band number, not {band}")
                self.supply[int(band)] = {
                    "rate_hz": scalar(run, "rate_hz", p, where),
                    "vctrl_v": scalar(run, "vctrl_v", p, where),
                    "vdd": scalar(run, "push_vdd_hz_per_v", p, where, positive=False),
                    "vcc": scalar(run, "push_vcc_hz_per_v", p, where, positive=False),
                }

    # --------------------------------------------------------------------------
    # File access
    # --------------------------------------------------------------------------

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: file not found")
        text = path.read_text(errors="replace")
        if not text.strip():
            raise ParameterError(f"{path}: file is empty")
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: garbled JSON ({error})") from None
        return cls(data, path)

    # --------------------------------------------------------------------------
    # Block curves
    # --------------------------------------------------------------------------

    def curve(self, band):
        if self.band_vctrl[band] is None:
            raise ParameterError(f"{self.path}: band {band} was not measured")
        return self.band_vctrl[band], self.band_frequency[band]

    def frequency(self, band, vctrl):
        self.curve(band)
        return self.band_curves[band].frequency(vctrl)

    def kvco(self, band, vctrl):
        """Slope of the band curve at vctrl (Hz/V)."""
        self.curve(band)
        return self.band_curves[band].slope(vctrl)

    def vctrl_for(self, band, frequency):
        """vctrl at which the band reaches frequency, or None outside its curve."""
        self.curve(band)
        return self.band_curves[band].vctrl_for(frequency)

    def pushing(self, rail, frequency=None, band=None):
        """Ring frequency change per volt of a rail (Hz/V).

        A band without its own figure takes that of the nearest measured
        band, and the figure is scaled to frequency from its measured rate.
        """
        if self.supply is None:
            raise ParameterError(f"{self.path}: no supply section")
        if rail not in SUPPLY_RAILS:
            raise ParameterError(f"rail must be one of {SUPPLY_RAILS}, not {rail!r}")
        measured = sorted(self.supply)
        if band is None:
            if len(measured) != 1:
                raise ParameterError(f"{self.path}: pushing is measured in bands {measured}, name one")
            band = measured[0]
        run = self.supply[min(measured, key=lambda known: (abs(known - band), known))]
        scale = 1.0 if frequency is None else frequency / run["rate_hz"]
        return run[rail] * scale

    def startup_offset(self, elapsed):
        """vctrl offset of the V-to-I elapsed seconds after the release of pd (V), held at its last value."""
        if self.startup is None:
            raise ParameterError(f"{self.path}: no startup section, so the plant has no power-up")
        return float(np.interp(elapsed, self.startup["time_s"], self.startup["offset_v"]))

    def pump_current(self, code, vctrl):
        """Up and down pulse currents of a code at vctrl (A, both positive)."""
        up, down = self._dc_current(code, vctrl)
        return up * self.pump_scale, down * self.pump_scale

    def _dc_current(self, code, vctrl):
        weights = np.array(bits(code), dtype=float)
        up = float(weights @ np.array([np.interp(vctrl, self.pump_vctrl, curve) for curve in self.pump_up]))
        down = float(weights @ np.array([np.interp(vctrl, self.pump_vctrl, curve) for curve in self.pump_down]))
        return up, down

    def pump_reach(self, code, share=REACH_SHARE):
        """Lowest and highest vctrl about the preset at which each side of the pump holds share of the other."""
        volts = np.arange(self.pump_vctrl[0], self.pump_vctrl[-1] + REACH_STEP / 2, REACH_STEP)
        currents = np.array([self._dc_current(code, v) for v in volts])
        up, down = currents[:, 0], currents[:, 1]
        held = (up > 0) & (down > 0) & (up >= share * down) & (down >= share * up)
        start = int(np.argmin(np.abs(volts - self.preset_v)))
        if not held[start]:
            raise ParameterError(f"{self.path}: pump code {code} is unbalanced at the preset")
        low = start
        while low > 0 and held[low - 1]:
            low -= 1
        high = start
        while high < volts.size - 1 and held[high + 1]:
            high += 1
        return float(volts[low]), float(volts[high])

    def pump_leakage(self, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl, self.pump_off))

    def pump_edge_jitter(self, code, vctrl):
        """T_ref/K_P times sqrt(var(i_out)/2), var(i_out) the cycle mean's variance."""
        up, down = self.pump_current(code, vctrl)
        gain = (up + down) / 2
        # in lock both pumps are on together for the reset pulse alone
        on = self.reset_pulse
        variance = (self.pump_noise * on + self.pump_noise_off * (constants.T_REF - on)) / (2 * constants.T_REF ** 2)
        return constants.T_REF / gain * math.sqrt(variance / 2)


def plant_file(corner):
    """Path of the plant file of a corner, as installed with the package."""
    if corner not in CORNERS:
        raise ParameterError(f"corner must be one of {', '.join(CORNERS)}, not {corner!r}")
    return PLANTS / f"plant_{corner}.json"


def load_plant(plant):
    """Block parameters from a corner's name, a plant file's path, or Parameters already read."""
    if isinstance(plant, Parameters):
        return plant
    if isinstance(plant, str) and plant in CORNERS:
        return Parameters.load(plant_file(plant))
    if isinstance(plant, (str, os.PathLike)):
        if not Path(plant).exists() and Path(plant).suffix == "":
            raise ParameterError(f"plant {str(plant)!r} is neither a corner ({', '.join(CORNERS)}) nor a file")
        return Parameters.load(plant)
    raise ParameterError(f"plant must be a corner ({', '.join(CORNERS)}) or a plant file's path, "
                         f"not {type(plant).__name__}")


# ------------------------------------------------------------------------------
# Band curves
# ------------------------------------------------------------------------------

def tuning(band, path, where):
    """The split table of a band curve, or None for a curve without one."""
    if "tuning_vctrl_v" not in band and "tuning_split_v" not in band:
        return None
    volts = numeric(require(band, "tuning_vctrl_v", path, where), where + "tuning_vctrl_v", path)
    split = numeric(require(band, "tuning_split_v", path, where), where + "tuning_split_v", path, length=volts.size)
    if volts.ndim != 1 or volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise ParameterError(f"{path}: {where}tuning_vctrl_v must rise through at least 3 points")
    if np.any(np.diff(split) <= 0):
        raise ParameterError(f"{path}: {where}tuning_split_v does not rise with vctrl")
    return volts, split


class BandCurve:
    """Frequency of one band against vctrl, through its measured points.

    The curve is a natural spline in the V-to-I's output split where the band
    carries its split table, and in vctrl otherwise. The split takes up the
    bend of the V-to-I near 0.8 of vdd, which a spline in vctrl through points
    0.3 V apart spreads into the lock region as a slope several percent high.
    Beyond the end points the frequency is held flat.
    """

    def __init__(self, volts, hertz, table=None):
        self.volts = np.asarray(volts, dtype=float)
        self.hertz = np.asarray(hertz, dtype=float)
        self.table = None
        knots = self.volts
        if table is not None:
            volts, split = np.asarray(table[0], dtype=float), np.asarray(table[1], dtype=float)
            self.table = Spline(volts, split)
            knots = np.array([self.split(volt)[0] for volt in self.volts])
            if np.any(np.diff(knots) <= 0):
                raise ParameterError("band curve: the split does not rise through the curve's points")
        self.curve = Spline(knots, self.hertz)
        self.low, self.high = float(self.volts[0]), float(self.volts[-1])

    def split(self, vctrl):
        """Split and its slope against vctrl; vctrl itself without a table."""
        if self.table is None:
            return vctrl, 1.0
        return self.table(vctrl)

    def frequency(self, vctrl):
        if vctrl <= self.low:
            return float(self.hertz[0])
        if vctrl >= self.high:
            return float(self.hertz[-1])
        return self.curve(self.split(vctrl)[0])[0]

    def slope(self, vctrl):
        if vctrl <= self.low or vctrl >= self.high:
            return 0.0
        split, gain = self.split(vctrl)
        return self.curve(split)[1] * gain

    def vctrl_for(self, frequency):
        """vctrl of the first rising crossing of frequency, or None where the curve has none.

        The dense thirteen-point curve of the loop bench can ripple where the
        V-to-I's split flattens near vdd, far above any lock point, so only
        the step that holds the crossing must rise.
        """
        grid = np.linspace(self.low, self.high, 200)
        values = np.array([self.frequency(volt) for volt in grid])
        rising = np.flatnonzero((values[:-1] <= frequency) & (frequency <= values[1:]) & (values[1:] > values[:-1]))
        if rising.size == 0:
            return None
        low, high = grid[rising[0]], grid[rising[0] + 1]
        return brentq(lambda volt: self.frequency(volt) - frequency, low, high, xtol=1e-15)


class Spline:
    """Natural cubic spline with its slope, held flat beyond its end points.

    scipy builds the pieces, and they are evaluated here on plain floats,
    because the plant reads its band curves at every step and
    CubicSpline's own call costs more than the rest of the step.
    """

    def __init__(self, x, y):
        pieces = CubicSpline(x, y, bc_type="natural").c
        self.x, self.y = [float(v) for v in x], [float(v) for v in y]
        self.pieces = [tuple(float(c) for c in column) for column in pieces.T]

    def __call__(self, at):
        x = self.x
        if at <= x[0]:
            return self.y[0], 0.0
        if at >= x[-1]:
            return self.y[-1], 0.0
        i = min(bisect.bisect_left(x, at) - 1, len(x) - 2)
        a, b, c, d = self.pieces[i]
        t = at - x[i]
        return ((a * t + b) * t + c) * t + d, (3 * a * t + 2 * b) * t + c


def bits(value, count=4):
    return [(value >> index) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Block figures from small-signal runs
# ------------------------------------------------------------------------------

def fit_filter(frequency, admittance):
    """R, C1 and C2 from the filter admittance at its lowest and highest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 2 or not np.all(np.isfinite(admittance)):
        raise ParameterError("filter admittance: need at least 2 finite points")
    low, high = np.argmin(frequency), np.argmax(frequency)
    w_low, w_high = 2 * np.pi * frequency[low], 2 * np.pi * frequency[high]
    y_low, y_high = admittance[low], admittance[high]
    r = 1 / y_high.real
    c2 = y_high.imag / w_high
    c1 = y_low.imag / w_low - c2
    for _ in range(20):
        c2 = (y_high.imag - (1 / (r + 1 / (1j * w_high * c1))).imag) / w_high
        r = (1 / (y_high - 1j * w_high * c2)).real
        c1 = (1 / (1j * w_low * (1 / (y_low - 1j * w_low * c2) - r))).real
    if min(r, c1, c2) <= 0:
        raise ParameterError(f"filter admittance does not fit R, C1, C2 ({r:.3g}, {c1:.3g}, {c2:.3g})")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}


FILTER_FIT_LIMIT = 0.05          # largest misfit of the loaded filter, relative to its admittance


def loaded_admittance(fit, frequency):
    """Admittance of C2, R with C1, and the pump's RC branch, at frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (s * fit["c2_f"] + s * fit["c1_f"] / (1 + s * fit["r_ohm"] * fit["c1_f"])
            + s * fit["branch_c_f"] / (1 + s * fit["branch_r_ohm"] * fit["branch_c_f"]))


def fit_loaded_filter(frequency, loaded, alone):
    """R, C1, C2 and the pump's series RC branch from the admittance at out with and without the pump.

    R and C1 come from the filter alone. The pump's own share, the
    difference of the two, is fitted as a capacitance added to C2 and a
    series RC, whose time constant is searched on a log grid. The misfit is
    taken against the loaded admittance.
    """
    frequency = np.asarray(frequency, dtype=float)
    loaded, alone = np.asarray(loaded, dtype=complex), np.asarray(alone, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 or loaded.shape != frequency.shape or alone.shape != frequency.shape:
        raise ParameterError(f"filter admittance: {frequency.size} frequencies against {loaded.size} and "
                             f"{alone.size} values, need at least 8 matching points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loaded)) and np.all(np.isfinite(alone))) \
            or np.any(frequency <= 0):
        raise ParameterError("filter admittance: a point is not finite or its frequency is not positive")
    fit = fit_filter(frequency, alone)
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(loaded)
    target = (loaded - alone) * weight
    best = None
    for tau in np.exp(np.linspace(math.log(0.1 / frequency.max()), math.log(1 / frequency.min()), 400)):
        columns = np.column_stack([s, s / (1 + s * tau)]) * weight[:, None]
        rows = np.vstack([columns.real, columns.imag])
        caps = np.linalg.lstsq(rows, np.concatenate([target.real, target.imag]), rcond=None)[0]
        if np.any(caps <= 0):
            continue
        residual = float(np.sum(np.abs(columns @ caps - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, caps)
    if best is None:
        raise ParameterError("filter admittance: the pump's share does not fit a capacitance and a series RC")
    _, tau, (direct, branch) = best
    fit = {**fit, "c2_f": fit["c2_f"] + float(direct), "branch_r_ohm": float(tau / branch),
           "branch_c_f": float(branch)}
    misfit = float(np.max(np.abs(loaded_admittance(fit, frequency) / loaded - 1)))
    if misfit > FILTER_FIT_LIMIT:
        raise ParameterError(f"filter admittance: the fit leaves {100 * misfit:.1f}% of misfit, "
                             f"over {100 * FILTER_FIT_LIMIT:.0f}%")
    return {**fit, "misfit": misfit}


def lag_pole(frequency, response, at):
    """Single pole that gives a complex response's phase lag at one frequency, against its first point.

    The loop only sees a pole this far out as a lag, and a feedthrough zero
    can keep the magnitude from ever falling by 3 dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.shape != response.shape or not np.all(np.isfinite(frequency)) \
            or not np.all(np.isfinite(response)) or np.any(np.diff(frequency) <= 0) or response[0] == 0:
        raise ParameterError("pole: need at least 3 finite points on a rising frequency axis")
    if not frequency[0] < at <= frequency[-1]:
        raise ParameterError(f"pole: {at:.3g} Hz lies outside the sweep")
    phase = np.unwrap(np.angle(response / response[0]))
    lag = -float(np.interp(math.log(at), np.log(frequency), phase))

    # the first point already lags a little, so the pole is solved between the two
    start = frequency[0]

    def between(pole):
        return math.atan(at / pole) - math.atan(start / pole) - lag

    low = math.sqrt(at * start)
    if not 0 < lag < between(low) + lag:
        raise ParameterError(f"pole: a phase lag of {math.degrees(lag):.2f} deg at {at:.3g} Hz is no single pole")
    try:
        return math.exp(brentq(lambda u: between(math.exp(u)), math.log(low), math.log(1e6 * at), xtol=1e-13))
    except ValueError:
        raise ParameterError(f"pole: a phase lag of {math.degrees(lag):.2g} deg at {at:.3g} Hz is below "
                             f"what a pole under {1e6 * at:.3g} Hz gives") from None
