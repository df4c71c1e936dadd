"""Icarus testbench of the SAR logic, on the RTL and on the mapped sky130_fd_sc_hd netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "logic" / "sar_logic_tb.sv"
RTL = ROOT / "rtl" / "sar_logic.sv"
NETLIST = ROOT / "build" / "logic" / "sar_logic.v"

CASES = [
    "sweep",
    "1_short_start",
    "2_start_during_conversion",
    "3_test_during_conversion",
    "4_start_held",
    "5_reset_and_test_mode",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic testbench cannot run", pytrace=False)
    return path


def simulate(sources, work, defines=()):
    """Compile with Icarus and run; returns the simulation log."""
    binary = work / "sim.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)]
    compile_command += [f"-D{define}" for define in defines]
    compile_command += [str(source) for source in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}", pytrace=False)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                            cwd=work, timeout=600)
    log = result.stdout + result.stderr
    (work / "sim.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"vvp exited with {result.returncode}:\n{log}", pytrace=False)
    return log


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's cell models cannot be found", pytrace=False)
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            pytest.fail(f"kit cell model {model} is missing", pytrace=False)
    return models


@pytest.fixture(scope="module")
def rtl_log(tmp_path_factory):
    return simulate([TESTBENCH, RTL], tmp_path_factory.mktemp("rtl"))


@pytest.fixture(scope="module")
def netlist_log(tmp_path_factory):
    # make rebuilds the netlist when the RTL or the synthesis script is newer
    result = subprocess.run([tool("make"), "-f", "logic/logic.mk", str(NETLIST.relative_to(ROOT))],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0 or not NETLIST.is_file():
        pytest.fail(f"synthesis failed:\n{result.stdout}{result.stderr}", pytrace=False)
    return simulate([TESTBENCH, NETLIST] + kit_models(), tmp_path_factory.mktemp("netlist"),
                    defines=("FUNCTIONAL", "UNIT_DELAY=#1"))


def case_report(log, name):
    """Lines of one case, from its begin line to its verdict."""
    match = re.search(rf"^CASE {name}: begin$(.*?)^CASE {name}: (PASS|FAIL[^\n]*)$", log,
                      flags=re.M | re.S)
    if not match:
        pytest.fail(f"case {name} did not run to its verdict:\n{log[-3000:]}", pytrace=False)
    return match.group(1).strip("\n"), match.group(2)


def check_case(log, name):
    lines, verdict = case_report(log, name)
    print(f"CASE {name}: {verdict}\n{lines}")
    assert verdict == "PASS", f"case {name}: {verdict}\n{lines}"


def check_summary(log):
    match = re.search(r"^SUMMARY errors=(\d+)", log, flags=re.M)
    assert match, f"no summary line:\n{log[-3000:]}"
    errors = int(match.group(1))
    assert errors == 0, "\n".join(line for line in log.splitlines() if line.startswith("ERROR"))


@pytest.mark.parametrize("name", CASES)
def test_rtl_case(rtl_log, name):
    check_case(rtl_log, name)


def test_rtl_summary(rtl_log):
    check_summary(rtl_log)


@pytest.mark.parametrize("name", CASES)
def test_netlist_case(netlist_log, name):
    check_case(netlist_log, name)


def test_netlist_summary(netlist_log):
    check_summary(netlist_log)


def test_netlist_structure(netlist_log):
    text = NETLIST.read_text()
    cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, flags=re.M)
    flops = [cell for cell in cells if re.match(r"sky130_fd_sc_hd__(df|edf|sdf)", cell)]
    latches = [cell for cell in cells if re.match(r"sky130_fd_sc_hd__(dl|sdl|lpflow)", cell)]
    print(f"{len(cells)} cells, {len(flops)} flip-flops")
    assert not latches, f"latch cells in the netlist: {latches}"
    assert len(flops) == 22, f"{len(flops)} flip-flops instead of 22"

    # Every flip-flop is clocked from CLK through the clock buffer and reset by RST_N
    buffer = re.search(r"sky130_fd_sc_hd__clkbuf_\w+\s+\S+\s*\(\s*\.A\(CLK\),\s*\.X\(([^)]+)\)",
                       text)
    assert buffer, "no clock buffer on CLK"
    clocks = re.findall(r"\.CLK\(([^)]+)\)", text)
    assert clocks == [buffer.group(1)] * len(flops), f"flip-flop clocks: {set(clocks)}"
    resets = re.findall(r"\.(?:RESET_B|SET_B)\(([^)]+)\)", text)
    assert resets == ["RST_N"] * len(flops), f"flip-flop resets: {set(resets)}"
