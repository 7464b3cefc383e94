import math

import numpy as np
import pytest

from model.measure import (crossings, line_error_lsb, phase_margin, read_wrdata,
                           settling_time, worst_settling)


# crossings

def test_ramp_crosses_on_rise_only():
    t = np.linspace(0, 10e-9, 11)
    v = 0.12 * t / 1e-9
    assert crossings(t, v, 0.6, "rise") == pytest.approx([5e-9], abs=1e-15)
    assert crossings(t, v, 0.6, "fall").size == 0


def test_falling_ramp_crosses_on_fall_only():
    t = np.linspace(0, 10e-9, 11)
    v = 1.2 - 0.12 * t / 1e-9
    assert crossings(t, v, 0.3, "fall") == pytest.approx([7.5e-9], abs=1e-15)
    assert crossings(t, v, 0.3, "rise").size == 0


def test_crossing_is_interpolated_between_samples():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 0.4, 1.2]
    assert crossings(t, v, 0.6, "rise") == pytest.approx([1.25])


def test_square_wave_edges():
    t = np.arange(0, 40) * 0.25e-9
    v = np.where((t % 4e-9) < 2e-9, 0.0, 1.2)
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    assert rise == pytest.approx([1.875e-9, 5.875e-9], abs=1e-15)
    assert fall == pytest.approx([3.875e-9, 7.875e-9], abs=1e-15)


@pytest.mark.parametrize("t, v", [
    (None, [0, 1]),
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 1], [0, 1, 2]),
])
def test_crossings_refuses_bad_records(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, "rise")


def test_crossings_refuses_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


# settling

def test_exponential_settles_at_tau_log_step_over_band():
    tau, step, band = 0.4e-9, 0.8, 0.8 / 255 / 2
    t = np.linspace(0, 10e-9, 20001)
    t_start = 1e-9
    v = np.where(t < t_start, 0.0, step * (1 - np.exp(-(t - t_start) / tau)))
    expected = tau * math.log(step / band)
    assert settling_time(t, v, t_start, step, band) == pytest.approx(expected, rel=1e-3)


def test_falling_exponential_settles_the_same():
    tau, step, band = 0.4e-9, 0.8, 0.8 / 255 / 2
    t = np.linspace(0, 10e-9, 20001)
    v = step * np.exp(-t / tau)
    expected = tau * math.log(step / band)
    assert settling_time(t, v, 0.0, 0.0, band) == pytest.approx(expected, rel=1e-3)


def test_ringing_counts_the_last_exit():
    t = np.arange(0, 11) * 1e-9
    v = np.array([0, 1.5, 0.9, 1.05, 1.02, 0.97, 1.0, 1.0, 1.0, 1.0, 1.0])
    # last exit at 5 ns: 0.97 is outside 1 +- 0.02, and 0.98 is met 1/3 of the way on
    assert settling_time(t, v, 0.0, 1.0, 0.02) == pytest.approx(5e-9 + 1e-9 / 3)


def test_settled_record_gives_zero():
    t = np.arange(0, 5) * 1e-9
    assert settling_time(t, np.ones(5), 1e-9, 1.0, 0.01) == 0.0


def test_record_ending_outside_the_band_fails():
    t = np.linspace(0, 1e-9, 101)
    v = 1 - np.exp(-t / 1e-9)
    with pytest.raises(ValueError):
        settling_time(t, v, 0.0, 1.0, 0.01)


@pytest.mark.parametrize("t_start, band", [(5e-9, 0.01), (0.0, 0.0), (0.0, -0.1),
                                           (float("nan"), 0.01), (None, 0.01)])
def test_settling_refuses_bad_arguments(t_start, band):
    t = np.arange(0, 5) * 1e-9
    with pytest.raises(ValueError):
        settling_time(t, np.ones(5), t_start, 1.0, band)


def test_settling_refuses_garbled_record():
    with pytest.raises(ValueError):
        settling_time([0, 1, 2], [0, "x", 1], 0.0, 1.0, 0.1)


# worst of two

@pytest.mark.parametrize("rise, fall", [(2.5e-9, 4.0e-9), (4.0e-9, 2.5e-9)])
def test_worst_settling_picks_the_longer_in_either_order(rise, fall):
    assert worst_settling(rise, fall) == 4.0e-9


@pytest.mark.parametrize("rise, fall", [(None, 1.0), (1.0, float("nan")), (-1.0, 1.0), ("x", 1.0)])
def test_worst_settling_refuses_bad_times(rise, fall):
    with pytest.raises(ValueError):
        worst_settling(rise, fall)


# line error

def test_line_error_of_a_mid_code_bump():
    # A bump of d at the middle code leaves the slope alone and lifts the line
    # by d/5, so the largest residual is 0.8 d. With 2 units a code and d = 1
    # unit that is 0.4 LSB.
    codes = np.arange(5)
    values = 2.0 * codes + 0.3
    values[2] += 1.0
    assert line_error_lsb(codes, values) == pytest.approx(0.4)


def test_line_error_does_not_need_ordered_codes():
    codes = [0, 16, 32, 255, 0]
    values = [0.0, 0.05, 0.1, 0.8, 0.0]
    exact = [0.8 / 255 * code for code in codes]
    assert line_error_lsb(codes, exact) == pytest.approx(0.0, abs=1e-9)
    assert line_error_lsb(codes, values) > 0.01


@pytest.mark.parametrize("codes, values", [
    (None, [1, 2, 3]),
    ([], []),
    ([0, 1], [0.0, 1.0]),
    ([0, 1, 2], [0.0, 1.0]),
    ([0, 1, 2], [0.0, float("inf"), 2.0]),
    ([0, 1, 2], [0.5, 0.5, 0.5]),
    ([3, 3, 3], [0.0, 1.0, 2.0]),
    ([0, 1, 2], [2.0, 1.0, 0.0]),
])
def test_line_error_refuses_bad_input(codes, values):
    with pytest.raises(ValueError):
        line_error_lsb(codes, values)


# phase margin

def loop(freq, dc_gain, *poles):
    s = 1j * np.asarray(freq)
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / pole)
    return gain


FREQ = np.logspace(0, 9, 1801)


def test_single_pole_margin():
    # |T| = 1 at f1 sqrt(A0^2 - 1), where the phase is -atan(sqrt(A0^2 - 1))
    dc_gain = 1000.0
    expected = 180 - math.degrees(math.atan(math.sqrt(dc_gain**2 - 1)))
    assert phase_margin(FREQ, loop(FREQ, dc_gain, 1e3)) == pytest.approx(expected, abs=0.01)


def test_two_pole_margin():
    # With A0 = sqrt(2 (1 + (f2/f1)^2)), |T| = 1 exactly at f2, where the
    # phase is -atan(f2/f1) - 45 degrees: 45.06 degrees of margin.
    f1, f2 = 1e3, 1e6
    dc_gain = math.sqrt(2 * (1 + (f2 / f1) ** 2))
    expected = 135 - math.degrees(math.atan(f2 / f1))
    assert expected == pytest.approx(45.057, abs=1e-3)
    assert phase_margin(FREQ, loop(FREQ, dc_gain, f1, f2)) == pytest.approx(expected, abs=0.1)


def test_three_pole_margin_goes_negative_past_minus_180():
    # three equal poles: |T| = 1 where 1 + x^2 = A0^(2/3), so with A0 = 1000
    # x = sqrt(99) and the margin is 180 - 3 atan(sqrt(99))
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(99)))
    assert expected < 0
    margin = phase_margin(FREQ, loop(FREQ, 1000.0, 1e4, 1e4, 1e4))
    assert margin == pytest.approx(expected, abs=0.1)


def test_negated_return_ratio_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQ, -loop(FREQ, 1000.0, 1e3, 1e6))


def test_return_ratio_that_never_reaches_one_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQ, loop(FREQ, 0.5, 1e3))
    with pytest.raises(ValueError):
        phase_margin(FREQ[:100], loop(FREQ[:100], 1000.0, 1e6))


@pytest.mark.parametrize("freq, gain", [
    (None, [1, 2]),
    ([], []),
    ([1, 10, 100], [10, 1]),
    ([1, 10, 10], [10, 1, 0.1]),
    ([0, 10, 100], [10, 1, 0.1]),
    ([1, 10, 100], [10, complex("nan"), 0.1]),
])
def test_phase_margin_refuses_bad_input(freq, gain):
    with pytest.raises(ValueError):
        phase_margin(freq, gain)


# wrdata files

def test_reads_single_scale_file_with_names(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" time v(a) v(b)\n 0.0 0.0 1.0\n 1e-9 0.5 0.9\n")
    scale, values, names = read_wrdata(path)
    assert scale.tolist() == [0.0, 1e-9]
    assert values[:, 1].tolist() == [1.0, 0.9]
    assert names == ["v(a)", "v(b)"]


def test_reads_paired_file(tmp_path):
    path = tmp_path / "paired.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    scale, values, names = read_wrdata(path, single_scale=False)
    assert scale.tolist() == [0, 1]
    assert values.tolist() == [[1, 2], [3, 4]]
    assert names is None


@pytest.mark.parametrize("text, single_scale", [
    ("", True),
    (" time v(a)\n", True),
    ("0 1\n1 2 3\n", True),
    ("0 1\n1 x\n", True),
    ("0 1\n1 nan\n", True),
    ("0\n1\n", True),
    ("0 1 0\n1 2 1\n", False),
    ("0 1 0 2\n1 3 2 4\n", False),
    ("time a b\n0 1 2\n", False),
])
def test_refuses_garbled_wrdata(tmp_path, text, single_scale):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, single_scale)


def test_refuses_missing_wrdata(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")
