import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import post
from benches.write_decks import CLOCK_START_NS, sine_codes, walk_codes
from model.measure import line_error_lsb

NS = 1e-9
US = 1e-6
VDD = 3.3
VDDD = 1.2
CLOCK_DELAY = 0.08 * NS
LOW, HIGH = -0.4, 0.4
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def clock_from_zero(monkeypatch):
    """The synthetic records clock from t = 0; the decks wait for the bias first."""
    monkeypatch.setattr(post, "CLOCK_START", 0.0)


def fall_time(k):
    """50% point of the k-th falling CLK edge of the synthetic clock."""
    return (10 * (k + 1) + 0.05) * NS + CLOCK_DELAY


def time_grid(stop, breaks, seed=1, smallest=0.01 * NS, largest=0.09 * NS):
    """Uneven time steps that hold every breakpoint, on a 0.1 ps raster so that no two coincide."""
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * stop / smallest))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    grid = np.concatenate((grid[grid < stop], breaks, [stop]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    return np.unique(np.round(grid * 1e13)) / 1e13


def clock_points(periods, high, delay=0.0, start=5.0):
    """Breakpoints of a clock rising at start + k periods and falling 5 ns later, 100 ps edges."""
    times, values = [0.0], [0.0]
    for k in range(periods):
        rise = (start + 10 * k) * NS + delay
        times += [rise, rise + 0.1 * NS, rise + 5 * NS, rise + 5.1 * NS]
        values += [0.0, high, high, 0.0]
    return np.array(times), np.array(values)


def staircase(t, levels, delay, tau):
    """First-order response to levels[k] launched at fall k plus delay."""
    v = np.full_like(t, levels[0], dtype=float)
    for k in range(1, len(levels)):
        start = fall_time(k) + delay
        after = t > start
        v[after] += (levels[k] - levels[k - 1]) * -np.expm1(-(t[after] - start) / tau)
    return v


def bowed_levels(codes, error_lsb):
    """Vdiff per sample on a 0.8 V full-scale line plus a bow orthogonal to it, largest error_lsb."""
    codes = np.asarray(codes, dtype=float)
    fraction = codes / 255
    bow = fraction * (1 - fraction) + 0.3 * np.sin(np.arange(codes.size))
    basis = np.column_stack((np.ones_like(codes), codes))
    bow -= basis @ np.linalg.lstsq(basis, bow, rcond=None)[0]
    lsb = (HIGH - LOW) / 255
    return LOW + lsb * codes + bow / np.max(np.abs(bow)) * error_lsb * lsb


def write_wrdata(path, t, columns):
    header = " ".join(f"{name:<16}" for name in ["time", *columns])
    np.savetxt(path, np.column_stack([t, *columns.values()]), fmt="% .8e", header=header, comments="")


def figures_from(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# clocked records

def clocked_record(codes, error_lsb, stop_ns, tau=0.8 * NS, extra_breaks=()):
    deck = post.deck_codes(codes)
    clock_times, clock_values = clock_points(len(deck), VDDD, CLOCK_DELAY)
    t = time_grid(stop_ns * NS, np.concatenate((clock_times, extra_breaks)))
    levels = np.concatenate((np.full(post.WARMUP, LOW + 0.8 / 255 * codes[0]),
                             bowed_levels(codes, error_lsb),
                             np.full(post.TAIL, LOW + 0.8 / 255 * codes[-1])))
    vdiff = staircase(t, levels, 0.3 * NS, tau)
    return t, {"v(clk)": np.interp(t, clock_times, clock_values),
               "v(outp)": 0.2 + vdiff / 2, "v(outn)": 0.2 - vdiff / 2}


def supply_points(base, pulse, outside, stop):
    """A current of base plus a 2 ns triangle of pulse each sampled period, and outside beyond them."""
    first, last = fall_time(post.WARMUP), fall_time(post.WARMUP + 32)
    times = [0.0, first - 1 * NS, first - 0.5 * NS]
    values = [base + outside, base + outside, base]
    for k in range(post.WARMUP, post.WARMUP + 32):
        times += [fall_time(k) + 1 * NS, fall_time(k) + 2 * NS, fall_time(k) + 3 * NS]
        values += [base, base + pulse, base]
    times += [last + 0.5 * NS, last + 1 * NS, stop]
    values += [base, base + outside, base + outside]
    return np.array(times), np.array(values)


def sine_record(error_lsb=0.3):
    stop = 371 * NS
    vdda_times, vdda_current = supply_points(5e-3, 10e-3, 50e-3, stop)
    vddd_times, vddd_current = supply_points(1e-3, 10e-3, 50e-3, stop)
    t, columns = clocked_record(sine_codes(), error_lsb, 371, extra_breaks=vdda_times)
    columns["i(vvdda)"] = -np.interp(t, vdda_times, vdda_current)
    columns["i(vvddd)"] = -np.interp(t, vddd_times, vddd_current)
    return t, columns


SINE_POWER_MW = VDD * 6.0 + VDDD * 2.0


def run_sine(t, columns):
    return post.sine_figures(t, columns["v(clk)"], columns["v(outp)"], columns["v(outn)"],
                             columns["i(vvdda)"], columns["i(vvddd)"], VDD, VDDD)


@pytest.mark.parametrize("error_lsb", [0.1, 0.3, 0.7])
def test_sine_reads_the_bow_full_scale_and_power(error_lsb):
    figures = run_sine(*sine_record(error_lsb))
    assert figures["error_lsb"] == pytest.approx(error_lsb, abs=0.01)
    assert figures["full_scale_v"] == pytest.approx(0.8, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(SINE_POWER_MW, rel=1e-6)


def test_sine_with_swapped_outputs_fails():
    t, columns = sine_record()
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    with pytest.raises(ValueError, match="negative"):
        run_sine(t, columns)


def test_sine_with_current_signs_swapped_fails():
    t, columns = sine_record()
    columns["i(vvdda)"] = -columns["i(vvdda)"]
    columns["i(vvddd)"] = -columns["i(vvddd)"]
    with pytest.raises(ValueError, match="sign"):
        run_sine(t, columns)


def test_sine_sampled_too_early_would_read_unsettled_codes():
    # The same record sampled 5 ns early (on the rising edges) reads a large error,
    # so the known answer above does pin the sampling edge.
    t, columns = sine_record(0.1)
    vdiff = columns["v(outp)"] - columns["v(outn)"]
    early = np.array([fall_time(k) for k in range(4, 36)]) - 5.5 * NS
    assert line_error_lsb(sine_codes(), np.interp(early, t, vdiff)) > 0.3


def test_sine_short_record_fails():
    t, columns = sine_record()
    keep = t < 200 * NS
    with pytest.raises(ValueError, match="falling edges"):
        run_sine(t[keep], {name: values[keep] for name, values in columns.items()})


def test_sine_with_a_lost_clock_pulse_fails():
    t, columns = sine_record()
    # clock held high through one low phase
    lost = (t > fall_time(10) - 0.2 * NS) & (t < fall_time(10) + 5.2 * NS)
    columns["v(clk)"][lost] = VDDD
    with pytest.raises(ValueError, match="falling clock edge"):
        run_sine(t, columns)


# codes walk

def common_levels(codes):
    codes = np.array(codes)
    msb = np.where(codes >= 16, 1.9 - 0.01 * (codes >> 4), 2.8)
    lsb = np.where((codes & 15) >= 1, 1.7 + 0.01 * (codes & 15), 2.6)
    return msb, lsb


def codes_record(error_lsb=0.2):
    codes = walk_codes()
    t, columns = clocked_record(codes, error_lsb, 381)
    msb, lsb = (np.array(post.deck_codes(list(levels))) for levels in common_levels(codes))
    columns[post.BENCHES["codes"][1]["msb_common"]] = staircase(t, msb, 1.0 * NS, 0.3 * NS)
    columns[post.BENCHES["codes"][1]["lsb_common"]] = staircase(t, lsb, 1.0 * NS, 0.3 * NS)
    return t, columns


def run_codes(t, columns):
    return post.codes_figures(t, columns["v(clk)"], columns["v(outp)"], columns["v(outn)"],
                              columns[post.BENCHES["codes"][1]["msb_common"]],
                              columns[post.BENCHES["codes"][1]["lsb_common"]], VDDD)


@pytest.mark.parametrize("error_lsb", [0.2, 0.45])
def test_codes_reads_the_bow_and_the_common_nodes_where_the_cells_are_on(error_lsb):
    figures = run_codes(*codes_record(error_lsb))
    assert figures["error_lsb"] == pytest.approx(error_lsb, abs=0.01)
    assert figures["full_scale_v"] == pytest.approx(0.8, rel=1e-3)
    # highest on-level: MSB cell 0 at codes 16 to 31, LSB cell 0 at a low nibble of 15
    assert figures["common_node_v"] == pytest.approx(1.89, abs=1e-4)
    assert figures["lsb_common_node_v"] == pytest.approx(1.85, abs=1e-4)


def test_codes_with_swapped_outputs_fails():
    t, columns = codes_record()
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    with pytest.raises(ValueError, match="negative"):
        run_codes(t, columns)


def test_codes_with_one_code_caught_a_cycle_late_reads_large_error():
    t, columns = codes_record(0.1)
    late = (t > fall_time(20)) & (t < fall_time(21) + 1 * NS)
    vdiff = columns["v(outp)"] - columns["v(outn)"]
    vdiff[late] = np.interp(fall_time(20) - 0.5 * NS, t, vdiff)
    columns["v(outp)"], columns["v(outn)"] = 0.2 + vdiff / 2, 0.2 - vdiff / 2
    assert run_codes(t, columns)["error_lsb"] > 5


# step

STEP_CLOCK_PATH = 1.1 * NS
STEP_DRIVER = 0.6 * NS
STEP_SWITCH_DELAY = 0.2 * NS
# the step deck holds code 0 for the warm-up and one period, then 255 for two, then 0
RISE_AT = post.WARMUP + 1
FALL_AT, END_AT = RISE_AT + 2, RISE_AT + 4


VOFF = 1.3
VOFF_TAU = 0.8 * NS
COMMON = 1.07


def step_record(tau_rise, tau_fall, sag_rise=0.30, sag_fall=0.20, glitch_rise=0.002, glitch_fall=0.001,
                early=0.0, late_glitch=0.0, dip_rise=0.0, dip_fall=0.0):
    deck = post.deck_codes([0] + post.step_codes())
    clock_times, clock_values = clock_points(len(deck), VDDD, CLOCK_DELAY)
    cka_times, cka_values = clock_points(len(deck), VDD, CLOCK_DELAY + STEP_CLOCK_PATH)
    rise_gate = fall_time(RISE_AT) + STEP_CLOCK_PATH + STEP_DRIVER
    fall_gate = fall_time(FALL_AT) + STEP_CLOCK_PATH + STEP_DRIVER
    gate_times = np.array([0, rise_gate - 0.1 * NS, rise_gate + 0.1 * NS,
                           fall_gate - 0.1 * NS, fall_gate + 0.1 * NS, 101 * NS])
    swp_values = np.array([VDD, VDD, 1.0, 1.0, VDD, VDD])
    t = time_grid(101 * NS, np.concatenate((clock_times, cka_times, gate_times, [rise_gate, fall_gate])),
                  smallest=0.01 * NS, largest=0.03 * NS)

    vdiff = np.full_like(t, LOW)
    for start, tau, change in ((rise_gate + STEP_SWITCH_DELAY - early, tau_rise, HIGH - LOW),
                               (fall_gate + STEP_SWITCH_DELAY - early, tau_fall, LOW - HIGH)):
        after = t > start
        vdiff[after] += change * -np.expm1(-(t[after] - start) / tau)

    # a glitch on the next falling edge, with the code held
    glitch_start = fall_time(RISE_AT + 1) + STEP_CLOCK_PATH + STEP_DRIVER
    after = t > glitch_start
    vdiff[after] += late_glitch * np.exp(-(t[after] - glitch_start) / (0.3 * NS))

    # VOFF sags at each gate crossing and recovers; the common node glitches at the rising
    # CKA edge half a period after each capture
    voff = np.full_like(t, VOFF)
    common = np.full_like(t, COMMON)
    for gate, sag, glitch in ((rise_gate, sag_rise, glitch_rise), (fall_gate, sag_fall, glitch_fall)):
        after = t >= gate
        voff[after] -= sag * np.exp(-(t[after] - gate) / VOFF_TAU)
        rising_cka = gate - STEP_DRIVER + 5 * NS
        common += glitch * np.exp(-((t - rising_cka) / (0.2 * NS)) ** 2)
    # the rising output dips below VSSA as its gates fall, before its switches conduct
    outp = 0.2 + vdiff / 2 - dip_rise * np.exp(-((t - rise_gate) / (0.1 * NS)) ** 2)
    outn = 0.2 - vdiff / 2 - dip_fall * np.exp(-((t - fall_gate) / (0.1 * NS)) ** 2)
    columns = {"v(clk)": np.interp(t, clock_times, clock_values), "v(outp)": outp,
               "v(outn)": outn, "v(xdut.xanalog.cka)": np.interp(t, cka_times, cka_values),
               "v(xdut.xanalog.swpm14)": np.interp(t, gate_times, swp_values),
               "v(xdut.xanalog.swnm14)": np.interp(t, gate_times, VDD + 1.0 - swp_values),
               post.BENCHES["step"][1]["common"]: common, "v(xdut.xanalog.voff)": voff}
    return t, columns


def run_step(t, columns):
    return post.step_figures(t, columns["v(clk)"], columns["v(outp)"], columns["v(outn)"],
                             columns["v(xdut.xanalog.cka)"], columns["v(xdut.xanalog.swpm14)"],
                             columns["v(xdut.xanalog.swnm14)"], columns[post.BENCHES["step"][1]["common"]],
                             columns["v(xdut.xanalog.voff)"], VDD, VDDD)


def expected_parts(tau):
    start = tau * math.log(1 / 0.9)
    return {"clock_path_ns": 1.1, "driver_ns": 0.6, "switch_ns": 0.2 + start / NS,
            "output_ns": tau * math.log(510) / NS - start / NS,
            "settle_ns": 1.9 + tau * math.log(510) / NS}


@pytest.mark.parametrize("tau_rise, tau_fall", [(0.4 * NS, 0.6 * NS), (0.6 * NS, 0.3 * NS)])
def test_step_settling_and_its_parts_in_both_orders(tau_rise, tau_fall):
    figures = run_step(*step_record(tau_rise, tau_fall))
    rise, fall = expected_parts(tau_rise), expected_parts(tau_fall)
    worst = rise if tau_rise > tau_fall else fall

    assert figures["full_scale_v"] == pytest.approx(0.8, rel=1e-6)
    assert figures["settle_rise_ns"] == pytest.approx(rise["settle_ns"], abs=0.01)
    assert figures["settle_fall_ns"] == pytest.approx(fall["settle_ns"], abs=0.01)
    assert figures["settle_ns"] == pytest.approx(worst["settle_ns"], abs=0.01)
    for part in ("clock_path_ns", "driver_ns", "switch_ns", "output_ns"):
        assert figures[part.replace("_ns", "_rise_ns")] == pytest.approx(rise[part], abs=0.01)
        assert figures[part.replace("_ns", "_fall_ns")] == pytest.approx(fall[part], abs=0.01)
        assert figures[part] == pytest.approx(worst[part], abs=0.01)

    # the four parts make up the settling time
    total = sum(figures[part] for part in ("clock_path_ns", "driver_ns", "switch_ns", "output_ns"))
    assert total == pytest.approx(figures["settle_ns"], abs=1e-9)


@pytest.mark.parametrize("rise, fall", [(0.30, 0.20), (0.15, 0.35)])
def test_step_voff_sag_and_slope_in_both_orders(rise, fall):
    figures = run_step(*step_record(0.4 * NS, 0.5 * NS, sag_rise=rise, sag_fall=fall))
    assert figures["voff_v"] == pytest.approx(VOFF)
    assert figures["voff_sag_mv"] == pytest.approx(max(rise, fall) * 1e3, rel=1e-3)

    # exponential recovery from the gate crossing, read 4 ns after the launching edge
    since = 4 * NS - STEP_CLOCK_PATH - STEP_DRIVER
    slope = max(rise, fall) / VOFF_TAU * math.exp(-since / VOFF_TAU)
    assert figures["voff_slope_mv_ns"] == pytest.approx(slope * 1e3 * NS, rel=0.01)
    # 0.4 pF of off gates into 100 ohm, against an LSB of 0.8 V / 255
    assert figures["voff_recovery_lsb"] == pytest.approx(slope * 0.4e-12 * 100 / (0.8 / 255), rel=0.01)


def test_voff_recovery_in_lsb():
    # 10 mV/ns through 0.4 pF is 4 uA, 0.4 mV on 100 ohm, and an LSB of 0.51 V is 2 mV
    assert post.voff_recovery_lsb(10.0, 0.51) == pytest.approx(0.2, rel=1e-9)
    assert post.voff_recovery_lsb(-10.0, 0.51) == pytest.approx(0.2, rel=1e-9)
    assert post.voff_recovery_lsb(5.0, 1.02) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("slope, scale", [(10.0, 0.0), (10.0, -0.8), (math.nan, 0.8), (10.0, math.inf)])
def test_voff_recovery_without_a_full_scale_or_slope_fails(slope, scale):
    with pytest.raises(ValueError, match="no recovery figure"):
        post.voff_recovery_lsb(slope, scale)


@pytest.mark.parametrize("rise, fall", [(0.004, 0.001), (0.001, 0.003)])
def test_step_common_node_move_in_both_orders(rise, fall):
    figures = run_step(*step_record(0.4 * NS, 0.5 * NS, glitch_rise=rise, glitch_fall=fall))
    assert figures["common_move_mv"] == pytest.approx(max(rise, fall) * 1e3, rel=1e-2)
    assert figures["common_node_v"] == pytest.approx(COMMON, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(0.020, 0.012), (0.008, 0.015)])
def test_step_lowest_output_of_a_write_in_both_orders(rise, fall):
    figures = run_step(*step_record(0.4 * NS, 0.5 * NS, dip_rise=rise, dip_fall=fall))
    assert figures["lowest_output_rise_v"] == pytest.approx(-rise, abs=2e-4)
    assert figures["lowest_output_fall_v"] == pytest.approx(-fall, abs=2e-4)
    assert figures["lowest_output_v"] == pytest.approx(-max(rise, fall), abs=2e-4)


def test_step_glitch_one_period_later_sets_the_settling_time():
    # The step itself settles in about 4.4 ns, and the only later band exit is a 5 mV glitch
    # at the next falling edge with the code held.
    figures = run_step(*step_record(0.4 * NS, 0.3 * NS, late_glitch=0.005))
    band = 0.5 * 0.8 / 255
    expected = 10 + STEP_CLOCK_PATH / NS + STEP_DRIVER / NS + 0.3 * math.log(0.005 / band)
    assert figures["settle_rise_ns"] == pytest.approx(expected, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.01)


def test_step_with_swapped_outputs_fails():
    t, columns = step_record(0.4 * NS, 0.5 * NS)
    columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    with pytest.raises(ValueError, match="swapped"):
        run_step(t, columns)


def test_step_that_moves_before_its_clock_edge_fails():
    t, columns = step_record(0.4 * NS, 0.5 * NS, early=5 * NS)
    with pytest.raises(ValueError, match="launching edge"):
        run_step(t, columns)


def test_step_still_moving_at_the_next_edge_fails():
    t, columns = step_record(6 * NS, 0.5 * NS)
    with pytest.raises(ValueError, match="outside the band"):
        run_step(t, columns)


def test_step_without_a_gate_crossing_fails():
    t, columns = step_record(0.4 * NS, 0.5 * NS)
    columns["v(xdut.xanalog.swnm14)"] = columns["v(xdut.xanalog.swpm14)"] + 0.5
    with pytest.raises(ValueError, match="switch gate crossing"):
        run_step(t, columns)


def test_step_parts_take_the_falling_cka_edge():
    # With CKA inverted, its first falling edge after the launch comes after the gates have crossed.
    t, columns = step_record(0.4 * NS, 0.5 * NS)
    columns["v(xdut.xanalog.cka)"] = VDD - columns["v(xdut.xanalog.cka)"]
    with pytest.raises(ValueError, match="switch gate crossing"):
        run_step(t, columns)


# startup

STARTUP_FINAL = 0.41
EN_FALL = 27.55 * NS
EN_RISE = 177.55 * NS
OFF_CURRENT = 30e-6
EDGE_CHARGE = 2e-15


def startup_grid(stop, breaks):
    return time_grid(stop, breaks, smallest=1 * NS, largest=3 * NS)


def settling(t, start, final, tau):
    return np.where(t > start, final * -np.expm1(-(t - start) / tau), 0.0)


def bump(t, at, height):
    """A 50 ns bump, as an overshooting array would give, or a dip below VSSA for a negative height."""
    return height * np.exp(-((t - at) / (25 * NS)) ** 2)


def enable_record(tau=0.1 * US, final=STARTUP_FINAL, start=EN_RISE + 0.05 * US, peak=0.0, dip=0.0,
                  off_current=OFF_CURRENT, stop=EN_RISE + 1.0 * US):
    """Case a: code 255 running, EN falling at 27.55 ns and rising at 177.55 ns with a 100 MHz clock
    running from 10 ns, the output collapsing after the fall and settling again from start.

    VDDA draws 4 mA while the bias runs and for 30 ns after EN falls, then off_current plus
    EDGE_CHARGE at every clock edge until EN rises.
    """
    clock_times, clock_values = clock_points(int(stop / (10 * NS)) + 1, VDDD, start=10.0)
    edges = clock_times[1::2]
    spike_times = np.sort(np.concatenate((edges, edges + 0.25 * NS, edges + 0.5 * NS)))
    en_times = np.array([0, EN_FALL - 0.05 * NS, EN_FALL + 0.05 * NS, EN_RISE - 0.05 * NS, EN_RISE + 0.05 * NS, stop])
    t = startup_grid(stop, np.concatenate((clock_times, spike_times, en_times,
                                           [10 * NS, start, start + 0.1 * US, start + 0.2 * US])))

    collapse = final * np.exp(-np.clip(t - EN_FALL, 0, None) / (20 * NS))
    running = np.where(t < min(start, EN_FALL), final, np.where(t < start, collapse, 0.0))
    outp = running + settling(t, start, final, tau)
    outn = bump(t, start + 0.1 * US, peak) + bump(t, start + 0.2 * US, dip)

    drawn = np.full_like(t, off_current)
    for edge in edges:
        drawn += EDGE_CHARGE / (0.25 * NS) * np.clip(1 - np.abs(t - edge - 0.25 * NS) / (0.25 * NS), 0, None)
    drawn[(t < EN_FALL + 30 * NS) | (t > EN_RISE)] = 4e-3
    return t, {"v(clk_a)": np.interp(t, clock_times, clock_values),
               "v(en_a)": np.interp(t, en_times, [VDDD, VDDD, 0, 0, VDDD, VDDD]),
               "v(outp_a)": outp, "v(outn_a)": outn, "i(vvdda)": -drawn}


def ramp_record(case, tau=0.1 * US, final=0.405, start=1.2 * US, peak=0.0, dip=0.0, stop=2.0 * US):
    """Case b or c: the supply ramps from 0 in 1 us, code 255 settling from start."""
    level = VDD if case == "b" else VDDD
    ramp_times = np.array([0, 1 * US, stop])
    t = startup_grid(stop, np.concatenate((ramp_times, [start, start + 0.1 * US, start + 0.2 * US])))
    supply = "v(vdda)" if case == "b" else "v(vddd)"
    return t, {supply: np.interp(t, ramp_times, [0, level, level]), f"v(outp_{case})": settling(t, start, final, tau),
               f"v(outn_{case})": bump(t, start + 0.1 * US, peak) + bump(t, start + 0.2 * US, dip)}


VDDD_FALL = 60 * NS
REMOVAL_EVENT = VDDD_FALL + 0.1 * US


def removal_record(off_at=0.5 * US, tau=0.1 * US, rest=20e-6, late_current=0.0, peak=0.0, dip=0.0,
                   stop=2.66 * US):
    """Case d: VDDD falls from 60 ns over 1 us; VDDA's 5 mA decays from off_at toward rest."""
    fall_times = np.array([0, VDDD_FALL, VDDD_FALL + 1 * US, stop])
    t = startup_grid(stop, np.concatenate((fall_times, [off_at, off_at + 0.1 * US, off_at + 0.2 * US, 2.4 * US, 2.5 * US])))
    decay = np.where(t > off_at, np.exp(-np.clip(t - off_at, 0, None) / tau), 1.0)
    drawn = rest + (5e-3 - rest) * decay + late_current * ((t > 2.4 * US) & (t < 2.5 * US))
    outn = bump(t, off_at + 0.1 * US, peak) + bump(t, off_at + 0.2 * US, dip)
    return t, {"v(vddd)": np.interp(t, fall_times, [VDDD, VDDD, 0, 0]), "v(outp_d)": STARTUP_FINAL * decay,
               "v(outn_d)": outn, "i(vvdda)": -drawn}


VECTORS = {"a": ("v(clk_a)", "v(en_a)", "v(outp_a)", "v(outn_a)", "i(vvdda)"),
           "b": ("v(vdda)", "v(outp_b)", "v(outn_b)"), "c": ("v(vddd)", "v(outp_c)", "v(outn_c)"),
           "d": ("v(vddd)", "v(outp_d)", "v(outn_d)", "i(vvdda)")}


def run_startup(**records):
    cases = {case: (t, [columns[name] for name in VECTORS[case]]) for case, (t, columns) in records.items()}
    return post.startup_figures(cases, VDD, VDDD)


def settle_time(event, start, tau):
    """From event to a first-order rise from start reaching its final within final / 255."""
    return (start - event + tau * math.log(255)) / US


@pytest.mark.parametrize("tau_a, tau_b", [(0.08 * US, 0.06 * US), (0.05 * US, 0.08 * US)])
def test_startup_takes_the_later_of_cases_a_and_b(tau_a, tau_b):
    figures = run_startup(a=enable_record(tau=tau_a), b=ramp_record("b", tau=tau_b))
    settle_a = settle_time(EN_RISE, EN_RISE + 0.05 * US, tau_a)
    settle_b = settle_time(0.9 * US, 1.2 * US, tau_b)
    assert figures["final_a_v"] == pytest.approx(STARTUP_FINAL, rel=1e-3)
    assert figures["final_b_v"] == pytest.approx(0.405, rel=1e-3)
    assert figures["settle_a_us"] == pytest.approx(settle_a, abs=0.005)
    assert figures["settle_b_us"] == pytest.approx(settle_b, abs=0.005)
    assert figures["settle_us"] == pytest.approx(max(settle_a, settle_b), abs=0.005)


def test_startup_case_c_is_timed_from_vddd_passing_90_percent():
    figures = run_startup(c=ramp_record("c", tau=0.08 * US, start=1.5 * US, stop=2.3 * US))
    assert figures["settle_c_us"] == pytest.approx(settle_time(0.9 * US, 1.5 * US, 0.08 * US), abs=0.005)
    assert "settle_us" not in figures


def test_startup_current_with_en_low_over_whole_clock_periods():
    figures = run_startup(a=enable_record())
    # the base current and two edges of charge each period; EN high and the collapse are left out
    expected = OFF_CURRENT + 2 * EDGE_CHARGE / (10 * NS)
    assert figures["vdda_en_low_ua"] == pytest.approx(expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("peak_a, peak_b, peak_d", [(0.5, 0.45, 0.0), (0.45, 0.6, 0.0), (0.0, 0.45, 0.7)])
def test_startup_largest_output_in_every_order(peak_a, peak_b, peak_d):
    figures = run_startup(a=enable_record(peak=peak_a), b=ramp_record("b", peak=peak_b),
                          d=removal_record(peak=peak_d))
    expected = {"a": max(peak_a, STARTUP_FINAL), "b": max(peak_b, 0.405), "d": max(peak_d, STARTUP_FINAL)}
    # an output without a bump peaks within the band of its final level
    for case, peak in expected.items():
        assert figures[f"peak_{case}_v"] == pytest.approx(peak, abs=2e-3)
    assert figures["peak_output_v"] == pytest.approx(max(expected.values()), abs=2e-3)


@pytest.mark.parametrize("dip_a, dip_b, dip_d", [(-0.02, -0.01, 0.0), (-0.005, -0.03, 0.0), (0.0, -0.01, -0.05)])
def test_startup_lowest_output_in_every_order(dip_a, dip_b, dip_d):
    figures = run_startup(a=enable_record(dip=dip_a), b=ramp_record("b", dip=dip_b), d=removal_record(dip=dip_d))
    for case, dip in (("a", dip_a), ("b", dip_b), ("d", dip_d)):
        assert figures[f"lowest_{case}_v"] == pytest.approx(dip, abs=1e-5)
    assert figures["lowest_output_v"] == pytest.approx(min(dip_a, dip_b, dip_d), abs=1e-5)


def test_startup_excursion_ends_where_the_output_has_settled():
    # A common-mode dip 0.2 us after case a has settled is a later event, not part of the
    # start-up, and the removal case counts only from VDDD falling.
    t, columns = enable_record()
    for side in "pn":
        columns[f"v(out{side}_a)"] = columns[f"v(out{side}_a)"] - bump(t, EN_RISE + 0.8 * US, 0.05)
    t_d, columns_d = removal_record()
    columns_d["v(outn_d)"] = columns_d["v(outn_d)"] - bump(t_d, 0.05 * US, 0.05)
    figures = run_startup(a=(t, columns), d=(t_d, columns_d))
    assert figures["lowest_a_v"] > -1e-6
    assert figures["lowest_d_v"] > -1e-6


def test_startup_removal_times_the_current_to_the_power_down_level():
    figures = run_startup(d=removal_record(off_at=0.5 * US, tau=0.1 * US))
    fall = 0.5 * US + 0.1 * US * math.log((5e-3 - 20e-6) / (50e-6 - 20e-6))
    assert figures["off_d_us"] == pytest.approx((fall - REMOVAL_EVENT) / US, abs=0.005)
    assert figures["vdda_vddd_gone_ua"] == pytest.approx(20 + 4980 * math.exp(-(2 * US + REMOVAL_EVENT - 0.5 * US) / (0.1 * US)), rel=1e-3)


def test_startup_removal_counts_a_current_that_comes_back():
    figures = run_startup(d=removal_record(late_current=60e-6))
    assert figures["vdda_vddd_gone_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["off_d_us"] == pytest.approx((2.5 * US - REMOVAL_EVENT) / US, abs=0.005)


def test_startup_removal_that_never_powers_down_gives_only_its_current():
    figures = run_startup(d=removal_record(off_at=5 * US))
    assert "off_d_us" not in figures
    assert figures["vdda_vddd_gone_ua"] == pytest.approx(5000, rel=1e-6)


@pytest.mark.parametrize("options, message", [
    ({"final": 0.25}, "never reached"),
    ({"final": -0.41}, "never reached"),
    ({"stop": EN_RISE + 0.56 * US}, "last 0.1 us"),
    ({"stop": EN_RISE + 0.69 * US}, "last 0.1 us"),
    ({"start": 0.0, "tau": 1 * NS}, "already settled"),
])
def test_startup_case_a_failures(options, message):
    with pytest.raises(ValueError, match=message):
        run_startup(a=enable_record(**options))


def test_startup_with_swapped_outputs_fails():
    t, columns = ramp_record("b")
    columns["v(outp_b)"], columns["v(outn_b)"] = columns["v(outn_b)"], columns["v(outp_b)"]
    with pytest.raises(ValueError, match="never reached"):
        run_startup(b=(t, columns))


def test_startup_without_enable_rise_fails():
    t, columns = enable_record()
    columns["v(en_a)"] = np.full_like(t, VDDD)
    with pytest.raises(ValueError, match="rises 0 times"):
        run_startup(a=(t, columns))


def test_startup_enable_that_never_falls_fails():
    t, columns = enable_record()
    columns["v(en_a)"] = np.where(t < EN_RISE, 0.0, VDDD)
    with pytest.raises(ValueError, match="EN falls 0 and rises 1 times"):
        run_startup(a=(t, columns))


def test_startup_enable_rising_before_it_falls_fails():
    t, columns = enable_record()
    columns["v(en_a)"] = np.where((t > 0.1 * US) & (t < 0.5 * US), VDDD, 0.0)
    with pytest.raises(ValueError, match="in that order"):
        run_startup(a=(t, columns))


def test_startup_without_clock_before_enable_fails():
    t, columns = enable_record()
    columns["v(clk_a)"] = np.where(t < EN_RISE, 0.0, columns["v(clk_a)"])
    with pytest.raises(ValueError, match="whole clock periods"):
        run_startup(a=(t, columns))


def test_startup_current_of_the_wrong_sign_fails():
    t, columns = enable_record()
    columns["i(vvdda)"] = -columns["i(vvdda)"]
    with pytest.raises(ValueError, match="wrong sign"):
        run_startup(a=(t, columns))


@pytest.mark.parametrize("case", ["b", "c"])
def test_startup_without_supply_ramp_fails(case):
    t, columns = ramp_record(case)
    supply = "v(vdda)" if case == "b" else "v(vddd)"
    columns[supply] = np.full_like(t, VDD if case == "b" else VDDD)
    with pytest.raises(ValueError, match="not a ramp"):
        run_startup(**{case: (t, columns)})


def test_startup_removal_without_vddd_falling_fails():
    t, columns = removal_record()
    columns["v(vddd)"] = np.full_like(t, VDDD)
    with pytest.raises(ValueError, match="not a removal"):
        run_startup(d=(t, columns))


def test_startup_removal_ending_too_soon_fails():
    with pytest.raises(ValueError, match="not after 2 us"):
        run_startup(d=removal_record(stop=2.1 * US))


def test_startup_without_cases_fails():
    with pytest.raises(ValueError, match="no start-up case"):
        post.startup_figures({}, VDD, VDDD)


def test_startup_unknown_case_fails():
    t, columns = ramp_record("b")
    with pytest.raises(ValueError, match="no start-up case e"):
        post.startup_figures({"e": (t, [columns[name] for name in VECTORS["b"]])}, VDD, VDDD)


# helpers

def test_window_mean_on_uneven_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    v = 2.0 * t
    assert post.window_mean(t, v, 0.5, 5.0) == pytest.approx(5.5)
    with pytest.raises(ValueError):
        post.window_mean(t, v, 5.0, 11.0)


def test_deck_codes_match_the_generator():
    assert post.deck_codes([0] + post.step_codes()) == [0, 0, 0, 255, 255, 0, 0, 0]
    assert len(post.deck_codes(sine_codes())) == 35


# command line

def environment(folder, **changes):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDD": str(VDDD),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    env.update(changes)
    return {name: value for name, value in env.items() if value is not None}


def test_main_prints_the_sine_figures(tmp_path, capsys):
    t, columns = sine_record(0.3)
    write_wrdata(tmp_path / "sine.dat", t, columns)
    assert post.main(["sine"], environment(tmp_path)) == 0
    figures = figures_from(capsys.readouterr().out)
    assert set(figures) == {"error_lsb", "full_scale_v", "power_mw"}
    assert figures["error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["power_mw"] == pytest.approx(SINE_POWER_MW, rel=1e-5)


def test_script_runs_from_the_project_root(tmp_path):
    # the script runs with the decks' own clock start, so the record waits that long
    t, columns = step_record(0.4 * NS, 0.5 * NS)
    start = CLOCK_START_NS * NS
    t = np.concatenate(([0.0], t + start))
    columns = {name: np.concatenate(([values[0]], values)) for name, values in columns.items()}
    write_wrdata(tmp_path / "step.dat", t, columns)
    result = subprocess.run([sys.executable, "benches/post.py", "step"], cwd=ROOT, capture_output=True,
                            text=True, env=environment(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures_from(result.stdout)["settle_ns"] == pytest.approx(expected_parts(0.5 * NS)["settle_ns"], abs=0.01)


def test_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "benches/post.py", "codes"], cwd=ROOT, capture_output=True,
                            text=True, env=environment(tmp_path))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_names(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")


@pytest.mark.parametrize("damage, message", [
    ("garbled", "not numeric"),
    ("missing column", "no column v(xdut.xanalog.cka)"),
    ("no names", "no line of vector names"),
    ("no vdd", "SIGNOFF_VDD is not set"),
    ("bad vddd", "SIGNOFF_VDDD"),
    ("no folder", "SIGNOFF_DIR"),
])
def test_main_fails_on_damaged_input(tmp_path, capsys, damage, message):
    t, columns = step_record(0.4 * NS, 0.5 * NS)
    changes = {}
    if damage == "missing column":
        del columns["v(xdut.xanalog.cka)"]
    write_wrdata(tmp_path / "step.dat", t, columns)
    if damage == "garbled":
        garble(tmp_path / "step.dat")
    elif damage == "no names":
        drop_names(tmp_path / "step.dat")
    elif damage == "no vdd":
        changes["SIGNOFF_VDD"] = None
    elif damage == "bad vddd":
        changes["SIGNOFF_VDDD"] = "1.2V"
    elif damage == "no folder":
        changes["SIGNOFF_DIR"] = None

    assert post.main(["step"], environment(tmp_path, **changes)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_main_refuses_an_unknown_bench(tmp_path, capsys):
    assert post.main(["ramp"], environment(tmp_path)) == 2
    assert "usage" in capsys.readouterr().err


def with_clock_ripple(record, height=2.0e-3):
    """A ripple of height from peak to peak in step with the clock, as a settled output carries."""
    t, columns = record
    ripple = height * (columns["v(clk_a)"] / VDDD - 0.5)
    columns["v(outp_a)"] = columns["v(outp_a)"] + ripple
    return t, columns


def test_startup_clock_ripple_on_a_settled_output_is_no_tail():
    plain = run_startup(a=enable_record())
    rippled = run_startup(a=with_clock_ripple(enable_record()))
    assert rippled["final_a_v"] == pytest.approx(plain["final_a_v"], abs=2e-5)
    # the ripple eats into the band, so the last exit comes later, never sooner
    assert plain["settle_a_us"] <= rippled["settle_a_us"] < plain["settle_a_us"] + 0.1


def test_startup_clock_ripple_does_not_hide_a_deck_that_ends_too_soon():
    with pytest.raises(ValueError, match="last 0.1 us"):
        run_startup(a=with_clock_ripple(enable_record(stop=EN_RISE + 0.56 * US)))
