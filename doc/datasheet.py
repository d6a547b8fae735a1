#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

# One core is enough for these plots, and BLAS would otherwise start a thread a core.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iwaku.charge import WINDOW
from iwaku.model import UNIT, array_from_netlist, window
from iwaku.spectrum import sfdr_db
from iwaku.tester import sidelobe_db
from iwaku.waveform import read_wrdata

TEMPLATE = ROOT / "doc" / "datasheet.template.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
FS = 200e6
UNIT_SIGMA = 0.0025             # kit: 1 % um / sqrt(area) on a 4.03 um unit
MISMATCH_SEED = 1
MODEL_CELLS = ("pfb_slice0", "pfb_slice13", "pfb_slice2", "pfb_fft")
SIZE = (6.0, 4.0)               # inches at 100 dpi
DPI = 100

# Benches whose folders hold no circuit
COMMAND_SOURCES = {
    "window": "model",
    "model": "model and schematic",
    "logic": "RTL and kit-cell netlist (Icarus)",
    "sequencer": "RTL and kit-cell netlist (Icarus)",
    "flow": "routed kit cells (OpenROAD)",
}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TAP = re.compile(r"^tap (\d+): tout ([-\d.]+) mV, x0 ([-\d.]+) mV, coefficient ([-\d.]+)/240")
ZERO = re.compile(r"^zero: tout ([-\d.]+) mV")
EXTRACTED = re.compile(r"^\* (\w+), extracted by", re.M)
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


# RUN FOLDER

class Configuration:
    def __init__(self, folder, limits, own=None):
        self.folder = folder
        self.report = json.loads((folder / "report.json").read_text())
        locked = tomllib.loads(limits.read_text())
        self.rows = locked.get("spec", [])
        self.corners = locked.get("corner", [])
        self.own = tomllib.loads(own.read_text()).get("spec", []) if own else []
        self.values = {}
        path = folder / "spec" / "values.csv"
        if path.is_file():
            with path.open() as file:
                for line in csv.DictReader(file):
                    self.values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
        self.items = {item["name"]: item for item in self.report["checks"].get("spec", {}).get("items", [])}
        self.notes = self.report["checks"].get("spec", {}).get("notes", [])

    def run(self, bench, where):
        return self.folder / "spec" / bench / folder_name(where)

    def printed(self, bench, where):
        return printed(self.run(bench, where))

    def status(self, row):
        name = row["name"]
        if name in self.items:
            item = self.items[name]
            if item["status"] == "pass":
                return "met"
            return "missed" if name in self.values else "not run"
        for note in self.notes:
            match = re.match(rf"stretch row {re.escape(name)}, ([^:]+)", note)
            if match:
                state = "met" if match[1].startswith("met") else \
                        "missed" if match[1].startswith("missed") else "not run"
                return f"{state} (stretch)"
        return "not run"

    def reason(self, row):
        """Why a row has no figure, taken from its own entry or from a row on the same figure."""
        for other in [row] + [other for other in self.rows + self.own if other["figure"] == row["figure"]]:
            item = self.items.get(other["name"], {})
            if item.get("pending") or item.get("text"):
                return item.get("pending") or item["text"]
        return ""

    def source(self, bench):
        runs = sorted((self.folder / "spec" / bench).glob("*/cells.spice"))
        if not runs:
            return COMMAND_SOURCES.get(bench, "not run")
        text = runs[0].read_text(errors="replace")
        cells = set(re.findall(r"(?im)^\.subckt\s+(pfb_\w+)", text))
        if not cells:
            return COMMAND_SOURCES.get(bench, "schematic")
        extracted = sorted(set(EXTRACTED.findall(text)) & cells)
        if not extracted:
            circuit = "schematic"
        elif set(extracted) == cells:
            circuit = "extracted"
        else:
            circuit = "schematic, " + " and ".join(extracted) + " extracted"
        if bench == "window":
            return f"model on the netlists ({circuit})"
        if bench == "model":
            return f"model against transistors ({circuit})"
        return circuit


def folder_name(where):
    return where.replace(" sample ", "_sample_").replace(" fclk=", "_fclk_").replace(" vcm=", "_vcm_")


def printed(folder):
    values = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line)
                if match:
                    values[match[1]] = float(match[2])
    return values


def tree_file(build, relative):
    """A file of the tree that made the run, or the project's own when the run's tree is not beside it."""
    candidate = build.parent / relative
    return candidate if candidate.is_file() else ROOT / relative


# FORMATTING

def number(value, digits=4):
    """The value as the run printed it, rounded half up to at most four significant digits."""
    if value is None or not math.isfinite(value):
        return ""
    if value == 0:
        return "0"
    exact = Decimal(repr(value))
    if len(exact.as_tuple().digits) > digits:
        exact = exact.quantize(Decimal(1).scaleb(exact.adjusted() - digits + 1), ROUND_HALF_UP)
    return format(exact, "f")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"min {number(row['min'])}"
    return f"max {number(row['max'])}"


def worst(row, values):
    return min(values) if "min" in row else max(values)


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def condition(key, value):
    if key == "vcm":
        return f"VCM {value:g} V"
    return f"{key} {value:g}"


def row_label(row, samples):
    unit = f" ({row['unit']})" if row.get("unit") else ""
    label = f"{row['name']}: {row['about']}{unit}"
    # every row at another clock already says so
    conditions = [condition(key, value) for key, value in row.get("at", {}).items() if key != "fclk"]
    if conditions:
        label += ", at " + ", ".join(conditions)
    if samples > 1:
        label += f", worst of {samples} seeds"
    return label


def rows_table(configuration, rows):
    lines, missing = [], []
    for row in rows:
        by_corner = {}
        for where, value in configuration.values.get(row["name"], []):
            by_corner.setdefault(where.split()[0], []).append(value)
        samples = max((len(values) for values in by_corner.values()), default=1)
        cells = [number(worst(row, by_corner[corner])) if corner in by_corner else "" for corner in CORNERS]
        status = configuration.status(row)
        if not status.startswith("met"):
            missing.append((row, status))
        bench = row["figure"].split(".")[0]
        lines.append([row_label(row, samples), limit_text(row), *cells, configuration.source(bench), status])
    return table(["Row", "Limit", *CORNERS, "Source", "Status"], lines), missing


# PLOTS

def figure():
    plot, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return plot, axes


def save(plot, name):
    path = PLOTS / name
    plot.tight_layout()
    buffer = io.BytesIO()
    plot.savefig(buffer, dpi=DPI, format="png")
    plt.close(plot)

    # A palette of 256 colours loses nothing visible on a line plot and keeps each file near 20 kB.
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    return path


def response_db(coefs, frequency):
    coefs = np.asarray(coefs, dtype=float)
    response = np.abs(np.exp(-2j * np.pi * np.outer(frequency, np.arange(coefs.size))) @ coefs)
    return 20 * np.log10(np.maximum(response / abs(coefs.sum()), 1e-9))


def model_windows(build):
    """Coefficients of the charge model on the run's own netlist at tt, nominal and with one mismatch draw."""
    cells = None
    for bench in ("channels", "testmode", "power"):
        path = build / "signoff" / "iwaku" / "spec" / bench / "tt" / "cells.spice"
        if path.is_file():
            cells = path.read_text(errors="replace")
            break
    if cells is None:
        return None

    # The drawn bootstrap generator holds switches on the input line too, so only the window's cells are read.
    blocks = [match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", cells)
              if match[1].lower() in MODEL_CELLS]
    array = array_from_netlist("\n".join(blocks) + "\n" + tree_file(build, "cells/pfb_top.spice").read_text())
    nominal = window(array)
    generator = np.random.default_rng(MISMATCH_SEED)
    units = [UNIT * (1 + UNIT_SIGMA * generator.standard_normal(group.units)) for group in array.groups]
    mismatched = window(array, units)
    return {"nominal": nominal.coefficients, "mismatch": mismatched.coefficients,
            "nominal_db": sidelobe_db(nominal.coefficients), "mismatch_db": sidelobe_db(mismatched.coefficients)}


def plot_window(models, testmode):
    frequency = np.linspace(0, 0.5, 801)
    plot, axes = figure()
    axes.plot(frequency * FS / 1e6, response_db(WINDOW, frequency), color="black", lw=1.4, label="ideal 13 taps")
    if models:
        axes.plot(frequency * FS / 1e6, response_db(models["nominal"], frequency), color="tab:blue", lw=1,
                  label="model, run's netlist")
        axes.plot(frequency * FS / 1e6, response_db(models["mismatch"], frequency), color="tab:cyan", lw=1,
                  label="model, one mismatch draw")
    colours = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}
    for corner, readings in testmode.items():
        axes.plot(frequency * FS / 1e6, response_db(readings["coefficients"], frequency), lw=0.9, ls="--",
                  color=colours[corner], label=f"test mode, {corner}")
    axes.axhline(-38, color="grey", lw=0.8, ls=":")
    axes.text(99, -36.5, "-38 dB", ha="right", fontsize=8, color="grey")
    axes.set(xlim=(0, FS / 2e6), ylim=(-90, 3), xlabel="Input frequency (MHz)", ylabel="Response (dB)",
             title="Window response")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    return save(plot, "window_response.png")


def channel_responses(frequency, phases=32):
    """Peak over input phase of X0, |I + jQ| and X2 for a real tone, ideal window and FFT, centre gain 1."""
    taps = np.arange(len(WINDOW))
    peaks = np.zeros((3, frequency.size))
    for phase in np.linspace(0, np.pi, phases, endpoint=False):
        x = np.cos(2 * np.pi * np.outer(frequency, taps) + phase) * np.asarray(WINDOW, dtype=float)
        z = [x[:, taps % 4 == m].sum(axis=1) / 60 for m in range(4)]
        outputs = ((z[0] + z[1] + z[2] + z[3]) / 4,
                   np.hypot((z[0] - z[2]) / 2, (z[1] - z[3]) / 2),
                   (z[0] - z[1] + z[2] - z[3]) / 4)
        peaks = np.maximum(peaks, np.abs(outputs))
    names = ("channel 0 (DC)", "channel 1 (|I + jQ|)", "channel 2 (fs/2)")
    return {name: 20 * np.log10(np.maximum(peak, 1e-9)) for name, peak in zip(names, peaks)}


def plot_channels():
    frequency = np.linspace(0, 0.5, 801)
    responses = channel_responses(frequency)
    plot, axes = figure()
    for (name, value), colour in zip(responses.items(), ("tab:blue", "tab:green", "tab:red")):
        axes.plot(frequency * FS / 1e6, value, lw=1.2, color=colour, label=name)
    axes.set(xlim=(0, FS / 2e6), ylim=(-110, 3), xlabel="Input frequency (MHz)",
             ylabel="Output over centre gain (dB)", title="Channel responses, ideal window and FFT")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=3, framealpha=1)
    return save(plot, "channel_response.png"), responses, frequency


def plot_sampler(folder, where, fclk):
    held = read_wrdata(folder / "sampler_held.txt", required=["held", "tone_cycles"])
    samples, cycles = held["held"], int(held["tone_cycles"][0])
    power = np.abs(np.fft.rfft(samples)) ** 2
    level = 10 * np.log10(np.maximum(power / power[cycles], 1e-16))
    frequency = np.arange(level.size) * fclk / samples.size / 1e6

    plot, axes = figure()
    floor = -160
    axes.vlines(frequency, floor, level, color="tab:blue", lw=1.5)
    axes.plot(frequency, level, "o", ms=2.5, color="tab:blue")
    spur = sfdr_db(samples, cycles)
    axes.axhline(-spur, color="tab:red", lw=0.8, ls=":")
    axes.text(fclk / 4e6, -spur + 3, f"SFDR {spur:.2f} dB", fontsize=8, color="tab:red", ha="center")
    axes.set(xlim=(0, fclk / 2e6), ylim=(floor, 10), xlabel="Frequency (MHz)", ylabel="Level (dBc)",
             title=f"Held samples of tap 4, {where.replace(' sample ', ', seed ')}")
    axes.grid(alpha=0.3)
    return save(plot, "sampler_spectrum.png"), spur, samples.size, cycles


def plot_frames(path):
    names = ["time", "v(valid)", "v(stim)"] + [f"v(out{name}{side})" for name in ("0", "1i", "1q", "2")
                                                for side in "pn"]
    data = read_wrdata(path, required=names)
    time = data["time"] * 1e9
    valid = data["v(valid)"] > data["v(valid)"].max() / 2

    plot, axes = figure()
    edges = np.flatnonzero(np.diff(valid.astype(int)))
    starts = [time[0]] if valid[0] else []
    starts += [time[index + 1] for index in edges if not valid[index]]
    ends = [time[index + 1] for index in edges if valid[index]] + ([time[-1]] if valid[-1] else [])
    for start, end in zip(starts, ends):
        axes.axvspan(start, end, color="0.9", lw=0)
    axes.plot(time, data["v(stim)"] * 1e3, color="0.6", lw=0.8, label="input")
    for (name, label), colour, style in zip((("0", "X0"), ("1i", "I"), ("1q", "Q"), ("2", "X2")),
                                            ("tab:blue", "tab:green", "tab:olive", "tab:red"), ("-", "-", "-", "--")):
        axes.plot(time, (data[f"v(out{name}p)"] - data[f"v(out{name}n)"]) * 1e3, lw=1, ls=style, color=colour,
                  label=label)
    axes.set(xlim=(time[0], time[-1]), xlabel="Time (ns)", ylabel="Differential (mV)",
             title="Channels bench at tt, VALID windows shaded")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    return save(plot, "channels_frames.png"), len(starts)


# SECTIONS

def testmode_readings(main):
    readings = {}
    for corner in CORNERS:
        post = main.run("testmode", corner) / "post.log"
        if not post.is_file():
            continue
        taps, zero = {}, None
        for line in post.read_text(errors="replace").splitlines():
            if match := TAP.match(line):
                taps[int(match[1])] = (float(match[2]), float(match[4]))
            elif match := ZERO.match(line):
                zero = float(match[1])
        if sorted(taps) != list(range(len(WINDOW))):
            raise SystemExit(f"datasheet: {post} does not hold the 13 tap readings")
        values = printed(main.run("testmode", corner))
        readings[corner] = {"zero": zero,
                            "coefficients": np.array([taps[n][1] for n in sorted(taps)]) / 240,
                            "sidelobe": values.get("predicted_sidelobe_db"),
                            "error": values.get("coef_error_pct")}
    return readings


def testmode_table(readings):
    corners = list(readings)
    lines = []
    for tap, design in enumerate(WINDOW):
        lines.append([tap, design] + [f"{readings[corner]['coefficients'][tap] * 240:.3f}" for corner in corners])
    lines.append(["zero reading (mV)", ""] + [number(readings[corner]["zero"]) for corner in corners])
    lines.append(["largest error (% of 40/240)", "max 3"] + [number(readings[corner]["error"]) for corner in corners])
    lines.append(["predicted side-lobe (dB)", "min 38"] + [number(readings[corner]["sidelobe"]) for corner in corners])
    return table(["Tap", "Design (/240)", *corners], lines)


def gains_table(main):
    names = (("gain_0_db", "X0 (DC)"), ("gain_1i_db", "I"), ("gain_1q_db", "Q"), ("gain_2_db", "X2 (fs/2)"),
             ("gain_spread_db", "spread"), ("isolation_db", "isolation"))
    values = {corner: main.printed("channels", corner) for corner in CORNERS}
    lines = [[label] + [number(values[corner][name]) if name in values[corner] else "" for corner in CORNERS]
             for name, label in names]
    return table(["Centre gain (dB)", *CORNERS], lines)


def noise_table(main):
    corners = [corner for corner in CORNERS if (main.run("noise", corner) / "post.log").is_file()]
    values = {corner: main.printed("noise", corner) for corner in corners}
    names = (("noise_ch0_uvrms", "channel 0, without O"), ("noise_ch1_uvrms", "channel 1 (I and Q), without O"),
             ("noise_ch2_uvrms", "channel 2, without O"), ("noise_with_o_uvrms", "worst channel, with O"),
             ("bus_parasitic_ff", "half bus parasitic (fF)"), ("output_node_ff", "output node (fF)"))
    lines = [[label] + [number(values[corner].get(name, math.nan)) for corner in corners] for name, label in names]
    return table(["Noise (uVrms differential)", *corners], lines), corners


def power_section(main):
    values = main.printed("power", "tt")
    measured = re.search(r"from=\s*(\S+)\s+to=\s*(\S+)", (main.run("power", "tt") / "run.log").read_text())
    lines = [[supply, f"{values[name] * 1e3:.1f}" if values[name] * 1e3 >= 1 else f"{values[name] * 1e3:.3f}"]
             for supply, name in (("VDD (1.2 V)", "power_vdd_mw"), ("VDDH (3.3 V)", "power_vddh_mw"),
                                  ("VCM (0.40 V)", "power_vcm_mw"), ("total", "power_mw"))]
    span = f"{float(measured[1]) * 1e9:.0f} to {float(measured[2]) * 1e9:.0f} ns" if measured else "one frame"
    return table(["Supply", "Power (uW)"], lines), span


def seeds_table(sampler):
    rows = {row["name"]: row for row in sampler.rows}
    seeds = {}
    for where, value in sampler.values.get("sfdr", []):
        corner, _, sample = where.partition(" sample ")
        seeds.setdefault(corner, {})[int(sample or 0)] = value
    fast = {where.split()[0]: value for where, value in sampler.values.get("sfdr_250mhz", [])}
    count = max((len(values) for values in seeds.values()), default=0)
    lines = []
    for corner in CORNERS:
        values = seeds.get(corner, {})
        lines.append([corner] + [number(values[n]) if n in values else "" for n in range(1, count + 1)]
                     + [number(worst(rows["sfdr"], values.values())) if values else ""]
                     + ([number(fast[corner]) if corner in fast else ""] if fast else []))
    # the 250 MHz stretch row is judged in the main configuration, whose table gives it
    header = ["Corner"] + [f"seed {n}" for n in range(1, count + 1)] + ["worst"] + (["250 MHz clock"] if fast else [])
    return table(header, lines)


def corners_table(main):
    lines = []
    for corner in main.corners:
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                      f"{corner.get('params', {}).get('vddh', math.nan):g}", f"{corner['temp']:g}",
                      corner.get("res", "typical")])
    return table(["Corner", "Devices", "VDD (V)", "VDDH (V)", "Temperature (C)", "Resistors and capacitors"],
                 lines)


def layout_table(sampler):
    figures = sampler.report.get("figures", {})
    checks = sampler.report["checks"]
    lines = []
    for cell in ("pfb_bootstrap", "pfb_slice0"):
        def check(name):
            return next((item["text"] for item in checks.get(name, {}).get("items", []) if item["name"] == cell),
                        "not run")
        area = figures.get(f"{cell}.area_um2")
        wiring = figures.get(f"{cell}.wiring_fF")
        lines.append([cell, f"{area:,.0f}" if area else "", f"{wiring:.1f}" if wiring else "", check("drc"),
                      check("lvs")])
    return table(["Cell", "Area (um2)", "Extracted wiring (fF)", "DRC", "LVS"], lines)


# What is open is the tree's own list, which may be newer than the run.
def open_table(build):
    lines = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip():
            continue
        item, _, text = line.strip().partition(" ")
        # The datasheet's own entry is dropped, since this file is it.
        if item == "datasheet":
            continue
        lines.append([f"`{item}`", text.strip()])
    return table(["Item", "State"], lines) if lines else "Nothing is open."


def missing_text(configuration, rows):
    if not rows:
        return "Every row was run and met its limit."
    unrun, lines = {}, []
    for row, status in rows:
        if status.startswith("not run"):
            unrun.setdefault(configuration.reason(row).rstrip(".") or "the run holds no figure", []).append(row["name"])
        else:
            lines.append(f"- {row['name']} missed its limit in this run. The open items give the attempts made.")
    for reason, names in unrun.items():
        verb = "has" if len(names) == 1 else "have"
        lines.append(f"- {' and '.join(names)} {verb} no figure in this run, because {reason}.")
    return "\n".join(lines)


def check_pins(build, text):
    top = tree_file(build, "cells/pfb_top.spice").read_text()
    header = re.search(r"(?ims)^\.subckt\s+pfb_top\s+(.*?)\n(?!\+)", top)
    if not header:
        raise SystemExit("datasheet: no pfb_top subcircuit")
    ports = header[1].replace("\n+", " ").split()
    section = text.split("## Pins", 1)[-1].split("\n## ", 1)[0]
    missing = [port for port in ports if not re.search(rf"\b{port}\b", section)]
    if missing:
        raise SystemExit(f"datasheet: the pin table leaves out {', '.join(missing)} of pfb_top")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run.")
    parser.add_argument("build", type=Path, help="build folder of the run, holding signoff/iwaku")
    parser.add_argument("--run", required=True, help='name of the run, for example "clean-clone CI run of 381a2aa"')
    arguments = parser.parse_args()
    build = arguments.build.resolve()

    main_folder = build / "signoff" / "iwaku"
    sampler_folder = build / "signoff" / "iwaku_sampler"
    for folder in (main_folder, sampler_folder):
        if not (folder / "report.json").is_file():
            raise SystemExit(f"datasheet: no report.json in {folder}")
    main = Configuration(main_folder, tree_file(build, "signoff/iwaku.limits.toml"),
                         tree_file(build, "signoff/iwaku.toml"))
    sampler = Configuration(sampler_folder, tree_file(build, "signoff/iwaku_sampler.limits.toml"))
    PLOTS.mkdir(parents=True, exist_ok=True)

    # ROW TABLES
    spec_table, spec_missing = rows_table(main, main.rows)
    own_table, own_missing = rows_table(main, main.own)
    sampler_table, sampler_missing = rows_table(sampler, sampler.rows)

    # WINDOW
    readings = testmode_readings(main)
    models = model_windows(build)
    plot_window(models, readings)
    if models:
        model_text = (f"The model curves are computed by doc/datasheet.py with the charge model on the run's own "
                      f"netlist at tt (routing capacitance only, nominal units), which gives "
                      f"{models['nominal_db']:.1f} dB, and with one draw of {UNIT_SIGMA:.2%} unit mismatch "
                      f"(seed {MISMATCH_SEED}), which gives {models['mismatch_db']:.1f} dB. Neither is a sign-off "
                      f"figure.")
    else:
        model_text = "The run holds no whole-circuit netlist at tt, so no model curve is drawn."

    # CHANNELS
    _, responses, frequency = plot_channels()
    floors = []
    for (name, value), centre in zip(responses.items(), (0, 0.25, 0.5)):
        floors.append(f"{-value[np.abs(frequency - centre) > 0.2].max():.1f} dB ({name.split(' (')[0]})")

    # SAMPLER
    sfdr = sampler.values.get("sfdr", [])
    if not sfdr:
        raise SystemExit("datasheet: the sampling configuration holds no sfdr figure")
    where, value = min(sfdr, key=lambda pair: pair[1])
    fclk = float(re.search(r"fclk=(\S+)", where)[1]) if "fclk=" in where else FS
    _, spur, count, cycles = plot_sampler(sampler.run("sampler", where), where, fclk)
    printed_sfdr = printed(sampler.run("sampler", where)).get("sfdr_db")
    if printed_sfdr is not None and abs(printed_sfdr - spur) > 0.01:
        raise SystemExit(f"datasheet: the held samples give {spur:.2f} dB, the run printed {printed_sfdr:.2f} dB")

    # FRAMES
    frames = main.run("channels", "tt") / "channels.dat"
    if frames.is_file():
        _, windows = plot_frames(frames)
        frames_text = (f"![Outputs of the channels bench at tt](plots/channels_frames.png)\n\n"
                       f"The plot shows the four differential outputs of the channels bench at tt over the whole "
                       f"run ({windows} VALID windows), with the input tone for comparison.")
    else:
        frames_text = "The run holds no waveform of the channels bench at tt, so no frame is plotted."

    # NOISE AND POWER
    noise, noise_corners = noise_table(main)
    power, power_span = power_section(main)

    context = {
        "run": arguments.run,
        "corners_table": corners_table(main),
        "spec_table": spec_table,
        "spec_missing": missing_text(main, spec_missing),
        "own_table": own_table,
        "own_missing": missing_text(main, own_missing),
        "sampler_table": sampler_table,
        "sampler_missing": missing_text(sampler, sampler_missing),
        "seeds_table": seeds_table(sampler),
        "gains_table": gains_table(main),
        "model_text": model_text,
        "channel_floors": ", ".join(floors[:-1]) + " and " + floors[-1],
        "sampler_where": where.replace(" sample ", ", seed "),
        "sampler_sfdr": f"{value:.2f}",
        "sampler_count": str(count),
        "sampler_cycles": str(cycles),
        "sampler_tone": f"{cycles * fclk / count / 1e6:.2f}",
        "frames_text": frames_text,
        "noise_table": noise,
        "noise_corners": " and ".join(noise_corners),
        "power_table": power,
        "power_span": power_span,
        "testmode_table": testmode_table(readings) if readings else "The run holds no testmode reading.",
        "layout_table": layout_table(sampler),
        "open_table": open_table(build),
        "noise_source": main.source("noise"),
        "testmode_source": main.source("testmode"),
    }

    def fill(match):
        if match[1] not in context:
            raise SystemExit(f"datasheet: the template asks for {match[1]}, which the script does not give")
        return context[match[1]]

    text = PLACEHOLDER.sub(fill, TEMPLATE.read_text())
    check_pins(build, text)
    header = (f"*Generated by doc/datasheet.py from the {arguments.run}. "
              f"Edit doc/datasheet.template.md and rerun the script rather than editing this file.*\n\n")
    OUTPUT.write_text(header + text)
    for name in ("window_response.png", "channel_response.png", "sampler_spectrum.png", "channels_frames.png"):
        path = PLOTS / name
        if path.is_file():
            print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")
    print(f"{OUTPUT.relative_to(ROOT)} from {build}")


if __name__ == "__main__":
    main()
