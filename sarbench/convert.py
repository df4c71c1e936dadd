"""Conversion after the production trim: the trim at 1.8 V and 27 C, then the eight inputs at the
corner, on transistors and with the model.

The logic runs as RTL through d_cosim here, because the synthesised netlist at transistor level
takes half an hour of CPU a corner; convert_tt and power keep the synthesised netlist. The model
takes its parameters from the block simulations of the model bench, made at the same corner
side by side with the trim and the conversions, and converts the same inputs with the same trim
code. Each input's residue at its last decision (V(TOP) - V(VTH), in LSB) is printed from both.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from sarbench.adc import RTL_VIEW, convert_eight
from sarbench.measure import TEST_CODES, MeasurementError, agreement, endpoint_corrected
from sarbench.model import Model, block_parameters, convert_inputs, parameter_lines, submit_blocks
from sarbench.offset import production_trim
from sarbench.spice import Corner, SimulationError, bench_threads

# ngspice threads of the trim, the block simulations and the conversions together
WORKERS = 4


def figures(codes, a):
    """Lines that a conversion bench prints: the codes, a, and the error after endpoint correction."""
    error, gain = endpoint_corrected([codes[f"code_{k}"] for k in TEST_CODES])
    lines = [f"code_{k} = {codes[f'code_{k}']:.0f}" for k in TEST_CODES]
    return lines + [f"a = {a:.5f}", f"max_error_lsb = {error:.4f}", f"gain_error_pct = {gain:.4f}"]


def agreement_lines(transistor, model_codes, model_residues):
    """Lines of the model's agreement: codes, residues and their differences for every input."""
    transistor_codes = {k: transistor[f"code_{k}"] for k in TEST_CODES}
    transistor_residues = {k: transistor[f"residue_{k}"] for k in TEST_CODES}
    codes, differences = agreement(transistor_codes, transistor_residues, model_codes, model_residues)

    lines = []
    for k in TEST_CODES:
        lines += [
            f"model_code_{k} = {model_codes[k]:.0f}",
            f"residue_{k}_lsb = {transistor_residues[k]:.4f}",
            f"model_residue_{k}_lsb = {model_residues[k]:.4f}",
            f"residue_difference_{k}_lsb = {differences[k]:.4f}",
        ]
    largest = max(abs(value) for value in differences.values())
    return lines + [f"agreement_lsb = {codes}", f"max_residue_difference_lsb = {largest:.4f}"]


def main():
    try:
        corner = Corner()
        with ThreadPoolExecutor(bench_threads(WORKERS)) as pool:
            # the trim first, because the conversions wait for its code
            trim = pool.submit(production_trim, corner)
            blocks = submit_blocks(corner, pool)
            code = trim.result()
            converted, a = convert_eight(corner.header, corner.netlist, corner.folder / "runs",
                                         views=RTL_VIEW, executor=pool, trim=code)
            parameters = block_parameters(corner, blocks)
        lines = figures(converted, a)

        model = Model(corner.folder / "model", parameters)
        model_codes, model_residues = convert_inputs(model, code)
        lines += agreement_lines(converted, model_codes, model_residues)
    except (SimulationError, MeasurementError, ValueError, OSError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"convert: {message}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print("\n".join(lines))
    print("\n".join(parameter_lines(parameters)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
