import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.waveform import crossings, read_wrdata

START = 3e-9            # the first phi1 fall under a steady enable pattern comes after this
HALF_PERIOD = 2.5e-9


def gaps_after(t, clk, edge, falling, rising, level):
    """Gap from the fall of one phase to the rise of the other, for each clock edge of the record."""
    ticks = crossings(t, clk, level, edge)
    ticks = ticks[(ticks > START) & (ticks < t[-1] - HALF_PERIOD)]
    falls = crossings(t, falling, level, "fall")
    rises = crossings(t, rising, level, "rise")
    gaps = []
    for tick in ticks:
        fall = falls[(falls > tick) & (falls < tick + HALF_PERIOD)]
        if len(fall) != 1:
            raise SystemExit(f"clkgen: {len(fall)} phase falls after the clock edge at {tick * 1e9:.2f} ns")
        rise = rises[(rises > fall[0]) & (rises < tick + HALF_PERIOD)]
        if len(rise) != 1:
            raise SystemExit(f"clkgen: {len(rise)} phase rises after the fall at {fall[0] * 1e9:.2f} ns")
        gaps.append(rise[0] - fall[0])
    if not gaps:
        raise SystemExit(f"clkgen: no clock {edge} edge in the record")
    return gaps


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(run / "clkgen.dat", required=["time", "v(clk)", "v(phi1)", "v(phi2)", "v(vdd)"])
    t = data["time"]
    level = float(np.median(data["v(vdd)"])) / 2

    after_phi1 = gaps_after(t, data["v(clk)"], "fall", data["v(phi1)"], data["v(phi2)"], level)
    after_phi2 = gaps_after(t, data["v(clk)"], "rise", data["v(phi2)"], data["v(phi1)"], level)
    gaps = np.array(after_phi1 + after_phi2)

    figures = {
        "gap_min_ns": gaps.min() * 1e9,
        "gap_max_ns": gaps.max() * 1e9,
        "gaps": len(gaps),
    }
    (run / "clkgen.json").write_text(json.dumps({**figures, "after_phi1_ns": [g * 1e9 for g in after_phi1],
                                                 "after_phi2_ns": [g * 1e9 for g in after_phi2]}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
