from pathlib import Path

import numpy as np


def read_wrdata(path, required=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, the first column under its own
    header name (normally 'time').
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no header and data")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")
    if _is_number(names[0]):
        raise ValueError(f"{path}: first line is data, not names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise ValueError(f"{path}:{bad}: NaN or infinite value")

    columns = {name: data[:, i] for i, name in enumerate(names)}
    missing = [name for name in (required or ()) if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing column(s) {', '.join(missing)}")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise ValueError("NaN or infinite value in t, v or level")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])
