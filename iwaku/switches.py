from .mismatch import FREQUENCY, LOAD_SIZE, ac_capacitance
from .model import BUS, GATE, INPUTS, OUTPUT, OUTPUT_NAMES, SIDES, UNIT_SIZE, flatten, read_cells

BLOCKS = ("PFB_SLICE0", "PFB_SLICE13", "PFB_SLICE2", "PFB_FFT")
LINES = ("P1", "P2", "R", "F1", "F2", "O", "RO")
SUPPLIES = {"VDD": "{vdd}", "VDDH": "{vddh}", "VCM": "{vcm}", **{name: "{vcm}" for name in INPUTS}}

# Switch lines closed in each block run, by the port name of the block
STATES = {
    "hold": (),
    "share": ("P1",),
    "stage2": ("P1", "F2"),
    "output": ("O",),
}

# Clock of the sampling runs: the taps track for a whole phi1 window, and the run ends 1 ns after its fall
CLOCK = {"start": "0.5n", "edge": "100p", "high": "2.4n", "stop": "4.1n"}

# Halves joined by F2 into each output's pair, and whether the second is taken through swapped lines
PAIRS = {"X0": ("0A", "1A", False), "I": ("0B", "2B", True), "Q": ("1B", "3B", True), "X2": ("2A", "3A", True)}
OTHER = {"P": "N", "N": "P"}
LINE_NAMES = {name: line for line, name in OUTPUT_NAMES.items()}


def node_name(net):
    return "0" if net == "VSS" else net.lower().replace(".", "_")


def _instance(element):
    prefix = "X" if element.model else "C"
    words = [prefix + element.name.replace(".", "_"), *map(node_name, element.nodes)]
    if element.model:
        words.append(element.model.lower())
    else:
        words.append(f"{element.value:.6g}")
    words += [f"{key}={value}" for key, value in element.parameters]
    return " ".join(words)


class Blocks:
    """The slices and the FFT of the top, flat, with the top's other cells on their outputs."""

    def __init__(self, text, array, top="pfb_top"):
        cells = read_cells(text)
        if top.upper() not in cells:
            raise ValueError(f"no subcircuit {top}")
        instances = cells[top.upper()][1]
        blocks = [element for element in instances if element.model in BLOCKS]
        if sorted(element.model for element in blocks) != sorted(BLOCKS + ("PFB_SLICE13",)):
            raise ValueError(f"{top} does not hold slices 0, 1, 2 and 3 and the FFT")

        # LINES
        self.lines = {}
        for block in blocks:
            for port, net in zip(cells[block.model][0], block.nodes):
                if port in LINES:
                    if self.lines.setdefault(port, net) != net:
                        raise ValueError(f"line {port} is {self.lines[port]} and {net}")

        # ELEMENTS
        prefixes = tuple(f"{block.name}." for block in blocks)
        self.elements = [element for element in flatten(cells, top) if element.name.startswith(prefixes)]
        self.groups = [group.node for group in array.groups]
        self.sides = {group.node: group.side for group in array.groups}
        nets = {net for element in self.elements for net in element.nodes}
        self.buses = sorted(net for net in nets if BUS.fullmatch(net))
        self.outputs = sorted(net for net in nets if OUTPUT.fullmatch(net))
        self.measured = self.groups + self.buses + self.outputs
        if len(self.buses) != 16 or len(self.outputs) != 8:
            raise ValueError(f"{len(self.buses)} half buses and {len(self.outputs)} outputs in the blocks")

        # Other cells that load the outputs (the test mux) are placed whole, and their own inner nets
        # are left to them.
        signal = set(self.measured)
        self.others = [element for element in instances
                       if element not in blocks and signal & set(element.nodes)]
        self.generators = [element for element in instances if element.model == "PFB_BOOTSTRAP"]
        self.gate_wiring = [element for element in instances
                            if not element.model and any(GATE.fullmatch(net) for net in element.nodes)]
        self.enables = sorted({element.nodes[1] for element in self.generators})
        self.clock = {element.nodes[2] for element in self.generators}
        if len(self.generators) != 26 or len(self.clock) != 1:
            raise ValueError(f"{len(self.generators)} gate generators on {len(self.clock)} clocks, 26 on one expected")
        ports = set(cells[top.upper()][0])
        nets |= {net for element in self.others for net in element.nodes if net in ports}
        self.fixed = sorted(nets - signal)
        for net in self.fixed:
            if self.level(net, ()) is None:
                raise ValueError(f"{net} has no level in the block runs")

    def level(self, net, closed):
        if net == "VSS":
            return "0"
        if net in SUPPLIES:
            return SUPPLIES[net]
        line = next((port for port, name in self.lines.items() if name == net), None)
        if line:
            return "{on}" if line in closed else "0"
        if GATE.fullmatch(net) or net.startswith("TEST_"):
            return "0"
        return None

    def deck(self, header, netlist, state, raw):
        """One AC run of the blocks with the lines of state closed at DC.

        Every measured node is driven by its own source, all in phase, so the
        current of a source is the capacitance of its node to the fixed nets.
        The netlist is included for the cells that are placed whole.
        """
        closed = STATES[state]
        lines = [f"* Block run, {state}: {', '.join(closed) or 'every switch open'}",
                 f'.include "{header}"', f'.include "{netlist}"', ".param vcm=0.4", ".param on={vdd + 0.75*vcm}", ""]
        lines += ["* FIXED NETS"]
        lines += [f"VF{number} {node_name(net)} 0 dc {self.level(net, closed)}"
                  for number, net in enumerate(self.fixed, 1) if net != "VSS"]
        lines += ["", "* MEASURED NODES"]
        lines += [f"VM{number} {node_name(net)} 0 dc {{vcm}} ac 1" for number, net in enumerate(self.measured, 1)]
        lines += ["VUNIT unit 0 dc {vcm} ac 1",
                  f"XUNIT unit 0 cap_cmim w={UNIT_SIZE[0] * 1e6:.3f}u l={UNIT_SIZE[1] * 1e6:.3f}u",
                  "VLOAD load 0 dc {vcm} ac 1",
                  f"XLOAD load 0 cap_cmim w={LOAD_SIZE[0] * 1e6:.2f}u l={LOAD_SIZE[1] * 1e6:.2f}u"]
        lines += ["", "* BLOCKS"] + [_instance(element) for element in self.elements + self.others]
        lines += ["", ".control", "set num_threads=1", "set filetype=ascii",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"write {raw}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def sampling_deck(self, header, netlist, level, data):
        """One transient of every tap tracking a DC input of level (V, differential) and opening at once.

        The gate generators and their lines are the top's, and the bus resets are
        closed, as in the cycles of the sampling taps. The test mux is left out.
        """
        lines = [f"* Sampling run, {level:+.3f} V differential", f'.include "{header}"', f'.include "{netlist}"',
                 ".param vcm=0.4", ".param on={vdd + 0.75*vcm}", f".param level={level}", ""]
        levels = {"VINP": "{vcm+level/2}", "VINN": "{vcm-level/2}"}
        lines += ["* FIXED NETS"]
        lines += [f"VF{number} {node_name(net)} 0 dc {levels.get(net, self.level(net, ('R',)))}"
                  for number, net in enumerate(self.fixed, 1) if net != "VSS" and not GATE.fullmatch(net)]
        lines += [f"VE{number} {node_name(net)} 0 dc {{vdd}}" for number, net in enumerate(self.enables, 1)]
        lines += [f"VCLOCK {node_name(next(iter(self.clock)))} 0 PULSE(0 {{vdd}} {CLOCK['start']} {CLOCK['edge']} "
                  f"{CLOCK['edge']} {CLOCK['high']} 5n)"]
        floating = self.groups + self.outputs
        lines += ["", ".ic " + " ".join(f"v({node_name(net)})={{vcm}}" for net in floating)]
        lines += ["", "* BLOCKS"]
        lines += [_instance(element) for element in self.elements + self.generators + self.gate_wiring]
        vectors = " ".join(f"v({node_name(net)})" for net in self.groups)
        lines += ["", ".control", "set num_threads=1", f"save {vectors}", f"tran 50p {CLOCK['stop']}",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {vectors}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def held(self, low, high, levels):
        """Held over tracked voltage of every top plate, from the last points of two sampling runs."""
        step = levels[1] - levels[0]
        if step == 0:
            raise ValueError("the two sampling runs have one level")
        result = {}
        for net in self.groups:
            column = f"v({node_name(net)})"
            if column not in low or column not in high:
                raise ValueError(f"no {column} in the sampling runs")
            tracked = step / 2 * SIDES[self.sides[net]]
            result[net] = (high[column][-1] - low[column][-1]) / tracked
        return result

    def capacitance(self, values):
        """Capacitance of every measured node, of the unit and of the load, in F, from one run."""
        def current(source):
            return ac_capacitance(values, source)

        result = {net: current(f"vm{number}") for number, net in enumerate(self.measured, 1)}
        return result, current("vunit"), current("vload")

    def wiring(self):
        """Capacitance of every measured node to the fixed nets through capacitors of the netlist."""
        measured = set(self.measured)
        result = dict.fromkeys(self.measured, 0.0)
        for element in self.elements:
            if element.model:
                continue
            for net, other in (element.nodes, element.nodes[::-1]):
                if net in measured and other not in measured:
                    result[net] += element.value
        return result


def half_nodes(array, half, side):
    return [group.node for group in array.in_half(half, side)] + [f"Z{half}{side}"]


def pair_nodes(array, name, side):
    first, second, swapped = PAIRS[name]
    other = OTHER[side] if swapped else side
    return half_nodes(array, first, side) + half_nodes(array, second, other)


def add_switches(array, runs, unit, wiring):
    """Book the measured switch capacitance of every node and channel on the array.

    runs holds the node capacitances of each state of STATES. What a node
    holds with every switch open, less its units and wiring, is its switches'
    junctions and overlaps. A closed switch adds its channel to the nodes it
    joins, so a channel is the rise of their sum over the state without it.
    """
    hold = runs["hold"]

    def extra(net, units=0):
        value = hold[net] - units * unit - wiring[net]
        if value < -1e-18:
            raise ValueError(f"{net}: {value * 1e15:.3f} fF below its units and wiring")
        return max(value, 0.0)

    def rise(state, nets, base="hold"):
        return sum(runs[state][net] - runs[base][net] for net in nets)

    for group in array.groups:
        group.switches = extra(group.node, group.weight)
    for net in runs["hold"]:
        if match := BUS.fullmatch(net):
            array.switches[match[1], match[2]] = extra(net)
        elif match := OUTPUT.fullmatch(net):
            array.switches[OUTPUT_NAMES[match[1]], match[2]] = extra(net)

    # CHANNELS
    for half in {group.half for group in array.groups}:
        for side in SIDES:
            array.channels["P1", half, side] = rise("share", half_nodes(array, half, side))
    for name in PAIRS:
        for side in SIDES:
            nodes = pair_nodes(array, name, side)
            array.channels["F2", name, side] = rise("stage2", nodes, "share")

    # The Q output is taken from the other side of its pair. P1 is open in the output run, so only the
    # buses see the O channel.
    for name in PAIRS:
        for side in SIDES:
            pair_side = OTHER[side] if name == "Q" else side
            buses = [node for node in pair_nodes(array, name, pair_side) if BUS.fullmatch(node)]
            array.channels["O", name, side] = rise("output", [f"OUT{LINE_NAMES[name]}{side}"] + buses)

    for key, value in array.channels.items():
        if value < 0:
            raise ValueError(f"channel {key} of {value * 1e15:.3f} fF")
    return array


def keep_cells(text, names):
    """Only the named subcircuits of a SPICE text."""
    wanted = {name.upper() for name in names}
    kept, keeping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            keeping = len(words) > 1 and words[1].upper() in wanted
        if keeping:
            kept.append(line)
        if words and words[0].upper() == ".ENDS":
            keeping = False
    return "\n".join(kept) + "\n"
