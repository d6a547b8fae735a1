import os
import re
import subprocess
import sys
from pathlib import Path

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"unable to open|cannot open|failed to|^\s*undefined parameter|too (few|many) parameters|"
                    r"singular matrix|timestep too small|unknown subckt|unknown model",
                    re.I | re.M)


def setting(bench, name):
    """A setting from the environment that signoff gives a command bench; a missing one stops the bench."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: {name} is not set")
    return value


def ngspice(bench, folder, deck):
    """Runs a deck in folder; any error line or a non-zero exit stops the bench."""
    log = Path(folder) / f"{Path(deck).stem}.log"
    with log.open("w") as output:
        # the full path lets benches/cpu_monitor.py tell the decks of different runs apart
        done = subprocess.run(["ngspice", "-b", str(Path(folder, deck).resolve())], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or errors:
        sys.exit(f"{bench}: ngspice failed on {Path(folder) / deck}: "
                 f"{errors[0] if errors else f'exit code {done.returncode}'}")
