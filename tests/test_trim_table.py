#!/usr/bin/env python3
"""The tester's trim table: the code for a slope in both directions, the clamp, a table with bands of calibration
codes, and tables that must not load.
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


def banded(bands):
    """A table with calibration code bands, (code_min, code_max, shift): each band the known rows with its slopes
    moved by shift ppm/K, so a band of higher nominal slope sends the same slope to a lower code."""
    lines = []
    for low, high, shift in bands:
        for code, slope_min, slope_max, scale in known_rows():
            moved = [value if "inf" in value else f"{float(value) + shift:g}" for value in (slope_min, slope_max)]
            lines.append(",".join([str(low), str(high), code, *moved, scale]))
    return "\n".join([",".join(trim_table.BANDED), *lines]) + "\n"


# slope, first calibration code, expected (vtrim, table's vtrim, clamped) in the banded table: codes 0 to 11 at
# slopes 21 ppm/K higher (a fast part), 12 to 19 as the known table, 20 to 31 at 14 ppm/K lower (a slow part)
BANDS = ((0, 11, 21.0), (12, 19, 0.0), (20, 31, -14.0))
BANDED_CHOICES = [
    (0.0, 16, (8, 8, False)),
    (21.0, 16, (10, 10, False)),
    (21.0, 7, (8, 8, False)),
    (0.0, 7, (7, 7, False)),
    (-14.0, 24, (8, 8, False)),
    (0.0, 24, (9, 9, False)),
    (0.0, 11, (7, 7, False)),
    (0.0, 12, (8, 8, False)),
]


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
        path = Path(scratch) / "banded.csv"
        path.write_text(banded(BANDS))
        table = trim_table.load(path)
        for slope, code, wanted in BANDED_CHOICES:
            got = trim_table.choose(table, slope, code)
            report(got == wanted, f"banded table, slope {slope:g} ppm/K, code {code}: {got}, expected {wanted}")
        text_banded = banded(BANDS)
        broken_bands = {"a gap between bands": banded(((0, 10, 21.0), (12, 19, 0.0), (20, 31, -14.0))),
                        "overlapping bands": banded(((0, 12, 21.0), (12, 19, 0.0), (20, 31, -14.0))),
                        "bands short of 31": banded(((0, 11, 21.0), (12, 19, 0.0), (20, 30, -14.0))),
                        "a band of fifteen rows": "\n".join(text_banded.splitlines()[:-1]) + "\n",
                        "a band code that is not a number": text_banded.replace("20,31,", "20,x,", 1)}
        for name, content in {**broken(), **broken_bands, "missing": None}.items():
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
