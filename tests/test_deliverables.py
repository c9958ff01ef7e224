# ==============================================================================
# test_deliverables.py              PHY mode table and start-up timing
# ==============================================================================

import copy
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from rotor import constants, rtl
from rotor.parameters import ParameterError, Parameters
from rotor.figures import corner_figures

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
PLANTS    = ROOT / "rotor" / "plants"
SYNTHETIC = CASES / "model_synthetic.json"
PACKAGE   = ROOT / "rtl" / "rotor_pkg.sv"
REGS      = ROOT / "rtl" / "rotor_regs.sv"
SEQ       = ROOT / "rtl" / "rotor_seq.sv"
RTL       = ["rotor_pkg.sv", "rotor_sync.sv", "rotor_gray_count.sv", "rotor_meter.sv", "rotor_lock.sv",
             "rotor_watchdog.sv", "rotor_regs.sv", "rotor_seq.sv", "rotor_ctrl.sv"]
TABLE     = [8] * constants.BANDS

spec = importlib.util.spec_from_file_location("deliverables", ROOT / "bench" / "deliverables.py")
deliverables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deliverables)


@pytest.fixture(scope="module")
def params():
    return Parameters.load(SYNTHETIC)


@pytest.fixture(scope="module")
def runs(params):
    return deliverables.startup_runs({params.corner: params}, TABLE)


@pytest.fixture(scope="module")
def run(runs, params):
    return runs[(params.corner, 3.5)]


@pytest.fixture(scope="module")
def registers():
    return rtl.read_registers(REGS, SEQ, PACKAGE)


@pytest.fixture(scope="module")
def states():
    return rtl.read_enum(PACKAGE, "state_t")[0]


# ------------------------------------------------------------------------------
# Phase split
# ------------------------------------------------------------------------------

def test_split_adds_up_to_the_lock_flag(run):
    split, sequencer = run
    assert deliverables.split_total(split) == split["flag"] == sequencer.lock_cycle + 1
    assert split["startup"] == constants.STARTUP_CYCLES
    assert split["acquire"] == sequencer.lock_cycle + 2 - sequencer.release_cycle
    assert split["flag_us"] == pytest.approx(split["flag"] * 8e-3)


def test_split_follows_the_search(run):
    split, sequencer = run
    assert [band for band, _, _ in split["coarse"]] == [8, 4, 6]
    assert split["fine"][0][0] == 5 and len(split["fine"]) == 2
    assert split["band"] == sequencer.kept_band
    shortest = constants.BAND_SETTLE_CYCLES + constants.COARSE_CYCLES
    for _, _, cycles in split["coarse"]:
        assert shortest <= cycles <= shortest + constants.COARSE_CYCLES
    first = [start for _, start, _ in split["coarse"] + split["fine"]]
    assert first[0] == constants.STARTUP_CYCLES
    assert first[-1] + split["fine"][-1][2] == split["release"]


def test_lock_time_is_the_models(params, runs):
    figures = corner_figures(params, TABLE)
    for rate in deliverables.RATES_GHZ:
        split = runs[(params.corner, rate)][0]
        tag = f"{rate:.1f}".replace(".", "g")
        assert split["flag_us"] == pytest.approx(figures[f"lock_flag_{tag}_us"])
        assert split["settled_us"] == pytest.approx(figures[f"phase_settled_{tag}_us"])
    worst = deliverables.longest([split for split, _ in runs.values()])
    assert worst["lock_us"] == pytest.approx(figures["lock_time_us"])


def test_run_out_of_order_fails(run):
    _, sequencer = run
    broken = copy.copy(sequencer)
    broken.states = list(sequencer.states)
    broken.states[constants.STARTUP_CYCLES + 10] = "startup"
    with pytest.raises(deliverables.DeliverableError, match="not one start-up"):
        deliverables.phases(broken)


def test_run_without_lock_fails(run):
    _, sequencer = run
    broken = copy.copy(sequencer)
    broken.lock_cycle = None
    with pytest.raises(deliverables.DeliverableError, match="without lock"):
        deliverables.phases(broken)


def test_longest_in_both_orders():
    short, long = {"lock_us": 7.1, "corner": "a"}, {"lock_us": 7.4, "corner": "b"}
    assert deliverables.longest([short, long])["corner"] == "b"
    assert deliverables.longest([long, short])["corner"] == "b"
    with pytest.raises(deliverables.DeliverableError):
        deliverables.longest([])


# ------------------------------------------------------------------------------
# Rates and plant cases
# ------------------------------------------------------------------------------

def test_rates_give_their_modulus():
    assert [deliverables.modulus_for(rate) for rate in (2.5, 3.0, 3.5, 4.0)] == [20, 24, 28, 32]
    assert [deliverables.rate_code(modulus) for modulus in (20, 32)] == [0, 3]


@pytest.mark.parametrize("rate", [4.5, 2.0, 3.25])
def test_rate_out_of_range_fails(rate):
    with pytest.raises(deliverables.DeliverableError, match=f"rate {rate} GHz is not a rate of the divider"):
        deliverables.modulus_for(rate)


def test_missing_plant_case_fails(tmp_path):
    shutil.copy(PLANTS / "plant_tt.json", tmp_path)
    with pytest.raises(deliverables.DeliverableError, match="plant_slow.json: no plant case for corner slow"):
        deliverables.load_plants(("tt", "slow"), tmp_path)


def test_plant_case_of_another_corner_fails(tmp_path):
    shutil.copy(PLANTS / "plant_slow.json", tmp_path / "plant_tt.json")
    with pytest.raises(deliverables.DeliverableError, match="holds corner slow, not tt"):
        deliverables.load_plants(("tt",), tmp_path)


def test_garbled_plant_case_fails(tmp_path):
    text = (PLANTS / "plant_tt.json").read_text()
    (tmp_path / "plant_tt.json").write_text(text[:len(text) // 2])
    with pytest.raises(ParameterError, match="garbled"):
        deliverables.load_plants(("tt",), tmp_path)


# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

def test_register_map_known_values(registers):
    by_name = {entry["name"]: entry for entry in registers}
    assert by_name["ctrl"]["address"] == 0x00 and by_name["ctrl"]["reset"] == 0x01
    assert by_name["ctrl"]["writes"]["rate"] == (3, 2)
    assert by_name["status"]["address"] == 0x02
    assert ("state", 3, 3) in by_name["status"]["fields"]
    assert by_name["pump_table"]["address"] == 0x10
    assert by_name["pump_table"]["reset"] == constants.PUMP_TABLE


def test_status_reads(registers, states):
    assert deliverables.status_read(registers, states, "COARSE") == 0x10
    assert deliverables.status_read(registers, states, "LOCKED", lock=1) == 0x29
    assert deliverables.status_read(registers, states, "STARTUP", loss_of_lock=1) == 0x0A
    assert deliverables.status_read(registers, states, "FAILED", cal_fail=1) == 0x34
    with pytest.raises(deliverables.DeliverableError):
        deliverables.status_read(registers, states, "IDLE")


def test_swapped_status_fields_move_their_bits(tmp_path):
    text = REGS.read_text().replace("{state, cal_fail, loss_of_lock, lock}", "{state, loss_of_lock, cal_fail, lock}")
    (tmp_path / "rotor_regs.sv").write_text(text)
    registers = rtl.read_registers(tmp_path / "rotor_regs.sv", SEQ, PACKAGE)
    states = rtl.read_enum(PACKAGE, "state_t")[0]
    assert deliverables.status_read(registers, states, "POWER_DOWN", loss_of_lock=1) == 0x04


@pytest.mark.parametrize("old, new, message", [
    ("read_data[5:0] = {state", "read_data[6:0] = {state", "fill bits"),
    ("endmodule", "", "cut short"),
    ("pump_table[i] <= PUMP_TABLE[4*i +: 4];", "pump_table[i] <= 4'd0;", "does not reset to PUMP_TABLE"),
])
def test_damaged_register_block_fails(tmp_path, old, new, message):
    text = REGS.read_text()
    assert old in text
    (tmp_path / "rotor_regs.sv").write_text(text.replace(old, new))
    with pytest.raises(rtl.PackageError, match=message):
        rtl.read_registers(tmp_path / "rotor_regs.sv", SEQ, PACKAGE)


def test_product_configuration_is_the_pump_table():
    package = rtl.read_package(PACKAGE)
    assert deliverables.product_configuration(package) == constants.PUMP_TABLE
    changed = dict(package, PUMP_TABLE=list(reversed(package["PUMP_TABLE"])))
    with pytest.raises(deliverables.DeliverableError, match="PUMP_TABLE"):
        deliverables.product_configuration(changed)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_document_names_its_command_and_sources(monkeypatch, params, runs, registers, states):
    monkeypatch.setattr(deliverables, "PLOT_CORNER", params.corner)
    kept = runs[(params.corner, 3.5)][0]["band"]
    overrides = deliverables.override_runs(params, TABLE, {3.5: kept}, rates=(3.5,))
    text = deliverables.document({params.corner: params}, TABLE, registers, states, runs, overrides)
    assert "generated by ``make deliverables``" in text
    assert f"plant_{params.corner}.json" in text
    assert ".. image:: plots/startup_sequence_tt.png" in text
    assert overrides[3.5]["flag"] < runs[(params.corner, 3.5)][0]["flag"]
    assert overrides[3.5]["startup"] == constants.STARTUP_CYCLES and not overrides[3.5]["coarse"]


def test_table_refuses_an_empty_first_column():
    with pytest.raises(deliverables.DeliverableError):
        deliverables.table(["a", "b"], [["", "1"]])


# ------------------------------------------------------------------------------
# Write timing in the logic
# ------------------------------------------------------------------------------

def write_timing(folder):
    image = folder / "write_timing.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tests" / "logic" / "write_timing_tb.sv")]
    try:
        subprocess.run(["iverilog", "-g2012", "-s", "write_timing_tb", "-o", str(image)] + sources,
                       check=True, capture_output=True, text=True)
        run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    except FileNotFoundError as error:
        pytest.fail(f"Icarus is needed for the write timing: {error}")
    values = {}
    for line in run.stdout.splitlines():
        if line.startswith(("EDGE ", "FLAG ")):
            kind, name, value = line.split()
            values[name] = int(value)
    return values


def test_write_edges_match_the_logic(tmp_path):
    edge = deliverables.WRITE_EDGES
    settled = edge["start"] + constants.STARTUP_CYCLES
    expected = {"release_pd": edge["field"], "release_startup": edge["start"], "release_coarse": settled,
                "bypass": edge["field"], "bypass_no_restart": 1, "override_stored": 1,
                "override_startup": edge["start"], "override_acquire": settled, "override_released": 1,
                "rate_startup": edge["start"], "rate_mod": edge["modulus"], "loss_set": 1,
                "status_clear": edge["field"], "power_down_pd": edge["field"], "power_down_state": edge["power_down"]}
    assert write_timing(tmp_path) == expected
