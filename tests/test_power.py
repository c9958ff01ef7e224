# ==============================================================================
# test_power.py                    Known-answer tests of the block power run
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from rotor.netlist import read_subckts

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "power"

spec  = importlib.util.spec_from_file_location("power", ROOT / "bench" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

LEVELS   = {"vdd": 1.2, "vcc": 1.5}
SUPPLIES = [("xa", "gate", "vdd"), ("xb", "driver", "vcc")]
VECTORS  = ["i(vvdd)", "i(vvcc)", "i(vvdd_xa)", "i(vvcc_xb)"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_block_power():
    # 1 mA drawn from vdd throughout, 2 mA from vcc half of every 8 ns
    result = power.block_power(CASES / "power.txt", VECTORS, SUPPLIES, LEVELS)
    assert result[("xa", "vdd")] == pytest.approx(1.2, rel=1e-6)
    assert result[("xb", "vcc")] == pytest.approx(1.5, rel=0.02)
    assert result[("rest", "vdd")] == pytest.approx(0.0, abs=1e-9)


def test_split_supplies():
    cells = read_subckts([CASES / "cells.sp"])
    text, ports, supplies = power.split_pll(CASES / "pll.sp", cells)
    assert ports == ["in", "out", "en", "vdd", "vcc", "vss"]
    assert supplies == [("xa", "gate", "vdd"), ("xb", "driver", "vcc"), ("xb", "driver", "vdd")]
    assert "xa in mid en vdd_xa vss gate" in text
    assert "xb mid out vcc_xb vdd_xb vss driver" in text
    assert "cw    mid vss 5f" in text


def test_loop_figures():
    figures = power.read_figures(CASES / "command.log")
    assert figures["band"] == 5 and figures["power_mw"] == pytest.approx(14.6419)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_short_run_fails():
    with pytest.raises(power.PowerError):
        power.block_power(CASES / "power_short.txt", VECTORS, SUPPLIES, LEVELS)


def test_missing_run_fails(tmp_path):
    with pytest.raises(power.PowerError):
        power.block_power(tmp_path / "absent.txt", VECTORS, SUPPLIES, LEVELS)


def test_supply_on_wrong_net_fails():
    cells = read_subckts([CASES / "cells.sp"])
    with pytest.raises(power.PowerError):
        power.split_pll(CASES / "pll_swapped.sp", cells)


def test_loop_log_without_power_fails():
    with pytest.raises(power.PowerError):
        power.read_figures(CASES / "command_no_power.log")


def test_missing_loop_folder_fails(tmp_path):
    assert power.main([str(tmp_path / "absent"), str(tmp_path / "out")]) == 1
