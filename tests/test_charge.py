from dataclasses import replace

import numpy as np
import pytest

from iwaku.charge import (BOLTZMANN, HALVES, WINDOW, Network, Step, frame,
                          frame_network, thermal)

TAPS = np.arange(13)


def test_halves_hold_the_window():
    units = np.zeros(13)
    for half, groups in HALVES.items():
        assert sum(count for _, count in groups) == 30, half
        for tap, count in groups:
            assert tap % 4 == int(half[0])
            units[tap] += count
    assert list(units) == list(WINDOW)


def test_swapped_join_conserves_charge():
    network = Network({"a": 1e-15, "b": 3e-15})
    network.sample("a", 1.0)
    network.sample("b", 2.0)
    network.join([("a", 1), ("b", -1)])
    assert network.read("a") == pytest.approx(-1.25)
    assert network.read("b") == pytest.approx(1.25)


@pytest.mark.parametrize("c_bus, gain", [(0.0, 1.0), (30e-15, 750 / 780)])
def test_centre_tones(c_bus, gain):
    out = frame(np.full(13, 0.2), c_bus=c_bus)
    assert [out[name] for name in ("X0", "I", "Q", "X2")] == pytest.approx([0.2 * gain, 0, 0, 0], abs=1e-15)

    for degrees in (0, 90, 180, 270):
        phase = np.radians(degrees)
        out = frame(0.2 * np.cos(np.pi * TAPS / 2 + phase), c_bus=c_bus)
        assert out["I"] == pytest.approx(0.2 * gain * np.cos(phase), abs=1e-15)
        assert out["Q"] == pytest.approx(0.2 * gain * np.sin(phase), abs=1e-15)
        assert [out["X0"], out["X2"]] == pytest.approx([0, 0], abs=1e-15)

    out = frame(0.2 * np.cos(np.pi * TAPS), c_bus=c_bus)
    assert [out[name] for name in ("X0", "I", "Q", "X2")] == pytest.approx([0, 0, 0, 0.2 * gain], abs=1e-15)


def test_output_load():
    out = frame(np.full(13, 0.2), c_bus=30e-15, c_out=10e-15, c_load=200e-15)
    assert out["X0"] == pytest.approx(0.2 * 750 / 780 * 1560 / 1770)

    out = frame(0.2 * np.cos(np.pi * TAPS / 2 + np.pi / 2), c_load=200e-15)
    assert out["Q"] == pytest.approx(0.2 * 1500 / 1700)


def test_noise_of_one_sample():
    network, steps, outputs = frame_network()
    # tap 6 half A holds 20 of branch 2's 60 units, and branch 2 reaches
    # X0 and X2 with 1/4 and I with -1/2
    steps = [replace(step, variance=1.0 if step.members == (("tap6A", 1),) else 0.0)
             for step in steps]
    variance = network.noise_variance(steps, outputs)
    assert variance == pytest.approx({"X0": 1 / 144, "I": 1 / 36, "Q": 0.0, "X2": 1 / 144})


def test_noise_of_one_join():
    network, steps, outputs = frame_network(c_bus=30e-15, c_load=200e-15)
    last_f1 = max(i for i, step in enumerate(steps) if step.phase == "F1")
    steps[last_f1] = replace(steps[last_f1], variance=1.0)
    variance = network.noise_variance(steps, outputs)
    # d is Q's pair, and O shares it with the load
    assert variance == pytest.approx({"X0": 0, "I": 0, "Q": (1560 / 1760) ** 2, "X2": 0})


def test_thermal_variances():
    network, steps, _ = frame_network(c_bus=30e-15, c_load=200e-15)
    noisy = {step.phase: step.variance for step in reversed(thermal(network, steps, 300.0))}
    kt = BOLTZMANN * 300.0
    assert noisy["S6"] == pytest.approx(2 * kt / 500e-15)
    assert noisy["R"] == pytest.approx(2 * kt / 30e-15)
    assert noisy["P2"] == pytest.approx(2 * kt / 1560e-15)
    assert noisy["F2"] == pytest.approx(2 * kt / 1560e-15)
    assert noisy["P1"] == 0.0
    assert noisy["O"] == 0.0


def test_bad_input_fails():
    with pytest.raises(ValueError, match="13"):
        frame(np.zeros(12))
    with pytest.raises(ValueError, match="13"):
        frame(np.where(TAPS == 4, np.nan, 0.0))
    network = Network({"a": 1e-15})
    with pytest.raises(ValueError, match="unknown node"):
        network.sample("b", 0.1)
    with pytest.raises(ValueError, match="sign"):
        Step("F1", "join", (("a", 2),))
    with pytest.raises(ValueError, match="positive"):
        Network({"a": 0.0})
