#!/usr/bin/env python3
"""The model's fit on block figures made from known parameters, a missing or garbled figure, and the model's
equations in Icarus against values worked out here."""
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

KNOWN = {"VGS0": 0.80, "VR0": 0.22, "GAIN8": 2.24, "STEP": 0.0029,
         "A1": 6.0e-5, "A2": -8.0e-7, "S": 1.0e-3, "B1": 9.0e-7, "M1": 1.25, "M1B": 0.36, "VTP0": 0.64,
         "KT": 1.3e-3, "KT2": 1.4e-6, "I20": 1.05e-6, "M2": -0.37, "M2B": 0.28, "P": 1.6, "S2": 3.0e-4, "K": 1.01, "Q": 0.04, "MK": 0.01, "MKB": 0.05, "N": 1.8,
         "GAIN_CAL": 0.998, "GAIN_OUT": 1.002, "SD": 2.0e-4}
TEMP, VDD = -40.0, 3.0
T0 = 300.15


def law(p, temp_c, vdd, vint=None, code=16, cal=False, vtrim=8):
    """The plan's equations, written out again here, so that the test does not reuse the code under test."""
    t = temp_c + 273.15
    dt = t - T0
    if vint is None:
        gain = p["GAIN8"] / (1 - p["STEP"] * (vtrim - 8))
        vint = gain * (p["VGS0"] + p["VR0"]) * (1 + p["A1"] * dt + p["A2"] * dt ** 2) * (1 + p["S"] * (vdd - 3.3))
    lt = math.log(t / T0)
    vtp = p["VTP0"] - p["KT"] * dt - p["KT2"] * dt ** 2
    i1 = p["B1"] * math.exp(-(p["M1"] + p["M1B"] * lt) * lt) * (vint - 2 * vtp) ** 2
    i2 = p["I20"] * math.exp((p["M2"] + p["M2B"] * lt) * lt) * (1 + p["S2"] * (vdd - 3.3))
    io = p["K"] * math.exp((p["MK"] + p["MKB"] * lt) * lt) * math.sqrt(i1 * i2) * (i1 / i2) ** p["Q"]
    units = 92 + 2 * code + (0 if cal else 1)
    iout = io * units / 12 * (p["GAIN_CAL"] if cal else p["GAIN_OUT"]) * (1 + p["SD"] * (vdd - 3.3))
    return vint, i1, i2, io, iout


def block_logs(p):
    """The lines that the model bench's block decks print, made from the parameters."""
    temps = (-40, -10, 27, 60, 95, 125)
    lines = []
    for temp in temps:
        vint = law(p, temp, VDD)[0]
        vgs = p["VGS0"] - 1.8e-3 * (temp - 27)
        vx = vgs + p["VR0"] * (1 + 1e-3 * (temp - 27))
        lines.append(f"vint_point = {temp} {vint:.12g} {vx:.12g} {vgs:.12g}")
    for supply in (3.0, 3.15, 3.3, 3.45, 3.6):
        lines.append(f"vint_supply = {supply} {law(p, TEMP, supply)[0]:.12g}")
    for tap in range(16):
        lines.append(f"vint_tap = {tap} {law(p, TEMP, VDD, vtrim=tap)[0]:.12g}")
    vint_log = "\n".join(lines)

    lines = []
    for temp in temps:
        centre = law(p, temp, VDD)[0]
        for step in range(-5, 6):
            _, i1, i2, io, _ = law(p, temp, VDD, vint=centre + 0.02 * step)
            lines.append(f"chain_point = {temp} {centre + 0.02 * step:.12g} {i1:.12g} {i2:.12g} {io:.12g}")
    for supply in (3.0, 3.15, 3.3, 3.45, 3.6):
        lines.append(f"i2_supply = {supply} {law(p, TEMP, supply)[2]:.12g}")
    ut = 8.617333e-5 * (TEMP + 273.15)
    for current in (0.8e-6, 0.9e-6, 1.0e-6, 1.1e-6, 1.2e-6):
        lines.append(f"replica = {current:.12g} {0.7 + p['N'] * ut * math.log(current / 1e-6):.12g}")
    io = law(p, TEMP, VDD)[3]
    for code in range(32):
        lines.append(f"dac = {code} 0 {VDD} {io:.12g} {law(p, TEMP, VDD, code=code)[4] * io / law(p, TEMP, VDD)[3]:.12g}")
    lines.append(f"dac = 16 1 {VDD} {io:.12g} {law(p, TEMP, VDD, code=16, cal=True)[4]:.12g}")
    io_above = law(p, TEMP, VDD + 0.1)[3]
    lines.append(f"dac = 16 0 {VDD + 0.1:.3f} {io_above:.12g} {law(p, TEMP, VDD + 0.1, code=16)[4]:.12g}")
    chain_log = "\n".join(lines)

    i2 = law(p, TEMP, VDD)[2]
    res_log = "\n".join(f"res_point = {r:.12g} {i2 * (r / 140e3) ** -p['P']:.12g}" for r in (120e3, 140e3, 165e3))
    return vint_log, chain_log, res_log


def fitted(vint_log, chain_log, res_log):
    vint = fit.fit_vint(fit.read_points(vint_log, "vint_point", 4), fit.read_points(vint_log, "vint_supply", 2),
                        fit.read_points(vint_log, "vint_tap", 2), VDD)

    def vint_of(t):
        return fit.vint_at(vint, t, VDD)

    chain = fit.read_points(chain_log, "chain_point", 5)
    found = vint | fit.fit_i1(chain, vint_of)
    found |= fit.fit_i2(chain, fit.read_points(chain_log, "i2_supply", 2), fit.read_points(res_log, "res_point", 2), VDD)
    found |= fit.fit_core(chain, vint_of, fit.read_points(chain_log, "replica", 2), TEMP)
    found |= fit.fit_dac(fit.read_points(chain_log, "dac", 5), VDD)
    return found


def test_known_parameters():
    found = fitted(*block_logs(KNOWN))
    misses = []
    for name, value in KNOWN.items():
        if abs(found[name] - value) > 1e-4 * abs(value) + 1e-12:
            misses.append(f"{name}: expected {value:.6g}, fitted {found[name]:.6g}")
    return misses


def test_parameters_doubled():
    """A factor of 2 in a parameter must come back as such, not be absorbed by another one."""
    doubled = KNOWN | {"I20": 2 * KNOWN["I20"], "P": 1.2, "GAIN_OUT": 0.9, "STEP": 2 * KNOWN["STEP"]}
    found = fitted(*block_logs(doubled))
    return [f"{name}: expected {doubled[name]:.6g}, fitted {found[name]:.6g}" for name in ("I20", "P", "GAIN_OUT", "B1", "STEP",
                                                                                            "GAIN8")
            if abs(found[name] - doubled[name]) > 1e-4 * abs(doubled[name])]


def expect_failure(logs, what):
    try:
        fitted(*logs)
    except fit.FitError:
        return []
    return [f"{what}: the fit passed"]


def test_missing_and_garbled():
    vint_log, chain_log, res_log = block_logs(KNOWN)
    misses = []
    misses += expect_failure((re.sub(r"(?m)^vint_tap = 3 .*$", "", vint_log), chain_log, res_log), "tap 3 missing")
    misses += expect_failure((re.sub(r"(?m)^vint_tap = 15 .*$", "", vint_log), chain_log, res_log), "tap 15 missing")
    misses += expect_failure((re.sub(r"(?m)^vint_tap = 9 ", "vint_tap = 7 ", vint_log), chain_log, res_log), "tap 7 twice")
    misses += expect_failure((re.sub(r"(?m)^vint_tap = 4 ", "vint_tap = 4.5 ", vint_log), chain_log, res_log),
                             "tap code not whole")
    misses += expect_failure((re.sub(r"(?m)^(vint_tap = 12) \S+$", r"\1 2.3o5", vint_log), chain_log, res_log),
                             "tap voltage garbled")
    falling = "\n".join(line if not line.startswith("vint_tap") else
                        f"vint_tap = {line.split()[2]} {law(KNOWN, TEMP, VDD, vtrim=15 - int(line.split()[2]))[0]:.12g}"
                        for line in vint_log.splitlines())
    misses += expect_failure((falling, chain_log, res_log), "taps falling with the code")
    misses += expect_failure((re.sub(r"(?m)^vint_point = 27 .*$", "", vint_log), chain_log, res_log), "27 C missing")
    misses += expect_failure((vint_log, re.sub(r"(?m)^dac = 7 0 .*$", "", chain_log), res_log), "dac code 7 missing")
    misses += expect_failure((vint_log, chain_log, ""), "no resistor corners")
    misses += expect_failure((vint_log, re.sub(r"(?m)^replica = .*$", "", chain_log), res_log), "no replica")
    garbled = re.sub(r"(?m)^(vint_supply = 3.3) \S+$", r"\1 2.31.5", vint_log)
    misses += expect_failure((garbled, chain_log, res_log), "number with two points")
    short = re.sub(r"(?m)^(chain_point = 27 \S+ \S+ \S+) \S+$", r"\1", chain_log, count=1)
    misses += expect_failure((vint_log, short, res_log), "chain point short of a field")
    nan = re.sub(r"(?m)^(res_point = \S+) \S+$", r"\1 nan", res_log, count=1)
    misses += expect_failure((vint_log, chain_log, nan), "current not a number")
    negative = re.sub(r"(?m)^(chain_point = 60 \S+) (\S+)", r"\1 -\2", chain_log)
    misses += expect_failure((vint_log, negative, res_log), "negative i1")
    same = "\n".join(f"res_point = 140000 {1e-6 * k}" for k in (1, 2, 3))
    misses += expect_failure((vint_log, chain_log, same), "one resistance at every corner")
    return misses


def icarus(bench):
    """A testbench of jointroot_model compiled and run; its output."""
    with tempfile.TemporaryDirectory() as scratch:
        source = Path(scratch) / "bench.sv"
        source.write_text(bench)
        compiled = Path(scratch) / "bench.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "model/jointroot_model.sv"), str(source)],
                               capture_output=True, text=True)
        if build.returncode:
            raise RuntimeError(f"the model did not compile: {build.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    if run.returncode:
        raise RuntimeError(f"the model run failed: {run.stdout.strip()[-300:]}")
    return run.stdout


def test_equations():
    """jointroot_model in Icarus at known points, against the equations worked out above."""
    points = [(27.0, 3.3, 16, 0, 8), (-40.0, 3.0, 31, 0, 0), (125.0, 3.6, 0, 1, 15), (60.0, 3.45, 9, 1, 3),
              (0.0, 3.3, 20, 0, 11)]
    parameters = ", ".join(f".{name}({value!r})" for name, value in KNOWN.items())
    calls = "\n".join(f"        check({t}, {v}, {c}, {cal}, {tap});" for t, v, c, cal, tap in points)
    bench = f"""`timescale 1ns/1ps
module equations;
    real temp_k, vdd, vint, i1, i2, io, iout;
    logic [3:0] vtrim;
    logic [4:0] code;
    logic cal;
    jointroot_model #({parameters}) dut (.temp_k(temp_k), .vdd(vdd), .vtrim(vtrim), .code(code), .cal(cal),
        .r_scale(1.0), .vr_scale(1.0), .core_offset_v(0.0), .reg_offset_v(0.0), .x_offset_v(0.0), .i2_error(0.0),
        .mirror_error(0.0), .vint(vint), .i1(i1), .i2(i2), .io(io), .iout(iout));
    task automatic check(input real t, input real v, input integer c, input integer k, input integer tap);
        temp_k = t + 273.15; vdd = v; code = c; cal = k; vtrim = tap;
        #1 $display("point = %.12g %.12g %.12g %.12g %.12g", vint, i1, i2, io, iout);
    endtask
    initial begin
{calls}
    end
endmodule
"""
    found = fit.read_points(icarus(bench), "point", 5)
    if len(found) != len(points):
        return [f"{len(found)} points printed, {len(points)} expected"]
    misses = []
    for (t, v, c, cal, tap), got in zip(points, found):
        wanted = law(KNOWN, t, v, code=c, cal=bool(cal), vtrim=tap)
        for name, a, b in zip(("vint", "i1", "i2", "io", "iout"), got, wanted):
            if abs(a - b) > 1e-9 * abs(b):
                misses.append(f"{name} at {t:g} C, {v:g} V, code {c}, cal {cal}, tap {tap}: model {a:.9g}, equations {b:.9g}")
    return misses


def test_draws():
    """A 10% larger resistor lowers i2 by 1.1^-P, a 1 mV core offset scales io by exp(1 mV / (2 n kT/q)), a 1 mV
    regulator offset adds to vgs + vr, an X offset moves i1 as the square of X, and the i2_gen and mirror errors
    scale i2 and io by 1 + error (1 + TC (T - T0)), at T0 and at 125 C."""
    parameters = ", ".join(f".{name}({value!r})" for name, value in KNOWN.items())
    bench = f"""`timescale 1ns/1ps
module draws;
    real t, r, vr, offset, reg_v, x_v, e2, em, vint, i1, i2, io, iout;
    jointroot_model #({parameters}, .I2_TC(-1.5e-3), .MIRROR_TC(-2.0e-3)) dut (.temp_k(t), .vdd(3.3), .vtrim(4'd8),
        .code(5'd16), .cal(1'b0), .r_scale(r), .vr_scale(vr), .core_offset_v(offset), .reg_offset_v(reg_v),
        .x_offset_v(x_v), .i2_error(e2), .mirror_error(em), .vint(vint), .i1(i1), .i2(i2), .io(io), .iout(iout));
    task automatic show;
        #1 $display("point = %.12g %.12g %.12g %.12g", vint, i1, i2, io);
    endtask
    initial begin
        t = 300.15; r = 1.0; vr = 1.0; offset = 0.0; reg_v = 0.0; x_v = 0.0; e2 = 0.0; em = 0.0;
        show();
        r = 1.1;
        show();
        r = 1.0; vr = 1.1;
        show();
        vr = 1.0; offset = 1.0e-3;
        show();
        offset = 0.0; reg_v = 1.0e-3;
        show();
        reg_v = 0.0; x_v = 2.0e-3;
        show();
        x_v = 0.0; e2 = 0.01; em = 0.02;
        show();
        t = 398.15; e2 = 0.0; em = 0.0;
        show();
        e2 = 0.01; em = 0.02;
        show();
    end
endmodule
"""
    found = fit.read_points(icarus(bench), "point", 4)
    if len(found) != 9:
        return [f"{len(found)} points printed, 9 expected"]
    (vint, i1, i2, io), (_, _, i2_r, io_r), (vint_vr, _, _, _), (_, _, _, io_offset), (vint_reg, _, _, _), \
        (_, i1_x, _, _), (_, _, i2_e, io_e), (_, _, i2_hot, io_hot), (_, _, i2_hot_e, io_hot_e) = found
    ut = 8.617333e-5 * 300.15
    vtp = KNOWN["VTP0"]
    x = vint - 2 * vtp
    mirror_hot = 1 + 0.02 * (1 - 2.0e-3 * 98)
    i2_hot_scale = 1 + 0.01 * (1 - 1.5e-3 * 98)
    checks = [("i2 with R 10% up", i2_r / i2, 1.1 ** -KNOWN["P"]),
              ("io with R 10% up", io_r / io, 1.1 ** (-KNOWN["P"] * (0.5 - KNOWN["Q"]))),
              ("vint with vr 10% up", vint_vr / vint, (KNOWN["VGS0"] + 1.1 * KNOWN["VR0"]) / (KNOWN["VGS0"] + KNOWN["VR0"])),
              ("io with 1 mV core offset", io_offset / io, math.exp(1e-3 / (2 * KNOWN["N"] * ut))),
              ("vint with 1 mV regulator offset", vint_reg / vint, (KNOWN["VGS0"] + KNOWN["VR0"] + 1e-3) / (KNOWN["VGS0"] + KNOWN["VR0"])),
              ("i1 with 2 mV of X", i1_x / i1, ((x + 2e-3) / x) ** 2),
              ("i2 with 1% i2_gen error", i2_e / i2, 1.01),
              ("io with 1% i2_gen and 2% mirror error", io_e / io, 1.01 ** (0.5 - KNOWN["Q"]) * 1.02),
              ("i2 with 1% i2_gen error at 125 C", i2_hot_e / i2_hot, i2_hot_scale),
              ("io with both errors at 125 C", io_hot_e / io_hot, i2_hot_scale ** (0.5 - KNOWN["Q"]) * mirror_hot)]
    return [f"{name}: ratio {got:.9g}, expected {wanted:.9g}" for name, got, wanted in checks if abs(got - wanted) > 1e-9]


def main():
    failed = 0
    for test in (test_known_parameters, test_parameters_doubled, test_missing_and_garbled, test_equations, test_draws):
        try:
            misses = test()
        except Exception as error:  # a crash is a miss, not a pass
            misses = [f"{type(error).__name__}: {error}"]
        print(f"{'ok  ' if not misses else 'MISS'} {test.__name__}" + "".join(f"\n     {miss}" for miss in misses))
        failed += bool(misses)
    print(f"model: {5 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
