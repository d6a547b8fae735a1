import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import netlist_to_events  # noqa: E402
from netlist_to_spice import ConversionError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "events_small.v"
PORTS = [("PHI1", "phi1"), ("RST_N", "rst_n"), ("A", "a"), ("B", "b"), ("Y", "y"), ("Q", "q")]


@pytest.fixture
def tiny(monkeypatch):
    monkeypatch.setitem(netlist_to_events.PORTS, "tiny", PORTS)


def lines_of(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def test_gates_and_flop(tiny):
    text, count = netlist_to_events.convert(CASE, "tiny")
    lines = lines_of(text)
    assert count == 3
    assert lines[0] == [".subckt", "tiny", "PHI1", "RST_N", "A", "B", "Y", "Q", "VDD", "VSS"]

    # nand2b: A_N inverted before the NAND
    inverter = next(l for l in lines if l[0] == "A1_a_nn")
    assert inverter[1] == "d_a" and inverter[-1] == "ev_inv"
    nand = next(l for l in lines if l[0] == "A1_0")
    assert nand[1:4] == [f"[{inverter[2]}", "d_b]", "d_0"] and nand[-1] == "ev_nand"

    # mux2: X = S ? A1 : A0
    low, high, join = (next(l for l in lines if l[0] == f"A2_{i}") for i in range(3))
    assert low[1] == "[d_0" and low[-1] == "ev_and"
    assert high[1:3] == ["[d_b", "d_a]"]
    assert join[-2:] == ["d_y", "ev_or"]

    # flop: D tied high, reset from the inverted RESET_B
    flop = next(l for l in lines if l[0] == "A3")
    assert flop[1:3] == ["d_vdd", "d_phi1"] and flop[3] == "null"
    assert flop[5:] == ["d_q", "null", "ev_flop"]
    assert ["Ahigh", "d_vdd", "ev_high"] in lines

    # bridges on every port, a kit buffer on each output and a kit inverter for each clock pin
    assert ["Ain_phi1", "[PHI1]", "[d_phi1]", "ev_in"] in lines
    assert ["Aout_q", "[d_q]", "[a_q]", "ev_out"] in lines
    assert ["Xout_q", "Q", "a_q", "VDD", "VSS", "sg13g2_buf_1"] in lines
    assert [l[2] for l in lines if l[0].startswith("Xload_phi1")] == ["PHI1"]


def test_unknown_cell_fails(tiny, tmp_path):
    netlist = tmp_path / "bad.v"
    netlist.write_text(CASE.read_text().replace("sg13g2_mux2_1", "sg13g2_mux4_1"))
    with pytest.raises(ConversionError, match="no event-driven form"):
        netlist_to_events.convert(netlist, "tiny")


def test_open_input_fails(tiny, tmp_path):
    netlist = tmp_path / "open.v"
    netlist.write_text(CASE.read_text().replace(".B(b),\n    .Y(_0_)", ".Y(_0_)"))
    with pytest.raises(ConversionError, match="pin B"):
        netlist_to_events.convert(netlist, "tiny")


def test_unknown_top_fails():
    with pytest.raises(ConversionError, match="no port table"):
        netlist_to_events.convert(CASE, "nomodule")


def test_every_gate_uses_the_pins_of_its_kit_cell():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
    ports = {name: set(pins.replace(" ", "").split(","))
             for name, pins in re.findall(r"(?m)^module (sg13g2_\w+) \(([^)]*)\)", models.read_text())}
    for cell, gates in netlist_to_events.GATES.items():
        inner = {output for _, _, output in gates if output.startswith("_")}
        for _, inputs, output in gates:
            for pin in inputs + [output]:
                pin = pin.lstrip("~")
                assert pin in ports[cell] or pin in inner, f"{cell}: no pin {pin}"
