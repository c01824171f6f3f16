"""Kit cells as Yosys blackboxes, and a check of the sequencer's SPICE netlist against its routed Verilog and the kit."""

import argparse
import collections
import re
import sys

TOP = "pamquad_seq"
PORTS = ("clk", "en", "en_bias", "en_dbl", "en_pa", "ready", "rst_n", "VDD", "VSS")  # as benches/pdown.sp wires them
UNCONNECTED = "(unconnected)"
SPICE_ESCAPED = "$\\[]()<>="  # characters that Yosys write_spice turns into _


class NetlistError(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}") from None


def spice_lines(text):
    """Logical lines of a SPICE text, comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a SPICE text begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def kit_cells(text):
    """{cell: [port, ...]} of every .subckt in the kit's SPICE, in its own port order."""
    cells = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError("the kit's SPICE holds no .subckt")
    return cells


def stubs(cells):
    modules = []
    for name, ports in cells.items():
        modules.append(f"(* blackbox *)\nmodule {name} ({', '.join(ports)});\n  inout {', '.join(ports)};\nendmodule\n")
    return "\n".join(modules)


# SPICE SIDE

def spice_netlist(text):
    """(ports, [(cell, nodes)]) of the one .subckt in Yosys' output."""
    found, ports, instances = None, None, []
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found is not None:
                raise NetlistError(f"the netlist holds more than one .subckt: {words[1]}")
            found, ports = words[1], words[2:]
        elif head == ".ends":
            if found is None:
                raise NetlistError("an .ends without its .subckt")
        elif head.startswith("x"):
            if found is None:
                raise NetlistError(f"an instance outside the .subckt: {line}")
            instances.append((words[-1], words[1:-1]))
        else:
            raise NetlistError(f"unexpected line in the netlist: {line}")
    if found != TOP:
        raise NetlistError(f"the netlist's subcircuit is {found}, not {TOP}")
    return ports, instances


# VERILOG SIDE

def spice_name(name):
    name = name.strip()
    name = name[1:] if name.startswith("\\") else name
    return "".join("_" if char in SPICE_ESCAPED else char for char in name)


def verilog_instances(text):
    """[(cell, {pin: net})] of the cell instances of a flat structural Verilog module."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    instances = []
    for cell, _name, connections in re.findall(r"(?m)^\s*(sg13g2_\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", body, re.S):
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            pins[pin] = spice_name(net) if net else UNCONNECTED
        instances.append((cell, pins))
    if not instances:
        raise NetlistError("the Verilog netlist holds no sg13g2 instance")
    return instances


# CHECK

def check(spice_text, verilog_text, cells):
    """Compare every instance, net by net in the kit's port order. Returns the instances by cell."""
    ports, spice = spice_netlist(spice_text)
    if tuple(ports) != PORTS:
        raise NetlistError(f"{TOP} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    written = collections.Counter()
    for cell, nodes in spice:
        if cell not in cells:
            raise NetlistError(f"the netlist uses {cell}, which the kit's SPICE does not define")
        if len(nodes) != len(cells[cell]):
            raise NetlistError(f"an instance of {cell} has {len(nodes)} nodes for the kit's {len(cells[cell])} ports")
        written[(cell, tuple(UNCONNECTED if node.startswith("_NC") else node for node in nodes))] += 1

    expected = collections.Counter()
    for cell, pins in verilog_instances(verilog_text):
        if cell not in cells:
            raise NetlistError(f"the Verilog uses {cell}, which the kit's SPICE does not define")
        if unknown := set(pins) - set(cells[cell]):
            raise NetlistError(f"an instance of {cell} connects {', '.join(sorted(unknown))}, which the kit's cell lacks")
        expected[(cell, tuple(pins.get(port, UNCONNECTED) for port in cells[cell]))] += 1

    if written != expected:
        missing, extra = expected - written, written - expected
        sample = next(iter(missing or extra))
        raise NetlistError(f"{sum(missing.values())} instances of the Verilog differ from {sum(extra.values())} in the SPICE, "
                           f"for example {sample[0]} {' '.join(sample[1])}")
    return collections.Counter(cell for cell, _ in spice)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("stubs", help="write the kit cells as Yosys blackboxes")
    make.add_argument("kit_spice")
    make.add_argument("output")
    compare = commands.add_parser("check", help="check the SPICE netlist against the Verilog and the kit")
    compare.add_argument("spice")
    compare.add_argument("verilog")
    compare.add_argument("kit_spice")
    args = parser.parse_args(argv)
    try:
        cells = kit_cells(read(args.kit_spice))
        if args.command == "stubs":
            with open(args.output, "w") as stream:
                stream.write(stubs(cells))
        else:
            used = check(read(args.spice), read(args.verilog), cells)
            print(f"{args.spice}: {sum(used.values())} instances of {len(used)} kit cells, each matches the Verilog "
                  "in the kit's port order", file=sys.stderr)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
