import pytest

from benches import fs_trim, netlist, write_decks
from benches.netlist import inline, typical_header

HEADER = """* ss_hot vdd=3.0 vddd=1.08
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=7
.temp 125
.param vdd=3.0
.param vddd=1.08
"""


def test_thermometer_of_known_codes():
    assert fs_trim.thermometer(0) == ([0] * 15, [0] * 15)
    assert fs_trim.thermometer(255) == ([1] * 15, [1] * 15)
    msb, lsb = fs_trim.thermometer(0x5A)
    assert msb == [1] * 5 + [0] * 10
    assert lsb == [1] * 10 + [0] * 5


def test_driver_states_name_every_driver():
    states = fs_trim.driver_states(0x10)
    assert len(states) == 30
    assert states["xa.xdrm00"] == 1 and states["xa.xdrm01"] == 0
    assert not any(states[f"xa.xdrl{i:02d}"] for i in range(15))


def latch_log(code, vdda=3.3, wrong=None):
    lines = [f"vdda_{code}           =  {vdda:e}"]
    for driver, bit in fs_trim.driver_states(code).items():
        value = vdda if bit else 0.01
        if driver == wrong:
            value = vdda / 2
        lines.append(f"{driver.replace('.', '_')}_{code}   =  {value:e} at= 1.1e-08")
    return "\n".join(lines) + "\n"


def test_latches_that_hold_their_code_pass():
    fs_trim.check_latches(latch_log(0xA7), 0xA7)


def test_a_metastable_latch_fails():
    with pytest.raises(RuntimeError, match="xdrl03"):
        fs_trim.check_latches(latch_log(0xA7, wrong="xa.xdrl03"), 0xA7)


def test_latches_read_against_the_wrong_code_fail():
    with pytest.raises(RuntimeError, match="not holding"):
        fs_trim.check_latches(latch_log(0xA7).replace("_167 ", "_122 ").replace("_167\t", "_122\t"), 0x7A)


def test_a_missing_latch_line_fails():
    log = "\n".join(line for line in latch_log(255).splitlines() if "xdrm14" not in line)
    with pytest.raises(RuntimeError, match="missing"):
        fs_trim.check_latches(log, 255)


def test_a_garbled_figure_fails():
    with pytest.raises(RuntimeError, match="not a number"):
        fs_trim.figure("outp_255 = failed\n", "outp_255")


def test_deck_writes_255_then_0_on_two_falling_edges():
    deck = fs_trim.deck("* header", "* cells", 16)
    # every thermometer line starts high and falls between the two clock edges
    for group in ("thm", "thl"):
        for i in range(15):
            assert (f"V{group}{i} {group}{i}_src 0 PWL(0 {{vddd}} {fs_trim.DATA_CHANGE_NS:g}n {{vddd}} "
                    f"{fs_trim.DATA_CHANGE_NS + 0.1:g}n 0)") in deck
    assert "Vclk clk_src 0 PWL(0 {vddd} 2n {vddd} 2.1n 0 8.5n 0 8.6n {vddd} 13n {vddd} 13.1n 0)" in deck
    assert fs_trim.FIRST_FALL_NS < fs_trim.RISE_NS < fs_trim.DATA_CHANGE_NS < fs_trim.SECOND_FALL_NS
    # trim code 16 is bit 4 alone
    assert "Vtrim4 trim4_src 0 {vddd}" in deck and "Vtrim0 trim0_src 0 0" in deck
    # reads 6 ns after each edge, every slave checked at both
    assert "meas tran outp_255 find v(outp) at=8n" in deck
    assert "meas tran outn_0 find v(outn) at=19n" in deck
    assert deck.count("find v(xa.xdr") == 60


def test_typical_header_swaps_sections_and_keeps_the_seed():
    typical = typical_header(HEADER)
    assert "cornerMOSlv.lib mos_tt\n" in typical
    assert "cornerMOShv.lib mos_tt_mismatch\n" in typical
    assert "res_typ" in typical and "cap_typ" in typical and "hbt_typ" in typical and "dio_tt" in typical
    assert "wcs" not in typical and "mos_ss" not in typical
    assert ".temp 27\n" in typical and ".param vdd=3.3\n" in typical and ".param vddd=1.2\n" in typical
    assert ".option seed=7" in typical


def test_typical_header_without_a_temperature_fails():
    with pytest.raises(ValueError, match="temp"):
        typical_header(HEADER.replace(".temp 125\n", ""))


def test_inline_skips_cells_already_defined(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    (tmp_path / "mid.spice").write_text(".subckt mid a b\nR1 a b 2k\n.ends mid\n")
    (tmp_path / "top.spice").write_text(".include leaf.spice\n.include mid.spice\n.subckt top a b\nX1 a b leaf\nX2 a b mid\n.ends top\n")
    text = inline(tmp_path / "top.spice", {"leaf"})
    assert ".subckt leaf" not in text
    assert ".subckt mid" in text and ".subckt top" in text


def test_inline_of_a_missing_file_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n.subckt top a\n.ends top\n")
    with pytest.raises(FileNotFoundError):
        inline(tmp_path / "top.spice", set())


def fake_ngspice(monkeypatch, stderr):
    class Result:
        returncode = 0
        stdout = "outp_255 = 0.4\n"

    Result.stderr = stderr
    monkeypatch.setattr(netlist.subprocess, "run", lambda *args, **kwargs: Result())


def test_a_solve_that_needed_gmin_stepping_still_serves(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Note: Starting dynamic gmin stepping\n")
    assert "outp_255" in netlist.run_ngspice(tmp_path, "point", "deck")


def test_an_ngspice_error_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Error: unknown subckt\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        netlist.run_ngspice(tmp_path, "point", "deck")


def test_full_scale_is_code_255_less_code_0(tmp_path, monkeypatch):
    log = latch_log(255) + latch_log(0) + "outp_255 = 0.41\noutn_255 = 0.01\noutp_0 = 0.012\noutn_0 = 0.405\n"

    class Result:
        returncode = 0
        stdout = log
        stderr = ""

    monkeypatch.setattr(netlist.subprocess, "run", lambda *args, **kwargs: Result())
    assert fs_trim.full_scale(tmp_path, "", "", 16, "tt") == pytest.approx(0.4 - (-0.393))


def nodesets(lines):
    found = {}
    for line in lines:
        assert line.startswith(".nodeset ")
        for item in line.split()[1:]:
            name, value = item.split("=")
            assert name not in found, f"{name} is set twice"
            found[name] = value
    return found


def test_state_nodesets_follow_data_slave_and_trim():
    data = {"xdrm00": 1, "xdrl07": 0}
    slaves = {"xdrm00": 0, "xdrl07": 1}
    found = nodesets(write_decks.state_nodesets("xa", data, slaves, clock_high=True, trim=0b00110))
    assert found["v(xa.dm0)"] == "{vdd}" and found["v(xa.dbm0)"] == "0"
    assert found["v(xa.xdrm00.master_q)"] == "{vdd}" and found["v(xa.xdrl07.master_q)"] == "0"
    # a slave at 0 leaves SWP at VOFF and SWN on; a slave at 1 the other way round
    assert found["v(xa.swpm0)"] == str(write_decks.VOFF_V) and found["v(xa.swnm0)"] == "0"
    assert found["v(xa.swpl7)"] == "0" and found["v(xa.swnl7)"] == str(write_decks.VOFF_V)
    assert found["v(xa.xdrl07.clock_late)"] == "{vdd}" and found["v(xa.cka)"] == "{vdd}"
    # bits 1 and 2 high take their slices out
    assert found["v(xa.trim1a)"] == "{vdd}" and found["v(xa.xbias.mid1)"] == "{vdd}"
    assert found["v(xa.trim0a)"] == "0" and found["v(xa.xbias.mid0)"] == write_decks.SLICE_IN["mid"]


def test_state_nodesets_with_the_clock_low_close_the_masters():
    found = nodesets(write_decks.state_nodesets("x", {"xdrm03": 0}, {"xdrm03": 0}, clock_high=False))
    assert found["v(x.cka)"] == "0" and found["v(x.xdrm03.clock_late)"] == "0"
    assert found["v(x.xdrm03.clock_b)"] == "{vdd}"


def test_a_driver_name_outside_the_array_fails():
    with pytest.raises(ValueError, match="xdrq00"):
        write_decks.state_nodesets("xa", {"xdrq00": 1}, {"xdrq00": 1}, clock_high=True)


def test_trim_ends_are_measured_at_one_typical_point():
    point = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.0", "SIGNOFF_VDDD": "1.08"}
    assert fs_trim.trim_ends_here(point)
    assert not fs_trim.trim_ends_here(point | {"SIGNOFF_VDD": "3.6"})
    assert not fs_trim.trim_ends_here(point | {"SIGNOFF_VDDD": "1.32"})
    assert not fs_trim.trim_ends_here(point | {"SIGNOFF_CORNER": "ss_hot"})


def test_trim_ends_without_the_supplies_fail():
    with pytest.raises(RuntimeError, match="SIGNOFF_VDDD is not set"):
        fs_trim.trim_ends_here({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.0"})
    with pytest.raises(RuntimeError, match="not a number"):
        fs_trim.trim_ends_here({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "three", "SIGNOFF_VDDD": "1.08"})
