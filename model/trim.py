"""Production trim of the full scale."""

import math
import warnings

# The master width is W_M (1.0661 - 0.004016 k) for trim code k, and full
# scale goes as 1/W_M, so a larger code gives a larger full scale.
MASTER_FIXED = 1.0661
MASTER_STEP = 0.004016
CODES = range(32)
DEFAULT_CODE = 16
TARGET = 0.80


class TrimRangeWarning(UserWarning):
    pass


def _code(name, code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"{name} must be an integer trim code from 0 to 31, not {code!r}")
    return code


def _volts(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (str, bytes)):
        raise ValueError(f"{name} is text, not a voltage")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(volts) or volts <= 0:
        raise ValueError(f"{name} must be a positive finite voltage, not {value!r}")
    return volts


def master_width(code):
    """Master width for a trim code, relative to W_M."""
    return MASTER_FIXED - MASTER_STEP * _code("code", code)


def full_scale_ratio(k_from, k_to):
    """Full scale at code k_to over full scale at code k_from."""
    return master_width(k_from) / master_width(k_to)


def predict_code(fs_at_default, target=TARGET):
    """Trim code whose predicted full scale is nearest the target."""
    fs_at_default = _volts("fs_at_default", fs_at_default)
    target = _volts("target", target)

    predicted = {k: fs_at_default * full_scale_ratio(DEFAULT_CODE, k) for k in CODES}
    code = min(CODES, key=lambda k: abs(predicted[k] - target))

    # Allow for rounding, so that a target at an end code is not reported.
    reach = (predicted[CODES[0]] * (1 - 1e-12), predicted[CODES[-1]] * (1 + 1e-12))
    if not reach[0] <= target <= reach[1]:
        warnings.warn(f"target {target:.4f} V is outside the trim range "
                      f"{predicted[CODES[0]]:.4f} to {predicted[CODES[-1]]:.4f} V, "
                      f"so code {code} is kept", TrimRangeWarning, stacklevel=2)
    return code


def pick_code(measure, target=TARGET):
    """Trim code for one die, from measure(k), its full scale in volts at code k.

    We measure the default code, predict from the slice ratios, measure the
    predicted code, and then measure one step toward the target, keeping that
    code if it is closer. Returns the code and the measurements by code.
    """
    if not callable(measure):
        raise ValueError("measure must be callable")
    target = _volts("target", target)
    measurements = {}

    def take(code):
        if code not in measurements:
            measurements[code] = _volts(f"full scale at code {code}", measure(code))
            ordered = [measurements[k] for k in sorted(measurements)]
            if any(high <= low for low, high in zip(ordered, ordered[1:])):
                raise ValueError(f"full scale does not rise with trim code: {measurements}")
        return measurements[code]

    code = predict_code(take(DEFAULT_CODE), target)
    error = take(code) - target

    # one step toward the target
    if error != 0:
        step = code + 1 if error < 0 else code - 1
        if step not in CODES:
            warnings.warn(f"full scale {measurements[code]:.4f} V at code {code} is the "
                          f"nearest to {target:.4f} V that the trim range reaches",
                          TrimRangeWarning, stacklevel=2)
        elif abs(take(step) - target) < abs(error):
            code = step

    return code, measurements
