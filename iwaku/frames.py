import numpy as np

from .waveform import crossings


def valid_windows(t, valid, threshold, open_last=False):
    """(start, end) of every complete high window of valid.

    With open_last, a last window still high at the end of the record is
    given the width of the complete window before it, so that a run can stop
    once the part of the window that is read has passed.
    """
    rises = crossings(t, valid, threshold, "rise")
    falls = crossings(t, valid, threshold, "fall")

    windows = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            windows.append((float(start), float(later[0])))
        elif open_last and windows:
            windows.append((float(start), float(start) + windows[-1][1] - windows[-1][0]))
    if not windows:
        raise ValueError("no complete VALID window in the record")
    return windows


def interval_mean(t, v, start, end):
    """Time average of v over [start, end], trapezoidal on the simulator's own steps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"interval {start:g} to {end:g} lies outside the record")

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (end - start))


def sample_frames(t, valid, signals, threshold, fraction=(0.4, 0.6), open_last=False):
    """Mean of every signal over the given fraction of each VALID window.

    Returns one dict a window, keyed like signals. open_last is as for
    valid_windows; the part read must still lie inside the record.
    """
    first, last = fraction
    if not 0 <= first < last <= 1:
        raise ValueError(f"fraction {fraction} is not an interval inside 0 to 1")

    t = np.asarray(t, dtype=float)
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape:
            raise ValueError(f"signal {name} has {values.size} points, time has {t.size}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"signal {name} holds NaN or infinite values")

    readings = []
    for start, end in valid_windows(t, valid, threshold, open_last):
        width = end - start
        begin, finish = start + first * width, start + last * width
        readings.append({name: interval_mean(t, values, begin, finish)
                         for name, values in signals.items()})
    return readings
