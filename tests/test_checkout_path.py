#!/usr/bin/env python3
"""The project's own deck writers and make targets from a checkout at a path with capital letters."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(target):
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def deck_writer(copy):
    """The inliner that tc.py, model.py and ngrun.py share must hand d_cosim a path that lowercasing leaves intact."""
    folder = copy / "build" / "Inline"
    folder.mkdir(parents=True)
    code = ("import sys; sys.path.insert(0, 'scripts'); from ngrun import inline; "
            f"print('\\n'.join(inline(['.include circuits/jointroot_bias.spice'], {str(folder)!r})))")
    run = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True)
    if run.returncode:
        return [f"the inliner failed: {run.stderr.strip()[-300:]}"]
    paths = re.findall(r'sim_args=\["([^"]+)"\]', run.stdout)
    misses = [] if paths else ["no d_cosim sim_args in the inlined top netlist"]
    for path in paths:
        if path != path.lower():
            misses.append(f"sim_args path {path} does not survive ngspice's lowercasing")
        elif not (folder / path).is_file():
            misses.append(f"sim_args path {path} names no file in the run folder")
    return misses


def sequencer_run(copy):
    """A whole-circuit deck with the override raised: the code pins read the override code only if the
    sequencer was loaded."""
    run = subprocess.run([sys.executable, "scripts/ngrun.py", "tests/cases/sequencer_override.sp", "--quiet"],
                         cwd=copy, capture_output=True, text=True)
    if run.returncode:
        return [f"the run failed: {run.stderr.strip()[-300:]}"]
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    found = {name: found.get(name) for name in ("code", "done")}
    return [] if found == {"code": "21", "done": "1"} else [f"expected code = 21 and done = 1, got {found}"]


def held_run(copy):
    """The same deck with the sequencer's held outputs that the drift points load in its place (--design): the code
    pins read the override code with no clock edge to move a register, and the run folder holds the held design."""
    folder = copy / "build" / "Held"
    run = subprocess.run([sys.executable, "scripts/ngrun.py", "tests/cases/sequencer_override.sp", "--quiet",
                          "--folder", str(folder), "--design=build/sar_sequencer.vvp=build/held_sequencer.vvp"],
                         cwd=copy, capture_output=True, text=True)
    if run.returncode:
        return [f"the run failed: {run.stderr.strip()[-300:]}"]
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    found = {name: found.get(name) for name in ("code", "done")}
    misses = [] if found == {"code": "21", "done": "1"} else [f"expected code = 21 and done = 1, got {found}"]
    deck = (folder / "run.sp").read_text()
    if '"./held_sequencer.vvp"' not in deck or not (folder / "held_sequencer.vvp").is_file():
        misses.append("the run did not load build/held_sequencer.vvp")
    return misses


def corner_parameters(copy):
    """Under sign-off, a command bench's deck keeps the corner's supply although the deck sets its own default."""
    folder = copy / "build" / "Corner"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=3.0\n.param vddd=1.08\n")
    (folder / "cells.spice").write_text("* no cells\n")
    deck = ("* corner parameters\n.subckt load a\nr1 a 0 1k\n.ends\n.param vdd=3.3 vddd=1.2\nvs supply 0 {vdd}\n"
            "xs supply load\nvl logic 0 {vddd}\nxl logic load\n"
            ".control\nop\nlet vdd_seen = v(supply)\nlet vddd_seen = v(logic)\necho \"vdd_seen = $&vdd_seen\"\n"
            "echo \"vddd_seen = $&vddd_seen\"\n.endc\n.end\n")
    code = ("import sys; sys.path.insert(0, 'scripts'); from ngrun import run_deck; "
            f"print(run_deck('point', {deck!r}, {str(folder)!r}))")
    environment = os.environ | {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    run = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, env=environment)
    if run.returncode:
        return [f"the deck failed: {run.stderr.strip()[-300:]}"]
    found = {name: float(value) for name, value in re.findall(r"(?m)^(vddd?_seen) = (\S+)$", run.stdout)}
    return [] if found == {"vdd_seen": 3.0, "vddd_seen": 1.08} else [f"expected vdd 3.0 and vddd 1.08, got {found}"]


def failed_target(copy):
    """make startup on a run that fails must exit non-zero and print none of its figures."""
    stand_in = "tests/cases/startup_never_done.spice"
    run = subprocess.run(["make", "--no-print-directory", "startup", f"NGRUN=python3 scripts/ngrun.py --stand-in {stand_in}"],
                         cwd=copy, capture_output=True, text=True)
    misses = [] if run.returncode else ["make startup exited 0 after a failed run"]
    printed = re.findall(r"(?m)^\w+ = \S+$", run.stdout)
    return misses + ([f"make startup printed figures of a failed run: {printed}"] if printed else [])


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch) / "Checkout" / "JointRoot-Bias"
        copy.mkdir(parents=True)
        copy_project(copy)
        build = subprocess.run(["make", "--no-print-directory", "build"], cwd=copy, capture_output=True, text=True)
        if build.returncode:
            print(f"MISS build in {copy}\n     {build.stderr.strip()}")
            print("checkout_path: 0 passed, 1 failed")
            return 1
        for name, case in (("deck writer", deck_writer), ("corner parameters", corner_parameters),
                           ("sequencer run", sequencer_run), ("held sequencer run", held_run),
                           ("failed target", failed_target)):
            misses = case(copy)
            print(f"{'ok  ' if not misses else 'MISS'} {name} at a path with capital letters"
                  + "".join(f"\n     {miss}" for miss in misses))
            passed, failed = passed + (not misses), failed + bool(misses)
    print(f"checkout_path: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
