#!/usr/bin/env python3
"""Production trim code selection."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

VNOM = {0: 1.2, 1: 1.8}
CODES = range(16)
NEUTRAL_CODE = 8
STEP = 0.005
COLUMNS = ("range", "code", "vout_v")

# A reading further than this from nominal is no die in trim range but a table in another
# unit or a broken part, so the table is refused.
PLAUSIBLE_PCT = 10.0

# Two worst-case errors closer than this are a tie, so that a table printed
# with fewer digits does not decide by rounding noise.
TIE_PCT = 1e-6


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Choice:
    code: int
    errors_pct: tuple

    @property
    def worst_pct(self):
        return max(abs(error) for error in self.errors_pct)


def programmed_v(output_range, code):
    return VNOM[output_range] * (1 + STEP * (code - NEUTRAL_CODE))


def error_pct(output_range, vout):
    return 100 * (vout / VNOM[output_range] - 1)


def check_table(table):
    """Raise TableError unless table holds one finite VOUT for every range and code."""
    missing = [(output_range, code) for output_range in VNOM for code in CODES if (output_range, code) not in table]
    if missing:
        shown = ", ".join(f"range {output_range} code {code}" for output_range, code in missing[:6])
        more = f" and {len(missing) - 6} more" if len(missing) > 6 else ""
        raise TableError(f"no VOUT for {shown}{more}")
    extra = sorted(set(table) - {(output_range, code) for output_range in VNOM for code in CODES})
    if extra:
        raise TableError(f"unknown range and code {extra[0]}")
    for (output_range, code), vout in table.items():
        if not isinstance(vout, (int, float)) or not math.isfinite(vout):
            raise TableError(f"VOUT of range {output_range} code {code} is not a finite number: {vout!r}")


def _integer(text, name, allowed, where):
    try:
        value = int(text)
    except ValueError:
        raise TableError(f"{where}: {name} {text!r} is not an integer") from None
    if value not in allowed:
        raise TableError(f"{where}: {name} {value} is out of range")
    return value


def read_table(path):
    """Read a CSV with the columns range, code, vout_v into {(range, code): vout}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror or error}") from None

    # Check the header
    reader = csv.DictReader(text.splitlines())
    fields = [field.strip() for field in reader.fieldnames or []]
    absent = [column for column in COLUMNS if column not in fields]
    if absent:
        raise TableError(f"{path}: missing column {', '.join(absent)} (the header must hold {', '.join(COLUMNS)})")
    reader.fieldnames = fields

    # Read the rows
    table = {}
    for line, row in enumerate(reader, start=2):
        where = f"{path}:{line}"
        cells = {column: (row.get(column) or "").strip() for column in COLUMNS}
        if not any(cells.values()):
            continue
        if row.get(None):
            raise TableError(f"{where}: more cells than the header has columns (a decimal comma?)")
        output_range = _integer(cells["range"], "range", VNOM, where)
        code = _integer(cells["code"], "code", CODES, where)
        try:
            vout = float(cells["vout_v"])
        except ValueError:
            raise TableError(f"{where}: vout_v {cells['vout_v']!r} is not a number") from None
        if not math.isfinite(vout):
            raise TableError(f"{where}: vout_v is {cells['vout_v']}")
        if abs(error_pct(output_range, vout)) > PLAUSIBLE_PCT:
            raise TableError(f"{where}: vout_v {vout:g} V is more than {PLAUSIBLE_PCT:g} % from "
                             f"{VNOM[output_range]:g} V (is the table in volts?)")
        if (output_range, code) in table:
            raise TableError(f"{where}: range {output_range} code {code} appears twice")
        table[output_range, code] = vout

    try:
        check_table(table)
    except TableError as error:
        raise TableError(f"{path}: {error}") from None
    return table


def select(table):
    """Pick the code whose larger range error is smallest; ties go to the code nearest 8."""
    check_table(table)
    choices = [Choice(code, tuple(error_pct(output_range, table[output_range, code]) for output_range in VNOM))
               for code in CODES]
    best = min(choice.worst_pct for choice in choices)
    tied = [choice for choice in choices if choice.worst_pct <= best + TIE_PCT]
    return min(tied, key=lambda choice: (abs(choice.code - NEUTRAL_CODE), choice.code))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: select_code.py TABLE.csv", file=sys.stderr)
        return 2
    try:
        choice = select(read_table(argv[0]))
    except TableError as error:
        print(f"select_code: {error}", file=sys.stderr)
        return 1
    low, high = choice.errors_pct
    print(f"code {choice.code}  range 0 {low:+.4f} %  range 1 {high:+.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
