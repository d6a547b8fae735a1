import cmath
import math
import numbers

OUTPUTS = ("X0", "I", "Q", "X2")
TONES = (("dc",), ("fs4", 0.0), ("fs4", 90.0), ("fs2",))
GAIN_FLOOR = 1e-6
ISOLATION_CAP_DB = 200.0


def decibels(ratio):
    """20 log10 of a ratio, with zero and negative ratios held at the floor."""
    return 20 * math.log10(max(ratio, GAIN_FLOOR))


def _tone(spec, frame):
    """Normalized tone of one schedule entry: ("dc",), ("fs2",) or ("fs4", phase in degrees)."""
    if not isinstance(spec, tuple) or not spec:
        raise ValueError(f"frame {frame}: tone {spec!r} is not a tuple")
    kind, arguments = spec[0], spec[1:]
    if kind in ("dc", "fs2") and not arguments:
        return (kind,)
    if kind == "fs4" and len(arguments) == 1:
        phase = arguments[0]
        if not isinstance(phase, numbers.Real) or not math.isfinite(phase):
            raise ValueError(f"frame {frame}: fs/4 phase {phase!r}")
        return (kind, round(phase % 360, 6))
    raise ValueError(f"frame {frame}: tone {spec!r} not understood")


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
    return values


def tone_parts(readings, schedule, amplitude):
    """Tone-dependent part of every output, a tone's frame less the zero frame, over the amplitude.

    A schedule entry is the tuple of tones that its frame carries, each at the
    given amplitude; the one empty entry is the zero-input frame.
    """
    if len(readings) != len(schedule):
        raise ValueError(f"{len(readings)} readings for {len(schedule)} scheduled frames")
    values = [_check_reading(reading, frame) for frame, reading in enumerate(readings)]

    zero, carried = None, {}
    for frame, entry in enumerate(schedule):
        if not isinstance(entry, tuple):
            raise ValueError(f"frame {frame}: schedule entry {entry!r} is not a tuple")
        if not entry:
            if zero is not None:
                raise ValueError(f"frame {frame}: second zero-input frame")
            zero = frame
        for spec in entry:
            tone = _tone(spec, frame)
            if tone in carried:
                raise ValueError(f"frame {frame}: {tone} already carried by frame {carried[tone]}")
            carried[tone] = frame
    if zero is None:
        raise ValueError("schedule has no zero-input frame")
    for tone in TONES:
        if tone not in carried:
            raise ValueError(f"schedule has no {tone} frame")

    return {tone: {name: (values[frame][name] - values[zero][name]) / amplitude for name in OUTPUTS}
            for tone, frame in carried.items()}


def sampling_phase(readings, schedule, amplitude=1.0):
    """Phase (radians at fs/4) of the real sampling instant against the nominal one.

    It is read from the two fs/4 tones, whose nominal phases are 0 and 90
    degrees. Where the two do not agree (I and Q no longer a quadrature pair)
    or the lag is beyond 30 degrees (1.7 ns, far more than any sampling
    delay), the nominal phase 0 is returned and the projections of
    centre_figures show the fault.
    """
    parts = tone_parts(readings, schedule, amplitude)
    rotated = [complex(parts[("fs4", phase)]["I"], parts[("fs4", phase)]["Q"]) *
               cmath.exp(-1j * math.radians(phase)) for phase in (0.0, 90.0)]
    total = rotated[0] + rotated[1]
    if abs(total) <= 0.5 * (abs(rotated[0]) + abs(rotated[1])):
        return 0.0
    phase = cmath.phase(total)
    return phase if abs(phase) <= math.radians(30) else 0.0


def centre_figures(readings, schedule, amplitude, phase_fs4, phase_fs2):
    """Centre gains, spread and isolation of the four channels.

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

    part = tone_parts(readings, schedule, amplitude)

    # GAINS
    def projection(phase_deg):
        tone = part[("fs4", phase_deg)]
        rotation = cmath.exp(-1j * (math.radians(phase_deg) + phase_fs4))
        return (complex(tone["I"], tone["Q"]) * rotation).real

    gains = {
        "0": part[("dc",)]["X0"],
        "1I": projection(0.0),
        "1Q": projection(90.0),
        "2": part[("fs2",)]["X2"] / math.cos(phase_fs2),
    }
    levels = [decibels(gain) for gain in gains.values()]

    # ISOLATION
    # A channel-1 tone at any phase is a mix of the two quadrature tones, so its
    # worst leak into X0 or X2 is the root sum of squares of their two leaks.
    quadrature = (part[("fs4", 0.0)], part[("fs4", 90.0)])
    wanted = min(abs(complex(tone["I"], tone["Q"])) for tone in quadrature)
    leak = max(math.hypot(quadrature[0][name], quadrature[1][name]) for name in ("X0", "X2"))
    isolation = ISOLATION_CAP_DB if leak == 0 else min(ISOLATION_CAP_DB, decibels(wanted / leak))

    return {
        "gains": gains,
        "ch1_gain_db": decibels(min(gains["1I"], gains["1Q"])),
        "min_gain_db": min(levels),
        "gain_spread_db": max(levels) - min(levels),
        "isolation_db": isolation,
    }
