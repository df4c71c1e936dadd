"""Power at 10 kS/s: three frames converting different inputs, one run each, side by side
unless SARBENCH_THREADS asks for fewer.

Each run stops 20 us into its frame and counts the rest of the frame from four idle cycles
(benches/power.sp).
"""

import sys
from concurrent.futures import ThreadPoolExecutor

from sarbench.adc import deck_at
from sarbench.spice import Corner, SimulationError, Simulator, bench_threads

LEVELS = (0.3, 0.6, 0.9)
NAMES = ["bias_vsg", "vdd_uw", "vref_uw", "total_uw"]


def main():
    try:
        corner = Corner()

        def frame(index):
            deck = deck_at("power.sp", corner.header, corner.netlist, vin_level=LEVELS[index])
            return Simulator(corner.folder / f"frame{index}", timeout=1800).run(deck, NAMES)

        with ThreadPoolExecutor(bench_threads(len(LEVELS))) as pool:
            frames = list(pool.map(frame, range(len(LEVELS))))
    except (SimulationError, ValueError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"power: {message}", file=sys.stderr)
        return 1

    for level, figures in zip(LEVELS, frames):
        label = f"{level * 1000:.0f}mv"
        print(f"total_uw_{label} = {figures['total_uw']:.4f}")
    for name in ("vdd_uw", "vref_uw", "total_uw"):
        print(f"{name} = {sum(figures[name] for figures in frames) / len(frames):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
