"""Icarus benches of the SAR logic: the self-checking bench and the reset test of the netlist.

`bench` runs benches/sar_logic_tb.sv on the RTL (or, with --netlist, on the mapped netlist)
and prints failures. `reset` runs benches/sar_logic_reset_tb.sv on the mapped netlist and
prints unknown_outputs. Either exits non-zero when the bench cannot be compiled or run, or
does not reach its end, so that a crash never reads as a clean result.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from sarbench.spice import ROOT, SimulationError, read_figures

BENCH = ROOT / "benches" / "sar_logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "sar_logic_reset_tb.sv"
MODEL = ROOT / "model" / "sar_afe_model.sv"
RTL = ROOT / "rtl" / "sar_logic.sv"
NETLIST = ROOT / "build" / "logic" / "sar_logic.v"
NETLIST_INPUTS = [RTL, ROOT / "logic" / "synth.tcl"]

# The kit's cell models as plain functions with one time unit a cell
CELL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")
TIMEOUT = 300


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not on PATH")
    return path


def kit_models(environ=os.environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise SimulationError(f"kit cell model {model} is missing")
    return models


def mapped_netlist(path=NETLIST):
    """The synthesised netlist, which must exist and be newer than what it is made from."""
    path = Path(path).resolve()
    if not path.is_file():
        raise SimulationError(f"no mapped netlist at {path}; run make logic")
    for source in NETLIST_INPUTS:
        if source.is_file() and source.stat().st_mtime > path.stat().st_mtime:
            raise SimulationError(f"{path} is older than {source.relative_to(ROOT)}; run make logic")
    return path


def work_folder(name, environ=os.environ):
    folder = Path(environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(sources, work, name, defines=()):
    """Compile with Icarus and run; returns the log, which is also left in work/NAME.log."""
    work = Path(work).resolve()
    binary = work / f"{name}.vvp"
    log_path = work / f"{name}.log"
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        log_path.write_text(result.stdout + result.stderr)
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    try:
        result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                                cwd=work, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode}:\n{log[-3000:]}")
    return log


def final_count(log, name):
    """The count the bench prints as its last figure before $finish."""
    figures = read_figures(log, [name])
    count = figures[name]
    if count != int(count) or count < 0:
        raise SimulationError(f"{name} = {count} is not a count")
    return int(count)


def run_bench(work, netlist=None):
    """Failed checks of the logic bench on the RTL, or on a mapped netlist if one is given."""
    if netlist is None:
        log = simulate([BENCH, MODEL, RTL], work, "logic")
    else:
        sources = [BENCH, MODEL, mapped_netlist(netlist)] + kit_models()
        log = simulate(sources, work, "logic", CELL_DEFINES)
    return final_count(log, "failures"), log


def run_reset(work, netlist=NETLIST):
    """Output bits of the mapped netlist left unknown after reset, over every input state."""
    sources = [RESET_BENCH, mapped_netlist(netlist)] + kit_models()
    log = simulate(sources, work, "reset", CELL_DEFINES)
    return final_count(log, "unknown_outputs"), log


# Case verdicts and failed checks go to stderr, with no '=' that could read as a figure, and
# only the figure to stdout
def report(log):
    for line in log.splitlines():
        if line.startswith(("CASE", "FAIL", "unknown ")) and not line.endswith(": begin"):
            print(line.replace(" = ", " is "), file=sys.stderr)


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bench", "reset"])
    parser.add_argument("--netlist", type=Path, help="mapped netlist (bench: run on it instead of the RTL)")
    parser.add_argument("--work", type=Path, help="folder for the build and the log")
    args = parser.parse_args(argv)

    try:
        work = args.work or work_folder(args.bench)
        work.mkdir(parents=True, exist_ok=True)
        if args.bench == "bench":
            count, log = run_bench(work, args.netlist)
            figure = "failures"
        else:
            count, log = run_reset(work, args.netlist or NETLIST)
            figure = "unknown_outputs"
    except SimulationError as error:
        message = str(error).replace(" = ", " is ")
        print(f"logic {args.bench}: {message}", file=sys.stderr)
        return 1

    report(log)
    print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
