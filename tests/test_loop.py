# ==============================================================================
# test_loop.py                       Lock, step and power figures of the loop
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD    = 1.2
VCC    = 1.5
PERIOD = 8e-9
EDGE   = 100e-12
STEP   = 20e-12


def clock(t, edges):
    """Trapezoid clock whose rising edges cross vdd/2 at the given times."""
    points, levels = [], []
    for edge in edges:
        points += [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2]
        levels += [0, VDD, VDD, 0]
    return np.interp(t, points, levels, left=0, right=0)


def waves(errors, i_vdd=-1e-3, i_vcc=-2e-3):
    ref = 2e-9 + PERIOD * np.arange(len(errors))
    t = np.arange(0, ref[-1] + PERIOD, STEP)
    return {
        "t": t,
        "ref_clk": clock(t, ref),
        "fb_clk": clock(t, ref + np.asarray(errors)),
        "vctrl": np.full(t.size, 0.6),
        "i_vdd": np.full(t.size, i_vdd),
        "i_vcc": np.full(t.size, i_vcc),
    }, ref


ENV = {"vdd": VDD, "vcc": VCC}


def test_decaying_error_locks_with_known_settling():
    errors = -200e-12 * np.exp(-np.arange(70) / 10)
    wave, ref = waves(errors)
    figures, measured, _ = loop.analyse(ENV, wave)

    assert figures["locked"] == 1
    assert figures["cycle_slip"] == 0
    assert measured[0] == pytest.approx(-200e-12, abs=2e-12)
    assert figures["initial_error_ps"] == pytest.approx(-200, abs=2)
    assert figures["peak_error_ps"] == pytest.approx(200, abs=2)

    # Leaves the 20 ps band about the final error for the last time after edge 22
    final = np.mean(errors[-16:])
    last = np.flatnonzero(np.abs(errors - final) > 20e-12)[-1]
    assert last == 22
    settled = figures["settling_time_ns"] * 1e-9 + ref[0]
    assert ref[last] + errors[last] < settled < ref[last + 1] + errors[last + 1]


def test_power_sums_both_supplies():
    wave, _ = waves(np.zeros(60), i_vdd=-1e-3, i_vcc=-2e-3)
    figures, _, _ = loop.analyse(ENV, wave)
    assert figures["power_mw"] == pytest.approx(1.2 + 3.0, rel=1e-3)

    wave, _ = waves(np.zeros(60), i_vdd=-2e-3, i_vcc=-1e-3)
    figures, _, _ = loop.analyse(ENV, wave)
    assert figures["power_mw"] == pytest.approx(2.4 + 1.5, rel=1e-3)


def test_late_error_outside_window_is_not_lock():
    errors = np.zeros(60)
    errors[-3] = 60e-12
    figures, _, _ = loop.analyse(ENV, waves(errors)[0])
    assert figures["locked"] == 0
    assert figures["lock_window_error_max_ps"] == pytest.approx(60, abs=1)

    errors[-3] = -60e-12
    figures, _, _ = loop.analyse(ENV, waves(errors)[0])
    assert figures["locked"] == 0


def test_missing_feedback_edge_is_a_slip():
    errors = np.zeros(60)
    wave, ref = waves(errors)
    gap = (wave["t"] > ref[-10] - PERIOD / 4) & (wave["t"] < ref[-10] + PERIOD * 0.75)
    wave["fb_clk"][gap] = 0
    figures, _, _ = loop.analyse(ENV, wave)
    assert figures["cycle_slip"] == 1
    assert figures["locked"] == 0


def test_overshoot_beyond_final_error():
    k = np.arange(70)
    errors = -200e-12 * np.exp(-k / 8) * np.cos(k / 6) + 10e-12
    figures, measured, _ = loop.analyse(ENV, waves(errors)[0])
    final = np.mean(errors[-16:])
    expected = np.max(errors - final)
    assert figures["final_error_ps"] == pytest.approx(final * 1e12, abs=1)
    assert figures["overshoot_ps"] == pytest.approx(expected * 1e12, abs=1)


def test_dead_feedback_fails():
    wave, _ = waves(np.zeros(60))
    wave["fb_clk"][:] = 0
    with pytest.raises((loop.LoopError, loop.measure.MeasureError)):
        loop.analyse(ENV, wave)


def test_short_record_fails():
    wave, _ = waves(np.zeros(10))
    with pytest.raises(loop.LoopError):
        loop.analyse(ENV, wave)


def short_run(errors, vctrl_slope):
    wave, ref = waves(errors)
    wave["vctrl"] = 0.6 + vctrl_slope * wave["t"]
    return wave


def test_short_run_correction_sign():
    errors = np.linspace(-200e-12, -150e-12, 11)
    figures = loop.correction(ENV, short_run(errors, -1e4))
    assert figures["transistor_run_count_ok"] == 1
    assert figures["transistor_run_sign_ok"] == 1
    assert figures["transistor_run_initial_error_ps"] == pytest.approx(-200, abs=1)
    assert figures["transistor_run_vctrl_change_mv"] < 0

    # vctrl moving the wrong way, and a growing error
    assert loop.correction(ENV, short_run(errors, +1e4))["transistor_run_sign_ok"] == 0
    assert loop.correction(ENV, short_run(errors[::-1], -1e4))["transistor_run_sign_ok"] == 0

    # fb lagging must raise vctrl
    assert loop.correction(ENV, short_run(-errors, +1e4))["transistor_run_sign_ok"] == 1


def test_short_run_missing_edge():
    wave = short_run(np.full(11, -100e-12), -1e4)
    ref5 = 2e-9 + 5 * PERIOD
    gap = (wave["t"] > ref5 - PERIOD / 4) & (wave["t"] < ref5 + PERIOD * 0.75)
    wave["fb_clk"][gap] = 0
    assert loop.correction(ENV, wave)["transistor_run_count_ok"] == 0


def test_short_run_too_short():
    with pytest.raises(loop.LoopError):
        loop.correction(ENV, short_run(np.zeros(5), 0))
