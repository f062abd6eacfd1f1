#!/usr/bin/env python3
"""The replicas in benches/core_probe.inc must copy the square-root core's devices: the same model, sizes and
terminals, with each terminal on the probe net of the core's node. The benches take the core's headroom from them.
The attribution bench's i2_gen_group must copy every device of i2_gen, with only its mismatch switched by group."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "sqrt_core.spice"
PROBE = ROOT / "benches" / "core_probe.inc"
I2_GEN = ROOT / "circuits" / "i2_gen.spice"
ATTRIBUTION = ROOT / "benches" / "attribution.sp"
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


def elements(text, name):
    """{instance: its line without mm_ok} of subcircuit name in text."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text)
    found = {}
    for line in (body[1].split("\n") if body else []):
        words = [word for word in line.split(";")[0].split() if not word.lower().startswith("mm_ok=")]
        if words and words[0][0] in "xX":
            found[words[0].lower()] = " ".join(words[1:])
    return found


def group_misses(generator_text, bench_text):
    generator, copy = elements(generator_text, "i2_gen"), elements(bench_text, "i2_gen_group")
    if not copy:
        return ["no i2_gen_group in the bench"]
    found = [f"{name} of i2_gen is missing from i2_gen_group" for name in generator if name not in copy]
    found += [f"{name} of i2_gen_group is not i2_gen's" for name in copy if name not in generator]
    found += [f"{name} is {copy[name]} in i2_gen_group, {generator[name]} in i2_gen" for name in generator
              if name in copy and copy[name] != generator[name]]
    return found


def main():
    core_text, probe_text = CORE.read_text(), PROBE.read_text()
    generator_text, bench_text = I2_GEN.read_text(), ATTRIBUTION.read_text()
    cases = [
        ("the probe against the core", probe_text, []),
        # known bad copies: each must be reported
        ("a cascode of another width", probe_text.replace("xpmc2i p_i2 p_b2 p_s2i 0 sg13_hv_nmos w=4u",
                                                          "xpmc2i p_i2 p_b2 p_s2i 0 sg13_hv_nmos w=12u"), ["xpmc2i"]),
        ("a sink on another net", probe_text.replace("xpms1o p_s1o p_i1 0 0", "xpms1o p_s1i p_i1 0 0"), ["xpms1o"]),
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
    group_cases = [
        ("the attribution bench's i2_gen copy", bench_text, []),
        ("a copy with another mirror length", bench_text.replace("xmna na gn vss vss sg13_hv_nmos w=8u l=20u",
                                                                 "xmna na gn vss vss sg13_hv_nmos w=8u l=10u"), ["xmna"]),
        ("a copy without its start-up kick", bench_text.replace("xms3 gp st vss vss", "* xms3 gp st vss vss"), ["xms3"]),
        ("no copy at all", "* empty\n", ["no i2_gen_group"]),
    ]
    for name, text, expected in group_cases:
        found = group_misses(generator_text, text)
        applied = not expected or text != bench_text
        good = applied and len(found) == len(expected) and all(any(word in miss for miss in found) for word in expected)
        print(f"{'ok  ' if good else 'MISS'} {name}" + "".join(f"\n     {miss}" for miss in found))
        passed, failed = passed + good, failed + (not good)
    print(f"core_probe: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
