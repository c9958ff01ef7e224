# ==============================================================================
# figures.py                             Lock, lock time, phase error and jitter
# ==============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np

from rotor import constants
from rotor.linear import keepable_bands, loop_at
from rotor.noise import jitter, noise_section, supply_jitter
from rotor.parameters import SUPPLY_RAILS, load_plant
from rotor.sequencer import LOCK_RUN_CYCLES, power_up_lock

RATES_GHZ = tuple(round(modulus * constants.F_REF / 1e9, 1) for modulus in constants.MODULUS.values())
JITTER_RATE_GHZ = max(RATES_GHZ)


# ------------------------------------------------------------------------------
# Checked arguments
# ------------------------------------------------------------------------------

def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def modulus_for(rate_ghz):
    rate = _real("rate_ghz", rate_ghz)
    for modulus in constants.MODULUS.values():
        if abs(modulus * constants.F_REF / 1e9 - rate) < 1e-6:
            return modulus
    rates = ", ".join(f"{value:.1f}" for value in RATES_GHZ)
    raise ValueError(f"rate_ghz {rate:g} is out of range: the divider gives {rates} GHz")


def checked_band(band):
    if band is None:
        return None
    if isinstance(band, bool) or not isinstance(band, numbers.Integral):
        raise ValueError(f"band must be a whole number or None, not {band!r}")
    if not 0 <= band < constants.BANDS:
        raise ValueError(f"band {band} is out of range: bands run from 0 to {constants.BANDS - 1}")
    return int(band)


def not_negative(name, value, unit):
    value = _real(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value:g} {unit}")
    return value


# ------------------------------------------------------------------------------
# One rate
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Lock:
    """Model run from power-up at one rate, in SI units."""

    corner: str
    rate_ghz: float
    locked: bool
    cal_fail: bool
    band: int | None              # band kept by the search or forced, None after a failed calibration
    lock_time_s: float | None     # later of the settled phase and the lock flag
    phase_error_s: float | None   # fb_clk minus ref_in in lock, mean of the last LOCK_CYCLES cycles
    jitter_s: float | None        # rms from 100 kHz to 62.5 MHz, at 4.0 GHz in the measured band only


def settle_and_flag(sequencer):
    """Settled phase and lock flag from power-up (s), and whether the phase settled within the run.

    A rate whose phase is still drifting at the run's end, or does not
    settle within it, takes the run's length, a bound below its lock time,
    so a row on it fails.
    """
    settle = sequencer.lock_time() if sequencer.lock_cycle is not None and sequencer.ended_drift else None
    settled = settle is not None
    if not settled:
        settle = max(sequencer.cycle, LOCK_RUN_CYCLES) * constants.T_REF
    flag = (sequencer.lock_cycle + 1) * constants.T_REF if sequencer.lock_cycle is not None else settle
    return settle, flag, settled


def lock(plant="tt", rate_ghz=JITTER_RATE_GHZ, supply_noise=0.0, reference_jitter=0.0, band=None, seed=1):
    """Lock from power-up at one rate, with the product's pump table and the logic's sequence.

    plant is a corner of the installed plant files, a plant file's path or
    Parameters. supply_noise is white noise on vdd and on vcc, uncorrelated
    (V/sqrt(Hz)), and reference_jitter the white jitter of each reference
    edge (s rms). band forces a band, as the logic's override does.
    """
    modulus = modulus_for(rate_ghz)
    forced = checked_band(band)
    supply_noise = not_negative("supply_noise", supply_noise, "V/sqrt(Hz)")
    reference_jitter = not_negative("reference_jitter", reference_jitter, "s")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed must be a whole number, not {seed!r}")
    params = load_plant(plant)

    sequencer = power_up_lock(params, modulus, constants.PUMP_TABLE, seed, forced, reference_jitter)
    settle, flag, settled = settle_and_flag(sequencer)
    locked = sequencer.lock and settled
    errors = [error for _, error, running in sequencer.errors if running]
    phase_error = float(np.mean(errors[-constants.LOCK_CYCLES:])) if locked else None

    # the ring's and the V-to-I's noise were measured in one band at 4.0 GHz
    kept = sequencer.kept_band
    total = None
    measured = int(noise_section(params)["isf"]["band"]) if params.noise else None
    if locked and modulus == max(constants.MODULUS.values()) and kept == measured:
        code = constants.PUMP_TABLE[kept]
        total = jitter(params, code, modulus, kept, reference_jitter=reference_jitter)["total"]
        if supply_noise:
            supply = [supply_jitter(params, rail, supply_noise, code, modulus, kept) for rail in SUPPLY_RAILS]
            total = math.sqrt(total ** 2 + sum(value ** 2 for value in supply))
    return Lock(corner=params.corner, rate_ghz=modulus * constants.F_REF / 1e9, locked=locked,
                cal_fail=sequencer.cal_fail, band=kept, lock_time_s=max(settle, flag) if locked else None,
                phase_error_s=phase_error, jitter_s=total)


def lock_every_rate(plant="tt", supply_noise=0.0, reference_jitter=0.0, seed=1):
    params = load_plant(plant)
    return [lock(params, rate, supply_noise, reference_jitter, seed=seed) for rate in RATES_GHZ]


# ------------------------------------------------------------------------------
# Corner figures of the model bench
# ------------------------------------------------------------------------------

def corner_figures(params, pump_table, seed=1):
    figures = {}
    bandwidths, margins, plain, lock_times, settled, flags = [], [], [], [], [], []
    unsettled = 0
    for modulus in constants.MODULUS.values():
        sequencer = power_up_lock(params, modulus, pump_table, seed)
        gigahertz = f"{modulus * constants.F_REF / 1e9:.1f}".replace(".", "g")
        # every band's loop figures are still given where the phase does not settle
        settle, flag, settled_in_run = settle_and_flag(sequencer)
        if not settled_in_run:
            unsettled += 1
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
