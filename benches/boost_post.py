import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iwaku.waveform import crossings, read_wrdata
from stress_post import PAIRS, describe, mos_devices, node_waves, worst_cases

START = 10e-9           # clock generator settled
HIGH_SHARE = 0.9

# P1 and P2 are levels and open with their enables.
LINES = {
    "p1": {"line": "p1l", "driver": "xdp1", "channel": "sig1", "reference": "xp1a",
           "enable": "en1", "window": None},
    "p2": {"line": "p2l", "driver": "xdp2", "channel": "sig2", "reference": "xp2a",
           "enable": "en2", "window": None},
}


def threshold_column(setting):
    return f"@n.{setting['reference']}.nsg13_lv_nmos[vth]"


def first_after(times, moment, what):
    later = times[times > moment]
    if later.size == 0:
        raise SystemExit(f"boost: no {what} after {moment * 1e9:.2f} ns")
    return float(later[0])


def window(data, setting, half):
    """Opening and closing of the line's window, at half supply on the driver's inputs."""
    t = data["time"]
    enable = data[setting["enable"]]
    enabled = first_after(crossings(t, enable, half, "rise"), START, f"{setting['enable']} rise")
    disabled = first_after(crossings(t, enable, half, "fall"), enabled, f"{setting['enable']} fall")
    if setting["window"] is None:
        return enabled, disabled
    phase = data[setting["window"]]
    opened = first_after(crossings(t, phase, half, "rise"), enabled, f"{setting['window']} rise")
    closed = first_after(crossings(t, phase, half, "fall"), opened, f"{setting['window']} fall")
    if closed > disabled:
        raise SystemExit(f"boost: {setting['enable']} fell inside the {setting['window']} window")
    return opened, closed


def line_figures(data, setting, half):
    t = data["time"]
    line = data[setting["line"]]
    opened, closed = window(data, setting, half)

    inside = (t >= opened) & (t <= closed)
    top = int(np.argmax(line[inside]))
    peak = t[inside][top]
    settled = (t >= peak) & (t <= closed)
    if np.count_nonzero(settled) < 2:
        raise SystemExit(f"boost: {setting['line']} peaks at the end of its window")
    high = float(np.min(line[settled]))

    rises = crossings(t, line, HIGH_SHARE * high, "rise")
    rises = rises[(rises > opened) & (rises < closed)]
    if rises.size == 0:
        raise SystemExit(f"boost: {setting['line']} never reaches {HIGH_SHARE:.0%} of its high level")

    threshold = float(np.max(data[threshold_column(setting)][settled]))
    overdrive = float(np.min(line[settled] - data[setting["channel"]][settled])) - threshold
    return {
        "gate_high_v": high,
        "gate_peak_v": float(line[inside][top]),
        "threshold_v": threshold,
        "overdrive_v": overdrive,
        "line_rise_ns": (rises[0] - opened) * 1e9,
        "window_ns": [opened * 1e9, closed * 1e9],
    }


def forward_bias(devices, waves, time):
    """Largest forward bias of a source or drain junction, from START on."""
    keep = time >= START
    worst = {"volts": -np.inf}
    for name, model, terminals in devices:
        sign = 1.0 if model.endswith("pmos") else -1.0
        for terminal in ("d", "s"):
            bias = sign * (waves[terminals[terminal]][keep] - waves[terminals["b"]][keep])
            index = int(np.argmax(bias))
            if bias[index] > worst["volts"]:
                worst = {"instance": name, "model": model, "pair": f"v{terminal}b",
                         "volts": float(bias[index]), "time_ns": float(time[keep][index] * 1e9)}
    return worst


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    required = ["time", "vdd"]
    for setting in LINES.values():
        required += [setting["line"], setting["channel"], setting["enable"], threshold_column(setting)]
        required += [setting["window"]] if setting["window"] else []
    try:
        data = read_wrdata(run / "boost.dat", required=required)
    except ValueError as error:
        raise SystemExit(f"boost: {error}") from None
    time = data["time"]
    half = float(np.median(data["vdd"])) / 2

    figures = {}
    for label, setting in LINES.items():
        for name, value in line_figures(data, setting, half).items():
            figures[f"{label}_{name}"] = value
    labels = list(LINES)
    figures["gate_high_v"] = min(figures[f"{label}_gate_high_v"] for label in labels)
    figures["overdrive_v"] = min(figures[f"{label}_overdrive_v"] for label in labels)
    figures["line_rise_ns"] = max(figures[f"{label}_line_rise_ns"] for label in labels)

    # STRESS
    # the drivers' own devices and every switch whose gate is one of the lines
    lines = {setting["line"] for setting in LINES.values()}
    drivers = tuple(setting["driver"] + "." for setting in LINES.values())
    devices = [device for device in mos_devices(run / "run.sp")
               if device[0].startswith(drivers) or device[2]["g"] in lines]
    waves = node_waves(data, devices)
    cases = worst_cases(devices, waves, time, START)
    for first, second in PAIRS:
        pair = f"v{first}{second}"
        worst = max((case for case in cases if case["pair"] == pair), key=lambda case: case["volts"])
        figures[f"{pair}_max_v"] = worst["volts"]
        figures[f"{pair}_worst"] = worst
    figures["junction_forward"] = forward_bias(devices, waves, time)
    figures["devices"] = len(devices)
    (run / "boost.json").write_text(json.dumps(figures, indent=1))

    print(f"devices checked: {len(devices)}")
    for first, second in PAIRS:
        print(describe(f"worst v{first}{second}", figures[f"v{first}{second}_worst"]))
    print(describe("largest junction forward bias", figures["junction_forward"]))
    for label in labels:
        for name in ("gate_high_v", "gate_peak_v", "threshold_v", "overdrive_v", "line_rise_ns"):
            print(f"{label}_{name} = {figures[f'{label}_{name}']:.4f}")
    for name in ("gate_high_v", "overdrive_v", "line_rise_ns", "vgs_max_v", "vgd_max_v", "vds_max_v"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
