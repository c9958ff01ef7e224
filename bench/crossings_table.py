#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py               Block figures at the crossings, as RST
# ==============================================================================

import argparse
import math
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Crossings and runs
# ------------------------------------------------------------------------------

CROSSINGS = [
    ("slow_cold", "slow, -40 C"),
    ("fast_hot",  "fast, 125 C, low supplies"),
    ("rc_slow",   "slow passives, fast transistors"),
    ("rc_fast",   "fast passives, slow transistors"),
]
CONFIG   = ROOT / "signoff" / "crossings" / "rotor.toml"
LIMITS   = ROOT / "signoff" / "rotor.limits.toml"
OWN_ROWS = ROOT / "signoff" / "rotor.toml"
COMMAND  = "make crossings"
SAMPLES  = 20

# Design rules of the architecture, held at every corner and crossing. The
# specification's rows are read from the locked limits instead, and the
# design's own rows from the configuration.
RULES = {
    "headroom_hbt": ("headroom rule",      0.0,   None, False),
    "headroom_mos": ("headroom rule",      None,  1.32, False),
    "swing":        ("swing window",       120.0, 260.0, False),
    "push_vdd":     ("pushing budget",     None,  0.1,  True),
    "push_vcc":     ("pushing budget",     None,  0.2,  True),
    "pump_nominal": ("phase error budget", None,  25.0, False),
    "pump_samples": ("phase error budget", None,  70.0, False),
    "works":        ("bench check",        1.0,   None, False),
}


class TableError(Exception):
    pass


@dataclass
class Row:
    label: str
    key: str
    limit: str                # spec row name or a key of RULES
    top: str = None           # the span's upper figure in the same run
    pick: str = None          # least, greatest or span over the samples
    flag: bool = False

    @property
    def samples(self):
        return self.pick is not None


@dataclass
class Block:
    title: str
    bench: str
    sentence: str
    rows: list


BLOCKS = [
    Block("Ring", "ring",
          "The ring bench sweeps every band of the extracted ring at five vctrl "
          "points from 0.30 to 0.84 V with the V-to-I, bias and tap loads, and "
          "pushes the band picked for 4.0 GHz from each rail.",
          [Row("lowest frequency (GHz)", "f_low_ghz", "range_low"),
           Row("highest frequency (GHz)", "f_high_ghz", "range_high"),
           Row("least band overlap (%)", "overlap_min_pct", "band_overlap"),
           Row("single-ended swing, 0.30 to 0.84 V (mV)", "swing_min_mv", "swing", top="swing_max_mv"),
           Row("least HBT collector-base margin (V)", "cb_margin_min_v", "headroom_hbt"),
           Row("largest lv MOS voltage (V)", "mos_v_max_v", "headroom_mos"),
           Row("pushing from vdd at 4.0 GHz (MHz/mV)", "push_vdd_mhz_per_mv_4g0", "push_vdd"),
           Row("pushing from vcc at 4.0 GHz (MHz/mV)", "push_vcc_mhz_per_mv_4g0", "push_vcc")]),
    Block("Divider chain", "cml",
          "The divider chain bench drives the tap amplifier, both CML dividers, "
          "the converter and the TSPC divider by 5 at the bottom of band 15 and "
          "the top of band 0 of its own ring, and at 2.5 and 4.0 GHz.",
          [Row("divides at all four rates", "div_ok", "works", flag=True),
           Row("latch swing (mV)", "div_swing_min_mv", "swing", top="div_swing_max_mv"),
           Row("least HBT collector-base margin (V)", "cb_margin_min_v", "headroom_hbt"),
           Row("largest lv MOS voltage (V)", "mos_v_max_v", "headroom_mos")]),
    Block("TSPC divider and receiver", "tspc",
          "The TSPC bench counts every modulus at 1.83 and 0.35 GHz, the divider "
          "by 4 at 370 and 50 MHz, and the reference receiver.",
          [Row("every modulus correct", "tspc_ok", "works", flag=True),
           Row("divider by 4 correct", "div4_ok", "works", flag=True),
           Row("disabled receiver holds ref_clk low", "receiver_disable_ok", "works", flag=True),
           Row("largest lv MOS voltage (V)", "mos_v_max_v", "headroom_mos")]),
    Block("Output buffer", "buffer",
          f"The buffer bench drives the buffer through its tap amplifier at 2.5 "
          f"and 4.0 GHz with 100 fF a side, in {SAMPLES} mismatch samples.",
          [Row(f"duty cycle over {SAMPLES} samples (%)", "duty_pct", "duty_cycle", pick="span"),
           Row("bypass follows ref_clk in every sample", "bypass_ok", "works", pick="least", flag=True),
           Row("least HBT collector-base margin (V)", "cb_margin_min_v", "headroom_hbt", pick="least"),
           Row("largest lv MOS voltage (V)", "mos_v_max_v", "headroom_mos", pick="greatest")]),
    Block("Detector and pump", "pump",
          f"The pump bench runs the detector, pump and filter with the bias and "
          f"the ring's measured gain, nominal and in {SAMPLES} mismatch samples.",
          [Row("reference spur at 3.5 GHz (dBc)", "spur_dbc", "reference_spur"),
           Row("bias started", "bias_ok", "works", flag=True),
           Row("static phase error, nominal (ps)", "static_phase_error_ps", "pump_nominal"),
           Row(f"largest static phase error of {SAMPLES} samples (ps)", "static_phase_error_ps",
               "static_phase_error", pick="greatest"),
           Row(f"largest static phase error of {SAMPLES} samples (ps)", "static_phase_error_ps",
               "pump_samples", pick="greatest"),
           Row("least HBT collector-base margin (V)", "cb_margin_min_v", "headroom_hbt"),
           Row("largest lv MOS voltage (V)", "mos_v_max_v", "headroom_mos")]),
    Block("Loop model", "model",
          "The model bench measures the block parameters at the crossing and "
          "runs the loop model over every rate and band with the product's pump "
          "table.",
          [Row("least loop bandwidth (MHz)", "bandwidth_min_mhz", "bandwidth_low"),
           Row("greatest loop bandwidth (MHz)", "bandwidth_max_mhz", "bandwidth_high"),
           Row("least phase margin (deg)", "phase_margin_min_deg", "phase_margin"),
           Row("integrated jitter at 4.0 GHz (ps rms)", "jitter_rms_ps", "jitter"),
           Row("lock time (us)", "lock_time_us", "lock_time"),
           Row("vref_f short at the search's start (mV)", "startup_offset_search_mv", "startup_offset")]),
]

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_figures(path):
    """Figures printed as name = value, each once and finite."""
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, text = line.partition(" = ")
        if not equals or not name or " " in name.strip():
            continue
        name = name.strip()
        try:
            value = float(text.strip())
        except ValueError:
            raise TableError(f"{path}: unreadable value in {line!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {name} is not finite")
        if name in figures:
            raise TableError(f"{path}: {name} printed twice")
        figures[name] = (value, text.strip())
    if not figures:
        raise TableError(f"{path}: no figures")
    return figures


def run_folder(root, bench, crossing):
    folder = root / f"crossing_{bench}_{crossing}"
    if not folder.is_dir():
        raise TableError(f"{folder}: run folder not found")
    return folder


def figure_log(folder, bench, corner):
    name = "command.log" if bench == "model" else "post.log"
    return folder / "spec" / bench / corner / name


def finished(figures, path):
    # Every post script prints its CPU time last, and the model bench its
    # minutes, so a script that stopped part way lacks it.
    last = list(figures)[-1]
    if last not in ("cpu_seconds", "cpu_minutes"):
        raise TableError(f"{path}: ends at {last}, before the CPU time")
    return figures


def ring_netlist(folder):
    netlists = folder / "netlists"
    drawn = (netlists / "ring.spice").is_file()
    schematic = (netlists / "ring.schematic.spice").is_file()
    if drawn and schematic:
        raise TableError(f"{netlists}: both the extracted and the schematic ring")
    if drawn:
        return "extracted ring"
    if schematic:
        return "schematic ring"
    return "schematic"


def read_run(root, bench, crossing, samples):
    """Nominal figures, and each sample's, of one bench at one crossing."""
    folder = run_folder(root, bench, crossing)
    runs = {"netlist": ring_netlist(folder), "nominal": None, "samples": []}
    if bench != "buffer":
        path = figure_log(folder, bench, crossing)
        runs["nominal"] = finished(read_figures(path), path)
    if samples:
        for index in range(1, SAMPLES + 1):
            path = figure_log(folder, bench, f"{crossing}_sample_{index}")
            runs["samples"].append(finished(read_figures(path), path))
        extra = folder / "spec" / bench / f"{crossing}_sample_{SAMPLES + 1}"
        if extra.exists():
            raise TableError(f"{extra}: more than {SAMPLES} samples")
    return runs

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@dataclass
class Limit:
    source: str
    low: float
    high: float
    magnitude: bool

    def met(self, values):
        for value in values:
            value = abs(value) if self.magnitude else value
            if self.low is not None and value < self.low:
                return False
            if self.high is not None and value > self.high:
                return False
        return True

    def text(self, flag):
        number = "{:g}".format
        if flag:
            bound = "yes"
        elif self.low is not None and self.high is not None:
            bound = f"{number(self.low)} to {number(self.high)}"
        elif self.low is not None:
            bound = f"at least {number(self.low)}"
        else:
            bound = f"{'magnitude at most' if self.magnitude else 'at most'} {number(self.high)}"
        return f"{bound} ({self.source})"


def read_limits(paths=(LIMITS, OWN_ROWS)):
    specs = []
    for path in paths:
        specs += [(path, spec) for spec in tomllib.loads(path.read_text()).get("spec", [])]
    limits = {}
    for path, spec in specs:
        if spec.get("name") in limits:
            raise TableError(f"{path}: row {spec.get('name')} is defined twice")
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec.get('name')} has no limit")
        if spec.get("samples", SAMPLES) != SAMPLES:
            raise TableError(f"{path}: row {spec['name']} takes {spec['samples']} samples, the table {SAMPLES}")
        limits[spec["name"]] = (spec["figure"], Limit(f"row {spec['name']}", spec.get("min"), spec.get("max"), False))
    return limits


def row_limit(row, bench, limits):
    if row.limit in RULES:
        source, low, high, magnitude = RULES[row.limit]
        return Limit(source, low, high, magnitude)
    if row.limit not in limits:
        raise TableError(f"row {row.limit} is neither in the locked limits nor in the configuration")
    figure, limit = limits[row.limit]
    if figure != f"{bench}.{row.key}":
        raise TableError(f"row {row.limit} reads {figure}, not {bench}.{row.key}")
    return limit

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def figure(figures, key, where):
    if key not in figures:
        raise TableError(f"{where}: no figure {key}")
    return figures[key]


def flag_text(value, where):
    if value not in (0.0, 1.0):
        raise TableError(f"{where}: flag {value:g} is neither 0 nor 1")
    return "yes" if value == 1.0 else "no"


def row_cell(row, runs, where):
    """Value text and the numbers that the limit judges."""
    if row.samples:
        found = [figure(sample, row.key, f"{where} sample {index}")
                 for index, sample in enumerate(runs["samples"], 1)]
        if len(found) != SAMPLES:
            raise TableError(f"{where}: {len(found)} samples, expected {SAMPLES}")
        if row.flag:
            flags = [flag_text(value, where) for value, _ in found]
            return ("yes" if flags == ["yes"] * SAMPLES else "no"), [min(value for value, _ in found)]
        least = min(found, key=lambda item: item[0])
        greatest = max(found, key=lambda item: item[0])
        if row.pick == "span":
            return f"{least[1]} to {greatest[1]}", [least[0], greatest[0]]
        chosen = least if row.pick == "least" else greatest
        return chosen[1], [chosen[0]]
    if runs["nominal"] is None:
        raise TableError(f"{where}: no nominal run")
    value, text = figure(runs["nominal"], row.key, where)
    if row.flag:
        return flag_text(value, where), [value]
    if row.top:
        top, top_text = figure(runs["nominal"], row.top, where)
        return f"{text} to {top_text}", [value, top]
    return text, [value]


def run_text(block, crossing, runs, samples):
    parts = [f"{block.bench}, {crossing}"]
    if samples:
        parts.append(f"{SAMPLES} samples")
    parts.append(runs["netlist"])
    return ", ".join(parts)


def block_rows(block, root, limits, crossings=CROSSINGS):
    with_samples = any(row.samples for row in block.rows)
    runs = {crossing: read_run(root, block.bench, crossing, with_samples) for crossing, _ in crossings}
    lines = []
    for row in block.rows:
        limit = row_limit(row, block.bench, limits)
        for crossing, label in crossings:
            where = f"{block.bench} at {crossing}"
            text, values = row_cell(row, runs[crossing], where)
            result = "met" if limit.met(values) else "missed"
            lines.append([row.label, limit.text(row.flag), text, result,
                          run_text(block, crossing, runs[crossing], row.samples)])
    return lines


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def crossing_rows(config=CONFIG):
    corners = {corner["name"]: corner for corner in tomllib.loads(config.read_text()).get("corner", [])}
    rows = []
    for name, label in CROSSINGS:
        if name not in corners:
            raise TableError(f"{config}: no corner {name}")
        corner = corners[name]
        vcc = corner.get("params", {}).get("vcc")
        if vcc is None:
            raise TableError(f"{config}: corner {name} sets no vcc")
        rows.append([name, label, corner["process"], corner["hbt"], corner["res"], corner["cap"],
                     f"{corner['vdd']:g}", f"{vcc:g}", f"{corner['temp']:g}"])
    return rows


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78)


def render(root, limits, config=CONFIG):
    title = "Blocks at the crossings"
    parts = [
        ".. " + "=" * 78,
        ".. crossings.rst                 Block figures at the crossings (generated)",
        ".. " + "=" * 78,
        "",
        title,
        "=" * len(title),
        "",
        paragraph(f"""This section is generated by ``{COMMAND}`` (``bench/crossings_table.py``)
                  from the run folders ``build/signoff/crossing_BENCH_CROSSING`` and must not
                  be edited by hand."""),
        "",
        paragraph("""Each block's shortest bench is run once outside CI at every crossing that
                  the specification's ranges allow, through ``signoff sim`` on
                  ``signoff/crossings/rotor.toml``. A bench that holds the ring simulates the
                  drawn ring's C-only extraction, and the other blocks are schematics. The
                  bias has no bench of its own. It runs inside every bench but the TSPC
                  bench, and the pump bench checks that it starts. The crossings are given in
                  the next table."""),
        "",
        simple_table(["Crossing", "Description", "MOS", "HBT", "rppd", "cap_cmim", "vdd (V)", "vcc (V)",
                      "Temp (C)"], crossing_rows(config)),
        "",
        paragraph("""A row is met when every value that it judges lies within its limit. A
                  limit of the specification names its row. The other limits are the
                  architecture's design rules (headroom, the swing window, and the pushing and
                  phase error budgets) and the benches' own checks of function. The run column
                  names the bench, the crossing, the sample count where there are samples, and
                  whether the ring was extracted."""),
    ]
    for block in BLOCKS:
        rows = block_rows(block, root, limits)
        parts += ["", block.title, "-" * len(block.title), "",
                  paragraph(block.sentence + " Its figures are given in the next table."), "",
                  simple_table(["Figure", "Limit", "Value", "Result", "Run"], rows)]
    return "\n".join(parts) + "\n"


def check(root, bench, crossing, limits):
    """Every figure of one run that the table reads, or an error."""
    blocks = [block for block in BLOCKS if block.bench == bench]
    labels = [pair for pair in CROSSINGS if pair[0] == crossing]
    if not blocks or not labels:
        raise TableError(f"no table reads bench {bench} at {crossing}")
    return block_rows(blocks[0], root, limits, labels)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block figures at the crossings, as reStructuredText")
    parser.add_argument("root", type=Path, help="folder holding the crossing_* run folders")
    parser.add_argument("output", type=Path, nargs="?")
    parser.add_argument("--check", nargs=2, metavar=("BENCH", "CROSSING"),
                        help="only read one run, as the table would")
    args = parser.parse_args(argv)
    if (args.output is None) == (args.check is None):
        parser.error("give an output file or --check, not both")
    try:
        limits = read_limits()
        if args.check:
            check(args.root, *args.check, limits)
            return 0
        text = render(args.root, limits)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
