#!/usr/bin/env python3
"""Instance of a SPICE subcircuit"""

import argparse
import re
import sys
from pathlib import Path


class InstanceError(Exception):
    pass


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
            raise InstanceError(f"--net {pair!r} is not PORT=NODE")
        if port in nets:
            raise InstanceError(f"--net names port {port} twice")
        nets[port] = node
    return nets


def node_name(port):
    """Node of a port: a bus bit such as SEQ_SL[3] becomes SEQ_SL3, as in the benches."""
    port = port.replace("\\", "")
    match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
    return match.group(1) + match.group(2) if match else port


def instance_text(subcircuit, nets=None):
    """One instance of the first subcircuit, each port on its node name or on the node that nets gives."""
    nets = dict(nets or {})
    header = []
    for line in subcircuit.splitlines():
        if header and not line.startswith("+"):
            break
        if line.lower().startswith(".subckt") or header:
            header += line.lstrip("+").split()
    if not header:
        raise InstanceError("no .subckt line in the subcircuit file")
    name, ports = header[1], [port for port in header[2:] if "=" not in port]
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise InstanceError(f"the subcircuit has no port {', '.join(unknown)}")
    nodes = [nets.get(port, node_name(port)) for port in ports]
    if len(set(nodes)) != len(nodes):
        raise InstanceError("two ports of the subcircuit would share a node")
    return wrap([f"X{name}"] + nodes + [name]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("subcircuit", help="SPICE or CDL file whose first .subckt is instantiated")
    parser.add_argument("-o", "--output", required=True, help="instance file to write")
    parser.add_argument("--net", action="append", metavar="PORT=NODE",
                        help="put PORT on NODE instead of the node of its own name (repeatable)")
    arguments = parser.parse_args()

    try:
        path = Path(arguments.subcircuit)
        if not path.is_file():
            raise InstanceError(f"{path} is missing")
        text = instance_text(path.read_text(), read_nets(arguments.net))
    except InstanceError as error:
        print(f"subcircuit_instance: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.output).write_text(text)
    print(f"subcircuit_instance: wrote {arguments.output}")


if __name__ == "__main__":
    main()
