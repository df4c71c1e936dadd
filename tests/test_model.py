"""The real-number model with the RTL in Icarus, on ideal and altered parameters."""

import shutil

import numpy as np
import pytest

from sarbench.measure import LSB, TEST_CODES, MeasurementError, code_centred_inputs
from sarbench.model import (POINTS, WEIGHT_READ, Model, convert_inputs, group_weights, read_codes,
                            write_parameters)
from sarbench.spectrum import sndr_db
from sarbench.spice import SimulationError


def ideal():
    levels = np.array(code_centred_inputs())
    return {
        "vref": 1.2,
        "vth": 0.6,
        "weight": [LSB * 2**k for k in range(8)],
        "offset": 0.0,
        "noise_rms": 0.0,
        "level": levels,
        "pedestal": np.zeros(levels.size),
        "droop_rate": np.zeros(levels.size),
        "tau": np.full(levels.size, 60e-9),
    }


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed, so the model cannot run", pytrace=False)


def test_ideal_model_reads_each_code_centre(tmp_path):
    rows = read_codes(Model(tmp_path, ideal()).run("codes"), len(TEST_CODES))
    assert list(rows[:, 0]) == list(TEST_CODES)
    assert list(rows[:, 1]) == list(TEST_CODES)


# An input at the centre of code k meets its last trial, k with the LSB set, half an LSB below it
# when k is even and half an LSB above it when k is odd.
IDEAL_RESIDUES = [0.5 if k % 2 else -0.5 for k in TEST_CODES]


def test_ideal_model_residues_are_half_an_lsb(tmp_path):
    codes, residues = convert_inputs(Model(tmp_path, ideal()), 32)
    assert codes == {k: k for k in TEST_CODES}
    assert [residues[k] for k in TEST_CODES] == pytest.approx(IDEAL_RESIDUES, abs=1e-5)


def test_residue_is_taken_against_vth(tmp_path):
    parameters = ideal()
    parameters["vth"] = 0.6 + 0.2 * LSB
    codes, residues = convert_inputs(Model(tmp_path, parameters), 32)
    assert codes == {k: k for k in TEST_CODES}
    assert [residues[k] for k in TEST_CODES] == pytest.approx([r - 0.2 for r in IDEAL_RESIDUES], abs=1e-5)


def test_trim_code_raises_vth_by_its_steps(tmp_path):
    codes, residues = convert_inputs(Model(tmp_path, ideal()), 34)
    step = 2 * 0.8e-3 / LSB
    assert codes == {k: k for k in TEST_CODES}
    assert [residues[k] for k in TEST_CODES] == pytest.approx([r - step for r in IDEAL_RESIDUES], abs=1e-5)


def test_offset_moves_the_codes_and_the_last_trials(tmp_path):
    parameters = ideal()
    parameters["offset"] = 0.7 * LSB
    codes, residues = convert_inputs(Model(tmp_path, parameters), 32)
    # every input now reads one code lower, so an even k meets its last trial at k - 1
    assert codes == {k: k - 1 for k in TEST_CODES}
    assert [residues[k] for k in TEST_CODES] == pytest.approx([0.5 if k % 2 else 1.5 for k in TEST_CODES], abs=1e-5)


def test_model_codes_with_a_short_file_fail(tmp_path):
    model = Model(tmp_path, ideal())
    path = model.run("codes")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(MeasurementError):
        read_codes(path, len(TEST_CODES), columns=3)


def test_offset_of_one_lsb_moves_every_code_down(tmp_path):
    parameters = ideal()
    parameters["offset"] = LSB
    rows = read_codes(Model(tmp_path, parameters).run("codes"), len(TEST_CODES))
    assert list(rows[:, 1]) == [code - 1 for code in TEST_CODES]


def test_pedestal_table_is_applied_by_input(tmp_path):
    parameters = ideal()
    parameters["pedestal"] = np.where(parameters["level"] > 0.6, LSB, 0.0)
    rows = read_codes(Model(tmp_path, parameters).run("codes"), len(TEST_CODES))
    expected = [code + 1 if code > 128 else code for code in TEST_CODES]
    assert list(rows[:, 1]) == expected


def test_ideal_tone_at_minus_one_dbfs(tmp_path):
    amplitude = LSB * 128 * 10 ** (-1 / 20)
    path = Model(tmp_path, ideal()).run("sine", f"points={POINTS}", "cycles=409", f"amplitude={amplitude:.9e}")
    codes = read_codes(path, POINTS)[:, 0].astype(int)
    assert sndr_db(codes, 409) == pytest.approx(48.92, abs=0.3)


def test_swapped_groups_spoil_the_tone(tmp_path):
    parameters = ideal()
    parameters["weight"][4], parameters["weight"][5] = parameters["weight"][5], parameters["weight"][4]
    amplitude = LSB * 128 * 10 ** (-1 / 20)
    path = Model(tmp_path, parameters).run("sine", f"points={POINTS}", "cycles=409", f"amplitude={amplitude:.9e}")
    codes = read_codes(path, POINTS)[:, 0].astype(int)
    assert sndr_db(codes, 409) < 40


def test_record_of_the_ideal_model(tmp_path):
    rows = read_codes(Model(tmp_path, ideal()).run("record"), 255)
    assert np.allclose(rows[:, 1], np.arange(1, 256) * LSB, atol=LSB / 100)


def test_unknown_parameter_fails(tmp_path):
    model = Model(tmp_path, ideal())
    model.parameters.write_text(model.parameters.read_text() + "gain 0 2.0\n")
    with pytest.raises(SimulationError):
        model.run("codes")


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    write_parameters(path, ideal())
    names = [line.split()[0] for line in path.read_text().splitlines()]
    assert names.count("weight") == 8
    assert names.count("tau") == names.count("level") == 8


def test_codes_are_converted_with_the_noise_off(tmp_path):
    # The same noise on the whole record of the tone drops it well below an ideal 8-bit converter
    parameters = ideal()
    parameters["noise_rms"] = LSB
    model = Model(tmp_path, parameters)
    codes, residues = convert_inputs(model, 32)
    assert codes == {k: k for k in TEST_CODES}
    assert [residues[k] for k in TEST_CODES] == pytest.approx(IDEAL_RESIDUES, abs=1e-5)
    amplitude = LSB * 128 * 10 ** (-1 / 20)
    path = model.run("sine", f"points={POINTS}", "cycles=409", f"amplitude={amplitude:.9e}")
    assert sndr_db(read_codes(path, POINTS)[:, 0].astype(int), 409) < 45.0


LEVELS = np.array(code_centred_inputs())
PEDESTAL = 0.3e-3 * (LEVELS - 0.6) / 0.6
DROOP = np.full(LEVELS.size, 200.0)
WEIGHTS = [0.98 * LSB * 2**k for k in range(8)]
GATE = 1.0025
JOIN = 0.07e-3


def weight_slots(weights=WEIGHTS, gate=GATE):
    """Readings of the weights deck for known weights, a known gate factor and the join's charge."""
    def held(level, after):
        return level + np.interp(level, LEVELS, PEDESTAL) - np.interp(level, LEVELS, DROOP) * after + JOIN

    figures = {"input_0": 0.6, "switched_0": held(0.6, WEIGHT_READ)}
    level = 0.6 + 2 * 0.98 * LSB
    figures.update({"input_1": level, "switched_1": held(level, WEIGHT_READ) - weights[1]})
    level = 0.6 - 2 * 0.98 * LSB
    figures.update({"input_2": level, "switched_2": held(level, WEIGHT_READ) + weights[1]})
    for k, weight in enumerate(weights):
        slot = k + 3
        level = 0.6 - weight / 2 if k == 7 else 0.6 + weight / 2
        before = held(level, WEIGHT_READ - 0.5e-6)
        move = weight / gate
        figures.update({
            f"input_{slot}": level,
            f"before_{slot}": before,
            f"switched_{slot}": held(level, WEIGHT_READ) + (move if k == 7 else -move),
            f"after_{slot}": held(level, WEIGHT_READ + 0.5e-6),
        })
    return figures


def test_group_weights_take_the_gate_out():
    weights, factor = group_weights(weight_slots(), LEVELS, PEDESTAL, DROOP)
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)
    assert factor == pytest.approx(GATE, rel=1e-9)


def test_group_weights_follow_each_group():
    # two groups swapped in the analog top swap their weights
    swapped = list(WEIGHTS)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    weights, _ = group_weights(weight_slots(swapped), LEVELS, PEDESTAL, DROOP)
    assert weights[4] == pytest.approx(2 * weights[5], rel=1e-9)


def test_group_weights_with_a_missing_reading_fail():
    figures = weight_slots()
    del figures["after_6"]
    with pytest.raises(MeasurementError, match="after_6"):
        group_weights(figures, LEVELS, PEDESTAL, DROOP)


@pytest.mark.parametrize("slot", [3, 10])
def test_group_weights_with_a_step_of_the_wrong_sign_fail(slot):
    figures = weight_slots()
    figures[f"switched_{slot}"] = 2 * figures[f"before_{slot}"] - figures[f"switched_{slot}"]
    with pytest.raises(MeasurementError):
        group_weights(figures, LEVELS, PEDESTAL, DROOP)


def test_group_weights_take_the_calibration_from_both_sides():
    # a top-plate capacitance that rises through VTH makes the step from above larger than the
    # one from below by as much as it makes it smaller
    figures = weight_slots()
    figures["switched_1"] -= 0.01 * WEIGHTS[1]
    figures["switched_2"] -= 0.01 * WEIGHTS[1]
    weights, factor = group_weights(figures, LEVELS, PEDESTAL, DROOP)
    assert weights == pytest.approx(WEIGHTS, rel=1e-9)
    assert factor == pytest.approx(GATE, rel=1e-9)
