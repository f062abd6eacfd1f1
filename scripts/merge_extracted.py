"""A drawn block's extracted netlist with its parallel transistors merged, for the whole-circuit decks.

signoff extracts each finger and each unit of a drawn array as a transistor of its own: out_dac's 169 units, their
cascode fingers and the dummy ring come out as 416 transistors where the schematic has 35, and a whole-circuit
start-up took 2.4 times as long with them. This writes the same netlist with the transistors that share all four
nets, their model and their length merged into one with the summed width, fingers and junction areas, as the
schematic draws them, and with the dummies (all four terminals on one net) left out. Every capacitor and every net
stays as extracted. A merged device draws one mismatch sample for the whole group, as the schematic's device does.

With --join-floating, each net that only capacitors reach is joined to the net that it couples to most, the supply
rails last: Magic gives the body of each rsil stripe of the drawn i2_gen such a net, 7.5 fF to the substrate and
4.4 fF to each neighbouring body, which signoff ties to ground through 1 Pohm, and with 94 of them whole-circuit
operating points failed and transients slowed. The body lies between its stripe's two heads, so its capacitance
goes to the head it couples to; a capacitor whose two ends end up on one net is dropped.

    python3 scripts/merge_extracted.py build/extracted/out_dac.spice build/merged/out_dac.spice
    python3 scripts/merge_extracted.py --join-floating build/extracted/i2_gen.spice build/merged/i2_gen.spice
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos|sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def merge(lines):
    """the netlist's lines with parallel transistors merged and dummies dropped, and the counts before and after"""
    out, groups, order, before = [], {}, [], 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        before += 1
        name, drain, gate, source, body, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if "m" in params or "nf" in params:
            raise ValueError(f"{name}: a multiplier is not expected in an extracted netlist")
        if drain == gate == source == body:
            continue
        key = (frozenset((drain, source)), gate, body, model.lower(), value(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model, "params": params,
                           "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        for field in SUMMED:
            group["sums"][field] += value(params.get(field, "0"))
        group["ng"] += int(params.get("ng", "1"))
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        fields = " ".join(f"{field}={group['sums'][field]:.6g}" for field in SUMMED)
        extra = " ".join(f"{k}={v}" for k, v in group["params"].items() if k not in SUMMED + ("l", "ng"))
        text.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {fields} "
                    f"l={group['params']['l']} ng={group['ng']} {extra}".rstrip())
    return text, before, len(order)


CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


def join_floating(lines, rails):
    """the lines with every net that only capacitors reach joined to its most coupled other net, and the count"""
    caps, reached = [], set()
    for line in lines:
        match = CAP.match(line.strip())
        if match:
            caps.append((match[2], match[3], value(match[4])))
        elif line.strip() and not line.startswith(("*", ".", "+", "R")):
            reached.update(line.split()[1:])
    floating = {net for a, b, _ in caps for net in (a, b)} - reached - {"0"}
    coupling = {}
    for a, b, c in caps:
        for net, other in ((a, b), (b, a)):
            if net in floating and other not in floating:
                coupling.setdefault(net, {}).setdefault(other, 0.0)
                coupling[net][other] += c
    target = {}
    for net in floating:
        choices = coupling.get(net)
        if not choices:
            raise ValueError(f"{net} reaches only other floating nets")
        target[net] = max(choices, key=lambda other: (other not in rails, choices[other], other))
    out = []
    for line in lines:
        match = CAP.match(line.strip())
        if match:
            a, b = target.get(match[2], match[2]), target.get(match[3], match[3])
            if a == b:
                continue
            line = f"{match[1]} {a} {b} {match[4]}"
        elif line.startswith("Rfloat"):
            continue
        out.append(line)
    return out, len(floating)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("extracted", help="signoff's extracted netlist of the block")
    parser.add_argument("out", help="the merged netlist")
    parser.add_argument("--join-floating", action="store_true", help="join nets that only capacitors reach")
    args = parser.parse_args()
    source = Path(args.extracted)
    if not source.is_file():
        sys.exit(f"merge_extracted: no extracted netlist at {source}")
    lines, before, after = merge(source.read_text().splitlines())
    if after == 0:
        sys.exit(f"merge_extracted: {source} holds no transistor")
    header = [f"* generated by scripts/merge_extracted.py from {source.name}: {before} transistors merged into {after}"]
    if args.join_floating:
        ports = next((line.split()[2:] for line in lines if line.lower().startswith(".subckt")), [])
        lines, joined = join_floating(lines, {net for net in ports if net in ("vdd", "vss")})
        header.append(f"* {joined} nets that only capacitors reached joined to the net each couples to most")
    target = Path(args.out)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + lines) + "\n")
    print(f"merge_extracted: {source} -> {target}, {before} transistors -> {after}")


if __name__ == "__main__":
    main()
