import os
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
POLL_SECONDS = 2


def ngspice_deck(cmdline):
    words = cmdline.split(b"\0")
    if not words or Path(words[0].decode(errors="replace")).name != "ngspice":
        return None
    decks = [word.decode(errors="replace") for word in words[1:] if word.endswith(b".sp")]
    return decks[-1] if decks else None


# utime and stime are fields 14 and 15 of /proc/PID/stat, counted after the
# command name, which may hold spaces and ends at the last ')'
def cpu_seconds(stat):
    fields = stat[stat.rindex(b")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def poll(proc, seen):
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            deck = ngspice_deck((entry / "cmdline").read_bytes())
            if deck is None:
                continue
            seconds = cpu_seconds((entry / "stat").read_bytes())
        except (FileNotFoundError, ProcessLookupError, ValueError, IndexError):
            continue
        seen[deck] = max(seen.get(deck, 0.0), seconds)


def write(seen, path):
    scratch = path.with_suffix(".tmp")
    scratch.write_text("".join(f"{seconds:.1f} {deck}\n" for deck, seconds in sorted(seen.items())))
    scratch.replace(path)


# Runs until it is stopped, rewriting its file at every poll, so the last
# seconds of a run that ends between polls are lost (at most POLL_SECONDS).
def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_monitor.py OUTPUT")
    path = Path(sys.argv[1])
    seen = {}
    while True:
        poll(Path("/proc"), seen)
        write(seen, path)
        time.sleep(POLL_SECONDS)


if __name__ == "__main__":
    main()
