"""Helpers for command benches: inline parent cells, make the typical header, run ngspice."""
import os
import re
import subprocess
from pathlib import Path

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# an enabled bias reads ENA within this share of VDDA
ENABLED_SHARE = 0.1

# typical sections of the kit's corner libraries
TYPICAL = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}


def defined_subckts(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def inline(path, defined):
    """Text of a parent cell file with its includes inlined, skipping subcircuits already defined.

    A file whose subcircuits all stand in `defined` (listed cells from the signoff netlist, or
    files already inlined) is dropped, so a listed or extracted cell is never defined twice.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"cell file {path} is missing")
    text = path.read_text()
    names = defined_subckts(text)
    if names and names <= defined:
        return ""
    defined |= names
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            out.append(inline(path.parent / match.group(1), defined))
        else:
            out.append(line)
    return "\n".join(out)


def typical_header(header):
    """The run's header with the typical sections, 27 C, 3.3 V and 1.2 V; the seed is kept."""
    out = []
    seen = set()
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_([a-z]+)(_\w+)?\s*$", line, re.IGNORECASE)
        if match:
            prefix, kind, _, suffix = match.groups()
            seen.add(kind.lower())
            line = f"{prefix}{kind}_{TYPICAL[kind.lower()]}{suffix or ''}"
        elif re.match(r"^\.temp\s", line, re.IGNORECASE):
            seen.add("temp")
            line = ".temp 27"
        elif re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            seen.add("vdd")
            line = ".param vdd=3.3"
        elif re.match(r"^\.param\s+vddd\s*=", line, re.IGNORECASE):
            seen.add("vddd")
            line = ".param vddd=1.2"
        out.append(line)
    missing = {"mos", "res", "cap", "temp", "vdd", "vddd"} - seen
    if missing:
        raise ValueError(f"header lacks {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def write_spiceinit(workdir):
    """The kit's .spiceinit in a command bench's folder, which signoff keeps elsewhere."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (Path(workdir) / ".spiceinit").write_text(kit.read_text())


def failed(returncode, log):
    """An exit code, an error line, a step that collapsed or an aborted analysis."""
    return (returncode != 0 or bool(re.search(r"^\s*Error", log, re.MULTILINE)) or "aborted" in log
            or "Timestep too small" in log)


def run_ngspice(workdir, name, text):
    """Runs one deck in workdir and returns its log; an exit code, error line or abort fails."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    # the kit's .spiceinit finds its models through PDK
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if failed(result.returncode, log):
        raise RuntimeError(f"ngspice failed on {path}")
    return log


def run_ngspice_together(workdir, texts):
    """Runs several decks in workdir at once, one single-threaded ngspice each, and returns the CPU
    seconds of each; any run that fails fails them all, after every run has ended."""
    workdir = Path(workdir)
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    running = {}
    for name, text in texts.items():
        (workdir / f"{name}.sp").write_text(text)
        with open(workdir / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
        # the Popen objects are kept, so that subprocess never reaps a child before wait4 does
        running[name] = process
    cpu, bad = {}, []
    for name, process in running.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu[name] = usage.ru_utime + usage.ru_stime
        if failed(process.returncode, (workdir / f"{name}.log").read_text()):
            bad.append(str(workdir / f"{name}.sp"))
    if bad:
        raise RuntimeError(f"ngspice failed on {', '.join(bad)}")
    return cpu


def trim_pins(code):
    """The bias core's TRIM4 to TRIM0 pins tied for a code: VDDA for a one, ground for a zero."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return " ".join("vdda" if (code >> bit) & 1 else "0" for bit in (4, 3, 2, 1, 0))


def control_pins(code):
    """EN high and a trim code as the analog part takes them, for a static block bench: each pin
    through a kit buffer, the VDDD input buffer and its level shifter. The bias core's trim inputs
    are trim4_a to trim0_a, and the bench names vdda, vddd and ena."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    lines = ["* EN and the trim word through their pins, input buffers and level shifters",
             f".include {STDCELLS}", "VVDDD vddd 0 {vddd}", "VVDDB vddb 0 {vddd}"]
    pins = [("en", 1)] + [(f"trim{bit}", (code >> bit) & 1) for bit in range(5)]
    for name, bit in pins:
        lines += [f"V{name.upper()} {name}_src 0 {'{vddd}' if bit else '0'}",
                  f"XB{name.upper()} {name}_pin {name}_src vddb 0 sg13g2_buf_2",
                  f"XIB{name.upper()} vddd 0 {name}_pin {name}_buf input_buffer",
                  f"XLS{name.upper()} vddd vdda 0 {name}_buf {name}_a {name}_ab level_shifter"]
    # Released, the power-on reset passes the EN shifter's output to ENA. Its comparator and
    # latches stopped the operating point with 255 units on the core (gmin stepping, source
    # stepping and the transient operating point all failed at tt), so EN's shifter drives ENA.
    lines += ["VENA en_a ena 0"]
    return lines


TRIM_INPUTS = "trim4_a trim3_a trim2_a trim1_a trim0_a"


def biased_core(code, mid_swing):
    """Supply, VREF through 1 kohm, EN and a trim code through their pins, the VOFF buffer and
    the bias core, its loop closed and its terminations on a mid-swing node `mid`, for a static
    block bench of units."""
    return ["VVDDA vdda 0 {vdd}",
            "VREF vref_src 0 1.2", "RREF vref_src vref 1k",
            f"VMID mid 0 {mid_swing}",
            *control_pins(code),
            "XVOFF vdda 0 vbp ena voff voff_buffer",
            "",
            "* bias core at the default trim code, its loop closed, its terminations on mid-swing",
            f"XBIAS vdda 0 vref ena {TRIM_INPUTS} drive drive vbp vbc mid mid bias_core"]
ENABLE_PRINT = "print v(vdda) v(ena)"


def check_enabled(log):
    """The operating point's ENA must sit at VDDA, else the run measured a bias powered down."""
    values = {}
    for name in ("v(vdda)", "v(ena)"):
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise ValueError(f"the run printed no {name}")
        values[name] = float(found[0])
    if not values["v(ena)"] > (1 - ENABLED_SHARE) * values["v(vdda)"]:
        raise ValueError(f"the bias is not enabled: ENA {values['v(ena)']:.3f} V at VDDA {values['v(vdda)']:.3f} V")
