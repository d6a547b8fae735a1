import math

import pytest

from iwaku.channels import centre_figures, decibels, lobe_figures, sampling_phase

SCHEDULE = [(), (("dc",), ("fs2",)), (("fs4", 0),), (("fs4", 90),)]
AMPLITUDE = 0.2
EVEN = {"0": 0.8, "1I": 0.8, "1Q": 0.8, "2": 0.8}


def readings(gains, phase_fs4=0.0, phase_fs2=0.0, leak=None, offset=0.01, schedule=SCHEDULE):
    """Outputs of a bank with the given channel gains and fs/4 leaks into X0 and X2."""
    leak = leak or {}
    frames = []
    for entry in schedule:
        out = {"X0": offset, "I": -offset, "Q": 2 * offset, "X2": -2 * offset}
        frames.append(out)
        for tone in entry:
            if tone[0] == "dc":
                out["X0"] += AMPLITUDE * gains["0"]
            elif tone[0] == "fs4":
                phase = math.radians(tone[1]) + phase_fs4
                out["I"] += AMPLITUDE * gains["1I"] * math.cos(phase)
                out["Q"] += AMPLITUDE * gains["1Q"] * math.sin(phase)
                to_x0, to_x2 = leak.get(tone[1], (0.0, 0.0))
                out["X0"] += AMPLITUDE * to_x0
                out["X2"] += AMPLITUDE * to_x2
            elif tone[0] == "fs2":
                out["X2"] += AMPLITUDE * gains["2"] * math.cos(phase_fs2)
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


def test_offsets_are_removed_by_the_zero_frame():
    for offset in (0.0, 0.05, -0.03):
        figures = centre_figures(readings(EVEN, offset=offset), SCHEDULE, AMPLITUDE, 0.0, 0.0)
        assert figures["gains"] == pytest.approx(EVEN)


def test_frame_order_does_not_matter():
    schedule = [(("fs4", 90),), (("fs4", 0),), (), (("fs2",), ("dc",))]
    gains = {"0": 0.70, "1I": 0.82, "1Q": 0.78, "2": 0.9}
    figures = centre_figures(readings(gains, schedule=schedule), schedule, AMPLITUDE, 0.0, 0.0)
    assert figures["gains"] == pytest.approx(gains)


def test_phase_offsets_are_removed():
    figures = centre_figures(readings(EVEN, 0.3, -0.4), SCHEDULE, AMPLITUDE, 0.3, -0.4)
    assert figures["gains"] == pytest.approx(EVEN)
    assert figures["gain_spread_db"] == pytest.approx(0.0, abs=1e-9)


def test_dead_swapped_or_inverted_q():
    frames = readings({**EVEN, "1Q": -0.8})
    figures = centre_figures(frames, SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["gains"]["1Q"] == pytest.approx(-0.8)
    assert figures["ch1_gain_db"] == -120.0
    assert figures["min_gain_db"] == -120.0

    for frame in frames:
        frame["Q"] = 0.0
    assert centre_figures(frames, SCHEDULE, AMPLITUDE, 0.0, 0.0)["ch1_gain_db"] == -120.0

    frames = readings(EVEN)
    for frame in frames:
        frame["I"], frame["Q"] = frame["Q"], frame["I"]
    figures = centre_figures(frames, SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["gains"]["1I"] == pytest.approx(0.0, abs=1e-12)
    assert figures["ch1_gain_db"] == -120.0


def test_isolation_takes_the_worst_phase_and_output():
    # leaks of 0.0048 and 0.0064 in quadrature add to 0.008, 40 dB below 0.8
    for leak in ({0: (0.0048, 0.0), 90: (0.0064, 0.0)}, {0: (0.0, 0.0064), 90: (0.0, -0.0048)}):
        figures = centre_figures(readings(EVEN, leak=leak), SCHEDULE, AMPLITUDE, 0.0, 0.0)
        assert figures["isolation_db"] == pytest.approx(40.0)

    # the larger of the two outputs counts, in both orders
    for leak in ({0: (0.008, 0.0008)}, {90: (0.0008, -0.008)}):
        figures = centre_figures(readings(EVEN, leak=leak), SCHEDULE, AMPLITUDE, 0.0, 0.0)
        assert figures["isolation_db"] == pytest.approx(40.0, abs=0.01)

    assert centre_figures(readings(EVEN), SCHEDULE, AMPLITUDE, 0.0, 0.0)["isolation_db"] == 200.0


def test_isolation_of_a_large_leak_in_one_tone():
    # a leak of the same sign in both tone frames survives the zero-frame subtraction
    leak = {0: (0.08, 0.0), 90: (0.0, 0.0)}
    figures = centre_figures(readings(EVEN, leak=leak), SCHEDULE, AMPLITUDE, 0.0, 0.0)
    assert figures["isolation_db"] == pytest.approx(20.0)


def test_decibels_floor():
    assert decibels(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert decibels(0.0) == -120.0
    assert decibels(-3.0) == -120.0


def test_bad_input_fails():
    good = readings(EVEN)

    with pytest.raises(ValueError, match="readings for"):
        centre_figures(good[:-1], SCHEDULE, AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="no Q"):
        centre_figures(good[:2] + [{"X0": 0, "I": 0, "X2": 0}] + good[3:], SCHEDULE, AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="nan"):
        centre_figures(good[:2] + [{**good[2], "I": math.nan}] + good[3:], SCHEDULE, AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="90"):
        centre_figures(good[:3], SCHEDULE[:3], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="zero-input"):
        centre_figures(good[1:], SCHEDULE[1:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="second zero"):
        centre_figures(good + [good[0]], SCHEDULE + [()], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="already carried"):
        centre_figures(good + [good[1]], SCHEDULE + [(("dc",),)], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="not understood"):
        centre_figures(good, [(("sweep",),)] + SCHEDULE[1:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="not a tuple"):
        centre_figures(good, ["dc"] + SCHEDULE[1:], AMPLITUDE, 0.0, 0.0)
    with pytest.raises(ValueError, match="amplitude"):
        centre_figures(good, SCHEDULE, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="peak"):
        centre_figures(good, SCHEDULE, AMPLITUDE, 0.0, 1.2)


def test_sampling_phase_from_the_fs4_tones():
    assert sampling_phase(readings(EVEN, 0.3), SCHEDULE) == pytest.approx(0.3)
    assert sampling_phase(readings(EVEN, -0.2), SCHEDULE) == pytest.approx(-0.2)

    # unequal I and Q gains still give the phase of their mean
    uneven = {"0": 0.8, "1I": 0.9, "1Q": 0.7, "2": 0.8}
    assert sampling_phase(readings(uneven, 0.0), SCHEDULE) == pytest.approx(0.0, abs=1e-12)


def test_sampling_phase_of_a_broken_quadrature_is_nominal():
    inverted_q = {**EVEN, "1Q": -0.8}
    assert sampling_phase(readings(inverted_q, 0.3), SCHEDULE) == 0.0
    dead_q = {**EVEN, "1Q": 0.0}
    phase = sampling_phase(readings(dead_q, 0.0), SCHEDULE)
    figures = centre_figures(readings(dead_q, 0.0), SCHEDULE, AMPLITUDE, phase, 2 * phase)
    assert figures["ch1_gain_db"] < -60


def test_sampling_phase_of_swapped_i_and_q_is_nominal():
    frames = readings(EVEN, 0.1)
    for frame in frames:
        frame["I"], frame["Q"] = frame["Q"], frame["I"]
    phase = sampling_phase(frames, SCHEDULE)
    assert phase == 0.0
    figures = centre_figures(frames, SCHEDULE, AMPLITUDE, phase, 2 * phase)
    assert figures["gains"]["1I"] < 0.2


# SIDE-LOBES

LOBES = [(), (("lobe", 0.2138, 0),), (("lobe", 0.2138, 90),), (("lobe", 0.2982, 30),), (("lobe", 0.2982, 120),)]


def lobe_readings(responses, schedule=LOBES, offset=0.01):
    """X0 of a bank whose channel-0 response at each lobe is the given complex number."""
    frames = []
    for entry in schedule:
        out = {"X0": offset, "I": -offset, "Q": offset, "X2": 0.0}
        for tone in entry:
            response = responses[tone[1]]
            out["X0"] += AMPLITUDE * abs(response) * math.cos(math.radians(tone[2]) + math.atan2(response.imag, response.real))
        frames.append(out)
    return frames


def test_lobe_levels_whatever_the_phase():
    responses = {0.2138: 0.8e-3 * complex(math.cos(1.1), math.sin(1.1)), 0.2982: 0.4e-3 * complex(-0.6, 0.8)}
    figures = lobe_figures(lobe_readings(responses), LOBES, AMPLITUDE, 0.8)
    assert figures["levels"] == pytest.approx({0.2138: 0.8e-3, 0.2982: 0.4e-3})
    assert figures["sidelobe_db"] == pytest.approx(60.0)


def test_lobe_takes_the_highest_in_both_orders():
    for low, high in ((0.2138, 0.2982), (0.2982, 0.2138)):
        responses = {low: 0.2e-3 + 0j, high: 0.8e-3j}
        figures = lobe_figures(lobe_readings(responses), LOBES, AMPLITUDE, 0.8)
        assert figures["sidelobe_db"] == pytest.approx(60.0)


def test_lobe_scales_with_amplitude_and_gain():
    responses = {0.2138: 0.8e-3 + 0j, 0.2982: 0.0j}
    frames = lobe_readings(responses)
    assert lobe_figures(frames, LOBES, AMPLITUDE, 0.8)["sidelobe_db"] == pytest.approx(60.0)
    assert lobe_figures(frames, LOBES, 2 * AMPLITUDE, 0.8)["sidelobe_db"] == pytest.approx(66.0206, abs=1e-3)
    assert lobe_figures(frames, LOBES, AMPLITUDE, 0.4)["sidelobe_db"] == pytest.approx(53.9794, abs=1e-3)


def test_lobe_offsets_are_removed_by_the_zero_frame():
    responses = {0.2138: 0.8e-3 + 0j, 0.2982: 0.1e-3j}
    for offset in (0.0, 0.3, -0.2):
        figures = lobe_figures(lobe_readings(responses, offset=offset), LOBES, AMPLITUDE, 0.8)
        assert figures["sidelobe_db"] == pytest.approx(60.0)


def test_bad_lobe_schedules_fail():
    responses = {0.2138: 0.8e-3 + 0j, 0.2982: 0.1e-3j, 0.3662: 0j}
    frames = lobe_readings(responses)
    with pytest.raises(ValueError, match="90 degrees"):
        schedule = LOBES[:4] + [(("lobe", 0.2982, 80),)]
        lobe_figures(lobe_readings(responses, schedule), schedule, AMPLITUDE, 0.8)
    with pytest.raises(ValueError, match="90 degrees"):
        lobe_figures(frames[:4], LOBES[:4], AMPLITUDE, 0.8)
    with pytest.raises(ValueError, match="no lobe"):
        lobe_figures(frames[:1], LOBES[:1], AMPLITUDE, 0.8)
    with pytest.raises(ValueError, match="between 0 and fs/2"):
        schedule = LOBES[:1] + [(("lobe", 0.7, 0),), (("lobe", 0.7, 90),)]
        lobe_figures(frames[:3], schedule, AMPLITUDE, 0.8)
    with pytest.raises(ValueError, match="lobe phase"):
        lobe_figures(frames[:3], LOBES[:1] + [(("lobe", 0.2, "x"),), (("lobe", 0.2, 90),)], AMPLITUDE, 0.8)
    with pytest.raises(ValueError, match="centre gain"):
        lobe_figures(frames, LOBES, AMPLITUDE, 0.0)
    with pytest.raises(ValueError, match="no X0"):
        lobe_figures(frames[:2] + [{"I": 0, "Q": 0, "X2": 0}] + frames[3:], LOBES, AMPLITUDE, 0.8)
