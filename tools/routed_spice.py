#!/usr/bin/env python3
# ==============================================================================
# routed_spice.py : routed gate netlist to transistor-level subcircuit
# ==============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
DEVICE_PREFIXES = "XMDRCQ"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
  | (?P<other>.)
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ==============================================================================
# Kit cells
# ==============================================================================

@dataclass
class Cell:
    name: str
    pins: list
    devices: int = 0
    driven: set = field(default_factory=set)


def read_library(path):
    """Subcircuits of a SPICE library: pin order, device count, non-gate pins."""
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cell = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = Cell(words[1], [word for word in words[2:] if "=" not in word])
            cells[cell.name] = cell
        elif keyword == ".ends":
            cell = None
        elif cell is not None and words[0][0].upper() in DEVICE_PREFIXES:
            cell.devices += 1
            plain = [word for word in words[1:] if "=" not in word]
            terminals = plain[:-1]
            if len(terminals) == 4:
                # A MOS: a pin seen only on gates is an input.
                del terminals[1]
            cell.driven.update(terminals)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# ==============================================================================
# Verilog
# ==============================================================================

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        tokens.append((kind, value[1:] if kind == "escaped" else value))
    return tokens


@dataclass
class Module:
    name: str
    ports: list
    widths: dict
    instances: list
    aliases: list


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            raise NetlistError("netlist ends inside a statement")
        return self.tokens[self.position][1]

    def take(self, expected=None):
        value = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.position += 1
        return value

    def identifier(self):
        kind, value = self.tokens[self.position] if self.position < len(self.tokens) else (None, None)
        if kind not in ("name", "escaped"):
            raise NetlistError(f"expected a name, found {value!r}")
        self.position += 1
        return value

    def number(self):
        value = self.take()
        if not value.isdigit():
            raise NetlistError(f"expected a number, found {value!r}")
        return int(value)

    def net(self):
        """A net reference: name or name[bit], as (name, bit or None)."""
        name = self.identifier()
        if self.peek() == "[":
            self.take("[")
            bit = self.number()
            self.take("]")
            return name, bit
        return name, None

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def module(self):
        self.take("module")
        name = self.identifier()
        ports = []
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                ports.append(self.identifier())
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        widths, instances, aliases = {}, [], []
        directions = {}
        while self.peek() != "endmodule":
            keyword = self.peek()
            if keyword in ("input", "output", "inout", "wire"):
                self.take()
                bits = self.range()
                while True:
                    net = self.identifier()
                    widths[net] = bits
                    if keyword != "wire":
                        directions[net] = keyword
                    if self.peek() != ",":
                        break
                    self.take(",")
                self.take(";")
            elif keyword == "assign":
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                aliases.append((left, right))
            else:
                instances.append(self.instance())
        self.take("endmodule")

        missing = [port for port in ports if port not in directions]
        if missing:
            raise NetlistError(f"ports without a direction: {', '.join(missing)}")
        return Module(name, ports, widths, instances, aliases)

    def instance(self):
        cell = self.identifier()
        name = self.identifier()
        pins = {}
        self.take("(")
        while self.peek() != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            pins[pin] = None if self.peek() == ")" else self.net()
            self.take(")")
            if self.peek() == ",":
                self.take(",")
            elif self.peek() != ")":
                raise NetlistError(f"instance {name}: expected ',' or ')', found {self.peek()!r}")
        self.take(")")
        self.take(";")
        return cell, name, pins


def read_verilog(path):
    parser = Parser(tokenize(Path(path).read_text()))
    module = parser.module()
    if parser.position != len(parser.tokens):
        raise NetlistError("text after endmodule (one module a netlist)")
    return module


# ==============================================================================
# Subcircuit
# ==============================================================================

def node_name(net):
    name, bit = net
    text = name if bit is None else f"{name}{bit}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_nodes(module, order=None):
    if order:
        if sorted(order) != sorted(module.ports):
            raise NetlistError(f"port order {' '.join(order)} does not match the ports {' '.join(module.ports)}")
    nodes = []
    for port in order or module.ports:
        bits = module.widths[port]
        if bits is None:
            nodes.append((port, None))
        else:
            high, low = bits
            nodes.extend((port, bit) for bit in range(min(high, low), max(high, low) + 1))
    return nodes


def subcircuit(module, cells, name, supply, ground, origin, order=None):
    # Nets joined by assign take one node, a port's where there is one.
    ports = port_nodes(module, order)
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        a, b = root(left), root(right)
        if a != b:
            parent[b if a in ports else a] = a if a in ports else b
    if len({root(port) for port in ports}) != len(ports):
        raise NetlistError("two ports are joined by assign")

    seen = {}

    def node(net):
        name, bit = net
        if name not in module.widths:
            raise NetlistError(f"net {name} is not declared")
        if (bit is None) != (module.widths[name] is None):
            raise NetlistError(f"net {name} is used {'without' if bit is None else 'with'} a bit index")
        text = node_name(root(net))
        if seen.setdefault(text, root(net)) != root(net):
            raise NetlistError(f"nets {seen[text]} and {root(net)} both map to node {text}")
        if text in (supply, ground):
            raise NetlistError(f"net {text} clashes with a supply name")
        return text

    header = [node(port) for port in ports] + [supply, ground]
    lines = [f"* {origin}", "", f".subckt {name} {' '.join(header)}"]

    kept = skipped = 0
    instance_names = set()
    for cell_name, instance, pins in module.instances:
        cell = cells.get(cell_name)
        if cell is None:
            raise NetlistError(f"instance {instance}: cell {cell_name} is not in the library")
        unknown = set(pins) - set(cell.pins)
        if unknown:
            raise NetlistError(f"instance {instance}: {cell_name} has no pin {', '.join(sorted(unknown))}")
        if not cell.devices:
            skipped += 1
            continue

        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label in instance_names:
            raise NetlistError(f"instance {instance} maps to {label} twice")
        instance_names.add(label)

        terminals = []
        for pin in cell.pins:
            if pin in SUPPLY_PINS:
                if pins.get(pin) is not None:
                    raise NetlistError(f"instance {instance}: {pin} is wired in the netlist")
                terminals.append(supply if SUPPLY_PINS[pin] == "supply" else ground)
            elif pins.get(pin) is not None:
                terminals.append(node(pins[pin]))
            elif pin in cell.driven:
                terminals.append(f"open_{label[1:]}_{pin}")
            else:
                raise NetlistError(f"instance {instance}: input {pin} of {cell_name} is left open")
        lines.append(f"{label} {' '.join(terminals)} {cell_name}")
        kept += 1

    if not kept:
        raise NetlistError("no cell with devices in the netlist")
    lines += [".ends", ""]
    return "\n".join(lines), kept, skipped


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed gate netlist as a transistor-level subcircuit of kit cells.")
    parser.add_argument("netlist", help="structural Verilog of one module, physical cells included")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--library", help="kit cell SPICE library (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--name", help="subcircuit name (default: MODULE_routed)")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit (default: the module's)")
    parser.add_argument("--supply", default="vdd_logic")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--origin", default="Generated by tools/routed_spice.py. Do not edit.",
                        help="text of the first comment line")
    args = parser.parse_args(argv)

    library = args.library
    if library is None:
        if "PDK_ROOT" not in os.environ:
            print("routed_spice: PDK_ROOT is not set and no --library was given", file=sys.stderr)
            return 1
        library = Path(os.environ["PDK_ROOT"]) / KIT_SPICE

    try:
        cells = read_library(library)
        module = read_verilog(args.netlist)
        text, kept, skipped = subcircuit(module, cells, args.name or f"{module.name}_routed",
                                         args.supply, args.ground, args.origin, args.ports)
    except (OSError, NetlistError) as error:
        print(f"routed_spice: {args.netlist}: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text(text)
    print(f"routed_spice: {kept} cells with devices written, {skipped} without devices left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
