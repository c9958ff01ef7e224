# ==============================================================================
# noise.py                          Phase noise and jitter of the loop by source
# ==============================================================================

import math

import numpy as np

from rotor import constants
from rotor.linear import open_loop
from rotor.parameters import ParameterError, numeric, require, scalar

# tables of the noise section that the jitter reads
NOISE_TABLES = {"isf": ("phase", "shift_s_per_c"), "ring": ("phase", "frequency_hz", "current_a2_per_hz"),
                "filter": ("frequency_hz", "vctrl_v2_per_hz")}


# ------------------------------------------------------------------------------
# Impulse sensitivity and the ring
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
    probes = require(gains, "probes", path, where)
    slopes = {}
    for name in PROBES:
        probe = require(probes, name, path, where + "probes.")
        step = scalar(probe, "step_a", path, f"{where}probes.{name}.")
        values = {}
        for key in ("frequency_hz", "tail_s_v", "tail_l_v"):
            pair = numeric(require(probe, key, path, f"{where}probes.{name}."), f"{where}probes.{name}.{key}",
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
    frequency = numeric(require(section, "frequency_hz", path, where), where + "frequency_hz", path, positive=True)
    gains = ring_gains(require(section, "gains", path, where), path)
    ws, wl = gains["tail_hz_per_v"]["tail_s"], gains["tail_hz_per_v"]["tail_l"]
    sets = require(section, "sets", path, where)
    total = np.zeros(frequency.size)
    shares = {}
    for name in NOISE_SETS:
        spectra = require(sets, name, path, where + "sets.")
        s, l, d = (numeric(require(spectra, node, path, f"{where}sets.{name}."), f"{where}sets.{name}.{node}",
                            path, length=frequency.size) for node in NOISE_NODES)
        if np.any(s < 0) or np.any(l < 0) or np.any(d < 0):
            raise ParameterError(f"{path}: {where}sets.{name} holds a negative density")
        density = np.maximum(ws ** 2 * s + wl ** 2 * l + ws * wl * (s + l - d), 0.0)
        if name == "bias":
            density = density * gains["bias_ratio"] ** 2
        shares[name] = density
        total = total + density
    return frequency, total, shares, gains


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def noise_section(params):
    """The noise section of the parameters, with every table and figure the jitter reads checked."""
    noise, path = params.noise, params.path
    if not noise:
        raise ParameterError(f"{path}: no noise section")
    for key in ("isf", "ring", "v2i", "filter"):
        require(noise, key, path, "noise.")
    for section, keys in NOISE_TABLES.items():
        for key in keys:
            numeric(require(noise[section], key, path, f"noise.{section}."), f"noise.{section}.{key}", path)
    scalar(noise["isf"], "frequency_hz", path, "noise.isf.")
    band = scalar(noise["isf"], "band", path, "noise.isf.", positive=False)
    if band != int(band) or not 0 <= band < constants.BANDS:
        raise ParameterError(f"{path}: noise.isf.band must be a band number, not {band}")
    for key in ("receiver_jitter_s", "divider_jitter_s"):
        scalar(noise, key, path, "noise.", positive=False)
    return noise


def jitter_spectra(params, code, f, modulus=32, band=None, referral="measured", reference_jitter=0.0):
    """Output time-error density by source (s^2/Hz), each through its own loop transfer.

    referral "split" gives the V-to-I its older form, the noise of the tail
    split over its gain from vctrl. A reference jitter (s rms, white) adds
    the source "reference".
    """
    noise = noise_section(params)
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
        measured = require(require(noise["v2i"], "gains", params.path, "noise.v2i."), "band", params.path,
                            "noise.v2i.gains.")
        if int(measured) != band:
            raise ValueError(f"the V-to-I's gains were measured in band {measured}, not {band}")
        axis, density, _, _ = v2i_frequency_noise(noise["v2i"], params.path)
        v2i = to_time * error / f ** 2 * _log_interp(f, axis, density)
    spectra = {
        "ring": to_time * ring_phase_noise(noise, f) * error,
        "v2i": v2i,
        "filter": vco * _log_interp(f, noise["filter"]["frequency_hz"], noise["filter"]["vctrl_v2_per_hz"]),
        "pump": 2 * params.pump_edge_jitter(code, vctrl) ** 2 * constants.T_REF * closed,
        "receiver": 2 * noise["receiver_jitter_s"] ** 2 * constants.T_REF * closed,
        "divider": 2 * noise["divider_jitter_s"] ** 2 * constants.T_REF * closed,
    }
    if reference_jitter:
        spectra["reference"] = 2 * reference_jitter ** 2 * constants.T_REF * closed
    return spectra


def jitter(params, code, modulus=32, band=None, f_low=1e5, f_high=62.5e6, points=400, referral="measured",
           reference_jitter=0.0):
    """Integrated jitter at the output by source and in total (s rms)."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    spectra = jitter_spectra(params, code, f, modulus, band, referral, reference_jitter)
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
