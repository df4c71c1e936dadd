"""Margins of the preamp's common-mode loop, broken at cm on the schematic.

The loads and cascodes take their gates from cm, the midpoint of the resistor strings. The bench
moves those four gates to a node of their own and joins it to cm through a zero-volt probe
source and a current probe, and finds the loop gain by double injection, so the loading of both
sides of the break is kept. It needs the schematic, because an extracted cell has no break point.
"""

import math
import re
import sys

from sarbench.adc import deck_at
from sarbench.loopgain import loop_gain, margins, read_injection
from sarbench.measure import MeasurementError
from sarbench.spice import Corner, SimulationError, Simulator

GATED = ("XCASN", "XCASP", "XLDN", "XLDP")
PROBES = [
    "VLOOP_PROBE cm_break cm DC 0 AC {loop_vac}",
    "ILOOP_PROBE 0 cm_break DC 0 AC {loop_iac}",
]


def broken_at_cm(netlist):
    """The netlist with the gates of the preamp's loads and cascodes moved from cm to the probe."""
    match = re.search(r"(?ims)^\.subckt\s+sar_preamp\b.*?^\.ends\b", netlist)
    if match is None:
        raise MeasurementError("the netlist holds no sar_preamp")
    lines = match.group(0).splitlines()
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() in GATED:
            if words[2].lower() != "cm":
                raise MeasurementError(f"{words[0]} has its gate on {words[2]}, not cm")
            words[2] = "cm_break"
            lines[index] = " ".join(words)
            moved += 1
    if moved != len(GATED):
        raise MeasurementError(f"{moved} of the {len(GATED)} gates on cm were found")
    lines[-1:-1] = PROBES
    return netlist[: match.start()] + "\n".join(lines) + netlist[match.end() :]


def figure_lines(results):
    """Lines 'name = value' for the margins of each state, and the least of each over both."""
    lines = []
    for state, figures in results.items():
        for name, value in figures.items():
            if math.isinf(value):
                lines.append(f"note: while {state}ing the phase stays above -180 degrees up to 1 GHz")
            else:
                lines.append(f"{state}_{name} = {value:.4g}")
    lines.append(f"phase_margin_deg = {min(figures['phase_margin_deg'] for figures in results.values()):.4g}")
    least = min(figures["gain_margin_db"] for figures in results.values())
    if math.isfinite(least):
        lines.append(f"gain_margin_db = {least:.4g}")
    return lines


def main():
    try:
        corner = Corner()
        simulator = Simulator(corner.folder / "loop")
        simulator.run(deck_at("cmloop_ac.sp", corner.header, broken_at_cm(corner.netlist)), [])
        results = {}
        for number, state in enumerate(("track", "convert"), 1):
            runs = [read_injection(simulator.folder / f"state{number}_{kind}.txt") for kind in ("voltage", "current")]
            results[state] = margins(*loop_gain(*runs))
    except (SimulationError, MeasurementError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"cmloop: {message}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
