import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic import read_summary  # noqa: E402

LINE = "logic summary: 4007812 checks, 3 failures, 2 unknown outputs"


def test_counts_read():
    text = f"FAIL lane 0 at 101 ps, reset: p1 is 0, expected 1\n{LINE}\nfinish called\n"
    assert read_summary(text) == (4007812, 3, 2)


@pytest.mark.parametrize("text", [
    "",
    "logic summary: 10 checks, 0 failures\n",
    "logic summary: 10 checks, x failures, 0 unknown outputs\n",
    f"{LINE}\n{LINE}\n",
    "logic summary: 0 checks, 0 failures, 0 unknown outputs\n",
])
def test_missing_or_unreadable_summary_refused(text):
    with pytest.raises(ValueError):
        read_summary(text)
