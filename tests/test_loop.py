# ==============================================================================
# test_loop.py                       Lock, step and power figures of the loop
# ==============================================================================

import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("loop", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD    = 1.2
VCC    = 1.5
PERIOD = 8e-9
EDGE   = 100e-12
STEP   = 20e-12
LOCK_EDGES = 32
SHORT_START = 2e-9 + 4 * PERIOD


def clock(t, edges):
    """Trapezoid clock whose rising edges cross vdd/2 at the given times."""
    points, levels = [], []
    for edge in edges:
        points += [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2]
        levels += [0, VDD, VDD, 0]
    return np.interp(t, points, levels, left=0, right=0)


def waves(errors, i_vdd=-1e-3, i_vcc=-2e-3, start=2e-9):
    ref = start + PERIOD * np.arange(len(errors))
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


# ------------------------------------------------------------------------------
# Pump code
# ------------------------------------------------------------------------------

def test_pump_code_is_the_table_entry():
    assert [loop.pump_code(band) for band in range(16)] == loop.constants.PUMP_TABLE
    assert (loop.pump_code(2), loop.pump_code(5), loop.pump_code(9)) == (8, 9, 9)

    # code 9 drives ic0 and ic3 high, code 8 ic3 alone
    for band, levels in ((5, [VDD, 0, 0, VDD]), (2, [0, 0, 0, VDD])):
        lines = loop.sources(VDD, band).splitlines()
        assert [f"vic{index} ic{index} 0 {float(level)}" for index, level in enumerate(levels)] == lines[2:6]


@pytest.mark.parametrize("band", [-1, 16, 2.0, True, "2", None])
def test_pump_code_refuses_a_band_out_of_range(band):
    with pytest.raises(loop.LoopError):
        loop.pump_code(band)


def test_loop_deck_starts_the_bias_inside_the_loop():
    nodeset = loop.pll_bias_nodeset()
    assert ".nodeset v(xpll.xbias.nb)=0.65" in nodeset
    assert "v(xpll.ib_ref)=0.5" in nodeset
    assert "v(xbias." not in nodeset and "v(ib_" not in nodeset
    deck = loop.loop_deck({"vdd": VDD}, 5, 0.6, 10, "short")
    assert deck.index(".nodeset v(xpll.xbias.nb)") < deck.index(".control")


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


def test_vctrl_final_is_a_time_average():
    # dense points over the first half of every period must not weigh more
    wave, _ = waves(np.zeros(60))
    wave["vctrl"] = np.where(wave["t"] % PERIOD < PERIOD / 2, 0.61, 0.59)
    figures, _, _ = loop.analyse(ENV, wave)
    assert figures["vctrl_final_v"] == pytest.approx(0.60, abs=2e-4)

    dense = np.sort(np.concatenate([wave["t"], wave["t"][wave["t"] % PERIOD < PERIOD / 2] + STEP / 2]))
    resampled = {name: np.interp(dense, wave["t"], values) for name, values in wave.items() if name != "t"}
    resampled["vctrl"] = np.where(dense % PERIOD < PERIOD / 2, 0.61, 0.59)
    figures, _, _ = loop.analyse(ENV, {"t": dense, **resampled})
    assert figures["vctrl_final_v"] == pytest.approx(0.60, abs=2e-4)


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


def short_run(errors, vctrl_slope, start_error=0.0, lead=3, release=None):
    """Transistor run with a lead-in of fb edges under hold before the first reference edge."""
    wave, ref = waves(errors, start=SHORT_START)
    lead_edges = ref[0] + errors[0] - PERIOD * np.arange(lead, 0, -1)
    wave["fb_clk"] = np.maximum(wave["fb_clk"], clock(wave["t"], lead_edges))
    first = ref[0] + min(errors[0], 0)
    wave["vctrl"] = 0.6 + start_error + vctrl_slope * (wave["t"] - first)
    release = first - PERIOD / 2 if release is None else release
    hold = {"t": wave["t"], "hold": np.where(wave["t"] < release, VDD, 0.0)}
    return wave, hold


def correction(errors, vctrl_slope, **options):
    wave, hold = short_run(errors, vctrl_slope, **options)
    return loop.correction(ENV, wave, hold, 0.6)


def test_short_run_correction_sign():
    errors = np.linspace(-200e-12, -150e-12, 11)
    figures = correction(errors, -1e4)
    assert figures["transistor_run_count_ok"] == 1
    assert figures["transistor_run_sign_ok"] == 1
    assert figures["transistor_run_initial_error_ps"] == pytest.approx(-200, abs=1)
    assert figures["transistor_run_vctrl_change_mv"] < 0

    # vctrl moving the wrong way, and a growing error
    assert correction(errors, +1e4)["transistor_run_sign_ok"] == 0
    assert correction(errors[::-1], -1e4)["transistor_run_sign_ok"] == 0

    # fb lagging must raise vctrl
    assert correction(-errors, +1e4)["transistor_run_sign_ok"] == 1


def test_short_run_missing_edge():
    wave, hold = short_run(np.full(11, -100e-12), -1e4)
    ref5 = SHORT_START + 5 * PERIOD
    gap = (wave["t"] > ref5 - PERIOD / 4) & (wave["t"] < ref5 + PERIOD * 0.75)
    wave["fb_clk"][gap] = 0
    assert loop.correction(ENV, wave, hold, 0.6)["transistor_run_count_ok"] == 0


def test_short_run_too_short():
    with pytest.raises(loop.LoopError):
        correction(np.zeros(5), 0)


def test_vctrl_start_against_lock():
    # vctrl at the first reference edge, 200 ps after fb, with a 1e4 V/s slope
    errors = np.full(11, -200e-12)
    figures = correction(errors, 0.0, start_error=1.5e-3)
    assert figures["transistor_run_vctrl_start_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["transistor_run_vctrl_start_v"] == pytest.approx(0.6015, abs=1e-9)
    assert figures["transistor_run_start_ok"] == 1
    figures = correction(errors, -1e4, start_error=0.0)
    assert figures["transistor_run_vctrl_start_error_mv"] == pytest.approx(-2e-3, abs=1e-6)

    # 2 mV either way is the limit
    assert correction(errors, 0.0, start_error=2.5e-3)["transistor_run_start_ok"] == 0
    assert correction(errors, 0.0, start_error=-2.5e-3)["transistor_run_start_ok"] == 0
    assert correction(errors, 0.0, start_error=-1.5e-3)["transistor_run_start_ok"] == 1


def test_hold_lead_in():
    errors = np.full(11, -200e-12)
    figures = correction(errors, 0.0)
    assert figures["transistor_run_hold_fb_edges"] == 3

    # two edges under hold are one period short
    figures = correction(errors, 0.0, lead=2)
    assert figures["transistor_run_hold_fb_edges"] == 2
    assert figures["transistor_run_start_ok"] == 0

    # hold released after the first compared fb edge
    first_fb = SHORT_START - 200e-12
    figures = correction(errors, 0.0, release=first_fb + 100e-12)
    assert figures["transistor_run_start_ok"] == 0


def test_hold_never_released_fails():
    wave, hold = short_run(np.full(11, -200e-12), 0.0)
    hold["hold"][:] = VDD
    with pytest.raises(loop.measure.MeasureError):
        loop.correction(ENV, wave, hold, 0.6)


# ------------------------------------------------------------------------------
# Drift and final error
# ------------------------------------------------------------------------------

def test_drift_known_slope():
    k = np.arange(40)
    times = 2e-9 + PERIOD * k
    assert loop.drift(times, -50e-12 + 0.3e-12 * k) == pytest.approx(9.6e-12, rel=1e-6)
    assert loop.drift(times, -50e-12 - 0.3e-12 * k) == pytest.approx(-9.6e-12, rel=1e-6)
    assert loop.drift(times, np.full(40, -50e-12)) == pytest.approx(0, abs=1e-18)


def test_drift_bad_input_fails():
    times = 2e-9 + PERIOD * np.arange(32)
    errors = np.zeros(32)
    with pytest.raises(loop.LoopError):
        loop.drift(times[:5], errors[:5])
    with pytest.raises(loop.LoopError):
        loop.drift(times, errors[:-1])
    with pytest.raises(loop.LoopError):
        loop.drift(times, np.where(np.arange(32) == 7, np.nan, errors))
    with pytest.raises(loop.LoopError):
        loop.drift(times[::-1], errors)
    with pytest.raises(ValueError):
        loop.drift(times, ["a"] * 32)


def test_final_error_and_drift_of_a_drifting_loop():
    # settled at -30 ps, still drifting 0.3 ps a cycle away from zero
    k = np.arange(80)
    errors = -30e-12 - 0.3e-12 * np.maximum(k - 40, 0)
    figures, _, _ = loop.analyse(ENV, waves(errors)[0])
    last = errors[-LOCK_EDGES:]
    assert figures["final_error_ps"] == pytest.approx(np.mean(last[-16:]) * 1e12, abs=0.5)
    assert figures["drift_ps"] == pytest.approx(-0.3 * 32, abs=0.5)
    assert figures["locked"] == 1


def test_final_error_reported_without_lock():
    errors = np.full(60, -53e-12)
    figures, _, _ = loop.analyse(ENV, waves(errors)[0])
    assert figures["locked"] == 0
    assert figures["final_error_ps"] == pytest.approx(-53, abs=0.5)
    assert "settling_time_ns" not in figures


# ------------------------------------------------------------------------------
# Receivers
# ------------------------------------------------------------------------------

def receivers(ref_delay, fb_delay, count=40):
    ref = 2e-9 + PERIOD * np.arange(count)
    fb = ref - 200e-12
    t = np.arange(0, ref[-1] + PERIOD, STEP / 4)
    return t, clock(t, ref), clock(t, ref + ref_delay), clock(t, fb), clock(t, fb + fb_delay)


def test_receiver_skew_both_orders():
    assert loop.receiver_skew(*receivers(60e-12, 80e-12), VDD / 2) == pytest.approx(20e-12, abs=0.5e-12)
    assert loop.receiver_skew(*receivers(80e-12, 60e-12), VDD / 2) == pytest.approx(-20e-12, abs=0.5e-12)
    t, ref_in, ref_clk, _, _ = receivers(60e-12, 60e-12)
    assert loop.receiver_delays(t, ref_in, ref_clk, VDD / 2) == pytest.approx(np.full(40, 60e-12), abs=0.5e-12)


def test_receiver_missing_edge_fails():
    t, ref_in, ref_clk, fb_in, fb_clk = receivers(60e-12, 60e-12)
    gap = (t > 2e-9 + 10 * PERIOD - PERIOD / 4) & (t < 2e-9 + 10.75 * PERIOD)
    fb_clk[gap] = 0
    with pytest.raises(loop.LoopError):
        loop.receiver_skew(t, ref_in, ref_clk, fb_in, fb_clk, VDD / 2)


def test_receiver_short_record_fails():
    with pytest.raises(loop.LoopError):
        loop.receiver_skew(*receivers(60e-12, 60e-12, count=20), VDD / 2)


def test_receiver_garbled_input_fails():
    t, ref_in, ref_clk, fb_in, fb_clk = receivers(60e-12, 60e-12)
    ref_clk[100] = np.nan
    with pytest.raises(loop.measure.MeasureError):
        loop.receiver_skew(t, ref_in, ref_clk, fb_in, fb_clk, VDD / 2)


# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

def test_run_files_read():
    wave, drive = loop.read_run({"folder": CASES}, "loop_run", "ref_in")
    assert wave["vctrl"][-1] == pytest.approx(0.5571)
    assert drive["hold"][0] == pytest.approx(1.2)


@pytest.mark.parametrize("tag", ["loop_run_garbled", "loop_run_short_drive", "loop_run_no_drive"])
def test_run_files_damaged_fail(tag):
    with pytest.raises(loop.measure.MeasureError):
        loop.read_run({"folder": CASES}, tag, "ref_in")


# ------------------------------------------------------------------------------
# Behavioural clock edges
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_clock_edges_match(tmp_path):
    deck = (CASES / "loop_clock_edges.sp").read_text().replace("NETLIST", str(ROOT / "netlist" / "behavioural"))
    (tmp_path / "edges.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    names = ["ref_in", "ref_src", "fb_in"]
    wave = loop.measure.read_wrdata(tmp_path / "edges.txt", names)
    t = wave["t"]

    # reference centred on 10 ns, divider by 28 centred on 4 ns
    ref = loop.measure.crossings(t, wave["ref_in"], 0.6)
    fb = loop.measure.crossings(t, wave["fb_in"], 0.6)
    assert ref[:2] == pytest.approx([10e-9, 18e-9], abs=1e-12)
    assert fb[:2] == pytest.approx([4e-9, 12e-9], abs=2e-12)

    # Both edges run 160 ps from 10 to 90%, as a 200 ps pulse source does
    for name, edge in (("ref_in", ref[0]), ("fb_in", fb[1]), ("ref_src", 10e-9)):
        low = loop.measure.crossings(t, wave[name], 0.12)
        high = loop.measure.crossings(t, wave[name], 1.08)
        rise = high[np.argmin(np.abs(high - edge))] - low[np.argmin(np.abs(low - edge))]
        assert rise == pytest.approx(160e-12, abs=2e-12), name
    falls = loop.measure.crossings(t, wave["fb_in"], 0.6, "fall")
    assert falls[0] == pytest.approx(8e-9, abs=2e-12)
    assert np.all(wave["ref_in"][t < 9.8e-9] < 1e-6)


# ------------------------------------------------------------------------------
# Operating point for the transistor run's nodeset
# ------------------------------------------------------------------------------

def test_operating_point_keeps_node_voltages():
    nodes = loop.read_operating_point(CASES / "loop_op.txt")
    assert nodes == {"b0": 1.26, "vctrl": 0.61787, "xpll.o1p": 1.4670583971, "xpll.xlf.zr": 0.617}


@pytest.mark.parametrize("name", ["loop_op_garbled.txt", "loop_op_log.txt", "loop_op_branches.txt",
                                  "loop_op_missing.txt"])
def test_operating_point_refuses_bad_listing(name):
    with pytest.raises(loop.LoopError):
        loop.read_operating_point(CASES / name)
