import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.frames import sample_frames
from iwaku.tester import coef_error_pct, coefficients, tap_error_pct, verdict
from iwaku.waveform import read_wrdata

TAPS = 13


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(run / "testmode.dat",
                       required=["time", "v(toutp)", "v(toutn)", "v(out0p)", "v(out0n)", "v(valid)"])
    vdd = float(np.max(data["v(valid)"]))
    signals = {"tout": data["v(toutp)"] - data["v(toutn)"],
               "x0": data["v(out0p)"] - data["v(out0n)"]}
    # TOUT settles on the tester's 5 pF with a time constant of 6 to 8 ns, so it is read late in the window
    readings = sample_frames(data["time"], data["v(valid)"], signals, vdd / 2, fraction=(0.7, 0.9),
                             open_last=True)
    if len(readings) < TAPS + 1:
        raise SystemExit(f"testmode: {len(readings)} VALID windows, {TAPS + 1} frames planned")
    readings = readings[:TAPS + 1]

    tout = [reading["tout"] for reading in readings]
    tester = verdict(tout[:TAPS], tout[TAPS])
    coefs = tester.coefficients
    direct = coefficients([reading["x0"] for reading in readings[:TAPS]], readings[TAPS]["x0"])

    for tap, (reading, coef, x0) in enumerate(zip(readings, coefs, direct)):
        print(f"tap {tap}: tout {reading['tout'] * 1e3:.3f} mV, x0 {reading['x0'] * 1e3:.3f} mV, "
              f"coefficient {coef * 240:.3f}/240 (at X0 {x0 * 240:.3f}/240)")
    print(f"zero: tout {tout[TAPS] * 1e3:.3f} mV")
    print(f"coef_error_x0_pct = {coef_error_pct(direct):.4f}")
    print(f"predicted_sidelobe_db = {tester.sidelobe_db:.3f}")
    print(f"coef_error_pct = {tester.coef_error_pct:.4f}")
    # the one-unit taps against one unit
    print(f"end_tap_error_pct = {tap_error_pct(coefs, (0, TAPS - 1)):.3f}")
    print(f"tester_pass = {int(tester.passed)}")


if __name__ == "__main__":
    main()
