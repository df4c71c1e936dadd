"""Loop gain from a double injection at one break point, and its margins."""

import math

import numpy as np

from sarbench.measure import MeasurementError


def read_injection(path):
    """Frequency, v(x), v(y) and the probe's current from a wrdata file of an AC run.

    The file holds the frequency column followed by real and imaginary columns of the three
    vectors, as wrdata writes them with wr_singlescale.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise MeasurementError(f"{path} cannot be read: {failure}") from None
    if data.shape[1] != 7 or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not an AC record of three vectors")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has a value that is not finite or a frequency out of order")
    vectors = [data[:, k] + 1j * data[:, k + 1] for k in (1, 3, 5)]
    return data[:, 0], *vectors


def loop_gain(voltage_run, current_run):
    """Loop gain T at the break from Middlebrook's double injection.

    The probe is a voltage source from y (the side that drives the loop onward) to x (the side
    that the loop drives), in series with the break, and a current source into y. Each run is
    (frequency, v(x), v(y), i) with i the probe source's current from y to x.
    T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(x)/v(y) with the voltage injected, and
    Ti = i / (1 - i) with 1 A injected. T is positive for negative feedback.
    """
    frequency, vx, vy, _ = voltage_run
    other, _, _, current = current_run
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
        raise MeasurementError("the two injections were not run at the same frequencies")
    if np.any(np.abs(vy) == 0) or np.any(np.abs(1 - current) == 0):
        raise MeasurementError("a probe reading is zero, so the injection did not reach the loop")
    voltage_ratio = -vx / vy
    current_ratio = current / (1 - current)
    return frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """DC gain, crossover, phase margin and gain margin of a negative-feedback loop gain.

    The phase is taken relative to its value at the lowest frequency, which must be within
    20 degrees of zero, so that an inverted probe or a positive loop is refused. A loop that
    never reaches 0 dB is refused too, and a phase that never reaches -180 degrees gives an
    infinite gain margin.
    """
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 20:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.1f} degrees, not near 0: not negative feedback")
    if magnitude[0] <= 0:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.1f} dB at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls to 0 dB in the swept range")
    k = below[0]
    span = np.log(frequency[k - 1 : k + 1])
    crossover = math.exp(np.interp(0, magnitude[[k, k - 1]], span[::-1]))
    phase_at_crossover = np.interp(0, magnitude[[k, k - 1]], phase[[k, k - 1]])

    turned = np.nonzero(phase <= -180)[0]
    if len(turned) == 0:
        gain_margin = math.inf
    else:
        j = turned[0]
        gain_margin = -float(np.interp(-180, phase[[j, j - 1]], magnitude[[j, j - 1]]))
    return {
        "dc_gain_db": float(magnitude[0]),
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": float(180 + phase_at_crossover),
        "gain_margin_db": gain_margin,
    }
