"""The static model of the converter: unit currents, their output resistance, the terminations.

Each on unit sources I(V) = I0 - (V - V0) / r_out into its output, where I0 is the unit
current measured with the output held at V0 and r_out the unit's output resistance, and
each output is one termination RT to VSSA. With n units on an output,

    V = RT * n * I(V)   =>   V = n RT (I0 + V0 / r_out) / (1 + n RT / r_out)

and full scale is Vdiff(255) - Vdiff(0) = 2 V(255), because the other output then carries
no current. The trim scales every unit current as 1/W_M(k) (model.trim), so full scale at
code k is full scale at the code the parameters were taken at times W_M(k0) / W_M(k).
"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from model.trim import DEFAULT_CODE, full_scale_ratio

UNITS = 255


@dataclass(frozen=True)
class Params:
    unit_current_a: float       # I0, one unit on, output held at reference_v
    reference_v: float          # V0
    output_resistance_ohm: float  # r_out of one on unit, through its switch
    termination_ohm: float      # RT, one output to VSSA
    trim_code: int = DEFAULT_CODE  # the trim code the unit current was taken at

    def __post_init__(self):
        for name in ("unit_current_a", "output_resistance_ohm", "termination_ohm"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        if isinstance(self.reference_v, bool) or not isinstance(self.reference_v, (int, float)) \
                or not math.isfinite(self.reference_v):
            raise ValueError(f"reference_v must be a number, not {self.reference_v!r}")
        if isinstance(self.trim_code, bool) or not isinstance(self.trim_code, int) or not 0 <= self.trim_code <= 31:
            raise ValueError(f"trim_code must be a code from 0 to 31, not {self.trim_code!r}")


def write_params(params, path):
    Path(path).write_text(json.dumps(asdict(params), indent=1) + "\n")


def read_params(path):
    """Parameters from a file that a block run wrote; a missing file, key or number fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model parameter file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a parameter file: {error}") from None
    names = set(Params.__dataclass_fields__)
    if not isinstance(data, dict) or set(data) != names:
        raise ValueError(f"{path} must hold exactly {sorted(names)}")
    return Params(**data)


def output_voltage(on_units, params, scale=1.0):
    """Voltage of one output with on_units units (any real weight) steered into it."""
    n = np.asarray(on_units, dtype=float)
    i0 = params.unit_current_a * scale
    r = params.output_resistance_ohm
    rt = params.termination_ohm
    return n * rt * (i0 + params.reference_v / r) / (1 + n * rt / r)


def full_scale(params, code=DEFAULT_CODE):
    """Vdiff(255) - Vdiff(0) at trim code `code`."""
    scale = full_scale_ratio(params.trim_code, code)
    return 2 * float(output_voltage(UNITS, params, scale))
