import atexit
import json
import os
import signal
import subprocess
import tempfile
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = os.environ.get("IWAKU_SIGNOFF_CONFIG", "signoff/iwaku.toml")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")

GAP_MIN_NS = 0.3
GAP_MAX_NS = 0.6
ENABLE_MARGIN_NS = 0.3


class RequirementMissed(Exception):
    """Raised for a missed figure only, so that an xfail mark never hides a broken run."""


def require(condition, message):
    if not condition:
        raise RequirementMissed(message)


def run_folder(corner):
    return ROOT / "build" / "signoff" / f"{Path(CONFIG).stem}.sim.phases.{corner}"


def start(corner):
    # a folder takes one run at a time, so each corner has its own
    log = tempfile.TemporaryFile(mode="w+")
    command = ["signoff", "sim", CONFIG, "phases", "--corner", corner, "--out", str(run_folder(corner))]
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    return process, log


def stop(runs):
    for process, _ in runs.values():
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)


# RUNS
# Started at collection, so that these whole-circuit runs overlap with those of test_boost. Runs still
# going when pytest exits are stopped.
STARTED = time.time()
RUNS = {corner: start(corner) for corner in CORNERS}
atexit.register(stop, RUNS)


def figures(corner):
    process, log = RUNS[corner]
    process.wait()
    log.seek(0)
    output = log.read()
    assert process.returncode == 0, output
    path = run_folder(corner) / "spec" / "phases" / corner / "phases.json"
    assert path.is_file(), f"{path} missing\n{output}"
    assert path.stat().st_mtime >= STARTED, f"{path} is left from an earlier run\n{output}"
    return json.loads(path.read_text())


# a requirement the present design misses, with its measured figure
def missed(corner, reason):
    return pytest.param(corner, marks=pytest.mark.xfail(raises=RequirementMissed, strict=False, reason=reason))


@pytest.mark.parametrize("corner", [
    "tt",
    missed("ss_hot", "gap_max_ns 0.721 at ss_hot, gap_min_ns 0.578 (doc/notes/clkgen_gap_asymmetry.md)"),
    missed("ss_cold", "gap_max_ns 0.615 at ss_cold, gap_min_ns 0.481 (doc/notes/clkgen_gap_asymmetry.md)"),
    "ff_hot",
])
def test_gap(corner):
    result = figures(corner)
    require(result["gap_min_ns"] >= GAP_MIN_NS and result["gap_max_ns"] <= GAP_MAX_NS, result)


@pytest.mark.parametrize("corner", CORNERS)
def test_enable_margin(corner):
    result = figures(corner)
    require(result["enable_margin_ns"] >= ENABLE_MARGIN_NS, result)


@pytest.mark.parametrize("corner", CORNERS)
def test_line_gap(corner):
    result = figures(corner)
    require(result["line_gap_ns"] > 0, result)
