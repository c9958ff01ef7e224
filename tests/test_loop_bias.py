# ==============================================================================
# test_loop_bias.py           Static ib_pump source of the loop's settling run
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("loop", ROOT / "bench" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def bias_from(case, tmp_path, monkeypatch):
    """bias_current with ngspice replaced by a copy of a written operating point."""
    def simulate(env, name, body):
        assert "vsense ib_bias ib_pump 0" in body
        assert f"print i(vsense) > {name}.txt" in body
        if case is not None:
            shutil.copy(CASES / case, tmp_path / f"{name}.txt")
    monkeypatch.setattr(loop, "simulate", simulate)
    return loop.bias_current({"vdd": 1.2, "folder": tmp_path}, 6, 0.62778, "settling_bias")


def test_bias_current_read_from_the_operating_point(tmp_path, monkeypatch):
    assert bias_from("loop_bias_op.txt", tmp_path, monkeypatch) == pytest.approx(18.662755634e-6, rel=1e-9)


@pytest.mark.parametrize("case", ["loop_bias_op_reversed.txt", "loop_bias_op_garbled.txt",
                                  "loop_bias_op_no_current.txt", None])
def test_bias_current_rejects_bad_operating_points(case, tmp_path, monkeypatch):
    with pytest.raises(loop.LoopError):
        bias_from(case, tmp_path, monkeypatch)


def test_settling_deck_takes_the_source_in_place_of_the_bias():
    env = {"vdd": 1.2}
    with_bias = loop.behavioural_deck(env, 6, 0.62778, 1.66e9, 100e-9, "settling")
    with_source = loop.behavioural_deck(env, 6, 0.62778, 1.66e9, 100e-9, "settling", 18.662755634e-6)

    assert "xbias pd ib_pump" in with_bias and "ipump" not in with_bias
    assert "xbias" not in with_source
    assert "ipump 0 ib_pump dc 1.866275563e-05" in with_source
    # nothing else differs
    assert with_bias.replace("xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias", "") == \
        with_source.replace("* the bias's own ib_pump at this corner, from its operating point\n"
                            "ipump 0 ib_pump dc 1.866275563e-05", "")
