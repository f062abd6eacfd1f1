"""Parameters of model/jointroot_model.sv at one corner, fitted from the figures that the block decks print."""
import math
import re

import numpy as np

T0 = 300.15
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5

# divider codes, code 8 nominal
TAPS = 16
NOMINAL_TAP = 8

# half-width of the vint window around each temperature's own vint, for the local square-law and core fits
WINDOW_V = 0.061


class FitError(ValueError):
    pass


def read_points(log, name, width):
    """Every line 'name = a b c ...' of a log as a tuple of width floats."""
    points = []
    for line in log.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=(.*)$", line)
        if not match:
            continue
        fields = match[1].split()
        if len(fields) != width:
            raise FitError(f"{name}: {len(fields)} fields in {line.strip()!r}, expected {width}")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise FitError(f"{name}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{name}: not finite in {line.strip()!r}")
        points.append(values)
    return points


def need(points, count, what):
    if len(points) < count:
        raise FitError(f"{what}: {len(points)} points, at least {count} needed")


def positive(values, what):
    if any(value <= 0 for value in values):
        raise FitError(f"{what}: a value is not positive")


def line(x, y):
    """Least-squares slope and intercept."""
    slope, intercept = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(slope), float(intercept)


def fit_vint(points, supply, taps, vdd):
    """points: (temp_c, vint, vx, vgs) at the corner's supply, code 8. supply: (vdd, vint) at the corner's
    temperature. taps: (vtrim, vint) at the corner, every code 0 to 15."""
    need(points, 3, "vint against temperature")
    need(supply, 2, "vint against supply")
    temps = [point[0] for point in points]
    if 27.0 not in temps:
        raise FitError("vint against temperature: no point at 27 C")
    positive([value for point in points for value in point[1:]], "vint against temperature")
    positive([point[1] for point in supply], "vint against supply")
    codes = [int(code) for code, _ in taps]
    if sorted(codes) != list(range(TAPS)) or any(code != int(code) for code, _ in taps):
        raise FitError(f"vint taps: codes {codes}, expected 0 to {TAPS - 1} once each")
    tap = {int(code): vint for code, vint in taps}
    positive(tap.values(), "vint taps")

    dt = np.array(temps) + KELVIN - T0
    c2, c1, c0 = np.polyfit(dt, [point[1] for point in points], 2)
    slope, intercept = line([point[0] for point in supply], [point[1] for point in supply])
    s = slope / (intercept + 3.3 * slope)
    vint0 = c0 / (1 + s * (vdd - 3.3))

    # divider law: vint(8) / vint(code) = 1 - STEP (code - 8), least squares through code 8
    offsets = np.array([code - NOMINAL_TAP for code in range(TAPS)], float)
    ratios = np.array([tap[NOMINAL_TAP] / tap[code] - 1 for code in range(TAPS)])
    step = -float(offsets @ ratios / (offsets @ offsets))
    if not 0 < step * (TAPS - 1 - NOMINAL_TAP) < 1:
        raise FitError(f"vint taps: step {step:.3g} does not rise with the code")

    room = next(point for point in points if point[0] == 27.0)
    vgs0, vr0 = room[3], room[2] - room[3]
    return {"VGS0": vgs0, "VR0": vr0, "GAIN8": vint0 / (vgs0 + vr0), "STEP": step, "A1": c1 / c0, "A2": c2 / c0, "S": s}


def tap_gain(vint, vtrim):
    """Gain of the divider at a code: the resistance below the tap falls by one step resistor a code."""
    return vint["GAIN8"] / (1 - vint["STEP"] * (vtrim - NOMINAL_TAP))


def tap_error(vint, taps):
    """Largest distance of the tap law from the taps, in percent, with the law scaled to code 8."""
    tap = {int(code): value for code, value in taps}
    return max(abs(tap[NOMINAL_TAP] * tap_gain(vint, code) / vint["GAIN8"] / tap[code] - 1) for code in tap) * 100


def vint_at(vint, temp_c, vdd, vr_scale=1.0, vtrim=NOMINAL_TAP):
    """The model's vint law, as model/jointroot_model.sv writes it."""
    dt = temp_c + KELVIN - T0
    return (tap_gain(vint, vtrim) * (vint["VGS0"] + vr_scale * vint["VR0"]) * (1 + vint["A1"] * dt + vint["A2"] * dt * dt)
            * (1 + vint["S"] * (vdd - 3.3)))


def windows(points, vint_of):
    """The chain points of each temperature within the window around that temperature's vint."""
    groups = {}
    for point in points:
        if abs(point[1] - vint_of(point[0])) <= WINDOW_V:
            groups.setdefault(point[0], []).append(point)
    return groups


def fit_i1(points, vint_of):
    """points: (temp_c, vint, i1, i2, io) of the chain; vint_of(temp_c) is the vint at that temperature."""
    groups = windows(points, vint_of)
    need(list(groups), 4, "i1 temperatures")
    logs, vtp = [], []
    for temp, group in sorted(groups.items()):
        need(group, 3, f"i1 at {temp:g} C")
        positive([point[2] for point in group], f"i1 at {temp:g} C")
        slope, intercept = line([point[1] for point in group], [math.sqrt(point[2]) for point in group])
        if slope <= 0:
            raise FitError(f"i1 at {temp:g} C does not rise with vint")
        logs.append((math.log((temp + KELVIN) / T0), math.log(slope * slope)))
        vtp.append((temp + KELVIN - T0, -intercept / slope / 2))
    m1b, m1, log_b1 = np.polyfit(*zip(*logs), 2)
    kt2, kt, vtp0 = np.polyfit(*zip(*vtp), 2)
    return {"B1": math.exp(log_b1), "M1": -m1, "M1B": -m1b, "VTP0": vtp0, "KT": -kt, "KT2": -kt2}


def fit_i2(points, supply, resistors, vdd):
    """points: (temp_c, vint, i1, i2, io) at the corner's supply. supply: (vdd, i2) at the corner's temperature.
    resistors: (r_ohm, i2) at the corner's process and temperature for the passive corners."""
    need(points, 3, "i2 against temperature")
    need(supply, 2, "i2 against supply")
    need(resistors, 3, "i2 against the resistor")
    positive([point[3] for point in points] + [point[1] for point in supply] + [value for point in resistors for value in point],
             "i2")
    by_temp = {}
    for point in points:
        by_temp.setdefault(point[0], []).append(point[3])
    need(list(by_temp), 4, "i2 temperatures")
    m2b, m2, log_i20 = np.polyfit([math.log((temp + KELVIN) / T0) for temp in by_temp],
                                  [math.log(np.mean(values)) for values in by_temp.values()], 2)
    slope, intercept = line(*zip(*supply))
    s2 = slope / (intercept + 3.3 * slope)
    if max(point[0] for point in resistors) / min(point[0] for point in resistors) < 1.05:
        raise FitError("i2 against the resistor: the passive corners give the same resistance")
    p, _ = line([math.log(point[0]) for point in resistors], [math.log(point[1]) for point in resistors])
    return {"I20": math.exp(log_i20) / (1 + s2 * (vdd - 3.3)), "M2": m2, "M2B": m2b, "P": -p, "S2": s2}


def fit_core(points, vint_of, replica, temp_c):
    """k, its dependence on the input ratio and on temperature (an exponent with a term in ln(T/T0), as for i1 and
    i2) from the chain points, and the slope factor n
    from the replica of a core device: (current, vsg) at the corner's temperature."""
    groups = windows(points, vint_of)
    rows, values = [], []
    for temp, group in groups.items():
        for _, _, i1, i2, io in group:
            positive([i1, i2, io], f"core at {temp:g} C")
            lt = math.log((temp + KELVIN) / T0)
            rows.append([1.0, math.log(i1 / i2), lt, lt * lt])
            values.append(math.log(io / math.sqrt(i1 * i2)))
    need(rows, 9, "core points")
    if len(groups) < 3:
        raise FitError("core: fewer than three temperatures")
    (log_k, q, mk, mkb), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)

    need(replica, 3, "core replica")
    positive([point[0] for point in replica], "core replica current")
    slope, _ = line([math.log(point[0]) for point in replica], [point[1] for point in replica])
    n = slope / (BOLTZMANN_OVER_Q * (temp_c + KELVIN))
    if not 1.0 <= n <= 3.0:
        raise FitError(f"core replica: slope factor {n:.3g} outside 1 to 3")
    return {"K": math.exp(log_k), "Q": float(q), "MK": float(mk), "MKB": float(mkb), "N": n}


def fit_dac(points, vdd):
    """points: (code, cal, vdd, io, iout) of out_dac, at the corner's supply and 0.1 V above it at code 16."""
    at_vdd = [point for point in points if abs(point[2] - vdd) < 1e-6]
    above = [point for point in points if abs(point[2] - vdd - 0.1) < 1e-6 and point[1] == 0 and point[0] == 16]
    out = [point for point in at_vdd if point[1] == 0]
    cal = [point for point in at_vdd if point[1] == 1 and point[0] == 16]
    need(out, 32, "dac codes after calibration")
    if sorted(int(point[0]) for point in out) != list(range(32)):
        raise FitError("dac codes after calibration: not every code 0 to 31")
    need(cal, 1, "dac at code 16 during calibration")
    need(above, 1, "dac at code 16 above the supply")
    positive([point[3] for point in points] + [point[4] for point in points], "dac")

    def gain(point):
        return point[4] / (point[3] * (92 + 2 * point[0] + (0 if point[1] else 1)) / 12)

    middle = next(point for point in out if point[0] == 16)
    sd = (gain(above[0]) / gain(middle) - 1) / 0.1
    scale = 1 + sd * (vdd - 3.3)
    return {"GAIN_CAL": gain(cal[0]) / scale, "GAIN_OUT": float(np.mean([gain(point) for point in out])) / scale, "SD": sd}


ORDER = ("VGS0", "VR0", "GAIN8", "STEP", "A1", "A2", "S", "B1", "M1", "M1B", "VTP0",
         "KT", "KT2", "I20", "M2", "M2B", "P", "S2", "K", "Q", "MK", "MKB", "N", "GAIN_CAL", "GAIN_OUT", "SD")


def corner_svh(parameters):
    """The parameter list of the analog chain, for model/jointroot_system.sv."""
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    return ",\n".join(f"    .{name}({parameters[name]:.9g})" for name in ORDER) + "\n"
