"""Trim step and its drift: trip points at TRIM = 0 and 63 at -40, 27 and 125 C.

The trips at 27 C are searched first, within 1.28 mV of where the design step puts them, and
those at -40 and 125 C within 0.64 mV of the trips at 27 C. A trip that the bisection finds
outside its window is searched again within 4 mV of the same centre.
"""

import sys

from sarbench.offset import NOMINAL_STEP, WIDE_WINDOW, TestMode
from sarbench.spice import Corner, SimulationError
from sarbench.trim import TRIM_CODES, TRIM_MID, trip_near

TEMPERATURES = (-40, 27, 125)
REFERENCE_TEMP = 27
CODES = (0, TRIM_CODES - 1)
RESOLUTION = 20e-6
REFERENCE_WINDOW = 1.28e-3
DRIFT_WINDOW = 0.64e-3


def trips_at(tester, expected, window):
    """Trip inputs at TRIM = 0 and 63 at the session's supply and temperature.

    expected maps each code to the centre of its search window.
    """
    return {trim: trip_near(lambda vin: tester.decide(vin, trim), expected[trim], window, RESOLUTION,
                            WIDE_WINDOW)
            for trim in CODES}


def step(trips):
    return (trips[CODES[1]] - trips[CODES[0]]) / (CODES[1] - CODES[0])


def main():
    try:
        corner = Corner()
        nominal = {trim: corner.vref / 2 + (trim - TRIM_MID) * NOMINAL_STEP for trim in CODES}
        steps = {}
        # one session, moved to each temperature in turn
        with TestMode(corner, "step", corner.header_at(corner.vdd, REFERENCE_TEMP)) as tester:
            reference = trips_at(tester, nominal, REFERENCE_WINDOW)
            for temp in TEMPERATURES:
                if temp == REFERENCE_TEMP:
                    trips = reference
                else:
                    tester.move_to(corner.vdd, temp)
                    trips = trips_at(tester, reference, DRIFT_WINDOW)
                steps[temp] = step(trips)
    except (SimulationError, ValueError) as error:
        message = str(error).replace("=", " is ")
        print(f"trim_step: {message}", file=sys.stderr)
        return 1

    drift = max(abs(value / steps[REFERENCE_TEMP] - 1) for value in steps.values()) * 100
    # step_mv is printed once for each temperature, so that each one is held to the limits
    for temp, value in steps.items():
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"step_mv_{label}c = {value * 1e3:.5f}")
        print(f"step_mv = {value * 1e3:.5f}")
    print(f"drift_pct = {drift:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
