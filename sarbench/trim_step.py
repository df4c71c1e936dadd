"""Trim step and its drift: trip points at TRIM = 0 and 63 at -40, 27 and 125 C."""

import sys

from sarbench.offset import NOMINAL_STEP, TestMode, trip
from sarbench.spice import Corner, SimulationError
from sarbench.trim import TRIM_CODES, TRIM_MID

TEMPERATURES = (-40, 27, 125)
REFERENCE_TEMP = 27


def step_at(corner, temp, window=4e-3, resolution=20e-6):
    """Mean trim step at the corner's process and supply and at one temperature."""
    name = f"step_{temp}".replace("-", "m")
    with TestMode(corner, name, corner.header_at(corner.vdd, temp)) as tester:
        trips = []
        for trim in (0, TRIM_CODES - 1):
            centre = corner.vref / 2 + (trim - TRIM_MID) * NOMINAL_STEP
            trips.append(trip(tester, trim, centre, window, resolution))
    return (trips[1] - trips[0]) / (TRIM_CODES - 1)


def main():
    try:
        corner = Corner()
        steps = {temp: step_at(corner, temp) for temp in TEMPERATURES}
    except (SimulationError, ValueError) as error:
        message = str(error).replace("=", " is ")
        print(f"trim_step: {message}", file=sys.stderr)
        return 1

    reference = steps[REFERENCE_TEMP]
    drift = max(abs(step / reference - 1) for step in steps.values()) * 100
    # step_mv is printed once for each temperature, so that each one is held to the limits
    for temp, step in steps.items():
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"step_mv_{label}c = {step * 1e3:.5f}")
        print(f"step_mv = {step * 1e3:.5f}")
    print(f"drift_pct = {drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
