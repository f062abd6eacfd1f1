#!/usr/bin/env python3
"""Records too long for the transistors, on the real-number model fitted at each sign-off corner: calibration
yield over fixed-seed draws of the mismatch terms, Iout at every code against temperature, the tester's table of
the second-temperature trim (at tt) and the drift before and after that trim. Results go to doc/records/, failures
too."""
import argparse
import datetime
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import model as bench  # noqa: E402
import trim_table  # noqa: E402

# sign-off corners: process, supply, temperature, passives, logic supply
CORNERS = {"tt": ("tt", 3.3, 27.0, "typ", 1.2), "slow": ("ss", 3.0, -40.0, "wcs", 1.08), "fast": ("ff", 3.6, 125.0, "bcs", 1.32)}

# one sigma of each draw, and where it came from. The mismatch terms are measured on the transistors by the
# attribution bench (signoff sim signoff/jointroot_bias.toml attribution --corner tt --samples 30 --at
# temp=-40,27,125, read by scripts/attribution.py); R is a global term that no mismatch bench measures
SIGMA = {"r": 0.14 / 3, "vr": 0.0183, "core_mv": 0.376, "cmp_mv": 0.955, "reg_mv": 3.06, "x_mv": 2.07, "i2": 0.0168,
         "mirror": 0.0070}
SIGMA_SOURCES = ("R 14 % as three sigma from the spread budget; Vr from the sigma of Vx (3.96 mV) over VR0; core loop "
                 "offset from four replicas of M1 to M4 at the chain's currents; comparator offset from the comparator "
                 "row at tt (.ci/run on 215ba8b, 30 samples); regulator from vint_reg's input offset with the divider's "
                 "ratio error referred to it; X offset from the error of I1 left over from Vint; i2_gen from the spread "
                 "of I2; mirrors from replicas of the I1, I2 and Io mirrors, (e1 + e2 - e4) / 2 + eo; all at 27 C, tt, "
                 "30 samples of the attribution bench on commit fa2b491 (8u/20u sinks and i2_gen mirror)")

# columns of a draw, as benches/model_run.sv reads them, and the sigma of each
DRAW_COLUMNS = ("r_scale", "vr_scale", "core_offset_mv", "cmp_offset_mv", "reg_offset_mv", "x_offset_mv", "i2_error",
                "mirror_error")
DRAW_SIGMAS = ("r", "vr", "core_mv", "cmp_mv", "reg_mv", "x_mv", "i2", "mirror")
LIMITS_UA = (9.7, 10.3)

# box-method drift points of the tc bench, the slope points of the trim, and the nominal tap
DRIFT_TEMPERATURES = (-40, -10, 27, 50, 75, 100, 125)
NOMINAL = 8
TAPS = 16

# table: draws at twice the measured sigmas, so that the slopes reach every code
TABLE_PARTS = 3000
TABLE_SCALE = 2.0
TABLE_SEED = 2027

# the drawn blocks whose extracted netlists stand in for their schematics, as in the whole circuit's configuration
WHOLE = ("sqrt_core", "i1_gen")
EXTRACTED = [str(ROOT / f"build/extracted/{cell}.spice") for cell in WHOLE]


def fitted(name, folder, stand_ins):
    process, vdd, temp, res, vddd = CORNERS[name]
    options = argparse.Namespace(folder=str(folder / name), jobs=1,
                                 ngrun=["--process", process, "--temp", str(temp), "--vdd", str(vdd), "--vddd", str(vddd),
                                        "--res", res, *(item for path in stand_ins for item in ("--stand-in", str(path)))])
    parameters, offset_mv = bench.blocks(options, temp, vdd)
    return parameters, offset_mv


def neutral_draws(count):
    """Draws that leave the model at its corner: scales of 1, offsets and errors of 0."""
    rows = np.zeros((count, len(DRAW_COLUMNS)))
    rows[:, :2] = 1.0
    return rows


def random_draws(generator, count, scale=1.0, keep=DRAW_SIGMAS):
    """count draws with the sigmas above times scale, for the terms in keep; the others stay neutral."""
    rows = neutral_draws(count)
    for column, name in enumerate(DRAW_SIGMAS):
        values = scale * SIGMA[name] * generator.standard_normal(count)
        if name in keep:
            rows[:, column] += values
    return rows


def box_drift(curve):
    """Box method over DRIFT_TEMPERATURES: the spread against the 27 C value, over the span, in ppm/K."""
    curve = np.asarray(curve, float)
    if curve.shape != (len(DRIFT_TEMPERATURES),) or not np.all(np.isfinite(curve)) or np.any(curve <= 0):
        raise ValueError(f"drift needs {len(DRIFT_TEMPERATURES)} positive values, got {curve}")
    room = curve[DRIFT_TEMPERATURES.index(27)]
    return float((curve.max() - curve.min()) / room / (DRIFT_TEMPERATURES[-1] - DRIFT_TEMPERATURES[0]) * 1e6)


def slope_ppm(curve):
    """The tester's slope from 27 to 125 C, in ppm/K."""
    room, hot = curve[DRIFT_TEMPERATURES.index(27)], curve[DRIFT_TEMPERATURES.index(125)]
    if not room > 0 or not hot > 0:
        raise ValueError(f"slope needs positive values at 27 and 125 C, got {room} and {hot}")
    return float((hot / room - 1) / 98 * 1e6)


def write_draws(path, rows, vtrims=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(f"{value:.9g}" for value in row) + ("" if vtrims is None else f" {int(vtrims[k])}")
             for k, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(output, name, count, width):
    """The count lines 'name = ...' of a model run, width fields each after the '='."""
    rows = [line.split()[2:] for line in output.splitlines() if line.startswith(f"{name} = ")]
    if len(rows) != count or any(len(row) != width for row in rows):
        sys.exit(f"model_records: {len(rows)} lines of {name} printed, {count} of {width} fields expected")
    return rows


def curves(target, rows, vtrims, folder, name, temp=27.0, vdd=3.3):
    """The model's io at DRIFT_TEMPERATURES for each draw at its vtrim, no search: an array [draw, temperature]."""
    path = write_draws(Path(folder) / f"{name}_curves.txt", rows, vtrims)
    output = bench.run_model(target, f"+temp_c={temp}", f"+vdd={vdd}", f"+curves={path}")
    found = printed(output, "curve", len(rows), 2 + len(DRIFT_TEMPERATURES))
    return np.array([[float(value) for value in row[2:]] for row in found])


def trims(target, rows, vtrims, folder, name, vdd):
    """A search at 27 C for each draw at its vtrim, then Iout at DRIFT_TEMPERATURES with the code found:
    [(code, raw current, curve)]."""
    path = write_draws(Path(folder) / f"{name}_trim.txt", rows, vtrims)
    output = bench.run_model(target, "+temp_c=27", f"+vdd={vdd}", f"+trim={path}")
    found = printed(output, "trim", len(rows), 4 + len(DRIFT_TEMPERATURES))
    for k, row in enumerate(found):
        if int(row[1]) != int(vtrims[k]):
            sys.exit(f"model_records: draw {k + 1} ran at vtrim {row[1]}, {vtrims[k]} expected")
    return [(int(row[2]), float(row[3]), np.array([float(value) for value in row[4:]])) for row in found]


def monotone_codes(slopes, drifts):
    """Codes that do not fall as the slope rises and give the least summed drift: drifts[part, code]. Returns the
    parts' order by slope and the code of each part in that order."""
    order = np.argsort(slopes, kind="stable")
    cost = np.asarray(drifts, float)[order]
    best = np.zeros_like(cost)
    choice = np.zeros(cost.shape, int)
    best[0] = cost[0]
    for part in range(1, len(cost)):
        running, where = np.inf, 0
        for code in range(cost.shape[1]):
            if best[part - 1, code] < running:
                running, where = best[part - 1, code], code
            best[part, code] = cost[part, code] + running
            choice[part, code] = where
    codes = np.zeros(len(cost), int)
    codes[-1] = int(np.argmin(best[-1]))
    for part in range(len(cost) - 1, 0, -1):
        codes[part - 1] = choice[part, codes[part]]
    return order, codes


def table_bounds(slopes, drifts, digits=1):
    """slope_min and slope_max of each code from the monotone codes, boundaries halfway between neighbouring parts."""
    order, codes = monotone_codes(slopes, drifts)
    sorted_slopes = np.asarray(slopes, float)[order]
    bounds = [-math.inf]
    for code in range(1, np.shape(drifts)[1]):
        below = np.nonzero(codes < code)[0]
        if not len(below):
            bounds.append(-math.inf)
        elif below[-1] == len(codes) - 1:
            bounds.append(math.inf)
        else:
            bounds.append(round((sorted_slopes[below[-1]] + sorted_slopes[below[-1] + 1]) / 2, digits))
    bounds.append(math.inf)
    return bounds[:-1], bounds[1:]


def yield_record(name, target, draws, seed, folder):
    """One search for each draw at the corner; the record keeps the columns of R, Vr, core and comparator offsets."""
    _, vdd, temp, _, _ = CORNERS[name]
    values = random_draws(np.random.default_rng(seed), draws)
    path = write_draws(folder / name / "draws.txt", values)
    output = bench.run_model(target, f"+temp_c={temp}", f"+vdd={vdd}", f"+draws={path}")
    rows = printed(output, "draw", draws, 4)
    return [(name, index + 1, *values[index][:4], float(iraw), int(code), float(iout))
            for index, (_, iraw, code, iout) in enumerate(rows)]


def code_record(name, target):
    _, vdd, temp, _, _ = CORNERS[name]
    output = bench.run_model(target, f"+temp_c={temp}", f"+vdd={vdd}", "+sweep")
    rows = [line.split()[2:] for line in output.splitlines() if line.startswith("point = ")]
    if len(rows) != 32 * 15:
        sys.exit(f"model_records: {len(rows)} points printed at {name}, {32 * 15} expected")
    return [(name, int(temp_c), int(code), float(iout)) for temp_c, code, iout in rows]


def table_record(target, folder, corner="tt"):
    """Rows of the tester's table from the model at a corner, the nominal part's drift at each code, and its slope."""
    _, vdd, _, _, _ = CORNERS[corner]
    parts = random_draws(np.random.default_rng(TABLE_SEED), TABLE_PARTS, TABLE_SCALE)
    rows = np.vstack([neutral_draws(1), parts])
    found = curves(target, np.repeat(rows, TAPS, axis=0), np.tile(np.arange(TAPS), len(rows)), folder, "table", vdd=vdd)
    found = found.reshape(len(rows), TAPS, len(DRIFT_TEMPERATURES))
    drifts = np.array([[box_drift(curve) for curve in part] for part in found])
    slopes = np.array([slope_ppm(part[NOMINAL]) for part in found])
    low, high = table_bounds(slopes[1:], drifts[1:])
    room = DRIFT_TEMPERATURES.index(27)
    scale = found[0, :, room] / found[0, NOMINAL, room]
    return [(code, low[code], high[code], float(scale[code])) for code in range(TAPS)], drifts[0], slopes[0]


def table_lines(rows):
    """The header and one line a code of a table without bands."""
    return [",".join(trim_table.HEADER), *(f"{code},{low:.1f},{high:.1f},{scale:.5f}" for code, low, high, scale in rows)]


def band_edges(codes):
    """{corner: (code_min, code_max)} from the nominal calibration code of each corner: each band reaches halfway to
    its neighbours' codes, and together they cover every code."""
    ordered = sorted(codes.items(), key=lambda item: item[1])
    edges = [0, *((low + high) // 2 + 1 for (_, low), (_, high) in zip(ordered, ordered[1:])), trim_table.CAL_CODES]
    return {name: (edges[k], edges[k + 1] - 1) for k, (name, _) in enumerate(ordered)}


def banded_lines(bands):
    """The header and one line a code and band of doc/records/trim_table.csv: bands is [(code_min, code_max, rows)]."""
    return [",".join(trim_table.BANDED),
            *(f"{first},{last},{code},{low:.1f},{high:.1f},{scale:.5f}"
              for first, last, rows in sorted(bands) for code, low, high, scale in rows)]


def trim_record(name, target, table, draws, seed, folder):
    """The production trim on the model: calibration at VTRIM 8 and 27 C, the slope from 27 to 125 C, the table's
    code and the clamp, a new calibration at 27 C, and the drift with the code frozen before and after."""
    _, vdd, _, _, _ = CORNERS[name]
    values = random_draws(np.random.default_rng(seed), draws)
    first = trims(target, values, [NOMINAL] * draws, folder / name, "first", vdd)
    chosen = [trim_table.choose(table, slope_ppm(curve), code) for code, _, curve in first]
    second = trims(target, values, [vtrim for vtrim, _, _ in chosen], folder / name, "second", vdd)
    room = DRIFT_TEMPERATURES.index(27)
    best = best_codes(target, values, [code for code, _, _ in first], table, folder / name, vdd)
    return [(name, index + 1, slope_ppm(before[2]), wanted, vtrim, int(clamped), before[0], after[0], before[2][room],
             after[2][room], box_drift(before[2]), box_drift(after[2]), *best[index])
            for index, (before, (vtrim, wanted, clamped), after) in enumerate(zip(first, chosen, second))]


def best_codes(target, rows, cal_codes, table, folder, vdd):
    """(code, drift) of least box drift for each draw over the VTRIM codes that the clamp allows it, from the
    model's curves at every code: the most that any table, however indexed, could give that draw."""
    found = curves(target, np.repeat(rows, TAPS, axis=0), np.tile(np.arange(TAPS), len(rows)), folder, "taps", vdd=vdd)
    found = found.reshape(len(rows), TAPS, len(DRIFT_TEMPERATURES))
    result = []
    for part, cal_code in zip(found, cal_codes):
        band = trim_table.band_of(table, cal_code)
        allowed = [code for code in range(TAPS) if code == NOMINAL
                   or trim_table.SEARCH_LIMITS[0] <= band.search_code(code, cal_code) <= trim_table.SEARCH_LIMITS[1]]
        drifts = {code: box_drift(part[code]) for code in allowed}
        code = min(drifts, key=drifts.get)
        result.append((code, drifts[code]))
    return result


def commit():
    found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "") if found.returncode == 0 else "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("yield", "codes", "table", "trim"))
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--stand-in", action="append",
                        help="a drawn block's netlist for the block fits (default: every drawn block extracted)")
    parser.add_argument("--folder", default=str(ROOT / "build/records"))
    parser.add_argument("--out", default=str(ROOT / "doc/records"))
    options = parser.parse_args()
    if options.draws < 1:
        sys.exit("model_records: --draws must be 1 or more")
    stand_ins = [Path(path) for path in (options.stand_in or EXTRACTED) if path]
    for path in stand_ins:
        if not path.is_file():
            sys.exit(f"model_records: no {path} (run make extract first, or give --stand-in '')")
    folder, out = Path(options.folder), Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    table = None
    if options.record == "trim":
        try:
            table = trim_table.load(out / "trim_table.csv")
        except trim_table.TrimTableError as error:
            sys.exit(f"model_records: {error} (make trim-table writes it)")

    names = list(CORNERS)
    with ThreadPoolExecutor(3) as pool:
        fits = dict(zip(names, pool.map(lambda name: fitted(name, folder, stand_ins), names)))
    view = f"extracted {' and '.join(path.stem for path in stand_ins)}" if stand_ins else "schematic"
    target = f"model-{options.record}" if options.record != "table" else "trim-table"
    stamp = (f"# generated by `make {target}` (scripts/model_records.py {options.record}) on {datetime.date.today()}, "
             f"commit {commit()}; model parameters fitted from block decks at each corner "
             f"on the {view}\n")
    sigmas = ", ".join(f"{name} {SIGMA[name]:.4g}" for name in DRAW_SIGMAS)

    lines = []
    if options.record == "yield":
        stamp += (f"# {options.draws} draws a corner, seed {options.seed}, sigma: {sigmas} (mV for offsets, fractions "
                  f"otherwise); the terms past the comparator offset are drawn but not listed; pass = calibrated Iout "
                  f"within {LIMITS_UA[0]} to {LIMITS_UA[1]} uA\n# sigmas: {SIGMA_SOURCES}\n")
        lines.append("corner,draw,r_scale,vr_scale,core_offset_mv,cmp_offset_mv,iout_raw_ua,code,iout_ua,pass")
        for name, (parameters, _) in fits.items():
            model = bench.compile_model(parameters, folder / name / "model")
            rows = yield_record(name, model, options.draws, options.seed, folder)
            passed = 0
            for row in rows:
                ok = LIMITS_UA[0] <= row[-1] <= LIMITS_UA[1]
                passed += ok
                lines.append(",".join([row[0], str(row[1]), *(f"{value:.6g}" for value in row[2:7]), str(row[7]),
                                       f"{row[8]:.6g}", str(int(ok))]))
            iouts = [row[-1] for row in rows]
            print(f"{name}: yield {100 * passed / len(rows):.2f}% of {len(rows)}, calibrated Iout {min(iouts):.4f} to "
                  f"{max(iouts):.4f} uA, codes {min(row[7] for row in rows)} to {max(row[7] for row in rows)}")
        path = out / "model_yield.csv"
    elif options.record == "codes":
        lines.append("corner,temp_c,code,iout_ua")
        for name, (parameters, _) in fits.items():
            rows = code_record(name, bench.compile_model(parameters, folder / name / "model"))
            lines += [f"{row[0]},{row[1]},{row[2]},{row[3]:.6g}" for row in rows]
            print(f"{name}: {len(rows)} points, Iout {min(row[3] for row in rows):.4f} to {max(row[3] for row in rows):.4f} uA")
        path = out / "model_codes.csv"
    elif options.record == "table":
        bands, codes = [], {}
        for name, (parameters, _) in fits.items():
            model = bench.compile_model(parameters, folder / name / "model")
            rows, nominal, slope = table_record(model, folder / name, name)
            codes[name] = trims(model, neutral_draws(1), [NOMINAL], folder / name, "nominal", CORNERS[name][1])[0][0]
            bands.append((name, rows))
            best = int(np.argmin(nominal))
            print(f"nominal part at {name}: calibration code {codes[name]}, slope {slope:+.1f} ppm/K at VTRIM 8, box "
                  "drift by code " + " ".join(f"{code}:{value:.1f}" for code, value in enumerate(nominal))
                  + f"; least at code {best}")
        edges = band_edges(codes)
        stamp += (f"# {TABLE_PARTS} parts drawn at {TABLE_SCALE:g} times the model's sigmas (seed {TABLE_SEED}; {sigmas}) "
                  f"at each corner, each at every VTRIM code after a calibration at 27 C; the slope is that of VTRIM 8 "
                  f"from 27 to 125 C, and each slope takes the code of least box-method drift (-40 to 125 C) with codes "
                  f"rising with the slope; raw_scale is io at 27 C at each code over code 8. The first calibration's code "
                  f"picks the band, and each corner's band reaches halfway to the next corner's nominal code ("
                  + ", ".join(f"{name} code {codes[name]}, band {low} to {high}" for name, (low, high) in edges.items())
                  + ")\n")
        lines += banded_lines([(*edges[name], rows) for name, rows in bands])
        for name, rows in bands:
            print(f"  {name}, codes {edges[name][0]} to {edges[name][1]}: " + ", ".join(
                f"{code}: {low:.1f} to {high:.1f}" for code, low, high, _ in rows))
        path = out / "trim_table.csv"
    else:
        stamp += (f"# {options.draws} draws a corner, seed {options.seed}, sigma: {sigmas} (mV for offsets, fractions "
                  f"otherwise); table doc/records/trim_table.csv through scripts/trim_table.choose; drift by the box "
                  f"method at {', '.join(map(str, DRIFT_TEMPERATURES))} C with the code frozen; iout in uA at 27 C after "
                  f"each calibration; vtrim_best and drift_best_ppm are the code of least box drift among those the clamp allows "
                  f"and its drift, from the model's curves at every code\n# sigmas: {SIGMA_SOURCES}\n")
        lines.append("corner,draw,slope_ppm,vtrim_table,vtrim,clamped,code,code_trimmed,iout_ua,iout_trimmed_ua,drift_ppm,"
                     "drift_trimmed_ppm,vtrim_best,drift_best_ppm")
        for name, (parameters, _) in fits.items():
            model = bench.compile_model(parameters, folder / name / "model")
            rows = trim_record(name, model, table, options.draws, options.seed, folder)
            lines += [f"{row[0]},{row[1]},{row[2]:.4f},{row[3]},{row[4]},{row[5]},{row[6]},{row[7]},{row[8]:.6g},"
                      f"{row[9]:.6g},{row[10]:.4f},{row[11]:.4f},{row[12]},{row[13]:.4f}" for row in rows]
            print(trim_summary(name, rows))
        path = out / "model_trim.csv"
    path.write_text(stamp + "\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def trim_summary(name, rows):
    """One corner of the trim record in words."""
    before = np.array([row[10] for row in rows])
    after = np.array([row[11] for row in rows])
    trimmed = np.array([row[9] for row in rows])
    gain = after - np.array([row[13] for row in rows])
    inside = np.count_nonzero((trimmed >= LIMITS_UA[0]) & (trimmed <= LIMITS_UA[1]))
    return (f"{name}: drift before the trim mean {before.mean():.1f}, 95th percentile {np.percentile(before, 95):.1f}, "
            f"worst {before.max():.1f} ppm/K; after mean {after.mean():.1f}, 95th percentile {np.percentile(after, 95):.1f}, "
            f"worst {after.max():.1f} ppm/K; {sum(row[5] for row in rows)} of {len(rows)} clamped; calibrated Iout after "
            f"the trim {trimmed.min():.4f} to {trimmed.max():.4f} uA, {inside} of {len(rows)} within {LIMITS_UA[0]} to "
            f"{LIMITS_UA[1]} uA; the best allowed code would gain at most {np.percentile(gain, 99):.1f} ppm/K at the 99th "
            f"percentile ({np.count_nonzero(gain > 0)} draws off their best code)")


if __name__ == "__main__":
    main()
