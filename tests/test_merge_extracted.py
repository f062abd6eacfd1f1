"""Known-answer tests of scripts/merge_extracted.py on a made-up extracted netlist (tests/cases/merge_known.spice)."""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_extracted  # noqa: E402


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def main():
    lines, before, after = merge_extracted.merge((ROOT / "tests/cases/merge_known.spice").read_text().splitlines())
    found = devices(lines)
    checks = [
        ("five transistors read, three left", (before, after) == (5, 3)),
        ("the two 10 um units merged into one of 2 um and two fingers",
         "w=2e-06" in found.get("X0", []) and "ng=2" in found.get("X0", []) and "X1" not in found),
        ("their junction areas summed", "ad=6.8e-13" in found.get("X0", [])),
        ("the 5 um unit kept apart", "X2" in found and "l=5u" in found["X2"]),
        ("the dummy left out", "X3" not in found),
        ("a device's own fingers kept", "ng=2" in found.get("X4", [])),
        ("the capacitor kept", any(line.startswith("C0 a vss 1.5f") for line in lines)),
    ]
    floating = (ROOT / "tests/cases/merge_floating.spice").read_text().splitlines()
    joined, count = merge_extracted.join_floating(floating, {"vdd", "vss"})
    caps = [line.split()[1:4] for line in joined if line.startswith("C")]
    checks += [
        ("two floating nets joined", count == 2),
        ("each body to the head it couples to most, not to the substrate",
         ["h1", "vss", "7.5f"] in caps and ["h2", "vss", "7.5f"] in caps and ["h1", "h2", "4.4f"] in caps),
        ("a capacitor left on one net dropped", not any(a == b for a, b, _ in caps)),
        ("signoff's ground ties of the floating nets dropped", not any(line.startswith("Rfloat") for line in joined)),
    ]
    try:
        merge_extracted.join_floating(["C0 b1 b2 1f", "C1 b2 b1 1f"], set())
        checks.append(("floating nets that reach only each other fail", False))
    except ValueError:
        checks.append(("floating nets that reach only each other fail", True))
    with tempfile.TemporaryDirectory() as scratch:
        missing = subprocess.run([sys.executable, str(ROOT / "scripts/merge_extracted.py"), str(Path(scratch) / "none.spice"),
                                  str(Path(scratch) / "out.spice")], capture_output=True, text=True)
        checks.append(("a missing netlist fails", missing.returncode != 0 and "no extracted netlist" in missing.stderr))
        empty = Path(scratch) / "empty.spice"
        empty.write_text(".subckt blk a b\nC0 a b 1f\n.ends\n")
        nothing = subprocess.run([sys.executable, str(ROOT / "scripts/merge_extracted.py"), str(empty),
                                  str(Path(scratch) / "out.spice")], capture_output=True, text=True)
        checks.append(("a netlist with no transistor fails", nothing.returncode != 0))
        garbled = Path(scratch) / "garbled.spice"
        garbled.write_text("X0 a b vdd vdd sg13_hv_pmos w=1q l=10u\n")
        bad = subprocess.run([sys.executable, str(ROOT / "scripts/merge_extracted.py"), str(garbled),
                              str(Path(scratch) / "out.spice")], capture_output=True, text=True)
        checks.append(("a garbled size fails", bad.returncode != 0))
    failed = 0
    for name, ok in checks:
        print(("ok   " if ok else "MISS ") + name)
        failed += not ok
    print(f"merge_extracted: {len(checks) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
