# ==============================================================================
# test_posts.py                 Known-answer tests of the bench post scripts
# ==============================================================================

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from rotor.measure import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
CASES = Path(__file__).parent / "cases"

VDD = 1.2
VCC = 1.5


def load(name):
    # Register under the plain name so buffer_post shares this cml_post.
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))
    spec = importlib.util.spec_from_file_location(name, BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


cml    = load("cml_post")
buffer = load("buffer_post")
pump   = load("pump_post")
ring   = load("ring_post")
tspc   = load("tspc_post")


def square(t, freq, delay=0.0, duty=0.5, low=0.0, high=1.0, edge=20e-12):
    # trapezoid clock whose rising edges cross mid-swing at delay + k / freq
    period = 1.0 / freq
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


def pulse(t, start, stop, edge=10e-12):
    return np.clip((t - start) / edge, 0.0, 1.0) - np.clip((t - stop) / edge, 0.0, 1.0)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


# ------------------------------------------------------------------------------
# cml_post waveform access
# ------------------------------------------------------------------------------

def test_cml_read_run_names_from_header():
    data = cml.read_run(CASES / "post_cml_run.txt")
    assert set(data) == {"t", "v(inp)", "v(inn)", "i(vcc)"}
    assert data["v(inn)"][0] == pytest.approx(1.3)
    assert np.all(cml.node(data, "0") == 0.0)
    with pytest.raises(MeasureError, match="not written"):
        cml.node(data, "outp")


@pytest.mark.parametrize("name", ["post_cml_run_headless.txt", "post_cml_run_garbled.txt",
                                  "post_cml_run_missing.txt"])
def test_cml_read_run_bad_file_raises(name):
    with pytest.raises(MeasureError):
        cml.read_run(CASES / name)


def test_cml_window_mean():
    t = np.linspace(0.0, 10e-9, 1001)
    assert cml.window_mean(t, np.full(t.size, 0.6), 0.0) == pytest.approx(0.6)
    assert cml.window_mean(t, t / 10e-9, 5e-9) == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="empty"):
        cml.window_mean(t, t, 10e-9)


def test_cml_latest_before():
    events = np.array([1.0, 2.0, 3.0])
    times = np.array([0.5, 1.25, 2.0, 3.5])
    assert cml.latest_before(events, times) == pytest.approx([0.25, 1.0, 0.5])


# ------------------------------------------------------------------------------
# cml_post headroom
# ------------------------------------------------------------------------------

def headroom_case(first_vbc, second_vbc, first_span, second_span):
    t = np.linspace(0.0, 1e-9, 11)
    flat = np.ones(t.size)
    data = {"t": t,
            "v(c1)": 1.2 * flat, "v(b1)": (1.2 + first_vbc) * flat,
            "v(c2)": 1.2 * flat, "v(b2)": (1.2 + second_vbc) * flat,
            "v(e)": 0.4 * flat,
            "v(d1)": first_span * flat, "v(d2)": second_span * flat, "v(g)": 0.5 * flat}
    devices = [("q1", "hbt", ["c1", "b1", "e"]), ("q2", "hbt", ["c2", "b2", "e"]),
               ("m1", "mos", ["d1", "g", "0", "0"]), ("m2", "mos", ["d2", "g", "0", "0"])]
    return data, devices


@pytest.mark.parametrize("first, second", [(0.1, 0.35), (0.35, 0.1)])
def test_cml_headroom_picks_worst_hbt(first, second):
    data, devices = headroom_case(first, second, 0.9, 1.3)
    vbc, _ = cml.headroom(data, devices)
    assert vbc == pytest.approx(0.35)
    assert 0.3 - vbc == pytest.approx(-0.05)


def test_cml_headroom_reverse_bias_is_not_forward():
    data, devices = headroom_case(-1.0, -0.8, 0.9, 1.3)
    vbc, _ = cml.headroom(data, devices)
    assert vbc == pytest.approx(-0.8)


@pytest.mark.parametrize("first, second", [(0.9, 1.3), (1.3, 0.9)])
def test_cml_headroom_picks_widest_mos(first, second):
    data, devices = headroom_case(0.1, 0.1, first, second)
    _, mos = cml.headroom(data, devices)
    assert mos == pytest.approx(1.3)


def test_cml_headroom_needs_both_kinds_and_nodes():
    data, devices = headroom_case(0.1, 0.1, 0.9, 1.3)
    with pytest.raises(MeasureError, match="device kinds"):
        cml.headroom(data, devices[:2])
    del data["v(b2)"]
    with pytest.raises(MeasureError, match="b2"):
        cml.headroom(data, devices)


# ------------------------------------------------------------------------------
# cml_post division and delay
# ------------------------------------------------------------------------------

RATE = 4e9


def chain_input(periods=60, step=5e-12):
    t = np.arange(0.0, periods / RATE, step)
    return t, square(t, RATE, low=-0.3, high=0.3)


@pytest.mark.parametrize("ratio, expected", [(4, True), (2, False), (3, False), (8, False)])
def test_cml_divides_by_four_only(ratio, expected):
    t, vin = chain_input()
    out = square(t, RATE / ratio, delay=0.3 / RATE, high=VDD)
    assert cml.divides(t, vin, out, VDD / 2, RATE, 8 / RATE) is expected


@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.9])
def test_cml_divides_at_any_output_phase(phase):
    # phase 0 puts every output rise on an input rise
    t, vin = chain_input()
    out = square(t, RATE / 4, delay=phase / RATE, high=VDD)
    assert cml.divides(t, vin, out, VDD / 2, RATE, 8 / RATE)


def test_cml_divides_false_without_output():
    t, vin = chain_input()
    assert cml.divides(t, vin, np.zeros(t.size), VDD / 2, RATE, 8 / RATE) is False


def test_cml_chain_delay_sums_stages():
    d1, d2, d3 = 40e-12, 50e-12, 80e-12
    t, vin = chain_input()
    period = 1.0 / RATE
    in_fall = period / 2
    first_rise = in_fall + d1
    second_rise = first_rise + period + d2
    first = square(t, RATE / 2, delay=first_rise, low=-0.3, high=0.3)
    second = square(t, RATE / 4, delay=second_rise, low=-0.3, high=0.3)
    out = square(t, RATE / 4, delay=second_rise + d3, high=VDD)

    delay = cml.chain_delay(t, vin, first, second, out, VDD / 2, 8 / RATE)
    assert delay == pytest.approx(d1 + d2 + d3, abs=1e-12)


def test_cml_chain_delay_needs_late_edges():
    t, vin = chain_input()
    first = square(t, RATE / 2, delay=0.2 / RATE, low=-0.3, high=0.3)
    second = square(t, RATE / 4, delay=0.4 / RATE, low=-0.3, high=0.3)
    out = square(t, RATE / 4, delay=0.5 / RATE, high=VDD)
    with pytest.raises(MeasureError):
        cml.chain_delay(t, vin, first, second, out, VDD / 2, t[-1] + 1e-9)


# ------------------------------------------------------------------------------
# buffer_post bypass
# ------------------------------------------------------------------------------

REF_RATE = 125e6
REF_EDGE = 1.1e-9


def bypass(stop=40e-9, lag=300e-12, rate=REF_RATE, step=10e-12):
    t = np.arange(0.0, stop, step)
    ref = square(t, rate, delay=REF_EDGE, high=VDD, edge=200e-12)
    out = square(t, rate, delay=REF_EDGE + lag, low=-0.2, high=0.2)
    return t, ref, out


def test_buffer_follows_reference_with_lag():
    t, ref, out = bypass()
    follows, lag = buffer.follows_reference(t, ref, VDD / 2, out)
    assert follows
    assert lag == pytest.approx(300e-12, abs=1e-12)


def test_buffer_lag_beyond_limit_fails():
    t, ref, out = bypass(lag=2e-9)
    assert buffer.follows_reference(t, ref, VDD / 2, out) == (False, None)


def test_buffer_missing_answer_fails():
    t, ref, out = bypass()
    third = REF_EDGE + 2 / REF_RATE
    out = np.where((t > third) & (t < third + 4e-9), -0.2, out)
    assert buffer.follows_reference(t, ref, VDD / 2, out) == (False, None)


def test_buffer_extra_output_rise_fails():
    t, ref, out = bypass()
    glitch = REF_EDGE + 1.75 / REF_RATE
    out = out + 0.4 * pulse(t, glitch, glitch + 0.5e-9)
    follows, _ = buffer.follows_reference(t, ref, VDD / 2, out)
    assert not follows


def test_buffer_ring_clock_on_output_fails():
    t, ref, _ = bypass()
    out = square(t, 4e9, low=-0.2, high=0.2)
    follows, _ = buffer.follows_reference(t, ref, VDD / 2, out)
    assert not follows


def test_buffer_wrong_reference_rate_fails():
    t, ref, out = bypass(stop=60e-9, rate=100e6)
    follows, lag = buffer.follows_reference(t, ref, VDD / 2, out)
    assert not follows
    assert lag == pytest.approx(300e-12, abs=1e-12)


def test_buffer_needs_two_reference_rises():
    t, ref, out = bypass(stop=10e-9)
    with pytest.raises(MeasureError, match="reference rises"):
        buffer.follows_reference(t, ref, VDD / 2, out)


def test_buffer_follows_when_record_ends_soon_after_a_rise():
    # last reference rise 0.1 ns before the end of the window, answered 0.2 ns after it
    last = REF_EDGE + 4 / REF_RATE
    t, ref, out = bypass(stop=last + buffer.BYPASS_LAG_MAX + 0.1e-9)
    follows, _ = buffer.follows_reference(t, ref, VDD / 2, out)
    assert follows


def test_buffer_follows_when_first_rise_is_before_the_window():
    t = np.arange(0.0, 40e-9, 10e-12)
    ref = square(t, REF_RATE, delay=0.4e-9, high=VDD, edge=200e-12)
    out = square(t, REF_RATE, delay=0.7e-9, low=-0.2, high=0.2)
    follows, _ = buffer.follows_reference(t, ref, VDD / 2, out)
    assert follows


# ------------------------------------------------------------------------------
# pump_post helpers
# ------------------------------------------------------------------------------

def test_pump_window_charge_of_pulse():
    t = np.arange(0.0, 10e-9, 50e-12)
    i = 30e-6 * pulse(t, 2e-9, 4e-9, edge=50e-12)
    assert pump.window_charge(t, i, 0.0, 9e-9) == pytest.approx(30e-6 * 2e-9, rel=1e-9)
    assert pump.window_charge(t, i, 3.025e-9, 3.525e-9) == pytest.approx(30e-6 * 0.5e-9,
                                                                         rel=1e-9)
    assert pump.window_charge(t, -i, 0.0, 9e-9) == pytest.approx(-30e-6 * 2e-9, rel=1e-9)


def test_pump_cycle_start():
    assert pump.cycle_start(0) == pytest.approx(1.5e-9)
    assert pump.cycle_start(2) == pytest.approx(17.5e-9)
    assert pump.cycle_start(1, 100e-9) == pytest.approx(105.5e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pump_line_zero_inside_and_beyond_pair(order):
    # 30 uA of gain: the zero at +20 ps lies inside the pair, at -80 ps beyond it
    offsets = np.array([-50e-12, 50e-12])
    for zero in (20e-12, -80e-12):
        charges = 30e-6 * (offsets - zero)
        found, gain = pump.line_zero(offsets[list(order)], charges[list(order)])
        assert found == pytest.approx(zero, abs=1e-16)
        assert gain == pytest.approx(30e-6)


@pytest.mark.parametrize("charges", [(1e-15, 1e-15), (1e-15, -1e-15), (0.0, float("nan"))])
def test_pump_line_zero_without_gain_exits(charges):
    with pytest.raises(SystemExit):
        pump.line_zero(np.array([-50e-12, 50e-12]), np.array(charges))


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_pump_rail_stress_picks_worst(order):
    t = np.linspace(0.0, 1e-9, 11)
    data = {"vdd": np.full(t.size, VDD),
            "low": np.linspace(-0.1, 1.0, t.size),
            "high": np.linspace(0.0, 1.25, t.size)}
    assert pump.rail_stress(data, list(order)) == pytest.approx(1.3)


@pytest.mark.parametrize("swap", [False, True])
def test_pump_overlap_of_up_and_down(swap):
    t = np.arange(0.0, 3e-9, 2e-12)
    up = VDD * pulse(t, 1.00e-9, 1.20e-9, edge=20e-12)
    dn = VDD * pulse(t, 1.06e-9, 1.18e-9, edge=20e-12)
    if swap:
        up, dn = dn, up
    assert pump.overlap(t, up, dn, VDD / 2, 0.5e-9, 2.5e-9) == pytest.approx(0.12e-9, abs=1e-13)


def test_pump_overlap_without_pulse_raises():
    t = np.arange(0.0, 3e-9, 2e-12)
    up = VDD * pulse(t, 1.0e-9, 1.2e-9)
    with pytest.raises(MeasureError):
        pump.overlap(t, up, np.zeros(t.size), VDD / 2, 0.5e-9, 2.5e-9)


def test_pump_read_keys():
    keys = pump.read_keys(CASES / "post_pump_keys.txt")
    assert keys == {"code_pick": 9.0, "code_next": 10.0, "code_band": 9.0}


@pytest.mark.parametrize("name", ["post_pump_keys_garbled.txt", "post_pump_missing.txt",
                                  "post_cml_run.txt"])
def test_pump_read_keys_bad_file_exits(name):
    with pytest.raises(SystemExit) as stop:
        pump.read_keys(CASES / name)
    assert stop.value.code == 1


# ------------------------------------------------------------------------------
# pump_post ring headroom
# ------------------------------------------------------------------------------

def ring_nodes(forward=(), sizes=None):
    flat = np.ones(11)
    data = {name: 1.4 * flat for name in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n")}
    for k in (1, 2, 3):
        data.update({f"t{k}an": 1.4 * flat, f"t{k}ap": 1.4 * flat,
                     f"t{k}bp": 0.8 * flat, f"t{k}bn": 0.8 * flat})
    for name, value in forward:
        data[name] = value * flat
    levels = {"vcc": VCC, "vctrl": 0.5, "source_a": 0.9, "tail_s": 0.7, "tail_l": 0.7,
              "emitter_s": 0.3, "emitter_l": 0.3}
    levels.update(sizes or {})
    data.update({name: value * flat for name, value in levels.items()})
    return data


@pytest.mark.parametrize("first, second", [(1.5, 1.75), (1.75, 1.5)])
def test_pump_headroom_picks_worst_tap(first, second):
    data = ring_nodes([("t1bp", first), ("t3bn", second)])
    margin, _ = pump.headroom(data)
    assert margin == pytest.approx(-0.05)


def test_pump_headroom_counts_swing_and_reverse_bias():
    margin, mos = pump.headroom(ring_nodes())
    assert margin == pytest.approx(0.3)
    assert mos == pytest.approx(0.7)

    data = ring_nodes([("o2p", 1.5), ("o2n", 1.25)])
    margin, _ = pump.headroom(data)
    assert margin == pytest.approx(0.05)


@pytest.mark.parametrize("sizes", [{"source_a": 0.3, "vctrl": 0.2}, {"emitter_l": 1.2}])
def test_pump_headroom_mos_span(sizes):
    _, mos = pump.headroom(ring_nodes(sizes=sizes))
    assert mos == pytest.approx(1.2)


# ------------------------------------------------------------------------------
# pump_post static runs
# ------------------------------------------------------------------------------

RESET = 150e-12
EDGE  = 10e-12


def write_static(path, skew, i_up=30e-6, i_dn=30e-6, window_polarity=1, psrc_peak=0.9):
    # up starts at the reference edge, down at the feedback edge plus skew
    starts, times = [], []
    for k, offset in enumerate(pump.OFFSETS):
        reference = pump.T_FIRST + k * pump.T_REF
        down = reference + offset + skew
        reset = max(reference, down) + RESET
        starts.append((reference, down, reset, offset))
        times += [reference, reference + EDGE, down, down + EDGE, reset, reset + EDGE]
    stop = pump.cycle_start(len(pump.OFFSETS)) + pump.T_REF
    t = np.unique(np.concatenate([np.arange(0.0, stop, 50e-12), times]))

    up = np.zeros(t.size)
    dn = np.zeros(t.size)
    window = np.zeros(t.size)
    for k, (reference, down, reset, offset) in enumerate(starts):
        up += pulse(t, reference, reset, EDGE)
        dn += pulse(t, down, reset, EDGE)
        inside = (t >= pump.cycle_start(k)) & (t < pump.cycle_start(k) + pump.T_REF)
        near = abs(offset) < 0.3e-9
        window[inside] = VDD * (near if window_polarity > 0 else not near)

    flat = np.ones(t.size)
    columns = [t, i_up * up - i_dn * dn, VDD * up, VDD * dn, VDD * (1 - up), VDD * (1 - dn),
               window, VDD * flat, psrc_peak * flat, 0.3 * flat, 0.6 * flat, 0.6 * flat,
               0.7 * flat]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def static_run(folder, skews, **options):
    for vh, skew in zip(pump.VHOLDS, skews):
        write_static(folder / f"static_{vh}.txt", skew, **options.get(vh, {}))
    return pump.static_figures(folder)


@pytest.mark.parametrize("first, second", [(25e-12, -10e-12), (-25e-12, 10e-12)])
def test_pump_static_figures_known_offset(tmp_path, capsys, first, second):
    # a late down pulse is balanced by a leading feedback edge
    span = static_run(tmp_path, [first, second, 5e-12],
                      **{"0.84": {"i_dn": 33e-6, "psrc_peak": 1.25}})
    values = figures(capsys.readouterr().out)

    assert values["static_error_ps_0p30"] == pytest.approx(-first * 1e12, abs=0.01)
    assert values["static_error_ps_0p57"] == pytest.approx(-second * 1e12, abs=0.01)
    assert values["static_phase_error_ps"] == pytest.approx(25.0, abs=0.01)
    assert values["i_up_ua_0p30"] == pytest.approx(30.0, rel=1e-6)
    assert values["i_dn_ua_0p84"] == pytest.approx(33.0, rel=1e-6)
    assert values["mismatch_pct_0p84"] == pytest.approx(-3.0 / 31.5 * 100, rel=1e-6)
    assert values["mismatch_pct_0p57"] == pytest.approx(0.0, abs=1e-6)
    assert values["mismatch_max_pct"] == pytest.approx(3.0 / 31.5 * 100, rel=1e-6)
    assert values["reset_pulse_ps"] == pytest.approx(RESET * 1e12, abs=0.01)
    assert values["dead_zone_ps"] == 0.0
    assert values["window_ok"] == 1
    assert span == pytest.approx(1.25)


def test_pump_static_figures_flags_bad_window(tmp_path, capsys):
    static_run(tmp_path, [0.0, 0.0, 0.0], **{"0.57": {"window_polarity": -1}})
    assert figures(capsys.readouterr().out)["window_ok"] == 0


def test_pump_static_figures_reversed_pump_exits(tmp_path):
    with pytest.raises(SystemExit):
        static_run(tmp_path, [0.0, 0.0, 0.0], **{vh: {"i_up": -30e-6, "i_dn": -30e-6}
                                                 for vh in pump.VHOLDS})


@pytest.mark.parametrize("i_up, i_dn", [(33e-6, 30e-6), (30e-6, 33e-6)])
def test_pump_static_figures_mismatch_sign(tmp_path, capsys, i_up, i_dn):
    static_run(tmp_path, [0.0, 0.0, 0.0], **{vh: {"i_up": i_up, "i_dn": i_dn} for vh in pump.VHOLDS})
    values = figures(capsys.readouterr().out)
    expected = (i_up - i_dn) / (0.5 * (i_up + i_dn)) * 100
    assert values["mismatch_pct_0p30"] == pytest.approx(expected, rel=1e-6)
    assert values["mismatch_max_pct"] == pytest.approx(abs(expected), rel=1e-6)


def test_pump_static_figures_sample_run(tmp_path, capsys):
    # a sample has its one-sided cycles at 0.57 V only
    for vh, skew in zip(pump.VHOLDS, [30e-12, -10e-12, 5e-12]):
        write_static(tmp_path / f"static_{vh}.txt", skew)
    for vh in ("0.30", "0.84"):
        path = tmp_path / f"static_{vh}.txt"
        rows = np.loadtxt(path)
        np.savetxt(path, rows[rows[:, 0] <= pump.cycle_start(2)], fmt="%.12e")

    pump.static_figures(tmp_path, sample=True)
    values = figures(capsys.readouterr().out)
    assert values["static_error_ps_0p30"] == pytest.approx(-30.0, abs=0.01)
    assert values["static_phase_error_ps"] == pytest.approx(30.0, abs=0.01)
    assert values["mismatch_pct_0p57"] == pytest.approx(0.0, abs=1e-6)
    assert "i_up_ua_0p30" not in values
    assert values["window_ok"] == 1


def test_pump_static_figures_short_run_exits(tmp_path):
    for vh in pump.VHOLDS:
        write_static(tmp_path / f"static_{vh}.txt", 0.0)
    path = tmp_path / "static_0.84.txt"
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 0] <= pump.cycle_start(2)], fmt="%.12e")
    with pytest.raises(SystemExit):
        pump.static_figures(tmp_path)


def test_pump_static_figures_missing_file_raises(tmp_path):
    write_static(tmp_path / "static_0.30.txt", 0.0)
    with pytest.raises(MeasureError, match="not found"):
        pump.static_figures(tmp_path)


# ------------------------------------------------------------------------------
# pump_post ripple and start-up
# ------------------------------------------------------------------------------

def write_columns(path, t, columns):
    np.savetxt(path, np.column_stack([t] + columns), fmt="%.12e")


def test_pump_ripple_figures_known_sideband(tmp_path, capsys):
    t = np.arange(0.0, 170e-9, 20e-12)
    amplitude, slope = 1e-3, 0.5e-3 / pump.T_REF
    vctrl = 0.6 + slope * t + amplitude * np.sin(2 * np.pi * pump.F_REF * t + 0.4)
    flat = np.ones(t.size)
    write_columns(tmp_path / "ripple.txt", t,
                  [vctrl, 0 * flat, 0 * flat, VDD * flat, 0.9 * flat, 0.3 * flat,
                   0.6 * flat, 0.6 * flat, 1.28 * flat])

    span = pump.ripple_figures(tmp_path, 2e9)
    values = figures(capsys.readouterr().out)
    assert values["ripple_mv"] == pytest.approx(2.0, rel=1e-3)
    assert values["drift_mv_per_cycle"] == pytest.approx(0.5, rel=1e-3)
    expected = 20 * np.log10(2e9 * amplitude / (2 * pump.F_REF))
    assert values["spur_dbc"] == pytest.approx(expected, abs=0.05)
    assert span == pytest.approx(1.28)


@pytest.mark.parametrize("current, ok", [(20e-6, 1), (10e-6, 0), (30e-6, 0)])
def test_pump_startup_figures(tmp_path, capsys, current, ok):
    t = np.linspace(0.0, 1e-6, 101)
    settle = np.clip(t / 200e-9, 0.0, 1.0)
    flat = np.ones(t.size)
    write_columns(tmp_path / "startup.txt", t,
                  [current * settle, VDD * flat, 0.6 * flat, 0.6 * flat, 0.6 * flat, 0.6 * flat])
    pump.startup_figures(tmp_path, False)
    values = figures(capsys.readouterr().out)
    assert values["bias_ua"] == pytest.approx(current * 1e6)
    assert values["bias_ok"] == ok


def test_pump_startup_figures_of_sample(tmp_path, capsys):
    (tmp_path / "bias_op.txt").write_text((CASES / "post_pump_bias_op.txt").read_text())
    pump.startup_figures(tmp_path, True)
    values = figures(capsys.readouterr().out)
    assert values["bias_ua"] == pytest.approx(19.3)
    assert values["bias_ok"] == 1


@pytest.mark.parametrize("name", ["post_pump_keys.txt", "post_pump_keys_garbled.txt", None])
def test_pump_startup_figures_of_sample_bad_file_exits(tmp_path, name):
    if name:
        (tmp_path / "bias_op.txt").write_text((CASES / name).read_text())
    with pytest.raises(SystemExit):
        pump.startup_figures(tmp_path, True)


# ------------------------------------------------------------------------------
# pump_post simulator CPU time
# ------------------------------------------------------------------------------
# The pump post reads the deck's stat line with the reader of rotor.measure;
# these check that it reports through the post's own failure path.

def test_pump_simulator_seconds_of_stat_line():
    assert pump.simulator_seconds(CASES / "post_cpu_stat.txt", ticks=100) == pytest.approx(320.26)
    assert pump.simulator_seconds(CASES / "post_cpu_stat.txt", ticks=50) == pytest.approx(640.52)


def test_pump_simulator_seconds_reads_own_ticks_only(tmp_path):
    # children and the fields either side carry other values
    line = "4242 (ngspice) R 1 2 3 0 -1 0 0 0 0 0 300 40 7 9 20 0 1 0 5 6 7\n"
    (tmp_path / "stat.txt").write_text(line)
    assert pump.simulator_seconds(tmp_path / "stat.txt", ticks=100) == pytest.approx(3.4)


@pytest.mark.parametrize("name", ["post_cpu_stat_shell.txt", "post_cpu_stat_truncated.txt",
                                  "post_cpu_stat_letters.txt", "post_cpu_stat_missing.txt"])
def test_pump_simulator_seconds_bad_file_exits(name):
    with pytest.raises(SystemExit):
        pump.simulator_seconds(CASES / name, ticks=100)


# ------------------------------------------------------------------------------
# ring_post
# ------------------------------------------------------------------------------

RING_RATE = 3e9


def write_ring(path, o1p=0.1, o1n=0.09, o3_offset=0.0, decay=None, stop=5e-9, current=-4e-3):
    t = np.arange(0.0, stop, 5e-12)
    wave = np.sin(2 * np.pi * RING_RATE * t)
    if decay is not None:
        wave = wave * np.exp(-t / decay)
    first_p = 1.35 + o1p * wave
    first_n = 1.35 - o1n * wave
    columns = [first_p, first_n, first_p + o3_offset, first_n, np.full(t.size, current)]
    write_columns(path, t, columns)
    return path


def test_ring_run_figures_known_answers(tmp_path):
    freq, low, high, vbc, current = ring.run_figures(write_ring(tmp_path / "ring.txt"))
    assert freq == pytest.approx(RING_RATE, rel=1e-4)
    assert low == pytest.approx(0.18, rel=1e-3)
    assert high == pytest.approx(0.2, rel=1e-3)
    assert vbc == pytest.approx(0.19, rel=1e-3)
    assert current == pytest.approx(4e-3)


def test_ring_run_figures_catches_forward_bias(tmp_path):
    *_, vbc, _ = ring.run_figures(write_ring(tmp_path / "ring.txt", o3_offset=0.35))
    assert vbc == pytest.approx(0.35)
    assert ring.VBC_LIMIT_V - vbc < 0


@pytest.mark.parametrize("options, pattern", [
    ({"o1p": 0.01, "o1n": 0.01}, "no oscillation"),
    ({"decay": 1.5e-9}, "decays"),
    ({"stop": 1.3e-9}, "fewer than 100"),
])
def test_ring_run_figures_rejects_bad_runs(tmp_path, options, pattern):
    with pytest.raises(MeasureError, match=pattern):
        ring.run_figures(write_ring(tmp_path / "ring.txt", **options))


@pytest.mark.parametrize("name", ["post_ring_truncated.txt", "post_ring_missing.txt"])
def test_ring_run_figures_bad_file_raises(name):
    with pytest.raises(MeasureError):
        ring.run_figures(CASES / name)


# ------------------------------------------------------------------------------
# ring_post top band of the drawn ring
# ------------------------------------------------------------------------------

def top_folder(tmp_path, run=None):
    if run is None:
        write_ring(tmp_path / "ring_0_0.84.txt")
    elif run.is_file():
        (tmp_path / "ring_0_0.84.txt").write_bytes(run.read_bytes())
    (tmp_path / "ring_cpu.txt").write_bytes((CASES / "post_cpu_stat.txt").read_bytes())
    return tmp_path


def test_ring_top_band_known_answer(tmp_path, capsys):
    ring.main_top(top_folder(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_high_ghz"]) == pytest.approx(RING_RATE / 1e9, rel=1e-3)
    assert float(figures["swing_min_mv"]) == pytest.approx(180.0, rel=1e-3)
    # the deck's 320.26 s and the test process's own time so far
    assert 320.2 < float(figures["cpu_seconds"]) < 320.4 + sum(os.times()[:2])


@pytest.mark.parametrize("name", ["post_ring_truncated.txt", "post_ring_missing.txt"])
def test_ring_top_band_bad_run_fails(tmp_path, name):
    with pytest.raises(SystemExit):
        ring.main_top(top_folder(tmp_path, CASES / name))


def test_ring_top_band_unknown_argument_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(top_folder(tmp_path)))
    monkeypatch.setattr(sys, "argv", ["ring_post.py", "--bottom"])
    with pytest.raises(SystemExit):
        ring.main()


# ------------------------------------------------------------------------------
# tspc_post checked devices
# ------------------------------------------------------------------------------

@pytest.fixture
def tspc_cases(monkeypatch):
    monkeypatch.setattr(tspc, "DECK", CASES / "post_tspc_deck.sp")
    monkeypatch.setattr(tspc, "NETLISTS", [CASES / "post_tspc_cells.sp"])
    monkeypatch.setattr(tspc, "KIT_CELLS", "post_tspc_kit.spice")
    monkeypatch.setenv("PDK_ROOT", str(CASES))


def test_tspc_headroom_devices_from_deck(tspc_cases):
    devices = dict(tspc.headroom_devices(["x1", "xk"]))
    assert len(devices) == 6
    assert devices["xk.xmn"] == ["o2", "i2", "0", "0"]
    assert devices["x1.xi2.xp"] == ["o1", "x1.mid", "vdd", "vdd"]


@pytest.mark.parametrize("names, pattern", [(["x9"], "x9 not found"),
                                            (["xshort"], "3 nodes for 4 ports")])
def test_tspc_headroom_devices_bad_instance_raises(tspc_cases, names, pattern):
    with pytest.raises(MeasureError, match=pattern):
        tspc.headroom_devices(names)


def test_tspc_headroom_devices_needs_kit(tspc_cases, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        tspc.headroom_devices(["x1"])


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_tspc_mos_v_max_picks_worst(order):
    t = np.linspace(0.0, 1e-9, 11)
    data = {"t": t, "v(a)": np.full(t.size, 1.3), "v(b)": np.full(t.size, 0.8),
            "v(g)": np.linspace(0.0, 1.2, t.size)}
    spans = {"wide": ("m1", ["a", "g", "0", "0"]), "narrow": ("m2", ["b", "g", "0", "0"])}
    assert tspc.mos_v_max(data, [spans[name] for name in order], "run") == pytest.approx(1.3)


def test_tspc_mos_v_max_missing_node_raises():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="v\\(d\\)"):
        tspc.mos_v_max({"t": t}, [("m1", ["d", "g", "0", "0"])], "run")


@pytest.mark.parametrize("name", ["post_tspc_missing.txt", "post_cml_run_headless.txt"])
def test_tspc_header_names_bad_file_raises(name):
    with pytest.raises(MeasureError):
        tspc.header_names(CASES / name)


# ------------------------------------------------------------------------------
# tspc_post division and duty
# ------------------------------------------------------------------------------

CLOCK = 1e9


def divided(ratio, duty=0.5, periods=40, clock=CLOCK):
    t = np.arange(0.0, periods / clock, 5e-12)
    clk = square(t, clock, delay=0.2 / clock, high=VDD, edge=50e-12)
    out = square(t, clock / ratio, delay=0.5 / clock, duty=duty, high=VDD, edge=50e-12)
    return t, clk, out


@pytest.mark.parametrize("actual, expected", [(2, True), (3, False)])
def test_tspc_divides_by_two(actual, expected):
    t, clk, out = divided(actual)
    good, counts = tspc.divides(t, clk, out, VDD, 2, 3e-9, t[-1])
    assert good is expected
    assert set(counts) == {actual}


@pytest.mark.parametrize("ratio", [5, 6, 7, 8])
def test_tspc_divides_each_modulus(ratio):
    t, clk, out = divided(ratio)
    assert tspc.divides(t, clk, out, VDD, ratio, 3e-9, t[-1])[0]
    assert not tspc.divides(t, clk, out, VDD, ratio - 1, 3e-9, t[-1])[0]


def test_tspc_divides_rejects_runt():
    t, clk, out = divided(2)
    out = out + 0.6 * VDD * pulse(t, 9.6e-9, 9.8e-9, edge=50e-12) * (out < 0.1)
    assert not tspc.clean(t, out, VDD, 3e-9, t[-1])
    assert not tspc.divides(t, clk, out, VDD, 2, 3e-9, t[-1])[0]


def test_tspc_period_counts():
    clock = np.arange(1.0, 20.0)
    assert tspc.period_counts(clock, np.array([0.5, 5.5, 10.5, 12.5])) == [5, 5, 2]


@pytest.mark.parametrize("duty", [0.3, 0.6])
def test_tspc_high_pct(duty):
    t, _, out = divided(5, duty=duty)
    assert tspc.high_pct(t, out, VDD / 2, 3e-9) == pytest.approx(100 * duty, abs=0.01)


def test_tspc_high_pct_needs_a_period():
    t, _, out = divided(5)
    with pytest.raises(MeasureError, match="too few edges"):
        tspc.high_pct(t, out, VDD / 2, t[-1] - 6e-9)
    with pytest.raises(MeasureError):
        tspc.high_pct(t, np.zeros(t.size), VDD / 2, 3e-9)


def test_tspc_supply_ua():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 2e-9, 1e-3, 120e-6)
    assert tspc.supply_ua(t, current, np.array([3e-9, 9e-9])) == pytest.approx(120.0)
    with pytest.raises(MeasureError, match="too few"):
        tspc.supply_ua(t, current, np.array([3e-9]))


@pytest.mark.parametrize("ratio, duty, expected", [(4, 0.5, True), (2, 0.5, False),
                                                   (8, 0.5, False), (4, 0.25, False)])
def test_tspc_div4_check(ratio, duty, expected):
    t, clk, out = divided(ratio, duty=duty, periods=40, clock=370e6)
    assert tspc.div4_check(t, clk, out, VDD) is expected


# ------------------------------------------------------------------------------
# ring_post vctrl end runs
# ------------------------------------------------------------------------------

def test_ring_read_picks():
    picks = ring.read_picks(CASES / "post_ring_ends.txt")
    assert picks == {2.5e9: 11, 3.0e9: 8, 3.5e9: 5, 4.0e9: 3}


@pytest.mark.parametrize("name, pattern", [
    ("post_ring_ends_short.txt", "rates"),
    ("post_ring_ends_garbled.txt", "unreadable"),
    ("post_ring_ends_headless.txt", "no header"),
    ("post_ring_ends_missing.txt", "not found"),
])
def test_ring_read_picks_bad_file_raises(name, pattern):
    with pytest.raises(MeasureError, match=pattern):
        ring.read_picks(CASES / name)


def band_curve():
    # 7% a band down from 5.6 GHz, so 3.5 GHz falls between bands 6 and 7
    return 5.6e9 / 1.07 ** np.arange(16)


def test_ring_check_picks_accepts_nearest():
    mid = band_curve()
    nearest = {rate: int(np.argmin(np.abs(mid - rate))) for rate in ring.RATES_HZ}
    ring.check_picks(nearest, mid)


@pytest.mark.parametrize("shift", [-1, 1])
def test_ring_check_picks_rejects_neighbour(shift):
    mid = band_curve()
    nearest = {rate: int(np.argmin(np.abs(mid - rate))) for rate in ring.RATES_HZ}
    nearest[3.5e9] += shift
    with pytest.raises(MeasureError, match="nearer"):
        ring.check_picks(nearest, mid)


def test_ring_check_picks_allows_a_tie():
    mid = band_curve()
    mid[6], mid[7] = 3.51e9, 3.495e9
    ring.check_picks({2.5e9: 12, 3.0e9: 9, 3.5e9: 6, 4.0e9: 5}, mid)
    ring.check_picks({2.5e9: 12, 3.0e9: 9, 3.5e9: 7, 4.0e9: 5}, mid)


def test_ring_read_bias():
    current, resistance = ring.read_bias(CASES / "post_ring_bias.txt")
    assert current == pytest.approx(18e-6)
    assert resistance == pytest.approx(10e3)


@pytest.mark.parametrize("name", ["post_ring_bias_nan.txt", "post_ring_bias_short.txt",
                                  "post_ring_ends.txt", "post_ring_bias_missing.txt"])
def test_ring_read_bias_bad_file_raises(name):
    with pytest.raises(MeasureError):
        ring.read_bias(CASES / name)


# ------------------------------------------------------------------------------
# ring_post supply pushing
# ------------------------------------------------------------------------------

PUSH_VTUNE = 0.65


def write_push(folder, rate, slopes, step=5e-3, moved=None, vctrl=PUSH_VTUNE):
    # sine at rate plus slope times the rail's offset, rails and vctrl flat
    runs = {}
    t = np.arange(0.0, 1e-9 + 6 / rate, 1e-12)
    for rail in ring.SUPPLY_RAILS:
        for side, sign in zip(ring.SUPPLY_SIDES, (1, -1)):
            rails = {"vdd": VDD, "vcc": VCC}
            rails[rail] += sign * step
            if moved is not None and moved != rail:
                rails[moved] += sign * step
            freq = rate + slopes[rail] * sign * step
            wave = 0.1 * np.sin(2 * np.pi * freq * t)
            flat = np.ones(t.size)
            path = folder / f"push_{rail}_{side}.txt"
            write_columns(path, t, [1.35 + wave, 1.35 - wave, rails["vdd"] * flat, rails["vcc"] * flat,
                                    vctrl * flat])
            runs[rail, side] = ring.push_run(path)
    return runs


@pytest.mark.parametrize("slopes", [{"vdd": -0.72e9, "vcc": 0.11e9}, {"vdd": 0.05e9, "vcc": -0.19e9}])
def test_ring_pushing_known_answer(tmp_path, slopes):
    result, middle = ring.pushing(write_push(tmp_path, 4e9, slopes), 4e9, PUSH_VTUNE)
    for rail in ring.SUPPLY_RAILS:
        assert result[rail] == pytest.approx(slopes[rail], rel=2e-3)
    assert middle == pytest.approx(4e9, rel=1e-5)


def test_ring_pushing_catches_swapped_sides(tmp_path):
    runs = write_push(tmp_path, 4e9, {"vdd": -0.72e9, "vcc": 0.11e9})
    runs["vdd", "up"], runs["vdd", "down"] = runs["vdd", "down"], runs["vdd", "up"]
    with pytest.raises(MeasureError, match="not above"):
        ring.pushing(runs, 4e9, PUSH_VTUNE)


@pytest.mark.parametrize("options, rate, pattern", [
    ({"moved": "vcc"}, 4e9, "moved"),
    ({"vctrl": PUSH_VTUNE + 0.01}, 4e9, "not held"),
    ({}, 3.5e9, "from 3.5 GHz"),
])
def test_ring_pushing_rejects_bad_runs(tmp_path, options, rate, pattern):
    runs = write_push(tmp_path, 4e9, {"vdd": -0.72e9, "vcc": 0.11e9}, **options)
    with pytest.raises(MeasureError, match=pattern):
        ring.pushing(runs, rate, PUSH_VTUNE)


def test_ring_push_run_rejects_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        ring.push_run(tmp_path / "push_vdd_up.txt")
    with pytest.raises(MeasureError):
        ring.push_run(CASES / "post_ring_truncated.txt")


def test_ring_read_push():
    rows = ring.read_push(CASES / "post_ring_push.txt")
    assert rows == [(3.5e9, 6, 0.6268, 0.005), (4e9, 4, 0.6502, 0.005)]


@pytest.mark.parametrize("name, pattern", [
    ("post_ring_push_short.txt", "rates"),
    ("post_ring_push_garbled.txt", "unreadable"),
    ("post_ring_push_unreached.txt", "does not reach"),
    ("post_ring_ends.txt", "no header"),
    ("post_ring_push_missing.txt", "not found"),
])
def test_ring_read_push_bad_file_raises(name, pattern):
    with pytest.raises(MeasureError, match=pattern):
        ring.read_push(CASES / name)


# ------------------------------------------------------------------------------
# cml_post rates from the ring runs
# ------------------------------------------------------------------------------

def test_cml_read_rates():
    rates = cml.read_rates(CASES / "post_cml_rates.txt")
    assert rates == pytest.approx([1.63645e9, 2.5e9, 4.0e9, 6.31216e9])


@pytest.mark.parametrize("name, pattern", [
    ("post_cml_rates_short.txt", "expected 4"),
    ("post_cml_rates_garbled.txt", "unreadable"),
    ("post_cml_rates_order.txt", "does not span"),
    ("post_cml_rates_fixed.txt", "is 3e\\+09, expected 2.5e"),
    ("post_cml_run.txt", "no header"),
    ("post_cml_rates_missing.txt", "did not run"),
])
def test_cml_read_rates_bad_file_raises(name, pattern):
    with pytest.raises(MeasureError, match=pattern):
        cml.read_rates(CASES / name)


# ------------------------------------------------------------------------------
# cml_post CPU time of a deck
# ------------------------------------------------------------------------------

def test_cml_deck_cpu_seconds_reads_user_and_system(monkeypatch):
    monkeypatch.setattr(cml.os, "sysconf", lambda name: 100)
    assert cml.deck_cpu_seconds(CASES / "post_cpu_stat.txt") == pytest.approx(320.26)


def test_cml_deck_cpu_seconds_follows_clock_ticks(monkeypatch):
    monkeypatch.setattr(cml.os, "sysconf", lambda name: 250)
    assert cml.deck_cpu_seconds(CASES / "post_cpu_stat.txt") == pytest.approx(128.104)


def test_cml_bench_cpu_seconds_adds_own_time(monkeypatch):
    monkeypatch.setattr(cml.os, "sysconf", lambda name: 100)
    monkeypatch.setattr(cml.os, "times", lambda: cml.os.times_result((1.5, 0.25, 40.0, 9.0, 500.0)))
    assert cml.bench_cpu_seconds(CASES / "post_cpu_stat.txt") == pytest.approx(322.01)


@pytest.mark.parametrize("name, pattern", [
    ("post_cpu_stat_shell.txt", "not the stat line"),
    ("post_cpu_stat_truncated.txt", "not the stat line"),
    ("post_cpu_stat_twice.txt", "not the stat line"),
    ("post_cpu_stat_empty.txt", "not the stat line"),
    ("post_cpu_stat_letters.txt", "unreadable"),
    ("post_cpu_stat_missing.txt", "wrote no CPU time"),
])
def test_cml_deck_cpu_seconds_bad_file_raises(name, pattern):
    with pytest.raises(MeasureError, match=pattern):
        cml.deck_cpu_seconds(CASES / name)
