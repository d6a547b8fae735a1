import sys
from collections import defaultdict
from pathlib import Path


# Wall time runs from the deck (or a command's command line) being written to
# its log's last line, so it counts the waiting of a run that shares its core.
def wall_minutes(folder):
    times = defaultdict(dict)
    starts = [(start, "run.log") for start in Path(folder).glob("spec/*/*/run.sp")]
    starts += [(start, "command.log") for start in Path(folder).glob("spec/*/*/command.log.cmd")]
    for start, name in sorted(starts):
        log = start.with_name(name)
        if not log.is_file():
            raise SystemExit(f"run_times: {log} is missing")
        bench, where = start.parent.parent.name, start.parent.name
        times[bench][where] = (log.stat().st_mtime - start.stat().st_mtime) / 60
    if not times:
        raise SystemExit(f"run_times: no runs under {folder}")
    return times


# CPU seconds of each ngspice run as benches/cpu_monitor.py last saw them
def read_cpu(path):
    seconds = {}
    if not Path(path).is_file():
        raise SystemExit(f"run_times: {path} is missing")
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split(maxsplit=1)
        if len(words) != 2:
            raise SystemExit(f"run_times: {path}:{number}: unparsed line {line!r}")
        seconds[str(Path(words[1]).resolve())] = float(words[0])
    if not seconds:
        raise SystemExit(f"run_times: {path} holds no run")
    return seconds


def table(folder, cpu):
    name = Path(folder).name
    rows = [f"| {name}: run | where | wall minutes | CPU minutes |", "|---|---|---|---|"]
    wall_total = cpu_total = 0.0
    for bench, places in sorted(wall_minutes(folder).items()):
        for where, minutes in sorted(places.items()):
            run = (Path(folder) / "spec" / bench / where).resolve()
            decks = [deck for deck in cpu if Path(deck).parent == run]
            # the monitor polls every 2 s and sees only ngspice, so a deck run shorter than that, or a
            # command that runs no ngspice (Icarus, OpenROAD), has no CPU time
            if not decks and (run / "run.sp").is_file() and minutes > 0.1:
                raise SystemExit(f"run_times: no CPU time was recorded for {run / 'run.sp'}")
            seconds = sum(cpu[deck] for deck in decks)
            rows.append(f"| {bench} | {where} | {minutes:.1f} | {seconds / 60:.1f} |")
            wall_total += minutes
            cpu_total += seconds / 60
    rows.append(f"| all runs | | {wall_total:.1f} | {cpu_total:.1f} |")
    return "\n".join(rows) + "\n"


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: run_times.py CPU_FILE BUILD/SIGNOFF/NAME ...")
    cpu = read_cpu(sys.argv[1])
    for folder in sys.argv[2:]:
        print(table(folder, cpu))


if __name__ == "__main__":
    main()
