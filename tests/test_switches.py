import math
import re
from pathlib import Path
from string import Template

import pytest

from iwaku.charge import HALVES
from iwaku.mismatch import FREQUENCY
from iwaku.model import UNIT, array_from_netlist, ideal_array, window
from iwaku.switches import PAIRS, STATES, Blocks, add_switches, keep_cells, pair_nodes

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("pfb_slice0", "pfb_slice13", "pfb_slice2", "pfb_fft", "pfb_testmux")
BUSES = {(half, side): 30e-15 for half in HALVES for side in "PN"}
OUTPUT_LINES = {"X0": "0", "I": "1I", "Q": "1Q", "X2": "2"}


def schematic():
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS + ("pfb_top",))


def schematic_blocks():
    text = schematic()
    array = array_from_netlist(keep_cells(text, ("pfb_slice0", "pfb_slice13", "pfb_slice2", "pfb_fft", "pfb_top")))
    return array, Blocks(text, array)


def loaded_array():
    array = ideal_array()
    for group in array.groups:
        group.node = f"T{group.tap}{group.half}{group.side}"
    array.buses = dict(BUSES)
    return array


# BLOCK RUNS

def test_deck_closes_only_the_lines_of_its_state():
    array, blocks = schematic_blocks()
    deck = blocks.deck("/run/header.spice", "/run/cells.spice", "stage2", "stage2.raw")
    levels = dict(re.findall(r"(?m)^VF\d+ (\S+) 0 dc (\S+)$", deck))
    assert levels["p1l"] == levels["f2l"] == "{on}"
    assert {levels[line] for line in ("p2l", "rl", "f1l", "ol", "rol")} == {"0"}
    assert levels["gp4"] == "0" and levels["vinp"] == "{vcm}" and levels["vddh"] == "{vddh}"
    assert "enh" not in levels and "muxp" not in levels

    measured = re.findall(r"(?m)^VM\d+ (\S+) 0 dc \{vcm\} ac 1$", deck)
    assert len(measured) == len(array.groups) + 16 + 8
    assert {"xs3_t1ap", "z2bn", "out1qp"} <= set(measured)
    assert re.search(r"(?m)^XXTM out0p .* pfb_testmux$", deck)
    assert re.search(r"(?m)^CXFFT_CWO0P out0p 0 1.5e-14$", deck)
    assert '.include "/run/cells.spice"' in deck


def test_every_state_has_a_deck():
    _, blocks = schematic_blocks()
    for state, closed in STATES.items():
        deck = blocks.deck("h", "n", state, "x.raw")
        assert deck.count("dc {on}") == len(closed)


def test_sampling_deck_fires_every_generator():
    array, blocks = schematic_blocks()
    deck = blocks.sampling_deck("/run/header.spice", "/run/cells.spice", -0.2, "sampling_low.dat")
    assert len(re.findall(r"(?m)^XXB[PN]\d+ vin[pn] se\d+ phi1 g[pn]\d+ vdd 0 pfb_bootstrap$", deck)) == 26
    assert len(re.findall(r"(?m)^VE\d+ se\d+ 0 dc \{vdd\}$", deck)) == 13
    assert re.search(r"(?m)^VCLOCK phi1 0 PULSE\(", deck)
    assert re.search(r"(?m)^CCWGP4 gp4 0 2e-14$", deck)
    levels = dict(re.findall(r"(?m)^VF\d+ (\S+) 0 dc (\S+)$", deck))
    assert levels["rl"] == "{on}" and levels["p1l"] == "0"
    assert levels["vinp"] == "{vcm+level/2}" and ".param level=-0.2" in deck
    assert not any(re.fullmatch(r"g[pn]\d+", net) for net in levels)
    assert "v(xs2_t6bn)={vcm}" in deck


def test_held_share_of_each_side():
    array, blocks = schematic_blocks()
    low = {f"v({net.lower().replace('.', '_')})": [0.0, 0.4 - 0.099 * side] for net, side in
           ((group.node, 1 if group.side == "P" else -1) for group in array.groups)}
    high = {name: [0.0, 0.8 - values[-1]] for name, values in low.items()}
    held = blocks.held(low, high, (-0.2, 0.2))
    assert list(held.values()) == pytest.approx([0.99] * len(array.groups))
    with pytest.raises(ValueError, match="one level"):
        blocks.held(low, high, (0.2, 0.2))


def test_held_share_scales_the_samples():
    array = loaded_array()
    for group in array.groups:
        group.held = 0.99
    shared = loaded_array()
    assert window(array, UNIT).gains_db["ch1"] - window(shared, UNIT).gains_db["ch1"] == pytest.approx(
        20 * math.log10(0.99), abs=1e-9)


def test_capacitance_from_source_currents():
    _, blocks = schematic_blocks()
    omega = 2 * math.pi * FREQUENCY
    values = {"frequency": complex(FREQUENCY, 0), "i(vunit)": -1j * omega * 25.2e-15,
              "i(vload)": -1j * omega * 201e-15}
    values.update({f"i(vm{number})": -1j * omega * number * 1e-15 for number in range(1, len(blocks.measured) + 1)})
    nodes, unit, load = blocks.capacitance(values)
    assert unit == pytest.approx(25.2e-15) and load == pytest.approx(201e-15)
    assert nodes[blocks.measured[2]] == pytest.approx(3e-15)
    del values["i(vm5)"]
    with pytest.raises(ValueError, match="no current of vm5"):
        blocks.capacitance(values)


def test_wiring_leaves_out_capacitors_between_measured_nodes():
    _, blocks = schematic_blocks()
    wiring = blocks.wiring()
    assert wiring["XS1.T5AP"] == pytest.approx(46.94e-15 + 1.35e-15)
    assert wiring["Z1AP"] == pytest.approx(25.94e-15 + 10e-15)
    assert wiring["OUT1IN"] == pytest.approx(15e-15)


def test_a_top_without_the_fft_fails():
    array, _ = schematic_blocks()
    text = schematic().replace("pfb_fft\n", "pfb_fft_moved\n")
    with pytest.raises(ValueError, match="slices 0, 1, 2 and 3 and the FFT"):
        Blocks(text, array)


# MEASURED SWITCHES

def runs_for(array, unit, extra, channels):
    """Node capacitances of each state for given switch junctions and channels (P1, F2, O)."""
    hold = {group.node: group.units * unit + extra for group in array.groups}
    hold.update({f"Z{half}{side}": 2 * extra for half in HALVES for side in "PN"})
    hold.update({f"OUT{line}{side}": extra / 2 for line in OUTPUT_LINES.values() for side in "PN"})
    share, stage2, output = dict(hold), {}, dict(hold)
    for half in HALVES:
        for side in "PN":
            share[f"Z{half}{side}"] += channels["P1"]
    stage2.update(share)
    for name in PAIRS:
        for side in "PN":
            stage2[pair_nodes(array, name, side)[0]] += channels["F2"]
            pair_side = {"P": "N", "N": "P"}[side] if name == "Q" else side
            bus = next(node for node in pair_nodes(array, name, pair_side) if node.startswith("Z"))
            output[bus] += channels["O"] / 2
            output[f"OUT{OUTPUT_LINES[name]}{side}"] += channels["O"] / 2
    return {"hold": hold, "share": share, "stage2": stage2, "output": output}


def test_switches_and_channels_are_booked():
    array = loaded_array()
    channels = {"P1": 12e-15, "F2": 14e-15, "O": 4e-15}
    runs = runs_for(array, 26e-15, 1e-15, channels)
    add_switches(array, runs, 26e-15, dict.fromkeys(runs["hold"], 0.0))
    assert [group.switches for group in array.groups] == pytest.approx([1e-15] * len(array.groups))
    assert array.switches["2B", "N"] == pytest.approx(2e-15)
    assert array.switches["Q", "P"] == pytest.approx(0.5e-15)
    for (phase, _, _), value in array.channels.items():
        assert value == pytest.approx(channels[phase]), phase
    assert len(array.channels) == 16 + 8 + 8


def test_wiring_is_not_counted_twice():
    array = loaded_array()
    runs = runs_for(array, UNIT, 1e-15, {"P1": 0.0, "F2": 0.0, "O": 0.0})
    wiring = {node: 0.4e-15 for node in runs["hold"]}
    add_switches(array, runs, UNIT, wiring)
    assert array.groups[0].switches == pytest.approx(0.6e-15)
    assert array.switches["0A", "P"] == pytest.approx(1.6e-15)


def test_a_node_below_its_units_fails():
    array = loaded_array()
    runs = runs_for(array, UNIT, 0.0, {"P1": 0.0, "F2": 0.0, "O": 0.0})
    with pytest.raises(ValueError, match="below its units"):
        add_switches(array, runs, 1.1 * UNIT, dict.fromkeys(runs["hold"], 0.0))


# CHARGE MODEL WITH SWITCHES

def test_p1_channels_steal_like_the_bus():
    array = loaded_array()
    array.channels = {("P1", half, side): 10e-15 for half in HALVES for side in "PN"}
    plain = loaded_array()
    plain.buses = {key: value + 10e-15 for key, value in BUSES.items()}
    assert window(array, UNIT).gains_db == pytest.approx(window(plain, UNIT).gains_db, abs=1e-12)


def test_switch_junctions_add_to_their_nodes():
    array = loaded_array()
    for group in array.groups:
        group.switches = 0.02 * group.units * UNIT
    array.switches = {key: 5e-15 for key in BUSES}
    array.switches.update({(name, side): 7e-15 for name in PAIRS for side in "PN"})
    half = 750e-15 * 1.02
    pair = 2 * (half + 35e-15)
    gain = half / (half + 35e-15) * pair / (pair + 207e-15)
    assert window(array, UNIT, 200e-15).gains_db["ch1"] == pytest.approx(20 * math.log10(gain), abs=1e-9)


def test_f2_and_o_channels():
    array = loaded_array()
    array.channels = {(phase, name, side): value for phase, value in (("F2", 14e-15), ("O", 4e-15))
                      for name in PAIRS for side in "PN"}
    line = 200e-15
    pair = 2 * 780e-15
    gain = 750 / 780 * pair / (pair + 14e-15 + 4e-15 + line) * (line + 2e-15) / line
    gains = window(array, UNIT, line).gains_db
    assert list(gains.values()) == pytest.approx([20 * math.log10(gain)] * 3, abs=1e-9)


# WHOLE CIRCUIT

def test_keep_cells():
    text = ".subckt a x\nR1 x 0 1\n.ends\n.subckt b y\nC1 y 0 1f\n.ends b\n* note\n.subckt c z\n.ends\n"
    assert keep_cells(text, ["B", "c"]) == ".subckt b y\nC1 y 0 1f\n.ends b\n.subckt c z\n.ends\n"


def test_whole_circuit_deck_template():
    deck = Template((ROOT / "benches" / "model_frames.sp").read_text()).substitute(
        HEADER="/run/header.spice", NETLIST="/run/cells.spice", STDCELLS="", ROOT="/project")
    assert deck.startswith("* model:")
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert '.include "/project/build/rtl/pfb_sequencer_events.spice"' in deck
    assert deck.index("set xtrtol=7") < deck.index("tran ")
    assert "set num_threads=1" in deck
