# ==============================================================================
# test_referral.py              V-to-I noise through the ring's measured gains
# ==============================================================================

import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from rotor import constants
from rotor.parameters import ParameterError, Parameters
from rotor.noise import PROBES, jitter, ring_gains, v2i_frequency_noise

ROOT      = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# A linear ring and V-to-I: the frequency follows the two tail voltages, and
# each probe moves the tails through its own transimpedance.
TAIL_WEIGHTS = {"tail_s": 9.9e9, "tail_l": -12.1e9}                  # Hz/V
TRANSFER     = {"tail_s": (600.0, 5.0), "tail_l": (8.0, 1400.0),     # ohm onto tail_s, tail_l
                "ib_v2i": (13000.0, 780.0)}
STEPS        = {"tail_s": 4e-6, "tail_l": 4e-6, "ib_v2i": 0.25e-6}
REST         = {"frequency_hz": 4.0e9, "tail_s_v": 0.634, "tail_l_v": 0.443}


def stepped(weights=TAIL_WEIGHTS, transfer=TRANSFER, bias_scale=1.0, curvature=0.0):
    """Probe readings of the linear ring, stepped up and down, with an even-order term that must cancel."""
    probes = {}
    for name, step in STEPS.items():
        probe = {"step_a": step, "frequency_hz": [], "tail_s_v": [], "tail_l_v": []}
        for sign in (1, -1):
            current = sign * step
            shift_s, shift_l = transfer[name][0] * current, transfer[name][1] * current
            hertz = weights["tail_s"] * shift_s + weights["tail_l"] * shift_l
            if name == "ib_v2i":
                hertz *= bias_scale
            probe["frequency_hz"].append(REST["frequency_hz"] + hertz + curvature * current ** 2)
            probe["tail_s_v"].append(REST["tail_s_v"] + shift_s)
            probe["tail_l_v"].append(REST["tail_l_v"] + shift_l)
        probes[name] = probe
    return {"band": 0, "vctrl_v": 0.6, "probes": probes}


def expected_per_ampere(name, weights=TAIL_WEIGHTS):
    return weights["tail_s"] * TRANSFER[name][0] + weights["tail_l"] * TRANSFER[name][1]


# ------------------------------------------------------------------------------
# Gains from the stepped runs
# ------------------------------------------------------------------------------

def test_gains_of_a_known_ring():
    gains = ring_gains(stepped(curvature=3e18))
    for name in PROBES:
        assert gains["hz_per_a"][name] == pytest.approx(expected_per_ampere(name), rel=1e-6)
    assert gains["tail_hz_per_v"]["tail_s"] == pytest.approx(9.9e9, rel=1e-6)
    assert gains["tail_hz_per_v"]["tail_l"] == pytest.approx(-12.1e9, rel=1e-6)
    assert gains["bias_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_tail_weights_in_both_orders():
    swapped = {"tail_s": TAIL_WEIGHTS["tail_l"], "tail_l": TAIL_WEIGHTS["tail_s"]}
    gains = ring_gains(stepped(weights=swapped))
    assert gains["tail_hz_per_v"]["tail_s"] == pytest.approx(-12.1e9, rel=1e-6)
    assert gains["tail_hz_per_v"]["tail_l"] == pytest.approx(9.9e9, rel=1e-6)


def test_bias_gain_apart_from_the_tails():
    gains = ring_gains(stepped(bias_scale=1.5))
    assert gains["bias_ratio"] == pytest.approx(1.5, rel=1e-6)
    assert gains["hz_per_a"]["ib_v2i"] == pytest.approx(1.5 * gains["bias_through_tails_hz_per_a"], rel=1e-6)


def test_steps_read_in_the_wrong_order_fail():
    data = stepped()
    for key in ("frequency_hz", "tail_s_v", "tail_l_v"):
        data["probes"]["tail_s"][key].reverse()
    with pytest.raises(ParameterError, match="does not raise"):
        ring_gains(data)


@pytest.mark.parametrize("damage", ["no_probe", "one_step", "word", "nan", "no_step"])
def test_garbled_gains_fail(damage):
    data = stepped()
    if damage == "no_probe":
        del data["probes"]["ib_v2i"]
    elif damage == "one_step":
        data["probes"]["tail_l"]["frequency_hz"].pop()
    elif damage == "word":
        data["probes"]["tail_s"]["tail_l_v"][0] = "0.44 V"
    elif damage == "nan":
        data["probes"]["tail_l"]["tail_s_v"][1] = float("nan")
    else:
        del data["probes"]["tail_s"]["step_a"]
    with pytest.raises(ParameterError):
        ring_gains(data)


def test_tail_probes_that_move_the_tails_alike_fail():
    transfer = {**TRANSFER, "tail_l": TRANSFER["tail_s"]}
    with pytest.raises(ParameterError, match="alike"):
        ring_gains(stepped(transfer=transfer))


# ------------------------------------------------------------------------------
# Noise referred through the gains
# ------------------------------------------------------------------------------

FREQUENCY = [1e5, 1e6, 1e7, 1e8, 1e9]
DEVICES = {
    # each device's noise onto tail_s and tail_l, V/rtHz, at every frequency
    "v2i": [(3e-9, 3e-9), (2e-9, -1e-9), (0.0, 4e-9), (1e-9 + 2e-9j, -2e-9)],
    "bias": [(5e-9, 1.2e-9), (1e-9j, 0.5e-9)],
}


def noise_section(devices=DEVICES, gains=None):
    sets = {}
    for name, pairs in devices.items():
        a = np.array([pair[0] for pair in pairs])
        b = np.array([pair[1] for pair in pairs])
        sets[name] = {"tail_s": [float(np.sum(np.abs(a) ** 2))] * len(FREQUENCY),
                      "tail_l": [float(np.sum(np.abs(b) ** 2))] * len(FREQUENCY),
                      "split": [float(np.sum(np.abs(a - b) ** 2))] * len(FREQUENCY)}
    return {"frequency_hz": FREQUENCY, "vctrl_v2_per_hz": [1e-14] * len(FREQUENCY), "sets": sets,
            "gains": gains or stepped()}


def device_sum(pairs, ws=TAIL_WEIGHTS["tail_s"], wl=TAIL_WEIGHTS["tail_l"]):
    return sum(abs(ws * a + wl * b) ** 2 for a, b in pairs)


def test_noise_of_correlated_devices_against_their_sum():
    frequency, total, shares, _ = v2i_frequency_noise(noise_section())
    assert list(frequency) == FREQUENCY
    assert shares["v2i"] == pytest.approx([device_sum(DEVICES["v2i"])] * 5, rel=1e-9)
    assert shares["bias"] == pytest.approx([device_sum(DEVICES["bias"])] * 5, rel=1e-9)
    assert total == pytest.approx(shares["v2i"] + shares["bias"], rel=1e-12)


def test_bias_devices_follow_the_bias_gain():
    plain = v2i_frequency_noise(noise_section())[2]
    raised = v2i_frequency_noise(noise_section(gains=stepped(bias_scale=2.0)))[2]
    assert raised["bias"] == pytest.approx(4 * plain["bias"], rel=1e-9)
    assert raised["v2i"] == pytest.approx(plain["v2i"], rel=1e-9)


def test_noise_common_to_both_tails_is_weighted_by_their_sum():
    # equal noise on both tails cancels in the split but not in the ring
    devices = {"v2i": [(1e-8, 1e-8)], "bias": [(0.0, 0.0)]}
    _, total, _, _ = v2i_frequency_noise(noise_section(devices))
    ws, wl = TAIL_WEIGHTS["tail_s"], TAIL_WEIGHTS["tail_l"]
    assert total == pytest.approx([((ws + wl) * 1e-8) ** 2] * 5, rel=1e-9)


@pytest.mark.parametrize("damage", ["no_sets", "no_split", "short", "negative", "no_gains"])
def test_garbled_noise_sets_fail(damage):
    section = noise_section()
    if damage == "no_sets":
        del section["sets"]
    elif damage == "no_split":
        del section["sets"]["bias"]["split"]
    elif damage == "short":
        section["sets"]["v2i"]["tail_l"] = section["sets"]["v2i"]["tail_l"][:3]
    elif damage == "negative":
        section["sets"]["v2i"]["tail_s"][2] = -1e-18
    else:
        del section["gains"]
    with pytest.raises(ParameterError):
        v2i_frequency_noise(section)


# ------------------------------------------------------------------------------
# Both referrals in the jitter
# ------------------------------------------------------------------------------

NOISE = {
    "isf": {"phase": [0.0, 0.25, 0.5, 0.75], "shift_s_per_c": [2e3, 0.0, -2e3, 0.0], "frequency_hz": 4e9, "band": 0},
    "ring": {"phase": [0.125, 0.625], "frequency_hz": [1e5, 1e8, 1e9],
             "current_a2_per_hz": [[1e-22, 1e-22, 1e-22], [1e-22, 1e-22, 1e-22]]},
    "filter": {"frequency_hz": [1e5, 1e9], "vctrl_v2_per_hz": [1e-17, 1e-17]},
    "receiver_jitter_s": 1e-12,
    "divider_jitter_s": 2e-12,
}


def jitter_params(split_density, kvco_share=1.0):
    """Synthetic loop whose V-to-I noise is a difference of the tails, referred both ways."""
    data = json.loads(SYNTHETIC.read_text())
    params = Parameters(data, "synthetic")
    vctrl = params.vctrl_for(0, 32 * constants.F_REF)
    kvco = params.kvco(0, vctrl)
    # split noise S on each tail in antiphase, and tail weights of +-K/2 a volt
    weight = kvco * kvco_share / 2
    gains = stepped(weights={"tail_s": weight, "tail_l": -weight})
    quarter = [split_density / 4] * 2
    noise = copy.deepcopy(NOISE)
    noise["v2i"] = {"frequency_hz": [1e5, 1e9], "vctrl_v2_per_hz": [split_density / 4] * 2, "gains": gains,
                    "sets": {"v2i": {"tail_s": quarter, "tail_l": quarter, "split": [split_density] * 2},
                             "bias": {"tail_s": [0.0] * 2, "tail_l": [0.0] * 2, "split": [0.0] * 2}}}
    data["noise"] = noise
    return Parameters(data, "synthetic")


def test_referrals_agree_where_the_ring_follows_the_split():
    params = jitter_params(4e-14)
    measured = jitter(params, 8, band=0)
    split = jitter(params, 8, band=0, referral="split")
    assert measured["v2i"] == pytest.approx(split["v2i"], rel=1e-6)
    assert measured["v2i"] > 1e-13


def test_measured_referral_scales_with_the_tail_gains():
    once = jitter(jitter_params(4e-14), 8, band=0)["v2i"]
    twice = jitter(jitter_params(4e-14, kvco_share=2.0), 8, band=0)["v2i"]
    assert twice == pytest.approx(2 * once, rel=1e-6)


def test_gains_of_another_band_fail():
    params = jitter_params(4e-14)
    params.noise["v2i"]["gains"]["band"] = 5
    with pytest.raises(ValueError, match="band 5"):
        jitter(params, 8, band=0)


def test_unknown_referral_fails():
    with pytest.raises(ValueError, match="referral"):
        jitter(jitter_params(4e-14), 8, band=0, referral="tails")


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def ring_wave(frequency, tail_s=0.63, tail_l=0.44, ripple=0.01, stop=3.5e-9, points=20000):
    t = np.linspace(0.0, stop, points)
    diff = 0.3 * np.sin(2 * np.pi * frequency * (t - 0.123e-9))
    ripple_wave = ripple * np.sin(4 * np.pi * frequency * t)
    return t, diff, tail_s + ripple_wave, tail_l - ripple_wave


@pytest.mark.parametrize("frequency", [3.7e9, 4.3e9])
def test_probe_reading_of_a_known_ring(frequency):
    reading = bench.probe_reading(*ring_wave(frequency))
    assert reading["frequency_hz"] == pytest.approx(frequency, rel=1e-5)
    assert reading["tail_s_v"] == pytest.approx(0.63, abs=1e-5)
    assert reading["tail_l_v"] == pytest.approx(0.44, abs=1e-5)


def test_probe_reading_of_a_short_run_fails():
    with pytest.raises(bench.BenchError, match="periods"):
        bench.probe_reading(*ring_wave(4e9, stop=1.5e-9))


def test_probe_reading_of_a_stopped_ring_fails():
    t, diff, tail_s, tail_l = ring_wave(4e9)
    with pytest.raises(bench.BenchError, match="swing"):
        bench.probe_reading(t, diff * 0.1, tail_s, tail_l)


def noise_file(path, devices, rows=((1e5, 1.0), (1e6, 0.5))):
    names = ["onoise_spectrum"] + list(devices)
    lines = ["frequency " + " ".join(["frequency"] + names)]
    for frequency, scale in rows:
        values = [math.sqrt(sum(v ** 2 for v in devices.values())) * scale] + [v * scale for v in devices.values()]
        lines.append(" ".join(f"{x:.6e}" for x in [frequency, frequency] + values))
    path.write_text("\n".join(lines) + "\n")
    return names


def test_noise_sets_split_the_v2i_from_the_bias(tmp_path):
    devices = {"onoise_n.xv2i.xnds.nsg13_lv_nmos": 3e-9, "onoise_n.xv2i.xnds.nsg13_lv_nmos_flicker": 2e-9,
               "onoise_n.xv2i.xrdeg.nr1": 4e-9, "onoise_n.xbias.xmp2.nsg13_lv_pmos": 1e-9,
               "onoise_n.xnpump.nsg13_lv_nmos": 2e-9}
    names = noise_file(tmp_path / "run.txt", devices)
    frequency, sets = bench.noise_sets({"folder": tmp_path}, "run", names)
    assert list(frequency) == [1e5, 1e6]
    assert sets["v2i"] == pytest.approx([25e-18, 6.25e-18], rel=1e-5)
    assert sets["bias"] == pytest.approx([5e-18, 1.25e-18], rel=1e-5)


def test_noise_sets_without_the_v2i_fail(tmp_path):
    names = noise_file(tmp_path / "run.txt", {"onoise_n.xbias.xmp2.nsg13_lv_pmos": 1e-9})
    with pytest.raises(bench.BenchError, match="lacks"):
        bench.noise_sets({"folder": tmp_path}, "run", names)


def test_garbled_noise_sets_file_fails(tmp_path):
    names = noise_file(tmp_path / "run.txt", {"onoise_n.xv2i.xnds.nsg13_lv_nmos": 3e-9,
                                              "onoise_n.xbias.xmp2.nsg13_lv_pmos": 1e-9})
    text = (tmp_path / "run.txt").read_text().replace("e-09", "e-0q", 1)
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.noise_sets({"folder": tmp_path}, "run", names)
    with pytest.raises(bench.BenchError, match="not found"):
        bench.noise_sets({"folder": tmp_path}, "absent", names)
