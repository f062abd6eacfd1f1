#!/usr/bin/env python3
"""Runs scripts/kit_rules.py on small drawn layouts whose figures are known."""
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "TopMetal2": (134, 0)}


def box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def tie(left, bottom, right, top):
    return [("Activ", box(left, bottom, right, top)), ("pSD", box(left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [("Activ", box(left, bottom, right, top))]


def lines(layer, *boxes):
    return [(layer, item) for item in boxes]


def pair(layer, wide, length, space, neighbour=0.2, run=None, x=0.0, y=0.0):
    """A line of width wide and a neighbour of width neighbour, space apart, the neighbour run long."""
    run = length if run is None else run
    return lines(layer, box(x, y, x + wide, y + length),
                 box(x + wide + space, y, x + wide + space + neighbour, y + run))


# name, shapes, expected figures (value, tolerance); None expects the script to fail
CASES = [
    ("clean", tie(10, 0, 12, 2) + nplus(0, 0, 2, 2) + pair("Metal1", 0.5, 5, 0.3, y=10),
     {"lu_b_worst_um": (10.0, 0.01), "lu_b_violations": (0, 0), "wide_spacing_violations": (0, 0),
      "wide_spacing_worst_margin_um": (0.08, 0.002)}),
    ("lu_b far end at 25 um", tie(25, 0, 27, 2) + nplus(0, 0, 5, 2),
     {"lu_b_worst_um": (25.0, 0.01), "lu_b_violations": (1, 0)}),
    ("lu_b near then far", tie(30, 0, 32, 2) + nplus(15, 0, 17, 2) + nplus(5, 0, 7, 2),
     {"lu_b_worst_um": (25.0, 0.01), "lu_b_violations": (1, 0)}),
    ("lu_b far then near", tie(30, 0, 32, 2) + nplus(5, 0, 7, 2) + nplus(15, 0, 17, 2),
     {"lu_b_worst_um": (25.0, 0.01), "lu_b_violations": (1, 0)}),
    ("lu_b strip between two ties peaks in its middle",
     [("Activ", box(-2, 0, 48, 1)), ("pSD", box(-2.1, -0.1, 0, 1.1)), ("pSD", box(46, -0.1, 48.1, 1.1))],
     {"lu_b_worst_um": (23.0, 0.01), "lu_b_violations": (1, 0)}),
    ("lu_b ignores N+ inside an n-well",
     tie(12, 0, 14, 2) + nplus(0, 0, 2, 2) + nplus(-60, 0, -50, 2) + [("NWell", box(-62, -2, -48, 4))],
     {"lu_b_worst_um": (12.0, 0.01), "lu_b_violations": (0, 0)}),
    ("lu_b no tie at all", nplus(0, 0, 2, 2) + nplus(10, 0, 12, 2),
     {"lu_b_worst_um": (math.inf, 0), "lu_b_violations": (2, 0)}),
    ("metal1 wide line at 0.18 um", pair("Metal1", 0.5, 5, 0.18),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-0.04, 0.002),
      "lu_b_worst_um": (0, 0), "lu_b_violations": (0, 0)}),
    ("metal1 wide line at 0.25 um", pair("Metal1", 0.5, 5, 0.25),
     {"wide_spacing_violations": (0, 0), "wide_spacing_worst_margin_um": (0.03, 0.002)}),
    ("metal1 two wide lines at 0.2 um", pair("Metal1", 0.5, 5, 0.2, neighbour=0.5),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-0.02, 0.002)}),
    ("metal2 wide line at 0.22 um", pair("Metal2", 0.5, 5, 0.22),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-0.02, 0.002)}),
    ("metal1 width and run past 10 um at 0.5 um", pair("Metal1", 11, 12, 0.5),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-0.1, 0.002)}),
    ("metal1 width past 10 um over a run of 5 um at 0.5 um", pair("Metal1", 11, 12, 0.5, run=5),
     {"wide_spacing_violations": (0, 0), "wide_spacing_worst_margin_um": (0.28, 0.002)}),
    ("metal1 line 5 um wide over a run of 12 um at 0.5 um", pair("Metal1", 5, 12, 0.5),
     {"wide_spacing_violations": (0, 0), "wide_spacing_worst_margin_um": (0.28, 0.002)}),
    ("topmetal2 wide line at 4 um", pair("TopMetal2", 6, 60, 4, neighbour=2),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-1.0, 0.002)}),
    ("metal1 narrow lines at 0.2 um", pair("Metal1", 0.2, 5, 0.2),
     {"wide_spacing_violations": (0, 0), "wide_spacing_worst_margin_um": (1.0, 0)}),
    ("metal1 run of 0.8 um", pair("Metal1", 0.5, 5, 0.18, run=0.8),
     {"wide_spacing_violations": (0, 0), "wide_spacing_worst_margin_um": (1.0, 0)}),
    ("spacing worst, small margin first", pair("Metal1", 0.5, 5, 0.2) + pair("Metal1", 0.5, 5, 0.3, x=20),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-0.02, 0.002)}),
    ("spacing worst, small margin last", pair("Metal1", 0.5, 5, 0.3) + pair("Metal1", 0.5, 5, 0.2, x=20),
     {"wide_spacing_violations": (1, 0), "wide_spacing_worst_margin_um": (-0.02, 0.002)}),
    ("spacing worst of two violations", pair("Metal1", 0.5, 5, 0.2) + pair("Metal1", 0.5, 5, 0.15, x=20),
     {"wide_spacing_violations": (2, 0), "wide_spacing_worst_margin_um": (-0.07, 0.002)}),
]


def draw(shapes, path, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell(f"top{number}" if number else "top")
        for name, item in shapes:
            cell.shapes(layout.layer(*LAYERS[name])).insert(item)
    layout.write(str(path))


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def check(shapes, expected, folder):
    path = folder / "case.gds"
    draw(shapes, path)
    result = run(path)
    if result.returncode:
        return [f"the run failed: {result.stderr.strip()}"]
    found, misses = figures(result.stdout), []
    for name, (value, tolerance) in expected.items():
        got = found.get(name)
        if got is None or not (got == value or abs(got - value) <= tolerance):
            misses.append(f"{name}: expected {value}, got {got}")
    listed = len(re.findall(r"(?m)^violation ", result.stdout))
    counted = int(found.get("lu_b_violations", 0) + found.get("wide_spacing_violations", 0))
    if listed != counted:
        misses.append(f"{listed} violation lines for {counted} violations")
    return misses


def failing(folder):
    garbage = folder / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    truncated = folder / "truncated.gds"
    draw(pair("Metal1", 0.5, 5, 0.3), truncated)
    truncated.write_bytes(truncated.read_bytes()[:100])
    empty = folder / "empty.gds"
    draw([], empty)
    two = folder / "two.gds"
    draw(pair("Metal1", 0.5, 5, 0.3), two, tops=2)
    one = folder / "one.gds"
    draw(pair("Metal1", 0.5, 5, 0.3), one)
    violating = folder / "violating.gds"
    draw(pair("Metal1", 0.5, 5, 0.18), violating)
    return [
        ("missing file fails", run(folder / "absent.gds"), True),
        ("garbage file fails", run(garbage), True),
        ("truncated file fails", run(truncated), True),
        ("empty layout fails", run(empty), True),
        ("two top cells without --cell fail", run(two), True),
        ("two top cells with --cell run", run(two, "--cell", "top1"), False),
        ("missing --cell fails", run(one, "--cell", "nothere"), True),
        ("violations exit 0 without --strict", run(violating), False),
        ("violations exit 1 with --strict", run(violating, "--strict"), True),
    ]


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        for case, shapes, expected in CASES:
            misses = check(shapes, expected, folder)
            print(f"{'MISS' if misses else 'ok'} {case}" + "".join(f"\n    {miss}" for miss in misses))
            passed, failed = (passed, failed + 1) if misses else (passed + 1, failed)
        for case, result, fails in failing(folder):
            good = bool(result.returncode) == fails and (not fails or result.returncode in (1, 2))
            if fails and "--strict" not in result.args:
                good = good and result.returncode == 2 and "error" in result.stderr
            print(f"{'ok' if good else 'MISS'} {case}" + ("" if good else f" (exit {result.returncode})"))
            passed, failed = (passed + 1, failed) if good else (passed, failed + 1)
    print(f"kit_rules: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
