import numpy as np
import pytest

from iwaku.charge import WINDOW
from iwaku.tester import coef_error_pct, coefficients, sidelobe_db, tap_error_pct, verdict

ZERO = 0.012
DESIGN = np.array(WINDOW, dtype=float)


def read(units):
    """Test-mode X0 readings for tap groups of the given size, 0.2 V in, 0.85 gain."""
    return ZERO + np.asarray(units, dtype=float) * 0.2 / 240 * 0.85


def test_ideal_window_passes():
    result = verdict(read(DESIGN), ZERO)
    assert result.passed
    assert result.coefficients == pytest.approx(DESIGN / 240)
    assert result.coef_error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.sidelobe_db == pytest.approx(59.645, abs=0.001)


def test_sidelobe_known_answer():
    # 3-tap rectangle, null at fs/3, largest lobe 1/3 at fs/2
    assert sidelobe_db([1, 1, 1]) == pytest.approx(20 * np.log10(3), abs=1e-6)
    with pytest.raises(ValueError, match="null"):
        sidelobe_db([1, 2, 1])


def test_doubled_group_fails():
    units = DESIGN.copy()
    units[2] = 20
    result = verdict(read(units), ZERO)
    assert not result.passed
    assert result.coef_error_pct == pytest.approx((20 / 250 - 10 / 240) / (40 / 240) * 100)


@pytest.mark.parametrize("first, second", [(3, 4), (8, 9)])
def test_swapped_taps_fail(first, second):
    units = DESIGN.copy()
    units[[first, second]] = units[[second, first]]
    result = verdict(read(units), ZERO)
    assert not result.passed
    assert result.coef_error_pct == pytest.approx(25.0)


def test_worst_error_in_both_orders():
    target = DESIGN / 240
    early, late = target.copy(), target.copy()
    early[0] += 0.004
    early[12] -= 0.001
    late[0] += 0.001
    late[12] -= 0.004
    assert coef_error_pct(early) == pytest.approx(2.4)
    assert coef_error_pct(late) == pytest.approx(2.4)


def test_limit_on_coefficient_error():
    units = DESIGN.copy()
    units[6] += 1.0
    passing = verdict(read(units), ZERO)
    assert passing.coef_error_pct == pytest.approx((41 / 241 - 40 / 240) / (40 / 240) * 100)
    assert passing.passed

    units[6] += 0.5
    assert not verdict(read(units), ZERO).passed


def test_missing_reading_fails():
    with pytest.raises(ValueError, match="13"):
        coefficients(read(DESIGN)[:12], ZERO)
    readings = read(DESIGN)
    readings[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        verdict(readings, ZERO)
    with pytest.raises(ValueError, match="zero"):
        coefficients(np.full(13, ZERO), ZERO)


def test_end_tap_error_known_answer_in_both_orders():
    units = DESIGN.copy()
    units[0], units[12] = 1.06, 0.98
    coefs = coefficients(read(units), ZERO) * (units.sum() / 240)
    assert tap_error_pct(coefs, (0, 12)) == pytest.approx(6.0)
    units[0], units[12] = 0.98, 1.06
    coefs = coefficients(read(units), ZERO) * (units.sum() / 240)
    assert tap_error_pct(coefs, (0, 12)) == pytest.approx(6.0)
    assert tap_error_pct(coefs, (0,)) == pytest.approx(2.0)
    # a tap of four units read at five is 25 % off its own weight, whatever the normalization
    units = DESIGN.copy()
    units[1] = 5
    assert tap_error_pct(units / 240, (1,)) == pytest.approx(25.0)


def test_end_tap_error_bad_input_fails():
    with pytest.raises(ValueError, match="finite"):
        tap_error_pct(DESIGN[:12] / 240, (0, 12))
    with pytest.raises(ValueError, match="finite"):
        tap_error_pct(np.append(DESIGN[:12], np.nan) / 240, (0, 12))
    with pytest.raises(ValueError, match="taps"):
        tap_error_pct(DESIGN / 240, (0, 13))
    with pytest.raises(ValueError, match="taps"):
        tap_error_pct(DESIGN / 240, ())
