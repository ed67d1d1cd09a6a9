"""Production trim tests."""

import os
import subprocess
import sys
from array import array
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "trim"))

import select_code  # noqa: E402
import trim_bench  # noqa: E402


def die(offsets, additive=False):
    """A table for a die whose output is off by offsets[range] (a fraction) at every code."""
    table = {}
    for output_range, offset in offsets.items():
        for code in select_code.CODES:
            step = select_code.STEP * (code - 8)
            scale = 1 + offset + step if additive else (1 + offset) * (1 + step)
            table[output_range, code] = select_code.VNOM[output_range] * scale
    return table


def write_table(path, table, digits=7):
    lines = ["range,code,vout_v"] + [f"{output_range},{code},{vout:.{digits}f}"
                                     for (output_range, code), vout in sorted(table.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(path):
    return subprocess.run([sys.executable, str(ROOT / "trim" / "select_code.py"), str(path)],
                          capture_output=True, text=True, timeout=60)


# Known answers

def test_die_high_in_both_ranges_selects_code_5():
    # 1.013 * 0.985 is -0.2195 %, and code 6 would leave +0.287 %.
    choice = select_code.select(select_code.read_table(CASES / "trim_high_1p3.csv"))
    assert choice.code == 5
    assert choice.errors_pct == pytest.approx((-0.2195, -0.2195), abs=1e-4)


def test_range_0_worse_sets_the_code():
    # Range 0 is +1.3 % and range 1 is exact, so code 7 leaves +0.79 % and -0.5 %.
    # Range 0 alone would give code 5, range 1 alone code 8.
    choice = select_code.select(select_code.read_table(CASES / "trim_range0_worse.csv"))
    assert choice.code == 7
    assert choice.errors_pct == pytest.approx((0.7935, -0.5), abs=1e-4)


def test_range_1_worse_sets_the_code():
    # Range 1 is -1.3 % and range 0 is exact, so code 9 leaves +0.5 % and -0.81 %.
    # Range 1 alone would give code 11, range 0 alone code 8.
    choice = select_code.select(select_code.read_table(CASES / "trim_range1_worse.csv"))
    assert choice.code == 9
    assert choice.errors_pct == pytest.approx((0.5, -0.8065), abs=1e-4)


@pytest.mark.parametrize("offset, code", [(0.0, 8), (0.02, 4), (-0.02, 12), (0.05, 0), (-0.05, 15)])
def test_equal_offsets_in_both_ranges(offset, code):
    assert select_code.select(die({0: offset, 1: offset})).code == code


def test_error_is_against_the_nominal_output():
    assert select_code.error_pct(0, 1.212) == pytest.approx(1.0)
    assert select_code.error_pct(1, 1.773) == pytest.approx(-1.5)
    assert select_code.programmed_v(1, 15) == pytest.approx(1.863)


# Ties

@pytest.mark.parametrize("offset, other", [(-0.0025, 9), (0.0025, 7)])
def test_tie_goes_to_code_8(tmp_path, offset, other):
    # A quarter step added to every code ties code 8 with its neighbour. Once
    # printed with 7 digits, rounding leaves code 7 ahead by 2e-14 % at +0.25 %.
    path = write_table(tmp_path / "trim_tie.csv", die({0: offset, 1: offset}, additive=True))
    table = select_code.read_table(path)
    for output_range in select_code.VNOM:
        assert abs(select_code.error_pct(output_range, table[output_range, other])) == pytest.approx(
            abs(select_code.error_pct(output_range, table[output_range, 8])))
    assert select_code.select(table).code == 8


def test_tie_at_equal_distance_takes_the_lower_code():
    table = die({0: 0.0, 1: 0.0})
    for output_range in select_code.VNOM:
        for code in select_code.CODES:
            error = {7: 0.003, 9: -0.003}.get(code, 0.01)
            table[output_range, code] = select_code.VNOM[output_range] * (1 + error)
    assert select_code.select(table).code == 7


# Command line

def test_cli_prints_code_and_both_errors():
    done = run_cli(CASES / "trim_high_1p3.csv")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["code", "5", "range", "0", "-0.2195", "%", "range", "1", "-0.2195", "%"]


# Rejected tables

@pytest.mark.parametrize("name, message", [
    ("trim_absent.csv", "cannot read"),
    ("trim_missing_column.csv", "missing column vout_v"),
    ("trim_garbled.csv", "not a number"),
    ("trim_nan.csv", "nan"),
    ("trim_missing_code.csv", "range 1 code 11"),
    ("trim_duplicate.csv", "appears twice"),
])
def test_bad_case_is_rejected(name, message):
    with pytest.raises(select_code.TableError, match=message):
        select_code.read_table(CASES / name)
    done = run_cli(CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "no VOUT"),
    (lambda lines: [], "missing column"),
    (lambda lines: lines + ["0,16,1.2"], "code 16 is out of range"),
    (lambda lines: lines + ["2,8,1.2"], "range 2 is out of range"),
    (lambda lines: lines[:3] + ["0,2.0,1.2"] + lines[4:], "not an integer"),
    (lambda lines: lines[:3] + ["0,2,inf"] + lines[4:], "inf"),
    (lambda lines: lines[:3] + ["0,2,"] + lines[4:], "not a number"),
    (lambda lines: lines[:3] + ["0,2"] + lines[4:], "not a number"),
])
def test_generated_bad_table_is_rejected(tmp_path, edit, message):
    lines = write_table(tmp_path / "good.csv", die({0: 0.0, 1: 0.0})).read_text().splitlines()
    path = tmp_path / "bad.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(select_code.TableError, match=message):
        select_code.read_table(path)
    assert run_cli(path).returncode != 0


def test_incomplete_table_in_memory_is_rejected():
    table = die({0: 0.0, 1: 0.0})
    del table[1, 0]
    with pytest.raises(select_code.TableError, match="range 1 code 0"):
        select_code.select(table)
    table[1, 0] = float("nan")
    with pytest.raises(select_code.TableError, match="finite"):
        select_code.select(table)


# Bench: order of the points

def test_snake_changes_one_axis_at_each_step():
    assert trim_bench.snake((0, 1), "ab") == [(0, "a"), (0, "b"), (1, "b"), (1, "a")]
    rows = trim_bench.snake((1, 2, 3), (4, 5), (6, 7))
    assert sorted(rows) == sorted((a, b, c) for a in (1, 2, 3) for b in (4, 5) for c in (6, 7))
    assert all(sum(x != y for x, y in zip(row, after)) == 1 for row, after in zip(rows, rows[1:]))


def test_chains_cover_every_set_once_and_only_add_bits():
    found = trim_bench.chains(5)
    assert len(found) == 10
    assert sorted(value for chain in found for value in chain) == list(range(32))
    for chain in found:
        assert all(after & ~before in (1, 2, 4, 8, 16) and before & ~after == 0
                   for before, after in zip(chain, chain[1:]))
    assert trim_bench.chains(2) == [[0, 1, 3], [2]]


def test_trim_points_are_every_range_and_code_at_the_trim_condition():
    points = trim_bench.trim_points()
    assert sorted((point.output_range, point.code) for point in points) == [
        (output_range, code) for output_range in (0, 1) for code in range(16)]
    assert {(point.vin, point.iload, point.temp) for point in points} == {(3.3, 5e-3, 27.0)}
    assert points[0] == trim_bench.Point(0, 0, 3.3, 5e-3, 27.0)
    pins = [point.output_range << 4 | point.code for point in points]
    assert sum(before & ~after != 0 for before, after in zip(pins, pins[1:])) == 9


def test_grid_holds_every_point_and_avoids_the_hard_steps():
    points = trim_bench.grid_points([5, 8], -40.0)
    wanted = {trim_bench.Point(output_range, code, vin, iload, -40.0)
              for code in (5, 8) for output_range in (0, 1) for vin in (2.7, 3.3, 3.6)
              for iload in (1e-4, 1e-3, 1e-2, 5e-2)}
    assert wanted <= set(points) and len(points) == len(wanted) + 8
    assert set(points) - wanted == {trim_bench.Point(output_range, code, 3.3, 5e-3, -40.0)
                                    for code in (5, 8) for output_range in (0, 1)}
    for before, after in zip(points, points[1:]):
        if (before.code, before.output_range) != (after.code, after.output_range):
            assert (before.vin, before.iload, after.vin, after.iload) == (3.3, 5e-3, 3.3, 5e-3)
        if (after.vin, after.iload) == (2.7, 5e-2):
            assert (before.vin, before.iload) == (3.3, 5e-2)


def test_point_sets_pins_and_load():
    commands = trim_bench.Point(output_range=1, code=5, vin=2.7, iload=0.05, temp=125.0).commands()
    assert commands[:3] == ["alter vsup dc=2.7", "alter ven dc=2.7", "alter vrange dc=2.7"]
    assert commands[3:7] == ["alter vt3 dc=0", "alter vt2 dc=2.7", "alter vt1 dc=0", "alter vt0 dc=2.7"]
    assert commands[7] == "alter rload resistance=36"
    low = trim_bench.Point(output_range=0, code=8, vin=3.6, iload=1e-4, temp=27.0).commands()
    assert low[2:] == ["alter vrange dc=0", "alter vt3 dc=3.6", "alter vt2 dc=0", "alter vt1 dc=0",
                       "alter vt0 dc=0", "alter rload resistance=12000"]


# Bench: reading a sweep

POINTS = [trim_bench.Point(1, 5, 2.7, 0.05, 125.0), trim_bench.Point(1, 5, 2.7, 0.01, 125.0)]
SWEEP_LOG = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nNote: Starting dynamic gmin stepping\n" * 2


def raw_file(path, rows, points=None, flags="real", values_cut=0):
    """A binary raw file as ngspice writes it, with the rows [(vin, vout, gate)] at steps 1, 2 and so on."""
    names = [("res-sweep", "res-sweep"), ("v(vin)", "voltage"), ("v(vout)", "voltage"),
             ("v(xdut.xreg.gate)", "voltage"), ("i(vsup)", "current")]
    head = ["Title: * outpost-rail trim testbench", "Date: Fri Dec 25 08:24:45  2026",
            "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970", "Plotname: DC transfer characteristic",
            f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
            "Variables:", *(f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)), "Binary:"]
    values = array("d", [value for step, row in enumerate(rows, start=1) for value in (step, *row, -0.05)])
    path.write_bytes(("\n".join(head) + "\n").encode() + values.tobytes()[:len(values) * 8 - values_cut])
    return path


def test_sweep_reads_vout_at_every_step(tmp_path):
    raw = raw_file(tmp_path / "grid.raw", [(2.7, 1.7712, 1.9), (2.7, 1.7968, 1.2)])
    assert trim_bench.read_sweep(SWEEP_LOG, raw, POINTS) == [1.7712, 1.7968]


@pytest.mark.parametrize("rows, message", [
    ([(2.7, 1.7712, 1.9), (2.7, 1.7968, 3.3)], "xdut.xreg.gate at 3.3 V, beyond the supply"),
    ([(2.7, 1.7712, -0.6), (2.7, 1.7968, 1.2)], "xdut.xreg.gate at -0.6 V, beyond the supply"),
    ([(2.7, 1.7712, 1.9), (3.3, 1.7968, 1.2)], "VIN at 3.3 V"),
    ([(2.7, 1.1e-7, 1.9), (2.7, 1.7968, 1.2)], "VOUT at 1.1e-07 V, outside 0.5 to 2.5 V"),
    ([(2.7, 1.7712, 1.9), (2.7, 2.6, 1.2)], "VOUT at 2.6 V, outside"),
    ([(2.7, 1.7712, 1.9)], "solved 1 of its 2 steps"),
])
def test_sweep_rejects_a_false_or_short_solution(tmp_path, rows, message):
    raw = raw_file(tmp_path / "grid.raw", rows)
    with pytest.raises(trim_bench.BenchError, match=message):
        trim_bench.read_sweep(SWEEP_LOG, raw, POINTS)


@pytest.mark.parametrize("text, message", [
    (SWEEP_LOG + "Error: The operating point could not be simulated successfully.\n", "could not be simulated"),
    (SWEEP_LOG + "doAnalyses: iteration limit reached\ndc simulation(s) aborted\n", "iteration limit"),
    (SWEEP_LOG + "Warning: No job (tran, ac, op etc.) defined:\nrun simulation not started\n", "simulation not"),
    (SWEEP_LOG.replace("TEMP = 125.000000", "TEMP = 27.000000", 1), "ran at 27, 125 C"),
    ("binary raw file written\n", "ran at no C"),
])
def test_sweep_rejects_a_failed_run(tmp_path, text, message):
    raw = raw_file(tmp_path / "grid.raw", [(2.7, 1.7712, 1.9), (2.7, 1.7968, 1.2)])
    with pytest.raises(trim_bench.BenchError, match=message):
        trim_bench.read_sweep(text, raw, POINTS)


def test_sweep_rejects_a_missing_or_garbled_raw_file(tmp_path):
    rows = [(2.7, 1.7712, 1.9), (2.7, 1.7968, 1.2)]
    cases = [
        (tmp_path / "absent.raw", "cannot read"),
        (raw_file(tmp_path / "cut.raw", rows, values_cut=8), "bytes of values, not 5 variables at 2 points"),
        (raw_file(tmp_path / "complex.raw", rows, flags="complex"), "does not hold 5 real variables"),
        (raw_file(tmp_path / "more.raw", rows, points=3), "not 5 variables at 3 points"),
    ]
    ascii_file = tmp_path / "ascii.raw"
    ascii_file.write_text("Title: x\nNo. Variables: 5\nNo. Points: 2\nVariables:\nValues:\n")
    cases.append((ascii_file, "not an ngspice binary raw file"))
    count_file = tmp_path / "count.raw"
    good = raw_file(tmp_path / "good.raw", rows).read_bytes()
    count_file.write_bytes(good.replace(b"No. Points: 2", b"No. Points: two"))
    cases.append((count_file, "no variable or point count"))
    for path, message in cases:
        with pytest.raises(trim_bench.BenchError, match=message):
            trim_bench.read_sweep(SWEEP_LOG, path, POINTS)


def test_sweep_rejects_steps_out_of_order(tmp_path):
    raw = raw_file(tmp_path / "grid.raw", [(2.7, 1.7712, 1.9), (2.7, 1.7968, 1.2)])
    swapped = raw.read_bytes()
    at = swapped.index(b"Binary:\n") + 8
    body = array("d", swapped[at:])
    body[0], body[5] = body[5], body[0]
    raw.write_bytes(swapped[:at] + body.tobytes())
    with pytest.raises(trim_bench.BenchError, match="holds step 2 in place of step 1"):
        trim_bench.read_sweep(SWEEP_LOG, raw, POINTS)


# Bench: the session

class ScriptedSession(trim_bench.Session):
    """A session that answers every block with a log and writes the raw file that ngspice would."""

    def __init__(self, folder, rows, log=SWEEP_LOG):
        self.folder, self.rows, self.answer = folder, rows, log
        self.sent, self.solutions, self.stepped = [], 0, 0

    def run(self, commands, seconds):
        self.sent.append(commands)
        raw_file(self.folder / commands[-1].split()[-1], self.rows)
        return self.answer


def test_session_steps_through_the_points_in_one_sweep(tmp_path):
    session = ScriptedSession(tmp_path, [(2.7, 1.7712, 1.9), (2.7, 1.7968, 1.2)])
    assert session.sweep(POINTS, "trim_grid") == {POINTS[0]: 1.7712, POINTS[1]: 1.7968}
    commands = session.sent[0]
    assert commands[:2] == ["destroy all", "option temp=125"]
    assert commands[2:11] == [*POINTS[0].commands(), "dc rstep 1 2 1"]
    assert commands[11:20] == [*POINTS[1].commands(), "step"]
    assert commands[20:] == ["resume", "set filetype=binary", "write trim_grid.raw"]
    assert (session.solutions, session.stepped) == (2, 2)


def test_session_fails_a_sweep_that_ngspice_abandoned(tmp_path):
    session = ScriptedSession(tmp_path, [(2.7, 1.7712, 1.9)], SWEEP_LOG + "dc simulation(s) aborted\n")
    with pytest.raises(trim_bench.BenchError, match="aborted"):
        session.sweep(POINTS, "trim_grid")


FAKE_NGSPICE = """\
#!{python}
import os, sys, time
print("Circuit: * outpost-rail trim testbench", flush=True)
for number, line in enumerate(sys.stdin, start=1):
    command = line.strip()
    if command == os.environ.get("FAKE_HANG"):
        time.sleep(30)
    if command == os.environ.get("FAKE_EXIT"):
        sys.exit(3)
    print(f"ngspice {{number}} -> {{command}}")
    if command.startswith("echo "):
        print(command[5:])
    elif command == "step":
        print("OSDI(debug) sg13_hv_pmos WARNING vmax\\n" * 3 + "simulation interrupted")
    sys.stdout.flush()
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in for ngspice that echoes what it is sent, on the PATH in place of the real one."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE_NGSPICE.format(python=sys.executable))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "trim.sp"
    deck.write_text("* deck\n")
    return deck


def test_session_reads_until_the_marker_and_keeps_model_notes_out_of_the_log(fake_ngspice):
    session = trim_bench.Session(fake_ngspice, fake_ngspice.parent / "trim.log")
    try:
        session.load()
        text = session.run(["alter vt0 dc=0", "step"] * 5000, 20)
    finally:
        session.close()
    assert text.count("simulation interrupted") == 5000
    assert "OSDI" not in text
    assert text.splitlines()[-1] == "ngspice 10004 -> echo trim_block_2_done"
    log = (fake_ngspice.parent / "trim.log").read_text()
    assert "(15000 OSDI(debug) lines left out)" in log
    assert "stop after 1" in log


@pytest.mark.parametrize("variable, seconds, message", [("FAKE_HANG", 1, "no answer in 1 s"),
                                                        ("FAKE_EXIT", 20, "exit code 3")])
def test_session_fails_when_ngspice_hangs_or_stops(fake_ngspice, monkeypatch, variable, seconds, message):
    monkeypatch.setenv(variable, "step")
    session = trim_bench.Session(fake_ngspice, fake_ngspice.parent / "trim.log")
    try:
        with pytest.raises(trim_bench.BenchError, match=message):
            session.run(["step"], seconds)
    finally:
        session.close()


# Bench: the measurement

def modelled_vout(point):
    """A die 1.3 % high, with 0.2 %/mA (range 0) or 0.1 %/mA (range 1) of load regulation from 5 mA and 0.1 %/V of
    line regulation from 3.3 V."""
    slope = {0: 0.2, 1: 0.1}[point.output_range]
    return (select_code.VNOM[point.output_range] * 1.013 * (1 + 0.005 * (point.code - 8))
            * (1 - slope * (point.iload - 5e-3)) * (1 + 0.001 * (point.vin - 3.3)))


class ModelledSession:
    """Answers every sweep from modelled_vout; the die check can be made to move."""

    def __init__(self, moved=0.0):
        self.moved, self.sweeps, self.solutions, self.stepped = moved, [], 0, 0

    def sweep(self, points, name):
        assert len({point.temp for point in points}) == 1
        self.sweeps.append((name, points))
        shift = self.moved if name == "trim_die" else 0.0
        return {point: modelled_vout(point) + shift for point in points}


def test_measure_selects_the_code_and_reports_the_worst_errors(tmp_path, capsys):
    session = ModelledSession()
    trim_bench.measure(session, tmp_path, -40.0)
    out = capsys.readouterr().out
    assert "trim_code = 5\n" in out
    # code 5, range 0, 2.7 V, 50 mA: 1.013 x 0.985 x 0.991 x 0.9994 is -1.17685 %
    assert "err_pct = 1.17685\n" in out
    # code 8, range 0, 3.6 V, 0.1 mA: 1.013 x 1.00098 x 1.0003 is +1.42969 %
    assert "untrimmed_err_pct = 1.42969\n" in out
    assert "worst with code 5 is -1.177 % at range 0 code 5 2.7 V 50 mA -40 C" in out
    assert [name for name, _ in session.sweeps] == ["trim_table", "trim_grid", "trim_die"]
    assert session.sweeps[1][1] == trim_bench.grid_points([5, 8], -40.0)
    assert session.sweeps[2][1] == [trim_bench.Point(0, 0, 3.3, 5e-3, 27.0)]

    # Both files as select_code and a reader of the grid take them
    assert select_code.select(select_code.read_table(tmp_path / "trim_table.csv")).code == 5
    grid = (tmp_path / "trim_grid.csv").read_text().splitlines()
    assert grid[0] == "range,code,vin_v,iload_a,temp_c,vout_v,err_pct"
    assert len(grid) == 49
    assert "0,5,2.7,0.05,-40.0,1.185877752,-1.17685" in grid


def test_measure_with_code_8_reports_one_code(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "modelled_vout", lambda point: select_code.VNOM[point.output_range]
                        * (1 + 0.005 * (point.code - 8)) * (1 - 0.1 * point.iload))
    session = ModelledSession()
    trim_bench.measure(session, tmp_path, 125.0)
    out = capsys.readouterr().out
    assert "trim_code = 8\n" in out
    assert "err_pct = 0.50000\n" in out and "untrimmed_err_pct = 0.50000\n" in out
    assert len(session.sweeps[1][1]) == 28


def test_measure_fails_when_the_die_moves(tmp_path):
    with pytest.raises(trim_bench.BenchError, match="moved from 1.166976000 V to 1.166996000 V"):
        trim_bench.measure(ModelledSession(moved=2e-5), tmp_path, 27.0)
    trim_bench.measure(ModelledSession(moved=5e-6), tmp_path, 27.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_keeps_the_sign_of_the_largest_magnitude(order):
    low = trim_bench.Point(0, 8, 3.3, 1e-4, 27.0)
    high = trim_bench.Point(1, 8, 3.3, 1e-4, 27.0)
    point, error = trim_bench.worst_error([(low, 1.206), (high, 1.782)][::order])
    assert point == high and error == pytest.approx(-1.0)
    point, error = trim_bench.worst_error([(low, 1.218), (high, 1.782)][::order])
    assert point == low and error == pytest.approx(1.5)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in trim_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() == 1
    assert "signoff runs this bench" in capsys.readouterr().err
