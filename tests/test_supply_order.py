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
