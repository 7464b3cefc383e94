#!/usr/bin/env python3
"""spectrum: SFDR of the model's 0 dBFS tone, with this corner's mismatch, output resistance
and MSB and LSB switching waveforms.

Block runs at the run's corner and seed:
- the linearity bench's 255 unit cells on a real bias core give this die's unit currents;
- model_fs's block run gives the unit current, its output resistance and the termination;
- one MSB cell and, apart, one LSB unit, each with its own switch driver, VOFF buffer and the
  real bias core, switch on and then off on falling CKA edges into the macro's output load,
  with the rest of the array's current holding the outputs near mid-swing; their Vdiff
  steps, normalised, are the model's transitions.
The model builds 4096 updates of a 409-cycle tone at 20 points a period and prints sfdr_db.
The record carries no noise.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import linearity, model_fs  # noqa: E402
from benches.netlist import defined_subckts, inline, run_ngspice, trim_pins, write_spiceinit  # noqa: E402
from benches.post import window_mean  # noqa: E402
from model.dac import Params  # noqa: E402
from model.dies import LSB_UNITS, MSB_CELLS, UNITS_PER_MSB  # noqa: E402
from model.measure import crossings, read_wrdata  # noqa: E402
from model.spectrum import OVERSAMPLE, record, sfdr_db, tone_codes  # noqa: E402
from model.trim import DEFAULT_CODE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 10.0
ON_EDGE_NS, OFF_EDGE_NS, STOP_NS = 12.0, 32.0, 52.0
SHAPE_NS = 20.0
# the other units' current, half into each output, sets them near mid-swing
REST_OF_ARRAY_A = 2.0e-3


def switching_deck(header, cells, cell, units):
    trims = trim_pins(DEFAULT_CODE)
    rest = REST_OF_ARRAY_A - units * 15.7e-6 / 2
    clock = ("PWL(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd} "
             f"{ON_EDGE_NS:g}n {{vdd}} {ON_EDGE_NS + 0.1:g}n 0 28n 0 28.1n {{vdd}} "
             f"{OFF_EDGE_NS:g}n {{vdd}} {OFF_EDGE_NS + 0.1:g}n 0)")
    return "\n".join([
        f"spectrum: switching of one {cell}", header, cells, "",
        "VVDDA vdda 0 {vdd}", "VREF vref 0 1.2",
        f"XBIAS vdda 0 vref vdda {trims} drive drive vbp vbc outp outn bias_core",
        "XVOFF vdda 0 vbp vdda voff voff_buffer",
        "* bias and output lines as in the analog part",
        "CWBP vbp 0 200f", "CWBC vbc 0 200f", "CWVOFF voff 0 200f",
        "XCOUTP outp 0 cap_cmim w=36.5u l=36.5u", "XCOUTN outn 0 cap_cmim w=36.5u l=36.5u",
        "CWOUTP outp 0 300f", "CWOUTN outn 0 300f", "CNP outp 0 0.5p", "CNN outn 0 0.5p",
        f"IRESTP 0 outp {rest:.6g}", f"IRESTN 0 outn {rest:.6g}",
        "* the cell and its driver; the code goes high at 5 ns and low at 20 ns",
        f"VCKA cka 0 {clock}",
        "VD d 0 PWL(0 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0)",
        "VDB db 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})",
        "* reset released, as after power-up",
        "XDR vdda 0 voff cka 0 d db swp swn switch_driver",
        "CWSP swp 0 10f", "CWSN swn 0 10f",
        f"XCELL vdda vbp vbc swp swn outp outn {cell}",
        ".nodeset v(drive)=2.35 v(xbias.rbtop)=1.2 v(voff)=1.3 v(vbp)={vdd-1.1} v(vbc)={vdd-1.7}",
        "", ".option method=gear klu reltol=1e-4", ".control", "set num_threads=1",
        f"tran 0.05n {STOP_NS:g}n 0 0.1n", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {cell}.dat v(cka) v(outp) v(outn)", ".endc", ".end", ""])


def shapes(path, vdd):
    """Normalised on and off steps of Vdiff, from each capturing CKA edge, on the model's grid."""
    t, values, names = read_wrdata(path)
    data = dict(zip(names, values.T))
    vdiff = data["v(outp)"] - data["v(outn)"]
    edges = crossings(t, data["v(cka)"], vdd / 2, "fall")
    ns = 1e-9
    on = [e for e in edges if abs(e - ON_EDGE_NS * ns) < 0.5 * ns]
    off = [e for e in edges if abs(e - OFF_EDGE_NS * ns) < 0.5 * ns]
    if len(on) != 1 or len(off) != 1:
        raise ValueError(f"{path}: the capturing CKA edges are not at {ON_EDGE_NS:g} and {OFF_EDGE_NS:g} ns")
    low = window_mean(t, vdiff, on[0] - 1.5 * ns, on[0] - 0.2 * ns)
    high = window_mean(t, vdiff, 26 * ns, 27.9 * ns)
    end = window_mean(t, vdiff, 49 * ns, STOP_NS * ns)
    if not high - low > 0 or not high - end > 0:
        raise ValueError(f"{path}: the cell does not move Vdiff up and back down")
    grid = np.arange(round(SHAPE_NS / PERIOD_NS * OVERSAMPLE)) * PERIOD_NS / OVERSAMPLE * ns
    rise = (np.interp(on[0] + grid, t, vdiff) - low) / (high - low)
    fall = (np.interp(off[0] + grid, t, vdiff) - high) / (end - high)
    return rise, fall


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    write_spiceinit(workdir)

    # this die's unit currents at mid-swing and, with the outputs 0.2 V higher, their output
    # resistance; the termination from model_fs's block run
    moved = model_fs.HIGH - model_fs.LOW
    run_ngspice(workdir, "mismatch", linearity.deck(header, listed, extra_control=(
        f"alter vmid dc={linearity.MID_SWING + moved:g}", "op",
        f"wrdata currents_high.dat {' '.join(f'i(vo{u:03d})' for u in range(linearity.UNITS))}")))
    currents = np.array(linearity.unit_currents(workdir / "currents.dat"))
    drop = float(np.mean(currents - np.array(linearity.unit_currents(workdir / "currents_high.dat"))))
    if not drop > 0:
        raise ValueError(f"the units' current rises by {-drop:g} A with their output voltage")
    termination = model_fs.termination_from_log(run_ngspice(workdir, "blocks", model_fs.block_deck(header, listed)))
    params = Params(unit_current_a=float(currents.mean()), reference_v=linearity.MID_SWING,
                    output_resistance_ohm=moved / drop, termination_ohm=termination)
    print(f"unit_rout_mohm = {params.output_resistance_ohm / 1e6:.4f}")
    msb = currents[:MSB_CELLS * UNITS_PER_MSB].reshape(MSB_CELLS, UNITS_PER_MSB).sum(axis=1)
    lsb = currents[MSB_CELLS * UNITS_PER_MSB:MSB_CELLS * UNITS_PER_MSB + LSB_UNITS]

    cells = listed + "\n" + inline(ROOT / "cells/msb_cell.spice", defined_subckts(listed))
    found = {}
    for cell, kind, units in (("msb_cell", "msb", UNITS_PER_MSB), ("unit_cell", "lsb", 1)):
        run_ngspice(workdir, f"switch_{kind}", switching_deck(header, cells, cell, units))
        found[f"{kind}_rise"], found[f"{kind}_fall"] = shapes(workdir / f"{cell}.dat", vdd)

    vdiff = record(tone_codes(), msb, lsb, params, found)
    np.save(workdir / "record.npy", vdiff)
    half = len(found["msb_rise"]) // 2
    for kind in ("msb", "lsb"):
        print(f"{kind}_rise_at_half_period = {found[f'{kind}_rise'][OVERSAMPLE // 2]:.5f}")
    print(f"msb_settled_after_ten_ns = {found['msb_rise'][half]:.5f}")
    print(f"sfdr_db = {sfdr_db(vdiff):.3f}")


if __name__ == "__main__":
    main()
