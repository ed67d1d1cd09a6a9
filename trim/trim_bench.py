#!/usr/bin/env python3
"""Trim accuracy testbench."""

import csv
import os
import re
import select
import subprocess
import sys
import time
from array import array
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import select_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "cells/outpost_rail.spice"
FIXTURE = "benches/fixture.inc"

TRIM_TEMP = 27.0
TRIM_VIN = 3.3
TRIM_LOAD = 5e-3
LOADS = (1e-4, 1e-3, 1e-2, 5e-2)
SUPPLIES = (2.7, 3.3, 3.6)
VOUT_PLAUSIBLE = (0.5, 2.5)
NODE_MARGIN_V = 0.5
DIE_CHECK_V = 1e-5
LOAD_SECONDS = 120
SWEEP_SECONDS = 600

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")

# ngspice goes on after most failures, so a line with any of these voids the sweep
FAILED = re.compile(r"^.*(^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|iteration limit|Transient op|"
                    r"not started|no simulation|not available|no such|unable to|can't|cannot|unknown subckt|"
                    r"could not find).*$", re.IGNORECASE | re.MULTILINE)
GMIN_STEPPING = re.compile(r"Starting dynamic gmin stepping")

# ngspice solves an op, and the first point of a sweep, afresh by gmin
# stepping in about 1400 Newton iterations, but every later point of a DC
# sweep from the one before in a few. The deck therefore sweeps a resistor that
# is connected to nothing, ngspice pauses after each point (stop after 1, then
# step), and the bench alters the sources to the next point in the pause.
DECK = """\
* Outpost-Rail trim testbench
.include "{header}"
.include "{netlist}"
.include "{top}"

* the benches' fixture in the 1.2 V range; every point sets supply, range and code by alter
.param range=0
.include "{fixture}"

VEN en_source 0 {vin}
REN en_source en 1k
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail
RLOAD vout 0 {rload}

* swept in place of the points
RSTEP step 0 1
.end
"""


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    output_range: int
    code: int
    vin: float
    iload: float
    temp: float

    def commands(self):
        """The lines that put the bench at this point: every static pin at 0 or VIN, and the load."""
        high = {"ven": 1, "vrange": self.output_range, **{f"vt{bit}": self.code >> bit & 1 for bit in (3, 2, 1, 0)}}
        return [f"alter vsup dc={self.vin:g}", *(f"alter {name} dc={self.vin * on:g}" for name, on in high.items()),
                f"alter rload resistance={select_code.VNOM[self.output_range] / self.iload:.6g}"]

    def __str__(self):
        return (f"range {self.output_range} code {self.code} {self.vin:g} V {self.iload * 1e3:g} mA "
                f"{self.temp:g} C")


def snake(*axes):
    """Every combination of the axes' values, ordered so that each differs from the one before in one axis."""
    if not axes:
        return [()]
    rest = snake(*axes[1:])
    return [(value, *row) for index, value in enumerate(axes[0]) for row in (rest[::-1] if index % 2 else rest)]


def chains(bits):
    """Every set of the bits 1 << 0 .. 1 << bits - 1, as the fewest chains in which each set adds one bit."""
    if not bits:
        return [[0]]
    top = 1 << bits - 1
    return [chain for below in chains(bits - 1)
            for chain in ([*below, below[-1] | top], [value | top for value in below[:-1]]) if chain]


def trim_points():
    """The 32 points at the trim condition. A step on which a range or trim pin falls does not converge from the
    point before, and ngspice solves it afresh, so the points follow the 10 chains on which pins only rise."""
    return [Point(value >> 4, value & 15, TRIM_VIN, TRIM_LOAD, TRIM_TEMP) for chain in chains(5) for value in chain]


def grid_points(codes, temp):
    """The load and supply grid of each code and range, which start and end at the trim load and supply. 50 mA at
    2.7 V is reached from 3.3 V, because one step from 10 to 50 mA near dropout does not converge."""
    points = []
    for code, output_range in snake(codes, (0, 1)):
        home = Point(output_range, code, TRIM_VIN, TRIM_LOAD, temp)
        points += [home, *(replace(home, vin=vin, iload=iload) for iload, vin in snake(LOADS, SUPPLIES)), home]
    return points


def read_raw(path):
    """The variables [(name, kind)] and the values of each point from an ngspice binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    head, found, body = data.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    if not found or "Variables:" not in lines:
        raise BenchError(f"{path} is not an ngspice binary raw file")

    # Read the header
    fields = {key.strip(): value.strip() for key, _, value in (line.partition(":") for line in lines)}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} gives no variable or point count") from None
    variables = [line.split()[1:3] for line in lines[lines.index("Variables:") + 1:]]
    if fields.get("Flags") != "real" or len(variables) != count or any(len(item) != 2 for item in variables):
        raise BenchError(f"{path} does not hold {count} real variables")

    # Split the values by point
    if len(body) != 8 * count * points:
        raise BenchError(f"{path} holds {len(body)} bytes of values, not {count} variables at {points} points")
    values = array("d", body)
    return variables, [values[index * count:(index + 1) * count] for index in range(points)]


def checked_vout(variables, values, point):
    """VOUT at point from one row of a sweep, after checking the supply, VOUT and every node against it."""
    what = f"the solution at {point}"
    nodes = {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: volts
             for (name, kind), volts in zip(variables[1:], values[1:]) if kind == "voltage"}
    if "vout" not in nodes or "vin" not in nodes:
        raise BenchError(f"{what} holds no VOUT or VIN")
    if abs(nodes["vin"] - point.vin) > 1e-6:
        raise BenchError(f"{what} has VIN at {nodes['vin']:g} V")
    vout = nodes["vout"]
    if not VOUT_PLAUSIBLE[0] <= vout <= VOUT_PLAUSIBLE[1]:
        raise BenchError(f"{what} has VOUT at {vout:g} V, outside {VOUT_PLAUSIBLE[0]} to {VOUT_PLAUSIBLE[1]} V, "
                         f"so the regulator did not start or the solution is false")
    for name, volts in nodes.items():
        if not -NODE_MARGIN_V <= volts <= point.vin + NODE_MARGIN_V:
            raise BenchError(f"{what} leaves {name} at {volts:g} V, beyond the supply, "
                             f"so it floats or the solution is false")
    return vout


def read_sweep(text, path, steps):
    """VOUT at each step from the log and raw file of one sweep, after checking that every step converged."""
    what = f"sweep from {steps[0]}"
    problem = FAILED.search(text)
    if problem:
        raise BenchError(f"{what} failed: {problem[0].strip()}")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temps or any(abs(temp - steps[0].temp) > 0.01 for temp in temps):
        raise BenchError(f"{what} ran at {', '.join(f'{temp:g}' for temp in sorted(temps)) or 'no'} C")

    variables, rows = read_raw(path)
    if len(rows) != len(steps):
        raise BenchError(f"{what} solved {len(rows)} of its {len(steps)} steps")
    for index, values in enumerate(rows, start=1):
        if values[0] != index:
            raise BenchError(f"{what} holds step {values[0]:g} in place of step {index}")
    return [checked_vout(variables, values, point) for point, values in zip(steps, rows)]


class Session:
    """One interactive ngspice process for the sample, so that the mismatch draw holds for every point."""

    def __init__(self, deck, log_path):
        self.folder = deck.parent
        self.log = open(log_path, "w")
        self.blocks = 0
        self.solutions = 0
        self.stepped = 0
        self.pending = b""
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def load(self):
        # Pause every sweep after its first point
        problem = FAILED.search(self.run(["set numdgt=10", "stop after 1"], LOAD_SECONDS))
        if problem:
            raise BenchError(f"ngspice could not load the deck: {problem[0].strip()}")

    def run(self, commands, seconds):
        """Send commands and return what ngspice printed until a closing marker."""
        self.blocks += 1
        marker = f"trim_block_{self.blocks}_done"
        unsent = ("\n".join([*commands, f"echo {marker}"]) + "\n").encode()
        deadline, lines, model_notes = time.monotonic() + seconds, [], 0
        while True:
            while b"\n" in self.pending:
                line, self.pending = self.pending.split(b"\n", 1)
                text = line.decode(errors="replace")

                # Count the resistor model's range notes from Newton iterations and keep them out of the log
                if text.startswith("OSDI(debug)"):
                    model_notes += 1
                    continue
                if text.strip() == marker:
                    if model_notes:
                        self.log.write(f"({model_notes} OSDI(debug) lines left out)\n")
                    self.log.flush()
                    return "\n".join(lines)
                lines.append(text)
                self.log.write(text + "\n")
            left = deadline - time.monotonic()
            if left <= 0:
                raise BenchError(f"ngspice gave no answer in {seconds:g} s; see trim.log")

            # Write no more than the pipe takes at once, so that ngspice never waits on its own output
            readable, writable, _ = select.select([self.process.stdout], [self.process.stdin] if unsent else [], [],
                                                  left)
            if writable:
                try:
                    unsent = unsent[os.write(self.process.stdin.fileno(), unsent[:select.PIPE_BUF]):]
                except BrokenPipeError:
                    raise BenchError("ngspice stopped early; see trim.log") from None
            if readable:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.log.write(self.pending.decode(errors="replace"))
                    raise BenchError(f"ngspice stopped (exit code {self.process.wait()}); see trim.log")
                self.pending += chunk

    def sweep(self, points, name):
        """{point: VOUT}, solved in one DC sweep in which every point starts from the one before."""
        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)

        # Drop the last plot, set the first point, then alter and step to each next one
        commands = ["destroy all", f"option temp={points[0].temp:g}", *points[0].commands(),
                    f"dc rstep 1 {len(points)} 1"]
        for point in points[1:]:
            commands += [*point.commands(), "step"]
        text = self.run([*commands, "resume", "set filetype=binary", f"write {raw.name}"], SWEEP_SECONDS)

        # Read every step, then drop the raw file, which holds every node of every step
        vouts = read_sweep(text, raw, points)
        raw.unlink()
        self.solutions += len(points)
        self.stepped += len(GMIN_STEPPING.findall(text))
        return dict(zip(points, vouts))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def worst_error(results):
    """The point and error of largest magnitude, from [(point, vout)]."""
    errors = [(point, select_code.error_pct(point.output_range, vout)) for point, vout in results]
    return max(errors, key=lambda item: abs(item[1]))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def measure(session, folder, temp):
    started = time.monotonic()

    # Measure every code at the trim condition
    print(f"trim: 32 points at {TRIM_TEMP:g} C, {TRIM_VIN:g} V, {TRIM_LOAD * 1e3:g} mA", flush=True)
    first = trim_points()
    solved = session.sweep(first, "trim_table")
    table = {(point.output_range, point.code): solved[point] for point in first}
    write_csv(folder / "trim_table.csv", select_code.COLUMNS,
              [(output_range, code, f"{vout:.9f}") for (output_range, code), vout in sorted(table.items())])

    # Select the code
    choice = select_code.select(table)
    low, high = choice.errors_pct
    print(f"trim: selected code {choice.code}, range 0 {low:+.3f} %, range 1 {high:+.3f} % at the trim condition",
          flush=True)

    # Sweep load and supply with the selected code and with code 8
    codes = sorted({choice.code, select_code.NEUTRAL_CODE})
    grid = [Point(output_range, code, vin, iload, temp)
            for code in codes for output_range in select_code.VNOM for vin in SUPPLIES for iload in LOADS]
    print(f"trim: {len(grid)} points at {temp:g} C with code {' and '.join(map(str, codes))}", flush=True)
    solved = session.sweep(grid_points(codes, temp), "trim_grid")
    results = [(point, solved[point]) for point in grid]
    write_csv(folder / "trim_grid.csv", ("range", "code", "vin_v", "iload_a", "temp_c", "vout_v", "err_pct"),
              [(point.output_range, point.code, point.vin, point.iload, point.temp, f"{vout:.9f}",
                f"{select_code.error_pct(point.output_range, vout):.5f}") for point, vout in results])

    # Check that the die is still the same
    again = session.sweep(first[:1], "trim_die")[first[0]]
    if abs(again - table[0, 0]) > DIE_CHECK_V:
        raise BenchError(f"VOUT at {first[0]} moved from {table[0, 0]:.9f} V to {again:.9f} V within the session, "
                         f"so the mismatch draw or the netlist changed")

    # Report
    trimmed = worst_error([item for item in results if item[0].code == choice.code])
    untrimmed = worst_error([item for item in results if item[0].code == select_code.NEUTRAL_CODE])
    print(f"trim: worst with code {choice.code} is {trimmed[1]:+.3f} % at {trimmed[0]}", flush=True)
    if choice.code != select_code.NEUTRAL_CODE:
        print(f"trim: worst with code 8 is {untrimmed[1]:+.3f} % at {untrimmed[0]}", flush=True)
    print(f"trim: sample took {time.monotonic() - started:.1f} s for {session.solutions} solutions, "
          f"{session.stepped} of them by gmin stepping", flush=True)
    print(f"trim_code = {choice.code}")
    print(f"err_pct = {abs(trimmed[1]):.5f}")
    print(f"untrimmed_err_pct = {abs(untrimmed[1]):.5f}", flush=True)


def main():
    try:
        # Read the conditions from signoff
        unset = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if unset:
            raise BenchError(f"{', '.join(unset)} not set: signoff runs this bench")
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
        top = (ROOT / TOP).resolve()
        fixture = (ROOT / FIXTURE).resolve()
        for path in (header, netlist, top, fixture):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        print(f"trim: corner {os.environ['SIGNOFF_CORNER']}, {temp:g} C, "
              f"sample {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

        # Write the deck
        deck = folder / "trim.sp"
        deck.write_text(DECK.format(header=header.resolve(), netlist=netlist.resolve(), top=top, fixture=fixture,
                                    vin=TRIM_VIN, rload=f"{select_code.VNOM[0] / TRIM_LOAD:g}"))

        # Run one session for the whole sample
        session = Session(deck, folder / "trim.log")
        try:
            session.load()
            measure(session, folder, temp)
        finally:
            session.close()
    except (BenchError, select_code.TableError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
