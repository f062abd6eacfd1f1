#!/usr/bin/env python3
"""Real-number model against the transistors at one corner: block decks, the fit of the model's parameters, the
transistor start-up with calibration, and the model at the code that the transistors found."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
from ngrun import run_deck  # noqa: E402
import fit  # noqa: E402

TEMPERATURES = (-40, -10, 27, 60, 95, 125)
SUPPLIES = (3.0, 3.15, 3.3, 3.45, 3.6)
MODEL_SOURCES = ("rtl/sar_sequencer.sv", "model/jointroot_model.sv", "model/jointroot_system.sv", "benches/model_run.sv")

VINT = """* model: vint generator with its next stages
vsup vdd 0 {{vdd}}
vt3 vtrim3 0 {{vdd}}
vt2 vtrim2 0 0
vt1 vtrim1 0 0
vt0 vtrim0 0 0
xref vdd 0 vx vbn vdd 0 vref
xreg vdd 0 vx vfb vbn vint vdd vint_reg
xdiv vint 0 vdd vtrim3 vtrim2 vtrim1 vtrim0 vfb vint_divider
xi1 vint 0 i1 b1 b3 i1_gen
xi2 vdd 0 i2 b2 b3 vdd 0 i2_gen
xcore vint 0 i1 i2 io b1 b2 b3 sqrt_core
xload io io vdd vdd sg13_hv_pmos w=12u l=10u ng=12
.control
foreach t {temps}
  set temp = $t
  op
  let vint_v = v(vint)
  let vx_v = v(vx)
  let vgs_v = v(xref.ns)
  echo "vint_point = $t $&vint_v $&vx_v $&vgs_v"
end
set temp = {temp}
foreach s {supplies}
  alter vsup dc = $s
  op
  let vint_v = v(vint)
  echo "vint_supply = $s $&vint_v"
end
alter vsup dc = {vdd}
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = floor($k / 8) * {vdd}
  let level2 = (floor($k / 4) - 2 * floor($k / 8)) * {vdd}
  let level1 = (floor($k / 2) - 2 * floor($k / 4)) * {vdd}
  let level0 = ($k - 2 * floor($k / 2)) * {vdd}
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let vint_v = v(vint)
  echo "vint_tap = $k $&vint_v"
end
.endc
.end
"""

CHAIN = """* model: i1_gen, i2_gen, core and dac on a set vint
vsup vdd 0 {{vdd}}
vsupply vint_source 0 {vint}
rint vint_source vint 4
xi1 vint 0 i1g b1 b3 i1_gen
xi2 vdd 0 i2g b2 b3 vdd 0 i2_gen
vm1 i1g i1 0
vm2 i2g i2 0
xcore vint 0 i1 i2 io_core b1 b2 b3 sqrt_core
vmo io io_core 0
xdac vdd 0 io cal calb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b rcal iout vdd out_dac
vcal cal 0 0
vcalb calb 0 {{vdd}}
vc4 c4 0 {{vdd}}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vc4b c4b 0 0
vc3b c3b 0 {{vdd}}
vc2b c2b 0 {{vdd}}
vc1b c1b 0 {{vdd}}
vc0b c0b 0 {{vdd}}
vrc rcal nrc 0
rext nrc 0 100k
vsense iout nload 0
xload nload nload 0 0 sg13_hv_nmos w=4u l=4u ng=1

* core device replica for the slope factor
irep rep 0 dc 1u
xrep rep rep vint vint sg13_hv_pmos w=100u l=4u ng=5
.control
{sweeps}
set temp = {temp}
alter vsupply dc = {vint}
foreach s {supplies}
  alter vsup dc = $s
  op
  let i2_a = vm2#branch
  echo "i2_supply = $s $&i2_a"
end
alter vsup dc = {vdd}
dc irep 0.8u 1.2u 0.1u
let n = length(v(rep))
let k = 0
while k < n
  let i_a = 0.8e-6 + 0.1e-6 * k
  let vsg_v = v(vint)[k] - v(rep)[k]
  echo "replica = $&i_a $&vsg_v"
  let k = k + 1
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($c / 16)
  let b3 = floor($c / 8) - 2 * floor($c / 16)
  let b2 = floor($c / 4) - 2 * floor($c / 8)
  let b1 = floor($c / 2) - 2 * floor($c / 4)
  let b0 = $c - 2 * floor($c / 2)
  let level = b4 * {vdd}
  alter vc4 dc = $&level
  let level = b3 * {vdd}
  alter vc3 dc = $&level
  let level = b2 * {vdd}
  alter vc2 dc = $&level
  let level = b1 * {vdd}
  alter vc1 dc = $&level
  let level = b0 * {vdd}
  alter vc0 dc = $&level
  let level = (1 - b4) * {vdd}
  alter vc4b dc = $&level
  let level = (1 - b3) * {vdd}
  alter vc3b dc = $&level
  let level = (1 - b2) * {vdd}
  alter vc2b dc = $&level
  let level = (1 - b1) * {vdd}
  alter vc1b dc = $&level
  let level = (1 - b0) * {vdd}
  alter vc0b dc = $&level
  op
  let io_a = vmo#branch
  let iout_a = vsense#branch
  echo "dac = $c 0 {vdd} $&io_a $&iout_a"
end
alter vc4 dc = {vdd}
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vc4b dc = 0
alter vc3b dc = {vdd}
alter vc2b dc = {vdd}
alter vc1b dc = {vdd}
alter vc0b dc = {vdd}
alter vcal dc = {vdd}
alter vcalb dc = 0
op
let io_a = vmo#branch
let iout_a = vrc#branch
echo "dac = 16 1 {vdd} $&io_a $&iout_a"
alter vcal dc = 0
alter vcalb dc = {vdd_above}
alter vc4 dc = {vdd_above}
alter vc3b dc = {vdd_above}
alter vc2b dc = {vdd_above}
alter vc1b dc = {vdd_above}
alter vc0b dc = {vdd_above}
alter vsup dc = {vdd_above}
op
let io_a = vmo#branch
let iout_a = vsense#branch
echo "dac = 16 0 {vdd_above} $&io_a $&iout_a"
.endc
.end
"""

SWEEP = """set temp = {temp}
dc vsupply {low} {high} 0.02
let n = length(v(vint))
let k = 0
while k < n
  let vint_v = v(vint)[k]
  let i1_a = vm1#branch[k]
  let i2_a = vm2#branch[k]
  let io_a = vmo#branch[k]
  echo "chain_point = {temp} $&vint_v $&i1_a $&i2_a $&io_a"
  let k = k + 1
end"""

RESISTOR = """* model: i2_gen and a copy of its resistor at one passive corner
vsup vdd 0 {{vdd}}
xi2 vdd 0 i2g b2 b3 vdd 0 i2_gen
vm2 i2g i2 0
xmirror i2 i2 0 0 sg13_hv_nmos w=8u l=20u ng=2
xbias2 b2 b2 0 0 sg13_hv_nmos w=1u l=23.5u ng=1
xbias3 b3 b3 0 0 sg13_hv_nmos w=1u l=23.5u ng=1

* the four rsil segments of i2_gen
iresistor 0 rtop dc 1u
xr1 rtop r1 0 rsil w=0.5u l=105u b=22
xr2 r1 r2 0 rsil w=0.5u l=105u b=22
xr3 r2 r3 0 rsil w=0.5u l=105u b=22
xr4 r3 0 0 rsil w=0.5u l=105u b=22
.control
set temp = {temp}
op
let r_ohm = v(rtop) / 1u
let i2_a = vm2#branch
echo "res_point = $&r_ohm $&i2_a"
.endc
.end
"""


def corner(options):
    """Temperature and supply of the corner, from sign-off or from the runner's options."""
    if os.environ.get("SIGNOFF_HEADER"):
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    known, _ = parser.parse_known_args(options.ngrun)
    return known.temp, known.vdd


def figure(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        sys.exit(f"model: the run printed {len(found)} values of {name}, expected one")
    return float(found[0])


def transistors(options):
    """The whole circuit's start-up with calibration, as the start-up bench runs it."""
    log = run_deck("startup", (ROOT / "benches/startup.sp").read_text(), options.folder, options.ngrun)
    return {name: figure(log, name) for name in ("iout_ua", "iout_raw_ua", "code")}


def blocks(options, temp, vdd):
    """Block decks and the fit."""
    try:
        log = run_deck("vint", VINT.format(temps=" ".join(map(str, TEMPERATURES)), temp=temp,
                                            supplies=" ".join(map(str, SUPPLIES)), vdd=vdd), options.folder, options.ngrun)
        taps = fit.read_points(log, "vint_tap", 2)
        vint = fit.fit_vint(fit.read_points(log, "vint_point", 4), fit.read_points(log, "vint_supply", 2), taps, vdd)
        vint["TAP_ERROR_PCT"] = fit.tap_error(vint, taps)

        def vint_of(t):
            return fit.vint_at(vint, t, vdd)

        sweeps = "\n".join(SWEEP.format(temp=t, low=f"{vint_of(t) - 0.1:.3f}", high=f"{vint_of(t) + 0.1:.3f}")
                           for t in TEMPERATURES)
        log = run_deck("chain", CHAIN.format(vint=f"{vint_of(temp):.4f}", sweeps=sweeps, temp=temp,
                                             supplies=" ".join(map(str, SUPPLIES)), vdd=vdd, vdd_above=f"{vdd + 0.1:.3f}"),
                       options.folder, options.ngrun)
        chain = fit.read_points(log, "chain_point", 5)
        currents = fit.fit_i1(chain, vint_of)
        resistors = [fit.read_points(run_deck(f"res_{res}", RESISTOR.format(temp=temp), options.folder, options.ngrun,
                                              res=res), "res_point", 2)
                     for res in ("wcs", "typ", "bcs")]
        currents |= fit.fit_i2(chain, fit.read_points(log, "i2_supply", 2), [point for found in resistors for point in found],
                               vdd)
        currents |= fit.fit_core(chain, vint_of, fit.read_points(log, "replica", 2), temp)
        currents |= fit.fit_dac(fit.read_points(log, "dac", 5), vdd)
        log = run_deck("comparator", (ROOT / "benches/comparator.sp").read_text(), options.folder, options.ngrun)
        offset_mv = figure(log, "offset_mv")
    except fit.FitError as error:
        sys.exit(f"model: {error}")
    return vint | currents, offset_mv


def compile_model(parameters, folder):
    """benches/model_run.sv with the fitted parameters, compiled in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.svh").write_text(fit.corner_svh(parameters))
    compiled = folder / "model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-DJOINTROOT_CORNER", "-I", str(folder), "-o", str(compiled),
                    *(str(ROOT / source) for source in MODEL_SOURCES)], check=True)
    return compiled


def run_model(compiled, *arguments):
    """One run of the compiled model, its log beside it; exits when the run fails."""
    done = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path = Path(compiled).parent / "run.log"
    log_path.write_text(log)
    if done.returncode or "FATAL" in log or re.search(r"(?m)^ERROR", log):
        sys.exit(f"{Path(sys.argv[0]).stem}: the model run failed, see {log_path}")
    return done.stdout


def model(parameters, folder, temp, vdd, code, offset_mv):
    """The model at the transistors' code and its own search, in Icarus."""
    compiled = compile_model(parameters, Path(folder) / "model")
    output = run_model(compiled, f"+temp_c={temp}", f"+vdd={vdd}", f"+code={code}", f"+cmp_offset_mv={offset_mv}")
    return {name: figure(output, name) for name in ("iout_model_ua", "io_model_ua", "model_code", "iout_raw_model_ua")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/model")))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("ngrun", nargs=argparse.REMAINDER, help="options for scripts/ngrun.py outside sign-off")
    options = parser.parse_args()
    if options.ngrun[:1] == ["--"]:
        options.ngrun = options.ngrun[1:]
    temp, vdd = corner(options)

    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        transistor_run = pool.submit(transistors, options)
        parameters, offset_mv = blocks(options, temp, vdd)
        circuit = transistor_run.result()
    code = int(circuit["code"])
    result = model(parameters, options.folder, temp, vdd, code, offset_mv)

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"cmp_offset_mv = {offset_mv:.6g}")
    print(f"code = {code}")
    print(f"iout_ua = {circuit['iout_ua']:.6g}")
    print(f"iout_raw_ua = {circuit['iout_raw_ua']:.6g}")
    print(f"iout_model_ua = {result['iout_model_ua']:.6g}")
    print(f"iout_raw_model_ua = {result['iout_raw_model_ua']:.6g}")
    print(f"model_code = {int(result['model_code'])}")
    print(f"code_diff = {abs(int(result['model_code']) - code)}")
    print(f"error_pct = {abs(result['iout_model_ua'] - circuit['iout_ua']) / circuit['iout_ua'] * 100:.6g}")


if __name__ == "__main__":
    main()
