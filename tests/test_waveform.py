from pathlib import Path

import numpy as np
import pytest

from iwaku.waveform import crossings, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_file():
    data = read_wrdata(CASES / "rc_step.txt", required=["v(in)", "v(out)"])

    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"].size == 67
    assert data["time"][-1] == pytest.approx(4e-9)
    assert data["v(in)"][-1] == 1.0

    # input ramps linearly from 1 ns to 1.1 ns
    rise = crossings(data["time"], data["v(in)"], 0.5, "rise")
    assert rise == pytest.approx([1.05e-9], abs=1e-15)
    assert crossings(data["time"], data["v(in)"], 0.5, "fall").size == 0


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time v(a)\n", "no header"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "3 fields"),
    (" time v(a)\n 0 1\n 1e-9\n", "1 fields"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "NaN"),
    (" 0 1\n 1e-9 2\n", "wr_vecnames"),
    (" time v(a) v(a)\n 0 1 2\n", "repeated"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_missing_file_or_column_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="v\\(out9\\)"):
        read_wrdata(CASES / "rc_step.txt", required=["v(in)", "v(out9)"])


def test_crossings_by_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])

    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(t, v, 1.5, "rise") == pytest.approx([0.75, 2.75])


def test_crossings_bad_input():
    t = np.arange(4.0)
    with pytest.raises(ValueError, match="edge"):
        crossings(t, t, 1.5, "up")
    with pytest.raises(ValueError, match="same length"):
        crossings(t, t[:3], 1.5, "rise")
    with pytest.raises(ValueError, match="NaN"):
        crossings(t, [0, np.nan, 2, 3], 1.5, "rise")
    with pytest.raises(ValueError, match="increasing"):
        crossings(t[::-1], t, 1.5, "rise")
