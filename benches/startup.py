#!/usr/bin/env python3
"""startup: the start-up cases named on the command line, each deck run on its own, and their figures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import defined_subckts, inline, run_ngspice_together, write_spiceinit  # noqa: E402
from benches.post import startup_figures  # noqa: E402
from model.measure import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# a deck simulates either the whole macro or the analog part below the logic
TOPS = ("daptrim", "dac_analog")

# The cases share nothing, and in one deck each would take the others' time steps, which
# cost about twice the CPU of the decks apart.
CASES = {"a": ("v(clk_a)", "v(en_a)", "v(outp_a)", "v(outn_a)", "i(vvdda)"),
         "b": ("v(vdda)", "v(outp_b)", "v(outn_b)"),
         "c": ("v(vddd)", "v(outp_c)", "v(outn_c)"),
         "d": ("v(vddd)", "v(outp_d)", "v(outn_d)", "i(vvdda)")}


def include(top):
    return f".include $ROOT/cells/{top}.spice"


def deck(path, header, listed):
    """A committed deck with the run's header, and its top cell inlined around the listed cells."""
    text = Path(path).read_text()
    tops = [top for top in TOPS if include(top) in text]
    if len(tops) != 1 or text.count(include(tops[0])) != 1:
        raise RuntimeError(f"{path} must include the macro or its analog part exactly once")
    cells = listed + "\n" + inline(ROOT / "cells" / f"{tops[0]}.spice", defined_subckts(listed))
    title, rest = text.split("\n", 1)
    return "\n".join([title, header, rest.replace(include(tops[0]), cells)])


def columns(path, names):
    t, values, found = read_wrdata(path)
    if found is None:
        raise RuntimeError(f"{path} has no line of vector names")
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{path} has no column {', '.join(missing)}")
    return t, [values[:, found.index(name)] for name in names]


def run_cases(workdir, header, listed, cases, vdd, vddd):
    """Figures of the given cases, and the CPU that each case's ngspice run took.

    Each case is its own deck in its own single-threaded ngspice, and the decks run at once, so
    the bench takes the time of its longest case.
    """
    decks = {f"startup_{case}": deck(ROOT / "benches" / f"startup_{case}.sp", header, listed) for case in cases}
    cpu = run_ngspice_together(workdir, decks)
    records = {case: columns(workdir / f"startup_{case}.dat", CASES[case]) for case in cases}
    return startup_figures(records, vdd, vddd), {case: cpu[f"startup_{case}"] for case in cases}


def main(argv=None):
    cases = sys.argv[1:] if argv is None else argv
    unknown = [case for case in cases if case not in CASES]
    if not cases or unknown or len(set(cases)) != len(cases):
        raise SystemExit(f"usage: startup.py CASE... with each of {', '.join(CASES)} at most once")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    write_spiceinit(workdir)
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])

    figures, cpu = run_cases(workdir, header, listed, cases, vdd, vddd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for case, seconds in cpu.items():
        print(f"case {case}: {seconds:.0f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    main()
