"""The model's output record and its SFDR, and the spectrum bench's reading of its block runs."""
import numpy as np
import pytest

from benches import spectrum as bench
from model import spectrum
from model.dac import Params

PARAMS = Params(unit_current_a=15.69e-6, reference_v=0.2, output_resistance_ohm=5e10, termination_ohm=100.0)
STEP = np.ones(40)
IDEAL_SHAPES = {name: STEP for name in ("msb_rise", "msb_fall", "lsb_rise", "lsb_fall")}


def ideal_die():
    return np.full(15, 16 * 15.69e-6), np.full(15, 15.69e-6)


def test_ideal_converter_reads_the_quantisation_sfdr():
    vdiff = spectrum.record(spectrum.tone_codes(), *ideal_die(), PARAMS, IDEAL_SHAPES)
    assert vdiff.size == spectrum.SAMPLES * spectrum.OVERSAMPLE
    assert spectrum.sfdr_db(vdiff) == pytest.approx(67.4, abs=0.5)
    # the oversampled record reads as its samples do
    assert spectrum.sfdr_db(vdiff[::spectrum.OVERSAMPLE]) == pytest.approx(spectrum.sfdr_db(vdiff), abs=0.05)


def tone(harmonics):
    n = np.arange(spectrum.SAMPLES)
    phase = 2 * np.pi * spectrum.CYCLES * n / n.size
    return np.sin(phase) + sum(a * np.sin(k * phase) for k, a in harmonics)


def test_planted_second_harmonic_at_minus_60_dbc():
    assert spectrum.sfdr_db(tone([(2, 1e-3)])) == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("harmonics", [[(2, 1e-3), (3, 3e-4)], [(2, 3e-4), (3, 1e-3)]])
def test_the_larger_spur_sets_sfdr_in_either_order(harmonics):
    assert spectrum.sfdr_db(tone(harmonics)) == pytest.approx(60, abs=0.1)


def test_mismatch_lowers_sfdr():
    msb, lsb = ideal_die()
    msb = msb * (1 + 0.05 * np.sin(np.arange(15)))
    clean = spectrum.sfdr_db(spectrum.record(spectrum.tone_codes(), *ideal_die(), PARAMS, IDEAL_SHAPES))
    assert spectrum.sfdr_db(spectrum.record(spectrum.tone_codes(), msb, lsb, PARAMS, IDEAL_SHAPES)) < clean - 10


def test_unequal_rise_and_fall_make_distortion():
    slow = np.concatenate([[0.0], 1 - np.exp(-np.arange(39) / 3.0)])
    shapes = {"msb_rise": STEP, "msb_fall": slow, "lsb_rise": STEP, "lsb_fall": slow}
    assert spectrum.sfdr_db(spectrum.record(spectrum.tone_codes(), *ideal_die(), PARAMS, shapes)) < 60


@pytest.mark.parametrize("signal", [np.zeros(spectrum.SAMPLES * 4), np.ones(1000), np.ones((4096, 2))])
def test_record_without_a_tone_or_of_the_wrong_length_fails(signal):
    with pytest.raises(ValueError):
        spectrum.sfdr_db(signal)


# own spur: the record less the ideal staircase of its codes

def held(values):
    return np.repeat(values, spectrum.OVERSAMPLE)


def harmonic(order, size):
    n = np.arange(spectrum.SAMPLES)
    return size * np.sin(2 * np.pi * order * spectrum.CYCLES * n / n.size + 0.3)


def fundamental(codes):
    return np.abs(np.fft.rfft(codes))[spectrum.CYCLES] * 2 / codes.size


def test_the_ideal_staircase_has_no_own_spur():
    codes = spectrum.tone_codes()
    assert spectrum.own_spur_db(spectrum.staircase(codes), codes) == float("inf")


def test_a_scaled_offset_and_delayed_staircase_has_no_own_spur():
    codes = spectrum.tone_codes()
    shifted = np.roll(0.8 / 255 * spectrum.staircase(codes) - 0.4, 3)
    assert spectrum.own_spur_db(shifted, codes) == float("inf")


def test_the_bench_refuses_a_record_with_no_own_error():
    codes = spectrum.tone_codes()
    with pytest.raises(ValueError, match="ideal staircase"):
        bench.own_spur_figure(spectrum.staircase(codes), codes)


def test_a_held_harmonic_reads_its_level_and_twice_it_reads_6_db_higher():
    codes = spectrum.tone_codes()
    size = 0.02
    expected = 20 * np.log10(fundamental(codes) / size)
    one = spectrum.own_spur_db(held(codes + harmonic(3, size)), codes)
    two = spectrum.own_spur_db(held(codes + harmonic(3, 2 * size)), codes)
    assert one == pytest.approx(expected, abs=0.1)
    assert one - two == pytest.approx(20 * np.log10(2), abs=0.05)


def test_own_spur_is_read_in_the_record_units_and_after_its_delay():
    codes = spectrum.tone_codes()
    scale = 0.8 / 255
    record = np.roll(scale * held(codes + harmonic(2, 0.01)) + 0.1, 5)
    assert spectrum.own_spur_db(record, codes) == pytest.approx(20 * np.log10(fundamental(codes) / 0.01), abs=0.1)


@pytest.mark.parametrize("sizes", [(0.02, 0.005), (0.005, 0.02)])
def test_the_larger_own_spur_is_taken_in_either_order(sizes):
    codes = spectrum.tone_codes()
    record = held(codes + harmonic(2, sizes[0]) + harmonic(5, sizes[1]))
    assert spectrum.own_spur_db(record, codes) == pytest.approx(20 * np.log10(fundamental(codes) / 0.02), abs=0.1)


def test_a_staircase_whose_error_is_below_quantisation_still_reads_it():
    # sfdr_db sees the quantisation at 67.4 dB; the own spur sees the planted 90 dB harmonic
    codes = spectrum.tone_codes()
    size = fundamental(codes) * 10 ** (-90 / 20)
    record = held(codes + harmonic(2, size))
    assert spectrum.sfdr_db(record) == pytest.approx(67.4, abs=0.1)
    assert spectrum.own_spur_db(record, codes) == pytest.approx(90, abs=0.1)


def garbled():
    codes = spectrum.tone_codes()
    record = held(codes).astype(float)
    broken = record.copy()
    broken[1000] = np.nan
    # the same codes in a shuffled order carry no tone
    shuffled = held(np.random.default_rng(3).permutation(codes)).astype(float)
    return [(broken, codes), (record[:-7], codes), (record, codes[:-1]), (np.zeros_like(record), codes),
            (record.reshape(-1, 2), codes), (shuffled, codes)]


@pytest.mark.parametrize("case", range(6))
def test_a_garbled_record_fails(case):
    signal, codes = garbled()[case]
    with pytest.raises(ValueError):
        spectrum.own_spur_db(signal, codes)


# steps by the number of cells moving

def test_step_at_interpolates_between_counts_and_holds_beyond():
    fast, slow = np.linspace(0, 1, 5), np.linspace(0, 0.5, 5)
    for shapes in ({1: fast, 8: slow}, {8: slow, 1: fast}):
        assert spectrum.step_at(shapes, 1) == pytest.approx(fast)
        assert spectrum.step_at(shapes, 4) == pytest.approx(fast + 3 / 7 * (slow - fast))
        assert spectrum.step_at(shapes, 0) == pytest.approx(fast)
        assert spectrum.step_at(shapes, 15) == pytest.approx(slow)
    assert spectrum.step_at(fast, 9) == pytest.approx(fast)


def test_step_train_takes_each_update_its_own_count():
    fast, slow = np.array([0.0, 1.0, 1.0]), np.array([0.0, 0.5, 1.0])
    shapes = {1: fast, 3: slow}
    out = spectrum.step_train(np.array([0.0, 2.0, 0.0, -1.0]), shapes, shapes, 3, counts=np.array([0, 3, 0, 1]))
    expected = np.array([0, 0, 0, 0, 1, 2, 2, 2, 2, 2, 1, 1])
    assert out == pytest.approx(expected)


def test_an_lsb_step_ahead_of_the_msb_step_makes_distortion():
    # the LSB units carry the finer part of each code, which a skew no longer adds in step
    early = np.concatenate([[0.0], np.ones(39)])
    late = np.concatenate([[0.0, 0.0], np.ones(38)])
    codes = spectrum.tone_codes()
    skewed = {"msb_rise": late, "msb_fall": late, "lsb_rise": early, "lsb_fall": early}
    aligned = {"msb_rise": late, "msb_fall": late, "lsb_rise": late, "lsb_fall": late}
    assert spectrum.own_spur_db(spectrum.record(codes, *ideal_die(), PARAMS, aligned), codes) > 100
    assert spectrum.sfdr_db(spectrum.record(codes, *ideal_die(), PARAMS, skewed)) < 60


def test_steps_of_one_shape_for_every_count_leave_the_record_as_it_was():
    slow = np.concatenate([[0.0], 1 - np.exp(-np.arange(39) / 3.0)])
    single = {"msb_rise": STEP, "msb_fall": slow, "lsb_rise": STEP, "lsb_fall": slow}
    counted = dict(single, msb_rise={1: STEP, 15: STEP}, msb_fall={1: slow, 8: slow})
    codes = spectrum.tone_codes()
    assert spectrum.record(codes, *ideal_die(), PARAMS, counted) == pytest.approx(
        spectrum.record(codes, *ideal_die(), PARAMS, single), abs=1e-12)


def test_a_slower_step_for_many_cells_shows_in_the_own_spur():
    slow = np.concatenate([[0.0], 1 - np.exp(-np.arange(39) / 3.0)])
    codes = spectrum.tone_codes()
    same = {"msb_rise": {1: slow, 8: slow}, "msb_fall": {1: slow, 8: slow}, "lsb_rise": slow, "lsb_fall": slow}
    slower = dict(same, msb_rise={1: slow, 8: slow ** 4}, msb_fall={1: slow, 8: slow ** 4})
    clean = spectrum.own_spur_db(spectrum.record(codes, *ideal_die(), PARAMS, same), codes)
    assert spectrum.own_spur_db(spectrum.record(codes, *ideal_die(), PARAMS, slower), codes) < clean - 6


# the switching run

VDD = 3.3
LSB_V = 0.8 / 255
CKA_DELAY_NS = 1.0


def settle(t, edge, tau):
    rest = np.clip(t - edge - 0.3e-9, 0, None)
    return 1 - np.exp(-rest / tau)


def write_switching(path, taus=None, sizes=None, swap=False, rsta=0.0):
    """A switching run with every step at its code, each a delayed exponential of its own tau."""
    taus, sizes = taus or {}, sizes or {}
    t = np.arange(0, bench.STOP_NS * 1e-9, 0.05e-9)
    # CKA with 0.1 ns edges whose falling crossings sit exactly 1 ns after the pin's
    corners = [(0.0, VDD)]
    for fall in np.arange(bench.FIRST_FALL_NS + CKA_DELAY_NS, bench.STOP_NS + 10, 10) * 1e-9:
        corners += [(fall - 0.05e-9, VDD), (fall + 0.05e-9, 0.0), (fall + 4.95e-9, 0.0), (fall + 5.05e-9, VDD)]
    cka = np.interp(t, *zip(*corners))
    codes = bench.codes()
    vdiff = np.full(t.size, (codes[0] - 127.5) * LSB_V)
    for index, move in enumerate(bench.moves(), start=1):
        step = (codes[index] - codes[index - 1]) * LSB_V * sizes.get(move, 1.0)
        edge = (bench.capture_ns(index) + CKA_DELAY_NS) * 1e-9
        vdiff += step * settle(t, edge, taus.get(move, 0.5e-9))
    outp, outn = 0.2 + vdiff / 2, 0.2 - vdiff / 2
    if swap:
        outp, outn = outn, outp
    reset = np.where(t > 50e-9, rsta, 0.0)
    enable = VDD - reset
    with open(path, "w") as f:
        f.write("time v(cka) v(outp) v(outn) v(rsta) v(ena)\n")
        for row in zip(t, cka, outp, outn, reset, enable):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_switching_run_gives_a_normalised_step_for_every_move(tmp_path):
    path = tmp_path / "switching.dat"
    write_switching(path)
    shapes, sizes, _ = bench.steps(path, VDD)
    assert set(shapes) == set(bench.moves())
    for move, shape in shapes.items():
        grid = np.arange(shape.size) * 0.5e-9
        assert shape == pytest.approx(settle(grid, 0.0, 0.5e-9), abs=1e-4)
    # the one-cell rise is held for two periods, every other step for one
    assert shapes[("msb", 1, "rise")].size == 40 and shapes[("msb", 8, "rise")].size == 20
    assert sizes[("msb", 15, "rise")] == pytest.approx(240 * LSB_V, rel=1e-4)
    assert sizes[("lsb", 1, "fall")] == pytest.approx(-LSB_V, rel=1e-4)
    model = bench.model_shapes(shapes)
    assert sorted(model["msb_rise"]) == [1, 8, 15] and sorted(model["msb_fall"]) == [1, 8, 15]
    assert model["lsb_rise"].shape == (40,) and np.all(model["msb_rise"][8][20:] == 1)


@pytest.mark.parametrize("slower", [("msb", 15, "rise"), ("msb", 15, "fall")])
def test_step_change_reads_a_slower_fifteen_cell_step_rising_or_falling(tmp_path, slower):
    path = tmp_path / "switching.dat"
    write_switching(path, taus={slower: 0.8e-9})
    shapes, _, halves = bench.steps(path, VDD)
    grid = np.arange(20) * 0.5e-9
    expected = np.max(np.abs(settle(grid, 0.0, 0.8e-9) - settle(grid, 0.0, 0.5e-9)))
    assert bench.step_change(shapes, 15) == pytest.approx(expected, abs=1e-4)
    assert bench.step_change(shapes, 8) == pytest.approx(0, abs=1e-4)


def test_lsb_lead_reads_an_earlier_lsb_step_with_its_sign(tmp_path):
    path = tmp_path / "switching.dat"
    write_switching(path, taus={("msb", 1, "rise"): 1.0e-9, ("msb", 1, "fall"): 1.0e-9})
    shapes, _, halves = bench.steps(path, VDD)
    # half of a delayed exponential is reached tau ln 2 after its start
    assert bench.lsb_lead_ps(halves) == pytest.approx(1e3 * np.log(2) * 0.5, rel=0.02)
    write_switching(path, taus={("lsb", 1, "rise"): 1.0e-9, ("lsb", 1, "fall"): 1.0e-9})
    shapes, _, halves = bench.steps(path, VDD)
    assert bench.lsb_lead_ps(halves) == pytest.approx(-1e3 * np.log(2) * 0.5, rel=0.02)


def test_a_step_that_never_reaches_half_fails():
    t = np.arange(20) * 0.5e-9
    with pytest.raises(ValueError):
        bench.half_time_ns(t, np.full(20, 0.3), 0.0)


def test_switching_run_with_swapped_outputs_fails(tmp_path):
    path = tmp_path / "switching.dat"
    write_switching(path, swap=True)
    with pytest.raises(ValueError, match="wrong way"):
        bench.steps(path, VDD)


@pytest.mark.parametrize("move, size", [(("msb", 15, "rise"), 14 / 15), (("msb", 8, "fall"), 7 / 8),
                                        (("msb", 1, "fall"), 0.9), (("lsb", 1, "rise"), 0.5)])
def test_a_line_that_did_not_switch_fails(tmp_path, move, size):
    path = tmp_path / "switching.dat"
    write_switching(path, sizes={move: size})
    with pytest.raises(ValueError, match="did not switch"):
        bench.steps(path, VDD)


def test_switching_run_with_the_reset_asserted_fails(tmp_path):
    path = tmp_path / "switching.dat"
    write_switching(path, rsta=VDD)
    with pytest.raises(ValueError, match="reset"):
        bench.steps(path, VDD)


def test_missing_switching_run_fails(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError, OSError)):
        bench.steps(tmp_path / "absent.dat", VDD)


def test_switching_run_without_the_clock_fails(tmp_path):
    path = tmp_path / "switching.dat"
    write_switching(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["time v(ckb) v(outp) v(outn) v(rsta) v(ena)"] + lines[1:]) + "\n")
    with pytest.raises(ValueError):
        bench.steps(path, VDD)


def test_the_sequence_moves_each_held_lsb_unit_never():
    held = bench.held_lsb_units()
    assert bench.DRIVEN_LSB not in held and len(held) == 14
    assert [count for kind, count, _ in bench.moves() if kind == "msb"] == [1, 1, 8, 15, 15, 8]


def test_the_switching_deck_feeds_every_line_from_its_own_blocks():
    deck = bench.switching_deck("* header", "* cells", VDD).splitlines()
    instances = [line.split() for line in deck if line and line[0] in "XVCI"]
    by_cell = {}
    for fields in instances:
        by_cell.setdefault(fields[-1] if fields[0][0] == "X" else fields[0][0], []).append(fields)
    # 15 MSB lines and one LSB line, each pin through a kit buffer, an input buffer and a shifter;
    # EN and the clock the same way
    assert len(by_cell["switch_driver"]) == 16
    assert len(by_cell["input_buffer"]) == len(by_cell["level_shifter"]) == len(by_cell["sg13g2_buf_2"]) == 18
    assert len(by_cell["msb_cell"]) == 15 and len(by_cell["unit_cell"]) == 15
    assert len(by_cell["clock_buffer"]) == 1 and len(by_cell["bias_core"]) == 1 and len(by_cell["voff_buffer"]) == 1
    # no ideal current source stands in for the array
    assert "I" not in by_cell
    wires = {fields[1]: fields[3] for fields in instances if fields[0].startswith("CW") and fields[1].startswith("sw")}
    assert all(wires[f"sw{side}m{cell}"] == "300f" for cell in range(15) for side in "pn")
    assert wires["swpl7"] == wires["swnl7"] == "30f"
