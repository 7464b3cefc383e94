#!/usr/bin/env python3
"""model_fs: the model's full scale against the transistors', at the default trim code.

Block runs at the run's corner give the model its parameters: one unit cell on a real bias
core at the default trim code, its output held at 0.2 V and at 0.4 V (unit current and
output resistance), and the core's OUTP termination fed 2 mA. The transistors' full scale
is measured as fs_trim does, on the analog part with codes 255 and 0 written on two
falling clock edges.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.fs_trim import full_scale as transistor_full_scale  # noqa: E402
from benches.netlist import (ENABLE_PRINT, TRIM_INPUTS, check_enabled, control_pins, defined_subckts, inline,  # noqa: E402
                             run_ngspice, write_spiceinit)
from model.dac import Params, full_scale, read_params, write_params  # noqa: E402
from model.trim import DEFAULT_CODE  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = 0.2, 0.4
TEST_CURRENT = 2e-3


def block_deck(header, cells):
    return "\n".join([
        "model_fs: unit current, output resistance and termination", header, cells, "",
        "VVDDA vdda 0 {vdd}", "VREF vref_src 0 1.2", "RREF vref_src vref 1k", *control_pins(DEFAULT_CODE),
        "XVOFF vdda 0 vbp ena voff voff_buffer",
        "* bias core at the default trim code, its loop closed; OUTP fed a test current",
        f"XBIAS vdda 0 vref ena {TRIM_INPUTS} drive drive vbp vbc outp 0 bias_core",
        f"ITERM 0 outp {TEST_CURRENT:g}",
        "* one unit on, output held low and high",
        f"XULOW vdda vbp vbc 0 voff olow 0 unit_cell", f"VLOW olow 0 {LOW}",
        f"XUHIGH vdda vbp vbc 0 voff ohigh 0 unit_cell", f"VHIGH ohigh 0 {HIGH}",
        "", ".option klu", ".control", "set num_threads=1", "set numdgt=12", "op",
        "print v(outp) i(vlow) i(vlow)-i(vhigh)", ENABLE_PRINT, ".endc", ".end", ""])


def printed(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise ValueError(f"the block run printed {name} {len(values)} times, not once")
    return float(values[0])


def params_from_log(log):
    low, drop = printed(log, "i(vlow)"), printed(log, "i(vlow)-i(vhigh)")
    if not low > drop > 0:
        raise ValueError(f"a unit current of {low:g} A that falls by {drop:g} A from {LOW} V to {HIGH} V "
                         "is not a current source")
    return Params(unit_current_a=low, reference_v=LOW, output_resistance_ohm=(HIGH - LOW) / drop,
                  termination_ohm=termination_from_log(log), trim_code=DEFAULT_CODE)


def termination_from_log(log):
    check_enabled(log)
    return printed(log, "v(outp)") / TEST_CURRENT


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    write_spiceinit(workdir)

    log = run_ngspice(workdir, "blocks", block_deck(header, listed))
    write_params(params_from_log(log), workdir / "model_params.json")
    params = read_params(workdir / "model_params.json")
    model = full_scale(params)

    cells = listed + "\n" + inline(ROOT / "cells/dac_analog.spice", defined_subckts(listed))
    transistors = transistor_full_scale(workdir, header, cells, DEFAULT_CODE, "transistors")

    print(f"unit_current_ua = {params.unit_current_a * 1e6:.4f}")
    print(f"unit_rout_mohm = {params.output_resistance_ohm / 1e6:.4f}")
    print(f"termination_ohm = {params.termination_ohm:.4f}")
    print(f"model_fs_v = {model:.6f}")
    print(f"transistor_fs_v = {transistors:.6f}")
    print(f"error_pct = {100 * abs(model - transistors) / transistors:.4f}")


if __name__ == "__main__":
    main()
