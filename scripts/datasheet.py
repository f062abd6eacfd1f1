#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last sign-off run, the model records and two short runs of
its own (the start-up transient at tt and the Vint loop at the three corners)."""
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
              "table doc/records/trim_table.csv, in the band of CODE from step 1, which tracks the process and "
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
    "mismatch, and the extracted wiring of every block but the square-root core, i1_gen and i2_gen",
]
MODEL_FIGURES = ("cmp_offset_mv", "code", "iout_ua", "iout_raw_ua", "iout_model_ua", "iout_raw_model_ua", "model_code",
                 "code_diff", "error_pct")
MODEL_REQUIRED = ("code", "iout_ua", "iout_model_ua", "model_code", "error_pct")
BENCH_VIEWS = {"logic": "Icarus", "flow": "OpenROAD flow"}
DRAWN = ("sqrt_core", "i1_gen", "i2_gen")
DRAWN_TITLES = {"sqrt_core": "Square-root core", "i1_gen": "I1 generator", "i2_gen": "I2 generator"}
# drawn blocks whose extracted netlists the whole-circuit rows run, as in signoff/jointroot_bias.toml
WHOLE = ("sqrt_core", "i1_gen")
VIEW_NOTES = {
    "extracted core and i1_gen": "transistors, with the square-root core and i1_gen from their extracted layouts and "
                                 "every other block, i2_gen among them, from its schematic",
    "model against extracted core and i1_gen": "the real-number model against the transistors with the square-root "
                                               "core and i1_gen from their extracted layouts",
    "extracted blocks": "transistors, with the square-root core, i1_gen and i2_gen from their extracted layouts and "
                        "every other block from its schematic",
    "model against extracted blocks": "the real-number model against the transistors with the square-root core, "
                                      "i1_gen and i2_gen from their extracted layouts",
    "extracted core": "transistors, with the square-root core from its extracted layout and every other block from its "
                      "schematic",
    "schematic": "transistors, with every block of the bench from its schematic",
    "model against extracted core": "the real-number model against the transistors with the extracted core",
    "model against schematic": "the real-number model against the transistors with every block from its schematic",
    "Icarus": "the sequencer's SystemVerilog in Icarus",
    "OpenROAD flow": "the sequencer through the kit's OpenROAD flow",
    "not run": "no run of the bench was found in the sign-off folder",
}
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
    """Every `name = number` line of a log, in order. Lines with more after the number (meas output) are not
    figures."""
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


def csv_rows(text, path, columns):
    """Rows of a CSV whose first lines may be '#' comments; returns the comments and the rows."""
    lines = text.splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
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
    """The code frozen from 27 C and the points (temperature in C, Iout in uA) of one corner's tc run."""
    folder = Path(folder)
    log = folder / "command.log"
    code = whole(str(figure(read_text(log), log, "code")), log, "code")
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
    return code, sorted(points)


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
    if len(values) < 2:
        raise ValueError("sigma needs at least two values")
    return statistics.stdev(values)


def trim_run(path):
    """The DAC's steps and end points against inom, in %, with inom in uA. The steps must add up from the low end
    to the high end, which catches a lost or garbled line."""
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


def noise_run(path):
    """The output noise density in pA/rtHz against frequency, and the figures of one corner's noise run."""
    text = read_text(path)
    points = curve_points(text, path, "noise_point")
    if any(density <= 0 for _, density in points):
        raise InputError(f"{path}: a noise density that is not positive")
    figures = {name: figure(text, path, name) for name in ("noise_density_1khz_pa", "noise_int_na", "noise_int_ppm",
                                                          "iout_ua")}
    if figures["noise_int_na"] <= 0:
        raise InputError(f"{path}: integrated noise {figures['noise_int_na']:g} nA is not positive")
    return {"points": points, **figures}


def psrr_run(path):
    """The supply rejection in dB against frequency, and the figures of one corner's psrr run."""
    text = read_text(path)
    points = curve_points(text, path, "psrr_point")
    figures = {name: figure(text, path, name) for name in ("psrr_dc_db", "psrr_1khz_db", "psrr_100khz_db", "iout_ua")}
    return {"points": points, **figures}


def supply_runs(spec):
    """The psrr runs at each supply of the range, by corner and by supply in V."""
    spec = Path(spec)
    return {corner: {vdd: psrr_run(spec / "psrr" / f"{corner}_vdd_{vdd:.1f}" / "run.log") for vdd in PSRR_SUPPLIES}
            for corner in CORNERS}


def slope_pct(db):
    """The local slope of Iout against VDD, in % of Iout per volt, that a rejection in dB stands for."""
    return 100 * 10 ** (-db / 20)


def trim_figures(rows_config, path_values):
    """The tc bench's drift before and after the second-temperature trim and Iout after it: per corner, and over
    the mismatch samples by corner, from every row that judges those figures."""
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
    for corner in CORNERS:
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
    """Per corner: the drift before and after the trim over the model's draws, and the draws that the clamp moved.
    A clamp flag that disagrees with the codes, or a code out of range, marks a garbled record."""
    summary = {}
    for row in rows:
        corner = row["corner"]
        if corner not in CORNERS:
            raise InputError(f"{path}: corner {corner!r} is not one of {', '.join(CORNERS)}")
        draw = whole(row["draw"], path, "draw")
        table_code, code = whole(row["vtrim_table"], path, "vtrim_table"), whole(row["vtrim"], path, "vtrim")
        for name, value, high in (("vtrim_table", table_code, 15), ("vtrim", code, 15),
                                  ("code", whole(row["code"], path, "code"), 31),
                                  ("code_trimmed", whole(row["code_trimmed"], path, "code_trimmed"), 31)):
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
        if not 0 <= whole(row["vtrim_best"], path, "vtrim_best") <= 15:
            raise InputError(f"{path}: draw {draw} at {corner} has vtrim_best {row['vtrim_best']}, outside 0 to 15")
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


def pin_table(pins, top_netlist, bench_deck):
    """The README's pin table with its VTRIM row written from the top netlist's trim pins and the benches' default
    code."""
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
    row = (f"| VTRIM[{len(bits) - 1}:0] | static input | VDD | Vint tap, one of {taps}, code {nominal[1]} nominal, "
           f"code 0 lowest Vint and code {taps - 1} highest |")
    lines = pins.split("\n")
    found = [index for index, line in enumerate(lines) if re.match(r"\|\s*VTRIM(\[\d+:0\])?\s*\|", line)]
    if len(found) != 1:
        raise InputError(f"the README's pin table has {len(found)} VTRIM rows, expected one")
    lines[found[0]] = row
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
        views.add("schematic" if not extracted else "extracted core" if extracted == ["sqrt_core"]
                  else "extracted core and i1_gen" if extracted == ["sqrt_core", "i1_gen"]
                  else "extracted blocks" if len(extracted) == len(DRAWN) else "extracted " + ", ".join(extracted))
    if len(views) > 1:
        raise InputError(f"{Path(spec) / bench}: the runs of {bench} hold the drawn blocks in more than one view")
    view = views.pop()
    return f"model against {view}" if bench == "model" else view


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
    extra = []
    at = {}
    for part in parts:
        for key, value in part["at"]:
            at.setdefault(key, [])
            if value not in at[key]:
                at[key].append(value)
    for key, values in at.items():
        extra.append(f"{key} {' and '.join(sorted(values, key=natural))}")
    counts = {}
    for part in parts:
        if part["sample"] is not None:
            counts[part["corner"]] = counts.get(part["corner"], 0) + 1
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


def limit_text(text, path):
    low = re.search(r"at least (\S+?)(?:,|$)", text)
    high = re.search(r"at most (\S+?)(?:,|$)", text)
    if not low and not high:
        raise InputError(f"{path}: limit {text!r} has neither 'at least' nor 'at most'")
    if low and high:
        return f"{low[1]} to {high[1]}"
    return f"at least {low[1]}" if low else f"at most {high[1]}"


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
        if bench not in views:
            views[bench] = bench_view(spec, bench)
        measured = row["Status"] != "not measured"
        found = entries.get(name, [])
        if measured and not found:
            raise InputError(f"{path_values}: no values of {name}, which {path_table} gives as {row['Status']}")
        least = number(row["Least"], path_table, f"least of {name}") if measured else None
        greatest = number(row["Greatest"], path_table, f"greatest of {name}") if measured else None
        if measured:
            number(row["Worst"], path_table, f"worst of {name}")
        result.append({"name": name, "about": row["Row"], "conditions": conditions([where for where, _ in found]),
                       "least": least, "typical": typical(found), "greatest": greatest,
                       "worst": row["Worst"], "where": row["Where"], "limit": limit_text(row["Limit"], path_table),
                       "unit": row["Unit"], "result": result_text(row["Status"]),
                       "view": views[bench]})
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
                                 "figure": row["figure"], "min": row.get("min"), "max": row.get("max")}
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise InputError(f"{path}: no [[corner]] {', '.join(missing)}")
    return rows, corners


def block_run(folder, cell):
    """Area, wiring, verdict, checks and every row of a drawn block's own sign-off run, or None where there is
    none."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    path = folder / "report.json"
    try:
        report = json.loads(read_text(path))
        figures = report["figures"]
        checks = {name: (check["status"], "; ".join(item["text"] for item in check.get("items", [])))
                  for name, check in report["checks"].items()}
        name = report.get("name", cell)
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise InputError(f"{path}: not a sign-off report ({error})") from None
    if name != cell:
        raise InputError(f"{path}: a report of {name}, not of {cell}")
    found = {}
    for key in ("area_um2", "wiring_fF"):
        value = figures.get(f"{cell}.{key}")
        found[key] = None if value is None else number(str(value), path, f"{cell}.{key}")
    table_path = folder / "spec/table.md"
    rows = markdown_table(read_text(table_path), table_path, TABLE_COLUMNS) if table_path.exists() else []
    for row in rows:
        limit_text(row["Limit"], table_path)
    return {"cell": cell, "area": found["area_um2"], "wiring": found["wiring_fF"], "verdict": report.get("verdict", ""),
            "not_run": report.get("not_run", []), "checks": checks, "rows": rows, "date": stamp_date(path)}


def signoff_report(path):
    try:
        report = json.loads(read_text(path))
        verdict = report["verdict"]
        inputs = report.get("inputs", {})
        name = report["name"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a sign-off report ({error})") from None
    if name != "jointroot_bias":
        raise InputError(f"{path}: a report of {name}, not of jointroot_bias")
    return {"verdict": verdict, "inputs": inputs, "not_run": report.get("not_run", []), "date": stamp_date(path)}


def stamp_date(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


# records

def yield_summary(rows, limits, path="model_yield.csv"):
    """Per corner: draws, passes, yield and the ranges of calibrated Iout, raw Iout and code. A pass flag that
    disagrees with the limits marks a record made against other limits."""
    summary = {}
    for row in rows:
        corner = row["corner"]
        iout = number(row["iout_ua"], path, "iout_ua")
        raw = number(row["iout_raw_ua"], path, "iout_raw_ua")
        code = whole(row["code"], path, "code")
        passed = row["pass"].strip()
        if passed not in ("0", "1"):
            raise InputError(f"{path}: pass is {passed!r}, not 0 or 1")
        if (passed == "1") != (limits[0] <= iout <= limits[1]):
            raise InputError(f"{path}: draw {row['draw']} at {corner} has pass {passed} with {iout:g} uA against "
                             f"{limits[0]:g} to {limits[1]:g} uA")
        entry = summary.setdefault(corner, {"draws": 0, "passes": 0, "iout": [], "raw": [], "code": []})
        entry["draws"] += 1
        entry["passes"] += passed == "1"
        entry["iout"].append(iout)
        entry["raw"].append(raw)
        entry["code"].append(code)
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
    """Iout by code at one temperature, interpolated linearly between the two nearest temperatures of the record
    where it lacks that one; returns the curve and the temperatures used."""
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
    """The commit of the checkout that made a sign-off run, with the committed inputs whose hash in the report
    differs from that commit, since the run may be older than the commit."""
    commit = git(checkout, "rev-parse", "--short", "HEAD").strip()
    tracked = set(git(checkout, "ls-files").split("\n"))
    changed = []
    for name, digest in sorted(inputs.items()):
        if name in tracked:
            content = git(checkout, "show", f"HEAD:{name}", binary=True)
            if hashlib.sha256(content).hexdigest() != digest:
                changed.append(name)
    return commit, changed


# own runs

def run_deck(name, deck, folder, corner, point, stand_ins):
    command = [sys.executable, str(ROOT / "scripts/ngrun.py"), str(deck), "--process", point["process"],
               "--temp", str(point["temp"]), "--vdd", str(point["vdd"]), "--vddd", str(point["vddd"]),
               "--res", point["res"], *(item for path in stand_ins for item in ("--stand-in", str(path))), "--folder", str(folder),
               "--quiet"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode:
        raise InputError(f"the {name} run at {corner} failed, see {folder}/run.log")
    return done.stdout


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


STARTUP_VECTORS = ["v(vdd)", "v(rcal)", "i(vsense)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
                   "v(vddd)"]
LOOP_VECTORS = ["loop_db", "loop_deg"]


def own_runs(points, stand_ins, folder, reuse):
    folder.mkdir(parents=True, exist_ok=True)
    stamp = folder / "commit.txt"
    if reuse:
        if not stamp.exists():
            raise InputError(f"{stamp}: no earlier runs to reuse")
        commit = read_text(stamp).strip()
    else:
        commit = own_commit()
        stamp.unlink(missing_ok=True)
        startup = variant(ROOT / "benches/startup.sp", ["set wr_singlescale", "set wr_vecnames",
                                                        f"wrdata startup.txt {' '.join(STARTUP_VECTORS)}"],
                          folder / "startup.sp")
        loop = variant(ROOT / "benches/vint_loop.sp", ["set wr_singlescale", "set wr_vecnames",
                                                       f"wrdata loop.txt {' '.join(LOOP_VECTORS)}"], folder / "vint_loop.sp")
        jobs = [("startup", startup, folder / "startup-tt", "tt")]
        jobs += [("vint_loop", loop, folder / f"vint_loop-{corner}", corner) for corner in CORNERS]
        for job in jobs:
            shutil.rmtree(job[2], ignore_errors=True)
        with ThreadPoolExecutor(4) as pool:
            outputs = list(pool.map(lambda job: run_deck(*job, points[job[3]], stand_ins), jobs))
        for job, output in zip(jobs, outputs):
            (job[2] / "figures.txt").write_text(output)
        stamp.write_text(commit + "\n")

    start = folder / "startup-tt"
    text = read_text(start / "figures.txt")
    columns = ["time", *STARTUP_VECTORS]
    startup = {"figures": {name: figure(text, start / "figures.txt", name) for name in ("iout_ua", "code", "t_done_us")},
               "waves": dict(zip(columns, wrdata_table(start / "startup.txt", columns)))}
    startup["done_us"] = rise_time(startup["waves"]["time"], startup["waves"]["v(done)"], startup["waves"]["v(vddd)"],
                                   start / "startup.txt") * 1e6
    loops = {}
    for corner in CORNERS:
        run = folder / f"vint_loop-{corner}"
        text = read_text(run / "figures.txt")
        frequency, gain, phase = wrdata_table(run / "loop.txt", ["frequency", *LOOP_VECTORS])
        loops[corner] = {"frequency": frequency, "gain": gain, "phase": phase,
                         **{name: figure(text, run / "figures.txt", name) for name in ("pm_real_deg", "pm_deg", "ugf_khz")}}
    return commit, startup, loops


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


def save(pyplot, figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=PLOT_DPI)
    pyplot.close(figure_)


def plot_temperature(pyplot, tc, path):
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner, (code, points, drift) in tc.items():
        axes.plot(*zip(*points), "o-", color=COLORS[corner], label=f"{corner}, code {code}, {drift:.4g} ppm/C")
    axes.set(title="Calibrated output current against temperature, code frozen from 27 C",
             xlabel="temperature (C)", ylabel="Iout (uA)")
    axes.legend()
    save(pyplot, figure_, path)


def plot_supply(pyplot, lines, path):
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner, (points, regulation) in lines.items():
        axes.plot(list(points), list(points.values()), "o-", color=COLORS[corner],
                  label=f"{corner}, {regulation:.3g}% over the range")
    axes.set(title="Calibrated output current against supply", xlabel="VDD (V)", ylabel="Iout (uA)")
    axes.legend()
    save(pyplot, figure_, path)


def plot_code(pyplot, curves, trims, step_limits, iout_limits, path):
    figure_, (left, right) = pyplot.subplots(1, 2, figsize=PLOT_SIZE)
    for corner, (curve, temp) in curves.items():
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


def plot_loop(pyplot, loops, path):
    figure_, (gain, phase) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for corner, loop in loops.items():
        gain.semilogx(loop["frequency"], loop["gain"], color=COLORS[corner], label=corner)
        phase.semilogx(loop["frequency"], loop["phase"], color=COLORS[corner],
                       label=f"{corner}, {loop['pm_real_deg']:.3g} deg at {loop['ugf_khz']:.0f} kHz")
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


def plot_offsets(pyplot, offsets, path):
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    names = list(offsets)
    axes.hist([offsets[name] for name in names], bins=15, stacked=True, color=[COLORS[name] for name in names],
              label=[f"{name}, sigma {sigma(offsets[name]):.3g} mV ({len(offsets[name])} samples)" for name in names])
    axes.set(title="Comparator input offset, mismatch samples", xlabel="offset (mV)", ylabel="samples")
    axes.legend()
    save(pyplot, figure_, path)


def plot_model(pyplot, model_curves, tc, path):
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner, curve in model_curves.items():
        code, points, _ = tc[corner]
        axes.plot(list(curve), list(curve.values()), "-", color=COLORS[corner], label=f"{corner} model, code {code}")
        axes.plot(*zip(*points), "o", color=COLORS[corner], label=f"{corner} transistors")
    axes.set(title="Model against transistors, code frozen from 27 C", xlabel="temperature (C)", ylabel="Iout (uA)")
    axes.margins(y=0.2)
    axes.legend(ncol=3, loc="upper center")
    save(pyplot, figure_, path)


def plot_yield(pyplot, iouts, limits, path):
    figure_, rows = pyplot.subplots(len(iouts), 1, figsize=PLOT_SIZE, sharex=True)
    low = min(limits[0], *(min(values) for values in iouts.values()))
    high = max(limits[1], *(max(values) for values in iouts.values()))
    margin = 0.05 * (high - low)
    for axes, (corner, values) in zip(rows, iouts.items()):
        axes.hist(values, bins=60, range=(low - margin, high + margin), color=COLORS[corner],
                  label=f"{corner}, {len(values)} draws")
        for limit in limits:
            axes.axvline(limit, color="0.3", linestyle="--", linewidth=1)
        axes.set(ylabel="draws")
        axes.legend(loc="upper right")
    rows[0].set_title(f"Calibrated output current over the model's draws, limits {limits[0]:g} and {limits[1]:g} uA")
    rows[-1].set(xlabel="Iout (uA)")
    save(pyplot, figure_, path)


def plot_noise(pyplot, noise, source, path):
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner, run in noise.items():
        axes.loglog(*zip(*run["points"]), color=COLORS[corner],
                    label=f"{corner}, {run['noise_int_na']:.3g} nA rms from 0.1 Hz to 100 kHz ({run['iout_ua']:.4g} uA)")
    axes.set(title="Output current noise density, DAC code 16", xlabel="frequency (Hz)",
             ylabel="noise density (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure_.text(0.01, 0.01, source, fontsize=7, color="0.4")
    save(pyplot, figure_, path)


def plot_psrr(pyplot, psrr, source, path):
    figure_, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner, run in psrr.items():
        axes.semilogx(*zip(*run["points"]), color=COLORS[corner],
                      label=f"{corner}, {run['psrr_dc_db']:.3g} dB at 0.1 Hz, {run['psrr_1khz_db']:.3g} dB at 1 kHz")
    axes.set(title="Rejection of VDD ripple on Iout, DAC code 16", xlabel="frequency (Hz)",
             ylabel="Iout per volt over the change of Iout per volt of ripple (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure_.text(0.01, 0.01, source, fontsize=7, color="0.4")
    save(pyplot, figure_, path)


def plot_trim(pyplot, record, path):
    figure_, rows = pyplot.subplots(len(record), 1, figsize=PLOT_SIZE, sharex=True)
    high = max(max(entry["before"] + entry["after"]) for entry in record.values())
    for axes, (corner, entry) in zip(rows, record.items()):
        axes.hist(entry["before"], bins=60, range=(0, high * 1.02), color="0.7",
                  label=f"before, median {entry['before_median']:.3g} ppm/C")
        axes.hist(entry["after"], bins=60, range=(0, high * 1.02), color=COLORS[corner], alpha=0.8,
                  label=f"after, median {entry['after_median']:.3g} ppm/C, {entry['clamped']} clamped")
        axes.set(ylabel=f"draws at {corner}")
        axes.legend(loc="upper right")
    rows[0].set_title("Box-method drift before and after the second-temperature trim, model draws")
    rows[-1].set(xlabel="drift (ppm/C)")
    save(pyplot, figure_, path)


def curve_plots(spec, source, pyplot, out):
    """The noise and supply rejection plots alone from a folder of sign-off runs, named by source and each view."""
    spec = Path(spec)
    noise = {corner: noise_run(spec / "noise" / corner / "run.log") for corner in CORNERS}
    psrr = {corner: psrr_run(spec / "psrr" / corner / "run.log") for corner in CORNERS}
    views = {bench: bench_view(spec, bench) for bench in ("noise", "psrr")}
    out.mkdir(parents=True, exist_ok=True)
    plot_noise(pyplot, noise, f"{views['noise']}, noise bench of {source}", out / "output_noise.png")
    plot_psrr(pyplot, psrr, f"{views['psrr']}, psrr bench of {source}", out / "supply_rejection.png")
    return views


# datasheet text

def value_text(value):
    return "" if value is None else f"{value:.5g}"


def volts(value):
    if value is None:
        return ""
    text = f"{value:g}"
    return text if "." in text or "e" in text else text + ".0"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def noise_section(noise, psrr):
    out = ["## Noise and supply rejection", "",
           "The noise and psrr benches hold the analog chain as it stands after calibration: VTRIM at 8, the DAC code "
           "at 16 on static pins, CAL low so that the half-step cell is on and the output flows into the bias "
           "distribution's diode load on IOUT, and the comparator powered down on RCAL and VREFCAL. The noise is "
           "the .noise analysis of ngspice on Iout, in which the kit's poly resistors (rhigh, rsil and rppd) and the "
           "sg13_hv MOS give their thermal and flicker noise.", ""]
    rows = [[corner, value_text(noise[corner]["iout_ua"]), value_text(noise[corner]["noise_density_1khz_pa"]),
             value_text(noise[corner]["noise_int_na"]), value_text(noise[corner]["noise_int_ppm"]),
             value_text(psrr[corner]["psrr_dc_db"]), value_text(psrr[corner]["psrr_1khz_db"]),
             value_text(psrr[corner]["psrr_100khz_db"])] for corner in CORNERS]
    out += [table(["Corner", "Iout (uA)", "Noise at 1 kHz (pA/rtHz)", "Noise, 0.1 Hz to 100 kHz (nA rms)",
                   "Noise against 10 uA (ppm)", "Rejection at 0.1 Hz (dB)", "At 1 kHz (dB)", "At 100 kHz (dB)"], rows), ""]
    out += ["The noise estimate leaves out:", ""] + [f"- {item}." for item in NOISE_LEAVES_OUT] + [""]
    return out


def supply_table(supplies, lines):
    """The rejection at 0.1 Hz at each supply of the range beside the line regulation, by corner."""
    low, high = min(PSRR_SUPPLIES), max(PSRR_SUPPLIES)
    out = [f"The psrr bench runs again at VDD of {', '.join(f'{vdd:.1f}' for vdd in PSRR_SUPPLIES[:-1])} and "
           f"{high:.1f} V at each corner. Its rejection at 0.1 Hz is the local slope of Iout against VDD at that supply, "
           "100 x 10^(-dB/20) in % of Iout per volt, so that 40 dB is 1 %/V. The line regulation of the line bench is a "
           f"secant over {low:.1f} to {high:.1f} V, the spread of Iout over the range against Iout at the middle "
           "supply, given also per volt of the range. Read together, a local slope above the secant shows where in the "
           "range Iout bends.", ""]
    rows = []
    steepest = None
    for corner in CORNERS:
        points, regulation = lines[corner]
        secant = regulation / (max(points) - min(points))
        cells = []
        for vdd in PSRR_SUPPLIES:
            db = supplies[corner][vdd]["psrr_dc_db"]
            cells.append(f"{db:.1f} dB ({slope_pct(db):.2f} %/V)")
            if steepest is None or slope_pct(db) > steepest[0]:
                steepest = (slope_pct(db), corner, vdd, secant)
        rows.append([corner, *cells, f"{regulation:.3g} % ({secant:.2f} %/V)"])
    out += [table(["Corner", *(f"Rejection at 0.1 Hz, {vdd:.1f} V" for vdd in PSRR_SUPPLIES),
                   f"Line regulation, {low:.1f} to {high:.1f} V"], rows), ""]
    out += [f"The steepest local slope is {steepest[0]:.2f} %/V, at {steepest[1]} and {steepest[2]:.1f} V, where the "
            f"secant of that corner is {steepest[3]:.2f} %/V.", ""]
    return out


def trim_section(trim, record, record_source, tc_view, signoff_name):
    out = ["## Second-temperature trim", "",
           "A calibration at one temperature leaves the slope of Iout against temperature that mismatch and the "
           "spread of Vint give each part. The tester measures that slope once between 27 and 125 C and moves Vint "
           "by VTRIM, since a higher Vint lowers the slope. The part calibrates again afterwards, so Iout at 27 C "
           "stays at 10 uA.", "",
           table(["Step", "Temperature", "Action"], [list(step) for step in TRIM_STEPS]), "",
           f"The drift before and after the trim, and the calibrated Iout after it, are figures of the tc bench of "
           f"{signoff_name} ({tc_view}).", ""]
    rows = [[corner, value_text(trim["corners"][corner]["before"]), value_text(trim["corners"][corner]["after"]),
             value_text(trim["corners"][corner]["iout"])] for corner in CORNERS]
    out += [table(["Corner", "Drift before (ppm/C)", "Drift after (ppm/C)", "Iout after the trim (uA)"], rows), ""]
    if trim["samples"]:
        rows = []
        for corner, pairs in trim["samples"].items():
            before, after = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
            rows.append([corner, len(pairs), value_text(statistics.mean(before)), value_text(max(before)),
                         value_text(statistics.mean(after)), value_text(max(after))])
        out += ["With mismatch samples:", "",
                table(["Corner", "Samples", "Mean before (ppm/C)", "Greatest before", "Mean after (ppm/C)",
                       "Greatest after"], rows), ""]
    out += [f"Over the model's draws (doc/records/model_trim.csv, {record_source}), the procedure above gives:", ""]
    rows = [[corner, record[corner]["draws"], value_text(record[corner]["before_median"]),
             value_text(record[corner]["before_p99"]), value_text(record[corner]["after_median"]),
             value_text(record[corner]["after_p99"]), value_text(record[corner]["after_max"]), record[corner]["clamped"],
             value_text(record[corner]["gain_p99"])]
            for corner in CORNERS]
    out += [table(["Corner", "Draws", "Median before (ppm/C)", "99th percentile before", "Median after (ppm/C)",
                   "99th percentile after", "Greatest after", "Clamped", "Best code's gain, 99th percentile (ppm/C)"],
                  rows), "",
            "The last column bounds what any table could gain: for each draw, the drift at the code of least box drift "
            "that the clamp allows, from the model's curves at every code, against the drift after the table's code.",
            ""]
    return out


def layout_section(blocks, where):
    """The drawn blocks, each with its picture, area, wiring, checks and own rows; blocks maps a cell to its
    block_run or None, where to the commit text of its run."""
    out = ["## Layout", "",
           "The square-root core, i1_gen and i2_gen are drawn by layout/sqrt_core.py, layout/i1_gen.py and "
           "layout/i2_gen.py (`make layout`). Each drawn block has a sign-off run of its own (signoff/NAME.toml) "
           "that checks its DRC, LVS and extraction and measures the block alone on its extracted netlist. The "
           "whole-circuit rows run on the extracted netlists of the core and i1_gen; i2_gen's extracted netlist holds "
           "a floating net for the body of each of its 92 rsil stripes, with which the whole-circuit runs stalled, so "
           "they take i2_gen from its schematic (signoff/pending). Every other block is simulated from its "
           "schematic.", ""]
    for cell in DRAWN:
        run = blocks.get(cell)
        out += [f"### {DRAWN_TITLES[cell]} ({cell})", "", f"![drawn {cell}]({cell}_layout.png)", ""]
        if run is None:
            out += [f"No sign-off run of {cell} was found, so its area, its checks and its own rows are not given.", ""]
            continue
        failed = [f"{name} {status}" for name, (status, _) in run["checks"].items() if status not in ("pass", "n/a")]
        lines = [f"From `signoff run signoff/{cell}.toml` {where.get(cell, '')}{run['date']}, which ended "
                 f"{run['verdict']}" + (f" ({', '.join(failed)})" if failed else "")
                 + (f" with {', '.join(run['not_run'])} not run." if run["not_run"] else ".")]
        lines.append(f"The cell covers {run['area']:.5g} um2." if run["area"] is not None else "The run gives no area.")
        lines.append(f"Extraction gives {run['wiring']:.4g} fF of wiring capacitance." if run["wiring"] is not None
                     else "The run gives no wiring capacitance.")
        out += [" ".join(lines), ""]
        checks = [[name.upper(), status, text] for name, (status, text) in run["checks"].items()
                  if name in ("drc", "lvs", "pex")]
        if checks:
            out += [table(["Check", "Status", "Result"], checks), ""]
        if run["rows"]:
            out += [table(["Parameter", "Min", "Max", "Unit", "Limit", "Result", "View"],
                          [[row["Row"], row["Least"], row["Greatest"], row["Unit"],
                            limit_text(row["Limit"], f"{cell} table.md"), result_text(row["Status"]),
                            f"extracted {cell} alone"] for row in run["rows"]]), ""]
        else:
            out += [f"The run gives no rows of {cell} alone.", ""]
    return out


def gather(options):
    spec = Path(options.signoff) / "spec"
    data = {}
    data["readme"] = readme_parts(ROOT / "README.md")
    data["pins"] = pin_table(data["readme"]["pins"], ROOT / "circuits/jointroot_bias.spice", ROOT / "benches/startup.sp")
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
    data["layout_png"] = {cell: ROOT / f"doc/{cell}_layout.png" for cell in DRAWN}
    missing = [str(path) for path in data["layout_png"].values() if not path.is_file()]
    if missing:
        raise InputError(f"no {', '.join(missing)} (run make layout)")

    data["report"] = signoff_report(Path(options.signoff) / "report.json")
    data["rows"] = signoff_rows(spec, data["rows_config"], spec / "table.md", spec / "values.csv")
    data["tc"] = {}
    for corner in CORNERS:
        code, points = tc_run(spec / "tc" / corner)
        data["tc"][corner] = (code, points, figure(read_text(spec / "tc" / corner / "command.log"),
                                                    spec / "tc" / corner / "command.log", "drift_ppm"))
    data["line"] = {corner: line_run(spec / "line" / corner / "run.log") for corner in CORNERS}
    data["offsets"] = {corner: comparator_offsets(spec, corner) for corner in CORNERS}
    data["trim"] = {corner: trim_run(spec / "trim" / corner / "run.log") for corner in CORNERS}
    data["model"] = {corner: model_run(spec / "model" / corner / "command.log") for corner in CORNERS}
    data["noise"] = {corner: noise_run(spec / "noise" / corner / "run.log") for corner in CORNERS}
    data["psrr"] = {corner: psrr_run(spec / "psrr" / corner / "run.log") for corner in CORNERS}
    data["supplies"] = supply_runs(spec)
    data["trim_drift"] = trim_figures(data["rows_config"], spec / "values.csv")
    data["views"] = {bench: bench_view(spec, bench)
                     for bench in ("tc", "line", "comparator", "trim", "model", "noise", "psrr")}
    data["block_folders"] = block_folders(options)
    data["blocks"] = {cell: block_run(folder, cell) for cell, folder in data["block_folders"].items()}

    checkout = Path(options.checkout) if options.checkout else checkout_of(options.signoff)
    if checkout is None:
        raise InputError(f"{options.signoff} lies in no git checkout; give the checkout that made it with --checkout")
    data["run_commit"], data["run_changed"] = run_commit(checkout, data["report"]["inputs"])

    records = Path(options.records)
    comments, rows = csv_rows(read_text(records / "model_yield.csv"), records / "model_yield.csv", YIELD_COLUMNS)
    data["yield_source"] = comments
    limits = (data["rows_config"]["iout"]["min"], data["rows_config"]["iout"]["max"])
    data["yield"] = yield_summary(rows, limits, records / "model_yield.csv")
    data["yield_iout"] = {corner: data["yield"][corner]["iout"] for corner in CORNERS if corner in data["yield"]}
    missing = [corner for corner in CORNERS if corner not in data["yield"]]
    if missing:
        raise InputError(f"{records / 'model_yield.csv'}: no draws at {', '.join(missing)}")
    comments, rows = csv_rows(read_text(records / "model_trim.csv"), records / "model_trim.csv", TRIM_COLUMNS)
    data["trim_source"] = comments
    data["trim_record"] = trim_record(rows, records / "model_trim.csv")
    comments, rows = csv_rows(read_text(records / "model_codes.csv"), records / "model_codes.csv", CODES_COLUMNS)
    data["codes_source"] = comments
    codes = codes_table(rows, records / "model_codes.csv")
    data["code_curves"], data["model_curves"] = {}, {}
    for corner in CORNERS:
        if corner not in codes:
            raise InputError(f"{records / 'model_codes.csv'}: no rows at {corner}")
        temp = float(data["corners"][corner]["temp"])
        curve, used = at_temperature(codes[corner], temp, records / "model_codes.csv")
        data["code_curves"][corner] = (curve, temp, used)
        frozen = data["tc"][corner][0]
        missing = [t for t in codes[corner] if frozen not in codes[corner][t]]
        if missing:
            raise InputError(f"{records / 'model_codes.csv'}: no code {frozen} at {corner}")
        data["model_curves"][corner] = {t: codes[corner][t][frozen] for t in sorted(codes[corner])}

    return data


def block_folders(options):
    """The sign-off folder of each drawn block: NAME in --drawn-signoff, which defaults to the folder beside
    --signoff, with --core-signoff in place of sqrt_core's."""
    base = Path(options.drawn_signoff) if options.drawn_signoff else Path(options.signoff).parent
    folders = {cell: base / cell for cell in DRAWN}
    if options.core_signoff:
        folders["sqrt_core"] = Path(options.core_signoff)
    return folders


def points_of(corners):
    return {name: {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
                   "vddd": corner.get("params", {}).get("vddd", 1.2), "res": corner.get("res", "typ")}
            for name, corner in corners.items() if name in CORNERS}


def write(data, options):
    corners = data["corners"]
    rows_config = data["rows_config"]
    report = data["report"]
    changed = data["run_changed"]
    signoff_name = (f"`signoff run signoff/jointroot_bias.toml` on commit {data['run_commit']}"
                    + (f" (its {', '.join(changed)} differ from that commit)" if changed else "")
                    + f", {report['date']}")
    data["run_name"] = signoff_name.replace("`", "")
    own = f"`make datasheet` on commit {data['own_commit']}"
    limits_iout = (rows_config["iout"]["min"], rows_config["iout"]["max"])
    views = data["views"]

    def records_name(comments):
        return ". ".join(comments) if comments else "no source line"

    out = ["<!-- generated by `make datasheet` (scripts/datasheet.py) from the last sign-off run and the model records; "
           "do not edit by hand -->", "", f"# {data['readme']['title']} datasheet", "", data["readme"]["intro"], ""]

    out += ["## Block diagram", "", "```", data["readme"]["diagram"], "```", ""]
    out += ["## Pins", "", data["pins"], ""]

    vdds = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]
    vddds = [corner.get("params", {}).get("vddd") for corner in corners.values()]
    vddds = [value for value in vddds if value is not None]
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

    out += ["## Electrical characteristics", "",
            f"From {signoff_name}, which ended {report['verdict']}"
            + ("." if report["verdict"] == "PASS" else ", so the design is not signed off.")
            + (f" Checks not run: {', '.join(report['not_run'])}." if report["not_run"] else "")
            + " Min and max are the least and greatest values over the conditions, and typ is the value at the tt "
            "corner where the row has one. Worst is the value that sign-off holds to the limit, with the place where it "
            "was taken. A stretch goal is printed but gates nothing.", ""]
    rows = []
    for row in data["rows"]:
        rows.append([row["about"], row["conditions"], value_text(row["least"]), value_text(row["typical"]),
                     value_text(row["greatest"]), f"{row['worst']} ({row['where']})" if row["worst"] else "",
                     row["limit"], row["unit"], row["result"], row["view"]])
    out += [table(["Parameter", "Conditions", "Min", "Typ", "Max", "Worst", "Limit", "Unit", "Result", "View"], rows), ""]
    used = list(dict.fromkeys(row["view"] for row in data["rows"]))
    out += ["The View column names what was simulated:", ""]
    out += [f"- *{view}* means {VIEW_NOTES.get(view, view)}." for view in used] + [""]

    figures = []

    def add(name, title, caption):
        figures.append((name, title, caption))

    def seen(view):
        return VIEW_NOTES.get(view, view)[0].upper() + VIEW_NOTES.get(view, view)[1:]

    temps = [temp for temp, _ in data["tc"]["tt"][1]]
    add("iout_temperature.png", "Output current against temperature",
        f"Iout at each corner's process and supply from {min(temps):g} to {max(temps):g} C, with the code calibrated at "
        f"{data['calibration_temp']:g} C and frozen through the override pins. The legend gives the code and the "
        f"box-method drift. {seen(views['tc'])}, tc bench of {signoff_name}.")
    add("iout_supply.png", "Output current against supply",
        f"Calibrated Iout with VDD stepped across its range at each corner's process and temperature. "
        f"{seen(views['line'])}, line bench of {signoff_name}.")
    used_text = "; ".join(f"{corner} at {temp:g} C" + (f", interpolated between the record's {used[0]:g} and {used[1]:g} C"
                                                        if len(used) == 2 else "")
                          for corner, (_, temp, used) in data["code_curves"].items())
    add("iout_code.png", "Output current against trim code",
        f"Left, Iout from the real-number model at every code at each corner's own temperature ({used_text}). Model, "
        f"from the record doc/records/model_codes.csv ({records_name(data['codes_source'])}). Right, the step of the "
        f"DAC between adjacent codes against inom, with the limits of the step row. {seen(views['trim'])} (out_dac "
        f"alone), trim bench of {signoff_name}.")
    start = data["startup"]
    add("startup.png", "Start-up and calibration",
        f"The supply ramps up, POR_N is released and the search runs. V(RCAL) is compared with VREFCAL once a bit, and "
        f"the output moves to IOUT when DONE rises (dotted line at {start['done_us']:.4g} us, "
        f"{start['figures']['t_done_us']:.4g} us after the end of the ramp). The final Iout is "
        f"{start['figures']['iout_ua']:.5g} uA at code {start['figures']['code']:.0f}. {seen('extracted core and i1_gen')}, "
        f"startup bench at tt, {own}.")
    add("vint_loop.png", "Vint loop gain and phase",
        "Loop gain of the Vint regulator, broken at the divider input, with the real load of i1_gen, the core and the "
        "DAC at the three corners. The arrows mark the phase margin at the unity-gain frequency. The sign-off row takes "
        "the lower of this margin and that of a heavier stand-in load in the same bench ("
        + ", ".join(f"{corner} {loop['pm_deg']:.3g} deg" for corner, loop in data["loops"].items())
        + f"). {seen('extracted core and i1_gen')}, vint_loop bench, {own}.")
    add("comparator_offset.png", "Comparator offset",
        f"Input-referred offset of the preamplifier and latch over the mismatch samples at each corner. "
        f"{seen(views['comparator'])} (comparator and level_down), comparator bench of {signoff_name}.")
    add("calibration_yield.png", "Calibration yield",
        f"Calibrated Iout over the model's draws at each corner, with the limits of {limits_iout[0]:g} and "
        f"{limits_iout[1]:g} uA (dashed). Model, from the same record as the table above.")
    noise_corners = "; ".join(f"{corner} {run['noise_int_na']:.3g} nA ({run['noise_int_ppm']:.3g} ppm of 10 uA)"
                              for corner, run in data["noise"].items())
    add("output_noise.png", "Output current noise",
        f"Noise density of Iout into the bias distribution's diode load, with the chain held at DAC code 16 and VTRIM 8 "
        f"after calibration, at each corner. The integral from 0.1 Hz to 100 kHz is {noise_corners}. "
        f"{seen(views['noise'])}, noise bench of {signoff_name}.")
    add("supply_rejection.png", "Supply rejection",
        f"Rejection of a ripple on VDD at Iout, as 20 log of Iout per volt over the change of Iout per volt of ripple, "
        f"so 40 dB means that 1 V of ripple moves Iout by 1 %. Same chain as the noise curve. "
        f"{seen(views['psrr'])}, psrr bench of {signoff_name}.")
    add("trim_drift.png", "Drift before and after the second-temperature trim",
        f"Box-method drift over the model's draws at each corner, before the trim (grey) and after it, with the "
        f"draws whose code the clamp moved. Model, from the record doc/records/model_trim.csv "
        f"({records_name(data['trim_source'])}).")
    add("model_temperature.png", "Model against transistors over temperature",
        f"Lines are Iout from the model at the code that the tc bench froze at each corner, from the record "
        f"doc/records/model_codes.csv ({records_name(data['codes_source'])}). Points are the "
        f"{VIEW_NOTES[views['tc']]}, tc bench of {signoff_name}.")

    def place(name):
        index, (_, title, caption) = next((index, entry) for index, entry in enumerate(figures, 1) if entry[0] == name)
        return [f"![{title}](plots/{name})", "", f"Figure {index}. {caption}", ""]

    out += ["## Typical curves", ""]
    for name, title, _ in figures:
        if name not in ("model_temperature.png", "calibration_yield.png", "output_noise.png", "supply_rejection.png",
                        "trim_drift.png"):
            out += [f"### {title}", "", *place(name)]

    out += ["## Calibration yield", "",
            f"The model calibrates each draw as the sequencer does and counts it as passing when the calibrated output "
            f"lies from {limits_iout[0]:g} to {limits_iout[1]:g} uA. Model, from the record doc/records/model_yield.csv "
            f"({records_name(data['yield_source'])}).", ""]
    rows = []
    for corner in CORNERS:
        entry = data["yield"][corner]
        rows.append([corner, entry["draws"], entry["passes"], f"{entry['yield_pct']:.4g}",
                     f"{entry['iout_min']:.5g} to {entry['iout_max']:.5g}", f"{entry['raw_min']:.5g} to {entry['raw_max']:.5g}",
                     f"{entry['code_min']} to {entry['code_max']}"])
    out += [table(["Corner", "Draws", "Pass", "Yield (%)", "Calibrated Iout (uA)", "Iout before calibration (uA)",
                   "Code"], rows), ""]
    out += place("calibration_yield.png")

    out += noise_section(data["noise"], data["psrr"])
    out += ["### Output current noise", "", *place("output_noise.png")]
    out += ["### Supply rejection", "", *place("supply_rejection.png")]
    out += supply_table(data["supplies"], data["line"])
    out += trim_section(data["trim_drift"], data["trim_record"], records_name(data["trim_source"]),
                        VIEW_NOTES.get(views["tc"], views["tc"]), signoff_name)
    out += place("trim_drift.png")

    model = data["model"]
    out += ["## Model against transistors", "",
            f"The model bench fits the real-number model's parameters to block runs at each corner, calibrates the "
            f"transistors in the start-up bench and runs the model at the code found. This is "
            f"{VIEW_NOTES.get(views['model'], views['model'])}, model bench of {signoff_name}.", ""]
    rows = []
    for corner in CORNERS:
        figures_ = model[corner]
        rows.append([corner, f"{figures_['code']:.0f}", f"{figures_['model_code']:.0f}", value_text(figures_["iout_ua"]),
                     value_text(figures_["iout_model_ua"]), value_text(figures_["error_pct"]),
                     value_text(figures_.get("iout_raw_ua")), value_text(figures_.get("iout_raw_model_ua"))])
    out += [table(["Corner", "Code, transistors", "Code, model", "Iout, transistors (uA)", "Iout, model (uA)",
                   "Difference (%)", "Raw Iout, transistors (uA)", "Raw Iout, model (uA)"], rows), ""]
    out += place("model_temperature.png")
    names = [name for name in model["tt"] if name not in MODEL_FIGURES]
    if names:
        out += ["The fitted parameters at each corner are:", ""]
        out += [table(["Parameter", *CORNERS], [[name, *(value_text(model[corner].get(name)) for corner in CORNERS)]
                                                 for name in names]), ""]

    where = {}
    for cell, run in data["blocks"].items():
        checkout = Path(options.checkout) if options.checkout else checkout_of(data["block_folders"][cell])
        where[cell] = f"on commit {git(checkout, 'rev-parse', '--short', 'HEAD').strip()}, " if run and checkout else ""
    out += layout_section(data["blocks"], where)

    out += ["## Not met", "",
            "These rows and parts are not met or not built yet (signoff/pending):", ""]
    out += [f"- `{key}`: {reason}" for key, reason in data["pending"]] if data["pending"] else ["- none"]
    out += [""]
    return "\n".join(out), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/jointroot_bias"), help="the sign-off run folder")
    parser.add_argument("--drawn-signoff", metavar="DIR",
                        help="the folder that holds the drawn blocks' own sign-off runs, DIR/sqrt_core, DIR/i1_gen and "
                             "DIR/i2_gen (default: the folder that holds --signoff)")
    parser.add_argument("--core-signoff", help="sqrt_core's own sign-off folder, in place of DIR/sqrt_core")
    parser.add_argument("--checkout", help="the checkout that made the sign-off run, where the folder lies outside it")
    parser.add_argument("--records", default=str(ROOT / "doc/records"))
    parser.add_argument("--stand-in", action="append", help="a drawn block's netlist (default: every drawn block extracted)")
    parser.add_argument("--runs", default=str(ROOT / "build/datasheet"), help="folder of the generator's own runs")
    parser.add_argument("--reuse-runs", action="store_true", help="take the start-up and loop data of the last runs")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--curves-only", metavar="SOURCE",
                        help="write only the noise and supply rejection plots from --signoff, which may be a signoff "
                             "sim, with SOURCE naming the command that made it")
    options = parser.parse_args()

    if options.curves_only:
        try:
            if not Path(options.signoff).is_dir():
                raise InputError(f"no sign-off folder {options.signoff}")
            views = curve_plots(Path(options.signoff) / "spec", options.curves_only, plot_setup(),
                                Path(options.out) / "plots")
        except InputError as error:
            sys.exit(f"datasheet: {error}")
        print(f"datasheet: wrote {Path(options.out) / 'plots'}/output_noise.png and supply_rejection.png "
              f"({views['noise']}, {views['psrr']})")
        return

    try:
        if not Path(options.signoff).is_dir():
            raise InputError(f"no sign-off folder {options.signoff}")
        stand_ins = [Path(path) for path in options.stand_in or [ROOT / f"build/extracted/{cell}.spice" for cell in WHOLE]]
        for path in stand_ins:
            if not path.is_file() and not options.reuse_runs:
                raise InputError(f"no {path} (run make extract)")
        data = gather(options)
        pyplot = plot_setup()
        data["own_commit"], data["startup"], data["loops"] = own_runs(points_of(data["corners"]), stand_ins,
                                                                      Path(options.runs), options.reuse_runs)
        text, figures = write(data, options)

        out = Path(options.out)
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            plot_temperature(pyplot, data["tc"], scratch / "iout_temperature.png")
            plot_supply(pyplot, data["line"], scratch / "iout_supply.png")
            plot_code(pyplot, {corner: (curve, temp) for corner, (curve, temp, _) in data["code_curves"].items()},
                      data["trim"], (data["rows_config"]["dac_step"]["min"], data["rows_config"]["dac_step"]["max"]),
                      (data["rows_config"]["iout"]["min"], data["rows_config"]["iout"]["max"]), scratch / "iout_code.png")
            plot_startup(pyplot, data["startup"], data["board"]["vrefcal"], scratch / "startup.png")
            plot_loop(pyplot, data["loops"], scratch / "vint_loop.png")
            plot_offsets(pyplot, data["offsets"], scratch / "comparator_offset.png")
            plot_model(pyplot, data["model_curves"], data["tc"], scratch / "model_temperature.png")
            plot_yield(pyplot, data["yield_iout"], (data["rows_config"]["iout"]["min"], data["rows_config"]["iout"]["max"]),
                       scratch / "calibration_yield.png")
            source = f"{data['run_name']}"
            plot_noise(pyplot, data["noise"], f"{data['views']['noise']}, noise bench of {source}",
                       scratch / "output_noise.png")
            plot_psrr(pyplot, data["psrr"], f"{data['views']['psrr']}, psrr bench of {source}",
                      scratch / "supply_rejection.png")
            plot_trim(pyplot, data["trim_record"], scratch / "trim_drift.png")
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
