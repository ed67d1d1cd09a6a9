#!/usr/bin/env python3
# Outpost-Rail datasheet curves

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter, MaxNLocator, NullFormatter

# thin lines keep the PNGs small
matplotlib.rcParams["lines.linewidth"] = 1.1

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "curves"
OUT = ROOT / "doc" / "curves"
SCRIPT = "doc/curves/plot_curves.py"
CORE_CELLS = ["ldo_core", "ldo_ea", "ldo_softstart", "ldo_limit", "ldo_mirror", "ldo_buffer"]
LIMITS = ROOT / "signoff" / "outpost_rail.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RANGES = {0: "1.2 V", 1: "1.8 V"}

# 800 x 500 pixels
DPI = 96
SIZE = (800 / DPI, 500 / DPI)


class CurveError(Exception):
    pass


def relative(path):
    return path.relative_to(ROOT).as_posix()


def corner_supplies():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


VDD = corner_supplies()


class Run:
    """One run folder of signoff sim, with the figures its deck wrote"""

    def __init__(self, bench, corner, schematic=False, **params):
        self.bench = bench
        self.corner = corner
        self.schematic = schematic
        self.params = params
        name = "_".join([corner] + [f"{key}_{float(value)}" for key, value in sorted(params.items())])
        self.path = RUNS / bench / "spec" / bench / name
        if not self.path.is_dir():
            raise CurveError(f"{relative(self.path)}: run folder missing; run make curves")
        self.check_netlist()
        self.figures = self.read_figures()
        self.check_conditions()

    def label(self):
        conditions = " ".join(f"{key}={setting:g}" for key, setting in sorted(self.params.items()))
        return f"{self.bench} {self.corner} {conditions}"

    def netlist(self):
        return "schematic core" if self.schematic else "extracted core"

    # the footers and figures.csv name the core's netlist, so each run must have used that one
    def check_netlist(self):
        cells = self.path / "cells.spice"
        if not cells.is_file():
            raise CurveError(f"{relative(cells)}: missing")
        extracted = re.search(r"^\* ldo_core, extracted", cells.read_text(), re.MULTILINE)
        if self.schematic and extracted:
            raise CurveError(f"{relative(cells)}: ldo_core is the extracted netlist, the schematic expected")
        if not self.schematic and not extracted:
            raise CurveError(f"{relative(cells)}: ldo_core is not the extracted netlist")

    def read_figures(self):
        path = self.path / "figures.txt"
        if not path.is_file():
            raise CurveError(f"{relative(path)}: missing; the deck stopped early, see run.log beside it")
        figures = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise CurveError(f"{relative(path)}:{number}: not 'name = number': {line!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise CurveError(f"{relative(path)}:{number}: not a number: {line!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"{relative(path)}:{number}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
        if not figures:
            raise CurveError(f"{relative(path)}: empty")
        return figures

    def figure(self, name):
        if name not in self.figures:
            raise CurveError(f"{relative(self.path)}/figures.txt: no figure {name}")
        return self.figures[name]

    # tie the folder's name to what the deck saw
    def check_conditions(self):
        vnom = 0.6 * (2 + self.params["range"])
        vdd = self.params.get("vdd", VDD[self.corner])
        if abs(self.figure("vnom_v") - vnom) > 1e-6:
            raise CurveError(f"{relative(self.path)}: vnom_v {self.figure('vnom_v')} is not {vnom} V")
        if abs(self.figure("vdd_v") - vdd) > 1e-6:
            raise CurveError(f"{relative(self.path)}: vdd_v {self.figure('vdd_v')} is not {vdd} V")

    def table(self, name, columns, rows):
        path = self.path / name
        if not path.is_file():
            raise CurveError(f"{relative(path)}: missing; the deck stopped early, see run.log beside it")
        lines = path.read_text().splitlines()
        if not lines:
            raise CurveError(f"{relative(path)}: empty")
        header = lines[0].split()
        for column in columns:
            if column not in header:
                raise CurveError(f"{relative(path)}: no column {column} in {header}")
        data = {column: [] for column in header}
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{relative(path)}:{number}: not numbers: {line!r}") from None
            if len(values) != len(header) or not all(math.isfinite(value) for value in values):
                raise CurveError(f"{relative(path)}:{number}: {len(header)} finite numbers expected: {line!r}")
            for column, value in zip(header, values):
                data[column].append(value)
        if len(data[header[0]]) < rows:
            raise CurveError(f"{relative(path)}: {len(data[header[0]])} rows, at least {rows} expected")
        return data


def span(label, values, low, high):
    if min(values) > low or max(values) < high:
        raise CurveError(f"{label}: covers {min(values):g} to {max(values):g}, not {low:g} to {high:g}")


def grid(axes):
    axes.grid(True, color="0.85", linewidth=0.6)


# plain numbers on a log axis
def plain(axis, ticks=None):
    if ticks:
        axis.set_ticks(ticks)
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def footer(figure, bench, conditions):
    figure.text(0.01, 0.01, f"Generated by {SCRIPT} from build/curves/{bench} ({conditions}), extracted core",
                fontsize=7, color="0.35")


def save(figure, name):
    path = OUT / name
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"  wrote {relative(path)} ({path.stat().st_size // 1024} kB)")


class Figures:
    """Key numbers for figures.csv"""

    def __init__(self):
        self.rows = []

    def add(self, name, value, unit, run, note=""):
        conditions = " ".join(f"{key}={setting:g}" for key, setting in sorted(run.params.items()))
        self.rows.append([name, f"{value:.4g}", unit, run.bench, run.corner, conditions, run.netlist(), note])
        print(f"  {name} = {value:.4g} {unit}  ({run.label()}{', ' + note if note else ''})")

    # with only some steps run, keep every figure of a bench that they did not write
    def write(self, partial=False):
        path = OUT / "figures.csv"
        rows = self.rows
        if partial and path.is_file():
            written = {(row[0], row[3]) for row in rows}
            with open(path, newline="") as handle:
                kept = [row for row in csv.reader(line for line in handle if not line.startswith("#"))][1:]
            rows = [row for row in kept if (row[0], row[3]) not in written] + rows
        with open(path, "w", newline="") as handle:
            handle.write(f"# Generated by {SCRIPT} from the runs under build/curves/ (pass device, divider, mux and "
                         "lockout from their schematics, the core as the netlist column says); do not edit\n")
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["figure", "value", "unit", "bench", "corner", "conditions", "netlist", "note"])
            writer.writerows(rows)
        print(f"  wrote {relative(path)}")


def plot_ground_current(figures):
    print("ground current against load (curve_load, tt)")
    figure, axes = plt.subplots(figsize=SIZE)
    for vrange, name in RANGES.items():
        run = Run("curve_load", "tt", range=vrange)
        data = run.table("load.dat", ["iload_ma", "ignd_ua"], 100)
        span(run.label(), data["iload_ma"], 0.1, 49.9)
        axes.plot(data["iload_ma"], data["ignd_ua"], label=f"{name} range")
        figures.add("ignd_0m1_ua", run.figure("ignd_first_ua"), "uA", run, "0.1 mA load, from the DC sweep")
        figures.add("ignd_check_pct", run.figure("ignd_check_pct"), "%", run,
                    "sweep's first point against the end of a 50 us transient")
        figures.add("ignd_50m_ua", data["ignd_ua"][-1], "uA", run, f"{data['iload_ma'][-1]:.1f} mA load")
    axes.set_xscale("log")
    axes.set_yscale("log")
    plain(axes.xaxis)
    plain(axes.yaxis, [20, 30, 50, 100, 150, 200, 300])
    axes.set_xlabel("Load current (mA)")
    axes.set_ylabel("Ground current (uA)")
    axes.set_title("Ground current against load, tt, VIN 3.3 V, code 8")
    grid(axes)
    axes.legend()
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_load", "tt, range 0 and 1")
    save(figure, "ground_current.png")


def plot_output_against_load(figures):
    print("output against load (curve_load, five corners)")
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    for (vrange, name), axes in zip(RANGES.items(), panels):
        for corner in CORNERS:
            run = Run("curve_load", corner, range=vrange)
            data = run.table("load.dat", ["iload_ma", "vout_v"], 100)
            span(run.label(), data["iload_ma"], 0.1, 49.9)
            axes.plot(data["iload_ma"], data["vout_v"], label=f"{corner}, {VDD[corner]:g} V")
            figures.add("load_regulation_mv", 1e3 * (data["vout_v"][0] - data["vout_v"][-1]), "mV", run,
                        f"{data['iload_ma'][0]:.2f} to {data['iload_ma'][-1]:.1f} mA")
        axes.set_xscale("log")
        plain(axes.xaxis)
        axes.yaxis.set_major_locator(MaxNLocator(5))
        axes.set_xlabel("Load current (mA)")
        axes.set_ylabel("VOUT (V)")
        axes.set_title(f"{name} range, code 8")
        grid(axes)
    panels[0].legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_load", "five corners, range 0 and 1")
    save(figure, "vout_load.png")


def plot_loop(figures):
    print("loop gain (curve_loop, tt, 1.2 V range)")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for iload in (1e-3, 5e-2):
        for esr in (0.01, 0.3):
            run = Run("curve_loop", "tt", range=0, iload=iload, esr=esr)
            data = run.table("loop.dat", ["frequency", "gain_db", "phase_deg"], 300)
            span(run.label(), data["frequency"], 1, 1e9)
            crossover = run.figure("fc_khz")
            margin = run.figure("pm_deg")
            label = f"{iload * 1e3:g} mA, {esr * 1e3:g} mOhm: {crossover:.0f} kHz, {margin:.1f} deg"
            line, = gain.plot(data["frequency"], data["gain_db"], label=label)
            phase.plot(data["frequency"], data["phase_deg"], color=line.get_color())
            figures.add("crossover_khz", crossover, "kHz", run)
            figures.add("phase_margin_deg", margin, "deg", run)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_xscale("log")
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Loop gain at VFB (Tian probe), tt, 1.2 V range")
    gain.set_xlim(1, 1e9)
    gain.set_ylim(-60, 80)
    phase.set_ylim(-270, 30)
    for axes in (gain, phase):
        grid(axes)
    gain.legend(fontsize=7, title="load, ESR: crossover, phase margin", title_fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_loop", "tt, range 0, 1 and 50 mA, ESR 10 and 300 mOhm")
    save(figure, "loop_gain.png")


def plot_psrr(figures):
    print("supply rejection (curve_psrr, tt, 1 mA)")
    figure, axes = plt.subplots(figsize=SIZE)
    for vrange, name in RANGES.items():
        for vdd in (2.7, 3.6):
            run = Run("curve_psrr", "tt", range=vrange, vdd=vdd)
            data = run.table("psrr.dat", ["frequency", "psrr_db"], 100)
            span(run.label(), data["frequency"], 10, 1e7)
            axes.plot(data["frequency"], data["psrr_db"], label=f"{name} range, VIN {vdd:g} V")
            figures.add("psrr_1k_db", run.figure("psrr_1k_db"), "dB", run)
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection, tt, 1 mA, ESR 100 mOhm")
    grid(axes)
    axes.legend()
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_psrr", "tt, range 0 and 1, VIN 2.7 and 3.6 V")
    save(figure, "psrr.png")


def plot_loadstep(figures):
    print("load step (curve_loadstep, tt)")
    figure, (vout, load) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 1))
    for vrange, name in RANGES.items():
        for esr in (0.01, 0.3):
            run = Run("curve_loadstep", "tt", range=vrange, esr=esr)
            data = run.table("loadstep.dat", ["time", "vout_v", "iload_ma"], 500)
            span(run.label(), data["time"], 0, 39e-6)
            time_us = [1e6 * time for time in data["time"]]
            start = data["vout_v"][0]
            vout.plot(time_us, [1e3 * (value - start) for value in data["vout_v"]],
                      label=f"{name} range, ESR {esr * 1e3:g} mOhm")
            if vrange == 0 and esr == 0.01:
                load.plot(time_us, data["iload_ma"], color="0.3")
            figures.add("undershoot_mv", run.figure("undershoot_mv"), "mV", run, "1 to 50 mA in 200 ns")
    vout.set_ylabel("VOUT change (mV)")
    vout.set_title("Load step 1 to 50 mA in 200 ns, tt, VIN 3.3 V")
    load.set_ylabel("Load (mA)")
    load.set_xlabel("Time (us)")
    load.set_xlim(0, 40)
    for axes in (vout, load):
        grid(axes)
    vout.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_loadstep", "tt, range 0 and 1, ESR 10 and 300 mOhm")
    save(figure, "loadstep.png")


def plot_wake_sleep(figures):
    print("wake and sleep (curve_wake_sleep, tt)")
    figure, ((wake, sleep), (wake_load, sleep_load)) = plt.subplots(
        2, 2, figsize=SIZE, sharex="col", height_ratios=(3, 1), width_ratios=(1, 2))
    for vrange, name in RANGES.items():
        for esr in (0.01, 0.3):
            run = Run("curve_wake_sleep", "tt", range=vrange, iload=1e-4, esr=esr)
            data = run.table("wake_sleep.dat", ["time", "vout_v", "iload_ma"], 2000)
            span(run.label(), data["time"], 0, 249e-6)
            time_us = [1e6 * time for time in data["time"]]
            light = run.figure("vlight_v")
            change_mv = [1e3 * (value - light) for value in data["vout_v"]]
            plot_windows(((wake, sleep), (wake_load, sleep_load)), time_us, change_mv,
                         f"{name} range, ESR {esr * 1e3:g} mOhm",
                         data["iload_ma"] if vrange == 0 and esr == 0.01 else None)
            for key, unit, note in (("wake_undershoot_mv", "mV", "0.1 to 50 mA in 200 ns, below the 0.1 mA output"),
                                    ("wake_settle_us", "us", "back within 1 % of the 50 mA output"),
                                    ("sleep_overshoot_mv", "mV", "50 to 0.1 mA in 200 ns, above the 0.1 mA output"),
                                    ("sleep_settle_us", "us", "back within 1 % of the 0.1 mA output")):
                figures.add(key, run.figure(key), unit, run, note)

            # time the return to within 1 mV of the light-load output, which the 1 % band hides
            peak = max(range(len(time_us)), key=lambda index: change_mv[index] if time_us[index] >= 35 else -1e9)
            back = next((time_us[index] for index in range(peak, len(time_us)) if change_mv[index] <= 1), None)
            if back is None:
                raise CurveError(f"{relative(run.path)}: VOUT is not back within 1 mV by the end of the run")
            figures.add("sleep_return_us", back - 35, "us", run,
                        "50 to 0.1 mA step to within 1 mV of the 0.1 mA output")
    finish_windows(figure, ((wake, sleep), (wake_load, sleep_load)), ((3, 35), (33, 250)), "Load (mA)",
                   ("Wake: 0.1 to 50 mA at 5 us", "Sleep: 50 to 0.1 mA at 35 us"),
                   "Wake and sleep steps in 200 ns, tt, VIN 3.3 V",
                   ("curve_wake_sleep", "tt, range 0 and 1, ESR 10 and 300 mOhm"), "wake_sleep.png")


def plot_windows(panels, time_us, change_mv, label, stimulus):
    """One VOUT trace in both time windows, and the stimulus below them where given."""
    (left, right), stimulus_axes = panels
    line, = left.plot(time_us, change_mv, label=label)
    right.plot(time_us, change_mv, color=line.get_color())
    if stimulus is not None:
        for axes in stimulus_axes:
            axes.plot(time_us, stimulus, color="0.3")


def finish_windows(figure, panels, limits, stimulus, titles, title, source, name):
    """Label, share and save a 2 x 2 figure: VOUT change over a stimulus, in two time windows."""
    (left, right), (left_stimulus, right_stimulus) = panels
    left.set_xlim(*limits[0])
    right.set_xlim(*limits[1])
    left.set_ylabel("VOUT change (mV)")
    left_stimulus.set_ylabel(stimulus)
    left.set_title(titles[0], fontsize=10)
    right.set_title(titles[1], fontsize=10)
    for axes in (left_stimulus, right_stimulus):
        axes.set_xlabel("Time (us)")
    for axes in (left, right, left_stimulus, right_stimulus):
        grid(axes)
    right.sharey(left)
    left.legend(fontsize=7)
    figure.suptitle(title, fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, *source)
    save(figure, name)


def plot_line(figures):
    print("line transient (curve_line, tt)")
    figure, ((rise, fall), (rise_supply, fall_supply)) = plt.subplots(
        2, 2, figsize=SIZE, sharex="col", height_ratios=(3, 1))
    for vrange, name in RANGES.items():
        for iload in (1e-4, 5e-2):
            run = Run("curve_line", "tt", range=vrange, iload=iload, esr=0.01)
            data = run.table("line.dat", ["time", "vin_v", "vout_v"], 1000)
            span(run.label(), data["time"], 0, 104e-6)
            time_us = [1e6 * time for time in data["time"]]
            before = data["vout_v"][max(index for index, time in enumerate(time_us) if time <= 5)]
            change_mv = [1e3 * (value - before) for value in data["vout_v"]]
            plot_windows(((rise, fall), (rise_supply, fall_supply)), time_us, change_mv,
                         f"{name} range, {iload * 1e3:g} mA", data["vin_v"] if vrange == 0 and iload == 1e-4 else None)
            for key, unit, note in (("line_rise_mv", "mV", "VIN 2.7 to 3.6 V in 1 us, peak from the output before"),
                                    ("line_fall_mv", "mV", "VIN 3.6 to 2.7 V in 1 us, peak from the output before"),
                                    ("line_rise_us", "us", "back within 1 % after the rising edge"),
                                    ("line_fall_us", "us", "back within 1 % after the falling edge")):
                figures.add(key, run.figure(key), unit, run, note)
    finish_windows(figure, ((rise, fall), (rise_supply, fall_supply)), ((3, 20), (53, 70)), "VIN (V)",
                   ("VIN 2.7 to 3.6 V in 1 us at 5 us", "VIN 3.6 to 2.7 V in 1 us at 55 us"),
                   "Line transient, tt, pins high at 2.7 V, ESR 10 mOhm",
                   ("curve_line", "tt, range 0 and 1, 0.1 and 50 mA, ESR 10 mOhm"), "line.png")


def plot_startup(figures):
    print("start-up (curve_startup, tt)")
    figure, (vout, supply) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for vrange, name in RANGES.items():
        for iload in (1e-4, 5e-2):
            run = Run("curve_startup", "tt", range=vrange, iload=iload)
            data = run.table("startup.dat", ["time", "en_v", "vout_v", "iin_ma"], 500)
            span(run.label(), data["time"], 0, 79e-6)
            time_us = [1e6 * time for time in data["time"]]
            line, = vout.plot(time_us, data["vout_v"], label=f"{name} range, {iload * 1e3:g} mA")
            supply.plot(time_us, data["iin_ma"], color=line.get_color())
            figures.add("inrush_ma", run.figure("inrush_ma"), "mA", run, "peak supply current after EN, VIN 3.3 V")
    vout.set_ylabel("VOUT (V)")
    vout.set_title("Start-up from EN (edge at 5 us, 100 ns), tt, VIN 3.3 V, 1 uF")
    supply.set_ylabel("Supply current (mA)")
    supply.set_xlabel("Time (us)")
    supply.set_xlim(0, 60)
    for axes in (vout, supply):
        grid(axes)
    vout.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_startup", "tt, range 0 and 1, 0.1 and 50 mA")
    save(figure, "startup.png")


def read_raw(path):
    """ngspice ASCII raw file: names and one list of values per point"""
    if not path.is_file():
        raise CurveError(f"{relative(path)}: missing; the deck stopped early, see run.log beside it")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise CurveError(f"{relative(path)}: not an ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise CurveError(f"{relative(path)}: {len(values)} values, {points * (count + 1)} expected")
    rows = []
    for point in range(points):
        try:
            row = [float(value) for value in values[point * (count + 1) + 1:(point + 1) * (count + 1)]]
        except ValueError:
            raise CurveError(f"{relative(path)}: point {point} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise CurveError(f"{relative(path)}: point {point} holds a value that is not finite")
        rows.append(row)
    return names, rows


def noise_blocks(run):
    """Output noise density of each block at the decades, from every device's share"""
    path = run.path / "noise_devices.raw"
    names, rows = read_raw(path)
    blocks = []
    for row in rows:
        values = dict(zip(names, row))
        total = values["onoise_spectrum"]

        # keep each device's total, not its parts, which follow it with a suffix
        power = {}
        device = None
        for name, value in zip(names, row):
            if not name.startswith("onoise_") or name == "onoise_spectrum":
                continue
            if device and name.startswith(device + "_"):
                continue
            device = name
            match = re.search(r"xdut\.xreg\.(\w+)\.", name)
            block = match.group(1) if match else name[len("onoise_"):].split(".")[0]
            power[block] = power.get(block, 0.0) + value * value

            # the divider's rppd string apart from its Cff
            if re.search(r"xdut\.xreg\.xdiv\.xr\w+\.nr1$", name):
                power["rppd"] = power.get("rppd", 0.0) + value * value
        string = power.pop("rppd", 0.0)
        rss = math.sqrt(sum(power.values()))
        power["rppd"] = string
        if abs(rss / total - 1) > 0.01:
            raise CurveError(f"{relative(path)}: device shares add to {rss:.3g}, total {total:.3g} V/rtHz")
        blocks.append((values["frequency"], {block: math.sqrt(value) for block, value in power.items()}))
    return blocks


def read_subcircuits(path):
    """Ports and transistor lines of each subcircuit in a SPICE file"""
    circuits = {}
    current = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = circuits.setdefault(fields[1], {"ports": fields[2:], "devices": []})
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None and fields[0][0] in "Xx":
            current["devices"].append(fields)
    return circuits


def core_devices(run):
    """Schematic name of each transistor of the extracted core, matched by its type and nets"""
    circuits = {}
    for cell in CORE_CELLS:
        circuits.update(read_subcircuits(ROOT / "cells" / f"{cell}.spice"))

    # flatten the schematic core with the extractor's net names: blocks' own nets get the instance's prefix
    names = {}
    for instance in circuits["ldo_core"]["devices"]:
        block = circuits[instance[-1]]
        ports = dict(zip(block["ports"], instance[1:-1]))
        for device in block["devices"]:
            if len(device) < 6 or not device[5].startswith("sg13_hv_"):
                continue
            drain, gate, source = (ports.get(net, f"{instance[0]}_{net}").lower() for net in device[1:4])
            names[(device[5], gate, frozenset((drain, source)))] = device[0]

    # match the extracted core's transistors up to its .ends; dummies have drain and source on one net
    path = run.path / "cells.spice"
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == ".ends":
            break
        if len(fields) < 6 or not fields[0].startswith("X") or not fields[5].startswith("sg13_hv_"):
            continue
        drain, gate, source = (net.lower() for net in fields[1:4])
        key = (fields[5], gate, frozenset((drain, source)))
        if key in names:
            found[fields[0].lower()] = names[key]
        elif drain == source:
            found[fields[0].lower()] = "dummy"
        else:
            raise CurveError(f"{relative(path)}: {fields[0]} matches no device of the schematic core")
    missing = set(names.values()) - set(found.values())
    if missing:
        raise CurveError(f"{relative(path)}: no extracted device for {', '.join(sorted(missing))}")
    return found


def noise_core_devices(run, point):
    """Output noise density of each schematic device of the core at one point of noise_devices.raw"""
    names, rows = read_raw(run.path / "noise_devices.raw")
    devices = core_devices(run)
    values = dict(zip(names, rows[point]))
    power = {}
    for name, value in values.items():
        match = re.fullmatch(r"onoise_n\.xdut\.xreg\.xcore\.(x\d+)\.nsg13_hv_[np]mos", name)
        if match:
            device = devices[match.group(1)]
            power[device] = power.get(device, 0.0) + value * value
    return values["frequency"], values["onoise_spectrum"], {device: math.sqrt(value) for device, value in power.items()}


def plot_noise(figures):
    print("output noise (curve_noise, tt, 1 mA)")
    figure, axes = plt.subplots(figsize=SIZE)
    for vrange, name in RANGES.items():
        run = Run("curve_noise", "tt", range=vrange)
        data = run.table("noise.dat", ["frequency", "nv_per_rthz"], 60)
        span(run.label(), data["frequency"], 10, 1e5)
        integral = run.figure("noise_uvrms")
        line, = axes.plot(data["frequency"], data["nv_per_rthz"],
                          label=f"{name} range, total: {integral:.1f} uVrms, 10 Hz to 100 kHz")
        figures.add("noise_uvrms", integral, "uVrms", run, "10 Hz to 100 kHz, 1 mA")
        figures.add("rppd_noise_ratio", run.figure("rppd_noise_ratio"), "", run,
                    "lone rppd at 1 kHz against 4kTR")

        # split the total by block and show the core and the divider
        blocks = noise_blocks(run)
        for block, marker, title in (("xcore", "o", "core"), ("rppd", "s", "divider (rppd)")):
            if any(block not in shares for _, shares in blocks):
                raise CurveError(f"{relative(run.path)}/noise_devices.raw: no devices of {block}")
            axes.plot([frequency for frequency, _ in blocks], [1e9 * shares[block] for _, shares in blocks],
                      marker, color=line.get_color(), markerfacecolor="none", label=f"{name}: {title}")
        frequency, shares = blocks[2]
        for block, title in (("xcore", "core"), ("xdiv", "divider"), ("rppd", "rppd string of the divider"),
                             ("xmux", "mux"), ("xpass", "pass"), ("rref", "reference resistor")):
            if shares.get(block, 0) <= 0:
                raise CurveError(f"{relative(run.path)}/noise_devices.raw: {title} makes no noise at {frequency:g} Hz")
            figures.add(f"noise_{title.split()[0]}_1k_nv", 1e9 * shares[block], "nV/rtHz", run,
                        f"{title} share at {frequency:g} Hz")

        # name the core's devices that make at least 1 % of the output noise power at 1 kHz
        frequency, total, devices = noise_core_devices(run, 2)
        for device, density in sorted(devices.items(), key=lambda item: -item[1]):
            if density * density >= 0.01 * total * total:
                figures.add(f"noise_{device}_1k_nv", 1e9 * density, "nV/rtHz", run,
                            f"{100 * density * density / (total * total):.0f} % of the output noise power "
                            f"at {frequency:g} Hz")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_title("Output noise density, tt, VIN 3.3 V, 1 mA, ESR 100 mOhm")
    grid(axes)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_noise", "tt, range 0 and 1")
    save(figure, "noise.png")


def read_trace(path):
    if not path.is_file():
        raise CurveError(f"{relative(path)}: missing; run make curves")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise CurveError(f"{relative(path)}:{number}: not numbers: {line!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise CurveError(f"{relative(path)}:{number}: two finite numbers expected: {line!r}")
        rows.append(values)
    if len(rows) < 500:
        raise CurveError(f"{relative(path)}: {len(rows)} rows, at least 500 expected")
    return [row[0] for row in rows], [row[1] for row in rows]


def model_figure(path, name):
    log = path / "command.log"
    if not log.is_file():
        raise CurveError(f"{relative(log)}: missing; run make curves")
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CurveError(f"{relative(log)}: {name} printed {len(found)} times")
    return float(found[0])


# the model bench's own run, at tt with the core extracted
def plot_model(figures):
    print("model against transistors (signoff/outpost_rail.toml bench model, tt)")
    figure, axes = plt.subplots(figsize=SIZE)
    for vrange, name in RANGES.items():
        path = RUNS / "model" / "spec" / "model" / f"tt_range_{vrange}"
        for trace, style, source in (("step.txt", "-", "transistors"), ("model_step.txt", "--", "model")):
            time, vout = read_trace(path / trace)
            span(f"{relative(path / trace)}", time, 0, 19.9e-6)
            start = vout[min(range(len(time)), key=lambda index: abs(time[index] - 4.9e-6))]
            axes.plot([1e6 * value for value in time], [1e3 * (value - start) for value in vout], style,
                      label=f"{name} range, {source}")
        for figure_name, unit in (("undershoot_model_mv", "mV"), ("undershoot_transistor_mv", "mV"),
                                  ("undershoot_err_pct", "%")):
            figures.rows.append([figure_name, f"{model_figure(path, figure_name):.4g}", unit, "model", "tt",
                                 f"range={vrange}", "extracted core", "1 to 50 mA in 200 ns, ESR 300 mOhm"])
            print(f"  {figure_name} = {model_figure(path, figure_name):.4g} {unit}  (model tt range={vrange})")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("VOUT change (mV)")
    axes.set_title("Model against transistors: load step 1 to 50 mA in 200 ns, ESR 300 mOhm, tt")
    axes.set_xlim(4, 20)
    grid(axes)
    axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.01, f"Generated by {SCRIPT} from build/curves/model (tt, range 0 and 1): "
                "model/outpost_rail.sv with that run's parameters, against the extracted core",
                fontsize=7, color="0.35")
    save(figure, "model_step.png")


GROUND_SHARES = [
    ("ibias_ua", "IBIAS source and its 20 MOhm"),
    ("pbias_ua", "PBIAS diode XMPB0"),
    ("cascode_ua", "cascode bias XMPB1"),
    ("tail_ua", "tail XMPT"),
    ("load_mirror_ua", "load mirror XMPL1 and XMPL2"),
    ("ibuf_ua", "IBUF XMPBUF"),
    ("pd_ua", "mirror stage PD branch XM3"),
    ("pullup_ua", "pull-up XM4 into the follower"),
    ("sense_ua", "sense device XMS"),
    ("divider_ua", "divider"),
    ("rest_ua", "the rest"),
]


def list_ground_split(figures):
    print("ground current by branch (curve_ground_split, tt, 0.1 mA, schematic core)")
    for vrange in RANGES:
        run = Run("curve_ground_split", "tt", schematic=True, range=vrange)
        total = run.figure("ignd_ua")
        if run.figure("ignd_check_pct") > 1:
            raise CurveError(f"{relative(run.path)}: the operating point is {run.figure('ignd_check_pct'):.2g} % "
                             "off the transient")
        if abs(run.figure("rest_ua")) > 0.03 * total:
            raise CurveError(f"{relative(run.path)}: the branches leave {run.figure('rest_ua'):.3g} uA of "
                             f"{total:.3g} uA unaccounted")
        figures.add("ignd_split_total_ua", total, "uA", run, "operating point after 50 us at 0.1 mA")
        for key, title in GROUND_SHARES:
            figures.add(f"ignd_split_{key}", run.figure(key), "uA", run, title)
        figures.add("pin_current_na", run.figure("pins_na"), "nA", run,
                    "EN, RANGE, T3..T0 and VREF from their own sources, outside the ground current")


def list_discharge(figures):
    print("EN low with VOUT held (curve_discharge, five corners)")
    for corner in CORNERS:
        for vrange in RANGES:
            run = Run("curve_discharge", corner, range=vrange)
            figures.add("held_output_ua", run.figure("ihold_ua"), "uA", run,
                        f"into VOUT held at {run.figure('vout_v'):g} V with EN low")
            figures.add("discharge_ua", run.figure("discharge_ua"), "uA", run, "XMDIS share")


def list_range_change(figures):
    print("RANGE from 1.8 V to 1.2 V (curve_range, tt)")
    for iload in (1e-4, 1e-3, 5e-2):
        run = Run("curve_range", "tt", range=0, iload=iload)
        figures.add("range_fall_us", run.figure("fall_us"), "us", run,
                    "EN high, RANGE edge to within 1 % of the 1.2 V output")
        figures.add("range_fall_undershoot_mv", run.figure("fall_undershoot_mv"), "mV", run,
                    "EN high, below the 1.2 V output")
        figures.add("range_en_low_us", run.figure("restart_us"), "us", run,
                    "EN low with the RANGE edge, high again 1 us after VOUT reached 1.2 V; RANGE edge to within 1 %")
        figures.add("range_en_low_inrush_ma", run.figure("restart_inrush_ma"), "mA", run,
                    "peak supply current after EN rose again")


def list_maximum_figures(figures):
    print("hard short (curve_short, VIN 3.6 V)")
    for corner in ("tt", "ff_cold", "ff_hot"):
        for vrange in RANGES:
            run = Run("curve_short", corner, range=vrange, vdd=3.6)
            figures.add("short_current_ma", run.figure("isc_ma"), "mA", run, "VOUT to GND through 5 mOhm, code 8")
            figures.add("short_drift_pct", run.figure("isc_drift_pct"), "%",
                        run, "end of a 20 us transient against the operating point")


def shade(axes, start, end):
    axes.axvspan(start, end, color="0.93", linewidth=0)


def plot_short(figures):
    print("output short applied and removed (curve_short_recovery, tt, VIN 3.6 V)")
    figure, (vout, supply) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for vrange, name in RANGES.items():
        run = Run("curve_short_recovery", "tt", range=vrange, iload=1e-4, esr=0.01, vdd=3.6)
        data = run.table("short.dat", ["time", "vout_v", "iin_ma"], 2000)
        span(run.label(), data["time"], 0, 219e-6)
        time_us = [1e6 * time for time in data["time"]]
        label = (f"{name} range: {run.figure('short_ma'):.0f} mA settled, "
                 f"{run.figure('short_peak_ma'):.0f} mA peak, back in {run.figure('recovery_us'):.0f} us")
        line, = vout.plot(time_us, data["vout_v"], label=label)
        supply.plot(time_us, data["iin_ma"], color=line.get_color())
        for key, title, unit, note in (
                ("short_ma", "short_ma", "mA", "VIN current, last 10 us of the 0.1 Ohm short"),
                ("short_peak_ma", "short_peak_ma", "mA", "peak VIN current during the short"),
                ("short_power_mw", "short_power_mw", "mW", "power in the macro, last 10 us of the short"),
                ("recovery_us", "short_recovery_us", "us", "back within 1 % after the short is removed"),
                ("recovery_overshoot_pct", "short_recovery_overshoot_pct", "%", "above the output before the short"),
                ("en_ua", "en_leak_ua", "uA", "into EN from its driver at VIN through 1 kOhm, before the short")):
            figures.add(title, run.figure(key), unit, run, note)
    for axes in (vout, supply):
        shade(axes, 20, 120)
        grid(axes)
    vout.set_ylabel("VOUT (V)")
    vout.set_title("Output short through 0.1 Ohm from 20 to 120 us, tt, VIN 3.6 V, 0.1 mA")
    supply.set_ylabel("VIN current (mA)")
    supply.set_xlabel("Time (us)")
    supply.set_xlim(0, 220)
    vout.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_short_recovery", "tt, VIN 3.6 V, range 0 and 1, 0.1 mA, ESR 10 mOhm")
    save(figure, "short.png")


def plot_inrush(figures):
    print("inrush at enable (curve_inrush, tt and ff_cold, VIN 3.6 V)")
    figure, ((vout_low, vout_high), (supply_low, supply_high)) = plt.subplots(
        2, 2, figsize=SIZE, sharex=True, sharey="row")
    panels = {0: (vout_low, supply_low), 1: (vout_high, supply_high)}
    for vrange, name in RANGES.items():
        vout, supply = panels[vrange]
        for corner in ("tt", "ff_cold"):
            for iload in (1e-4, 5e-2):
                run = Run("curve_inrush", corner, range=vrange, iload=iload, vdd=3.6)
                data = run.table("startup.dat", ["time", "en_v", "vout_v", "iin_ma"], 500)
                span(run.label(), data["time"], 0, 79e-6)
                time_us = [1e6 * time for time in data["time"]]
                line, = vout.plot(time_us, data["vout_v"],
                                  label=f"{corner}, {iload * 1e3:g} mA: {run.figure('inrush_ma'):.0f} mA peak")
                supply.plot(time_us, data["iin_ma"], color=line.get_color())
                figures.add("inrush_ma", run.figure("inrush_ma"), "mA", run, "peak supply current after EN")
                figures.add("inrush_settle_us", run.figure("settle_us"), "us", run, "EN edge to within 1 %")
        vout.set_title(f"{name} range", fontsize=10)
        vout.legend(fontsize=7)
        supply.set_xlabel("Time (us)")
        for axes in (vout, supply):
            grid(axes)
    vout_low.set_ylabel("VOUT (V)")
    supply_low.set_ylabel("VIN current (mA)")
    supply_low.set_xlim(0, 60)
    figure.suptitle("Start-up from EN (edge at 5 us), VIN 3.6 V, 1 uF, ESR 100 mOhm", fontsize=11)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_inrush", "tt and ff_cold, VIN 3.6 V, range 0 and 1, 0.1 and 50 mA")
    save(figure, "inrush.png")


def plot_brownout(figures):
    print("brown-out, VIN 3.3 to 1.2 V and back (curve_brownout, tt)")
    figure, (supply, vout, current) = plt.subplots(3, 1, figsize=SIZE, sharex=True, height_ratios=(1, 2, 2))
    for vrange, name in RANGES.items():
        run = Run("curve_brownout", "tt", range=vrange, iload=1e-4, esr=0.01)
        data = run.table("brownout.dat", ["time", "vin_v", "vout_v", "iin_ma"], 2000)
        span(run.label(), data["time"], 0, 129e-6)
        time_us = [1e6 * time for time in data["time"]]
        if vrange == 0:
            supply.plot(time_us, data["vin_v"], color="0.3")
        # the bench clips its figures at 0 and may print -0
        fall = max(0.0, run.figure("dip_drop_mv"))
        reverse = max(0.0, run.figure("reverse_ma"))
        returning = max(value for time, value in zip(time_us, data["iin_ma"]) if time >= 27)
        label = f"{name} range: {fall:.0f} mV fall, {reverse:.0f} mA reverse, {returning:.0f} mA on the return"
        line, = vout.plot(time_us, data["vout_v"], label=label)
        current.plot(time_us, data["iin_ma"], color=line.get_color())
        for key, unit, note in (("dip_drop_mv", "mV", "output fall during the dip"),
                                ("reverse_ma", "mA", "peak current out of VIN during the dip"),
                                ("brownout_overshoot_pct", "%", "above the output before the dip, after VIN returns"),
                                ("brownout_settle_us", "us", "back within 1 % after VIN returns")):
            figures.add(key, max(0.0, run.figure(key)), unit, run, note)
        figures.add("brownout_return_peak_ma", returning, "mA", run, "peak VIN current from 27 us, as VIN returns")
    for axes in (supply, vout, current):
        shade(axes, 5, 29)
        grid(axes)
    supply.set_ylabel("VIN (V)")
    supply.set_title("Brown-out: VIN 3.3 to 1.2 V in 2 us, 20 us, back in 2 us, tt, 0.1 mA, EN tied to VIN")
    vout.set_ylabel("VOUT (V)")
    current.set_ylabel("VIN current (mA)")
    current.set_xlabel("Time (us)")
    current.set_xlim(0, 80)
    vout.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "curve_brownout", "tt, range 0 and 1, 0.1 mA, ESR 10 mOhm")
    save(figure, "brownout.png")


STEPS = {
    "ground_current": plot_ground_current,
    "vout_load": plot_output_against_load,
    "loop_gain": plot_loop,
    "psrr": plot_psrr,
    "loadstep": plot_loadstep,
    "wake_sleep": plot_wake_sleep,
    "line": plot_line,
    "startup": plot_startup,
    "noise": plot_noise,
    "model_step": plot_model,
    "short": plot_short,
    "inrush": plot_inrush,
    "brownout": plot_brownout,
    "hard_short": list_maximum_figures,
    "ground_split": list_ground_split,
    "discharge": list_discharge,
    "range_change": list_range_change,
}


# plot_curves.py [STEP ...]: every step, or only the named ones
def main(names):
    unknown = [name for name in names if name not in STEPS]
    if unknown:
        print(f"plot_curves: unknown step {', '.join(unknown)}; steps: {', '.join(STEPS)}", file=sys.stderr)
        return 2
    figures = Figures()
    try:
        for name, step in STEPS.items():
            if not names or name in names:
                step(figures)
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    figures.write(partial=bool(names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
