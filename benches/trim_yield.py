#!/usr/bin/env python3
"""Trim yield: 40 fixed-seed mismatch samples, each trimmed at tt and held at every corner.

Each sample is one die: its seed draws the mismatch of every device, in the kit's mismatch
model sections. The trim procedure of fs_trim picks its code at tt, 27 C, 3.3 V and 1.2 V;
the code is then held at the four corners of the specification, at each of the four supply
pairs, and full scale is measured as fs_trim measures it, on the analog part with the drawn
bias core extracted. A sample holds a corner when all four supply pairs are within 2% of
0.80 V. The result goes to doc/trim_yield.md, with the run's commit, date and command.

    python3 benches/trim_yield.py [--samples 40] [--jobs 8] [--out doc/trim_yield.md] [--resume]

Each sample's folder records, in sample.log, a hash of the cells and deck sources that made it.
With --resume a sample whose corner decks have all finished in the work folder under the same
hash is read back from their logs; a sample made by other cells is refused and run again.
"""
import argparse
import datetime
import hashlib
import inspect
import os
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.fs_trim import full_scale, read_full_scale  # noqa: E402
from benches.netlist import defined_subckts, inline, typical_header, write_spiceinit  # noqa: E402
from model.trim import TARGET, pick_code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
LEAVES = ["unit_cell", "switch_driver", "voff_buffer", "level_shifter", "input_buffer", "clock_buffer", "power_on_reset"]
EXTRACTED = ROOT / "build/extracted/bias_core.spice"
# the specification's corners: process, passives, temperature
CORNERS = {"tt": ("tt", "typ", 27), "ss_hot": ("ss", "wcs", 125), "ss_cold": ("ss", "wcs", -40),
           "ff_cold": ("ff", "bcs", -40)}
SUPPLIES = [(3.0, 1.08), (3.0, 1.32), (3.6, 1.08), (3.6, 1.32)]
LIMIT = 0.02
# the sources that write a sample's decks, besides the cells
DECK_SOURCES = [ROOT / "benches/fs_trim.py", ROOT / "benches/write_decks.py", ROOT / "benches/netlist.py",
                ROOT / "model/trim.py"]
RECORD = "sample.log"


def header(corner, seed, vdd, vddd):
    mos, passives, temp = CORNERS[corner]
    lines = [f"* {corner} seed {seed}"]
    for library, section in (("MOSlv", f"mos_{mos}"), ("MOShv", f"mos_{mos}"), ("RES", f"res_{passives}"),
                             ("CAP", f"cap_{passives}"), ("HBT", f"hbt_{passives}")):
        lines.append(f".lib {MODELS}/corner{library}.lib {section}_mismatch")
    lines += [f".lib {MODELS}/cornerDIO.lib dio_{mos}", f".option seed={seed} method=gear", f".temp {temp}",
              f".param vdd={vdd}", f".param vddd={vddd}"]
    return "\n".join(lines) + "\n"


def netlist():
    if not EXTRACTED.is_file():
        raise FileNotFoundError(f"{EXTRACTED} is missing: run signoff extract signoff/daptrim_bias.toml bias_core")
    text = EXTRACTED.read_text()
    defined = defined_subckts(text)
    for leaf in LEAVES:
        text += "\n" + inline(ROOT / f"cells/{leaf}.spice", defined)
    return text + "\n" + inline(ROOT / "cells/dac_analog.spice", defined)


def provenance(cells):
    """Hash of the cells and of everything that writes a sample's decks around them."""
    digest = hashlib.sha256(cells.encode())
    for path in DECK_SOURCES:
        digest.update(path.read_bytes())
    digest.update(inspect.getsource(header).encode())
    return digest.hexdigest()[:16]


def recorded(folder):
    """The hash in a sample folder's record, or None without one."""
    path = Path(folder) / RECORD
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "cells_and_decks" and value.strip():
            return value.strip()
    raise ValueError(f"{path} holds no cells_and_decks line")


def finished(folder, made_by):
    """A sample read back from its corner decks' logs, or None while any is missing.

    The folder's record must name made_by, the hash of today's cells and decks, and otherwise the
    sample is refused (None). The code is the one the corner decks were run at, and full scale is
    read from each log as fs_trim reads it; a log that is there but garbled fails.
    """
    if recorded(folder) != made_by:
        return None
    points, codes = {}, set()
    for corner in CORNERS:
        for vdd, vddd in SUPPLIES:
            logs = list(Path(folder).glob(f"{corner}_{vdd}_{vddd}_trim*.log"))
            if len(logs) != 1:
                return None
            codes.add(int(logs[0].stem.rsplit("trim", 1)[1]))
            points[(corner, vdd, vddd)] = read_full_scale(logs[0].read_text())
    if len(codes) != 1:
        return None
    return codes.pop(), points


def sample(args):
    seed, work, resume = args
    workdir = Path(work) / f"seed{seed:02d}"
    cells = netlist()
    made_by = provenance(cells)
    if resume and workdir.is_dir():
        done = finished(workdir, made_by)
        if done is not None:
            return seed, *done, True
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("*.log"):
        old.unlink()
    (workdir / RECORD).write_text(f"seed = {seed}\ncells_and_decks = {made_by}\n")
    write_spiceinit(workdir)
    typical = typical_header(header("tt", seed, 3.3, 1.2))
    code, _ = pick_code(lambda trim: full_scale(workdir, typical, cells, trim, "tt"))
    points = {}
    for corner in CORNERS:
        for vdd, vddd in SUPPLIES:
            points[(corner, vdd, vddd)] = full_scale(workdir, header(corner, seed, vdd, vddd), cells, code,
                                                     f"{corner}_{vdd}_{vddd}")
    return seed, code, points, False


def collect(work, made_by):
    """Samples whose every deck has finished in the work folder under made_by, read back from their logs."""
    results = {}
    for folder in sorted(Path(work).glob("seed*")):
        done = finished(folder, made_by)
        if done is not None:
            results[int(folder.name[4:])] = done
    return results


def refused(work, made_by):
    """Seeds of sample folders in the work folder made by other cells or decks, or with no record."""
    return [int(folder.name[4:]) for folder in sorted(Path(work).glob("seed*")) if recorded(folder) != made_by]


def seed_ranges(seeds):
    """Seeds as runs of consecutive numbers, for example 1 to 3, 7."""
    seeds = sorted(seeds)
    runs, start = [], seeds[0]
    for previous, seed in zip(seeds, seeds[1:] + [None]):
        if seed != previous + 1:
            runs.append(str(start) if start == previous else f"{start} to {previous}")
            start = seed
    return ", ".join(runs)


def checkout():
    """The commit checked out, and whether the cells, benches or model differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "model", "layout"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes to its cells, benches or model" if changed else "")


def report(results, command, made_by, asked=None, reused=(), others=(), at=None):
    at = at or checkout()
    date = datetime.date.today().isoformat()
    lines = ["# Trim yield", "",
             f"Written by `{command}` on {date} at commit {at}, cells and decks {made_by}: "
             f"{len(results)} fixed-seed mismatch samples (seeds {min(results)} to {max(results)}) of the analog "
             "part with the drawn bias core extracted, each trimmed at tt, 27 C, 3.3 V and 1.2 V and held at "
             "every corner at the four supply pairs. Within 2% means 0.784 to 0.816 V at all four pairs.", ""]
    if reused:
        rest = "." if len(reused) == len(results) else "; the others were run here."
        lines += [f"{len(reused)} of the samples (seeds {seed_ranges(reused)}) were read back from the finished "
                  f"logs of an earlier run of the same cells and decks in the work folder{rest}", ""]
    if others:
        lines += [f"The work folder held {len(others)} samples (seeds {seed_ranges(others)}) of other cells or decks, "
                  "which were not read back.", ""]
    if asked is not None and asked > len(results):
        lines += [f"The run was asked for {asked} samples and was stopped after {len(results)} had finished, so "
                  "this is not the 40-sample yield.", ""]
    lines += [
             "| corner | within 2% | share | lowest (V) | highest (V) |", "|---|---|---|---|---|"]
    failing = []
    for corner in CORNERS:
        held = 0
        values = []
        for seed, (code, points) in sorted(results.items()):
            here = [points[(corner, vdd, vddd)] for vdd, vddd in SUPPLIES]
            values += here
            if all(abs(v - TARGET) <= LIMIT * TARGET for v in here):
                held += 1
            else:
                failing.append((seed, code, corner, here))
        lines.append(f"| {corner} | {held} of {len(results)} | {100 * held / len(results):.1f}% | "
                     f"{min(values):.4f} | {max(values):.4f} |")
    lines += ["", "Trim codes picked: " + ", ".join(f"seed {s}: {c}" for s, (c, _) in sorted(results.items())) + ".", ""]
    if failing:
        lines += ["Samples outside 2%:", "", "| seed | code | corner | full scale at the four supply pairs (V) |",
                  "|---|---|---|---|"]
        lines += [f"| {s} | {c} | {corner} | {', '.join(f'{v:.4f}' for v in here)} |" for s, c, corner, here in failing]
    else:
        lines.append("No sample is outside 2% at any corner.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--work", default="build/trim_yield")
    parser.add_argument("--out", default="doc/trim_yield.md")
    parser.add_argument("--collect", action="store_true",
                        help="report the samples that a stopped run finished, from its logs")
    parser.add_argument("--resume", action="store_true",
                        help="read back finished samples of the same cells from their logs and run only the others")
    parser.add_argument("--command", help="the command to name in the report, by default this script's own")
    args = parser.parse_args(argv)
    made_by = provenance(netlist())
    others = refused(args.work, made_by) if args.collect or args.resume else []
    if args.collect:
        results = collect(args.work, made_by)
        if not results:
            raise SystemExit(f"no sample of cells and decks {made_by} has finished in {args.work}")
        reused = list(results)
    else:
        with Pool(args.jobs) as pool:
            found = list(pool.imap_unordered(sample, [(seed, args.work, args.resume)
                                                      for seed in range(1, args.samples + 1)], chunksize=1))
        results = {seed: (code, points) for seed, code, points, _ in found}
        reused = [seed for seed, _, _, again in found if again]
    command = args.command or "python3 benches/trim_yield.py " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(results, command, made_by, asked=args.samples, reused=reused, others=others)
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
