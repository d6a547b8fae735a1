import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BOOST = re.compile(r"^(XCB\w+)\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.I | re.M)


def boost_capacitors(path):
    found = {name.upper(): (width, length) for name, width, length in BOOST.findall(path.read_text())}
    if not found:
        raise ValueError(f"{path} holds no boost capacitor")
    return found


@pytest.mark.parametrize("bench", ["boost", "rocheck", "settling", "clkgen"])
def test_bench_boost_capacitors_follow_the_top(bench):
    top = boost_capacitors(ROOT / "cells" / "pfb_top.spice")
    copies = boost_capacitors(ROOT / "benches" / f"{bench}.sp")
    for name, size in copies.items():
        assert name in top, f"{bench}: {name} is no boost capacitor of pfb_top"
        assert size == top[name], f"{bench}: {name} is {size}, pfb_top has {top[name]}"


def test_a_bench_without_boost_capacitors_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* no capacitors\n.end\n")
    with pytest.raises(ValueError, match="no boost capacitor"):
        boost_capacitors(deck)
