# ==============================================================================
# test_package.py                    Public interface of the packaged loop model
# ==============================================================================

import copy
import json
import math
import tomllib
from pathlib import Path

import pytest

import rotor
from rotor import constants
from rotor.__main__ import main
from rotor.noise import jitter, supply_jitter

ROOT      = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"

# Figures of bench model at tt on the same plant file (lock_flag_4g0_us,
# kept_band_*, jitter_rms_ps).
TT_LOCK_4G0  = 7.424e-6
TT_BANDS     = [11, 7, 5, 3]
TT_JITTER    = 5.4981e-12

NOISE = {
    "isf": {"phase": [0.0, 0.25, 0.5, 0.75], "shift_s_per_c": [2e3, 0.0, -2e3, 0.0], "frequency_hz": 4e9, "band": 0},
    "ring": {"phase": [0.125, 0.625], "frequency_hz": [1e5, 1e8, 1e9],
             "current_a2_per_hz": [[1e-22, 1e-22, 1e-22], [1e-22, 1e-22, 1e-22]]},
    "v2i": {"frequency_hz": [1e5, 1e9], "vctrl_v2_per_hz": [1e-16, 1e-16]},
    "filter": {"frequency_hz": [1e5, 1e9], "vctrl_v2_per_hz": [1e-17, 1e-17]},
    "receiver_jitter_s": 1e-12,
    "divider_jitter_s": 2e-12,
}


@pytest.fixture(scope="module")
def tt():
    return rotor.load_plant("tt")


def synthetic(**changes):
    data = json.loads(SYNTHETIC.read_text())
    data.update(copy.deepcopy(changes))
    return data


def written(tmp_path, data, name="plant.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


# ------------------------------------------------------------------------------
# Installed plant files
# ------------------------------------------------------------------------------

def test_every_corner_has_an_installed_plant_file():
    pattern = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["package-data"]["rotor"]
    for corner in rotor.CORNERS:
        path = rotor.plant_file(corner)
        assert path.is_file() and path.parent == ROOT / "rotor" / "plants"
        assert any(path.relative_to(ROOT / "rotor").match(glob) for glob in pattern)
        assert rotor.load_plant(corner).corner == corner


def test_public_names_load():
    for name in rotor.__all__:
        assert getattr(rotor, name) is not None
    with pytest.raises(AttributeError):
        rotor.model


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_lock_at_every_rate_at_tt(tt):
    results = rotor.lock_every_rate(tt)
    assert [result.rate_ghz for result in results] == [2.5, 3.0, 3.5, 4.0]
    assert all(result.locked and not result.cal_fail for result in results)
    assert [result.band for result in results] == TT_BANDS
    assert results[-1].lock_time_s == pytest.approx(TT_LOCK_4G0, abs=1e-9)
    assert all(7.0e-6 < result.lock_time_s < 8.0e-6 for result in results)

    # jitter only where the ring's noise was measured
    assert results[-1].jitter_s == pytest.approx(TT_JITTER, rel=1e-4)
    assert [result.jitter_s for result in results[:-1]] == [None] * 3


@pytest.mark.parametrize("intercept", [-6e-16, 6e-16])
def test_phase_error_is_the_static_error_with_either_sign(intercept):
    data = synthetic()
    data["detector"]["charge_c"] = [intercept + 30e-6 * offset for offset in data["detector"]["offset_s"]]
    result = rotor.lock(rotor.Parameters(data, "skewed"), 3.5)
    assert result.locked and result.jitter_s is None
    assert result.phase_error_s == pytest.approx(-intercept / 30e-6, abs=3e-12)


def test_forced_band_is_kept(tt):
    result = rotor.lock(tt, 3.5, band=4)
    assert result.locked and result.band == 4


def test_reference_jitter_takes_the_receiver_path():
    params = rotor.Parameters(synthetic(noise=NOISE), "noisy")
    alone = jitter(params, 8, referral="split")
    assert "reference" not in alone
    same = jitter(params, 8, referral="split", reference_jitter=NOISE["receiver_jitter_s"])
    assert same["reference"] == pytest.approx(same["receiver"], rel=1e-12)
    doubled = jitter(params, 8, referral="split", reference_jitter=2 * NOISE["receiver_jitter_s"])
    assert doubled["reference"] == pytest.approx(2 * same["reference"], rel=1e-12)
    assert doubled["total"] ** 2 == pytest.approx(alone["total"] ** 2 + doubled["reference"] ** 2, rel=1e-12)


def test_reference_jitter_reaches_the_plant_edges(tt):
    plant = rotor.Plant(tt)
    plant.preset = plant.hold = False
    plant.vctrl = 0.6
    plant.advance(constants.T_REF, [constants.T_REF / 2])
    pump = plant.edge_jitter
    plant.reference_jitter = 3 * pump
    plant.advance(2 * constants.T_REF, [1.5 * constants.T_REF])
    assert plant.edge_jitter == pytest.approx(math.sqrt(10) * pump, rel=1e-12)


def test_reference_and_supply_noise_add_to_the_jitter(tt):
    code = constants.PUMP_TABLE[3]
    quiet = rotor.lock(tt, 4.0)
    noisy = rotor.lock(tt, 4.0, supply_noise=200e-9, reference_jitter=2e-12)
    reference = jitter(tt, code, 32, 3, reference_jitter=2e-12)["reference"]
    supply = [supply_jitter(tt, rail, 200e-9, code, 32, 3) for rail in ("vdd", "vcc")]
    assert reference > 0.1e-12 and min(supply) > 0.1e-12
    assert noisy.jitter_s ** 2 == pytest.approx(quiet.jitter_s ** 2 + reference ** 2 + sum(s ** 2 for s in supply),
                                                rel=1e-9)


def test_command_line_locks_every_rate(capsys):
    assert main([str(SYNTHETIC)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("corner synthetic")
    assert [line.split()[0] for line in lines[2:6]] == ["2.5", "3.0", "3.5", "4.0"]
    assert lines[-1] == "locked at 4 of 4 rates"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_plant_file(tmp_path):
    with pytest.raises(rotor.ParameterError, match=f"{tmp_path / 'absent.json'}: file not found"):
        rotor.lock(tmp_path / "absent.json", 2.5)


def test_unknown_corner():
    with pytest.raises(rotor.ParameterError, match="'nokit' is neither a corner"):
        rotor.lock("nokit", 2.5)
    with pytest.raises(rotor.ParameterError, match="corner must be one of"):
        rotor.plant_file("nokit")


def test_garbled_plant_file(tmp_path):
    path = written(tmp_path, json.dumps(synthetic())[:300])
    with pytest.raises(rotor.ParameterError, match=f"{path}: garbled JSON"):
        rotor.lock(path, 2.5)


@pytest.mark.parametrize("key", ["corner", "bands", "pump", "filter", "v2i_pole_hz"])
def test_missing_key_names_the_file_and_key(tmp_path, key):
    data = synthetic()
    del data[key]
    path = written(tmp_path, data)
    with pytest.raises(rotor.ParameterError, match=f"{path}: missing key {key}"):
        rotor.lock(path, 2.5)


@pytest.mark.parametrize("change, named", [
    ({"vdd": "1.2"}, "vdd is not numeric"),
    ({"v2i_pole_hz": True}, "v2i_pole_hz is not numeric"),
    ({"corner": 5}, "corner must be a name"),
    ({"filter": {"r_ohm": [1e4], "c1_f": 35e-12, "c2_f": 1.75e-12}}, "filter.r_ohm must be a single number"),
    ({"bands": {"0": []}}, "bands must list 16 curves"),
])
def test_value_of_the_wrong_type_fails(tmp_path, change, named):
    path = written(tmp_path, synthetic(**change))
    with pytest.raises(rotor.ParameterError, match=f"{path}: {named}"):
        rotor.lock(path, 2.5)


def test_nan_in_a_plant_file_fails(tmp_path):
    text = json.dumps(synthetic()).replace('"v2i_pole_hz": 300000000.0', '"v2i_pole_hz": NaN')
    assert "NaN" in text
    path = written(tmp_path, text)
    with pytest.raises(rotor.ParameterError, match=f"{path}: v2i_pole_hz holds a value that is not finite"):
        rotor.lock(path, 2.5)


def test_nan_in_the_noise_section_fails(tmp_path):
    noise = copy.deepcopy(NOISE)
    noise["isf"]["band"] = 3
    noise["receiver_jitter_s"] = float("nan")
    path = written(tmp_path, synthetic(noise=noise))
    with pytest.raises(rotor.ParameterError, match="noise.receiver_jitter_s holds a value that is not finite"):
        rotor.lock(path, 4.0)


@pytest.mark.parametrize("rate", [3.2, 0.0, -2.5, 5.0, float("nan"), "4.0", True, None])
def test_rate_out_of_range_fails(rate):
    with pytest.raises(ValueError, match="rate_ghz"):
        rotor.lock(SYNTHETIC, rate)


@pytest.mark.parametrize("band", [16, -1, 2.5, "3", True])
def test_band_out_of_range_fails(band):
    with pytest.raises(ValueError, match="band"):
        rotor.lock(SYNTHETIC, 2.5, band=band)


@pytest.mark.parametrize("name", ["supply_noise", "reference_jitter"])
@pytest.mark.parametrize("value", [-1e-12, float("nan"), float("inf"), "1e-12"])
def test_negative_or_non_finite_noise_fails(name, value):
    with pytest.raises(ValueError, match=name):
        rotor.lock(SYNTHETIC, 2.5, **{name: value})


def test_command_line_names_a_bad_argument(capsys):
    assert main(["nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert main(["tt", "--reference-jitter=-1e-12"]) == 2
    assert "reference_jitter must not be negative" in capsys.readouterr().err
