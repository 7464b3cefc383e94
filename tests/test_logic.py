"""The logic bench's reading of the Icarus log."""
import pytest

from benches import logic

GOOD = "reset_unknowns = 0\nFAIL code at 5: ...\nchecks = 1096\nfailures = 3\n"


def test_reads_the_three_figures():
    assert logic.figures(GOOD) == {"reset_unknowns": 0, "checks": 1096, "failures": 3}


@pytest.mark.parametrize("text", [GOOD.replace("failures = 3\n", ""),
                                  GOOD + "failures = 0\n",
                                  GOOD.replace("checks = 1096", "checks = 40"),
                                  GOOD.replace("reset_unknowns = 0", "reset_unknowns = x"),
                                  ""])
def test_missing_repeated_short_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        logic.figures(text)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.SOURCES, "rtl", [tmp_path / "absent.sv"])
    with pytest.raises(FileNotFoundError):
        logic.run("rtl", tmp_path)


# the flow bench's reading of its logs

from benches import flow  # noqa: E402

ROUTE = "[INFO DRT-0199]   Number of violations = 34.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
TIMING = "".join(f"{name} = {value}\n" for name, value in zip(flow.TIMING, ("0.5543", "0.2703", "1.3352", "-0.0100")))


def test_route_takes_the_last_count():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations("Number of violations = 0.\nNumber of violations = 5.\n") == 5


def test_route_without_a_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0195] Start detailed routing.\n")


def test_slacks_keep_their_sign_and_corner():
    found = flow.slacks(TIMING)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.5543)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.01)


@pytest.mark.parametrize("text", [TIMING.replace("hold_slack_slow_ns = 0.2703\n", ""),
                                  TIMING + "setup_slack_fast_ns = 2.0000\n",
                                  TIMING.replace("1.3352", "nan")])
def test_missing_repeated_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        flow.slacks(text)
