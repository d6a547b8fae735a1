import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.waveform import read_wrdata

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK_OXIDE = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
GROUND = ("0", "gnd")

START = 91e-9           # cycle 0 of the second frame
# The kit's own standard cells of the sequencer run between the core rails, and their inner nets are not
# saved; they are counted and left out by name.
KIT_LOGIC = "xdut.xseq."


# NETLIST
def logical_lines(path, seen=None, title=False):
    """Lines of a deck and the files it includes, joined and without comments or control blocks."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"stress: netlist {path} not found")
    seen = seen if seen is not None else set()
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())

    joined = []
    for raw in path.read_text().splitlines()[1 if title else 0:]:
        text = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not joined:
                raise SystemExit(f"stress: {path} starts with a continuation line")
            joined[-1] += " " + text.lstrip()[1:]
        else:
            joined.append(text.strip())

    lines, in_control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".include":
            target = Path(line.split(None, 1)[1].strip().strip("'\""))
            lines += logical_lines(target if target.is_absolute() else path.parent / target, seen)
        else:
            lines.append(line.lower())
    return lines


def read_netlist(path):
    """Subcircuit definitions and top-level lines of a deck."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(path, title=True):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SystemExit(f"stress: nested .subckt {words[1]}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise SystemExit("stress: .ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(words)
        else:
            top.append(words)
    if current is not None:
        raise SystemExit(f"stress: .subckt {current} has no .ends")
    return subcircuits, top


def instance_parts(words):
    """Nodes and subcircuit name of an X line."""
    names = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        names.append(word)
    if len(names) < 2:
        raise SystemExit(f"stress: cannot read instance line '{' '.join(words)}'")
    return names[:-1], names[-1]


def mos_devices(path):
    """Every MOS instance of the flattened deck as (path, model, {terminal: node})."""
    subcircuits, top = read_netlist(path)
    devices = []

    def walk(lines, prefix, nets):
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nodes, model = instance_parts(words)
            name = prefix + words[0]
            local = [nets.get(node, node if node in GROUND else prefix + node) for node in nodes]
            if model in THIN_OXIDE + THICK_OXIDE:
                if len(local) != 4:
                    raise SystemExit(f"stress: {name} has {len(local)} terminals")
                devices.append((name, model, dict(zip(TERMINALS, local))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(local):
                    raise SystemExit(f"stress: {name} has {len(local)} nodes, {model} has {len(ports)} ports")
                walk(body, name + ".", dict(zip(ports, local)))

    walk(top, "", {})
    if not devices:
        raise SystemExit(f"stress: no MOS device in {path}")
    return devices


# STRESS
def node_waves(data, devices):
    """Waveform of every device node; stops with the list of nodes that were not saved."""
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - set(GROUND))
    missing = [node for node in nodes if node not in data]
    if missing:
        shown = " ".join(missing[:20])
        raise SystemExit(f"stress: {len(missing)} device nodes not saved, for example {shown}")
    waves = {node: data[node] for node in nodes}
    for name in GROUND:
        waves[name] = np.zeros_like(data["time"])
    return waves


def worst_cases(devices, waves, time, start=0.0):
    """Largest |V(a) - V(b)| of each device over each terminal pair, from start on."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise SystemExit("stress: no data after the start of the record")
    cases = []
    for name, model, terminals in devices:
        for first, second in PAIRS:
            difference = np.abs(waves[terminals[first]][keep] - waves[terminals[second]][keep])
            index = int(np.argmax(difference))
            cases.append({"instance": name, "model": model, "pair": f"v{first}{second}",
                          "volts": float(difference[index]), "time_ns": float(time[keep][index] * 1e9)})
    return cases


def worst_of(cases, models):
    chosen = [case for case in cases if case["model"] in models]
    if not chosen:
        return None
    return max(chosen, key=lambda case: case["volts"])


def describe(label, case):
    return (f"{label}: {case['instance']} {case['pair']} {case['volts']:.3f} V "
            f"at {case['time_ns']:.2f} ns ({case['model']})")


def save_cards(devices, width=8):
    """.save cards for every device node, for pasting into a deck."""
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - set(GROUND))
    cards = []
    for index in range(0, len(nodes), width):
        cards.append((".save " if index == 0 else "+ ") + " ".join(f"v({node})" for node in nodes[index:index + width]))
    return "\n".join(cards)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    everything = mos_devices(run / "run.sp")
    devices = [device for device in everything if not device[0].startswith(KIT_LOGIC)]

    # Regenerates the deck's save list after a cell gains a device or a net
    if sys.argv[1:] == ["--save-list"]:
        print(save_cards(devices))
        return

    try:
        data = read_wrdata(run / "stress.dat", required=["time"])
    except ValueError as error:
        raise SystemExit(f"stress: {error}") from None
    time = data["time"]
    if time[-1] < START + 80e-9:
        raise SystemExit(f"stress: record ends at {time[-1] * 1e9:.1f} ns, before the end of the second frame")
    cases = worst_cases(devices, node_waves(data, devices), time, START)

    thin = worst_of(cases, THIN_OXIDE)
    thick = worst_of(cases, THICK_OXIDE)
    if thin is None or thick is None:
        raise SystemExit("stress: the deck holds no thin-oxide or no thick-oxide device")
    worst = sorted(cases, key=lambda case: case["volts"], reverse=True)
    figures = {
        "thin_max_v": thin["volts"],
        "thick_max_v": thick["volts"],
        "thin_worst": thin,
        "thick_worst": thick,
        "devices": len(devices),
        "thin_highest": [case for case in worst if case["model"] in THIN_OXIDE][:20],
        "thick_highest": [case for case in worst if case["model"] in THICK_OXIDE][:20],
    }
    (run / "stress.json").write_text(json.dumps(figures, indent=1))

    print(f"devices checked: {len(devices)}, kit-cell sequencer devices left out: {len(everything) - len(devices)}")
    print(describe("thin-oxide worst", thin))
    print(describe("thick-oxide worst", thick))
    print(f"thin_max_v = {thin['volts']:.4f}")
    print(f"thick_max_v = {thick['volts']:.6f}")


if __name__ == "__main__":
    main()
