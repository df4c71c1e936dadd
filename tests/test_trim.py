import pytest

import sarbench.convert
import sarbench.offset
from sarbench.trim import TRIM_MID, TrimOutOfRange, majority, search, trim_input, trip_point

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


@pytest.mark.parametrize("caller", [sarbench.offset, sarbench.convert])
def test_callers_fail_on_a_trim_out_of_range(caller, monkeypatch, capsys):
    monkeypatch.setattr(caller, "Corner", lambda: None)
    monkeypatch.setattr(caller, "production_trim", lambda corner, *args: search(lambda trim: True))
    status = caller.main([]) if caller is sarbench.offset else caller.main()
    assert status == 1
    message = capsys.readouterr().err
    assert "code 63" in message and "beyond the trim's reach" in message


def test_search_counts_decisions():
    calls = []

    def decide(trim):
        calls.append(trim)
        return trim < 20

    assert search(decide, decisions=15) == 19
    assert len(calls) == 6 * 15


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
    assert len(calls) == 2 + 11


@pytest.mark.parametrize("threshold", [0.58, 0.62])
def test_trip_point_outside_the_bracket_fails(threshold):
    with pytest.raises(ValueError, match="not between"):
        trip_point(lambda vin: vin > threshold, 0.59, 0.61, 1e-5)


def test_trip_point_with_inverted_sign_fails():
    with pytest.raises(ValueError):
        trip_point(lambda vin: vin < 0.6, 0.59, 0.61, 1e-5)
