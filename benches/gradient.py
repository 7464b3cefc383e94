#!/usr/bin/env python3
"""gradient: the array's orders under a linear gradient, a bowl and the drawn VDDA drop.

A block run at the run's corner gives the unit's current sensitivity to its own VDDA: one unit
cell on a real bias core at the default trim code, switched to OUTP at mid-swing, with its own
source supply swept 1 mV below and above the core's. The model then takes each order (drawn,
row by row, raster) through a 1% linear gradient in twelve directions, a 1% bowl and the VDDA
drop of the drawn strap mesh (layout/current_array.py), and prints the worst INL of each.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import ENABLE_PRINT, biased_core, check_enabled, run_ngspice, write_spiceinit  # noqa: E402
from model.gradient import bowl_inl, drawn_geometry, linear_inl, orders, vdda_inl  # noqa: E402
from model.trim import DEFAULT_CODE  # noqa: E402

MID_SWING = 0.2
STEP = 1e-3
SWEEP = "sweep.dat"
# the slopes below and above the unit's nominal supply must agree this closely
SLOPE_AGREEMENT = 0.05


def deck(header, cells):
    return "\n".join([
        "gradient: unit current against its own VDDA", header, cells, "",
        *biased_core(DEFAULT_CODE, MID_SWING),
        "",
        "* the unit on into OUTP, its source supply stepped from the core's",
        "VSTEP vunit vdda 0",
        "XU vunit vbp vbc 0 voff outp mid unit_cell",
        "VOUT outp mid 0",
        "",
        # The steps move the current by less than 0.5%, so we tighten the solver's tolerances to
        # keep its convergence error far below that.
        ".option klu reltol=1e-6 vntol=1e-9 abstol=1e-15",
        ".control", "set num_threads=1", "op", ENABLE_PRINT,
        f"dc VSTEP {-STEP:g} {STEP:g} {STEP:g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {SWEEP} i(vout)",
        ".endc", ".end", ""])


def sweep_currents(path):
    """The unit's current at the three steps, A, from the run's wrdata file."""
    rows = [row.split() for row in Path(path).read_text().splitlines() if row.strip()]
    if len(rows) != 4 or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path} is not a line of names over three lines of step and current")
    if rows[0][1].lower() != "i(vout)":
        raise ValueError(f"{path} has no column i(vout)")
    steps = [float(row[0]) for row in rows[1:]]
    if any(abs(step - wanted) > 1e-3 * STEP for step, wanted in zip(steps, (-STEP, 0, STEP))):
        raise ValueError(f"{path} holds steps {steps}, not {-STEP:g}, 0 and {STEP:g} V")
    # current enters the source at OUTP from the unit
    return [float(row[1]) for row in rows[1:]]


def sensitivity(below, nominal, above):
    """dI/I per volt of the unit's own VDDA, the slope across both steps over the nominal current."""
    if not nominal > 0:
        raise ValueError(f"the unit carries {nominal:g} A, not a current")
    lower, upper = (nominal - below) / STEP, (above - nominal) / STEP
    if not (lower > 0 and upper > 0):
        raise ValueError(f"the unit's current moves by {lower:g} and {upper:g} A/V with its VDDA, "
                         "not up with it")
    if abs(upper - lower) > SLOPE_AGREEMENT * (upper + lower) / 2:
        raise ValueError(f"the slopes below and above the nominal supply, {lower:g} and {upper:g} A/V, "
                         "disagree, so the run is too coarse to measure them")
    return (above - below) / (2 * STEP) / nominal


def resistor_corner(header):
    """The resistor section of the run's header, typ, wcs or bcs, which sets the metals' sheet resistance."""
    found = re.findall(r"^\.lib\s+\S+\s+res_(typ|wcs|bcs)(?:_\w+)?\s*$", header, re.MULTILINE | re.IGNORECASE)
    if len(set(found)) != 1:
        raise ValueError(f"the header names resistor sections {found}, not one")
    return found[0].lower()


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner = resistor_corner(header)
    write_spiceinit(workdir)

    check_enabled(run_ngspice(workdir, "supply", deck(header, cells)))
    below, nominal, above = sweep_currents(workdir / SWEEP)
    per_volt = sensitivity(below, nominal, above)
    print(f"unit_current_ua = {1e6 * nominal:.4f}")
    print(f"unit_vdda_pct_per_mv = {100 * per_volt / 1000:.5f}")

    # the gradient and bowl rows need no drawing, so they are printed before the mesh is read
    every = orders()
    for name, order in every.items():
        prefix = "" if name == "drawn" else f"{name}_"
        print(f"{prefix}linear_inl_lsb = {linear_inl(order):.5f}")
        print(f"{prefix}bowl_inl_lsb = {bowl_inl(order):.5f}")

    geometry = drawn_geometry()
    for name, order in every.items():
        prefix = "" if name == "drawn" else f"{name}_"
        inl, drop = vdda_inl(order, geometry, per_volt, corner)
        if name == "drawn":
            print(f"vdda_drop_mv = {1e3 * drop:.5f}")
        print(f"{prefix}vdda_inl_lsb = {inl:.6f}")


if __name__ == "__main__":
    main()
