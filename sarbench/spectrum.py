"""SNDR of a coherently sampled sine and the linearity of a code-transition record."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from sarbench.measure import CODES, MeasurementError

MIN_POINTS = 256
TRANSITIONS = CODES - 1
HEADER = "code,transition_v,dnl_lsb,inl_lsb"


def sndr_db(codes, cycles):
    """SNDR of a record holding exactly `cycles` periods of a sine, without a window.

    The signal is the one bin `cycles`. Noise and distortion are every other bin from 1 up to
    Nyquist.
    """
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record holds something other than numbers") from None
    if values.ndim != 1:
        raise MeasurementError(f"the record must be one-dimensional, not of shape {values.shape}")
    points = values.size
    if points < MIN_POINTS:
        raise MeasurementError(f"the record holds {points} points, fewer than {MIN_POINTS}")
    if not np.all(np.isfinite(values)) or np.any(values != np.floor(values)):
        raise MeasurementError("the record holds values that are not whole codes")
    if values.min() < 0 or values.max() > CODES - 1:
        raise MeasurementError(
            f"the record holds codes {values.min():.0f} to {values.max():.0f}, not 0 to {CODES - 1}"
        )
    if cycles != int(cycles) or not 0 < cycles < points / 2:
        raise MeasurementError(f"{cycles} cycles is not a whole number below {points / 2:g}")
    cycles = int(cycles)
    if math.gcd(cycles, points) != 1:
        raise MeasurementError(f"{cycles} cycles shares a factor with {points} points")

    # one-sided power, so every bin below Nyquist carries both halves
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1 : (points + 1) // 2] *= 2

    signal = power[cycles]
    noise = power[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise MeasurementError(f"the record has no tone in bin {cycles} or no noise beside it")
    return float(10 * np.log10(signal / noise))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def coherent_cycles(f_tone, f_sample, points):
    """Odd number of periods nearest f_tone * points / f_sample, coprime with points."""
    target = f_tone * points / f_sample
    if not 0 < target < points / 2:
        raise MeasurementError(f"{f_tone:g} Hz is not between 0 and Nyquist at {f_sample:g} S/s")
    fitting = [c for c in range(1, (points + 1) // 2, 2) if math.gcd(c, points) == 1]
    if not fitting:
        raise MeasurementError(f"no odd number of cycles fits {points} points")
    return min(fitting, key=lambda c: (abs(c - target), c))


class Linearity(NamedTuple):
    dnl: np.ndarray
    inl: np.ndarray
    max_dnl_lsb: float
    max_inl_lsb: float
    missing_codes: list
    offset_lsb: float
    gain_error_pct: float


def transition_levels(transitions):
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (TRANSITIONS,):
        raise MeasurementError(
            f"need {TRANSITIONS} transitions T[1] to T[{TRANSITIONS}], got shape {levels.shape}"
        )
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a transition is not a finite number")
    return levels


def widths_and_bends(levels):
    mean_width = (levels[-1] - levels[0]) / (TRANSITIONS - 1)
    if mean_width <= 0:
        raise MeasurementError(f"T[{TRANSITIONS}] is not above T[1]")
    dnl = np.diff(levels) / mean_width - 1
    inl = (levels - levels[0]) / mean_width - np.arange(TRANSITIONS)
    return mean_width, dnl, inl


def dnl_inl(transitions, lsb):
    """DNL and endpoint INL from T[1] to T[255], where T[k] takes the code from k - 1 to k.

    Entry i of the transitions, of dnl (codes 1 to 254) and of inl (codes 1 to 255) belongs to
    code i + 1. The offset is T[1] against its ideal place at 1 LSB, and the gain error is the
    mean code width against lsb.
    """
    levels = transition_levels(transitions)
    if not (np.isfinite(lsb) and lsb > 0):
        raise MeasurementError(f"an LSB of {lsb} V is not a positive number")
    mean_width, dnl, inl = widths_and_bends(levels)
    return Linearity(
        dnl=dnl,
        inl=inl,
        max_dnl_lsb=float(np.max(np.abs(dnl))),
        max_inl_lsb=float(np.max(np.abs(inl))),
        missing_codes=[int(k) + 1 for k in np.flatnonzero(np.diff(levels) <= 0)],
        offset_lsb=float(levels[0] / lsb - 1),
        gain_error_pct=float((mean_width / lsb - 1) * 100),
    )


def write_record(path, transitions, lsb):
    """Write one row per code 1 to 255. Code 255 has no upper transition, so its DNL is blank."""
    levels = transition_levels(transitions)
    result = dnl_inl(levels, lsb)
    lines = [HEADER]
    for code in range(1, CODES):
        dnl = f"{result.dnl[code - 1]:.6f}" if code < TRANSITIONS else ""
        lines.append(f"{code},{float(levels[code - 1])!r},{dnl},{result.inl[code - 1]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return result


def read_record(path):
    """Transitions T[1] to T[255] of a record from write_record, whose every line is checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the record is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: the record is not text") from None
    if not lines or lines[0] != HEADER:
        raise MeasurementError(f"{path}: the header is not '{HEADER}'")
    rows = lines[1:]
    if len(rows) != TRANSITIONS:
        raise MeasurementError(f"{path}: {len(rows)} rows, not one per code 1 to {TRANSITIONS}")

    def number(text, line, column):
        try:
            value = float(text)
        except ValueError:
            message = f"{column} '{text}' is not a number"
            raise MeasurementError(f"{path}, line {line}: {message}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {line}: {column} is {text}")
        return value

    levels, dnl, inl = [], [], []
    for line, row in enumerate(rows, start=2):
        fields = row.split(",")
        if len(fields) != 4:
            raise MeasurementError(f"{path}, line {line}: {len(fields)} fields, not 4")
        code = line - 1
        if fields[0] != str(code):
            raise MeasurementError(f"{path}, line {line}: code '{fields[0]}' where {code} belongs")
        levels.append(number(fields[1], line, "transition_v"))
        if code < TRANSITIONS:
            dnl.append(number(fields[2], line, "dnl_lsb"))
        elif fields[2]:
            raise MeasurementError(f"{path}, line {line}: code {code} has no width, so no dnl_lsb")
        inl.append(number(fields[3], line, "inl_lsb"))

    # DNL and INL as printed must follow from the transitions
    levels = np.array(levels)
    _, expected_dnl, expected_inl = widths_and_bends(levels)
    agree = np.allclose(dnl, expected_dnl, rtol=0, atol=2e-6)
    agree &= np.allclose(inl, expected_inl, rtol=0, atol=2e-6)
    if not agree:
        raise MeasurementError(f"{path}: the DNL or INL columns do not follow from the transitions")
    return levels
