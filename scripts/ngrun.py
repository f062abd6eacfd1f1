#!/usr/bin/env python3
"""Run a bench deck by hand at any process, temperature and supply, outside signoff."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open input file|no such command", re.M)


def header(args):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if args.seed else ""
    sections = {"MOSlv": f"mos_{args.process}{end}", "MOShv": f"mos_{args.process}{end}", "RES": f"res_{args.res}{end}",
                "CAP": f"cap_{args.res}{end}", "HBT": f"hbt_{args.res}{end}"}
    lines = [f".lib {kit}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".include {kit.parent.parent.parent}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines += [f".option seed={args.seed or 1} {args.options}", f".temp {args.temp}"]
    return lines


def parameters(args):
    """Placed after the deck's own defaults, since the last .param wins."""
    return [f".param vdd={args.vdd}", f".param vddd={args.vddd}", *(f".param {item}" for item in args.param)]


def expand(text, folder, designs=None):
    """$ROOT set in a deck's text. ngspice lowercases the deck, so a compiled design that d_cosim loads is copied
    into the run folder and named by a lowercase path relative to it, as signoff does for its own decks. designs
    maps a compiled design's path under the project to another's that the run loads in its place: the drift points
    of tc take the sequencer's held outputs (benches/held_sequencer.sv) in place of rtl/sar_sequencer.sv."""
    def local(match):
        source = ROOT / (designs or {}).get(match[1], match[1])
        if not source.is_file():
            sys.exit(f"ngrun: no compiled design {source} (run make build)")
        name = re.sub(r"[^a-z0-9_.]", "_", source.name.lower())
        shutil.copyfile(source, Path(folder) / name)
        return f'"./{name}"'
    text = re.sub(r'"\$ROOT/([^"]+)"', local, text)
    return text.replace("$ROOT", str(ROOT))


def inline(lines, folder, seen=(), designs=None):
    """The project's own .include files written out, with $ROOT set, as signoff reads a deck."""
    for line in lines:
        match = re.match(r"""\.include\s+["']?([^"'\s]+)["']?""", line.strip(), re.I)
        path = match and (Path(match[1]) if match[1].startswith("/") else ROOT / match[1]).resolve()
        if not path or not path.is_relative_to(ROOT) or path in seen:
            yield line
        else:
            yield from inline(expand(path.read_text(), folder, designs).split("\n"), folder, (*seen, path), designs)


def run_deck(name, text, folder, ngrun_args=(), res=None, designs=None):
    """One deck of a command bench in its own folder: under signoff on its header and netlist, otherwise through
    this script with the given options. res runs the deck at another passive corner, designs swaps compiled designs
    (see expand). Exits when the simulation fails, and returns the log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    designs = designs or {}
    if os.environ.get("SIGNOFF_HEADER"):
        lines = text.split("\n")
        header = os.environ["SIGNOFF_HEADER"]
        if res:
            own = folder / "header.spice"
            header_text, count = re.subn(r"(cornerRES\.lib\s+res_)(typ|wcs|bcs)", rf"\g<1>{res}", Path(header).read_text())
            if count != 1:
                sys.exit(f"{Path(sys.argv[0]).stem}: the sign-off header has {count} resistor corner lines, expected one")
            own.write_text(header_text)
            header = str(own)
        top = [f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
        body = list(inline(lines[1:], folder, designs=designs))

        # the corner's parameters again after the deck's own defaults, since the last .param wins
        corner = [line for line in Path(header).read_text().split("\n") if line.strip().lower().startswith(".param")]
        starts = [number for number, line in enumerate(body)
                  if line.strip().lower().startswith(".control") or line.strip().lower() == ".end"]
        at = starts[0] if starts else len(body)
        deck.write_text("\n".join([lines[0], *top, *body[:at], *corner, *body[at:]]))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    else:
        deck.write_text(text)
        command = [sys.executable, str(ROOT / "scripts/ngrun.py"), str(deck), "--folder", str(folder / "run"), *ngrun_args]
        command += [f"--design={old}={new}" for old, new in designs.items()]
        if res:
            command += ["--res", res]
        done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        sys.exit(f"{Path(sys.argv[0]).stem}: the {name} run failed, see {folder}/run.log")
    return log


def six_digits(line):
    """A figure with six significant digits, whether ngspice printed it by print (numdgt) or by echo."""
    match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
    try:
        return f"{match[1]} = {float(match[2]):.6g}" if match else line
    except ValueError:
        return line


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--res", default="typ")
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--options", default="method=gear reltol=1e-4", help="the .option line, as in the sign-off configuration")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, one more .param")
    parser.add_argument("--folder", help="run folder (default build/runs/DECK-PROCESS-TEMP)")
    parser.add_argument("--quiet", action="store_true", help="print only the figures")
    parser.add_argument("--figures", help="NAME,NAME,... print only these figures, in the deck's order")
    parser.add_argument("--stand-in", action="append", default=[], metavar="FILE",
                        help="a netlist whose subcircuits replace the project's own of the same names (test cases)")
    parser.add_argument("--design", action="append", default=[], metavar="OLD=NEW",
                        help="load the compiled design NEW where the deck names OLD, both under the project")
    args = parser.parse_args()
    designs = {}
    for item in args.design:
        old, _, new = item.partition("=")
        if not new or not (ROOT / new).is_file():
            sys.exit(f"ngrun: --design {item}: give OLD=NEW with NEW a compiled design under the project")
        designs[old] = new
    if args.process not in PROCESSES:
        sys.exit(f"ngrun: process {args.process!r} is not one of {' '.join(PROCESSES)}")
    if args.res not in PASSIVES:
        sys.exit(f"ngrun: passive corner {args.res!r} is not one of {' '.join(PASSIVES)}")
    if not -40 <= args.temp <= 125:
        sys.exit(f"ngrun: temperature {args.temp:g} C is outside -40 to 125 C")
    deck = Path(args.deck)
    if not deck.is_file():
        sys.exit(f"ngrun: no deck {deck}")
    tag = f"{deck.stem}-{args.process}-{args.temp:g}-{args.vdd:g}" + (f"-s{args.seed}" if args.seed else "")
    folder = Path(args.folder or ROOT / "build" / "runs" / tag).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    body = expand(deck.read_text(), folder, designs).split("\n")
    for path in args.stand_in:
        if not Path(path).is_file():
            sys.exit(f"ngrun: no stand-in netlist {path}")
    stand_ins = {name.lower(): Path(path).resolve() for path in args.stand_in
                 for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text())}
    if "jointroot_bias" in stand_ins:
        body = [re.sub(r"circuits/jointroot_bias\.spice", str(stand_ins["jointroot_bias"]), line) for line in body]
    body = list(inline(body[1:], folder, designs=designs))
    leaves = [f'.include "{path}"' for path in sorted((ROOT / "circuits").glob("*.spice"))
              if path.name != "jointroot_bias.spice" and path.stem.lower() not in stand_ins]
    leaves += [f'.include "{path}"' for path in dict.fromkeys(stand_ins.values()) if path != stand_ins.get("jointroot_bias")]
    body = [line for line in body if line.strip().lower() != ".end"]
    text = "\n".join([deck.read_text().split("\n")[0], *header(args), *leaves, *body, *parameters(args), ".end"])
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        sys.exit(f"ngrun: ngspice failed, see {folder}/run.log")
    figures = [line.strip() for line in log.split("\n") if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.]", line)]
    if args.figures:
        wanted = args.figures.split(",")
        figures = [line for line in figures if line.split("=")[0].strip() in wanted]
        missing = set(wanted) - {line.split("=")[0].strip() for line in figures}
        if missing:
            sys.exit(f"ngrun: the run printed no {', '.join(sorted(missing))}, see {folder}/run.log")
        figures = [six_digits(line) for line in figures]
    print("\n".join(figures) if args.quiet or args.figures else log)


if __name__ == "__main__":
    main()
