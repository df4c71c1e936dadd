"""Power at 10 kS/s: three frames converting different inputs, each simulated as its two halves.

The first half of a frame holds the START and the conversion, and the second half only tracks,
so each half runs on its own, and the six runs go side by side. The frame's power is the mean of
its two halves.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from sarbench.adc import deck_at
from sarbench.spice import Corner, SimulationError, Simulator

LEVELS = (0.3, 0.6, 0.9)
HALVES = {"conversion": 2e-6, "tracking": 1.0}
NAMES = ["bias_vsg", "converted", "vdd_uw", "vref_uw", "total_uw"]


def main():
    try:
        corner = Corner()
        runs = [(level, half) for level in LEVELS for half in HALVES]

        def simulate(run):
            level, half = run
            deck = deck_at("power.sp", corner.header, corner.netlist, vin_level=level,
                           start_delay=HALVES[half])
            folder = corner.folder / f"{half}_{level * 1000:.0f}mv"
            figures = Simulator(folder, timeout=1800).run(deck, NAMES)
            if (figures["converted"] > 0.5) != (half == "conversion"):
                raise SimulationError(f"the {half} half at {level} V has the wrong START")
            return figures

        with ThreadPoolExecutor(len(runs)) as pool:
            results = dict(zip(runs, pool.map(simulate, runs)))
    except (SimulationError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"power: {message}", file=sys.stderr)
        return 1

    frames = {}
    for level in LEVELS:
        frames[level] = {name: sum(results[(level, half)][name] for half in HALVES) / len(HALVES)
                         for name in ("vdd_uw", "vref_uw", "total_uw")}
        print(f"total_uw_{level * 1000:.0f}mv = {frames[level]['total_uw']:.4f}")
    for name in ("vdd_uw", "vref_uw", "total_uw"):
        print(f"{name} = {sum(frame[name] for frame in frames.values()) / len(frames):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
