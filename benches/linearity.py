#!/usr/bin/env python3
"""linearity: one mismatch run of the unit cell, then the model's dies.

255 unit cells, written out one by one so that each takes its own mismatch draw, hang on
VBP and VBC from a real bias core at the default trim code, as the array does. Each is
switched to OUTP, held at mid-swing by its own source, whose current is the unit's. The
run prints sigma_pct, and the model draws its dies with that sigma(I)/I.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import ENABLE_PRINT, TRIM_INPUTS, check_enabled, control_pins, run_ngspice, write_spiceinit  # noqa: E402
from model.dies import linearity, read_record, unit_sigma  # noqa: E402
from model.trim import DEFAULT_CODE  # noqa: E402

UNITS = 255
MID_SWING = 0.2
RECORD = "unit_currents.txt"


def deck(header, cells, extra_control=()):
    lines = ["linearity: unit-cell mismatch run", header, cells, "",
             "VVDDA vdda 0 {vdd}",
             "VREF vref_src 0 1.2", "RREF vref_src vref 1k",
             f"VMID mid 0 {MID_SWING}",
             *control_pins(DEFAULT_CODE),
             "XVOFF vdda 0 vbp ena voff voff_buffer",
             "",
             "* bias core at the default trim code, its loop closed, its terminations on mid-swing",
             f"XBIAS vdda 0 vref ena {TRIM_INPUTS} drive drive vbp vbc mid mid bias_core",
             "",
             "* every unit on into its own OUTP source, OUTN on the common mid-swing node"]
    for unit in range(UNITS):
        lines.append(f"XU{unit:03d} vdda vbp vbc 0 voff o{unit:03d} mid unit_cell")
        lines.append(f"VO{unit:03d} o{unit:03d} mid 0")
    vectors = " ".join(f"i(vo{unit:03d})" for unit in range(UNITS))
    lines += ["", ".option klu", ".control", "set num_threads=1", "op", ENABLE_PRINT,
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata currents.dat {vectors}", *extra_control,
              ".endc", ".end", ""]
    return "\n".join(lines)


def unit_currents(path):
    """The 255 unit currents, in amperes, from the run's wrdata file (its first column is a scale)."""
    rows = [row.split() for row in Path(path).read_text().splitlines() if row.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise ValueError(f"{path} is not one line of names over one line of values")
    columns = {name.lower(): value for name, value in zip(*rows)}
    currents = []
    for unit in range(UNITS):
        name = f"i(vo{unit:03d})"
        if name not in columns:
            raise ValueError(f"{path} has no column {name}")
        # current enters each source at OUTP from its unit
        currents.append(float(columns[name]))
    return currents


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    write_spiceinit(workdir)

    check_enabled(run_ngspice(workdir, "mismatch", deck(header, cells)))
    currents = unit_currents(workdir / "currents.dat")
    record = workdir / RECORD
    record.write_text(f"# unit currents of one mismatch run, A, seed {seed}\n"
                      + "".join(f"{current:.9e}\n" for current in currents))

    sigma = unit_sigma(read_record(record))
    inl, dnl = linearity(sigma, seed=seed)
    print(f"unit_current_ua = {1e6 * sum(currents) / len(currents):.4f}")
    print(f"sigma_pct = {100 * sigma:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")


if __name__ == "__main__":
    main()
