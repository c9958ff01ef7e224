# ==============================================================================
# test_tables.py                        Unit tests of the sizing table generator
# ==============================================================================

import importlib.util
import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("tables", ROOT / "bench" / "tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

GM  = "@n.xn0.nsg13_lv_nmos[gm]"
IDS = "@n.xn0.nsg13_lv_nmos[ids]"


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_reads_named_columns():
    data = tables.read_vectors(CASES / "tables_good.txt", [IDS, GM])
    assert data["scale"] == pytest.approx([0.0, 0.1, 0.2])
    assert data[GM][2] == pytest.approx(6.90803682e-07)
    assert data[IDS][1] == pytest.approx(1.56943289e-09)


@pytest.mark.parametrize("case", ["tables_empty.txt", "tables_garbled.txt",
                                  "tables_nan.txt", "tables_not_number.txt",
                                  "tables_missing.txt"])
def test_bad_output_raises(case):
    with pytest.raises(tables.TablesError):
        tables.read_vectors(CASES / case, [GM, IDS])


def test_missing_vector_raises():
    with pytest.raises(tables.TablesError, match="no column"):
        tables.read_vectors(CASES / "tables_good.txt", ["@n.xn0.nsg13_lv_nmos[cgg]"])


def test_simulator_error_raises(tmp_path, monkeypatch):
    # A stand-in ngspice that reports an error but exits 0, as ngspice does for some faults.
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: xq0'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")

    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(tables.TablesError, match="unknown subckt"):
        tables.run_ngspice(deck, tmp_path)


# ------------------------------------------------------------------------------
# gm/ID resampling
# ------------------------------------------------------------------------------

def test_resample_known_curve():
    # gm/ID rises to 27.5 at 0.2 V and then falls as 31.5 - 20 VGS, so gm/ID 10
    # sits at 1.075 V and gm/ID 20 at 0.575 V. fT is 100 GHz per volt of VGS.
    vgs = np.linspace(0.0, 1.2, 121)
    gm_id = np.where(vgs < 0.2, 20.0 + 37.5 * vgs, 31.5 - 20.0 * vgs)
    table = tables.resample_on_gm_id(gm_id, {"vgs": vgs, "ft": 100.0 * vgs})

    assert list(table["gm_id"]) == list(range(8, 25))
    assert table["vgs"][table["gm_id"] == 10][0] == pytest.approx(1.075)
    assert table["vgs"][table["gm_id"] == 20][0] == pytest.approx(0.575)
    assert table["ft"][table["gm_id"] == 20][0] == pytest.approx(57.5)
    assert np.all(np.diff(table["ft"]) < 0)


def test_resample_stops_at_turnaround():
    vgs = np.linspace(0.3, 1.2, 91)
    gm_id = np.where(vgs < 1.0, 26.0 - 20.0 * vgs, 6.0 + 15.0 * (vgs - 1.0))
    table = tables.resample_on_gm_id(gm_id, {"vgs": vgs})
    assert table["gm_id"].max() == 20
    assert table["vgs"][table["gm_id"] == 8][0] == pytest.approx(0.9)
    assert table["vgs"].max() < 1.0


def test_resample_rejects_flat_curve():
    with pytest.raises(tables.TablesError):
        tables.resample_on_gm_id(np.linspace(5.0, 20.0, 50), {"vgs": np.linspace(0, 1, 50)})


# ------------------------------------------------------------------------------
# npn13G2 extraction
# ------------------------------------------------------------------------------

def test_ft_from_single_pole():
    frequency = np.logspace(8, 12, 41)
    beta, ft = 500.0, 300e9
    h21 = np.abs(beta / (1 + 1j * frequency * beta / ft))
    assert tables.ft_from_h21(frequency, h21) == pytest.approx(ft, rel=0.01)


def test_ft_below_sweep_raises():
    frequency = np.logspace(8, 12, 41)
    with pytest.raises(tables.TablesError):
        tables.ft_from_h21(frequency, np.full(41, 0.5))


def test_vbe_inversion():
    vbe = np.linspace(0.6, 1.0, 401)
    ic = 1e-16 * np.exp(vbe / 0.025)
    target = 1e-16 * math.exp(0.85 / 0.025)
    assert tables.vbe_for_currents(vbe, ic, [target])[0] == pytest.approx(0.85, abs=1e-4)
    with pytest.raises(tables.TablesError):
        tables.vbe_for_currents(vbe, ic, [10 * ic[-1]])


# ------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_mos_table(corner):
    path = ROOT / "tables" / f"mos_lv_{corner}.csv"
    header, rows = tables.read_table(path)
    assert tuple(header) == tables.MOS_COLUMNS
    assert path.stat().st_size < 100_000

    ft = {}
    for row in rows:
        assert 4 <= float(row["gm_id_per_v"]) <= 24
        assert float(row["id_w_ua_per_um"]) > 0 and float(row["gm_gds"]) > 1
        ft[row["device"], row["l_um"], row["gm_id_per_v"]] = float(row["ft_ghz"])

    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for gm_id in ("8", "10", "15"):
            assert ft[device, "0.13", gm_id] > ft[device, "0.26", gm_id]
    assert ft["sg13_lv_nmos", "0.13", "10"] > ft["sg13_lv_pmos", "0.13", "10"]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_npn_table(corner):
    path = ROOT / "tables" / f"npn13g2_{corner}.csv"
    header, rows = tables.read_table(path)
    assert tuple(header) == tables.NPN_COLUMNS
    assert path.stat().st_size < 100_000

    for nx in ("1", "2", "4"):
        block = [row for row in rows if row["nx"] == nx]
        assert len(block) > 10
        assert sum(row["peak_ft"] == "1" for row in block) == 1
        peak = next(row for row in block if row["peak_ft"] == "1")
        assert float(peak["ft_ghz"]) == max(float(row["ft_ghz"]) for row in block)
        for row in block:
            delay = 1e3 / (2 * math.pi * float(row["ft_ghz"]))
            assert float(row["delay_ps"]) == pytest.approx(delay, rel=2e-3)
        current = [float(row["ic_ma"]) for row in block]
        assert current == sorted(current)


def test_tables_stamped_with_corner():
    for path in sorted((ROOT / "tables").glob("*.csv")):
        first = path.read_text().splitlines()[0]
        corner = path.stem.split("_")[-1]
        assert first.startswith(tables.STAMP) and f"corner {corner}" in first
