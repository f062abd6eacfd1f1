#!/usr/bin/env python3
"""The readers of make crossings and make drift-sweep on made-up logs with known answers: the smallest margin and
its device whatever the order, a stall's time from the simulator's own log, and logs that must fail."""
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402
import drift_sweep  # noqa: E402

MARGINS = ("m8_margin_v = 1.2e+00\nsink_i1_in_margin_v = 1.0050e-01\ncas_i1_in_margin_v = 3.6e-01\n"
           "sink_i2_in_margin_v = 1.2e-01\nmargin_min_v = 1.0050e-01\n")
STALL = "doAnalyses: TRAN:  Timestep too small; time = 7.19141e-07, timestep = 2.5e-19: cause unrecorded.\n"


def test_smallest():
    misses = []
    for name, text in (("given", MARGINS), ("reversed", "\n".join(reversed(MARGINS.splitlines())) + "\n")):
        margin, device = crossings.smallest(text)
        if abs(margin - 0.1005) > 1e-12 or device != "sink_i1_in":
            misses.append(f"{name}: smallest {margin} at {device}, expected 0.1005 at sink_i1_in")
    try:
        crossings.smallest("i1_ua = 0.9\n")
        misses.append("a log without margins was read")
    except ValueError:
        pass
    return misses


def test_stall():
    misses = []
    with tempfile.TemporaryDirectory() as scratch:
        run = Path(scratch) / "t-40" / "run"
        run.mkdir(parents=True)
        (run.parent / "run.log").write_text("ngrun: ngspice failed, see run/run.log\n")
        (run / "run.log").write_text("Note: something\n" + STALL)
        log, reason = drift_sweep.attempt("t-40", "* unused\n", scratch, [], reuse=True)
        if log is not None or reason != "stall at 0.7191 us":
            misses.append(f"a stalled run read as {reason!r}")
        (run / "run.log").write_text("Error: no such command\n")
        _, reason = drift_sweep.attempt("t-40", "* unused\n", scratch, [], reuse=True)
        if reason != "failed with no stall":
            misses.append(f"a failed run without a stall read as {reason!r}")
        (run.parent / "run.log").write_text("point = -40 1.0E-05 1.95E-05\n")
        log, reason = drift_sweep.attempt("t-40", "* unused\n", scratch, [], reuse=True)
        if reason is not None or "point = -40" not in (log or ""):
            misses.append(f"a run that passed read as {reason!r}")
    return misses


def main():
    tests = (test_smallest, test_stall)
    failed = 0
    for test in tests:
        try:
            misses = test()
        except Exception as error:  # a crash is a miss, not a pass
            misses = [f"{type(error).__name__}: {error}"]
        print(f"{'ok  ' if not misses else 'MISS'} {test.__name__}" + "".join(f"\n     {miss}" for miss in misses))
        failed += bool(misses)
    print(f"sweeps: {len(tests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
