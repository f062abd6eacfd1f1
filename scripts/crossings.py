#!/usr/bin/env python3
"""The branch bench at the crossings of process, supply, temperature and passives that the sign-off corners leave
out, at VTRIM 0, 8 and 15: the smallest vds - vdsat under Vint at each point and the device that has it."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# process, supply, logic supply, temperature, passives
CROSSINGS = (
    ("fs", 3.0, 1.08, -40, "typ"),
    ("ff", 3.0, 1.08, -40, "bcs"),
    ("ff", 3.6, 1.32, 125, "wcs"),
    ("ss", 3.0, 1.08, -40, "bcs"),
    ("ss", 3.0, 1.08, 125, "wcs"),
    ("sf", 3.0, 1.08, -40, "typ"),
    ("sf", 3.6, 1.32, 125, "typ"),
    ("fs", 3.6, 1.32, 125, "typ"),
    ("sf", 3.3, 1.2, 27, "typ"),
    ("fs", 3.3, 1.2, 27, "typ"),
)
VTRIMS = (0, 8, 15)
LEAST = 0.1
MARGIN = re.compile(r"(?m)^(\w+)_margin_v = (\S+)$")


def smallest(log):
    """(margin, device) of the smallest vds - vdsat that the branch bench printed."""
    margins = [(float(value), name) for name, value in MARGIN.findall(log)]
    if not margins:
        raise ValueError("no margins printed")
    return min(margins)


def run(point, vtrim, folder, stand_ins):
    process, vdd, vddd, temp, res = point
    tag = f"{process}-{vdd:g}-{temp:g}-{res}-v{vtrim}"
    command = [sys.executable, str(ROOT / "scripts/ngrun.py"), str(ROOT / "benches/branch.sp"), "--process", process,
               "--vdd", str(vdd), "--vddd", str(vddd), "--temp", str(temp), "--res", res, "--param", f"vtrim={vtrim}",
               "--folder", str(Path(folder) / tag), "--quiet", *(item for path in stand_ins for item in ("--stand-in", path))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        return tag, None, done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "failed"
    try:
        return tag, smallest(done.stdout), None
    except ValueError as error:
        return tag, None, str(error)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--stand-in", action="append", default=[], help="a drawn block's extracted netlist")
    parser.add_argument("--folder", default=str(ROOT / "build/crossings"))
    options = parser.parse_args()
    for path in options.stand_in:
        if not Path(path).is_file():
            sys.exit(f"crossings: no {path}")
    jobs = [(point, vtrim) for point in CROSSINGS for vtrim in VTRIMS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, options.folder, options.stand_in), jobs))
    bad = 0
    for tag, found, failure in results:
        if failure:
            print(f"{tag}: {failure}")
            bad += 1
            continue
        margin, device = found
        short = margin < LEAST
        bad += short
        print(f"{tag}: margin_min_v = {margin:.4f} ({device}){' below 0.1 V' if short else ''}")
    print(f"crossings: {len(results) - bad} of {len(results)} points hold at least {LEAST} V")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
