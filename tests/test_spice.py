import pytest

from sarbench.spice import SimulationError, bench_threads, read_figures, retarget

HEADER = """* ss_cold
.option seed=3
.temp -40
.param vdd=1.62
.param vref=1.2
"""


def test_read_figures():
    log = "Note: x\ndec = 1\n top = 6.0e-01 \nother = 2\n"
    assert read_figures(log, ["dec", "top"]) == {"dec": 1.0, "top": 0.6}


@pytest.mark.parametrize(
    "log, message",
    [
        ("dec = 1\n", "no value for top"),
        ("dec = 1\ntop = \n", "no value for top"),
        ("dec = 1\ntop = nan\n", "not finite"),
        ("dec = 1\ntop = 0.6V\n", "not a number"),
        ("dec = 1\ntop = 0.6\ntop = 0.7\n", "twice"),
        ("", "no value for dec, top"),
    ],
)
def test_read_figures_rejects_missing_or_garbled(log, message):
    with pytest.raises(SimulationError, match=message):
        read_figures(log, ["dec", "top"])


def test_retarget_keeps_seed_and_process():
    text = retarget(HEADER, 1.8, 27)
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".option seed=3" in text
    assert ".param vref=1.2" in text
    assert "-40" not in text


def test_retarget_needs_its_lines():
    with pytest.raises(SimulationError):
        retarget(HEADER.replace(".temp -40\n", ""), 1.8, 27)


def test_bench_threads(monkeypatch):
    monkeypatch.delenv("SARBENCH_THREADS", raising=False)
    assert bench_threads(4) == 4
    monkeypatch.setenv("SARBENCH_THREADS", "1")
    assert bench_threads(4) == 1
    monkeypatch.setenv("SARBENCH_THREADS", "6")
    assert bench_threads(3) == 6
    for text in ("0", "-2", "two", ""):
        monkeypatch.setenv("SARBENCH_THREADS", text)
        with pytest.raises(SimulationError):
            bench_threads(4)
