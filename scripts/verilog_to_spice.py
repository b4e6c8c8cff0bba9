#!/usr/bin/env python3
"""Turn Yosys gate-level Verilog of sarcap_ctrl into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

BUSES = {"code": 8, "u": 15, "b": 4}
PORT_ORDER = (["sclk", "rst_n", "en"]
              + [f"code{index}" for index in range(8)]
              + [f"u{index}" for index in range(15)]
              + [f"b{index}" for index in range(4)]
              + ["rx_en", "ready", "vdd", "vss"])


class ConversionError(Exception):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    current = None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConversionError(f"can't read the cell library {path} ({error.strerror})") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            current = None
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
        elif words[0] == "+" and current is not None and line.startswith("+"):
            pins[current] += [word for word in words[1:] if "=" not in word]
        else:
            current = None
    if not pins:
        raise ConversionError(f"{path} holds no .subckt")
    return pins


# Verilog reading

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    """Split module text into ';'-terminated statements, keeping the line of each."""
    line = 1
    start_line = 1
    buffer = []
    for character in text:
        if not buffer and not character.isspace():
            start_line = line
        if character == "\n":
            line += 1
        if character == ";":
            yield start_line, "".join(buffer).strip()
            buffer = []
        else:
            if buffer or not character.isspace():
                buffer.append(character)
    rest = "".join(buffer).strip()
    if rest and rest != "endmodule":
        yield start_line, rest


def net_name(expression, line):
    """A single-bit net reference as a plain name: 'u[3]' or '\\u[3] ' becomes 'u[3]'."""
    expression = expression.strip()
    if expression.startswith("\\"):
        return expression[1:].strip()
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$]*)\s*(\[\s*\d+\s*\])?", expression)
    if not match:
        raise ConversionError(f"line {line}: can't read net '{expression}' "
                              "(constants and concatenations are not expected after hilomap and splitnets)")
    return match.group(1) + (re.sub(r"\s", "", match.group(2)) if match.group(2) else "")


def parse_verilog(path, module):
    try:
        text = strip_comments(Path(path).read_text())
    except OSError as error:
        raise ConversionError(f"can't read {path} ({error.strerror})") from None
    match = re.search(r"\bmodule\s+" + re.escape(module) + r"\b", text)
    if not match:
        raise ConversionError(f"{path} has no module {module}")
    end = text.find("endmodule", match.end())
    if end < 0:
        raise ConversionError(f"{path}: module {module} has no endmodule")
    base_line = text.count("\n", 0, match.start())
    body = text[match.start():end]

    ports = {}
    cells = []
    aliases = []
    for offset, statement in statements(body):
        line = base_line + offset
        words = statement.split(None, 1)
        keyword = words[0]
        if keyword == "module":
            continue
        if keyword in ("input", "output", "inout", "wire"):
            rest = words[1] if len(words) > 1 else ""
            if re.match(r"\s*\[", rest):
                raise ConversionError(f"line {line}: bus declaration '{statement}' (run splitnets -ports)")
            names = [net_name(name, line) for name in rest.split(",")]
            if keyword != "wire":
                for name in names:
                    ports[name] = keyword
            continue
        if keyword == "assign":
            assignment = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not assignment:
                raise ConversionError(f"line {line}: can't parse '{statement}'")
            aliases.append((net_name(assignment.group(1), line), net_name(assignment.group(2), line), line))
            continue
        instance = re.fullmatch(r"(\\?\S+)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)", statement, flags=re.S)
        if not instance:
            raise ConversionError(f"line {line}: can't parse '{statement[:80]}'")
        cell, name, connection_text = instance.groups()
        connections = {}
        pieces = [piece.strip() for piece in connection_text.split(",")] if connection_text.strip() else []
        for piece in pieces:
            pin = re.fullmatch(r"\.\s*(\w+)\s*\((.*)\)", piece, flags=re.S)
            if not pin:
                raise ConversionError(f"line {line}: cell {name.strip()}: can't read connection '{piece}', "
                                      "expected .PIN(net)")
            connections[pin.group(1)] = net_name(pin.group(2), line) if pin.group(2).strip() else None
        cells.append((cell.lstrip("\\"), name.lstrip("\\").strip(), connections, line))
    return ports, cells, aliases


# Net naming

def spice_node(name, ports):
    bus = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", name)
    if bus and bus.group(1) in BUSES and name in ports:
        return f"{bus.group(1)}{bus.group(2)}"
    node = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return node if node[0].isalpha() else "n" + node


def resolve_aliases(ports, aliases):
    """Nets joined by assign statements share one node; a port name wins over an inner one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right, line in aliases:
        first, second = find(left), find(right)
        if first == second:
            continue
        if first in ports and second in ports:
            raise ConversionError(f"line {line}: ports {left} and {right} are joined, "
                                  "which a subcircuit can only do through a buffer")
        if first in ports:
            parent[second] = first
        else:
            parent[first] = second
    return find


def convert(verilog, library, module="sarcap_ctrl"):
    pins_of = read_cell_pins(library)
    ports, cells, aliases = parse_verilog(verilog, module)
    find = resolve_aliases(ports, aliases)

    nodes = {name: spice_node(name, ports) for name in ports}
    expected = [port for port in PORT_ORDER if port not in ("vdd", "vss")]
    found = sorted(nodes.values())
    if sorted(expected) != found:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise ConversionError(f"module ports differ from the agreed ones (missing {missing}, extra {extra})")

    used = {}
    lines = []
    for cell, name, connections, line in cells:
        if cell not in pins_of:
            raise ConversionError(f"line {line}: cell {cell} ({name}) is not in {library}")
        words = [f"x{spice_node(name, {})}"]
        for pin in pins_of[cell]:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
                continue
            if pin not in connections or connections[pin] is None:
                if pin in ("HI", "LO", "Q_N"):
                    words.append(f"{spice_node(name, {})}_{pin.lower()}_open")
                    continue
                raise ConversionError(f"line {line}: pin {pin} of {cell} {name} is not connected")
            net = find(connections[pin])
            node = spice_node(net, ports)
            if node in ("vdd", "vss"):
                raise ConversionError(f"line {line}: net {net} would short to a supply node")
            used[node] = net
            words.append(node)
        unknown = set(connections) - set(pins_of[cell])
        if unknown:
            raise ConversionError(f"line {line}: {cell} has no pin {', '.join(sorted(unknown))}")
        words.append(cell)
        lines.append(" ".join(words))

    clashes = {}
    for node, net in used.items():
        clashes.setdefault(node, set()).add(net)
    for node, nets in clashes.items():
        if len(nets) > 1:
            raise ConversionError(f"nets {', '.join(sorted(nets))} all map to SPICE node {node}")
    return lines


def wrap(words, width=100):
    lines, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--library", default=str(default_library()),
                        help="the kit's sky130_fd_sc_hd.spice, for pin orders")
    parser.add_argument("--module", default="sarcap_ctrl")
    arguments = parser.parse_args(argv)
    try:
        lines = convert(arguments.verilog, arguments.library, arguments.module)
    except ConversionError as error:
        print(f"verilog_to_spice: {arguments.verilog}: {error}", file=sys.stderr)
        return 1
    text = [f"* {arguments.module}, sky130_fd_sc_hd cells from Yosys",
            wrap([".subckt", arguments.module] + PORT_ORDER),
            *lines,
            f".ends {arguments.module}",
            ""]
    Path(arguments.spice).write_text("\n".join(text))
    print(f"verilog_to_spice: {len(lines)} cells written to {arguments.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
