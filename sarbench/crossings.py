"""Table of the block benches at the crossings, from the run folders of signoff sim."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from sarbench.spice import FIGURE, ROOT

CONFIG = ROOT / "benches" / "crossings.toml"

# Budgets are (least, greatest), from the specification and SAR ADC architecture, Blocks.
BLOCKS = (
    ("sampler", "sampler_sweep", {
        "max_tau_us": (None, 0.5),
        "max_resistance_kohm": (None, None),
        "max_leakage_pa": (None, 400),
    }),
    ("threshold ladder", "threshold", {
        "step_mv": (0.6, 1.0),
        "ladder_ua": (None, 0.6),
        "settle_us": (None, 20),
        "kick_uv": (None, 470),
        "leak_shift_uv": (None, 230),
        "mid_error_uv": (None, None),
    }),
    ("bias", "startup", {
        "settle_us": (None, 50),
        "bias_current_ua": (None, 1.3),
    }),
    ("bias", "bias_branch", {
        "startup_branch_pct": (None, 2),
    }),
    ("DAC", "hold", {
        "max_error_mv": (None, 2.0),
        "max_pedestal_mv": (None, 0.5),
    }),
    ("comparator loop", "cmloop_ac", {
        "phase_margin_deg": (60, None),
        "gain_margin_db": (10, None),
        "convert_crossover_mhz": (None, None),
    }),
    ("comparator", "comparator", {
        "bias_vsg": (None, None),
        "headroom_v": (0.2, None),
        "pair_vsd": (None, None),
        "cascode_vsd": (None, None),
        "output_cm_v": (None, None),
        "reset_level_v": (None, None),
        "gain": (10, None),
        "bandwidth_mhz": (None, None),
        "offset_mv": (None, None),
        "tdec_ns": (None, 250),
        "reset_open_ns": (None, None),
        "vth_open_ns": (None, None),
        "join_close_ns": (None, None),
        "break_ns": (0, None),
        "vth_kick_uv": (None, 470),
    }),
)


def read_run(folder):
    """Figures 'name = number' of one run, from its run.log and post.log.

    A name printed with two different values is left out, as the sweeps print some
    names once per step. A value that is not a finite number is kept as None.
    """
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            figure, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = None
            if value is not None and not math.isfinite(value):
                value = None
            if figure in found and found[figure] != value:
                found[figure] = "varies"
            else:
                found[figure] = value
    return {name: value for name, value in found.items() if value != "varies"}


def budget_text(least, greatest):
    if least is None and greatest is None:
        return ""
    if least is None:
        return f"at most {greatest:g}"
    if greatest is None:
        return f"at least {least:g}"
    return f"{least:g} to {greatest:g}"


def cell(folder, figure, least, greatest):
    """The text of one cell, and whether it is a miss."""
    if not folder.is_dir():
        return "not run", False
    if not (folder / "run.log").exists():
        return "no log", True
    figures = read_run(folder)
    if figure not in figures:
        return "missing", True
    value = figures[figure]
    if value is None:
        return "unreadable", True
    over = (least is not None and value < least) or (greatest is not None and value > greatest)
    text = f"{value:.4g}"
    return (f"{text} (miss)", True) if over else (text, False)


def crossings(config=CONFIG):
    """Names of the corners of the crossings configuration, in its order."""
    with open(config, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def table(spec, crossings, blocks=BLOCKS):
    """Markdown lines of the table, and the cells that missed or could not be read."""
    lines = [
        "| block | figure | budget | " + " | ".join(crossings) + " |",
        "|---" * (3 + len(crossings)) + "|",
    ]
    misses = []
    for block, bench, figures in blocks:
        for figure, (least, greatest) in figures.items():
            row = [block, f"{bench}.{figure}", budget_text(least, greatest)]
            for corner in crossings:
                text, missed = cell(spec / bench / corner, figure, least, greatest)
                row.append(text)
                if missed:
                    misses.append(f"{bench}.{figure} at {corner}: {text}")
            lines.append("| " + " | ".join(row) + " |")
    return lines, misses


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", action="store_true", help="print the corners and stop")
    parser.add_argument("spec", type=Path, nargs="?", help="the spec folder of a signoff sim run")
    parser.add_argument("output", type=Path, nargs="?")
    args = parser.parse_args(argv)
    if args.corners:
        print(",".join(crossings()))
        return 0
    if args.output is None or not args.spec.is_dir():
        print(f"crossings: {args.spec} is not a folder, or no output was named", file=sys.stderr)
        return 1

    lines, misses = table(args.spec, crossings())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for miss in misses:
        print(f"crossings: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
