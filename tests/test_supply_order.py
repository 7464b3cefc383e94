import subprocess

import pytest

from benches import supply_order

LOG = """final_c_v = 0.39994
settle_c_us = 0.28689
peak_c_v = 0.50341
lowest_c_v = 1.9563e-06
peak_output_v = 0.50341
lowest_output_v = 1.9563e-06
case c: 1712 s of CPU
"""


def test_read_log_takes_the_figures_and_cpu(tmp_path):
    (tmp_path / "tt.log").write_text(LOG)
    figures, cpu = supply_order.read_log(tmp_path / "tt.log")
    assert figures["settle_c_us"] == pytest.approx(0.28689)
    assert figures["lowest_c_v"] == pytest.approx(1.9563e-06)
    assert cpu == 1712


@pytest.mark.parametrize("log, message", [
    (LOG.replace("settle_c_us = 0.28689\n", ""), "no settle_c_us"),
    (LOG.replace("0.50341", "nan0.5", 1), "not a number"),
    (LOG.replace("0.50341", "nan", 1), "not a number"),
    (LOG.replace("case c: 1712 s of CPU\n", ""), "0 times"),
    ("", "no settle_c_us"),
])
def test_read_log_fails_on_a_short_or_garbled_log(tmp_path, log, message):
    (tmp_path / "tt.log").write_text(log)
    with pytest.raises(ValueError, match=message):
        supply_order.read_log(tmp_path / "tt.log")


def test_main_writes_a_row_for_each_corner_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "tt.log").write_text(LOG)
    (tmp_path / "ss_hot.log").write_text(LOG.replace("0.28689", "0.5"))
    out = tmp_path / "record.md"
    supply_order.main([str(tmp_path), str(out), "tt", "ss_hot"])
    rows = [line for line in out.read_text().splitlines() if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert rows == ["| tt | 0.287 | 0.3999 | 0.503 | 0.00 | 28.5 |", "| ss_hot | 0.500 | 0.3999 | 0.503 | 0.00 | 28.5 |"]
    (tmp_path / "ss_cold.txt").write_text("supply_order ss_cold: ngspice failed on x.sp\nNot a sign-off.\n")
    with pytest.raises(SystemExit, match="ss_cold, ff_cold"):
        supply_order.main([str(tmp_path), str(out)])
    text = out.read_text()
    assert "| ss_cold | no value: supply_order ss_cold: ngspice failed on x.sp |" in text
    assert "| ff_cold | no value: no log in" in text
    assert "| tt | 0.287 |" in text


@pytest.mark.parametrize("log, reason", [
    ("Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n"
     "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with q1\n", "no operating point"),
    ("doAnalyses: TRAN:  Timestep too small; time = 6.08528e-07, timestep = 1.25e-20: trouble with q1\n",
     "the transient stopped with timestep too small at 0.609 us"),
])
def test_a_failed_corner_gives_the_simulators_reason(tmp_path, log, reason):
    (tmp_path / "tt.log").write_text(LOG)
    (tmp_path / "ff_cold.ngspice.log").write_text(log)
    (tmp_path / "ff_cold.txt").write_text("supply_order ff_cold: ngspice failed on x.sp\n")
    out = tmp_path / "record.md"
    with pytest.raises(SystemExit, match="ff_cold"):
        supply_order.main([str(tmp_path), str(out), "tt", "ff_cold"])
    assert f"| ff_cold | no value: {reason}" in out.read_text()


def test_an_ngspice_log_without_a_known_failure_falls_back_to_signoff_output(tmp_path):
    (tmp_path / "ss_cold.ngspice.log").write_text("Note: Simulation executed from .control section\n")
    (tmp_path / "ss_cold.txt").write_text("supply_order ss_cold: the command exited with 1\n")
    assert supply_order.failure(tmp_path, "ss_cold") == "supply_order ss_cold: the command exited with 1"


def test_the_page_names_the_given_commit(tmp_path):
    (tmp_path / "tt.log").write_text(LOG)
    out = tmp_path / "record.md"
    first = subprocess.run(["git", "rev-list", "--max-parents=0", "HEAD"], capture_output=True, text=True,
                           check=True).stdout.split()[0]
    short = subprocess.run(["git", "rev-parse", "--short", first], capture_output=True, text=True,
                           check=True).stdout.strip()
    supply_order.main(["--commit", first, str(tmp_path), str(out), "tt"])
    assert f"at commit {short} " in out.read_text()
    with pytest.raises(SystemExit):
        supply_order.main(["--commit"])
