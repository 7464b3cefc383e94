import os

import numpy as np
import pytest

from benches import netlist, startup
from model.measure import read_wrdata

from tests.test_post import EN_FALL, EN_RISE, US, VDD, VDDD, enable_record, ramp_record, removal_record, write_wrdata


@pytest.mark.parametrize("top", startup.TOPS)
def test_deck_inlines_its_top_cell_around_the_listed_cells(tmp_path, top):
    path = tmp_path / "case.sp"
    path.write_text(f"title line\n.include $ROOT/cells/{top}.spice\nX1 a b {top}\n.end\n")
    lines = startup.deck(path, "* header", "* cells").splitlines()
    assert lines[:3] == ["title line", "* header", "* cells"]
    assert f".subckt {top} " in "\n".join(lines).lower()
    assert lines[-2:] == [f"X1 a b {top}", ".end"]
    assert not any(line.startswith(".include $ROOT") for line in lines)


@pytest.mark.parametrize("body", [
    "X1 a b daptrim\n",
    ".include $ROOT/cells/daptrim.spice\n.include $ROOT/cells/dac_analog.spice\n",
    ".include $ROOT/cells/dac_analog.spice\n.include $ROOT/cells/dac_analog.spice\n",
])
def test_deck_without_exactly_one_top_fails(tmp_path, body):
    path = tmp_path / "case.sp"
    path.write_text("title line\n" + body + ".end\n")
    with pytest.raises(RuntimeError, match="exactly once"):
        startup.deck(path, "", "")


def test_committed_decks_include_one_top_each():
    tops = {case: next(top for top in startup.TOPS if startup.include(top) in
                       (startup.ROOT / "benches" / f"startup_{case}.sp").read_text()) for case in startup.CASES}
    assert tops == {"a": "dac_analog", "b": "dac_analog", "c": "daptrim", "d": "daptrim"}
    for case in startup.CASES:
        assert startup.deck(startup.ROOT / "benches" / f"startup_{case}.sp", "", "")


def test_committed_decks_save_the_vectors_the_bench_reads():
    for case, vectors in startup.CASES.items():
        text = (startup.ROOT / "benches" / f"startup_{case}.sp").read_text()
        saved = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
        assert saved == list(vectors)


def test_columns_refuses_a_missing_vector(tmp_path):
    t, columns = enable_record()
    del columns["v(outn_a)"]
    write_wrdata(tmp_path / "startup_a.dat", t, columns)
    with pytest.raises(RuntimeError, match="no column v\\(outn_a\\)"):
        startup.columns(tmp_path / "startup_a.dat", startup.CASES["a"])


def test_columns_refuses_a_garbled_record(tmp_path):
    t, columns = enable_record()
    write_wrdata(tmp_path / "startup_a.dat", t, columns)
    lines = (tmp_path / "startup_a.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "startup_a.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        startup.columns(tmp_path / "startup_a.dat", startup.CASES["a"])


def fake_ngspice(monkeypatch, returncode=0, stderr=""):
    class Result:
        stdout = ""

    Result.returncode = returncode
    Result.stderr = stderr
    monkeypatch.setattr(netlist.subprocess, "run", lambda *args, **kwargs: Result())


@pytest.mark.parametrize("returncode, stderr", [(1, ""), (0, "Error: timestep too small\n"),
                                                (0, "tran simulation(s) aborted\n"),
                                                (0, "doAnalyses: TRAN:  Timestep too small; time = 1.3e-06\n")])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, returncode, stderr):
    fake_ngspice(monkeypatch, returncode, stderr)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        netlist.run_ngspice(tmp_path, "startup_a", "deck")


def fake_ngspice_on_path(tmp_path, monkeypatch,
                         body='tail -n 1 "$2"\ncase "$2" in *fail*) exit 3;; esac\nexit 0\n'):
    """An ngspice running body; by default it writes its deck's last line to the log and exits
    with 3 if its deck's name says fail."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_decks_run_together_give_each_its_cpu(tmp_path, monkeypatch):
    fake_ngspice_on_path(tmp_path, monkeypatch)
    cpu = netlist.run_ngspice_together(tmp_path, {"startup_a": "* a\nran a", "startup_b": "* b\nran b"})
    assert sorted(cpu) == ["startup_a", "startup_b"]
    assert all(seconds >= 0 for seconds in cpu.values())
    assert (tmp_path / "startup_a.log").read_text() == "ran a"
    assert (tmp_path / "startup_b.log").read_text() == "ran b"


@pytest.mark.parametrize("texts, bad", [
    ({"startup_a": "* a\nok", "startup_fail": "* b\nok"}, "startup_fail.sp"),
    ({"startup_a": "* a\nError: timestep too small", "startup_b": "* b\nok"}, "startup_a.sp"),
    ({"startup_a": "* a\nok", "startup_b": "* b\ntran simulation(s) aborted"}, "startup_b.sp"),
])
def test_decks_run_together_fail_if_any_fails(tmp_path, monkeypatch, texts, bad):
    fake_ngspice_on_path(tmp_path, monkeypatch)
    with pytest.raises(RuntimeError, match=f"ngspice failed on .*{bad}") as failure:
        netlist.run_ngspice_together(tmp_path, texts)
    good = [name for name in texts if f"{name}.sp" != bad]
    assert all(f"{name}.sp" not in str(failure.value) for name in good)
    assert all((tmp_path / f"{name}.log").exists() for name in texts)


def bench_folder(tmp_path, monkeypatch, records):
    for case, (t, columns) in records.items():
        write_wrdata(tmp_path / f"startup_{case}.dat", t, {name: columns[name] for name in startup.CASES[case]})
    (tmp_path / "header").write_text("* header\n")
    (tmp_path / "netlist").write_text("* cells\n")
    monkeypatch.setattr(startup, "run_ngspice_together", lambda workdir, texts: dict.fromkeys(texts, 1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))


def test_main_prints_the_figures_of_the_cases_it_is_given(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, monkeypatch, {"a": enable_record(tau=0.08 * US), "b": ramp_record("b")})
    startup.main(["a", "b"])
    output = capsys.readouterr()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    settle_a = (0.05 * US + 0.08 * US * np.log(255)) / US
    assert printed["settle_a_us"] == pytest.approx(settle_a, abs=0.005)
    assert printed["settle_us"] == max(printed["settle_a_us"], printed["settle_b_us"])
    assert "off_d_us" not in printed and "settle_c_us" not in printed
    assert "case a:" in output.err and "case b:" in output.err


def test_main_runs_the_removal_case_alone(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, monkeypatch, {"d": removal_record()})
    startup.main(["d"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vdda_vddd_gone_ua"]) == pytest.approx(20, abs=0.5)
    assert "settle_us" not in printed


def test_main_fails_on_a_missing_record(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch, {"a": enable_record()})
    with pytest.raises(ValueError, match="cannot read"):
        startup.main(["a", "b"])


@pytest.mark.parametrize("cases", [[], ["e"], ["a", "a"]])
def test_main_refuses_unknown_or_repeated_cases(cases):
    with pytest.raises(SystemExit, match="usage"):
        startup.main(cases)


def test_enable_record_rises_where_the_decks_raise_en():
    from benches.write_decks import EN_FALL_NS, EN_RISE_NS
    assert EN_RISE == pytest.approx((EN_RISE_NS + 0.05) * 1e-9)
    assert EN_FALL == pytest.approx((EN_FALL_NS + 0.05) * 1e-9)


def settling_deck(final, tau_ns, ripple=0.0):
    """A Vdiff that settles to final from 0 with time constant tau_ns, with a 100 MHz ripple of
    the given peak size, under the start-up decks' control block with its early end."""
    from benches.write_decks import control
    source = f"V = {final} * (1 - exp(-time / {tau_ns}n)) + {ripple} * sin(2 * 3.14159265 * 1e8 * time)"
    lines = ["* settling test", f"BP outp 0 {source}", "RP outp 0 1k", "VN outn 0 0"]
    lines += control(3000, 1, ["v(outp)", "v(outn)"], "settle.dat", max_step_ns=1, method="trap",
                     until_settled=("v(outp)", "v(outn)", 300))
    return "\n".join(lines)


def record_end(tmp_path, text):
    netlist.run_ngspice(tmp_path, "settle", text)
    t, _, _ = read_wrdata(tmp_path / "settle.dat")
    return t[-1] * 1e9


@pytest.mark.parametrize("ripple", [0.0, 0.6e-3])
def test_a_deck_ends_once_its_output_has_settled(tmp_path, ripple):
    # 10 period means within 0.78 mV of each other: 0.4 exp(-(t - 0.1 us) / 0.1 us) (e - 1)
    # falls below 0.78 mV near 0.72 us, checked every 0.1 us from 0.3 us on
    end = record_end(tmp_path, settling_deck(0.4, 100, ripple))
    assert 700 < end < 901


@pytest.mark.parametrize("final, tau_ns", [(0.25, 100), (0.4, 1000)])
def test_a_deck_that_does_not_settle_runs_to_its_stop(tmp_path, final, tau_ns):
    # below code 255's level, or still moving at 3 us
    assert record_end(tmp_path, settling_deck(final, tau_ns)) == pytest.approx(3000, abs=1)


def test_decks_run_together_at_the_callers_niceness(tmp_path, monkeypatch):
    # neither case yields its core to the other: under CI's load a lower priority starved case a
    fake_ngspice_on_path(tmp_path, monkeypatch, body="nice\n")
    base = os.nice(0)
    netlist.run_ngspice_together(tmp_path, {"startup_a": "* a", "startup_b": "* b"})
    assert int((tmp_path / "startup_a.log").read_text()) == base
    assert int((tmp_path / "startup_b.log").read_text()) == base
