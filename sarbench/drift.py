"""Drift of the comparator trip point from 1.8 V and 27 C to the corner, at mid-scale trim."""

import sys

from sarbench.offset import TRIM_TEMP, TRIM_VDD, TestMode, trip
from sarbench.spice import Corner, SimulationError
from sarbench.trim import TRIM_MID


def main():
    try:
        corner = Corner()
        centre = corner.vref / 2
        trips = {}
        for name, header in (("reference", corner.header_at(TRIM_VDD, TRIM_TEMP)), ("corner", corner.header)):
            with TestMode(corner, name, header) as tester:
                trips[name] = trip(tester, TRIM_MID, centre, window=40e-3) - centre
    except (SimulationError, ValueError) as error:
        message = str(error).replace("=", " is ")
        print(f"drift: {message}", file=sys.stderr)
        return 1

    print(f"offset_reference_mv = {trips['reference'] * 1e3:.4f}")
    print(f"offset_corner_mv = {trips['corner'] * 1e3:.4f}")
    print(f"drift_mv = {(trips['corner'] - trips['reference']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
