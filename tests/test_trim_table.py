#!/usr/bin/env python3
"""The tester's trim table: the code for a slope in both directions, the clamp, and tables that must not load.
With --write, writes tests/cases/trim_table_known.csv, the table that the cases below read."""
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import trim_table  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "trim_table_known.csv"

# slope, first calibration code, expected (vtrim, table's vtrim, clamped)
CHOICES = [
    (0.0, 16, (8, 8, False)),
    (30.0, 16, (10, 10, False)),
    (-30.0, 16, (6, 6, False)),
    (7.0, 16, (9, 9, False)),
    (-7.0, 16, (8, 8, False)),
    (500.0, 16, (15, 15, False)),
    (-500.0, 16, (0, 0, False)),
    (-500.0, 28, (4, 0, True)),
    (500.0, 2, (11, 15, True)),
    (-500.0, 31, (8, 0, True)),
]


def known_rows():
    """Code 8 for slopes from -7 to 7 ppm/K, 14 ppm/K a step, raw current 0.6 % a step."""
    rows = []
    for code in range(16):
        low = "-inf" if code == 0 else str(-7 + 14 * (code - 8))
        high = "inf" if code == 15 else str(7 + 14 * (code - 8))
        rows.append([str(code), low, high, f"{1 + 0.006 * (code - 8):.3f}"])
    return rows


def text(rows, header="vtrim,slope_min_ppm,slope_max_ppm,raw_scale"):
    return "\n".join([header, *(",".join(row) for row in rows)]) + "\n"


def broken():
    """Tables that must fail to load, by name."""
    rows = known_rows()
    cases = {"header": text(rows, "code,low,high,scale"), "fifteen rows": text(rows[:15]),
             "not a number": text(rows[:3] + [["3", "-77", "x", "0.970"]] + rows[4:]),
             "short row": text(rows[:3] + [["3", "-77", "-63"]] + rows[4:]),
             "codes out of order": text(rows[:3] + [rows[4], rows[3]] + rows[5:]),
             "gap": text(rows[:5] + [["5", "-48", "-35", "0.982"]] + rows[6:]),
             "falling interval": text(rows[:5] + [["5", "-49", "-50", "0.982"]] + rows[6:]),
             "falling scale": text(rows[:9] + [["9", "7", "21", "0.999"]] + rows[10:]),
             "zero scale": text([["0", "-inf", "-105", "0"]] + rows[1:]),
             "no -inf": text([["0", "-200", "-105", "0.952"]] + rows[1:]),
             "no inf": text(rows[:15] + [["15", "91", "200", "1.042"]]),
             "empty": ""}
    return cases


def main():
    if sys.argv[1:] == ["--write"]:
        KNOWN.write_text("# written by python3 tests/test_trim_table.py --write: code 8 for slopes from -7 to 7 ppm/K, "
                         "14 ppm/K a step, raw current 0.6 % a step\n" + text(known_rows()))
        return 0
    passed = failed = 0

    def report(ok, what):
        nonlocal passed, failed
        print(f"{'ok  ' if ok else 'MISS'} {what}")
        passed, failed = passed + ok, failed + (not ok)

    table = trim_table.load(KNOWN)
    for slope, code, wanted in CHOICES:
        got = trim_table.choose(table, slope, code)
        report(got == wanted, f"slope {slope:g} ppm/K, code {code}: {got}, expected {wanted}")
    report(table.code_for(30.0) > trim_table.NOMINAL > table.code_for(-30.0),
           "a slope too high goes above code 8, one too low below it")
    for bad in ((math.nan, 16), (0.0, 32), (0.0, -1)):
        try:
            trim_table.choose(table, *bad)
            report(False, f"slope {bad[0]}, code {bad[1]} was accepted")
        except trim_table.TrimTableError:
            report(True, f"slope {bad[0]}, code {bad[1]} is refused")

    with tempfile.TemporaryDirectory() as scratch:
        for name, content in {**broken(), "missing": None}.items():
            path = Path(scratch) / f"{name.replace(' ', '_')}.csv"
            if content is not None:
                path.write_text(content)
            try:
                trim_table.load(path)
                report(False, f"table with {name} loaded")
            except trim_table.TrimTableError:
                report(True, f"table with {name} is refused")
    print(f"trim table: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
