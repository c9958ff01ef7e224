#!/usr/bin/env python3
# ==============================================================================
# power.py                         Supply power of each block in the loop
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rotor import ngspice
from rotor.measure import MeasureError, read_wrdata
from rotor.netlist import logical_lines, read_subckts

KIT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PLL      = ROOT / "netlist/pll.sp"
CLOCK    = ROOT / "netlist/behavioural/clock.sp"
RAILS    = ("vdd", "vcc")
F_RATE   = 3.5e9
STEPS    = 50                        # time points a ring cycle, as in the loop bench
HOLD_END = 4e-9
WINDOW   = (8e-9, 40e-9)             # four reference cycles, one fb_div4 period
LOADS    = "cpload clk_p 0 100f\ncnload clk_n 0 100f\nclogic fb_div4 0 5f\n"
CONTROLS = re.compile(r"^v(ic\d|b\d|mod\d|preset|pd|bypass)\s", re.I)


class PowerError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"missing loop log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PowerError(f"{path}: {match.group(1)} is not a number") from None
    for key in ("band", "pump_code", "vctrl_lock_v", "power_mw"):
        if key not in figures:
            raise PowerError(f"{path}: no {key}")
    return figures


def read_supplies(header):
    header = Path(header)
    if not header.is_file():
        raise PowerError(f"missing corner header {header}")
    found = dict(re.findall(r"^\.param\s+(vdd|vcc)\s*=\s*(\S+)", header.read_text(), re.M))
    if set(found) != set(RAILS):
        raise PowerError(f"{header}: no .param for vdd and vcc")
    return {rail: float(found[rail]) for rail in RAILS}


def start_lines(deck, ports):
    """Control sources, initial conditions and node sets of the loop's transistor run."""
    deck = Path(deck)
    if not deck.is_file():
        raise PowerError(f"missing transistor run deck {deck}")
    controls, starts = [], []
    for line in deck.read_text(errors="replace").splitlines():
        if CONTROLS.match(line):
            controls.append(line)
        elif line.startswith(".ic "):
            starts.append(line)
        elif line.startswith(".nodeset "):
            node = re.match(r"\.nodeset v\(([^)]+)\)", line)
            if node and (node.group(1).startswith("xpll.") or node.group(1) in ports):
                starts.append(line)
    if len(controls) != 13 or not any(line.startswith(".ic ") for line in starts):
        raise PowerError(f"{deck}: {len(controls)} control sources of 13, or no .ic")
    return controls, starts


def write_spiceinit(folder):
    """The kit's OSDI models with the kit's path written out, so PDK need not be set."""
    source = KIT / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise PowerError(f"missing {source}")
    lines = [line.replace("$PDK_ROOT/$PDK", str(KIT)) for line in source.read_text().splitlines()
             if line.strip().lower().startswith("osdi")]
    if not lines:
        raise PowerError(f"{source}: no osdi lines")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Split top level
# ------------------------------------------------------------------------------

def split_pll(pll, cells):
    """pll.sp with each block's supply pins on nets of their own."""
    lines = logical_lines(pll)
    ports = None
    body, supplies = [], []
    inside = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1].lower() == "pll":
            ports = tokens[2:]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            cell = tokens[-1].lower()
            if cell not in cells:
                raise PowerError(f"{pll}: {tokens[0]} is a {cell}, which the cells do not hold")
            cells_ports = cells[cell]["ports"]
            nodes = tokens[1:-1]
            if len(nodes) != len(cells_ports):
                raise PowerError(f"{pll}: {tokens[0]} has {len(nodes)} nodes, {cell} {len(cells_ports)} ports")
            for index, port in enumerate(cells_ports):
                if port in RAILS:
                    if nodes[index].lower() != port:
                        raise PowerError(f"{pll}: {tokens[0]} takes its {port} from {nodes[index]}")
                    nodes[index] = f"{port}_{tokens[0].lower()}"
                    supplies.append((tokens[0].lower(), cell, port))
            body.append(" ".join([tokens[0]] + nodes + [tokens[-1]]))
        elif inside:
            body.append(line)
    if ports is None or not supplies:
        raise PowerError(f"{pll}: no pll subcircuit with supplied blocks")
    names = [f"{port}_{instance}" for instance, _, port in supplies]
    text = f".subckt pll_power {' '.join(ports + names)}\n" + "\n".join(body) + "\n.ends pll_power\n"
    return text, ports, supplies


def source_name(instance, rail):
    return f"v{rail}_{instance}"


def deck_body(split, ports, supplies, controls, starts, levels, step):
    sources = [f"vvdd vdd 0 {levels['vdd']}", f"vvcc vcc 0 {levels['vcc']}"]
    for instance, _, rail in supplies:
        sources.append(f"{source_name(instance, rail)} {rail}_{instance} 0 {levels[rail]}")

    # Hold the detector reset through the operating point and the first
    # reference edge, so neither of its flip-flops wakes up set.
    hold = f"bhold hold 0 V = {levels['vdd']} * max(0, min(1, 0.5 + ({HOLD_END:g} - time) / 5e-11))"
    top_nodes = ["0" if port.lower() == "vss" else port for port in ports]
    instance = "xpll " + " ".join(top_nodes + [f"{rail}_{name}" for name, _, rail in supplies]) + " pll_power"
    vectors = ["i(vvdd)", "i(vvcc)"] + [f"i({source_name(name, rail)})" for name, _, rail in supplies]
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"tran {step:.4g} {WINDOW[1]:.4g} 0 {step:.4g}\n"
               f"wrdata power.txt {' '.join(vectors)}\n.endc\n")
    return (f".include {CLOCK}\n{split}\n" + "\n".join(sources + controls) + "\n" + hold + "\n"
            + "vstart start 0 1n\nxref start ref_in vdd 0 reference_behavioural freq=1.25e8 tedge=2e-10\n"
            + instance + "\n" + LOADS + "\n".join(starts) + "\n" + control), vectors


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def block_power(path, vectors, supplies, levels, window=WINDOW):
    """Mean power in mW of each supply source over the window, positive when drawn."""
    names = [vector[2:-1] for vector in vectors]
    try:
        data = read_wrdata(path, names)
    except MeasureError as error:
        raise PowerError(str(error)) from None
    time = data["t"]
    span = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(span) < 10 or time[-1] < window[1] * 0.999:
        raise PowerError(f"{path}: the run does not cover {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    rails = [("rest", "vdd"), ("rest", "vcc")] + [(instance, rail) for instance, _, rail in supplies]
    power = {}
    for name, (instance, rail) in zip(names, rails):
        current = -np.trapezoid(data[name][span], time[span]) / (time[span][-1] - time[span][0])
        power[(instance, rail)] = power.get((instance, rail), 0.0) + current * levels[rail] * 1e3
    return power


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply power of each block in the loop")
    parser.add_argument("loop", type=Path, help="run folder of bench loop at one corner")
    parser.add_argument("out", type=Path, help="folder for the deck and its output")
    args = parser.parse_args(argv)

    try:
        figures = read_figures(args.loop / "command.log")
        levels = read_supplies(args.loop / "header.spice")
        cells = read_subckts([args.loop / "cells.spice"])
        split, ports, supplies = split_pll(PLL, cells)
        controls, starts = start_lines(args.loop / "short.sp", set(ports))
        body, vectors = deck_body(split, ports, supplies, controls, starts, levels, 1 / (F_RATE * STEPS))
        args.out.mkdir(parents=True, exist_ok=True)
        write_spiceinit(args.out)
        env = {"header": (args.loop / "header.spice").resolve(), "netlist": (args.loop / "cells.spice").resolve(),
               "folder": args.out}
        start = ngspice.cpu_seconds()
        ngspice.simulate(env, "power", body, title="Supply power of each block in the locked loop")
        seconds = ngspice.cpu_seconds() - start
        power = block_power(args.out / "power.txt", vectors, supplies, levels)
    except (PowerError, MeasureError, ngspice.BenchError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    cell_of = {instance: cell for instance, cell, _ in supplies}
    print(f"band = {figures['band']:.0f}")
    print(f"pump_code = {figures['pump_code']:.0f}")
    print(f"vctrl_lock_v = {figures['vctrl_lock_v']:.4f}")
    print(f"{'Instance':<10} {'Cell':<10} {'Rail':<5} {'Power (mW)':>10}")
    for (instance, rail), value in power.items():
        print(f"{instance:<10} {cell_of.get(instance, ''):<10} {rail:<5} {value:10.3f}")
    total = sum(power.values())
    print(f"total_mw = {total:.3f}")
    print(f"loop_transistor_run_mw = {figures['power_mw']:.3f}")
    print(f"cpu_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
