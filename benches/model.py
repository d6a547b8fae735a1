import math
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iwaku.charge import HALVES
from iwaku.frames import sample_frames
from iwaku.mismatch import read_raw
from iwaku.model import array_from_netlist, window
from iwaku.runs import ngspice, setting
from iwaku.switches import PAIRS, STATES, Blocks, add_switches, keep_cells
from iwaku.waveform import read_wrdata

TOP = ROOT / "cells" / "pfb_top.spice"
FRAMES = ROOT / "benches" / "model_frames.sp"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_CELLS = ("pfb_slice0", "pfb_slice13", "pfb_slice2", "pfb_fft", "pfb_top")
AMPLITUDE = 0.2         # differential, as in model_frames.sp
OUTPUTS = ("out1ip", "out1in", "out1qp", "out1qn")





def block_model(folder, netlist, header):
    """Channel-1 centre gain of the charge model, with the switches measured in block runs."""
    text = netlist.read_text() + "\n" + TOP.read_text()
    try:
        array = array_from_netlist(keep_cells(text, MODEL_CELLS))
        blocks = Blocks(text, array)
    except ValueError as error:
        sys.exit(f"model: {netlist} and {TOP}: {error}")

    # BLOCK RUNS
    runs = {}
    for state in STATES:
        raw = folder / f"{state}.raw"
        raw.unlink(missing_ok=True)
        (folder / f"{state}.sp").write_text(blocks.deck(header, netlist, state, raw.name))
        ngspice("model", folder, f"{state}.sp")
        try:
            runs[state], unit, load = blocks.capacitance(read_raw(raw))
        except ValueError as error:
            sys.exit(f"model: {state} run: {error}")

    # SAMPLING RUNS
    levels = (-AMPLITUDE, AMPLITUDE)
    records = []
    for name, level in zip(("low", "high"), levels):
        data = folder / f"sampling_{name}.dat"
        data.unlink(missing_ok=True)
        (folder / f"sampling_{name}.sp").write_text(blocks.sampling_deck(header, netlist, level, data.name))
        ngspice("model", folder, f"sampling_{name}.sp")
        try:
            records.append(read_wrdata(data))
        except ValueError as error:
            sys.exit(f"model: sampling run: {error}")

    # MODEL
    fixed = window(array, unit, load).gains_db["ch1"]
    try:
        add_switches(array, runs, unit, blocks.wiring())
        held = blocks.held(*records, levels)
    except ValueError as error:
        sys.exit(f"model: {error}")
    for group in array.groups:
        group.held = held[group.node]
    gain = window(array, unit, load).gains_db["ch1"]

    print(f"unit {unit * 1e15:.3f} fF, output load {load * 1e15:.2f} fF")
    for half in HALVES:
        for side in "PN":
            plates = sum(group.switches for group in array.in_half(half, side))
            print(f"half {half}{side}: switches {plates * 1e15:.2f} fF on the top plates and "
                  f"{array.switches[half, side] * 1e15:.2f} fF on the bus, P1 channels "
                  f"{array.channels['P1', half, side] * 1e15:.2f} fF")
    for name in PAIRS:
        for side in "PN":
            print(f"output {name}{side}: switches {array.switches[name, side] * 1e15:.2f} fF, "
                  f"F2 channel {array.channels['F2', name, side] * 1e15:.2f} fF, "
                  f"O channel {array.channels['O', name, side] * 1e15:.2f} fF")
    for tap in range(13):
        shares = [group.held for group in array.groups if group.tap == tap]
        print(f"tap {tap}: held {min(shares):.5f} to {max(shares):.5f} of the tracked input")
    print(f"model_fixed_gain_db = {fixed:.4f}")
    return gain


def whole_circuit(folder, netlist, header):
    """Channel-1 centre gain of the transistors, |I + jQ| of one fs/4 frame over its amplitude."""
    kit = Path(setting("model", "PDK_ROOT")) / "ihp-sg13g2" / STDCELLS
    cells = "" if re.search(r"(?im)^\.subckt\s+sg13g2_buf_1\b", netlist.read_text()) else f'.include "{kit}"'
    deck = Template(FRAMES.read_text()).substitute(HEADER=header, NETLIST=netlist, STDCELLS=cells, ROOT=ROOT)
    (folder / "frames.sp").write_text(deck)
    (folder / "frames.dat").unlink(missing_ok=True)
    ngspice("model", folder, "frames.sp")

    try:
        data = read_wrdata(folder / "frames.dat", required=["time", "v(valid)"] + [f"v({name})" for name in OUTPUTS])
        time = data["time"]
        signals = {"I": data["v(out1ip)"] - data["v(out1in)"], "Q": data["v(out1qp)"] - data["v(out1qn)"]}
        readings = sample_frames(time, data["v(valid)"], signals, float(np.max(data["v(valid)"])) / 2, open_last=True)
        if len(readings) != 1:
            raise ValueError(f"{len(readings)} VALID windows, 1 frame planned")
        gain = math.hypot(readings[0]["I"], readings[0]["Q"]) / AMPLITUDE
        if not (math.isfinite(gain) and gain > 0):
            raise ValueError("no channel-1 tone in the reading")
    except ValueError as error:
        sys.exit(f"model: {error}")
    for frame, reading in enumerate(readings):
        print(f"frame {frame}: I {reading['I'] * 1e3:.3f} mV, Q {reading['Q'] * 1e3:.3f} mV")
    return 20 * math.log10(gain)


def main():
    folder = Path(setting("model", "SIGNOFF_DIR"))
    netlist = Path(setting("model", "SIGNOFF_NETLIST"))
    header = Path(setting("model", "SIGNOFF_HEADER"))

    model = block_model(folder, netlist, header)
    transistors = whole_circuit(folder, netlist, header)
    print(f"model_gain_db = {model:.4f}")
    print(f"transistor_gain_db = {transistors:.4f}")
    print(f"ch1_gain_error_db = {abs(model - transistors):.4f}")


if __name__ == "__main__":
    main()
