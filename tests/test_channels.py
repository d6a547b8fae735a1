import math

import pytest

from iwaku.channels import centre_figures, decibels, sampling_phase

SCHEDULE = [("warmup",), ("dc", 1), ("dc", -1), ("fs4", 0, 1), ("fs4", 0, -1),
            ("fs4", 90, 1), ("fs4", 90, -1), ("fs2", 1), ("fs2", -1)]
AMPLITUDE = 0.2


def readings(gains, phase_fs4=0.0, phase_fs2=0.0, leak=None, offset=0.01):
    """Outputs of a bank with the given channel gains and fs/4 leaks into X0 and X2."""
    leak = leak or {}
    frames = []
    for entry in SCHEDULE:
        out = {"X0": offset, "I": -offset, "Q": 2 * offset, "X2": -2 * offset}
        frames.append(out)
        if entry[0] == "warmup":
            continue
        sign = entry[-1] * AMPLITUDE
        if entry[0] == "dc":
            out["X0"] += sign * gains["0"]
        elif entry[0] == "fs4":
            phase = math.radians(entry[1]) + phase_fs4
            out["I"] += sign * gains["1I"] * math.cos(phase)
            out["Q"] += sign * gains["1Q"] * math.sin(phase)
            to_x0, to_x2 = leak.get(entry[1], (0.0, 0.0))
            out["X0"] += sign * to_x0
            out["X2"] += sign * to_x2
        elif entry[0] == "fs2":
            out["X2"] += sign * gains["2"] * math.cos(phase_fs2)
    return frames


def test_gains_and_worst_in_both_orders():
    gains = {"0": 0.80, "1I": 0.82, "1Q": 0.78, "2": 0.79}
    figures = centre_figures(readings(gains), SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["gains"] == pytest.approx(gains)
    assert figures["ch1_gain_db"] == pytest.approx(20 * math.log10(0.78))
    assert figures["min_gain_db"] == pytest.approx(20 * math.log10(0.78))
    assert figures["gain_spread_db"] == pytest.approx(20 * math.log10(0.82 / 0.78))

    gains = {"0": 0.75, "1I": 0.78, "1Q": 0.82, "2": 0.85}
    figures = centre_figures(readings(gains), SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["ch1_gain_db"] == pytest.approx(20 * math.log10(0.78))
    assert figures["min_gain_db"] == pytest.approx(20 * math.log10(0.75))
    assert figures["gain_spread_db"] == pytest.approx(20 * math.log10(0.85 / 0.75))


def test_phase_offsets_are_removed():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}
    figures = centre_figures(readings(gains, 0.3, -0.4), SCHEDULE, AMPLITUDE, 0.3, -0.4)
    assert figures["gains"] == pytest.approx(gains)
    assert figures["gain_spread_db"] == pytest.approx(0.0, abs=1e-9)


def test_dead_swapped_or_inverted_q():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}

    frames = readings({**gains, "1Q": -0.8})
    figures = centre_figures(frames, SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["gains"]["1Q"] == pytest.approx(-0.8)
    assert figures["ch1_gain_db"] == -120.0
    assert figures["min_gain_db"] == -120.0

    for frame in frames:
        frame["Q"] = 0.0
    assert centre_figures(frames, SCHEDULE, AMPLITUDE, 0.0, 0.0)["ch1_gain_db"] == -120.0

    frames = readings(gains)
    for frame in frames:
        frame["I"], frame["Q"] = frame["Q"], frame["I"]
    figures = centre_figures(frames, SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["gains"]["1I"] == pytest.approx(0.0, abs=1e-12)
    assert figures["ch1_gain_db"] == -120.0


def test_isolation_takes_worst_leak_in_both_orders():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}
    for leak in ({0: (0.008, 0.0), 90: (0.0, 0.0008)}, {0: (0.0, 0.0008), 90: (0.008, 0.0)}):
        figures = centre_figures(readings(gains, leak=leak), SCHEDULE, AMPLITUDE, 0.0, 0.0)
        assert figures["isolation_db"] == pytest.approx(40.0)

    figures = centre_figures(readings(gains, leak={90: (0.0, -0.08)}), SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["isolation_db"] == pytest.approx(20.0)

    assert centre_figures(readings(gains), SCHEDULE, AMPLITUDE, 0.0, 0.0)["isolation_db"] == 200.0


def test_decibels_floor():
    assert decibels(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert decibels(0.0) == -120.0
    assert decibels(-3.0) == -120.0


def test_bad_input_fails():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}
    good = readings(gains)

    with pytest.raises(ValueError, match="partner"):
        centre_figures(good[:-1], SCHEDULE[:-1], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="readings for"):
        centre_figures(good[:-1], SCHEDULE, AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="no Q"):
        centre_figures(good[:3] + [{"X0": 0, "I": 0, "X2": 0}] + good[4:], SCHEDULE, AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="nan"):
        centre_figures(good[:5] + [{**good[5], "I": math.nan}] + good[6:], SCHEDULE, AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="90"):
        centre_figures(good[:5] + good[7:], SCHEDULE[:5] + SCHEDULE[7:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="sign"):
        centre_figures(good, SCHEDULE[:2] + [("dc", 0)] + SCHEDULE[3:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="second"):
        centre_figures(good, SCHEDULE[:2] + [("dc", 1)] + SCHEDULE[3:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="not understood"):
        centre_figures(good, [("sweep", 1)] + SCHEDULE[1:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="amplitude"):
        centre_figures(good, SCHEDULE, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="peak"):
        centre_figures(good, SCHEDULE, AMPLITUDE, 0.0, 1.2)


def test_sampling_phase_from_the_fs4_pairs():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}
    assert sampling_phase(readings(gains, 0.3), SCHEDULE) == pytest.approx(0.3)
    assert sampling_phase(readings(gains, -0.2), SCHEDULE) == pytest.approx(-0.2)

    # unequal I and Q gains still give the phase of their mean
    uneven = {"0": 0.8, "1I": 0.9, "1Q": 0.7, "2": 0.8}
    assert sampling_phase(readings(uneven, 0.0), SCHEDULE) == pytest.approx(0.0, abs=1e-12)


def test_sampling_phase_of_a_broken_quadrature_is_nominal():
    inverted_q = {"0": 0.8, "1I": 0.8, "1Q": -0.8, "2": 0.8}
    assert sampling_phase(readings(inverted_q, 0.3), SCHEDULE) == 0.0
    dead_q = {"0": 0.8, "1I": 0.8, "1Q": 0.0, "2": 0.8}
    phase = sampling_phase(readings(dead_q, 0.0), SCHEDULE)
    figures = centre_figures(readings(dead_q, 0.0), SCHEDULE, AMPLITUDE, phase, 2 * phase)
    assert figures["ch1_gain_db"] < -60


def test_sampling_phase_needs_both_fs4_pairs():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}
    with pytest.raises(ValueError):
        sampling_phase(readings(gains)[:5], SCHEDULE[:5])


def test_sampling_phase_of_swapped_i_and_q_is_nominal():
    gains = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}
    frames = readings(gains, 0.1)
    for frame in frames:
        frame["I"], frame["Q"] = frame["Q"], frame["I"]
    phase = sampling_phase(frames, SCHEDULE)
    assert phase == 0.0
    figures = centre_figures(frames, SCHEDULE, AMPLITUDE, phase, 2 * phase)
    assert figures["gains"]["1I"] < 0.2
