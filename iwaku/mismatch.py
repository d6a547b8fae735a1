import math
from pathlib import Path

import numpy as np


FREQUENCY = 1e6
LOAD_SIZE = (11.5e-6, 11.5e-6)      # the benches' 200 fF output load


def unit_deck(array, header, raw="units.raw"):
    """Deck that measures every unit of the array as an instance of its own, and one output load.

    An instance with m=N takes one mismatch draw for all N units, so no m is used.
    Every capacitor is driven by its own AC source, and C = |i| / (2 pi f).
    """
    lines = ["* Window unit capacitors, one instance a unit", f'.include "{header}"', ""]
    count = 0
    for group in array.groups:
        lines.append(f"* {group.node}, tap {group.tap}, half {group.half}{group.side}")
        for width, length in group.unit_sizes():
            count += 1
            lines += [f"VU{count} u{count} 0 dc 0 ac 1",
                      f"XU{count} u{count} 0 cap_cmim w={width * 1e6:.3f}u l={length * 1e6:.3f}u"]
    lines += ["", "* OUTPUT LOAD",
              "VLOAD load 0 dc 0 ac 1",
              f"XLOAD load 0 cap_cmim w={LOAD_SIZE[0] * 1e6:.2f}u l={LOAD_SIZE[1] * 1e6:.2f}u",
              "", ".control", "set filetype=ascii", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"write {raw}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """The complex values of an ngspice ASCII raw file at its one frequency, by vector name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise ValueError(f"{path}: no variable list")

    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if points != 1:
        raise ValueError(f"{path}: {points} points, one frequency expected")
    if "complex" not in header.get("flags", ""):
        raise ValueError(f"{path}: not an AC result")

    names = [line.split()[1].lower() for line in lines[start:start + count] if len(line.split()) >= 3]
    if len(names) != count or lines[start + count].strip() != "Values:":
        raise ValueError(f"{path}: garbled variable list")
    fields = " ".join(lines[start + count + 1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise ValueError(f"{path}: {len(fields) - 1} values for {count} variables")

    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            real, imaginary = (float(part) for part in field.split(","))
        except ValueError:
            raise ValueError(f"{path}: {name} is not a complex number") from None
        values[name] = complex(real, imaginary)
    if not all(map(np.isfinite, values.values())):
        raise ValueError(f"{path}: NaN or infinite value")
    return values


def ac_capacitance(values, source):
    """Capacitance that a source of the one-point AC run drives, in F."""
    frequency = values.get("frequency")
    if frequency is None or not math.isclose(frequency.real, FREQUENCY, rel_tol=1e-6):
        raise ValueError("the run is not at the deck's frequency")
    current = values.get(f"i({source})", values.get(f"{source}#branch"))
    if current is None:
        raise ValueError(f"no current of {source}")
    result = abs(current) / (2 * math.pi * FREQUENCY)
    if not result > 0:
        raise ValueError(f"{source} draws no current")
    return result


def unit_values(array, values):
    """Measured units for each group of the array, and the output load, in F."""
    def capacitance(source):
        return ac_capacitance(values, source)

    units, count = [], 0
    for group in array.groups:
        units.append(np.array([capacitance(f"vu{count + k + 1}") for k in range(group.units)]))
        count += group.units
    if {f"i(vu{count + 1})", f"vu{count + 1}#branch"} & values.keys():
        raise ValueError(f"more units in the run than the {count} of the array")
    return units, capacitance("vload")
