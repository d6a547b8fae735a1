import cmath
import math
import numbers

OUTPUTS = ("X0", "I", "Q", "X2")
GAIN_FLOOR = 1e-6
ISOLATION_CAP_DB = 200.0


def decibels(ratio):
    """20 log10 of a ratio, with zero and negative ratios held at the floor."""
    return 20 * math.log10(max(ratio, GAIN_FLOOR))


def _tone(entry, frame):
    """(tone, sign) of one schedule entry, or None for a warmup frame."""
    if not isinstance(entry, tuple) or not entry:
        raise ValueError(f"frame {frame}: schedule entry {entry!r} is not a tuple")
    kind, arguments = entry[0], entry[1:]
    if kind == "warmup" and not arguments:
        return None
    if kind in ("dc", "fs2") and len(arguments) == 1:
        tone, sign = (kind,), arguments[0]
    elif kind == "fs4" and len(arguments) == 2:
        phase, sign = arguments
        if not isinstance(phase, numbers.Real) or not math.isfinite(phase):
            raise ValueError(f"frame {frame}: fs/4 phase {phase!r}")
        tone = (kind, round(phase % 360, 6))
    else:
        raise ValueError(f"frame {frame}: schedule entry {entry!r} not understood")
    if sign not in (1, -1):
        raise ValueError(f"frame {frame}: sign {sign!r} must be +1 or -1")
    return tone, sign


def _check_reading(reading, frame):
    try:
        values = {name: float(reading[name]) for name in OUTPUTS}
    except KeyError as missing:
        raise ValueError(f"frame {frame}: no {missing.args[0]} reading") from None
    except (TypeError, ValueError):
        raise ValueError(f"frame {frame}: reading {reading!r} is not a set of numbers") from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"frame {frame}: {name} is {value}")


def sampling_phase(readings, schedule):
    """Phase (radians at fs/4) of the real sampling instant against the nominal one.

    It is read from the two fs/4 tone pairs, whose nominal phases are 0 and 90
    degrees. Where the two pairs do not agree (I and Q no longer a quadrature
    pair) or the lag is beyond 30 degrees (1.7 ns, far more than any sampling
    delay), the nominal phase 0 is returned and the projections of
    centre_figures show the fault.
    """
    parts = _tone_parts(readings, schedule, 1.0)
    rotated = [complex(parts[("fs4", phase)]["I"], parts[("fs4", phase)]["Q"]) *
               cmath.exp(-1j * math.radians(phase)) for phase in (0.0, 90.0)]
    total = rotated[0] + rotated[1]
    if abs(total) <= 0.5 * (abs(rotated[0]) + abs(rotated[1])):
        return 0.0
    phase = cmath.phase(total)
    return phase if abs(phase) <= math.radians(30) else 0.0


def _tone_parts(readings, schedule, amplitude):
    """Tone-dependent part of every output for each tone pair, over 2 amplitude."""
    if len(readings) != len(schedule):
        raise ValueError(f"{len(readings)} readings for {len(schedule)} scheduled frames")
    pairs = {}
    for frame, (reading, entry) in enumerate(zip(readings, schedule)):
        _check_reading(reading, frame)
        parsed = _tone(entry, frame)
        if parsed is None:
            continue
        tone, sign = parsed
        if sign in pairs.setdefault(tone, {}):
            raise ValueError(f"frame {frame}: second {tone} tone with sign {sign:+d}")
        pairs[tone][sign] = reading

    unpaired = [tone for tone, frames in pairs.items() if len(frames) != 2]
    if unpaired:
        raise ValueError(f"tone without its inverted partner: {unpaired}")
    for tone in (("dc",), ("fs4", 0.0), ("fs4", 90.0), ("fs2",)):
        if tone not in pairs:
            raise ValueError(f"schedule has no {tone} pair")

    return {tone: {name: (frames[1][name] - frames[-1][name]) / (2 * amplitude)
                   for name in OUTPUTS}
            for tone, frames in pairs.items()}


def centre_figures(readings, schedule, amplitude, phase_fs4, phase_fs2):
    """Centre gains, spread and isolation of the four channels from tone pairs.

    phase_fs4 and phase_fs2 are the offsets (radians) of the real sampling
    instant against the nominal one.
    """
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"amplitude {amplitude} must be positive")
    if not (math.isfinite(phase_fs4) and math.isfinite(phase_fs2)):
        raise ValueError("phase offsets must be finite")
    # Dividing by cos(phase_fs2) is only sound near the peak; beyond 60 degrees
    # the bench has lost the fs/2 phase and the figure would be noise.
    if math.cos(phase_fs2) < 0.5:
        raise ValueError(f"fs/2 phase offset {phase_fs2:.3f} rad is too far from the peak")

    tone_part = _tone_parts(readings, schedule, amplitude)

    # GAINS
    def projection(phase_deg):
        part = tone_part[("fs4", phase_deg)]
        rotation = cmath.exp(-1j * (math.radians(phase_deg) + phase_fs4))
        return (complex(part["I"], part["Q"]) * rotation).real

    gains = {
        "0": tone_part[("dc",)]["X0"],
        "1I": projection(0.0),
        "1Q": projection(90.0),
        "2": tone_part[("fs2",)]["X2"] / math.cos(phase_fs2),
    }
    levels = [decibels(gain) for gain in gains.values()]

    # ISOLATION
    isolation = ISOLATION_CAP_DB
    for tone, part in tone_part.items():
        if tone[0] != "fs4":
            continue
        wanted = abs(complex(part["I"], part["Q"]))
        leak = max(abs(part["X0"]), abs(part["X2"]))
        if leak > 0:
            isolation = min(isolation, decibels(wanted / leak))

    return {
        "gains": gains,
        "ch1_gain_db": decibels(min(gains["1I"], gains["1Q"])),
        "min_gain_db": min(levels),
        "gain_spread_db": max(levels) - min(levels),
        "isolation_db": isolation,
    }
