# ==============================================================================
# test_area.py                     Known-answer tests of the area estimate
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "area"

spec = importlib.util.spec_from_file_location("area", ROOT / "bench" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

SIZES = {"npn13g2": 50.0, "sg13g2_inv_1": 5.0}


def cells(name):
    return area.read_subckts([CASES / name])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_device_sum():
    # 2 (2.0 + 0.8 + 1.2) + 50 + 20 + 4 + 2 * 50 + 2 * 3 * 6 + 5, wire cap free
    assert area.device_sum("known", cells("known.sp"), SIZES) == pytest.approx(223.0)


def test_factors_and_estimate():
    rows, factors = area.estimate(cells("top.sp"), SIZES, ring_area=500.0)
    estimates = {row["block"]: row["estimate_um2"] for row in rows}
    assert factors["oscillator and CML"] == pytest.approx(5.0)
    assert factors["mixed analog"] == pytest.approx(3.1)
    assert factors["logic"] == pytest.approx(area.LOGIC_CORE_UM2 / area.LOGIC_CELLS_UM2)
    assert estimates == pytest.approx({"ring": 500.0, "filter": 480.0, "pump": 310.0,
                                       "pfd": 5.0 * factors["logic"]})


def test_logic_figures_of_one_flow_run():
    # cells fit their core, and the core its die
    assert 1.0 < area.FIXED_FACTORS["logic"] < 2.5
    assert area.LOGIC_CELLS_UM2 < area.LOGIC_CORE_UM2 < area.LOGIC_DIE_UM2


def test_total_adds_the_logic_die(tmp_path, capsys):
    import gdstk

    library = gdstk.Library()
    library.new_cell("ring").add(gdstk.rectangle((0, 0), (100, 50)))
    library.write_gds(str(tmp_path / "ring.gds"))

    assert area.main(["--ring-gds", str(tmp_path / "ring.gds")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    analog = float(printed["analog_total_um2"])
    assert float(printed["logic_die_um2"]) == pytest.approx(area.LOGIC_DIE_UM2, abs=0.5)
    assert float(printed["total_um2"]) == pytest.approx(analog + area.LOGIC_DIE_UM2, abs=1.0)


def test_kit_sizes():
    sizes = area.kit_sizes()
    assert sizes["npn13g2"] == pytest.approx(6.7 * 7.11, rel=1e-6)
    assert sizes["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78, rel=1e-6)


def test_values():
    assert area.value("0.68p", "case") == pytest.approx(0.68e-12)
    assert area.value("2u", "case") == pytest.approx(2e-6)
    assert area.value("1meg", "case") == pytest.approx(1e6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["unknown_device.sp", "no_diffusion.sp", "plain_resistor.sp",
                                  "garbled_value.sp", "subckt_copies.sp"])
def test_unparsed_device_fails(name):
    with pytest.raises(area.AreaError):
        area.device_sum("bad", cells(name), SIZES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.read_subckts([tmp_path / "absent.sp"])


def test_missing_block_fails():
    with pytest.raises(area.AreaError):
        area.device_sum("absent", cells("known.sp"), SIZES)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.gds_area(tmp_path / "absent.gds")


def test_command_fails_without_layout(tmp_path):
    assert area.main(["--ring-gds", str(tmp_path / "absent.gds")]) == 1
