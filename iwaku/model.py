import math
import re
from dataclasses import dataclass, field

import numpy as np

from .charge import HALVES, WINDOW, Network, Step
from .tester import coef_error_pct, coefficients, sidelobe_db

UNIT = 25e-15               # nominal cap_cmim unit, 4.03 um square
UNIT_SIZE = (4.03e-6, 4.03e-6)
MIM_AREA = 1.5e-3           # cap_cmim, F/m2
MIM_EDGE = 40e-12           # cap_cmim, F/m of perimeter
LOAD = 200e-15              # ADC stand-in on every output line
SWITCHES = ("sg13_lv_nmos",)
INPUTS = {"VINP": "P", "VINN": "N"}
SIDES = {"P": 1, "N": -1}

BUS = re.compile(r"Z([0-3][AB])([PN])")
OUTPUT = re.compile(r"OUT(0|1I|1Q|2)([PN])")
GATE = re.compile(r"G([PN])(\d+)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|farad)?")
OUTPUT_NAMES = {"0": "X0", "1I": "I", "1Q": "Q", "2": "X2"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


@dataclass
class Group:
    node: str
    tap: int
    half: str                   # branch and half, for example 1B
    side: str                   # P or N
    units: int = 0
    sampled: float = 0.0        # fixed parasitic that tracks the input with the units
    shared: float = 0.0         # fixed parasitic to the input line, which holds no sample
    switches: float = 0.0       # junctions and overlaps of its switches, measured at the corner
    held: float = 1.0           # held over tracked voltage once the sampling switch opens, measured
    sizes: tuple = ()           # (w, l) of every unit where one is trimmed, else empty

    def unit_sizes(self):
        return list(self.sizes) if self.sizes else [UNIT_SIZE] * self.units

    @property
    def weight(self):
        """Nominal capacitance of the group's units, in units."""
        return float(sum(mim_ratio(size) for size in self.unit_sizes()))


@dataclass
class Array:
    groups: list
    buses: dict = field(default_factory=dict)      # (half, side): fixed parasitic
    outputs: dict = field(default_factory=dict)    # (output, side): fixed parasitic
    switches: dict = field(default_factory=dict)   # (half or output, side): junctions and overlaps, measured
    channels: dict = field(default_factory=dict)   # (phase, half or output, side): closed channels, measured

    def in_half(self, half, side):
        return [group for group in self.groups if group.half == half and group.side == side]


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str = ""
    value: float = 0.0
    parameters: tuple = ()

    def parameter(self, name, default=None):
        return dict(self.parameters).get(name, default)


def mim_ratio(size):
    """Nominal cap_cmim of size (w, l) over that of a unit."""
    def value(w, l):
        return MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
    return value(*size) / value(*UNIT_SIZE)


def ideal_array():
    """The window as designed, both sides, with no parasitic."""
    groups = [Group(f"T{tap}{half}{side}", tap, half, side, units)
              for side in SIDES for half, members in HALVES.items() for tap, units in members]
    return Array(groups)


# NETLIST

def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_cells(text):
    """Subcircuits of a SPICE text as {name: (ports, elements)}, names in capitals."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any card")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].upper()
        if first == ".SUBCKT":
            # ngspice keeps the first definition of a subcircuit
            ports = [word.upper() for word in words[2:] if "=" not in word and word.upper() != "PARAMS:"]
            current = cells.setdefault(words[1].upper(), (ports, []))
            if current[1]:
                current = ([], [])
        elif first in (".INCLUDE", ".INC", ".LIB"):
            raise ValueError(f"cannot follow {line}")
        elif first == ".ENDS":
            current = None
        elif first.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"card outside a subcircuit: {line}")
        else:
            current[1].append(_element(words))
    return cells


def _element(words):
    name = words[0].upper()
    parameters = tuple((key.lower(), value) for key, value in (word.split("=", 1) for word in words if "=" in word))
    plain = [word.upper() for word in words[1:] if "=" not in word]
    if name[0] == "X":
        if len(plain) < 2:
            raise ValueError(f"instance {name} has no subcircuit")
        return Element(name, tuple(plain[:-1]), plain[-1], parameters=parameters)
    if name[0] == "C":
        if len(plain) != 3:
            raise ValueError(f"capacitor {name} needs two nodes and a value")
        return Element(name, tuple(plain[:2]), value=spice_number(plain[2]), parameters=parameters)
    raise ValueError(f"{name}: only instances and capacitors can be read")


def flatten(cells, top):
    """Every element under top, inner nets named by their instance path."""
    top = top.upper()
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")

    def expand(name, nets, prefix, depth):
        if depth > 20:
            raise ValueError(f"subcircuit {name} contains itself")
        for element in cells[name][1]:
            nodes = tuple(nets.get(node, prefix + node) for node in element.nodes)
            if element.model in cells:
                ports = cells[element.model][0]
                if len(ports) != len(nodes):
                    raise ValueError(f"{prefix}{element.name}: {len(nodes)} nodes, "
                                     f"{element.model} has {len(ports)} ports")
                yield from expand(element.model, dict(zip(ports, nodes)), f"{prefix}{element.name}.", depth + 1)
            else:
                yield Element(prefix + element.name, nodes, element.model, element.value, element.parameters)

    ports = cells[top][0]
    return list(expand(top, dict(zip(ports, ports)), "", 0))


def array_from_netlist(text, top="pfb_top"):
    """Sub-groups, units and fixed parasitics of the window, as the netlist that is simulated draws them."""
    elements = flatten(read_cells(text), top)
    switches = [element for element in elements if element.model.lower() in SWITCHES]
    groups = {}

    # SUB-GROUPS
    # An off finger (gate on VSS) beside each sampling switch ties its top plate to the other input.
    fingers = [switch for switch in switches if switch.nodes[1] == "VSS"]
    for switch in switches:
        drain, gate, source = switch.nodes[:3]
        if switch in fingers:
            continue
        for input_, node in ((drain, source), (source, drain)):
            if input_ not in INPUTS or node in INPUTS:
                continue
            match = GATE.fullmatch(gate)
            if not match or match[1] != INPUTS[input_]:
                raise ValueError(f"{switch.name}: {node} takes {input_} through gate {gate}")
            tap = int(match[2])
            group = groups.setdefault(node, Group(node, tap, "", INPUTS[input_]))
            if group.tap != tap:
                raise ValueError(f"{node} is sampled by taps {group.tap} and {tap}")

    for switch in switches:
        drain, _, source = switch.nodes[:3]
        for node, bus in ((drain, source), (source, drain)):
            match = BUS.fullmatch(bus)
            if node not in groups or not match:
                continue
            group = groups[node]
            if match[2] != group.side or group.half not in ("", match[1]):
                raise ValueError(f"{node} of side {group.side} shares onto {bus}")
            group.half = match[1]

    for finger in fingers:
        drain, _, source = finger.nodes[:3]
        for input_, node in ((drain, source), (source, drain)):
            if input_ in INPUTS and (node not in groups or groups[node].side == INPUTS[input_]):
                raise ValueError(f"{finger.name}: an off finger from {input_} onto {node}, not a top plate of the other side")

    for group in groups.values():
        if not group.half:
            raise ValueError(f"{group.node} (tap {group.tap}) has no sharing switch to a half bus")
        if group.tap % 4 != int(group.half[0]):
            raise ValueError(f"tap {group.tap} shares onto branch {group.half[0]}")
    if not groups:
        raise ValueError(f"{top} holds no sampling switch")

    # UNITS
    array = Array(list(groups.values()))
    for element in elements:
        if element.model.lower() != "cap_cmim":
            continue
        plus, minus = element.nodes[:2]
        signal = [node for node in (plus, minus) if _role(node, groups)[0] != "fixed"]
        if not signal:
            continue
        size = (spice_number(element.parameter("w", "0")), spice_number(element.parameter("l", "0")))
        if plus not in groups or minus != "VSS" or not 0.8 < mim_ratio(size) < 1.2:
            raise ValueError(f"{element.name}: a cap_cmim on {', '.join(signal)} that is not a unit to VSS")
        count = int(spice_number(element.parameter("m", "1")))
        group = groups[plus]
        group.sizes += (size,) * count
        group.units += count

    # FIXED PARASITICS
    for element in elements:
        if not element.model:
            _add_parasitic(array, groups, *element.nodes, element.value)

    for group in array.groups:
        if group.units == 0:
            raise ValueError(f"{group.node} (tap {group.tap}) has no unit")
        if np.allclose(group.sizes, [UNIT_SIZE], rtol=1e-3):
            group.sizes = ()
    return array


def _role(node, groups):
    if node in groups:
        return "group", groups[node]
    if match := BUS.fullmatch(node):
        return "bus", (match[1], match[2])
    if match := OUTPUT.fullmatch(node):
        return "output", (OUTPUT_NAMES[match[1]], match[2])
    if node in INPUTS:
        return "input", INPUTS[node]
    return "fixed", None


def _add_parasitic(array, groups, first, second, value):
    """Book a capacitor between two nets as a grounded one on each signal node.

    Between a top plate and its own half bus the capacitor is dropped, because
    both plates end up on one node once P1 closes. Between a top plate and the
    input line it holds no charge at the sample, so it only shares.
    """
    roles = [_role(first, groups), _role(second, groups)]
    kinds = {kind for kind, _ in roles}
    if kinds == {"group", "bus"}:
        group = next(key for kind, key in roles if kind == "group")
        bus = next(key for kind, key in roles if kind == "bus")
        if bus == (group.half, group.side):
            return

    for (kind, key), (other, _) in zip(roles, roles[::-1]):
        if kind == "group" and other == "input":
            key.shared += value
        elif kind == "group":
            key.sampled += value
        elif kind == "bus":
            array.buses[key] = array.buses.get(key, 0.0) + value
        elif kind == "output":
            array.outputs[key] = array.outputs.get(key, 0.0) + value


# CHARGE EQUATIONS

class Frame(Network):
    """Network whose top plates hold their own measured share of the tracked input."""

    def __init__(self, capacitance, held):
        super().__init__(capacitance)
        self.held = dict(held)

    def sample(self, node, value):
        super().sample(node, value * self.held.get(node, 1.0))


def frame_network(array, units=UNIT, load=LOAD):
    """Network, steps and differential outputs of one frame, P and N sides apart.

    units is one value for every unit, or one sequence of unit values for each
    group of array.groups. Outputs map X0, I, Q and X2 to a (node, kept) pair
    for the P and the N line, where kept scales the node's voltage to the
    line's own after O opens.
    """
    if np.isscalar(units):
        units = [float(units) * np.array([mim_ratio(size) for size in group.unit_sizes()]) for group in array.groups]
    if len(units) != len(array.groups):
        raise ValueError(f"{len(units)} unit lists for {len(array.groups)} groups")
    for group, values in zip(array.groups, units):
        if len(values) != group.units or not np.all(np.asarray(values) > 0):
            raise ValueError(f"{group.node}: needs {group.units} positive unit values")

    capacitance, members = {}, {}
    for group, values in zip(array.groups, units):
        capacitance[group.node] = float(np.sum(values)) + group.sampled + group.switches
        members.setdefault((group.half, group.side), []).append(group.node)
    buses = []
    for half in HALVES:
        for side in SIDES:
            if (half, side) not in members:
                raise ValueError(f"half {half}{side} has no sub-group")
            # P1 stays closed until the outputs are taken, so its channels hold charge like the bus
            stray = (array.buses.get((half, side), 0.0) + array.switches.get((half, side), 0.0)
                     + array.channels.get(("P1", half, side), 0.0)
                     + sum(group.shared for group in array.in_half(half, side)))
            if stray > 0:
                buses.append(f"Z{half}{side}")
                capacitance[buses[-1]] = stray
                members[half, side].append(buses[-1])
    outputs, kept, line_side = {}, {}, {}
    for name in ("X0", "I", "Q", "X2"):
        for side in SIDES:
            line = load + array.outputs.get((name, side), 0.0) + array.switches.get((name, side), 0.0)
            if line <= 0:
                continue
            node = f"OUT{name}{side}"
            outputs.setdefault(name, []).append(node)
            capacitance[node] = line + array.channels.get(("O", name, side), 0.0) / 2
            kept[node] = capacitance[node] / line
            line_side[node] = side

    # CHANNELS
    # A channel forms at the gate's level, which is common to both sides, so it joins at zero. P2 and F1
    # open between two equal halves and are taken to give their channel charge back evenly, which leaves
    # the halves as they were. The F2 channels and the pair's half of the O channels go with the pair,
    # which is not read again.
    channels = {}
    for (phase, name, side), value in array.channels.items():
        if phase in ("F2", "O") and value > 0:
            channels[phase, name, side] = f"{phase}{name}{side}"
            capacitance[channels[phase, name, side]] = value if phase == "F2" else value / 2
    network = Frame(capacitance, {group.node: group.held for group in array.groups})

    def half(name, side):
        return tuple((node, 1) for node in members[name, side])

    def joined(first, second, swapped):
        return {side: half(first, side) + half(second, other if swapped else side)
                for side, other in (("P", "N"), ("N", "P"))}

    # SAMPLING AND RESETS
    steps = [Step(f"S{group.tap}", "sample", ((group.node, SIDES[group.side]),), tap=group.tap)
             for group in sorted(array.groups, key=lambda group: group.tap)]
    steps += [Step("R", "reset", ((bus, 1),)) for bus in buses]
    steps += [Step("RO", "reset", ((node, 1),)) for nodes in outputs.values() for node in nodes]

    # SHARING
    steps += [Step("P1", "join", half(name, side)) for name in HALVES for side in SIDES]
    steps += [Step("P2", "join", half(f"{m}A", side) + half(f"{m}B", side)) for m in range(4) for side in SIDES]

    # FFT
    for first, second, swapped in (("0A", "2A", False), ("0B", "2B", True), ("1A", "3A", False), ("1B", "3B", True)):
        steps += [Step("F1", "join", nodes) for nodes in joined(first, second, swapped).values()]
    pairs = {
        "X0": joined("0A", "1A", False),
        "I": joined("0B", "2B", True),
        "Q": joined("1B", "3B", True),
        "X2": joined("2A", "3A", True),
    }
    # F2 stays closed while O joins the pair to its output, so its channel stays with the pair
    for name, pair in pairs.items():
        for side, nodes in pair.items():
            channel = channels.get(("F2", name, side))
            if channel:
                steps += [Step("F2", "reset", ((channel, 1),))]
                pair[side] = nodes + ((channel, 1),)
            steps.append(Step("F2", "join", pair[side]))

    # OUTPUTS
    # The Q pair holds d on its P side, and Q = -d is taken through a swapped output line. Half of each
    # O channel's charge is taken to stay on the output line when O opens.
    taps = {}
    for name, pair in pairs.items():
        sides = ("N", "P") if name == "Q" else ("P", "N")
        if name not in outputs:
            taps[name] = tuple((pair[side][0][0], 1.0) for side in sides)
            continue
        for side, node in zip(sides, outputs[name]):
            nodes = pair[side] + ((node, 1),)
            channel = channels.get(("O", name, line_side[node]))
            if channel:
                steps += [Step("O", "reset", ((channel, 1),))]
                nodes += ((channel, 1),)
            steps.append(Step("O", "join", nodes))
        taps[name] = tuple((node, kept[node]) for node in outputs[name])
    return network, steps, taps


def run_frame(network, steps, outputs, x):
    """X0, I, Q and X2 of one frame for the 13 differential tap values x."""
    x = np.asarray(x, dtype=float)
    if x.shape != (len(WINDOW),) or not np.all(np.isfinite(x)):
        raise ValueError("a frame takes 13 finite tap values")
    network.voltage[:] = 0.0
    network.run(steps, x / 2)
    return {name: network.read(positive) * kept_positive - network.read(negative) * kept_negative
            for name, ((positive, kept_positive), (negative, kept_negative)) in outputs.items()}


# WINDOW AND GAINS

@dataclass(frozen=True)
class Window:
    readings: tuple             # X0 for each tap alone at unit input, as test mode reads it
    coefficients: tuple
    sidelobe_db: float
    coef_error_pct: float
    gains_db: dict


def window(array, units=UNIT, load=LOAD):
    network, steps, outputs = frame_network(array, units, load)
    taps = np.arange(len(WINDOW))

    # Test mode fires one tap with the others held at VCM, and the zero reading
    # of a linear network is exactly 0.
    readings = [run_frame(network, steps, outputs, np.eye(len(WINDOW))[n])["X0"] for n in taps]
    coefs = coefficients(readings, 0.0)

    dc = run_frame(network, steps, outputs, np.ones(len(WINDOW)))
    quarter = run_frame(network, steps, outputs, np.cos(np.pi * taps / 2))
    half = run_frame(network, steps, outputs, np.cos(np.pi * taps))
    gains = {"ch0": dc["X0"], "ch1": math.hypot(quarter["I"], quarter["Q"]), "ch2": half["X2"]}
    return Window(tuple(readings), tuple(float(c) for c in coefs), sidelobe_db(coefs), coef_error_pct(coefs),
                  {name: 20 * math.log10(abs(value)) for name, value in gains.items()})
