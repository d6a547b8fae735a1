import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.charge import BOLTZMANN, frame_network

C_UNIT = 25e-15
COUNTED = ("S", "R", "RO", "P2", "F1", "F2")

# first member of each join, against the .noise run that measured it
JOINS = {
    ("P2", "tap0A"): "P20", ("P2", "tap1A"): "P21", ("P2", "tap2A"): "P22", ("P2", "tap3A"): "P23",
    ("F1", "tap0A"): "F10A", ("F1", "tap8B"): "F10B", ("F1", "tap1A"): "F11A", ("F1", "tap5B"): "F11B",
    ("F2", "tap0A"): "F2X0", ("F2", "tap8B"): "F2I", ("F2", "tap5B"): "F2Q", ("F2", "tap2A"): "F2X2",
}
OUTPUT_NODES = {"out0": "X0", "out1i": "I", "out1q": "Q", "out2": "X2"}
# Tap 4 and tap 8 sample on rows with switches of their own, read on a 5-unit row. The rows' kT/C charges
# are independent, so the group's voltage variance is the row's times its share of the units.
ROW_SHARE = {"S4A": 5 / 29, "S8B": 5 / 29}


def measured(log):
    found = dict(re.findall(r"(?m)^noise_rms (\w+) (\S+)$", log))
    if not found:
        raise SystemExit("noise: no noise_rms lines in run.log")
    values = {}
    for name, text in found.items():
        value = float(text)
        if not math.isfinite(value) or value <= 0:
            raise SystemExit(f"noise: {name} gave {text}")
        values[name] = value ** 2
    return values


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    variance = measured((run / "run.log").read_text())

    # NODE CAPACITANCES FROM THE RESET NOISE
    # a lone reset leaves kT/C on its node, so these runs also size the bus and the output node (ADC load
    # and parasitics) at this corner
    bus = [variance[f"R{m}{half}"] for m in range(4) for half in "AB"]
    c_bus = BOLTZMANN * kelvin / (sum(bus) / len(bus))
    out = [variance[f"RO{name}"] for name in OUTPUT_NODES.values()]
    c_node = BOLTZMANN * kelvin / (sum(out) / len(out))

    network, steps, outputs = frame_network(C_UNIT, c_bus, 0.0, c_node)

    # VARIANCES, DIFFERENTIAL
    # A node run gives one side, so twice that is differential. A join run gives the difference across
    # the switch; each of two equal halves moves by half of it, in opposite senses, and the common-value
    # model of the charge equations takes 2 kT / C_total, which is half that variance.
    noisy = []
    for step in steps:
        first = step.members[0][0]
        if step.phase not in COUNTED and not step.phase.startswith("S"):
            noisy.append(replace(step, variance=0.0))
        elif step.kind == "sample":
            name = f"{step.phase}{first[-1]}"
            noisy.append(replace(step, variance=2 * variance[name] * ROW_SHARE.get(name, 1.0)))
        elif step.phase == "R":
            noisy.append(replace(step, variance=2 * variance[f"R{first[3:]}"]))
        elif step.phase == "RO":
            noisy.append(replace(step, variance=2 * variance[f"RO{OUTPUT_NODES[first]}"]))
        else:
            noisy.append(replace(step, variance=variance[JOINS[(step.phase, first)]] / 2))
    counted = network.noise_variance(noisy, outputs)

    # O OPENING
    # The ADC's own sampling, left out of the row. The output keeps its share of the difference across O.
    pair = 60 * C_UNIT + 2 * c_bus
    share = (pair / (pair + c_node)) ** 2
    with_o = {name: counted[name] + 2 * share * variance[f"O{name}"] for name in counted}

    def channels(table):
        return {"0": table["X0"], "1": table["I"] + table["Q"], "2": table["X2"]}

    for name, value in channels(counted).items():
        print(f"noise_ch{name}_uvrms = {math.sqrt(value) * 1e6:.2f}")
    print(f"bus_parasitic_ff = {c_bus * 1e15:.2f}")
    print(f"output_node_ff = {c_node * 1e15:.2f}")
    print(f"noise_with_o_uvrms = {math.sqrt(max(channels(with_o).values())) * 1e6:.2f}")
    print(f"noise_uvrms = {math.sqrt(max(channels(counted).values())) * 1e6:.2f}")


if __name__ == "__main__":
    main()
