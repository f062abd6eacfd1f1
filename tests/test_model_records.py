#!/usr/bin/env python3
"""The arithmetic of the model's records and of the drift attribution on made-up inputs with known answers, and
their failure on a missing or garbled input."""
import math
import random
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import attribution  # noqa: E402
import model_records as records  # noqa: E402
import trim_table  # noqa: E402


def raises(call, *arguments, error=ValueError):
    try:
        call(*arguments)
    except error:
        return True
    except SystemExit:
        return error is SystemExit
    return False


def test_drift_and_slope():
    """A curve 1 % high at -40 C and 0.5 % low at 75 C against 27 C: 1.5 % over 165 K; a rising and a falling slope."""
    curve = [10.1, 10.05, 10.0, 9.98, 9.95, 10.0, 10.049]
    misses = []
    if abs(records.box_drift(curve) - 0.015 / 165 * 1e6) > 1e-6:
        misses.append(f"box drift {records.box_drift(curve)}, expected {0.015 / 165 * 1e6}")
    if abs(records.slope_ppm(curve) - 0.0049 / 98 * 1e6) > 1e-6:
        misses.append(f"slope {records.slope_ppm(curve)}, expected {0.0049 / 98 * 1e6}")
    falling = curve[:6] + [9.9]
    if abs(records.slope_ppm(falling) + 0.01 / 98 * 1e6) > 1e-6:
        misses.append(f"slope of a falling curve {records.slope_ppm(falling)}, expected {-0.01 / 98 * 1e6}")
    for what, bad in (("short", curve[:6]), ("negative", curve[:3] + [-1.0] + curve[4:]), ("nan", [math.nan] * 7)):
        if not raises(records.box_drift, bad):
            misses.append(f"box drift of a {what} curve passed")
    return misses


def made_up_parts(count, seed):
    """Parts whose best code is 8 + round(slope / 15), drift growing 10 ppm/K a code away from it."""
    generator = random.Random(seed)
    slopes = [generator.uniform(-150, 150) for _ in range(count)]
    drifts = [[40 + 10 * abs(code - 8 - slope / 15) for code in range(16)] for slope in slopes]
    return slopes, drifts


def test_table():
    """Bounds halfway between codes 15 ppm/K apart, whatever order the parts come in; the rows load as a table and
    send a high slope above code 8 and a low one below it."""
    misses = []
    slopes, drifts = made_up_parts(4000, 1)
    for order in ("given", "reversed"):
        if order == "reversed":
            slopes, drifts = slopes[::-1], drifts[::-1]
        low, high = records.table_bounds(slopes, drifts)
        wanted = [-math.inf] + [15 * (code - 8) - 7.5 for code in range(1, 16)]
        if low[0] != -math.inf or high[-1] != math.inf or any(abs(a - b) > 0.3 for a, b in zip(low[1:], wanted[1:])):
            misses.append(f"{order}: bounds {low}, expected about {wanted}")
    rows = [(code, low[code], high[code], 1 + 0.006 * (code - 8)) for code in range(16)]
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "table.csv"
        path.write_text("# made-up\n" + "\n".join(records.table_lines(rows)) + "\n")
        table = trim_table.load(path)
    if not table.code_for(60.0) > 8 or not table.code_for(-60.0) < 8 or table.code_for(0.0) != 8:
        misses.append(f"codes {table.code_for(-60.0)}, {table.code_for(0.0)}, {table.code_for(60.0)} for -60, 0, 60 ppm/K")
    return misses


def test_bands():
    """Calibration code bands halfway between the corners' nominal codes, in any order, written and read back: a
    fast part (low code) takes its band's code, a slow part its own."""
    misses = []
    for codes in ({"fast": 7, "tt": 16, "slow": 22}, {"slow": 22, "tt": 16, "fast": 7}):
        edges = records.band_edges(codes)
        if edges != {"fast": (0, 11), "tt": (12, 19), "slow": (20, 31)}:
            misses.append(f"bands {edges} for {codes}")
    rows = {name: [(code, -math.inf if code == 0 else 15 * (code - 8) - 7.5 + shift,
                    math.inf if code == 15 else 15 * (code - 7) - 7.5 + shift, 1 + 0.006 * (code - 8)) for code in range(16)]
            for name, shift in (("fast", 30.0), ("tt", 0.0), ("slow", -15.0))}
    edges = records.band_edges({"fast": 7, "tt": 16, "slow": 22})
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "table.csv"
        path.write_text("\n".join(records.banded_lines([(*edges[name], rows[name]) for name in rows])) + "\n")
        table = trim_table.load(path)
    got = [trim_table.choose(table, 30.0, code)[0] for code in (7, 16, 22)]
    if got != [8, 10, 11]:
        misses.append(f"codes {got} for a slope of 30 ppm/K at calibration codes 7, 16 and 22, expected [8, 10, 11]")
    return misses


def test_monotone_codes():
    """Noisy best codes come out rising with the slope, and the summed drift is no worse than any rising rule tried."""
    slopes, drifts = made_up_parts(300, 2)
    generator = np.random.default_rng(3)
    drifts = np.array(drifts) + generator.normal(0, 4, (300, 16))
    order, codes = records.monotone_codes(slopes, drifts)
    misses = []
    if np.any(np.diff(codes) < 0):
        misses.append("codes fall as the slope rises")
    best = drifts[order, codes].sum()
    for shift in (-1, 0, 1):
        rule = np.clip(np.round(8 + np.asarray(slopes)[order] / 15).astype(int) + shift, 0, 15)
        if drifts[order, rule].sum() < best - 1e-9:
            misses.append(f"a rising rule shifted by {shift} gives less drift than the table")
    return misses


def write_runs(folder, values, temps=(-40.0, 27.0, 125.0), samples=(1, 2, 3, 4)):
    """Run folders as signoff sim leaves them; values(temp, sample) gives the figures of a run."""
    for temp in temps:
        for sample in samples:
            run = Path(folder) / "spec" / "attribution" / f"tt_temp_{temp}_sample_{sample}"
            run.mkdir(parents=True, exist_ok=True)
            (run / "run.log").write_text("\n".join(f"{name} = {value}" for name, value in values(temp, sample).items()) + "\n")


def figures(temp, sample, tc=-2e-3):
    """Vx spread of sample mV, mirror error of the i1 mirror 0.5 % a sample, falling as 1 + tc (T - 27)."""
    base = {name: 0.0 for name in attribution.FIGURES}
    base |= {"i1_ua": 0.9, "i2_ua": 1.0 + 0.01 * sample, "io_ua": 0.95, "vint_v": 2.3, "vx_v": 1.0 + 1e-3 * sample,
             "divider_ratio": 2.3, "loop_offset_mv": 0.1 * sample * (1 if sample % 2 else -1),
             "i2_pair_ua": 1.0, "i2_mirror_ua": 1.0, "i2_copy_ua": 1.0, "i2_resistor_ua": 1.0 + 0.01 * sample}
    base["mirror_i1_pct"] = 0.5 * (sample - 2.5) * (1 + tc * (temp - 27))
    return base


def test_attribution():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        write_runs(scratch, figures)
        temps, samples, runs = attribution.read_runs(scratch)
        found = attribution.sources(temps, samples, runs, lambda temp: 0.6)
        vref = np.std(found["vref_mv"][1], ddof=1)
        if abs(vref - np.std([1, 2, 3, 4], ddof=1)) > 1e-9:
            misses.append(f"vref sigma {vref} mV, expected {np.std([1, 2, 3, 4], ddof=1)}")
        if np.max(np.abs(found["regulator_mv"] + found["vref_mv"])) > 1e-9:
            misses.append("with vint held, the regulator term is not minus the vref term")
        mirror = found["mirror_pct"]
        if abs(mirror[1][3] - 0.5 * 0.5 * 1.5) > 1e-9:
            misses.append(f"combined mirror error {mirror[1][3]}, expected half of the i1 mirror's")
        for tc in (-2e-3, 1e-3):
            write_runs(scratch, lambda temp, sample: figures(temp, sample, tc))
            temps, samples, runs = attribution.read_runs(scratch)
            got = attribution.temperature_coefficient(attribution.sources(temps, samples, runs, lambda t: 0.6)["mirror_i1_pct"],
                                                      temps)
            if abs(got - tc) > 1e-9:
                misses.append(f"temperature coefficient {got}, expected {tc}")

    broken = {"garbled": lambda temp, sample: figures(temp, sample) | {"vx_v": "1.0.3"},
              "missing figure": lambda temp, sample: {k: v for k, v in figures(temp, sample).items() if k != "io_ua"},
              "not finite": lambda temp, sample: figures(temp, sample) | {"loop_offset_mv": "nan"}}
    for what, values in broken.items():
        with tempfile.TemporaryDirectory() as scratch:
            write_runs(scratch, values)
            if not raises(attribution.read_runs, scratch, error=attribution.AttributionError):
                misses.append(f"{what}: the runs were read")
    with tempfile.TemporaryDirectory() as scratch:
        write_runs(scratch, figures, samples=(1, 2, 3, 4))
        write_runs(scratch, figures, temps=(27.0,), samples=(5,))
        if not raises(attribution.read_runs, scratch, error=attribution.AttributionError):
            misses.append("a sample missing at two temperatures was read")
        if not raises(attribution.read_runs, Path(scratch) / "nothing", error=attribution.AttributionError):
            misses.append("a missing folder was read")
    return misses


def test_shares():
    """With a made-up model in which only the mirror error tilts io, the mirror term alone carries the slope, and
    halving it halves the slope."""
    temps = np.array(records.DRIFT_TEMPERATURES, float)

    def curves_of(rows):
        return np.array([10 * (1 + row[7] * (temps - 27) / 98) for row in rows])

    draws = records.neutral_draws(3)
    draws[:, 7] = [1e-3, -2e-3, 3e-3]
    draws[:, 2] = [0.5, -0.5, 0.2]
    result = attribution.shares(curves_of, draws)
    misses = []
    wanted = draws[:, 7] / 98 * 1e6
    checks = {"mirror_pct": wanted, "loop_mv": np.zeros(3), "all": wanted}
    halved = attribution.halving(curves_of, draws)
    for name, slope in checks.items():
        if np.max(np.abs(result[name][1] - slope)) > 1e-6:
            misses.append(f"{name}: slope shifts {result[name][1]}, expected {slope}")
    for name, slope in {"all": wanted, "mirror_pct": wanted / 2, "loop_mv": wanted}.items():
        if np.max(np.abs(halved[name][1] - slope)) > 1e-6:
            misses.append(f"{name} halved: slope shifts {halved[name][1]}, expected {slope}")
    if abs(result["nominal"][0]) > 1e-9:
        misses.append(f"nominal drift {result['nominal'][0]}, expected 0")
    return misses


def test_printed():
    """A model run that prints a line too few or a field too few stops the record."""
    output = "trim = 1 8 15 10.0 1 2 3 4 5 6 7\ntrim = 2 8 15 10.0 1 2 3 4 5 6 7\n"
    misses = []
    if len(records.printed(output, "trim", 2, 11)) != 2:
        misses.append("two whole lines not read")
    if not raises(records.printed, output, "trim", 3, 11, error=SystemExit):
        misses.append("a missing line passed")
    if not raises(records.printed, output.replace(" 7\n", "\n", 1), "trim", 2, 11, error=SystemExit):
        misses.append("a short line passed")
    return misses


def main():
    tests = (test_drift_and_slope, test_table, test_bands, test_monotone_codes, test_attribution, test_shares, test_printed)
    failed = 0
    for test in tests:
        try:
            misses = test()
        except Exception as error:  # a crash is a miss, not a pass
            misses = [f"{type(error).__name__}: {error}"]
        print(f"{'ok  ' if not misses else 'MISS'} {test.__name__}" + "".join(f"\n     {miss}" for miss in misses))
        failed += bool(misses)
    print(f"model records: {len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
