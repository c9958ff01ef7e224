# ==============================================================================
# test_netlist.py                   Tests of the headroom netlist reader
# ==============================================================================

from pathlib import Path

import pytest

from rotor import netlist
from rotor.measure import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "post_cml_cells.sp"
NESTED = CASES / "post_tspc_cells.sp"


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def test_logical_lines_joins_continuations_and_drops_comments():
    lines = netlist.logical_lines(CELLS)
    assert "Xq2 outp inn tail vss npn13G2 Nx=1" in lines
    assert "Xm1 tail bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1" in lines
    assert not any(line.startswith("*") or line.startswith("+") for line in lines)


def test_logical_lines_continuation_first_raises():
    with pytest.raises(MeasureError, match="continuation"):
        netlist.logical_lines(CASES / "post_tspc_continued.sp")


def test_logical_lines_missing_file_raises():
    with pytest.raises(MeasureError, match="not found"):
        netlist.logical_lines(CASES / "netlist_missing.sp")


def test_instance_nodes():
    tokens = "x1 a b vdd 0 inv w=1u".split()
    assert netlist.instance_nodes(tokens) == (["a", "b", "vdd", "0"], "inv")
    with pytest.raises(MeasureError, match="no cell"):
        netlist.instance_nodes(["x1", "w=1u"])


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def test_read_subckts_ports_and_instances():
    cells = netlist.read_subckts([CELLS])
    assert set(cells) == {"pair", "level"}
    assert cells["pair"]["ports"] == ["inp", "inn", "outp", "outn", "tail", "vcc", "vss"]
    assert cells["pair"]["instances"][1] == ("xq2", ["outp", "inn", "tail", "vss"], "npn13g2")
    assert len(cells["pair"]["instances"]) == 6


@pytest.mark.parametrize("paths, pattern", [
    ([CASES / "netlist_missing.sp"], "not found"),
    ([CASES / "netlist_garbled.sp"], "no cell name"),
    ([CASES / "post_cml_run.txt"], "no subcircuit"),
])
def test_read_subckts_bad_input_raises(paths, pattern):
    with pytest.raises(MeasureError, match=pattern):
        netlist.read_subckts(paths)


def test_flatten_nested_cells():
    cells = netlist.read_subckts([NESTED])
    found = netlist.flatten(cells, "buf2", "x1",
                            {"out": "o", "in": "i", "vdd": "vdd", "vss": "0"}, [])
    assert found == [("x1.xi1.xp", "mos", ["x1.mid", "i", "vdd", "vdd"]),
                     ("x1.xi1.xn", "mos", ["x1.mid", "i", "0", "0"]),
                     ("x1.xi2.xp", "mos", ["o", "x1.mid", "vdd", "vdd"]),
                     ("x1.xi2.xn", "mos", ["o", "x1.mid", "0", "0"])]


def test_flatten_hbt_keeps_three_terminals_and_skips_resistors():
    cells = netlist.read_subckts([CELLS])
    binding = dict(zip(cells["pair"]["ports"], ["a", "b", "c", "d", "e", "vcc", "0"]))
    found = netlist.flatten(cells, "pair", "x1", binding, [])
    assert found[0] == ("x1.xq1", "hbt", ["d", "a", "e"])
    assert found[2] == ("x1.xm1", "mos", ["e", "x1.bias", "0", "0"])
    assert len(found) == 4


@pytest.mark.parametrize("cell, pattern", [
    ("three", "sg13_lv_nmos with 3 terminals"),
    ("misfit", "3 nodes for 4 ports"),
    ("orphan", "nowhere has no definition"),
    ("absent", "absent has no definition"),
])
def test_flatten_bad_cells_raise(cell, pattern):
    cells = netlist.read_subckts([NESTED])
    binding = {"y": "y", "a": "a", "vdd": "vdd", "vss": "0"}
    with pytest.raises(MeasureError, match=pattern):
        netlist.flatten(cells, cell, "x1", binding, [])


def test_flatten_hbt_short_of_pins_raises():
    cells = netlist.read_subckts([CASES / "post_cml_cells_short.sp"])
    binding = dict(zip(cells["pair"]["ports"], ["a", "b", "c", "d", "e", "vcc", "0"]))
    with pytest.raises(MeasureError, match="npn13g2 with 2 terminals"):
        netlist.flatten(cells, "pair", "x1", binding, [])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_devices_of_every_checked_block():
    found = {name: (kind, nets) for name, kind, nets
             in netlist.devices(CASES / "post_cml_deck.sp", [CELLS])}
    assert found["x1.xq1"] == ("hbt", ["on", "inp", "tail"])
    assert found["x1.xm1"] == ("mos", ["tail", "x1.bias", "0", "0"])
    assert found["x2.xp"] == ("mos", ["lvl", "op", "vdd", "vdd"])
    assert len(found) == 6


def test_devices_of_named_instances():
    found = dict((name, nets) for name, _, nets
                 in netlist.devices(CASES / "post_tspc_deck.sp", [NESTED], ["x1"]))
    assert len(found) == 4
    assert found["x1.xi2.xn"] == ["o1", "x1.mid", "0", "0"]


@pytest.mark.parametrize("deck, names, pattern", [
    ("post_cml_deck_short.sp", None, "6 nodes for 7 ports"),
    ("post_cml_deck_empty.sp", None, "no instance"),
    ("post_cml_deck_missing.sp", None, "not found"),
    ("post_cml_deck.sp", ["x9"], "x9 not found"),
])
def test_devices_bad_deck_raises(deck, names, pattern):
    with pytest.raises(MeasureError, match=pattern):
        netlist.devices(CASES / deck, [CELLS], names)
