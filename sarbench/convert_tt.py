"""Whole converter at typical, with the synthesised logic as transistors and the trim at mid-scale.

The two runs of four frames go side by side, one ngspice thread each, unless SARBENCH_THREADS
asks for fewer.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from sarbench.adc import RUNS, convert_eight
from sarbench.convert import figures
from sarbench.measure import MeasurementError
from sarbench.spice import Corner, SimulationError, bench_threads
from sarbench.trim import TRIM_MID


def main():
    try:
        corner = Corner()
        with ThreadPoolExecutor(bench_threads(len(RUNS))) as pool:
            codes, a = convert_eight(corner.header, corner.netlist, corner.folder / "runs",
                                     executor=pool, trim=TRIM_MID)
        lines = figures(codes, a)
    except (SimulationError, MeasurementError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"convert_tt: {message}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
