# ==============================================================================
# test_logic_constants.py          Logic package against the loop constants
# ==============================================================================

import math
from pathlib import Path

import pytest

from rotor import constants
from rotor.rtl import PackageError, read_package

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# Names that only the logic needs. BAND_SETTLE_CYCLES is compared as soon as
# the loop constants hold it.
LOGIC_ONLY = {"BAND_SETTLE_CYCLES", "COUNT_BITS", "CYCLE_BITS", "ADDR_CTRL", "ADDR_BAND_OVERRIDE",
              "ADDR_STATUS", "ADDR_BAND", "ADDR_PUMP_TABLE"}


def loop_constants():
    names = [name for name in dir(constants) if name.isupper()]
    result = {}
    for name in names:
        value = getattr(constants, name)
        if isinstance(value, dict):
            value = [value[key] for key in sorted(value)]
        result[name] = value
    return result


def compare(package, expected):
    """Names missing from the package or holding another value."""
    problems = []
    for name, value in expected.items():
        if name not in package:
            problems.append(f"{name} missing")
        elif isinstance(value, list):
            if list(package[name]) != list(value):
                problems.append(f"{name}: {package[name]} against {value}")
        elif not math.isclose(package[name], value, rel_tol=1e-9):
            problems.append(f"{name}: {package[name]} against {value}")
    for name in package:
        if name not in expected and name not in LOGIC_ONLY:
            problems.append(f"{name} is in the package only")
    return problems


# ------------------------------------------------------------------------------
# Package against constants.py
# ------------------------------------------------------------------------------

def test_package_equals_loop_constants():
    package = read_package(ROOT / "rtl" / "rotor_pkg.sv")
    assert compare(package, loop_constants()) == []


def test_pump_table_and_modulus_order():
    package = read_package(ROOT / "rtl" / "rotor_pkg.sv")
    assert len(package["PUMP_TABLE"]) == constants.BANDS
    assert package["MODULUS"] == [20, 24, 28, 32]


# ------------------------------------------------------------------------------
# Reader and comparison
# ------------------------------------------------------------------------------

def test_reader_known_values():
    package = read_package(CASES / "logic_pkg_small.sv")
    assert package["STARTUP_CYCLES"] == 64
    assert package["F_REF"] == pytest.approx(125e6)
    assert package["PUMP_TABLE"] == [1, 2, 3, 4]
    assert package["MASK"] == 0x3C


def test_changed_table_entry_is_reported():
    package = read_package(CASES / "logic_pkg_small.sv")
    problems = compare(package, {"STARTUP_CYCLES": 64, "F_REF": 125e6, "PUMP_TABLE": [1, 2, 4, 3],
                                 "MASK": 0x3C})
    assert problems == ["PUMP_TABLE: [1, 2, 3, 4] against [1, 2, 4, 3]"]


def test_missing_constant_is_reported():
    package = read_package(CASES / "logic_pkg_small.sv")
    problems = compare(package, {"STARTUP_CYCLES": 64, "F_REF": 125e6, "PUMP_TABLE": [1, 2, 3, 4],
                                 "MASK": 0x3C, "LOSS_CYCLES": 4})
    assert problems == ["LOSS_CYCLES missing"]


def test_changed_value_is_reported():
    package = read_package(CASES / "logic_pkg_small.sv")
    problems = compare(package, {"STARTUP_CYCLES": 65, "F_REF": 125e6, "PUMP_TABLE": [1, 2, 3, 4],
                                 "MASK": 0x3C})
    assert problems == ["STARTUP_CYCLES: 64 against 65"]


@pytest.mark.parametrize("name", ["logic_pkg_cut.sv", "logic_pkg_garbled.sv", "logic_pkg_empty.sv"])
def test_damaged_package_fails(name):
    with pytest.raises(PackageError):
        read_package(CASES / name)
