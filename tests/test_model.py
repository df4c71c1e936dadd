"""The real-number model with the RTL in Icarus, on ideal and altered parameters."""

import shutil

import numpy as np
import pytest

from sarbench.measure import LSB, TEST_CODES, MeasurementError, code_centred_inputs
from sarbench.model import POINTS, Model, convert_inputs, read_codes, tracking_afe, write_parameters
from sarbench.spectrum import sndr_db
from sarbench.spice import ROOT, SimulationError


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



AFE = (ROOT / "spice" / "sar_afe.spice").read_text()


def test_tracking_afe_moves_only_the_comparator_to_track():
    text = tracking_afe(AFE)
    assert ".subckt sar_afe_tracking VIN " in text
    assert "+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD VSS TRACK\n" in text
    assert "Xcomparator TOP VTH TRACK CMPCLK VBP DEC VDD VSS sar_comparator" in text
    assert text.rstrip().endswith(".ends sar_afe_tracking")
    # every other line is the analog top's own
    kept = [line for line in AFE.splitlines() if not line.startswith((".subckt", "+ TRIM", "Xcomparator", ".ends"))]
    assert all(line in text.splitlines() for line in kept)


def test_tracking_afe_keeps_a_wiring_slip_of_the_analog_top():
    core = "Xcore VIN TOP SAMPLE BP_N8 BP_N7 BP_N6 BP_N5 BP_N4"
    assert AFE.count(core) == 1
    slipped = AFE.replace(core, "Xcore VIN TOP SAMPLE BP_N8 BP_N7 BP_N5 BP_N6 BP_N4")
    assert "Xcore VIN TOP SAMPLE BP_N8 BP_N7 BP_N5 BP_N6 BP_N4" in tracking_afe(slipped)


@pytest.mark.parametrize("old, new", [
    ("Xcomparator TOP VTH SAMPLE", "Xcomparator TOP VTH S0"),
    (".ends sar_afe", ".ends"),
    (".subckt sar_afe ", ".subckt afe "),
])
def test_tracking_afe_of_another_netlist_fails(old, new):
    with pytest.raises(SimulationError):
        tracking_afe(AFE.replace(old, new))


def test_noise_probe_follows_the_comparator_view():
    from sarbench.adc import deck_at
    from sarbench.model import INP_PROBE, noise_probes
    from sarbench.spice import SimulationError

    schematic = ".subckt sar_comparator TOP VTH\nXpreamp TOP VTH sar_preamp\n.ends\n.subckt sar_preamp TOP VTH\n.ends\n"
    flat = ".subckt sar_comparator TOP VTH\nX9 xpreamp_tail xpreamp_inp xpreamp_casn VDD pfet\n.ends\n"
    assert noise_probes(schematic) == {}
    views = noise_probes(flat)
    assert views == {INP_PROBE: "v(xcomparator.xpreamp_inp,VTH)"}
    deck = deck_at("comparator_noise.sp", "* header", flat, views=views)
    assert "xcomparator.xpreamp_inp" in deck and "xcomparator.xpreamp.inp" not in deck
    with pytest.raises(SimulationError):
        noise_probes(".subckt sar_bias VBP\n.ends\n")
