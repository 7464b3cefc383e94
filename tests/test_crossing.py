import pytest

from benches import crossing

DECK = """title
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs_mismatch
.temp 125
"""


def test_moves_only_the_named_sections():
    text = crossing.moved(DECK, {"res": "bcs", "cap": "bcs"})
    assert ".lib /kit/cornerRES.lib res_bcs\n" in text
    assert ".lib /kit/cornerCAP.lib cap_bcs_mismatch\n" in text
    assert "mos_ss" in text and ".temp 125" in text


def test_a_deck_without_the_section_fails():
    with pytest.raises(ValueError, match="no cap section"):
        crossing.moved(DECK.replace("cap_wcs_mismatch", "").replace(".lib /kit/cornerCAP.lib \n", ""), {"cap": "bcs"})


def test_a_section_loaded_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        crossing.moved(DECK + ".lib /kit/cornerRES.lib res_typ\n", {"res": "bcs"})


@pytest.mark.parametrize("arguments", [["res=fast"], ["mos=bcs"], ["res"], []])
def test_garbled_arguments_fail(arguments):
    with pytest.raises(ValueError):
        crossing.parse(arguments)
