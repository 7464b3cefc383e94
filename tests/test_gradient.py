"""The array's orders under systematic errors, the VDDA strap mesh, and the gradient bench's reading of its run."""
import copy
import math
from collections import Counter

import numpy as np
import pytest

from benches import gradient as bench
from model import array_order, gradient
from model.array_order import SITES

STEP = 0.01 / (8 * math.sqrt(2))   # a 1% gradient's error per site pitch


def strip(direction, feeds, pitch=(10.0, 14.0), width=4.0):
    return {"site_um": pitch, "sites": SITES,
            "straps": [{"layer": "TopMetal1", "direction": direction, "width_um": width, "every_sites": 1}],
            "feeds": feeds, "tap": "each unit on its own strap"}


def mesh():
    return {"site_um": (13.0, 12.5), "sites": SITES,
            "straps": [{"layer": "Metal5", "direction": "vertical", "width_um": 5.0, "every_sites": 1},
                       {"layer": "TopMetal1", "direction": "horizontal", "width_um": 3.0, "every_sites": 2}],
            "feeds": ["left", "right"], "tap": "a via stack at each site"}


def site_of(order, kind, index, unit=0):
    return tuple(order.msb[index][unit]) if kind == "msb" else tuple(order.lsb[index])


# the drawn table

def test_every_drawn_site_is_used_once_with_the_drawn_counts():
    every = array_order.sites()
    assert len({(row, col) for row, col, _, _ in every}) == len(every) == SITES * SITES
    kinds = Counter(kind for _, _, kind, _ in every)
    assert kinds == {"msb": 15 * 16, "lsb": 15, "dummy": 1, "ring": 68}
    msb = Counter(index for _, _, kind, index in every if kind == "msb")
    lsb = Counter(index for _, _, kind, index in every if kind == "lsb")
    assert msb == {cell: 16 for cell in range(15)}
    assert lsb == {unit: 1 for unit in range(15)}


def test_the_three_orders_fill_the_grid():
    orders = gradient.orders()
    assert list(orders) == ["drawn", "rows", "raster"]
    drawn = orders["drawn"]
    assert array_order.role(*site_of(drawn, "lsb", 3)) == ("lsb", 3)
    assert array_order.role(*drawn.dummy) == ("dummy", None)
    assert all(array_order.role(*site) == ("msb", 9) for site in drawn.msb[9])
    rows = orders["rows"]
    assert {row for row, _ in rows.msb[4]} == {5} and rows.lsb[0] == (16, 1) and rows.dummy == (16, 16)
    raster = orders["raster"]
    # MSB cell 5 at place 5 (second row of a block, second column) of block 0 and block 15
    assert raster.msb[5][0] == (2, 2) and raster.msb[5][15] == (14, 14)
    assert raster.lsb[1] == (4, 8) and raster.dummy == (16, 16)


def test_an_order_with_a_unit_in_the_ring_fails():
    rows = gradient.row_order()
    lsb = list(rows.lsb)
    lsb[0] = (0, 5)
    with pytest.raises(ValueError, match="ring"):
        gradient.Order("bad", rows.msb, tuple(lsb), rows.dummy)


def test_an_order_with_two_units_on_one_site_fails():
    rows = gradient.row_order()
    with pytest.raises(ValueError, match="two units"):
        gradient.Order("bad", rows.msb, rows.lsb, rows.lsb[0])


@pytest.mark.parametrize("change", [lambda lsb: lsb[:14], lambda lsb: "R16C01",
                                    lambda lsb: (("16", 1),) + lsb[1:], lambda lsb: ((16.0, 1.0),) + lsb[1:],
                                    lambda lsb: ((16, 1, 0),) + lsb[1:]])
def test_a_garbled_order_fails(change):
    rows = gradient.row_order()
    with pytest.raises(ValueError, match="lsb"):
        gradient.Order("bad", rows.msb, change(rows.lsb), rows.dummy)


# terms

def test_linear_gradient_scale_and_sign():
    # R01C16 sits at x = 7.5, y = -7.5 pitches, R16C16 at the grid's corner site
    assert gradient.linear_gradient(0)[1, 16] == pytest.approx(7.5 * STEP, rel=1e-12)
    assert gradient.linear_gradient(90)[1, 16] == pytest.approx(-7.5 * STEP, rel=1e-12)
    assert gradient.linear_gradient(45)[16, 16] == pytest.approx(0.01 * 7.5 / 8, rel=1e-12)
    assert np.allclose(gradient.linear_gradient(195), -gradient.linear_gradient(15), atol=1e-15)


def test_bowl_is_nought_at_the_centre_and_one_percent_at_the_corner():
    assert gradient.bowl()[16, 16] == pytest.approx(0.01 * 2 * 7.5 ** 2 / 128, rel=1e-12)
    assert gradient.bowl()[8, 8] == pytest.approx(0.01 * 0.5 / 128, rel=1e-12)
    assert gradient.bowl()[16, 16] == gradient.bowl()[1, 1] == gradient.bowl()[1, 16]


def test_one_lsb_unit_high_gives_its_hand_inl():
    drawn = gradient.drawn_order()
    errors = np.zeros((SITES, SITES))
    errors[site_of(drawn, "lsb", 0)] = 0.01
    # code 1 turns on the high unit; the end-point line is 255.01 units tall
    assert gradient.worst_inl(drawn, errors) == pytest.approx(0.01 * 254 / 255.01, rel=1e-9)


def test_one_unit_of_the_last_msb_cell_high_gives_its_hand_inl():
    drawn = gradient.drawn_order()
    errors = np.zeros((SITES, SITES))
    errors[site_of(drawn, "msb", 14, unit=7)] = 0.01
    # the worst is code 239, the last before MSB cell 14 comes on, below the line
    assert gradient.worst_inl(drawn, errors) == pytest.approx(2.39 / 255.01, rel=1e-9)


def test_a_gradient_along_the_rows_leaves_the_row_order_msb_cells_equal():
    rows = gradient.row_order()
    cells, units = gradient.segment_currents(rows, gradient.linear_gradient(0))
    assert np.allclose(cells, 16, atol=1e-13)
    # what INL remains is the LSB row's own, at x = l - 7.5 pitches
    x = np.arange(15) - 7.5
    on = np.concatenate([[0], np.cumsum(1 + STEP * x)])
    full = 255 + STEP * x.sum()
    codes = np.arange(256)
    inl = (16 * (codes // 16) + on[codes % 16]) * 255 / full - codes
    assert gradient.worst_inl(rows, gradient.linear_gradient(0)) == pytest.approx(np.max(np.abs(inl)), rel=1e-9)


def test_a_gradient_across_the_rows_bows_the_row_order():
    # MSB cell k on drawn row k + 1 sits at y = k - 7.5 and the LSB row at 7.5; code 128 is the worst
    full = 255 - 7.5 * STEP
    hand = abs((128 - 512 * STEP) * 255 / full - 128)
    assert gradient.worst_inl(gradient.row_order(), gradient.linear_gradient(90)) == pytest.approx(hand, rel=1e-9)


def test_the_worst_direction_is_taken_whatever_the_order():
    rows = gradient.row_order()
    along = gradient.worst_inl(rows, gradient.linear_gradient(0))
    across = gradient.worst_inl(rows, gradient.linear_gradient(90))
    assert across > 10 * along
    assert gradient.linear_inl(rows, (0, 90)) == gradient.linear_inl(rows, (90, 0)) == across


def test_opposite_directions_give_nearly_the_same_inl():
    drawn = gradient.drawn_order()
    for angle in (0, 45, 120):
        there = gradient.worst_inl(drawn, gradient.linear_gradient(angle))
        back = gradient.worst_inl(drawn, gradient.linear_gradient(angle + 180))
        assert back == pytest.approx(there, rel=0.02)


def test_figures_of_the_three_orders():
    orders = gradient.orders()
    assert gradient.linear_inl(orders["drawn"]) == pytest.approx(0.0246, abs=0.0005)
    assert gradient.bowl_inl(orders["drawn"]) == pytest.approx(0.0102, abs=0.0005)
    assert gradient.linear_inl(orders["raster"]) == pytest.approx(0.127, abs=0.002)
    assert gradient.linear_inl(orders["rows"]) == pytest.approx(0.449, abs=0.002)


# VDDA strap mesh

def parabola(pitch, width, current):
    """Drop of a strap fed at both ends under a load spread evenly, at the site centres, plus the
    lump that the first half pitch carries: the half strip's whole current."""
    ohm_per_um = gradient.SHEET_MOHM["TopMetal1"]["typ"] * 1e-3 / width
    length = SITES * pitch
    x = (np.arange(SITES) + 0.5) * pitch
    return ohm_per_um * (current / pitch) * x * (length - x) / 2 + ohm_per_um * current * pitch / 8


@pytest.mark.parametrize("direction, feeds, pitch", [("vertical", ["bottom", "top"], 14.0),
                                                     ("horizontal", ["left", "right"], 10.0)])
def test_a_strip_fed_at_both_ends_drops_as_a_parabola(direction, feeds, pitch):
    current = 10e-6
    drop = gradient.mesh_drop(strip(direction, feeds), np.full((SITES, SITES), current))
    hand = parabola(pitch, 4.0, current)
    along = drop[:, 3] if direction == "vertical" else drop[3, :]
    assert along == pytest.approx(hand, rel=1e-9)
    # the drop of the strip's middle, the centre less an edge site, is the parabola's alone
    rise = parabola(pitch, 4.0, current)[8] - parabola(pitch, 4.0, current)[0]
    assert gradient.centre_drop(drop) - along[0] == pytest.approx(rise, rel=1e-9)


def test_a_strip_fed_from_below_raises_the_lower_units():
    drop = gradient.mesh_drop(strip("vertical", ["bottom"]), np.full((SITES, SITES), 10e-6))
    assert np.all(np.diff(drop[:, 5]) > 0)
    errors = gradient.vdda_errors(drop, 4.5)
    assert errors[1, 5] > 0 > errors[16, 5]
    assert errors[1, 5] == pytest.approx(4.5 * (gradient.centre_drop(drop) - drop[1, 5]), rel=1e-12)


def test_the_dummies_and_ring_draw_nothing():
    drawn = gradient.drawn_order()
    load = gradient.array_load(drawn)
    assert load.sum() == pytest.approx(4.0e-3, rel=1e-12)
    assert load[drawn.dummy] == 0 and load[0, :].sum() == load[:, 17].sum() == 0
    assert load[site_of(drawn, "lsb", 14)] == pytest.approx(4.0e-3 / 255)


def test_a_larger_sensitivity_scales_the_vdda_inl():
    drawn = gradient.drawn_order()
    low, drop = gradient.vdda_inl(drawn, mesh(), 2.0)
    high, _ = gradient.vdda_inl(drawn, mesh(), 4.0)
    assert 0 < drop < 1e-3
    assert high == pytest.approx(2 * low, rel=0.01)


def test_the_high_resistance_corner_drops_more():
    load = gradient.array_load(gradient.drawn_order())
    typical, high = (gradient.mesh_drop(mesh(), load, corner).max() for corner in ("typ", "wcs"))
    # the mesh is mostly Metal5 and TopMetal1, 88 to 103 and 18 to 21 mOhm per square
    assert 1.14 < high / typical < 1.18


def test_a_missing_layout_fails(monkeypatch):
    monkeypatch.setattr(gradient, "GEOMETRY_MODULE", "layout.no_such_array")
    with pytest.raises(FileNotFoundError, match="no_such_array"):
        gradient.drawn_geometry()


def garble(change):
    geometry = copy.deepcopy(mesh())
    change(geometry)
    return geometry


@pytest.mark.parametrize("geometry", [
    garble(lambda g: g.pop("feeds")),
    garble(lambda g: g.update(spare=1)),
    garble(lambda g: g.update(sites=16)),
    garble(lambda g: g.update(site_um=(13.0,))),
    garble(lambda g: g.update(site_um=(13.0, -1.0))),
    garble(lambda g: g.update(straps=[])),
    garble(lambda g: g["straps"][0].update(layer="Metal9")),
    garble(lambda g: g["straps"][0].update(direction="diagonal")),
    garble(lambda g: g["straps"][0].update(width_um="5")),
    garble(lambda g: g["straps"][0].update(width_um=20.0)),
    garble(lambda g: g["straps"][0].update(every_sites=4)),
    garble(lambda g: g["straps"][0].pop("every_sites")),
    garble(lambda g: g.update(feeds=["middle"])),
    garble(lambda g: g.update(feeds=["left", "left"])),
    garble(lambda g: g.update(tap="")),
    "straps",
])
def test_a_garbled_geometry_fails(geometry):
    with pytest.raises(ValueError):
        gradient.mesh_drop(geometry, np.zeros((SITES, SITES)))


def test_a_feed_that_meets_no_strap_fails():
    with pytest.raises(ValueError, match="left"):
        gradient.mesh_drop(strip("vertical", ["left"]), np.zeros((SITES, SITES)))


def test_a_garbled_load_or_corner_fails():
    with pytest.raises(ValueError):
        gradient.mesh_drop(mesh(), np.zeros((16, 16)))
    with pytest.raises(ValueError):
        gradient.mesh_drop(mesh(), np.zeros((SITES, SITES)), corner="nokit")
    with pytest.raises(ValueError):
        gradient.vdda_inl(gradient.drawn_order(), mesh(), float("nan"))


# the bench's reading of its run

def sweep(tmp_path, rows, names=("v-sweep", "i(vout)")):
    path = tmp_path / "sweep.dat"
    path.write_text(" ".join(names) + "\n" + "".join(f"{step:.8e} {current:.8e}\n" for step, current in rows))
    return path


def test_bench_reads_the_three_steps(tmp_path):
    path = sweep(tmp_path, [(-1e-3, 15.6e-6), (0, 15.67e-6), (1e-3, 15.74e-6)])
    assert bench.sweep_currents(path) == pytest.approx([15.6e-6, 15.67e-6, 15.74e-6])


@pytest.mark.parametrize("rows, names", [
    ([(-1e-3, 1e-5), (0, 1e-5)], ("v-sweep", "i(vout)")),
    ([(-1e-3, 1e-5), (0, 1e-5), (1e-3, 1e-5)], ("v-sweep", "i(vo)")),
    ([(-2e-3, 1e-5), (0, 1e-5), (2e-3, 1e-5)], ("v-sweep", "i(vout)")),
])
def test_bench_fails_on_a_garbled_sweep(tmp_path, rows, names):
    with pytest.raises(ValueError):
        bench.sweep_currents(sweep(tmp_path, rows, names))


def test_sensitivity_of_known_steps():
    # 0.45% per mV on a 15.69 uA unit
    nominal = 15.69e-6
    assert bench.sensitivity(nominal * 0.9955, nominal, nominal * 1.0045) == pytest.approx(4.5, rel=1e-9)


@pytest.mark.parametrize("below, above", [(1.0045, 0.9955), (0.9955, 1.0090), (1.0, 1.0)])
def test_sensitivity_fails_on_a_falling_or_bent_current(below, above):
    nominal = 15.69e-6
    with pytest.raises(ValueError):
        bench.sensitivity(nominal * below, nominal, nominal * above)


def test_resistor_corner_from_the_header():
    header = ".lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.temp 125\n"
    assert bench.resistor_corner(header) == "wcs"
    assert bench.resistor_corner(header.replace("res_wcs", "res_typ_mismatch")) == "typ"
    with pytest.raises(ValueError):
        bench.resistor_corner(".lib /kit/cornerMOShv.lib mos_tt\n")


def test_bench_deck_has_one_unit_on_its_own_supply():
    text = bench.deck("* header", "* cells")
    units = [line for line in text.splitlines() if line.endswith("unit_cell")]
    assert units == ["XU vunit vbp vbc 0 voff outp mid unit_cell"]
    assert "VSTEP vunit vdda 0" in text and "dc VSTEP -0.001 0.001 0.001" in text
    assert "set num_threads=1" in text and " m=" not in text
    assert "XBIAS vdda 0 vref ena trim4_a trim3_a trim2_a trim1_a trim0_a drive drive" in text
