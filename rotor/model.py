# ==============================================================================
# model.py                       Edge-by-edge loop model and its linear loop
# ==============================================================================

import bisect
import json
import math
from pathlib import Path

import numpy as np

from rotor import constants

CHARGE_FIT_FROM = 15e-12          # offsets below this show the dead zone, above it the gain
SUPPLY_RAILS    = ("vdd", "vcc")

# Drift runs of the model lose lock within about 15 mV of the point where the
# weaker side of the pump falls to this share of the stronger.
REACH_SHARE  = 0.5
REACH_STEP   = 1e-3               # V


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Matrix exponential
# ------------------------------------------------------------------------------

def expm(matrix):
    """exp(matrix) by scaling and squaring with a degree-13 Pade approximant."""
    b = (64764752532480000.0, 32382376266240000.0, 7771770303897600.0, 1187353796428800.0,
         129060195264000.0, 10559470521600.0, 670442572800.0, 33522128640.0, 1323241920.0,
         40840800.0, 960960.0, 16380.0, 182.0, 1.0)
    norm = np.linalg.norm(matrix, 1)
    scale = max(0, int(math.ceil(math.log2(norm / 5.37)))) if norm > 5.37 else 0
    a = matrix / (2.0 ** scale)
    identity = np.eye(a.shape[0])
    a2 = a @ a
    a4 = a2 @ a2
    a6 = a4 @ a2
    u = a @ (a6 @ (b[13] * a6 + b[11] * a4 + b[9] * a2) + b[7] * a6 + b[5] * a4 + b[3] * a2 + b[1] * identity)
    v = a6 @ (b[12] * a6 + b[10] * a4 + b[8] * a2) + b[6] * a6 + b[4] * a4 + b[2] * a2 + b[0] * identity
    result = np.linalg.solve(v - u, v + u)
    for _ in range(scale):
        result = result @ result
    return result


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _require(data, key, path, where=""):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{path}: missing key {where}{key}")
    return data[key]


def _numbers(value, name, path, length=None, positive=False):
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


def _scalar(data, key, path, where="", positive=True):
    value = _numbers(_require(data, key, path, where), where + key, path, positive=positive)
    if value.ndim != 0:
        raise ParameterError(f"{path}: {where}{key} must be a single number")
    return float(value)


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
    cycles = [_numbers(_require(section, key, path, "pump_trim."), "pump_trim." + key, path)
              for key in ("edge_s", "offset_s", "charge_c")]
    samples = [_numbers(_require(section, key, path, "pump_trim."), "pump_trim." + key, path)
               for key in ("sample_s", "rep_offset_v")]
    for group, names in ((cycles, "edge_s, offset_s and charge_c"), (samples, "sample_s and rep_offset_v")):
        if any(array.ndim != 1 or array.size != group[0].size for array in group):
            raise ParameterError(f"{path}: pump_trim {names} must be lists of one length")
    if cycles[0].size < 6 or samples[0].size < 8:
        raise ParameterError(f"{path}: pump_trim holds {cycles[0].size} cycles and {samples[0].size} samples, "
                             f"need at least 6 and 8")
    if np.any(np.diff(cycles[0]) <= 0) or np.any(np.diff(samples[0]) <= 0):
        raise ParameterError(f"{path}: pump_trim edge_s and sample_s must rise")
    return cycles, samples, _scalar(section, "period_s", path, "pump_trim.")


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
        undriven = _numbers(section["undriven_charge_c"], "pump_trim.undriven_charge_c", path, length=charges.size)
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


class Parameters:
    """Block parameters of one corner, from the model bench's parameters.json."""

    def __init__(self, data, path="parameters"):
        self.data = data
        self.path = str(path)
        p = self.path
        if not isinstance(data, dict):
            raise ParameterError(f"{p}: expected a JSON object")
        self.corner = str(_require(data, "corner", p))
        self.vdd = _scalar(data, "vdd", p)
        self.temperature = _scalar(data, "temp_c", p, positive=False)

        # band curves
        bands = _require(data, "bands", p)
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
            volts = _numbers(_require(band, "vctrl_v", p, f"bands[{index}]."), f"bands[{index}].vctrl_v", p)
            hertz = _numbers(_require(band, "frequency_hz", p, f"bands[{index}]."),
                             f"bands[{index}].frequency_hz", p, length=volts.size, positive=True)
            if volts.size < 2 or np.any(np.diff(volts) <= 0):
                raise ParameterError(f"{p}: bands[{index}].vctrl_v must rise through at least 2 points")
            self.band_vctrl.append(volts)
            self.band_frequency.append(hertz)
            self.band_curves.append(BandCurve(volts, hertz, tuning(band, p, f"bands[{index}].")))
        if all(volts is None for volts in self.band_vctrl):
            raise ParameterError(f"{p}: no band curve")

        # pump
        pump = _require(data, "pump", p)
        self.pump_vctrl = _numbers(_require(pump, "vctrl_v", p, "pump."), "pump.vctrl_v", p)
        count = self.pump_vctrl.size
        self.pump_up = _numbers(_require(pump, "up_a", p, "pump."), "pump.up_a", p, length=count)
        self.pump_down = _numbers(_require(pump, "down_a", p, "pump."), "pump.down_a", p, length=count)
        self.pump_off = _numbers(_require(pump, "off_a", p, "pump."), "pump.off_a", p, length=count)
        if self.pump_up.shape != (4, count) or self.pump_down.shape != (4, count):
            raise ParameterError(f"{p}: pump.up_a and pump.down_a need one curve a code bit")
        self.preset_v = _scalar(pump, "preset_v", p, "pump.")
        self.preset_ohm = _scalar(pump, "preset_ohm", p, "pump.")
        self.pump_noise = _scalar(pump, "noise_on_a2_per_hz", p, "pump.")
        self.pump_noise_off = _scalar(pump, "noise_off_a2_per_hz", p, "pump.", positive=False)

        # detector
        detector = _require(data, "detector", p)
        for key in ("offset_s", "up_width_s", "down_width_s", "charge_c"):
            _numbers(_require(detector, key, p, "detector."), "detector." + key, p,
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
        up, down = self._dc_current(8, _scalar(detector, "vout_v", p, "detector."))
        self.pump_scale = self.pump_gain / ((up + down) / 2)
        own = (up - down) * self.pump_scale * self.reset_pulse
        self.skew = self.static_error + own / self.pump_gain
        window = _require(detector, "window_s", p, "detector.")
        self.window_lag = _scalar(window, "lag", p, "detector.window_s.")
        self.window_lead = _scalar(window, "lead", p, "detector.window_s.")

        # dividers, filter, V-to-I
        self.divider_delay = _scalar(data, "divider_delay_s", p)
        loop_filter = _require(data, "filter", p)
        self.r = _scalar(loop_filter, "r_ohm", p, "filter.")
        self.c1 = _scalar(loop_filter, "c1_f", p, "filter.")
        self.c2 = _scalar(loop_filter, "c2_f", p, "filter.")
        # Files of the filter alone have no branch, and files without a
        # trim run have no trim state.
        self.branch_r = self.branch_c = None
        if "branch_r_ohm" in loop_filter or "branch_c_f" in loop_filter:
            self.branch_r = _scalar(loop_filter, "branch_r_ohm", p, "filter.")
            self.branch_c = _scalar(loop_filter, "branch_c_f", p, "filter.")
        self.trim = trim_fit(data["pump_trim"], p) if "pump_trim" in data else None
        self.v2i_pole = _scalar(data, "v2i_pole_hz", p)
        self.noise = data.get("noise")

        # Supply pushing, measured in a band or two at one rate. Files from
        # before it have none, and their ring ignores the rails.
        self.supply = None
        if "supply" in data:
            runs = _require(data, "supply", p)
            if not isinstance(runs, list) or not runs:
                raise ParameterError(f"{p}: supply must list at least one band's pushing")
            self.supply = {}
            for index, run in enumerate(runs):
                where = f"supply[{index}]."
                band = _scalar(run, "band", p, where, positive=False)
                if band != int(band) or not 0 <= band < constants.BANDS:
                    raise ParameterError(f"{p}: {where}band must be a band number, not {band}")
                self.supply[int(band)] = {
                    "rate_hz": _scalar(run, "rate_hz", p, where),
                    "vctrl_v": _scalar(run, "vctrl_v", p, where),
                    "vdd": _scalar(run, "push_vdd_hz_per_v", p, where, positive=False),
                    "vcc": _scalar(run, "push_vcc_hz_per_v", p, where, positive=False),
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

    def save(self, path):
        Path(path).write_text(json.dumps(self.data, indent=1) + "\n")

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


def spline_moments(x, y):
    """Second derivatives of the natural cubic spline through (x, y)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    count = x.size
    moments = np.zeros(count)
    if count < 3:
        return moments
    h = np.diff(x)
    matrix = np.zeros((count - 2, count - 2))
    right = np.zeros(count - 2)
    for i in range(1, count - 1):
        row = i - 1
        matrix[row, row] = 2 * (h[i - 1] + h[i])
        if row > 0:
            matrix[row, row - 1] = h[i - 1]
        if row < count - 3:
            matrix[row, row + 1] = h[i]
        right[row] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    moments[1:-1] = np.linalg.solve(matrix, right)
    return moments


def spline(x, y, moments, at):
    """Value and slope of the spline at a point, held flat beyond the ends."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if at <= x[0]:
        return y[0], 0.0
    if at >= x[-1]:
        return y[-1], 0.0
    i = min(int(np.searchsorted(x, at)) - 1, x.size - 2)
    h = x[i + 1] - x[i]
    a, b = (x[i + 1] - at) / h, (at - x[i]) / h
    value = (a * y[i] + b * y[i + 1] + ((a ** 3 - a) * moments[i] + (b ** 3 - b) * moments[i + 1]) * h ** 2 / 6)
    slope = ((y[i + 1] - y[i]) / h - (3 * a ** 2 - 1) * h * moments[i] / 6 + (3 * b ** 2 - 1) * h * moments[i + 1] / 6)
    return value, slope


# ------------------------------------------------------------------------------
# Band curves
# ------------------------------------------------------------------------------

def tuning(band, path, where):
    """The split table of a band curve, or None for a curve without one."""
    if "tuning_vctrl_v" not in band and "tuning_split_v" not in band:
        return None
    volts = _numbers(_require(band, "tuning_vctrl_v", path, where), where + "tuning_vctrl_v", path)
    split = _numbers(_require(band, "tuning_split_v", path, where), where + "tuning_split_v", path, length=volts.size)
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
            self.table = _Spline(volts, split)
            knots = np.array([self.split(volt)[0] for volt in self.volts])
            if np.any(np.diff(knots) <= 0):
                raise ParameterError("band curve: the split does not rise through the curve's points")
        self.curve = _Spline(knots, self.hertz)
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
        """vctrl of the first rising crossing of frequency, by bisection, or None where the curve has none.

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
        for _ in range(50):
            middle = (low + high) / 2
            if self.frequency(middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class _Spline:
    """spline() on plain floats, for the plant's many calls."""

    def __init__(self, x, y):
        self.x, self.y = [float(v) for v in x], [float(v) for v in y]
        self.moments = [float(v) for v in spline_moments(x, y)]

    def __call__(self, at):
        x, y, m = self.x, self.y, self.moments
        if at <= x[0]:
            return y[0], 0.0
        if at >= x[-1]:
            return y[-1], 0.0
        i = min(bisect.bisect_left(x, at) - 1, len(x) - 2)
        h = x[i + 1] - x[i]
        a, b = (x[i + 1] - at) / h, (at - x[i]) / h
        value = a * y[i] + b * y[i + 1] + ((a ** 3 - a) * m[i] + (b ** 3 - b) * m[i + 1]) * h ** 2 / 6
        slope = (y[i + 1] - y[i]) / h - (3 * a ** 2 - 1) * h * m[i] / 6 + (3 * b ** 2 - 1) * h * m[i + 1] / 6
        return value, slope


def bits(value, count=4):
    return [(value >> index) & 1 for index in range(count)]


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Detector, pump, filter, V-to-I, ring and dividers, advanced edge to edge.

    Continuous state is [v2, v1, x, phase, 1, vb, q]: the C2 node (vctrl),
    the C1 node, vctrl after the V-to-I pole, the ring phase in cycles, the
    node of the pump's RC branch on out, and the pulse charge of the current
    trim cycle. Between events the pump current is fixed and the state moves
    by a matrix exponential. The ring frequency is linearised about x at the
    start of each interval, which stays within a few mV.

    The trim cycles run from half a period after one reference edge to half
    a period after the next, as the trim run reads them. At the end of each
    the trim path's current for the next is set from the measured kernel and
    the pulse charge of the cycles so far, and held over that cycle.
    """

    def __init__(self, params, seed=1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.enabled = True
        self.modulus = 28
        self.band = 8
        self.pump_code = 8
        self.preset = True
        self.hold = True
        self.frequency_scale = 1.0
        self.forced_ratio = None
        self.stalled = False
        self.time = 0.0
        self.state = np.array([0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0])
        self.trim_enabled = params.trim is not None
        self.trim_charges = []            # pulse charge of each trim cycle, latest first
        self.trim_current = 0.0
        self.trim_ends = []
        self.local_gain = None
        self.next_target = None
        self.fb_count = 0
        self.up = False
        self.down = False
        self.up_pending = None
        self.down_pending = None
        self.reset_at = None
        self.last_ref = None
        self.last_fb = None
        self.pending_fb = []
        self.detector_refs = []
        self.samples = []
        self.lag_sample = False
        self.lead_sample = False
        self.in_window = False
        self.phase_error = 0.0
        self.edge_noise = True
        self.edge_jitter = 0.0
        # rails away from the corner's own (V), set between calls to advance
        self.vdd_offset = 0.0
        self.vcc_offset = 0.0

    # --------------------------------------------------------------------------
    # Observed values
    # --------------------------------------------------------------------------

    @property
    def vctrl(self):
        return float(self.state[0])

    @vctrl.setter
    def vctrl(self, value):
        self.state[0] = self.state[1] = self.state[2] = self.state[5] = value
        self.state[6] = 0.0
        self.trim_charges = []
        self.trim_current = 0.0

    def hold_gain(self, vctrl, frequency, kvco):
        """Ring on a straight line through (vctrl, frequency) with slope kvco, in place of the band curve."""
        self.local_gain = (float(vctrl), float(frequency), float(kvco))

    def ring_frequency(self, x=None):
        p = self.params
        if self.forced_ratio is not None:
            return self.forced_ratio * self.modulus * constants.F_REF
        x = self.state[2] if x is None else x
        if self.local_gain is not None:
            vctrl, frequency, kvco = self.local_gain
            free = frequency + kvco * (x - vctrl)
        else:
            free = p.frequency(self.band, x)
        return self.frequency_scale * (free + self.supply_shift(free))

    def supply_shift(self, frequency):
        """Frequency moved by the rail offsets through the measured pushing."""
        if not (self.vdd_offset or self.vcc_offset):
            return 0.0
        return (self.params.pushing("vdd", frequency, self.band) * self.vdd_offset
                + self.params.pushing("vcc", frequency, self.band) * self.vcc_offset)

    def ring_gain(self, x):
        if self.local_gain is not None:
            return self.frequency_scale * self.local_gain[2]
        return self.frequency_scale * self.params.kvco(self.band, x)

    # --------------------------------------------------------------------------
    # Continuous part
    # --------------------------------------------------------------------------

    def _matrix(self):
        p = self.params
        v2 = self.state[0]
        tau = 1 / (2 * math.pi * p.v2i_pole)
        m = np.zeros((7, 7))
        m[0, 0], m[0, 1] = -1 / (p.r * p.c2), 1 / (p.r * p.c2)
        m[1, 0], m[1, 1] = 1 / (p.r * p.c1), -1 / (p.r * p.c1)
        m[2, 0], m[2, 2] = 1 / tau, -1 / tau

        # pump's branch on out
        if p.branch_r is not None:
            m[0, 0] -= 1 / (p.branch_r * p.c2)
            m[0, 5] = 1 / (p.branch_r * p.c2)
            m[5, 0], m[5, 5] = 1 / (p.branch_r * p.branch_c), -1 / (p.branch_r * p.branch_c)

        # pump current, fixed over the interval
        pulses = 0.0
        if self.preset:
            m[0, 0] -= 1 / (p.preset_ohm * p.c2)
            m[0, 4] = p.preset_v / (p.preset_ohm * p.c2)
        else:
            current = p.pump_leakage(v2)
            if not self.hold:
                up, down = p.pump_current(self.pump_code, v2)
                pulses = up * self.up - down * self.down
                current += pulses
            if self.trim_enabled:
                current += self.trim_current - p.trim["carried"] * pulses
            m[0, 4] = current / p.c2
        m[6, 4] = pulses

        # ring phase, linearised about x
        if self.enabled:
            x0 = self.state[2]
            if self.forced_ratio is not None:
                m[3, 4] = self.ring_frequency()
            else:
                slope = self.ring_gain(x0)
                m[3, 2] = slope
                m[3, 4] = self.ring_frequency(x0) - slope * x0
        return m

    def _step(self, span):
        if span <= 0:
            return
        self.state = expm(self._matrix() * span) @ self.state
        self.state[4] = 1.0
        volts = self.params.curve(self.band)[0] if self.forced_ratio is None else (0.0, self.params.vdd)
        low, high = volts[0], volts[-1]
        self.state[:3] = np.clip(self.state[:3], min(0.0, low), max(self.params.vdd, high))
        self.time += span

    def _run_until(self, t_stop):
        """Advance the continuous state to t_stop, stopping at ring edges of the divider."""
        while self.time < t_stop:
            if not self.enabled:
                self._step(t_stop - self.time)
                return
            if self.next_target is None:
                self.next_target = math.floor(self.state[3]) + self.modulus
            saved_state, saved_time = self.state.copy(), self.time
            self._step(t_stop - self.time)
            if self.state[3] < self.next_target:
                return
            # solve for the ring edge that completes the count
            low, high = 0.0, t_stop - saved_time
            frequency = self.ring_frequency()
            guess = saved_time + (self.next_target - saved_state[3]) / frequency
            for _ in range(40):
                middle = min(max(guess - saved_time, low), high)
                self.state, self.time = saved_state.copy(), saved_time
                self._step(middle)
                error = self.state[3] - self.next_target
                if abs(error) < 1e-7:
                    break
                if error > 0:
                    high = middle
                else:
                    low = middle
                guess = saved_time + middle - error / self.ring_frequency()
                if not low < guess - saved_time < high:
                    guess = saved_time + (low + high) / 2
            self.next_target += self.modulus
            if not self.stalled:
                self.pending_fb.append(self.time + self.params.divider_delay)
            return

    # --------------------------------------------------------------------------
    # Detector events
    # --------------------------------------------------------------------------

    def _reference_edge(self, t):
        self.last_ref = t
        if self.trim_enabled:
            self.trim_ends.append(t + constants.T_REF / 2)
        if self.last_fb is not None and 0 <= t - self.last_fb < constants.T_REF / 2:
            self.phase_error = self.last_fb - t
        self.samples.append(("lag", t + self.params.window_lag))

    def _feedback_edge(self, t):
        self.last_fb = t
        self.fb_count += 1
        self.samples.append(("lead", t + self.params.window_lead))
        if self.last_ref is not None and 0 <= t - self.last_ref < constants.T_REF / 2:
            self.phase_error = t - self.last_ref
        if self.hold:
            return
        self._rise("down", t)

    def _rise(self, side, t):
        """A flip-flop sets; the pump follows after the dead zone unless the other side sets first."""
        other_set = self.down if side == "up" else self.up
        other_pending = self.down_pending if side == "up" else self.up_pending
        if other_pending is not None and other_pending > t:
            # both edges inside the dead zone: the two pumps start together
            self.up_pending = self.down_pending = None
            self.up = self.down = True
            self.reset_at = t + self.params.reset_pulse
            return
        if other_set:
            setattr(self, side, True)
            self.reset_at = t + self.params.reset_pulse
            return
        if self.params.dead_zone > 0:
            setattr(self, f"{side}_pending", t + self.params.dead_zone)
        else:
            setattr(self, side, True)

    def _reset(self):
        self.up = self.down = False
        self.up_pending = self.down_pending = None
        self.reset_at = None

    def _trim_cycle_end(self):
        """Close a trim cycle and set the trim current of the next from the kernel."""
        kernel = self.params.trim["kernel"]
        self.trim_charges.insert(0, float(self.state[6]))
        del self.trim_charges[kernel.size:]
        self.state[6] = 0.0
        count = len(self.trim_charges)
        self.trim_current = float(kernel[:count] @ np.array(self.trim_charges)) / self.params.trim["period_s"]

    def _sample(self, kind, t):
        half = constants.T_REF / 2
        if kind == "lag":
            self.lag_sample = self.last_fb is not None and t - half < self.last_fb <= t
        else:
            self.lead_sample = self.last_ref is not None and t - half < self.last_ref <= t
        self.in_window = self.lag_sample and self.lead_sample

    # --------------------------------------------------------------------------
    # Public step
    # --------------------------------------------------------------------------

    def advance(self, t_end, ref_edges=()):
        """Run to t_end; return the fb_div4 rising edges in (time, t_end]."""
        if self.hold:
            self._reset()
            self.detector_refs = []
        if not self.enabled:
            self.next_target = None
            self.pending_fb = []
        self.edge_jitter = 0.0
        if self.edge_noise and not self.hold:
            self.edge_jitter = self.params.pump_edge_jitter(self.pump_code, self.vctrl)
        references = sorted(float(edge) for edge in ref_edges if self.time < edge <= t_end)

        # The detector sees each reference edge shifted by the skew, which can
        # be negative, so its events are placed before the run starts.
        if not self.hold:
            for edge in references:
                jitter = self.random.normal(0.0, self.edge_jitter) if self.edge_jitter else 0.0
                self.detector_refs.append(max(edge + self.params.skew + jitter, self.time))
            self.detector_refs.sort()
        div4 = []
        while True:
            candidates = [t_end]
            if references:
                candidates.append(references[0])
            if self.detector_refs:
                candidates.append(self.detector_refs[0])
            if self.pending_fb:
                candidates.append(self.pending_fb[0])
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            for pending in (self.up_pending, self.down_pending):
                if pending is not None:
                    candidates.append(pending)
            if self.samples:
                candidates.append(min(t for _, t in self.samples))
            if self.trim_ends:
                candidates.append(self.trim_ends[0])
            moment = max(min(candidates), self.time)
            self._run_until(moment)
            if self.time < moment:
                continue
            if self.pending_fb and self.pending_fb[0] <= moment:
                edge = self.pending_fb.pop(0)
                self._feedback_edge(edge)
                if self.fb_count % 4 == 0:
                    div4.append(edge)
            elif references and references[0] <= moment:
                self._reference_edge(references.pop(0))
            elif self.detector_refs and self.detector_refs[0] <= moment:
                self.detector_refs.pop(0)
                if not self.hold:
                    self._rise("up", moment)
            elif self.reset_at is not None and self.reset_at <= moment:
                self._reset()
            elif self.up_pending is not None and self.up_pending <= moment:
                self.up, self.up_pending = True, None
            elif self.down_pending is not None and self.down_pending <= moment:
                self.down, self.down_pending = True, None
            elif self.samples and min(t for _, t in self.samples) <= moment:
                index = min(range(len(self.samples)), key=lambda i: self.samples[i][1])
                kind, t = self.samples.pop(index)
                self._sample(kind, t)
            elif self.trim_ends and self.trim_ends[0] <= moment:
                self.trim_ends.pop(0)
                self._trim_cycle_end()
            elif moment >= t_end:
                break
        return [edge for edge in div4 if edge <= t_end]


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
    return _bisect(between, low, 1e6 * at)


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def filter_impedance(params, s):
    r, c1, c2 = params.r, params.c1, params.c2
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    if params.branch_r is not None:
        admittance = admittance + s * params.branch_c / (1 + s * params.branch_r * params.branch_c)
    return 1 / admittance


def trim_transfer(params, s):
    """Pump charge with the trim path's share, over the pump charge alone.

    The cycle keeps its charge less the carried share. Each lag k of the
    kernel adds its share as a current held over the trim cycle k periods
    on, which is centred on that cycle's reference edge.
    """
    if params.trim is None:
        return 1.0
    kernel, period = params.trim["kernel"], params.trim["period_s"]
    s = np.asarray(s, dtype=complex)
    half = s * period / 2
    safe = np.where(half == 0, 1.0, half)
    hold = np.where(half == 0, 1.0, np.sinh(safe) / safe)
    delays = np.exp(-np.multiply.outer(s, period * np.arange(1, kernel.size + 1)))
    return 1 - params.trim["carried"] + hold * (delays @ kernel)


def open_loop(params, band, vctrl, code, modulus, trim=True, kvco=None):
    """Open-loop gain L(f) at a band, vctrl and pump code, with both lags and the trim path."""
    up, down = params.pump_current(code, vctrl)
    current = (up + down) / 2
    kvco = params.kvco(band, vctrl) if kvco is None else kvco

    def gain(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        lag = np.exp(-s * constants.T_REF / 2) / (1 + s / (2 * np.pi * params.v2i_pole))
        pump = current * (trim_transfer(params, s) if trim else 1.0)
        return pump * filter_impedance(params, s) * kvco / (modulus * s) * lag

    return gain


def _bisect(function, low, high, count=60):
    """Root of function between low and high, in log frequency."""
    f_low = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(gain, f_min=1e3, f_max=1e9):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of L(f)."""
    grid = np.logspace(math.log10(f_min), math.log10(f_max), 3000)
    values = gain(grid)
    magnitude = np.abs(values)
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("open-loop gain does not cross unity inside the grid")
    k = int(above[-1])
    crossover = _bisect(lambda f: abs(gain(f)) - 1, grid[k], grid[k + 1])
    phase = np.unwrap(np.angle(values))
    phase_at = np.interp(math.log(crossover), np.log(grid), phase)
    margin = 180 + math.degrees(phase_at)

    closed = np.abs(values / (1 + values))
    level = 1 / math.sqrt(2)
    high = np.flatnonzero(closed >= level)
    if high.size == 0 or high[-1] == grid.size - 1:
        raise ValueError("closed-loop gain has no -3 dB point inside the grid")
    k = int(high[-1])
    bandwidth = _bisect(lambda f: abs(gain(f) / (1 + gain(f))) - level, grid[k], grid[k + 1])
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_hz": bandwidth}


def preset_bands(params, modulus, frequency_scale=1.0):
    """The last pair of the search: bands either side of the target at the preset."""
    target = modulus * constants.F_REF
    at_preset = [frequency_scale * params.frequency(band, params.preset_v) for band in range(constants.BANDS)]
    faster = [band for band in range(constants.BANDS) if at_preset[band] >= target]
    slower = [band for band in range(constants.BANDS) if at_preset[band] < target]
    pair = []
    if faster:
        pair.append(max(faster))
    if slower:
        pair.append(min(slower))
    return pair


# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

BAND_SETTLE_CYCLES = constants.BAND_SETTLE_CYCLES
LOCK_WINDOW = 50e-12              # phase error that counts as locked for lock time


class Sequencer:
    """Start-up, band search and lock detection of the control logic, run at each reference edge."""

    def __init__(self, plant, modulus, pump_table, band_override=None):
        self.plant = plant
        self.modulus = modulus
        self.pump_table = list(pump_table)
        self.band_override = band_override
        self.cycle = 0
        self.div4_edges = []
        self.ref_count = 0
        self.counts = []                  # fb_div4 edges before each reference edge
        self.lock = False
        self.loss_of_lock = False
        self.cal_fail = False
        self.state = "startup"
        self.release_cycle = None
        self.lock_cycle = None
        self.kept_band = None
        self.search_counts = {}
        self.watchdog_trips = 0
        self.watch_samples = []
        self.reference = []
        self.errors = []
        self.vctrls = []
        self.states = []
        self.bands = []
        self.program = self._sequence()

    # --------------------------------------------------------------------------
    # Counters seen by the reference domain
    # --------------------------------------------------------------------------

    @property
    def synced(self):
        """Gray count of fb_div4 edges after two flip-flops: the value one reference edge back."""
        return self.counts[-2] if len(self.counts) >= 2 else 0

    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    def _opening_edge(self, limit):
        """Count of the first fb_div4 edge seen within limit cycles, or None.

        The logic opens every count window on an fb_div4 edge, because a window
        that opens between edges reads up to one period short.
        """
        for _ in range(limit):
            before = self.synced
            yield
            if self.synced != before:
                return before + 1
        return None

    def _fine_count(self):
        start = yield from self._opening_edge(constants.FINE_CAP_CYCLES)
        if start is None:
            return constants.FINE_CAP_CYCLES, False
        for cycles in range(1, constants.FINE_CAP_CYCLES + 1):
            yield
            if self.synced - start >= constants.FINE_PERIODS:
                return cycles, True
        return constants.FINE_CAP_CYCLES, True

    # --------------------------------------------------------------------------
    # Sequence
    # --------------------------------------------------------------------------

    def _sequence(self):
        plant = self.plant
        plant.enabled = True
        plant.modulus = self.modulus
        # A loss of lock comes back through the start-up wait, because vctrl
        # can then sit at either end of its range.
        while True:
            plant.preset = plant.hold = True
            self.state = "startup"
            yield from self._wait(constants.STARTUP_CYCLES)
            yield from self._search_and_lock()

    def _search_and_lock(self):
        """Search, release and lock detection, until lock is lost."""
        plant = self.plant
        self.state = "search"
        if self.band_override is None:
            band = 8
            for delta in (4, 2, 1):
                plant.band = band
                yield from self._wait(BAND_SETTLE_CYCLES)
                start = yield from self._opening_edge(constants.COARSE_CYCLES)
                count = 0
                if start is not None:
                    yield from self._wait(constants.COARSE_CYCLES - 1)
                    count = self.synced - start
                self.search_counts[("coarse", band)] = count
                band += delta if count >= constants.COARSE_PERIODS else -delta

            # fine count of the band and of its neighbour across the target
            plant.band = band
            yield from self._wait(BAND_SETTLE_CYCLES)
            count, moved = yield from self._fine_count()
            self.search_counts[("fine", band)] = count
            kept, kept_count = band, count
            neighbour = band + 1 if count < constants.FINE_TARGET else band - 1
            if moved and 0 <= neighbour < constants.BANDS:
                plant.band = neighbour
                yield from self._wait(BAND_SETTLE_CYCLES)
                other, moved = yield from self._fine_count()
                self.search_counts[("fine", neighbour)] = other
                if abs(other - constants.FINE_TARGET) < abs(count - constants.FINE_TARGET):
                    kept, kept_count = neighbour, other
            if (not moved or (kept == 0 and kept_count > constants.END_SLOW_COUNT)
                    or (kept == constants.BANDS - 1 and kept_count < constants.END_FAST_COUNT)):
                self.cal_fail = True
                self.state = "cal_fail"
                while True:
                    yield
        else:
            kept = self.band_override
        self.kept_band = kept

        # release
        plant.band = kept
        plant.pump_code = self.pump_table[kept]
        plant.preset = plant.hold = False
        self.state = "acquire"
        self.release_cycle = self.cycle
        in_window_run = 0
        out_window_run = 0
        marks = []
        base = self.synced
        while True:
            yield
            if self.synced - base >= constants.FINE_PERIODS * (len(marks) + 1):
                marks.append(self.cycle)
            running = marks[-1] - marks[-2] if len(marks) >= 2 else None
            in_window_run = in_window_run + 1 if plant.in_window else 0
            out_window_run = out_window_run + 1 if not plant.in_window else 0
            if not self.lock:
                if (in_window_run >= constants.LOCK_CYCLES and running is not None
                        and abs(running - constants.FINE_TARGET) <= constants.LOCK_COUNT_TOL):
                    self.lock = True
                    self.state = "locked"
                    self.lock_cycle = self.cycle
                elif self.cycle - self.release_cycle >= constants.LOCK_TIMEOUT_CYCLES:
                    self.cal_fail = True
                    self.state = "cal_fail"
                    plant.preset = plant.hold = True
                    while True:
                        yield
            elif (out_window_run >= constants.LOSS_CYCLES or
                  (running is not None and abs(running - constants.FINE_TARGET) >= constants.LOSS_COUNT_TOL)):
                self.lock = False
                self.loss_of_lock = True
                return

    # --------------------------------------------------------------------------
    # Running
    # --------------------------------------------------------------------------

    def run(self, cycles, first_edge=None):
        """Advance plant and logic by whole reference cycles."""
        plant = self.plant
        edge = plant.time + constants.T_REF if first_edge is None else first_edge
        for _ in range(cycles):
            edges = plant.advance(edge, [edge])
            self.reference.append(edge)
            self._watchdog(edges, self.reference)
            self.div4_edges += edges
            self.counts.append(len(self.div4_edges))
            self.cycle += 1
            self.errors.append((edge, plant.phase_error, not plant.hold))
            self.vctrls.append(plant.vctrl)
            try:
                next(self.program)
            except StopIteration:
                pass
            self.states.append(self.state)
            self.bands.append(plant.band)
            edge += constants.T_REF

    def _watchdog(self, edges, reference):
        """fb_div4-domain check: trips after WATCHDOG_PERIODS periods with no change of the synced reference count."""
        for edge in edges:
            count = int(np.searchsorted(reference, edge, side="right")) % 16
            self.watch_samples.append(count)
            seen = self.watch_samples[-constants.WATCHDOG_PERIODS - 2:-1]
            if len(seen) > constants.WATCHDOG_PERIODS and len(set(seen)) == 1:
                self.watchdog_trips += 1
                self.lock = False
                self.loss_of_lock = True
                self.plant.preset = self.plant.hold = True
                self.program = self._sequence()
                self.watch_samples = []

    def lock_time(self):
        """Reference edge after which the phase error stays within LOCK_WINDOW of its final value.

        The final value is the mean over the last LOCK_CYCLES cycles, so a
        static phase error of the pump does not count as unsettled.
        """
        if self.lock_cycle is None:
            return None
        active = [(t, e) for t, e, running in self.errors if running]
        if len(active) < constants.LOCK_CYCLES:
            return None
        final = float(np.mean([e for _, e in active[-constants.LOCK_CYCLES:]]))
        outside = [index for index, (_, error) in enumerate(active) if abs(error - final) > LOCK_WINDOW]
        if not outside:
            return active[0][0]
        if outside[-1] + 1 >= len(active):
            return None
        return active[outside[-1] + 1][0]


# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------

RATES = constants.MODULUS
# every window may wait its own length for the fb_div4 edge that opens it
LOCK_RUN_CYCLES = (constants.STARTUP_CYCLES + 3 * (BAND_SETTLE_CYCLES + 2 * constants.COARSE_CYCLES)
                   + 2 * (BAND_SETTLE_CYCLES + 2 * constants.FINE_CAP_CYCLES) + constants.LOCK_TIMEOUT_CYCLES + 8)


def power_up_lock(params, modulus, pump_table, seed=1, band_override=None):
    """Model run from the release of power-down with the filter discharged."""
    plant = Plant(params, seed=seed)
    plant.vctrl = 0.0
    sequencer = Sequencer(plant, modulus, pump_table, band_override)
    settled = 0
    for _ in range(LOCK_RUN_CYCLES):
        sequencer.run(1)
        if sequencer.lock:
            settled += 1
            if settled > constants.LOCK_CYCLES:
                break
        if sequencer.cal_fail:
            break
    return sequencer


def loop_at(params, band, modulus, code, trim=True):
    vctrl = params.vctrl_for(band, modulus * constants.F_REF)
    if vctrl is None:
        return None
    figures = loop_figures(open_loop(params, band, vctrl, code, modulus, trim=trim))
    figures["vctrl_v"] = vctrl
    return figures


def trim_figures(params):
    if params.trim is None:
        raise ParameterError(f"{params.path}: no trim run of the pump")
    trim = params.trim
    return {"trim_gain": trim["gain"], "trim_carried": trim["carried"], "trim_peak_lag": trim["peak_lag"],
            "trim_lags": trim["resolved_lags"], "trim_record_lags": trim["record_lags"],
            "trim_rest_af": trim["rest_c"] * 1e18,
            "trim_misfit_af": trim["misfit_c"] * 1e18}


def keepable_bands(params, modulus, kept=None):
    bands = set(preset_bands(params, modulus))
    if kept is not None:
        bands.add(kept)
    return sorted(bands)


def corner_figures(params, pump_table, seed=1):
    figures = {}
    bandwidths, margins, plain, lock_times, settled, flags = [], [], [], [], [], []
    unsettled = 0
    for rate, modulus in RATES.items():
        sequencer = power_up_lock(params, modulus, pump_table, seed)
        gigahertz = f"{modulus * constants.F_REF / 1e9:.1f}".replace(".", "g")
        settle = sequencer.lock_time() if sequencer.lock_cycle is not None else None
        # A rate that does not settle within the run takes the run's length,
        # a bound below its lock time, so the row fails and the loop figures
        # of every band are still given.
        if settle is None:
            unsettled += 1
            settle = LOCK_RUN_CYCLES * constants.T_REF
        flag = (sequencer.lock_cycle + 1) * constants.T_REF if sequencer.lock_cycle is not None else settle
        # the later of settled phase and asserted lock counts
        lock_times.append(max(settle, flag))
        settled.append(settle)
        flags.append(flag)
        figures[f"phase_settled_{gigahertz}_us"] = settle * 1e6
        figures[f"lock_flag_{gigahertz}_us"] = flag * 1e6
        figures[f"kept_band_{gigahertz}"] = sequencer.kept_band
        for band in keepable_bands(params, modulus, sequencer.kept_band):
            loop = loop_at(params, band, modulus, pump_table[band])
            if loop is None:
                raise ValueError(f"band {band} can be kept at {gigahertz} GHz but does not reach it")
            bandwidths.append(loop["bandwidth_hz"])
            margins.append(loop["phase_margin_deg"])
            if params.trim is not None:
                plain.append(loop_at(params, band, modulus, pump_table[band], trim=False)["phase_margin_deg"])
            figures[f"bandwidth_{gigahertz}_band{band}_mhz"] = loop["bandwidth_hz"] / 1e6
            figures[f"phase_margin_{gigahertz}_band{band}_deg"] = loop["phase_margin_deg"]
    figures = {
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "phase_margin_min_deg": min(margins),
        **({"phase_margin_min_no_trim_deg": min(plain)} if plain else {}),
        "lock_time_us": max(lock_times) * 1e6,
        "phase_settled_us": max(settled) * 1e6,
        "lock_flag_us": max(flags) * 1e6,
        "unsettled_rates": unsettled,
        **figures,
    }
    for band, code in enumerate(pump_table):
        figures[f"pump_table_band{band}"] = code
    return figures


TABLE_LOW    = 2.2e6               # bandwidth rows with 10% and 8% kept in hand
TABLE_HIGH   = 4.6e6
TABLE_MARGIN = 57.0


def choose_pump_table(corners, low=TABLE_LOW, high=TABLE_HIGH, margin=TABLE_MARGIN):
    """One code a band: the highest that holds every keepable band, rate and corner inside the guarded rows.

    The highest code is taken because the loop's high-pass on the V-to-I
    noise sets most of the jitter. Where no code fits, the code whose
    bandwidths sit nearest the middle of the rows in log frequency is taken.
    """
    table = []
    for band in range(constants.BANDS):
        cases = [(params, modulus) for params in corners for modulus in RATES.values()
                 if band in keepable_bands(params, modulus)]
        if not cases:
            cases = [(params, modulus) for params in corners for modulus in RATES.values()
                     if params.vctrl_for(band, modulus * constants.F_REF) is not None]
        if not cases:
            table.append(None)
            continue
        fitting, nearest = [], None
        for code in range(1, 16):
            loops = [loop for loop in (loop_at(params, band, modulus, code) for params, modulus in cases) if loop]
            if not loops:
                continue
            bandwidths = [loop["bandwidth_hz"] for loop in loops]
            margins = [loop["phase_margin_deg"] for loop in loops]
            if min(bandwidths) >= low and max(bandwidths) <= high and min(margins) >= margin:
                fitting.append(code)
            spread = max(abs(math.log(value / math.sqrt(low * high))) for value in bandwidths)
            if nearest is None or spread < nearest[0]:
                nearest = (spread, code)
        table.append(max(fitting) if fitting else nearest[1] if nearest else None)

    # bands that no corner can use take the code of the nearest band that has one
    known = [band for band, code in enumerate(table) if code is not None]
    if not known:
        raise ValueError("no band reaches any rate")
    return [code if code is not None else table[min(known, key=lambda k: abs(k - band))]
            for band, code in enumerate(table)]


# ------------------------------------------------------------------------------
# Impulse sensitivity and jitter
# ------------------------------------------------------------------------------

def isf_from_crossings(crossings, kicks, settle, start=0.0):
    """Phase of each kick in the period and the timing shift it leaves.

    Between kicks the crossings lie on grids of one free-running period. A
    least-squares fit gives that period and each grid's offset, using only the
    crossings at least settle periods after a kick (and after start before the
    first). The shift of a kick is the step of offset across it, positive for
    a later crossing. The phase counts from the last rising crossing before
    the kick.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    crossings = crossings[crossings >= start]
    if crossings.size < 4 or kicks.size < 2:
        raise ValueError("isf: need crossings around at least 2 kicks")
    rough = float(np.median(np.diff(crossings)))

    # A kick that lands near a zero of the waveform can add a crossing, so a
    # crossing less than three quarters of a period after the last is dropped.
    kept = [crossings[0]]
    for crossing in crossings[1:]:
        if crossing - kept[-1] >= 0.75 * rough:
            kept.append(crossing)
    crossings = np.array(kept)
    edges = np.concatenate([[-np.inf], kicks, [np.inf]])
    rows, segment = [], []
    for index in range(kicks.size + 1):
        inside = crossings[(crossings > edges[index]) & (crossings < edges[index + 1])]
        if index:
            inside = inside[settle:]
        if inside.size < 2:
            raise ValueError(f"isf: {inside.size} settled crossings after kick {index}")
        rows.append(inside)
        segment += [index] * inside.size
    times = np.concatenate(rows)
    cycles = np.round((times - crossings[0]) / rough)
    design = np.zeros((times.size, kicks.size + 2))
    design[:, 0] = cycles
    design[np.arange(times.size), np.array(segment) + 1] = 1.0
    solution = np.linalg.lstsq(design, times, rcond=None)[0]
    period, offsets = solution[0], solution[1:]
    shifts = np.diff(offsets)
    phases = []
    for kick in kicks:
        before = crossings[crossings <= kick]
        if before.size == 0:
            raise ValueError("isf: a kick comes before the first crossing")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), shifts


def _log_interp(x, xp, fp):
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


def ring_phase_noise(noise, f):
    """Free-running ring phase noise (rad^2/Hz) from the ISF and the stage noise at the cycle's bias points.

    White noise takes the rms of h times sqrt(S) over the cycle and flicker its
    mean, summed over the three stages, which see the same ISF shifted by a
    third of a period.
    """
    sensitivity, ring = noise["isf"], noise["ring"]
    f0 = sensitivity["frequency_hz"]
    order = np.argsort(sensitivity["phase"])
    isf_phase = np.asarray(sensitivity["phase"])[order]
    isf_value = np.asarray(sensitivity["shift_s_per_c"])[order]
    phases = np.asarray(ring["phase"])
    h = np.interp(phases, isf_phase, isf_value, period=1.0)
    axis = np.asarray(ring["frequency_hz"])
    spectra = np.asarray(ring["current_a2_per_hz"])
    white = np.mean(spectra[:, axis >= 1e8], axis=1)
    flicker = np.array([np.maximum(_log_interp(f, axis, spectrum) - level, 0.0)
                        for spectrum, level in zip(spectra, white)])
    white_term = np.mean(h ** 2 * white)
    flicker_term = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return 3 * (2 * np.pi * f0) ** 2 * (white_term + flicker_term) / (2 * np.pi * f) ** 2


# ------------------------------------------------------------------------------
# V-to-I noise through the ring's measured gains
# ------------------------------------------------------------------------------

PROBES      = ("tail_s", "tail_l", "ib_v2i")
NOISE_SETS  = ("v2i", "bias")
NOISE_NODES = ("tail_s", "tail_l", "split")


def ring_gains(gains, path="parameters"):
    """Ring frequency per ampere of each probe and per volt of each tail, from runs stepped either way.

    The tail weights solve the two tail probes for the frequency per volt of
    v(tail_s) and v(tail_l), so a small coupling between the tails is kept.
    """
    where = "noise.v2i.gains."
    probes = _require(gains, "probes", path, where)
    slopes = {}
    for name in PROBES:
        probe = _require(probes, name, path, where + "probes.")
        step = _scalar(probe, "step_a", path, f"{where}probes.{name}.")
        values = {}
        for key in ("frequency_hz", "tail_s_v", "tail_l_v"):
            pair = _numbers(_require(probe, key, path, f"{where}probes.{name}."), f"{where}probes.{name}.{key}",
                            path, length=2, positive=True)
            if pair.shape != (2,):
                raise ParameterError(f"{path}: {where}probes.{name}.{key} needs the step up and the step down")
            values[key] = (pair[0] - pair[1]) / (2 * step)
        slopes[name] = values

    # current into a tail node must raise that node
    for name in ("tail_s", "tail_l"):
        if not slopes[name][name + "_v"] > 0:
            raise ParameterError(f"{path}: {where}probes.{name} does not raise v({name})")
    volts = np.array([[slopes["tail_s"]["tail_s_v"], slopes["tail_s"]["tail_l_v"]],
                      [slopes["tail_l"]["tail_s_v"], slopes["tail_l"]["tail_l_v"]]])
    hertz = np.array([slopes["tail_s"]["frequency_hz"], slopes["tail_l"]["frequency_hz"]])
    if abs(np.linalg.det(volts)) < 1e-3 * abs(volts[0, 0] * volts[1, 1]):
        raise ParameterError(f"{path}: {where}probes: the two tail probes move the tails alike")
    weights = np.linalg.solve(volts, hertz)
    bias = slopes["ib_v2i"]
    predicted = weights[0] * bias["tail_s_v"] + weights[1] * bias["tail_l_v"]
    if predicted == 0:
        raise ParameterError(f"{path}: {where}probes.ib_v2i moves neither tail")
    return {"hz_per_a": {name: float(slopes[name]["frequency_hz"]) for name in PROBES},
            "tail_hz_per_v": {"tail_s": float(weights[0]), "tail_l": float(weights[1])},
            "bias_through_tails_hz_per_a": float(predicted),
            "bias_ratio": float(bias["frequency_hz"] / predicted)}


def v2i_frequency_noise(section, path="parameters"):
    """Frequency noise of the ring from the V-to-I and bias (Hz^2/Hz), each set through its own gain.

    The V-to-I's devices reach the ring through the tail weights. The three
    noise runs (tail_s, tail_l and their difference) give each device's
    correlation between the tails, and because every device enters the sum
    linearly the sets can be combined from their totals. The bias devices
    take the same path and are then scaled to the measured gain of ib_v2i,
    so their referral is that gain times the V-to-I's own frequency response.
    """
    where = "noise.v2i."
    frequency = _numbers(_require(section, "frequency_hz", path, where), where + "frequency_hz", path, positive=True)
    gains = ring_gains(_require(section, "gains", path, where), path)
    ws, wl = gains["tail_hz_per_v"]["tail_s"], gains["tail_hz_per_v"]["tail_l"]
    sets = _require(section, "sets", path, where)
    total = np.zeros(frequency.size)
    shares = {}
    for name in NOISE_SETS:
        spectra = _require(sets, name, path, where + "sets.")
        s, l, d = (_numbers(_require(spectra, node, path, f"{where}sets.{name}."), f"{where}sets.{name}.{node}",
                            path, length=frequency.size) for node in NOISE_NODES)
        if np.any(s < 0) or np.any(l < 0) or np.any(d < 0):
            raise ParameterError(f"{path}: {where}sets.{name} holds a negative density")
        density = np.maximum(ws ** 2 * s + wl ** 2 * l + ws * wl * (s + l - d), 0.0)
        if name == "bias":
            density = density * gains["bias_ratio"] ** 2
        shares[name] = density
        total = total + density
    return frequency, total, shares, gains


def jitter_spectra(params, code, f, modulus=32, band=None, referral="measured"):
    """Output time-error density by source (s^2/Hz), each through its own loop transfer.

    referral "split" gives the V-to-I its older form, the noise of the tail
    split over its gain from vctrl.
    """
    noise = params.noise
    if not noise:
        raise ParameterError(f"{params.path}: no noise section")
    for key in ("isf", "ring", "v2i", "filter", "receiver_jitter_s", "divider_jitter_s"):
        _require(noise, key, params.path, "noise.")
    if referral not in ("measured", "split"):
        raise ValueError(f"referral must be 'measured' or 'split', not {referral!r}")
    band = noise["isf"]["band"] if band is None else band
    f_out = modulus * constants.F_REF
    vctrl = params.vctrl_for(band, f_out)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {f_out / 1e9:.2f} GHz")
    loop = open_loop(params, band, vctrl, code, modulus)(f)
    error = np.abs(1 / (1 + loop)) ** 2
    closed = np.abs(loop / (1 + loop)) ** 2
    kvco = params.kvco(band, vctrl)
    to_time = 1 / (2 * np.pi * f_out) ** 2

    # vctrl noise reaches the output as frequency noise
    vco = to_time * (kvco / f) ** 2 * error
    if referral == "split":
        v2i = vco * _log_interp(f, noise["v2i"]["frequency_hz"], noise["v2i"]["vctrl_v2_per_hz"])
    else:
        measured = _require(_require(noise["v2i"], "gains", params.path, "noise.v2i."), "band", params.path,
                            "noise.v2i.gains.")
        if int(measured) != band:
            raise ValueError(f"the V-to-I's gains were measured in band {measured}, not {band}")
        axis, density, _, _ = v2i_frequency_noise(noise["v2i"], params.path)
        v2i = to_time * error / f ** 2 * _log_interp(f, axis, density)
    return {
        "ring": to_time * ring_phase_noise(noise, f) * error,
        "v2i": v2i,
        "filter": vco * _log_interp(f, noise["filter"]["frequency_hz"], noise["filter"]["vctrl_v2_per_hz"]),
        "pump": 2 * params.pump_edge_jitter(code, vctrl) ** 2 * constants.T_REF * closed,
        "receiver": 2 * noise["receiver_jitter_s"] ** 2 * constants.T_REF * closed,
        "divider": 2 * noise["divider_jitter_s"] ** 2 * constants.T_REF * closed,
    }


def jitter(params, code, modulus=32, band=None, f_low=1e5, f_high=62.5e6, points=400, referral="measured"):
    """Integrated jitter at the output by source and in total (s rms)."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    spectra = jitter_spectra(params, code, f, modulus, band, referral)
    result = {name: float(math.sqrt(np.trapezoid(spectrum, f))) for name, spectrum in spectra.items()}
    result["total"] = float(math.sqrt(sum(value ** 2 for value in result.values())))
    return result


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def supply_transfer(params, rail, code, modulus=32, band=None):
    """Output time error per volt on a rail (s/V) against frequency, through the closed loop.

    The rail moves the ring's frequency by the measured pushing, which the
    loop takes out below its bandwidth as it does any frequency error at the
    ring.
    """
    band = params.noise["isf"]["band"] if band is None else band
    f_out = modulus * constants.F_REF
    vctrl = params.vctrl_for(band, f_out)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {f_out / 1e9:.2f} GHz")
    loop = open_loop(params, band, vctrl, code, modulus)
    push = params.pushing(rail, f_out, band)

    def transfer(frequency):
        frequency = np.asarray(frequency, dtype=float)
        gain = loop(frequency)
        return push / (2j * np.pi * frequency * f_out) / (1 + gain)

    return transfer


def supply_jitter(params, rail, density, code, modulus=32, band=None, f_low=1e5, f_high=62.5e6, points=400):
    """Output jitter (s rms) from white noise of density (V/sqrt(Hz)) on a rail."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    spectrum = np.abs(supply_transfer(params, rail, code, modulus, band)(f)) ** 2 * density ** 2
    return float(math.sqrt(np.trapezoid(spectrum, f)))


def supply_sideband_dbc(params, rail, amplitude, tone, code, modulus=32, band=None):
    """Each sideband of a tone of peak amplitude (V) on a rail, in dBc, by narrowband FM."""
    f_out = modulus * constants.F_REF
    # time error amplitude times 2 pi f_out is the phase deviation
    beta = abs(supply_transfer(params, rail, code, modulus, band)(tone)) * amplitude * 2 * np.pi * f_out
    return float(20 * math.log10(beta / 2))


# ------------------------------------------------------------------------------
# Step response against the transistor loop
# ------------------------------------------------------------------------------

SETTLE_BAND = 20e-12
FINAL_EDGES = 16


def step_response(params, band, vctrl, code, modulus, step_error, duration, seed=1, kvco=None, trim=True):
    """fb edge times and fb-minus-ref errors after a reference phase step, from lock at vctrl.

    The first fb edge falls at T_ref/2 and the reference follows step_error
    later, as in the settling run. With kvco set, the ring runs on a straight
    line of that slope through its own curve at vctrl.
    """
    plant = Plant(params, seed=seed)
    plant.modulus, plant.band, plant.pump_code = modulus, band, code
    plant.preset = plant.hold = False
    plant.vctrl = vctrl
    plant.edge_noise = False
    plant.trim_enabled = trim and params.trim is not None
    frequency = params.frequency(band, vctrl)
    if kvco is not None:
        plant.hold_gain(vctrl, frequency, kvco)
    first_ring_edge = constants.T_REF / 2 - params.divider_delay
    plant.state[3] = modulus - first_ring_edge * frequency
    plant.next_target = modulus
    references = constants.T_REF / 2 + step_error + constants.T_REF * np.arange(int(duration / constants.T_REF))
    edges, errors = [], []
    for reference in references:
        plant.advance(reference + constants.T_REF / 2, [reference])
        if plant.last_fb is not None:
            edges.append(plant.last_fb)
            errors.append(plant.phase_error)
    return np.array(edges), np.array(errors)


def step_figures(times, errors, start=0.0):
    """Settling time to within SETTLE_BAND of the final error, and overshoot beyond it."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < FINAL_EDGES + 2:
        raise ValueError(f"step: {times.size} edges and {errors.size} errors, need matching arrays of "
                         f"at least {FINAL_EDGES + 2}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("step: an edge time or error is not finite")
    final = float(np.mean(errors[-FINAL_EDGES:]))
    offset = errors - final
    outside = np.flatnonzero(np.abs(offset) > SETTLE_BAND)
    if outside.size and outside[-1] == offset.size - 1:
        raise ValueError("step: the error is still outside the settling band at the end")
    settling = 0.0 if outside.size == 0 else float(times[outside[-1] + 1] - start)
    moved = offset[np.abs(offset) > 0]
    side = math.copysign(1.0, moved[0]) if moved.size else 1.0
    overshoot = float(max(0.0, np.max(-side * offset)))
    return {"final_s": final, "settling_s": settling, "overshoot_s": overshoot}


def compare_step(model_times, model_errors, run_times, run_errors):
    """Model against the settling run, in % of the settling run's figures."""
    ours = step_figures(model_times, model_errors, model_times[0])
    theirs = step_figures(run_times, run_errors, run_times[0])
    for key in ("settling_s", "overshoot_s"):
        if theirs[key] <= 0:
            raise ValueError(f"step: the settling run's {key[:-2]} is zero, so no ratio can be taken")
    return {
        "settling_error_pct": 100 * abs(ours["settling_s"] - theirs["settling_s"]) / theirs["settling_s"],
        "peak_error_pct": 100 * abs(ours["overshoot_s"] - theirs["overshoot_s"]) / theirs["overshoot_s"],
        "model_settling_ns": ours["settling_s"] * 1e9,
        "settling_run_compared_settling_ns": theirs["settling_s"] * 1e9,
        "model_overshoot_ps": ours["overshoot_s"] * 1e12,
        "settling_run_compared_overshoot_ps": theirs["overshoot_s"] * 1e12,
        "model_final_error_ps": ours["final_s"] * 1e12,
        "settling_run_compared_final_error_ps": theirs["final_s"] * 1e12,
    }
