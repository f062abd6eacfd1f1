#!/usr/bin/env python3
"""Mismatch sources of the drift, from a run of the attribution bench with samples at three temperatures: the sigma
of each source at each temperature, the sigma of its change over temperature, its temperature coefficient, and the
drift that each explains through the real-number model fitted at tt."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_records as records  # noqa: E402

FIGURES = ("i1_ua", "i2_ua", "io_ua", "vint_v", "vx_v", "reg_offset_mv", "divider_ratio", "core_error_pct",
           "loop_offset_mv", "mirror_i1_pct", "mirror_i2_pct", "mirror_m4_pct", "mirror_io_pct", "i2_pair_ua",
           "i2_mirror_ua", "i2_copy_ua", "i2_resistor_ua")
RUN = re.compile(r"temp_(-?[0-9.]+)_sample_([0-9]+)$")

# sources as the model draws them, and the unit of each
MODEL_SOURCES = {"vref_mv": "vref (Vx)", "regulator_mv": "regulator and divider", "x_offset_mv": "i1_gen pair",
                 "i2_pct": "i2_gen", "loop_mv": "core loop", "mirror_pct": "core mirrors"}
REPORTED = ("vref_mv", "reg_pair_mv", "divider_pct", "regulator_mv", "x_offset_mv", "i2_pct", "i2_pair_pct",
            "i2_mirror_pct", "i2_copy_pct", "i2_resistor_pct", "loop_mv",
            "mirror_i1_pct", "mirror_i2_pct", "mirror_m4_pct", "mirror_io_pct", "mirror_pct", "core_total_pct")


class AttributionError(ValueError):
    pass


def read_runs(folder):
    """(temperatures, samples, {(temp_c, sample): {figure: value}}) from the runs of `signoff sim ... attribution`."""
    base = Path(folder) / "spec" / "attribution"
    if not base.is_dir():
        raise AttributionError(f"no runs of the attribution bench in {base}")
    runs = {}
    for run in sorted(base.iterdir()):
        match = RUN.search(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise AttributionError(f"{run.name}: no run.log")
        text = log.read_text()
        values = {}
        for name in FIGURES:
            found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
            if len(found) != 1:
                raise AttributionError(f"{run.name}: {len(found)} values of {name}, expected one")
            try:
                values[name] = float(found[0])
            except ValueError:
                raise AttributionError(f"{run.name}: {name} = {found[0]} is not a number") from None
            if not math.isfinite(values[name]):
                raise AttributionError(f"{run.name}: {name} is not finite")
        runs[(float(match[1]), int(match[2]))] = values
    temps = sorted({temp for temp, _ in runs})
    samples = sorted({sample for _, sample in runs})
    if 27.0 not in temps or len(temps) < 3:
        raise AttributionError(f"temperatures {temps}: 27 C and two more are needed")
    if len(samples) < 3:
        raise AttributionError(f"{len(samples)} samples, at least 3 needed")
    missing = [(temp, sample) for temp in temps for sample in samples if (temp, sample) not in runs]
    if missing:
        raise AttributionError(f"runs missing: {missing[:5]}")
    return temps, samples, runs


def sources(temps, samples, runs, vtp_of):
    """Each source as an array [temperature, sample]: offsets in mV, relative errors in percent. vtp_of(temp_c) is
    the model's |Vtp| of i1_gen's pair, which turns the error of I1 left over from Vint into an offset of X."""
    def figure(name):
        return np.array([[runs[(temp, sample)][name] for sample in samples] for temp in temps])

    def centred(values):
        return values - values.mean(axis=1, keepdims=True)

    vint, vx, ratio = figure("vint_v"), figure("vx_v"), figure("divider_ratio")
    x = np.array([[vint[k].mean() - 2 * vtp_of(temp)] for k, temp in enumerate(temps)])
    mirrors = {name: figure(f"mirror_{name}_pct") for name in ("i1", "i2", "m4", "io")}
    found = {"vref_mv": centred(vx) * 1e3,
             "reg_pair_mv": figure("reg_offset_mv"),
             "divider_pct": centred(ratio) / ratio.mean() * 100,
             "regulator_mv": centred(vint / ratio.mean() - vx) * 1e3,
             "x_offset_mv": (x / 2 * centred(np.log(figure("i1_ua"))) - centred(vint)) * 1e3,
             "i2_pct": centred(np.log(figure("i2_ua"))) * 100,
             **{f"i2_{group}_pct": centred(np.log(figure(f"i2_{group}_ua"))) * 100
                for group in ("pair", "mirror", "copy", "resistor")},
             "loop_mv": figure("loop_offset_mv"),
             **{f"mirror_{name}_pct": values for name, values in mirrors.items()},
             "mirror_pct": (mirrors["i1"] + mirrors["i2"] - mirrors["m4"]) / 2 + mirrors["io"],
             "core_total_pct": centred(np.log1p(figure("core_error_pct") / 100)) * 100}
    return found


def temperature_coefficient(values, temps):
    """Per kelvin, the c of value(T) = value(27 C) (1 + c (T - 27)) that fits the samples best."""
    reference = temps.index(27.0)
    base = values[reference] - values[reference].mean()
    if not np.any(base):
        raise AttributionError("a source has no spread at 27 C")
    ratios, offsets = [], []
    for k, temp in enumerate(temps):
        if k == reference:
            continue
        ratios.append(float(np.dot(values[k] - values[k].mean(), base) / np.dot(base, base)) - 1)
        offsets.append(temp - 27.0)
    return float(np.dot(ratios, offsets) / np.dot(offsets, offsets))


def model_draws(found, temps, samples, parameters):
    """Model draws at 27 C for each sample: rows of records.DRAW_COLUMNS, each source in the model's unit."""
    room = temps.index(27.0)
    rows = np.zeros((len(samples), len(records.DRAW_COLUMNS)))
    rows[:, 0] = 1.0
    rows[:, 1] = 1 + found["vref_mv"][room] * 1e-3 / parameters["VR0"]
    rows[:, 2] = found["loop_mv"][room]
    rows[:, 4] = found["regulator_mv"][room]
    rows[:, 5] = found["x_offset_mv"][room]
    rows[:, 6] = found["i2_pct"][room] / 100
    rows[:, 7] = found["mirror_pct"][room] / 100
    return rows


# draws of the model for the effect of a larger area
HALVING_DRAWS = 1000
HALVING_SEED = 2026

# the columns of a draw that each model source sets
SOURCE_COLUMNS = {"vref_mv": 1, "loop_mv": 2, "regulator_mv": 4, "x_offset_mv": 5, "i2_pct": 6, "mirror_pct": 7}


def shares(curves_of, draws):
    """Box drift and 27 to 125 C slope of the nominal part, of each source alone and of all together.
    curves_of(rows) gives the model's io at records.DRIFT_TEMPERATURES for each row of draws at VTRIM 8."""
    neutral = records.neutral_draws(1)
    rows = [neutral]
    for column in SOURCE_COLUMNS.values():
        alone = records.neutral_draws(len(draws))
        alone[:, column] = draws[:, column]
        rows.append(alone)
    rows.append(draws)
    curves = curves_of(np.vstack(rows))
    drift = np.array([records.box_drift(curve) for curve in curves])
    slope = np.array([records.slope_ppm(curve) for curve in curves])
    result = {"nominal": (drift[0], slope[0])}
    count = len(draws)
    for k, name in enumerate([*SOURCE_COLUMNS, "all"]):
        part = slice(1 + k * count, 1 + (k + 1) * count)
        result[name] = (drift[part], slope[part] - slope[0])
    return result


def halving(curves_of, draws):
    """Box drift and 27 to 125 C slope shift of the draws as they are ("all") and with each source halved, as four
    times its devices' area would give."""
    neutral = records.neutral_draws(1)
    rows = [neutral, draws]
    for column in SOURCE_COLUMNS.values():
        halved = draws.copy()
        halved[:, column] = (draws[:, column] + neutral[0, column]) / 2
        rows.append(halved)
    curves = curves_of(np.vstack(rows))
    drift = np.array([records.box_drift(curve) for curve in curves])
    slope = np.array([records.slope_ppm(curve) for curve in curves])
    count = len(draws)
    return {name: (drift[1 + k * count:1 + (k + 1) * count], slope[1 + k * count:1 + (k + 1) * count] - slope[0])
            for k, name in enumerate(["all", *SOURCE_COLUMNS])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sim", help="the --out folder of the attribution bench's signoff sim run")
    parser.add_argument("--stand-in", action="append", help="a drawn block's netlist (default: every drawn block extracted)")
    parser.add_argument("--folder", default=str(ROOT / "build/attribution"))
    options = parser.parse_args()
    try:
        temps, samples, runs = read_runs(options.sim)
    except AttributionError as error:
        sys.exit(f"attribution: {error}")
    folder = Path(options.folder)
    parameters, _ = records.fitted("tt", folder, [Path(path) for path in (options.stand_in or records.EXTRACTED) if path])

    def vtp_of(temp):
        dt = temp + 273.15 - 300.15
        return parameters["VTP0"] - parameters["KT"] * dt - parameters["KT2"] * dt * dt

    try:
        found = sources(temps, samples, runs, vtp_of)
    except AttributionError as error:
        sys.exit(f"attribution: {error}")
    hot, cold = temps.index(max(temps)), temps.index(min(temps))
    print(f"{len(samples)} samples at {', '.join(f'{temp:g}' for temp in temps)} C")
    print("source: sigma at each temperature; sigma of the change from the coldest to the hottest; temperature "
          "coefficient of each sample's value (1/K)")
    for name in REPORTED:
        values = found[name]
        sigmas = " ".join(f"{np.std(row, ddof=1):.4g}" for row in values)
        change = np.std(values[hot] - values[cold], ddof=1)
        print(f"  {name}: {sigmas}; change {change:.3g}; tc {temperature_coefficient(values, temps):+.3g}")

    target = records.bench.compile_model(parameters, folder / "tt" / "model")
    result = shares(lambda rows: records.curves(target, rows, [records.NOMINAL] * len(rows), folder / "tt", "attribution"),
                    model_draws(found, temps, samples, parameters))
    drift, slope = result["nominal"]
    print(f"model at tt, VTRIM 8, each sample's sources at 27 C: nominal part {drift:.1f} ppm/K box, slope "
          f"{slope:+.1f} ppm/K from 27 to 125 C")
    total = sum(np.var(result[name][1], ddof=1) for name in SOURCE_COLUMNS)
    for name in [*SOURCE_COLUMNS, "all"]:
        drifts, shifts = result[name]
        share = f", {100 * np.var(shifts, ddof=1) / total:.0f} % of the summed slope variance" if name != "all" else ""
        print(f"  {MODEL_SOURCES.get(name, 'all sources')}: drift mean {drifts.mean():.1f}, worst {drifts.max():.1f} "
              f"ppm/K; slope shift sigma {np.std(shifts, ddof=1):.1f} ppm/K{share}")
    draws = records.random_draws(np.random.default_rng(HALVING_SEED), HALVING_DRAWS)
    result = halving(lambda rows: records.curves(target, rows, [records.NOMINAL] * len(rows), folder / "tt", "halving"),
                     draws)
    print(f"model at tt, VTRIM 8, {HALVING_DRAWS} draws (seed {HALVING_SEED}) at the sigmas of scripts/model_records.py, "
          f"and with one source halved, as four times its area would give:")
    for name in ["all", *SOURCE_COLUMNS]:
        drifts, shifts = result[name]
        print(f"  {'as drawn' if name == 'all' else MODEL_SOURCES[name] + ' halved'}: drift mean {drifts.mean():.1f}, "
              f"95th percentile {np.percentile(drifts, 95):.1f}, worst {drifts.max():.1f} ppm/K; slope shift sigma "
              f"{np.std(shifts, ddof=1):.1f} ppm/K")

if __name__ == "__main__":
    main()
