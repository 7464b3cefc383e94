"""The static model of the converter, and the model_fs bench's reading of its block run."""
import json

import pytest

from benches import model_fs as bench
from model import dac, trim

PARAMS = dac.Params(unit_current_a=15.69e-6, reference_v=0.2, output_resistance_ohm=5e6, termination_ohm=100.0)


def test_full_scale_with_ideal_sources():
    ideal = dac.Params(unit_current_a=15.69e-6, reference_v=0.2, output_resistance_ohm=1e30, termination_ohm=100.0)
    assert dac.full_scale(ideal) == pytest.approx(2 * 255 * 15.69e-6 * 100, rel=1e-12)


def test_output_resistance_lowers_the_output_by_its_divider():
    n, rt, r = 255, 100.0, 5e6
    expected = n * rt * (15.69e-6 + 0.2 / r) / (1 + n * rt / r)
    assert dac.full_scale(PARAMS) == pytest.approx(2 * expected, rel=1e-12)
    # a unit held at its reference voltage sources exactly I0
    one = dac.output_voltage(1, dac.Params(15.69e-6, 15.69e-6 * 100, 5e6, 100.0))
    assert float(one) == pytest.approx(15.69e-6 * 100, rel=1e-12)


@pytest.mark.parametrize("code", [0, 7, 31])
def test_full_scale_moves_as_one_over_the_master_width(code):
    # with the unit output resistance of the block runs (tens of Gohm) the divider is negligible
    stiff = dac.Params(unit_current_a=15.69e-6, reference_v=0.2, output_resistance_ohm=5e10, termination_ohm=100.0)
    ratio = dac.full_scale(stiff, code) / dac.full_scale(stiff, trim.DEFAULT_CODE)
    assert ratio == pytest.approx(trim.master_width(trim.DEFAULT_CODE) / trim.master_width(code), rel=1e-5)
    assert (ratio > 1) == (code > trim.DEFAULT_CODE)


def test_parameters_read_back(tmp_path):
    path = tmp_path / "params.json"
    dac.write_params(PARAMS, path)
    assert dac.read_params(path) == PARAMS


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dac.read_params(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [
    lambda d: d.pop("termination_ohm"),
    lambda d: d.update(extra=1.0),
    lambda d: d.update(unit_current_a=-1e-6),
    lambda d: d.update(output_resistance_ohm="5e6"),
    lambda d: d.update(trim_code=40),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    data = json.loads(json.dumps(PARAMS.__dict__))
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises((ValueError, TypeError)):
        dac.read_params(path)


def test_unparsable_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("unit_current_a = 1e-5\n")
    with pytest.raises(ValueError):
        dac.read_params(path)


LOG = ("v(outp) = 1.999912500661e-01\ni(vlow) = 1.569889116915e-05\ni(vlow)-i(vhigh) = 3.639540722294e-12\n"
       "v(vdda) = 3.300000e+00\nv(ena) = 3.299990e+00\n")


def test_block_run_gives_the_parameters():
    params = bench.params_from_log(LOG)
    assert params.unit_current_a == pytest.approx(15.69889e-6, rel=1e-6)
    assert params.output_resistance_ohm == pytest.approx(0.2 / 3.639540722294e-12, rel=1e-9)
    assert params.termination_ohm == pytest.approx(0.19999125 / 2e-3, rel=1e-6)


@pytest.mark.parametrize("log", [LOG.replace("i(vlow) = 1.569889116915e-05\n", ""),
                                 LOG.replace("3.639540722294e-12", "-3.6e-12"),
                                 LOG + "v(outp) = 0.2\n",
                                 LOG.replace("v(ena) = 3.299990e+00", "v(ena) = 1.0e-03")])
def test_block_run_missing_or_wrong_fails(log):
    with pytest.raises(ValueError):
        bench.params_from_log(log)
