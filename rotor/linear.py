# ==============================================================================
# linear.py                          Linear loop, its bandwidth and phase margin
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq

from rotor import constants

TABLE_LOW    = 2.2e6               # bandwidth rows with 10% and 8% kept in hand
TABLE_HIGH   = 4.6e6
TABLE_MARGIN = 57.0


# ------------------------------------------------------------------------------
# Open-loop gain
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


def _crossing(function, low, high):
    """Root of function between two grid points, solved in log frequency."""
    return math.exp(brentq(lambda u: function(math.exp(u)), math.log(low), math.log(high), xtol=1e-12))


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def loop_figures(gain, f_min=1e3, f_max=1e9):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of L(f)."""
    grid = np.logspace(math.log10(f_min), math.log10(f_max), 3000)
    values = gain(grid)
    magnitude = np.abs(values)
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("open-loop gain does not cross unity inside the grid")
    k = int(above[-1])
    crossover = _crossing(lambda f: abs(gain(f)) - 1, grid[k], grid[k + 1])
    phase = np.unwrap(np.angle(values))
    phase_at = np.interp(math.log(crossover), np.log(grid), phase)
    margin = 180 + math.degrees(phase_at)

    closed = np.abs(values / (1 + values))
    level = 1 / math.sqrt(2)
    high = np.flatnonzero(closed >= level)
    if high.size == 0 or high[-1] == grid.size - 1:
        raise ValueError("closed-loop gain has no -3 dB point inside the grid")
    k = int(high[-1])
    bandwidth = _crossing(lambda f: abs(gain(f) / (1 + gain(f))) - level, grid[k], grid[k + 1])
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_hz": bandwidth}


def preset_bands(params, modulus):
    """The last pair of the search: bands either side of the target at the preset."""
    target = modulus * constants.F_REF
    at_preset = [params.frequency(band, params.preset_v) for band in range(constants.BANDS)]
    faster = [band for band in range(constants.BANDS) if at_preset[band] >= target]
    slower = [band for band in range(constants.BANDS) if at_preset[band] < target]
    pair = []
    if faster:
        pair.append(max(faster))
    if slower:
        pair.append(min(slower))
    return pair


def loop_at(params, band, modulus, code, trim=True):
    vctrl = params.vctrl_for(band, modulus * constants.F_REF)
    if vctrl is None:
        return None
    figures = loop_figures(open_loop(params, band, vctrl, code, modulus, trim=trim))
    figures["vctrl_v"] = vctrl
    return figures


def keepable_bands(params, modulus, kept=None):
    bands = set(preset_bands(params, modulus))
    if kept is not None:
        bands.add(kept)
    return sorted(bands)


# ------------------------------------------------------------------------------
# Pump table
# ------------------------------------------------------------------------------

def choose_pump_table(corners, low=TABLE_LOW, high=TABLE_HIGH, margin=TABLE_MARGIN):
    """One code a band: the highest that holds every keepable band, rate and corner inside the guarded rows.

    The highest code is taken because the loop's high-pass on the V-to-I
    noise sets most of the jitter. Where no code fits, the code whose
    bandwidths sit nearest the middle of the rows in log frequency is taken.
    """
    table = []
    for band in range(constants.BANDS):
        cases = [(params, modulus) for params in corners for modulus in constants.MODULUS.values()
                 if band in keepable_bands(params, modulus)]
        if not cases:
            cases = [(params, modulus) for params in corners for modulus in constants.MODULUS.values()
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
