import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the sequencer bench")

    compiled = tmp_path / "tb_pfb_sequencer.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled),
         str(ROOT / "tests/tb_pfb_sequencer.sv"), str(ROOT / "rtl/pfb_sequencer.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                         cwd=tmp_path)
    log = run.stdout + run.stderr
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert len(counts) == 1, log
    passed, failed = (int(value) for value in counts[0])
    assert failed == 0, log
    assert passed > 0, log
    assert run.returncode == 0, log
