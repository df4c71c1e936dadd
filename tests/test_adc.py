import pytest

from sarbench.adc import RTL_VIEW, deck_at, inline, set_params
from sarbench.spice import ROOT, SimulationError


def test_set_params_changes_one_line():
    deck = ".param code=4\n.param trim=32 test=0\n"
    assert set_params(deck, trim=17) == ".param code=4\n.param trim=17 test=0\n"


@pytest.mark.parametrize("deck", [".param code=4\n", ".param trim=3\n.param trim=4\n"])
def test_set_params_needs_exactly_one_line(deck):
    with pytest.raises(SimulationError):
        set_params(deck, trim=1)


def test_inline_resolves_root():
    text = inline(".include $ROOT/benches/adc_fixture.spice\n")
    assert "$ROOT" not in text
    assert "VCLK CLKS 0 pulse" in text


def test_deck_at_swaps_the_view():
    deck = deck_at("convert_tt.sp", "* header", "* cells", views=RTL_VIEW, trim=40)
    assert "d_cosim" in deck
    assert ".param trim=40 test=0" in deck
    assert deck.startswith("Whole converter")


def test_deck_at_missing_view_fails():
    with pytest.raises(SimulationError):
        deck_at("hold.sp", "* header", "* cells", views=RTL_VIEW)
