#!/usr/bin/env python3
"""Record of make supply-order: the figures of start-up case c at each corner, from its bench logs.

    python3 benches/supply_order.py [--commit REV] FOLDER OUT [CORNER...]

FOLDER holds CORNER.log, the command log of signoff sim supply_order at that corner, and
CORNER.ngspice.log, the log of its ngspice run. --commit names the commit whose cells ran, when
the page is written later than the runs (default: HEAD).
"""
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# heading, scale and decimals of each column
FIGURES = {"settle_c_us": ("settling from VDDD passing 90% (us)", 1, 3), "final_c_v": ("final Vdiff (V)", 1, 4),
           "peak_c_v": ("largest output (V)", 1, 3), "lowest_c_v": ("lowest output (mV)", 1e3, 2)}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
CPU = re.compile(r"^case c: (\d+) s of CPU$", re.MULTILINE)
STOPPED = re.compile(r"Timestep too small; time = (\S+),")


def read_log(path):
    """Figures and CPU seconds of case c from one command log; a missing or short log fails."""
    text = Path(path).read_text()
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} reads {value!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}: {name} reads {value!r}, not a number")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    cpu = CPU.findall(text)
    if len(cpu) != 1:
        raise ValueError(f"{path} gives the CPU of case c {len(cpu)} times, not once")
    return figures, int(cpu[0])


def table(rows):
    lines = ["| corner | " + " | ".join(heading for heading, _, _ in FIGURES.values()) + " | CPU (min) |",
             "|---" * (len(FIGURES) + 2) + "|"]
    for corner, row in rows.items():
        if isinstance(row, str):
            lines.append(f"| {corner} | no value: {row} |" + " |" * len(FIGURES))
            continue
        figures, cpu = row
        values = " | ".join(f"{figures[name] * scale:.{decimals}f}" for name, (_, scale, decimals) in FIGURES.items())
        lines.append(f"| {corner} | {values} | {cpu / 60:.1f} |")
    return "\n".join(lines)


def simulator_failure(path):
    """What stopped ngspice, from its own log: no operating point, or the transient's stop time."""
    text = Path(path).read_text() if Path(path).exists() else ""
    if "initial timepoint" in text or "operating point could not be simulated" in text:
        return "no operating point (gmin stepping, source stepping and the transient operating point failed)"
    stopped = STOPPED.findall(text)
    if stopped:
        return f"the transient stopped with timestep too small at {float(stopped[-1]) * 1e6:.3f} us"
    return None


def failure(folder, corner):
    """Why a corner gave no figures: ngspice's own failure, else the last line of signoff sim's
    output, or its missing log."""
    found = simulator_failure(folder / f"{corner}.ngspice.log")
    if found:
        return found
    printed = folder / f"{corner}.txt"
    lines = printed.read_text().splitlines() if printed.exists() else []
    reason = next((line for line in lines if line.startswith(f"supply_order {corner}:")), None)
    return (reason or (lines[-1] if lines else f"no log in {folder}")).replace("|", "/")


def main(argv):
    commit = None
    if argv[:1] == ["--commit"]:
        if len(argv) < 2:
            raise SystemExit(__doc__)
        commit, argv = argv[1], argv[2:]
    if len(argv) < 2:
        raise SystemExit(__doc__)
    folder, out, corners = Path(argv[0]), Path(argv[1]), argv[2:] or list(CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise SystemExit(f"no corner {', '.join(unknown)}")
    # a corner that failed keeps its row, with the reason, and the run then fails
    rows, failed = {}, []
    for corner in corners:
        try:
            rows[corner] = read_log(folder / f"{corner}.log")
        except (OSError, ValueError):
            rows[corner] = failure(folder, corner)
            failed.append(corner)
    commit = subprocess.run(["git", "rev-parse", "--short", commit or "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    out.write_text("\n".join([
        "# Supply order: VDDD ramping with VDDA up",
        "",
        "Start-up case c ramps VDDD from 0 in 1 us with VDDA up, EN and every pin following VDDD, and",
        "the 100 MHz clock running from the start, on the whole macro with its logic. It is timed from",
        "VDDD passing 90%, to code 255 within 0.5 LSB. It is too long for CI, so `make supply-order`",
        "runs it at each corner and writes this page; the power-on-reset bench covers the release",
        "levels in CI. The bias core is simulated as extracted from its drawing (capacitance only) and",
        "every other block as its schematic.",
        "",
        table(rows),
        "",
        *(["A corner without figures stopped in the simulator, not on a limit (note on the reset's operating points).", ""]
          if failed else []),
        f"Written by benches/supply_order.py from signoff sim supply_order at commit {commit} on "
        f"{datetime.date.today().isoformat()}, corners {', '.join(corners)}.",
        "",
    ]))
    if failed:
        raise SystemExit(f"case c gave no figures at {', '.join(failed)}; see {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
