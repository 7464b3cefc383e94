"""The trim law's steps, their extremes and the reading of a finished run."""
import pytest

from benches import trim_law
from tests.test_trim_yield import deck_log


def linear(step_v=0.0032):
    return {code: 0.74 + step_v * code for code in range(32)}


def test_steps_in_percent_of_full_scale():
    steps = trim_law.steps(linear())
    assert len(steps) == 31
    assert steps == pytest.approx([0.4] * 31)
    assert trim_law.outside(linear()) == []
    assert trim_law.outside(linear(0.0064)) == list(range(31))


@pytest.mark.parametrize("small_at, large_at", [(3, 20), (20, 3)])
def test_extremes_name_the_lower_code_of_each_pair(small_at, large_at):
    values = linear()
    for code in range(small_at + 1, 32):
        values[code] -= 0.0004
    for code in range(large_at + 1, 32):
        values[code] += 0.0016
    (low, low_at), (high, high_at) = trim_law.extremes(values)
    assert (low_at, high_at) == (small_at, large_at)
    assert low == pytest.approx(0.35) and high == pytest.approx(0.6)
    assert trim_law.outside(values) == [large_at]


def test_a_falling_step_reads_negative():
    values = linear()
    values[16], values[15] = values[15], values[16]
    (low, low_at), _ = trim_law.extremes(values)
    assert low_at == 15 and low == pytest.approx(-0.4)


def test_a_missing_or_bad_code_fails():
    values = linear()
    del values[31]
    with pytest.raises(ValueError):
        trim_law.steps(values)
    values = linear()
    values[7] = 0.0
    with pytest.raises(ValueError):
        trim_law.steps(values)


def test_read_folder_and_page(tmp_path):
    law = linear()
    for code in range(11, 32):
        law[code] -= 0.0004
    for code, volts in law.items():
        (tmp_path / f"code{code}.log").write_text(deck_log(volts))
    values = trim_law.read_folder(tmp_path)
    assert values[31] == pytest.approx(0.74 + 31 * 0.0032 - 0.0004, rel=1e-6)
    page = trim_law.page(values, "make trim-law")
    assert "smallest step is 0.350% (code 10 to 11)" in page and "Every step lies within" in page
    assert "| 31 | 0.83880 |  |" in page


def test_a_missing_or_garbled_log_fails(tmp_path):
    for code, volts in linear().items():
        (tmp_path / f"code{code}.log").write_text(deck_log(volts))
    (tmp_path / "code9.log").unlink()
    with pytest.raises(FileNotFoundError):
        trim_law.read_folder(tmp_path)
    (tmp_path / "code9.log").write_text(deck_log(0.77).replace("outp_255 =", "outp_255 = x"))
    with pytest.raises(RuntimeError):
        trim_law.read_folder(tmp_path)
