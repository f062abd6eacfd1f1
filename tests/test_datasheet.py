#!/usr/bin/env python3
"""The datasheet generator's parsing and arithmetic on small made-up run folders and records, and its failure on a
missing or garbled input."""
import argparse
import json
import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def fails(call, *arguments):
    """None when the call raises the generator's input error, else a note."""
    try:
        result = call(*arguments)
    except datasheet.InputError:
        return None
    return f"{call.__name__} accepted a bad input and returned {result!r}"


def close(got, wanted, what, tolerance=1e-9):
    return [] if abs(got - wanted) <= tolerance * max(1.0, abs(wanted)) else [f"{what}: {got!r}, expected {wanted!r}"]


def tc_folder(base, points, code="code = 15\ndrift_ppm = 61.9\n"):
    folder = base / "tc" / "tt"
    write(folder / "command.log", code)
    for temp, text in points.items():
        write(folder / f"t{temp}" / "run.log", f"tdone = 2.7e-05\n{text}\nNote: done\n")
    return folder


def test_tc_points():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        folder = tc_folder(Path(scratch), {125: "point = 125 1.0073E-05 1.95061E-05", -40: "point = -40 1.0101e-05",
                                           27: "point = 27 9.999E-06"})
        code, points, drift = datasheet.tc_run(folder)
        if code != 15 or drift != 61.9:
            misses.append(f"code {code} and drift {drift}, expected 15 and 61.9")
        wanted = [(-40.0, 10.101), (27.0, 9.999), (125.0, 10.073)]
        if [temp for temp, _ in points] != [temp for temp, _ in wanted]:
            misses.append(f"temperatures {[temp for temp, _ in points]}, expected -40, 27, 125 in order")
        for (_, got), (temp, iout) in zip(points, wanted):
            misses += close(got, iout, f"Iout at {temp:g} C in uA")
    return misses


def test_tc_garbled():
    misses = []
    cases = {"no point line": {27: "iavg = 1e-05", -40: "point = -40 1e-05"},
             "two point lines": {27: "point = 27 1e-05\npoint = 27 1e-05", -40: "point = -40 1e-05"},
             "current not a number": {27: "point = 27 failed", -40: "point = -40 1e-05"},
             "temperature of another folder": {27: "point = 50 1e-05", -40: "point = -40 1e-05"},
             "negative current": {27: "point = 27 -1e-05", -40: "point = -40 1e-05"},
             "one temperature": {27: "point = 27 1e-05"}}
    for name, points in cases.items():
        with tempfile.TemporaryDirectory() as scratch:
            note = fails(datasheet.tc_run, tc_folder(Path(scratch), points))
            if note:
                misses.append(f"{name}: {note}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = tc_folder(Path(scratch), {27: "point = 27 1e-05", -40: "point = -40 1e-05"}, code="drift_ppm = 5\n")
        if fails(datasheet.tc_run, folder):
            misses.append("a tc run without its code was accepted")
        (folder / "command.log").unlink()
        if fails(datasheet.tc_run, folder):
            misses.append("a tc run without command.log was accepted")
    return misses


def test_comparator_sigma():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        spec = Path(scratch)
        # sample sigma of 0 and 2 is sqrt(2); the population sigma would be 1
        write(spec / "comparator/tt_sample_2/run.log", "offset_mv = 2.0\niq_on_ua = 21\n")
        write(spec / "comparator/tt_sample_1/run.log", "offset_mv = 0.0\n")
        write(spec / "comparator/tt/run.log", "offset_mv = 50\n")
        write(spec / "comparator/fast_sample_1/run.log", "offset_mv = 9\n")
        offsets = datasheet.comparator_offsets(spec, "tt")
        if offsets != [0.0, 2.0]:
            misses.append(f"offsets {offsets}, expected [0.0, 2.0] in sample order")
        misses += close(datasheet.sigma(offsets), math.sqrt(2), "sigma of 0 and 2 mV")
        misses += close(datasheet.sigma([1.0, 2.0, 3.0, 4.0, 5.0]), math.sqrt(2.5), "sigma of 1 to 5 mV")
        if fails(datasheet.comparator_offsets, spec, "fast") is not None:
            misses.append("one sample was accepted")
        write(spec / "comparator/tt_sample_4/run.log", "offset_mv = 1.0\n")
        if fails(datasheet.comparator_offsets, spec, "tt"):
            misses.append("samples numbered 1, 2 and 4 were accepted")
        write(spec / "comparator/tt_sample_3/run.log", "offset_mv = \n")
        if fails(datasheet.comparator_offsets, spec, "tt"):
            misses.append("a sample without its offset was accepted")
        if fails(datasheet.comparator_offsets, spec, "slow"):
            misses.append("a corner without samples was accepted")
    return misses


LINE_DECK = """* line deck written out for this test
vsup nsup 0 pwl(0 0 10u {vdd} 75u {vdd} 80u 3.0 90u 3.0 95u 3.6 105u 3.6 108u 3.3 115u 3.3)
.control
run
meas tran ilow avg i(vsense) from=86u to=90u
meas tran ihigh avg i(vsense) from=101u to=105u
meas tran imid avg i(vsense) from=111u to=115u
.endc
"""


def test_line_and_trim():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        path = write(Path(scratch) / "line.log", "imid = 1e-05 from= 1 to= 2\niout_3v6_ua = 10.04\niout_3v0_ua = 10.01\n"
                                                 "iout_3v3_ua = 10.03\nline_pct = 0.3\n")
        points, regulation = datasheet.line_run(path)
        if list(points) != [3.0, 3.3, 3.6] or list(points.values()) != [10.01, 10.03, 10.04]:
            misses.append(f"line points {points}, expected 3.0, 3.3, 3.6 V in order")
        misses += close(regulation, 0.3, "line_pct")
        write(path, "iout_3v0_ua = 10.01\niout_3v0_ua = 10.02\niout_3v6_ua = 10.04\nline_pct = 0.3\n")
        if fails(datasheet.line_run, path):
            misses.append("a supply printed twice was accepted")

        deck = write(Path(scratch) / "line.sp", LINE_DECK)
        windows = datasheet.line_windows(deck)
        wanted = [(3.0, None, 6.0, 10.0), (3.6, "rises", 6.0, 10.0), (3.3, "falls", 3.0, 7.0)]
        if [(window["level"], window["way"], window["from_us"], window["to_us"]) for window in windows] != wanted:
            misses.append(f"line windows {windows}, expected {wanted}")
        reading = datasheet.line_reading(windows)
        if reading != "6 to 10 us after VDD steps to 3.0 and to 3.6 V, and 3 to 7 us after it falls to 3.3 V":
            misses.append(f"line reading {reading!r}")
        if not datasheet.line_conditions(windows).startswith("each level averaged 3 to 10 us after a step of VDD"):
            misses.append(f"line conditions {datasheet.line_conditions(windows)!r}")
        lines = {"tt": ({3.0: 10.01, 3.3: 10.08, 3.6: 10.02}, 0.66), "fast": ({3.0: 10.01, 3.3: 10.02, 3.6: 10.08}, 0.7)}
        peak = datasheet.line_peak(lines, windows)
        if not peak.startswith("The peak at 3.3 V at tt is that settling"):
            misses.append(f"line peak {peak!r}")
        if datasheet.line_peak({"fast": lines["fast"]}, windows):
            misses.append("a peak was named where no corner has one")
        for name, text in (("a window across a step", LINE_DECK.replace("from=86u", "from=78u")),
                           ("a window on the corner supply", LINE_DECK.replace("from=86u to=90u", "from=60u to=70u")),
                           ("no supply source", LINE_DECK.replace("vsup nsup", "vmain nsup")),
                           ("one window", "".join(line + "\n" for line in LINE_DECK.splitlines()
                                                  if not line.startswith(("meas tran ihigh", "meas tran imid"))))):
            write(deck, text)
            if fails(datasheet.line_windows, deck):
                misses.append(f"line deck with {name} was accepted")

        path = write(Path(scratch) / "trim.log", "step_pct = 1.6\nstep_pct = 1.7\nspan_low_pct = -25\n"
                                                 "span_high_pct = -21.7\ninom_ua = 10.0\n")
        trim = datasheet.trim_run(path)
        if trim["steps"] != [1.6, 1.7] or trim["low"] != -25 or trim["inom"] != 10.0:
            misses.append(f"trim {trim}")
        write(path, "step_pct = 1.6\nspan_low_pct = -25\nspan_high_pct = -21.7\ninom_ua = 10.0\n")
        if fails(datasheet.trim_run, path):
            misses.append("steps that do not reach the high end were accepted")
    return misses


YIELD_HEADER = ("# written out for this test\n"
                "corner,draw,r_scale,vr_scale,core_offset_mv,cmp_offset_mv,iout_raw_ua,code,iout_ua,pass\n")
YIELD_ROWS = ["tt,1,1,1,0,0,10.2,15,9.95,1", "tt,2,1,1,0,0,9.1,22,10.31,0", "tt,3,1,1,0,0,11.0,9,10.02,1",
              "fast,1,1,1,0,0,11.6,7,10.05,1"]


def test_yield_summary():
    misses = []
    for order in (YIELD_ROWS, YIELD_ROWS[::-1]):
        comments, rows = datasheet.csv_rows(YIELD_HEADER + "\n".join(order) + "\n", "yield.csv", datasheet.YIELD_COLUMNS)
        if comments != ["written out for this test"]:
            misses.append(f"comments {comments}")
        summary = datasheet.yield_summary(rows, (9.7, 10.3))
        tt = summary["tt"]
        checks = [("draws", tt["draws"], 3), ("passes", tt["passes"], 2), ("yield", tt["yield_pct"], 200 / 3),
                  ("least Iout", tt["iout_min"], 9.95), ("greatest Iout", tt["iout_max"], 10.31),
                  ("least raw Iout", tt["raw_min"], 9.1), ("greatest raw Iout", tt["raw_max"], 11.0),
                  ("least code", tt["code_min"], 9), ("greatest code", tt["code_max"], 22),
                  ("fast draws", summary["fast"]["draws"], 1)]
        misses += [f"{'reversed, ' if order is not YIELD_ROWS else ''}{name} {got}, expected {wanted}"
                   for name, got, wanted in checks if abs(got - wanted) > 1e-9]
    for name, text in (("pass of 2", YIELD_HEADER + "tt,1,1,1,0,0,10.2,15,9.95,2\n"),
                       ("code of 15.5", YIELD_HEADER + "tt,1,1,1,0,0,10.2,15.5,9.95,1\n"),
                       ("Iout of nan", YIELD_HEADER + "tt,1,1,1,0,0,10.2,15,nan,1\n"),
                       ("a pass above the limit", YIELD_HEADER + "tt,1,1,1,0,0,10.2,15,10.4,1\n"),
                       ("a fail inside the limits", YIELD_HEADER + "tt,1,1,1,0,0,10.2,15,10.0,0\n")):
        _, rows = datasheet.csv_rows(text, "yield.csv", datasheet.YIELD_COLUMNS)
        if fails(datasheet.yield_summary, rows, (9.7, 10.3)):
            misses.append(f"a draw with {name} was accepted")
    for name, text in (("a short line", YIELD_HEADER + "tt,1,1,1,0,0,10.2,15,9.95\n"),
                       ("another header", "corner,draw,iout_ua\ntt,1,9.95\n"), ("no rows", YIELD_HEADER)):
        if fails(datasheet.csv_rows, text, "yield.csv", datasheet.YIELD_COLUMNS):
            misses.append(f"a record with {name} was accepted")
    return misses


def test_codes_at_temperature():
    misses = []
    text = "# hand\ncorner,temp_c,code,iout_ua\n" + "".join(
        f"tt,{temp},{code},{value}\n" for temp, code, value in
        ((20, 0, 7.5), (20, 1, 7.7), (35, 0, 7.8), (35, 1, 8.0), (50, 0, 9.0), (50, 1, 9.2)))
    _, rows = datasheet.csv_rows(text, "codes.csv", datasheet.CODES_COLUMNS)
    curves = datasheet.codes_table(rows)["tt"]
    curve, used = datasheet.at_temperature(curves, 27.0, "codes.csv")
    if used != (20.0, 35.0):
        misses.append(f"27 C taken between {used}, expected 20 and 35 C")
    misses += close(curve[0], 7.5 + 7 / 15 * 0.3, "code 0 at 27 C")
    misses += close(curve[1], 7.7 + 7 / 15 * 0.3, "code 1 at 27 C")
    curve, used = datasheet.at_temperature(curves, 50.0, "codes.csv")
    if used != (50.0,) or curve != {0: 9.0, 1: 9.2}:
        misses.append(f"50 C gave {curve} from {used}")
    if fails(datasheet.at_temperature, curves, 60.0, "codes.csv"):
        misses.append("a temperature outside the record was accepted")
    _, rows = datasheet.csv_rows(text + "tt,20,1,7.7\n", "codes.csv", datasheet.CODES_COLUMNS)
    if fails(datasheet.codes_table, rows):
        misses.append("a code given twice was accepted")
    return misses


def test_conditions_and_limits():
    misses = []
    cases = [(["tt", "slow", "fast"], "tt, slow, fast"),
             (["tt sample 1", "tt sample 2", "slow sample 1", "slow sample 2"], "tt, slow, 2 mismatch samples each"),
             (["slow vtrim=3", "slow vtrim=0", "fast vtrim=0"], "slow, fast, vtrim 0 and 3"),
             (["slow vdd=3.6 sample 1", "slow vdd=3.6 sample 2"], "slow, vdd 3.6, 2 mismatch samples"),
             (["slow, sigma of 30 samples", "fast, sigma of 30 samples"], "slow, fast, sigma of 30 samples each"),
             ([], "")]
    for wheres, wanted in cases:
        got = datasheet.conditions(wheres)
        if got != wanted:
            misses.append(f"conditions of {wheres}: {got!r}, expected {wanted!r}")
    for entries, wanted in (([("slow", 1.0), ("tt", 2.0), ("fast", 3.0)], 2.0),
                            ([("tt sample 1", 1.0), ("tt sample 2", 2.0)], None),
                            ([("tt, sigma of 30 samples", 0.9)], 0.9), ([("tt vtrim=0", 1.0), ("tt vtrim=3", 2.0)], None)):
        got = datasheet.typical(entries)
        if got != wanted:
            misses.append(f"typical of {entries}: {got}, expected {wanted}")
    for text, bounds, wanted in (("at least 9.7, at most 10.3", (9.7, 10.3), "9.7 to 10.3"),
                                 ("at most 200", (None, 200), "at most 200"), ("at least -55", (-55, None), "at least -55")):
        got = datasheet.limit_bounds(text, "table.md")
        if got != bounds or datasheet.limit_text(*got) != wanted:
            misses.append(f"limit {text!r}: {got!r} and {datasheet.limit_text(*got)!r}, expected {bounds} and {wanted!r}")
    for text in ("between 1 and 2", "at most high"):
        if fails(datasheet.limit_bounds, text, "table.md"):
            misses.append(f"the limit {text!r} was accepted")
    for status, wanted in (("met on the schematic", "met"), ("missed on the schematic (stretch)", "missed, stretch goal"),
                           ("met on the schematic (stretch)", "met, stretch goal"), ("not measured", "not measured"),
                           ("met", "met"), ("missed on the extracted layout", "missed")):
        got = datasheet.result_text(status)
        if got != wanted:
            misses.append(f"status {status!r}: {got!r}, expected {wanted!r}")
    for text, wanted in (("100k", 1e5), ("10p", 1e-11), ("1u", 1e-6), ("1.0", 1.0), ("2meg", 2e6), ("3e-3", 3e-3)):
        misses += close(datasheet.spice_number(text, "board.inc", "value"), wanted, f"SPICE number {text}")
    if fails(datasheet.spice_number, "10x", "board.inc", "value"):
        misses.append("10x was read as a SPICE number")
    return misses


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output current | at least 9.7, at most 10.3 | 10.2 | uA | slow | 9.9 | 10.2 | met on the schematic |
| offset | at most 3 | 1.2 | mV | fast, sigma of 2 samples | 0.9 | 1.2 | met on the schematic |
| slack | at least 0 |  | ns |  |  |  | not measured |
"""
VALUES = """row,where,value,unit,netlist
iout,tt,9.95,uA,schematic
iout,slow,10.2,uA,schematic
iout,fast,9.9,uA,schematic
offset,"tt, sigma of 2 samples",0.9,mV,schematic
offset,"fast, sigma of 2 samples",1.2,mV,schematic
"""
CONFIG = {"iout": {"about": "output current", "bench": "startup", "min": 9.7, "max": 10.3},
          "offset": {"about": "offset", "bench": "comparator", "min": None, "max": 3},
          "slack": {"about": "slack", "bench": "flow", "min": 0, "max": None}}
EXTRACTED = "* the cells\n* sqrt_core, extracted by Magic\n.subckt sqrt_core vint vss i1 i2 io\n.ends sqrt_core\n"
SCHEMATIC = "* the cells\n.subckt sqrt_core vint vss i1 i2 io\nxm1 a b c d sg13_hv_pmos\n.ends\n"
EXTRACTED_BLOCKS = "".join(f"* the cells\n* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends {cell}\n"
                           for cell in ("i1_gen", "i2_gen", "sqrt_core"))


def test_signoff_rows():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        spec = Path(scratch)
        write(spec / "startup/tt/cells.spice", EXTRACTED_BLOCKS)
        write(spec / "comparator/tt_sample_1/cells.spice", "* the cells\n.subckt comparator a b\n.ends\n")
        rows = datasheet.signoff_rows(spec, CONFIG, write(spec / "table.md", TABLE), write(spec / "values.csv", VALUES))
        wanted = [("output current", "tt, slow, fast", 9.9, 9.95, 10.2, 10.2, (9.7, 10.3), "met",
                   "extracted core, i1_gen and i2_gen"),
                  ("offset", "tt, fast, sigma of 2 samples each", 0.9, 0.9, 1.2, 1.2, (None, 3), "met", "schematic"),
                  ("slack", "", None, None, None, None, (0, None), "not measured", "OpenROAD flow")]
        got = [(row["about"], row["conditions"], row["least"], row["typical"], row["greatest"], row["worst"],
                row["bounds"], row["result"], row["view"]) for row in rows]
        misses += [f"row {a}, expected {b}" for a, b in zip(got, wanted) if a != b]
        if len(got) != len(wanted):
            misses.append(f"{len(got)} rows, expected {len(wanted)}")

        for name, table, values in (("a row unknown to the configuration", TABLE.replace("| offset |", "| offsets |"), VALUES),
                                    ("a garbled header", TABLE.replace("| Worst |", "| Worse |"), VALUES),
                                    ("a short table line",
                                     TABLE.replace(" | met on the schematic |\n| offset", " |\n| offset"), VALUES),
                                    ("a value that is not a number", TABLE, VALUES.replace("10.2,uA", "high,uA")),
                                    ("a measured row without values", TABLE,
                                     "".join(line + "\n" for line in VALUES.splitlines() if not line.startswith("iout"))),
                                    ("no values file", TABLE, None)):
            write(spec / "table.md", table)
            (spec / "values.csv").unlink(missing_ok=True)
            if values is not None:
                write(spec / "values.csv", values)
            if fails(datasheet.signoff_rows, spec, CONFIG, spec / "table.md", spec / "values.csv"):
                misses.append(f"a sign-off table with {name} was accepted")
    return misses


def test_views():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        spec = Path(scratch)
        write(spec / "tc/tt/cells.spice", EXTRACTED)
        write(spec / "branch/tt/cells.spice", SCHEMATIC)
        write(spec / "trim/tt/cells.spice", "* the cells\n.subckt out_dac a b\n.ends\n")
        write(spec / "model/tt/cells.spice", EXTRACTED)
        write(spec / "psrr/tt_vdd_3.0/cells.spice", EXTRACTED_BLOCKS)
        write(spec / "psrr/tt/cells.spice", EXTRACTED_BLOCKS)
        write(spec / "noise/tt/cells.spice", EXTRACTED_BLOCKS.replace("* i2_gen, extracted by Magic\n", ""))
        for bench, wanted in (("tc", "extracted core"), ("branch", "schematic"), ("trim", "schematic"),
                              ("model", "model against extracted core"), ("logic", "Icarus"), ("flow", "OpenROAD flow"),
                              ("line", "not run"), ("psrr", "extracted core, i1_gen and i2_gen"),
                              ("noise", "extracted core and i1_gen")):
            got = datasheet.bench_view(spec, bench)
            if got != wanted:
                misses.append(f"view of {bench}: {got!r}, expected {wanted!r}")
        write(spec / "tc/slow/cells.spice", SCHEMATIC)
        if fails(datasheet.bench_view, spec, "tc"):
            misses.append("a bench with both cores was accepted")
        write(spec / "psrr/fast_vdd_3.6/cells.spice", EXTRACTED)
        if fails(datasheet.bench_view, spec, "psrr"):
            misses.append("a bench with the extracted blocks in one run and the core alone in another was accepted")
    return misses


def test_small_parsers():
    misses = []
    items = datasheet.pending_items("# rows not met\n\nmodel  the model is not built\nflow\tno flow yet\n", "pending")
    if items != [("model", "the model is not built"), ("flow", "no flow yet")]:
        misses.append(f"pending {items}")
    if fails(datasheet.pending_items, "model\n", "pending"):
        misses.append("a pending line without reason was accepted")

    board = ("vclk nclk 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)\nvref nref 0 1.0\nrext rcal 0 100k\ncext rcal 0 10p\n")
    with tempfile.TemporaryDirectory() as scratch:
        found = datasheet.board(write(Path(scratch) / "board.inc", board))
        for key, wanted in (("period", 1e-6), ("vrefcal", 1.0), ("rcal", 1e5), ("ccal", 1e-11)):
            misses += close(found[key], wanted, f"board {key}")
        found = datasheet.board(write(Path(scratch) / "board.inc", board.replace("1u)", "1u {clocks})")))
        misses += close(found["period"], 1e-6, "board period before a pulse count")
        if fails(datasheet.board, write(Path(scratch) / "board.inc", board.replace("rext", "rx"))):
            misses.append("a board without its resistor was accepted")
        found = datasheet.model_run(write(Path(scratch) / "command.log", "vgs0 = 0.81\ncode = 15\niout_ua = 10\n"
                                          "iout_model_ua = 9.9\nmodel_code = 15\nerror_pct = 1.0\n"))
        if found.get("vgs0") != 0.81 or found.get("code") != 15:
            misses.append(f"model figures {found}")
        if fails(datasheet.model_run, write(Path(scratch) / "command.log", "code = 15\niout_ua = 10\n")):
            misses.append("a model run without the model's figures was accepted")
        if fails(datasheet.model_run, write(Path(scratch) / "command.log", "code = 15\ncode = 16\niout_ua = 10\n"
                                            "iout_model_ua = 9.9\nmodel_code = 15\nerror_pct = 1.0\n")):
            misses.append("a model run with its code printed twice was accepted")
        wave = write(Path(scratch) / "wave.txt", " time v(done) v(vddd)\n0 0 1.2\n1e-6 0.2 1.2\n2e-6 1.0 1.2\n")
        time, done, supply = datasheet.wrdata_table(wave, ["time", "v(done)", "v(vddd)"])
        misses += close(datasheet.rise_time(time, done, supply, wave), 1.5e-6, "DONE crossing 0.6 V")
        if fails(datasheet.rise_time, time, [0.0, 0.1, 0.2], supply, wave):
            misses.append("a DONE that never rises was accepted")
        write(wave, " time v(done)\n0 0\n1e-6 x\n")
        if fails(datasheet.wrdata_table, wave, ["time", "v(done)"]):
            misses.append("a garbled waveform was accepted")
    return misses


def test_readme_parts():
    misses = []
    text = ("# part\n\nThe part is a reference.\nIt runs from 3.0 V.\n\n```\n+---+\n| a |\n+---+\n```\n\n## Results\n\n"
            "```\nlater block\n```\n\n## Pins\n\n| Pin | Use |\n|---|---|\n| VDD | supply |\n\n## Documents\n")
    with tempfile.TemporaryDirectory() as scratch:
        parts = datasheet.readme_parts(write(Path(scratch) / "README.md", text))
        wanted = {"title": "part", "intro": "The part is a reference. It runs from 3.0 V.", "diagram": "+---+\n| a |\n+---+",
                  "pins": "| Pin | Use |\n|---|---|\n| VDD | supply |"}
        misses += [f"{key}: {parts[key]!r}, expected {value!r}" for key, value in wanted.items() if parts[key] != value]
        if fails(datasheet.readme_parts, write(Path(scratch) / "README.md", text.replace("## Pins", "## Ports"))):
            misses.append("a README without its pin table was accepted")
    return misses


NOISE_LOG = ("iout_ua = 10.1\nnoise_density_1khz_pa = 27.4\nnoise_int_na = 5.2\nnoise_int_ppm = 520\n"
             "noise_point = 0.1 3200\nnoise_point = 1 918\nnoise_point = 1000 27.4\nNote: done\n")
PSRR_LOG = ("iout_ua = 10.1\npsrr_dc_db = 51.6\npsrr_1khz_db = 50.0\npsrr_100khz_db = 14.1\n"
            "psrr_point = 0.1 51.6\npsrr_point = 1E+06 15.0\n")


def test_noise_and_psrr():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        path = write(Path(scratch) / "noise.log", NOISE_LOG)
        run = datasheet.curve_run(path, "noise")
        if run["points"] != [(0.1, 3200.0), (1.0, 918.0), (1000.0, 27.4)]:
            misses.append(f"noise points {run['points']}")
        misses += close(run["noise_int_na"], 5.2, "integrated noise in nA")
        misses += close(run["noise_density_1khz_pa"], 27.4, "density at 1 kHz")
        run = datasheet.curve_run(write(Path(scratch) / "psrr.log", PSRR_LOG), "psrr")
        if run["points"] != [(0.1, 51.6), (1e6, 15.0)]:
            misses.append(f"psrr points {run['points']}")
        misses += close(run["psrr_dc_db"], 51.6, "rejection at 0.1 Hz")
        for name, text in (("a point without its value", NOISE_LOG.replace("= 1 918", "= 1")),
                           ("falling frequencies", NOISE_LOG.replace("= 1 918", "= 10000 918")),
                           ("a density of zero", NOISE_LOG.replace("= 1 918", "= 1 0")),
                           ("a density that is not a number", NOISE_LOG.replace("= 1 918", "= 1 nan")),
                           ("no integrated noise", NOISE_LOG.replace("noise_int_na = 5.2\n", "")),
                           ("the integral printed twice", NOISE_LOG + "noise_int_na = 5.2\n"),
                           ("one point", "".join(line + "\n" for line in NOISE_LOG.splitlines()
                                                 if not line.startswith("noise_point = 0.1")
                                                 and not line.startswith("noise_point = 1 ")))):
            if fails(datasheet.curve_run, write(Path(scratch) / "noise.log", text), "noise"):
                misses.append(f"a noise run with {name} was accepted")
        if fails(datasheet.curve_run, write(Path(scratch) / "psrr.log", PSRR_LOG.replace("psrr_dc_db = 51.6\n", "")),
                 "psrr"):
            misses.append("a psrr run without its rejection at 0.1 Hz was accepted")
        if fails(datasheet.curve_run, Path(scratch) / "missing.log", "psrr"):
            misses.append("a missing psrr run was accepted")
    return misses


def test_supply_rejection():
    misses = []
    for db, wanted, text in ((40.0, 1.0, "1.00"), (34.0, 1.9952623, "2.00"), (20.0, 10.0, "10.00"), (60.0, 0.1, "0.10")):
        got = datasheet.slope_pct(db)
        misses += close(got, wanted, f"local slope of {db:g} dB in %/V", 1e-7)
        if f"{got:.2f}" != text:
            misses.append(f"{db:g} dB printed as {got:.2f} %/V, expected {text}")
    with tempfile.TemporaryDirectory() as scratch:
        spec = Path(scratch)
        for corner, base in zip(datasheet.CORNERS, (50.0, 48.0, 46.0)):
            for step, vdd in enumerate(("3.0", "3.3", "3.6")):
                write(spec / f"psrr/{corner}_vdd_{vdd}/run.log",
                      PSRR_LOG.replace("psrr_dc_db = 51.6", f"psrr_dc_db = {base - 6 * step}"))
        write(spec / "psrr/tt/run.log", PSRR_LOG)
        runs = datasheet.supply_runs(spec)
        if sorted(runs) != sorted(datasheet.CORNERS) or any(list(runs[corner]) != [3.0, 3.3, 3.6] for corner in runs):
            misses.append(f"supply runs by {[(corner, list(runs[corner])) for corner in runs]}")
        misses += close(runs["fast"][3.6]["psrr_dc_db"], 34.0, "rejection at fast and 3.6 V")
        misses += close(runs["tt"][3.0]["psrr_dc_db"], 50.0, "rejection at tt and 3.0 V")
        lines = {"tt": ({3.0: 9.99, 3.3: 10.0, 3.6: 10.01}, 0.2), "slow": ({3.0: 9.99, 3.6: 10.02}, 0.3),
                 "fast": ({3.0: 9.97, 3.3: 10.0, 3.6: 10.03}, 0.6)}
        windows = [{"level": 3.0, "way": None, "from_us": 6.0, "to_us": 10.0},
                   {"level": 3.3, "way": "falls", "from_us": 3.0, "to_us": 12.5}]
        text = "\n".join(datasheet.supply_table(runs, lines, windows))
        for wanted in ("| Corner | Rejection at 0.1 Hz, 3.0 V | Rejection at 0.1 Hz, 3.3 V | Rejection at 0.1 Hz, 3.6 V | "
                       "Line regulation, 3.0 to 3.6 V |",
                       "| tt | 50.0 dB (0.316 %/V) | 44.0 dB (0.631 %/V) | 38.0 dB (1.26 %/V) | 0.200 % |",
                       "| fast | 46.0 dB (0.501 %/V) | 40.0 dB (1.00 %/V) | 34.0 dB (2.00 %/V) | 0.600 % |",
                       "reads each of its levels within 12.5 us of a supply step, before Iout has settled"):
            if wanted not in text:
                misses.append(f"supply table lacks {wanted!r}")
        if "steepest" in text or any(line.startswith("| ") and line.endswith("%/V) |") for line in text.splitlines()):
            misses.append("the supply table still gives the line regulation per volt")
        garbled = spec / "psrr/slow_vdd_3.3/run.log"
        write(garbled, PSRR_LOG.replace("psrr_dc_db = 51.6\n", ""))
        if fails(datasheet.supply_runs, spec):
            misses.append("a run at 3.3 V without its rejection at 0.1 Hz was accepted")
        write(garbled, PSRR_LOG.replace("psrr_dc_db = 51.6", "psrr_dc_db = -nan"))
        if fails(datasheet.supply_runs, spec):
            misses.append("a run at 3.3 V with a rejection of nan was accepted")
        garbled.unlink()
        if fails(datasheet.supply_runs, spec):
            misses.append("a missing run at slow and 3.3 V was accepted")
        if fails(datasheet.supply_runs, spec / "nothing"):
            misses.append("a folder without supply runs was accepted")
    return misses


BLOCK_REPORT = {"name": "i1_gen", "verdict": "FAIL", "not_run": [],
                "figures": {"i1_gen.area_um2": 1670.0, "i1_gen.wiring_fF": 43.33142, "spec.law_err": -0.3},
                "checks": {"drc": {"status": "pass", "items": [{"name": "i1_gen", "text": "no violation"}]},
                           "lvs": {"status": "pass", "items": [{"name": "i1_gen", "text": "5 devices and 5 ports match"}]},
                           "pex": {"status": "pass", "items": [{"name": "i1_gen", "text": "43.33 fF of wiring"}]},
                           "faults": {"status": "error", "items": [{"name": "m5", "text": "the build failed"}]},
                           "lef": {"status": "n/a", "items": []}}}
BLOCK_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| I1 against the square law, i1_gen alone | at least -1, at most 1 | -0.29676 | % | slow | -0.29676 | -0.049891 | met |
| overshoot of I1 after a step | at most 10 | 6.4 | % | fast | 2.3 | 6.4 | met |
| settling of I1 | at most 5 | | us | | | | not measured |
"""


def block_folder(base, cell="i1_gen", report=None, table=BLOCK_TABLE):
    folder = base / cell
    write(folder / "report.json", json.dumps(BLOCK_REPORT if report is None else report))
    (folder / "spec/table.md").unlink(missing_ok=True)
    if table is not None:
        write(folder / "spec/table.md", table)
    return folder


def test_block_run():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        run = datasheet.block_run(block_folder(scratch), "i1_gen")
        misses += close(run["area_um2"], 1670.0, "area in um2")
        misses += close(run["wiring_fF"], 43.33142, "wiring in fF")
        if run["verdict"] != "FAIL" or run["checks"]["lvs"] != ("pass", "5 devices and 5 ports match"):
            misses.append(f"verdict {run['verdict']!r}, lvs {run['checks'].get('lvs')!r}")
        if [row["about"] for row in run["rows"]] != ["I1 against the square law, i1_gen alone",
                                                     "overshoot of I1 after a step", "settling of I1"]:
            misses.append(f"rows {[row['about'] for row in run['rows']]}, expected all three in order")
        if (run["rows"][1]["greatest"], run["rows"][1]["bounds"], run["rows"][2]["result"]) != (6.4, (None, 10),
                                                                                              "not measured"):
            misses.append(f"second and third rows {run['rows'][1:]}")
        report = dict(BLOCK_REPORT, figures={"spec.law_err": -0.3})
        run = datasheet.block_run(block_folder(scratch, report=report, table=None), "i1_gen")
        if run["area_um2"] is not None or run["wiring_fF"] is not None or run["rows"]:
            misses.append(f"a run without area, wiring and table gave {run}")
        if datasheet.block_run(scratch / "i2_gen", "i2_gen") is not None:
            misses.append("a missing block folder did not give None")
        for name, report, table in (
                ("a report of another cell", dict(BLOCK_REPORT, name="i2_gen"), BLOCK_TABLE),
                ("a report without checks", {key: value for key, value in BLOCK_REPORT.items() if key != "checks"},
                 BLOCK_TABLE),
                ("an area that is not a number", dict(BLOCK_REPORT, figures={"i1_gen.area_um2": "large"}), BLOCK_TABLE),
                ("a garbled table header", BLOCK_REPORT, BLOCK_TABLE.replace("| Least |", "| Low |")),
                ("a short table line", BLOCK_REPORT, BLOCK_TABLE.replace(" | 6.4 | met |", " | met |")),
                ("an unreadable limit", BLOCK_REPORT, BLOCK_TABLE.replace("at most 10", "below 10"))):
            if fails(datasheet.block_run, block_folder(scratch, report=report, table=table), "i1_gen"):
                misses.append(f"a block run with {name} was accepted")
        write(scratch / "i1_gen/report.json", "{not json")
        if fails(datasheet.block_run, scratch / "i1_gen", "i1_gen"):
            misses.append("a report that is not JSON was accepted")
        (scratch / "i1_gen/report.json").unlink()
        if fails(datasheet.block_run, scratch / "i1_gen", "i1_gen"):
            misses.append("a block folder without report.json was accepted")

    base = {"signoff": "/runs/jointroot_bias", "drawn_signoff": None, "core_signoff": None}
    for given, wanted in (({}, {cell: Path("/runs") / cell for cell in datasheet.DRAWN}),
                          ({"drawn_signoff": "/blocks"}, {cell: Path("/blocks") / cell for cell in datasheet.DRAWN}),
                          ({"core_signoff": "/core"}, {cell: Path("/core") if cell == "sqrt_core" else Path("/runs") / cell
                                                       for cell in datasheet.DRAWN})):
        got = datasheet.block_folders(argparse.Namespace(**dict(base, **given)))
        if got != wanted:
            misses.append(f"folders with {given}: {got}, expected {wanted}")
    return misses


def test_layout_section():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        core = dict(BLOCK_REPORT, name="sqrt_core", verdict="PASS",
                    figures={"sqrt_core.area_um2": 9359.46, "sqrt_core.wiring_fF": 592.72145},
                    checks={name: check for name, check in BLOCK_REPORT["checks"].items() if name != "faults"})
        blocks = {"sqrt_core": datasheet.block_run(block_folder(scratch, "sqrt_core", core), "sqrt_core"),
                  "i1_gen": datasheet.block_run(block_folder(scratch), "i1_gen"), "i2_gen": None}
        folders = {cell: scratch / cell for cell in datasheet.DRAWN}
        text = "\n".join(datasheet.layout_section(blocks, folders, "extracted core and i1_gen"))
        for wanted in ("## Layout", "i2_gen's floating rsil bodies joined to their stripes (build/merged/NAME.spice",
                       "The whole-circuit rows of the *sign-off run* simulate transistors, with the square-root core and "
                       "i1_gen from their extracted layouts and every other block from its schematic, the DAC's,",
                       "![drawn sqrt_core](sqrt_core_layout.png)", "![drawn i1_gen](i1_gen_layout.png)",
                       "![drawn i2_gen](i2_gen_layout.png)", "### Comparator (comparator)", "### Trim DAC (out_dac)",
                       "From the *sqrt_core run*, which ended PASS. The cell covers 9359 um2. Extraction gives 593 fF of "
                       "wiring capacitance.",
                       "which ended FAIL (faults error). The cell covers 1670 um2. Extraction gives 43.3 fF",
                       "| LVS | pass | 5 devices and 5 ports match |",
                       "| Parameter | Min | Max | Worst | Limit | Unit | Result | View |",
                       "| overshoot of I1 after a step | 2.30 | 6.40 | 6.40 (fast) | at most 10 | % | met | extracted "
                       "sqrt_core alone |",
                       "| I1 against the square law, i1_gen alone | -0.297 | -0.0499 | -0.297 (slow) | -1 to 1 | % | met |",
                       "| settling of I1 |  |  |  | at most 5 | us | not measured | extracted i1_gen alone |",
                       f"No sign-off run of i2_gen was found in {scratch / 'i2_gen'}",
                       f"No sign-off run of comparator was found in {scratch / 'comparator'}",
                       f"No sign-off run of out_dac was found in {scratch / 'out_dac'}"):
            if wanted not in text:
                misses.append(f"layout section lacks {wanted!r}")
        if text.count("| I1 against the square law, i1_gen alone |") != 2 or "FAULTS" in text or "LEF" in text:
            misses.append("the rows of each block are not all given once, or checks other than DRC, LVS and PEX are")
        if "extracted core" in text:
            misses.append("the layout section names the extracted core as a view")
    return misses


TRIM_RECORD = ROOT / "tests/cases/model_trim.csv"


def test_trim_record():
    misses = []
    comments, rows = datasheet.csv_rows(TRIM_RECORD.read_text(), TRIM_RECORD, datasheet.TRIM_COLUMNS)
    if not comments:
        misses.append("the record's comment line was not kept")
    for order in (rows, rows[::-1]):
        summary = datasheet.trim_record(order)
        checks = [("tt draws", summary["tt"]["draws"], 3), ("tt median before", summary["tt"]["before_median"], 120),
                  ("tt median after", summary["tt"]["after_median"], 30), ("tt greatest after", summary["tt"]["after_max"], 60),
                  ("tt clamped", summary["tt"]["clamped"], 1), ("slow clamped", summary["slow"]["clamped"], 1),
                  ("fast clamped", summary["fast"]["clamped"], 0), ("slow median before", summary["slow"]["before_median"], 100),
                  ("fast 99th percentile after", summary["fast"]["after_p99"], 40)]
        misses += [f"{'reversed, ' if order is not rows else ''}{name} {got}, expected {wanted}"
                   for name, got, wanted in checks if abs(got - wanted) > 1e-9]
    text = TRIM_RECORD.read_text()
    for name, garbled in (("a clamp flag without a moved code", text.replace("tt,3,40.0,14,13,1", "tt,3,40.0,14,13,0")),
                          ("a moved code without its clamp flag", text.replace("tt,1,12.5,9,9,0", "tt,1,12.5,9,10,0")),
                          ("VTRIM 16", text.replace("tt,1,12.5,9,9,0", "tt,1,12.5,16,16,0")),
                          ("a draw given twice", text.replace("tt,2,-30.0", "tt,1,-30.0")),
                          ("a drift that is not a number", text.replace(",120.0,30.0", ",high,30.0")),
                          ("a negative drift", text.replace(",120.0,30.0", ",120.0,-30.0")),
                          ("an unknown corner", text.replace("fast,2,", "nokit,2,")),
                          ("a best code's drift above the table's", text.replace("tt,1,12.5,9,9,0,16,14,10.01,9.99,80.0,20.0,9,20.0",
                                                                                  "tt,1,12.5,9,9,0,16,14,10.01,9.99,80.0,20.0,9,25.0")),
                          ("no draws at fast", "".join(line + "\n" for line in text.splitlines()
                                                       if not line.startswith("fast")))):
        _, rows = datasheet.csv_rows(garbled, TRIM_RECORD, datasheet.TRIM_COLUMNS)
        if fails(datasheet.trim_record, rows):
            misses.append(f"a trim record with {name} was accepted")
    if fails(datasheet.csv_rows, text.replace("drift_trimmed_ppm", "drift_after_ppm"), TRIM_RECORD, datasheet.TRIM_COLUMNS):
        misses.append("a trim record with another header was accepted")
    if fails(datasheet.read_text, TRIM_RECORD.with_name("no_model_trim.csv")):
        misses.append("a missing trim record was read")
    return misses


TRIM_CONFIG = {"drift": {"figure": "tc.drift_ppm"}, "drift_mismatch": {"figure": "tc.drift_ppm"},
               "drift_trimmed": {"figure": "tc.drift_trimmed_ppm"}, "drift_trimmed_mismatch": {"figure": "tc.drift_trimmed_ppm"},
               "iout_trimmed": {"figure": "tc.iout_trimmed_ua"}, "iout": {"figure": "startup.iout_ua"}}
TRIM_VALUES = """row,where,value,unit,netlist
drift,tt,62,ppm/C,schematic
drift,slow,90,ppm/C,schematic
drift,fast,70,ppm/C,schematic
drift_trimmed,tt,30,ppm/C,schematic
drift_trimmed,slow,45,ppm/C,schematic
drift_trimmed,fast,35,ppm/C,schematic
iout_trimmed,tt,10.01,uA,schematic
iout_trimmed,slow,9.95,uA,schematic
iout_trimmed,fast,10.04,uA,schematic
drift_mismatch,tt sample 2,131,ppm/C,schematic
drift_mismatch,tt sample 1,81,ppm/C,schematic
drift_trimmed_mismatch,tt sample 1,25,ppm/C,schematic
drift_trimmed_mismatch,tt sample 2,40,ppm/C,schematic
iout,tt,10.0,uA,schematic
"""


def test_trim_figures():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        path = write(Path(scratch) / "values.csv", TRIM_VALUES)
        found = datasheet.trim_figures(TRIM_CONFIG, path)
        wanted = {"tt": {"before": 62, "after": 30, "iout": 10.01}, "slow": {"before": 90, "after": 45, "iout": 9.95},
                  "fast": {"before": 70, "after": 35, "iout": 10.04}}
        if found["corners"] != wanted:
            misses.append(f"corners {found['corners']}, expected {wanted}")
        if found["samples"] != {"tt": [(81, 25), (131, 40)]}:
            misses.append(f"samples {found['samples']}, expected tt (81, 25) and (131, 40) in sample order")
        for name, text in (("no trimmed drift at slow", TRIM_VALUES.replace("drift_trimmed,slow,45,ppm/C,schematic\n", "")),
                           ("a sample without its trimmed drift",
                            TRIM_VALUES.replace("drift_trimmed_mismatch,tt sample 2,40,ppm/C,schematic\n", "")),
                           ("a drift that is not a number", TRIM_VALUES.replace("drift,fast,70", "drift,fast,x")),
                           ("two values at one place", TRIM_VALUES + "drift_trimmed_mismatch,tt,31,ppm/C,schematic\n")):
            if fails(datasheet.trim_figures, TRIM_CONFIG, write(path, text)):
                misses.append(f"tc figures with {name} were accepted")
        config = {name: row for name, row in TRIM_CONFIG.items() if not name.startswith("iout_trimmed")}
        if fails(datasheet.trim_figures, config, write(path, TRIM_VALUES)):
            misses.append("a configuration without a row on iout_trimmed_ua was accepted")
    return misses


def test_new_sections():
    """The text of the noise and trim sections, and their plots, from the fixtures above."""
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        runs = {bench: {corner: datasheet.curve_run(write(scratch / f"{bench}_{corner}.log", log), bench)
                        for corner in datasheet.CORNERS} for bench, log in (("noise", NOISE_LOG), ("psrr", PSRR_LOG))}
        text = "\n".join(datasheet.noise_section(runs["noise"], runs["psrr"]))
        if "| tt | 10.1 | 27.4 | 5.20 | 520 | 51.6 | 50.0 | 14.1 |" not in text or "leaves out" not in text:
            misses.append(f"noise section {text!r}")
        trim = datasheet.trim_figures(TRIM_CONFIG, write(scratch / "values.csv", TRIM_VALUES))
        _, rows = datasheet.csv_rows(TRIM_RECORD.read_text(), TRIM_RECORD, datasheet.TRIM_COLUMNS)
        record = datasheet.trim_record(rows)
        text = "\n".join(datasheet.trim_section(trim, record, "schematic"))
        for wanted in ("| slow | 90.0 | 45.0 | 9.95 |", "| tt | 2 | 106 | 131 | 32.5 | 40.0 |",
                       "| tt | 3 | 120 | 150 | 30.0 | 60.0 | 60.0 | 1 |", "| 6 | 27 C |", "record *model trim*"):
            if wanted not in text:
                misses.append(f"trim section lacks {wanted!r}")
        try:
            pyplot = datasheet.plot_setup()
        except datasheet.InputError as error:
            return misses + [str(error)]
        for bench in ("noise", "psrr"):
            datasheet.plot_curves(pyplot, bench, runs[bench], "a run", scratch / f"{bench}.png")
        datasheet.plot_histograms(pyplot, scratch / "trim.png",
                                  {corner: [(entry["before"], "0.7", "before"), (entry["after"], "tab:red", "after")]
                                   for corner, entry in record.items()}, "drift", "drift (ppm/C)")
        steps = range(100)
        waves = {"time": [step * 1e-6 for step in steps], "v(vddd)": [1.2] * 100,
                 "i(vsense)": [1e-5 * (step > 30) for step in steps],
                 "v(en)": [1.2 * (10 < step < 40 or step > 60) for step in steps],
                 "v(done)": [1.2 * (30 < step < 40 or step > 70) for step in steps]}
        wake = {"edges": [10.0, 40.0, 60.0], "waves": waves}
        datasheet.plot_wake(pyplot, wake, scratch / "wake.png")
        misses += [f"no plot {name}" for name in ("noise.png", "psrr.png", "trim.png", "wake.png")
                   if not (scratch / name).stat().st_size]
    return misses


def test_rounding():
    """Three significant digits, whole numbers for codes, and more digits only where a limit needs them."""
    misses = []
    cases = [((54.125,), "54.1"), ((5.1537,), "5.15"), ((0.0037662,), "0.00377"), ((2.2401e-05,), "2.24e-05"),
             ((9359.46,), "9359"), ((9.996,), "10.0"), ((-0.0051411,), "-0.00514"), ((16,), "16"), ((0.0,), "0"),
             ((None,), ""), ((0.10356, (0.1, None)), "0.104"), ((10.3, (9.7, 10.3)), "10.3"),
             ((10.304, (9.7, 10.3)), "10.304"), ((9.6996, (9.7, 10.3)), "9.6996"), ((55.04, (55, None)), "55.04"),
             ((0.09996, (None, 0.1)), "0.09996"), ((0.099996, (None, 0.1)), "0.099996"),
             ((10.296, (9.7, 10.3)), "10.296"), ((0.0945, (0, None)), "0.0945")]
    for arguments, wanted in cases:
        got = datasheet.rounded(*arguments)
        if got != wanted:
            misses.append(f"rounded{arguments}: {got!r}, expected {wanted!r}")
    text = ("worst 11.701 uA at fast sample 6, 3.0 to 3.6 V, 0.72 us, 1e15 ohm, commit 9d8932a, build/a1.2345/b, 4.5% of "
            "10.0004")
    if datasheet.rounded_text(text) != ("worst 11.7 uA at fast sample 6, 3.0 to 3.6 V, 0.72 us, 1e15 ohm, commit 9d8932a, "
                                        "build/a1.2345/b, 4.5% of 10.0"):
        misses.append(f"free text rounded as {datasheet.rounded_text(text)!r}")
    row = {"about": "wake time", "bounds": (None, 25.0), "least": 24.996, "typical": 17.5061, "greatest": 24.996,
           "worst": 24.996, "where": "slow", "conditions": "tt, slow, fast", "unit": "us", "result": "met", "view": "x"}
    line = datasheet.characteristics([row]).split("\n")[2]
    if line != "| wake time | tt, slow, fast | 24.996 | 17.5 | 24.996 | 24.996 (slow) | at most 25 | us | met | x |":
        misses.append(f"a row near its limit printed as {line!r}")
    return misses


def test_own_runs_reused():
    """The last own runs read back, with the edges of EN from the wake deck, and no reuse without them."""
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        if fails(datasheet.own_runs, {}, [], folder, True):
            misses.append("a reuse without earlier runs was accepted")
        write(folder / "commit.txt", "abc1234\n")
        write(folder / "wake.sp", "* wake\n.param en0=0 ten1=12.25u ten2=66u ten3=86u\n")
        figures = {"wake": "t_done_en_us = 48.3\niout_before_ua = 10.05\ncode_before = 16\nt_wake_us = 17.5\n"
                           "iout_after_ua = 10.05\ncode_after = 16\n",
                   "startup": "iout_ua = 9.9\ncode = 15\nt_done_us = 48.5\n", "vint_loop": "pm_real_deg = 75\npm_deg = 75\n"
                                                                                   "ugf_khz = 300\n"}
        for bench, (vectors, _) in datasheet.OWN_RUNS.items():
            for corner in datasheet.CORNERS if bench == "vint_loop" else ("tt",):
                write(folder / f"{bench}-{corner}/figures.txt", figures[bench])
                scale = "frequency" if bench == "vint_loop" else "time"
                rows = [[index * 1e-6, *({"v(vddd)": 1.2, "v(done)": 1.2 * (index > 1)}.get(name, 0.0) for name in vectors)]
                        for index in range(4)]
                write(folder / f"{bench}-{corner}/{bench}.txt", f" {scale} {' '.join(vectors)}\n"
                      + "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
        found = datasheet.own_runs({}, [], folder, True)
        if found["commit"] != "abc1234" or sorted(found["vint_loop"]) != sorted(datasheet.CORNERS):
            misses.append(f"own runs {found['commit']} with loops at {list(found['vint_loop'])}")
        wake = found["wake"]["tt"]
        if [round(edge, 9) for edge in wake["edges"]] != [12.25, 66.0, 86.0] or wake["t_wake_us"] != 17.5:
            misses.append(f"wake edges {wake['edges']} and time {wake['t_wake_us']}")
        misses += close(found["startup"]["tt"]["done_us"], 1.5, "DONE crossing in the start-up run in us")
        (folder / "wake-tt/figures.txt").write_text("t_wake_us = 17.5\n")
        if fails(datasheet.own_runs, {}, [], folder, True):
            misses.append("a wake run without its figures was accepted")
    return misses


POWER_CONFIG = {name: {"about": f"about {name}", "unit": unit, "min": low, "max": high} for name, unit, low, high in
                (("power_down_current_typical", "uA", None, 0.1), ("power_down_current", "uA", None, 1),
                 ("wake_time", "us", None, 25), ("wake_code_kept", "codes", None, 0), ("en_start_iout", "uA", 9.7, 10.3))}


def test_power_section():
    """A run without the power-down rows says so and prints no figure for them."""
    misses = []
    text = "\n".join(datasheet.power_section([], POWER_CONFIG, 16))
    for wanted in ("After 16 settling clocks DONE rises with the kept code", "| POR_N low |",
                   "holds no figure for the rows power_down_current_typical, power_down_current, wake_time, "
                   "wake_code_kept, en_start_iout",
                   "| Parameter | Limit | Unit | Result |",
                   "| about wake_time | at most 25 | us | no figure in the sign-off run |",
                   "| about en_start_iout | 9.7 to 10.3 | uA | no figure in the sign-off run |"):
        if wanted not in text:
            misses.append(f"power-down section without runs lacks {wanted!r}")
    if text.count("no figure in the sign-off run") != 5 or "| Min |" in text:
        misses.append("the power-down section gives a figure that the run lacks, or not every missing row")
    row = {"name": "wake_time", "about": "about wake_time", "bounds": (None, 25.0), "least": 17.5061, "typical": 17.5061,
           "greatest": 18.2, "worst": 18.2, "where": "slow", "conditions": "tt, slow, fast", "unit": "us", "result": "met",
           "view": "schematic"}
    text = "\n".join(datasheet.power_section([row], POWER_CONFIG, 16))
    for wanted in ("| about wake_time | tt, slow, fast | 17.5 | 17.5 | 18.2 | 18.2 (slow) | at most 25 | us | met | "
                   "schematic |", "holds no figure for the rows power_down_current_typical, power_down_current, "
                   "wake_code_kept, en_start_iout,"):
        if wanted not in text:
            misses.append(f"power-down section with one row lacks {wanted!r}")
    return misses


def test_sources():
    """Every run and record once in the table under its short name, with the record's own generator and commit."""
    misses = []
    header = ("# generated by `make model-codes` (scripts/model_records.py codes) on 2026-12-26, commit b2e4d5b; fitted "
              "on the extracted core\n# 1000 draws a corner\n")
    source = datasheet.record_source(datasheet.comment_lines(header + "corner,code\ntt,1\n")[0])
    if source != {"made": "`make model-codes` (scripts/model_records.py codes)", "date": "2026-12-26",
                  "commit": "b2e4d5b", "notes": "fitted on the extracted core. 1000 draws a corner."}:
        misses.append(f"record header read as {source}")
    if datasheet.record_source(["made by hand"])["made"] != "no generator in its header":
        misses.append("a header without a generator line was given one")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        core = dict(BLOCK_REPORT, name="sqrt_core", verdict="PASS")
        blocks = {cell: None for cell in datasheet.DRAWN}
        blocks["sqrt_core"] = datasheet.block_run(block_folder(scratch, "sqrt_core", core), "sqrt_core")
        data = {"report": {"verdict": "PASS", "date": "2026-12-26"}, "checkout": ROOT, "run_changed": ["benches/tc.py"],
                "run_commit": "abc1234", "blocks": blocks,
                "block_folders": {cell: scratch / cell for cell in datasheet.DRAWN},
                "records": [("model_codes.csv", source), ("trim_table.csv", datasheet.record_source([]))],
                "own": {"commit": "def5678", "date": "2026-12-27", "folder": scratch / "runs",
                        "vint_loop": dict.fromkeys(datasheet.CORNERS)}}
        options = argparse.Namespace(checkout=str(ROOT), signoff=str(ROOT / "build/signoff/jointroot_bias"),
                                     records=str(ROOT / "doc/records"))
        text = "\n".join(datasheet.sources_section(data, options))
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True).stdout.strip()
        for wanted in ("## Runs and records",
                       "| *sign-off run* | `signoff run signoff/jointroot_bias.toml`, ended PASS | abc1234 (its benches/tc.py "
                       f"differ from that commit) | 2026-12-26 | {ROOT} | build/signoff/jointroot_bias |",
                       f"| *sqrt_core run* | `signoff run signoff/sqrt_core.toml`, ended PASS | {commit} |",
                       f"| *out_dac run* | not found |  |  |  | {scratch / 'out_dac'} |",
                       "| *model codes* | `make model-codes` (scripts/model_records.py codes) | b2e4d5b | 2026-12-26 |  | "
                       "doc/records/model_codes.csv |",
                       "| *trim table* | no generator in its header |",
                       "| *datasheet runs* | `make datasheet` (scripts/datasheet.py): startup and wake at tt, vint_loop at "
                       "tt, slow, fast | def5678 | 2026-12-27 |",
                       "- *model codes*: fitted on the extracted core. 1000 draws a corner."):
            if wanted not in text:
                misses.append(f"runs and records lack {wanted!r}")
        names = ["sign-off run", "datasheet runs", "model codes", "trim table", *(f"{cell} run" for cell in datasheet.DRAWN)]
        misses += [f"*{name}* is in the table {text.count(f'| *{name}* |')} times" for name in names
                   if text.count(f"| *{name}* |") != 1]
    return misses


PINS = "| Pin | Direction | Domain | Use |\n|---|---|---|---|\n| VDD | supply | 3.3 V | supply |\n" \
       "| VTRIM[1:0] | static input | VDD | Vint tap, 2 is nominal |\n| POR_N | input | VDDD | reset |\n" \
       "| CLK | input | VDDD | clock |"
BOARD = "ven nen 0 pwl(0 0 {tvddd} {vddd*en0} {ten1} {vddd*en0} {ten1+5n} {vddd})\nren nen en 200\n"


def test_pin_table():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        top = write(Path(scratch) / "top.spice",
                    ".subckt jointroot_bias vdd vss vtrim3 vtrim2 vtrim1 vtrim0 por_n clk\n.ends\n")
        deck = write(Path(scratch) / "startup.sp", "* startup\n.param vdd=3.3 vramp=10u vtrim=8 ovr=0\n")
        board = write(Path(scratch) / "board.inc", BOARD)
        lines = datasheet.pin_table(PINS, top, deck, board).split("\n")
        wanted = "| VTRIM[3:0] | static input | VDD | Vint tap, one of 16, code 8 nominal, code 0 lowest Vint and code 15 highest |"
        if lines[3] != wanted or len(lines) != 6 or lines[5] != "| CLK | input | VDDD | clock |":
            misses.append(f"pin table {lines}")
        write(top, ".subckt jointroot_bias vdd vss vtrim3 vtrim2 vtrim1 vtrim0 por_n en clk\n.ends\n")
        lines = datasheet.pin_table(PINS + "\n| EN | input | VDDD | old text |", top, deck, board).split("\n")
        if lines[4:6] != ["| POR_N | input | VDDD | reset |", "| EN | input | VDDD | enable, active high, low powers the IP "
                          "down with the calibration kept |"] or len(lines) != 7:
            misses.append(f"pin table with EN {lines}")
        if fails(datasheet.pin_table, PINS, top, deck, write(Path(scratch) / "board.inc", "ren nen en 200\n")):
            misses.append("an EN pin that the board does not drive was accepted")
        if fails(datasheet.pin_table, PINS.replace("POR_N", "RESET"), top, deck, write(board, BOARD)):
            misses.append("an EN pin without a POR_N row to follow was accepted")
        write(top, ".subckt jointroot_bias vdd vss vtrim3 vtrim1 vtrim0 clk\n.ends\n")
        if fails(datasheet.pin_table, PINS, top, deck, board):
            misses.append("trim pins vtrim3, vtrim1 and vtrim0 were accepted")
        write(top, ".subckt jointroot_bias vdd vss vtrim3 vtrim2 vtrim1 vtrim0 clk\n.ends\n")
        if fails(datasheet.pin_table, PINS.replace("VTRIM[1:0]", "TRIM"), top, deck, board):
            misses.append("a pin table without VTRIM was accepted")
        if fails(datasheet.pin_table, PINS, top, write(deck, "* startup\n.param vdd=3.3\n"), board):
            misses.append("a bench without its vtrim parameter was accepted")
    return misses


def test_generator_fails():
    """The script itself stops with one line naming the file, and writes no datasheet."""
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        run = scratch / "jointroot_bias"
        out = scratch / "doc"
        out.mkdir()
        write(run / "report.json", json.dumps({"name": "jointroot_bias", "verdict": "OPEN", "inputs": {}}))
        cases = (("no table.md", run / "spec/table.md", None),
                 ("a garbled table.md", run / "spec/table.md", "| Row | Limit |\n|---|---|\n| x | y |\n"))
        for name, path, text in cases:
            if text is not None:
                write(path, text)
            done = subprocess.run([sys.executable, str(ROOT / "scripts/datasheet.py"), "--signoff", str(run), "--out",
                                   str(out), "--stand-in", str(run / "report.json"), "--runs", str(scratch / "runs")],
                                  capture_output=True, text=True)
            lines = done.stderr.strip().splitlines()
            if done.returncode == 0:
                misses.append(f"{name}: the generator exited 0")
            elif len(lines) != 1 or "table.md" not in lines[0]:
                misses.append(f"{name}: message {done.stderr.strip()!r} is not one line naming table.md")
            if (out / "datasheet.md").exists() or (scratch / "runs").exists():
                misses.append(f"{name}: a datasheet or a run was written")
    return misses


TESTS = (test_tc_points, test_tc_garbled, test_comparator_sigma, test_line_and_trim, test_yield_summary,
         test_codes_at_temperature, test_conditions_and_limits, test_signoff_rows, test_views, test_small_parsers,
         test_readme_parts, test_noise_and_psrr, test_supply_rejection, test_block_run, test_layout_section,
         test_trim_record, test_trim_figures, test_pin_table, test_new_sections, test_rounding, test_power_section,
         test_sources, test_own_runs_reused,
         test_generator_fails)


def main():
    failed = 0
    for test in TESTS:
        try:
            misses = test()
        except Exception as error:  # a crash is a miss, not a pass
            misses = [f"{type(error).__name__}: {error}"]
        print(f"{'ok  ' if not misses else 'MISS'} {test.__name__}" + "".join(f"\n     {miss}" for miss in misses))
        failed += bool(misses)
    print(f"datasheet: {len(TESTS) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
