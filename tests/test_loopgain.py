import math

import numpy as np
import pytest

from sarbench.cmloop import figure_lines
from sarbench.loopgain import loop_gain, margins, read_injection
from sarbench.measure import MeasurementError

FREQUENCY = np.logspace(3, 9, 241)
S = 2j * np.pi * FREQUENCY


def injections(forward, driving, loaded):
    """The two probe runs of a loop whose forward gain is -forward from y to a source of
    impedance driving at x, with loaded the impedance at y. Its loop gain is
    forward * loaded / (driving + loaded)."""
    ratio = driving / loaded
    vy = 1 / (ratio + 1 + forward)
    voltage = (FREQUENCY, vy - 1, vy, np.zeros_like(vy))
    joined = 1 / (1 / loaded + (1 + forward) / driving)
    current = joined * (1 + forward) / driving
    return voltage, (FREQUENCY, joined, joined, current)


def two_pole(dc, first, second):
    return dc / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


def test_loop_gain_undoes_the_loading():
    forward = two_pole(100, 1e5, 5e6)
    driving = 850e3 / (1 + S * 850e3 * 0.3e-12)
    loaded = 1 / (S * 0.3e-12 + 1e-9)
    voltage, current = injections(forward, driving, loaded)
    _, gain = loop_gain(voltage, current)
    expected = forward * loaded / (driving + loaded)
    assert np.max(np.abs(gain / expected - 1)) < 1e-9


def test_two_pole_margins():
    gain = two_pole(100, 1e5, 5e6)
    result = margins(FREQUENCY, gain)
    # crossover and phase from the closed form of the same two poles
    omega = np.logspace(5, 9, 200001) * 2 * np.pi
    magnitude = 100 / np.sqrt((1 + (omega / (2 * np.pi * 1e5)) ** 2) * (1 + (omega / (2 * np.pi * 5e6)) ** 2))
    crossing = omega[np.argmin(np.abs(magnitude - 1))]
    phase_margin = 180 - math.degrees(math.atan(crossing / (2 * np.pi * 1e5)) + math.atan(crossing / (2 * np.pi * 5e6)))
    assert result["dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert result["crossover_mhz"] == pytest.approx(crossing / 2 / np.pi / 1e6, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.5)
    assert math.isinf(result["gain_margin_db"])


def test_three_pole_gain_margin():
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where the gain has fallen by 8
    gain = 20 / (1 + S / (2 * np.pi * 1e5)) ** 3
    result = margins(FREQUENCY, gain)
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 20), abs=0.05)
    assert result["gain_margin_db"] < 0
    half = margins(FREQUENCY, gain / 2)
    assert half["gain_margin_db"] == pytest.approx(result["gain_margin_db"] + 20 * math.log10(2), abs=0.05)


def test_inverted_loop_is_refused():
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, -two_pole(100, 1e5, 5e6))


def test_loop_that_never_crosses_is_refused():
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, two_pole(1e9, 10, 20))


def test_runs_at_other_frequencies_are_refused():
    voltage, current = injections(two_pole(100, 1e5, 5e6), 1e3, 1e6)
    shifted = (current[0] * 1.01,) + current[1:]
    with pytest.raises(MeasurementError):
        loop_gain(voltage, shifted)


def test_read_injection(tmp_path):
    good = tmp_path / "good.txt"
    rows = np.column_stack([FREQUENCY[:20]] + [np.full(20, value) for value in (1, 2, 3, 4, 5, 6)])
    np.savetxt(good, rows)
    frequency, vx, vy, current = read_injection(good)
    assert vx[0] == 1 + 2j and vy[0] == 3 + 4j and current[0] == 5 + 6j
    for text in ("", "1 2 3\n4 5 6\n", "\n".join(["1 2 3 4 5 6 x"] * 12)):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(MeasurementError):
            read_injection(bad)
    with pytest.raises(MeasurementError):
        read_injection(tmp_path / "missing.txt")


def test_figure_lines_take_the_least_of_both_states():
    track = {"dc_gain_db": 39.7, "crossover_mhz": 1.35, "phase_margin_deg": 72.4, "gain_margin_db": 22.7}
    convert = {"dc_gain_db": 39.7, "crossover_mhz": 1.99, "phase_margin_deg": 89.0, "gain_margin_db": 17.0}
    for first, second in (("track", "convert"), ("convert", "track")):
        states = {first: track if first == "track" else convert, second: convert if second == "convert" else track}
        lines = figure_lines(states)
        assert "phase_margin_deg = 72.4" in lines
        assert "gain_margin_db = 17" in lines
        assert "convert_crossover_mhz = 1.99" in lines


def test_figure_lines_note_an_endless_gain_margin():
    margin = {"dc_gain_db": 40, "crossover_mhz": 2, "phase_margin_deg": 80, "gain_margin_db": math.inf}
    lines = figure_lines({"track": margin, "convert": dict(margin, gain_margin_db=12.0)})
    assert "gain_margin_db = 12" in lines
    assert any(line.startswith("note: while tracking") for line in lines)
