# ==============================================================================
# test_model.py                     Loop model, plant, sequencer and its bench
# ==============================================================================

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

import rotor.figures
from rotor import constants
from rotor.parameters import (TRIM_AFTER_MIN, TRIM_BEFORE_MIN, TRIM_CLOCKS, TRIM_START, TRIM_TAIL, BandCurve,
                              ParameterError, Parameters, Spline, charge_line, dead_zone, fit_loaded_filter,
                              lag_pole, load_plant, loaded_admittance, plant_file, pump_gain, reset_pulse,
                              trim_figures, trim_fit, trim_needs_undriven)
from rotor.plant import Plant, compare_step, step_figures, step_response
from rotor.linear import (filter_impedance, keepable_bands, loop_at, loop_figures, open_loop, preset_bands,
                          trim_transfer)
from rotor.noise import (isf_from_crossings, jitter, ring_phase_noise, supply_jitter, supply_sideband_dbc,
                         supply_transfer)
from rotor.sequencer import LOCK_RUN_CYCLES, SETTLE_RUN_CYCLES, Sequencer, drift_ended, power_up_lock
from rotor.figures import corner_figures, settle_and_flag

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "model_synthetic.json"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture
def params():
    return Parameters.load(SYNTHETIC)


def synthetic(**changes):
    data = json.loads(SYNTHETIC.read_text())
    data.update(changes)
    return data


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def second_order(natural, damping):
    def gain(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return natural ** 2 * (1 + 2 * damping * s / natural) / s ** 2
    return gain


@pytest.mark.parametrize("damping", [0.5, 0.707, 1.2])
def test_second_order_loop_against_closed_form(damping):
    natural = 2 * np.pi * 1.5e6
    figures = loop_figures(second_order(natural, damping))

    a = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * np.pi)
    x = 2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1)
    margin = math.degrees(math.atan(2 * damping * math.sqrt(x)))
    crossover = natural * math.sqrt(x) / (2 * np.pi)

    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, rel=0.02)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.02)


def test_open_loop_matches_hand_formula(params):
    vctrl = params.vctrl_for(8, 28 * constants.F_REF)
    gain = open_loop(params, 8, vctrl, 8, 28)
    f = 2e6
    s = 2j * np.pi * f
    z = (1 + s * 10e3 * 35e-12) / (s * 36.75e-12 * (1 + s * 10e3 * 35e-12 * 1.75e-12 / 36.75e-12))
    kvco = params.kvco(8, vctrl)
    lag = np.exp(-s * 4e-9) / (1 + s / (2 * np.pi * 300e6))
    assert gain(f) == pytest.approx(30e-6 * z * kvco / (28 * s) * lag, rel=1e-9)


def test_lags_cost_phase_margin(params):
    vctrl = params.vctrl_for(8, 28 * constants.F_REF)
    full = loop_figures(open_loop(params, 8, vctrl, 8, 28))
    params.v2i_pole = 1e15
    no_pole = loop_figures(open_loop(params, 8, vctrl, 8, 28))
    assert no_pole["phase_margin_deg"] > full["phase_margin_deg"] + 0.3


def test_more_pump_current_widens_the_loop(params):
    vctrl = params.vctrl_for(8, 28 * constants.F_REF)
    low = loop_figures(open_loop(params, 8, vctrl, 4, 28))
    high = loop_figures(open_loop(params, 8, vctrl, 8, 28))
    assert high["bandwidth_hz"] > 1.5 * low["bandwidth_hz"]


# ------------------------------------------------------------------------------
# V-to-I pole from its phase lag
# ------------------------------------------------------------------------------

POLE_AXIS = np.logspace(6, 9, 61)


@pytest.mark.parametrize("pole", [300e6, 700e6])
def test_lag_pole_of_a_single_pole(pole):
    response = 0.15 / (1 + 1j * POLE_AXIS / pole)
    assert lag_pole(POLE_AXIS, response, 100e6) == pytest.approx(pole, rel=1e-3)


def test_lag_pole_keeps_a_feedthrough_zero():
    # a zero a decade above the pole holds the magnitude up but takes lag off
    response = 0.15 * (1 + 1j * POLE_AXIS / 6e9) / (1 + 1j * POLE_AXIS / 600e6)
    lag = math.atan(100e6 / 600e6) - math.atan(100e6 / 6e9)
    assert lag_pole(POLE_AXIS, response, 100e6) == pytest.approx(100e6 / math.tan(lag), rel=1e-3)


@pytest.mark.parametrize("damage", ["lead", "nan", "outside", "short"])
def test_lag_pole_refuses_what_is_no_pole(damage):
    axis, response, at = POLE_AXIS, 0.15 / (1 + 1j * POLE_AXIS / 500e6), 100e6
    if damage == "lead":
        response = np.conj(response)
    elif damage == "nan":
        response = response.copy()
        response[10] = np.nan
    elif damage == "outside":
        at = 2e9
    else:
        axis, response = axis[:2], response[:2]
    with pytest.raises(ParameterError, match="pole"):
        lag_pole(axis, response, at)


# ------------------------------------------------------------------------------
# Edge-by-edge step against the linear loop
# ------------------------------------------------------------------------------

def linear_step(gain, step, times, shift=0.3e6):
    """Error after a reference step: the inverse Laplace transform of step / (1 + L(s)) / s, shifted."""
    count = 1 << 16
    span = 40e-6
    w = 2 * np.pi * np.fft.fftfreq(count, span / count)
    s = shift + 1j * w
    error = step / (1 + gain(s)) / s
    wave = np.fft.ifft(error).real * count / span * np.exp(shift * np.arange(count) * span / count)
    return np.interp(times, np.arange(count) * span / count, wave)


def test_step_response_against_linear_loop(params):
    vctrl = params.vctrl_for(8, 28 * constants.F_REF)
    times, errors = step_response(params, 8, vctrl, 8, 28, 200e-12, 1.6e-6)
    expected = linear_step(lambda s: loop_gain(params, vctrl, s), -200e-12, times - times[0])
    assert errors[0] == pytest.approx(-200e-12, abs=5e-12)
    ours = step_figures(times, errors, times[0])
    linear = step_figures(times, expected, times[0])
    assert ours["overshoot_s"] == pytest.approx(linear["overshoot_s"], rel=0.15)
    assert ours["settling_s"] == pytest.approx(linear["settling_s"], rel=0.15)
    assert np.max(np.abs(errors[1:] - expected[1:])) < 20e-12


def loop_gain(params, vctrl, s):
    up, down = params.pump_current(8, vctrl)
    kvco = params.kvco(8, vctrl)
    lag = np.exp(-s * constants.T_REF / 2) / (1 + s / (2 * np.pi * params.v2i_pole))
    return (up + down) / 2 * filter_impedance(params, s) * kvco / (28 * s) * lag


# ------------------------------------------------------------------------------
# Step comparison
# ------------------------------------------------------------------------------

def ringing(amplitude, decay, times):
    return amplitude * np.exp(-times / decay) * np.cos(2 * np.pi * 2.5e6 * times)


def test_step_figures_of_a_known_decay():
    times = np.arange(200) * constants.T_REF
    errors = -200e-12 * np.exp(-times / 100e-9)
    figures = step_figures(times, errors)
    # leaves the 20 ps band at ln(10) time constants, on the next edge
    assert figures["settling_s"] == pytest.approx(232e-9, abs=constants.T_REF)
    assert figures["overshoot_s"] == pytest.approx(0.0, abs=1e-15)


def test_step_comparison_in_both_orders():
    times = np.arange(200) * constants.T_REF
    slow = ringing(-200e-12, 250e-9, times)
    fast = ringing(-200e-12, 150e-9, times)
    one = compare_step(times, slow, times, fast)
    other = compare_step(times, fast, times, slow)
    assert one["model_settling_ns"] == pytest.approx(other["settling_run_compared_settling_ns"])
    assert one["settling_error_pct"] > 0 and other["settling_error_pct"] > 0
    assert one["settling_error_pct"] != pytest.approx(other["settling_error_pct"])
    # the percentage is taken against the settling run in each order
    assert one["settling_error_pct"] == pytest.approx(
        100 * abs(one["model_settling_ns"] - one["settling_run_compared_settling_ns"])
        / one["settling_run_compared_settling_ns"])
    assert one["model_overshoot_ps"] > other["model_overshoot_ps"]


def test_step_comparison_refuses_short_or_unsettled_runs():
    times = np.arange(200) * constants.T_REF
    good = ringing(-200e-12, 150e-9, times)
    with pytest.raises(ValueError):
        compare_step(times[:10], good[:10], times, good)
    with pytest.raises(ValueError):
        compare_step(times, good, times, np.linspace(-2e-9, 2e-9, 200))
    with pytest.raises(ValueError):
        compare_step(times, good, times, good * np.nan)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kicked_crossings(shift_of_phase, period=250e-12, count=20, spacing=5):
    kicks = 1.5e-9 + period * (spacing * np.arange(count) + np.arange(count) / count + 0.01)
    crossings, expected = [], []
    moment = 0.2e-9
    pending = list(kicks)
    while moment < kicks[-1] + spacing * period:
        while pending and pending[0] < moment:
            phase = ((pending[0] - (moment - period)) / period) % 1.0
            shift = shift_of_phase(phase)
            expected.append((phase, shift))
            moment += shift
            pending.pop(0)
        crossings.append(moment)
        moment += period
    return np.array(crossings), kicks, np.array(expected)


def test_isf_of_a_known_sensitivity():
    crossings, kicks, expected = kicked_crossings(lambda phase: 3e-12 * math.sin(2 * math.pi * phase) + 0.5e-12)
    phases, shifts = isf_from_crossings(crossings, kicks, 2, start=0.5e-9)
    assert phases == pytest.approx(expected[:, 0], abs=1e-6)
    assert shifts == pytest.approx(expected[:, 1], abs=1e-15)


def test_isf_sign_follows_the_shift():
    crossings, kicks, _ = kicked_crossings(lambda phase: 2e-12)
    _, shifts = isf_from_crossings(crossings, kicks, 2, start=0.5e-9)
    assert np.all(shifts > 1.9e-12)


def test_ring_phase_noise_scales_with_the_sensitivity(params):
    noise = {
        "isf": {"phase": [0.0, 0.25, 0.5, 0.75], "shift_s_per_c": [1e3, 1e3, 1e3, 1e3], "frequency_hz": 4e9},
        "ring": {"phase": [0.125, 0.625], "frequency_hz": [1e5, 1e8, 1e9],
                 "current_a2_per_hz": [[1e-22, 1e-22, 1e-22], [1e-22, 1e-22, 1e-22]]},
    }
    f = np.array([1e6])
    once = ring_phase_noise(noise, f)
    # white: 3 (2 pi f0)^2 h^2 S / (2 pi f)^2
    assert once[0] == pytest.approx(3 * (2 * np.pi * 4e9) ** 2 * 1e6 * 1e-22 / (2 * np.pi * 1e6) ** 2, rel=1e-6)
    noise["isf"]["shift_s_per_c"] = [2e3] * 4
    assert ring_phase_noise(noise, f)[0] == pytest.approx(4 * once[0], rel=1e-9)


# ------------------------------------------------------------------------------
# Detector figures, both orders
# ------------------------------------------------------------------------------

def test_reset_pulse_takes_the_shorter_pulse_in_both_orders():
    one = {"offset_s": [0.0], "up_width_s": [400e-12], "down_width_s": [600e-12]}
    other = {"offset_s": [0.0], "up_width_s": [600e-12], "down_width_s": [400e-12]}
    assert reset_pulse(one) == pytest.approx(400e-12)
    assert reset_pulse(other) == pytest.approx(400e-12)


def charges(offsets, dead_low, dead_high, current=30e-6):
    """Charge a cycle with no response from -dead_low to +dead_high around zero."""
    result = []
    for offset in offsets:
        if -dead_low < offset < dead_high:
            result.append(0.0)
        else:
            result.append(current * offset)
    return result


def test_dead_zone_takes_the_widest_dead_offset_in_both_orders():
    offsets = [0.0, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12, 40e-12, -40e-12]
    base = {"offset_s": offsets, "up_width_s": [0.4e-9] * 9, "down_width_s": [0.4e-9] * 9}
    one = dict(base, charge_c=charges(offsets, 6e-12, 11e-12))
    other = dict(base, charge_c=charges(offsets, 11e-12, 6e-12))
    assert dead_zone(one) == pytest.approx(10e-12)
    assert dead_zone(other) == pytest.approx(10e-12)
    assert dead_zone(dict(base, charge_c=charges(offsets, 0, 0))) == 0.0


def test_charge_line_gives_gain_and_static_error():
    offsets = [0.0, 20e-12, -20e-12, 40e-12, -40e-12]
    detector = {"offset_s": offsets, "charge_c": [-6e-16 + 32e-6 * o for o in offsets]}
    intercept, slope = charge_line(detector)
    assert slope == pytest.approx(32e-6)
    assert intercept == pytest.approx(-6e-16)
    flipped = dict(detector, charge_c=[-q for q in detector["charge_c"]])
    with pytest.raises(ParameterError, match="falls"):
        charge_line(flipped)


def test_pump_gain_reads_the_settled_charge():
    detector = {"gain": {"offset_s": [50e-12, -50e-12, 200e-12, -200e-12],
                         "charge_c": [1.6e-15, -1.4e-15, 6.1e-15, -5.9e-15]}}
    assert pump_gain(detector) == pytest.approx(30e-6)
    flipped = {"gain": {"offset_s": [-50e-12, 50e-12, -200e-12, 200e-12],
                        "charge_c": detector["gain"]["charge_c"]}}
    with pytest.raises(ParameterError, match="falls"):
        pump_gain(flipped)


@pytest.mark.parametrize("gain", [
    {"offset_s": [50e-12, 200e-12], "charge_c": [1.5e-15, 6e-15]},
    {"offset_s": [50e-12, -50e-12], "charge_c": [1.5e-15]},
    {"offset_s": [50e-12, -50e-12], "charge_c": [1.5e-15, float("nan")]},
    {"offset_s": [50e-12, -50e-12]},
])
def test_pump_gain_refuses_a_garbled_section(gain):
    data = synthetic()
    data["detector"]["gain"] = gain
    with pytest.raises(ParameterError):
        Parameters(data, "garbled")


def test_pump_gain_scales_the_pump_and_keeps_the_static_error():
    data = synthetic()
    offsets = data["detector"]["offset_s"]
    data["detector"]["charge_c"] = [-6e-16 + 24e-6 * o for o in offsets]
    small = Parameters(data, "small")
    data["detector"]["gain"] = {"offset_s": [50e-12, -50e-12, 200e-12, -200e-12],
                                "charge_c": [-6e-16 + 30e-6 * o for o in (50e-12, -50e-12, 200e-12, -200e-12)]}
    settled = Parameters(data, "settled")
    assert small.pump_gain == pytest.approx(24e-6)
    assert settled.pump_gain == pytest.approx(30e-6)
    assert settled.pump_scale == pytest.approx(small.pump_scale * 1.25)
    assert settled.static_error == pytest.approx(small.static_error)


def _group_waves(offsets, repeats, charges):
    """Clocks and a pump current of one rectangle a cycle, charge set by cycle."""
    period, vdd = 8e-9, 1.2
    t = np.arange(0, (len(offsets) * repeats + 1) * period, 5e-12)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    current = np.zeros_like(t)
    for index in range(len(offsets) * repeats):
        edge = (index + 0.5) * period
        ref[(t >= edge) & (t < edge + period / 2)] = vdd
        fb[(t >= edge + offsets[index // repeats]) & (t < edge + offsets[index // repeats] + period / 2)] = vdd
        current[(t >= edge) & (t < edge + 100e-12)] = charges[index] / 100e-12
    return t, ref, fb, current, vdd / 2, period


def test_settled_charge_takes_the_last_cycle_of_each_group():
    offsets = [100e-12, -100e-12]
    charges = [1e-15, 2e-15, 3e-15, -1e-15, -2e-15, -3.5e-15]
    gain = bench.settled_charge(*_group_waves(offsets, 3, charges), 3)
    assert gain["offset_s"] == pytest.approx(offsets, abs=6e-12)
    assert gain["charge_c"] == pytest.approx([3e-15, -3.5e-15], rel=0.03)


def test_settled_charge_refuses_a_short_group():
    offsets = [100e-12, -100e-12]
    t, ref, fb, current, level, period = _group_waves(offsets, 3, [1e-15] * 6)
    cut = t < 5.2 * period
    with pytest.raises(bench.BenchError):
        bench.settled_charge(t[cut], ref[cut], fb[cut], current[cut], level, period, 3)


@pytest.mark.parametrize("intercept", [-6e-16, 6e-16])
def test_static_error_lands_in_the_plant_with_either_sign(intercept):
    data = synthetic()
    offsets = data["detector"]["offset_s"]
    data["detector"]["charge_c"] = [intercept + 30e-6 * o for o in offsets]
    skewed = Parameters(data, "skewed")
    expected = -intercept / 30e-6
    assert skewed.static_error == pytest.approx(expected)
    vctrl = skewed.vctrl_for(8, 28 * constants.F_REF)
    _, errors = step_response(skewed, 8, vctrl, 8, 28, 0.0, 2.4e-6)
    assert np.mean(errors[-16:]) == pytest.approx(expected, abs=2e-12)


def test_window_edges_lag_and_lead_kept_apart():
    offsets = np.array([0.3, 0.4, 0.5, 0.6, -0.3, -0.4, -0.5, -0.6]) * 1e-9
    inside = np.array([True, True, False, False, True, True, True, False])
    edges = bench.window_edges(offsets, inside)
    assert edges["lag"] == pytest.approx(0.45e-9)
    assert edges["lead"] == pytest.approx(0.55e-9)
    swapped = bench.window_edges(-offsets, inside)
    assert swapped["lag"] == pytest.approx(0.55e-9)
    assert swapped["lead"] == pytest.approx(0.45e-9)


def test_window_that_never_closes_fails():
    offsets = np.array([0.3, 0.4, -0.3, -0.4]) * 1e-9
    with pytest.raises(bench.BenchError):
        bench.window_edges(offsets, np.array([True, True, True, False]))


# ------------------------------------------------------------------------------
# Band choice, both orders
# ------------------------------------------------------------------------------

def test_preset_bands_bracket_the_target(params):
    pair = preset_bands(params, 28)
    target = 28 * constants.F_REF
    assert len(pair) == 2
    fast, slow = pair
    assert params.frequency(fast, params.preset_v) >= target > params.frequency(slow, params.preset_v)
    assert slow == fast + 1


def test_band_for_prefers_vctrl_near_the_middle_in_both_orders():
    near = {"vctrl_v": [0.0, 1.2], "frequency_hz": [3.0e9, 4.0e9]}     # 3.5 GHz at 0.6 V
    far = {"vctrl_v": [0.0, 1.2], "frequency_hz": [3.4e9, 4.4e9]}      # 3.5 GHz at 0.12 V
    assert bench.band_for([near, far], 3.5e9, 1.2) == (0, pytest.approx(0.6))
    assert bench.band_for([far, near], 3.5e9, 1.2) == (1, pytest.approx(0.6))


def test_searched_band_keeps_the_nearer_of_the_pair_in_both_orders():
    above = {"vctrl_v": [0.0, 1.2], "frequency_hz": [3.1e9, 4.1e9]}     # 3.6 GHz at 0.6 V
    below = {"vctrl_v": [0.0, 1.2], "frequency_hz": [2.95e9, 3.95e9]}   # 3.45 GHz at 0.6 V
    faster = {"vctrl_v": [0.0, 1.2], "frequency_hz": [3.5e9, 4.5e9]}
    band, vctrl = bench.searched_band([faster, above, below], 3.5e9, 1.2)
    assert (band, vctrl) == (2, pytest.approx(0.66))
    nearer = {"vctrl_v": [0.0, 1.2], "frequency_hz": [3.01e9, 4.01e9]}  # 3.51 GHz at 0.6 V
    band, vctrl = bench.searched_band([faster, nearer, below], 3.5e9, 1.2)
    assert (band, vctrl) == (1, pytest.approx(0.588))


# ------------------------------------------------------------------------------
# Band curves and K_VCO
# ------------------------------------------------------------------------------

TABLE_VOLTS = np.linspace(0.0, 1.2, 61)


def split_of(vctrl):
    """A split that bends near 0.95 V, as the V-to-I's does."""
    return 0.2 + 0.1 * np.tanh(4 * (vctrl - 0.95)) + 0.05 * vctrl


def split_slope(vctrl):
    return 0.4 / np.cosh(4 * (vctrl - 0.95)) ** 2 + 0.05


def test_curve_in_the_split_follows_a_known_tuning():
    knots = np.linspace(0.0, 1.2, 5)
    curve = BandCurve(knots, 2e9 + 5e9 * split_of(knots), (TABLE_VOLTS, split_of(TABLE_VOLTS)))
    for vctrl in (0.2, 0.45, 0.62, 0.8, 1.1):
        assert curve.frequency(vctrl) == pytest.approx(2e9 + 5e9 * split_of(vctrl), rel=1e-4)
        assert curve.slope(vctrl) == pytest.approx(5e9 * split_slope(vctrl), rel=0.01)
    assert curve.vctrl_for(2e9 + 5e9 * split_of(0.7)) == pytest.approx(0.7, abs=1e-4)

    # the same points as a spline in vctrl miss the slope by more than the 2% allowed
    plain = BandCurve(knots, 2e9 + 5e9 * split_of(knots))
    assert abs(plain.slope(0.45) / (5e9 * split_slope(0.45)) - 1) > 0.02


def test_curve_without_a_table_is_the_spline_in_vctrl():
    knots = np.linspace(0.0, 1.2, 5)
    hertz = np.array([2.67, 3.01, 3.46, 4.01, 4.53]) * 1e9
    curve, natural = BandCurve(knots, hertz), CubicSpline(knots, hertz, bc_type="natural")
    for vctrl in (0.37, 0.6, 1.19):
        assert curve.frequency(vctrl) == pytest.approx(natural(vctrl), rel=1e-12)
        assert curve.slope(vctrl) == pytest.approx(natural(vctrl, 1), rel=1e-12, abs=1e-9)

    # held flat beyond the measured points
    assert curve.frequency(-0.1) == hertz[0] and curve.frequency(1.3) == hertz[-1]
    assert curve.slope(-0.1) == curve.slope(1.3) == 0.0


def test_spline_of_three_points_against_its_moments():
    # natural ends and a middle moment of -3, from 4 M1 = 6 (-1 - 1)
    tent = Spline([0.0, 1.0, 2.0], [0.0, 1.0, 0.0])
    assert tent(0.5) == pytest.approx((0.6875, 1.125), rel=1e-12)
    assert tent(1.5) == pytest.approx((0.6875, -1.125), rel=1e-12)
    assert tent(1.0)[1] == pytest.approx(0.0, abs=1e-12)
    assert tent(-1.0) == (0.0, 0.0) and tent(3.0) == (0.0, 0.0)

    # two points give the straight line between them
    assert Spline([0.0, 2.0], [3.0, -1.0])(0.5) == pytest.approx((2.0, -2.0), rel=1e-12)


def with_tuning(split, volts=TABLE_VOLTS):
    data = synthetic()
    for band in data["bands"]:
        band["tuning_vctrl_v"], band["tuning_split_v"] = list(volts), list(split)
    return data


def test_parameters_read_the_split_table():
    params = Parameters(with_tuning(split_of(TABLE_VOLTS)), "tuned")
    plain = Parameters(synthetic(), "plain")
    assert params.band_curves[8].table is not None and plain.band_curves[8].table is None
    for vctrl in (0.0, 0.3, 0.9, 1.2):
        assert params.frequency(8, vctrl) == pytest.approx(plain.frequency(8, vctrl), rel=1e-9)
    assert params.kvco(8, 0.45) != pytest.approx(plain.kvco(8, 0.45), rel=0.02)


@pytest.mark.parametrize("damage", ["falling", "flat", "short", "text", "one key"])
def test_garbled_split_table_fails(damage):
    split = split_of(TABLE_VOLTS)
    if damage == "falling":
        data = with_tuning(split[::-1])
    elif damage == "flat":
        data = with_tuning(np.where(TABLE_VOLTS > 1.0, split_of(1.0), split))
    elif damage == "short":
        data = with_tuning(split[:-1])
    elif damage == "text":
        data = with_tuning(["0.1"] * 60 + ["x"])
    else:
        data = with_tuning(split)
        del data["bands"][3]["tuning_vctrl_v"]
    with pytest.raises(ParameterError, match="tuning"):
        Parameters(data, damage)


def fake_ring(monkeypatch, tmp_path, frequencies, swing=0.3, stop=2.0e-9, split_points=61):
    """Stand-in for ngspice that writes a ring at the given frequencies and a rising split."""
    decks = []

    def simulate(env, name, body, title=None, includes=()):
        decks.append(body)
        t = np.linspace(0.0, stop, 4000)
        for index, frequency in enumerate(frequencies):
            diff = swing / 2 * np.sin(2 * np.pi * frequency * t)
            rows = np.column_stack([t, 1.3 + diff / 2, 1.3 - diff / 2])
            np.savetxt(tmp_path / f"{name}_{index}.txt", rows, header="time v(o3p) v(o3n)", comments="")
        volts = np.linspace(0.0, env["vdd"], split_points)
        np.savetxt(tmp_path / f"{name}_split.txt", np.column_stack([volts, 0.1 + 0.1 * volts]),
                   header="v-sweep split", comments="")
    monkeypatch.setattr(bench, "simulate", simulate)
    return {"vdd": 1.2, "folder": tmp_path}, decks


def test_band_runs_read_each_level_and_the_split(monkeypatch, tmp_path):
    env, decks = fake_ring(monkeypatch, tmp_path, [2.5e9, 3.1e9, 3.7e9])
    frequencies, split = bench.band_runs(env, 6, [0.0, 0.6, 1.2], [2.5e9, 3.1e9, 3.7e9], tuning=True)
    assert frequencies == pytest.approx([2.5e9, 3.1e9, 3.7e9], rel=1e-4)
    assert len(split["tuning_vctrl_v"]) == bench.TUNING_POINTS
    assert split["tuning_split_v"][-1] == pytest.approx(0.22)
    body = decks[0]
    assert body.count("alter vtune dc") == 3 and body.index("dc vtune") < body.index("alter vtune")
    assert "alterparam" not in body and "reset" not in body


@pytest.mark.parametrize("damage", ["short", "flat", "split"])
def test_band_runs_refuse_a_short_or_flat_run(monkeypatch, tmp_path, damage):
    env, _ = fake_ring(monkeypatch, tmp_path, [3.1e9], swing=0.05 if damage == "flat" else 0.3,
                       stop=1.0e-9 if damage == "short" else 2.0e-9, split_points=60 if damage == "split" else 61)
    with pytest.raises(bench.BenchError, match="band 6"):
        bench.band_runs(env, 6, [0.6], [3.1e9], tuning=True)


def kvco_check(levels, frequencies, band=8, vctrl=0.45):
    return {"band": band, "vctrl_v": vctrl, "levels_v": levels, "frequency_hz": frequencies}


def test_kvco_check_against_a_known_local_slope():
    params = Parameters(with_tuning(split_of(TABLE_VOLTS)), "tuned")
    model_slope = params.kvco(8, 0.45)
    same = bench.kvco_figures(params, kvco_check([0.446, 0.454], [3e9, 3e9 + 0.008 * model_slope]))
    assert same["kvco_3g5_difference_pct"] == pytest.approx(0.0, abs=1e-9)
    assert same["kvco_3g5_model_ghz_per_v"] == pytest.approx(model_slope / 1e9)
    assert (same["kvco_3g5_band"], same["kvco_3g5_vctrl_v"]) == (8, 0.45)
    lower = bench.kvco_figures(params, kvco_check([0.446, 0.454], [3e9, 3e9 + 0.008 * model_slope / 1.1]))
    assert lower["kvco_3g5_local_ghz_per_v"] == pytest.approx(model_slope / 1.1e9)
    assert lower["kvco_3g5_difference_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("check", [None, {"band": 8, "vctrl_v": 0.45, "levels_v": [0.446, 0.454]},
                                   kvco_check([0.454, 0.446], [3.0e9, 3.01e9]),
                                   kvco_check([0.446, 0.454], [3.01e9, 3.0e9]),
                                   kvco_check([0.446, 0.45, 0.454], [3.0e9, 3.005e9, 3.01e9])])
def test_kvco_check_refuses_a_garbled_check(params, check):
    with pytest.raises(bench.BenchError, match="K_VCO"):
        bench.kvco_figures(params, check)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def reference(start, count):
    return start + constants.T_REF * np.arange(1, count + 1)


def test_forced_ratio_sets_the_fb_div4_rate(params):
    plant = Plant(params)
    plant.forced_ratio = 1.007
    edges = plant.advance(64 * constants.T_REF, reference(0.0, 64))
    periods = np.diff(edges)
    assert periods == pytest.approx(4 * constants.T_REF / 1.007, rel=1e-6)
    assert plant.time == 64 * constants.T_REF


def test_stalled_and_disabled_plants_give_no_edges(params):
    plant = Plant(params)
    plant.stalled = True
    assert plant.advance(20 * constants.T_REF, reference(0.0, 20)) == []
    plant.stalled = False
    plant.enabled = False
    assert plant.advance(40 * constants.T_REF, reference(20 * constants.T_REF, 20)) == []
    plant.enabled = True
    assert len(plant.advance(80 * constants.T_REF, reference(40 * constants.T_REF, 40))) > 0


def test_preset_pulls_vctrl_to_the_preset_voltage(params):
    plant = Plant(params)
    plant.vctrl = 0.0
    plant.advance(8e-6, reference(0.0, 1000))
    assert plant.vctrl == pytest.approx(params.preset_v, abs=5e-3)


def test_band_and_modulus_set_the_count(params):
    plant = Plant(params)
    plant.vctrl = params.preset_v
    plant.band, plant.modulus = 3, 24
    edges = plant.advance(64 * constants.T_REF, reference(0.0, 64))
    expected = params.frequency(3, params.preset_v) / (4 * 24)
    assert 1 / np.mean(np.diff(edges)) == pytest.approx(expected, rel=1e-4)


def test_fb_leading_pulls_vctrl_down(params):
    plant = Plant(params)
    plant.preset = plant.hold = False
    plant.edge_noise = False
    plant.forced_ratio = 1.01
    plant.vctrl = 0.6
    plant.advance(20 * constants.T_REF, reference(0.0, 20))
    assert plant.vctrl < 0.6 - 0.01
    assert plant.phase_error < 0


def test_search_and_lock_from_power_up(params):
    sequencer = power_up_lock(params, 28, [8] * constants.BANDS)
    assert sequencer.lock and not sequencer.cal_fail
    assert sequencer.kept_band in preset_bands(params, 28)
    assert sequencer.watchdog_trips == 0
    assert 4e-6 < sequencer.lock_time() < 8e-6


def with_startup(offsets, times=None):
    """The synthetic plant with a V-to-I start-up offset on vctrl."""
    times = np.linspace(0.0, 20e-6, len(offsets)) if times is None else times
    return Parameters(synthetic(startup={"vref_f_op_v": 0.57, "bypass_open_s": 0.9e-6,
                                         "time_s": list(times), "vctrl_offset_v": list(offsets)}))


def decaying(start, tau, points=401):
    times = np.linspace(0.0, 20e-6, points)
    return with_startup(start * np.exp(-times / tau), times)


def test_startup_offset_reads_the_curve_and_holds_its_end():
    params = decaying(0.13, 3.8e-6)
    assert params.startup_offset(0.0) == pytest.approx(0.13)
    assert params.startup_offset(3.8e-6) == pytest.approx(0.13 / math.e, rel=1e-3)
    assert params.startup_offset(40e-6) == pytest.approx(params.startup_offset(20e-6))


def test_plant_runs_fast_by_the_offset_after_a_release(params):
    offset = with_startup([0.02, 0.02])
    plant = Plant(offset)
    plant.vctrl = 0.5
    plant.enabled = False
    plant.advance(constants.T_REF, reference(0.0, 1))
    plant.enabled = True
    assert plant.released == pytest.approx(constants.T_REF)
    plant.advance(2 * constants.T_REF, reference(constants.T_REF, 1))
    assert plant.v2i_offset == pytest.approx(0.02)
    assert plant.ring_frequency(0.5) == pytest.approx(params.frequency(8, 0.52), rel=1e-9)
    assert plant.ring_frequency(0.5) > params.frequency(8, 0.5)
    assert plant.ring_gain(0.5) == pytest.approx(params.kvco(8, 0.52), rel=1e-9)

    # a plant made enabled starts long after its release, with no offset
    settled = Plant(offset)
    settled.advance(constants.T_REF, reference(0.0, 1))
    assert settled.released is None and settled.v2i_offset == 0.0


def test_power_up_needs_the_startup_section():
    data = synthetic()
    del data["startup"]
    with pytest.raises(ParameterError, match="startup"):
        power_up_lock(Parameters(data), 28, [8] * constants.BANDS)


@pytest.mark.parametrize("startup, pattern", [
    ({"time_s": [1e-9, 2e-5], "vctrl_offset_v": [0.0, 0.0], "bypass_open_s": 9e-7}, "rise from 0"),
    ({"time_s": [0.0, 0.0], "vctrl_offset_v": [0.0, 0.0], "bypass_open_s": 9e-7}, "rise from 0"),
    ({"time_s": [0.0, 2e-5], "vctrl_offset_v": [0.0], "bypass_open_s": 9e-7}, "points"),
    ({"time_s": [0.0, 2e-5], "vctrl_offset_v": [0.0, "0.1"], "bypass_open_s": 9e-7}, "not numeric"),
    ({"time_s": [0.0, 2e-5], "vctrl_offset_v": [0.0, 0.0]}, "bypass_open_s"),
])
def test_garbled_startup_is_refused(startup, pattern):
    with pytest.raises(ParameterError, match=pattern):
        Parameters(synthetic(startup=startup))


def test_startup_drift_delays_the_settled_phase(params):
    plain = power_up_lock(params, 28, [8] * constants.BANDS)
    drifting = power_up_lock(decaying(0.13, 3.8e-6), 28, [8] * constants.BANDS)
    assert plain.ended_drift and drifting.ended_drift
    assert drifting.lock_time() > plain.lock_time() + 0.5e-6

    # the run went on until the last two blocks agreed
    assert drift_ended(drifting)
    assert drifting.cycle > drifting.lock_cycle + 2 * constants.LOCK_CYCLES


def test_a_phase_still_drifting_at_the_run_end_is_not_settled():
    # an offset that keeps falling to the run's end holds the phase off its final value
    times = np.linspace(0.0, 30e-6, 301)
    params = with_startup(0.3 - 0.01e6 * times, times)
    sequencer = power_up_lock(params, 28, [8] * constants.BANDS)
    assert sequencer.lock and not sequencer.ended_drift
    assert sequencer.cycle >= SETTLE_RUN_CYCLES
    settle, flag, settled = settle_and_flag(sequencer)
    assert not settled
    assert settle == pytest.approx(sequencer.cycle * constants.T_REF)


def test_unreachable_rate_sets_cal_fail(params):
    plant = Plant(params)
    plant.frequency_scale = 0.5
    sequencer = Sequencer(plant, 32, [8] * constants.BANDS)
    sequencer.run(LOCK_RUN_CYCLES)
    assert sequencer.cal_fail and not sequencer.lock


# ------------------------------------------------------------------------------
# Missing, empty and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_parameter_file(tmp_path):
    with pytest.raises(ParameterError, match="not found"):
        Parameters.load(tmp_path / "parameters.json")


def test_empty_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("")
    with pytest.raises(ParameterError, match="empty"):
        Parameters.load(path)


def test_garbled_parameter_file():
    with pytest.raises(ParameterError, match="garbled"):
        Parameters.load(CASES / "model_garbled.json")


@pytest.mark.parametrize("key", ["bands", "pump", "detector", "filter", "v2i_pole_hz", "divider_delay_s"])
def test_missing_key_names_the_file_and_key(tmp_path, key):
    data = synthetic()
    del data[key]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=key) as error:
        Parameters.load(path)
    assert str(path) in str(error.value)


def test_non_numeric_and_non_finite_values_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic(v2i_pole_hz="fast")))
    with pytest.raises(ParameterError, match="v2i_pole_hz"):
        Parameters.load(path)
    data = synthetic()
    data["bands"][3]["frequency_hz"][2] = None
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=r"bands\[3\]"):
        Parameters.load(path)


def test_garbled_noise_table_fails(tmp_path):
    env = {"folder": tmp_path}
    (tmp_path / "noise.txt").write_text("frequency frequency onoise_a onoise_b\n1 1 2 3\n")
    with pytest.raises(bench.BenchError, match="header"):
        bench.noise_table(env, "noise", ["onoise_a", "onoise_c"])
    with pytest.raises(bench.BenchError, match="not found"):
        bench.noise_table(env, "absent", ["onoise_a"])


def test_device_totals_leave_out_contributions():
    vectors = {"onoise_n.x1.m1": 1, "onoise_n.x1.m1_flicker": 2, "onoise_n.x1.r1 1/f noise": 3,
               "onoise_n.x1.r1": 4, "onoise_spectrum": 5}
    assert sorted(bench.device_totals(vectors)) == ["onoise_n.x1.m1", "onoise_n.x1.r1"]


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="signoff"):
        bench.environment()


# ------------------------------------------------------------------------------
# Plant cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "slow", "fast", "rc_slow", "rc_fast"])
def test_plant_cases_load(corner):
    params = load_plant(corner)
    assert params.corner == corner
    assert params.path == str(plant_file(corner))
    assert "generated_by" in params.data


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

NOISE = {
    "isf": {"phase": [0.0, 0.25, 0.5, 0.75], "shift_s_per_c": [2e3, 0.0, -2e3, 0.0], "frequency_hz": 4e9, "band": 0},
    "ring": {"phase": [0.125, 0.625], "frequency_hz": [1e5, 1e8, 1e9],
             "current_a2_per_hz": [[1e-22, 1e-22, 1e-22], [1e-22, 1e-22, 1e-22]]},
    "v2i": {"frequency_hz": [1e5, 1e9], "vctrl_v2_per_hz": [1e-16, 1e-16],
            "sets": {name: {"tail_s": [1e-18] * 2, "tail_l": [1e-18] * 2, "split": [4e-18] * 2}
                     for name in ("v2i", "bias")},
            "gains": {"band": 0, "vctrl_v": 0.6, "probes": {
                "tail_s": {"step_a": 4e-6, "frequency_hz": [4.02e9, 3.98e9], "tail_s_v": [0.64, 0.63],
                           "tail_l_v": [0.44, 0.44]},
                "tail_l": {"step_a": 4e-6, "frequency_hz": [3.94e9, 4.06e9], "tail_s_v": [0.63, 0.63],
                           "tail_l_v": [0.45, 0.44]},
                "ib_v2i": {"step_a": 0.25e-6, "frequency_hz": [4.005e9, 3.995e9], "tail_s_v": [0.636, 0.632],
                           "tail_l_v": [0.444, 0.442]}}}},
    "filter": {"frequency_hz": [1e5, 1e9], "vctrl_v2_per_hz": [1e-17, 1e-17]},
    "receiver_jitter_s": 1e-12,
    "divider_jitter_s": 2e-12,
}


def test_pump_edge_jitter_follows_its_formula(params):
    variance = (1e-22 * 0.4e-9 + 1e-26 * (8e-9 - 0.4e-9)) / (2 * 8e-9 ** 2)
    assert params.pump_edge_jitter(8, 0.6) == pytest.approx(8e-9 / 30e-6 * math.sqrt(variance / 2), rel=1e-9)
    assert params.pump_edge_jitter(4, 0.6) == pytest.approx(2 * params.pump_edge_jitter(8, 0.6), rel=1e-9)


def test_edge_jitter_sources_scale_with_their_sigma():
    data = synthetic(noise=json.loads(json.dumps(NOISE)))
    once = jitter(Parameters(data, "once"), 8)
    data["noise"]["divider_jitter_s"] = 4e-12
    twice = jitter(Parameters(data, "twice"), 8)
    assert twice["divider"] == pytest.approx(2 * once["divider"], rel=1e-9)
    assert twice["receiver"] == pytest.approx(once["receiver"], rel=1e-9)
    assert once["divider"] == pytest.approx(2 * once["receiver"], rel=1e-9)
    assert once["total"] == pytest.approx(math.sqrt(sum(once[k] ** 2 for k in once if k != "total")))
    # the two vctrl sources share one path, so their jitter goes as the root of their densities
    split = jitter(Parameters(data, "split"), 8, referral="split")
    assert split["v2i"] == pytest.approx(math.sqrt(10) * split["filter"], rel=1e-9)
    assert split["filter"] == pytest.approx(once["filter"], rel=1e-9)


def test_jitter_without_noise_fails(params):
    with pytest.raises(ParameterError, match="noise"):
        jitter(params, 8)


def test_loss_of_lock_restarts_the_search(params):
    sequencer = power_up_lock(params, 28, [8] * constants.BANDS)
    assert sequencer.lock
    first = sequencer.kept_band
    sequencer.plant.frequency_scale = 1.08
    sequencer.run(LOCK_RUN_CYCLES)
    assert sequencer.loss_of_lock
    assert sequencer.lock and sequencer.kept_band > first


def test_loss_of_lock_waits_for_the_preset(params):
    sequencer = power_up_lock(params, 28, [8] * constants.BANDS)
    assert sequencer.lock
    sequencer.plant.vctrl = 1.1
    states = []
    for _ in range(constants.STARTUP_CYCLES + 64):
        sequencer.run(1)
        states.append(sequencer.state)
    assert not sequencer.lock and sequencer.loss_of_lock
    first = states.index("startup")
    assert states[first:first + constants.STARTUP_CYCLES + 1] == ["startup"] * constants.STARTUP_CYCLES + ["search"]
    assert sequencer.plant.preset


# ------------------------------------------------------------------------------
# Reach of the pump
# ------------------------------------------------------------------------------

def falling_pump(top, bottom):
    """Synthetic pump whose top side fades from 1.0 V to vdd and bottom side from 0.2 V to 0 V."""
    data = synthetic()
    volts = np.array(data["pump"]["vctrl_v"])
    fade_top = np.clip((1.2 - volts) / 0.2, 0.0, 1.0)
    fade_bottom = np.clip(volts / 0.2, 0.0, 1.0)
    for key, fade in ((top, fade_top), (bottom, fade_bottom)):
        data["pump"][key] = [list(np.array(curve) * fade) for curve in data["pump"][key]]
    return Parameters(data)


@pytest.mark.parametrize("top, bottom", [("up_a", "down_a"), ("down_a", "up_a")])
def test_pump_reach_known_answer(top, bottom):
    params = falling_pump(top, bottom)
    low, high = params.pump_reach(8)
    assert low == pytest.approx(0.1, abs=1.5e-3)
    assert high == pytest.approx(1.1, abs=1.5e-3)
    low, high = params.pump_reach(8, share=0.25)
    assert low == pytest.approx(0.05, abs=1.5e-3)
    assert high == pytest.approx(1.15, abs=1.5e-3)


def test_pump_reach_fails_on_a_dead_side():
    data = synthetic()
    data["pump"]["up_a"] = [[0.0] * len(curve) for curve in data["pump"]["up_a"]]
    with pytest.raises(ParameterError, match="unbalanced"):
        Parameters(data).pump_reach(8)


def test_corner_figures_take_the_worst_band_in_both_orders(params):
    pairs = {modulus: keepable_bands(params, modulus) for modulus in constants.MODULUS.values()}
    low_band, high_band = pairs[20][0], pairs[32][-1]
    for wide, narrow in ((low_band, high_band), (high_band, low_band)):
        table = [8] * constants.BANDS
        table[wide], table[narrow] = 12, 5
        figures = corner_figures(params, table)
        bandwidths = {key: value for key, value in figures.items()
                      if key.startswith("bandwidth_") and "_band" in key}
        margins = [value for key, value in figures.items() if key.startswith("phase_margin_") and "_band" in key]
        assert figures["bandwidth_max_mhz"] == max(bandwidths.values())
        assert figures["bandwidth_min_mhz"] == min(bandwidths.values())
        assert figures["phase_margin_min_deg"] == min(margins)
        assert max(bandwidths, key=bandwidths.get).endswith(f"band{wide}_mhz")
        assert min(bandwidths, key=bandwidths.get).endswith(f"band{narrow}_mhz")
        assert figures["lock_time_us"] >= figures["lock_flag_us"]


def test_isf_ignores_a_double_crossing_at_a_kick():
    crossings, kicks, expected = kicked_crossings(lambda phase: 1e-12)
    glitch = crossings[np.searchsorted(crossings, kicks[5])] + 125e-12
    doubled = np.sort(np.concatenate([crossings, [glitch]]))
    _, shifts = isf_from_crossings(doubled, kicks, 2, start=0.5e-9)
    assert shifts == pytest.approx(expected[:, 1], abs=1e-15)


# ------------------------------------------------------------------------------
# Filter with the pump at rest
# ------------------------------------------------------------------------------

FILTER = {"r_ohm": 10e3, "c1_f": 35e-12, "c2_f": 1.75e-12}
PUMP_SHARE = {"direct_f": 0.3e-12, "branch_r_ohm": 180e3, "branch_c_f": 0.5e-12}


def admittances(filter_values=FILTER, share=PUMP_SHARE):
    frequency = np.logspace(3, math.log10(62.5e6), 50)
    alone = loaded_admittance({**filter_values, "branch_r_ohm": 1.0, "branch_c_f": 0.0}, frequency)
    pump = loaded_admittance({"r_ohm": 1.0, "c1_f": 0.0, "c2_f": share["direct_f"],
                                    "branch_r_ohm": share["branch_r_ohm"], "branch_c_f": share["branch_c_f"]},
                                   frequency)
    return frequency, alone + pump, alone


def test_loaded_filter_recovers_the_pump_branch():
    fit = fit_loaded_filter(*admittances())
    assert fit["r_ohm"] == pytest.approx(10e3, rel=1e-3)
    assert fit["c1_f"] == pytest.approx(35e-12, rel=1e-3)
    assert fit["c2_f"] == pytest.approx(2.05e-12, rel=0.01)
    assert fit["branch_r_ohm"] == pytest.approx(180e3, rel=0.03)
    assert fit["branch_c_f"] == pytest.approx(0.5e-12, rel=0.03)
    assert fit["misfit"] < 0.005


def test_loaded_filter_lowers_the_phase_margin(params):
    vctrl = params.vctrl_for(8, 28 * constants.F_REF)
    alone = loop_figures(open_loop(params, 8, vctrl, 8, 28))
    fit = fit_loaded_filter(*admittances({"r_ohm": params.r, "c1_f": params.c1, "c2_f": params.c2}))
    params.c2, params.branch_r, params.branch_c = fit["c2_f"], fit["branch_r_ohm"], fit["branch_c_f"]
    loaded = loop_figures(open_loop(params, 8, vctrl, 8, 28))
    assert 1.0 < alone["phase_margin_deg"] - loaded["phase_margin_deg"] < 6.0


def test_loaded_filter_refuses_garbled_input():
    frequency, loaded, alone = admittances()
    with pytest.raises(ParameterError, match="matching"):
        fit_loaded_filter(frequency[:-1], loaded, alone)
    with pytest.raises(ParameterError, match="matching"):
        fit_loaded_filter(frequency[:5], loaded[:5], alone[:5])
    broken = loaded.copy()
    broken[7] = np.nan
    with pytest.raises(ParameterError, match="finite"):
        fit_loaded_filter(frequency, broken, alone)
    # a pump share that an RC branch cannot follow
    wrong = loaded + 2e-5 * np.sin(np.log(frequency))
    with pytest.raises(ParameterError, match="misfit"):
        fit_loaded_filter(frequency, wrong, alone)


def test_filter_branch_needs_both_values(params):
    data = synthetic()
    data["filter"] = dict(data["filter"], branch_r_ohm=180e3)
    with pytest.raises(ParameterError, match="branch_c_f"):
        Parameters(data, "half")


# ------------------------------------------------------------------------------
# Trim path of the pump
# ------------------------------------------------------------------------------

CARRIED = (0.06, 0.005)


def ringing_kernel(peak=1.2e-3, decay=60.0, period=90.0, lags=81, sign=1.0):
    """Trim lags after the carried ones: a damped ring that starts at zero, one value a cycle."""
    lag = np.arange(1, lags + 1, dtype=float)
    trim = np.where(lag > len(CARRIED), 1.0, 0.0) * np.sin(2 * np.pi * (lag - len(CARRIED)) / period)
    return sign * peak * np.exp(-lag / decay) * trim


def kernel_run(trim, carried=CARRIED, rest=0.2e-15, one_sided=-5.6e-15, clocks=TRIM_CLOCKS, period=8e-9,
               rest_cycles=8, after=64, scatter=0.0, seed=7, driven=True):
    """Trim run whose charges follow a known kernel, the rest charge and the clocks driving it from the first cycle."""
    count = rest_cycles + 10 + after
    edges = 4e-9 + period * np.arange(count, dtype=float)
    pushed = (np.arange(count) >= rest_cycles) & (np.arange(count) < rest_cycles + 10) & driven
    offsets = np.where(pushed, -200e-12, 0.0)
    charge = np.where(pushed, one_sided, rest)
    drive = charge + np.where(pushed, 0.0, clocks)
    lags = np.zeros(count)
    lags[:min(trim.size, count)] = trim[:count]
    charges = charge * (1 - sum(carried))
    for n in range(1, count):
        earlier = slice(n - 1, None, -1)
        charges[n] += np.dot(carried[:n], charge[earlier][:len(carried)]) + np.dot(lags[:n], drive[earlier])
    if scatter:
        charges = charges + np.random.default_rng(seed).normal(0.0, scatter, count)
    samples = edges - 1e-9
    return {"edge_s": edges.tolist(), "offset_s": offsets.tolist(), "charge_c": charges.tolist(),
            "sample_s": samples.tolist(), "rep_offset_v": np.zeros(count).tolist(), "period_s": period,
            "vout_v": 0.6}


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("rest", [0.2e-15, -1.0e-15])
def test_trim_kernel_recovers_a_known_path(sign, rest):
    truth = ringing_kernel(sign=sign)
    fit = trim_fit(kernel_run(truth, rest=rest))
    kernel = fit["kernel"]
    assert fit["carried"] == pytest.approx(sum(CARRIED), rel=0.02)
    assert kernel[0] == pytest.approx(CARRIED[0], rel=0.05)
    peak = np.max(np.abs(truth))
    assert np.max(np.abs(kernel[2:60] - truth[2:60])) < 0.1 * peak
    assert fit["gain"] == pytest.approx(np.sum(truth[2:kernel.size]), abs=0.1 * abs(np.sum(truth)))
    assert fit["rest_c"] == pytest.approx(rest, abs=2e-18)
    assert fit["misfit_c"] < 1e-18


def test_trim_kernel_holds_under_charge_scatter():
    truth = ringing_kernel()
    fit = trim_fit(kernel_run(truth, scatter=0.5e-18))
    peak = np.max(np.abs(truth))
    assert np.max(np.abs(fit["kernel"][2:60] - truth[2:60])) < 0.15 * peak
    assert fit["gain"] == pytest.approx(np.sum(truth[2:81]), rel=0.2)


def test_trim_kernel_ends_where_the_clocks_move_it():
    truth = ringing_kernel()
    fit = trim_fit(kernel_run(truth, rest=0.9e-15, one_sided=-2.9e-15))
    resolved = fit["resolved_lags"]
    assert fit["kernel"].size == resolved < fit["record_lags"]
    assert np.max(np.abs(fit["kernel"][2:] - truth[2:resolved])) < 0.15 * np.max(np.abs(truth))
    clean = trim_fit(kernel_run(truth))
    assert clean["resolved_lags"] == clean["record_lags"]

    # a rest charge near the one-sided one resolves no response, of either sign
    for rest in (1.8e-15, -1.2e-15):
        with pytest.raises(ParameterError, match="without an undriven run"):
            trim_fit(kernel_run(truth, rest=rest, one_sided=-2.9e-15))


@pytest.mark.parametrize("rest", [1.8e-15, -1.2e-15])
def test_undriven_run_takes_out_the_step(rest):
    truth = ringing_kernel()
    run = kernel_run(truth, rest=rest, one_sided=-2.9e-15)
    assert trim_needs_undriven(run)
    assert not trim_needs_undriven(kernel_run(truth))
    run["undriven_charge_c"] = kernel_run(truth, rest=rest, one_sided=-2.9e-15, driven=False)["charge_c"]
    fit = trim_fit(run)
    assert fit["undriven"] and fit["resolved_lags"] == fit["record_lags"]
    assert fit["carried"] == pytest.approx(sum(CARRIED), rel=0.02)
    # the last lags are seen by the last cycles alone
    assert np.max(np.abs(fit["kernel"][2:] - truth[2:fit["record_lags"]])) < 0.15 * np.max(np.abs(truth))


@pytest.mark.parametrize("change", [
    lambda run: run.update(undriven_charge_c=run["undriven_charge_c"][:-1]),
    lambda run: run["undriven_charge_c"].__setitem__(40, float("nan")),
    lambda run: run.update(undriven_charge_c="none"),
])
def test_garbled_undriven_run_fails(change):
    truth = ringing_kernel()
    run = kernel_run(truth, rest=1.8e-15, one_sided=-2.9e-15)
    run["undriven_charge_c"] = kernel_run(truth, rest=1.8e-15, one_sided=-2.9e-15, driven=False)["charge_c"]
    change(run)
    with pytest.raises(ParameterError, match="undriven"):
        trim_fit(run)


def test_trim_kernel_of_a_doubled_path_doubles():
    single = trim_fit(kernel_run(ringing_kernel()))
    double = trim_fit(kernel_run(ringing_kernel(peak=2.4e-3)))
    assert double["gain"] == pytest.approx(2 * single["gain"], rel=0.05)
    assert double["carried"] == pytest.approx(single["carried"], rel=0.01)


def test_trim_kernel_needs_a_response():
    flat = kernel_run(np.zeros(81), carried=(0.0, 0.0), scatter=0.5e-18)
    with pytest.raises(ParameterError, match="scatter"):
        trim_fit(flat)


def test_trim_kernel_refuses_charges_it_cannot_follow():
    run = kernel_run(ringing_kernel())
    charges = np.asarray(run["charge_c"])
    charges[30::2] += 20e-18
    run["charge_c"] = charges.tolist()
    with pytest.raises(ParameterError, match="misfit"):
        trim_fit(run)


def test_trim_current_follows_the_kernel(params):
    trim = ringing_kernel()
    params.trim = trim_fit(kernel_run(trim))
    kernel = params.trim["kernel"]
    plant = Plant(params)
    plant.preset = plant.hold = False
    plant.enabled = False
    plant.vctrl = 0.6
    charges = [3e-15, 0.0, -1e-15, 0.0, 0.0]
    history = []
    for charge in charges:
        plant.state[6] = charge
        plant._trim_cycle_end()
        history.insert(0, charge)
        expected = np.dot(kernel[:len(history)], history) / constants.T_REF
        assert plant.trim_current == pytest.approx(expected, rel=1e-12)
        assert plant.state[6] == 0.0

    # the cycle keeps its charge less the carried share, and the held current reaches C2
    plant.up = True
    m = plant._matrix()
    up = params.pump_current(plant.pump_code, 0.6)[0]
    leak = params.pump_leakage(0.6)
    assert m[0, 4] * params.c2 == pytest.approx(leak + up * (1 - params.trim["carried"]) + plant.trim_current)
    assert m[6, 4] == pytest.approx(up)


def test_trim_cycles_end_half_a_period_after_each_reference_edge(params):
    params.trim = trim_fit(kernel_run(ringing_kernel()))
    plant = Plant(params)
    plant.preset = plant.hold = False
    plant.enabled = False
    plant.vctrl = 0.6
    ends = []
    original = plant._trim_cycle_end

    def record():
        ends.append(plant.time)
        original()
    plant._trim_cycle_end = record
    reference = constants.T_REF * np.arange(1, 4)
    plant.advance(reference[-1] + constants.T_REF, reference)
    assert ends == pytest.approx(list(reference + constants.T_REF / 2), abs=1e-15)


def test_trim_kernel_in_the_linear_loop(params):
    params.trim = trim_fit(kernel_run(ringing_kernel()))
    kernel = params.trim["kernel"]
    assert trim_transfer(params, 0.0) == pytest.approx(1 + np.sum(kernel[2:]), rel=1e-9)
    # one lag alone is its share, delayed and held over a period
    params.trim = dict(params.trim, kernel=np.array([0.0, 0.0, 0.05]), carried=0.0)
    w = 2 * np.pi * 2e6
    s = 1j * w
    hold = math.sin(w * constants.T_REF / 2) / (w * constants.T_REF / 2)
    assert trim_transfer(params, s) == pytest.approx(1 + 0.05 * hold * np.exp(-3 * s * constants.T_REF))
    vctrl = params.vctrl_for(8, 28 * constants.F_REF)
    params.trim = trim_fit(kernel_run(ringing_kernel(peak=6e-3)))
    with_trim = loop_figures(open_loop(params, 8, vctrl, 8, 28))
    plain = loop_figures(open_loop(params, 8, vctrl, 8, 28, trim=False))
    assert with_trim["phase_margin_deg"] != pytest.approx(plain["phase_margin_deg"], abs=0.1)
    params.trim = None
    assert loop_figures(open_loop(params, 8, vctrl, 8, 28))["phase_margin_deg"] == \
        pytest.approx(plain["phase_margin_deg"])


def test_trim_run_lands_in_the_parameters():
    params = Parameters(synthetic(pump_trim=kernel_run(ringing_kernel())), "trimmed")
    figures = trim_figures(params)
    assert figures["trim_carried"] == pytest.approx(sum(CARRIED), rel=0.02)
    assert figures["trim_lags"] == params.trim["kernel"].size
    assert 0 <= figures["trim_misfit_af"] < 1
    with pytest.raises(ParameterError, match="trim"):
        trim_figures(Parameters(synthetic(), "plain"))


@pytest.mark.parametrize("change", [
    lambda run: run.pop("charge_c"),
    lambda run: run.pop("edge_s"),
    lambda run: run.update(charge_c=run["charge_c"][:-1]),
    lambda run: run.update(rep_offset_v=run["rep_offset_v"][:-2]),
    lambda run: run["charge_c"].__setitem__(30, float("nan")),
    lambda run: run.update(offset_s=[0.0] * len(run["offset_s"])),
    lambda run: run.update(period_s="8n"),
    lambda run: run.update(edge_s=run["edge_s"][::-1]),
    lambda run: run["offset_s"].__setitem__(12, run["offset_s"][0]),
    lambda run: run["offset_s"].__setitem__(30, run["offset_s"][0] - 50e-12),
    lambda run: run.update(charge_c=[-q for q in run["charge_c"]]),
    lambda run: run.update({key: run[key][:40] for key in ("edge_s", "offset_s", "charge_c")}),
    lambda run: run.update({key: run[key][6:] for key in ("edge_s", "offset_s", "charge_c")}),
])
def test_garbled_trim_run_fails(change):
    run = kernel_run(ringing_kernel())
    change(run)
    with pytest.raises(ParameterError, match="pump_trim"):
        Parameters(synthetic(pump_trim=run), "garbled")


def test_local_gain_replaces_the_band_curve(params):
    plant = Plant(params)
    plant.band = 8
    plant.hold_gain(0.6, 3.5e9, 1.6e9)
    assert plant.ring_frequency(0.61) == pytest.approx(3.5e9 + 16e6)
    assert plant.ring_gain(0.3) == pytest.approx(1.6e9)


def test_trim_run_pushes_one_side_between_balanced_cycles():
    edges, offsets = bench.trim_edges()
    pushed = np.flatnonzero(offsets)
    assert np.all(offsets[pushed] == bench.TRIM_OFFSET) and bench.TRIM_OFFSET < 0
    assert pushed.tolist() == list(range(bench.TRIM_REST, bench.TRIM_REST + bench.TRIM_PUSH))
    assert np.allclose(np.diff(edges), constants.T_REF)
    assert bench.TRIM_REST >= TRIM_START + TRIM_BEFORE_MIN
    assert bench.TRIM_AFTER >= TRIM_TAIL + TRIM_AFTER_MIN


def test_least_margin_without_the_state_in_both_orders(params):
    params.trim = trim_fit(kernel_run(ringing_kernel(peak=1.5e-2)))
    pairs = {modulus: keepable_bands(params, modulus) for modulus in constants.MODULUS.values()}
    low_band, high_band = pairs[20][0], pairs[32][-1]
    for wide, narrow in ((low_band, high_band), (high_band, low_band)):
        table = [8] * constants.BANDS
        table[wide], table[narrow] = 12, 5
        figures = corner_figures(params, table)
        plain = [loop_at(params, band, modulus, table[band], trim=False)["phase_margin_deg"]
                 for modulus in constants.MODULUS.values() for band in keepable_bands(params, modulus)]
        assert figures["phase_margin_min_no_trim_deg"] == pytest.approx(min(plain))
        assert figures["phase_margin_min_no_trim_deg"] != pytest.approx(figures["phase_margin_min_deg"], abs=0.1)


def test_band_curve_crossing_below_a_ripple_at_the_top():
    # rising through the lock region, then a dip above 1.1 V as the split flattens
    volts = [0.0, 0.3, 0.6, 0.9, 1.1, 1.2]
    hertz = [3.0e9, 3.3e9, 3.6e9, 3.9e9, 4.1e9, 4.05e9]
    curve = BandCurve(volts, hertz)
    vctrl = curve.vctrl_for(3.45e9)
    assert 0.3 < vctrl < 0.6
    assert curve.frequency(vctrl) == pytest.approx(3.45e9, rel=1e-9)
    # below the first point and above every point there is no crossing
    assert curve.vctrl_for(2.9e9) is None
    assert curve.vctrl_for(4.2e9) is None


def test_band_curve_falling_curve_has_no_crossing():
    curve = BandCurve([0.0, 0.6, 1.2], [4.0e9, 3.5e9, 3.0e9])
    assert curve.vctrl_for(3.4e9) is None


def test_corner_figures_give_an_unsettled_rate_the_run_length(params, monkeypatch):
    real = power_up_lock

    def never_at_3g0(params, modulus, table, seed=1):
        sequencer = real(params, modulus, table, seed)
        if modulus == 24:
            sequencer.lock_cycle = None
        return sequencer

    monkeypatch.setattr(rotor.figures, "power_up_lock", never_at_3g0)
    figures = corner_figures(params, constants.PUMP_TABLE)
    assert figures["unsettled_rates"] == 1
    assert figures["lock_time_us"] == pytest.approx(LOCK_RUN_CYCLES * constants.T_REF * 1e6)
    assert figures["lock_time_us"] > 8
    assert any(key.startswith("bandwidth_3g0_band") for key in figures)
    assert figures["bandwidth_min_mhz"] > 0


def test_corner_figures_count_no_unsettled_rate_when_all_lock(params):
    assert corner_figures(params, constants.PUMP_TABLE)["unsettled_rates"] == 0


# ------------------------------------------------------------------------------
# Supply inputs
# ------------------------------------------------------------------------------

SUPPLY = {"rate_hz": 4e9, "band": 0, "vctrl_v": 0.6, "push_vdd_hz_per_v": -0.3e9, "push_vcc_hz_per_v": 0.1e9}


def supplied(*others, **changes):
    runs = [{**SUPPLY, **changes}, *others]
    return Parameters(synthetic(noise=json.loads(json.dumps(NOISE)), supply=runs), "supplied")


def test_supply_jitter_follows_the_vctrl_path():
    # A rail of density D pushing by P acts as vctrl noise of D P / K_VCO.
    params = supplied()
    f_out = 32 * constants.F_REF
    kvco = params.kvco(0, params.vctrl_for(0, f_out))
    v2i = jitter(params, 8)["v2i"]
    density = math.sqrt(1e-16) * kvco / abs(SUPPLY["push_vdd_hz_per_v"])
    assert supply_jitter(params, "vdd", density, 8) == pytest.approx(v2i, rel=1e-6)
    assert supply_jitter(params, "vdd", 2 * density, 8) == pytest.approx(2 * v2i, rel=1e-6)
    assert supply_jitter(params, "vcc", density, 8) == pytest.approx(v2i / 3, rel=1e-6)


def test_supply_transfer_is_the_pushing_through_the_error_transfer():
    params = supplied()
    f_out = 32 * constants.F_REF
    loop = open_loop(params, 0, params.vctrl_for(0, f_out), 8, 32)
    f = np.array([1e5, 3e6, 30e6])
    transfer = supply_transfer(params, "vdd", 8)(f) * (1 + loop(f))
    assert transfer == pytest.approx(SUPPLY["push_vdd_hz_per_v"] / (2j * np.pi * f * f_out), rel=1e-9)
    flipped = supply_transfer(supplied(push_vdd_hz_per_v=0.3e9), "vdd", 8)(f) * (1 + loop(f))
    assert flipped == pytest.approx(-transfer, rel=1e-9)


def test_supply_sideband_far_above_the_loop():
    # 1 mV at 60 MHz: beta = P A / f_m, each sideband beta / 2
    params = supplied(push_vdd_hz_per_v=-0.58e9)
    expected = 20 * math.log10(0.58e9 * 1e-3 / 60e6 / 2)
    assert supply_sideband_dbc(params, "vdd", 1e-3, 60e6, 8) == pytest.approx(expected, abs=0.2)
    louder = supply_sideband_dbc(params, "vdd", 2e-3, 60e6, 8)
    assert louder - supply_sideband_dbc(params, "vdd", 1e-3, 60e6, 8) == pytest.approx(6.0206, abs=1e-3)


def test_plant_ring_follows_the_rails(params):
    plant = Plant(supplied())
    plant.band = 0
    plant.vctrl = 0.6
    free = plant.ring_frequency()
    plant.vdd_offset = 2e-3
    scale = free / SUPPLY["rate_hz"]
    assert plant.ring_frequency() - free == pytest.approx(-0.3e9 * 2e-3 * scale, rel=1e-9)
    plant.vdd_offset, plant.vcc_offset = 0.0, -1e-3
    assert plant.ring_frequency() - free == pytest.approx(-0.1e9 * 1e-3 * scale, rel=1e-9)


def test_supply_section_is_optional_but_needed_for_pushing(params):
    assert params.supply is None
    with pytest.raises(ParameterError, match="supply"):
        params.pushing("vdd")
    with pytest.raises(ParameterError, match="rail"):
        supplied().pushing("vss")


@pytest.mark.parametrize("key", ["push_vdd_hz_per_v", "rate_hz"])
def test_garbled_supply_section_fails(key):
    with pytest.raises(ParameterError, match=key):
        supplied(**{key: "fast"})


def test_bench_supply_figures_read_the_measured_band():
    figures = bench.supply_figures(supplied(), 0)
    assert figures["supply_band"] == 0
    assert figures["push_vdd_mhz_per_mv"] == pytest.approx(-0.3)
    assert figures["push_vcc_mhz_per_mv"] == pytest.approx(0.1)
    assert figures["jitter_supply_vdd_ps"] == pytest.approx(3 * figures["jitter_supply_vcc_ps"], rel=1e-6)


def test_bench_supply_figures_need_the_section(params):
    with pytest.raises(bench.BenchError, match="supply"):
        bench.supply_figures(params, 0)


def test_bench_supply_figures_need_the_kept_band():
    with pytest.raises(bench.BenchError, match="band 3"):
        bench.supply_figures(supplied({**SUPPLY, "band": 1}), 3)


def test_pushing_of_two_bands_needs_a_band_and_takes_the_nearest():
    params = supplied({**SUPPLY, "band": 5, "push_vdd_hz_per_v": 0.2e9})
    with pytest.raises(ParameterError, match="name one"):
        params.pushing("vdd")
    assert params.pushing("vdd", band=0) == pytest.approx(-0.3e9)
    assert params.pushing("vdd", band=5) == pytest.approx(0.2e9)
    assert params.pushing("vdd", band=2) == pytest.approx(-0.3e9)
    assert params.pushing("vdd", band=4) == pytest.approx(0.2e9)
    assert params.pushing("vdd", 2e9, band=5) == pytest.approx(0.1e9)


def test_supply_band_must_be_a_band_number():
    with pytest.raises(ParameterError, match="band number"):
        supplied(band=16)
