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


def _real(value, what, frame):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"frame {frame}: {what} {value!r}")
    return float(value)


def _tone(spec, frame):
    """Normalized tone of one schedule entry.

    ("dc",), ("fs2",), ("fs4", phase) or ("lobe", frequency over fs, phase),
    phases in degrees from the nominal sampling instant of tap 0.
    """
    if not isinstance(spec, tuple) or not spec:
        raise ValueError(f"frame {frame}: tone {spec!r} is not a tuple")
    kind, arguments = spec[0], spec[1:]
    if kind in ("dc", "fs2") and not arguments:
        return (kind,)
    if kind == "fs4" and len(arguments) == 1:
        return (kind, round(_real(arguments[0], "fs/4 phase", frame) % 360, 6))
    if kind == "lobe" and len(arguments) == 2:
        frequency = _real(arguments[0], "lobe frequency", frame)
        if not 0 < frequency < 0.5:
            raise ValueError(f"frame {frame}: lobe frequency {frequency} is not between 0 and fs/2")
        return (kind, round(frequency, 9), round(_real(arguments[1], "lobe phase", frame) % 360, 6))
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


def tone_parts(readings, schedule, amplitude, required=TONES):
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
    for tone in required:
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


def lobe_figures(readings, schedule, amplitude, centre_gain):
    """Channel 0's response to the lobe tones, and its side-lobe suppression in dB.

    Each lobe frequency is carried at two phases 90 degrees apart, whose X0
    parts are the real and imaginary parts of the response, so their root sum
    of squares is its magnitude whatever the sampling lag. centre_gain is the
    DC gain of channel 0; the suppression is taken at the highest lobe.
    """
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"amplitude {amplitude} must be positive")
    if not (math.isfinite(centre_gain) and centre_gain > 0):
        raise ValueError(f"channel 0 centre gain {centre_gain} must be positive")
    part = tone_parts(readings, schedule, amplitude, required=())

    phases = {}
    for tone in part:
        if tone[0] == "lobe":
            phases.setdefault(tone[1], []).append(tone[2])
    if not phases:
        raise ValueError("schedule has no lobe tone")

    levels = {}
    for frequency, carried in sorted(phases.items()):
        carried = sorted(carried)
        if len(carried) != 2 or not math.isclose((carried[1] - carried[0]) % 180, 90, abs_tol=1e-6):
            raise ValueError(f"lobe at {frequency} fs needs two phases 90 degrees apart, has {carried}")
        levels[frequency] = math.hypot(*(part[("lobe", frequency, phase)]["X0"] for phase in carried))

    highest = max(levels.values())
    suppression = ISOLATION_CAP_DB if highest == 0 else min(ISOLATION_CAP_DB, decibels(centre_gain / highest))
    return {"levels": levels, "sidelobe_db": suppression}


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
