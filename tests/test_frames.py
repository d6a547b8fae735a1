import numpy as np
import pytest

from iwaku.frames import sample_frames, valid_windows

EDGE = 0.1e-9


def record():
    """VALID high from 10 to 30 ns and 50 to 70 ns, cut off at both ends.

    Time steps are dense in the first half of each window, as a simulator's
    would be after an event, so only a time-weighted mean gets the centre.
    """
    pieces = [np.linspace(0, 10e-9, 11)]
    for start in (10e-9, 50e-9):
        pieces.append(np.linspace(start, start + 10e-9, 201)[1:])
        pieces.append(np.linspace(start + 10e-9, start + 40e-9, 7)[1:])
    pieces.append(np.linspace(90e-9, 100e-9, 11)[1:])
    edges = [(0, 1.2), (2e-9, 1.2), (2e-9 + EDGE, 0),
             (10e-9, 0), (10e-9 + EDGE, 1.2), (30e-9, 1.2), (30e-9 + EDGE, 0),
             (50e-9, 0), (50e-9 + EDGE, 1.2), (70e-9, 1.2), (70e-9 + EDGE, 0),
             (95e-9, 0), (95e-9 + EDGE, 1.2), (100e-9, 1.2)]
    times, levels = zip(*edges)
    t = np.union1d(np.concatenate(pieces), times)
    valid = np.interp(t, times, levels)
    return t, valid


def test_complete_windows_only():
    t, valid = record()
    windows = valid_windows(t, valid, 0.6)
    assert np.ravel(windows) == pytest.approx([10.05e-9, 30.05e-9, 50.05e-9, 70.05e-9], abs=1e-15)


def test_time_weighted_mean_per_window():
    t, valid = record()
    level = np.where(t < 40e-9, 1.0, -2.0)
    frames = sample_frames(t, valid, {"ramp": t, "level": level}, 0.6)

    assert len(frames) == 2
    assert frames[0]["ramp"] == pytest.approx(20.05e-9, rel=1e-9)
    assert frames[1]["ramp"] == pytest.approx(60.05e-9, rel=1e-9)
    assert [frame["level"] for frame in frames] == pytest.approx([1.0, -2.0])

    early = sample_frames(t, valid, {"ramp": t}, 0.6, fraction=(0.1, 0.3))
    assert early[0]["ramp"] == pytest.approx(14.05e-9, rel=1e-9)


def test_no_complete_window_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="no complete"):
        sample_frames(t, np.zeros_like(t), {"x": t}, 0.6)
    with pytest.raises(ValueError, match="no complete"):
        valid_windows(t, np.where(t > 5e-9, 1.2, 0.0), 0.6)


def test_bad_signals_fail():
    t, valid = record()
    with pytest.raises(ValueError, match="points"):
        sample_frames(t, valid, {"x": t[:-1]}, 0.6)
    with pytest.raises(ValueError, match="NaN"):
        sample_frames(t, valid, {"x": np.where(t > 80e-9, np.nan, 0.0)}, 0.6)
    with pytest.raises(ValueError, match="fraction"):
        sample_frames(t, valid, {"x": t}, 0.6, fraction=(0.6, 0.4))


def test_open_last_window_takes_the_previous_width():
    t, valid = record()
    longer = np.concatenate((t, np.linspace(100e-9, 110e-9, 11)[1:]))
    valid = np.concatenate((valid, np.full(10, 1.2)))
    windows = valid_windows(longer, valid, 0.6, open_last=True)
    assert windows[-1] == pytest.approx((95.05e-9, 115.05e-9), abs=1e-15)
    frames = sample_frames(longer, valid, {"ramp": longer}, 0.6, open_last=True)
    assert len(frames) == 3
    assert frames[2]["ramp"] == pytest.approx(105.05e-9, rel=1e-9)
    assert len(sample_frames(longer, valid, {"ramp": longer}, 0.6)) == 2


def test_open_last_window_must_reach_its_read_part():
    t, valid = record()
    with pytest.raises(ValueError, match="outside the record"):
        sample_frames(t, valid, {"ramp": t}, 0.6, open_last=True)
