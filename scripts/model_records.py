#!/usr/bin/env python3
"""Records too long for the transistors, on the real-number model fitted at each sign-off corner: calibration
yield over fixed-seed draws of R, Vr, core offset and comparator offset, and Iout at every code against
temperature. Results go to doc/records/, failures too."""
import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model as bench  # noqa: E402
import fit  # noqa: E402

# sign-off corners: process, supply, temperature, passives, logic supply
CORNERS = {"tt": ("tt", 3.3, 27.0, "typ", 1.2), "slow": ("ss", 3.0, -40.0, "wcs", 1.08), "fast": ("ff", 3.6, 125.0, "bcs", 1.32)}

# one sigma of each draw: R and Vr from the spread budget (14% and 6% taken as three sigma), the core's loop offset
# from 400 um2 devices (1.35 mV at three sigma), the comparator at the specification's 3 mV
SIGMA = {"r": 0.14 / 3, "vr": 0.06 / 3, "core_mv": 0.45, "cmp_mv": 3.0}
LIMITS_UA = (9.7, 10.3)


def fitted(name, folder, stand_in):
    process, vdd, temp, res, vddd = CORNERS[name]
    options = argparse.Namespace(folder=str(folder / name), jobs=1,
                                 ngrun=["--process", process, "--temp", str(temp), "--vdd", str(vdd), "--vddd", str(vddd),
                                        "--res", res, *(["--stand-in", str(stand_in)] if stand_in else [])])
    parameters, offset_mv = bench.blocks(options, temp, vdd)
    return parameters, offset_mv


def compiled(name, parameters, folder):
    folder = folder / name / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.svh").write_text(fit.corner_svh(parameters))
    target = folder / "model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-DJOINTROOT_CORNER", "-I", str(folder), "-o", str(target),
                    *(str(ROOT / source) for source in bench.MODEL_SOURCES)], check=True)
    return target


def simulate(target, *arguments):
    done = subprocess.run(["vvp", "-n", str(target), *arguments], capture_output=True, text=True)
    if done.returncode or "FATAL" in done.stdout:
        sys.exit(f"model_records: the model run failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def yield_record(name, target, draws, seed, folder):
    _, vdd, temp, _, _ = CORNERS[name]
    generator = np.random.default_rng(seed)
    values = np.column_stack([1 + SIGMA["r"] * generator.standard_normal(draws),
                              1 + SIGMA["vr"] * generator.standard_normal(draws),
                              SIGMA["core_mv"] * generator.standard_normal(draws),
                              SIGMA["cmp_mv"] * generator.standard_normal(draws)])
    path = folder / name / "draws.txt"
    np.savetxt(path, values, fmt="%.9f")
    output = simulate(target, f"+temp_c={temp}", f"+vdd={vdd}", f"+draws={path}")
    rows = [line.split()[2:] for line in output.splitlines() if line.startswith("draw = ")]
    if len(rows) != draws:
        sys.exit(f"model_records: {len(rows)} draws printed at {name}, {draws} expected")
    return [(name, index + 1, *values[index], float(iraw), int(code), float(iout))
            for index, (_, iraw, code, iout) in enumerate(rows)]


def code_record(name, target):
    _, vdd, temp, _, _ = CORNERS[name]
    output = simulate(target, f"+temp_c={temp}", f"+vdd={vdd}", "+sweep")
    rows = [line.split()[2:] for line in output.splitlines() if line.startswith("point = ")]
    if len(rows) != 32 * 15:
        sys.exit(f"model_records: {len(rows)} points printed at {name}, {32 * 15} expected")
    return [(name, int(temp_c), int(code), float(iout)) for temp_c, code, iout in rows]


def commit():
    found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True)
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "") if found.returncode == 0 else "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("yield", "codes"))
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--stand-in", default=str(ROOT / "build/extracted/sqrt_core.spice"),
                        help="the core's netlist for the block fits (default: the extracted core)")
    parser.add_argument("--folder", default=str(ROOT / "build/records"))
    parser.add_argument("--out", default=str(ROOT / "doc/records"))
    options = parser.parse_args()
    if options.draws < 1:
        sys.exit("model_records: --draws must be 1 or more")
    stand_in = Path(options.stand_in) if options.stand_in else None
    if stand_in and not stand_in.is_file():
        sys.exit(f"model_records: no {stand_in} (run make extract first, or give --stand-in '')")
    folder, out = Path(options.folder), Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(3) as pool:
        fits = dict(zip(CORNERS, pool.map(lambda name: fitted(name, folder, stand_in), CORNERS)))
    view = "extracted core" if stand_in else "schematic core"
    stamp = (f"# generated by `make model-{options.record}` (scripts/model_records.py) on {datetime.date.today()}, commit "
             f"{commit()}; model parameters fitted from block decks at each corner on the {view}\n")

    lines = []
    if options.record == "yield":
        stamp += (f"# {options.draws} draws a corner, seed {options.seed}, sigma: R {SIGMA['r']:.4f}, Vr {SIGMA['vr']:.4f}, "
                  f"core offset {SIGMA['core_mv']} mV, comparator offset {SIGMA['cmp_mv']} mV; pass = calibrated Iout "
                  f"within {LIMITS_UA[0]} to {LIMITS_UA[1]} uA\n")
        lines.append("corner,draw,r_scale,vr_scale,core_offset_mv,cmp_offset_mv,iout_raw_ua,code,iout_ua,pass")
        for name, (parameters, _) in fits.items():
            target = compiled(name, parameters, folder)
            rows = yield_record(name, target, options.draws, options.seed, folder)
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
    else:
        lines.append("corner,temp_c,code,iout_ua")
        for name, (parameters, _) in fits.items():
            rows = code_record(name, compiled(name, parameters, folder))
            lines += [f"{row[0]},{row[1]},{row[2]},{row[3]:.6g}" for row in rows]
            print(f"{name}: {len(rows)} points, Iout {min(row[3] for row in rows):.4f} to {max(row[3] for row in rows):.4f} uA")
        path = out / "model_codes.csv"
    path.write_text(stamp + "\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    main()
