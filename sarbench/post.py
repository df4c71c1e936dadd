"""Figures computed after a deck has run, from the lines it printed in run.log.

signoff reads every line 'name = number' on both streams as a figure, so messages here
never contain an equals sign.
"""

import os
import sys
from pathlib import Path

from sarbench.measure import MeasurementError, dnl_at_carries
from sarbench.spice import SimulationError, read_figures

DNL_CODES = (0, 31, 32, 63, 64, 127, 128, 255)


def run_log():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SimulationError("SIGNOFF_DIR is not set, so there is no run to read") from None
    path = folder / "run.log"
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    return path.read_text()


def dnl(log):
    names = [f"top_{code}" for code in DNL_CODES]
    figures = read_figures(log, names)
    levels = {code: figures[f"top_{code}"] for code in DNL_CODES}
    carries = dnl_at_carries(levels)
    result = {f"dnl_{code}_lsb": value for code, value in carries.items()}
    result["max_abs_lsb"] = max(abs(value) for value in carries.values())
    return result


def main(argv=sys.argv[1:]):
    steps = {"dnl": dnl}
    if len(argv) != 1 or argv[0] not in steps:
        print("usage: python -m sarbench.post dnl", file=sys.stderr)
        return 2
    try:
        figures = steps[argv[0]](run_log())
    except (SimulationError, MeasurementError) as error:
        message = str(error).replace("=", " is ")
        print(f"post {argv[0]}: {message}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
