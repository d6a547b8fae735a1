import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import boost_post
from iwaku.waveform import read_wrdata

# RO opens in phi1 and O in phi2; F1 is the reference kick of a large line
boost_post.LINES = {
    "ro": {"line": "rol", "driver": "xdro", "channel": "sigr", "reference": "xro", "enable": "en", "window": "phi1"},
    "o": {"line": "ol", "driver": "xdo", "channel": "sigo", "reference": "xo", "enable": "en", "window": "phi2"},
    "f1": {"line": "f1l", "driver": "xdf1", "channel": "sigf", "reference": "xf1", "enable": "en", "window": "phi1"},
}


def main():
    boost_post.main()

    # KICK SHARE
    # peak lift above VDD as a share of VCM, the figure that the boost capacitors are sized by
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = json.loads((run / "boost.json").read_text())
    data = read_wrdata(run / "boost.dat", required=["vdd", "vcm"])
    supply = float(np.median(data["vdd"]))
    common = float(np.median(data["vcm"]))
    for label in boost_post.LINES:
        print(f"{label}_kick_share = {(figures[f'{label}_gate_peak_v'] - supply) / common:.4f}")


if __name__ == "__main__":
    main()
