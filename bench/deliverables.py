#!/usr/bin/env python3
# ==============================================================================
# deliverables.py                 PHY mode table and start-up timing
# ==============================================================================

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor import constants, rtl  # noqa: E402
from rotor.parameters import ParameterError, Parameters  # noqa: E402
from rotor.linear import keepable_bands  # noqa: E402
from rotor.sequencer import power_up_lock  # noqa: E402

PLANTS  = ROOT / "rotor" / "plants"
RST     = ROOT / "doc" / "phy_modes.rst"
PLOT    = ROOT / "doc" / "plots" / "startup_sequence_tt.png"
PACKAGE = ROOT / "rtl" / "rotor_pkg.sv"
REGS    = ROOT / "rtl" / "rotor_regs.sv"
SEQ     = ROOT / "rtl" / "rotor_seq.sv"
COMMAND = "make deliverables"

CORNERS     = ("tt", "slow", "fast", "rc_slow", "rc_fast")
RATES_GHZ   = (2.5, 3.0, 3.5, 4.0)
PLOT_CORNER = "tt"
PLOT_RATE   = 3.5
SEED        = 1

# model state to the logic's state_t member
STATE_NAMES = {"startup": "STARTUP", "acquire": "ACQUIRE", "locked": "LOCKED", "cal_fail": "FAILED"}
COARSE_STEPS = 3

# Reference edges from the edge that takes a write (edge 0) to its effect in
# the logic, which tests/logic/write_timing_tb.sv measures.
WRITE_EDGES = {"field": 0, "start": 1, "modulus": 2, "power_down": 1}

# package values the generator quotes, each checked against rotor/constants.py
QUOTED = ("STARTUP_CYCLES", "COARSE_PERIODS", "COARSE_CYCLES", "FINE_PERIODS", "FINE_TARGET", "FINE_CAP_CYCLES",
          "LOCK_TIMEOUT_CYCLES", "END_SLOW_COUNT", "END_FAST_COUNT", "BAND_SETTLE_CYCLES", "LOCK_CYCLES",
          "LOCK_COUNT_TOL", "LOSS_CYCLES", "LOSS_COUNT_TOL", "WATCHDOG_PERIODS", "BANDS", "PUMP_TABLE")


class DeliverableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def modulus_for(rate_ghz):
    """Feedback modulus of a rate, which must be one of the divider's."""
    rates = sorted(modulus * constants.F_REF / 1e9 for modulus in constants.MODULUS.values())
    for modulus in constants.MODULUS.values():
        if abs(modulus * constants.F_REF / 1e9 - rate_ghz) < 1e-9:
            return modulus
    listed = ", ".join(f"{rate:.1f}" for rate in rates)
    raise DeliverableError(f"rate {rate_ghz} GHz is not a rate of the divider ({listed} GHz)")


def rate_code(modulus):
    return next(code for code, value in constants.MODULUS.items() if value == modulus)


def load_plants(corners=CORNERS, folder=PLANTS):
    plants = {}
    for corner in corners:
        path = Path(folder) / f"plant_{corner}.json"
        if not path.is_file():
            raise DeliverableError(f"{path}: no plant case for corner {corner} (make plant-cases writes it)")
        params = Parameters.load(path)
        if params.corner != corner:
            raise DeliverableError(f"{path}: holds corner {params.corner}, not {corner}")
        plants[corner] = params
    return plants


def product_configuration(package):
    """The logic's package, which must hold the loop constants the model runs."""
    problems = []
    for name in QUOTED:
        if name not in package:
            problems.append(f"{name} missing")
        elif package[name] != getattr(constants, name):
            problems.append(f"{name} is {package[name]} in the logic and {getattr(constants, name)} in the model")
    if package.get("MODULUS") != [constants.MODULUS[code] for code in sorted(constants.MODULUS)]:
        problems.append("MODULUS differs between the logic and the model")
    if problems:
        raise DeliverableError(f"{PACKAGE}: " + ", ".join(problems))
    return list(package["PUMP_TABLE"])


# ------------------------------------------------------------------------------
# Phase split of a sequencer run
# ------------------------------------------------------------------------------

def phases(sequencer):
    """Reference cycles of each phase from the release edge to the lock flag.

    The search is split at every band change, and its first three bands are
    the coarse steps. Acquisition runs to the lock flag as the model reports
    it, one cycle after the edge that decides lock.
    """
    states, bands = sequencer.states, sequencer.bands
    if sequencer.lock_cycle is None or sequencer.release_cycle is None:
        raise DeliverableError("the run ends without lock, so it has no phase split")
    if sequencer.watchdog_trips or len(states) != len(bands) or len(states) < sequencer.lock_cycle:
        raise DeliverableError("the run's records do not follow one sequence")

    # one pass through start-up, search, acquisition and lock
    order = ["startup", "search", "acquire", "locked"]
    seen = [states[0]]
    for state in states[1:]:
        if state != seen[-1]:
            seen.append(state)
    if seen[0] != "startup" or seen[-1] != "locked" or any(state not in order for state in seen) \
            or [order.index(state) for state in seen] != sorted(order.index(state) for state in seen):
        raise DeliverableError(f"the run passes through {seen}, not one start-up, search and lock")

    startup = states.index(next(state for state in states if state != "startup"))
    release = sequencer.release_cycle - 1
    if states[release] != "acquire" or states[sequencer.lock_cycle - 1] != "locked":
        raise DeliverableError("release and lock cycles disagree with the recorded states")

    segments = []
    for index in range(startup, release):
        if index == startup or bands[index] != bands[index - 1]:
            segments.append([bands[index], index, 0])
        segments[-1][2] += 1
    if segments and len(segments) < COARSE_STEPS + 1:
        raise DeliverableError(f"the search holds {len(segments)} bands, fewer than its coarse steps and a fine count")
    coarse = [(band, first, count) for band, first, count in segments[:COARSE_STEPS]]
    fine = [(band, first, count) for band, first, count in segments[COARSE_STEPS:]]

    acquire = sequencer.lock_cycle + 2 - sequencer.release_cycle
    flag = sequencer.lock_cycle + 1
    settled = sequencer.lock_time()
    if settled is None:
        raise DeliverableError("the phase does not settle within the run")
    flag_s = flag * constants.T_REF
    return {"startup": startup, "coarse": coarse, "fine": fine, "acquire": acquire, "flag": flag,
            "release": release, "band": sequencer.kept_band,
            "flag_us": flag_s * 1e6, "settled_us": settled * 1e6,
            "lock_us": max(settled, flag_s) * 1e6, "beyond_flag_us": max(0.0, settled - flag_s) * 1e6}


def split_total(split):
    """Cycles of the split, which add up to the lock flag."""
    return (split["startup"] + sum(count for _, _, count in split["coarse"] + split["fine"])
            + split["acquire"])


def longest(rows):
    """Row of the longest lock time, the first of equal ones."""
    if not rows:
        raise DeliverableError("no start-up run to compare")
    best = rows[0]
    for row in rows[1:]:
        if row["lock_us"] > best["lock_us"]:
            best = row
    return best


# ------------------------------------------------------------------------------
# Register reads
# ------------------------------------------------------------------------------

def field(registers, name):
    for register in registers:
        for field_name, low, width in register["fields"]:
            if field_name == name:
                return register, low, width
    raise DeliverableError(f"no register field {name}")


def status_read(registers, states, state, lock=0, loss_of_lock=0, cal_fail=0):
    """Value read from the status register in a state of the logic."""
    if state not in states:
        raise DeliverableError(f"state {state} is not in the logic's encoding")
    value = 0
    for name, level in (("state", states[state]), ("lock", lock), ("loss_of_lock", loss_of_lock),
                        ("cal_fail", cal_fail)):
        register, low, width = field(registers, name)
        if register["name"] != "status":
            raise DeliverableError(f"{name} is read in {register['name']}, not in status")
        if not 0 <= level < 1 << width:
            raise DeliverableError(f"{name} value {level} does not fit its {width} bits")
        value |= level << low
    return value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def startup_runs(plants, pump_table, rates=RATES_GHZ):
    runs = {}
    for corner, params in plants.items():
        for rate in rates:
            modulus = modulus_for(rate)
            sequencer = power_up_lock(params, modulus, pump_table, seed=SEED)
            split = phases(sequencer)
            split.update(corner=corner, rate=rate, modulus=modulus,
                         keepable=keepable_bands(params, modulus, sequencer.kept_band),
                         counts=dict(sequencer.search_counts))
            runs[(corner, rate)] = (split, sequencer)
    return runs


def override_runs(params, pump_table, kept, rates=RATES_GHZ):
    """Lock with the band override on the band the search keeps at that rate."""
    runs = {}
    for rate in rates:
        modulus = modulus_for(rate)
        sequencer = power_up_lock(params, modulus, pump_table, seed=SEED, band_override=kept[rate])
        split = phases(sequencer)
        split.update(rate=rate, modulus=modulus)
        runs[rate] = split
    return runs


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def table(header, rows):
    """Simple reStructuredText table with every column as wide as its widest cell."""
    cells = [[str(cell) for cell in header]] + [[str(cell) for cell in row] for row in rows]
    if any(not row[0] for row in cells):
        raise DeliverableError("a table row has an empty first column")
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def wrap(text):
    return textwrap.fill(text, width=78, break_long_words=False, break_on_hyphens=False)


def title(text, mark):
    return f"{text}\n{mark * len(text)}"


def us(cycles):
    return f"{cycles * constants.T_REF * 1e6:.3f}"


def hexa(value):
    return f"0x{value:02X}"


def bits(high, low):
    return f"[{high}]" if high == low else f"[{high}:{low}]"


def after(cycles, then=""):
    text = f"{cycles} ({us(cycles)} us)"
    return f"{text}, {then}" if then else text


def source_of(plants):
    names = [f"``rotor/plants/plant_{corner}.json``" for corner in plants]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def document(plants, pump_table, registers, states, runs, overrides):
    c = constants
    period_ns = c.T_REF * 1e9
    rows_by_rate = [runs[(corner, rate)][0] for rate in RATES_GHZ for corner in plants]
    worst = longest(rows_by_rate)
    plot_split = runs[(PLOT_CORNER, PLOT_RATE)][0]
    register = {entry["name"]: entry for entry in registers}
    ctrl = register["ctrl"]
    status = register["status"]
    pump = register["pump_table"]

    def ctrl_bits(name):
        high, low = ctrl["writes"][name]
        return f"0x{ctrl['address']:02X}{bits(high, low)}"

    out = []
    out.append(".. " + "=" * 78)
    out.append(".. phy_modes.rst                   PHY modes and start-up timing")
    out.append(".. " + "=" * 78)
    out.append("")
    heading = "Rotor-stack PHY modes and start-up timing"
    out += ["=" * len(heading), heading, "=" * len(heading)]
    out.append("")
    out.append(f"This file is generated by ``{COMMAND}`` (``bench/deliverables.py``) from the plant cases, "
               "``rotor/constants.py`` and the register map of ``rtl/rotor_pkg.sv`` and ``rtl/rotor_regs.sv``, "
               "and must not be edited by hand.")
    out.append("")
    out.append(f"Rotor-stack gives the PHY a full-rate clock of {', '.join(f'{rate:.1f}' for rate in RATES_GHZ[:-1])} "
               f"or {RATES_GHZ[-1]:.1f} GHz from a {c.F_REF / 1e6:.0f} MHz reference. The rate is chosen by the "
               f"rate field of the control register, and a band search on the release of power-down picks one of "
               f"{c.BANDS} ring bands before the loop is closed with that band's pump code. Every time below is "
               f"counted in reference cycles of {period_ns:.0f} ns. The model figures are from the edge-by-edge "
               f"loop model, which runs the logic's search and lock sequence with the same constants, on block "
               f"parameters that bench ``model`` measured on the extracted ring and the schematic blocks at each "
               f"corner (the plant cases {source_of(plants)}). rc_slow and rc_fast are the crossings of passives "
               f"against transistors.")
    out.append("")

    # rates and bands
    out.append(title("1. Rates and bands", "="))
    out.append("")
    out.append(f"The feedback modulus N sets the rate as N times {c.F_REF / 1e6:.0f} MHz. The search ends on one "
               f"of the two bands either side of the target at the preset, and the pump table gives the code "
               f"loaded with that band. The next table gives, for each rate and corner, the bands the search can "
               f"keep with their pump codes and the band it keeps (model, seed {SEED}, plant case of each corner, "
               f"the product's pump table).")
    out.append("")
    rows = []
    for rate in RATES_GHZ:
        modulus = modulus_for(rate)
        for corner in plants:
            split = runs[(corner, rate)][0]
            keepable = ", ".join(f"{band} ({pump_table[band]})" for band in split["keepable"])
            rows.append([f"{rate:.1f}", modulus, rate_code(modulus), corner, keepable, split["band"],
                         pump_table[split["band"]]])
    out.append(table(["Rate (GHz)", "N", "Rate code", "Corner", "Keepable bands (code)", "Kept band",
                      "Pump code"], rows))
    out.append("")
    out.append(f"The pump table is the reset value of the pump table registers and holds one code a band, the same "
               f"at every corner. Its codes are given in the next table (``rtl/rotor_pkg.sv``, equal to "
               f"``rotor/constants.py``). Band 0 is the fastest.")
    out.append("")
    out.append(table(["Band"] + [str(band) for band in range(c.BANDS)],
                     [["Code"] + [str(code) for code in pump_table]]))
    out.append("")

    # registers
    out.append(title("2. Registers", "="))
    out.append("")
    out.append("The registers are written and read on the reference clock. Their fields and reset values are "
               "given in the next table, as read from the logic's read multiplexer and reset branches.")
    out.append("")
    rows = []
    for entry in registers:
        if entry["name"] == "pump_table":
            address = f"0x{entry['address']:02X} to 0x{entry['address'] + c.BANDS - 1:02X}"
            fields = f"{bits(entry['fields'][0][1] + entry['fields'][0][2] - 1, entry['fields'][0][1])} code of band " \
                     "(address - 0x10)"
            reset = "pump table"
            access = "read, write"
        else:
            address = f"0x{entry['address']:02X}"
            fields = ", ".join(f"{bits(low + width - 1, low)} {name}" for name, low, width in entry["fields"])
            reset = hexa(entry["reset"])
            access = "read, write" if entry["writes"] else "read"
        if entry["name"] == "status":
            access = "read, write clears loss_of_lock"
        rows.append([address, entry["name"], access, fields, reset])
    out.append(table(["Address", "Register", "Access", "Bits", "Reset"], rows))
    out.append("")
    out.append("The state field of the status register reads the sequencer's state in the encoding of the next "
               "table (``rtl/rotor_pkg.sv``).")
    out.append("")
    out.append(table(["State", "Code"], [[name, code] for name, code in states.items()]))
    out.append("")

    # register writes
    out.append(title("3. Register writes", "="))
    out.append("")
    startup_us = us(c.STARTUP_CYCLES)
    edge = WRITE_EDGES
    out.append(f"A write takes effect on the reference edge that carries it (edge {edge['field']}). A release of "
               f"pd starts the sequence at edge {edge['start']}. A change of rate or band_override_en, or a new "
               f"band_override while the override is on, restarts it at edge {edge['start']} with the pump "
               f"disabled and the preset asserted, and the modulus follows rate by edge {edge['modulus']}, once "
               f"the preset is applied. The start-up wait of "
               f"{c.STARTUP_CYCLES} cycles ({startup_us} us) follows every start and restart. Note that a write "
               f"of ctrl carries every field, so a write meant for bypass alone must repeat pd, rate and "
               f"band_override_en to avoid a restart. The effect of each write is given in the next table "
               f"(logic, edges checked in Icarus by ``tests/logic/write_timing_tb.sv``), with the cycles from "
               f"edge {edge['field']} to its first effect.")
    out.append("")

    def reset_field(name):
        entry, low, width = field(registers, name)
        return entry["reset"] >> low & ((1 << width) - 1)

    band_override = register["band_override"]
    rows = [
        ["pd 0 (release)", ctrl_bits("pd"), reset_field("pd"), "start-up wait, search, release on the kept band, or with no search on the band of the last lock at an unchanged rate",
         after(edge["start"], "STARTUP, lock as in section 4")],
        ["pd 1 (power-down)", ctrl_bits("pd"), reset_field("pd"),
         "bias off, then pump disabled, preset asserted, lock cleared",
         f"{after(edge['field'])} for the pd output, {after(edge['power_down'])} for POWER_DOWN"],
        ["bypass", ctrl_bits("bypass"), reset_field("bypass"),
         "1 puts ref_clk on the output buffer, 0 the ring, no restart", after(edge["field"])],
        ["rate", ctrl_bits("rate"), reset_field("rate"), "restart, new modulus, search at the new rate",
         after(edge["start"], f"STARTUP, mod by edge {edge['modulus']}, lock as in section 4")],
        ["band_override_en 1", ctrl_bits("band_override_en"), reset_field("band_override_en"),
         "restart, release on band_override with its pump code, no search", after(edge["start"], "STARTUP")],
        ["band_override_en 0", ctrl_bits("band_override_en"), reset_field("band_override_en"),
         "restart with a search", after(edge["start"], "STARTUP, lock as in section 4")],
        ["band_override", f"0x{band_override['address']:02X}[3:0]", reset_field("band_override"),
         "restart on the new band with the override on, stored only with it off", after(edge["start"], "STARTUP")],
        ["pump_table entry", f"0x{pump['address']:02X} + band, [3:0]", "table",
         "code loaded at the next release on that band, no restart", "next release"],
        ["status", f"0x{status['address']:02X}", "", "clears loss_of_lock, a loss in the same cycle wins",
         after(edge["field"])],
    ]
    out.append(table(["Write", "Bits", "Reset", "Effect", "First effect (cycles)"], rows))
    out.append("")
    out.append(f"With the band override on, the start-up wait is followed by the release at once. The lock "
                    f"times with the override on the band that the search keeps are given in the next table, "
                    f"against the lock times with the search (model, power_up_lock with the band override, seed "
                    f"{SEED}, plant case of {PLOT_CORNER}). The override band is not checked against the target, "
                    f"so a band that does not reach the rate ends in FAILED at the lock timeout.")
    out.append("")
    rows = []
    for rate, split in overrides.items():
        search = runs[(PLOT_CORNER, rate)][0]
        rows.append([f"{rate:.1f}", split["band"], split["flag"], f"{split['lock_us']:.3f}",
                     search["flag"], f"{search['lock_us']:.3f}"])
    out.append(table(["Rate (GHz)", "Band", "Override flag (cycles)", "Override lock (us)",
                      "Search flag (cycles)", "Search lock (us)"], rows))
    out.append("")

    # start-up timing
    out.append(title("4. Start-up timing", "="))
    out.append("")
    out.append(f"Time zero is the edge that writes pd = 0, with the filter discharged (vctrl at 0 V). The preset "
               f"brings vctrl to its rest level during the start-up wait. The model does not include the start-up "
               f"of the bias after the release, and runs the bias at its operating point from time zero. The search then takes three coarse "
               f"steps, each {c.BAND_SETTLE_CYCLES} settling cycles, a wait for the fb_div4 edge that opens the "
               f"window and {c.COARSE_CYCLES} cycles of count, and one or two fine counts of {c.FINE_PERIODS} "
               f"fb_div4 periods. Acquisition runs from the release to the lock flag, which needs "
               f"{c.LOCK_CYCLES} cycles in the phase window and a running count within {c.LOCK_COUNT_TOL} of "
               f"{c.FINE_TARGET}. The phases of every rate and corner are given in the next table in reference "
               f"cycles, with the lock flag, the settling of the phase to within 50 ps of its final value and "
               f"the later of the two as the lock time (model, power_up_lock with the product's pump table, seed "
               f"{SEED}, plant case of each corner).")
    out.append("")
    rows = []
    for split in rows_by_rate:
        rows.append([f"{split['rate']:.1f}", split["corner"], split["startup"],
                     " + ".join(str(count) for _, _, count in split["coarse"]),
                     " + ".join(str(count) for _, _, count in split["fine"]), split["acquire"], split["flag"],
                     f"{split['flag_us']:.3f}", f"{split['settled_us']:.3f}", f"{split['lock_us']:.3f}"])
    out.append(table(["Rate (GHz)", "Corner", "Start-up", "Coarse steps", "Fine counts", "Acquire",
                      "Flag (cycles)", "Flag (us)", "Settled (us)", "Lock (us)"], rows))
    out.append("")
    ties = [split for split in rows_by_rate if split["lock_us"] == worst["lock_us"]]
    places = " and ".join(f"{split['rate']:.1f} GHz at {split['corner']}" for split in ties)
    out.append(f"The longest lock time is {worst['lock_us']:.3f} us, at {places}, against the specification's "
               f"limit of 8 us.")
    out.append("")

    # status during start-up
    out.append(title("5. Status during start-up", "="))
    out.append("")
    out.append("Each phase shows in the status and band registers as given in the next table. The status values "
               "follow the logic's encoding of section 2, and the band register reads the band in use.")
    out.append("")
    rows = [
        ["power-down", "POWER_DOWN", hexa(status_read(registers, states, "POWER_DOWN")), "last band in use"],
        ["start-up wait", "STARTUP", hexa(status_read(registers, states, "STARTUP")), "last band in use"],
        ["coarse steps", "COARSE", hexa(status_read(registers, states, "COARSE")),
         f"{c.BANDS // 2}, then 4, 2 and 1 bands up or down"],
        ["fine counts", "FINE", hexa(status_read(registers, states, "FINE")),
         "band reached, then its neighbour across the target"],
        ["acquisition", "ACQUIRE", hexa(status_read(registers, states, "ACQUIRE")), "kept band"],
        ["locked", "LOCKED", hexa(status_read(registers, states, "LOCKED", lock=1)), "kept band"],
        ["relock after a loss", "STARTUP", hexa(status_read(registers, states, "STARTUP", loss_of_lock=1)),
         "last band in use"],
        ["failed", "FAILED", hexa(status_read(registers, states, "FAILED", cal_fail=1)), "band at the failure"],
    ]
    out.append(table(["Phase", "State", "Status read", "Band read"], rows))
    out.append("")
    out.append(f"The run at {PLOT_CORNER} and {PLOT_RATE:.1f} GHz passes through the phases of the next table "
               f"(model, plant case of {PLOT_CORNER}). The count column gives the fb_div4 periods of a coarse "
               f"step, against {c.COARSE_PERIODS}, and the reference cycles of a fine count, against "
               f"{c.FINE_TARGET}.")
    out.append("")
    counts = plot_split["counts"]
    rows = [["start-up wait", 0, plot_split["startup"], "", "", hexa(status_read(registers, states, "STARTUP"))]]
    for kind, state, segments in (("coarse", "COARSE", plot_split["coarse"]), ("fine", "FINE", plot_split["fine"])):
        for band, first, cycles in segments:
            rows.append([f"{kind} count", first, cycles, band, counts.get((kind, band), ""),
                         hexa(status_read(registers, states, state))])
    rows.append(["acquisition", plot_split["release"], plot_split["acquire"], plot_split["band"], "",
                 hexa(status_read(registers, states, "ACQUIRE"))])
    rows.append(["locked", plot_split["flag"], "", plot_split["band"], "",
                 hexa(status_read(registers, states, "LOCKED", lock=1))])
    out.append(table(["Phase", "From (cycles)", "Cycles", "Band", "Count", "Status read"], rows))
    out.append("")
    out.append(f"The sequence is plotted in ``doc/plots/startup_sequence_tt.png`` (``{COMMAND}``, model, plant "
               f"case of {PLOT_CORNER}, {PLOT_RATE:.1f} GHz).")
    out.append("")
    out.append(".. image:: plots/startup_sequence_tt.png")
    out.append("")

    # failures
    out.append(title("6. Failures and loss of lock", "="))
    out.append("")
    out.append(f"cal_fail is set and the state reads FAILED in three cases: an end band kept beyond its reach "
               f"from the preset (band 0 with a fine count above {c.END_SLOW_COUNT}, band {c.BANDS - 1} with one "
               f"below {c.END_FAST_COUNT}), no fb_div4 edge within {c.BAND_SETTLE_CYCLES + c.FINE_CAP_CYCLES} "
               f"cycles of the band change of a fine count, or no lock within {c.LOCK_TIMEOUT_CYCLES} cycles "
               f"({us(c.LOCK_TIMEOUT_CYCLES)} us) of the release. The sequence stays in FAILED until a "
               f"restarting write or a watchdog trip. Lock is lost after {c.LOSS_CYCLES} cycles out of the phase window or a running "
               f"count off by {c.LOSS_COUNT_TOL} or more. loss_of_lock is then set and held until the status "
               f"register is written, and the sequence goes back through the start-up wait and the search. The "
               f"watchdog trips when {c.WATCHDOG_PERIODS} fb_div4 periods pass without a reference edge, and "
               f"asserts preset and hold and clears lock at once, because the reference domain has no clock. The "
               f"sequence restarts from the start-up wait when the reference returns.")
    out.append("")
    return "\n".join(item if "\n" in item or item.startswith(("..", "=")) else wrap(item) for item in out)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(sequencer, states, path, label):
    split = phases(sequencer)
    _, first, cycles = split["coarse"][-1]
    fine_from = first + cycles
    times = [(cycle + 1) * constants.T_REF * 1e6 for cycle in range(len(sequencer.states))]
    codes = []
    for cycle, state in enumerate(sequencer.states):
        if state == "search":
            name = "COARSE" if cycle < fine_from else "FINE"
        else:
            name = STATE_NAMES[state]
        codes.append(states[name])

    figure, axes = plt.subplots(3, 1, figsize=(6.0, 4.6), dpi=80, sharex=True)
    axes[0].plot(times, sequencer.vctrls, lw=0.8)
    axes[0].set_ylabel("vctrl (V)")

    # The model's plant holds band 8 before the search, where the logic still reads its last band.
    search = split["startup"]
    axes[1].step(times[search:], sequencer.bands[search:], where="post", lw=0.8)
    axes[1].set_ylabel("band")

    axes[2].step(times, codes, where="post", lw=0.8)
    shown = [name for name in states if name not in ("POWER_DOWN", "FAILED")]
    axes[2].set_yticks([states[name] for name in shown])
    axes[2].set_yticklabels(shown, fontsize=7)
    axes[2].set_xlabel("time from the release of power-down (us)")

    for axis in axes:
        axis.grid(True, lw=0.3)
    axes[0].set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="PHY mode table and start-up timing from the loop model")
    parser.add_argument("--plants", type=Path, default=PLANTS)
    parser.add_argument("--rst", type=Path, default=RST)
    parser.add_argument("--plot", type=Path, default=PLOT)
    options = parser.parse_args(arguments)

    package = rtl.read_package(PACKAGE)
    pump_table = product_configuration(package)
    states, _ = rtl.read_enum(PACKAGE, "state_t")
    registers = rtl.read_registers(REGS, SEQ, PACKAGE)
    plants = load_plants(CORNERS, options.plants)

    runs = startup_runs(plants, pump_table)
    kept = {rate: runs[(PLOT_CORNER, rate)][0]["band"] for rate in RATES_GHZ}
    overrides = override_runs(plants[PLOT_CORNER], pump_table, kept)

    options.rst.parent.mkdir(parents=True, exist_ok=True)
    options.rst.write_text(document(plants, pump_table, registers, states, runs, overrides))
    options.plot.parent.mkdir(parents=True, exist_ok=True)
    plot(runs[(PLOT_CORNER, PLOT_RATE)][1], states, options.plot,
         f"Start-up at {PLOT_RATE:.1f} GHz, {PLOT_CORNER}, model, plant case {PLOT_CORNER}")
    print(f"{options.rst}: written")
    print(f"{options.plot}: written, {options.plot.stat().st_size} bytes")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DeliverableError, ParameterError, rtl.PackageError) as error:
        raise SystemExit(f"deliverables: {error}")
