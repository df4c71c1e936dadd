import pytest

from sarbench.measure import (
    LSB,
    TEST_CODES,
    MeasurementError,
    agreement,
    code_centred_inputs,
    code_from_bits,
    dnl_at_carries,
    endpoint_corrected,
)


def ideal_quantiser(vin, offset=0.0, gain=1.0):
    return int((vin * gain + offset) // LSB)


def test_ideal_quantiser_reads_zero_error():
    codes = [ideal_quantiser(vin) for vin in code_centred_inputs()]
    assert codes == list(TEST_CODES)
    error, gain = endpoint_corrected(codes)
    assert error == 0
    assert gain == 0


def test_one_code_slip_reads_one_lsb():
    codes = list(TEST_CODES)
    codes[3] += 1
    assert endpoint_corrected(codes)[0] == pytest.approx(1.0)
    codes = list(TEST_CODES)
    codes[5] -= 1
    assert endpoint_corrected(codes)[0] == pytest.approx(1.0)


def test_offset_and_gain_are_corrected():
    codes = [round(4 + (k - 4) * 1.02 - 3) for k in TEST_CODES]
    error, gain = endpoint_corrected(codes)
    assert error < 0.5
    assert gain == pytest.approx((codes[-1] - codes[0]) / (251 - 4) * 100 - 100)
    assert gain > 1.5


def test_gain_sign():
    low = [k - (k - 4) // 100 for k in TEST_CODES]
    assert endpoint_corrected(low)[1] < 0
    high = [k + (k - 4) // 100 for k in TEST_CODES]
    assert endpoint_corrected(high)[1] > 0


@pytest.mark.parametrize("end", [0, 255])
def test_clipped_end_fails(end):
    codes = list(TEST_CODES)
    codes[0 if end == 0 else -1] = end
    with pytest.raises(MeasurementError, match="clipped"):
        endpoint_corrected(codes)


def test_missing_code_fails():
    with pytest.raises(MeasurementError):
        endpoint_corrected(list(TEST_CODES)[:-1])


def test_code_from_bits_msb_first():
    assert code_from_bits([1.8, 0, 0, 0, 0, 0, 0, 0.1], 0.9) == 128
    assert code_from_bits([0, 0, 0, 0, 0, 0, 0, 1.8], 0.9) == 1
    with pytest.raises(MeasurementError):
        code_from_bits([1.8] * 7, 0.9)
    with pytest.raises(MeasurementError):
        code_from_bits([float("nan")] + [0] * 7, 0.9)


def ideal_levels(a=0.99, vin=0.6, vref=1.2, wide=None):
    levels = {}
    for code in (0, 31, 32, 63, 64, 127, 128, 255):
        weight = code * vref / 256
        if wide is not None and code >= wide:
            weight += 0.2 * vref / 256
        levels[code] = vin - a * (weight - vref / 2)
    return levels


def test_dnl_of_ideal_array_is_zero():
    dnl = dnl_at_carries(ideal_levels())
    assert all(abs(value) < 1e-9 for value in dnl.values())


@pytest.mark.parametrize("carry", [32, 64, 128])
def test_dnl_finds_a_wide_carry(carry):
    dnl = dnl_at_carries(ideal_levels(wide=carry))
    assert dnl[carry] == pytest.approx(0.2, abs=0.01)
    others = [value for code, value in dnl.items() if code != carry]
    assert all(abs(value) < 0.01 for value in others)


def test_dnl_missing_level_fails():
    levels = ideal_levels()
    del levels[63]
    with pytest.raises(MeasurementError, match="63"):
        dnl_at_carries(levels)


def conversions(codes=TEST_CODES, residues=None):
    residues = residues or [0.5 if k % 2 else -0.5 for k in TEST_CODES]
    return dict(zip(TEST_CODES, codes)), dict(zip(TEST_CODES, residues))


def test_agreement_of_equal_conversions_is_zero():
    codes, residues = conversions()
    largest, differences = agreement(codes, residues, codes, residues)
    assert largest == 0
    assert differences == {k: 0.0 for k in TEST_CODES}


def test_agreement_takes_model_less_transistors():
    transistor = conversions([2, 37, 73, 110, 145, 182, 218, 253], [-0.75, 0.84, 0.55, -0.80, 0.85, -0.46, -0.69, 0.93])
    model = conversions([1, 37, 73, 110, 145, 182, 218, 254], [0.29, 0.84, 0.55, -0.80, 0.85, -0.46, -0.69, -0.12])
    largest, differences = agreement(*transistor, *model)
    assert largest == 1
    assert differences[4] == pytest.approx(1.04)
    assert differences[251] == pytest.approx(-1.05)
    assert differences[110] == pytest.approx(0.0)
    # the other way round every difference changes sign, and the largest code difference stays
    largest, reversed_differences = agreement(*model, *transistor)
    assert largest == 1
    assert reversed_differences[4] == pytest.approx(-1.04)
    assert reversed_differences[251] == pytest.approx(1.05)


def test_agreement_finds_the_largest_code_difference_anywhere():
    transistor = conversions()
    for index, step in ((0, 2), (7, -3)):
        codes = list(TEST_CODES)
        codes[index] += step
        assert agreement(*transistor, *conversions(codes))[0] == abs(step)


@pytest.mark.parametrize("which", range(4))
def test_agreement_with_a_missing_input_fails(which):
    maps = [*conversions(), *conversions()]
    del maps[which][145]
    with pytest.raises(MeasurementError, match="145"):
        agreement(*maps)


@pytest.mark.parametrize("which, value", [(0, 37.5), (2, -1), (2, 256), (1, float("nan")), (3, float("inf"))])
def test_agreement_with_a_garbled_figure_fails(which, value):
    maps = [*conversions(), *conversions()]
    maps[which][39] = value
    with pytest.raises(MeasurementError):
        agreement(*maps)
