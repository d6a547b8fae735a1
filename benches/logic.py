import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_logic.sv"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SUMMARY = re.compile(r"logic summary: (\d+) checks, (\d+) failures, (\d+) unknown outputs")


def read_summary(text):
    """Checks, failures and unknown outputs from the testbench's single summary line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("logic summary")]
    if len(lines) != 1:
        raise ValueError(f"the run printed {len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise ValueError(f"unreadable summary line {lines[0]!r}")
    checks, failures, unknowns = (int(value) for value in match.groups())
    if checks == 0:
        raise ValueError("no check ran")
    return checks, failures, unknowns


def views():
    """The RTL, and the synthesized kit-cell netlist that the whole-circuit decks simulate."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("logic: PDK_ROOT is not set")
    models = Path(pdk) / CELL_MODELS
    found = {
        "rtl": [ROOT / "rtl" / "pfb_sequencer.sv"],
        "cells": [ROOT / "build" / "rtl" / "pfb_sequencer_cells.v", models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"],
    }
    for source in sum(found.values(), []):
        if not source.is_file():
            sys.exit(f"logic: {source} is missing (the netlist comes from make build)")
    return found


def run_view(name, sources, folder):
    compiled = folder / f"tb_logic_{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(BENCH.parent), "-o", str(compiled), str(BENCH)] +
                           [str(source) for source in sources], capture_output=True, text=True)
    # the kit's cell models draw 'sorry' notes on their timing paths, which zero-delay runs do not use
    notes = [line for line in (build.stdout + build.stderr).splitlines() if "sorry: ifnone" not in line]
    if notes:
        print("\n".join(notes))
    if build.returncode != 0 or not compiled.is_file():
        sys.exit(f"logic: iverilog failed on the {name} view")

    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    print(result.stdout + result.stderr, end="")
    if result.returncode != 0:
        sys.exit(f"logic: vvp stopped with code {result.returncode} on the {name} view")
    try:
        checks, failures, unknowns = read_summary(result.stdout)
    except ValueError as error:
        sys.exit(f"logic: {error} on the {name} view")
    print(f"{name} view: {checks} checks, {failures} failures, {unknowns} unknown outputs")
    return failures, unknowns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    failures = unknowns = 0
    for name, sources in views().items():
        view_failures, view_unknowns = run_view(name, sources, folder)
        failures += view_failures
        unknowns += view_unknowns
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
