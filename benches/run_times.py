import sys
from collections import defaultdict
from pathlib import Path

# Every ngspice run is one thread, so on a machine that is not oversubscribed the time from its deck
# being written to its log's last line is its CPU time.


def run_minutes(folder):
    times = defaultdict(dict)
    for deck in sorted(Path(folder).glob("spec/*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise SystemExit(f"run_times: {log} is missing")
        bench, where = deck.parent.parent.name, deck.parent.name
        times[bench][where] = (log.stat().st_mtime - deck.stat().st_mtime) / 60
    if not times:
        raise SystemExit(f"run_times: no runs under {folder}")
    return times


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: run_times.py BUILD/SIGNOFF/NAME ...")
    for folder in sys.argv[1:]:
        times = run_minutes(folder)
        print(f"| {Path(folder).name}: run | where | minutes |")
        print("|---|---|---|")
        total = 0.0
        for bench, places in sorted(times.items()):
            for where, minutes in sorted(places.items()):
                print(f"| {bench} | {where} | {minutes:.1f} |")
                total += minutes
        print(f"| all runs | | {total:.1f} |")
        print()


if __name__ == "__main__":
    main()
