#!/usr/bin/env python3
"""Drift by the box method: calibrate at 27 C, freeze the code through the override pins, and run one
process a temperature, since a d_cosim sequencer runs once a process."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from ngrun import run_deck  # noqa: E402
TEMPERATURES = (-40, -10, 27, 50, 75, 100, 125)

# bench clock periods: the search ends near 51 us and the override's settling wait near 20 us, and the clock
# stops a few periods later, since the latched code needs no clock and each period costs about 80 time points
CALIBRATION_CLOCKS = 56
POINT_CLOCKS = 24
POINT_SETTLED_S = 22e-6
CALIBRATION = """
.control
set temp = 27
tran 10n 60u 0 200n
meas tran c4 find v(code4) at=59u
meas tran c3 find v(code3) at=59u
meas tran c2 find v(code2) at=59u
meas tran c1 find v(code1) at=59u
meas tran c0 find v(code0) at=59u
meas tran vlogic find v(vddd) at=59u
meas tran tdone when v(done)=0.5*v(vddd) rise=1
echo "level = $&vlogic $&c4 $&c3 $&c2 $&c1 $&c0"
.endc
.end
"""
POINT = """
.control
set temp = {temp}
tran 10n 30u 0 200n
meas tran tdone when v(done)=0.5*v(vddd) rise=1
meas tran iavg avg i(vsense) from=25u to=29u
echo "point = {temp} $&iavg $&tdone"
.endc
.end
"""


def deck_text(body, params):
    """The template with the given parameters last, so that they win over its defaults."""
    template = (ROOT / "benches/tc_point.inc").read_text()
    return "* tc\n" + template.split("\n", 1)[1] + "\n" + "".join(f".param {k}={v}\n" for k, v in params.items()) + body


def run(name, text, options):
    return run_deck(name, text, options.folder, options.ngrun)


def box_drift(points):
    """Box method: the spread of the output over the range, against the 27 C value, over the span in C."""
    temperatures = sorted(points)
    if len(temperatures) < 2 or 27 not in points or any(value <= 0 for value in points.values()):
        raise ValueError(f"drift needs positive currents at 27 C and at least one other temperature: {points}")
    values = list(points.values())
    return (max(values) - min(values)) / points[27] / (temperatures[-1] - temperatures[0]) * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/tc")))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("ngrun", nargs=argparse.REMAINDER, help="options for scripts/ngrun.py outside sign-off")
    options = parser.parse_args()
    if options.ngrun[:1] == ["--"]:
        options.ngrun = options.ngrun[1:]

    log = run("calibrate", deck_text(CALIBRATION, {"clocks": CALIBRATION_CLOCKS}), options)
    levels = re.search(r"(?m)^level = (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", log)
    if not levels:
        sys.exit("tc: the calibration run printed no code")
    vddd, *bits = (float(value) for value in levels.groups())
    code = sum(16 >> bit for bit, value in enumerate(bits) if value > vddd / 2)

    with ThreadPoolExecutor(options.jobs) as pool:
        logs = list(pool.map(lambda temp: run(f"t{temp}", deck_text(POINT.format(temp=temp), {"ovr": 1, "ovcode": code, "clocks": POINT_CLOCKS}), options),
                             TEMPERATURES))
    points = {}
    for text in logs:
        found = re.search(r"(?m)^point = (\S+) (\S+) (\S+)$", text)
        if not found:
            sys.exit("tc: a temperature run printed no current")
        if not 0 < float(found[3]) < POINT_SETTLED_S:
            sys.exit(f"tc: DONE rose at {float(found[3]) * 1e6:.3g} us at {found[1]} C, after the output was read")
        points[float(found[1])] = float(found[2])
    print(f"code = {code}")
    for name, temp in (("cold", -40), ("room", 27), ("hot", 125)):
        print(f"iout_{name}_ua = {points[temp] * 1e6:.6g}")
    print(f"drift_ppm = {box_drift(points):.6g}")


if __name__ == "__main__":
    main()
