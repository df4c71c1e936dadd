"""Conversion after the production trim: the trim at 1.8 V and 27 C, then the eight inputs at the corner.

The logic runs as RTL through d_cosim here, because the synthesised netlist at transistor level
takes half an hour of CPU a corner; convert_tt and power keep the synthesised netlist.
"""

import sys

from sarbench.adc import RTL_VIEW, convert_eight
from sarbench.measure import TEST_CODES, MeasurementError, endpoint_corrected
from sarbench.offset import production_trim
from sarbench.spice import Corner, SimulationError


def main():
    try:
        corner = Corner()
        code = production_trim(corner)
        figures, a = convert_eight(corner.header, corner.netlist, corner.folder / "runs",
                                   views=RTL_VIEW, trim=code)
        error, gain = endpoint_corrected([figures[f"code_{k}"] for k in TEST_CODES])
    except (SimulationError, MeasurementError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"convert: {message}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    for k in TEST_CODES:
        print(f"code_{k} = {figures[f'code_{k}']:.0f}")
    print(f"a = {a:.5f}")
    print(f"max_error_lsb = {error:.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
