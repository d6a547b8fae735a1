import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.waveform import crossings, read_wrdata

START = 10e-9           # after reset and the first loaded phi1
LINE_LEVEL = 0.5        # a signal switch conducts above its node (at most 0.2 V) plus a threshold

PHI1_ENABLES = ("se0", "se4", "se12", "re", "roe", "f1e")
PHI2_ENABLES = ("f2e",)
# a line that must be off before the next one turns on, or two joins would overlap
LINE_PAIRS = (("gp12", "p1l"), ("gp12", "p2l"), ("p2l", "f1l"), ("f1l", "f2l"), ("f1l", "ol"), ("f2l", "rl"), ("ol", "rl"))


def edges(t, v, level):
    both = np.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall")))
    return np.sort(both[both > START])


def windows(t, phase, level):
    rises = crossings(t, phase, level, "rise")
    falls = crossings(t, phase, level, "fall")
    return [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]


def enable_margin(t, enable, phase, level):
    """Least distance from an enable edge to the window around it; negative if it moves inside one."""
    spans = windows(t, phase, level)
    worst = np.inf
    for moment in edges(t, enable, level):
        for rise, fall in spans:
            if rise <= moment <= fall:
                worst = min(worst, -min(moment - rise, fall - moment))
        closed = [fall for _, fall in spans if fall < moment]
        opened = [rise for rise, _ in spans if rise > moment]
        if closed and opened:
            worst = min(worst, moment - closed[-1], opened[0] - moment)
    return worst


def line_gap(t, first, second):
    """Least time from the first line switching off to the second switching on after it."""
    offs = crossings(t, first, LINE_LEVEL, "fall")
    ons = crossings(t, second, LINE_LEVEL, "rise")
    gaps = [ons[ons > off][0] - off for off in offs[offs > START] if np.any(ons > off)]
    if not gaps:
        raise SystemExit("phases: no line hand-over found in the record")
    return min(gaps)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ("phi1", "phi2") + PHI1_ENABLES + PHI2_ENABLES + ("gp12", "rl", "p1l", "p2l", "f1l", "f2l", "ol")
    data = read_wrdata(run / "phases.dat", required=["time"] + [f"v(xdut.{name})" for name in names])
    t = data["time"]
    signal = {name: data[f"v(xdut.{name})"] for name in names}
    level = float(np.max(signal["phi1"])) / 2

    # NON-OVERLAP GAP
    gaps = []
    for first, second in (("phi1", "phi2"), ("phi2", "phi1")):
        falls = crossings(t, signal[first], level, "fall")
        rises = crossings(t, signal[second], level, "rise")
        gaps += [rises[rises > fall][0] - fall for fall in falls[falls > START] if np.any(rises > fall)]
    if not gaps:
        raise SystemExit("phases: no clock edges after reset")

    figures = {
        "gap_min_ns": min(gaps) * 1e9,
        "gap_max_ns": max(gaps) * 1e9,
        "enable_margin_ns": min([enable_margin(t, signal[name], signal["phi1"], level) for name in PHI1_ENABLES] +
                                [enable_margin(t, signal[name], signal["phi2"], level) for name in PHI2_ENABLES]) * 1e9,
        "line_gap_ns": min(line_gap(t, signal[first], signal[second]) for first, second in LINE_PAIRS) * 1e9,
    }
    (run / "phases.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
