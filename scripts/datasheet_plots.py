"""Datasheet plots from the model bench's records: DNL and INL at each corner, and the tone's spectrum.

Usage: build/venv/bin/python scripts/datasheet_plots.py SPEC_FOLDER doc/
SPEC_FOLDER holds model/CORNER/ as signoff leaves it (transitions.csv and model/sine.txt).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sarbench.model import POINTS, SAMPLE_RATE, TONE  # noqa: E402
from sarbench.spectrum import coherent_cycles, dnl_inl, read_record, sndr_db  # noqa: E402
from sarbench.measure import LSB  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def linearity_plot(spec, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in CORNERS:
        result = dnl_inl(read_record(spec / "model" / corner / "transitions.csv"), LSB)
        top.plot(np.arange(1, 255), result.dnl, linewidth=0.8, label=corner)
        bottom.plot(np.arange(1, 256), result.inl, linewidth=0.8, label=corner)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Static linearity, model with parameters from block simulations", fontsize=10)
    figure.tight_layout()
    figure.savefig(output / "datasheet_linearity.png", dpi=90)
    plt.close(figure)


def spectrum_plot(spec, output, corner="tt"):
    codes = np.loadtxt(spec / "model" / corner / "model" / "sine.txt")
    cycles = coherent_cycles(TONE, SAMPLE_RATE, POINTS)
    sndr = sndr_db(codes.astype(int), cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power[cycles] + 1e-20)
    frequency = np.arange(power.size) * SAMPLE_RATE / POINTS

    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(frequency[1:] / 1e3, power_db[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-110, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"{cycles * SAMPLE_RATE / POINTS:.1f} Hz at -1 dBFS, {POINTS} points, "
                   f"{corner}, model: SNDR {sndr:.1f} dB (noise estimated)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "datasheet_spectrum.png", dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec, output = Path(argv[0]), Path(argv[1])
    linearity_plot(spec, output)
    spectrum_plot(spec, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
