#!/usr/bin/env python3
"""linearity: one mismatch run of the unit cell, then the model's dies.

255 unit cells, written out one by one so that each takes its own mismatch draw, hang on
VBP and VBC from a real bias core at the default trim code, as the array does. Each is
switched to OUTP, held at mid-swing by its own source, whose current is the unit's. The
run prints sigma_pct, and the model draws its dies with that sigma(I)/I.

    python3 benches/linearity.py          255 unit cells
    python3 benches/linearity.py array    the current array, drawn or not

With `array`, the bench runs the array cell as it is in the macro, on the bias core from the
run's netlist; the VOFF buffer and the pins' input buffers and shifters come from their
schematics where the netlist lacks them. Its units share OUTP and
OUTN, so each of the 15 MSB cells and 15 LSB units is steered to OUTP alone in turn, its
gate lines switched between VSSA and the VOFF buffer's rail, and the pooled sigma of one
unit comes from those 30 segment currents.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.netlist import (ENABLE_PRINT, biased_core, check_enabled, defined_subckts, inline,  # noqa: E402
                             run_ngspice, write_spiceinit)
from model.dies import LSB_UNITS, MSB_CELLS, inl_dnl, linearity, read_record, segment_sigma, unit_sigma, worst  # noqa: E402
from model.trim import DEFAULT_CODE  # noqa: E402

UNITS = 255
MID_SWING = 0.2
RECORD = "unit_currents.txt"


def deck(header, cells, extra_control=()):
    lines = ["linearity: unit-cell mismatch run", header, cells, "",
             *biased_core(DEFAULT_CODE, MID_SWING),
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


SEGMENTS = [f"M{cell}" for cell in range(MSB_CELLS)] + [f"L{unit}" for unit in range(LSB_UNITS)]


def array_ports():
    ports = ["vdda", "0", "vbp", "vbc"]
    for polarity in ("p", "n"):
        ports += [f"sw{polarity}m{cell}" for cell in range(MSB_CELLS)]
    for polarity in ("p", "n"):
        ports += [f"sw{polarity}l{unit}" for unit in range(LSB_UNITS)]
    return ports + ["op", "mid"]


def line_of(segment, polarity):
    return f"sw{polarity}{segment[0].lower()}{segment[1:]}"


def array_deck(header, cells):
    lines = ["linearity: mismatch run of the current array", header, cells, "",
             *biased_core(DEFAULT_CODE, MID_SWING),
             "",
             "* the array, OUTP into its own source at mid-swing, OUTN on the common node",
             "XARRAY " + " ".join(array_ports()) + " current_array",
             "VOP op mid 0",
             "",
             "* Segment s (1 to 30) is steered to OUTP while the sweep of VSEL stands at s, every",
             "* other one to OUTN. Each gate line meets VSSA or the VOFF rail through a switch, and",
             "* the sweep starts each point from the last, so the bias is solved once.",
             "VSEL sel 0 0",
             ".model line_switch sw vt=0 vh=0.1 ron=1 roff=1e12"]
    for number, segment in enumerate(SEGMENTS, 1):
        lines.append(f"B{segment} on{segment.lower()} 0 V = abs(V(sel) - {number}) < 0.5 ? 1 : -1")
        for polarity in ("p", "n"):
            line = line_of(segment, polarity)
            # on OUTP, SWP is low and SWN at VOFF; the reversed control closes the other switch
            control = f"on{segment.lower()} 0"
            reverse = f"0 on{segment.lower()}"
            low, high = (control, reverse) if polarity == "p" else (reverse, control)
            lines += [f"S{line}lo {line} 0 {low} line_switch",
                      f"S{line}hi {line} voff {high} line_switch"]
    lines += ["", ".option klu", ".control", "set num_threads=1", "op", ENABLE_PRINT,
              f"dc vsel 0 {len(SEGMENTS)} 1",
              "set wr_singlescale", "set wr_vecnames", "wrdata segments.dat i(vop)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def segment_currents(path):
    """Current into OUTP with every segment on OUTN, and with each segment alone on OUTP, in A,
    from the sweep's wrdata file (sweep value, current)."""
    rows = [row.split() for row in Path(path).read_text().splitlines() if row.strip()]
    if not rows or len(rows[0]) != 2:
        raise ValueError(f"{path} is not a sweep of one current")
    found = {}
    for row in rows[1:]:
        if len(row) != 2:
            raise ValueError(f"{path}: {' '.join(row)!r} is not a point of the sweep")
        point, current = float(row[0]), float(row[1])
        index = round(point)
        if abs(point - index) > 1e-6 or not 0 <= index <= len(SEGMENTS) or index in found:
            raise ValueError(f"{path}: sweep point {row[0]} is not a segment")
        found[index] = current
    missing = [str(index) for index in range(len(SEGMENTS) + 1) if index not in found]
    if missing:
        raise ValueError(f"{path} has no point {', '.join(missing)}")
    base = found[0]
    return base, {segment: found[number] - base for number, segment in enumerate(SEGMENTS, 1)}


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


# cells that feed the array's bias and the core's pins, taken as schematics when the run's
# netlist lacks them
FEEDERS = ("bias_opamp", "voff_buffer", "input_buffer", "level_shifter")


def array_main(workdir, header, cells, seed):
    defined = defined_subckts(cells)
    cells = "\n".join([cells] + [inline(ROOT / f"cells/{name}.spice", defined) for name in FEEDERS])
    check_enabled(run_ngspice(workdir, "array", array_deck(header, cells)))
    base, currents = segment_currents(workdir / "segments.dat")
    msb = [currents[f"M{cell}"] for cell in range(MSB_CELLS)]
    lsb = [currents[f"L{unit}"] for unit in range(LSB_UNITS)]
    record = workdir / "segment_currents.txt"
    record.write_text(f"# segment currents of one mismatch run of the array, A, seed {seed}\n"
                      + "".join(f"{name} {currents[name]:.9e}\n" for name in SEGMENTS))

    sigma = segment_sigma(msb, lsb)
    inl, dnl = linearity(sigma, seed=seed)
    die_inl, die_dnl = inl_dnl(msb, lsb)
    print(f"unit_current_ua = {1e6 * (sum(msb) + sum(lsb)) / 255:.4f}")
    print(f"off_leakage_na = {1e9 * base:.4f}")
    print(f"sigma_pct = {100 * sigma:.4f}")
    print(f"die_inl_lsb = {worst(die_inl):.4f}")
    print(f"die_dnl_lsb = {worst(die_dnl):.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    write_spiceinit(workdir)
    if sys.argv[1:] == ["array"]:
        array_main(workdir, header, cells, seed)
        return
    if sys.argv[1:]:
        raise SystemExit(f"linearity: unknown argument {' '.join(sys.argv[1:])}")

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
