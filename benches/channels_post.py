import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from iwaku.channels import centre_figures, lobe_figures, sampling_phase
from iwaku.frames import sample_frames
from iwaku.waveform import crossings, read_wrdata

# FRAME PLAN
# Must match the BST source of channels.sp, which this script checks sample by sample.
FS = 200e6
AMPLITUDE = 0.2
FRAME0 = 11e-9
FRAME = 80e-9
LOBES = (0.2138, 0.4385)
# Frame 0, the first after start-up, carries no input and is read for the start-up offset alone.
SCHEDULE = [None, (), (("dc",), ("fs2",)), (("fs4", 0),), (("fs4", 90),),
            (("lobe", LOBES[0], 0),), (("lobe", LOBES[0], 90),), (("lobe", LOBES[1], 0),), (("lobe", LOBES[1], 90),)]
GATE_LEVEL = 0.8    # tap 0 gate line falling through VCM + 0.4 V, to place the frames


def stimulus(entry, frame, t):
    start = FRAME0 + frame * FRAME + 2.5e-9
    total = 0.0
    for tone in entry or ():
        if tone[0] == "dc":
            total += AMPLITUDE
        elif tone[0] == "fs4":
            total += AMPLITUDE * math.cos(2 * math.pi * FS / 4 * (t - start) + math.radians(tone[1]))
        elif tone[0] == "lobe":
            total += AMPLITUDE * math.cos(2 * math.pi * tone[1] * FS * (t - start) + math.radians(tone[2]))
        else:
            total += AMPLITUDE * math.cos(2 * math.pi * FS / 2 * (t - start))
    return total


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(run / "channels.dat",
                       required=["time", "v(valid)", "v(xdut.gp0)", "v(stim)"] +
                       [f"v({name})" for name in ("out0p", "out0n", "out1ip", "out1in",
                                                  "out1qp", "out1qn", "out2p", "out2n")])
    t = data["time"]
    vdd = float(np.max(data["v(valid)"]))

    # SAMPLING INSTANTS
    # one fall of the tap 0 gate line a frame, close behind the clock fall
    samples = crossings(t, data["v(xdut.gp0)"], GATE_LEVEL, "fall")
    if samples.size < len(SCHEDULE):
        raise SystemExit(f"channels: {samples.size} tap 0 samples, {len(SCHEDULE)} frames planned")
    samples = samples[:len(SCHEDULE)]
    nominal = FRAME0 + FRAME * np.arange(len(SCHEDULE)) + 2.5e-9
    lag = samples - nominal
    if np.any(np.abs(lag) > 1e-9):
        raise SystemExit(f"channels: tap 0 samples off their frames by {lag * 1e9} ns")

    # STIMULUS CHECK
    # every tap's sampling and the opening of O, 14.5 cycles after tap 0
    for frame, entry in enumerate(SCHEDULE):
        for n in [*range(13), 14.5]:
            when = samples[frame] + 5e-9 * n
            expected = stimulus(entry, frame, when)
            seen = float(np.interp(when, t, data["v(stim)"]))
            if abs(seen - expected) > 1e-3:
                raise SystemExit(f"channels: frame {frame} at {n} cycles, stimulus {seen:.4f} V, planned {expected:.4f} V")

    # READINGS AT VALID
    differential = {
        "X0": data["v(out0p)"] - data["v(out0n)"],
        "I": data["v(out1ip)"] - data["v(out1in)"],
        "Q": data["v(out1qp)"] - data["v(out1qn)"],
        "X2": data["v(out2p)"] - data["v(out2n)"],
    }
    readings = sample_frames(t, data["v(valid)"], differential, vdd / 2, open_last=True)
    if len(readings) < len(SCHEDULE):
        raise SystemExit(f"channels: {len(readings)} VALID windows, {len(SCHEDULE)} frames planned")
    readings = readings[:len(SCHEDULE)]

    # The effective sampling instant sits ahead of the gate-line crossing by the tracking lag, so its phase
    # is read from the fs/4 pairs themselves; fs/2 lags by twice that angle.
    steady, schedule = readings[1:], SCHEDULE[1:]
    phase = sampling_phase(steady, schedule)
    figures = centre_figures(steady, schedule, AMPLITUDE, phase_fs4=phase, phase_fs2=2 * phase)
    lobes = lobe_figures(steady, schedule, AMPLITUDE, figures["gains"]["0"])

    for frame, reading in enumerate(readings):
        print(f"frame {frame} {SCHEDULE[frame]}: " +
              " ".join(f"{name}={value * 1e3:.2f}mV" for name, value in reading.items()))
    for name, gain in figures["gains"].items():
        print(f"gain_{name.lower()}_db = {20 * math.log10(max(gain, 1e-6)):.4f}")
    print(f"gate_fall_lag_ps = {np.mean(lag) * 1e12:.1f}")
    print(f"sample_lag_ps = {phase / (2 * math.pi * FS / 4) * 1e12:.1f}")
    for name in ("ch1_gain_db", "min_gain_db", "gain_spread_db", "isolation_db"):
        print(f"{name} = {figures[name]:.4f}")
    for frequency, level in lobes["levels"].items():
        print(f"lobe at {frequency:.4f} fs: {20 * math.log10(max(level, 1e-9)):.2f} dB")
    print(f"sidelobe_db = {lobes['sidelobe_db']:.2f}")

    # START-UP
    # Frame 0 is the first that VALID marks after a ramped start-up and has no input.
    print(f"first_frame_offset_mv = {max(abs(value) for value in readings[0].values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
