#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

# subcircuit ports in order, each with the Verilog bit it carries
PORTS = {
    "pfb_sequencer": (
        [("PHI1", "phi1"), ("PHI2", "phi2"), ("RST_N", "rst_n"), ("TEST_EN", "test_en")]
        + [(f"TEST_SEL{i}", f"test_sel[{i}]") for i in range(4)]
        + [(f"S{i}", f"s_en[{i}]") for i in range(13)]
        + [("R", "r_en"), ("P1", "p1"), ("RO", "ro_en"), ("P2", "p2_en"),
           ("F1", "f1_en"), ("F2", "f2_en"), ("VALID", "valid")]
    ),
}
SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"sg13g2_tiehi": "VDD", "sg13g2_tielo": "VSS"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


class ConversionError(Exception):
    pass


# KIT FILES
def read_cell_ports(path):
    ports = {}
    lines = Path(path).read_text().splitlines()
    for i, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            words += lines[j][1:].split()
            j += 1
        ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def read_pin_directions(path):
    directions = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell, pin = match.group(1), None
            directions[cell] = {}
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match and cell:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell and pin:
            directions[cell][pin] = match.group(1)
    return directions


# VERILOG NETLIST
def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def bit_names(declaration):
    match = re.match(r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", declaration.strip())
    msb, lsb, names = match.groups()
    result = []
    for name in names.split(","):
        name = name.strip()
        if not name:
            continue
        if msb is None:
            result.append(name)
        else:
            step = 1 if int(lsb) <= int(msb) else -1
            result += [f"{name}[{i}]" for i in range(int(lsb), int(msb) + step, step)]
    return result


def net_name(expression):
    expression = expression.strip()
    if re.fullmatch(r"1'[bh]0", expression):
        return "VSS"
    if re.fullmatch(r"1'[bh]1", expression):
        return "VDD"
    if expression.startswith("\\"):
        return expression[1:].strip()
    if re.fullmatch(r"[A-Za-z_][\w$]*(\s*\[\s*\d+\s*\])?", expression):
        return re.sub(r"\s+", "", expression)
    raise ConversionError(f"cannot read the net expression '{expression}'")


def read_netlist(path, top):
    text = strip_comments(Path(path).read_text())
    match = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise ConversionError(f"module {top} not found in {path}")
    body = match.group(1)
    statements = [s.strip() for s in body.split(";")][1:]

    directions = {}
    assigns = []
    instances = []
    for statement in statements:
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            for bit in bit_names(statement[len(keyword):]):
                directions[bit] = keyword
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            left, right = statement[len("assign"):].split("=", 1)
            assigns.append((net_name(left), net_name(right)))
        else:
            match = re.fullmatch(r"(\\?\S+)\s+(\\?\S+)\s*\((.*)\)", statement, re.DOTALL)
            if not match:
                raise ConversionError(f"cannot read the statement '{statement[:80]}'")
            cell, name, connections = match.groups()
            pins = {}
            for pin, expression in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
                pins[pin] = net_name(expression) if expression.strip() else None
            instances.append((cell.lstrip("\\"), name.lstrip("\\"), pins))
    return directions, assigns, instances


# NET ALIASES
class Nets:
    """Union of nets joined by assigns and tie cells, named after a port or supply."""

    def __init__(self, fixed):
        self.parent = {}
        self.fixed = set(fixed)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.fixed and second in self.fixed:
            raise ConversionError(f"nets {first} and {second} would be shorted")
        if second in self.fixed:
            first, second = second, first
        self.parent[second] = first


def spice_net(net, port_names):
    if net in port_names or net in SUPPLIES:
        return port_names.get(net, net)
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
    return f"n_{name}"


def convert(netlist, top, cell_ports, pin_directions):
    if top not in PORTS:
        raise ConversionError(f"no port table for module {top}")
    port_names = {bit: spice for spice, bit in PORTS[top]}
    directions, assigns, instances = read_netlist(netlist, top)

    missing = set(port_names) - set(directions)
    extra = set(directions) - set(port_names)
    if missing or extra:
        raise ConversionError(
            f"module ports differ from the table: missing {sorted(missing)}, extra {sorted(extra)}")

    nets = Nets(list(port_names) + list(SUPPLIES))
    for left, right in assigns:
        nets.join(left, right)
    for cell, name, pins in instances:
        if cell in TIE_CELLS:
            outputs = [net for net in pins.values() if net]
            if len(outputs) != 1:
                raise ConversionError(f"tie cell {name} has {len(outputs)} connections")
            nets.join(TIE_CELLS[cell], outputs[0])

    lines = [f"* {top} in kit standard cells, from {netlist}",
             f".subckt {top} " + " ".join(spice for spice, _ in PORTS[top]) + " VDD VSS"]
    used = set()
    count = 0
    for cell, name, pins in instances:
        if cell in TIE_CELLS:
            continue
        if cell not in cell_ports:
            raise ConversionError(f"cell {cell} of instance {name} is not in the kit SPICE library")
        order = cell_ports[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise ConversionError(f"pins {sorted(unknown)} of {cell} ({name}) are not in its subcircuit")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance.lower() in used:
            raise ConversionError(f"instance name {instance} is used twice")
        used.add(instance.lower())

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            net = pins.get(pin)
            if net is None:
                if pin_directions.get(cell, {}).get(pin) != "output":
                    raise ConversionError(f"input pin {pin} of {cell} ({name}) is not connected")
                nodes.append(f"{instance}_{pin}_open")
                continue
            nodes.append(spice_net(nets.find(net), port_names))
        lines.append(f"{instance} " + " ".join(nodes) + f" {cell}")
        count += 1
    lines.append(".ends")

    spice_names = {}
    for net in list(nets.parent) + [n for _, _, p in instances for n in p.values() if n]:
        root = nets.find(net)
        name = spice_net(root, port_names).lower()
        if spice_names.setdefault(name, root) != root:
            raise ConversionError(f"nets {root} and {spice_names[name]} both become {name}")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description="Write a synthesized netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="pfb_sequencer")
    parser.add_argument("--cells", help="kit standard-cell SPICE library")
    parser.add_argument("--liberty", help="kit Liberty file, for pin directions")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if (args.cells is None or args.liberty is None) and not pdk:
        sys.exit("error: PDK_ROOT is not set")
    cells = args.cells or f"{pdk}/{KIT_CELLS}/spice/sg13g2_stdcell.spice"
    liberty = args.liberty or f"{pdk}/{KIT_CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

    try:
        text, count = convert(args.netlist, args.top, read_cell_ports(cells), read_pin_directions(liberty))
    except (ConversionError, OSError) as error:
        sys.exit(f"error: {error}")
    Path(args.output).write_text(text)
    print(f"{args.output}: {count} cells")


if __name__ == "__main__":
    main()
