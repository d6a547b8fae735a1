import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_pfb_sequencer.sv"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# the RTL, and the synthesized kit-cell netlist that the whole-circuit decks simulate
VIEWS = {
    "failures": [ROOT / "rtl" / "pfb_sequencer.sv"],
    "netlist_failures": [ROOT / "build" / "rtl" / "pfb_sequencer_cells.v"],
}


def run_view(name, sources, folder):
    compiled = folder / f"tb_{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(BENCH.parent), "-o", str(compiled), str(BENCH)] +
                           [str(source) for source in sources], capture_output=True, text=True)
    # the kit's cell models draw 'sorry' notes on their timing paths, which zero-delay runs do not use
    notes = [line for line in (build.stdout + build.stderr).splitlines() if "sorry: ifnone" not in line]
    print("\n".join(notes))
    if build.returncode != 0 or not compiled.is_file():
        sys.exit(f"sequencer: iverilog failed on the {name} view")

    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    print(result.stdout + result.stderr, end="")
    counts = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", result.stdout)
    if len(counts) != 1:
        sys.exit(f"sequencer: the {name} run printed no count")
    passed, failed = (int(value) for value in counts[0])
    if passed == 0:
        sys.exit(f"sequencer: no check ran on the {name} view")
    return passed + failed, failed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("sequencer: PDK_ROOT is not set")
    models = Path(pdk) / CELL_MODELS
    VIEWS["netlist_failures"] += [models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for source in sum(VIEWS.values(), []):
        if not source.is_file():
            sys.exit(f"sequencer: {source} is missing")

    # a failed check ends the bench through $fatal, which is still a figure
    for name, sources in VIEWS.items():
        checks, failed = run_view(name, sources, folder)
        print(f"{name.replace('failures', 'checks')} = {checks}")
        print(f"{name} = {failed}")


if __name__ == "__main__":
    main()
