import math

import pytest

from model.trim import (TrimRangeWarning, full_scale_ratio, master_width, pick_code,
                        predict_code)

# The trim range is +-6.2% about the centre, where the master is exactly W_M
# (code 16.46), so the two end codes sit at 1/1.062 and 1/0.938 of W_M.
CENTRE = 0.0661 / 0.004016


def die(gain, target=0.80):
    """Fake measure: full scale at each code for a die with the given gain error."""
    calls = []

    def measure(code):
        calls.append(code)
        return target * (1 + gain) / master_width(code)

    return measure, calls


# slice ratios

def test_end_codes_are_six_point_two_percent_about_the_centre():
    assert 1 / master_width(31) == pytest.approx(1.062, abs=5e-4)
    assert 1 / master_width(0) == pytest.approx(0.938, abs=5e-4)
    assert master_width(0) == pytest.approx(1.0661)
    assert master_width(31) == pytest.approx(0.941604)


def test_larger_code_gives_larger_full_scale():
    assert full_scale_ratio(16, 31) == pytest.approx((1.0661 - 0.004016 * 16) / 0.941604)
    assert full_scale_ratio(16, 31) > 1 > full_scale_ratio(16, 0)
    assert full_scale_ratio(0, 31) == pytest.approx(1.0661 / 0.941604)
    assert full_scale_ratio(31, 0) == pytest.approx(0.941604 / 1.0661)
    assert full_scale_ratio(7, 7) == 1.0


def test_default_code_sits_just_below_the_centre():
    assert 1 / master_width(16) - 1 == pytest.approx(-0.0018, abs=1e-4)
    assert 16 < CENTRE < 17


@pytest.mark.parametrize("code", [-1, 32, 3.0, 16.5, None, "16", True])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(ValueError):
        full_scale_ratio(16, code)
    with pytest.raises(ValueError):
        full_scale_ratio(code, 16)


# prediction

def test_prediction_for_a_die_three_percent_low():
    # Full scale at the centre is 0.776 V, so the master must shrink to 0.97
    # W_M: code (1.0661 - 0.97) / 0.004016 = 23.9, rounded to 24.
    fs_default = 0.776 / master_width(16)
    assert predict_code(fs_default) == 24


def test_prediction_for_a_die_three_percent_high():
    fs_default = 0.824 / master_width(16)
    # 1.03 W_M is code (1.0661 - 1.03) / 0.004016 = 8.99
    assert predict_code(fs_default) == 9


def test_prediction_of_an_ideal_die_is_the_default():
    assert predict_code(0.80 / master_width(16)) == 16


@pytest.mark.filterwarnings("error::model.trim.TrimRangeWarning")
def test_prediction_with_another_target():
    assert predict_code(0.80 / master_width(16), target=0.80 / master_width(31)) == 31


@pytest.mark.parametrize("fs_default, code", [(0.70, 31), (0.90, 0)])
def test_target_outside_the_range_clamps_and_warns(fs_default, code):
    with pytest.warns(TrimRangeWarning):
        assert predict_code(fs_default) == code


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), 0.0, -0.8, "x"])
def test_prediction_refuses_bad_full_scale(value):
    with pytest.raises(ValueError):
        predict_code(value)
    with pytest.raises(ValueError):
        predict_code(0.8, target=value)


# search on a fake die

def test_die_three_percent_low_picks_code_24():
    measure, calls = die(-0.03)
    code, measurements = pick_code(measure)
    assert code == 24
    assert calls[0] == 16
    assert set(measurements) == set(calls) == {16, 24, 23}
    assert measurements[24] == pytest.approx(0.776 / master_width(24))


def test_die_three_percent_high_picks_code_9():
    measure, _ = die(+0.03)
    code, _ = pick_code(measure)
    assert code == 9


@pytest.mark.filterwarnings("error::model.trim.TrimRangeWarning")
@pytest.mark.parametrize("gain", [-0.055, -0.045, -0.01, 0.0, 0.004, 0.02, 0.055])
def test_picked_code_is_the_nearest_over_the_range(gain):
    measure, calls = die(gain)
    code, measurements = pick_code(measure)
    assert len(calls) <= 3
    best = min(range(32), key=lambda k: abs(measure(k) - 0.80))
    assert code == best


def test_step_corrects_a_prediction_that_is_one_code_off():
    # A die whose slices are 15% weaker than drawn: the prediction from code 16
    # falls one code short, and the step toward the target recovers it.
    def measure(code):
        return 0.776 / (1.0661 - 0.004016 * (16 + 0.85 * (code - 16)))

    best = min(range(32), key=lambda k: abs(measure(k) - 0.80))
    assert predict_code(measure(16)) == best - 1
    code, measurements = pick_code(measure)
    assert code == best
    assert sorted(measurements) == [16, best - 1, best]


def test_die_beyond_the_range_clamps_and_warns():
    measure, _ = die(-0.09)
    with pytest.warns(TrimRangeWarning):
        code, _ = pick_code(measure)
    assert code == 31


def test_non_monotonic_measure_fails():
    def measure(code):
        return 0.776 * master_width(code)

    with pytest.raises(ValueError):
        pick_code(measure)


@pytest.mark.parametrize("bad", [float("nan"), None, -0.8, 0.0, "0.8"])
def test_measure_returning_garbage_fails(bad):
    def measure(code):
        return bad if code != 16 else 0.776 / master_width(16)

    with pytest.raises(ValueError):
        pick_code(measure)


def test_measure_that_fails_at_default_fails():
    with pytest.raises(ValueError):
        pick_code(lambda code: math.nan)
    with pytest.raises(ValueError):
        pick_code(None)
