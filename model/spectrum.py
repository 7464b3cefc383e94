"""The converter's output record and its SFDR.

A die is 15 MSB cells and 15 LSB units with their own currents. At update n the code c[n]
steers the cells on into OUTP, and each output sits at the static level of the model
(model.dac), so the settled differential output is

    V[n] = Vp(c[n]) - Vn(c[n]).

Between updates the output moves as the MSB and LSB cells do: a cell type whose net
current into OUTP changes by dI at update n adds K dI g(t - nT), where g is that type's
normalised step, rising or falling, from the block run (it carries the delay, the edge and
the common-node glitch) and K = 2 RT is the differential gain of a moved current. The MSB
step may be given for several numbers of cells moving together, since they share the clock
buffer and the VOFF rail; an update then takes the step of its own count, interpolated
linearly between the counts given and held at the ends. The part of V[n] - V[n-1] that the
output resistance takes off the linear sum moves with the MSB step. The record is taken on a
grid of `oversample` points a period, so that every update carries its transition, and SFDR
is read on Vdiff from 0 to half the sample rate.
"""

import numpy as np

from model.dac import output_voltage
from model.dies import LSB_UNITS, MSB_CELLS, UNITS_PER_MSB, thermometer

SAMPLES = 4096
CYCLES = 409
OVERSAMPLE = 20


def tone_codes(samples=SAMPLES, cycles=CYCLES, bits=8):
    """A 0 dBFS coherent tone in offset binary."""
    top = 2 ** bits - 1
    n = np.arange(samples)
    return np.round(top / 2 + top / 2 * np.sin(2 * np.pi * cycles * n / samples)).astype(int)


def cell_states(codes):
    """On (1) or off (0) of every MSB cell and LSB unit at every update."""
    msb, lsb = thermometer(codes)
    return msb.astype(float), lsb.astype(float)


def static_levels(codes, msb_currents, lsb_currents, params):
    """Settled Vdiff at every update, with the die's currents and the unit output resistance."""
    msb_on, lsb_on = cell_states(codes)
    total = msb_currents.sum() + lsb_currents.sum()
    on = msb_on @ msb_currents + lsb_on @ lsb_currents
    # units on each side, as weights of the unit current, for the output-resistance divider
    mean = total / (MSB_CELLS * UNITS_PER_MSB + LSB_UNITS)
    scale = mean / params.unit_current_a
    n_p = on / mean
    n_n = (total - on) / mean
    return output_voltage(n_p, params, scale) - output_voltage(n_n, params, scale)


def step_at(shapes, count):
    """The normalised step for `count` cells moving: one step for any count, or {count: step}
    interpolated linearly between the counts given and held beyond them."""
    if not isinstance(shapes, dict):
        return np.asarray(shapes, dtype=float)
    if not shapes:
        raise ValueError("no step is given")
    counts = sorted(shapes)
    table = np.array([np.asarray(shapes[c], dtype=float) for c in counts])
    if table.ndim != 2:
        raise ValueError("the steps for different counts must have one length")
    count = min(max(count, counts[0]), counts[-1])
    upper = int(np.searchsorted(counts, count))
    if counts[upper] == count:
        return table[upper]
    low, high = counts[upper - 1], counts[upper]
    weight = (count - low) / (high - low)
    return (1 - weight) * table[upper - 1] + weight * table[upper]


def step_train(deltas, shape_rise, shape_fall, oversample, counts=None):
    """Sum over updates of deltas[n] times the rising or falling normalised step at update n.

    counts[n] is the number of cells moving at update n, which picks the step where the
    shapes are given by count (see step_at).
    """
    deltas = np.asarray(deltas, dtype=float)
    counts = np.ones(len(deltas), dtype=int) if counts is None else np.asarray(counts)
    count = len(deltas) * oversample
    impulses = np.zeros(count)
    impulses[::oversample] = deltas
    # an ideal step from each impulse, plus each shape's departure from it
    out = np.cumsum(impulses)
    for shapes, keep in ((shape_rise, deltas > 0), (shape_fall, deltas < 0)):
        for moving in np.unique(counts[keep]):
            chosen = np.zeros(count)
            chosen[::oversample] = np.where(keep & (counts == moving), deltas, 0.0)
            out += np.convolve(chosen, step_at(shapes, int(moving)) - 1.0)[:count]
    return out


def record(codes, msb_currents, lsb_currents, params, shapes, oversample=OVERSAMPLE):
    """Oversampled Vdiff of the code sequence, repeated twice so that the second pass is periodic.

    shapes: {"msb_rise", "msb_fall", "lsb_rise", "lsb_fall"}: normalised steps on the grid of
    `oversample` points a period, starting at the capturing clock edge; an MSB entry may be
    {cells moving: step}.
    """
    codes = np.concatenate([codes, codes])
    msb_on, lsb_on = cell_states(codes)
    k = 2 * params.termination_ohm
    d_msb = np.diff(msb_on @ msb_currents, prepend=(msb_on @ msb_currents)[0]) * k
    d_lsb = np.diff(lsb_on @ lsb_currents, prepend=(lsb_on @ lsb_currents)[0]) * k
    levels = static_levels(codes, msb_currents, lsb_currents, params)
    d_static = np.diff(levels, prepend=levels[0]) - d_msb - d_lsb
    moving = np.abs(np.diff(msb_on.sum(axis=1), prepend=msb_on[0].sum())).astype(int)
    out = levels[0] + step_train(d_msb + d_static, shapes["msb_rise"], shapes["msb_fall"], oversample, moving)
    out += step_train(d_lsb, shapes["lsb_rise"], shapes["lsb_fall"], oversample)
    half = len(out) // 2
    return out[half:]


def staircase(codes, oversample=OVERSAMPLE):
    """The ideal converter's output in codes, each held for a whole period."""
    return np.repeat(np.asarray(codes, dtype=float), oversample)


def held_band(signal, samples=SAMPLES):
    """Complex spectrum of a coherent record of `samples` periods, bins 1 to samples / 2.

    An oversampled record is divided by the hold's own response, sin(pi k / N) / (m sin(pi k / (m N)))
    for m points a period, so that an ideal staircase reads as its samples do and what is left
    is the converter's error, transitions included.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size == 0 or signal.size % samples:
        raise ValueError(f"a record must hold a whole number of points for each of {samples} periods")
    if not np.all(np.isfinite(signal)):
        raise ValueError("a record holds a value that is not finite")
    points = signal.size // samples
    spectrum = np.fft.rfft(signal - signal.mean())
    k = np.arange(1, samples // 2 + 1)
    hold = np.sin(np.pi * k / samples) / (points * np.sin(np.pi * k / (points * samples))) if points > 1 else 1.0
    return spectrum[1:samples // 2 + 1] / hold


def sfdr_db(signal, cycles=CYCLES, samples=SAMPLES):
    """SFDR of a coherent record of `samples` periods, from DC (excluded) to half the sample rate."""
    band = np.abs(held_band(signal, samples))
    tone = band[cycles - 1]
    spurs = np.delete(band, cycles - 1)
    if not tone > 0:
        raise ValueError("the record has no tone")
    return float(20 * np.log10(tone / spurs.max()))


# an error spur this far under the tone is rounding in the record, not an error of the converter
NO_SPUR_BELOW_DB = 240.0


def own_spur_db(signal, codes, cycles=CYCLES, samples=SAMPLES):
    """Largest spur of the converter's own error, in dB below the tone.

    The error is the record less the ideal staircase of its codes, both on the record's grid
    and both read through held_band. The staircase is first matched to the record's tone in
    size and delay (a gain and a linear phase), because the converter's gain, offset and the
    delay of its clock path are no error of its waveform; the error then has nothing at the
    tone and at DC. A record that is the staircase scaled and delayed has no spur of its own,
    which reads as +inf.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != samples:
        raise ValueError(f"the codes must be {samples} updates")
    band = held_band(signal, samples)
    ideal = held_band(staircase(codes, np.asarray(signal).size // samples), samples)
    tone, ideal_tone = band[cycles - 1], ideal[cycles - 1]
    if not abs(ideal_tone) > 0 or not abs(tone) > np.delete(np.abs(band), cycles - 1).max():
        raise ValueError("the record has no tone")
    ratio = tone / ideal_tone
    k = np.arange(1, samples // 2 + 1)
    # the tone's phase as a delay, applied at every bin
    matched = ideal * abs(ratio) * np.exp(1j * np.angle(ratio) * k / cycles)
    error = np.abs(np.delete(band - matched, cycles - 1))
    if error.max() <= abs(tone) * 10 ** (-NO_SPUR_BELOW_DB / 20):
        return float("inf")
    return float(20 * np.log10(abs(tone) / error.max()))
