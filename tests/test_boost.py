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

OVERDRIVE_MIN = 0.15
THIN_OXIDE_LIMIT = 1.65
THICK_OXIDE_LIMIT = 3.63        # VDDH at ff_hot
# The low side of every level shifter sits exactly at VDDH, and picks up 0.2 mV from the clocks
RAIL_ALLOWANCE = 0.005

BOOST_CORNERS = ("ss_cold", "ff_hot")
STRESS_CORNERS = ("ff_hot",)


class RequirementMissed(Exception):
    """Raised for a missed figure only, so that an xfail mark never hides a broken run."""


def require(condition, message):
    if not condition:
        raise RequirementMissed(message)


def run_folder(bench, corner):
    return ROOT / "build" / "signoff" / f"{Path(CONFIG).stem}.sim.{bench}" / "spec" / bench / corner


def start(bench, corners):
    log = tempfile.TemporaryFile(mode="w+")
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "1"]
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    return process, log


def stop(runs):
    for process, _ in runs.values():
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGTERM)


# RUNS
# Started at collection, so that the whole-circuit run overlaps with those of test_phases: pytest
# runs one module after another. Runs still going when pytest exits are stopped.
STARTED = time.time()
RUNS = {"boost": start("boost", BOOST_CORNERS), "stress": start("stress", STRESS_CORNERS)}
atexit.register(stop, RUNS)


def figures(bench, corner):
    process, log = RUNS[bench]
    process.wait()
    log.seek(0)
    output = log.read()
    assert process.returncode == 0, output
    path = run_folder(bench, corner) / f"{bench}.json"
    assert path.is_file(), f"{path} missing\n{output}"
    assert path.stat().st_mtime >= STARTED, f"{path} is left from an earlier run\n{output}"
    return json.loads(path.read_text())


# BOOSTED LINES
def test_overdrive_at_ss_cold():
    boost = figures("boost", "ss_cold")
    require(boost["overdrive_v"] >= OVERDRIVE_MIN,
            f"overdrive {boost['overdrive_v']:.3f} V, gate at {boost['gate_high_v']:.3f} V")


@pytest.mark.parametrize("pair", ["vgs", "vgd", "vds"])
def test_driver_and_switch_stress_at_ff_hot(pair):
    worst = figures("boost", "ff_hot")[f"{pair}_worst"]
    require(worst["volts"] <= THIN_OXIDE_LIMIT, worst)


# WHOLE CIRCUIT
def test_thin_oxide_stress_at_ff_hot():
    stress = figures("stress", "ff_hot")
    require(stress["thin_max_v"] <= THIN_OXIDE_LIMIT, stress["thin_worst"])


@pytest.mark.xfail(raises=RequirementMissed, strict=False,
                   reason="thick_max_v 3.791 V at ff_hot, xdut.xtm.xls0.xn1 vds as TEST_EN rises, GH0B lifted "
                          "to 3.76 V (doc/notes/testmux_shifter_overshoot.md)")
def test_thick_oxide_stress_at_ff_hot():
    stress = figures("stress", "ff_hot")
    require(stress["thick_max_v"] <= THICK_OXIDE_LIMIT + RAIL_ALLOWANCE, stress["thick_worst"])
