import numpy as np
import pytest

from sarbench.measure import LSB, MeasurementError
from sarbench.spectrum import coherent_cycles, dnl_inl, enob, read_record, sndr_db, write_record

POINTS = 4096
CYCLES = 409
PHASE = 0.1
THEORY_DB = 6.02 * 8 + 1.76


def sine(amplitude=128.0, centre=128.0, cycles=CYCLES, points=POINTS):
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + PHASE)


def quantised(volts):
    return np.clip(np.floor(volts), 0, 255).astype(int)


def test_coherent_cycles():
    assert coherent_cycles(1000, 10000, POINTS) == 409
    assert coherent_cycles(409.6 * 10000 / POINTS, 10000, POINTS) == 409
    # 45 shares 3 and 5 with 3000, so the nearest odd coprime count is 47
    assert coherent_cycles(45.5, 3000, 3000) == 47
    for tone in (0, -1000, 5000, 6000):
        with pytest.raises(MeasurementError):
            coherent_cycles(tone, 10000, POINTS)


def test_ideal_full_scale():
    # A sine centred on a code edge leaves an error that is not quite uniform, so at 8 bits this
    # record reads 49.81 dB, a little under the textbook figure.
    sndr = sndr_db(quantised(sine()), CYCLES)
    assert sndr == pytest.approx(49.9, abs=0.1)
    assert enob(sndr) == pytest.approx(8.0, abs=0.02)


def test_ideal_minus_1_dbfs():
    amplitude = 128 * 10 ** (-1 / 20)
    # Centred on a code edge this record reads 48.75 dB. Spreading the centre over one LSB and
    # averaging the noise gives back the textbook figure.
    assert sndr_db(quantised(sine(amplitude)), CYCLES) == pytest.approx(THEORY_DB - 1, abs=0.2)
    centres = 128 + np.arange(8) / 8
    ratios = [10 ** (-sndr_db(quantised(sine(amplitude, centre)), CYCLES) / 10) for centre in centres]
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(THEORY_DB - 1, abs=0.02)


def test_third_harmonic_at_minus_30_dbc():
    amplitude = 100.0
    spur = sine(amplitude * 10 ** (-30 / 20), 0.0, 3 * CYCLES)
    quantisation = (1 / 12) / (amplitude**2 / 2)
    expected = -10 * np.log10(1e-3 + quantisation)
    assert expected == pytest.approx(29.93, abs=0.01)
    # The quantisation error has a third harmonic of its own, which adds to the spur in its bin
    # and takes 0.09 dB off this record.
    assert sndr_db(quantised(sine(amplitude) + spur), CYCLES) == pytest.approx(expected, abs=0.15)


def test_known_noise_power():
    amplitude, sigma = 100.0, 3.0
    noise = np.random.default_rng(7).normal(0, sigma, POINTS)
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 + 1 / 12))
    assert expected == pytest.approx(27.4, abs=0.05)
    assert sndr_db(quantised(sine(amplitude) + noise), CYCLES) == pytest.approx(expected, abs=0.3)


def test_sndr_matches_a_sine_fit():
    # the alternating term puts power into the Nyquist bin, which has only one side
    alternating = 2 * (-1) ** np.arange(POINTS)
    codes = quantised(sine(100.0) + alternating + np.random.default_rng(3).normal(0, 1, POINTS))
    angle = 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS
    basis = np.column_stack([np.ones(POINTS), np.sin(angle), np.cos(angle)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    expected = 10 * np.log10((fit[1] ** 2 + fit[2] ** 2) / 2 / np.mean(residual**2))
    assert sndr_db(codes, CYCLES) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize(
    "codes, cycles, message",
    [
        (np.zeros((64, 64), dtype=int), 9, "one-dimensional"),
        (np.zeros(128, dtype=int), 9, "fewer than"),
        (np.append(quantised(sine()), 256), CYCLES, "not 0 to 255"),
        (np.append(quantised(sine()), -1), CYCLES, "not 0 to 255"),
        (quantised(sine()) + 0.5, CYCLES, "whole codes"),
        (quantised(sine()), 0, "below"),
        (quantised(sine()), 2048, "below"),
        (quantised(sine()), 409.5, "below"),
        (quantised(sine()), 410, "shares a factor"),
        (np.full(POINTS, 128), CYCLES, "no tone"),
    ],
)
def test_bad_record_fails(codes, cycles, message):
    with pytest.raises(MeasurementError, match=message):
        sndr_db(codes, cycles)


def ideal_transitions():
    return np.arange(1, 256) * LSB


def test_ideal_transitions():
    result = dnl_inl(ideal_transitions(), LSB)
    assert result.dnl.shape == (254,)
    assert result.inl.shape == (255,)
    assert result.max_dnl_lsb == pytest.approx(0, abs=1e-9)
    assert result.max_inl_lsb == pytest.approx(0, abs=1e-9)
    assert result.missing_codes == []
    assert result.offset_lsb == pytest.approx(0, abs=1e-9)
    assert result.gain_error_pct == pytest.approx(0, abs=1e-9)


def test_narrow_code_then_wide_code():
    transitions = ideal_transitions()
    transitions[100] -= 0.5 * LSB  # T[101], so code 100 is 0.5 LSB wide and code 101 is 1.5 LSB
    result = dnl_inl(transitions, LSB)
    expected_dnl = np.zeros(254)
    expected_dnl[99], expected_dnl[100] = -0.5, 0.5
    expected_inl = np.zeros(255)
    expected_inl[100] = -0.5
    assert result.dnl == pytest.approx(expected_dnl, abs=1e-9)
    assert result.inl == pytest.approx(expected_inl, abs=1e-9)
    assert result.max_dnl_lsb == pytest.approx(0.5)
    assert result.max_inl_lsb == pytest.approx(0.5)


def test_inl_bow_and_missing_code():
    transitions = ideal_transitions()
    transitions[50] = transitions[49]  # T[51] = T[50], so code 50 is missing
    transitions[200] += 0.3 * LSB
    result = dnl_inl(transitions, LSB)
    assert result.missing_codes == [50]
    assert result.dnl[49] == pytest.approx(-1)
    assert result.inl[50] == pytest.approx(-1)
    assert result.inl[200] == pytest.approx(0.3)


def test_offset_and_gain():
    result = dnl_inl(0.5 * LSB + 1.02 * ideal_transitions(), LSB)
    assert result.offset_lsb == pytest.approx(0.52)
    assert result.gain_error_pct == pytest.approx(2.0)
    assert result.max_dnl_lsb == pytest.approx(0, abs=1e-9)


def test_bad_transitions_fail():
    with pytest.raises(MeasurementError, match="255 transitions"):
        dnl_inl(ideal_transitions()[:-1], LSB)
    with pytest.raises(MeasurementError, match="finite"):
        dnl_inl(np.where(np.arange(255) == 9, np.nan, ideal_transitions()), LSB)
    with pytest.raises(MeasurementError, match="not above"):
        dnl_inl(ideal_transitions()[::-1], LSB)
    with pytest.raises(MeasurementError, match="LSB"):
        dnl_inl(ideal_transitions(), 0)


def test_record_round_trip(tmp_path):
    transitions = ideal_transitions()
    transitions[100] -= 0.5 * LSB
    path = tmp_path / "transitions.csv"
    write_record(path, transitions, LSB)
    lines = path.read_text().splitlines()
    assert lines[0] == "code,transition_v,dnl_lsb,inl_lsb"
    assert lines[100] == "100,0.46875,-0.500000,0.000000"
    assert lines[255] == "255,1.1953125,,0.000000"
    assert np.array_equal(read_record(path), transitions)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_record(tmp_path / "transitions.csv")


def drop_row(lines):
    del lines[128]


def extra_row(lines):
    lines.append("256,1.2,,0.000000")


def swap_rows(lines):
    lines[10], lines[11] = lines[11], lines[10]


def wrong_header(lines):
    lines[0] = "code,transition,dnl,inl"


def not_a_number(lines):
    lines[20] = "20,0.09375x,0.000000,0.000000"


def infinite(lines):
    lines[30] = "30,inf,0.000000,0.000000"


def blank_dnl(lines):
    lines[40] = "40,0.1875,,0.000000"


def moved_transition(lines):
    lines[60] = "60,0.2815,0.000000,0.000000"


@pytest.mark.parametrize(
    "garble, message",
    [
        (drop_row, "254 rows"),
        (extra_row, "256 rows"),
        (swap_rows, "line 11: code '11' where 10 belongs"),
        (wrong_header, "header"),
        (not_a_number, "line 21: transition_v '0.09375x' is not a number"),
        (infinite, "line 31: transition_v is inf"),
        (blank_dnl, "line 41: dnl_lsb '' is not a number"),
        (moved_transition, "do not follow"),
    ],
)
def test_garbled_record_fails(tmp_path, garble, message):
    path = tmp_path / "transitions.csv"
    write_record(path, ideal_transitions(), LSB)
    lines = path.read_text().splitlines()
    garble(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_record(path)
