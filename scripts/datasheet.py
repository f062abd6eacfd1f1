#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last sign-off run, the drawn blocks' own runs, the model records
and three runs of its own (the start-up and the wake-up at tt and the Vint loop at the three corners)."""
import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
YIELD_COLUMNS = ["corner", "draw", "r_scale", "vr_scale", "core_offset_mv", "cmp_offset_mv", "iout_raw_ua", "code",
                 "iout_ua", "pass"]
CODES_COLUMNS = ["corner", "temp_c", "code", "iout_ua"]
TRIM_COLUMNS = ["corner", "draw", "slope_ppm", "vtrim_table", "vtrim", "clamped", "code", "code_trimmed", "iout_ua",
                "iout_trimmed_ua", "drift_ppm", "drift_trimmed_ppm", "vtrim_best", "drift_best_ppm"]
TRIM_FIGURES = {"before": "tc.drift_ppm", "after": "tc.drift_trimmed_ppm", "iout": "tc.iout_trimmed_ua"}
TRIM_STEPS = [
    ("1", "27 C", "Power up with VTRIM = 8. The sequencer calibrates, and CODE is read."),
    ("2", "27 C", "Raise OVR with OVR_CODE equal to CODE, and measure Iout."),
    ("3", "125 C", "Measure Iout again with the same override."),
    ("4", "", "Take the slope (I(125 C) / I(27 C) - 1) / 98 K in ppm/K, and look up its VTRIM code in the tester's "
              "table (record *trim table*), in the band of CODE from step 1, which tracks the process and "
              "resistor corner. A slope that is too high goes to a code above 8."),
    ("5", "", "Move the code towards 8 until the search code expected after the trim lies from 1 to 30, so "
              "that the calibration still reaches 10 uA, and program VTRIM."),
    ("6", "27 C", "Pulse POR_N. The part calibrates again with the new VTRIM, as at every later power-up."),
]
NOISE_LEAVES_OUT = [
    "the sequencer, its clock and the switching of the comparator and the level shifters, since ngspice has no "
    "periodic noise analysis and the chain is held static",
    "the comparator's own noise, since it is powered down after calibration",
    "noise on VDD, VDDD, VREFCAL and the trim pins, which are ideal sources",
    "the code found by calibration, since the DAC code is held at 16 at every corner (the calibrated code is lower "
    "at fast, where Iout at code 16 is above 10 uA)",
    "mismatch, and the wiring of vref, vint_reg, the divider and the level shifters, which are not drawn",
]
MODEL_FIGURES = ("cmp_offset_mv", "code", "iout_ua", "iout_raw_ua", "iout_model_ua", "iout_raw_model_ua", "model_code",
                 "code_diff", "error_pct")
MODEL_REQUIRED = ("code", "iout_ua", "iout_model_ua", "model_code", "error_pct")
BENCH_VIEWS = {"logic": "Icarus", "flow": "OpenROAD flow"}
DRAWN = {"sqrt_core": "Square-root core", "i1_gen": "I1 generator", "i2_gen": "I2 generator", "comparator": "Comparator",
         "out_dac": "Trim DAC"}
FIXED_VIEWS = {"schematic": "transistors, with every block of the bench from its schematic",
               "Icarus": "the sequencer's SystemVerilog in Icarus",
               "OpenROAD flow": "the sequencer through the kit's OpenROAD flow",
               "not run": "no run of the bench was found in the sign-off folder"}
POWER_ROWS = ("power_down_current_typical", "power_down_current", "wake_time", "wake_code_kept", "en_start_iout")
PSRR_SUPPLIES = (3.0, 3.3, 3.6)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PLOT_SIZE = (8, 5)
PLOT_DPI = 100


class InputError(Exception):
    pass


# reading

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path} ({getattr(error, 'strerror', None) or error})") from None


def number(text, path, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{path}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {what} is {text!r}, not a finite number")
    return value


def whole(text, path, what):
    value = number(text, path, what)
    if value != int(value):
        raise InputError(f"{path}: {what} is {text!r}, not a whole number")
    return int(value)


def spice_number(text, path, what):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise InputError(f"{path}: {what} is {text!r}, not a SPICE number")
    return number(match[1], path, what) * SUFFIXES.get(match[2], 1.0)


def figure_values(text, path, name):
    """Every `name = number` line of a log, in order, without meas lines that carry more after the number."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    return [number(value, path, name) for value in found]


def figure(text, path, name):
    values = figure_values(text, path, name)
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines of {name} = NUMBER, expected one")
    return values[0]


def log_figures(text, path):
    """Every `name = number` line, by name, in the order printed; a name printed twice is garbled."""
    found = {}
    for name, value in re.findall(r"(?m)^([a-z_][a-z0-9_]*) = (\S+)\s*$", text):
        if name in found:
            raise InputError(f"{path}: {name} printed twice")
        found[name] = number(value, path, name)
    return found


def markdown_table(text, path, columns):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise InputError(f"{path}: no table")
    cells = [[cell.strip() for cell in (line[1:-1] if line.endswith("|") else line[1:]).split("|")] for line in lines]
    if cells[0] != columns:
        raise InputError(f"{path}: table header {cells[0]}, expected {columns}")
    if not all(re.fullmatch(r":?-+:?", cell) for cell in cells[1]):
        raise InputError(f"{path}: second table line is not a rule")
    rows = []
    for index, row in enumerate(cells[2:], 3):
        if len(row) != len(columns):
            raise InputError(f"{path}: table line {index} has {len(row)} cells, expected {len(columns)}")
        rows.append(dict(zip(columns, row)))
    return rows


def comment_lines(text):
    """The '#' lines at the head of a record, without their marks, and the lines after them."""
    lines = text.splitlines()
    count = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
    return [line.lstrip("#").strip() for line in lines[:count]], lines[count:]


def csv_rows(text, path, columns):
    """Rows of a CSV whose first lines may be '#' comments; returns the comments and the rows."""
    comments, lines = comment_lines(text)
    reader = csv.reader(io.StringIO("\n".join(lines)))
    header = next(reader, None)
    if header != columns:
        raise InputError(f"{path}: header {header}, expected {columns}")
    rows = []
    for index, row in enumerate(reader, len(comments) + 2):
        if not row:
            continue
        if len(row) != len(columns):
            raise InputError(f"{path}: line {index} has {len(row)} fields, expected {len(columns)}")
        rows.append(dict(zip(columns, row)))
    if not rows:
        raise InputError(f"{path}: no rows")
    return comments, rows


# sign-off run

def tc_run(folder):
    """The code frozen from 27 C, the points (temperature in C, Iout in uA) and the drift of one corner's tc run."""
    folder = Path(folder)
    log = folder / "command.log"
    text = read_text(log)
    code = whole(str(figure(text, log, "code")), log, "code")
    points = []
    runs = sorted(path for path in folder.glob("t*") if re.fullmatch(r"t-?\d+", path.name)) if folder.is_dir() else []
    for run in runs:
        path = run / "run.log"
        found = re.findall(r"(?m)^point = (\S+) (\S+)(?: \S+)?\s*$", read_text(path))
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} lines of point = TEMP IOUT [TDONE], expected one")
        temp = number(found[0][0], path, "point temperature")
        if temp != float(run.name[1:]):
            raise InputError(f"{path}: point at {temp:g} C in the folder of {run.name[1:]} C")
        iout = number(found[0][1], path, "point current")
        if iout <= 0:
            raise InputError(f"{path}: point current {iout:g} A is not positive")
        points.append((temp, iout * 1e6))
    if len(points) < 2:
        raise InputError(f"{folder}: {len(points)} temperature runs (t*/run.log), expected at least two")
    return code, sorted(points), figure(text, log, "drift_ppm")


def line_run(path):
    """Iout in uA by supply in V, and the line regulation in %, of one corner's line run."""
    text = read_text(path)
    found = re.findall(r"(?m)^iout_(\d)v(\d)_ua = (\S+)\s*$", text)
    points = {}
    for volts, tenths, value in found:
        supply = int(volts) + int(tenths) / 10
        if supply in points:
            raise InputError(f"{path}: iout at {supply:g} V printed twice")
        points[supply] = number(value, path, f"iout_{volts}v{tenths}_ua")
    if len(points) < 2:
        raise InputError(f"{path}: {len(points)} lines of iout_XvY_ua, expected at least two")
    return dict(sorted(points.items())), figure(text, path, "line_pct")


def line_windows(path):
    """Each level that the line deck averages: its supply, whether VDD rose or fell to it, and the averaging window
    in us after the end of that step, from the deck's supply source and meas lines."""
    text = read_text(path)
    source = re.search(r"(?m)^vsup\s+\S+\s+\S+\s+pwl\(([^)]*)\)\s*$", text)
    if not source:
        raise InputError(f"{path}: no vsup pwl line")
    fields = source[1].split()
    if len(fields) < 4 or len(fields) % 2:
        raise InputError(f"{path}: the vsup pwl has {len(fields)} fields, not pairs of time and level")
    times = [spice_number(field, path, "pwl time") for field in fields[0::2]]
    levels = [None if re.fullmatch(r"\{\w+\}", field) else spice_number(field, path, "pwl level")
              for field in fields[1::2]]

    windows = []
    for name, start, stop in re.findall(r"(?m)^meas\s+tran\s+(\w+)\s+avg\s+i\(vsense\)\s+from=(\S+)\s+to=(\S+)\s*$",
                                        text):
        start, stop = spice_number(start, path, f"{name} from"), spice_number(stop, path, f"{name} to")
        flat = [index for index in range(1, len(times) - 1)
                if times[index] <= start < stop <= times[index + 1] and levels[index] is not None
                and levels[index] == levels[index + 1] and levels[index - 1] != levels[index]]
        if not flat:
            raise InputError(f"{path}: {name} averages from {start:g} to {stop:g} s, not on one level after a step")
        index = flat[0]
        before = levels[index - 1]
        windows.append({"level": levels[index], "way": None if before is None else "rises" if before < levels[index]
                        else "falls", "from_us": round((start - times[index]) * 1e6, 6),
                        "to_us": round((stop - times[index]) * 1e6, 6)})
    if len(windows) < 2:
        raise InputError(f"{path}: {len(windows)} meas lines averaging i(vsense), expected at least two")
    return windows


def line_reading(windows):
    """When the line deck reads its levels, in words, with the levels of one window after their step together."""
    groups = {}
    for window in windows:
        groups.setdefault((window["from_us"], window["to_us"]), []).append(window)
    parts = []
    for (start, stop), group in groups.items():
        ways = {window["way"] for window in group}
        way = ways.pop() if len(ways) == 1 and None not in ways else "steps"
        parts.append(f"{start:g} to {stop:g} us after {'it' if parts else 'VDD'} {way} to "
                     + " and to ".join(f"{window['level']:.1f}" for window in group) + " V")
    return ", ".join(parts[:-1]) + (", and " if len(parts) > 1 else "") + parts[-1]


def line_conditions(windows):
    """What the line regulation row's conditions add to its corners."""
    return (f"each level averaged {min(window['from_us'] for window in windows):g} to "
            f"{max(window['to_us'] for window in windows):g} us after a step of VDD, before Iout has settled, so the "
            "figure lies above the static change")


def line_peak(lines, windows):
    """A sentence on the corners whose highest reading is the level read soonest after its step, or none."""
    soonest = min(windows, key=lambda window: window["to_us"])["level"]
    corners = [corner for corner, (points, _) in lines.items()
               if max(points, key=points.get) == soonest and len(points) > 2]
    if not corners:
        return ""
    where = "" if len(corners) == len(lines) else " at " + " and ".join(corners)
    return (f"The peak at {soonest:.1f} V{where} is that settling and not a bend of the static curve, whose local slope "
            "is the rejection at 0.1 Hz. ")


def comparator_offsets(spec, corner):
    """The offsets in mV of one corner's mismatch samples, in sample order."""
    folder = Path(spec) / "comparator"
    samples = {}
    for run in folder.glob(f"{corner}_sample_*") if folder.is_dir() else []:
        match = re.fullmatch(rf"{corner}_sample_(\d+)", run.name)
        if match:
            samples[int(match[1])] = figure(read_text(run / "run.log"), run / "run.log", "offset_mv")
    if len(samples) < 2:
        raise InputError(f"{folder}: {len(samples)} runs {corner}_sample_N, expected at least two")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise InputError(f"{folder}: the samples of {corner} are not numbered 1 to {len(samples)}")
    return [samples[index] for index in sorted(samples)]


def sigma(values):
    return statistics.stdev(values)


def trim_run(path):
    """The DAC's steps and end points against inom in %, which must add up, so that a lost line shows."""
    text = read_text(path)
    steps = figure_values(text, path, "step_pct")
    if not steps:
        raise InputError(f"{path}: no step_pct lines")
    low, high = figure(text, path, "span_low_pct"), figure(text, path, "span_high_pct")
    inom = figure(text, path, "inom_ua")
    if abs(low + sum(steps) - high) > 0.01:
        raise InputError(f"{path}: span_low_pct {low:g} and {len(steps)} steps reach {low + sum(steps):.4f}, "
                         f"not span_high_pct {high:g}")
    return {"steps": steps, "low": low, "high": high, "inom": inom}


def model_run(path):
    figures = log_figures(read_text(path), path)
    missing = [name for name in MODEL_REQUIRED if name not in figures]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return figures


def curve_points(text, path, name):
    """The lines `name = FREQUENCY VALUE` of a log, with the frequency rising."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    points = []
    for index, fields in enumerate(found, 1):
        parts = fields.split()
        if len(parts) != 2:
            raise InputError(f"{path}: {name} line {index} is {fields!r}, not FREQUENCY VALUE")
        points.append((number(parts[0], path, f"{name} frequency"), number(parts[1], path, f"{name} value")))
    if len(points) < 2:
        raise InputError(f"{path}: {len(points)} lines of {name} = FREQUENCY VALUE, expected at least two")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])) or points[0][0] <= 0:
        raise InputError(f"{path}: the frequencies of {name} are not positive and rising")
    return points


CURVE_FIGURES = {"noise": ("noise_density_1khz_pa", "noise_int_na", "noise_int_ppm", "iout_ua"),
                 "psrr": ("psrr_dc_db", "psrr_1khz_db", "psrr_100khz_db", "iout_ua")}


def curve_run(path, bench):
    """Noise density in pA/rtHz or rejection in dB against frequency, and the figures, of a noise or psrr run."""
    text = read_text(path)
    points = curve_points(text, path, f"{bench}_point")
    figures = {name: figure(text, path, name) for name in CURVE_FIGURES[bench]}
    if bench == "noise" and (figures["noise_int_na"] <= 0 or any(density <= 0 for _, density in points)):
        raise InputError(f"{path}: a noise density or integrated noise that is not positive")
    return {"points": points, **figures}


def supply_runs(spec):
    """The psrr runs at each supply of the range, by corner and by supply in V."""
    spec = Path(spec)
    return {corner: {vdd: curve_run(spec / "psrr" / f"{corner}_vdd_{vdd:.1f}" / "run.log", "psrr") for vdd in PSRR_SUPPLIES}
            for corner in CORNERS}


def slope_pct(db):
    """The local slope of Iout against VDD, in % of Iout per volt, that a rejection in dB stands for."""
    return 100 * 10 ** (-db / 20)


def trim_figures(rows_config, path_values):
    """The tc bench's drift before and after the trim and Iout after it, by corner and by mismatch sample."""
    _, values = csv_rows(read_text(path_values), path_values, VALUES_COLUMNS)
    found = {key: {} for key in TRIM_FIGURES}
    for key, name in TRIM_FIGURES.items():
        rows = {row for row, config in rows_config.items() if config.get("figure") == name}
        if not rows:
            raise InputError(f"no row of the sign-off configuration judges {name}")
        for line in values:
            if line["row"] not in rows:
                continue
            part = where_parts(line["where"])
            if part is None or part["at"] or part["sigma"]:
                continue
            value = number(line["value"], path_values, line["row"])
            place = (part["corner"], part["sample"])
            if place in found[key] and found[key][place] != value:
                raise InputError(f"{path_values}: {name} at {line['where']} given as {found[key][place]:g} and {value:g}")
            found[key][place] = value
    result = {"corners": {}, "samples": {}}
    for corner in CORNERS:
        missing = [TRIM_FIGURES[key] for key in TRIM_FIGURES if (corner, None) not in found[key]]
        if missing:
            raise InputError(f"{path_values}: no {', '.join(missing)} at {corner}")
        result["corners"][corner] = {key: found[key][(corner, None)] for key in TRIM_FIGURES}
        samples = sorted(sample for place_corner, sample in found["before"] if place_corner == corner and sample)
        if not samples:
            continue
        pairs = [(found["before"][(corner, sample)], found["after"].get((corner, sample))) for sample in samples]
        if any(after is None for _, after in pairs):
            raise InputError(f"{path_values}: mismatch samples at {corner} with {TRIM_FIGURES['before']} and without "
                             f"{TRIM_FIGURES['after']}")
        result["samples"][corner] = pairs
    return result


def trim_record(rows, path="model_trim.csv"):
    """Per corner: the drift before and after the trim over the model's draws, and the draws that the clamp moved."""
    summary = {}
    for row in rows:
        corner = row["corner"]
        if corner not in CORNERS:
            raise InputError(f"{path}: corner {corner!r} is not one of {', '.join(CORNERS)}")
        draw = whole(row["draw"], path, "draw")
        table_code, code = whole(row["vtrim_table"], path, "vtrim_table"), whole(row["vtrim"], path, "vtrim")
        for name, value, high in (("vtrim_table", table_code, 15), ("vtrim", code, 15),
                                  ("code", whole(row["code"], path, "code"), 31),
                                  ("code_trimmed", whole(row["code_trimmed"], path, "code_trimmed"), 31),
                                  ("vtrim_best", whole(row["vtrim_best"], path, "vtrim_best"), 15)):
            if not 0 <= value <= high:
                raise InputError(f"{path}: draw {draw} at {corner} has {name} {value}, outside 0 to {high}")
        clamped = row["clamped"].strip()
        if clamped not in ("0", "1"):
            raise InputError(f"{path}: clamped is {clamped!r}, not 0 or 1")
        if (clamped == "1") != (code != table_code):
            raise InputError(f"{path}: draw {draw} at {corner} has clamped {clamped} with table code {table_code} "
                             f"and code {code}")
        number(row["slope_ppm"], path, "slope_ppm")
        for name in ("iout_ua", "iout_trimmed_ua"):
            if number(row[name], path, name) <= 0:
                raise InputError(f"{path}: draw {draw} at {corner} has {name} {row[name]}, not positive")
        entry = summary.setdefault(corner, {"draws": set(), "before": [], "after": [], "gain": [], "clamped": 0})
        if draw in entry["draws"]:
            raise InputError(f"{path}: draw {draw} at {corner} given twice")
        entry["draws"].add(draw)
        for key, name in (("before", "drift_ppm"), ("after", "drift_trimmed_ppm")):
            value = number(row[name], path, name)
            if value < 0:
                raise InputError(f"{path}: draw {draw} at {corner} has {name} {value:g}, and a box-method drift is "
                                 "never negative")
            entry[key].append(value)
        best = number(row["drift_best_ppm"], path, "drift_best_ppm")
        if not 0 <= best <= entry["after"][-1] + 1e-3:
            raise InputError(f"{path}: draw {draw} at {corner} has a best drift {best:g} ppm/K above its drift after the "
                             "trim, or negative")
        entry["gain"].append(entry["after"][-1] - best)
        entry["clamped"] += clamped == "1"
    missing = [corner for corner in CORNERS if corner not in summary]
    if missing:
        raise InputError(f"{path}: no draws at {', '.join(missing)}")
    for entry in summary.values():
        entry["draws"] = len(entry["draws"])
        for key in ("before", "after", "gain"):
            values = sorted(entry[key])
            entry[f"{key}_median"] = statistics.median(values)
            entry[f"{key}_p99"] = values[min(len(values) - 1, math.ceil(0.99 * len(values)) - 1)]
            entry[f"{key}_max"] = values[-1]
    return summary


def pin_table(pins, top_netlist, bench_deck, board_deck):
    """The README's pin table with VTRIM and EN written from the top netlist, the benches and the board."""
    ports = re.search(r"(?im)^\.subckt\s+jointroot_bias\s+(.*)$", read_text(top_netlist))
    if not ports:
        raise InputError(f"{top_netlist}: no .subckt jointroot_bias")
    bits = sorted((int(bit) for bit in re.findall(r"\bvtrim(\d+)\b", ports[1])), reverse=True)
    if not bits or bits != list(range(len(bits) - 1, -1, -1)):
        raise InputError(f"{top_netlist}: trim pins {bits} are not vtrim{len(bits) - 1} to vtrim0")
    nominal = re.search(r"(?m)^\.param\s.*\bvtrim=(\d+)\b", read_text(bench_deck))
    if not nominal:
        raise InputError(f"{bench_deck}: no .param vtrim")
    taps = 2 ** len(bits)
    lines = [line for line in pins.split("\n") if not re.match(r"\|\s*EN\s*\|", line)]
    found = [index for index, line in enumerate(lines) if re.match(r"\|\s*VTRIM(\[\d+:0\])?\s*\|", line)]
    if len(found) != 1:
        raise InputError(f"the README's pin table has {len(found)} VTRIM rows, expected one")
    lines[found[0]] = (f"| VTRIM[{len(bits) - 1}:0] | static input | VDD | Vint tap, one of {taps}, code {nominal[1]} "
                       f"nominal, code 0 lowest Vint and code {taps - 1} highest |")
    if re.search(r"\ben\b", ports[1], re.I):
        if not re.search(r"(?m)^ven\s.*\{vddd", read_text(board_deck)):
            raise InputError(f"{board_deck}: the top netlist has EN and the board drives no ven from VDDD")
        reset = [index for index, line in enumerate(lines) if re.match(r"\|\s*POR_N\s*\|", line)]
        if len(reset) != 1:
            raise InputError(f"the README's pin table has {len(reset)} POR_N rows, expected one")
        lines.insert(reset[0] + 1, "| EN | input | VDDD | enable, active high, low powers the IP down with the calibration "
                                   "kept |")
    return "\n".join(lines)


def bench_view(spec, bench):
    """The view that a bench's runs simulated, from the netlists that signoff wrote beside them."""
    if bench in BENCH_VIEWS:
        return BENCH_VIEWS[bench]
    netlists = sorted((Path(spec) / bench).glob("*/cells.spice"))
    if not netlists:
        return "not run"
    views = set()
    for path in netlists:
        lines = read_text(path).splitlines()
        extracted = []
        for cell in DRAWN:
            found = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)]
            if len(found) > 1:
                raise InputError(f"{path}: {cell} defined {len(found)} times")
            if found and any("extracted" in line.lower() for line in lines[max(0, found[0] - 3):found[0]]):
                extracted.append(cell)
        views.add(extracted_view(extracted))
    if len(views) > 1:
        raise InputError(f"{Path(spec) / bench}: the runs of {bench} hold the drawn blocks in more than one view")
    view = views.pop()
    return f"model against {view}" if bench == "model" else view


def extracted_view(cells):
    names = ["core" if cell == "sqrt_core" else cell for cell in cells]
    if not names:
        return "schematic"
    if len(names) == len(DRAWN):
        return "extracted blocks"
    return "extracted " + (f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else names[0])


def view_note(view):
    if view in FIXED_VIEWS:
        return FIXED_VIEWS[view]
    if view.startswith("model against "):
        return "the real-number model against the " + view_note(view.removeprefix("model against "))
    if not view.startswith("extracted "):
        return view
    listed = "every drawn block" if view == "extracted blocks" else view.removeprefix("extracted ")
    listed = re.sub(r"^core\b", "the square-root core", listed)
    layouts = "their extracted layouts" if " and " in listed else "its extracted layout"
    return f"transistors, with {listed} from {layouts} and every other block from its schematic"


def where_parts(where):
    match = re.fullmatch(r"(\w+)(?:,?\s+(.*))?", where.strip())
    if not match:
        return None
    rest = match[2] or ""
    sample = re.search(r"\bsample (\d+)\b", rest)
    spread = re.search(r"\bsigma of (\d+) samples\b", rest)
    return {"corner": match[1], "sample": int(sample[1]) if sample else None, "at": re.findall(r"(\w+)=(\S+)", rest),
            "sigma": int(spread[1]) if spread else None}


def natural(text):
    return (0, float(text), "") if re.fullmatch(r"-?\d+(\.\d*)?", text) else (1, 0.0, text)


def conditions(wheres):
    """A row's conditions from the places of its values: corners in order, then what else varied."""
    parts = [where_parts(where) for where in wheres]
    if any(part is None for part in parts):
        raise ValueError(f"unreadable place among {wheres}")
    corners = list(dict.fromkeys(part["corner"] for part in parts))
    at = {}
    for part in parts:
        for key, value in part["at"]:
            at.setdefault(key, {})[value] = True
    extra = [f"{key} {' and '.join(sorted(values, key=natural))}" for key, values in at.items()]
    counts = Counter(part["corner"] for part in parts if part["sample"] is not None)
    if counts:
        most = max(counts.values())
        extra.append(f"{most} mismatch samples" + (" each" if len(counts) > 1 else ""))
    spreads = {part["sigma"] for part in parts if part["sigma"]}
    if spreads:
        counts = " or ".join(str(count) for count in sorted(spreads))
        extra.append(f"sigma of {counts} samples" + (" each" if len(corners) > 1 else ""))
    return ", ".join(corners + extra)


def typical(entries):
    """The value at the plain tt corner, if the row has exactly one."""
    plain = [value for where, value in entries
             if (part := where_parts(where)) and part["corner"] == "tt" and part["sample"] is None and not part["at"]]
    return plain[0] if len(plain) == 1 else None


def limit_bounds(text, path):
    """The least and greatest value that a limit such as 'at least 9.7, at most 10.3' allows, None where open."""
    found = [re.search(rf"at {word} (\S+?)(?:,|$)", text) for word in ("least", "most")]
    if not any(found):
        raise InputError(f"{path}: limit {text!r} has neither 'at least' nor 'at most'")
    return tuple(None if match is None else number(match[1], path, "limit") for match in found)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if high is None else f"at most {high:g}"


def result_text(status):
    match = re.fullmatch(r"(met|missed)(?: on the [a-z ]+?)?( \(stretch\))?", status)
    if match:
        return match[1] + (", stretch goal" if match[2] else "")
    return status or "no status"


def signoff_rows(spec, rows_config, path_table, path_values):
    """The electrical characteristics: one entry a row of table.md, with its values from values.csv."""
    table = markdown_table(read_text(path_table), path_table, TABLE_COLUMNS)
    _, values = csv_rows(read_text(path_values), path_values, VALUES_COLUMNS)
    by_about = {row["about"]: name for name, row in rows_config.items()}
    entries = {}
    for line in values:
        if line["row"] not in rows_config:
            raise InputError(f"{path_values}: row {line['row']!r} is not a row of the sign-off configuration")
        if where_parts(line["where"]) is None:
            raise InputError(f"{path_values}: place {line['where']!r} of {line['row']} is unreadable")
        entries.setdefault(line["row"], []).append((line["where"], number(line["value"], path_values, line["row"])))
    views = {}
    result = []
    for row in table:
        name = by_about.get(row["Row"])
        if not name:
            raise InputError(f"{path_table}: row {row['Row']!r} is not a row of the sign-off configuration")
        bench = rows_config[name]["bench"]
        views[bench] = views.get(bench) or bench_view(spec, bench)
        measured = row["Status"] != "not measured"
        found = entries.get(name, [])
        if measured and not found:
            raise InputError(f"{path_values}: no values of {name}, which {path_table} gives as {row['Status']}")
        least, greatest, worst = (number(row[key], path_table, f"{key.lower()} of {name}") if measured else None
                                  for key in ("Least", "Greatest", "Worst"))
        result.append({"name": name, "about": row["Row"], "conditions": conditions([where for where, _ in found]),
                       "least": least, "typical": typical(found), "greatest": greatest, "worst": worst,
                       "where": row["Where"], "bounds": limit_bounds(row["Limit"], path_table), "unit": row["Unit"],
                       "result": result_text(row["Status"]), "view": views[bench]})
    return result


def configuration(path):
    """Rows and corners of a sign-off configuration and the file that it includes."""
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    rows, corners = {}, {}
    sources = [(path, config)]
    if "include" in config:
        included = ROOT / config["include"]
        try:
            sources.append((included, tomllib.loads(read_text(included))))
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{included}: {error}") from None
    for source, data in sources:
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row or "." not in row["figure"]:
                raise InputError(f"{source}: a [[spec]] without name or bench.figure")
            rows[row["name"]] = {"about": row.get("about", row["name"]), "bench": row["figure"].split(".")[0],
                                 "figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                                 "unit": row.get("unit", "")}
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise InputError(f"{path}: no [[corner]] {', '.join(missing)}")
    return rows, corners


def block_run(folder, cell):
    """Area, wiring, verdict, checks and rows of a drawn block's own sign-off run, or None where there is none."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    run = signoff_report(folder / "report.json", cell)
    for key in ("area_um2", "wiring_fF"):
        value = run["figures"].get(f"{cell}.{key}")
        run[key] = None if value is None else number(str(value), folder / "report.json", f"{cell}.{key}")
    path = folder / "spec/table.md"
    table = markdown_table(read_text(path), path, TABLE_COLUMNS) if path.exists() else []
    run["rows"] = [{"about": row["Row"], "unit": row["Unit"], "where": row["Where"], "result": result_text(row["Status"]),
                    "bounds": limit_bounds(row["Limit"], path), "view": f"extracted {cell} alone",
                    **{key.lower(): number(row[key], path, key) if row[key] else None
                       for key in ("Least", "Greatest", "Worst")}} for row in table]
    return run


def signoff_report(path, cell="jointroot_bias"):
    try:
        report = json.loads(read_text(path))
        found = {"verdict": report["verdict"], "inputs": report.get("inputs", {}), "not_run": report.get("not_run", []),
                 "figures": report["figures"], "date": stamp_date(path),
                 "checks": {name: (check["status"], "; ".join(item["text"] for item in check.get("items", [])))
                            for name, check in report["checks"].items()}}
        name = report["name"]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise InputError(f"{path}: not a sign-off report ({error})") from None
    if name != cell:
        raise InputError(f"{path}: a report of {name}, not of {cell}")
    return found


def stamp_date(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


# records

def yield_summary(rows, limits, path="model_yield.csv"):
    """Per corner: draws, passes, yield and the ranges of calibrated Iout, raw Iout and code."""
    summary = {}
    for row in rows:
        corner = row["corner"]
        found = {"iout": number(row["iout_ua"], path, "iout_ua"), "raw": number(row["iout_raw_ua"], path, "iout_raw_ua"),
                 "code": whole(row["code"], path, "code")}
        iout = found["iout"]
        passed = row["pass"].strip()
        if passed not in ("0", "1"):
            raise InputError(f"{path}: pass is {passed!r}, not 0 or 1")
        if (passed == "1") != (limits[0] <= iout <= limits[1]):
            raise InputError(f"{path}: draw {row['draw']} at {corner} has pass {passed} with {iout:g} uA against "
                             f"{limits[0]:g} to {limits[1]:g} uA")
        entry = summary.setdefault(corner, {"draws": 0, "passes": 0, "iout": [], "raw": [], "code": []})
        entry["draws"] += 1
        entry["passes"] += passed == "1"
        for key, value in found.items():
            entry[key].append(value)
    for entry in summary.values():
        entry["yield_pct"] = 100 * entry["passes"] / entry["draws"]
        for key in ("iout", "raw", "code"):
            entry[f"{key}_min"], entry[f"{key}_max"] = min(entry[key]), max(entry[key])
    return summary


def codes_table(rows, path="model_codes.csv"):
    """Iout in uA by corner, temperature and code."""
    table = {}
    for row in rows:
        temp = number(row["temp_c"], path, "temp_c")
        code = whole(row["code"], path, "code")
        corner = table.setdefault(row["corner"], {}).setdefault(temp, {})
        if code in corner:
            raise InputError(f"{path}: {row['corner']} at {temp:g} C, code {code} given twice")
        corner[code] = number(row["iout_ua"], path, "iout_ua")
    return table


def at_temperature(curves, temp, path):
    """Iout by code at one temperature, interpolated where the record lacks it, and the temperatures used."""
    if temp in curves:
        return curves[temp], (temp,)
    below = [t for t in curves if t < temp]
    above = [t for t in curves if t > temp]
    if not below or not above:
        raise InputError(f"{path}: no temperatures on both sides of {temp:g} C")
    low, high = max(below), min(above)
    if set(curves[low]) != set(curves[high]):
        raise InputError(f"{path}: the codes at {low:g} and {high:g} C differ")
    share = (temp - low) / (high - low)
    return {code: curves[low][code] + share * (curves[high][code] - curves[low][code]) for code in curves[low]}, (low, high)


def pending_items(text, path):
    items = []
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.strip().split(None, 1)
        if len(parts) != 2:
            raise InputError(f"{path}: line {index} has a key and no reason")
        items.append((parts[0], parts[1].strip()))
    return items


# project files

def board(path):
    text = read_text(path)
    found = {}
    for key, pattern in (("vrefcal", r"(?m)^vref\s+\S+\s+0\s+(\S+)\s*$"), ("rcal", r"(?m)^rext\s+rcal\s+0\s+(\S+)\s*$"),
                         ("ccal", r"(?m)^cext\s+rcal\s+0\s+(\S+)\s*$"),
                         ("period", r"(?m)^vclk\s+\S+\s+0\s+pulse\((?:\S+\s+){6}(\S+)(?:\s+\S+)?\)\s*$")):
        match = re.search(pattern, text)
        if not match:
            raise InputError(f"{path}: no {key} line")
        found[key] = spice_number(match[1], path, key)
    return found


def sequencer(path):
    text = read_text(path)
    found = {}
    for key, pattern in (("bits", r"output\s+logic\s+\[(\d+):0\]\s+code\b"), ("mid_code", r"MID_CODE\s*=\s*\d+'d(\d+)"),
                         ("wait", r"wait_count\s*==\s*\d+'d(\d+)")):
        match = re.search(pattern, text)
        if not match:
            raise InputError(f"{path}: no {key}")
        found[key] = int(match[1]) + (1 if key in ("bits", "wait") else 0)
    slots = [int(value) for value in re.findall(r"slot\s*==\s*\d+'d(\d+)", text)]
    if not slots:
        raise InputError(f"{path}: no slot count")
    found["clocks_per_bit"] = max(slots) + 1
    return found


def readme_parts(path):
    text = read_text(path)
    intro = re.search(r"\A#[ \t]+([^\n]+)\n\n(.+?)\n\n", text, re.S)
    diagram = re.search(r"\n```\n(.+?)\n```\n", text, re.S)
    pins = re.search(r"(?m)^## Pins\n\n((?:\|.*\n)+)", text)
    if not intro or not diagram or not pins:
        raise InputError(f"{path}: no title and first paragraph, block diagram or pin table")
    return {"title": intro[1].strip(), "intro": " ".join(intro[2].split()), "diagram": diagram[1],
            "pins": pins[1].rstrip("\n")}


def checkout_of(folder):
    for parent in [Path(folder).resolve(), *Path(folder).resolve().parents]:
        if (parent / ".git").exists():
            return parent
    return None


def git(root, *arguments, binary=False):
    done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=not binary)
    if done.returncode:
        raise InputError(f"{root}: git {' '.join(arguments)} failed")
    return done.stdout


def own_commit():
    commit = git(ROOT, "rev-parse", "--short", "HEAD").strip()
    dirty = git(ROOT, "status", "--porcelain", "--untracked-files=no").strip()
    return commit + (" with uncommitted changes" if dirty else "")


def run_commit(checkout, inputs):
    """The checkout's commit and the inputs whose hash in the report differs from it, as a run may be older."""
    commit = git(checkout, "rev-parse", "--short", "HEAD").strip()
    tracked = set(git(checkout, "ls-files").split("\n"))
    return commit, [name for name, digest in sorted(inputs.items()) if name in tracked
                    and hashlib.sha256(git(checkout, "show", f"HEAD:{name}", binary=True)).hexdigest() != digest]


# own runs

def run_deck(name, deck, folder, corner, point, stand_ins):
    shutil.rmtree(folder, ignore_errors=True)
    command = [sys.executable, str(ROOT / "scripts/ngrun.py"), str(deck), "--process", point["process"],
               "--temp", str(point["temp"]), "--vdd", str(point["vdd"]), "--vddd", str(point["vddd"]),
               "--res", point["res"], *(item for path in stand_ins for item in ("--stand-in", str(path))), "--folder", str(folder),
               "--quiet"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise InputError(f"the {name} run at {corner} failed, see {folder}/run.log")
    (folder / "figures.txt").write_text(done.stdout)


def variant(deck, lines, target):
    """A copy of a bench deck with lines added before its .endc."""
    text = read_text(deck)
    if text.count("\n.endc") != 1:
        raise InputError(f"{deck}: expected one .endc")
    target.write_text(text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc"))
    return target


def wrdata_table(path, columns):
    """A wrdata file with vector names and one scale column."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != columns:
        raise InputError(f"{path}: header {lines[0].split() if lines else None}, expected {columns}")
    rows = []
    for index, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(columns):
            raise InputError(f"{path}: line {index} has {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, path, columns[position]) for position, field in enumerate(fields)])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def rise_time(time, signal, supply, path):
    """First time that a logic signal crosses half its supply, interpolated."""
    for index in range(1, len(time)):
        before = signal[index - 1] - supply[index - 1] / 2
        after = signal[index] - supply[index] / 2
        if before < 0 <= after:
            return time[index - 1] + (time[index] - time[index - 1]) * -before / (after - before)
    raise InputError(f"{path}: DONE never rises")


# the wrdata vectors and the printed figures of each of the generator's own runs, the longest first
OWN_RUNS = {"wake": (["v(en)", "v(done)", "i(vsense)", "v(vddd)"],
                     ("t_done_en_us", "iout_before_ua", "code_before", "t_wake_us", "iout_after_ua", "code_after")),
            "startup": (["v(vdd)", "v(rcal)", "i(vsense)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)",
                         "v(code0)", "v(vddd)"], ("iout_ua", "code", "t_done_us")),
            "vint_loop": (["loop_db", "loop_deg"], ("pm_real_deg", "pm_deg", "ugf_khz"))}


def own_runs(points, stand_ins, folder, reuse, jobs=4):
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / "commit.txt"
    runs = [(bench, corner) for bench in OWN_RUNS for corner in (CORNERS if bench == "vint_loop" else ("tt",))]
    if reuse and not stamp.exists():
        raise InputError(f"{stamp}: no earlier runs to reuse")
    if not reuse:
        commit = own_commit()
        stamp.unlink(missing_ok=True)
        decks = {bench: variant(ROOT / f"benches/{bench}.sp", ["set wr_singlescale", "set wr_vecnames",
                                                               f"wrdata {bench}.txt " + " ".join(vectors)],
                                folder / f"{bench}.sp") for bench, (vectors, _) in OWN_RUNS.items()}
        with ThreadPoolExecutor(jobs) as pool:
            list(pool.map(lambda run: run_deck(run[0], decks[run[0]], folder / f"{run[0]}-{run[1]}", run[1],
                                               points[run[1]], stand_ins), runs))
        stamp.write_text(commit + "\n")

    found = {"commit": read_text(stamp).strip(), "date": stamp_date(stamp), "folder": folder}
    for bench, corner in runs:
        run = folder / f"{bench}-{corner}"
        text = read_text(run / "figures.txt")
        columns = ["frequency" if bench == "vint_loop" else "time", *OWN_RUNS[bench][0]]
        found.setdefault(bench, {})[corner] = {"waves": dict(zip(columns, wrdata_table(run / f"{bench}.txt", columns))),
                                               **{name: figure(text, run / "figures.txt", name)
                                                  for name in OWN_RUNS[bench][1]}}
    start = found["startup"]["tt"]
    start["done_us"] = rise_time(start["waves"]["time"], start["waves"]["v(done)"], start["waves"]["v(vddd)"],
                                 folder / "startup-tt/startup.txt") * 1e6
    found["wake"]["tt"]["edges"] = [spice_number(value, folder / "wake.sp", name) * 1e6 for name, value in
                                    re.findall(r"\b(ten[123])=(\S+)", read_text(folder / "wake.sp"))]
    return found


# plots

def plot_setup():
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
    return pyplot


def save(pyplot, figure_, path, note=None):
    if note:
        figure_.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure_.tight_layout()
    figure_.savefig(path, dpi=PLOT_DPI)
    pyplot.close(figure_)


def plot_lines(pyplot, path, series, title, xlabel, ylabel, scale="plot", legend=None, note=None):
    """One axes of curves, each series an (x, y, style, color, label)."""
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for x, y, style, color, label in series:
        getattr(axes, scale)(x, y, style, color=color, label=label)
    axes.set(title=title, xlabel=xlabel, ylabel=ylabel)
    axes.grid(True, which="both", alpha=0.3)
    if legend and legend.pop("margin", None):
        axes.margins(y=0.2)
    axes.legend(**(legend or {}))
    save(pyplot, figure_, path, note)


def plot_histograms(pyplot, path, panels, title, xlabel, limits=(), counted="draws", bins=60):
    """One panel a corner, each with its layers of (values, color, label) over a common range."""
    figure_, rows = pyplot.subplots(len(panels), 1, figsize=PLOT_SIZE, sharex=True)
    every = [value for layers in panels.values() for layer in layers for value in layer[0]] + list(limits)
    margin = 0.05 * (max(every) - min(every))
    for axes, (corner, layers) in zip(rows, panels.items()):
        for values, color, label in layers:
            axes.hist(values, bins=bins, range=(min(every) - margin, max(every) + margin), color=color, alpha=0.8,
                      label=label)
        for limit in limits:
            axes.axvline(limit, color="0.3", linestyle="--", linewidth=1)
        axes.set(ylabel=f"{counted} at {corner}")
        axes.legend(loc="upper right")
    rows[0].set_title(title)
    rows[-1].set(xlabel=xlabel)
    save(pyplot, figure_, path)


def plot_code(pyplot, curves, trims, step_limits, iout_limits, path):
    figure_, (left, right) = pyplot.subplots(1, 2, figsize=PLOT_SIZE)
    for corner, (curve, temp, _) in curves.items():
        codes = sorted(curve)
        left.plot(codes, [curve[code] for code in codes], ".-", color=COLORS[corner], label=f"{corner}, {temp:g} C")
    left.axhspan(*iout_limits, color="0.85", label=f"{iout_limits[0]:g} to {iout_limits[1]:g} uA")
    left.set(title="Iout against trim code (model)", xlabel="code", ylabel="Iout (uA)")
    left.legend()
    for corner, trim in trims.items():
        right.plot([code + 0.5 for code in range(len(trim["steps"]))], trim["steps"], ".-", color=COLORS[corner], label=corner)
    for index, value in enumerate(value for value in step_limits if value is not None):
        right.axhline(value, color="0.4", linestyle="--", linewidth=1, label="limits" if index == 0 else None)
    right.set(title="DAC step, code to code + 1 (transistors)", xlabel="code", ylabel="step against inom (%)")
    right.legend(loc="center right")
    save(pyplot, figure_, path)


def plot_startup(pyplot, startup, vrefcal, path):
    waves = startup["waves"]
    time = [value * 1e6 for value in waves["time"]]
    figure_, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=PLOT_SIZE, sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2, 2]})
    top.plot(time, waves["v(vdd)"], color="0.3", label="VDD")
    top.plot(time, waves["v(rcal)"], color="tab:blue", label="V(RCAL)")
    top.axhline(vrefcal, color="tab:orange", linestyle="--", linewidth=1, label="VREFCAL")
    top.set(ylabel="voltage (V)", title="Start-up and calibration at tt")
    top.legend(loc="center right")
    middle.plot(time, [value * 1e6 for value in waves["i(vsense)"]], color="tab:green")
    middle.set(ylabel="Iout (uA)")
    code = [sum(16 >> bit for bit, name in enumerate(("v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"))
                if waves[name][index] > waves["v(vddd)"][index] / 2) for index in range(len(time))]
    bottom.step(time, code, where="post", color="tab:purple", label="CODE")
    bottom.set(ylabel="code", xlabel="time (us)", ylim=(-1, 33))
    done = bottom.twinx()
    done.plot(time, waves["v(done)"], color="tab:red", label="DONE")
    done.set(ylabel="DONE (V)")
    done.grid(False)
    bottom.legend(handles=bottom.get_lines() + done.get_lines(), loc="upper left")
    for axes in (top, middle, bottom):
        axes.axvline(startup["done_us"], color="0.5", linestyle=":", linewidth=1)
    save(pyplot, figure_, path)


def plot_wake(pyplot, wake, path):
    waves = wake["waves"]
    time = [value * 1e6 for value in waves["time"]]
    figure_, (top, bottom) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time, [value * 1e6 for value in waves["i(vsense)"]], color="tab:green")
    top.set(ylabel="Iout (uA)", title="Start-up from EN, power-down and wake-up at tt")
    # DONE is drawn 1.5 supplies up so that its edges stay apart from those of EN
    for index, (name, color) in enumerate((("EN", "tab:blue"), ("DONE", "tab:red"))):
        bottom.plot(time, [value + 1.5 * index * max(waves["v(vddd)"]) for value in waves[f"v({name.lower()})"]],
                    color=color, label=name)
    bottom.set(xlabel="time (us)", ylabel="logic levels", yticks=[])
    bottom.legend(loc="upper left")
    for axes in (top, bottom):
        for edge in wake["edges"]:
            axes.axvline(edge, color="0.5", linestyle=":", linewidth=1)
    save(pyplot, figure_, path)


def plot_loop(pyplot, loops, path):
    figure_, (gain, phase) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for corner, loop in loops.items():
        gain.semilogx(loop["waves"]["frequency"], loop["waves"]["loop_db"], color=COLORS[corner], label=corner)
        phase.semilogx(loop["waves"]["frequency"], loop["waves"]["loop_deg"], color=COLORS[corner],
                       label=f"{corner}, {rounded(loop['pm_real_deg'])} deg at {rounded(loop['ugf_khz'])} kHz")
        crossing = loop["ugf_khz"] * 1e3
        phase.plot([crossing], [loop["pm_real_deg"] - 180], "o", color=COLORS[corner])
        phase.annotate("", xy=(crossing, loop["pm_real_deg"] - 180), xytext=(crossing, -180),
                       arrowprops={"arrowstyle": "<->", "color": COLORS[corner], "linewidth": 0.8})
        gain.axvline(crossing, color=COLORS[corner], linestyle=":", linewidth=0.8)
    gain.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    gain.set(title="Vint loop gain and phase, real load", ylabel="gain (dB)")
    gain.legend(loc="upper right")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    phase.legend(loc="lower left", title="phase margin")
    save(pyplot, figure_, path)


def plot_curves(pyplot, bench, runs, note, path):
    """The noise density or the supply rejection against frequency at every corner."""
    if bench == "noise":
        labels = {corner: f"{corner}, {rounded(run['noise_int_na'])} nA rms from 0.1 Hz to 100 kHz "
                          f"({rounded(run['iout_ua'])} uA)" for corner, run in runs.items()}
        setting = ("Output current noise density, DAC code 16", "noise density (pA/rtHz)", "loglog", {})
    else:
        labels = {corner: f"{corner}, {rounded(run['psrr_dc_db'])} dB at 0.1 Hz, {rounded(run['psrr_1khz_db'])} dB "
                          "at 1 kHz" for corner, run in runs.items()}
        setting = ("Rejection of VDD ripple on Iout, DAC code 16",
                   "Iout per volt over the change of Iout per volt of ripple (dB)", "semilogx", {"loc": "lower left"})
    plot_lines(pyplot, path, [(*zip(*run["points"]), "-", COLORS[corner], labels[corner]) for corner, run in runs.items()],
               setting[0], "frequency (Hz)", setting[1], setting[2], setting[3], note)


def curve_plots(spec, source, pyplot, out):
    """The noise and supply rejection plots alone from a folder of sign-off runs, named by source and each view."""
    views = {}
    out.mkdir(parents=True, exist_ok=True)
    for bench, name in (("noise", "output_noise.png"), ("psrr", "supply_rejection.png")):
        views[bench] = bench_view(spec, bench)
        runs = {corner: curve_run(Path(spec) / bench / corner / "run.log", bench) for corner in CORNERS}
        plot_curves(pyplot, bench, runs, f"{views[bench]}, {bench} bench of {source}", out / name)
    return views


# datasheet text

def rounded(value, bounds=(), digits=3):
    """Three significant digits, or more where three would put the figure on or across a limit; int stays whole."""
    if value is None:
        return ""
    if isinstance(value, int) or value == 0:
        return f"{value:g}"
    for places in range(digits, 10):
        exponent = math.floor(math.log10(abs(float(f"{value:.{places - 1}e}"))))
        text = f"{value:.{places - 1}e}" if exponent < -3 else f"{value:.{max(0, places - 1 - exponent)}f}"
        if all(limit is None or limit == value or (float(text) - limit) * (value - limit) > 0 for limit in bounds):
            break
    return text


def volts(value):
    text = "" if value is None else f"{value:g}"
    return text if not text or "." in text or "e" in text else text + ".0"


def rounded_text(text):
    """Free text with every decimal figure of more than three significant digits rounded."""
    return re.sub(r"(?<![\w/.])\d+\.\d+(?![\w/.])", lambda match: rounded(float(match[0]))
                  if len(match[0].replace(".", "").lstrip("0")) > 3 else match[0], text)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def characteristics(rows):
    """The table of rows as signoff_rows and block_run give them, without the columns that no row fills."""
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Worst", "Limit", "Unit", "Result", "View"]
    cells = []
    for row in rows:
        shown = [rounded(row.get(key), row["bounds"]) for key in ("least", "typical", "greatest", "worst")]
        cells.append([row["about"], row.get("conditions", ""), *shown[:3],
                      f"{shown[3]} ({row['where']})" if shown[3] else "", limit_text(*row["bounds"]), row["unit"],
                      row["result"], row["view"]])
    keep = [index for index in range(len(header)) if any(line[index] for line in cells)]
    return table([header[index] for index in keep], [[line[index] for index in keep] for line in cells])


def noise_section(noise, psrr):
    out = ["## Noise and supply rejection", "",
           "The noise and psrr benches of the *sign-off run* hold the analog chain as it stands after calibration: "
           "VTRIM at 8, the DAC code at 16 on static pins, CAL low so that the half-step cell is on and the output flows "
           "into the bias distribution's diode load on IOUT, and the comparator powered down on RCAL and VREFCAL. The "
           "noise is the .noise analysis of ngspice on Iout, in which the kit's poly resistors (rhigh, rsil and rppd) "
           "and the sg13_hv MOS give their thermal and flicker noise.", ""]
    rows = [[corner, *(rounded(noise[corner][name]) for name in ("iout_ua", *CURVE_FIGURES["noise"][:3])),
             *(rounded(psrr[corner][name]) for name in CURVE_FIGURES["psrr"][:3])] for corner in CORNERS]
    out += [table(["Corner", "Iout (uA)", "Noise at 1 kHz (pA/rtHz)", "Noise, 0.1 Hz to 100 kHz (nA rms)",
                   "Noise against 10 uA (ppm)", "Rejection at 0.1 Hz (dB)", "At 1 kHz (dB)", "At 100 kHz (dB)"], rows), ""]
    out += ["The noise estimate leaves out:", ""] + [f"- {item}." for item in NOISE_LEAVES_OUT] + [""]
    return out


def supply_table(supplies, lines, windows):
    """The rejection at 0.1 Hz at each supply of the range beside the line regulation, by corner."""
    low, high = min(PSRR_SUPPLIES), max(PSRR_SUPPLIES)
    out = [f"The psrr bench runs again at VDD of {', '.join(f'{vdd:.1f}' for vdd in PSRR_SUPPLIES[:-1])} and "
           f"{high:.1f} V at each corner. Its rejection at 0.1 Hz is the local slope of the static curve of Iout against "
           "VDD at that supply, 100 x 10^(-dB/20) in % of Iout per volt, so that 40 dB is 1 %/V. The line bench reads "
           f"each of its levels within {max(window['to_us'] for window in windows):g} us of a supply step, before Iout "
           "has settled, so its figure is no secant of the static curve and lies above it.", ""]
    rows = []
    for corner in CORNERS:
        _, regulation = lines[corner]
        cells = [f"{rounded(db)} dB ({rounded(slope_pct(db))} %/V)"
                 for db in (supplies[corner][vdd]["psrr_dc_db"] for vdd in PSRR_SUPPLIES)]
        rows.append([corner, *cells, f"{rounded(regulation)} %"])
    out += [table(["Corner", *(f"Rejection at 0.1 Hz, {vdd:.1f} V" for vdd in PSRR_SUPPLIES),
                   f"Line regulation, {low:.1f} to {high:.1f} V"], rows), ""]
    return out


def trim_section(trim, record, tc_view):
    out = ["## Second-temperature trim", "",
           "A calibration at one temperature leaves the slope of Iout against temperature that mismatch and the "
           "spread of Vint give each part. The tester measures that slope once between 27 and 125 C and moves Vint "
           "by VTRIM, since a higher Vint lowers the slope. The part calibrates again afterwards, so Iout at 27 C "
           "stays at 10 uA.", "",
           table(["Step", "Temperature", "Action"], [list(step) for step in TRIM_STEPS]), "",
           f"The drift before and after the trim, and the calibrated Iout after it, are figures of the tc bench of the "
           f"*sign-off run* ({tc_view}).", ""]
    rows = [[corner, *(rounded(trim["corners"][corner][key]) for key in ("before", "after", "iout"))] for corner in CORNERS]
    out += [table(["Corner", "Drift before (ppm/C)", "Drift after (ppm/C)", "Iout after the trim (uA)"], rows), ""]
    if trim["samples"]:
        rows = [[corner, len(pairs), *(rounded(summary([pair[side] for pair in pairs])) for side in (0, 1)
                                       for summary in (statistics.mean, max))] for corner, pairs in trim["samples"].items()]
        out += ["With mismatch samples:", "",
                table(["Corner", "Samples", "Mean before (ppm/C)", "Greatest before", "Mean after (ppm/C)",
                       "Greatest after"], rows), ""]
    out += ["Over the model's draws (record *model trim*), the procedure above gives:", ""]
    rows = [[corner, record[corner]["draws"], *(rounded(record[corner][key]) for key in
                                                ("before_median", "before_p99", "after_median", "after_p99", "after_max")),
             record[corner]["clamped"], rounded(record[corner]["gain_p99"])] for corner in CORNERS]
    out += [table(["Corner", "Draws", "Median before (ppm/C)", "99th percentile before", "Median after (ppm/C)",
                   "99th percentile after", "Greatest after", "Clamped", "Best code's gain, 99th percentile (ppm/C)"],
                  rows), "",
            "The last column bounds what any table could gain: for each draw, the drift at the code of least box drift "
            "that the clamp allows, from the model's curves at every code, against the drift after the table's code.",
            ""]
    return out


def power_section(rows, rows_config, wait):
    """The power-down sequence and the rows on it, each row that the sign-off run lacks marked so."""
    out = ["## Power-down", "",
           "EN low powers the IP down for the chip's ship mode. The calibration is kept, so a wake-up needs no new "
           "search. EN is shifted up to VDD like the other controls.", "",
           table(["Event", "Analog blocks", "Sequencer"], [
               ["EN falls", "The gates of vref, vint_reg, i2_gen and the DAC are parked at their off rails, the start-up "
                            "nodes are clamped to VSS and the comparator is off. IOUT sources nothing.",
                "DONE falls and CODE is kept."],
               ["EN rises", "The parks are released, and then the start-up legs.",
                f"After {wait} settling clocks DONE rises with the kept code if a search completed with EN high. "
                "Otherwise the whole search runs."],
               ["POR_N low", "", "The code is cleared, and the whole search runs once POR_N and EN are high."]]), ""]
    present = {row["name"]: row for row in rows}
    missing = [name for name in POWER_ROWS if name in rows_config and name not in present]
    entries = [present.get(name) or {"about": rows_config[name]["about"], "unit": rows_config[name]["unit"], "view": "",
                                     "bounds": (rows_config[name]["min"], rows_config[name]["max"]),
                                     "result": "no figure in the sign-off run"}
               for name in POWER_ROWS if name in rows_config]
    if missing:
        out += [f"The *sign-off run* holds no figure for the rows {', '.join(missing)}, so only their limits are "
                "given.", ""]
    return out + [characteristics(entries), ""] if entries else out


def layout_section(blocks, folders, whole_view):
    out = ["## Layout", "",
           f"The blocks {', '.join(list(DRAWN)[:-1])} and {list(DRAWN)[-1]} are drawn by layout/NAME.py (`make "
           "layout`). Each drawn block has a sign-off run of its own (signoff/NAME.toml) that checks its DRC, LVS "
           "and extraction and measures the block alone on its extracted netlist. The whole-circuit rows of the "
           f"*sign-off run* simulate {view_note(whole_view)}, the DAC's, the comparator's and i2_gen's with their "
           "parallel fingers merged and i2_gen's floating rsil bodies joined to their stripes (build/merged/NAME.spice, "
           "scripts/merge_extracted.py; signoff/pending).", ""]
    for cell, title in DRAWN.items():
        run = blocks.get(cell)
        picture = (ROOT / f"doc/{cell}_layout.png").is_file()
        out += [f"### {title} ({cell})", "", f"![drawn {cell}]({cell}_layout.png)" if picture
                else f"No picture of {cell} was found (doc/{cell}_layout.png, written by `make layout`).", ""]
        if run is None:
            out += [f"No sign-off run of {cell} was found in {folders[cell]}, so its area, its checks and its own rows "
                    "are not given.", ""]
            continue
        failed = [f"{name} {status}" for name, (status, _) in run["checks"].items() if status not in ("pass", "n/a")]
        area = "The run gives no area." if run["area_um2"] is None else f"The cell covers {rounded(run['area_um2'])} um2."
        wiring = ("The run gives no wiring capacitance." if run["wiring_fF"] is None
                  else f"Extraction gives {rounded(run['wiring_fF'])} fF of wiring capacitance.")
        out += [f"From the *{cell} run*, which ended {run['verdict']}" + (f" ({', '.join(failed)})" if failed else "")
                + (f" with {', '.join(run['not_run'])} not run." if run["not_run"] else ".") + f" {area} {wiring}", ""]
        checks = [[name.upper(), status, rounded_text(text)] for name, (status, text) in run["checks"].items()
                  if name in ("drc", "lvs", "pex")]
        if checks:
            out += [table(["Check", "Status", "Result"], checks), ""]
        out += [characteristics(run["rows"]) if run["rows"] else f"The run gives no rows of {cell} alone.", ""]
    return out


def record_source(comments):
    """The generator, date and commit that a record's first header line gives, and the rest of its header."""
    match = re.match(r"generated by (`[^`]+`(?: \([^)]*\))?) on (\S+), commit (\w+)[,;]?\s*(.*)",
                     comments[0] if comments else "")
    if not match:
        return {"made": "no generator in its header", "date": "", "commit": "", "notes": " ".join(comments)}
    notes = " ".join(line.rstrip(".") + "." for line in [match[4], *comments[1:]] if line)
    return {"made": match[1], "date": match[2], "commit": match[3], "notes": notes}


def shown(path, base):
    path = Path(path).resolve()
    return str(path.relative_to(base)) if base and path.is_relative_to(base) else str(path)


def sources_section(data, options):
    """The runs and records that the datasheet uses, each under the short name by which the text names it."""
    report, checkout = data["report"], data["checkout"]
    changed = f" (its {', '.join(data['run_changed'])} differ from that commit)" if data["run_changed"] else ""
    rows = [["*sign-off run*", f"`signoff run signoff/jointroot_bias.toml`, ended {report['verdict']}",
             data["run_commit"] + changed, report["date"], checkout, shown(options.signoff, checkout)]]
    for cell in DRAWN:
        run = data["blocks"][cell]
        place = (Path(options.checkout) if options.checkout else checkout_of(data["block_folders"][cell])) if run else None
        commit = git(place, "rev-parse", "--short", "HEAD").strip() if place else ""
        rows.append([f"*{cell} run*", f"`signoff run signoff/{cell}.toml`, ended {run['verdict']}" if run else "not found",
                     commit, run["date"] if run else "", place or "", shown(data["block_folders"][cell], place)])
    notes = []
    for name, source in data["records"]:
        rows.append([f"*{Path(name).stem.replace('_', ' ')}*", source["made"], source["commit"], source["date"], "",
                     shown(Path(options.records) / name, ROOT)])
        notes += [f"- *{Path(name).stem.replace('_', ' ')}*: {source['notes']}"] if source["notes"] else []
    own = data["own"]
    rows.append(["*datasheet runs*", "`make datasheet` (scripts/datasheet.py): startup and wake at tt, vint_loop at "
                 + ", ".join(own["vint_loop"]), own["commit"], own["date"], ROOT, shown(own["folder"], ROOT)])
    out = ["## Runs and records", "",
           "Every measured figure of this datasheet comes from one of these runs and records, which the text names by "
           "the first column.", "",
           table(["Name", "Made by", "Commit", "Date", "Checkout", "Folder or file"], rows), ""]
    return out + (["The records' headers add:", "", *notes, ""] if notes else [])


def gather(options):
    spec = Path(options.signoff) / "spec"
    data = {"spec": spec}
    data["readme"] = readme_parts(ROOT / "README.md")
    data["pins"] = pin_table(data["readme"]["pins"], ROOT / "circuits/jointroot_bias.spice", ROOT / "benches/startup.sp",
                             ROOT / "benches/board.inc")
    data["rows_config"], data["corners"] = configuration(ROOT / "signoff/jointroot_bias.toml")
    for name in ("iout", "dac_step"):
        if name not in data["rows_config"]:
            raise InputError(f"{ROOT / 'signoff/jointroot_bias.toml'}: no row {name}")
    data["board"] = board(ROOT / "benches/board.inc")
    data["sequencer"] = sequencer(ROOT / "rtl/sar_sequencer.sv")
    match = re.search(r"CALIBRATION = f?\"\"\"\n\.control\nset temp = (\S+)\n", read_text(ROOT / "benches/tc.py"))
    if not match:
        raise InputError(f"{ROOT / 'benches/tc.py'}: no calibration temperature")
    data["calibration_temp"] = number(match[1], ROOT / "benches/tc.py", "calibration temperature")
    data["pending"] = pending_items(read_text(ROOT / "signoff/pending"), ROOT / "signoff/pending")

    data["rows"] = signoff_rows(spec, data["rows_config"], spec / "table.md", spec / "values.csv")
    data["report"] = signoff_report(Path(options.signoff) / "report.json")
    data["tc"] = {corner: tc_run(spec / "tc" / corner) for corner in CORNERS}
    data["line"] = {corner: line_run(spec / "line" / corner / "run.log") for corner in CORNERS}
    data["line_windows"] = line_windows(spec / "line" / CORNERS[0] / "run.sp")
    data["offsets"] = {corner: comparator_offsets(spec, corner) for corner in CORNERS}
    data["trim"] = {corner: trim_run(spec / "trim" / corner / "run.log") for corner in CORNERS}
    data["model"] = {corner: model_run(spec / "model" / corner / "command.log") for corner in CORNERS}
    for bench in ("noise", "psrr"):
        data[bench] = {corner: curve_run(spec / bench / corner / "run.log", bench) for corner in CORNERS}
    data["supplies"] = supply_runs(spec)
    data["trim_drift"] = trim_figures(data["rows_config"], spec / "values.csv")
    data["views"] = {bench: bench_view(spec, bench)
                     for bench in ("tc", "line", "comparator", "trim", "model", "noise", "psrr")}
    data["block_folders"] = block_folders(options)
    data["blocks"] = {cell: block_run(folder, cell) for cell, folder in data["block_folders"].items()}

    data["checkout"] = Path(options.checkout).resolve() if options.checkout else checkout_of(options.signoff)
    if data["checkout"] is None:
        raise InputError(f"{options.signoff} lies in no git checkout; give the checkout that made it with --checkout")
    data["run_commit"], data["run_changed"] = run_commit(data["checkout"], data["report"]["inputs"])

    records = Path(options.records)
    data["records"] = [(path.name, record_source(comment_lines(read_text(path))[0]))
                       for path in sorted(records.glob("*.csv"))]
    _, rows = csv_rows(read_text(records / "model_yield.csv"), records / "model_yield.csv", YIELD_COLUMNS)
    limits = (data["rows_config"]["iout"]["min"], data["rows_config"]["iout"]["max"])
    data["yield"] = yield_summary(rows, limits, records / "model_yield.csv")
    missing = [corner for corner in CORNERS if corner not in data["yield"]]
    if missing:
        raise InputError(f"{records / 'model_yield.csv'}: no draws at {', '.join(missing)}")
    _, rows = csv_rows(read_text(records / "model_trim.csv"), records / "model_trim.csv", TRIM_COLUMNS)
    data["trim_record"] = trim_record(rows, records / "model_trim.csv")
    _, rows = csv_rows(read_text(records / "model_codes.csv"), records / "model_codes.csv", CODES_COLUMNS)
    codes = codes_table(rows, records / "model_codes.csv")
    data["code_curves"], data["model_curves"] = {}, {}
    for corner in CORNERS:
        if corner not in codes:
            raise InputError(f"{records / 'model_codes.csv'}: no rows at {corner}")
        temp = float(data["corners"][corner]["temp"])
        curve, used = at_temperature(codes[corner], temp, records / "model_codes.csv")
        data["code_curves"][corner] = (curve, temp, used)
        frozen = data["tc"][corner][0]
        if any(frozen not in codes[corner][t] for t in codes[corner]):
            raise InputError(f"{records / 'model_codes.csv'}: no code {frozen} at {corner}")
        data["model_curves"][corner] = {t: codes[corner][t][frozen] for t in sorted(codes[corner])}
    return data


def block_folders(options):
    base = Path(options.drawn_signoff) if options.drawn_signoff else Path(options.signoff).parent
    return {cell: Path(options.core_signoff) if cell == "sqrt_core" and options.core_signoff else base / cell
            for cell in DRAWN}


def points_of(corners):
    return {name: {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
                   "vddd": corner.get("params", {}).get("vddd", 1.2), "res": corner.get("res", "typ")}
            for name, corner in corners.items() if name in CORNERS}


def write(data, options):
    corners, rows_config, report, views, own = (data[key] for key in ("corners", "rows_config", "report", "views", "own"))
    limits_iout = (rows_config["iout"]["min"], rows_config["iout"]["max"])

    out = ["<!-- generated by `make datasheet` (scripts/datasheet.py) from the runs and records listed under Runs and "
           "records; do not edit by hand -->", "", f"# {data['readme']['title']} datasheet", "", data["readme"]["intro"], ""]

    out += ["## Block diagram", "", "```", data["readme"]["diagram"], "```", ""]
    out += ["## Pins", "", data["pins"], ""]

    vdds = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]
    vddds = [corner["params"]["vddd"] for corner in corners.values() if "vddd" in corner.get("params", {})]
    typical_corner = corners["tt"]
    b = data["board"]
    out += ["## Operating conditions", "",
            "The limits below are those of the sign-off corners and of the board that every testbench places around "
            "the IP.", "",
            table(["Parameter", "Min", "Typ", "Max", "Unit"], [
                ["Analog supply VDD", volts(min(vdds)), volts(typical_corner["vdd"]), volts(max(vdds)), "V"],
                ["Logic supply VDDD", volts(min(vddds)), volts(typical_corner["params"]["vddd"]), volts(max(vddds)), "V"],
                ["Temperature", f"{min(temps):g}", f"{typical_corner['temp']:g}", f"{max(temps):g}", "C"],
                ["External resistor on RCAL", "", f"{b['rcal'] / 1e3:g}", "", "kOhm"],
                ["Capacitance on RCAL", "", f"{b['ccal'] * 1e12:g}", "", "pF"],
                ["VREFCAL", "", volts(b["vrefcal"]), "", "V"],
                ["CLK frequency", "", f"{1 / b['period'] / 1e6:g}", "", "MHz"]]), "",
            "The sign-off corners are:", "",
            table(["Corner", "Process", "VDD (V)", "VDDD (V)", "Temperature (C)", "Passives"],
                  [[name, corner["process"], volts(corner["vdd"]), volts(corner.get("params", {}).get("vddd")),
                    f"{corner['temp']:g}", corner.get("res", "typ")] for name, corner in corners.items()]), ""]

    s = data["sequencer"]
    out += ["## Calibration", "",
            f"The sequencer starts when POR_N is released and holds the {s['bits']}-bit code at {s['mid_code']} for "
            f"{s['wait']} clocks while the bias settles. It then decides one bit every {s['clocks_per_bit']} clocks, from the "
            f"most significant down. During the search the output current flows into RCAL and the comparator compares "
            f"V(RCAL) with VREFCAL, so the code found is the one that gives {volts(b['vrefcal'])} V across "
            f"{b['rcal'] / 1e3:g} kOhm. The code is then latched, DONE is raised, the comparator is powered down and the "
            "output moves to IOUT. With OVR high the sequencer takes OVR_CODE in place of a search and raises DONE "
            "after the settling wait.", ""]

    present = {row["name"] for row in data["rows"]}
    absent = [name for name in rows_config if name not in present and name not in POWER_ROWS]
    out += ["## Electrical characteristics", "",
            f"From the *sign-off run*, which ended {report['verdict']}"
            + ("." if report["verdict"] == "PASS" else ", so the design is not signed off.")
            + (f" Checks not run: {', '.join(report['not_run'])}." if report["not_run"] else "")
            + " Min and max are the least and greatest values over the conditions, and typ is the value at the tt "
            "corner where the row has one. Worst is the value that sign-off holds to the limit, with the place where it "
            "was taken. A stretch goal is printed but gates nothing. Every figure in this datasheet is rounded to three "
            "significant digits, or to whole units above 999. Where that would put a figure on its limit or across it, "
            "it keeps as many more digits as show on which side of the limit it lies. Codes and counts are whole "
            "numbers. The rows on EN are given under Power-down."
            + (f" The sign-off run holds no figure for the rows {', '.join(absent)}." if absent else ""), "",
            characteristics([dict(row, conditions=f"{row['conditions']}, {line_conditions(data['line_windows'])}")
                             if row["name"] == "line_regulation" else row
                             for row in data["rows"] if row["name"] not in POWER_ROWS]), ""]
    used = list(dict.fromkeys(row["view"] for row in data["rows"]))
    out += ["The View column names what was simulated:", ""]
    out += [f"- *{view}* means {view_note(view)}." for view in used] + [""]

    def seen(view):
        return view_note(view)[0].upper() + view_note(view)[1:]

    temps = [temp for temp, _ in data["tc"]["tt"][1]]
    used_text = "; ".join(f"{corner} at {temp:g} C" + (f", interpolated between the record's {used[0]:g} and {used[1]:g} C"
                                                        if len(used) == 2 else "")
                          for corner, (_, temp, used) in data["code_curves"].items())
    start, wake = own["startup"]["tt"], own["wake"]["tt"]
    edges = [f"{edge:g}" for edge in wake["edges"]]
    figures = [
        ("iout_temperature.png", "Output current against temperature",
         f"Iout at each corner's process and supply from {min(temps):g} to {max(temps):g} C, with the code calibrated at "
         f"{data['calibration_temp']:g} C and frozen through the override pins. The legend gives the code and the "
         f"box-method drift. {seen(views['tc'])}, tc bench of the *sign-off run*."),
        ("iout_supply.png", "Output current against supply",
         f"Calibrated Iout averaged {line_reading(data['line_windows'])}, before Iout has settled, at each corner's "
         f"process and temperature. {line_peak(data['line'], data['line_windows'])}{seen(views['line'])}, line bench "
         "of the *sign-off run*."),
        ("iout_code.png", "Output current against trim code",
         f"Left, Iout from the real-number model at every code at each corner's own temperature ({used_text}), from the "
         f"record *model codes*. Right, the step of the DAC between adjacent codes against inom, with the limits of the "
         f"step row. {seen(views['trim'])} (out_dac alone), trim bench of the *sign-off run*."),
        ("startup.png", "Start-up and calibration",
         f"The supply ramps up, POR_N is released and the search runs. V(RCAL) is compared with VREFCAL once a bit, and "
         f"the output moves to IOUT when DONE rises (dotted line at {rounded(start['done_us'])} us, "
         f"{rounded(start['t_done_us'])} us after the end of the ramp). The final Iout is {rounded(start['iout_ua'])} uA "
         f"at code {int(start['code'])}. {seen(data['own_view'])}, startup bench at tt of the *datasheet runs*."),
        ("vint_loop.png", "Vint loop gain and phase",
         "Loop gain of the Vint regulator, broken at the divider input, with the real load of i1_gen, the core and the "
         "DAC at the three corners. The arrows mark the phase margin at the unity-gain frequency. The sign-off row takes "
         "the lower of this margin and that of a heavier stand-in load in the same bench ("
         + ", ".join(f"{corner} {rounded(loop['pm_deg'])} deg" for corner, loop in own["vint_loop"].items())
         + f"). {seen(data['own_view'])}, vint_loop bench of the *datasheet runs*."),
        ("comparator_offset.png", "Comparator offset",
         f"Input-referred offset of the preamplifier and latch over the mismatch samples at each corner. "
         f"{seen(views['comparator'])} (comparator and level_down), comparator bench of the *sign-off run*."),
        ("wake.png", "Start-up from EN and wake-up",
         f"EN is low from reset and rises at {edges[0]} us. No search has run, so the sequencer searches, and DONE rises "
         f"{rounded(wake['t_done_en_us'])} us later with Iout at {rounded(wake['iout_before_ua'])} uA and code "
         f"{int(wake['code_before'])}. EN is low again from {edges[1]} to {edges[2]} us (dotted lines). DONE is high "
         f"with Iout within 1 % of its value before the power-down {rounded(wake['t_wake_us'])} us after EN rises, at "
         f"code {int(wake['code_after'])} and {rounded(wake['iout_after_ua'])} uA. {seen(data['own_view'])}, wake bench "
         "at tt of the *datasheet runs*."),
        ("calibration_yield.png", "Calibration yield",
         f"Calibrated Iout over the model's draws at each corner, with the limits of {limits_iout[0]:g} and "
         f"{limits_iout[1]:g} uA (dashed). Model, from the record *model yield*."),
        ("output_noise.png", "Output current noise",
         "Noise density of Iout into the bias distribution's diode load, with the chain held at DAC code 16 and VTRIM 8 "
         "after calibration, at each corner. The integral from 0.1 Hz to 100 kHz is "
         + "; ".join(f"{corner} {rounded(run['noise_int_na'])} nA ({rounded(run['noise_int_ppm'])} ppm of 10 uA)"
                     for corner, run in data["noise"].items())
         + f". {seen(views['noise'])}, noise bench of the *sign-off run*."),
        ("supply_rejection.png", "Supply rejection",
         f"Rejection of a ripple on VDD at Iout, as 20 log of Iout per volt over the change of Iout per volt of ripple, "
         f"so 40 dB means that 1 V of ripple moves Iout by 1 %. Same chain as the noise curve. "
         f"{seen(views['psrr'])}, psrr bench of the *sign-off run*."),
        ("trim_drift.png", "Drift before and after the second-temperature trim",
         "Box-method drift over the model's draws at each corner, before the trim (grey) and after it, with the draws "
         "whose code the clamp moved. Model, from the record *model trim*."),
        ("model_temperature.png", "Model against transistors over temperature",
         f"Lines are Iout from the model at the code that the tc bench froze at each corner, from the record *model "
         f"codes*. Points are the {view_note(views['tc'])}, tc bench of the *sign-off run*.")]

    def place(name, heading=False):
        index, (_, title, caption) = next((index, entry) for index, entry in enumerate(figures, 1) if entry[0] == name)
        return [f"### {title}", ""] * heading + [f"![{title}](plots/{name})", "", f"Figure {index}. {caption}", ""]

    out += ["## Typical curves", ""]
    for name in ("iout_temperature.png", "iout_supply.png", "iout_code.png", "startup.png", "vint_loop.png",
                 "comparator_offset.png"):
        out += place(name, True)
    out += power_section(data["rows"], rows_config, s["wait"]) + place("wake.png")

    out += ["## Calibration yield", "",
            f"The model calibrates each draw as the sequencer does and counts it as passing when the calibrated output "
            f"lies from {limits_iout[0]:g} to {limits_iout[1]:g} uA. Model, from the record *model yield*.", ""]
    rows = [[corner, entry["draws"], entry["passes"], rounded(entry["yield_pct"]),
             f"{rounded(entry['iout_min'])} to {rounded(entry['iout_max'])}",
             f"{rounded(entry['raw_min'])} to {rounded(entry['raw_max'])}", f"{entry['code_min']} to {entry['code_max']}"]
            for corner, entry in ((corner, data["yield"][corner]) for corner in CORNERS)]
    out += [table(["Corner", "Draws", "Pass", "Yield (%)", "Calibrated Iout (uA)", "Iout before calibration (uA)",
                   "Code"], rows), ""]
    out += place("calibration_yield.png")

    out += noise_section(data["noise"], data["psrr"])
    out += place("output_noise.png", True) + place("supply_rejection.png", True)
    out += supply_table(data["supplies"], data["line"], data["line_windows"])
    out += trim_section(data["trim_drift"], data["trim_record"], view_note(views["tc"])) + place("trim_drift.png")

    model = data["model"]
    out += ["## Model against transistors", "",
            f"The model bench fits the real-number model's parameters to block runs at each corner, calibrates the "
            f"transistors in the start-up bench and runs the model at the code found. This is "
            f"{view_note(views['model'])}, model bench of the *sign-off run*.", ""]
    rows = [[corner, int(model[corner]["code"]), int(model[corner]["model_code"]),
             *(rounded(model[corner].get(name)) for name in ("iout_ua", "iout_model_ua", "error_pct", "iout_raw_ua",
                                                             "iout_raw_model_ua"))] for corner in CORNERS]
    out += [table(["Corner", "Code, transistors", "Code, model", "Iout, transistors (uA)", "Iout, model (uA)",
                   "Difference (%)", "Raw Iout, transistors (uA)", "Raw Iout, model (uA)"], rows), ""]
    out += place("model_temperature.png")
    names = [name for name in model["tt"] if name not in MODEL_FIGURES]
    if names:
        out += ["The fitted parameters at each corner are:", ""]
        out += [table(["Parameter", *CORNERS], [[name, *(rounded(model[corner].get(name)) for corner in CORNERS)]
                                                 for name in names]), ""]

    out += layout_section(data["blocks"], data["block_folders"], views["tc"])
    out += ["## Not met", "",
            "These rows and parts are not met or not built yet (signoff/pending):", ""]
    out += [f"- `{key}`: {rounded_text(reason)}" for key, reason in data["pending"]] if data["pending"] else ["- none"]
    out += [""] + sources_section(data, options)
    return "\n".join(out), figures


def draw(pyplot, data, folder):
    rows_config, own, tc = data["rows_config"], data["own"], data["tc"]
    iout = (rows_config["iout"]["min"], rows_config["iout"]["max"])
    plot_lines(pyplot, folder / "iout_temperature.png",
               [(*zip(*points), "o-", COLORS[corner], f"{corner}, code {code}, {rounded(drift)} ppm/C")
                for corner, (code, points, drift) in tc.items()],
               "Calibrated output current against temperature, code frozen from 27 C", "temperature (C)", "Iout (uA)")
    plot_lines(pyplot, folder / "iout_supply.png",
               [(list(points), list(points.values()), "o-", COLORS[corner], f"{corner}, {rounded(regulation)}% over the "
                 "range") for corner, (points, regulation) in data["line"].items()],
               "Calibrated output current against supply", "VDD (V)", "Iout (uA)")
    plot_code(pyplot, data["code_curves"], data["trim"], (rows_config["dac_step"]["min"], rows_config["dac_step"]["max"]),
              iout, folder / "iout_code.png")
    plot_startup(pyplot, own["startup"]["tt"], data["board"]["vrefcal"], folder / "startup.png")
    plot_loop(pyplot, own["vint_loop"], folder / "vint_loop.png")
    plot_histograms(pyplot, folder / "comparator_offset.png",
                    {corner: [(values, COLORS[corner], f"{corner}, sigma {rounded(sigma(values))} mV, {len(values)} "
                                                       "samples")] for corner, values in data["offsets"].items()},
                    "Comparator input offset, mismatch samples", "offset (mV)", counted="samples", bins=15)
    plot_wake(pyplot, own["wake"]["tt"], folder / "wake.png")
    plot_histograms(pyplot, folder / "calibration_yield.png",
                    {corner: [(data["yield"][corner]["iout"], COLORS[corner],
                               f"{corner}, {data['yield'][corner]['draws']} draws")] for corner in CORNERS},
                    f"Calibrated output current over the model's draws, limits {iout[0]:g} and {iout[1]:g} uA",
                    "Iout (uA)", iout)
    curve_plots(data["spec"], data["run_name"], pyplot, folder)
    plot_histograms(pyplot, folder / "trim_drift.png",
                    {corner: [(entry["before"], "0.7", f"before, median {rounded(entry['before_median'])} ppm/C"),
                              (entry["after"], COLORS[corner], f"after, median {rounded(entry['after_median'])} ppm/C, "
                                                               f"{entry['clamped']} clamped")]
                     for corner, entry in data["trim_record"].items()},
                    "Box-method drift before and after the second-temperature trim, model draws", "drift (ppm/C)")
    plot_lines(pyplot, folder / "model_temperature.png",
               [line for corner, curve in data["model_curves"].items() for line in (
                   (list(curve), list(curve.values()), "-", COLORS[corner], f"{corner} model, code {tc[corner][0]}"),
                   (*zip(*tc[corner][1]), "o", COLORS[corner], f"{corner} transistors"))],
               "Model against transistors, code frozen from 27 C", "temperature (C)", "Iout (uA)",
               legend={"ncol": 3, "loc": "upper center", "margin": True})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/jointroot_bias"), help="the sign-off run folder")
    parser.add_argument("--drawn-signoff", metavar="DIR",
                        help="the folder that holds the drawn blocks' own sign-off runs, DIR/NAME for each of "
                             f"{', '.join(DRAWN)} (default: the folder that holds --signoff)")
    parser.add_argument("--core-signoff", help="sqrt_core's own sign-off folder, in place of DIR/sqrt_core")
    parser.add_argument("--checkout", help="the checkout that made the sign-off run, where the folder lies outside it")
    parser.add_argument("--records", default=str(ROOT / "doc/records"))
    parser.add_argument("--stand-in", action="append", help="a drawn block's netlist (default: the extracted netlist of "
                        "each block with a layout in signoff/jointroot_bias.toml)")
    parser.add_argument("--runs", default=str(ROOT / "build/datasheet"), help="folder of the generator's own runs")
    parser.add_argument("--reuse-runs", action="store_true", help="take the data of the own runs of the last time")
    parser.add_argument("--jobs", type=int, default=4, help="own runs at a time, one ngspice thread each")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--curves-only", metavar="SOURCE",
                        help="write only the noise and supply rejection plots from --signoff, which may be a signoff "
                             "sim, with SOURCE naming the command that made it")
    options = parser.parse_args()

    try:
        if not Path(options.signoff).is_dir():
            raise InputError(f"no sign-off folder {options.signoff}")
        if options.curves_only:
            views = curve_plots(Path(options.signoff) / "spec", options.curves_only, plot_setup(),
                                Path(options.out) / "plots")
            print(f"datasheet: wrote {Path(options.out) / 'plots'}/output_noise.png and supply_rejection.png "
                  f"({views['noise']}, {views['psrr']})")
            return
        data = gather(options)
        cells = tomllib.loads(read_text(ROOT / "signoff/jointroot_bias.toml")).get("cell", [])
        extracted = [ROOT / cell.get("extracted", f"build/extracted/{cell['name']}.spice")
                     for cell in cells if "layout" in cell]
        stand_ins = [Path(path) for path in options.stand_in or extracted]
        for path in stand_ins:
            if not path.is_file() and not options.reuse_runs:
                raise InputError(f"no {path} (run make extract)")
        pyplot = plot_setup()
        data["own"] = own_runs(points_of(data["corners"]), stand_ins, Path(options.runs), options.reuse_runs, options.jobs)
        data["own_view"] = extracted_view([cell for cell in DRAWN if any(path.stem == cell for path in stand_ins)])
        data["run_name"] = f"the sign-off run on commit {data['run_commit']}, {data['report']['date']}"
        text, figures = write(data, options)

        out = Path(options.out)
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            draw(pyplot, data, scratch)
            missing = [name for name, _, _ in figures if not (scratch / name).is_file()]
            if missing:
                raise InputError(f"plots not written: {', '.join(missing)}")
            (out / "plots").mkdir(parents=True, exist_ok=True)
            for name, _, _ in figures:
                shutil.copyfile(scratch / name, out / "plots" / name)
        (out / "datasheet.md.new").write_text(text)
        os.replace(out / "datasheet.md.new", out / "datasheet.md")
    except InputError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {Path(options.out) / 'datasheet.md'} and {len(figures)} plots")


if __name__ == "__main__":
    main()
