#!/usr/bin/env python3
"""fs_trim: trim search at tt and 27 C, then the picked code held at the run's corner and supplies."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import STDCELLS, defined_subckts, inline, run_ngspice, typical_header, write_spiceinit  # noqa: E402
from benches.write_decks import bias_nodesets, state_nodesets  # noqa: E402
from model import dies  # noqa: E402
from model.trim import DEFAULT_CODE, pick_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MSB, LSB = dies.MSB_CELLS, dies.LSB_UNITS

# One deck writes code 255 on a falling clock edge and code 0 on the next, from an operating
# point solved with the clock high, where every master follows its data line.
FIRST_FALL_NS = 2.0
RISE_NS = 8.5
DATA_CHANGE_NS = 9.0
SECOND_FALL_NS = 13.0
READ_AFTER_NS = 6.0
STOP_NS = SECOND_FALL_NS + READ_AFTER_NS + 0.5
EDGE_NS = 0.1
CODES = (255, 0)
LATCH = "slave_q"
LATCH_TOLERANCE = 0.2


def thermometer(code):
    msb, lsb = dies.thermometer(code)
    return msb.tolist(), lsb.tolist()


def driver_states(code):
    thm, thl = thermometer(code)
    return {f"xa.xdrm{i:02d}": bit for i, bit in enumerate(thm)} | {f"xa.xdrl{i:02d}": bit for i, bit in enumerate(thl)}


def level(bit):
    return "{vddd}" if bit else "0"


def data_source(name, first, second):
    if first == second:
        return f"V{name} {name}_src 0 {level(first)}"
    return (f"V{name} {name}_src 0 PWL(0 {level(first)} {DATA_CHANGE_NS:g}n {level(first)} "
            f"{DATA_CHANGE_NS + EDGE_NS:g}n {level(second)})")


def deck(header, cells, trim):
    """Codes 255 then 0 written on two falling clock edges, Vdiff and every slave read after each."""
    first, second = (thermometer(code) for code in CODES)
    lines = ["fs_trim full-scale point", header, cells, f".include {STDCELLS}", "",
             "* supplies through 0.2 ohm",
             "VVDDA vdda_src 0 {vdd}", "RVDDA vdda_src vdda 0.2",
             "VVDDD vddd_src 0 {vddd}", "RVDDD vddd_src vddd 0.2",
             "RVSSA vssa 0 0.2", "VVDDB vddb 0 {vddd}",
             "VREF vref_src 0 1.2", "RREF vref_src vref 1k", "",
             "* pins through kit buffers, clock high at the operating point"]
    clock = (f"PWL(0 {{vddd}} {FIRST_FALL_NS:g}n {{vddd}} {FIRST_FALL_NS + EDGE_NS:g}n 0 "
             f"{RISE_NS:g}n 0 {RISE_NS + EDGE_NS:g}n {{vddd}} "
             f"{SECOND_FALL_NS:g}n {{vddd}} {SECOND_FALL_NS + EDGE_NS:g}n 0)")
    sources = {"clk": f"Vclk clk_src 0 {clock}", "en": data_source("en", 1, 1)}
    sources |= {f"trim{bit}": data_source(f"trim{bit}", (trim >> bit) & 1, (trim >> bit) & 1) for bit in range(5)}
    for group, index in (("thm", 0), ("thl", 1)):
        for i in range(MSB):
            sources[f"{group}{i}"] = data_source(f"{group}{i}", first[index][i], second[index][i])
    for name, source in sources.items():
        lines.append(source)
        lines.append(f"XB{name} {name} {name}_src vddb 0 sg13g2_buf_2")
    trims = " ".join(f"trim{bit}" for bit in range(5))
    thms = " ".join(f"thm{i}" for i in range(MSB))
    thls = " ".join(f"thl{i}" for i in range(LSB))
    lines += ["", f"XA vdda vssa vddd vref en {trims} clk {thms} {thls} outp outn dac_analog",
              "CNP outp 0 0.5p", "CNN outn 0 0.5p", "",
              "* operating point: bias near its balanced point, slaves held at code 0"]
    lines += bias_nodesets("xa")
    data = {driver[3:]: bit for driver, bit in driver_states(CODES[0]).items()}
    lines += state_nodesets("xa", data, dict.fromkeys(data, 0), clock_high=True, trim=trim)
    for driver in driver_states(0):
        lines.append(f".ic v({driver}.slave_q)=0 v({driver}.slave_qb)={{vdd}}")

    reads = [FIRST_FALL_NS + READ_AFTER_NS, SECOND_FALL_NS + READ_AFTER_NS]
    lines += ["", ".option method=gear klu reltol=1e-3", ".control", "set num_threads=1",
              "save outp outn vdda " + " ".join(f"{driver}.{LATCH}" for driver in driver_states(0)),
              f"tran 0.05n {STOP_NS:g}n 0 1n"]
    for code, at in zip(CODES, reads):
        lines.append(f"meas tran outp_{code} find v(outp) at={at:g}n")
        lines.append(f"meas tran outn_{code} find v(outn) at={at:g}n")
        lines.append(f"meas tran vdda_{code} find v(vdda) at={at:g}n")
        for driver in driver_states(code):
            lines.append(f"meas tran {driver.replace('.', '_')}_{code} find v({driver}.{LATCH}) at={at:g}n")
    lines += ["rusage totaltime", ".endc", ".end", ""]
    return "\n".join(lines)


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} missing from the ngspice output")
    try:
        return float(match.group(1))
    except ValueError:
        raise RuntimeError(f"{name} reads {match.group(1)!r}, not a number") from None


def check_latches(log, code):
    """Every driver slave must sit at the rail that its code asks for."""
    vdda = figure(log, f"vdda_{code}")
    wrong = []
    for driver, bit in driver_states(code).items():
        value = figure(log, f"{driver.replace('.', '_')}_{code}")
        expected = vdda if bit else 0.0
        if abs(value - expected) > LATCH_TOLERANCE * vdda:
            wrong.append(f"{driver} at {value:.3f} V")
    if wrong:
        raise RuntimeError(f"code {code}: slaves not holding: {', '.join(wrong)}")


def read_full_scale(log):
    """Full scale from a finished deck's log: Vdiff at code 255 less Vdiff at code 0."""
    for code in CODES:
        check_latches(log, code)
    vdiff = {code: figure(log, f"outp_{code}") - figure(log, f"outn_{code}") for code in CODES}
    return vdiff[255] - vdiff[0]


def full_scale(workdir, header, cells, trim, tag):
    return read_full_scale(run_ngspice(workdir, f"{tag}_trim{trim}", deck(header, cells, trim)))


TRIM_ENDS_AT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": 3.0, "SIGNOFF_VDDD": 1.08}


def trim_ends_here(environ):
    """True at the one point of the run that measures trim codes 0 and 31."""
    for name, wanted in TRIM_ENDS_AT.items():
        value = environ.get(name)
        if value is None:
            raise RuntimeError(f"{name} is not set")
        if isinstance(wanted, float):
            try:
                value = float(value)
            except ValueError:
                raise RuntimeError(f"{name} is {value!r}, not a number") from None
            if abs(value - wanted) > 1e-9:
                return False
        elif value != wanted:
            return False
    return True


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = listed + "\n" + inline(ROOT / "cells/dac_analog.spice", defined_subckts(listed))
    write_spiceinit(workdir)

    typical = typical_header(header)

    def measure_typical(trim):
        return full_scale(workdir, typical, cells, trim, "tt")

    code, taken = pick_code(measure_typical)
    print(f"trim_code = {code}")
    print(f"fs_tt_v = {taken[code]:.6f}")
    # The trim range ends only need showing once, and every point's typical search is the same
    # die, so they are measured at one point of the typical corner.
    if trim_ends_here(os.environ):
        for edge in (0, 31):
            value = taken[edge] if edge in taken else measure_typical(edge)
            print(f"fs_code{edge}_tt_v = {value:.6f}")

    at_corner = {trim: full_scale(workdir, header, cells, trim, "corner") for trim in {code, DEFAULT_CODE}}
    print(f"fs_v = {at_corner[code]:.6f}")
    print(f"fs_default_v = {at_corner[DEFAULT_CODE]:.6f}")


if __name__ == "__main__":
    main()
