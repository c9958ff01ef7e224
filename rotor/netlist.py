# ==============================================================================
# netlist.py                       SPICE netlist reader for the headroom checks
# ==============================================================================

from pathlib import Path

from rotor.measure import MeasureError

KIT_DEVICES  = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "npn13g2": "hbt"}
KIT_PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
TERMINALS    = {"mos": 4, "hbt": 3}
GROUND       = ("0", "gnd")


# ------------------------------------------------------------------------------
# Lines and instances
# ------------------------------------------------------------------------------

def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist not found")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def instance_nodes(tokens):
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        raise MeasureError(f"instance {tokens[0]}: no cell name")
    return plain[:-1], plain[-1]


def read_subckts(paths):
    cells = {}
    for path in paths:
        name = None
        for line in logical_lines(path):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                name = tokens[1]
                ports = [token for token in tokens[2:] if "=" not in token]
                cells[name] = {"ports": ports, "instances": []}
            elif tokens[0] == ".ends":
                name = None
            elif name is not None and tokens[0].startswith("x"):
                nodes, cell = instance_nodes(tokens)
                cells[name]["instances"].append((tokens[0], nodes, cell))
    if not cells:
        raise MeasureError("no subcircuit found in " + ", ".join(map(str, paths)))
    return cells


def top_instances(deck):
    # The first line of a deck is its title and is never an instance.
    found = {}
    for line in logical_lines(deck)[1:]:
        tokens = line.lower().split()
        if tokens[0].startswith("x"):
            found[tokens[0]] = instance_nodes(tokens)
    return found


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(cells, cell, prefix, binding, found):
    if cell not in cells:
        raise MeasureError(f"cell {cell} has no definition")
    ports = cells[cell]["ports"]
    for name, nodes, child in cells[cell]["instances"]:
        path = f"{prefix}.{name}"
        nets = []
        for node in nodes:
            if node in GROUND:
                nets.append("0")
            elif node in ports and node in binding:
                nets.append(binding[node])
            else:
                nets.append(f"{prefix}.{node}")
        if child in KIT_DEVICES:
            kind = KIT_DEVICES[child]
            count = TERMINALS[kind]
            if len(nets) < count or (kind == "mos" and len(nets) != count):
                raise MeasureError(f"{path}: {child} with {len(nets)} terminals")
            found.append((path, kind, nets[:count]))
        elif child in KIT_PASSIVES:
            continue
        else:
            child_ports = cells.get(child, {}).get("ports")
            if child_ports is None:
                raise MeasureError(f"{path}: cell {child} has no definition")
            if len(child_ports) != len(nets):
                raise MeasureError(f"{path}: {len(nets)} nodes for {len(child_ports)} "
                                   f"ports of {child}")
            flatten(cells, child, path, dict(zip(child_ports, nets)), found)
    return found


def devices(deck, netlists, instances=None):
    cells = read_subckts(netlists)
    top = top_instances(deck)
    if instances is None:
        instances = [name for name, (_, cell) in top.items() if cell in cells]
        if not instances:
            raise MeasureError(f"{deck}: no instance of a checked block")
    found = []
    for instance in instances:
        if instance not in top:
            raise MeasureError(f"{deck}: instance {instance} not found")
        nodes, cell = top[instance]
        ports = cells.get(cell, {}).get("ports")
        if ports is None:
            raise MeasureError(f"{deck}: {instance} uses cell {cell}, which has no definition")
        if len(ports) != len(nodes):
            raise MeasureError(f"{deck}: {instance} has {len(nodes)} nodes for "
                               f"{len(ports)} ports of {cell}")
        binding = {port: ("0" if node in GROUND else node) for port, node in zip(ports, nodes)}
        flatten(cells, cell, instance, binding, found)
    if not found:
        raise MeasureError(f"{deck}: no kit device under {', '.join(instances)}")
    return found
