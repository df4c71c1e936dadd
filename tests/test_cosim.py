import pytest

from sarbench.adc import inline
from sarbench.spice import ROOT, SimulationError, Simulator, check_log, link_cosim

FIGURES = ["done_fall_us", "done_rise_us", "code"]


def logic_deck(root):
    title, _, body = (ROOT / "tests/cases/cosim_logic.sp").read_text().partition("\n")
    return title + "\n" + inline(body, root=root)


@pytest.fixture
def capital_root(tmp_path):
    """A checkout under a path with capitals, made of links into this one."""
    root = tmp_path / "CapitalCheckout" / "SarAdc"
    root.mkdir(parents=True)
    for name in ("benches", "build"):
        (root / name).symlink_to(ROOT / name)
    return root


def test_logic_runs_from_a_path_with_capitals(capital_root):
    deck = logic_deck(capital_root)
    assert f'"{capital_root}/build/logic/sar_logic_cosim.vvp"' in deck

    # A logic that does not load often hangs ngspice, hence the short time-out.
    figures = Simulator(capital_root / "Runs", timeout=60).run(deck, FIGURES)

    assert figures["code"] == 240
    assert figures["done_fall_us"] == pytest.approx(3.5, abs=0.05)
    assert figures["done_rise_us"] == pytest.approx(11.5, abs=0.05)


def test_link_cosim(tmp_path):
    target = tmp_path / "Logic" / "Core.vvp"
    target.parent.mkdir()
    target.write_text("")
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "local.vvp").write_text("")
    deck = (
        f'.model a d_cosim simulation="ivlng" sim_args=["{target}"]\n'
        f'.model b d_cosim simulation="ivlng" sim_args=["{target}", "-v", "local.vvp"]\n'
    )

    text = link_cosim(deck, runs)

    assert 'sim_args=["cosim0_core.vvp"]' in text
    assert 'sim_args=["cosim0_core.vvp", "-v", "local.vvp"]' in text
    assert (runs / "cosim0_core.vvp").resolve() == target
    assert text == text.lower()


@pytest.mark.parametrize("name", ["{folder}/None.vvp", "none.vvp"])
def test_link_cosim_missing_file_fails(tmp_path, name):
    path = name.format(folder=tmp_path)
    deck = f'.model a d_cosim simulation="ivlng" sim_args=["{path}"]\n'
    with pytest.raises(SimulationError, match="missing"):
        link_cosim(deck, tmp_path)


@pytest.mark.parametrize(
    "line",
    [
        "/tmp/captest/logic.vvp: Unable to open input file.",
        "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 13/0.",
    ],
)
def test_check_log_rejects_logic_that_did_not_load(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: x\n{line}\n", "run")
