# ==============================================================================
# ring.py                          Drawn three-stage ring with its band banks
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

# The PCell pass runs under the kit's KLayout Python, which has no gdstk.
if sys.argv[1:2] != ["--devices"]:
    import gdstk

PDK_ROOT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PYTHON = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/python"
KIT_CELLS      = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT         = Path("build/gds/ring.gds")
DEVICES        = Path("build/gds/ring_devices.gds")

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL    = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA      = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL    = 25

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------
# Every device size must equal the ring netlist, which LVS holds the layout to.
# Each tail is two PCells of 5 fingers, which LVS merges into the m=10 of the
# schematic.

SWITCH_L      = 0.13
TAIL_L        = 0.5
TAIL_FINGERS  = 5
UNIT_SIDE     = 3.0
FIXED_SIDE    = 4.6
LOAD_W        = 2.0
LOAD_L        = 2.1

STAGE_PITCH   = 52.0
COLUMN_PITCH  = 26.0
UNIT_PITCH    = 4.5
RING_WIDTH    = 3 * STAGE_PITCH

# x inside a column
SPINE_X       = 0.8
LOAD_X        = 2.6
SIGNAL_X      = 8.0
CROSS_X       = 17.0
GRID_X        = 1.6
LANE_X        = 24.8

# y of the rows, from the bottom. The node tracks sit 2 um apart, because at
# 1 um their coupling alone was 29 fF a node over the ring's width.
VSS_RAIL      = (0.0, 2.0)
TAIL_Y        = 2.6
EMITTER_S_Y   = 3.2
EMITTER_L_Y   = 4.0
TAIL_S_LINE   = (5.6, 6.2)
TAIL_L_LINE   = (6.7, 7.3)
TRACK_Y       = 10.7
TRACK_PITCH   = 2.0
TRACK_WIDTH   = 0.4
HBT_Y         = TRACK_Y + 5 * TRACK_PITCH + 4.6
ROW           = HBT_Y - 17.7
COLLECTOR     = (22.0 + ROW, 22.8 + ROW)
VCC_RAIL      = (24.6 + ROW, 26.6 + ROW)
SWITCH_RAIL   = (27.2 + ROW, 28.2 + ROW)
SWITCH_Y      = 28.6 + ROW
BIT_Y         = tuple(y + ROW for y in (31.6, 32.2, 32.8, 33.4))
TAB_Y         = 34.3 + ROW
BANK_Y        = 35.0 + ROW
TOP_BAR       = (53.1 + ROW, 54.9 + ROW)
SPINE_TOP     = 54.0 + ROW

PORTS = "tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc vss".split()


# ------------------------------------------------------------------------------
# Kit PCells, run under the kit's KLayout Python
# ------------------------------------------------------------------------------
# The MOS, rppd, cap_cmim and ptap1 cells come from the kit's own KLayout
# PCells, written once into their own GDS. The HBTs are the kit's npn13G2 cell
# from sg13g2_pr.gds, because the DRC deck refuses other generators' npn.

def write_devices(path):
    sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401

    layout = pya.Layout()
    wanted = {f"ring_switch{n}": ("nmos", {"l": SWITCH_L * 1e-6, "w": 2e-6 * n, "ng": n}) for n in (1, 2, 4, 8)}
    wanted |= {
        "ring_tail": ("nmos", {"l": TAIL_L * 1e-6, "w": 2e-6 * TAIL_FINGERS, "ng": TAIL_FINGERS}),
        "ring_load": ("rppd", {"w": LOAD_W * 1e-6, "l": LOAD_L * 1e-6}),
        "ring_unit": ("cmim", {"w": UNIT_SIDE * 1e-6, "l": UNIT_SIDE * 1e-6}),
        "ring_fixed": ("cmim", {"w": FIXED_SIDE * 1e-6, "l": FIXED_SIDE * 1e-6}),
        "ring_tap": ("ptap1", {}),
    }
    kept = []
    for name, (pcell, values) in wanted.items():
        device = layout.create_cell(pcell, "SG13_dev", values)
        cell = layout.create_cell(name)
        cell.copy_tree(device)
        kept.append(cell.cell_index())
    options = pya.SaveLayoutOptions()
    options.select_all_cells = False
    for index in kept:
        options.add_cell(index)
    layout.write(str(path), options)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def stack(cell, x, y, low, high, columns=1, rows=1):
    """Vias from metal low to metal high, with a pad on each metal between."""
    for level in range(low, high):
        side, pitch = (0.42, 0.84) if level == 5 else (0.19, 0.41)
        for i in range(columns):
            for j in range(rows):
                square(cell, VIA[level], x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch, side)

    # TopMetal1 is 1.64 um wide at least, and Metal5 takes 0.1 around a TopVia1.
    for level in range(low, high + 1):
        if level == 6:
            width = height = 1.64
        elif level == 5 and high == 6:
            width, height = 0.62 + 0.84 * (columns - 1), 0.62 + 0.84 * (rows - 1)
        else:
            width, height = 0.4 + 0.41 * (columns - 1), 0.4 + 0.41 * (rows - 1)
        box(cell, METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[layer][0], texttype=LABEL))


# ------------------------------------------------------------------------------
# NMOS from the kit's PCell, with its gate and drain straps
# ------------------------------------------------------------------------------
# The PCell leaves the gate without a contact. A poly bar joins the fingers
# above the active area and takes one contact at its left end.

def nmos(cell, device, x0, y0, fingers, pitch, length, drain_y, gate_top, rail_y):
    cell.add(gdstk.Reference(device, (x0, y0)))
    strips = [x0 + 0.07 + pitch * k for k in range(fingers + 1)]
    right = x0 + pitch * fingers + 0.3

    # sources to the rail below
    for x in strips[0::2]:
        box(cell, METAL[1], x, y0, x + 0.16, rail_y)

    # drains to metal2
    for x in strips[1::2]:
        square(cell, METAL[1], x + 0.08, drain_y, 0.4)
        square(cell, VIA[1], x + 0.08, drain_y, 0.19)
    box(cell, METAL[2], strips[1] + 0.08 - 0.2, drain_y - 0.25, right + 0.2, drain_y + 0.25)

    # gate bar and its contact
    gate_x = x0 - 0.35
    box(cell, GATPOLY, x0 - 0.5, y0 + 2.18, x0 + 0.34 + pitch * (fingers - 1) + length, y0 + 2.48)
    square(cell, CONT, gate_x, y0 + 2.33, 0.16)
    box(cell, METAL[1], gate_x - 0.2, y0 + 2.15, gate_x + 0.2, gate_top)
    return gate_x, right


# ------------------------------------------------------------------------------
# One column: one ring node with its HBTs, tail halves, load and bank
# ------------------------------------------------------------------------------

def column(top, cells, x, node_track, signal_track, cross_track):
    # Every column is the same drawing moved along x, so the six nodes carry
    # the same wire lengths and the two halves of each tail match.
    spine = x + SPINE_X

    # Each tail is split between the two columns, a half under each of its
    # HBTs, so the halves match and every emitter drops straight to its tail.
    for centre, drain_y, line in ((SIGNAL_X, EMITTER_S_Y, TAIL_S_LINE), (CROSS_X, EMITTER_L_Y, TAIL_L_LINE)):
        width = 0.88 * TAIL_FINGERS + 0.3
        gate_x, _ = nmos(top, cells["ring_tail"], x + centre - width / 2, TAIL_Y, TAIL_FINGERS, 0.88, TAIL_L,
                         drain_y, line[1], VSS_RAIL[1])
        stack(top, gate_x, sum(line) / 2, 1, 2)

    # HBTs in one row, 9 um apart, so every column has the same row
    for centre, track, emitter_y in ((SIGNAL_X, signal_track, EMITTER_S_Y), (CROSS_X, cross_track, EMITTER_L_Y)):
        hx = x + centre
        top.add(gdstk.Reference(cells["npn13G2"], (hx, HBT_Y)))
        box(top, METAL[1], hx - 0.925, HBT_Y + 1.01, hx + 0.925, COLLECTOR[1])
        stack(top, hx, sum(COLLECTOR) / 2, 1, 2, columns=3)
        # each emitter carries up to 0.8 mA, so it leaves on 1 um of metal3
        stack(top, hx, HBT_Y, 2, 3, columns=2, rows=2)
        box(top, METAL[3], hx - 0.5, HBT_Y + 0.4, hx + 0.5, emitter_y - 0.25)
        stack(top, hx, emitter_y, 2, 3, columns=2)
        # Every base drop runs to the lowest track, so all six nodes see the same crossings.
        box(top, METAL[1], hx - 0.975, track_y(0) - TRACK_WIDTH / 2, hx - 0.575, HBT_Y - 1.02)
        stack(top, hx - 0.775, track_y(track), 1, 2)

    # node strap, 0.8 um for the collectors' 0.8 mA
    box(top, METAL[2], x + 0.4, COLLECTOR[0], x + CROSS_X + 0.95, COLLECTOR[1])

    # load between the node strap and vcc, 0.8 mA at most
    load = x + LOAD_X
    top.add(gdstk.Reference(cells["ring_load"], (load, COLLECTOR[0] + 0.53)))
    stack(top, load + 1.0, COLLECTOR[0] + 0.25, 1, 2, columns=3)
    stack(top, load + 1.0, COLLECTOR[0] + 0.53 + 2.38, 1, 2, columns=3)

    # Every spine runs to the lowest track too, so all six have the same length.
    box(top, METAL[4], spine - 0.3, track_y(0) - TRACK_WIDTH / 2, spine + 0.3, SPINE_TOP)
    stack(top, spine, track_y(node_track), 2, 4)
    stack(top, spine, sum(COLLECTOR) / 2, 2, 4)
    stack(top, spine, SPINE_TOP, 4, 6)

    bank(top, cells, x)


def bank(top, cells, x):
    grid = x + GRID_X

    # Each bit has its own grid columns (b3 two, then b2, b1, b0), so its
    # plate runs straight down to its switch and crosses no other bit.
    bits = [(3, (0, 1), 4), (2, (2,), 4), (1, (3,), 2), (0, (4,), 1)]
    for bit, columns, rows in bits:
        fingers = 2 ** bit
        left = grid + UNIT_PITCH * columns[0]
        right = grid + UNIT_PITCH * columns[-1] + 4.2
        width = 0.51 * fingers + 0.3
        x0 = (left + right) / 2 - width / 2

        # switch: source to the rail, gate to its bit line, drain up to the plate
        gate_x, riser = nmos(top, cells[f"ring_switch{fingers}"], x0, SWITCH_Y, fingers, 0.51, SWITCH_L,
                             SWITCH_Y + 1.0, SWITCH_Y + 2.5, SWITCH_RAIL[1])
        stack(top, gate_x, SWITCH_Y + 2.35, 1, 2)
        box(top, METAL[2], gate_x - 0.2, SWITCH_Y + 2.35, gate_x + 0.2, BIT_Y[bit] + 0.2)
        stack(top, gate_x, BIT_Y[bit], 2, 3)
        box(top, METAL[2], riser - 0.2, SWITCH_Y + 0.75, riser + 0.2, TAB_Y)
        stack(top, riser, TAB_Y, 2, 5)
        box(top, METAL[5], riser - 0.3, TAB_Y - 0.3, riser + 0.3, BANK_Y)

        # units at one pitch on a plate merged for the bit, so the weights track
        box(top, METAL[5], left, BANK_Y, right, BANK_Y + UNIT_PITCH * (rows - 1) + 4.2)
        for i in columns:
            ux = grid + UNIT_PITCH * i
            for j in range(rows):
                top.add(gdstk.Reference(cells["ring_unit"], (ux + 0.6, BANK_Y + UNIT_PITCH * j + 0.6)))
            box(top, METAL[6], ux + 0.84, BANK_Y + 0.84, ux + 3.36, TOP_BAR[0] + 0.1)

    # fixed capacitor in the grid's free corner, bottom plate to vss down the lane
    centre_x, centre_y = grid + 13.5 + 4.35, BANK_Y + 9.0 + 4.35
    top.add(gdstk.Reference(cells["ring_fixed"], (centre_x - FIXED_SIDE / 2, centre_y - FIXED_SIDE / 2)))
    box(top, METAL[5], centre_x + FIXED_SIDE / 2, centre_y - 0.3, x + LANE_X + 0.3, centre_y + 0.3)
    box(top, METAL[4], x + LANE_X - 0.3, sum(SWITCH_RAIL) / 2, x + LANE_X + 0.3, centre_y + 0.3)
    stack(top, x + LANE_X, centre_y, 4, 5)
    stack(top, x + LANE_X, sum(SWITCH_RAIL) / 2, 1, 4)

    # top plate bar over every unit column, joined to the spine
    box(top, METAL[6], x, TOP_BAR[0], grid + UNIT_PITCH * 4 + 3.36, TOP_BAR[1])


def track_y(track):
    return TRACK_Y + TRACK_PITCH * track


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def draw(devices):
    library = gdstk.Library("ring", unit=1e-6, precision=5e-9)
    kit = gdstk.read_gds(str(KIT_CELLS))
    npn = kit["npn13G2"]
    for cell in [npn, *npn.dependencies(True)]:
        library.add(cell)
    cells = {"npn13G2": npn}
    for cell in gdstk.read_gds(str(devices)).cells:
        cells[cell.name] = cell
        library.add(cell)
    top = library.new_cell("ring")

    # node tracks o1p o1n o2p o2n o3p o3n, bottom to top
    for stage in range(3):
        previous = (stage - 1) % 3
        for side in range(2):
            node = 2 * stage + side
            # The p column's signal HBT takes in_n, and stage 1 takes stage 3 swapped.
            signal = 2 * previous + (side if stage == 0 else 1 - side)
            cross = 2 * stage + (1 - side)
            column(top, cells, STAGE_PITCH * stage + COLUMN_PITCH * side, node, signal, cross)

        # emitter straps joining the tail halves of the stage
        x = STAGE_PITCH * stage
        for centre, y in ((SIGNAL_X, EMITTER_S_Y), (CROSS_X, EMITTER_L_Y)):
            half = (0.88 * TAIL_FINGERS + 0.3) / 2
            box(top, METAL[2], x + centre - half, y - 0.25, x + COLUMN_PITCH + centre + half, y + 0.25)

    # Rails and lines across the ring. vss carries 2 to 3 mA on 2 um of metal1,
    # vcc the same on 2 um of metal2.
    box(top, METAL[1], -2.5, VSS_RAIL[0], RING_WIDTH, VSS_RAIL[1])
    box(top, METAL[1], -2.5, SWITCH_RAIL[0], RING_WIDTH, SWITCH_RAIL[1])
    box(top, METAL[2], 0, VCC_RAIL[0], RING_WIDTH, VCC_RAIL[1])
    for line in (TAIL_S_LINE, TAIL_L_LINE):
        box(top, METAL[2], 0, line[0], RING_WIDTH, line[1])
    for track in range(6):
        box(top, METAL[2], 0, track_y(track) - TRACK_WIDTH / 2, RING_WIDTH, track_y(track) + TRACK_WIDTH / 2)

    # vss shields below and above the tracks, so the end tracks see a
    # neighbour at the same distance as the others
    for y in (track_y(-1), track_y(6)):
        box(top, METAL[2], -2.5, y - TRACK_WIDTH / 2, RING_WIDTH, y + TRACK_WIDTH / 2)
        stack(top, -1.75, y, 2, 3)
    for y in BIT_Y:
        box(top, METAL[3], 0, y - 0.15, RING_WIDTH, y + 0.15)

    # switch rail tied to vss at the left end
    box(top, METAL[3], -2.5, 0.5, -1.0, sum(SWITCH_RAIL) / 2 + 0.3)
    stack(top, -1.75, 1.0, 1, 3, columns=2)
    stack(top, -1.75, sum(SWITCH_RAIL) / 2, 1, 3, columns=2)

    # substrate ties within 20 um of every NMOS, in both vss rails
    for x in [2.0 + 6.5 * n for n in range(24)]:
        top.add(gdstk.Reference(cells["ring_tap"], (x, 0.6)))
        top.add(gdstk.Reference(cells["ring_tap"], (x, SWITCH_RAIL[0] + 0.11)))

    # port labels at the left end
    for name, layer, y in (("vss", 1, 1.0), ("tail_s", 2, sum(TAIL_S_LINE) / 2), ("tail_l", 2, sum(TAIL_L_LINE) / 2),
                           ("vcc", 2, sum(VCC_RAIL) / 2)):
        label(top, name, layer, 0.3, y)
    for track, name in enumerate(PORTS[6:12]):
        label(top, name, 2, 0.3, track_y(track))
    for bit, y in enumerate(BIT_Y):
        label(top, f"b{bit}", 3, 0.3, y)
    return library


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--devices":
        write_devices(sys.argv[2])
        return
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, __file__, "--devices", str(DEVICES)], check=True)
    library = draw(DEVICES)
    library.write_gds(str(OUTPUT))
    width, height = (b - a for a, b in zip(*library["ring"].bounding_box()))
    print(f"{OUTPUT}: {width:.1f} um by {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
