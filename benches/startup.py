#!/usr/bin/env python3
"""startup: the enable-rise and supply-ramp decks, each run on its own, and their figures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import defined_subckts, inline, run_ngspice, write_spiceinit  # noqa: E402
from benches.post import startup_figures  # noqa: E402
from model.measure import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MACRO = ".include $ROOT/cells/daptrim.spice"

# The two cases share nothing, and in one deck each would take the other's time steps, which
# cost about twice the CPU of the two decks apart.
CASES = {"a": ("startup_a", ("v(en_a)", "v(outp_a)", "v(outn_a)")),
         "b": ("startup_b", ("v(vdda)", "v(outp_b)", "v(outn_b)"))}


def deck(path, header, cells):
    """A committed deck with the run's header and cells in place of the macro include."""
    text = Path(path).read_text()
    if text.count(MACRO) != 1:
        raise RuntimeError(f"{path} must include the macro exactly once")
    title, rest = text.split("\n", 1)
    return "\n".join([title, header, rest.replace(MACRO, cells)])


def columns(path, names):
    t, values, found = read_wrdata(path)
    if found is None:
        raise RuntimeError(f"{path} has no line of vector names")
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{path} has no column {', '.join(missing)}")
    return t, [values[:, found.index(name)] for name in names]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = listed + "\n" + inline(ROOT / "cells/daptrim.spice", defined_subckts(listed))
    write_spiceinit(workdir)
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])

    records = {}
    for case, (name, vectors) in CASES.items():
        run_ngspice(workdir, name, deck(ROOT / "benches" / f"{name}.sp", header, cells))
        records[case] = columns(workdir / f"{name}.dat", vectors)
    for name, value in startup_figures(records["a"], records["b"], vdd, vddd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
