"""Figures of the converter benches, computed from simulated codes and levels."""

import numpy as np

FULL_SCALE = 1.2
CODES = 256
LSB = FULL_SCALE / CODES

# codes of eight equal steps from 0.02 V to 1.18 V
TEST_CODES = (4, 39, 74, 110, 145, 181, 216, 251)


class MeasurementError(RuntimeError):
    pass


def code_centred_inputs(codes=TEST_CODES, lsb=LSB):
    """Inputs at (k + 0.5) LSB, which a perfect converter reads as exactly k."""
    return [(k + 0.5) * lsb for k in codes]


def endpoint_corrected(codes, expected=TEST_CODES):
    """Correct offset and gain through the two end inputs.

    Returns the largest code error after correction, in LSB, and the gain error in percent.
    An end input that reads 0 or 255 has clipped, so its code carries no gain information.
    """
    codes = np.asarray(codes, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if codes.shape != expected.shape or codes.size < 3:
        raise MeasurementError(f"need one code for each of {expected.size} inputs, got {codes.size}")
    for end in (codes[0], codes[-1]):
        if end <= 0 or end >= CODES - 1:
            raise MeasurementError(f"an end input read {end:.0f}, so the converter clipped")

    span = codes[-1] - codes[0]
    if span <= 0:
        raise MeasurementError("the end codes do not rise with the input")
    gain = span / (expected[-1] - expected[0])
    corrected = expected[0] + (codes - codes[0]) / gain
    return float(np.max(np.abs(corrected - expected))), float((gain - 1) * 100)


def code_from_bits(levels, threshold):
    """Output code from the voltages of D7 down to D0."""
    if len(levels) != 8:
        raise MeasurementError(f"need eight output bits, got {len(levels)}")
    code = 0
    for level in levels:
        if not np.isfinite(level):
            raise MeasurementError("an output bit was not simulated")
        code = 2 * code + int(level > threshold)
    return code


def dnl_at_carries(levels):
    """DNL at the major carries from V(TOP) at forced codes.

    levels maps a code to V(TOP) read in one hold. The mean step comes from codes 0 and 255,
    each carry step from the two codes either side of it.
    """
    try:
        mean_step = (levels[0] - levels[255]) / 255
    except KeyError as missing:
        raise MeasurementError(f"V(TOP) at code {missing} is missing") from None
    if mean_step <= 0:
        raise MeasurementError("V(TOP) does not fall as the code rises")

    dnl = {}
    for bit in (5, 6, 7):
        upper = 1 << bit
        try:
            step = levels[upper - 1] - levels[upper]
        except KeyError as missing:
            raise MeasurementError(f"V(TOP) at code {missing} is missing") from None
        dnl[upper] = step / mean_step - 1
    return dnl


def agreement(transistor_codes, transistor_residues, model_codes, model_residues, inputs=TEST_CODES):
    """Model against transistors on the same inputs, each map keyed by the input's code.

    Returns the largest code difference and the residue differences (model less transistors,
    in LSB) of every input.
    """
    values = {}
    for name, figures in (("transistor code", transistor_codes), ("transistor residue", transistor_residues),
                          ("model code", model_codes), ("model residue", model_residues)):
        missing = [k for k in inputs if k not in figures]
        if missing:
            raise MeasurementError(f"no {name} for the inputs centred on {missing}")
        column = np.array([figures[k] for k in inputs], dtype=float)
        if not np.all(np.isfinite(column)):
            raise MeasurementError(f"a {name} is not a finite number")
        if name.endswith("code") and (np.any(column != np.round(column)) or np.any(column < 0)
                                      or np.any(column > CODES - 1)):
            raise MeasurementError(f"a {name} is not a whole code from 0 to {CODES - 1}")
        values[name] = column

    codes = int(np.max(np.abs(values["model code"] - values["transistor code"])))
    differences = values["model residue"] - values["transistor residue"]
    return codes, dict(zip(inputs, differences.tolist()))
