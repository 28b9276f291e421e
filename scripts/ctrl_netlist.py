#!/usr/bin/env python3
# =============================================================================
# ctrl_netlist.py  Yosys gate netlist of elacas_ctrl to SPICE
# =============================================================================

import argparse
import os
import re
import sys

# -----------------------------------------------------------------------------
# Fixed subcircuit ports
# -----------------------------------------------------------------------------
# SPICE port name, and the Verilog port bit it carries (None for a supply).

PORTS = [
    ("phi1",   "phi1"),
    ("phi1e",  "phi1e"),
    ("phi2",   "phi2"),
    ("dac_p",  "dac_p"),
    ("dac_n",  "dac_n"),
    ("rst_n",  "rst_n"),
    ("trim0",  "trim[0]"),
    ("trim1",  "trim[1]"),
    ("trim2",  "trim[2]"),
    ("s_in",   "s_in"),
    ("s_in_b", "s_in_b"),
    ("s_fb",   "s_fb"),
    ("s_fb_b", "s_fb_b"),
    ("s_rp",   "s_rp"),
    ("s_rp_b", "s_rp_b"),
    ("s_rm",   "s_rm"),
    ("s_rm_b", "s_rm_b"),
    ("s_rn",   "s_rn"),
    ("s_rn_b", "s_rn_b"),
    ("tr0",    "tr[0]"),
    ("tr1",    "tr[1]"),
    ("tr2",    "tr[2]"),
    ("tr0_b",  "tr_b[0]"),
    ("tr1_b",  "tr_b[1]"),
    ("tr2_b",  "tr_b[2]"),
    ("vdd",    None),
    ("vss",    None),
]

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "Z", "GCLK"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit port orders
# -----------------------------------------------------------------------------

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set; set it to the folder that holds sky130A, or give --kit")
    return os.path.join(root, KIT_LIBRARY)


def read_kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt lines")
    return ports


# -----------------------------------------------------------------------------
# Verilog reader
# -----------------------------------------------------------------------------
# Reads the structural subset that Yosys writes with -noattr: one module,
# declarations, cell instances with named pins, and assigns between bits,
# vectors and concatenations.

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<number>\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{};:,.=])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind in ("space", "comment"):
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of file")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def name(self):
        kind, value = self.peek()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        self.index += 1
        return value


def constant_bits(literal):
    width, value = literal.split("'")
    base, digits = value[0].lower(), value[1:].replace("_", "")
    if any(c in "xXzZ" for c in digits):
        raise NetlistError(f"undefined constant {literal}")
    number = int(digits, {"b": 2, "d": 10, "h": 16, "o": 8}[base])
    return [f"'{(number >> bit) & 1}" for bit in reversed(range(int(width)))]


def parse_module(text):
    reader = Reader(tokenize(text))
    widths, directions, cells, assigns = {}, {}, [], []

    def declared_range():
        if reader.peek()[1] != "[":
            return None
        reader.take("[")
        high = int(reader.take())
        reader.take(":")
        low = int(reader.take())
        reader.take("]")
        return (high, low)

    def bits(name, selected=None):
        if name not in widths:
            raise NetlistError(f"undeclared net {name}")
        span = widths[name]
        if span is None:
            if selected is not None:
                raise NetlistError(f"bit select on scalar {name}")
            return [name]
        high, low = span
        indices = range(high, low - 1, -1) if high >= low else range(high, low + 1)
        if selected is not None:
            if selected not in indices:
                raise NetlistError(f"{name}[{selected}] out of range")
            return [f"{name}[{selected}]"]
        return [f"{name}[{i}]" for i in indices]

    def expression():
        kind, value = reader.peek()
        if value == "{":
            reader.take("{")
            result = expression()
            while reader.peek()[1] == ",":
                reader.take(",")
                result += expression()
            reader.take("}")
            return result
        if kind == "number":
            return constant_bits(reader.take())
        name = reader.name()
        if reader.peek()[1] == "[":
            reader.take("[")
            high = int(reader.take())
            if reader.peek()[1] == ":":
                reader.take(":")
                low = int(reader.take())
                reader.take("]")
                step = -1 if high >= low else 1
                return [bits(name, i)[0] for i in range(high, low + step, step)]
            reader.take("]")
            return bits(name, high)
        return bits(name)

    reader.take("module")
    module = reader.name()
    reader.take("(")
    while reader.peek()[1] != ")":
        reader.name()
        if reader.peek()[1] == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    while True:
        kind, value = reader.peek()
        if value == "endmodule":
            reader.take()
            break
        if value in ("input", "output", "inout", "wire"):
            reader.take()
            span = declared_range()
            names = [reader.name()]
            while reader.peek()[1] == ",":
                reader.take(",")
                names.append(reader.name())
            reader.take(";")
            for name in names:
                if name in widths and widths[name] != span:
                    raise NetlistError(f"{name} declared with two widths")
                widths[name] = span
                if value != "wire":
                    directions[name] = value
            continue
        if value == "assign":
            reader.take()
            left = expression()
            reader.take("=")
            right = expression()
            reader.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
            assigns.extend(zip(left, right))
            continue
        if kind == "name":
            cell = reader.name()
            instance = reader.name()
            reader.take("(")
            pins = {}
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.name()
                reader.take("(")
                net = None if reader.peek()[1] == ")" else expression()
                reader.take(")")
                if net is not None and len(net) != 1:
                    raise NetlistError(f"{instance}.{pin} connects {len(net)} bits")
                if pin in pins:
                    raise NetlistError(f"{instance}.{pin} connected twice")
                pins[pin] = None if net is None else net[0]
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            cells.append((cell, instance, pins))
            continue
        raise NetlistError(f"cannot read statement at {value!r}")

    if reader.peek()[0] is not None:
        raise NetlistError("text after endmodule")

    port_bits = {}
    for name, direction in directions.items():
        for bit in bits(name):
            port_bits[bit] = direction
    return module, port_bits, cells, assigns


# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------

def resolve_nets(port_bits, cells, assigns):
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in assigns:
        parent[root(left)] = root(right)

    verilog_to_spice = {verilog: spice for spice, verilog in PORTS if verilog}
    missing = sorted(set(verilog_to_spice) - set(port_bits))
    extra = sorted(set(port_bits) - set(verilog_to_spice))
    if missing or extra:
        raise NetlistError(f"port mismatch: missing {missing}, unexpected {extra}")

    names = {}
    for bit, spice in verilog_to_spice.items():
        group = root(bit)
        if group in names:
            raise NetlistError(f"ports {names[group]} and {spice} are one net")
        names[group] = spice
    for group in names:
        if group.startswith("'"):
            raise NetlistError(f"port {names[group]} is tied to a constant")

    used = set(names.values()) | {"vdd", "vss"}
    for _, instance, pins in cells:
        for pin, bit in pins.items():
            if bit is None:
                continue
            group = root(bit)
            if group.startswith("'"):
                raise NetlistError(f"{instance}.{pin} is tied to a constant; map it to a tie cell")
            if group in names:
                continue
            name = re.sub(r"[^A-Za-z0-9_]", "_", group.replace("]", "")).strip("_")
            name = "n_" + name if not name or not name[0].isalpha() else name
            if name in used:
                raise NetlistError(f"net name {name} is taken twice")
            used.add(name)
            names[group] = name
    return lambda bit: names[root(bit)]


# -----------------------------------------------------------------------------
# SPICE writer
# -----------------------------------------------------------------------------

def convert(verilog_text, kit_ports, source_name="the netlist"):
    module, port_bits, cells, assigns = parse_module(verilog_text)
    if module != "elacas_ctrl":
        raise NetlistError(f"module is {module}, not elacas_ctrl")
    net_of = resolve_nets(port_bits, cells, assigns)

    lines = [
        "* elacas_ctrl.spice  generated by scripts/ctrl_netlist.py, do not edit",
        f"* from {source_name}, written by Yosys (logic/elacas_ctrl.tcl)",
        "",
        ".subckt elacas_ctrl " + " ".join(spice for spice, _ in PORTS),
    ]

    drivers = {}
    instance_names = set()
    floating = 0
    for cell, instance, pins in cells:
        if not cell.startswith(CELL_PREFIX) or cell not in kit_ports:
            raise NetlistError(f"{instance}: {cell} is not a sky130_fd_sc_hd cell")
        order = kit_ports[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pins {unknown}")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pins.get(pin) is not None:
                    raise NetlistError(f"{instance}.{pin} is wired in the netlist")
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(net_of(pins[pin]))
            elif pin in OUTPUT_PINS:
                floating += 1
                nodes.append(f"open_{floating}")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        for pin in OUTPUT_PINS:
            if pins.get(pin) is not None:
                net = net_of(pins[pin])
                if net in drivers:
                    raise NetlistError(f"net {net} driven by {drivers[net]} and {instance}")
                drivers[net] = instance
        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.replace("]", "")).strip("_")
        if name in instance_names:
            raise NetlistError(f"instance name {name} is taken twice")
        instance_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    for spice, verilog in PORTS:
        if verilog and port_bits[verilog] == "output" and spice not in drivers:
            raise NetlistError(f"output {spice} has no driver")

    lines += [".ends elacas_ctrl", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write elacas_ctrl as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", help="Yosys netlist (write_verilog -noattr)")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--kit", help="sky130_fd_sc_hd SPICE library, by default the one under PDK_ROOT")
    args = parser.parse_args()

    try:
        kit_ports = read_kit_ports(args.kit or kit_library())
        with open(args.verilog) as handle:
            text = convert(handle.read(), kit_ports, args.verilog)
    except (OSError, NetlistError) as error:
        sys.exit(f"ctrl_netlist: {error}")

    with open(args.spice, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
