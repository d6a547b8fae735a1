import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.waveform import read_wrdata

OUTPUTS = (("X0 (DC)", "out0p", "out0n"), ("I (fs/4)", "out1ip", "out1in"),
           ("Q (fs/4)", "out1qp", "out1qn"), ("X2 (fs/2)", "out2p", "out2n"))


def main(source, target):
    data = read_wrdata(source, required=["time", "v(valid)", "v(stim)"])
    time = data["time"] * 1e9

    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(8, 7.5))
    axes[0].plot(time, data["v(stim)"] * 1e3, color="black", linewidth=0.8)
    axes[0].set_ylabel("input\n(mV)")
    for axis, (label, plus, minus) in zip(axes[1:], OUTPUTS):
        axis.plot(time, (data[f"v({plus})"] - data[f"v({minus})"]) * 1e3, linewidth=0.8)
        held = data["v(valid)"] > 0.5 * data["v(valid)"].max()
        axis.fill_between(time, 0, 1, where=held, color="0.9", transform=axis.get_xaxis_transform())
        axis.set_ylabel(f"{label}\n(mV)")
    axes[-1].set_xlabel("time (ns); shaded: VALID")
    figure.suptitle("Differential input and outputs, an fs/4 tone at half scale")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_outputs.py OUTPUTS_DAT PNG")
    main(sys.argv[1], sys.argv[2])
