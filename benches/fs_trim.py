#!/usr/bin/env python3
"""fs_trim: trim search at tt and 27 C, then the picked code held at the run's corner and supplies."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.netlist import defined_subckts, inline, typical_header  # noqa: E402
from model.trim import DEFAULT_CODE, pick_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MSB = LSB = 15

# With CKA held low the master latch holds the code. A solve that falls back to gmin stepping
# drops nodesets, so every node of the driver's two states is set, not only the latch.
LATCH = "master_q"
LATCH_TOLERANCE = 0.2


def thermometer(code):
    msb, lsb = code >> 4, code & 15
    return [int(msb > i) for i in range(MSB)], [int(lsb > i) for i in range(LSB)]


def driver_states(code):
    thm, thl = thermometer(code)
    return {f"xa.xdrm{i:02d}": bit for i, bit in enumerate(thm)} | {f"xa.xdrl{i:02d}": bit for i, bit in enumerate(thl)}


def driver_nodesets(driver, bit):
    """Node voltages of a driver holding bit with CKA low."""
    high, low = "{vdd}", "0"
    on, off = ("swp", "swn") if bit else ("swn", "swp")
    true, false = (high, low) if bit else (low, high)
    group, index = driver[-3], int(driver[-2:])
    return [
        (f"xa.{on}{group}{index}", "1.05"), (f"xa.{off}{group}{index}", high),
        (f"{driver}.master_q", true), (f"{driver}.slave_q", true),
        (f"{driver}.master_qb", false), (f"{driver}.slave_qb", false),
        (f"{driver}.{on}_clamp", "1.05"), (f"{driver}.{off}_clamp", "0.4"),
        (f"{driver}.{on}_low", "{vdd-0.2}"), (f"{driver}.{off}_low", low),
        (f"{driver}.{on}_stack", "0.17"), (f"{driver}.{off}_stack", low),
        (f"{driver}.{on}_head", "{vdd-0.1}"), (f"{driver}.{off}_head", high),
        (f"{driver}.{on}_fast", low), (f"{driver}.{off}_fast", high),
        (f"{driver}.{on}_mirror", "0.6"), (f"{driver}.{off}_mirror", low),
        (f"{driver}.clock_b", high), (f"{driver}.clock_late", low),
    ]


def unit_cells():
    msb = [f"xa.xcm{i:02d}.xu{unit:02d}" for i in range(MSB) for unit in range(16)]
    return msb + [f"xa.xcl{i:02d}" for i in range(LSB)]


def deck(header, cells, code, trim):
    thm, thl = thermometer(code)
    lines = ["fs_trim static point", header, cells, f".include {STDCELLS}", "",
             "* supplies through 0.2 ohm",
             "VVDDA vdda_src 0 {vdd}", "RVDDA vdda_src vdda 0.2",
             "VVDDD vddd_src 0 {vddd}", "RVDDD vddd_src vddd 0.2",
             "RVSSA vssa 0 0.2", "VVDDB vddb 0 {vddd}",
             "VREF vref_src 0 1.2", "RREF vref_src vref 1k", "",
             "* static pins through kit buffers, driver clock held low"]
    pins = {"en": 1, "clk": 0}
    pins |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(5)}
    pins |= {f"thm{i}": bit for i, bit in enumerate(thm)} | {f"thl{i}": bit for i, bit in enumerate(thl)}
    for name, level in pins.items():
        lines.append(f"V{name} {name}_src 0 {'{vddd}' if level else '0'}")
        lines.append(f"XB{name} {name} {name}_src vddb 0 sg13g2_buf_2")
    trims = " ".join(f"trim{bit}" for bit in range(5))
    thms = " ".join(f"thm{i}" for i in range(MSB))
    thls = " ".join(f"thl{i}" for i in range(LSB))
    lines += ["", f"XA vdda vssa vddd vref en {trims} clk {thms} {thls} outp outn dac_analog",
              "CNP outp 0 0.5p", "CNN outn 0 0.5p", "", "* hold the code on the driver latches"]
    states = driver_states(code)
    for driver, bit in states.items():
        lines.append(".nodeset " + " ".join(f"v({node})={value}" for node, value in driver_nodesets(driver, bit)))
    for cell in unit_cells():
        lines.append(f".nodeset v({cell}.com)=1.7 v({cell}.src)=2.5")
    high, low = ("outp", "outn") if code >= 128 else ("outn", "outp")
    lines += [
        "* bias loop near its balanced point, as in the loop bench",
        ".nodeset v(xa.xbias.drive)=2.35 v(xa.xbias.gate)=2.35 v(xa.xbias.rbtop)=1.2 v(xa.vlow)=0.3",
        f".nodeset v(xa.vbp)={{vdd-1.1}} v(xa.vbc)={{vdd-1.7}} v({high})={abs(code - 127.5) / 127.5 * 0.4:.3f} v({low})=0",
    ]
    probes = " ".join(f"v({driver}.{LATCH})" for driver in states)
    lines += ["", ".control", "set num_threads=1", "op",
              "let vdiff = v(outp) - v(outn)", 'echo "vdiff = $&vdiff"', 'echo "vdda = $&v(vdda)"',
              f"print {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {path}")
    # gmin stepping drops the nodesets, so such a solution holds no chosen code
    if "gmin stepping" in log or "source stepping" in log:
        raise RuntimeError(f"the static solve of {path.name} did not converge from its nodesets")
    return log


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} missing from the ngspice output")
    return float(match.group(1))


def check_latches(log, code):
    """Every driver latch must sit at the rail that its code asks for."""
    vdda = figure(log, "vdda")
    wrong = []
    for driver, bit in driver_states(code).items():
        value = figure(log, rf"v\({re.escape(driver)}\.{LATCH}\)")
        expected = vdda if bit else 0.0
        if abs(value - expected) > LATCH_TOLERANCE * vdda:
            wrong.append(f"{driver} at {value:.3f} V")
    if wrong:
        raise RuntimeError(f"code {code}: latches not holding: {', '.join(wrong)}")


def full_scale(workdir, header, cells, trim, tag):
    vdiff = {}
    for code in (255, 0):
        log = run(workdir, f"{tag}_trim{trim}_code{code}", deck(header, cells, code, trim))
        check_latches(log, code)
        vdiff[code] = figure(log, "vdiff")
    return vdiff[255] - vdiff[0]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    listed = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = listed + "\n" + inline(ROOT / "cells/dac_analog.spice", defined_subckts(listed))
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (workdir / ".spiceinit").write_text(spiceinit.read_text())
    os.environ.setdefault("PDK", "ihp-sg13g2")

    typical = typical_header(header)

    def measure_typical(trim):
        return full_scale(workdir, typical, cells, trim, "tt")

    code, taken = pick_code(measure_typical)
    print(f"trim_code = {code}")
    print(f"fs_tt_v = {taken[code]:.6f}")
    for edge in (0, 31):
        value = taken[edge] if edge in taken else measure_typical(edge)
        print(f"fs_code{edge}_tt_v = {value:.6f}")

    print(f"fs_v = {full_scale(workdir, header, cells, code, 'corner'):.6f}")
    print(f"fs_default_v = {full_scale(workdir, header, cells, DEFAULT_CODE, 'corner'):.6f}")


if __name__ == "__main__":
    main()
