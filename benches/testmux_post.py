import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iwaku.waveform import crossings, read_wrdata
from stress_post import THICK_OXIDE, THIN_OXIDE, describe, mos_devices, node_waves, worst_cases, worst_of

START = 3e-9            # supplies up and every shifter latched
SETTLED = 1e-9          # before the next control edge

# Control edges and the mux gate that is selected after each one (None: test path off)
STEPS = [(15e-9, "gh0"), (55e-9, "gh1"), (85e-9, "gh3"), (115e-9, "gh2"), (145e-9, None), (175e-9, None),
         (190e-9, None)]
GATES = ("gh0", "gh1", "gh2", "gh3")
SHIFTER_OUTPUTS = ("xtm.gh0", "xtm.gh0b", "xtm.gh1", "xtm.gh1b", "xtm.gh2", "xtm.gh2b",
                   "xtm.gh3", "xtm.gh3b", "enh", "enhb")


def column(data, node):
    for name in (node, f"v({node})"):
        if name in data:
            return data[name]
    raise SystemExit(f"testmux: node {node} not saved")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read_wrdata(run / "testmux.dat", required=["time"])
    except ValueError as error:
        raise SystemExit(f"testmux: {error}") from None
    time = data["time"]
    if time[-1] < STEPS[-1][0] - 1e-12:
        raise SystemExit(f"testmux: record ends at {time[-1] * 1e9:.1f} ns")
    vddh = float(np.median(column(data, "vddh")[time > START]))

    # MUX GATE LEVELS
    # read just before each control edge, on the gate chosen by the previous one
    high, low, errors = [], [], 0
    for (edge, selected), (following, _) in zip(STEPS, STEPS[1:]):
        moment = int(np.searchsorted(time, following - SETTLED))
        enable = column(data, "enh")[moment]
        for gate in GATES:
            level = column(data, f"xtm.{gate}")[moment]
            if gate == selected:
                high.append(level)
                errors += level < 0.9 * vddh
            else:
                low.append(level)
                errors += level > 0.1 * vddh
        if selected:
            high.append(enable)
            errors += enable < 0.9 * vddh
        else:
            low.append(enable)
            errors += enable > 0.1 * vddh
    gate_high = float(min(high))

    # SWITCHING TIMES
    # from the control edge to 90 % of VDDH on the gate chosen by it, and on ENH for the first one
    delays = []
    for edge, selected in STEPS:
        if selected:
            for node in ("xtm." + selected,) + (("enh",) if edge == STEPS[0][0] else ()):
                rises = crossings(time, column(data, node), 0.9 * vddh, "rise")
                rises = rises[rises > edge]
                delays.append(float(rises[0] - edge) if rises.size else np.inf)
    switch_ns = max(delays) * 1e9
    gate_low = float(max(low))

    # SHIFTER EXCURSIONS
    keep = time >= START
    outputs = {node: column(data, node)[keep] for node in SHIFTER_OUTPUTS}
    lowest = min(outputs, key=lambda node: outputs[node].min())
    highest = max(outputs, key=lambda node: outputs[node].max())

    # DEVICE STRESS
    devices = mos_devices(run / "run.sp")
    waves = node_waves({name[2:-1] if name.startswith("v(") else name: values
                        for name, values in data.items()}, devices)
    cases = worst_cases(devices, waves, time, START)
    thin = worst_of(cases, THIN_OXIDE)
    thick = worst_of(cases, THICK_OXIDE)

    figures = {
        "thick_max_v": thick["volts"], "thin_max_v": thin["volts"],
        "thick_worst": thick, "thin_worst": thin,
        "gate_high_v": gate_high, "gate_shortfall_mv": (vddh - gate_high) * 1e3, "gate_low_v": gate_low,
        "flip_errors": int(errors), "switch_ns": switch_ns,
        "output_min_v": float(outputs[lowest].min()), "output_min_node": lowest,
        "output_over_mv": float(outputs[highest].max() - vddh) * 1e3, "output_over_node": highest,
        "devices": len(devices),
        "thick_highest": sorted((case for case in cases if case["model"] in THICK_OXIDE),
                                key=lambda case: case["volts"], reverse=True)[:20],
    }
    (run / "testmux.json").write_text(json.dumps(figures, indent=1))

    print(f"devices checked: {len(devices)}")
    print(describe("thin-oxide worst", thin))
    print(describe("thick-oxide worst", thick))
    print(f"lowest shifter output: {lowest}, highest: {highest}")
    # The thick-oxide limit is VDDH itself, so the figure is printed to the microvolt: a residue of a few
    # tens of microvolts above VDDH must not round down to a pass
    print(f"thick_max_v = {figures['thick_max_v']:.6f}")
    for name in ("thin_max_v", "gate_high_v", "gate_shortfall_mv", "gate_low_v", "output_min_v", "output_over_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"switch_ns = {switch_ns:.3f}")
    print(f"flip_errors = {figures['flip_errors']}")


if __name__ == "__main__":
    main()
