import re
from pathlib import Path

import pytest

from iwaku.mismatch import read_raw, unit_deck, unit_values
from iwaku.model import Array, Group, ideal_array

CASES = Path(__file__).parent / "cases"
TWO_GROUPS = Array([Group("XS0.T4AP", 4, "0A", "P", 2), Group("XS0.T4AN", 4, "0A", "N", 1)])


def test_deck_has_one_instance_a_unit():
    deck = unit_deck(ideal_array(), "/run/header.spice")
    units = re.findall(r"(?m)^XU(\d+) u\1 0 cap_cmim w=4\.030u l=4\.030u$", deck)
    sources = re.findall(r"(?m)^VU(\d+) u\1 0 dc 0 ac 1$", deck)
    assert len(units) == len(sources) == 480
    assert [int(number) for number in units] == list(range(1, 481))
    assert " m=" not in deck
    assert '.include "/run/header.spice"' in deck
    assert re.search(r"(?m)^XLOAD load 0 cap_cmim w=11\.50u l=11\.50u$", deck)


def test_units_by_group():
    units, load = unit_values(TWO_GROUPS, read_raw(CASES / "units_ac.txt"))
    assert [list(values) for values in units] == [[pytest.approx(25.0e-15), pytest.approx(25.1e-15)],
                                                 [pytest.approx(24.9e-15)]]
    assert load == pytest.approx(200.2e-15)


def test_more_units_in_the_run_fail():
    with pytest.raises(ValueError, match="more units"):
        unit_values(Array([Group("XS0.T4AP", 4, "0A", "P", 2)]), read_raw(CASES / "units_ac.txt"))


def test_fewer_units_in_the_run_fail():
    with pytest.raises(ValueError, match="no current of vu4"):
        unit_values(Array([Group("XS0.T4AP", 4, "0A", "P", 4)]), read_raw(CASES / "units_ac.txt"))


def garbled(tmp_path, old, new):
    text = (CASES / "units_ac.txt").read_text()
    assert old in text
    path = tmp_path / "units.raw"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 1", "No. Points: 2", "one frequency"),
    ("Flags: complex", "Flags: real", "not an AC result"),
    ("\t8\ti(vu3)\tcurrent\n", "", "garbled variable list"),
    ("-1.564513141487717e-07", "nan", "NaN"),
    ("2.000000000000000e-22,-1.257893698497353e-06", "-1.257893698497353e-06", "not a complex number"),
    ("\t2.000000000000000e-22,-1.564513141487717e-07\n", "", "values for 9 variables"),
    ("\nVariables:", "\nVectors:", "no variable list"),
])
def test_garbled_raw_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        read_raw(garbled(tmp_path, old, new))


def test_other_frequency_fails(tmp_path):
    values = read_raw(garbled(tmp_path, " 0\t1.000000000000000e+06", " 0\t1.000000000000000e+05"))
    with pytest.raises(ValueError, match="frequency"):
        unit_values(TWO_GROUPS, values)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_raw(tmp_path / "units.raw")
