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


def write_switching(path, v_on=0.01, v_off=-0.01, swap=False):
    t = np.arange(0, 52.05e-9, 0.05e-9)
    cka = np.where(((t > 2.05e-9) & (t < 8.05e-9)) | ((t > 12.05e-9) & (t < 28.05e-9)) | (t > 32.05e-9), 0.0, 3.3)
    vdiff = np.where(t < 12.2e-9, v_off, np.where(t < 32.2e-9, v_on, v_off))
    outp, outn = 0.2 + vdiff / 2, 0.2 - vdiff / 2
    if swap:
        outp, outn = outn, outp
    with open(path, "w") as f:
        f.write(" time v(cka) time v(outp) time v(outn)\n")
        for row in zip(t, cka, t, outp, t, outn):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_switching_run_gives_normalised_steps(tmp_path):
    path = tmp_path / "msb_cell.dat"
    write_switching(path)
    rise, fall = bench.shapes(path, 3.3)
    assert rise[0] == pytest.approx(0, abs=1e-9) and rise[-1] == pytest.approx(1, abs=1e-9)
    assert fall[0] == pytest.approx(0, abs=1e-9) and fall[-1] == pytest.approx(1, abs=1e-9)


def test_switching_run_with_swapped_outputs_fails(tmp_path):
    path = tmp_path / "msb_cell.dat"
    write_switching(path, swap=True)
    with pytest.raises(ValueError, match="up and back down"):
        bench.shapes(path, 3.3)


def test_missing_switching_run_fails(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError, OSError)):
        bench.shapes(tmp_path / "absent.dat", 3.3)
