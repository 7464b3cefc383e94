"""The converter's output record and its SFDR.

A die is 15 MSB cells and 15 LSB units with their own currents. At update n the code c[n]
steers the cells on into OUTP, and each output sits at the static level of the model
(model.dac), so the settled differential output is

    V[n] = Vp(c[n]) - Vn(c[n]).

Between updates the output moves as the MSB and LSB cells do: a cell type whose net
current into OUTP changes by dI at update n adds K dI g(t - nT), where g is that type's
normalised step, rising or falling, from the block run (it carries the delay, the edge and
the common-node glitch) and K = 2 RT is the differential gain of a moved current. The part
of V[n] - V[n-1] that the output resistance takes off the linear sum moves with the MSB
step. The record is taken on a grid of `oversample` points a period, so that every update
carries its transition, and SFDR is read on Vdiff from 0 to half the sample rate.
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


def step_train(deltas, shape_rise, shape_fall, oversample):
    """Sum over updates of deltas[n] times the rising or falling normalised step at update n."""
    count = len(deltas) * oversample
    out = np.zeros(count)
    for shape, keep in ((shape_rise, deltas > 0), (shape_fall, deltas < 0)):
        impulses = np.zeros(count)
        impulses[::oversample] = np.where(keep, deltas, 0.0)
        # an ideal step from each impulse, plus the shape's departure from it
        out += np.cumsum(impulses)
        departure = np.asarray(shape, dtype=float) - 1.0
        out += np.convolve(impulses, departure)[:count]
    return out


def record(codes, msb_currents, lsb_currents, params, shapes, oversample=OVERSAMPLE):
    """Oversampled Vdiff of the code sequence, repeated twice so that the second pass is periodic.

    shapes: {"msb_rise", "msb_fall", "lsb_rise", "lsb_fall"}: normalised steps on the grid of
    `oversample` points a period, starting at the capturing clock edge.
    """
    codes = np.concatenate([codes, codes])
    msb_on, lsb_on = cell_states(codes)
    k = 2 * params.termination_ohm
    d_msb = np.diff(msb_on @ msb_currents, prepend=(msb_on @ msb_currents)[0]) * k
    d_lsb = np.diff(lsb_on @ lsb_currents, prepend=(lsb_on @ lsb_currents)[0]) * k
    levels = static_levels(codes, msb_currents, lsb_currents, params)
    d_static = np.diff(levels, prepend=levels[0]) - d_msb - d_lsb
    out = levels[0] + step_train(d_msb + d_static, shapes["msb_rise"], shapes["msb_fall"], oversample)
    out += step_train(d_lsb, shapes["lsb_rise"], shapes["lsb_fall"], oversample)
    half = len(out) // 2
    return out[half:]


def sfdr_db(signal, cycles=CYCLES, samples=SAMPLES):
    """SFDR of a coherent record of `samples` periods, from DC (excluded) to half the sample rate.

    An oversampled record is divided by the hold's own response, sin(pi k / N) / (m sin(pi k / (m N)))
    for m points a period, so that an ideal staircase reads as its samples do and what is left
    is the converter's error, transitions included.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size % samples:
        raise ValueError(f"a record must hold a whole number of points for each of {samples} periods")
    points = signal.size // samples
    spectrum = np.abs(np.fft.rfft(signal - signal.mean()))
    k = np.arange(1, samples // 2 + 1)
    hold = np.sin(np.pi * k / samples) / (points * np.sin(np.pi * k / (points * samples))) if points > 1 else 1.0
    band = spectrum[1:samples // 2 + 1] / hold
    tone = band[cycles - 1]
    spurs = np.delete(band, cycles - 1)
    if tone <= 0 or not np.all(np.isfinite(band)):
        raise ValueError("the record has no tone")
    return float(20 * np.log10(tone / spurs.max()))
