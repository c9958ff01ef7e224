# ==============================================================================
# rtl.py                          Reader of the logic's package and registers
# ==============================================================================

import re
from pathlib import Path

PARAMETER = re.compile(r"localparam\s+(?P<type>[^=;]*?)\s*(?P<name>[A-Z][A-Z0-9_]*)\s*=\s*(?P<value>[^;]+);",
                       re.S)
SIZED     = re.compile(r"^(\d+)'([dhb])([0-9a-fA-F_]+)$")
ENUM      = re.compile(r"typedef\s+enum\s+logic\s*\[(?P<high>\d+):(?P<low>\d+)\]\s*\{(?P<body>[^}]*)\}\s*"
                       r"(?P<name>\w+)\s*;", re.S)
PORT      = re.compile(r"\b(?:input|output)\s+(?P<type>logic|\w+_t)\s*(?P<dims>(?:\[[^\]]+\]\s*)*)(?P<name>\w+)\s*[,)]")
READ      = re.compile(r"(?P<address>ADDR_\w+)\s*:\s*read_data\[(?P<high>\d+):(?P<low>\d+)\]\s*=\s*"
                       r"(?P<value>\{[^}]*\}|\w+)\s*;")
READ_PUMP = re.compile(r"if\s*\(\s*pump_access\s*\)\s*begin\s*read_data\[(?P<high>\d+):(?P<low>\d+)\]\s*=\s*"
                       r"pump_table\s*\[")
WRITE     = re.compile(r"(?P<name>\w+)(?:\[\w+\])?\s*<=\s*write_data\[(?P<high>\d+)(?::(?P<low>\d+))?\]\s*;")
RESET     = re.compile(r"if\s*\(\s*!rst_n\s*\)\s*(?P<body>begin\b.*?\bend\b|[^;]*;)", re.S)
ASSIGN    = re.compile(r"(?P<name>\w+)(?:\[\w+\])?\s*<=\s*(?P<value>[^;]+);")


class PackageError(ValueError):
    pass


def _source(path):
    path = Path(path)
    if not path.is_file():
        raise PackageError(f"{path}: file not found")
    return re.sub(r"//[^\n]*", "", path.read_text())


def number(text, path, name):
    text = text.strip()
    sized = SIZED.match(text)
    try:
        if sized:
            base = {"d": 10, "h": 16, "b": 2}[sized.group(2)]
            return int(sized.group(3).replace("_", ""), base)
        if text in ("'0", "'1"):
            return int(text[1])
        if re.fullmatch(r"[0-9_]+", text):
            return int(text.replace("_", ""))
        return float(text)
    except ValueError:
        raise PackageError(f"{path}: {name} has no plain value: {text!r}") from None


# ------------------------------------------------------------------------------
# Package
# ------------------------------------------------------------------------------

def read_package(path):
    """Values of the localparams of a package, a concatenation as a list from bit 0 up."""
    text = _source(path)
    if "endpackage" not in text:
        raise PackageError(f"{path}: no endpackage, the file is cut short")

    values = {}
    for match in PARAMETER.finditer(text):
        name, value = match.group("name"), match.group("value").strip()
        if value.startswith("{"):
            if not value.endswith("}"):
                raise PackageError(f"{path}: {name} is not a closed concatenation")
            items = [item for item in value[1:-1].split(",")]
            values[name] = [number(item, path, name) for item in reversed(items)]
        else:
            values[name] = number(value, path, name)
    if not values:
        raise PackageError(f"{path}: no localparam found")
    return values


def read_enum(path, name):
    """Members of a typedef enum of the package, with its width."""
    text = _source(path)
    for match in ENUM.finditer(text):
        if match.group("name") != name:
            continue
        members = {}
        for item in match.group("body").split(","):
            if not item.strip():
                continue
            if "=" not in item:
                raise PackageError(f"{path}: {name} member {item.strip()!r} has no value")
            member, value = (part.strip() for part in item.split("=", 1))
            members[member] = number(value, path, f"{name}.{member}")
        width = int(match.group("high")) - int(match.group("low")) + 1
        if not members or len(set(members.values())) != len(members):
            raise PackageError(f"{path}: {name} has no distinct members")
        return members, width
    raise PackageError(f"{path}: no enum {name}")


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------

def _widths(text, path, enum_widths):
    widths = {}
    for match in PORT.finditer(text):
        kind, dims, name = match.group("type"), match.group("dims"), match.group("name")
        if kind != "logic":
            if kind not in enum_widths:
                raise PackageError(f"{path}: port {name} has the unknown type {kind}")
            widths[name] = enum_widths[kind]
            continue
        ranges = re.findall(r"\[([^\]:]+):([^\]]+)\]", dims)
        if not ranges:
            widths[name] = 1
            continue
        high, low = ranges[-1]
        try:
            widths[name] = int(high) - int(low) + 1
        except ValueError:
            raise PackageError(f"{path}: port {name} has no plain width: {dims.strip()}") from None
    return widths


def _resets(text):
    values = {}
    for block in RESET.finditer(text):
        for match in ASSIGN.finditer(block.group("body")):
            values.setdefault(match.group("name"), match.group("value").strip())
    return values


def read_registers(regs_path, seq_path, package_path):
    """Address, fields, write bits and reset value of every register the port reads.

    Fields are listed from bit 0 up as (name, low bit, width). A field that
    the register block takes from the sequencer gets the sequencer's reset.
    """
    package = read_package(package_path)
    states, state_width = read_enum(package_path, "state_t")
    regs, seq = _source(regs_path), _source(seq_path)
    if "endmodule" not in regs or "endmodule" not in seq:
        raise PackageError(f"{regs_path} or {seq_path}: no endmodule, the file is cut short")
    widths = _widths(regs, regs_path, {"state_t": state_width})
    resets = {**_resets(seq), **_resets(regs)}
    writes = {match.group("name"): (int(match.group("high")), int(match.group("low") or match.group("high")))
              for match in WRITE.finditer(regs)}

    def reset_of(field):
        if field not in resets:
            raise PackageError(f"{regs_path}: no reset value for {field}")
        value = resets[field]
        if value in states:
            return states[value]
        return int(number(value, regs_path, field))

    registers = []
    for match in READ.finditer(regs):
        address = match.group("address")
        if address not in package:
            raise PackageError(f"{regs_path}: {address} is not in the package")
        value = match.group("value")
        names = [item.strip() for item in value.strip("{}").split(",")] if value.startswith("{") else [value]
        fields, low = [], int(match.group("low"))
        for name in reversed(names):
            if name not in widths:
                raise PackageError(f"{regs_path}: read field {name} is not a port of the register block")
            fields.append((name, low, widths[name]))
            low += widths[name]
        if low - 1 != int(match.group("high")):
            raise PackageError(f"{regs_path}: {address} fields fill bits {low - 1}:{match.group('low')}, "
                               f"not {match.group('high')}:{match.group('low')}")
        reset = sum(reset_of(name) << bit for name, bit, _ in fields)
        registers.append({"name": address[len("ADDR_"):].lower(), "address": package[address],
                          "fields": fields, "reset": reset,
                          "writes": {name: writes[name] for name, _, _ in fields if name in writes}})
    if not registers:
        raise PackageError(f"{regs_path}: no register in the read mux")

    pump = READ_PUMP.search(regs)
    if pump is None or "pump_table" not in writes:
        raise PackageError(f"{regs_path}: no pump table access")
    if "PUMP_TABLE" not in resets.get("pump_table", ""):
        raise PackageError(f"{regs_path}: the pump table does not reset to PUMP_TABLE")
    width = int(pump.group("high")) - int(pump.group("low")) + 1
    registers.append({"name": "pump_table", "address": package["ADDR_PUMP_TABLE"],
                      "fields": [("pump_table", int(pump.group("low")), width)],
                      "reset": list(package["PUMP_TABLE"]), "writes": {"pump_table": writes["pump_table"]}})
    return registers
