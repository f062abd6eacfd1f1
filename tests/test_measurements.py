#!/usr/bin/env python3
"""Runs the benches' own measurements on stand-in netlists whose answers are known."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# the tester's table that the tc cases read: code 8 for slopes from -7 to 7 ppm/K, 14 ppm/K and 0.6 % a step
TABLE = ["--table", str(CASES / "trim_table_known.csv")]

# bench, stand-in, expected figures (value, tolerance), options; a text expects the run to fail with that text, None
# to fail at all
KNOWN = [
    ("startup", "startup_known", {"iout_ua": (10.0, 0.02), "iout_raw_ua": (9.081, 0.002), "code": (21, 0),
                                  "t_done_us": (45.0, 0.1), "t_ready_us": (50.0, 0.2), "idd_ua": (110.0, 0.5),
                                  "rcal_settle_pct": (0.0991, 0.002)}),
    ("startup", "startup_never_done", "failed"),
    ("tc", "tc_known", {"code": (21, 0), "iout_room_ua": (10.5, 0.01), "drift_ppm": (100.0, 1.0), "slope_ppm": (100.0, 0.5),
                        "vtrim_code": (15, 0), "clamped": (0, 0), "drift_trimmed_ppm": (100.0, 1.0)}, TABLE),
    ("tc", "tc_known_falling", {"code": (21, 0), "iout_room_ua": (10.5, 0.01), "drift_ppm": (100.0, 1.0),
                                "slope_ppm": (-100.0, 0.5), "vtrim_code": (1, 0), "clamped": (0, 0)}, TABLE),
    ("tc", "tc_known_bowed", {"code": (8, 0), "drift_ppm": (116.4, 1.0), "slope_ppm": (-196.0, 0.5), "vtrim_code": (0, 0)}, TABLE),
    ("tc", "tc_no_current", "no current", TABLE),
    ("tc", "tc_trim_known", {"code": (21, 0), "iout_room_ua": (10.5, 0.01), "drift_ppm": (60.0, 0.5), "slope_ppm": (60.0, 0.5),
                             "vtrim_table": (12, 0), "vtrim_code": (12, 0), "clamped": (0, 0), "code_trimmed": (19, 0),
                             "iout_trimmed_ua": (9.5, 0.01), "iout_trim_cold_ua": (9.5 * (1 - 4e-6 * 67), 0.001),
                             "iout_trim_room_ua": (9.5, 0.01), "iout_trim_hot_ua": (9.5 * (1 + 4e-6 * 98), 0.001),
                             "drift_trimmed_ppm": (4.0, 0.5)}, TABLE),
    ("tc", "tc_trim_clamped", {"code": (28, 0), "iout_room_ua": (14.0, 0.01), "drift_ppm": (200.0, 1.0),
                               "slope_ppm": (-200.0, 0.5), "vtrim_table": (0, 0), "vtrim_code": (4, 0), "clamped": (1, 0),
                               "code_trimmed": (30, 0), "iout_trimmed_ua": (15.0, 0.01), "drift_trimmed_ppm": (144.0, 0.5)},
     TABLE),
    ("tc", "tc_trim_known", "no trim table", ["--table", str(CASES / "no_such_table.csv")]),
    ("tc", "tc_trim_known", "not a number", ["--table", str(CASES / "trim_table_garbled.csv")]),
    ("line", "line_known", {"iout_3v0_ua": (9.9, 0.01), "iout_3v6_ua": (10.1, 0.01), "line_pct": (2.0, 0.01)}),
    ("line", "line_known_falling", {"iout_3v0_ua": (10.1, 0.01), "iout_3v6_ua": (9.9, 0.01), "line_pct": (2.0, 0.01)}),
    ("trim", "trim_known", {"step_pct": ([1.6129] * 31, 0.002), "span_low_pct": (-25.0, 0.01), "span_high_pct": (25.0, 0.01)}),
    ("trim", "trim_swapped_bits", {"step_pct": (([3.2258, -1.6129, 3.2258, 1.6129] * 8)[:31], 0.002)}),
    ("noise", "noise_known", {"noise_density_1khz_pa": (0.01287, 0.0003), "noise_int_na": (0.00407, 0.0001),
                              "noise_int_ppm": (0.407, 0.01)}),
    ("noise", "no_output", None),
    ("psrr", "psrr_known", {"iout_ua": (10.0, 0.01), "psrr_dc_db": (20.0, 0.05), "psrr_1khz_db": (20.0, 0.05),
                            "psrr_100khz_db": (20.0, 0.05)}),
    ("psrr", "no_output", None),
    # kit devices alone, thermal noise density against 4kT/R and 4kT gm
    ("noise_devices", None, {"rhigh_noise_ratio": (1.0, 0.05), "rsil_noise_ratio": (1.0, 0.05),
                             "rppd_noise_ratio": (1.0, 0.05), "nmos_noise_ratio": (1.0, 0.35),
                             "pmos_noise_ratio": (1.0, 0.35), "switch_noise_ratio": (1.0, 0.1)}),
]


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


def command(bench, case, folder, options=()):
    if case is None:
        return [sys.executable, str(ROOT / "scripts/ngrun.py"), str(CASES / f"{bench}.sp"), "--folder", str(folder), "--quiet"]
    stand_in = ["--stand-in", str(CASES / f"{case}.spice")]
    if (ROOT / "benches" / f"{bench}.py").exists():
        return [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--folder", str(folder), *options, "--", *stand_in]
    return [sys.executable, str(ROOT / "scripts/ngrun.py"), str(ROOT / "benches" / f"{bench}.sp"), *stand_in,
            "--folder", str(folder), "--quiet"]


def check(bench, case, expected, folder, options=()):
    run = subprocess.run(command(bench, case, folder, options), capture_output=True, text=True)
    if expected is None:
        return [] if run.returncode else ["the run passed, but it has no answer to give"]
    if isinstance(expected, str):
        if not run.returncode:
            return ["the run passed, but it has no answer to give"]
        return [] if expected in run.stderr else [f"the run failed without '{expected}': {run.stderr.strip()}"]
    if run.returncode:
        return [f"the run failed: {run.stderr.strip()}"]
    found, misses = figures(run.stdout), []
    for name, (value, tolerance) in expected.items():
        wanted = value if isinstance(value, list) else [value]
        got = found.get(name)
        if got is None or len(got) != len(wanted):
            misses.append(f"{name}: expected {len(wanted)} values, got {got}")
        elif any(abs(a - b) > tolerance for a, b in zip(got, wanted)):
            misses.append(f"{name}: expected {wanted}, got {got}")
    return misses


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as scratch:
        for number, (bench, case, expected, *options) in enumerate(KNOWN):
            misses = check(bench, case, expected, Path(scratch) / f"{number}-{case}", *options)
            print(f"{'ok  ' if not misses else 'MISS'} {bench} on {case or 'the kit'}" + "".join(f"\n     {miss}" for miss in misses))
            passed, failed = passed + (not misses), failed + bool(misses)
    print(f"measurements: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
