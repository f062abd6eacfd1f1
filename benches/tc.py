#!/usr/bin/env python3
"""Drift by the box method: calibrate at 27 C, freeze the code through the override pins, and run one
process a temperature, since a d_cosim sequencer runs once a process. Then the second-temperature trim: the
27 to 125 C slope picks a VTRIM code from the tester's table, POR_N is pulsed with the override falling, the
part calibrates again at 27 C, and the same points run with the new VTRIM and the new code frozen."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from ngrun import run_deck  # noqa: E402
import trim_table  # noqa: E402

TEMPERATURES = (-40, -10, 27, 50, 75, 100, 125)
TABLE = ROOT / "doc/records/trim_table.csv"

# bench clock periods: the search ends near 50.5 us, and the clock stops two periods later, since the latched code
# needs no clock and each period costs about 80 time points
CALIBRATION_CLOCKS = 53
POINT_SETTLED_S = 22e-6

# the drift points load the sequencer's held outputs (benches/held_sequencer.sv) in its place: its reset state while
# POR is high, then the code of the override pins with CAL low, so that a point needs no clock edges, which took six
# sevenths of its time through the override's settling wait of 16 clocks. The calibrations run the sequencer itself
POINT_CLOCKS = 1
HELD = {"build/sar_sequencer.vvp": "build/held_sequencer.vvp"}
CALIBRATION_READ_S = 54e-6

# second calibration: the override holds the first code from power-up until its DONE near 19.5 us, then POR_N
# is low for 1 us from 20.25 us with OVR falling at its start, and the new search ends near 70 us
PULSE_S = 20.25e-6
RECALIBRATION_CLOCKS = 72
RECALIBRATION_SETTLED_S = 74e-6

# largest relative change between the output averaged over 76 to 80 us and over 80 to 85 us, after the new search
SETTLED = 2e-3


# a drift point runs under the time step's tight tolerance that ngspice takes for the sequencer's digital devices
# while the supplies ramp, the reset ends and the override's code settles, and from 10 us on under the usual one
# (xtrtol): half the time points and the same currents to six digits. The usual one from the start stalled ff
# points at -40 C near 0.65 and 1.95 us, from 3 us on a tt point at -40 C (sample 17) at 3.12 us, and in a search
# the second calibration at tt (samples 2 and 4, VTRIM 11 and 4) at 57 and 51 us, so the calibrations keep the
# tight one throughout. The tight one returns from 19 to 21 us, around the override's DONE near 19.5 us, where a
# nominal sf point at -40 C (VTRIM 9, code 15) stalled under the usual one
def transient(stop):
    return (f"stop when time > 10u\ntran 10n {stop} 0 200n\ndelete all\noption xtrtol=7\n"
            "stop when time > 19u\nresume\ndelete all\noption xtrtol=1\n"
            "stop when time > 21u\nresume\ndelete all\noption xtrtol=7\nresume")


def pins(at):
    """Measures of the code and VTRIM pins at the given time, echoed with the two supplies as levels."""
    names = ["code4", "code3", "code2", "code1", "code0", "vtrim3", "vtrim2", "vtrim1", "vtrim0", "vddd", "vdd"]
    lines = [f"meas tran l{name} find v({name}) at={at}" for name in names]
    return "\n".join(lines) + "\necho \"pins = " + " ".join(f"$&l{name}" for name in names) + "\""


CALIBRATION = f"""
.control
set temp = 27
tran 10n 55u 0 200n
meas tran tdone when v(done)=0.5*v(vddd) rise=1
echo "calibration = $&tdone"
{pins("54u")}
.endc
.end
"""
POINT = """
.control
set temp = {temp}
""" + transient("30u") + """
meas tran tdone when v(done)=0.5*v(vddd) rise=1
meas tran iavg avg i(vsense) from=25u to=29u
echo "point = {temp} $&iavg $&tdone"
""" + pins("29u") + """
.endc
.end
"""
RECALIBRATION = f"""
.control
set temp = 27
tran 10n 85u 0 200n
meas tran dheld find v(done) at={(PULSE_S - 0.2e-6) * 1e6:g}u
meas tran dpulse find v(done) at={(PULSE_S + 0.9e-6) * 1e6:g}u
meas tran tdone when v(done)=0.5*v(vddd) rise=1 td={(PULSE_S + 1e-6) * 1e6:g}u
meas tran iearly avg i(vsense) from=76u to=80u
meas tran iavg avg i(vsense) from=80u to=85u
echo "recalibration = $&dheld $&dpulse $&tdone $&iearly $&iavg"
{pins("84u")}
.endc
.end
"""


def deck_text(body, params):
    """The template with the given parameters last, so that they win over its defaults."""
    template = (ROOT / "benches/tc_point.inc").read_text()
    return "* tc\n" + template.split("\n", 1)[1] + "\n" + "".join(f".param {k}={v}\n" for k, v in params.items()) + body


def run(name, text, options, designs=None):
    return run_deck(name, text, options.folder, options.ngrun, designs=designs)


def read_pins(log, name):
    """(code, vtrim, vddd) from a run's pin levels: the code pins against VDDD, the VTRIM pins against VDD."""
    found = re.search(r"(?m)^pins = " + " ".join([r"(\S+)"] * 11) + "$", log)
    if not found:
        sys.exit(f"tc: the {name} run printed no pin levels")
    try:
        *bits, vddd, vdd = (float(value) for value in found.groups())
    except ValueError:
        sys.exit(f"tc: the {name} run printed a pin level that is not a number")
    if not (vddd > 0 and vdd > 0):
        sys.exit(f"tc: the {name} run has no supply at the end")
    code = sum(16 >> bit for bit, value in enumerate(bits[:5]) if value > vddd / 2)
    vtrim = sum(8 >> bit for bit, value in enumerate(bits[5:]) if value > vdd / 2)
    return code, vtrim, vddd


def box_drift(points):
    """Box method: the spread of the output over the range, against the 27 C value, over the span in C."""
    temperatures = sorted(points)
    if len(temperatures) < 2 or 27 not in points or any(value <= 0 for value in points.values()):
        raise ValueError(f"drift needs positive currents at 27 C and at least one other temperature: {points}")
    values = list(points.values())
    return (max(values) - min(values)) / points[27] / (temperatures[-1] - temperatures[0]) * 1e6


def slope(points):
    """The tester's 27 to 125 C slope in ppm/K."""
    return (points[125] / points[27] - 1) / 98 * 1e6


def sweep(label, params, vtrim, options):
    """Iout at every temperature with the given deck parameters, each run checked for DONE before the output is
    read and for the VTRIM code on its pins."""
    with ThreadPoolExecutor(options.jobs) as pool:
        logs = list(pool.map(lambda temp: (temp, run(f"{label}{temp}", deck_text(POINT.format(temp=temp), params), options,
                                                     HELD)), TEMPERATURES))
    points = {}
    for temp, text in logs:
        found = re.search(r"(?m)^point = (\S+) (\S+) (\S+)$", text)
        if not found:
            sys.exit(f"tc: the {label}{temp} run printed no current")
        if not 0 < float(found[3]) < POINT_SETTLED_S:
            sys.exit(f"tc: DONE rose at {float(found[3]) * 1e6:.3g} us at {temp} C, after the output was read")
        if not float(found[2]) > 0:
            sys.exit(f"tc: no current leaves IOUT at {temp} C in the {label}{temp} run")
        if read_pins(text, f"{label}{temp}")[1] != vtrim:
            sys.exit(f"tc: the {label}{temp} run did not hold VTRIM at {vtrim}")
        points[temp] = float(found[2])
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/tc")))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--table", default=str(TABLE), help="the tester's trim table (default doc/records/trim_table.csv)")
    parser.add_argument("ngrun", nargs=argparse.REMAINDER, help="options for scripts/ngrun.py outside sign-off")
    options = parser.parse_args()
    if options.ngrun[:1] == ["--"]:
        options.ngrun = options.ngrun[1:]
    try:
        table = trim_table.load(options.table)
    except trim_table.TrimTableError as error:
        sys.exit(f"tc: the trim stage can't run: {error}")

    log = run("calibrate", deck_text(CALIBRATION, {"clocks": CALIBRATION_CLOCKS}), options)
    found = re.search(r"(?m)^calibration = (\S+)$", log)
    if not found or not 0 < float(found[1]) < CALIBRATION_READ_S:
        sys.exit("tc: DONE did not rise in the first calibration before its code was read")
    code, first_vtrim, _ = read_pins(log, "calibrate")
    if first_vtrim != trim_table.NOMINAL:
        sys.exit(f"tc: the first calibration ran at VTRIM {first_vtrim}, not {trim_table.NOMINAL}")
    points = sweep("t", {"ovr": 1, "ovcode": code, "clocks": POINT_CLOCKS}, first_vtrim, options)
    print(f"code = {code}")
    for name, temp in (("cold", -40), ("room", 27), ("hot", 125)):
        print(f"iout_{name}_ua = {points[temp] * 1e6:.6g}")
    print(f"drift_ppm = {box_drift(points):.6g}")

    # second stage: the table's code, clamped, then a pulse on POR_N and a new search at 27 C
    measured = slope(points)
    vtrim, wanted, clamped = trim_table.choose(table, measured, code)
    print(f"slope_ppm = {measured:.6g}")
    print(f"vtrim_table = {wanted}")
    print(f"vtrim_code = {vtrim}")
    print(f"clamped = {int(clamped)}")
    log = run("recalibrate", deck_text(RECALIBRATION, {"vtrim": vtrim, "ovr": 1, "ovcode": code, "tpulse": PULSE_S,
                                                      "clocks": RECALIBRATION_CLOCKS}), options)
    found = re.search(r"(?m)^recalibration = (\S+) (\S+) (\S+) (\S+) (\S+)$", log)
    if not found:
        sys.exit("tc: the second calibration printed no current")
    held, pulsed, done, early, current = (float(value) for value in found.groups())
    code_trimmed, held_vtrim, vddd = read_pins(log, "recalibrate")
    if not (held > vddd / 2 > pulsed):
        sys.exit("tc: the second calibration did not hold the override's DONE until the pulse on POR_N")
    if not PULSE_S + 1e-6 < done < RECALIBRATION_SETTLED_S:
        sys.exit(f"tc: the second search ended at {done * 1e6:.3g} us, not between the pulse and the output's reading")
    if not current > 0 or abs(early / current - 1) > SETTLED:
        sys.exit(f"tc: the output after the second calibration moved from {early * 1e6:.4g} to {current * 1e6:.4g} uA, "
                 "or none left IOUT")
    if held_vtrim != vtrim:
        sys.exit(f"tc: the second calibration did not hold VTRIM at {vtrim}")
    print(f"code_trimmed = {code_trimmed}")
    print(f"iout_trimmed_ua = {current * 1e6:.6g}")

    trimmed = sweep("trimmed", {"vtrim": vtrim, "ovr": 1, "ovcode": code_trimmed, "clocks": POINT_CLOCKS}, vtrim, options)
    for name, temp in (("cold", -40), ("room", 27), ("hot", 125)):
        print(f"iout_trim_{name}_ua = {trimmed[temp] * 1e6:.6g}")
    print(f"drift_trimmed_ppm = {box_drift(trimmed):.6g}")


if __name__ == "__main__":
    main()
