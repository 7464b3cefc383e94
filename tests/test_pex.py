"""The array's extraction as the benches simulate it."""
import pytest

from layout import pex

SWITCH = "sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0"
SOURCE = "sg13_hv_pmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=2u pre_layout=0"
# a 10 by 10 um pitch, wells whose corner sits at (2, -0.5) in their site, 3 by 3 sites
GRID = {"pitch": (10.0, 10.0), "well": (2.0, -0.5, 5.0, 3.5), "sites": 3}


def netlist(*devices):
    return ".subckt current_array VDDA VSSA OUTP OUTN\n" + "\n".join(devices) + "\n.ends current_array\n"


def pair(net, swp="SWP", swn="SWN"):
    name = f"X{len(net)}{swp}"
    return [f"{name}p OUTP {swp} {net} {net} {SWITCH}", f"{name}n OUTN {swn} {net} {net} {SWITCH}"]


def test_junction_at_the_common_node_bias():
    # 0.97 fF/um2 at 0 V, graded with mjc 0.3 over vjc 0.58 V, reverse biased by 1.1 V
    assert pex.junction_ff(1.0) == pytest.approx(0.7050, abs=1e-4)
    assert pex.junction_ff(15.0) == pytest.approx(15 * 0.7050, abs=2e-3)


def test_site_from_the_well_corner_and_from_a_name():
    # column 1 is x 12, row 2 is y 19.5; row 0 is y -0.5, written n0_50
    assert pex.site_of("well_12_00_19_50", **GRID) == "R02C01"
    assert pex.site_of("well_2_00_n0_50", **GRID) == "R00C00"
    assert pex.site_of("well_22_00_n0_50", **GRID) == "R00C02"
    assert pex.site_of("xur01c02_com", **GRID) == "R01C02"


@pytest.mark.parametrize("net", ["well_13_00_19_50", "well_32_00_19_50", "net_12_00_19_50", "well_12_19_50"])
def test_site_refuses_a_corner_off_the_grid_or_a_strange_name(net):
    with pytest.raises(ValueError):
        pex.site_of(net, **GRID)


def test_names_the_common_nodes_and_adds_one_junction_each():
    text = netlist(*pair("well_12_00_19_50"), *pair("xur00c00_com", "SWP2", "SWN2"),
                   "X9 well_12_00_19_50 VBC src VDDA " + SOURCE.replace("w=12u l=2u", "w=6u l=0.5u"),
                   "C0 well_12_00_19_50 OUTP 1e-16")
    out, wells, value = pex.complete(text, 10.0, **GRID)
    assert wells == 2 and value == pytest.approx(7.050, abs=1e-3)
    assert "well_12_00_19_50" not in out
    assert "X9 xur02c01_com VBC src VDDA" in out and "C0 xur02c01_com OUTP 1e-16" in out
    added = [line.split() for line in out.splitlines() if line.startswith("CWJ")]
    assert [fields[1:3] for fields in added] == [["xur02c01_com", "VSSA"], ["xur00c00_com", "VSSA"]]
    assert out.rstrip().endswith(".ends current_array")


def test_refuses_two_wells_on_one_site_or_a_taken_name():
    with pytest.raises(ValueError, match="one site"):
        pex.complete(netlist(*pair("well_12_00_19_50"), *pair("xur02c01_com")), 10.0, **GRID)
    with pytest.raises(ValueError, match="already called"):
        pex.complete(netlist(*pair("well_12_00_19_50"), "R1 xur02c01_com VDDA 1"), 10.0, **GRID)


def test_refuses_a_well_with_one_switch():
    with pytest.raises(ValueError, match="well_12_00_19_50"):
        pex.complete(netlist(pair("well_12_00_19_50")[0]), 10.0, **GRID)


def test_refuses_no_switch_two_subcircuits_or_a_second_pass():
    with pytest.raises(ValueError, match="no switch"):
        pex.complete(netlist(f"X4 src VBP VDDA VDDA {SOURCE}"), 10.0, **GRID)
    one = netlist(*pair("well_12_00_19_50"))
    with pytest.raises(ValueError, match="one subcircuit"):
        pex.complete(one + netlist(*pair("well_2_00_n0_50")), 10.0, **GRID)
    done, _, _ = pex.complete(one, 10.0, **GRID)
    with pytest.raises(ValueError, match="already holds"):
        pex.complete(done, 10.0, **GRID)


def test_leaves_out_shorted_dummies_only():
    dummy = [f"X7{k} VDDA VDDA VDDA VDDA {SWITCH}" for k in range(2)] + [f"X80 VDDA VDDA VDDA VDDA {SOURCE}"]
    # a device with three terminals on VDDA and one elsewhere is no dummy
    partial = f"X90 src VDDA VDDA VDDA {SOURCE}"
    out, wells, _ = pex.complete(netlist(*pair("well_12_00_19_50"), *dummy, partial), 10.0, **GRID)
    assert wells == 1
    assert "X70 " not in out and "X71 " not in out and "X80 " not in out and "X90 src" in out
    assert "3 shorted dummy devices left out" in out
