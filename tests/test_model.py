from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from iwaku.charge import HALVES, WINDOW, Network, Step, frame
from iwaku.coupling import coupling_units, input_coupling
from iwaku.model import (UNIT, Array, array_from_netlist, frame_network, ideal_array, run_frame,
                         spice_number, window)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = np.array(WINDOW, dtype=float) / 240
TAPS = np.arange(13)


def x0_by_hand(units):
    """X0 readings of each tap alone from the charge equations, units[(half, side)][tap] in F, no parasitic.

    P2 leaves each branch at its mean, F1 joins 0A with 2A and 1A with 3A, F2 joins 0A with 1A.
    """
    readings = np.zeros(13)
    for side, sign in (("P", 1), ("N", -1)):
        half = {name: sum(units[name, side].values()) for name in HALVES}
        branch = [half[f"{m}A"] + half[f"{m}B"] for m in range(4)]
        for tap in TAPS:
            m = tap % 4
            z = np.zeros(4)
            z[m] = sum(units[f"{m}{part}", side].get(tap, 0.0) for part in "AB") / branch[m] * sign / 2
            a = (half["0A"] * z[0] + half["2A"] * z[2]) / (half["0A"] + half["2A"])
            c = (half["1A"] * z[1] + half["3A"] * z[3]) / (half["1A"] + half["3A"])
            readings[tap] += sign * (half["0A"] * a + half["1A"] * c) / (half["0A"] + half["1A"])
    return readings


def design_units():
    return {(name, side): {tap: count * UNIT for tap, count in groups}
            for name, groups in HALVES.items() for side in "PN"}


def with_parasitics(sampled=None, shared=None, buses=None):
    array = ideal_array()
    for group in array.groups:
        group.sampled = (sampled or {}).get(group.tap, 0.0)
        group.shared = (shared or {}).get(group.tap, 0.0)
    array.buses = dict(buses or {})
    return array


# CHARGE EQUATIONS

def test_sample_takes_the_sign_of_its_side():
    network = Network({"p": 1e-15, "n": 1e-15})
    network.run([Step("S0", "sample", (("p", 1),), tap=0), Step("S0", "sample", (("n", -1),), tap=0)], [0.3])
    assert (network.read("p"), network.read("n")) == (0.3, -0.3)


def test_ideal_window():
    result = window(ideal_array(), UNIT, load=0.0)
    assert np.array(result.readings) == pytest.approx(DESIGN, abs=1e-15)
    assert np.array(result.coefficients) == pytest.approx(DESIGN, abs=1e-15)
    assert result.sidelobe_db == pytest.approx(59.645, abs=0.001)
    assert result.coef_error_pct == pytest.approx(0.0, abs=1e-9)
    assert list(result.gains_db.values()) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


@pytest.mark.parametrize("c_bus, load", [(0.0, 0.0), (30e-15, 200e-15)])
def test_sides_and_swaps_agree_with_the_differential_frame(c_bus, load):
    array = ideal_array()
    array.buses = {(half, side): c_bus for half in HALVES for side in "PN"}
    network, steps, outputs = frame_network(array, UNIT, load)
    for x in np.random.default_rng(7).normal(size=(4, 13)):
        expected = frame(x, c_bus=c_bus, c_load=load)
        assert run_frame(network, steps, outputs, x) == pytest.approx(expected, abs=1e-12)


def test_centre_gains_with_bus_and_load():
    array = with_parasitics(buses={(half, side): 30e-15 for half in HALVES for side in "PN"})
    array.outputs = {(name, side): 15e-15 for name in ("X0", "I", "Q", "X2") for side in "PN"}
    gain = 20 * np.log10(750 / 780 * 1560 / (1560 + 215))
    assert list(window(array, UNIT).gains_db.values()) == pytest.approx([gain] * 3, abs=1e-9)


def test_proportional_parasitic_keeps_the_window():
    array = ideal_array()
    for group in array.groups:
        group.sampled = 0.07 * group.units * UNIT
    array.buses = {(half, side): 30e-15 for half in HALVES for side in "PN"}
    result = window(array, UNIT)
    assert np.array(result.coefficients) == pytest.approx(DESIGN, abs=1e-15)


def test_fixed_parasitic_raises_a_one_unit_tap():
    result = window(with_parasitics(sampled={0: 2e-15}), UNIT, load=0.0)
    assert result.readings[0] / result.readings[4] == pytest.approx(27 / 725, rel=1e-12)
    assert result.coefficients[0] > DESIGN[0] * 1.07
    assert result.coef_error_pct == pytest.approx((result.coefficients[0] - DESIGN[0]) / DESIGN[6] * 100, rel=0.05)
    assert 50 < result.sidelobe_db < 59


def test_parasitic_to_the_input_only_shares():
    result = window(with_parasitics(shared={0: 2e-15}), UNIT, load=0.0)
    assert result.readings[0] / result.readings[4] == pytest.approx(25 / 725, rel=1e-12)
    assert result.readings[8] / result.readings[4] == pytest.approx(1.0, rel=1e-12)


def test_doubled_group():
    array = ideal_array()
    doubled = [replace(group, units=2 * group.units) if group.tap == 2 else group for group in array.groups]
    units = design_units()
    for side in "PN":
        units["2A", side][2] *= 2
    result = window(Array(doubled), UNIT, load=0.0)
    assert np.array(result.readings) == pytest.approx(x0_by_hand(units), rel=1e-12)
    assert result.coefficients[2] > 1.8 * DESIGN[2]
    assert result.sidelobe_db < 38


def test_mismatched_units_of_each_side():
    array = ideal_array()
    rng = np.random.default_rng(3)
    values = [UNIT * (1 + 0.05 * rng.normal(size=group.units)) for group in array.groups]
    units = {key: {} for key in design_units()}
    for group, own in zip(array.groups, values):
        units[group.half, group.side][group.tap] = own.sum()
    result = window(array, values, load=0.0)
    assert np.array(result.readings) == pytest.approx(x0_by_hand(units), rel=1e-12)
    assert np.array(result.readings) != pytest.approx(DESIGN, rel=1e-3)


def test_one_side_alone_moves_half_as_much():
    array = ideal_array()
    values = [np.full(group.units, UNIT) for group in array.groups]
    both = [own.copy() for own in values]
    for number, group in enumerate(array.groups):
        if group.tap == 0:
            both[number] *= 1.1
            if group.side == "P":
                values[number] *= 1.1
    one = window(array, values, load=0.0).readings[0] - DESIGN[0]
    two = window(array, both, load=0.0).readings[0] - DESIGN[0]
    assert one == pytest.approx(two / 2, rel=1e-3)
    assert one > 0


def test_bad_unit_values_fail():
    array = ideal_array()
    with pytest.raises(ValueError, match="unit lists"):
        frame_network(array, [np.full(3, UNIT)])
    values = [np.full(group.units, UNIT) for group in array.groups]
    values[5] = values[5][:-1]
    with pytest.raises(ValueError, match="positive unit values"):
        frame_network(array, values)
    values = [np.full(group.units, UNIT) for group in array.groups]
    values[0] = -values[0]
    with pytest.raises(ValueError, match="positive unit values"):
        frame_network(array, values)
    with pytest.raises(ValueError, match="no sub-group"):
        frame_network(Array([group for group in array.groups if group.half != "3B"]))
    network, steps, outputs = frame_network(array)
    with pytest.raises(ValueError, match="13 finite"):
        run_frame(network, steps, outputs, np.ones(12))


# NETLIST

@pytest.mark.parametrize("text, value", [("8.07f", 8.07e-15), ("2.57839e-15", 2.57839e-15), ("30fF", 30e-15),
                                         ("1meg", 1e6), ("4.03u", 4.03e-6), ("5m", 5e-3), ("12", 12.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1.2.3", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_schematic_cells_hold_the_window():
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text()
                     for name in ("pfb_slice0", "pfb_slice13", "pfb_slice2", "pfb_fft", "pfb_top"))
    array = array_from_netlist(text)
    for side in "PN":
        for name, groups in HALVES.items():
            found = {}
            for group in array.in_half(name, side):
                found[group.tap] = found.get(group.tap, 0) + group.units
            assert found == dict(groups), (name, side)

    # branch 3 is slice 13 reversed, its tap 11 on the slice's half A port
    group = next(group for group in array.groups if group.node == "XS3.T1AP")
    assert (group.tap, group.half, group.side, group.sampled) == (11, "3B", "P", pytest.approx(8.07e-15))
    assert array.buses["1A", "N"] == pytest.approx(37.5e-15)
    assert array.buses["0B", "P"] == pytest.approx(10e-15)
    assert array.outputs["Q", "N"] == pytest.approx(15e-15)


def test_extracted_nets_and_wiring_capacitors():
    array = array_from_netlist((CASES / "window_extracted.spice").read_text(), top="case_top")
    groups = {group.node: group for group in array.groups}
    assert sorted(groups) == ["XS0.NET_4_1", "XS0.NET_4_2", "XS0.NET_4_3", "XS0.T0AN", "XS0.T0AP"]
    expected = {
        "XS0.T0AP": (0, "P", 1, 3.3e-15, 5.7e-17),
        "XS0.NET_4_1": (4, "P", 3, 4.5235e-15, 0.0),
        "XS0.NET_4_2": (4, "P", 3, 0.0, 0.0),
        "XS0.T0AN": (0, "N", 1, 1e-16, 0.0),
        "XS0.NET_4_3": (4, "N", 6, 1e-16, 0.0),
    }
    for node, (tap, side, units, sampled, shared) in expected.items():
        group = groups[node]
        assert (group.tap, group.half, group.side, group.units) == (tap, "0A", side, units), node
        assert group.sampled == pytest.approx(sampled, abs=1e-22), node
        assert group.shared == pytest.approx(shared, abs=1e-22), node
    assert array.buses == {("0A", "P"): pytest.approx(34.3e-15), ("0A", "N"): pytest.approx(23.1e-15)}
    assert array.outputs == {("X0", "P"): pytest.approx(15e-15)}


def edited(old, new):
    text = (CASES / "window_extracted.spice").read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, message", [
    (edited("X14 net_4_2 VSS cap_cmim l=4.03u w=4.03u", "X14 net_4_2 VSS cap_cmim l=8u w=4.03u"), "not a unit"),
    (edited("X14 net_4_2 VSS cap_cmim", "X14 AP VSS cap_cmim"), "not a unit"),
    (edited("X2 net_4_2 GP4 VINP", "X2 t0ap GP4 VINP"), "sampled by taps 0 and 4"),
    (edited("X4 VINN GN4 net_4_3", "X4 VINN GP4 net_4_3"), "through gate"),
    (edited("X10 net_4_3 P1 AN", "X10 net_4_3 P1 VSS"), "no sharing switch"),
    (edited("X10 net_4_3 P1 AN", "X10 net_4_3 P1 AP"), "shares onto"),
    (edited("X17 net_4_3 VSS cap_cmim l=4.03u w=4.03u m=6", ""), "has no unit"),
    (edited("Cw4 net_4_1 VSS 4.5f", "Cw4 net_4_1 VSS 4.5q"), "cannot read"),
    (edited("Cw4 net_4_1 VSS 4.5f", "Rw4 net_4_1 VSS 4.5"), "only instances and capacitors"),
    (edited("XS0 VINP VINN GP0", "XS0 VINP GP0"), "ports"),
    (edited("X18 VSS VSS", "X19 t0ap VSS VINP VSS sg13_lv_nmos w=0.5u l=0.13u\nX18 VSS VSS"), "off finger"),
    (edited("X18 VSS VSS", "X19 VINN VSS AP VSS sg13_lv_nmos w=0.5u l=0.13u\nX18 VSS VSS"), "off finger"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        array_from_netlist(text, top="case_top")


def test_trimmed_unit_and_off_fingers():
    text = edited("X11 t0ap VSS cap_cmim l=4.03u w=4.03u", "X11 t0ap VSS cap_cmim l=3.9u w=3.9u\n"
                  "X19 t0ap VSS VINN VSS sg13_lv_nmos w=0.5u l=0.13u\nX20 VINP VSS t0an VSS sg13_lv_nmos w=0.5u l=0.13u")
    groups = {group.node: group for group in array_from_netlist(text, top="case_top").groups}
    trimmed = (1.5e-3 * 3.9 ** 2 + 40e-6 * 4 * 3.9) / (1.5e-3 * 4.03 ** 2 + 40e-6 * 4 * 4.03)
    assert (groups["XS0.T0AP"].units, groups["XS0.T0AP"].weight) == (1, pytest.approx(trimmed))
    assert groups["XS0.T0AP"].weight == pytest.approx(0.9374, abs=1e-4)
    assert (groups["XS0.NET_4_3"].units, groups["XS0.NET_4_3"].weight, groups["XS0.NET_4_3"].sizes) == (6, 6.0, ())
    assert sorted(groups) == ["XS0.NET_4_1", "XS0.NET_4_2", "XS0.NET_4_3", "XS0.T0AN", "XS0.T0AP"]

    # a trimmed unit holds its own share of the sample
    array = ideal_array()
    end = next(group for group in array.groups if group.tap == 0 and group.side == "P")
    end.sizes = ((3.9e-6, 3.9e-6),)
    network, _, _ = frame_network(array, UNIT, load=0.0)
    assert network.capacitance[network.index[end.node]] == pytest.approx(trimmed * UNIT)


def test_missing_top_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        array_from_netlist((CASES / "window_extracted.spice").read_text(), top="pfb_top")


# INPUT COUPLING

def test_input_coupling_of_the_extracted_case():
    couplings = input_coupling((CASES / "window_extracted.spice").read_text(), top="case_top")
    assert [(c.node, c.side, c.branch) for c in couplings] == [("XS0.T0AP", "P", 0)]
    assert couplings[0].own == pytest.approx(5.7e-17)
    branches, total = coupling_units(couplings)
    assert total == pytest.approx(5.7e-17 / 2 / UNIT)
    assert branches == {0: pytest.approx(total), 1: 0.0, 2: 0.0, 3: 0.0}


def test_input_coupling_cancels_and_adds():
    text = edited("Cw2 t0ap AP 5.72e-17", "Cw2 t0ap AP 5.72e-17\nCx1 t0ap VINN 5.7e-17\nCx2 VINN AN 2e-15\n"
                  "Cx3 AN VINP 0.5e-15")
    couplings = {c.node: c for c in input_coupling(text, top="case_top")}
    assert couplings["XS0.T0AP"].left == pytest.approx(0.0, abs=1e-24)
    assert (couplings["Z0AN"].own, couplings["Z0AN"].other) == (pytest.approx(2e-15), pytest.approx(0.5e-15))
    # the N side's own coupling adds to the P side's with the same sign
    assert coupling_units(couplings.values())[1] == pytest.approx(1.5e-15 / 2 / UNIT)

    text = edited("Cw1 t0ap VINP 5.7e-17", "Cw1 t0ap VINN 5.7e-17")
    assert coupling_units(input_coupling(text, top="case_top"))[1] == pytest.approx(-5.7e-17 / 2 / UNIT)


def test_input_coupling_of_a_garbled_netlist_fails():
    with pytest.raises(ValueError, match="cannot read"):
        input_coupling(edited("Cw1 t0ap VINP 5.7e-17", "Cw1 t0ap VINP 5.7x"), top="case_top")
    with pytest.raises(ValueError, match="no subcircuit"):
        input_coupling((CASES / "window_extracted.spice").read_text(), top="pfb_top")
