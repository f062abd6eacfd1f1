#!/usr/bin/env python3
"""The replicas in benches/core_probe.inc must copy the square-root core's devices: the same model, sizes and
terminals, with each terminal on the probe net of the core's node. The benches take the core's headroom from them."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "sqrt_core.spice"
PROBE = ROOT / "benches" / "core_probe.inc"
DEVICE = re.compile(r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+([^;\n]*)")


def devices(text):
    found = {}
    for name, *nets, model, sizes in (match.groups() for match in DEVICE.finditer(text)):
        found[name.lower()] = (tuple(nets), model, " ".join(sizes.split()))
    return found


def probe_net(net):
    return "0" if net == "vss" else f"p_{net}"


def misses(core_text, probe_text):
    core, probe = devices(core_text), devices(probe_text)
    found = [] if probe else ["no replica device in the probe"]
    for name, (nets, model, sizes) in probe.items():
        original = core.get("x" + name[2:]) if name.startswith("xp") else None
        if original is None:
            found.append(f"{name} copies no device of the core")
            continue
        if model != original[1] or sizes != original[2]:
            found.append(f"{name} is {model} {sizes}, its device {original[1]} {original[2]}")
        wanted = tuple(probe_net(net) for net in original[0])
        if nets != wanted:
            found.append(f"{name} sits on {' '.join(nets)}, its device on {' '.join(wanted)}")
    return found


def main():
    core_text, probe_text = CORE.read_text(), PROBE.read_text()
    cases = [
        ("the probe against the core", probe_text, []),
        # known bad copies: each must be reported
        ("a cascode of another width", probe_text.replace("xpmc2i p_g2 p_i2 p_s2i 0 sg13_hv_nmos w=4u",
                                                          "xpmc2i p_g2 p_i2 p_s2i 0 sg13_hv_nmos w=12u"), ["xpmc2i"]),
        ("a sink on another net", probe_text.replace("xpms1o p_s1o p_g1 0 0", "xpms1o p_s1i p_g1 0 0"), ["xpms1o"]),
        ("a replica of no device", probe_text + "\nxpm9 p_a p_a p_vint p_vint sg13_hv_pmos w=1u l=1u ng=1\n", ["xpm9"]),
        ("no replica at all", "* empty\n", ["no replica"]),
    ]
    passed = failed = 0
    for name, text, expected in cases:
        found = misses(core_text, text)
        applied = not expected or text != probe_text  # a bad copy whose edit did not apply is a miss
        good = applied and len(found) == len(expected) and all(any(word in miss for miss in found) for word in expected)
        print(f"{'ok  ' if good else 'MISS'} {name}" + "".join(f"\n     {miss}" for miss in found))
        passed, failed = passed + good, failed + (not good)
    print(f"core_probe: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
