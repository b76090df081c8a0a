#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""
import argparse
import json
import re
import sys
from pathlib import Path

POWER = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}

# The kit's cell netlists give each transistor its W and L only, so their diffusions have no junction.
# Each used cell is written again under a local name with estimated junction areas: a source or drain
# reaches DIFF_UM beyond the gate, as in the project's schematics (contact, its spacing to poly and its
# enclosure). Without them a flop's inner nodes hold well under 1 fF and float between the rails.
DIFF_UM = 0.29
LOCAL_PREFIX = "ja_"
FET = re.compile(r"\bsky130_fd_pr__\w*fet\w*")
WIDTH = re.compile(r"\bw=([0-9.eE+-]+)(u?)(?=\s|$)", re.I)


def kit_ports(spice_text):
    """Map each kit subcircuit to its port order, continuation lines included."""
    ports = {}
    lines = spice_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        pins = words[2:]
        follow = index + 1
        while follow < len(lines) and lines[follow].startswith("+"):
            pins += lines[follow][1:].split()
            follow += 1
        ports[words[1]] = [pin for pin in pins if "=" not in pin]
    return ports


def kit_bodies(spice_text):
    """Each kit subcircuit's header (continuations joined) and body lines."""
    bodies, name, lines = {}, None, spice_text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            header = lines[index]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                header += " " + lines[index][1:].strip()
            name = words[1]
            bodies[name] = (header.split(), [])
        elif words and words[0].lower() == ".ends":
            name = None
        elif name and words and not words[0].startswith("*"):
            bodies[name][1].append(lines[index])
        index += 1
    return bodies


def with_junctions(line):
    """A kit transistor line with estimated junction areas and perimeters in the kit's units (um)."""
    if not FET.search(line):
        return line
    if re.search(r"\b(ad|as|pd|ps)=", line, re.I):
        raise ValueError(f"kit transistor already has junction areas: {line}")
    found = WIDTH.search(line)
    if not found:
        raise ValueError(f"kit transistor without a width: {line}")
    width = float(found.group(1)) * (1e-6 if found.group(2) else 1.0)
    if not 0.1 <= width <= 100:
        raise ValueError(f"kit transistor width {width} um is out of range: {line}")
    area, perimeter = width * DIFF_UM, 2 * (width + DIFF_UM)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def write_local_cells(kinds, bodies, out):
    """The used kit cells under local names, their transistors with estimated junction areas."""
    for kind in sorted(kinds):
        header, body = bodies[kind]
        out.write(f".subckt {LOCAL_PREFIX}{kind} {' '.join(header[2:])}\n")
        for line in body:
            out.write(with_junctions(line) + "\n")
        out.write(f".ends {LOCAL_PREFIX}{kind}\n")


def net_names(module):
    """Name each bit after its port, else its public wire, else its number.

    SPICE node names ignore case, so a wire whose name differs from a port's or another wire's
    only in case (port DONE, register done) gets its bit number appended; otherwise the two nets
    would be one node.
    """
    names = {}
    taken = {"vdd": None, "vss": None, "0": None}

    def claim(bit, name):
        if name.lower() in taken and taken[name.lower()] != bit:
            name = f"{name}_n{bit}"
            if name.lower() in taken:
                raise ValueError(f"no unique node name for bit {bit} ({name})")
        taken[name.lower()] = bit
        names[bit] = name
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise ValueError(f"port {name} bit {index} is the constant {bit}; tie it with a cell")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net; buffer it")
            port_name = spice_bus(name, index, len(port["bits"]))
            if port_name.lower() in taken:
                raise ValueError(f"port {port_name} clashes with another port or a supply in SPICE")
            claim(bit, port_name)
    for hidden in (0, 1):
        for name, net in module["netnames"].items():
            if net.get("hide_name", 0) != hidden:
                continue
            for index, bit in enumerate(net["bits"]):
                if not isinstance(bit, str) and bit not in names:
                    claim(bit, spice_bus(name, index, len(net["bits"])))
    return names


def net_name(names, bit):
    if isinstance(bit, str):
        raise ValueError(f"constant bit {bit!r} on a cell pin; map constants to tie cells")
    # Unnamed bits are n<number>; a named wire that could clash takes a suffix in net_names
    return names.get(bit, f"n{bit}")


def spice_bus(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
    # A node name that starts with a digit can read as a number, so give it a letter first
    if not name or name[0].isdigit():
        name = f"n_{name}"
    return f"{name}{index}" if width > 1 else name


def write(module_name, module, ports, out, bodies=None):
    port_names = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        port_names += [spice_bus(name, i, width) for i in range(width)]
    out.write(f"* Generated by scripts/spice_netlist.py from the synthesised {module_name}; do not edit\n")
    if bodies is not None:
        out.write(f"* Kit cells as {LOCAL_PREFIX}<cell>: the kit's transistors with estimated junction areas\n")
        write_local_cells({cell["type"] for cell in module["cells"].values() if cell["type"] in ports}, bodies, out)
    prefix = LOCAL_PREFIX if bodies is not None else ""
    out.write(f".subckt {module_name} {' '.join(port_names)} VDD VSS\n")

    names = net_names(module)
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {kind} is not in the kit's SPICE")
        nets = []
        for pin in ports[kind]:
            if pin in POWER:
                nets.append(POWER[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {kind} is {len(bits)} bits wide")
                nets.append(net_name(names, bits[0]))
            else:
                raise ValueError(f"pin {pin} of {kind} ({name}) is not connected")
        out.write(f"x{count} {' '.join(nets)} {prefix}{kind}\n")
    out.write(f".ends {module_name}\n")


def command_line(description):
    """The arguments that every netlist writer of the controller takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("kit_spice")
    parser.add_argument("-o", "--output", required=True)
    return parser


def read_design(args):
    """The top module of the Yosys JSON netlist, and the kit's SPICE text."""
    print(f"reading {args.json} and {args.kit_spice}")
    design = json.loads(Path(args.json).read_text())
    if args.top not in design.get("modules", {}):
        sys.exit(f"module {args.top} is not in {args.json}")
    return design["modules"][args.top], Path(args.kit_spice).read_text()


def main(argv=None):
    parser = command_line(__doc__)
    parser.add_argument("--junctions", action="store_true",
                        help="write the used kit cells under local names with estimated junction areas")
    args = parser.parse_args(argv)

    module, kit_text = read_design(args)
    ports = kit_ports(kit_text)
    if not ports:
        sys.exit(f"no subcircuit found in {args.kit_spice}")
    with open(args.output, "w") as out:
        write(args.top, module, ports, out, kit_bodies(kit_text) if args.junctions else None)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
