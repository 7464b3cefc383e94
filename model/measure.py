"""Measurements on simulated waveforms and sweeps."""

import math

import numpy as np


def _array(name, values, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _increasing(name, values, dtype=float):
    array = _array(name, values, dtype)
    if array.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _pair(x_name, x, y_name, y, y_dtype=float):
    x = _increasing(x_name, x)
    y = _array(y_name, y, y_dtype)
    if y.size != x.size:
        raise ValueError(f"{x_name} has {x.size} points and {y_name} {y.size}")
    return x, y


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge ("rise" or "fall")."""
    t, v = _pair("t", t, "v", v)
    level = _number("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def settling_time(t, v, t_start, final, band):
    """Time from t_start to the last exit of v from final +- band."""
    t, v = _pair("t", t, "v", v)
    t_start = _number("t_start", t_start)
    final = _number("final", final)
    band = _number("band", band)
    if band <= 0:
        raise ValueError("band must be positive")
    if not np.any(t > t_start):
        raise ValueError("no samples after t_start")

    outside = np.abs(v - final) > band
    if outside[-1]:
        raise ValueError("the record ends outside the band")
    if not np.any(outside):
        return 0.0

    # exit between the last sample outside and the next one
    k = np.nonzero(outside)[0][-1]
    edge = final + band if v[k] > final else final - band
    exit_time = t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return max(0.0, exit_time - t_start)


def line_error_lsb(codes, values):
    """Largest distance of values from their least-squares line against codes, in LSB.

    One LSB is the slope of that line per code. A falling line is an error,
    because it means the outputs are swapped.
    """
    codes = _array("codes", codes)
    values = _array("values", values)
    if codes.size != values.size:
        raise ValueError(f"codes has {codes.size} points and values {values.size}")
    if codes.size < 3:
        raise ValueError("a line needs at least three points")
    if np.ptp(codes) == 0:
        raise ValueError("the codes are all the same")

    slope, intercept = np.polyfit(codes, values, 1)
    scale = max(np.max(np.abs(values)), np.finfo(float).tiny)
    if abs(slope) * np.ptp(codes) <= 1e-12 * scale:
        raise ValueError("the fitted slope is zero")
    if slope < 0:
        raise ValueError("the fitted slope is negative")

    return float(np.max(np.abs(values - (slope * codes + intercept))) / slope)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of the return ratio T, at its first fall through |T| = 1."""
    freq, loop_gain = _pair("freq", freq, "loop_gain", loop_gain, complex)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")

    # A negative return ratio at low frequency is positive feedback, whose
    # phase alone would read as a large margin.
    if loop_gain[0].real <= 0:
        raise ValueError("Re(T) at the lowest frequency is not positive")

    magnitude = np.abs(loop_gain)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise ValueError("|T| never falls through 1")
    k = falls[0]

    # Interpolate on log |T|, which is close to linear in log frequency.
    log_magnitude = np.log(magnitude[k:k + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))[k:k + 2]
    return float(180.0 + phase[0] + fraction * (phase[1] - phase[0]))


def worst_settling(rise, fall):
    """The longer of the rising and falling settling times."""
    rise = _number("rise", rise)
    fall = _number("fall", fall)
    if rise < 0 or fall < 0:
        raise ValueError("a settling time is negative")
    return max(rise, fall)


def read_wrdata(path, single_scale=True):
    """Scale and value columns of an ngspice wrdata file.

    With single_scale (ngspice's wr_singlescale) the first column is the scale
    and each further column one vector; without it, every vector comes as a
    scale and value pair. The names of the value columns come from a first
    line of names (wr_vecnames), else names is None.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    lines = [(number, words) for number, words in enumerate(lines, start=1) if words]
    if not lines:
        raise ValueError(f"{path} holds no data")

    names = None
    try:
        float(lines[0][1][0])
    except ValueError:
        names = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path} holds no data")

    width = len(lines[0][1])
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise ValueError(f"{path} line {number} has {len(words)} columns, not {width}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    data = np.array(rows)

    if width < 2:
        raise ValueError(f"{path} has no value column")
    if single_scale:
        scale, values = data[:, 0], data[:, 1:]
    else:
        if width % 2:
            raise ValueError(f"{path} has {width} columns, not scale and value pairs")
        scales = data[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise ValueError(f"{path} holds vectors on different scales")
        scale, values = data[:, 0], data[:, 1::2]
    if names is not None:
        if len(names) != width:
            raise ValueError(f"{path} names {len(names)} columns but has {width}")
        names = names[1:] if single_scale else names[1::2]
    return scale, values, names
