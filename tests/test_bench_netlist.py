"""Pins of the bias core tied for a trim code."""
import pytest

from benches.netlist import trim_pins


def test_trim_pins_put_the_msb_first():
    assert trim_pins(16) == "vdda 0 0 0 0"
    assert trim_pins(1) == "0 0 0 0 vdda"
    assert trim_pins(0b10110) == "vdda 0 vdda vdda 0"


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_pins_refuse_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        trim_pins(code)
