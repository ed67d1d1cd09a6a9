"""Production trim tests."""

import io
import subprocess
import sys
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


# Bench log checks

POINT = trim_bench.Point(output_range=1, code=5, vin=2.7, iload=0.05, temp=125.0)

GOOD_LOG = """\
ngspice 40 -> op
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
{middle}
No. of Data Rows : 1
ngspice 41 -> print all
en = 2.6999999998e+00
vin = 2.7000000000e+00
vin#branch = -5.1000000000e-02
vout = {vout}
xdut.xreg.gate = {gate}
"""


def log(middle="", vout="1.8012345678e+00", temp="125.000000", gate="1.1000000000e+00"):
    return GOOD_LOG.format(middle=middle, vout=vout, gate=gate).replace("TEMP = 125.000000", f"TEMP = {temp}")


def test_bench_reads_a_converged_point():
    assert trim_bench.read_vout(log(), POINT) == pytest.approx(1.8012345678)
    stepped = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert trim_bench.read_vout(log(stepped), POINT) == pytest.approx(1.8012345678)


def test_bench_accepts_a_singular_first_step_that_gmin_stepping_resolves():
    middle = ("Warning: singular matrix:  check nodes xdut.n590 and n.xdut.xr593.nr1#i2\n\n"
              "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert trim_bench.read_vout(log(middle), POINT) == pytest.approx(1.8012345678)


@pytest.mark.parametrize("middle, vout, temp, message", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "1.8e+00", "125.000000",
     "Transient op"),
    ("Warning: singular matrix:  check node xdut.nfl\n", "1.8e+00", "125.000000", "singular matrix"),
    ("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node xdut.nfl\n", "1.8e+00",
     "125.000000", "singular matrix"),
    ("doAnalyses: iteration limit reached\nop simulation(s) aborted\n", "1.8e+00", "125.000000", "iteration limit"),
    ("Warning from checkvalid: vector vout is not available or has zero length.\n", "1.8e+00", "125.000000",
     "not available"),
    ("", "1.8e+00", "27.000000", "ran at 27 C"),
    ("", "1.1e-07", "125.000000", "outside 0.5 to 2.5 V"),
    ("", "3.3e+00", "125.000000", "outside 0.5 to 2.5 V"),
])
def test_bench_rejects_a_failed_point(middle, vout, temp, message):
    with pytest.raises(trim_bench.BenchError, match=message):
        trim_bench.read_vout(log(middle, vout, temp), POINT)


def test_bench_rejects_a_missing_vout():
    text = log().replace("vout = 1.8012345678e+00\n", "")
    with pytest.raises(trim_bench.BenchError, match="no VOUT"):
        trim_bench.read_vout(text, POINT)


@pytest.mark.parametrize("gate", ["3.3e+00", "-7.0e-01", "1.0e+08"])
def test_bench_rejects_a_node_beyond_the_supply(gate):
    with pytest.raises(trim_bench.BenchError, match="xdut.xreg.gate"):
        trim_bench.read_vout(log(gate=gate), POINT)


def test_bench_sets_pins_and_load_from_the_point():
    commands = POINT.commands()
    assert "option temp=125" in commands
    assert "alter vsup dc=2.7" in commands
    assert "alter vrange dc=2.7" in commands
    assert [line for line in commands if line.startswith("alter vt")] == [
        "alter vt3 dc=0", "alter vt2 dc=2.7", "alter vt1 dc=0", "alter vt0 dc=2.7"]
    assert "alter rload resistance=36" in commands


def test_bench_reports_the_largest_error_magnitude():
    low = trim_bench.Point(0, 8, 3.3, 1e-4, 27.0)
    high = trim_bench.Point(1, 8, 3.3, 1e-4, 27.0)
    point, error = trim_bench.worst_error([(low, 1.206), (high, 1.782)])
    assert point == high
    assert error == pytest.approx(-1.0)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in trim_bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 1
    assert "signoff runs this bench" in capsys.readouterr().err


class ScriptedSession(trim_bench.Session):
    """A session that answers each op from a list of logs instead of ngspice."""

    def __init__(self, logs):
        self.logs = list(logs)
        self.sent = []
        self.retries = 0
        self.restarts = 0

    def start(self):
        self.sent.append("start")

    def stop(self):
        self.sent.append("stop")

    def load(self):
        self.sent.append("load")

    def run(self, commands, seconds=trim_bench.LOAD_SECONDS):
        self.sent.append(commands)
        answer = self.logs.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer


def test_bench_retries_a_point_that_did_not_converge():
    failed = log("Note: Transient op started\nNote: Transient op finished successfully\n", "1.7e+00")
    session = ScriptedSession([failed, log()])
    assert session.operating_point(POINT) == pytest.approx(1.8012345678)
    assert session.retries == 1
    assert [commands[0] for commands in session.sent] == ["reset", "reset"]
    assert "option noopiter" in session.sent[0]
    assert "option noopiter" not in session.sent[1]


def test_bench_fails_a_point_that_never_converges():
    failed = log("Note: Transient op started\n", "1.7e+00")
    with pytest.raises(trim_bench.NotConverged):
        ScriptedSession([failed, failed]).operating_point(POINT)


def test_bench_does_not_retry_a_dead_regulator():
    session = ScriptedSession([log(vout="1.0e-07"), log()])
    with pytest.raises(trim_bench.BenchError, match="did not start"):
        session.operating_point(POINT)
    assert len(session.sent) == 1


def test_bench_restarts_ngspice_after_an_op_that_hangs():
    session = ScriptedSession([trim_bench.TimedOut("no answer"), log()])
    session.log = io.StringIO()
    assert session.operating_point(POINT) == pytest.approx(1.8012345678)
    assert session.sent[1:4] == ["stop", "start", "load"]
    assert session.restarts == 1
    assert "option noopiter" not in session.sent[4]


def test_bench_fails_when_the_last_attempt_hangs():
    session = ScriptedSession([log("Note: Transient op started\n", "1.7e+00"), trim_bench.TimedOut("no answer")])
    with pytest.raises(trim_bench.TimedOut, match="range 1 code 5"):
        session.operating_point(POINT)


# Temperature sweep fallback: every node of the last step, from an ASCII raw file

SWEEP_POINT = trim_bench.Point(output_range=0, code=9, vin=2.7, iload=1e-4, temp=-40.0)

# ngspice writes a tab before each value, the step index before the first value of a step,
# and an empty line between steps
RAW_HEADER = """\
Title: * outpost-rail trim testbench
Date: Fri Dec 25 01:41:17  2026
Command: ngspice-45
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: {points}
Variables:
\t0\ttemp-sweep\ttemp-sweep
\t1\tv(vin)\tvoltage
\t2\tv(vout)\tvoltage
\t3\tv(xdut.xreg.gate)\tvoltage
\t4\ti(vin)\tcurrent
Values:
"""


def raw(temps=(27.0, 13.6, 0.2, -13.2, -26.6, -40.0), vin=2.7, gate=1.9, end_temp=None):
    """A sweep whose VOUT is 1.2100 V at its first step and 1.2000 V at its last, which is the one read."""
    steps = []
    for index, temp in enumerate(temps):
        last = index == len(temps) - 1
        temp = end_temp if last and end_temp is not None else temp
        vout = 1.2 + 0.002 * (len(temps) - 1 - index)
        steps.append(f" {index}\t{temp:.15e}\n\t{vin:.15e}\n\t{vout:.15e}\n\t{gate if last else 1.9:.15e}\n"
                     f"\t-1.0e-04\n\n")
    return RAW_HEADER.format(points=len(temps)) + "".join(steps)


def test_sweep_reads_vout_at_the_last_step(tmp_path):
    (tmp_path / "sweep.raw").write_text(raw())
    assert trim_bench.read_sweep_end(tmp_path / "sweep.raw", SWEEP_POINT) == pytest.approx(1.2, abs=1e-12)


@pytest.mark.parametrize("text, message", [
    (raw(gate=3.3), "xdut.xreg.gate at 3.3 V, beyond the supply"),
    (raw(gate=-0.7), "xdut.xreg.gate at -0.7 V, beyond the supply"),
    (raw(end_temp=27.0), "ended at temp-sweep 27, not at -40 C"),
    (raw(vin=3.3), "ran with VIN 3.3 V"),
    (raw(temps=(27.0, 0.0, -40.0)), "gave 3 steps, not 6"),
    (raw().replace("\t-1.0e-04\n\n", "\t-1.0e-04\n", 6)[:-40], "cut short"),
    (raw().replace("\t2\tv(vout)\tvoltage", "\t2\tv(vdd)\tvoltage"), "printed no VOUT or VIN"),
    (raw().replace("1.200000000000000e+00", "1.2x"), "not a number"),
    (raw().replace("No. Points: 6", "No. Points: six"), "no variable or point count"),
    ("Error: no such vector\n", "no variable list"),
])
def test_sweep_rejects_a_bad_or_false_end(tmp_path, text, message):
    (tmp_path / "sweep.raw").write_text(text)
    with pytest.raises(trim_bench.BenchError, match=message):
        trim_bench.read_sweep_end(tmp_path / "sweep.raw", SWEEP_POINT)


def test_sweep_fails_without_a_raw_file(tmp_path):
    with pytest.raises(trim_bench.BenchError, match="cannot read"):
        trim_bench.read_sweep_end(tmp_path / "sweep.raw", SWEEP_POINT)


NOT_SIMULATED = log().replace("No. of Data Rows : 1\n", "Error: The operating point could not be simulated "
                                                          "successfully.\n")


class SweepingSession(ScriptedSession):
    """A scripted session whose sweep answer writes the raw file, as ngspice's write command does."""

    def __init__(self, logs, folder, sweep_file):
        super().__init__(logs)
        self.deck = folder / "trim.sp"
        self.sweeps = 0
        self.sweep_file = sweep_file

    def run(self, commands, seconds=trim_bench.LOAD_SECONDS):
        if any(command.startswith("dc temp") for command in commands) and self.sweep_file is not None:
            (self.deck.parent / trim_bench.SWEEP_RAW).write_text(self.sweep_file)
        return super().run(commands, seconds)


def test_bench_sweeps_to_a_point_that_no_op_solves(tmp_path, capsys):
    session = SweepingSession([NOT_SIMULATED, "Reference value :  2.70000e+01\nNo. of Data Rows : 6\n"], tmp_path,
                              raw())
    assert session.operating_point(SWEEP_POINT) == pytest.approx(1.2, abs=1e-12)
    assert session.sweeps == 1
    sweep = session.sent[-1]
    assert "dc temp 27 -40 -13.4" in sweep
    assert sweep[-2:] == ["set filetype=ascii", f"write {trim_bench.SWEEP_RAW}"]


def test_bench_does_not_read_an_earlier_sweep_file(tmp_path):
    (tmp_path / trim_bench.SWEEP_RAW).write_text(raw())
    session = SweepingSession([NOT_SIMULATED, "No. of Data Rows : 6\n"], tmp_path, None)
    with pytest.raises(trim_bench.BenchError, match="cannot read"):
        session.operating_point(SWEEP_POINT)


def test_bench_fails_a_sweep_that_ends_on_a_false_solution(tmp_path):
    session = SweepingSession([NOT_SIMULATED, "No. of Data Rows : 6\n"], tmp_path, raw(gate=3.4))
    with pytest.raises(trim_bench.BenchError, match="xdut.xreg.gate at 3.4 V"):
        session.operating_point(SWEEP_POINT)
