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
LOW_SHARE = 0.05
KICK_SHARE = 0.95
HOLD_SHARE = 0.99
# XKU conducts from about one threshold on its gate KG, so the kick is timed from KG at a tenth of VDD
KICK_GATE_SHARE = 0.1
KICK_SPAN = 1e-9
# PG and KZ settle onto the line within a few tenths of a nanosecond of the kick
HOLD_SETTLE = 0.3e-9
IDLE_SETTLE = 2e-9
IDLE_SPAN = 2e-9
PARTS = ("driver", "gates", "wire")

# P1 and P2 are levels and open with their enables. Each line reaches its driver, its switch gates (on
# node gates) and its wire through probes of its own, named probe plus d, g and w.
LINES = {
    "p1": {"line": "p1l", "driver": "xdp1", "channel": "sig1", "reference": "xp1a",
           "enable": "en1", "window": None, "kick": "p1k", "gates": "p1g", "probe": "vp1"},
    "p2": {"line": "p2l", "driver": "xdp2", "channel": "sig2", "reference": "xp2a",
           "enable": "en2", "window": None, "kick": "p2k", "gates": "p2g", "probe": "vp2"},
}
# supply probe of the drivers alone; None where the bench has none
IDLE_PROBE = "i(vidle)"


def threshold_column(setting):
    return f"@n.{setting['reference']}.nsg13_lv_nmos[vth]"


def probe_column(setting, part):
    return f"i({setting['probe']}{part[0]})"


def columns(setting):
    names = [setting["line"], setting["channel"], setting["enable"], setting["kick"],
             f"{setting['driver']}.kg", threshold_column(setting)]
    names += [probe_column(setting, part) for part in PARTS]
    return names + ([setting["window"]] if setting["window"] else [])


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


def line_figures(data, setting, half, supply, common):
    t = data["time"]
    line = data[setting["line"]]
    opened, closed = window(data, setting, half)
    inside = (t >= opened) & (t <= closed)
    if np.count_nonzero(inside) < 2:
        raise SystemExit(f"boost: the window of {setting['line']} has no time points")
    peak = float(np.max(line[inside]))

    done, figures = kick_figures(data, setting, opened, closed)
    held = (t >= done) & (t <= closed)
    quiet = (t >= done + HOLD_SETTLE) & (t <= closed)
    if np.count_nonzero(quiet) < 2:
        raise SystemExit(f"boost: the kick of {setting['line']} ends with its window")
    high = float(np.min(line[held]))

    rises = crossings(t, line, HIGH_SHARE * high, "rise")
    rises = rises[(rises > opened) & (rises < closed)]
    if rises.size == 0:
        raise SystemExit(f"boost: {setting['line']} never reaches {HIGH_SHARE:.0%} of its high level")

    threshold = float(np.max(data[threshold_column(setting)][held]))
    overdrive = float(np.min(line[held] - data[setting["channel"]][held])) - threshold
    figures.update({
        "gate_high_v": high,
        "gate_peak_v": peak,
        "threshold_v": threshold,
        "overdrive_v": overdrive,
        "line_rise_ns": (rises[0] - opened) * 1e9,
        "window_ns": [opened * 1e9, closed * 1e9],
        "kick_share": (peak - supply) / common,
        # mean current out of the line into its driver, from the kick's end and settling to the window's end
        "hold_current_ua": float(np.trapezoid(data[probe_column(setting, "driver")][quiet], t[quiet])
                                 / (t[quiet][-1] - t[quiet][0])) * 1e6,
    })
    return figures


def kick_figures(data, setting, opened, closed):
    """End of the kick, and the line capacitance by part as charge over the line's lift in the kick.

    The kick's time is taken at 95 % of the lift to the line's highest level in the window, and the hold
    starts at 99 %, so that the slow tail of a large line's kick is not counted as droop.
    """
    t = data["time"]
    line = data[setting["line"]]
    kick = data[setting["kick"]]
    gate = data[f"{setting['driver']}.kg"]
    level = KICK_GATE_SHARE * float(np.median(data["vdd"]))
    starts = crossings(t, gate, level, "rise")
    starts = starts[(starts > opened) & (starts < closed)]
    if starts.size == 0:
        raise SystemExit(f"boost: no kick of {setting['line']} in its window")
    first = int(np.searchsorted(t, starts[0]))
    end = int(np.searchsorted(t, min(starts[0] + KICK_SPAN, closed)))
    last = first + int(np.argmax(line[first:end + 1]))
    if last - first < 2:
        raise SystemExit(f"boost: the kick of {setting['line']} has no time points")
    span = slice(first, last + 1)
    lift = float(line[last] - line[first])
    step = float(kick[last] - kick[first])
    if lift <= 0 or step <= lift:
        raise SystemExit(f"boost: {setting['line']} rose {lift:.3f} V for a kick of {step:.3f} V")
    after = slice(first, int(np.searchsorted(t, closed)))
    top = float(np.max(line[after]))
    lifted = {share: crossings(t[after], line[after], line[first] + share * (top - line[first]), "rise")
              for share in (KICK_SHARE, HOLD_SHARE)}
    if not all(times.size for times in lifted.values()):
        raise SystemExit(f"boost: {setting['line']} never completes its kick")

    figures = {"kick_ns": (lifted[KICK_SHARE][0] - starts[0]) * 1e9, "kick_start_v": float(line[first])}
    for part in PARTS:
        charge = float(np.trapezoid(data[probe_column(setting, part)][span], t[span]))
        figures[f"{part}_ff"] = charge / lift * 1e15
    figures["line_ff"] = sum(figures[f"{part}_ff"] for part in PARTS)
    figures["boost_ff"] = figures["line_ff"] * lift / (step - lift)
    figures["boost_ratio"] = figures["boost_ff"] / figures["line_ff"]
    return float(lifted[HOLD_SHARE][0]), figures


def idle_current(data, lines, supply):
    """Mean current of the drivers' supply from every line low and settled to the end of the record."""
    t = data["time"]
    settled = START
    for line in lines:
        high = np.flatnonzero(data[line] > LOW_SHARE * supply)
        if high.size:
            settled = max(settled, float(t[min(high[-1] + 1, t.size - 1)]) + IDLE_SETTLE)
    keep = t >= settled
    if t[-1] - settled < IDLE_SPAN:
        raise SystemExit(f"boost: the lines are low and settled for only {(t[-1] - settled) * 1e9:.2f} ns")
    return float(np.trapezoid(data[IDLE_PROBE][keep], t[keep]) / (t[keep][-1] - t[keep][0])) * 1e6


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
    required = ["time", "vdd", "vcm"] + ([IDLE_PROBE] if IDLE_PROBE else [])
    for setting in LINES.values():
        required += columns(setting)
    try:
        data = read_wrdata(run / "boost.dat", required=required)
    except ValueError as error:
        raise SystemExit(f"boost: {error}") from None
    time = data["time"]
    supply = float(np.median(data["vdd"]))
    common = float(np.median(data["vcm"]))
    half = supply / 2

    figures = {}
    for label, setting in LINES.items():
        for name, value in line_figures(data, setting, half, supply, common).items():
            figures[f"{label}_{name}"] = value
    labels = list(LINES)
    figures["gate_high_v"] = min(figures[f"{label}_gate_high_v"] for label in labels)
    figures["overdrive_v"] = min(figures[f"{label}_overdrive_v"] for label in labels)
    figures["line_rise_ns"] = max(figures[f"{label}_line_rise_ns"] for label in labels)
    if IDLE_PROBE:
        figures["vdd_idle_ua"] = idle_current(data, [setting["line"] for setting in LINES.values()], supply)

    # STRESS
    # the drivers' own devices and every switch whose gate is one of the lines
    gates = {setting["gates"] for setting in LINES.values()}
    drivers = tuple(setting["driver"] + "." for setting in LINES.values())
    devices = [device for device in mos_devices(run / "run.sp")
               if device[0].startswith(drivers) or device[2]["g"] in gates]
    if not all(any(device[2]["g"] == gate for device in devices) for gate in gates):
        raise SystemExit(f"boost: no switch found on one of {', '.join(sorted(gates))}")
    waves = node_waves(data, devices)
    cases = worst_cases(devices, waves, time, START)
    for first, second in PAIRS:
        pair = f"v{first}{second}"
        worst = max((case for case in cases if case["pair"] == pair), key=lambda case: case["volts"])
        figures[f"{pair}_max_v"] = worst["volts"]
        figures[f"{pair}_worst"] = worst
    figures["device_max_v"] = {}
    for case in cases:
        figures["device_max_v"].setdefault(case["instance"], {})[case["pair"]] = case["volts"]
    figures["junction_forward"] = forward_bias(devices, waves, time)
    figures["devices"] = len(devices)
    (run / "boost.json").write_text(json.dumps(figures, indent=1))

    print(f"devices checked: {len(devices)}")
    for first, second in PAIRS:
        print(describe(f"worst v{first}{second}", figures[f"v{first}{second}_worst"]))
    print(describe("largest junction forward bias", figures["junction_forward"]))
    for label in labels:
        for name in ("gate_high_v", "gate_peak_v", "threshold_v", "overdrive_v", "line_rise_ns", "kick_ns",
                     "kick_start_v", "kick_share", "hold_current_ua", "driver_ff", "gates_ff", "wire_ff", "line_ff", "boost_ff",
                     "boost_ratio"):
            print(f"{label}_{name} = {figures[f'{label}_{name}']:.4f}")
    names = ["gate_high_v", "overdrive_v", "line_rise_ns", "vgs_max_v", "vgd_max_v", "vds_max_v"]
    for name in names + (["vdd_idle_ua"] if IDLE_PROBE else []):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
