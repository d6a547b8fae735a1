from dataclasses import dataclass

from .model import BUS, INPUTS, UNIT, array_from_netlist, flatten, read_cells


@dataclass(frozen=True)
class Coupling:
    node: str
    side: str
    branch: int
    own: float          # to the node's own input, F
    other: float        # to the other side's input, F

    @property
    def left(self):
        """Coupling that the differential input sees on this node, F."""
        return self.own - self.other


def input_coupling(text, top="pfb_top"):
    """Capacitors of the netlist between every held node (top plate or half bus) and the two inputs.

    A held node still follows the inputs through these after its sampling
    switch or its reset opens, so the charge frozen when O opens carries a
    term in the input at that instant. Only what the differential input sees
    is left: the coupling to the node's own input less that to the other one.
    """
    groups = {group.node: group for group in array_from_netlist(text, top).groups}
    nodes = {}
    for element in flatten(read_cells(text), top):
        if element.model:
            continue
        for held, other in (element.nodes, element.nodes[::-1]):
            if other not in INPUTS:
                continue
            if held in groups:
                side, branch = groups[held].side, int(groups[held].half[0])
            elif match := BUS.fullmatch(held):
                side, branch = match[2], int(match[1][0])
            else:
                continue
            own, opposite = nodes.get(held, (side, branch, 0.0, 0.0))[2:]
            if INPUTS[other] == side:
                own += element.value
            else:
                opposite += element.value
            nodes[held] = (side, branch, own, opposite)
    return [Coupling(node, *values) for node, values in sorted(nodes.items())]


def coupling_units(couplings):
    """The extra tap that the coupling adds to the differential window, in units, by branch and in all.

    Each side carries half of the differential signal, so a side's coupling
    counts half.
    """
    branches = dict.fromkeys(range(4), 0.0)
    for coupling in couplings:
        branches[coupling.branch] += coupling.left / 2 / UNIT
    return branches, sum(branches.values())
