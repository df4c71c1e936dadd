"""The product top in its bench decks, run at a corner that signoff hands over."""

import re
from pathlib import Path

from sarbench.measure import LSB
from sarbench.spice import ROOT, SimulationError, Simulator

INCLUDE = re.compile(r"(?m)^\.include\s+\$ROOT/(\S+)\s*$")


def inline(text, depth=0, root=ROOT):
    """Replace every '.include $ROOT/...' by the file it names, as signoff does for decks."""
    if depth > 8:
        raise SimulationError("includes nest too deep")

    def expand(match):
        path = root / match.group(1)
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make first")
        return inline(path.read_text(), depth + 1, root)

    return INCLUDE.sub(expand, text).replace("$ROOT", str(root))


def set_params(deck, **values):
    """Give each named .param a new value; each name must be set on exactly one line."""
    for name, value in values.items():
        pattern = re.compile(rf"(?m)^(\.param\b.*?\b{name}=)(\S+)")
        deck, count = pattern.subn(lambda match: f"{match.group(1)}{value:g}", deck)
        if count != 1:
            raise SimulationError(f"the deck sets {name} on {count} lines, not one")
    return deck


# the product top with its logic as RTL through d_cosim, for the long benches, whose time-step
# guard needs no windows at the CLK edges, because the RTL has no flip-flops in the transient
RTL_VIEW = {
    ".include $ROOT/spice/sar_adc.spice": ".include $ROOT/benches/sar_adc_rtl.spice",
    ".include $ROOT/build/benches/guard_convert.spice": ".include $ROOT/build/benches/guard_convert_rtl.spice",
}


def deck_at(name, header, cells, views=None, **values):
    """A bench deck of benches/, with the corner's header and cells and new parameters.

    views swaps include lines, each of which must be in the deck exactly once.
    """
    text = (ROOT / "benches" / name).read_text()
    for old, new in (views or {}).items():
        if text.count(old) != 1:
            raise SimulationError(f"{name} has no single line '{old}'")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    return "\n".join([title, header, cells, set_params(inline(body), **values)])


# The eight inputs of the conversion rows go through convert_tt.sp in two runs of four frames.
# One run of all eight takes over 20 minutes with the logic as transistors, and each run expands
# the gate-level netlist anew, which costs a minute of CPU.
FRAME_US = 12
RUNS = ((4, 39, 74, 110), (145, 181, 216, 251))


def run_deck(header, cells, codes, views=None, **values):
    """convert_tt.sp cut to the frames that convert the inputs centred on codes, in that order."""
    frames = {
        "foreach k 4 39 74 110 145 181 216 251": "foreach k " + " ".join(str(code) for code in codes),
        # the last result is read 0.5 us into the frame after it
        f"tran 20n {8 * FRAME_US + 1}u": f"tran 20n {len(codes) * FRAME_US + 1}u",
    }
    inputs = {f"vin{index}": (code + 0.5) * LSB for index, code in enumerate(codes)}
    return deck_at("convert_tt.sp", header, cells, views={**(views or {}), **frames}, **inputs, **values)


def convert_eight(header, cells, folder, views=None, executor=None, **values):
    """Figures of the eight inputs (code_K and residue_K for each code K), and the smallest a,
    from the runs of RUNS.

    The runs go to executor, side by side with whatever else it runs, or else one after the other.
    """
    names = [[f"{figure}_{k}" for k in codes for figure in ("code", "residue")] + ["a"] for codes in RUNS]

    def convert_run(index):
        simulator = Simulator(Path(folder) / f"run{index}", timeout=1800)
        return simulator.run(run_deck(header, cells, RUNS[index], views, **values), names[index])

    if executor is None:
        results = [convert_run(index) for index in range(len(RUNS))]
    else:
        futures = [executor.submit(convert_run, index) for index in range(len(RUNS))]
        results = [future.result() for future in futures]
    figures = {}
    for result in results:
        figures.update({name: value for name, value in result.items() if name != "a"})
    return figures, min(result["a"] for result in results)
