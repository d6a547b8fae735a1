import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_through_d_cosim():
    # The RTL through d_cosim and its bridges, two frames at tt, checked against the phase table by the deck
    run = subprocess.run(["signoff", "sim", "signoff/iwaku.toml", "sequencer_cosim", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    log = ROOT / "build/signoff/iwaku.sim.sequencer_cosim/spec/sequencer_cosim/tt/run.log"
    assert log.is_file(), run.stdout + run.stderr
    errors = re.findall(r"(?m)^sequencer_errors = (\S+)$", log.read_text())
    assert errors == ["0"], run.stdout + run.stderr
