#!/usr/bin/env python3
"""Figures of the whole-macro benches from their wrdata records."""
import inspect
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.array_order import unit_node  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.write_decks import (CLOCK_START_NS, PERIOD_NS, SUPPLY_EVENT, TAIL, WARMUP,  # noqa: E402
                                 sine_codes, step_codes, walk_codes)
from model.measure import (crossings, line_error_lsb, read_wrdata, settling_time,  # noqa: E402
                           worst_settling)

NS = 1e-9
US = 1e-6
PERIOD = PERIOD_NS * NS
CLOCK_START = CLOCK_START_NS * NS
FULL_CODE = 255
SAMPLE_LEAD = 0.5 * NS

# step finals and the 10% point of each step
FINAL_WINDOW = (1.0 * NS, 0.2 * NS)
START_FRACTION = 0.1

# step: VOFF's slope is read 4 ns after the launching edge, over +-0.1 ns, and an on unit's
# common node from 2 ns after its capturing edge
SLOPE_AFTER = 4.0 * NS
SLOPE_SPAN = 0.1 * NS
COMMON_QUIET = 2.0 * NS

# VOFF's path to the output: the off switches' gate-to-body capacitance at code 255, into one
# termination
OFF_GATE_COUPLING = 0.4e-12
TERMINATION = 100.0

# startup: code 255 must have been reached, and the output must have stopped drifting. Each
# deck ends soon after its output settles, so the final level is the mean of the last five
# clock periods and the drift is taken over the last ten.
STARTUP_FINAL_WINDOW = 0.05 * US
STARTUP_QUIET_WINDOW = 0.1 * US
STARTUP_MIN_FINAL = 0.3
# d: VDDA's current must fall to the power-down level within 2 us of VDDD falling, and stay there
POWER_DOWN_CURRENT = 50e-6
POWER_DOWN_AFTER = 2.0 * US


# clocked records

def deck_codes(codes):
    """The code list as the deck applies it, with the warm-up and tail copies."""
    return [codes[0]] * WARMUP + list(codes) + [codes[-1]] * TAIL


def clock_falls(t, clk, vddd, count):
    """The first count falling 50% crossings of the CLK pin, checked against the deck's timing."""
    falls = crossings(t, clk, vddd / 2, "fall")
    falls = falls[falls > CLOCK_START][:count]

    # Fall k is expected near the clock start plus (k + 1) periods, half a period after the
    # rise. A lost or extra edge would shift every later sample by a period, so we refuse it.
    expected = CLOCK_START + (np.arange(falls.size) + 1) * PERIOD
    late = np.abs(falls - expected)
    if np.any(late > PERIOD / 4):
        k = int(np.argmax(late))
        raise ValueError(f"falling clock edge {k} is at {falls[k] / NS:.3f} ns, "
                         f"not near {expected[k] / NS:g} ns")
    if falls.size < count:
        raise ValueError(f"v(clk) has {falls.size} falling edges, {count} are needed")
    return falls


def check_covered(t, *times):
    if min(times) < t[0] or max(times) > t[-1]:
        raise ValueError(f"the record ({t[0] / NS:.3f} to {t[-1] / NS:.3f} ns) "
                         f"does not cover {min(times) / NS:.3f} to {max(times) / NS:.3f} ns")


def sample(t, v, times):
    times = np.asarray(times, dtype=float)
    check_covered(t, times.min(), times.max())
    return np.interp(times, t, v)


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the record's own time steps."""
    if not stop > start:
        raise ValueError("an averaging window is empty")
    check_covered(t, start, stop)
    within = (t > start) & (t < stop)
    times = np.concatenate(([start], t[within], [stop]))
    return float(trapezoid(np.interp(times, t, v), times) / (stop - start))


def excursion(t, outp, outn, start, stop):
    """Largest and lowest single-ended output from start to stop."""
    check_covered(t, start, stop)
    within = (t > start) & (t < stop)
    values = np.concatenate((outp[within], outn[within], sample(t, outp, [start, stop]),
                             sample(t, outn, [start, stop])))
    return float(np.max(values)), float(np.min(values))


def code_samples(t, falls, vdiff, count):
    """Vdiff for each of count bench codes, 0.5 ns before the falling edge after the one that took it."""
    times = falls[WARMUP + 1:WARMUP + 1 + count] - SAMPLE_LEAD
    if times.size != count:
        raise ValueError(f"the record holds {times.size} code samples, not {count}")
    return times, sample(t, vdiff, times)


def full_scale(codes, values):
    slope = np.polyfit(np.asarray(codes, dtype=float), values, 1)[0]
    return float(slope * FULL_CODE)


# sine

def sine_figures(t, clk, outp, outn, current_vdda, current_vddd, vdd, vddd):
    codes = sine_codes()
    falls = clock_falls(t, clk, vddd, WARMUP + len(codes) + 1)
    _, values = code_samples(t, falls, outp - outn, len(codes))
    error = line_error_lsb(codes, values)

    # the supplies over exactly the sampled periods
    start, stop = falls[WARMUP], falls[WARMUP + len(codes)]
    power = -(vdd * window_mean(t, current_vdda, start, stop)
              + vddd * window_mean(t, current_vddd, start, stop))
    if power <= 0:
        raise ValueError(f"the supplies deliver {power * 1e3:.4g} mW, so a current has the wrong sign")

    return {"error_lsb": error, "full_scale_v": full_scale(codes, values), "power_mw": power * 1e3}


# codes walk

def codes_figures(t, clk, outp, outn, msb_common, lsb_common, vddd):
    codes = walk_codes()
    falls = clock_falls(t, clk, vddd, WARMUP + len(codes) + 1)
    times, values = code_samples(t, falls, outp - outn, len(codes))
    figures = {"error_lsb": line_error_lsb(codes, values), "full_scale_v": full_scale(codes, values)}

    # first MSB cell on from code 16, first LSB cell on for a low nibble of 1 or more
    codes = np.array(codes)
    for name, common, on in (("common_node_v", msb_common, codes >= 16),
                             ("lsb_common_node_v", lsb_common, (codes & 15) >= 1)):
        if not np.any(on):
            raise ValueError(f"no code turns on the cell behind {name}")
        figures[name] = float(np.max(sample(t, common, times[on])))
    return figures


# step

def step_parts(t, vdiff, cka, gates, launch, stop, old, new, band, vdd):
    """Settling of one step from its launching clock edge, and the four parts it splits into.

    gates is SWP - SWN of the last MSB driver, old and new the settled levels either side.
    """
    rising = new > old
    edge = "rise" if rising else "fall"
    step = new - old

    # The output must still sit at the old code when the drivers are clocked, or the code
    # was taken on the wrong edge and the parts below would mean nothing.
    moved = (sample(t, vdiff, [launch])[0] - old) / step
    if moved >= START_FRACTION:
        raise ValueError(f"the output had moved {moved:.0%} of the step at the launching edge")

    window = (t >= launch) & (t < stop)
    settle = settling_time(t[window], vdiff[window], launch, new, band)

    def first(values, level, direction, after, what):
        times = crossings(t, values, level, direction)
        times = times[(times > after) & (times < stop)]
        if times.size == 0:
            raise ValueError(f"no {what} between {after / NS:.3f} and {stop / NS:.3f} ns")
        return times[0]

    clock = first(cka, vdd / 2, "fall", launch, "falling CKA edge")
    gate = first(gates, 0.0, "fall" if rising else "rise", clock, "switch gate crossing")
    start = first(vdiff, old + START_FRACTION * step, edge, launch, "10% point of the output")
    settled = launch + settle
    return {
        "settle_ns": settle / NS,
        "clock_path_ns": (clock - launch) / NS,
        "driver_ns": (gate - clock) / NS,
        "switch_ns": (start - gate) / NS,
        "output_ns": (settled - start) / NS,
    }


def voff_recovery_lsb(slope_mv_ns, full_scale_v):
    """Vdiff that VOFF's recovery slope leaves at the output, in LSB of the measured full scale."""
    if not np.isfinite(slope_mv_ns) or not np.isfinite(full_scale_v) or full_scale_v <= 0:
        raise ValueError(f"no recovery figure from a slope of {slope_mv_ns} mV/ns and a full scale of {full_scale_v} V")
    # I = C dV/dt through the off gates, times the termination, over full scale / 255
    return abs(slope_mv_ns) * 1e-3 / NS * OFF_GATE_COUPLING * TERMINATION / (full_scale_v / FULL_CODE)


def step_figures(t, clk, outp, outn, cka, swp, swn, common, voff, vdd, vddd):
    codes = deck_codes([0] + step_codes())
    rise_at = codes.index(FULL_CODE)
    fall_at = codes.index(0, rise_at)
    end_at = fall_at + 2
    falls = clock_falls(t, clk, vddd, end_at + 1)
    vdiff = outp - outn

    # settled levels at the end of each code
    high = window_mean(t, vdiff, falls[fall_at] - FINAL_WINDOW[0], falls[fall_at] - FINAL_WINDOW[1])
    low = window_mean(t, vdiff, falls[end_at] - FINAL_WINDOW[0], falls[end_at] - FINAL_WINDOW[1])
    scale = high - low
    if scale <= 0:
        raise ValueError(f"code 255 sits {scale * 1e3:.4g} mV from code 0, so the outputs are swapped or dead")
    band = 0.5 * scale / FULL_CODE

    gates = swp - swn
    rise = step_parts(t, vdiff, cka, gates, falls[rise_at], falls[fall_at], low, high, band, vdd)
    fall = step_parts(t, vdiff, cka, gates, falls[fall_at], falls[end_at], high, low, band, vdd)
    worst = rise if rise["settle_ns"] >= fall["settle_ns"] else fall

    figures = {"full_scale_v": scale, "settle_rise_ns": rise["settle_ns"],
               "settle_fall_ns": fall["settle_ns"],
               "settle_ns": worst_settling(rise["settle_ns"], fall["settle_ns"])}
    for part in ("clock_path_ns", "driver_ns", "switch_ns", "output_ns"):
        figures[part] = worst[part]
        figures[part.replace("_ns", "_rise_ns")] = rise[part]
        figures[part.replace("_ns", "_fall_ns")] = fall[part]

    # VOFF against its level just before the first step
    before = t < falls[rise_at]
    if not np.any(before):
        raise ValueError("the record starts after the rising step")
    reference = voff[before][-1]
    during = (t >= falls[rise_at]) & (t < falls[end_at])
    figures["voff_v"] = float(reference)
    figures["voff_sag_mv"] = float(np.max(reference - voff[during])) * 1e3
    slopes = [abs(float(np.gradient(sample(t, voff, [edge + SLOPE_AFTER - SLOPE_SPAN, edge + SLOPE_AFTER,
                                                     edge + SLOPE_AFTER + SLOPE_SPAN]), SLOPE_SPAN)[1]))
              for edge in (falls[rise_at], falls[fall_at])]
    figures["voff_slope_mv_ns"] = max(slopes) * 1e3 * NS
    figures["voff_recovery_lsb"] = voff_recovery_lsb(figures["voff_slope_mv_ns"], scale)

    # an on unit's common node, from 2 ns after each capturing CKA edge over the next period
    moves = []
    for launch, stop in ((falls[rise_at], falls[fall_at]), (falls[fall_at], falls[end_at])):
        capture = crossings(t, cka, vdd / 2, "fall")
        capture = capture[(capture > launch) & (capture < stop)]
        if capture.size == 0:
            raise ValueError(f"no falling CKA edge after {launch / NS:.3f} ns")
        start, end = capture[0] + COMMON_QUIET, capture[0] + PERIOD
        check_covered(t, start, end)
        window = (t >= start) & (t <= end)
        moves.append(float(np.ptp(common[window])))
    figures["common_node_v"] = float(sample(t, common, [falls[fall_at] - FINAL_WINDOW[1]])[0])
    figures["common_move_mv"] = max(moves) * 1e3

    # lowest single-ended output of each write, from its launching edge to the next one
    rise_floor = excursion(t, outp, outn, falls[rise_at], falls[fall_at])[1]
    fall_floor = excursion(t, outp, outn, falls[fall_at], falls[end_at])[1]
    figures["lowest_output_rise_v"] = rise_floor
    figures["lowest_output_fall_v"] = fall_floor
    figures["lowest_output_v"] = min(rise_floor, fall_floor)
    return figures


# startup

def startup_case(t, vdiff, start, what):
    """Settling to code 255 from start, with 1 LSB taken as 2 * final / 255 about code 0 at -final."""
    final = window_mean(t, vdiff, t[-1] - STARTUP_FINAL_WINDOW, t[-1])
    if final <= STARTUP_MIN_FINAL:
        raise ValueError(f"{what}: the output ends at {final:.4g} V, so code 255 was never reached")
    band = 0.5 * 2 * final / FULL_CODE

    # Half the band over the last ten periods holds the final level to a small part of the band
    # for a tail as slow as 0.1 us, so a deck that ends too soon fails here. Each period's mean is
    # held to it, not each point, because the clock's own ripple on a settled output (1.3 mV from
    # peak to peak at ff_cold) is no tail; the settling itself is still timed on every point.
    ends = t[-1] - PERIOD * np.arange(round(STARTUP_QUIET_WINDOW / PERIOD) + 1)[::-1]
    means = np.array([window_mean(t, vdiff, a, b) for a, b in zip(ends[:-1], ends[1:])])
    drift = np.max(np.abs(means - final))
    if drift > band / 2:
        raise ValueError(f"{what}: the output's period means move {drift * 1e3:.3g} mV in the last "
                         f"{STARTUP_QUIET_WINDOW / US:g} us, more than half the {band * 1e3:.3g} mV band")

    # An output already inside the band at the start would time nothing.
    if abs(sample(t, vdiff, [start])[0] - final) <= band:
        raise ValueError(f"{what}: the output is already settled at {start / US:.3f} us")
    after = t >= start
    return final, settling_time(t[after], vdiff[after], start, final, band)


def supply_event(t, supply, level, edge, what):
    """When a supply ramping from 0 rises through 90% of its level, or one removed falls through it."""
    if edge == "rise":
        ramped, kind = supply[0] <= 0.1 * level and np.max(supply) >= SUPPLY_EVENT * level, "ramp from 0 to"
    else:
        ramped, kind = supply[0] >= SUPPLY_EVENT * level and supply[-1] <= 0.1 * level, "removal from"
    if not ramped:
        raise ValueError(f"{what} runs {supply[0]:.3g} to {supply[-1]:.3g} V, not a {kind} {level:g} V")
    return float(crossings(t, supply, SUPPLY_EVENT * level, edge)[0])


def enable_case(t, clk, enable, outp, outn, current, vddd):
    """Case a: settling from EN's rise, and VDDA's current with EN low.

    EN falls once and rises once. The current is the mean over the whole clock periods of the
    second half of the time EN is low, by when IB has collapsed.
    """
    falls = crossings(t, enable, vddd / 2, "fall")
    rises = crossings(t, enable, vddd / 2, "rise")
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise ValueError(f"EN falls {falls.size} and rises {rises.size} times in case a, "
                         f"not once each in that order")
    final, settle = startup_case(t, outp - outn, rises[0], "case a")
    peak, lowest = excursion(t, outp, outn, t[0], rises[0] + settle)

    edges = crossings(t, clk, vddd / 2, "rise")
    edges = edges[(edges > (falls[0] + rises[0]) / 2) & (edges < rises[0])]
    if edges.size < 2:
        raise ValueError(f"case a has {max(edges.size - 1, 0)} whole clock periods in the second half "
                         f"of EN low, and the current needs one at least")
    drawn = -window_mean(t, current, edges[0], edges[-1])
    if drawn <= 0:
        raise ValueError(f"VDDA delivers {drawn * 1e6:.4g} uA with EN low, so its current has the wrong sign")
    return {"final_a_v": final, "settle_a_us": settle / US, "vdda_en_low_ua": drawn * 1e6,
            "peak_a_v": peak, "lowest_a_v": lowest}


def ramp_case(t, supply, outp, outn, level, case):
    """Case b or c: settling from the ramping supply passing 90%, and the outputs from the start until then."""
    event = supply_event(t, supply, level, "rise", f"the ramping supply of case {case}")
    final, settle = startup_case(t, outp - outn, event, f"case {case}")
    peak, lowest = excursion(t, outp, outn, t[0], event + settle)
    return {f"final_{case}_v": final, f"settle_{case}_us": settle / US, f"peak_{case}_v": peak,
            f"lowest_{case}_v": lowest}


def removal_case(t, supply, outp, outn, current, vddd):
    """Case d: VDDA's current after VDDD falls through 90%, with the clock stopped high.

    The time is to the last moment the current is above the power-down level; while it is
    still above at the end of the record there is no such time, and only the current is given.
    """
    event = supply_event(t, supply, vddd, "fall", "VDDD of case d")
    late = event + POWER_DOWN_AFTER
    if not t[-1] > late:
        raise ValueError(f"case d ends {(t[-1] - event) / US:.3g} us after VDDD falls, "
                         f"not after {POWER_DOWN_AFTER / US:g} us")
    drawn = -current
    after = t > late
    figures = {"vdda_vddd_gone_ua": max(float(np.max(drawn[after])), float(sample(t, drawn, [late])[0])) * 1e6}

    above = np.nonzero((t > event) & (drawn > POWER_DOWN_CURRENT))[0]
    if above.size == 0:
        figures["off_d_us"] = 0.0
    elif above[-1] < t.size - 1:
        k = above[-1]
        fall = t[k] + (POWER_DOWN_CURRENT - drawn[k]) / (drawn[k + 1] - drawn[k]) * (t[k + 1] - t[k])
        figures["off_d_us"] = (fall - event) / US
    figures["peak_d_v"], figures["lowest_d_v"] = excursion(t, outp, outn, event, late)
    return figures


def startup_figures(records, vdd, vddd):
    """Figures of the start-up cases in records, each case's (t, [vectors in its deck's order]).

    The start-up time is the later of cases a and b, and the excursions cover every case given.
    """
    if not records:
        raise ValueError("no start-up case was run")
    figures = {}
    for case, (t, vectors) in sorted(records.items()):
        if case == "a":
            figures |= enable_case(t, *vectors, vddd)
        elif case == "b":
            figures |= ramp_case(t, *vectors, vdd, "b")
        elif case == "c":
            figures |= ramp_case(t, *vectors, vddd, "c")
        elif case == "d":
            figures |= removal_case(t, *vectors, vddd)
        else:
            raise ValueError(f"there is no start-up case {case}")
    if "a" in records and "b" in records:
        figures["settle_us"] = worst_settling(figures["settle_a_us"], figures["settle_b_us"])
    figures["peak_output_v"] = max(figures[f"peak_{case}_v"] for case in records)
    figures["lowest_output_v"] = min(figures[f"lowest_{case}_v"] for case in records)
    return figures


# command line

BENCHES = {
    "sine": (sine_figures, {"clk": "v(clk)", "outp": "v(outp)", "outn": "v(outn)",
                            "current_vdda": "i(vvdda)", "current_vddd": "i(vvddd)"}),
    "codes": (codes_figures, {"clk": "v(clk)", "outp": "v(outp)", "outn": "v(outn)",
                              "msb_common": f"v(xdut.xanalog.xarray.{unit_node('msb', 0, 'com')})",
                              "lsb_common": f"v(xdut.xanalog.xarray.{unit_node('lsb', 0, 'com')})"}),
    "step": (step_figures, {"clk": "v(clk)", "outp": "v(outp)", "outn": "v(outn)",
                            "cka": "v(xdut.xanalog.cka)", "swp": "v(xdut.xanalog.swpm14)",
                            "swn": "v(xdut.xanalog.swnm14)", "common": f"v(xdut.xanalog.xarray.{unit_node('msb', 14, 'com')})",
                            "voff": "v(xdut.xanalog.voff)"}),
}
SUPPLIES = {"vdd": "SIGNOFF_VDD", "vddd": "SIGNOFF_VDDD"}


def environment_number(environ, name):
    if name not in environ:
        raise ValueError(f"{name} is not set")
    try:
        value = float(environ[name])
    except ValueError:
        raise ValueError(f"{name} is {environ[name]!r}, not a number") from None
    if not value > 0:
        raise ValueError(f"{name} is {value:g}, not a positive supply")
    return value


def bench_figures(bench, folder, environ):
    function, columns = BENCHES[bench]
    path = Path(folder) / f"{bench}.dat"
    t, values, names = read_wrdata(path)
    if names is None:
        raise ValueError(f"{path} has no line of vector names")

    arguments = {}
    for argument, column in columns.items():
        if column not in names:
            raise ValueError(f"{path} has no column {column}")
        arguments[argument] = values[:, names.index(column)]
    parameters = inspect.signature(function).parameters
    for argument, variable in SUPPLIES.items():
        if argument in parameters:
            arguments[argument] = environment_number(environ, variable)
    return function(t, **arguments)


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        if not environ.get("SIGNOFF_DIR"):
            raise ValueError("SIGNOFF_DIR is not set")
        figures = bench_figures(bench, environ["SIGNOFF_DIR"], environ)
    except ValueError as error:
        corner = environ.get("SIGNOFF_CORNER", "unknown corner")
        print(f"post.py {bench} ({corner}): {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
