"""Comparator offset before and after the production trim, at one corner and sample.

The trim is searched at 1.8 V and 27 C on the corner's process and mismatch sample, then the
trip input of the whole decision path is found at the corner's own supply and temperature.
Transistor noise is absent from ngspice transients, so every step takes one decision.

Each trip is searched first in a narrow window where it is expected, and again in the wide
window of +-4 mV if the bisection finds it outside. After the trim it is expected within half a
trim step of VREF/2 plus the drift to the corner. Before the trim, at TRIM = 32, it is expected
one step per code below the trimmed trip; at a trim code of 32 it is that trip itself, and the
same decisions are not made again. One session serves both searches: away from the trim's own
supply and temperature it moves to the corner's, which keeps the sample's mismatch draw.
"""

import argparse
import re
import sys

from sarbench.adc import deck_at
from sarbench.measure import LSB
from sarbench.spice import Corner, Session, SimulationError
from sarbench.trim import TRIM_BITS, TRIM_CODES, TRIM_MID, search, trim_input, trip_near, trip_point

TRIM_VDD = 1.8
TRIM_TEMP = 27

# design value of the threshold ladder's step
NOMINAL_STEP = 0.8e-3

# windows and resolutions of the trip searches: after the trim, before it, and the wide retry
AFTER_WINDOW, AFTER_RESOLUTION = 0.64e-3, 40e-6
BEFORE_WINDOW, BEFORE_RESOLUTION = 0.8e-3, 200e-6
WIDE_WINDOW = 4e-3


class TestMode(Session):
    """DEC at TCODE = 128 for a held input and a trim code, in one ngspice session."""

    # The hold starts at 0.5 us and the decision is latched from 1 us. The sources are changed
    # with alter, which needs no reset, so the circuit is expanded once for the whole session.
    DECISION = [
        "tran 20n 1.04u",
        "meas tran m_supply find v(VDD) at=0.2u",
        "meas tran m_sample find v(SAMPLE) at=0.9u",
        "meas tran m_dec find v(DEC) at=1.035u",
        'echo "supply = $&m_supply"',
        'echo "sample_held = $&m_sample"',
        'echo "dec = $&m_dec"',
    ]

    def __init__(self, corner, name, header):
        match = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", header)
        if not match:
            raise SimulationError("the header sets no supply")
        self.vdd = float(match.group(1))
        self.decisions = 0
        super().__init__(corner.folder / "runs", name, deck_at("decision.sp", header, corner.netlist))

    def move_to(self, vdd, temp):
        """Another supply and temperature in the same session, which keeps the mismatch draw and
        saves a second expansion of the circuit. Every source that the deck sets from vdd
        follows, and each decision then starts from its own operating point."""
        level = f"{vdd:g}"
        self.run([f"alter vdd dc = {level}",
                  f"alter vhigh dc = {level}",
                  f"alter @vsample[pwl] = [ 0 {level} 0.5u {level} $&sample_end 0 ]",
                  f"alter @vcmpclk[pwl] = [ 0 0 1u 0 $&clock_end {level} ]",
                  f"option temp = {temp:g}"], [])
        self.vdd = vdd

    def decide(self, vin, trim):
        if not 0 <= trim < TRIM_CODES:
            raise ValueError(f"trim code {trim} is outside 0 to {TRIM_CODES - 1}")
        bits = [f"alter vtr{bit} dc = {self.vdd * ((trim >> bit) & 1):g}" for bit in range(TRIM_BITS)]
        commands = [f"alter vvin dc = {vin:.9g}"] + bits + self.DECISION
        figures = self.run(commands, ["supply", "sample_held", "dec"])
        self.decisions += 1
        if figures["sample_held"] > figures["supply"] / 2:
            raise SimulationError("test mode did not hold the input")
        return figures["dec"] > figures["supply"] / 2


def trim_search(tester, corner, decisions=1, step=NOMINAL_STEP):
    """The trim code, searched in a session at 1.8 V and 27 C."""
    vin = trim_input(corner.vref, step)
    return search(lambda trim: tester.decide(vin, trim), decisions)


def production_trim(corner, decisions=1, step=NOMINAL_STEP):
    """The trim code found at 1.8 V and 27 C on the corner's process and mismatch sample."""
    with TestMode(corner, "trim", corner.header_at(TRIM_VDD, TRIM_TEMP)) as tester:
        return trim_search(tester, corner, decisions, step)


def trip(tester, trim, centre, window, resolution=20e-6):
    return trip_point(lambda vin: tester.decide(vin, trim), centre - window, centre + window, resolution)


def corner_offsets(tester, code, centre):
    """Trip inputs less VREF/2 after the trim (at code) and before it (at TRIM = 32)."""
    after = trip_near(lambda vin: tester.decide(vin, code), centre, AFTER_WINDOW, AFTER_RESOLUTION,
                      WIDE_WINDOW) - centre
    if code == TRIM_MID:
        return after, after
    expected = centre + after - (code - TRIM_MID) * NOMINAL_STEP
    before = trip_near(lambda vin: tester.decide(vin, TRIM_MID), expected, BEFORE_WINDOW,
                       BEFORE_RESOLUTION, WIDE_WINDOW) - centre
    return after, before


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decisions", type=int, default=1, help="decisions per trim step")
    args = parser.parse_args(argv)

    try:
        corner = Corner()
        centre = corner.vref / 2
        with TestMode(corner, "trim", corner.header_at(TRIM_VDD, TRIM_TEMP)) as tester:
            code = trim_search(tester, corner, args.decisions)
            if (corner.vdd, corner.temp) != (TRIM_VDD, TRIM_TEMP):
                tester.move_to(corner.vdd, corner.temp)
            after, before = corner_offsets(tester, code, centre)
            decisions = tester.decisions
    except (SimulationError, ValueError) as error:
        message = str(error).replace("=", " is ")
        print(f"trim: {message}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"offset_mv = {after * 1e3:.4f}")
    print(f"offset_lsb = {abs(after) / LSB:.4f}")
    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"offset_before_lsb = {before / LSB:.4f}")
    print(f"decisions = {decisions}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
