# ==============================================================================
# test_measure.py                          Unit tests of the measurement library
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from rotor.measure import (MeasureError, band_overlap_pct, crossings, duty_pct, frequency,
                           peak_overshoot, phase_errors, read_printed, read_wrdata, settling_time,
                           spur_dbc, startup_offsets, static_phase_error, supply_pushing)

CASES = Path(__file__).parent / "cases"


def square(t, freq, duty, low=0.0, high=1.0, edge=20e-12, delay=0.0):
    # trapezoid clock, low at t = delay, rising half an edge later
    period = 1.0 / freq
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_read_genuine_paired_file():
    data = read_wrdata(CASES / "measure_wrdata_rc.txt", ["in", "out"])
    assert set(data) == {"t", "in", "out"}
    assert data["t"].size == 137
    assert np.all(np.diff(data["t"]) > 0.0)
    assert data["in"].max() == pytest.approx(1.0)

    # 1 kohm into 1 pF, step centred at 1.01 ns
    half = crossings(data["t"], data["out"], 0.5)[0]
    assert half == pytest.approx(1.01e-9 + 1e-9 * math.log(2.0), rel=0.02)


def test_read_genuine_single_scale_with_header():
    paired = read_wrdata(CASES / "measure_wrdata_rc.txt", ["in", "out"])
    named = read_wrdata(CASES / "measure_wrdata_rc_named.txt", ["in", "out"])
    for key in ("t", "in", "out"):
        np.testing.assert_array_equal(named[key], paired[key])


def test_read_hand_paired_file():
    data = read_wrdata(str(CASES / "measure_paired.txt"), ["up", "dn"])
    np.testing.assert_allclose(data["t"], np.arange(6) * 1e-10)
    np.testing.assert_allclose(data["up"], np.arange(6) * 0.1)
    np.testing.assert_allclose(data["dn"], 1.2 - np.arange(6) * 0.1)


def test_read_single_name_as_string(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" 0.0 0.5\n 1e-9 0.7\n 2e-9 0.9\n")
    data = read_wrdata(path, "vctrl")
    np.testing.assert_allclose(data["vctrl"], [0.5, 0.7, 0.9])


@pytest.mark.parametrize("name, pattern", [
    ("measure_empty.txt",       "empty"),
    ("measure_truncated.txt",   "garbled or truncated"),
    ("measure_nonnumeric.txt",  "garbled or truncated"),
    ("measure_nan.txt",         "non-finite"),
    ("measure_one_row.txt",     "need at least 2"),
    ("measure_log.txt",         "garbled or truncated"),
    ("measure_missing.txt",     "not found"),
])
def test_read_bad_files_raise(name, pattern):
    with pytest.raises(MeasureError, match=pattern) as caught:
        read_wrdata(CASES / name, ["up", "dn"])
    assert name in str(caught.value)


def test_read_wrong_vector_count_raises():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "measure_paired.txt", ["up"])
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "measure_wrdata_rc_named.txt", ["in", "out", "extra"])


def test_read_header_mismatch_raises(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n 0 1 2\n 1 2 3\n")
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(path, ["a", "b"])


def test_read_scale_columns_differ_raises(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text(" 0 1 0 2\n 1 2 1.5 3\n")
    with pytest.raises(MeasureError, match="scale"):
        read_wrdata(path, ["a", "b"])


def test_read_duplicate_names_raise():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "measure_paired.txt", ["a", "a"])


# ------------------------------------------------------------------------------
# crossings and frequency
# ------------------------------------------------------------------------------

def test_crossings_of_sine():
    t = np.linspace(0.0, 4e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.1)
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    offset = 0.1 / (2 * np.pi * 1e9)
    np.testing.assert_allclose(rises, offset + np.arange(4) * 1e-9, atol=1e-13)
    np.testing.assert_allclose(falls, offset + 0.5e-9 + np.arange(4) * 1e-9, atol=1e-13)


def test_crossings_interpolate_between_samples():
    times = crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25, "rise")
    np.testing.assert_allclose(times, [0.25])
    times = crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25, "fall")
    np.testing.assert_allclose(times, [1.75])


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 0.1, 0.2], 0.5, "rise"),
    ([0, 1, 2], [0, 1, float("nan")], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
])
def test_crossings_bad_input_raises(t, v, level, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, level, edge)


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_frequency_of_sine_and_square():
    t = np.linspace(0.0, 10e-9, 20001)
    assert frequency(t, np.sin(2 * np.pi * 3.5e9 * t), 0.0) == pytest.approx(3.5e9, rel=1e-3)
    clock = square(t, 3.5e9, 0.5, low=1.3, high=1.5)
    assert frequency(t, clock, 1.4) == pytest.approx(3.5e9, rel=1e-3)


def test_frequency_skip_ignores_start():
    t = np.linspace(0.0, 20e-9, 40001)
    v = np.where(t < 5e-9, np.sin(2 * np.pi * 1e9 * t), np.sin(2 * np.pi * 2e9 * t))
    assert frequency(t, v, 0.0, skip=5.1e-9) == pytest.approx(2e9, rel=1e-3)


def test_frequency_needs_three_crossings():
    t = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(MeasureError, match="at least 3"):
        frequency(t, np.sin(2 * np.pi * 1e9 * t - 0.1), 0.0)


# ------------------------------------------------------------------------------
# duty_pct
# ------------------------------------------------------------------------------

def test_duty_single_ended_default_level():
    t = np.linspace(0.0, 20e-9, 40001)
    clock = square(t, 500e6, 0.4, low=0.0, high=1.2)
    assert duty_pct(t, clock) == pytest.approx(40.0, abs=0.3)


def test_duty_differential():
    t = np.linspace(0.0, 20e-9, 40001)
    p = square(t, 500e6, 0.4, low=1.3, high=1.5)
    n = 2.8 - p
    assert duty_pct(t, p, n) == pytest.approx(40.0, abs=0.3)
    assert duty_pct(t, n, p) == pytest.approx(60.0, abs=0.3)


def test_duty_offset_level_and_skip():
    t = np.linspace(0.0, 20e-9, 40001)
    clock = np.where(t < 4e-9, 0.0, square(t, 500e6, 0.25, low=0.2, high=1.0))
    assert duty_pct(t, clock, skip=4e-9) == pytest.approx(25.0, abs=0.3)
    assert duty_pct(t, clock, level=0.6, skip=4e-9) == pytest.approx(25.0, abs=0.3)


def test_duty_needs_a_whole_period():
    t = np.linspace(0.0, 2e-9, 2001)
    with pytest.raises(MeasureError, match="whole period"):
        duty_pct(t, square(t, 500e6, 0.5, delay=0.1e-9))
    with pytest.raises(MeasureError):
        duty_pct(t, square(t, 500e6, 0.5), np.zeros(5))


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------

def test_phase_error_sign():
    t = np.linspace(0.0, 40e-9, 40001)
    ref = square(t, 125e6, 0.5, high=1.2, edge=200e-12, delay=1e-9)
    lag = square(t, 125e6, 0.5, high=1.2, edge=200e-12, delay=1.2e-9)
    lead = square(t, 125e6, 0.5, high=1.2, edge=200e-12, delay=0.8e-9)
    errors = phase_errors(t, ref, lag, 0.6)
    assert errors.size == 5
    np.testing.assert_allclose(errors, 200e-12, atol=1e-13)
    np.testing.assert_allclose(phase_errors(t, ref, lead, 0.6), -200e-12, atol=1e-13)


def test_phase_error_needs_edges():
    t = np.linspace(0.0, 10e-9, 1001)
    ref = square(t, 125e6, 0.5, high=1.2, delay=1e-9)
    with pytest.raises(MeasureError, match="fb"):
        phase_errors(t, ref, np.zeros_like(t), 0.6)


# ------------------------------------------------------------------------------
# band_overlap_pct
# ------------------------------------------------------------------------------

def test_band_overlap_either_order():
    bands = [(2.0e9, 2.6e9), (2.4e9, 3.0e9)]
    assert band_overlap_pct(bands) == pytest.approx(100.0 / 3.0)
    assert band_overlap_pct(bands[::-1]) == pytest.approx(100.0 / 3.0)


def test_band_overlap_uses_narrower_span():
    bands = [(1.0e9, 3.0e9), (2.0e9, 6.0e9)]
    assert band_overlap_pct(bands) == pytest.approx(50.0)
    assert band_overlap_pct(bands[::-1]) == pytest.approx(50.0)


def test_band_overlap_least_pair_and_gap():
    bands = [(1.0, 2.0), (1.5, 3.0), (3.5, 4.5)]
    assert band_overlap_pct(bands) == pytest.approx(-50.0)
    assert band_overlap_pct([(1.0, 2.0), (1.5, 3.0), (2.0, 4.0)]) == pytest.approx(50.0)


@pytest.mark.parametrize("bands", [
    [(1.0, 2.0)],
    [(1.0, 2.0), (3.0, 3.0)],
    [(1.0, 2.0), (4.0, 3.0)],
    [(1.0, 2.0, 3.0), (2.0, 3.0, 4.0)],
    [(1.0, 2.0), (float("nan"), 3.0)],
])
def test_band_overlap_bad_input_raises(bands):
    with pytest.raises(MeasureError):
        band_overlap_pct(bands)


# ------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------

def ripple_dbc(amplitude, f_ref, kvco):
    return 20.0 * math.log10(kvco * amplitude / f_ref / 2.0)


def test_spur_closed_form():
    t = np.linspace(0.0, 100e-9, 100001)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * 125e6 * t + 0.7)
    expected = ripple_dbc(1e-3, 125e6, 1.3e9)
    assert spur_dbc(t, v, 125e6, 1.3e9) == pytest.approx(expected, abs=0.2)


def test_spur_uneven_steps_and_partial_period():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([[0.0, 83.3e-9], rng.uniform(0.0, 83.3e-9, 40000)]))
    v = 0.6 + 2e-3 * np.cos(2 * np.pi * 125e6 * t) + 1e-3 * np.sin(2 * np.pi * 250e6 * t)
    expected = ripple_dbc(2e-3, 125e6, 1.3e9)
    assert spur_dbc(t, v, 125e6, 1.3e9) == pytest.approx(expected, abs=0.2)


def test_spur_scales_with_ripple():
    t = np.linspace(0.0, 40e-9, 40001)
    small = spur_dbc(t, 0.6 + 1e-3 * np.sin(2 * np.pi * 125e6 * t), 125e6, 1.3e9)
    large = spur_dbc(t, 0.6 + 2e-3 * np.sin(2 * np.pi * 125e6 * t), 125e6, 1.3e9)
    assert large - small == pytest.approx(20.0 * math.log10(2.0), abs=0.05)


def test_spur_bad_input_raises():
    t = np.linspace(0.0, 12e-9, 1201)
    with pytest.raises(MeasureError, match="period"):
        spur_dbc(t, np.sin(2 * np.pi * 125e6 * t), 125e6, 1.3e9)
    t = np.linspace(0.0, 40e-9, 4001)
    with pytest.raises(MeasureError):
        spur_dbc(t, np.sin(2 * np.pi * 125e6 * t), 0.0, 1.3e9)
    with pytest.raises(MeasureError):
        spur_dbc(t, np.sin(2 * np.pi * 125e6 * t), 125e6, -1.3e9)


# ------------------------------------------------------------------------------
# static_phase_error
# ------------------------------------------------------------------------------

def test_static_phase_error_either_order():
    offsets = [-20e-12, -10e-12, 10e-12, 20e-12]
    charge = [-3e-15, -1e-15, 3e-15, 5e-15]
    assert static_phase_error(offsets, charge) == pytest.approx(-5e-12)
    assert static_phase_error(offsets[::-1], charge[::-1]) == pytest.approx(-5e-12)
    shuffled = [2, 0, 3, 1]
    assert static_phase_error([offsets[i] for i in shuffled],
                              [charge[i] for i in shuffled]) == pytest.approx(-5e-12)


def test_static_phase_error_exact_zero():
    assert static_phase_error([-1e-11, 0.0, 1e-11], [2e-15, 0.0, -2e-15]) == 0.0


@pytest.mark.parametrize("offsets, charge", [
    ([-1e-11, 1e-11], [1e-15, 2e-15]),
    ([-2e-11, -1e-11, 1e-11, 2e-11], [-1e-15, 1e-15, -1e-15, 1e-15]),
    ([-1e-11, 1e-11], [1e-15]),
    ([-1e-11, -1e-11], [-1e-15, 1e-15]),
])
def test_static_phase_error_bad_input_raises(offsets, charge):
    with pytest.raises(MeasureError):
        static_phase_error(offsets, charge)


# ------------------------------------------------------------------------------
# settling_time and peak_overshoot
# ------------------------------------------------------------------------------

def test_settling_of_exponential():
    t = np.linspace(0.0, 10e-6, 10001)
    err = 0.2 * np.exp(-t / 1e-6)
    assert settling_time(t, err, 2e-3) == pytest.approx(1e-6 * math.log(100.0), rel=1e-3)


def test_settling_after_start_of_ringing_error():
    t = np.linspace(0.0, 10e-6, 20001)
    start = 1e-6
    after = np.maximum(t - start, 0.0)
    err = np.where(t < start, 1.0, -np.exp(-after / 1e-6) * np.cos(2 * np.pi * 1e6 * after))
    result = settling_time(t, err, 0.05, start=start)
    assert 2.5e-6 < result < 3.0e-6
    assert abs(err[t >= start + result + 1e-9]).max() <= 0.05


def test_settling_already_within_tolerance():
    t = np.linspace(0.0, 1e-6, 101)
    assert settling_time(t, np.full_like(t, 1e-4), 1e-3) == 0.0


def test_settling_never_raises():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError, match="end of the record"):
        settling_time(t, np.sin(2 * np.pi * 5.25e6 * t), 0.1)
    with pytest.raises(MeasureError):
        settling_time(t, np.zeros_like(t), 0.0)


def test_overshoot_from_below_and_above():
    t = np.linspace(0.0, 10e-6, 10001)
    decay = np.exp(-t / 2e-6) * np.cos(2 * np.pi * 0.5e6 * t)
    rising = 0.7 - 0.3 * decay
    falling = 0.7 + 0.3 * decay
    omega, tau = 2 * np.pi * 0.5e6, 2e-6
    peak = (np.pi - math.atan(1.0 / (omega * tau))) / omega
    expected = -0.3 * math.exp(-peak / tau) * math.cos(omega * peak)
    assert peak_overshoot(rising, 0.7) == pytest.approx(expected, rel=1e-3)
    assert peak_overshoot(falling, 0.7) == pytest.approx(expected, rel=1e-3)


def test_overshoot_none():
    assert peak_overshoot(0.7 - 0.3 * np.exp(-np.arange(100) / 10.0), 0.7) == 0.0
    assert peak_overshoot(np.full(10, 0.7), 0.7) == 0.0
    with pytest.raises(MeasureError):
        peak_overshoot([0.1, float("nan")], 0.7)


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

def test_supply_pushing_needs_both_sides_of_both_rails():
    runs = {("vdd", "up"): (4.0001e9, {"vdd": 1.205, "vcc": 1.5, "vctrl": 0.6}),
            ("vdd", "down"): (3.9999e9, {"vdd": 1.195, "vcc": 1.5, "vctrl": 0.6})}
    with pytest.raises(MeasureError, match="vcc"):
        supply_pushing(runs, 4e9, 0.6, 0.02, 1e-3)


def test_supply_pushing_known_answer_and_sign():
    runs = {("vdd", "up"): (4.0e9 - 5e-3 * 0.3e9, {"vdd": 1.205, "vcc": 1.5, "vctrl": 0.6}),
            ("vdd", "down"): (4.0e9 + 5e-3 * 0.3e9, {"vdd": 1.195, "vcc": 1.5, "vctrl": 0.6}),
            ("vcc", "up"): (4.0e9 + 5e-3 * 0.1e9, {"vdd": 1.2, "vcc": 1.505, "vctrl": 0.6}),
            ("vcc", "down"): (4.0e9 - 5e-3 * 0.1e9, {"vdd": 1.2, "vcc": 1.495, "vctrl": 0.6})}
    slopes, middle = supply_pushing(runs, 4e9, 0.6, 0.02, 1e-3)
    assert slopes["vdd"] == pytest.approx(-0.3e9)
    assert slopes["vcc"] == pytest.approx(0.1e9)
    assert middle == pytest.approx(4e9)


# ------------------------------------------------------------------------------
# V-to-I start-up
# ------------------------------------------------------------------------------

def startup_waves(release=1.05e-9, opening=0.9e-6, tau=3.2e-6, short=0.2, operating=0.57, stop=20.1e-6):
    # pd falls at release, fast at release + opening, and vref_f closes its
    # shortfall exponentially from the release on
    t = np.linspace(0.0, stop, 20101)
    pd = np.where(t < release, 1.2, 0.0)
    fast = np.where(t < release + opening, 1.2, 0.0)
    vref_f = operating - short * np.exp(-np.clip(t - release, 0.0, None) / tau)
    return t, pd, vref_f, fast


def test_startup_offsets_known_answer():
    t, pd, vref_f, fast = startup_waves()
    found = startup_offsets(t, pd, vref_f, fast, 0.6, 0.57, [0.0, 1.536e-6, 7e-6])
    assert found["release_s"] == pytest.approx(1.05e-9, abs=2e-9)
    assert found["bypass_open_s"] == pytest.approx(0.9e-6, abs=2e-9)
    expected = 0.2 * np.exp(-np.array([0.0, 1.536e-6, 7e-6]) / 3.2e-6)
    assert found["offset_v"] == pytest.approx(expected, abs=1e-4)


def test_startup_offsets_sign_follows_the_shortfall():
    # vref_f above its operating point reads as a negative offset
    t, pd, vref_f, fast = startup_waves(short=-0.01)
    found = startup_offsets(t, pd, vref_f, fast, 0.6, 0.57, [1e-6])
    assert found["offset_v"][0] < 0
    assert found["offset_v"][0] == pytest.approx(-0.01 * math.exp(-1e-6 / 3.2e-6), abs=1e-4)


def test_startup_offsets_refuse_a_bad_record():
    t, pd, vref_f, fast = startup_waves()
    with pytest.raises(MeasureError, match="never opens"):
        startup_offsets(t, pd, vref_f, np.full(t.size, 1.2), 0.6, 0.57, [1e-6])
    with pytest.raises(MeasureError, match="already open"):
        startup_offsets(t, pd, vref_f, np.zeros(t.size), 0.6, 0.57, [1e-6])
    with pytest.raises(MeasureError, match="starts low"):
        startup_offsets(t, 1.2 - pd, vref_f, fast, 0.6, 0.57, [1e-6])
    with pytest.raises(MeasureError, match="record ends"):
        startup_offsets(t, pd, vref_f, fast, 0.6, 0.57, [25e-6])
    with pytest.raises(MeasureError, match="times"):
        startup_offsets(t, pd, vref_f, fast, 0.6, 0.57, [-1e-6])
    with pytest.raises(MeasureError, match="non-finite"):
        startup_offsets(t, pd, np.where(t > 5e-6, np.nan, vref_f), fast, 0.6, 0.57, [1e-6])
    with pytest.raises(MeasureError, match="to match t"):
        startup_offsets(t, pd, vref_f[:-1], fast, 0.6, 0.57, [1e-6])


def test_read_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(xv2i.vref_f) = 5.686987e-01\nv(vctrl) = 5.957061e-01\n")
    assert read_printed(path, ["v(vctrl)", "v(xv2i.vref_f)"]) == {"v(vctrl)": 0.5957061,
                                                                "v(xv2i.vref_f)": 0.5686987}


@pytest.mark.parametrize("text, pattern", [
    ("v(vctrl) = 5.9e-01\n", "no value of v\\(xv2i.vref_f\\)"),
    ("v(xv2i.vref_f) = nan\n", "not finite"),
    ("v(xv2i.vref_f) = 0.56 0.57\n", "not a 'name = number' line"),
    ("v(xv2i.vref_f) 0.56\n", "not a 'name = number' line"),
    ("v(xv2i.vref_f) = volts\n", "not a 'name = number' line"),
])
def test_read_printed_refuses_garbled_lines(tmp_path, text, pattern):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=pattern):
        read_printed(path, "v(xv2i.vref_f)")


def test_read_printed_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        read_printed(tmp_path / "absent.txt", "v(vctrl)")
