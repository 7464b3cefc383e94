#!/usr/bin/env python3
"""Datasheet plots from a signoff run folder: python3 doc/plots.py build/signoff/daptrim/spec"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.write_decks import CLOCK_START_NS, PERIOD_NS, WARMUP  # noqa: E402
from model import dies  # noqa: E402
from model.measure import read_wrdata  # noqa: E402
from model.spectrum import CYCLES, OVERSAMPLE, SAMPLES  # noqa: E402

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
    # code 0 for the warm-up and one period, then 255 for two periods and 0 again
    start = (CLOCK_START_NS + 5 + PERIOD_NS * WARMUP) * NS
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


def linearity(folder, out):
    """INL and DNL of the model's dies, drawn with sigma(I)/I of the tt mismatch run, seed 1."""
    currents = dies.read_record(Path(folder) / "linearity" / "tt_sample_1" / "unit_currents.txt")
    sigma = dies.unit_sigma(currents)
    inl, dnl = dies.inl_dnl(*dies.draw_dies(sigma, seed=1))
    worst_inl, worst_dnl = dies.worst(inl), dies.worst(dnl)
    inl3, dnl3 = dies.three_sigma(worst_inl), dies.three_sigma(worst_dnl)
    # the die nearest the 3-sigma INL figure
    die = int(np.argmin(np.abs(worst_inl - inl3)))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    axes[0].plot(dies.CODES, inl[die], lw=0.8, label="INL")
    axes[0].plot(dies.CODES[1:], dnl[die], lw=0.8, label="DNL")
    axes[0].set_xlabel("code")
    axes[0].set_ylabel("LSB")
    axes[0].set_title("die at the 3-sigma INL", fontsize=9)
    axes[0].legend(fontsize=8)
    axes[1].hist(worst_inl, bins=60, alpha=0.6, label=f"max |INL|, 3 sigma {inl3:.3f}")
    axes[1].hist(worst_dnl, bins=60, alpha=0.6, label=f"max |DNL|, 3 sigma {dnl3:.3f}")
    axes[1].set_xlabel("LSB")
    axes[1].set_ylabel("dies")
    axes[1].set_title(f"10,000 model dies, sigma(I)/I {100 * sigma:.3f}%, tt", fontsize=9)
    axes[1].legend(fontsize=7)
    for a in axes:
        a.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "inl_dnl_tt.png", dpi=100)


def spectrum(folder, out):
    """The model's tone record at tt, seed 1, in dB below the tone, 0 to 50 MHz."""
    vdiff = np.load(Path(folder) / "spectrum" / "tt_sample_1" / "record.npy")
    magnitude = np.abs(np.fft.rfft(vdiff - vdiff.mean()))[:SAMPLES // 2 + 1]
    k = np.arange(1, SAMPLES // 2 + 1)
    hold = np.sin(np.pi * k / SAMPLES) / (OVERSAMPLE * np.sin(np.pi * k / (OVERSAMPLE * SAMPLES)))
    level = 20 * np.log10(magnitude[1:] / hold / (magnitude[CYCLES] / hold[CYCLES - 1]))
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(k * 100 / SAMPLES, level, lw=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-120, 5)
    axes.set_title("model, 0 dBFS 9.985 MHz tone at 100 MS/s, tt, seed 1", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_tt.png", dpi=100)


def loop(folder, out):
    """Return ratio of the bias loop at the four corners."""
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        f, values, names = read_wrdata(Path(folder) / "loop" / corner / "loop_return.dat")
        columns = dict(zip(names, values.T))
        axes[0].semilogx(f, columns["tdb"], lw=0.8, label=corner)
        axes[1].semilogx(f, columns["tph"], lw=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7, ncol=4)
    axes[0].set_title("bias loop return ratio, extracted core", fontsize=9)
    for a in axes:
        a.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_return.png", dpi=100)


def full_scale(folder, out):
    """Full scale at every corner and supply pair, trimmed and at the default code, from values.csv."""
    rows = [line.split(",") for line in (Path(folder) / "values.csv").read_text().splitlines()[1:]]
    figure, axes = plt.subplots(figsize=(6, 3))
    for row_name, marker in (("fs_trimmed", "o"), ("fs_untrimmed", "x")):
        points = [(where, float(value)) for row, where, value, *_ in rows if row == row_name]
        axes.plot(range(len(points)), [v for _, v in points], marker, label=row_name)
        labels = [where.replace(" vdd=", "\n").replace(" vddd=", "/") for where, _ in points]
    axes.axhspan(0.784, 0.816, alpha=0.1, color="g", label="fs_trimmed limits")
    axes.set_xticks(range(len(labels)))
    axes.set_xticklabels(labels, fontsize=5)
    axes.set_ylabel("full scale (V)")
    axes.set_title("full scale over corners and supplies, extracted core", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "full_scale.png", dpi=100)


def startup(folder, out):
    """Vdiff in cases a and b at the four corners, each from its own event."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        base = Path(folder) / "startup" / corner
        t, values, names = read_wrdata(base / "startup_a.dat")
        a = dict(zip(names, values.T))
        en = a["v(en_a)"]
        low = int(np.argmin(en))
        rise = t[low + int(np.argmax(en[low:] > en.max() / 2))]
        axes[0].plot((t - rise) / 1e-6, a["v(outp_a)"] - a["v(outn_a)"], lw=0.8, label=corner)
        t, values, names = read_wrdata(base / "startup_b.dat")
        b = dict(zip(names, values.T))
        good = t[np.argmax(b["v(vdda)"] >= 0.9 * b["v(vdda)"].max())]
        axes[1].plot((t - good) / 1e-6, b["v(outp_b)"] - b["v(outn_b)"], lw=0.8, label=corner)
    axes[0].set_title("a: EN rising, from EN's rise", fontsize=9)
    axes[1].set_title("b: VDDA ramping in 1 us, from VDDA at 90%", fontsize=9)
    axes[0].set_ylabel("V(OUTP) - V(OUTN) (V)")
    for a in axes:
        a.set_xlabel("time (us)")
        a.grid(alpha=0.3)
    axes[0].set_xlim(-0.1, 0.9)
    axes[1].set_xlim(-0.9, 2.1)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=100)


def main(folder):
    out = Path(__file__).resolve().parent / "img"
    out.mkdir(exist_ok=True)
    sine(folder, out)
    step(folder, out)
    linearity(folder, out)
    spectrum(folder, out)
    loop(folder, out)
    full_scale(folder, out)
    startup(folder, out)


if __name__ == "__main__":
    main(sys.argv[1])
