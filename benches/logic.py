#!/usr/bin/env python3
"""logic: the self-checking bench and reset test of rtl/dac_logic.sv in Icarus.

It runs logic/tb_dac_logic.sv twice, on the RTL and on the synthesised netlist over the
kit's cell models (specify blocks left out), and prints the failures and the outputs that
are unknown after reset, summed over both, with each run's own figures beside them.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
BENCH = ROOT / "logic/tb_dac_logic.sv"
SOURCES = {
    "rtl": [ROOT / "rtl/dac_logic.sv"],
    "gates": [ROOT / "build/logic/dac_logic.v", CELLS / "sg13g2_udp.v", CELLS / "sg13g2_stdcell.v"],
}
FIGURES = ("reset_unknowns", "checks", "failures")


def figures(log):
    """The bench's three figures; a missing or repeated one fails."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"the bench printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if found["checks"] < 1000:
        raise ValueError(f"the bench made only {found['checks']} checks, so it stopped early")
    return found


def run(view, workdir):
    for source in SOURCES[view]:
        if not source.is_file():
            raise FileNotFoundError(f"{source} is missing")
    image = Path(workdir) / f"{view}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), str(BENCH),
                               *map(str, SOURCES[view])], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on the {view}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (Path(workdir) / f"{view}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on the {view}")
    return figures(result.stdout)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    results = {view: run(view, workdir) for view in SOURCES}
    for view, found in results.items():
        for name, value in found.items():
            print(f"{view}_{name} = {value}")
    print(f"failures = {sum(found['failures'] for found in results.values())}")
    print(f"reset_unknowns = {sum(found['reset_unknowns'] for found in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
