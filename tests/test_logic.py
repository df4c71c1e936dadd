"""The logic bench on the mapped netlist, the netlist's structure, and the runner's failures."""

import re
import shutil
import subprocess

import pytest

from sarbench import logic
from sarbench.spice import ROOT, SimulationError

NETLIST = logic.NETLIST

CASES = ["codes", "short_start", "start_during_conversion", "test_during_conversion", "start_held",
         "reset", "test_hold"]


@pytest.fixture(scope="module")
def netlist():
    # make rebuilds the netlist when the RTL or the synthesis script is newer
    make = shutil.which("make")
    if make is None:
        pytest.fail("make is not installed", pytrace=False)
    result = subprocess.run([make, "-f", "logic/logic.mk", str(NETLIST.relative_to(ROOT))],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0 or not NETLIST.is_file():
        pytest.fail(f"synthesis failed:\n{result.stdout}{result.stderr}", pytrace=False)
    return NETLIST


def test_bench_on_netlist(netlist, tmp_path):
    failures, log = logic.run_bench(tmp_path, netlist)
    verdicts = re.findall(r"^CASE (\w+): (PASS|FAIL.*)$", log, flags=re.M)
    print("\n".join(f"{name}: {verdict}" for name, verdict in verdicts))
    assert [name for name, _ in verdicts] == CASES
    assert failures == 0, "\n".join(line for line in log.splitlines() if line.startswith("FAIL"))


def test_netlist_structure(netlist):
    text = netlist.read_text()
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


# A run that cannot give its figure must exit non-zero and print no figure
def test_reset_without_netlist_fails(tmp_path, capsys):
    status = logic.main(["reset", "--netlist", str(tmp_path / "missing.v"), "--work", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 1
    assert "unknown_outputs" not in output.out
    assert "no mapped netlist" in output.err


def test_bench_that_does_not_compile_fails(tmp_path, capsys):
    empty = tmp_path / "empty.v"
    empty.write_text("")
    status = logic.main(["bench", "--netlist", str(empty), "--work", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 1
    assert "failures" not in output.out
    assert "iverilog failed" in output.err


def test_run_that_stops_early_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text('module stop;\n    initial $fatal(1, "stopped");\nendmodule\n')
    with pytest.raises(SimulationError, match="vvp exited with 1"):
        logic.simulate([source], tmp_path, "stop")


def test_run_without_its_figure_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text('module quiet;\n    initial $display("CASE codes: PASS");\nendmodule\n')
    log = logic.simulate([source], tmp_path, "quiet")
    with pytest.raises(SimulationError, match="no value for failures"):
        logic.final_count(log, "failures")
