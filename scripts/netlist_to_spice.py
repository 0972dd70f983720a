#!/usr/bin/env python3
"""Turn a Yosys-mapped Verilog netlist of sky130_fd_sc_hd cells into one SPICE subcircuit of X lines.

Usage (from the project's root, as `make logic` runs it):
    python3 scripts/netlist_to_spice.py build/logic/wake_seq_syn.v build/spice/wake_seq.spice \
        --cells $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        --ports clk en bias_ok pre ready vdd vss

Each cell's pin order is read from its `.subckt` line in the kit's SPICE file (Yosys's write_spice guesses
it and drops the supplies). The supply pins are tied to the subcircuit's two supply ports: VPWR and VPB to
vdd, VGND and VNB to vss. The subcircuit's pins are the module's ports in their order, then vdd and vss;
--ports, when given, must equal that list, so a changed pin order fails here and not in a bench.

It fails loudly (exit 1, a message naming the line) on anything it does not understand: an unknown cell,
a pin the cell lacks, an unconnected input pin, a constant or concatenation in a connection, a bus port,
or any statement that is not a module header, declaration, simple assign or cell instance. A cell output
that the netlist leaves open gets a node of its own (nc_<instance>_<pin>).
"""

import argparse
import re
import sys

SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# Output pin names of sky130_fd_sc_hd cells; only these may be left open.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT", "GCLK", "Z"}
SUPPLY_PORTS = ["vdd", "vss"]


class NetlistError(Exception):
    """An input that this script does not understand."""


def read_cell_pins(spice_path):
    """Map each cell name to its pin list, from the `.subckt` lines of the kit's SPICE file."""
    pins = {}
    try:
        with open(spice_path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read the cells' SPICE file: {e}") from e
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()
            # A .subckt line may continue on '+' lines.
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            if len(words) < 2:
                raise NetlistError(f"{spice_path}:{i + 1}: .subckt without a name")
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
        i += 1
    if not pins:
        raise NetlistError(f"{spice_path}: no .subckt line found")
    return pins


_TOKEN = re.compile(r"""
      (?P<esc>\\\S+)                  # escaped identifier, ends at white space
    | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<num>[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+)
    | (?P<sym>[()\[\]{}.,;:=])
    | (?P<other>\S)
""", re.VERBOSE)


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def _statements(text, path):
    """Split the netlist into statements: lists of (kind, value, line) tokens, ended by ';' or
    by the keyword endmodule."""
    text = _strip_comments(text)
    stmts, cur = [], []
    line = 1
    pos = 0
    for m in _TOKEN.finditer(text):
        line += text.count("\n", pos, m.start())
        pos = m.start()
        kind = m.lastgroup
        val = m.group(0)
        if kind == "other":
            raise NetlistError(f"{path}:{line}: unexpected character {val!r}")
        if kind == "esc":
            kind, val = "id", val[1:]
        cur.append((kind, val, line))
        if val == ";" and kind == "sym":
            stmts.append(cur)
            cur = []
        elif kind == "id" and val == "endmodule":
            stmts.append(cur)
            cur = []
    if cur:
        raise NetlistError(f"{path}:{cur[0][2]}: statement not ended by ';'")
    return stmts


def _net(tokens, i, path):
    """Read one net reference (name or name[bit]) at tokens[i]; return (net, next index)."""
    kind, val, line = tokens[i]
    if kind == "num":
        raise NetlistError(f"{path}:{line}: constant {val} in a connection (expected tie cells)")
    if val == "{":
        raise NetlistError(f"{path}:{line}: concatenation in a connection is not supported")
    if kind != "id":
        raise NetlistError(f"{path}:{line}: expected a net name, found {val!r}")
    if i + 1 < len(tokens) and tokens[i + 1][1] == "[":
        if not (i + 3 < len(tokens) and tokens[i + 2][0] == "num" and tokens[i + 3][1] == "]"):
            raise NetlistError(f"{path}:{line}: unparsed bit select of {val}")
        return (val, int(tokens[i + 2][1])), i + 4
    return (val, None), i + 1


def parse_netlist(text, path="<netlist>"):
    """Parse a mapped netlist; return a list of modules, each a dict with name, ports (names in order),
    buses (name -> width for declared vectors), assigns [(lhs, rhs)], cells [(type, name, {pin: net}, line)]."""
    modules = []
    mod = None
    for st in _statements(text, path):
        kinds = [t[0] for t in st]
        vals = [t[1] for t in st]
        line = st[0][2]
        head = vals[0]
        if head == "module":
            if mod is not None:
                raise NetlistError(f"{path}:{line}: module inside module {mod['name']}")
            if len(st) < 4 or kinds[1] != "id" or vals[2] != "(" or vals[-2] != ")" or vals[-1] != ";":
                raise NetlistError(f"{path}:{line}: unparsed module header")
            ports = vals[3:-2]
            names = ports[0::2]
            if any(k != "id" for k in kinds[3:-2:2]) or any(s != "," for s in ports[1::2]):
                raise NetlistError(f"{path}:{line}: unparsed port list")
            mod = {"name": vals[1], "ports": names, "dirs": {}, "buses": {}, "assigns": [], "cells": []}
            continue
        if mod is None:
            raise NetlistError(f"{path}:{line}: statement outside a module: {' '.join(vals)}")
        if head == "endmodule":
            if len(st) != 1:
                raise NetlistError(f"{path}:{line}: unparsed endmodule")
            modules.append(mod)
            mod = None
            continue
        if head in ("input", "output", "inout", "wire"):
            i = 1
            width = None
            if vals[1] == "[":
                if not (len(st) > 6 and kinds[2] == "num" and vals[3] == ":" and kinds[4] == "num"
                        and vals[5] == "]"):
                    raise NetlistError(f"{path}:{line}: unparsed range in {head}")
                width = (int(vals[2]), int(vals[4]))
                i = 6
            if not (len(st) == i + 2 and kinds[i] == "id" and vals[i + 1] == ";"):
                raise NetlistError(f"{path}:{line}: unparsed declaration: {' '.join(vals)}")
            name = vals[i]
            if width is not None:
                mod["buses"][name] = width
            if head != "wire":
                mod["dirs"][name] = head
            continue
        if head == "assign":
            lhs, i = _net(st, 1, path)
            if vals[i] != "=":
                raise NetlistError(f"{path}:{line}: unparsed assign")
            rhs, i = _net(st, i + 1, path)
            if i != len(st) - 1:
                raise NetlistError(f"{path}:{line}: unparsed assign (only a plain net is allowed)")
            mod["assigns"].append((lhs, rhs))
            continue
        # A cell instance: TYPE NAME ( .PIN(net), ... ) ;
        if not (len(st) >= 5 and kinds[0] == "id" and kinds[1] == "id" and vals[2] == "("
                and vals[-2] == ")" and vals[-1] == ";"):
            raise NetlistError(f"{path}:{line}: unparsed statement: {' '.join(vals)}")
        conns = {}
        i = 3
        end = len(st) - 2
        while i < end:
            if vals[i] != "." or kinds[i + 1] != "id" or vals[i + 2] != "(":
                raise NetlistError(f"{path}:{line}: unparsed connection in {vals[1]} "
                                   "(only named connections .PIN(net) are allowed)")
            pin = vals[i + 1]
            if vals[i + 3] == ")":
                net, i = None, i + 4          # .PIN() left open
            else:
                net, i = _net(st, i + 3, path)
                if vals[i] != ")":
                    raise NetlistError(f"{path}:{line}: unparsed connection of {vals[1]}.{pin}")
                i += 1
            if pin in conns:
                raise NetlistError(f"{path}:{line}: {vals[1]}.{pin} connected twice")
            conns[pin] = net
            if i < end:
                if vals[i] != ",":
                    raise NetlistError(f"{path}:{line}: expected ',' in {vals[1]}")
                i += 1
        mod["cells"].append((vals[0], vals[1], conns, line))
    if mod is not None:
        raise NetlistError(f"{path}: module {mod['name']} has no endmodule")
    if not modules:
        raise NetlistError(f"{path}: no module found")
    return modules


def _node(net):
    name, bit = net
    return name if bit is None else f"{name}_{bit}"


def to_spice(mod, cell_pins, path="<netlist>"):
    """Return the X-line subcircuit of one parsed module."""
    for p in mod["ports"]:
        if p in mod["buses"]:
            raise NetlistError(f"{path}: bus port {p} is not supported (ports must be single bits)")
        if p not in mod["dirs"]:
            raise NetlistError(f"{path}: port {p} has no direction")
        if p in SUPPLY_PORTS:
            raise NetlistError(f"{path}: port {p} clashes with a supply port name")
    # Nodes: a bit of a bus becomes NAME_BIT; a clash with another name fails.
    declared = set(mod["ports"]) | set(mod["dirs"])
    for bus, (msb, lsb) in mod["buses"].items():
        for b in range(min(msb, lsb), max(msb, lsb) + 1):
            if f"{bus}_{b}" in declared:
                raise NetlistError(f"{path}: node name {bus}_{b} is both a bus bit and a net")

    # Simple assigns join two nets: union-find, a port name wins as the node's name.
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for lhs, rhs in mod["assigns"]:
        a, b = find(_node(lhs)), find(_node(rhs))
        if a == b:
            continue
        if a in mod["ports"] and b in mod["ports"]:
            raise NetlistError(f"{path}: assign joins two ports, {a} and {b}")
        if b in mod["ports"]:
            a, b = b, a
        parent[b] = a

    lines = []
    used = set()
    for ctype, iname, conns, line in mod["cells"]:
        if ctype not in cell_pins:
            raise NetlistError(f"{path}:{line}: unknown cell {ctype} (not in the kit's SPICE file)")
        pins = cell_pins[ctype]
        for pin in conns:
            if pin not in pins or pin in SUPPLY_NETS:
                raise NetlistError(f"{path}:{line}: {iname}: cell {ctype} has no signal pin {pin}")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", iname)
        if xname in used:
            raise NetlistError(f"{path}:{line}: instance name {xname} is not unique")
        used.add(xname)
        nodes = []
        for pin in pins:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
            elif conns.get(pin) is not None:
                nodes.append(find(_node(conns[pin])))
            elif pin in OUTPUT_PINS:
                nodes.append(f"nc_{xname[1:]}_{pin}")
            else:
                raise NetlistError(f"{path}:{line}: {iname}: input pin {pin} of {ctype} is not connected")
        lines.append(f"{xname} {' '.join(nodes)} {ctype}")
    if not lines:
        raise NetlistError(f"{path}: module {mod['name']} has no cell")
    return lines


def convert(netlist_text, cell_pins, top=None, ports=None, path="<netlist>", source=None):
    """Return the SPICE text of the module `top` (the only module when None)."""
    modules = parse_netlist(netlist_text, path)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path}: {len(modules)} modules; name the top one")
        mod = modules[0]
    else:
        found = [m for m in modules if m["name"] == top]
        if len(found) != 1:
            raise NetlistError(f"{path}: module {top} not found once")
        mod = found[0]
    sub_ports = list(mod["ports"]) + SUPPLY_PORTS
    if ports is not None and list(ports) != sub_ports:
        raise NetlistError(f"{path}: pin order {' '.join(sub_ports)} differs from the expected "
                           f"{' '.join(ports)}")
    body = to_spice(mod, cell_pins, path)
    head = [
        f"* {mod['name']}: sky130_fd_sc_hd cells at transistor level.",
        f"* Generated by scripts/netlist_to_spice.py from {source or path}; do not edit.",
        "* The cells' subcircuits are the kit's sky130_fd_sc_hd.spice, included by the deck.",
        f".subckt {mod['name']} {' '.join(sub_ports)}",
    ]
    return "\n".join(head + body + [f".ends {mod['name']}", ""])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="mapped Verilog from Yosys")
    ap.add_argument("output", help="SPICE file to write")
    ap.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd.spice")
    ap.add_argument("--top", help="module to convert (default: the only one)")
    ap.add_argument("--ports", nargs="+", help="expected subcircuit pin order, supplies included")
    args = ap.parse_args(argv)
    try:
        cell_pins = read_cell_pins(args.cells)
        try:
            with open(args.netlist) as f:
                text = f.read()
        except OSError as e:
            raise NetlistError(f"cannot read the netlist: {e}") from e
        out = convert(text, cell_pins, args.top, args.ports, path=args.netlist)
    except NetlistError as e:
        print(f"netlist_to_spice: error: {e}", file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
