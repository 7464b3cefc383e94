"""The die model of static linearity, and the linearity bench's reading of its run."""
import numpy as np
import pytest

from benches import linearity as bench
from model import dies


def ideal():
    return np.full(dies.MSB_CELLS, 16.0), np.ones(dies.LSB_UNITS)


def test_ideal_die_is_linear():
    inl, dnl = dies.inl_dnl(*ideal())
    assert inl.shape == (256,) and dnl.shape == (255,)
    assert np.max(np.abs(inl)) < 1e-12 and np.max(np.abs(dnl)) < 1e-12


def test_one_lsb_unit_ten_percent_high():
    msb, lsb = ideal()
    lsb[0] = 1.1
    inl, dnl = dies.inl_dnl(msb, lsb)
    step = 255.1 / 255
    # code 1 turns on the high unit alone; code 16 trades the 15 LSB units for one MSB cell
    assert inl[1] == pytest.approx(1.1 / step - 1, abs=1e-12)
    assert dnl[0] == pytest.approx(1.1 / step - 1, abs=1e-12)
    assert dnl[15] == pytest.approx(0.9 / step - 1, abs=1e-12)
    assert dies.worst(dnl) == pytest.approx(1 - 0.9 / step, abs=1e-12)
    assert inl[0] == 0 and inl[255] == pytest.approx(0, abs=1e-12)


def test_one_msb_cell_high_bows_the_line_at_its_codes():
    msb, lsb = ideal()
    msb[7] = 17.0
    inl, dnl = dies.inl_dnl(msb, lsb)
    step = 256 / 255
    # MSB cell 7 comes on at code 128
    assert inl[127] == pytest.approx(127 / step - 127, abs=1e-12)
    assert inl[128] == pytest.approx(129 / step - 128, abs=1e-12)
    assert dnl[127] == pytest.approx(2 / step - 1, abs=1e-12)


def test_worst_takes_the_magnitude_in_either_order():
    values = np.array([0.2, -0.3, 0.1])
    assert dies.worst(values) == pytest.approx(0.3)
    assert dies.worst(values[::-1]) == pytest.approx(0.3)
    assert dies.worst(-values) == pytest.approx(0.3)


def test_three_sigma_is_the_same_whatever_the_die_order():
    per_die = np.linspace(0, 1, 10_001)
    assert dies.three_sigma(per_die) == pytest.approx(0.9973)
    assert dies.three_sigma(per_die[::-1]) == pytest.approx(0.9973)


def test_figures_at_the_architecture_sigma():
    # one percent gives 3-sigma INL 0.29 and DNL 0.21 LSB over 10,000 dies
    inl, dnl = dies.linearity(0.01)
    assert inl == pytest.approx(0.29, abs=0.01)
    assert dnl == pytest.approx(0.21, abs=0.01)


def test_twice_the_sigma_gives_twice_the_figures():
    low, high = dies.linearity(0.005), dies.linearity(0.01)
    assert high[0] / low[0] == pytest.approx(2, rel=0.02)
    assert high[1] / low[1] == pytest.approx(2, rel=0.02)


def test_sigma_of_a_known_record():
    currents = np.array([15e-6 * (1 + 0.01 * s) for s in (-1, 1) * 20])
    assert dies.unit_sigma(currents) == pytest.approx(0.01 * np.sqrt(40 / 39), rel=1e-9)


@pytest.mark.parametrize("sigma", [-0.01, 0.6, float("nan"), "0.01", None])
def test_bad_sigma_fails(sigma):
    with pytest.raises(ValueError):
        dies.draw_dies(sigma)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dies.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["# header\n" + "1.5e-5\n" * 40 + "1.5e-5 uA\n",
                                  "1.5e-5\n" * 10,
                                  "1.5e-5\n" * 40 + "-1e-6\n",
                                  "1.5e-5\n" * 40 + "nan\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        dies.read_record(path)


def test_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# unit currents\n" + "".join(f"{15e-6 * (1 + 0.01 * s):.9e}\n" for s in (-1, 1) * 20))
    assert dies.unit_sigma(dies.read_record(path)) == pytest.approx(0.01 * np.sqrt(40 / 39), rel=1e-6)


# the bench's reading of its run

def wrdata(tmp_path, names, values):
    path = tmp_path / "currents.dat"
    path.write_text(" ".join(names) + "\n" + " ".join(f"{v:.6e}" for v in values) + "\n")
    return path


def test_bench_reads_every_unit_by_name(tmp_path):
    names = ["vdda"] + [f"i(vo{unit:03d})" for unit in range(bench.UNITS)][::-1]
    values = [3.3] + [1e-6 * unit for unit in range(bench.UNITS)][::-1]
    currents = bench.unit_currents(wrdata(tmp_path, names, values))
    assert currents[0] == 0 and currents[200] == pytest.approx(200e-6)


def test_bench_fails_on_a_missing_unit(tmp_path):
    names = ["vdda"] + [f"i(vo{unit:03d})" for unit in range(bench.UNITS - 1)]
    with pytest.raises(ValueError, match="vo254"):
        bench.unit_currents(wrdata(tmp_path, names, [1e-5] * len(names)))


def test_bench_fails_on_a_short_line(tmp_path):
    names = ["vdda"] + [f"i(vo{unit:03d})" for unit in range(bench.UNITS)]
    with pytest.raises(ValueError, match="names"):
        bench.unit_currents(wrdata(tmp_path, names, [1e-5] * 100))


def test_bench_deck_writes_every_unit_apart():
    text = bench.deck("* header", "* cells")
    units = [line for line in text.splitlines() if line.startswith("XU")]
    assert len(units) == bench.UNITS and len({line.split()[0] for line in units}) == bench.UNITS
    assert not any(" m=" in line for line in units)
    # default trim code 16 through the trim pins' shifters: only TRIM4 high
    assert "XBIAS vdda 0 vref ena trim4_a trim3_a trim2_a trim1_a trim0_a drive drive" in text
    assert "VTRIM4 trim4_src 0 {vddd}" in text and "VTRIM3 trim3_src 0 0" in text
    assert "VTRIM0 trim0_src 0 0" in text


def test_thermometer_splits_the_code_into_msb_cells_and_lsb_units():
    msb, lsb = dies.thermometer(0x5A)
    assert msb.tolist() == [1] * 5 + [0] * 10
    assert lsb.tolist() == [1] * 10 + [0] * 5
    msb, lsb = dies.thermometer(np.array([0, 255]))
    assert msb.sum(axis=1).tolist() == [0, 15] and lsb.sum(axis=1).tolist() == [0, 15]


# the drawn array's segment currents

def test_segment_sigma_of_known_currents():
    # LSB units at +-1%, MSB cells exact: the pooled variance holds the LSB units alone
    lsb = np.array([1.01, 0.99] * 7 + [1.0])
    msb = np.full(dies.MSB_CELLS, 16.0)
    assert dies.segment_sigma(msb, lsb) == pytest.approx(np.sqrt(14e-4 / 29), rel=1e-9)


def test_segment_sigma_weights_an_msb_cell_by_its_sixteen_units():
    # one MSB cell 1.6% high is a unit mean 0.1% high, counted 16 times
    msb = np.full(dies.MSB_CELLS, 16.0)
    msb[3] = 16.0 * 1.001
    lsb = np.ones(dies.LSB_UNITS)
    mean = (msb.sum() + lsb.sum()) / 255
    squares = 14 * 16 * (1 - mean) ** 2 + 16 * (1.001 - mean) ** 2 + 15 * (1 - mean) ** 2
    assert dies.segment_sigma(msb, lsb) == pytest.approx(np.sqrt(squares / 29) / mean, rel=1e-9)
    # the same deviation on one LSB unit counts once
    msb[3], lsb[3] = 16.0, 1.001
    assert dies.segment_sigma(msb, lsb) < 0.3 * np.sqrt(squares / 29)


@pytest.mark.parametrize("msb, lsb", [(np.full(14, 16.0), np.ones(15)),
                                      (np.full(15, 16.0), np.ones(16)),
                                      (np.full(15, 16.0), np.r_[np.ones(14), -1.0]),
                                      (np.full(15, 16.0), np.r_[np.ones(14), np.nan])])
def test_segment_sigma_refuses_a_bad_record(msb, lsb):
    with pytest.raises(ValueError):
        dies.segment_sigma(msb, lsb)


def sweep(tmp_path, points):
    path = tmp_path / "segments.dat"
    path.write_text(" v-sweep i(vop)\n" + "".join(f"{p:.8e} {c:.8e}\n" for p, c in points))
    return path


def test_array_bench_reads_each_segment_above_the_base(tmp_path):
    points = [(0, 1e-10)] + [(n, 16e-6 * (16 if n <= 15 else 1) + n * 1e-9) for n in range(1, 31)]
    base, currents = bench.segment_currents(sweep(tmp_path, points[::-1]))
    assert base == pytest.approx(1e-10)
    assert currents["M0"] == pytest.approx(256e-6 + 1e-9 - 1e-10)
    assert currents["M14"] == pytest.approx(256e-6 + 15e-9 - 1e-10)
    assert currents["L0"] == pytest.approx(16e-6 + 16e-9 - 1e-10)
    assert currents["L14"] == pytest.approx(16e-6 + 30e-9 - 1e-10)


def test_array_bench_fails_on_a_missing_point(tmp_path):
    points = [(n, 1e-5) for n in range(31) if n != 17]
    with pytest.raises(ValueError, match="17"):
        bench.segment_currents(sweep(tmp_path, points))


def test_array_bench_fails_on_a_garbled_point(tmp_path):
    path = sweep(tmp_path, [(n, 1e-5) for n in range(31)])
    path.write_text(path.read_text() + "3.5 1e-5\n")
    with pytest.raises(ValueError):
        bench.segment_currents(path)


def test_array_deck_steers_each_segment_alone():
    text = bench.array_deck("* header", "* cells")
    assert "dc vsel 0 30 1" in text
    # segment 4 is MSB cell 3: its SWP line goes low when VSEL stands at 4
    assert "BM3 onm3 0 V = abs(V(sel) - 4) < 0.5 ? 1 : -1" in text
    assert "Sswpm3lo swpm3 0 onm3 0 line_switch" in text
    assert "Sswpm3hi swpm3 voff 0 onm3 line_switch" in text
    assert "Sswnm3lo swnm3 0 0 onm3 line_switch" in text
    assert "Sswnl14hi swnl14 voff onl14 0 line_switch" in text
    ports = [line for line in text.splitlines() if line.startswith("XARRAY")][0].split()[1:-1]
    assert len(ports) == 66 and ports[-2:] == ["op", "mid"] and ports[4] == "swpm0" and ports[34] == "swpl0"
