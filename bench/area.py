#!/usr/bin/env python3
# ==============================================================================
# area.py                          Estimated area of the analog blocks
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rotor.measure import MeasureError
from rotor.netlist import logical_lines

PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KIT_LEF   = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
RING_GDS  = ROOT / "build/gds/ring.gds"
NETLISTS  = ROOT / "netlist"

MOS       = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES  = {"cap_cmim", "rppd", "rsil", "rhigh"}
HBT       = "npn13g2"
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ------------------------------------------------------------------------------
# Block kinds
# ------------------------------------------------------------------------------
# Only the oscillator kind is calibrated, on the drawn ring. The logic kind
# takes the core-to-cell ratio of the stock flow's placement of the control
# logic. The passive kind is set by hand, because MIM and resistor arrays pack
# close to their device sum, and the mixed blocks, whose area is mostly MIM,
# resistors and HBT arrays, take the mean of the passive and oscillator
# factors.

KINDS = {
    "oscillator and CML": ("ring", "tap_load", "cml_div2", "cml2cmos", "buffer"),
    "mixed analog":       ("bias", "v2i", "pump"),
    "logic":              ("receiver", "pfd", "tspc_div", "tspc_div4"),
    "passive":            ("filter",),
}

# Control logic from bench flow (flow/config.mk), copied by hand after each
# change of the logic or its floorplan, because a flow run takes minutes
LOGIC_CELLS_UM2 = 25032
LOGIC_CORE_UM2  = 33356
LOGIC_DIE_UM2   = 48079

FIXED_FACTORS = {"logic": LOGIC_CORE_UM2 / LOGIC_CELLS_UM2, "passive": 1.2}


class AreaError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def value(text, where):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise AreaError(f"{where}: unreadable value {text!r}")
    number = float(match.group(1))
    return number * SCALE.get(match.group(2), 1.0)


def read_subckts(paths):
    """Subcircuits with their instances (name, cell, parameters) and plain elements."""
    cells = {}
    for path in paths:
        try:
            lines = logical_lines(path)
        except MeasureError as error:
            raise AreaError(str(error)) from None
        name = None
        for line in lines:
            tokens = line.lower().split()
            if "=" in tokens or any(token.startswith("=") or token.endswith("=") for token in tokens):
                raise AreaError(f"{path}: spaces around '=' in {line!r}")
            if tokens[0] == ".subckt":
                name = tokens[1]
                cells[name] = {"path": path, "instances": [], "elements": []}
            elif tokens[0] == ".ends":
                name = None
            elif tokens[0].startswith("."):
                continue
            elif name is None:
                raise AreaError(f"{path}: element outside a subcircuit: {line!r}")
            elif tokens[0].startswith("x"):
                plain = [token for token in tokens[1:] if "=" not in token]
                if len(plain) < 2:
                    raise AreaError(f"{path}: instance {tokens[0]} has no cell")
                params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                cells[name]["instances"].append((tokens[0], plain[-1], params))
            else:
                cells[name]["elements"].append(tokens[0])
    if not cells:
        raise AreaError("no subcircuit in " + ", ".join(str(path) for path in paths))
    return cells


def read_lef_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"missing cell library {path}")
    sizes = {}
    macro = None
    for line in path.read_text(errors="replace").splitlines():
        tokens = line.split()
        if tokens[:1] == ["MACRO"]:
            macro = tokens[1].lower()
        elif tokens[:1] == ["SIZE"] and macro:
            sizes[macro] = float(tokens[1]) * float(tokens[3])
            macro = None
    if not sizes:
        raise AreaError(f"no cell size in {path}")
    return sizes


def gds_area(path, cell=None):
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise AreaError(f"missing layout {path}")
    library = gdstk.read_gds(str(path))
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise AreaError(f"{path}: {len(tops)} top cells, not one")
        target = tops[0]
    else:
        found = [item for item in library.cells if item.name.lower() == cell.lower()]
        if not found:
            raise AreaError(f"{path}: no cell {cell}")
        target = found[0]
    box = target.bounding_box()
    if box is None:
        raise AreaError(f"{path}: cell {target.name} is empty")
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0), (x1 - x0, y1 - y0)


def kit_sizes():
    sizes = read_lef_sizes(KIT_LEF)
    sizes[HBT] = gds_area(KIT_CELLS, "npn13G2")[0]
    return sizes


# ------------------------------------------------------------------------------
# Device sums
# ------------------------------------------------------------------------------

def param(params, key, where):
    if key not in params:
        raise AreaError(f"{where}: no {key}")
    return value(params[key], where)


def device_area(cell, params, sizes, where):
    """Drawn area of one kit device in um2, its m= included."""
    copies = value(params.get("m", "1"), where)
    if cell in MOS:
        width  = param(params, "w", where) * 1e6
        length = param(params, "l", where) * 1e6
        drains = param(params, "ad", where) * 1e12
        source = param(params, "as", where) * 1e12
        return copies * (width * length + drains + source)
    if cell in PASSIVES:
        return copies * param(params, "w", where) * param(params, "l", where) * 1e12
    if cell == HBT:
        return copies * value(params.get("nx", "1"), where) * sizes[HBT]
    if cell in sizes:
        return copies * sizes[cell]
    raise AreaError(f"{where}: no drawn size for {cell}")


def device_sum(name, cells, sizes, trail=()):
    if name not in cells:
        raise AreaError(f"no subcircuit {name}" + (f" (in {trail[-1]})" if trail else ""))
    if name in trail:
        raise AreaError(f"subcircuit {name} contains itself")
    body = cells[name]
    for element in body["elements"]:
        # Plain capacitors are the estimated wire loads, because every drawn
        # capacitor is the kit's cap_cmim. Any other plain element fails.
        if not element.startswith("c"):
            raise AreaError(f"{body['path']}: element {element} of {name} has no drawn size")
    total = 0.0
    for instance, cell, params in body["instances"]:
        where = f"{body['path']}: {name}.{instance}"
        if cell in cells:
            if "m" in params:
                raise AreaError(f"{where}: m= on a subcircuit")
            total += device_sum(cell, cells, sizes, trail + (name,))
        else:
            total += device_area(cell, params, sizes, where)
    return total


def blocks_of(top, cells):
    if top not in cells:
        raise AreaError(f"no subcircuit {top}")
    blocks = {}
    for _, cell, _ in cells[top]["instances"]:
        blocks[cell] = blocks.get(cell, 0) + 1
    return blocks


def kind_of(block):
    for kind, members in KINDS.items():
        if block in members:
            return kind
    raise AreaError(f"block {block} has no kind")


def estimate(cells, sizes, ring_area, top="pll"):
    """Device sum, factor and estimate of every block of the top level."""
    ring_sum = device_sum("ring", cells, sizes)
    ring_factor = ring_area / ring_sum
    factors = {"oscillator and CML": ring_factor,
               "mixed analog": (ring_factor + FIXED_FACTORS["passive"]) / 2,
               **FIXED_FACTORS}
    rows = []
    for block, count in blocks_of(top, cells).items():
        kind = kind_of(block)
        total = count * device_sum(block, cells, sizes)
        rows.append({"block": block, "count": count, "kind": kind, "devices_um2": total,
                     "factor": factors[kind], "estimate_um2": total * factors[kind]})
    return rows, factors


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimated area of the analog blocks")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--ring-gds", type=Path, default=RING_GDS)
    args = parser.parse_args(argv)

    try:
        paths = sorted(args.netlists.glob("*.sp"))
        if not paths:
            raise AreaError(f"no netlist under {args.netlists}")
        cells = read_subckts(paths)
        ring_area, (width, height) = gds_area(args.ring_gds)
        rows, factors = estimate(cells, kit_sizes(), ring_area)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(f"ring_drawn = {width:.2f} x {height:.2f} um, {ring_area:.0f} um2")
    for kind, factor in factors.items():
        print(f"factor {kind:<20} {factor:6.3f}")
    print()
    print(f"{'Block':<12} {'Count':>5}  {'Kind':<20} {'Devices (um2)':>14} {'Estimate (um2)':>15}")
    for row in rows:
        print(f"{row['block']:<12} {row['count']:>5}  {row['kind']:<20} "
              f"{row['devices_um2']:>14.0f} {row['estimate_um2']:>15.0f}")
    others = sum(row["estimate_um2"] for row in rows if row["block"] != "ring")
    print()
    print(f"device_sum_um2 = {sum(row['devices_um2'] for row in rows):.0f}")
    print(f"analog_estimate_um2 = {others:.0f}")
    print(f"analog_total_um2 = {others + ring_area:.0f}")
    print(f"logic_die_um2 = {LOGIC_DIE_UM2:.0f}")
    print(f"total_um2 = {others + ring_area + LOGIC_DIE_UM2:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
