import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.model import mim_ratio, spice_number  # noqa: E402

# METAL CONNECTIVITY
# Metal only. Cont is used to find the Metal1 over a tap or a gate, never to join two pieces of metal,
# so diffusion, poly and the substrate join nothing.
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0), "MIM": (36, 0)}
CUTS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3"),
        "Via3": ((49, 0), "Metal3", "Metal4"), "Via4": ((66, 0), "Metal4", "Metal5"),
        "TopVia1": ((125, 0), "Metal5", "TopMetal1"), "Vmim": ((129, 0), "MIM", "TopMetal1"),
        "TopVia2": ((133, 0), "TopMetal1", "TopMetal2")}
PIN_TEXT = 25
FRONT = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}

# ROW WEIGHTS
# cap_cmim at the typical corner, 25.006 fF for 4.03 um, as the window model counts it
UNIT_FF = 1.5 * 4.03 ** 2 + 0.04 * 4 * 4.03
LINES = re.compile(r"VSS|P1|P2|G[PN]\d+")
INPUTS = ("VINP", "VINN")
BUSES = re.compile(r"[AB][PN]")


class LayoutError(ValueError):
    """An input can't be judged: missing, unreadable, or not what it should be."""


class MetalNets:
    """Flat metal connectivity of one cell, with the nets named by their pin labels."""

    def __init__(self, path, cell=None):
        import klayout.db as db

        self.db = db
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such layout")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: unreadable ({error})") from None
        if cell is None:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                raise LayoutError(f"{path}: {len(tops)} top cells, name one")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise LayoutError(f"{path}: no cell {cell}")

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.l2n.make_layer(self.layout.layer(*spec), name) for name, spec in METALS.items()}
        for name, region in self.layers.items():
            self.l2n.connect(region)
            text = self.l2n.make_text_layer(self.layout.layer(METALS[name][0], PIN_TEXT), f"{name}.pin")
            self.l2n.connect(region, text)
        for name, (spec, below, above) in CUTS.items():
            cut = self.l2n.make_layer(self.layout.layer(*spec), name)
            self.l2n.connect(cut)
            self.l2n.connect(self.layers[below], cut)
            self.l2n.connect(cut, self.layers[above])
        self.l2n.extract_netlist()
        self.front = {name: self.region(*spec) for name, spec in FRONT.items()}

    def region(self, number, datatype):
        return self.db.Region(self.top.begin_shapes_rec(self.layout.layer(number, datatype)))

    def named(self, name):
        """Every net that carries a pin label of this name."""
        nets = []
        for circuit in self.l2n.netlist().each_circuit():
            nets.extend(net for net in circuit.each_net() if name in (net.name or "").split(","))
        return nets

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], self.db.DPoint(x, y))

    def contacted(self, shapes):
        """Nets of the Metal1 over every contact that touches the given front-end shapes (a Region)."""
        dbu = self.layout.dbu
        return [self.probe("Metal1", cut.bbox().center().x * dbu, cut.bbox().center().y * dbu)
                for cut in self.front["Cont"].interacting(shapes).each()]


def _where(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def vss_problems(path, cell=None, net="VSS", probes=(), taps=True, bottom_plates=True):
    """What keeps every VSS shape from being one metal net; an empty list passes.

    probes holds (what, layer, x, y) points in um that must lie on the labelled net: a metal layer, or
    GatPoly for a gate reached through its contacts. With taps, every ptap's contacts must land on it; with
    bottom_plates, the Metal5 under every MIM.
    """
    nets = MetalNets(path, cell)
    db, dbu = nets.db, nets.layout.dbu
    labelled = nets.named(net)
    if not labelled:
        return [f"no metal carries the {net} label"]
    found = []
    if len(labelled) > 1:
        found.append(f"the {net} label sits on {len(labelled)} metal nets that join nowhere in metal")
    target = labelled[0].cluster_id

    def outside(probe):
        return probe is None or probe.cluster_id != target

    if taps:
        # a p+ diffusion outside every n-well; inside one it is a PMOS source or drain
        ptaps = (nets.front["Activ"] & nets.front["pSD"]) - nets.front["NWell"]
        for shape in ptaps.merged().each():
            reached = nets.contacted(db.Region(shape))
            if not reached:
                found.append(f"ptap at {_where(shape.bbox(), dbu)} has no contact")
            elif any(outside(probe) for probe in reached):
                found.append(f"ptap at {_where(shape.bbox(), dbu)} is off the {net} metal net")

    if bottom_plates:
        for shape in nets.region(*METALS["MIM"]).merged().each():
            centre = shape.bbox().center()
            if outside(nets.probe("Metal5", centre.x * dbu, centre.y * dbu)):
                found.append(f"MIM bottom plate at {_where(shape.bbox(), dbu)} is off the {net} metal net")

    poly = nets.front["GatPoly"].merged()
    for what, layer, x, y in probes:
        if layer == "GatPoly":
            spot = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(dbu))
            gate = poly.interacting(spot)
            reached = nets.contacted(gate) if not gate.is_empty() else []
            if not reached:
                found.append(f"{what} at ({x:.3f}, {y:.3f}): no contacted poly there")
            elif any(outside(probe) for probe in reached):
                found.append(f"{what} at ({x:.3f}, {y:.3f}) is off the {net} metal net")
        elif layer not in nets.layers:
            raise LayoutError(f"{what}: unknown layer {layer}")
        elif outside(nets.probe(layer, x, y)):
            found.append(f"{what} at ({x:.3f}, {y:.3f}) on {layer} is off the {net} metal net")
    return found


# EXTRACTED ROW WEIGHTS
@dataclass
class Row:
    """One top-plate node of the extraction, capacitances in fF."""

    node: str
    units: int = 0
    mim: float = 0.0
    ground: float = 0.0      # to VSS
    lines: float = 0.0       # to the gate lines, P1 and P2
    inputs: dict = field(default_factory=lambda: dict.fromkeys(INPUTS, 0.0))
    bus: float = 0.0         # to the half buses
    other: float = 0.0       # to other top plates
    tap: str = ""

    @property
    def weight(self):
        """MIM and fixed parasitic a unit, the charge a unit of this node holds for one volt."""
        return (self.mim + self.ground + self.lines) / self.units


def read_extraction(path):
    """Row nodes, net-to-net wiring and the lines' totals of an extracted netlist with capacitances."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    wiring, plates, switches = {}, {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends", ".end"):
            continue
        parameters = dict(item.split("=", 1) for item in fields if "=" in item)
        nodes = [item for item in fields[1:] if "=" not in item]
        kind = fields[0][0].upper()
        try:
            if kind == "C" and len(nodes) == 3:
                pair = tuple(sorted(nodes[:2]))
                wiring[pair] = wiring.get(pair, 0.0) + spice_number(nodes[2]) * 1e15
            elif kind == "X" and nodes[-1] == "cap_cmim" and len(nodes) == 3:
                width, length = (spice_number(parameters[key]) for key in ("w", "l"))
                count = int(parameters.get("m", "1"))
                plates.setdefault(nodes[0], []).append((nodes[1], width, length, count))
            elif kind == "X" and nodes[-1] == "sg13_lv_nmos" and len(nodes) == 5:
                switches.append(nodes[:3])
            else:
                raise LayoutError("unexpected element")
        except (KeyError, ValueError) as error:
            raise LayoutError(f"{path}:{number}: {error}: {line.strip()}") from None

    rows = {}
    for node, units in plates.items():
        if node == "VSS":
            continue
        row = rows[node] = Row(node)
        for minus, width, length, count in units:
            if minus != "VSS":
                raise LayoutError(f"{node}: a unit returns to {minus}, not VSS")
            row.units += count
            row.mim += count * UNIT_FF * mim_ratio((width, length))
    for drain, gate, source in switches:
        for node, other in ((drain, source), (source, drain)):
            if node in rows and other in INPUTS and gate != "VSS":
                rows[node].tap = f"{gate[2:]}{other[-1]}"
    if not rows:
        raise LayoutError(f"{path}: no top-plate node")

    for (first, second), value in wiring.items():
        for node, other in ((first, second), (second, first)):
            if node not in rows:
                continue
            row = rows[node]
            if other == "VSS":
                row.ground += value
            elif LINES.fullmatch(other):
                row.lines += value
            elif other in INPUTS:
                row.inputs[other] += value
            elif BUSES.fullmatch(other):
                row.bus += value
            else:
                row.other += value
    return list(rows.values()), wiring


def weight_problems(rows, tolerance=0.01):
    """Rows whose unit weighs more than tolerance away from the mean of every unit."""
    units = sum(row.units for row in rows)
    mean = sum(row.weight * row.units for row in rows) / units
    return [f"{row.node} (tap {row.tap or '?'}): {row.weight:.3f} fF a unit, {100 * (row.weight / mean - 1):+.2f} %"
            for row in rows if abs(row.weight / mean - 1) > tolerance], mean


def wiring_report(path, tolerance=0.01):
    rows, wiring = read_extraction(path)
    rows.sort(key=lambda row: (row.tap[-1:], int(row.tap[:-1] or 0), row.node))
    print(f"{'node':20s} {'tap':>4s} {'units':>5s} {'MIM':>7s} {'VSS':>7s} {'lines':>6s} {'fF/unit':>8s} "
          f"{'VSS/unit':>8s} {'VINP':>6s} {'VINN':>6s} {'bus':>6s} {'other':>6s}")
    for row in rows:
        print(f"{row.node:20s} {row.tap:>4s} {row.units:5d} {row.mim:7.2f} {row.ground:7.3f} {row.lines:6.3f} "
              f"{row.weight:8.3f} {(row.ground + row.lines) / row.units:8.3f} {row.inputs['VINP']:6.3f} "
              f"{row.inputs['VINN']:6.3f} {row.bus:6.3f} {row.other:6.3f}")
    for side in "PN":
        own = sum(row.inputs["VIN" + side] for row in rows if row.tap.endswith(side))
        other = sum(row.inputs["VIN" + ("N" if side == "P" else "P")] for row in rows if row.tap.endswith(side))
        print(f"side {side}: rows to own input {own:.3f} fF, to the other input {other:.3f} fF")

    print()
    nets = sorted({net for pair in wiring for net in pair if net in ("P1", "P2") or LINES.fullmatch(net)
                   or BUSES.fullmatch(net) or net in INPUTS} - {"VSS"})
    for net in nets:
        couplings = {(b if a == net else a): value for (a, b), value in wiring.items() if net in (a, b)}
        named = ", ".join(f"{other} {couplings[other]:.3f}" for other in ("VSS", "VINP", "VINN", "P1")
                          if other in couplings and other != net)
        print(f"{net:5s} {sum(couplings.values()):8.2f} fF ({named})")
    print(f"total wiring {sum(wiring.values()):.1f} fF")

    found, mean = weight_problems(rows, tolerance)
    spread = [100 * (row.weight / mean - 1) for row in rows]
    print(f"unit weight {mean:.3f} fF, rows from {min(spread):+.2f} to {max(spread):+.2f} % (limit {100 * tolerance:g} %)")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Layout checks of the drawn cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    vss = commands.add_parser("vss", help="every VSS shape of a layout is one metal net")
    vss.add_argument("layout")
    vss.add_argument("--cell")
    vss.add_argument("--net", default="VSS")
    vss.add_argument("--probes", help="JSON list of [what, layer, x, y] that must be on the net")
    vss.add_argument("--no-bottom-plates", action="store_true")
    weights = commands.add_parser("weights", help="every row node's unit weighs the same, from an extraction")
    weights.add_argument("netlist")
    weights.add_argument("--tolerance", type=float, default=0.01)
    args = parser.parse_args(argv)

    try:
        if args.command == "weights":
            found = wiring_report(args.netlist, args.tolerance)
            subject = "unit weights"
        else:
            probes = []
            if args.probes:
                try:
                    probes = [tuple(entry) for entry in json.loads(Path(args.probes).read_text())]
                except (OSError, ValueError) as error:
                    raise LayoutError(f"{args.probes}: {error}") from None
            found = vss_problems(args.layout, args.cell, args.net, probes, bottom_plates=not args.no_bottom_plates)
            subject = f"{args.net} net of {args.layout}"
    except LayoutError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"checks: {line}", file=sys.stderr)
    print(f"checks: {subject}: {'FAIL' if found else 'pass'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
