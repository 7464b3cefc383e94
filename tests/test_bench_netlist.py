"""Pins of the bias core tied for a trim code, and the control pins of a block bench."""
import pytest

from benches import netlist
from benches.netlist import trim_pins


def test_trim_pins_put_the_msb_first():
    assert trim_pins(16) == "vdda 0 0 0 0"
    assert trim_pins(1) == "0 0 0 0 vdda"
    assert trim_pins(0b10110) == "vdda 0 vdda vdda 0"


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_pins_refuse_a_code_outside_the_range(code):
    with pytest.raises(ValueError):
        trim_pins(code)


def test_control_pins_take_a_trim_code_bit_by_bit():
    lines = netlist.control_pins(0b10010)
    assert "VEN en_src 0 {vddd}" in lines
    assert "VTRIM4 trim4_src 0 {vddd}" in lines and "VTRIM1 trim1_src 0 {vddd}" in lines
    assert "VTRIM0 trim0_src 0 0" in lines and "VTRIM3 trim3_src 0 0" in lines
    assert "XLSTRIM2 vddd vdda 0 trim2_buf trim2_a trim2_ab level_shifter" in lines
    assert "XIBEN vddd 0 en_pin en_buf input_buffer" in lines
    with pytest.raises(ValueError):
        netlist.control_pins(32)


@pytest.mark.parametrize("ena, good", [(3.29, True), (0.2, False), (2.9, False)])
def test_check_enabled(ena, good):
    log = f"v(vdda) = 3.300000e+00\nv(ena) = {ena:e}\n"
    if good:
        netlist.check_enabled(log)
    else:
        with pytest.raises(ValueError):
            netlist.check_enabled(log)


def test_check_enabled_needs_both_values():
    with pytest.raises(ValueError):
        netlist.check_enabled("v(vdda) = 3.3\n")
