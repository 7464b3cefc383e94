import numpy as np
import pytest

from benches import netlist, startup

from tests.test_post import US, VDD, VDDD, startup_record, write_wrdata


def test_deck_puts_header_and_cells_in_place_of_the_macro(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text("title line\n.include $ROOT/cells/daptrim.spice\nX1 a b daptrim\n.end\n")
    text = startup.deck(path, "* header", "* cells")
    assert text.splitlines() == ["title line", "* header", "* cells", "X1 a b daptrim", ".end"]


def test_deck_without_the_macro_include_fails(tmp_path):
    path = tmp_path / "case.sp"
    path.write_text("title line\nX1 a b daptrim\n.end\n")
    with pytest.raises(RuntimeError, match="exactly once"):
        startup.deck(path, "", "")


def test_committed_decks_include_the_macro_once():
    for name, _ in startup.CASES.values():
        assert startup.deck(startup.ROOT / "benches" / f"{name}.sp", "", "")


def test_columns_refuses_a_missing_vector(tmp_path):
    t, columns = startup_record(0.3 * US, 0.3 * US)
    write_wrdata(tmp_path / "startup_a.dat", t, {name: columns[name] for name in ("v(en_a)", "v(outp_a)")})
    with pytest.raises(RuntimeError, match="no column v\\(outn_a\\)"):
        startup.columns(tmp_path / "startup_a.dat", startup.CASES["a"][1])


def fake_ngspice(monkeypatch, returncode=0, stderr=""):
    class Result:
        stdout = ""

    Result.returncode = returncode
    Result.stderr = stderr
    monkeypatch.setattr(netlist.subprocess, "run", lambda *args, **kwargs: Result())


@pytest.mark.parametrize("returncode, stderr", [(1, ""), (0, "Error: timestep too small\n"),
                                                (0, "tran simulation(s) aborted\n")])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, returncode, stderr):
    fake_ngspice(monkeypatch, returncode, stderr)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        netlist.run_ngspice(tmp_path, "startup_a", "deck")


def test_main_prints_the_figures_of_both_records(tmp_path, monkeypatch, capsys):
    t, columns = startup_record(0.5 * US, 0.3 * US)
    write_wrdata(tmp_path / "startup_a.dat", t, {name: columns[name] for name in startup.CASES["a"][1]})
    ramp = {"v(vdda)": columns["v(vdda_b)"], "v(outp_b)": columns["v(outp_b)"], "v(outn_b)": columns["v(outn_b)"]}
    write_wrdata(tmp_path / "startup_b.dat", t, ramp)
    (tmp_path / "header").write_text("* header\n")
    (tmp_path / "netlist").write_text("* cells\n")
    fake_ngspice(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    startup.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    settle_a = 2.3 - 2.0 + 0.5 * np.log(255)
    assert float(printed["settle_a_us"]) == pytest.approx(settle_a, abs=0.01)
    assert float(printed["settle_us"]) == max(float(printed["settle_a_us"]), float(printed["settle_b_us"]))
