import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iwaku.spectrum import sfdr_db
from iwaku.waveform import read_wrdata

GENERATOR = ROOT / "cells" / "pfb_bootstrap.spice"
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")

# bench nets of the generator ports and the tap-4 top plate, each side
SIDES = {
    "P": {"instance": "xbp", "VIN": "inp", "GATE": "gp4", "top_plate": "xslice.t4ap"},
    "N": {"instance": "xbn", "VIN": "inn", "GATE": "gn4", "top_plate": "xslice.t4an"},
}
SHARED = {"EN": "en", "PHI1": "phi1", "VDD": "vdd", "VSS": "0"}


# Devices are read from the cell, so that one added later is checked too.
def thin_oxide_devices(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.upper() for word in words[2:]]
        elif words[0][0] in "Xx" and len(words) > 5 and words[5].lower() in THIN_OXIDE:
            devices.append((words[0], [word.upper() for word in words[1:4]]))
    if ports is None or not devices:
        raise ValueError(f"{path}: no subcircuit or no thin-oxide device")
    return ports, devices


def worst_stress(nodes):
    ports, devices = thin_oxide_devices(GENERATOR)
    worst = (-1.0, "")
    for side, nets in SIDES.items():

        def wave(net):
            if net in ports:
                name = nets.get(net) or SHARED[net]
            else:
                name = f"{nets['instance']}.{net.lower()}"
            if name == "0":
                return numpy.zeros_like(nodes["time"])
            if name not in nodes:
                raise ValueError(f"the deck wrote no {name}")
            return nodes[name]

        checked = [(name, [wave(net) for net in terminals]) for name, terminals in devices]
        vin, gate, plate = nodes[nets["VIN"]], nodes[nets["GATE"]], nodes[nets["top_plate"]]
        checked.append(("sampling switch", [vin, gate, plate]))

        for name, (drain, gate_wave, source) in checked:
            for label, difference in (("gs", gate_wave - source), ("gd", gate_wave - drain), ("ds", drain - source)):
                peak = float(numpy.max(numpy.abs(difference)))
                if peak > worst[0]:
                    worst = (peak, f"{name} v{label}, {side} side")
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    held = read_wrdata(folder / "sampler_held.txt", required=["held", "tone_cycles"])
    cycles = numpy.unique(held["tone_cycles"])
    if cycles.size != 1:
        raise ValueError(f"tone cycles not constant: {cycles}")
    print(f"sfdr_db = {sfdr_db(held['held'], int(cycles[0])):.2f}")

    saved = read_wrdata(folder / "sampler_nodes.txt", required=["time"])
    nodes = {name[2:-1] if name.startswith("v(") else name: wave for name, wave in saved.items()}
    # The operating point leaves the floating top plates anywhere, so stress counts from the third
    # boosted gate on, when both sides have been sampled.
    boosted = numpy.flatnonzero(numpy.diff((nodes["gp4"] > numpy.max(nodes["vdd"])).astype(int)) == 1)
    if boosted.size < 3:
        raise ValueError("the tap-4 gate was boosted fewer than three times")
    start = boosted[2]
    nodes = {name: wave[start:] for name, wave in nodes.items()}
    peak, where = worst_stress(nodes)
    print(f"worst thin-oxide stress at {where}")
    print(f"stress_max_v = {peak:.3f}")


if __name__ == "__main__":
    main()
