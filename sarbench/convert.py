"""Conversion after the production trim: the trim at 1.8 V and 27 C, then the eight inputs at the corner.

The logic runs as RTL through d_cosim here, because the synthesised netlist at transistor level
takes half an hour of CPU a corner; convert_tt and power keep the synthesised netlist. The four
runs of two frames go one after the other, in the one thread that signoff books for the bench.
"""

import sys

from sarbench.adc import RTL_VIEW, convert_eight
from sarbench.measure import TEST_CODES, MeasurementError, endpoint_corrected
from sarbench.offset import production_trim
from sarbench.spice import Corner, SimulationError


def figures(codes, a):
    """Lines that a conversion bench prints: the codes, a, and the error after endpoint correction."""
    error, gain = endpoint_corrected([codes[f"code_{k}"] for k in TEST_CODES])
    lines = [f"code_{k} = {codes[f'code_{k}']:.0f}" for k in TEST_CODES]
    return lines + [f"a = {a:.5f}", f"max_error_lsb = {error:.4f}", f"gain_error_pct = {gain:.4f}"]


def main():
    try:
        corner = Corner()
        code = production_trim(corner)
        codes, a = convert_eight(corner.header, corner.netlist, corner.folder / "runs",
                                 views=RTL_VIEW, trim=code)
        lines = figures(codes, a)
    except (SimulationError, MeasurementError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"convert: {message}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
