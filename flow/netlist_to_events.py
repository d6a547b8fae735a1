#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from netlist_to_spice import PORTS, SUPPLIES, ConversionError, Nets, read_netlist

# KIT CELLS AS EVENT-DRIVEN GATES
# Each kit cell becomes ngspice's digital primitives, (model, inputs, output) with the cell's pin names;
# a name starting with ~ is an inverted copy of that pin, and a name starting with _ an inner node.
GATES = {
    "sg13g2_inv_1": [("inv", ["A"], "Y")],
    "sg13g2_buf_1": [("buf", ["A"], "X")],
    "sg13g2_and2_1": [("and", ["A", "B"], "X")],
    "sg13g2_and3_1": [("and", ["A", "B", "C"], "X")],
    "sg13g2_and4_1": [("and", ["A", "B", "C", "D"], "X")],
    "sg13g2_or2_1": [("or", ["A", "B"], "X")],
    "sg13g2_or3_1": [("or", ["A", "B", "C"], "X")],
    "sg13g2_or4_1": [("or", ["A", "B", "C", "D"], "X")],
    "sg13g2_nand2_1": [("nand", ["A", "B"], "Y")],
    "sg13g2_nand3_1": [("nand", ["A", "B", "C"], "Y")],
    "sg13g2_nand4_1": [("nand", ["A", "B", "C", "D"], "Y")],
    "sg13g2_nor2_1": [("nor", ["A", "B"], "Y")],
    "sg13g2_nor3_1": [("nor", ["A", "B", "C"], "Y")],
    "sg13g2_nor4_1": [("nor", ["A", "B", "C", "D"], "Y")],
    "sg13g2_xor2_1": [("xor", ["A", "B"], "X")],
    "sg13g2_xnor2_1": [("xnor", ["A", "B"], "Y")],
    "sg13g2_nand2b_1": [("nand", ["~A_N", "B"], "Y")],
    "sg13g2_nand3b_1": [("nand", ["~A_N", "B", "C"], "Y")],
    "sg13g2_nor2b_1": [("nor", ["A", "~B_N"], "Y")],
    "sg13g2_a21o_1": [("and", ["A1", "A2"], "_and"), ("or", ["_and", "B1"], "X")],
    "sg13g2_a21oi_1": [("and", ["A1", "A2"], "_and"), ("nor", ["_and", "B1"], "Y")],
    "sg13g2_o21ai_1": [("or", ["A1", "A2"], "_or"), ("nand", ["_or", "B1"], "Y")],
    "sg13g2_a22oi_1": [("and", ["A1", "A2"], "_and_a"), ("and", ["B1", "B2"], "_and_b"),
                       ("nor", ["_and_a", "_and_b"], "Y")],
    "sg13g2_a221oi_1": [("and", ["A1", "A2"], "_and_a"), ("and", ["B1", "B2"], "_and_b"),
                        ("nor", ["_and_a", "_and_b", "C1"], "Y")],
    "sg13g2_mux2_1": [("and", ["A0", "~S"], "_low"), ("and", ["A1", "S"], "_high"),
                      ("or", ["_low", "_high"], "X")],
}
FLOP = "sg13g2_dfrbpq_1"        # D, CLK, active-low RESET_B, Q

MODELS = """\
.model ev_inv d_inverter rise_delay=20p fall_delay=20p
.model ev_buf d_buffer rise_delay=20p fall_delay=20p
.model ev_and d_and rise_delay=20p fall_delay=20p
.model ev_or d_or rise_delay=20p fall_delay=20p
.model ev_nand d_nand rise_delay=20p fall_delay=20p
.model ev_nor d_nor rise_delay=20p fall_delay=20p
.model ev_xor d_xor rise_delay=20p fall_delay=20p
.model ev_xnor d_xnor rise_delay=20p fall_delay=20p
.model ev_flop d_dff clk_delay=150p reset_delay=150p ic=0
.model ev_high d_pullup
.model ev_low d_pulldown
.model ev_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ev_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
"""

# PIN LOADS
# The bridges load nothing and drive ideally, so each output keeps a kit buffer as its driver and each
# clock pin of a flop stays as a kit inverter on the clock line. The 30 RESET_B pins (5.1 fF each in the
# typical Liberty) are a kit capacitor on RST_N.
OUTPUT_CELL = "sg13g2_buf_1"        # X A VDD VSS
CLOCK_LOAD = "sg13g2_inv_1"         # Y A VDD VSS
RESET_LOAD = ("RST_N", "9.97u")


def digital(name):
    return "d_" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def convert(netlist, top):
    if top not in PORTS:
        raise ConversionError(f"no port table for module {top}")
    port_names = {bit: spice for spice, bit in PORTS[top]}
    directions, assigns, instances = read_netlist(netlist, top)
    if set(port_names) != set(directions):
        raise ConversionError("module ports differ from the port table")

    nets = Nets(list(port_names) + list(SUPPLIES))
    for left, right in assigns:
        nets.join(left, right)

    inputs = [bit for bit in port_names if directions[bit] == "input"]
    outputs = [bit for bit in port_names if directions[bit] == "output"]
    lines = [f"* {top} as event-driven gates, one for each kit cell of {netlist}",
             f".subckt {top} " + " ".join(spice for spice, _ in PORTS[top]) + " VDD VSS"]

    lines.append("")
    lines.append("* PORTS")
    for bit in inputs:
        lines.append(f"Ain_{digital(bit)[2:]} [{port_names[bit]}] [{digital(nets.find(bit))}] ev_in")
    for bit in outputs:
        name = digital(bit)[2:]
        lines.append(f"Aout_{name} [{digital(nets.find(bit))}] [a_{name}] ev_out")
        lines.append(f"Xout_{name} {port_names[bit]} a_{name} VDD VSS {OUTPUT_CELL}")
    clocks = [pins.get("CLK") for cell, _, pins in instances if cell == FLOP]
    for bit in inputs:
        for index in range(sum(nets.find(clock) == nets.find(bit) for clock in clocks if clock)):
            port = port_names[bit]
            lines.append(f"Xload_{port.lower()}_{index} load_{port.lower()}_{index} {port} VDD VSS {CLOCK_LOAD}")
    port, side = RESET_LOAD
    lines.append(f"Xload_{port.lower()} {port} VSS cap_cmim w={side} l={side}")

    lines.append("Ahigh d_vdd ev_high")
    lines.append("Alow d_vss ev_low")

    lines.append("")
    lines.append("* GATES")
    count = 0
    for cell, name, pins in instances:
        stem = "A" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")

        def node(pin):
            if pin.startswith("_"):
                return f"{digital(stem)}{pin}"
            inverted = pin.startswith("~")
            pin = pin.lstrip("~")
            if pins.get(pin) is None:
                raise ConversionError(f"pin {pin} of {cell} ({name}) is not connected")
            net = digital(nets.find(pins[pin]))
            if inverted:
                lines.append(f"{stem}_{pin.lower()}n {net} {net}_n{stem.lower()} ev_inv")
                return f"{net}_n{stem.lower()}"
            return net

        if cell == FLOP:
            reset = node("~RESET_B")
            lines.append(f"{stem} {node('D')} {node('CLK')} null {reset} {node('Q')} null ev_flop")
        elif cell in GATES:
            for index, (model, gate_inputs, output) in enumerate(GATES[cell]):
                nodes = [node(pin) for pin in gate_inputs]
                held = " ".join(nodes) if model in ("inv", "buf") else "[" + " ".join(nodes) + "]"
                lines.append(f"{stem}_{index} {held} {node(output)} ev_{model}")
        else:
            raise ConversionError(f"cell {cell} of instance {name} has no event-driven form")
        count += 1

    lines.append("")
    lines.append(MODELS.rstrip())
    lines.append(".ends")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description="Write a kit-cell netlist as ngspice event-driven gates.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="pfb_sequencer")
    args = parser.parse_args()
    try:
        text, count = convert(args.netlist, args.top)
    except (ConversionError, OSError) as error:
        sys.exit(f"error: {error}")
    Path(args.output).write_text(text)
    print(f"{args.output}: {count} cells")


if __name__ == "__main__":
    main()
