import pytest

import sarbench.convert
import sarbench.offset
from sarbench.trim import (TRIM_MID, TripOutside, TrimOutOfRange, majority, search, trim_input,
                           trip_near, trip_point)

VREF = 1.2
STEP = 0.8e-3


def comparator(offset, vin, step=STEP):
    """DEC of a noiseless comparator whose threshold rises by one step per trim code."""

    def decide(trim):
        threshold = VREF / 2 + (trim - TRIM_MID) * step + offset
        return vin > threshold

    return decide


def residual(offset, trim, step=STEP):
    return offset + (trim - TRIM_MID) * step


@pytest.mark.parametrize("fraction", [0.7, -0.7, 0.3, -0.3])
def test_search_rounds_to_the_nearer_code(fraction):
    # offset 0.7 of a step away from a code, in both directions
    offset = (-3 + fraction) * STEP
    trim = search(comparator(offset, trim_input(VREF, STEP)))
    assert abs(residual(offset, trim)) <= STEP / 2
    assert trim == round(TRIM_MID - offset / STEP)


def test_search_at_vref_half_would_truncate():
    offset = -2.7 * STEP
    trim = search(comparator(offset, VREF / 2))
    assert abs(residual(offset, trim)) == pytest.approx(0.7 * STEP)
    assert search(comparator(offset, trim_input(VREF, STEP))) == trim + 1


def test_search_beyond_the_top_is_out_of_range():
    with pytest.raises(TrimOutOfRange, match="code 63") as error:
        search(comparator(-40 * STEP, trim_input(VREF, STEP)))
    assert error.value.code == 63


def test_search_beyond_the_bottom_is_out_of_range():
    with pytest.raises(TrimOutOfRange, match="code 0") as error:
        search(comparator(40 * STEP, trim_input(VREF, STEP)))
    assert error.value.code == 0


@pytest.mark.parametrize("code", [1, 62])
def test_search_keeps_the_codes_next_to_the_ends(code):
    offset = (TRIM_MID - code) * STEP
    assert search(comparator(offset, trim_input(VREF, STEP))) == code


class FakeTester:
    """Test-mode decisions of a noiseless comparator, counted as a session counts its batches.

    moved maps a temperature to the offset and step that the comparator has there.
    """

    def __init__(self, offset, step=STEP, moved=None):
        self.offset = offset
        self.step = step
        self.moved = moved or {}
        self.moves = []
        self.batches = 1
        self.decisions = 0

    def move_to(self, vdd, temp):
        self.batches += 1
        self.moves.append((vdd, temp))
        self.offset, self.step = self.moved.get(temp, (self.offset, self.step))

    def decide(self, vin, trim):
        self.batches += 1
        self.decisions += 1
        return vin > VREF / 2 + (trim - TRIM_MID) * self.step + self.offset

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


class FakeCorner:
    vref = VREF

    def __init__(self, header):
        self.header = header
        vdd, temp = header.split()[1::2]
        self.vdd, self.temp = float(vdd), float(temp)

    def header_at(self, vdd, temp):
        return f"vdd {vdd:g} temp {temp:g}"


def test_convert_fails_on_a_trim_out_of_range(monkeypatch, capsys):
    monkeypatch.setattr(sarbench.convert, "Corner", lambda: None)
    monkeypatch.setattr(sarbench.convert, "production_trim", lambda corner, *args: search(lambda trim: True))
    monkeypatch.setattr(sarbench.convert, "submit_blocks", lambda corner, pool: {})
    assert sarbench.convert.main() == 1
    message = capsys.readouterr().err
    assert "code 63" in message and "beyond the trim's reach" in message


def test_offset_fails_on_a_trim_out_of_range(monkeypatch, capsys):
    monkeypatch.setattr(sarbench.offset, "Corner", lambda: FakeCorner("vdd 1.8 temp 27"))
    monkeypatch.setattr(sarbench.offset, "TestMode", lambda corner, name, header: FakeTester(-40 * STEP))
    assert sarbench.offset.main([]) == 1
    message = capsys.readouterr().err
    assert "code 63" in message and "beyond the trim's reach" in message


@pytest.mark.parametrize("header", ["vdd 1.8 temp 27", "vdd 1.98 temp 125"])
def test_offset_moves_its_session_only_away_from_the_trim_conditions(header, monkeypatch, capsys):
    sessions = []

    # the offset drifts by 0.5 mV to the hot corner, after the trim found at 27 C
    def open_session(corner, name, session_header):
        sessions.append((session_header, FakeTester(-0.3e-3, moved={125: (0.2e-3, STEP)})))
        return sessions[-1][1]

    monkeypatch.setattr(sarbench.offset, "Corner", lambda: FakeCorner(header))
    monkeypatch.setattr(sarbench.offset, "TestMode", open_session)
    assert sarbench.offset.main([]) == 0
    [(session_header, tester)] = sessions
    assert session_header == "vdd 1.8 temp 27"
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "32"
    if header == "vdd 1.8 temp 27":
        assert tester.moves == []
        assert float(printed["offset_mv"]) == pytest.approx(-0.3, abs=0.04)
    else:
        assert tester.moves == [(1.98, 125)]
        assert float(printed["offset_mv"]) == pytest.approx(0.2, abs=0.04)
    # two decisions for the trim and five for the trip, none for the move
    assert printed["decisions"] == "7"


@pytest.mark.parametrize("offset, code", [(0.25e-3, 32), (-0.3e-3, 32), (-1.9e-3, 34), (1.7e-3, 30)])
def test_corner_offsets(offset, code):
    tester = FakeTester(offset)
    assert search(lambda trim: tester.decide(trim_input(VREF, STEP), trim)) == code
    searched = tester.batches
    after, before = sarbench.offset.corner_offsets(tester, code, VREF / 2)
    assert after == pytest.approx(residual(offset, code), abs=40e-6)
    assert before == pytest.approx(offset, abs=200e-6)
    if code == TRIM_MID:
        # the trip before the trim is the one just found, with no more decisions
        assert before == after
        assert tester.batches - searched == 5
    else:
        assert tester.batches - searched == 5 + 3


def test_corner_offsets_find_a_trip_beyond_the_narrow_window():
    # a drift of 1 mV from the trim's conditions to the corner puts the trip outside 0.64 mV
    tester = FakeTester(1e-3)
    after, before = sarbench.offset.corner_offsets(tester, TRIM_MID, VREF / 2)
    assert after == pytest.approx(1e-3, abs=40e-6)


def test_search_counts_decisions():
    calls = []

    def decide(trim):
        calls.append(trim)
        return trim < 20

    # 32, 31, 29, 25 and 17 bracket the trip, and 21, 19 and 20 bisect the bracket
    assert search(decide, decisions=15) == 19
    assert len(calls) == 8 * 15


@pytest.mark.parametrize("trip, decisions", [(33, 2), (32, 2), (34, 4), (31, 4)])
def test_search_near_mid_scale_takes_few_decisions(trip, decisions):
    calls = []

    def decide(trim):
        calls.append(trim)
        return trim < trip

    assert search(decide) == trip - 1
    assert len(calls) == decisions


def binary_search(decide):
    """The search from the MSB that the production trim used before."""
    code = 0
    for bit in reversed(range(6)):
        if decide(code | (1 << bit)):
            code |= 1 << bit
    return code


@pytest.mark.parametrize("trip", range(65))
def test_search_gives_the_code_of_a_binary_search(trip):
    # DEC is 1 below the trip code and 0 from it upwards, for every place of the trip
    decide = lambda trim: trim < trip
    expected = binary_search(decide)
    if expected in (0, 63):
        with pytest.raises(TrimOutOfRange) as error:
            search(decide)
        assert error.value.code == expected
    else:
        assert search(decide) == expected


def test_majority_outvotes_a_flipped_decision():
    answers = iter([True, False, True])
    assert majority(lambda trim: next(answers), 0, 3)
    answers = iter([False, True, False])
    assert not majority(lambda trim: next(answers), 0, 3)
    with pytest.raises(ValueError):
        majority(lambda trim: True, 0, 2)


def test_trip_point_finds_the_threshold():
    calls = []

    def decide(vin):
        calls.append(vin)
        return vin > 0.6013

    trip = trip_point(decide, 0.59, 0.61, 1e-5)
    assert trip == pytest.approx(0.6013, abs=1e-5)
    # 2000 cells of 10 uV take 11 halvings, and neither end is decided
    assert len(calls) == 11
    assert 0.59 not in calls and 0.61 not in calls


@pytest.mark.parametrize("threshold", [0.5900004, 0.6099996])
def test_trip_point_next_to_an_end_decides_that_end(threshold):
    calls = []

    def decide(vin):
        calls.append(vin)
        return vin > threshold

    assert trip_point(decide, 0.59, 0.61, 1e-5) == pytest.approx(threshold, abs=1e-5)
    assert len(calls) == 12
    assert calls[-1] in (0.59, 0.61)


@pytest.mark.parametrize("threshold", [0.58, 0.62])
def test_trip_point_outside_the_bracket_fails(threshold):
    with pytest.raises(TripOutside, match="not between"):
        trip_point(lambda vin: vin > threshold, 0.59, 0.61, 1e-5)


def test_trip_point_with_inverted_sign_fails():
    with pytest.raises(ValueError):
        trip_point(lambda vin: vin < 0.6, 0.59, 0.61, 1e-5)


def test_trip_point_needs_a_bracket():
    with pytest.raises(ValueError, match="no bracket"):
        trip_point(lambda vin: vin > 0.6, 0.61, 0.59, 1e-5)


def test_trip_near_searches_the_wide_window_when_the_trip_lies_outside():
    calls = []

    def decide(vin):
        calls.append(vin)
        return vin > 0.6025

    assert trip_near(decide, 0.6, 0.64e-3, 20e-6, 4e-3) == pytest.approx(0.6025, abs=20e-6)
    # 6 halvings and the upper end in the narrow window, then 9 halvings in the wide one
    assert len(calls) == 6 + 1 + 9


def test_trip_near_fails_beyond_the_wide_window():
    with pytest.raises(TripOutside):
        trip_near(lambda vin: vin > 0.61, 0.6, 0.64e-3, 20e-6, 4e-3)


def test_trim_step_searches_near_the_trips_at_27c(monkeypatch, capsys):
    import sarbench.trim_step as trim_step

    # the step moves by 0.5% from 27 C to either end, and the offset by 0.2 mV
    steps = {-40: 0.804e-3, 27: 0.8e-3, 125: 0.796e-3}
    offsets = {-40: -0.6e-3, 27: -0.4e-3, 125: -0.2e-3}
    testers = []

    class Corner(FakeCorner):
        vdd = 1.8

        def header_at(self, vdd, temp):
            return temp

    def open_session(corner, name, temp):
        moved = {other: (offsets[other], steps[other]) for other in (-40, 125)}
        testers.append(FakeTester(offsets[temp], steps[temp], moved))
        return testers[-1]

    monkeypatch.setattr(trim_step, "Corner", lambda: Corner("vdd 1.8 temp 27"))
    monkeypatch.setattr(trim_step, "TestMode", open_session)
    assert trim_step.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # each trip ends within 10 uV, so a step within 20 uV / 63
    for temp, label in ((-40, "m40c"), (27, "27c"), (125, "125c")):
        assert float(printed[f"step_mv_{label}"]) == pytest.approx(steps[temp] * 1e3, abs=0.02 / 63)
    assert float(printed["drift_pct"]) == pytest.approx(0.5, abs=0.1)
    # one session at 27 C, moved to -40 and 125 C; 7 halvings for each code at 27 C, then 6 at
    # each other temperature
    [tester] = testers
    assert tester.moves == [(1.8, -40), (1.8, 125)]
    assert tester.decisions == 14 + 12 + 12
