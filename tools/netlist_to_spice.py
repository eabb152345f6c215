#!/usr/bin/env python3
"""Routed netlist to SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VPWR", "VSS": "VSS"}
TOKEN = re.compile(r"\s*(?:(\\\S+)|(\d+'[bB][01])|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|(.))", re.S)
CONSTANTS = {"0": "VSS", "1": "VPWR"}


class NetlistError(Exception):
    pass


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def read_cell_pins(text):
    """Pin order of each .subckt in a SPICE library."""
    pins = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def read_cell_outputs(text):
    """Output pins of each module in the kit's Verilog models."""
    outputs = {}
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    for match in re.finditer(r"\bmodule\s+(\w+)\b(.*?)\bendmodule\b", text, re.S):
        names = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", match.group(2)):
            body = re.sub(r"\b(reg|wire|logic)\b|\[[^\]]*\]", " ", declaration.group(1))
            names.update(name.strip() for name in body.split(",") if name.strip())
        outputs[match.group(1)] = names
    if not outputs:
        raise NetlistError("no module found in the cell models")
    return outputs


def tokenize(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        position = match.end()
        escaped, constant, name, number, other = match.groups()
        if escaped:
            tokens.append(("name", escaped[1:]))
        elif constant:
            tokens.append(("constant", constant[-1]))
        elif name:
            tokens.append(("name", name))
        elif number:
            tokens.append(("number", number))
        elif other and not other.isspace():
            tokens.append(("symbol", other))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("end", "")
        return self.tokens[self.position]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("netlist ends early")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            wanted = value if value is not None else kind
            raise NetlistError(f"expected {wanted!r}, found {token[1]!r} (token {self.position})")
        self.position += 1
        return token[1]

    def at(self, value):
        return self.peek()[0] == "symbol" and self.peek()[1] == value

    def bus_range(self):
        if not self.at("["):
            return None
        self.take("symbol", "[")
        high = int(self.take("number"))
        self.take("symbol", ":")
        low = int(self.take("number"))
        self.take("symbol", "]")
        return (high, low)

    def names(self):
        names = [self.take("name")]
        while self.at(","):
            self.take("symbol", ",")
            names.append(self.take("name"))
        self.take("symbol", ";")
        return names

    def reference(self):
        if self.peek()[0] == "constant":
            return ("constant", self.take("constant"))
        name = self.take("name")
        if self.at("["):
            self.take("symbol", "[")
            index = int(self.take("number"))
            self.take("symbol", "]")
            return ("bit", name, index)
        return ("net", name)


def parse_netlist(text):
    """The one flat module of a structural netlist."""
    parser = Parser(tokenize(text))
    module = {"ports": [], "buses": {}, "directions": {}, "wires": set(),
              "instances": [], "assigns": []}

    # read the header
    parser.take("name", "module")
    module["name"] = parser.take("name")
    parser.take("symbol", "(")
    if not parser.at(")"):
        module["ports"].append(parser.take("name"))
        while parser.at(","):
            parser.take("symbol", ",")
            module["ports"].append(parser.take("name"))
    parser.take("symbol", ")")
    parser.take("symbol", ";")

    # read the statements
    while True:
        kind, word = parser.peek()
        if kind == "end":
            raise NetlistError("netlist ends early, with no endmodule")
        if kind != "name":
            raise NetlistError(f"unexpected {word!r} (token {parser.position})")
        if word == "endmodule":
            parser.take()
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            width = parser.bus_range()
            for name in parser.names():
                if width:
                    module["buses"][name] = width
                if word == "wire":
                    module["wires"].add(name)
                else:
                    module["directions"][name] = word
        elif word == "assign":
            parser.take()
            left = parser.reference()
            parser.take("symbol", "=")
            right = parser.reference()
            parser.take("symbol", ";")
            module["assigns"].append((left, right))
        else:
            cell = parser.take("name")
            instance = parser.take("name")
            connections = {}
            parser.take("symbol", "(")
            while not parser.at(")"):
                parser.take("symbol", ".")
                pin = parser.take("name")
                if pin in connections:
                    raise NetlistError(f"{instance}: pin {pin} connected twice")
                parser.take("symbol", "(")
                connections[pin] = None if parser.at(")") else parser.reference()
                parser.take("symbol", ")")
                if not parser.at(")"):
                    parser.take("symbol", ",")
            parser.take("symbol", ")")
            parser.take("symbol", ";")
            module["instances"].append((cell, instance, connections))
    if parser.peek()[0] != "end":
        raise NetlistError("text after endmodule: only one flat module is read")

    # check the ports
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
    return module


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


class Nets:
    """Nets of the module, merged by assign, under SPICE names."""

    def __init__(self, module):
        self.module = module
        self.parent = {}
        self.ports = set()
        for port in module["ports"]:
            for bit in self.bits(port):
                self.ports.add(bit)
        for left, right in module["assigns"]:
            self.merge(self.key(left), self.key(right))

    def bits(self, name):
        if name in self.module["buses"]:
            high, low = self.module["buses"][name]
            return [f"{name}[{index}]" for index in range(min(high, low), max(high, low) + 1)]
        return [name]

    def key(self, reference):
        if reference[0] == "constant":
            return "1'b" + reference[1]
        if reference[0] == "bit":
            name, index = reference[1], reference[2]
            if name not in self.module["buses"]:
                raise NetlistError(f"{name}[{index}] selects a bit of a net that is not a bus")
            high, low = self.module["buses"][name]
            if not min(high, low) <= index <= max(high, low):
                raise NetlistError(f"{name}[{index}] lies outside the bus")
            return f"{name}[{index}]"
        name = reference[1]
        if name in self.module["buses"]:
            raise NetlistError(f"bus {name} connected as one net")
        if name not in self.module["wires"] and name not in self.module["directions"]:
            raise NetlistError(f"net {name} is not declared")
        return name

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def merge(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        constant = [key for key in (first, second) if key.startswith("1'b")]
        port = [key for key in (first, second) if key in self.ports]
        if len(port) == 2 or (port and constant) or len(constant) == 2:
            raise NetlistError(f"assign joins {first} and {second}, which need a device between them")
        keep = (port or constant or [first])[0]
        other = second if keep == first else first
        self.parent[other] = keep

    def spice(self, key):
        key = self.find(key)
        if key.startswith("1'b"):
            return CONSTANTS[key[-1]]
        match = re.fullmatch(r"(.*)\[(\d+)\]", key)
        if match and match.group(1) in self.module["buses"]:
            return spice_name(match.group(1)) + match.group(2)
        return spice_name(key)


def convert(netlist_text, cell_pins, cell_outputs, source="netlist"):
    """SPICE subcircuit text of a routed netlist."""
    module = parse_netlist(netlist_text)
    nets = Nets(module)
    owners = {}

    def claim(spice, key):
        if spice.upper() in ("VPWR", "VSS", "VDD", "0") and key not in ("1'b0", "1'b1"):
            raise NetlistError(f"net {key} would take the supply name {spice}")
        if owners.setdefault(spice, key) != key:
            raise NetlistError(f"nets {owners[spice]} and {key} both become {spice}")
        return spice

    # list the ports
    ports = []
    for port in module["ports"]:
        for bit in nets.bits(port):
            ports.append(claim(nets.spice(bit), nets.find(bit)))
    ports += ["VPWR", "VSS"]

    # write one line per cell
    lines = []
    names = set()
    for cell, instance, connections in module["instances"]:
        if cell not in cell_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the cell library")
        pins = cell_pins[cell]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            reference = connections.get(pin)
            if reference is None:
                if pin not in cell_outputs.get(cell, set()):
                    raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
                nodes.append(claim(spice_name(f"open_{instance}_{pin}"), f"{instance}.{pin}"))
                continue
            key = nets.key(reference)
            nodes.append(claim(nets.spice(key), nets.find(key)))
        element = "X" + spice_name(instance)
        if element in names:
            raise NetlistError(f"instances {instance} and another both become {element}")
        names.add(element)
        lines.append(wrap([element] + nodes + [cell]))
    if not lines:
        raise NetlistError("the netlist has no cells")

    header = [f"* {module['name']}, from {source}",
              "",
              wrap([".subckt", module["name"]] + ports)]
    return "\n".join(header + lines + [f".ends {module['name']}", ""])


def wrap(fields, width=100):
    lines = [fields[0]]
    for field in fields[1:]:
        if len(lines[-1]) + 1 + len(field) > width:
            lines.append("+ " + field)
        else:
            lines[-1] += " " + field
    return "\n".join(lines)


def read_nets(pairs):
    """{port: node} from PORT=NODE arguments."""
    nets = {}
    for pair in pairs or []:
        port, equals, node = pair.partition("=")
        if not equals or not port or not node or "=" in node:
            raise NetlistError(f"--net {pair!r} is not PORT=NODE")
        if port in nets:
            raise NetlistError(f"--net names port {port} twice")
        nets[port] = node
    return nets


def instance_text(subcircuit, nets=None):
    """One instance of the subcircuit, each port on the node of its own name or the one `nets` gives."""
    nets = dict(nets or {})
    header = []
    for line in subcircuit.splitlines():
        if header and not line.startswith("+"):
            break
        if line.lower().startswith(".subckt") or header:
            header += line.lstrip("+").split()
    if not header:
        raise NetlistError("no .subckt line in the converted netlist")
    name, ports = header[1], header[2:]
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise NetlistError(f"the subcircuit has no port {', '.join(unknown)}")
    return wrap([f"X{name}"] + [nets.get(port, port) for port in ports] + [name]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="routed Verilog netlist (6_final.v)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="cell SPICE library (default: the kit's)")
    parser.add_argument("--models", help="cell Verilog models (default: the kit's)")
    parser.add_argument("--instance", help="also write an instance of the subcircuit whose nodes are its port names")
    parser.add_argument("--net", action="append", metavar="PORT=NODE",
                        help="in the instance, put PORT on NODE instead (repeatable)")
    arguments = parser.parse_args()

    try:
        cells = Path(arguments.cells) if arguments.cells else kit_folder() / "spice" / "sg13g2_stdcell.spice"
        models = Path(arguments.models) if arguments.models else kit_folder() / "verilog" / "sg13g2_stdcell.v"
        for path in (Path(arguments.netlist), cells, models):
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
        text = convert(Path(arguments.netlist).read_text(), read_cell_pins(cells.read_text()),
                       read_cell_outputs(models.read_text()), Path(arguments.netlist).name)
        instance = instance_text(text, read_nets(arguments.net)) if arguments.instance else None
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.output).write_text(text)
    if instance is not None:
        Path(arguments.instance).write_text(instance)
        print(f"netlist_to_spice: instance written to {arguments.instance}")
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"netlist_to_spice: {count} cells written to {arguments.output}")


if __name__ == "__main__":
    main()
