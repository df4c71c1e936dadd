"""Whole converter at typical, with the synthesised logic as transistors and the trim at mid-scale."""

import sys

from sarbench.adc import convert_eight
from sarbench.measure import TEST_CODES, MeasurementError, endpoint_corrected
from sarbench.spice import Corner, SimulationError
from sarbench.trim import TRIM_MID


def main():
    try:
        corner = Corner()
        codes, a = convert_eight(corner.header, corner.netlist, corner.folder / "runs", trim=TRIM_MID)
        error, gain = endpoint_corrected([codes[f"code_{k}"] for k in TEST_CODES])
    except (SimulationError, MeasurementError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"convert_tt: {message}", file=sys.stderr)
        return 1

    for k in TEST_CODES:
        print(f"code_{k} = {codes[f'code_{k}']:.0f}")
    print(f"a = {a:.5f}")
    print(f"max_error_lsb = {error:.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
