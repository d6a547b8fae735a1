import numpy as np
import pytest

from iwaku.spectrum import sfdr_db

COUNT = 1024
CYCLES = 101


def tone(spurs=(), dc=0.3):
    n = np.arange(COUNT)
    samples = dc + np.cos(2 * np.pi * CYCLES * n / COUNT + 0.7)
    for harmonic, level_db in spurs:
        samples += 10 ** (level_db / 20) * np.cos(2 * np.pi * harmonic * CYCLES * n / COUNT)
    return samples


def test_largest_spur_in_both_orders():
    assert sfdr_db(tone([(3, -70), (5, -80)]), CYCLES) == pytest.approx(70.0, abs=1e-6)
    assert sfdr_db(tone([(3, -80), (5, -70)]), CYCLES) == pytest.approx(70.0, abs=1e-6)


def test_dc_is_not_a_spur():
    assert sfdr_db(tone([(2, -65)], dc=0.5), CYCLES) == pytest.approx(65.0, abs=1e-6)


def test_bad_record_fails():
    with pytest.raises(ValueError, match="NaN"):
        sfdr_db(np.where(np.arange(COUNT) == 7, np.nan, tone()), CYCLES)
    with pytest.raises(ValueError, match="16"):
        sfdr_db(np.ones(8), 3)
    for cycles in (100, 0, 512, 601, 2.5):
        with pytest.raises(ValueError, match="cycles"):
            sfdr_db(tone(), cycles)
    with pytest.raises(ValueError, match="coprime"):
        sfdr_db(np.cos(2 * np.pi * 25 * np.arange(1000) / 1000), 25)
    with pytest.raises(ValueError, match="no tone"):
        sfdr_db(np.full(COUNT, 0.4), CYCLES)
