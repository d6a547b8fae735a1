import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "tb_pfb_sequencer.sv", ROOT / "rtl" / "pfb_sequencer.sv"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    compiled = run / "tb_pfb_sequencer.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled)] +
                           [str(source) for source in SOURCES], capture_output=True, text=True)
    print(build.stdout + build.stderr, end="")
    if build.returncode != 0:
        sys.exit("sequencer: iverilog failed")

    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=run)
    print(result.stdout + result.stderr, end="")
    counts = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", result.stdout)
    if len(counts) != 1:
        sys.exit("sequencer: the bench printed no count")
    passed, failed = (int(value) for value in counts[0])
    if passed == 0:
        sys.exit("sequencer: no check ran")

    # a failed check ends the bench through $fatal, which is still a figure
    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")


if __name__ == "__main__":
    main()
