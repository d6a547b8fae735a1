import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_monitor  # noqa: E402
import run_times  # noqa: E402


def test_deck_of_an_ngspice_command_line():
    assert cpu_monitor.ngspice_deck(b"ngspice\0-b\0/tmp/x/spec/power/tt/run.sp\0") == "/tmp/x/spec/power/tt/run.sp"
    assert cpu_monitor.ngspice_deck(b"/usr/bin/ngspice\0-b\0run.sp\0") == "run.sp"
    assert cpu_monitor.ngspice_deck(b"python3\0run.sp\0") is None
    assert cpu_monitor.ngspice_deck(b"ngspice\0-i\0") is None


def test_cpu_seconds_with_spaces_in_the_command_name():
    ticks = os.sysconf("SC_CLK_TCK")
    fields = ["S"] + ["0"] * 10 + [str(3 * ticks), str(ticks)] + ["0"] * 30
    stat = b"1234 (ng spice) x) " + " ".join(fields).encode()
    assert cpu_monitor.cpu_seconds(stat) == pytest.approx(4.0)


def make_run(folder, bench, where, wall_seconds):
    run = folder / "spec" / bench / where
    run.mkdir(parents=True)
    deck, log = run / "run.sp", run / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + wall_seconds, 1000 + wall_seconds))
    return deck


def test_table_gives_wall_and_cpu_minutes(tmp_path):
    folder = tmp_path / "iwaku"
    deck = make_run(folder, "power", "tt", 600)
    make_run(folder, "noise", "ss_hot", 1)
    cpu = tmp_path / "cpu.txt"
    cpu.write_text(f"450.0 {deck}\n")
    text = run_times.table(folder, run_times.read_cpu(cpu))
    assert "| power | tt | 10.0 | 7.5 |" in text
    assert "| noise | ss_hot | 0.0 | 0.0 |" in text
    assert "| all runs | | 10.0 | 7.5 |" in text


def test_a_long_run_that_the_monitor_missed_fails(tmp_path):
    folder = tmp_path / "iwaku"
    make_run(folder, "power", "tt", 600)
    cpu = tmp_path / "cpu.txt"
    cpu.write_text(f"1.0 {tmp_path / 'other.sp'}\n")
    with pytest.raises(SystemExit):
        run_times.table(folder, run_times.read_cpu(cpu))


def test_an_empty_or_unparsed_monitor_file_fails(tmp_path):
    cpu = tmp_path / "cpu.txt"
    cpu.write_text("")
    with pytest.raises(SystemExit):
        run_times.read_cpu(cpu)
    cpu.write_text("12.0\n")
    with pytest.raises(SystemExit):
        run_times.read_cpu(cpu)
    with pytest.raises(SystemExit):
        run_times.read_cpu(tmp_path / "missing.txt")


def test_a_command_bench_sums_the_decks_of_its_folder(tmp_path):
    folder = tmp_path / "iwaku"
    run = folder / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    start, log = run / "command.log.cmd", run / "command.log"
    start.write_text("python3 benches/model.py\n")
    log.write_text("done\n")
    os.utime(start, (1000, 1000))
    os.utime(log, (1300, 1300))
    cpu = tmp_path / "cpu.txt"
    cpu.write_text(f"120.0 {run / 'frames.sp'}\n60.0 {run / 'hold.sp'}\n30.0 {tmp_path / 'elsewhere.sp'}\n")
    text = run_times.table(folder, run_times.read_cpu(cpu))
    assert "| model | tt | 5.0 | 3.0 |" in text
