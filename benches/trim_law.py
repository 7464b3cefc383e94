#!/usr/bin/env python3
"""trim_law: full scale at every trim code at tt, 27 C, 3.3 V and 1.2 V, measured as fs_trim measures it.

    python3 benches/trim_law.py                      as a signoff command bench
    python3 benches/trim_law.py --report FOLDER OUT  the law's page from a finished run's logs
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.fs_trim import deck, read_full_scale  # noqa: E402
from benches.trim_yield import checkout  # noqa: E402
from benches.netlist import defined_subckts, inline, run_ngspice_together, typical_header, write_spiceinit  # noqa: E402
from model.trim import CODES, TARGET  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# the plan's slices give steps of 0.38 to 0.43% of 0.80 V
STEP_LOW_PCT, STEP_HIGH_PCT = 0.3, 0.5
JOBS = 8
GENERATED = "Written by benches/trim_law.py from the logs of `make trim-law`; run that again rather than edit this page."


def law(values):
    """Full scale by code, checked to hold every code once as a positive number."""
    if sorted(values) != list(CODES):
        missing = sorted(set(CODES) - set(values))
        raise ValueError(f"the law lacks codes {missing}" if missing else f"codes outside 0 to 31: {sorted(values)}")
    for code, volts in values.items():
        if not isinstance(volts, float) or not volts > 0:
            raise ValueError(f"full scale at code {code} is {volts!r}")
    return [values[code] for code in CODES]


def steps(values):
    """Step from each code to the next, in percent of the 0.80 V target."""
    scale = law(values)
    return [100 * (high - low) / TARGET for low, high in zip(scale, scale[1:])]


def extremes(values):
    """Smallest and largest step, each with the lower code of its pair."""
    found = steps(values)
    low = min(range(len(found)), key=lambda k: found[k])
    high = max(range(len(found)), key=lambda k: found[k])
    return (found[low], low), (found[high], high)


def outside(values):
    """Codes whose step to the next code lies outside 0.3 to 0.5% of 0.80 V."""
    return [k for k, step in enumerate(steps(values)) if not STEP_LOW_PCT <= step <= STEP_HIGH_PCT]


def read_folder(folder):
    """Full scale by code from the finished decks code0.log to code31.log."""
    values = {}
    for code in CODES:
        path = Path(folder) / f"code{code}.log"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        values[code] = read_full_scale(path.read_text())
    return values


def page(values, run):
    found = steps(values)
    (low, low_at), (high, high_at) = extremes(values)
    lines = ["# Trim law", "", GENERATED, "",
             f"Full scale of the analog part, bias core extracted, at tt, 27 C, VDDA 3.3 V and VDDD 1.2 V, for "
             f"every trim code ({run}). A step is the change from one code to the next, in percent of 0.80 V, and "
             f"must lie within {STEP_LOW_PCT:g} to {STEP_HIGH_PCT:g}%.", "",
             f"The smallest step is {low:.3f}% (code {low_at} to {low_at + 1}) and the largest {high:.3f}% "
             f"(code {high_at} to {high_at + 1}).", ""]
    bad = outside(values)
    lines.append("Every step lies within the limits." if not bad else
                 "Steps outside the limits: " + ", ".join(f"{k} to {k + 1} ({found[k]:.3f}%)" for k in bad) + ".")
    lines += ["", "| code | full scale (V) | step to the next (%) |", "|---|---|---|"]
    for code in CODES:
        step = f"{found[code]:.3f}" if code < len(found) else ""
        lines.append(f"| {code} | {values[code]:.5f} | {step} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", nargs=2, metavar=("FOLDER", "OUT"))
    parser.add_argument("--run", help="the run to name on the page, by default make trim-law at the commit checked out")
    args = parser.parse_args(argv)
    if args.report:
        folder, out = args.report
        Path(out).write_text(page(read_folder(folder), args.run or f"`make trim-law` at commit {checkout()}"))
        return

    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = typical_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = listed + "\n" + inline(ROOT / "cells/dac_analog.spice", defined_subckts(listed))
    write_spiceinit(workdir)

    cpu = {}
    for start in range(0, len(CODES), JOBS):
        batch = list(CODES)[start:start + JOBS]
        cpu |= run_ngspice_together(workdir, {f"code{code}": deck(header, cells, code) for code in batch})
    values = read_folder(workdir)
    for code in CODES:
        print(f"fs_code{code}_v = {values[code]:.6f}")
    (low, low_at), (high, high_at) = extremes(values)
    print(f"step_min_pct = {low:.4f}")
    print(f"step_min_code = {low_at}")
    print(f"step_max_pct = {high:.4f}")
    print(f"step_max_code = {high_at}")
    print(f"steps_outside = {len(outside(values))}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    main()
