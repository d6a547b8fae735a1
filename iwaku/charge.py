from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23

WINDOW = (1, 4, 10, 19, 29, 37, 40, 37, 29, 19, 10, 4, 1)

# (tap, units) of every sub-group, by half
HALVES = {
    "0A": ((0, 1), (4, 29)),
    "0B": ((8, 29), (12, 1)),
    "1A": ((1, 4), (5, 26)),
    "1B": ((5, 11), (9, 19)),
    "2A": ((2, 10), (6, 20)),
    "2B": ((6, 20), (10, 10)),
    "3A": ((3, 19), (7, 11)),
    "3B": ((7, 26), (11, 4)),
}

# Openings counted in the output noise. P1 opens only after the outputs are
# taken, and O is the ADC's own sampling.
COUNTED_PHASES = tuple(f"S{n}" for n in range(13)) + ("R", "RO", "P2", "F1", "F2")


@dataclass(frozen=True)
class Step:
    phase: str                  # switch line, for example S4, P2 or F1
    kind: str                   # sample, reset or join
    members: tuple              # (node, sign) pairs, sign -1 for a swapped line
    tap: int | None = None      # input taken by a sample
    variance: float = 0.0       # noise frozen when the switch opens, V^2

    def __post_init__(self):
        if self.kind not in ("sample", "reset", "join"):
            raise ValueError(f"{self.phase}: unknown step kind {self.kind!r}")
        if not self.members:
            raise ValueError(f"{self.phase}: step has no nodes")
        if any(sign not in (1, -1) for _, sign in self.members):
            raise ValueError(f"{self.phase}: a sign must be +1 or -1")
        if self.kind == "sample" and (len(self.members) != 1 or self.tap is None):
            raise ValueError(f"{self.phase}: a sample takes one node and a tap")
        if not self.variance >= 0:
            raise ValueError(f"{self.phase}: variance must be zero or positive")


class Network:
    """Differential node voltages on capacitors, changed only by charge sharing."""

    def __init__(self, capacitance):
        self.names = list(capacitance)
        self.index = {name: i for i, name in enumerate(self.names)}
        self.capacitance = np.array([capacitance[name] for name in self.names], dtype=float)
        if not np.all(self.capacitance > 0):
            raise ValueError("every node needs a positive capacitance")
        self.voltage = np.zeros(len(self.names))

    def position(self, node):
        if node not in self.index:
            raise ValueError(f"unknown node {node!r}")
        return self.index[node]

    def sample(self, node, value):
        if not np.isfinite(value):
            raise ValueError(f"sample of {value} on {node}")
        self.voltage[self.position(node)] = value

    def reset(self, nodes):
        for node in nodes:
            self.voltage[self.position(node)] = 0.0

    def join(self, members):
        self.voltage = self.matrix(Step("join", "join", tuple(members))) @ self.voltage

    def read(self, node, sign=1):
        return sign * float(self.voltage[self.position(node)])

    def matrix(self, step):
        """Linear map of the node voltages made by one step."""
        positions = [self.position(node) for node, _ in step.members]
        if len(set(positions)) != len(positions):
            raise ValueError(f"{step.phase}: a node appears twice")

        result = np.eye(len(self.names))
        if step.kind in ("sample", "reset"):
            result[positions, :] = 0.0
            return result

        signs = np.array([sign for _, sign in step.members], dtype=float)
        weights = signs * self.capacitance[positions] / self.capacitance[positions].sum()
        result[np.ix_(positions, positions)] = np.outer(signs, weights)
        return result

    def run(self, steps, x):
        x = np.asarray(x, dtype=float)
        for step in steps:
            if step.kind == "sample":
                if not 0 <= step.tap < len(x):
                    raise ValueError(f"{step.phase}: no input for tap {step.tap}")
                node, sign = step.members[0]
                self.sample(node, sign * x[step.tap])
            elif step.kind == "reset":
                self.reset(node for node, _ in step.members)
            else:
                self.join(step.members)

    def noise_variance(self, steps, outputs):
        """Variance at each output of the noise frozen by every step.

        A sample freezes its variance on its node, a reset an independent one
        on each node, and a join one value on all members with their signs.
        outputs maps a name to (node, sign).
        """
        sources = np.zeros((0, len(self.names)))
        variances = []
        for step in steps:
            sources = sources @ self.matrix(step).T
            if step.variance == 0:
                continue

            positions = [self.position(node) for node, _ in step.members]
            if step.kind == "join":
                vector = np.zeros(len(self.names))
                vector[positions] = [sign for _, sign in step.members]
                added = vector[np.newaxis, :]
            else:
                added = np.eye(len(self.names))[positions]
            sources = np.vstack((sources, added))
            variances.extend([step.variance] * len(added))

        variances = np.array(variances)
        return {name: float(np.sum(variances * sources[:, self.position(node)] ** 2))
                for name, (node, _) in outputs.items()}


def frame_network(c_unit=25e-15, c_bus=0.0, c_out=0.0, c_load=0.0):
    """Network, steps and output taps of one Iwaku frame.

    Nodes are tap5A (tap 5's units in half A), bus1A (the half bus parasitic)
    and out1q (output load and its parasitic). A zero capacitance leaves its
    node out, and with no output capacitance the outputs are read on the
    joined pairs. The output taps map X0, I, Q and X2 to (node, sign).
    """
    capacitance = {}
    nodes = {half: [] for half in HALVES}
    for half, groups in HALVES.items():
        for tap, units in groups:
            capacitance[f"tap{tap}{half[1]}"] = units * c_unit
            nodes[half].append(f"tap{tap}{half[1]}")
        if c_bus > 0:
            capacitance[f"bus{half}"] = c_bus
            nodes[half].append(f"bus{half}")
    loaded = c_out + c_load > 0
    outputs = {"X0": "out0", "I": "out1i", "Q": "out1q", "X2": "out2"}
    if loaded:
        capacitance.update({node: c_out + c_load for node in outputs.values()})
    network = Network(capacitance)

    def half(name, sign=1):
        return tuple((node, sign) for node in nodes[name])

    # SAMPLING AND RESETS
    steps = [Step(f"S{n}", "sample", ((f"tap{n}{side}", 1),), tap=n)
             for n in range(13) for side in "AB" if f"tap{n}{side}" in capacitance]
    if c_bus > 0:
        steps += [Step("R", "reset", ((f"bus{name}", 1),)) for name in HALVES]
    if loaded:
        steps += [Step("RO", "reset", ((node, 1),)) for node in outputs.values()]

    # SHARING
    steps += [Step("P1", "join", half(name)) for name in HALVES]
    steps += [Step("P2", "join", half(f"{m}A") + half(f"{m}B")) for m in range(4)]

    # FFT
    steps += [
        Step("F1", "join", half("0A") + half("2A")),
        Step("F1", "join", half("0B") + half("2B", -1)),
        Step("F1", "join", half("1A") + half("3A")),
        Step("F1", "join", half("1B") + half("3B", -1)),
    ]
    pairs = {
        "X0": half("0A") + half("1A"),
        "I": half("0B") + half("2B", -1),
        "Q": half("1B") + half("3B", -1),
        "X2": half("2A") + half("3A", -1),
    }
    steps += [Step("F2", "join", members) for members in pairs.values()]

    # OUTPUTS
    # The Q pair holds d, and Q = -d is taken through a swapped output line.
    if not loaded:
        taps = {name: (members[0][0], -1 if name == "Q" else 1) for name, members in pairs.items()}
        return network, steps, taps
    steps += [Step("O", "join", pairs[name] + ((node, -1 if name == "Q" else 1),))
              for name, node in outputs.items()]
    return network, steps, {name: (node, 1) for name, node in outputs.items()}


def frame(x, c_unit=25e-15, c_bus=0.0, c_out=0.0, c_load=0.0):
    """X0, I, Q and X2 of one frame for the 13 differential tap values x."""
    x = np.asarray(x, dtype=float)
    if x.shape != (13,) or not np.all(np.isfinite(x)):
        raise ValueError("a frame takes 13 finite tap values")
    network, steps, outputs = frame_network(c_unit, c_bus, c_out, c_load)
    network.run(steps, x)
    return {name: network.read(node, sign) for name, (node, sign) in outputs.items()}


def thermal(network, steps, temperature, phases=COUNTED_PHASES):
    """Steps with the differential kT/C of every opening in phases, 2 kT over the side's C.

    A join gets 2 kT over its whole capacitance as one common value. That is
    exact in variance for a join of two equal pieces, which covers every join
    up to F2, but it understates the O opening (1.5 pF onto about 0.2 pF).
    """
    result = []
    for step in steps:
        if step.phase not in phases:
            result.append(replace(step, variance=0.0))
            continue
        positions = [network.position(node) for node, _ in step.members]
        sizes = network.capacitance[positions]
        if step.kind == "reset" and np.ptp(sizes) > 0:
            raise ValueError(f"{step.phase}: reset of unequal nodes, split it into one step a node")
        total = sizes[0] if step.kind == "reset" else sizes.sum()
        result.append(replace(step, variance=2 * BOLTZMANN * temperature / total))
    return result
