#!/usr/bin/env python3
"""Datasheet plots from a signoff run folder: python3 doc/plots.py build/signoff/daptrim/spec"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.write_decks import CLOCK_START_NS  # noqa: E402
from model.measure import read_wrdata  # noqa: E402

NS = 1e-9


def record(folder, bench, corner):
    path = Path(folder) / bench / corner / f"{bench}.dat"
    t, values, names = read_wrdata(path)
    return t, dict(zip(names, values.T))


def sine(folder, out):
    t, data = record(folder, "sine", "tt")
    vdiff = data["v(outp)"] - data["v(outn)"]
    keep = t > (CLOCK_START_NS + 30) * NS
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot((t[keep] - t[keep][0]) / NS, vdiff[keep], lw=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V(OUTP) - V(OUTN) (V)")
    axes.set_title("full-scale 9.375 MHz sine code, tt, schematic")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "sine_tt.png", dpi=100)


def step(folder, out):
    t, data = record(folder, "step", "ss_hot")
    vdiff = data["v(outp)"] - data["v(outn)"]
    start = (CLOCK_START_NS + 45) * NS
    keep = (t > start) & (t < start + 40 * NS)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot((t[keep] - start) / NS, vdiff[keep], lw=1, label="Vdiff")
    axes.plot((t[keep] - start) / NS, data["v(clk)"][keep] / 4, lw=0.8, label="CLK / 4")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("full-scale steps, ss_hot, schematic")
    axes.legend(loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "step_ss_hot.png", dpi=100)


def main(folder):
    out = Path(__file__).resolve().parent / "img"
    out.mkdir(exist_ok=True)
    sine(folder, out)
    step(folder, out)


if __name__ == "__main__":
    main(sys.argv[1])
