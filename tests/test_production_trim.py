"""Production trim from the command line."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = Path("tests") / "cases" / "trim_production_die.csv"
sys.path.insert(0, str(ROOT / "trim"))

import select_code  # noqa: E402
import trim_bench  # noqa: E402

# The die of trim_production_die.csv sits 2.1 % low in range 0 and 0.9 % low in range 1, with exact 0.5 % steps.
OFFSETS = {0: -0.021, 1: -0.009}


def die_vout(point):
    return (select_code.VNOM[point.output_range] * (1 + OFFSETS[point.output_range])
            * (1 + select_code.STEP * (point.code - select_code.NEUTRAL_CODE)))


class DieSession:
    """Answers every sweep of the trim bench with die_vout."""

    solutions = stepped = 0

    def sweep(self, points, name):
        return {point: die_vout(point) for point in points}


def select_code_command(*arguments):
    return subprocess.run([sys.executable, "trim/select_code.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_case_is_the_table_that_the_trim_bench_writes(tmp_path):
    trim_bench.measure(DieSession(), tmp_path, 27.0)
    assert (tmp_path / "trim_table.csv").read_bytes() == (ROOT / CASE).read_bytes()


def test_production_die_selects_code_11():
    # Code 11 is +1.5 %: 1.2 x 0.979 x 1.015 = 1.192422 V (-0.6315 %) and 1.8 x 0.991 x 1.015 = 1.810557 V
    # (+0.5865 %), so 0.6315 % at worst. Code 10 leaves -1.121 % in range 0 and code 12 +1.082 % in range 1.
    # Twice the offsets would give code 14, half of them code 10, the opposite signs code 5, range 0 alone
    # code 12, range 1 alone code 10, and each range against the other's nominal code 0.
    done = select_code_command(CASE)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout == "code 11  range 0 -0.6315 %  range 1 +0.5865 %\n"


def test_one_range_measured_is_rejected(tmp_path):
    rows = (ROOT / CASE).read_bytes().split(b"\r\n")
    table = tmp_path / "range_0_only.csv"
    table.write_bytes(b"\r\n".join(row for row in rows if not row.startswith(b"1,")))
    done = select_code_command(table)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == (f"select_code: {table}: no VOUT for range 1 code 0, range 1 code 1, range 1 code 2, "
                           f"range 1 code 3, range 1 code 4, range 1 code 5 and 10 more\n")


def test_semicolon_export_is_rejected(tmp_path):
    table = tmp_path / "semicolons.csv"
    table.write_bytes((ROOT / CASE).read_bytes().replace(b",", b";"))
    done = select_code_command(table)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr == (f"select_code: {table}: missing column range, code, vout_v "
                           f"(the header must hold range, code, vout_v)\n")


def test_wrong_arguments_print_the_usage():
    for arguments in ((), (CASE, CASE), ("--help",)):
        done = select_code_command(*arguments)
        assert done.returncode == 2
        assert done.stdout == ""
        assert done.stderr == "usage: select_code.py TABLE.csv\n"


def test_millivolt_table_is_rejected(tmp_path):
    rows = (ROOT / CASE).read_text().splitlines()
    table = tmp_path / "millivolts.csv"
    table.write_text("\n".join([rows[0]] + [f"{row.rsplit(',', 1)[0]},{1e3 * float(row.rsplit(',', 1)[1]):.6f}"
                                            for row in rows[1:] if row]) + "\n")
    done = select_code_command(table)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "is more than 10 % from 1.2 V (is the table in volts?)" in done.stderr


def test_decimal_comma_table_is_rejected(tmp_path):
    rows = (ROOT / CASE).read_text().splitlines()
    table = tmp_path / "decimal_comma.csv"
    table.write_text("\n".join([rows[0]] + [row.replace(".", ",") for row in rows[1:] if row]) + "\n")
    done = select_code_command(table)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "more cells than the header has columns (a decimal comma?)" in done.stderr
