import pytest

from sarbench.adc import RTL_VIEW, RUNS, deck_at, inline, run_deck, set_params
from sarbench.convert import figures
from sarbench.measure import TEST_CODES, MeasurementError
from sarbench.spice import ROOT, SimulationError, Simulator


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


def test_run_deck_converts_two_inputs_in_two_frames():
    deck = run_deck("* header", "* cells", (145, 181), trim=32)
    assert "foreach k 145 181\n" in deck
    assert "tran 20n 25u\n" in deck
    assert "tran 20n 97u" not in deck
    assert ".param vin0=0.682031 vin1=0.850781 " in deck


def test_run_deck_converts_four_inputs_in_four_frames():
    deck = run_deck("* header", "* cells", (145, 181, 216, 251), trim=32)
    assert "foreach k 145 181 216 251\n" in deck
    assert "tran 20n 49u\n" in deck
    assert ".param vin0=0.682031 vin1=0.850781 vin2=1.01484 vin3=1.17891\n" in deck


def test_runs_cover_the_eight_inputs():
    assert sorted(code for codes in RUNS for code in codes) == sorted(TEST_CODES)


def test_conversion_figures():
    codes = {f"code_{k}": k for k in TEST_CODES}
    codes["code_74"] = 75
    lines = figures(codes, 0.98)
    assert lines[:2] == ["code_4 = 4", "code_39 = 39"]
    assert lines[2] == "code_74 = 75"
    assert lines[-3:] == ["a = 0.98000", "max_error_lsb = 1.0000", "gain_error_pct = 0.0000"]


def test_conversion_figures_fail_on_a_clipped_end():
    codes = {f"code_{k}": k for k in TEST_CODES}
    codes["code_251"] = 255
    with pytest.raises(MeasurementError, match="clipped"):
        figures(codes, 0.98)


STUB_VIEW = {".include $ROOT/spice/sar_adc.spice": ".include $ROOT/tests/cases/convert_stub.spice"}
STUB_FIGURES = ["code_4", "code_39", "residue_4", "residue_39", "a"]
HEADER = "* stub\n.param vdd=1.8\n.param vref=1.2\n"


def test_run_deck_reads_codes_and_last_residues(tmp_path):
    deck = run_deck(HEADER, "* no cells", (4, 39), STUB_VIEW, trim=32)
    figures = Simulator(tmp_path, timeout=120).run(deck, STUB_FIGURES)
    assert figures["code_4"] == 2
    assert figures["code_39"] == 37
    # TOP ramps by 0.01 LSB in the 1 ns that CMPCLK takes to reach half the supply
    assert figures["residue_4"] == pytest.approx(0.51, abs=0.005)
    assert figures["residue_39"] == pytest.approx(-0.39, abs=0.005)
    assert figures["a"] == pytest.approx(0.98, abs=1e-4)


def test_run_deck_without_a_last_decision_fails(tmp_path):
    stub = (ROOT / "tests/cases/convert_stub.spice").read_text()
    eighth = "11u 0 11.002u 1.8 11.5u 1.8 11.502u 0 "
    assert stub.count(eighth) == 1
    short = tmp_path / "seven_decisions.spice"
    short.write_text(stub.replace(eighth, ""))
    view = {".include $ROOT/spice/sar_adc.spice": f".include {short}"}
    deck = run_deck(HEADER, "* no cells", (4, 39), view, trim=32)
    with pytest.raises(SimulationError):
        Simulator(tmp_path / "run", timeout=120).run(deck, STUB_FIGURES)
