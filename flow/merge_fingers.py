import re
import sys
from collections import OrderedDict
from pathlib import Path

# Magic writes every finger of a drawn transistor as a device of its own. Fingers in parallel (same gate,
# bulk, model and length, drain and source on the same two nets) are written back as one device with
# ng fingers, summed width and summed junction geometry, which the kit's subcircuit takes as totals.
# Wiring capacitors are kept as they are.

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pufn]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups = OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            parameters = dict(word.split("=", 1) for word in words[6:])
            if "ng" in parameters or "m" in parameters:
                raise ValueError(f"device already has ng or m: {line}")
            key = (gate, bulk, model, parameters["l"], frozenset((drain, source)))
            group = groups.setdefault(key, {"name": words[0], "drain": drain, "source": source,
                                            "count": 0, **{name: 0.0 for name in SUMMED}})
            swapped = drain != group["drain"]
            group["count"] += 1
            group["w"] += value(parameters["w"])
            for name in ("as", "ad", "ps", "pd"):
                own = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[name] if swapped else name
                group[name] += value(parameters[own])
            others.append(("device", key))
        else:
            others.append(("line", line))

    written = set()
    out = []
    for kind, item in others:
        if kind == "line":
            out.append(item)
        elif item not in written:
            written.add(item)
            gate, bulk, model, length, _ = item
            group = groups[item]
            out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                       f"w={group['w'] * 1e6:.4g}u l={length} ng={group['count']} "
                       f"as={group['as'] * 1e12:.5g}p ad={group['ad'] * 1e12:.5g}p "
                       f"ps={group['ps'] * 1e6:.5g}u pd={group['pd'] * 1e6:.5g}u pre_layout=0")
    return out, sum(group["count"] for group in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"merge_fingers: {source} has continuation lines, which this script does not read")
    out, fingers, devices = merge(lines)
    out.insert(1, f"* fingers merged by flow/merge_fingers.py: {fingers} fingers into {devices} devices")
    target.write_text("\n".join(out) + "\n")
    print(f"{target}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
