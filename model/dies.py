"""Static linearity of the segmented array over dies.

The array is 15 MSB cells of 16 units and 15 LSB units. Code k = 16 m + l turns on
MSB cells 0 .. m-1 and LSB units 0 .. l-1 into OUTP and sends every other unit to
OUTN, so with Vdiff = R (I_on - I_off) = R (2 I_on - I_total)

    Vdiff(k) - Vdiff(0) = 2 R I_on(k),   1 LSB = 2 R I_total / 255

and against the end-point line

    INL(k) = I_on(k) / (I_total / 255) - k
    DNL(k) = (I_on(k) - I_on(k - 1)) / (I_total / 255) - 1.

Every unit current is I (1 + sigma z) with z drawn from N(0, 1). The 3-sigma figure is
the value that 99.73% of the dies stay under.
"""

import math
from pathlib import Path

import numpy as np

MSB_CELLS = 15
UNITS_PER_MSB = 16
LSB_UNITS = 15
CODES = np.arange(256)
DIES = 10_000
COVERAGE = 0.9973
# one mismatch record must hold this many unit currents for sigma to mean anything
MIN_UNITS = 30


def thermometer(codes):
    """On (1) or off (0) of every MSB cell and LSB unit, for a code or an array of codes."""
    codes = np.asarray(codes)
    msb = (codes[..., None] // UNITS_PER_MSB) > np.arange(MSB_CELLS)
    lsb = (codes[..., None] % UNITS_PER_MSB) > np.arange(LSB_UNITS)
    return msb.astype(int), lsb.astype(int)


def on_current(msb_cells, lsb_units):
    """I_on(k) for every code k, from the MSB cell currents and the LSB unit currents.

    Both arrays may carry leading axes for dies; the last axis is the cell index.
    """
    msb_cells = np.asarray(msb_cells, dtype=float)
    lsb_units = np.asarray(lsb_units, dtype=float)
    if msb_cells.shape[-1] != MSB_CELLS or lsb_units.shape[-1] != LSB_UNITS:
        raise ValueError(f"need {MSB_CELLS} MSB cells and {LSB_UNITS} LSB units")
    zero = np.zeros(msb_cells.shape[:-1] + (1,))
    msb_sum = np.concatenate([zero, np.cumsum(msb_cells, axis=-1)], axis=-1)  # m = 0 .. 15
    lsb_sum = np.concatenate([zero, np.cumsum(lsb_units, axis=-1)], axis=-1)  # l = 0 .. 15
    return msb_sum[..., CODES // UNITS_PER_MSB] + lsb_sum[..., CODES % UNITS_PER_MSB]


def inl_dnl(msb_cells, lsb_units):
    """INL (256 codes) and DNL (codes 1 to 255) in LSB against the end-point line."""
    current = on_current(msb_cells, lsb_units)
    lsb = (current[..., -1] - current[..., :1].squeeze(-1)) / 255
    lsb = lsb[..., None]
    inl = (current - current[..., :1]) / lsb - CODES
    dnl = np.diff(current, axis=-1) / lsb - 1
    return inl, dnl


def worst(values):
    """Largest magnitude along the last axis, whatever its sign or position."""
    return np.max(np.abs(values), axis=-1)


def draw_dies(sigma, dies=DIES, seed=1):
    """MSB cell and LSB unit currents of `dies` dies, in units of the nominal unit current."""
    sigma = _fraction("sigma", sigma)
    rng = np.random.default_rng(seed)
    units = 1 + sigma * rng.standard_normal((dies, MSB_CELLS * UNITS_PER_MSB + LSB_UNITS))
    msb = units[:, :MSB_CELLS * UNITS_PER_MSB].reshape(dies, MSB_CELLS, UNITS_PER_MSB).sum(axis=-1)
    return msb, units[:, MSB_CELLS * UNITS_PER_MSB:]


def three_sigma(per_die):
    """The value that 99.73% of the dies stay under."""
    per_die = np.asarray(per_die, dtype=float)
    if per_die.ndim != 1 or per_die.size < 1000:
        raise ValueError("the 3-sigma figure needs at least 1000 dies")
    return float(np.quantile(per_die, COVERAGE))


def linearity(sigma, dies=DIES, seed=1):
    """3-sigma INL and DNL in LSB over dies drawn with unit sigma(I)/I."""
    inl, dnl = inl_dnl(*draw_dies(sigma, dies, seed))
    return three_sigma(worst(inl)), three_sigma(worst(dnl))


def unit_sigma(currents):
    """sigma(I)/I of a set of unit currents, the sample standard deviation over the mean."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < MIN_UNITS:
        raise ValueError(f"a mismatch record needs at least {MIN_UNITS} unit currents")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("a mismatch record holds a current that is not a positive number")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def segment_sigma(msb_cells, lsb_units):
    """sigma(I)/I of one unit from the drawn array's segment currents.

    An MSB cell sums 16 units, so its mean unit current I_m / 16 scatters with sigma / 4 and
    counts 16 times in the pooled variance

        sigma^2 = (sum_l (I_l - I)^2 + sum_m 16 (I_m / 16 - I)^2) / 29,   I = I_total / 255

    over the 15 LSB units and 15 MSB cells, relative to the mean unit current I.
    """
    msb_cells = np.asarray(msb_cells, dtype=float)
    lsb_units = np.asarray(lsb_units, dtype=float)
    if msb_cells.shape != (MSB_CELLS,) or lsb_units.shape != (LSB_UNITS,):
        raise ValueError(f"need {MSB_CELLS} MSB cell and {LSB_UNITS} LSB unit currents")
    both = np.concatenate([msb_cells, lsb_units])
    if not np.all(np.isfinite(both)) or np.any(both <= 0):
        raise ValueError("a segment current is not a positive number")
    mean = (msb_cells.sum() + lsb_units.sum()) / (MSB_CELLS * UNITS_PER_MSB + LSB_UNITS)
    squares = np.sum((lsb_units - mean) ** 2) + UNITS_PER_MSB * np.sum((msb_cells / UNITS_PER_MSB - mean) ** 2)
    return float(np.sqrt(squares / (MSB_CELLS + LSB_UNITS - 1)) / mean)


def read_record(path):
    """Unit currents of a mismatch record: one current in amperes a line, '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"mismatch record {path} is missing")
    currents = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            currents.append(float(text))
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a current") from None
    unit_sigma(currents)
    return np.array(currents)


def _fraction(name, value):
    if isinstance(value, (bool, str, bytes)) or value is None:
        raise ValueError(f"{name} must be a number")
    value = float(value)
    if not math.isfinite(value) or not 0 <= value < 0.5:
        raise ValueError(f"{name} must be a fraction from 0 to 0.5, not {value!r}")
    return value
