#!/usr/bin/env python3

import json
import os
import re
import resource
import shutil
import string
import subprocess
import sys
import time
from pathlib import Path

if not os.environ.get("FLOW_HOME"):
    sys.exit("flow: FLOW_HOME is not set")
FLOW_HOME = Path(os.environ["FLOW_HOME"])
PLATFORM = "ihp-sg13g2"
DESIGN = "pfb_sequencer"
THREADS = 2
PERIODS_NS = {"": 5.0, "_250mhz": 4.0}

ROOT = Path.cwd()
SETUP = ROOT / "flow" / "sequencer"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"
KIT = FLOW_HOME / "platforms" / PLATFORM
LIBRARIES = KIT / "lib"


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"flow: {message}")


def environment():
    env = dict(os.environ)
    env.update(
        SEQUENCER_ROOT=str(ROOT),
        SEQUENCER_FLOW=str(SETUP),
        SEQUENCER_SDC=str(SETUP / "pfb_sequencer.sdc"),
        SEQUENCER_RESULTS=str(RESULTS),
        SLOW_LIB_FILES=str(LIBRARIES / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(LIBRARIES / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
    return env


def run_flow(env):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    # Make runs in the work folder rather than in FLOW_HOME, because some
    # steps write to the current folder.
    command = ["make", f"--file={FLOW_HOME / 'Makefile'}", f"DESIGN_CONFIG={SETUP / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"]
    with log.open("w") as out:
        status = subprocess.call(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT)
    if status:
        fail(f"make finish stopped with status {status}, see {log.relative_to(ROOT)}", log)


def metrics(stage):
    path = LOGS / f"{stage}.json"
    if not path.exists():
        fail(f"no metrics from stage {stage} ({path.relative_to(ROOT)})")
    return json.loads(path.read_text())


def metric(data, name):
    value = data.get(name)
    if not isinstance(value, (int, float)) or value < 0:
        fail(f"metric {name} is missing or unusable ({value!r})")
    return value


def count_violations():
    route = metrics("5_2_route")
    found = {
        "route_drc_violations": metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets"),
    }

    # The router's own report must agree with its metric.
    report = REPORTS / "5_route_drc.rpt"
    if not report.exists():
        fail(f"no detailed-route report {report.relative_to(ROOT)}")
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.MULTILINE))
    if listed != found["route_drc_violations"]:
        fail(f"{report.name} lists {listed} violations, the metric {found['route_drc_violations']}")
    found["klayout_drc_violations"] = run_klayout()
    found["netlist_mismatches"] = compare_netlists()
    return found


def run_klayout():
    # The kit's minimal deck runs without its density rules, because a block
    # has no fill of its own. The maximal deck takes ten times as long.
    log = WORK / "klayout_drc.log"
    report = REPORTS / "klayout_drc.lyrdb"
    command = ["klayout", "-zz", "-rd", f"in_gds={RESULTS / '6_final.gds'}", "-rd", f"report_file={report}",
               "-rd", "densityRules=false", "-r", str(KIT / "drc" / "sg13g2_minimal.lydrc")]
    with log.open("w") as out:
        status = subprocess.call(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT)
    summary = re.findall(r"^Number of DRC errors: (\d+)$", log.read_text(errors="replace"), re.MULTILINE)
    if status or len(summary) != 1 or not report.exists():
        fail(f"KLayout DRC stopped (status {status})", log)
    listed = report.read_text().count("<item>")
    if listed != int(summary[0]):
        fail(f"KLayout DRC counts {summary[0]} errors and lists {listed}")
    return listed


def compare_netlists():
    # The routed netlist against the synthesized one, with the recipe that
    # the flow's own equivalence check uses
    template = string.Template((SETUP / "equivalence.eqy").read_text())
    script = WORK / "objects" / "equivalence.eqy"
    script.write_text(template.substitute(LIBERTY=LIBRARIES / "sg13g2_stdcell_typ_1p20V_25C.lib", RESULTS=RESULTS))
    log = WORK / "equivalence.log"
    command = ["eqy", "-d", str(WORK / "objects" / "equivalence"), "--force", "--jobs", str(THREADS), str(script)]
    with log.open("w") as out:
        subprocess.call(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if "DONE (PASS, rc=0)" in text:
        return 0
    if "DONE (FAIL, rc=2)" in text:
        return 1
    fail("equivalence check stopped", log)


def retime(env, period):
    log = WORK / f"retime_{period:g}ns.log"
    env = dict(env, SEQUENCER_PERIOD_NS=str(period))
    command = ["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(SETUP / "retime.tcl")]
    with log.open("w") as out:
        status = subprocess.call(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status:
        fail(f"re-timing at {period:g} ns stopped with status {status}", log)
    slacks = {}
    for side, corner, value in re.findall(r"^slack (max|min) (slow|fast) = (\S+)$", text, re.MULTILINE):
        slacks[side, corner] = float(value)
    if len(slacks) != 4 or any(abs(value) > 1e29 for value in slacks.values()):
        fail(f"re-timing at {period:g} ns gave no slack at every corner ({slacks})", log)
    return slacks


def main():
    start = time.monotonic()
    env = environment()
    run_flow(env)

    # LAYOUT
    # The flow's own LVS target fails as installed, so it is not run. In its
    # place, the router's DRC count catches shorts, the flow stops on any
    # unrouted net, the kit's KLayout DRC runs on the final GDS, and the
    # routed netlist must be equivalent to the synthesized one.
    violations = count_violations()
    for name, value in violations.items():
        print(f"{name} = {value}")
    print(f"violations = {sum(violations.values())}")

    # TIMING
    for suffix, period in PERIODS_NS.items():
        slacks = retime(env, period)
        print(f"setup_slack{suffix}_ns = {min(slacks['max', c] for c in ('slow', 'fast')):.4f}")
        print(f"hold_slack{suffix}_ns = {min(slacks['min', c] for c in ('slow', 'fast')):.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stderr.write(f"flow: {time.monotonic() - start:.0f} s wall, "
                     f"{usage.ru_utime + usage.ru_stime:.0f} s CPU\n")


if __name__ == "__main__":
    main()
