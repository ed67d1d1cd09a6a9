#!/usr/bin/env python3
"""Trim accuracy testbench."""

import argparse
import csv
import os
import re
import select
import subprocess
import sys
import time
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

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")

# ngspice only warns when an operating point fails, and then falls back to a
# transient or keeps the last solution, so any of these voids the point.
NOT_CONVERGED = re.compile(r"Transient op|no convergence|Timestep too small|simulation\(s\) aborted|iteration limit",
                           re.IGNORECASE)
FAILED = re.compile(r"^[ \t]*(error|fatal)\b|error:|not available|no such|Unable to|can't|cannot",
                    re.IGNORECASE | re.MULTILINE)
NODE_VALUE = re.compile(r"^([\w.#()\[\]@-]+) = (\S+)$", re.MULTILINE)
NOT_LOADED = re.compile(r"^[ \t]*(error|fatal)\b|interrupted due to error|unknown subckt|could not find|unable to open|"
                        r"cannot open", re.IGNORECASE | re.MULTILINE)

# Gmin stepping on the divider string often meets a singular matrix on its
# way. Accept that when a later gmin or source stepping completes, and fail a
# singular matrix that remains after it.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING_DONE = re.compile(r"stepping completed", re.IGNORECASE)

# Leave out the direct Newton step first. From the all-zero guess it fails at
# nearly every point and uses up its iterations before gmin stepping starts,
# which made a sample five times slower. Fall back to a plain op. An op takes
# one to ten seconds, yet source stepping has been seen to run for many minutes
# at a point that a plain op solves in five, so the first attempt is cut short.
ATTEMPTS = ((("option noopiter",), 60), ((), 600))

# An op that no stepping solves (light load at -40 C, now and then at 27 C) is
# reached instead by a DC sweep of temperature from a nearby start, which
# carries each solution over to the next step. The sweep is written as an ASCII
# raw file, so that every node of its last step is checked as an op's are.
SWEEP_STEPS = 5
SWEEP_START_OFFSET = 13.0
SWEEP_RAW = "trim_sweep.raw"

DECK = """\
* Outpost-Rail trim testbench
.include "{header}"
.include "{netlist}"
.include "{top}"

* the benches' fixture (supply VSUP, reference, bias, range and trim pins) in the 1.2 V range;
* the header gives vdd, and every point sets the supply, range and code by alter
.param range=0
.include "{fixture}"

VEN en_source 0 {vin}
REN en_source en 1k
XDUT vin 0 vout vref ibias en rng t3 t2 t1 t0 outpost_rail
RLOAD vout 0 {rload}

* The [spice] options tie every node to ground through 10 Tohm (rshunt), which lets
* gmin stepping through the divider string. The shunts move VOUT by less than the
* solver tolerance. A node that would float no longer makes the matrix singular, so
* the bench checks that every node stays within the supply instead.
.end
"""


class BenchError(RuntimeError):
    pass


class NotConverged(BenchError):
    pass


class TimedOut(BenchError):
    pass


def first_match(pattern, text):
    """The whole line that holds the first match of pattern, or None."""
    found = pattern.search(text)
    if not found:
        return None
    return text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip() or found[0]


@dataclass(frozen=True)
class Point:
    output_range: int
    code: int
    vin: float
    iload: float
    temp: float

    @property
    def rload(self):
        return select_code.VNOM[self.output_range] / self.iload

    def commands(self):
        """The alter lines that put the bench at this point."""
        def level(high):
            return f"{self.vin if high else 0:g}"

        lines = [f"option temp={self.temp:g}", f"alter vsup dc={self.vin:g}", f"alter ven dc={self.vin:g}",
                 f"alter vrange dc={level(self.output_range)}"]
        lines += [f"alter vt{bit} dc={level(self.code >> bit & 1)}" for bit in (3, 2, 1, 0)]
        lines.append(f"alter rload resistance={self.rload:.6g}")
        return lines

    def __str__(self):
        return (f"range {self.output_range} code {self.code} {self.vin:g} V {self.iload * 1e3:g} mA "
                f"{self.temp:g} C")


def read_vout(text, point):
    """VOUT from the log of one operating point, after checking that it converged at the right conditions."""
    problem = first_match(FAILED, text)
    if problem:
        raise BenchError(f"operating point at {point} failed: {problem}")
    settled = text[max((done.end() for done in STEPPING_DONE.finditer(text)), default=0):]
    problem = first_match(NOT_CONVERGED, text) or first_match(SINGULAR, settled)
    if problem:
        raise NotConverged(f"operating point at {point} did not converge: {problem}")

    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(temps) != 1:
        raise BenchError(f"operating point at {point} ran {len(temps)} analyses, not one")
    if abs(temps[0] - point.temp) > 0.01:
        raise BenchError(f"operating point at {point} ran at {temps[0]:g} C")

    # Read every node voltage
    values = {}
    for name, number in NODE_VALUE.findall(text):
        if "#branch" in name:
            continue
        try:
            values[name] = float(number)
        except ValueError:
            raise BenchError(f"operating point at {point} printed {name} as {number!r}") from None
    return checked_vout(values, point, f"operating point at {point}")


def checked_vout(values, point, what):
    """VOUT from the node voltages {name: volts} of one solution, after checking the supply, VOUT and every node."""
    if "vout" not in values or "vin" not in values:
        raise BenchError(f"{what} printed no VOUT or VIN")
    if abs(values["vin"] - point.vin) > 1e-6:
        raise BenchError(f"{what} ran with VIN {values['vin']:g} V")
    vout = values["vout"]
    if not VOUT_PLAUSIBLE[0] <= vout <= VOUT_PLAUSIBLE[1]:
        raise BenchError(f"{what} gave VOUT {vout:g} V, outside {VOUT_PLAUSIBLE[0]} to "
                         f"{VOUT_PLAUSIBLE[1]} V, so the regulator did not start or the solution is false")
    for name, volts in values.items():
        if not -NODE_MARGIN_V <= volts <= point.vin + NODE_MARGIN_V:
            raise BenchError(f"{what} left {name} at {volts:g} V, beyond the supply, "
                             f"so it floats or the solution is false")
    return vout


def read_sweep_end(path, point):
    """VOUT at the last step of a temperature sweep to point, from ngspice's ASCII raw file, after the checks of
    checked_vout on every node of that step."""
    what = f"temperature sweep to {point}"
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{what}: cannot read {path}: {error.strerror or error}") from None

    # Read the header
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{what}: {path} has no variable list, so it is not an ASCII raw file")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{what}: {path} gives no variable or point count") from None
    if points != SWEEP_STEPS + 1:
        raise BenchError(f"{what} gave {points} steps, not {SWEEP_STEPS + 1}")

    # Read the variables and the values of the last step
    names = lines[number + 1:number + 1 + count]
    values_at = number + 1 + count
    rows = [line for line in lines[values_at + 1:] if line.strip()]
    block = rows[(points - 1) * count:]
    if lines[values_at:values_at + 1] != ["Values:"] or len(names) != count or len(rows) != points * count:
        raise BenchError(f"{what}: {path} is cut short or is not an ASCII raw file")
    fields = [name.split() for name in names]
    try:
        last = [float(line.split()[-1]) for line in block]
        first_index = int(block[0].split()[0])
    except (ValueError, IndexError):
        raise BenchError(f"{what}: {path} holds a value that is not a number") from None
    if first_index != points - 1 or any(len(field) != 3 for field in fields):
        raise BenchError(f"{what}: {path} is not laid out as an ASCII raw file")
    if fields[0][1] != "temp-sweep" or abs(last[0] - point.temp) > 0.01:
        raise BenchError(f"{what} ended at {fields[0][1]} {last[0]:g}, not at {point.temp:g} C")

    # Keep the node voltages, named as an op prints them
    values = {}
    for (_, name, kind), volts in zip(fields, last):
        if kind == "voltage":
            values[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = volts
    return checked_vout(values, point, what)


class Session:
    """One interactive ngspice process, so that a mismatch draw holds for every point of a sample."""

    def __init__(self, deck, log_path):
        self.deck = deck
        self.log = open(log_path, "w")
        self.blocks = 0
        self.retries = 0
        self.restarts = 0
        self.sweeps = 0
        self.start()

    def start(self):
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.pending = b""

    def load(self):
        problem = first_match(NOT_LOADED, self.run(["set numdgt=10"]))
        if problem:
            raise BenchError(f"ngspice could not load the deck: {problem}")

    def run(self, commands, seconds=LOAD_SECONDS):
        """Send commands and return what ngspice printed until a closing marker."""
        self.blocks += 1
        marker = f"trim_block_{self.blocks}_done"
        try:
            self.process.stdin.write(("\n".join([*commands, f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError("ngspice stopped early; see trim.log") from None

        deadline, lines, model_notes, node_values = time.monotonic() + seconds, [], 0, 0
        while True:
            while b"\n" in self.pending:
                line, self.pending = self.pending.split(b"\n", 1)
                text = line.decode(errors="replace")

                # Count the resistor model's range notes from Newton iterations, which
                # run to thousands of lines an op, and keep them out of the log
                if text.startswith("OSDI(debug)"):
                    model_notes += 1
                    continue
                if text.strip() == marker:
                    if model_notes:
                        self.log.write(f"({model_notes} OSDI(debug) lines left out)\n")
                    if node_values:
                        self.log.write(f"({node_values} other node voltages left out)\n")
                    self.log.flush()
                    return "\n".join(lines)
                lines.append(text)

                # Log VIN and VOUT alone of the node voltages
                value = NODE_VALUE.fullmatch(text)
                if value and value[1] not in ("vin", "vout"):
                    node_values += 1
                    continue
                self.log.write(text + "\n")
            left = deadline - time.monotonic()
            if left <= 0:
                raise TimedOut(f"ngspice gave no answer in {seconds:g} s; see trim.log")
            ready, _, _ = select.select([self.process.stdout], [], [], left)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.log.write(self.pending.decode(errors="replace"))
                    raise BenchError(f"ngspice stopped (exit code {self.process.wait()}); see trim.log")
                self.pending += chunk

    def operating_point(self, point):
        try:
            return self.plain_operating_point(point)
        except (TimedOut, NotConverged):
            raise
        except BenchError as error:
            if "could not be simulated" not in str(error):
                raise
            print(f"trim: {error}; sweeping the temperature to it instead", flush=True)
            self.sweeps += 1
            return self.swept_operating_point(point)

    def swept_operating_point(self, point):
        """VOUT at point from the last step of a DC temperature sweep that ends at its temperature."""
        start = TRIM_TEMP if point.temp != TRIM_TEMP else TRIM_TEMP + SWEEP_START_OFFSET
        step = (point.temp - start) / SWEEP_STEPS
        # Remove the last sweep's file first, so that a sweep that writes none cannot be read from it
        raw = self.deck.parent / SWEEP_RAW
        raw.unlink(missing_ok=True)
        text = self.run(["reset", "destroy all", *point.commands(), f"dc temp {start:g} {point.temp:g} {step:.6g}",
                         "set filetype=ascii", f"write {SWEEP_RAW}"], ATTEMPTS[-1][1])
        problem = first_match(FAILED, text) or first_match(NOT_CONVERGED, text)
        if problem:
            raise BenchError(f"temperature sweep to {point} failed: {problem}")
        return read_sweep_end(raw, point)

    def plain_operating_point(self, point):
        # Reload the circuit before every op. Otherwise an op starts from the state
        # that the last one left, and from there some points fall through to the
        # transient op. The reload takes 0.15 s, keeps the mismatch draw and
        # clears the options of the last attempt.
        # Drop the last plot too, so that a failed op cannot print the previous VOUT.
        for attempt, (options, seconds) in enumerate(ATTEMPTS, start=1):
            last = attempt == len(ATTEMPTS)
            try:
                text = self.run(["reset", "destroy all", *options, *point.commands(), "op", "print all"], seconds)
                return read_vout(text, point)
            except TimedOut as error:
                if last:
                    raise TimedOut(f"operating point at {point}: {error}") from None
                # An op cannot be interrupted, so start ngspice again on the same deck.
                # The seed is in the deck, so the new process draws the same mismatch.
                self.stop()
                self.log.write("(ngspice stopped and started again)\n")
                self.start()
                self.load()
                self.restarts += 1
                reason = f"operating point at {point} took over {seconds:g} s"
            except NotConverged as error:
                if last:
                    raise
                reason = str(error)
            self.retries += 1
            print(f"trim: {reason}; trying again with {' '.join(ATTEMPTS[attempt][0]) or 'a plain op'}", flush=True)

    def stop(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def close(self):
        self.stop()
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
    print(f"trim: 32 operating points at {TRIM_TEMP:g} C, {TRIM_VIN:g} V, {TRIM_LOAD * 1e3:g} mA", flush=True)
    table = {}
    for output_range in select_code.VNOM:
        for code in select_code.CODES:
            point = Point(output_range, code, TRIM_VIN, TRIM_LOAD, TRIM_TEMP)
            table[output_range, code] = session.operating_point(point)
    write_csv(folder / "trim_table.csv", select_code.COLUMNS,
              [(output_range, code, f"{vout:.9f}") for (output_range, code), vout in sorted(table.items())])

    # Select the code
    choice = select_code.select(table)
    low, high = choice.errors_pct
    print(f"trim: selected code {choice.code}, range 0 {low:+.3f} %, range 1 {high:+.3f} % at the trim condition",
          flush=True)

    # Sweep load and supply with the selected code and with code 8
    codes = list(dict.fromkeys([choice.code, select_code.NEUTRAL_CODE]))
    grid = [Point(output_range, 0, vin, iload, temp)
            for output_range in select_code.VNOM for vin in SUPPLIES for iload in LOADS]
    print(f"trim: {len(grid) * len(codes)} operating points at {temp:g} C with code "
          f"{' and '.join(map(str, codes))}", flush=True)
    results = {code: [(replace(point, code=code), session.operating_point(replace(point, code=code)))
                      for point in grid] for code in codes}
    write_csv(folder / "trim_grid.csv", ("range", "code", "vin_v", "iload_a", "temp_c", "vout_v", "err_pct"),
              [(point.output_range, point.code, point.vin, point.iload, point.temp, f"{vout:.9f}",
                f"{select_code.error_pct(point.output_range, vout):.5f}")
               for code in codes for point, vout in results[code]])

    # Check that the die is still the same
    first = Point(0, 0, TRIM_VIN, TRIM_LOAD, TRIM_TEMP)
    again = session.operating_point(first)
    if abs(again - table[0, 0]) > DIE_CHECK_V:
        raise BenchError(f"VOUT at {first} moved from {table[0, 0]:.9f} V to {again:.9f} V within the session, "
                         f"so the mismatch draw or the netlist changed")

    # Report
    trimmed = worst_error(results[choice.code])
    untrimmed = worst_error(results[select_code.NEUTRAL_CODE])
    print(f"trim: worst with code {choice.code} is {trimmed[1]:+.3f} % at {trimmed[0]}", flush=True)
    if choice.code != select_code.NEUTRAL_CODE:
        print(f"trim: worst with code 8 is {untrimmed[1]:+.3f} % at {untrimmed[0]}", flush=True)
    print(f"trim: sample took {time.monotonic() - started:.1f} s, {session.retries} points needed a second attempt, "
          f"ngspice restarted {session.restarts} times, {session.sweeps} reached by a temperature sweep", flush=True)
    print(f"trim_code = {choice.code}")
    print(f"err_pct = {abs(trimmed[1]):.5f}")
    print(f"untrimmed_err_pct = {abs(untrimmed[1]):.5f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim accuracy testbench, run by signoff once a corner and sample.")
    parser.add_argument("--top", default=TOP, help=f"top-level netlist, relative to the project (default {TOP})")
    args = parser.parse_args(argv)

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
        top = (ROOT / args.top).resolve()
        fixture = (ROOT / FIXTURE).resolve()
        for path in (header, netlist, top, fixture):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        print(f"trim: corner {os.environ['SIGNOFF_CORNER']}, {temp:g} C, "
              f"sample {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

        # Write the deck
        deck = folder / "trim.sp"
        deck.write_text(DECK.format(header=header.resolve(), netlist=netlist.resolve(), top=top, fixture=fixture,
                                    vin=TRIM_VIN,
                                    rload=f"{select_code.VNOM[0] / TRIM_LOAD:g}"))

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
