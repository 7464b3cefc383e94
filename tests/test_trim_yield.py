"""The trim-yield report and its reading of a stopped run's logs."""
import pytest

from benches import trim_yield
from tests.test_fs_trim import latch_log


def deck_log(fs):
    """A corner deck's log with every slave holding and the given full scale."""
    text = latch_log(255) + latch_log(0)
    return text + f"outp_255 = {0.2 + fs / 4:e}\noutn_255 = {0.2 - fs / 4:e}\n" \
                  f"outp_0 = {0.2 - fs / 4:e}\noutn_0 = {0.2 + fs / 4:e}\n"


MADE_BY = "0123456789abcdef"


def write_sample(work, seed, code, values, made_by=MADE_BY):
    folder = work / f"seed{seed:02d}"
    folder.mkdir(parents=True)
    if made_by is not None:
        (folder / trim_yield.RECORD).write_text(f"seed = {seed}\ncells_and_decks = {made_by}\n")
    for (corner, vdd, vddd), fs in values.items():
        (folder / f"{corner}_{vdd}_{vddd}_trim{code}.log").write_text(deck_log(fs))


def full(fs):
    return {(corner, vdd, vddd): fs for corner in trim_yield.CORNERS for vdd, vddd in trim_yield.SUPPLIES}


def test_collect_reads_back_full_scale_and_code(tmp_path):
    values = full(0.80)
    values[("ss_hot", 3.0, 1.08)] = 0.79
    write_sample(tmp_path, 3, 15, values)
    results = trim_yield.collect(tmp_path, MADE_BY)
    code, points = results[3]
    assert code == 15
    assert points[("ss_hot", 3.0, 1.08)] == pytest.approx(0.79, rel=1e-6)
    assert points[("tt", 3.6, 1.32)] == pytest.approx(0.80, rel=1e-6)


def test_an_unfinished_sample_is_left_out(tmp_path):
    values = full(0.80)
    del values[("ff_cold", 3.6, 1.32)]
    write_sample(tmp_path, 4, 16, values)
    assert trim_yield.collect(tmp_path, MADE_BY) == {}


def test_a_garbled_log_fails(tmp_path):
    write_sample(tmp_path, 5, 16, full(0.80))
    log = next((tmp_path / "seed05").glob("tt_3.0_1.08_*.log"))
    log.write_text(log.read_text().replace("outp_255 =", "outp_255 = x"))
    with pytest.raises(RuntimeError):
        trim_yield.collect(tmp_path, MADE_BY)


@pytest.mark.parametrize("low, high", [(0.783, 0.817), (0.817, 0.783)])
def test_report_counts_a_sample_outside_two_percent_in_either_direction(low, high):
    results = {1: (16, full(0.80)), 2: (15, full(0.80)), 3: (17, full(0.80))}
    results[2][1][("ss_cold", 3.0, 1.08)] = low
    results[3][1][("ff_cold", 3.6, 1.32)] = high
    text = trim_yield.report(results, "test", MADE_BY, asked=3)
    assert "| tt | 3 of 3 | 100.0% |" in text
    assert "| ss_cold | 2 of 3 | 66.7% |" in text
    assert "| ff_cold | 2 of 3 | 66.7% |" in text
    assert "| 2 | 15 | ss_cold |" in text and "| 3 | 17 | ff_cold |" in text


def test_report_of_a_stopped_run_says_so():
    text = trim_yield.report({1: (16, full(0.80))}, "test", MADE_BY, asked=40)
    assert "stopped after 1" in text



def test_resume_reads_a_finished_sample_without_running_it(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_yield, "netlist", lambda: "cells")
    write_sample(tmp_path, 6, 14, full(0.81), made_by=trim_yield.provenance("cells"))

    def no_run(*args):
        raise AssertionError("a finished sample was run again")
    monkeypatch.setattr(trim_yield, "full_scale", no_run)
    seed, code, points, reused = trim_yield.sample((6, tmp_path, True))
    assert (seed, code, reused) == (6, 14, True)
    assert points[("ff_cold", 3.0, 1.32)] == pytest.approx(0.81, rel=1e-6)


def test_resume_runs_an_unfinished_sample_from_the_start(tmp_path, monkeypatch):
    values = full(0.80)
    del values[("tt", 3.0, 1.08)]
    write_sample(tmp_path, 7, 16, values)
    calls = []

    def fake(workdir, header, cells, trim, tag):
        calls.append(tag)
        return 0.80 * (1 + (16 - trim) / 100)
    monkeypatch.setattr(trim_yield, "full_scale", fake)
    monkeypatch.setattr(trim_yield, "netlist", lambda: "")
    seed, code, points, reused = trim_yield.sample((7, tmp_path, True))
    assert code == 16 and not reused and "tt" in calls and len([c for c in calls if c != "tt"]) == 16
    assert not list((tmp_path / "seed07").glob("*_trim16.log"))


def test_report_names_the_samples_read_back():
    text = trim_yield.report({1: (16, full(0.80)), 2: (16, full(0.80))}, "test", MADE_BY, asked=2, reused=[2])
    assert "1 of the samples (seeds 2) were read back" in text and "the others were run here" in text
    assert "read back" not in trim_yield.report({1: (16, full(0.80))}, "test", MADE_BY, asked=1)


def test_seed_ranges():
    assert trim_yield.seed_ranges([7, 1, 2, 3, 9, 10]) == "1 to 3, 7, 9 to 10"
    assert trim_yield.seed_ranges([4]) == "4"


def fake_run(calls):
    def run(workdir, header, cells, trim, tag):
        calls.append(tag)
        return 0.80 * (1 + (16 - trim) / 100)
    return run


@pytest.mark.parametrize("made_by", ["fedcba9876543210", None])
def test_resume_refuses_a_sample_of_other_cells_or_without_a_record(tmp_path, monkeypatch, made_by):
    monkeypatch.setattr(trim_yield, "netlist", lambda: "cells")
    write_sample(tmp_path, 8, 12, full(0.79), made_by=made_by)
    calls = []
    monkeypatch.setattr(trim_yield, "full_scale", fake_run(calls))
    seed, code, points, reused = trim_yield.sample((8, tmp_path, True))
    assert not reused and code == 16 and len(calls) > 16
    assert trim_yield.recorded(tmp_path / "seed08") == trim_yield.provenance("cells")


def test_collect_and_refused_split_the_folder_by_cells(tmp_path):
    write_sample(tmp_path, 1, 16, full(0.80))
    write_sample(tmp_path, 2, 16, full(0.80), made_by="fedcba9876543210")
    write_sample(tmp_path, 3, 16, full(0.80), made_by=None)
    assert list(trim_yield.collect(tmp_path, MADE_BY)) == [1]
    assert trim_yield.refused(tmp_path, MADE_BY) == [2, 3]
    text = trim_yield.report(trim_yield.collect(tmp_path, MADE_BY), "make trim-yield", MADE_BY, asked=1,
                             reused=[1], others=[2, 3], at="abc1234")
    assert "`make trim-yield`" in text and "commit abc1234" in text and MADE_BY in text
    assert "2 samples (seeds 2 to 3) of other cells" in text


def test_a_garbled_record_fails(tmp_path):
    write_sample(tmp_path, 4, 16, full(0.80))
    (tmp_path / "seed04" / trim_yield.RECORD).write_text("seed = 4\ncells = \n")
    with pytest.raises(ValueError):
        trim_yield.collect(tmp_path, MADE_BY)


def test_provenance_follows_the_cells():
    assert trim_yield.provenance("cells A") == trim_yield.provenance("cells A")
    assert trim_yield.provenance("cells A") != trim_yield.provenance("cells B")
