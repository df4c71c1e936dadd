"""OpenROAD flow of the SAR logic on sky130hd, with its violations and worst slacks."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_logic.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
STAGES = "sky130hd/sar_logic/base"

FLOW_TIMEOUT = 1200
STEP_TIMEOUT = 300

# Liberty variable of the flow and RC rules of the kit for each corner
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"


class FlowError(Exception):
    pass


def run(command, log, timeout, cwd, env=None):
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")
    return log.read_text()


def read_report(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text()


def metric(path, key):
    try:
        value = json.loads(read_report(path))[key]
    except (json.JSONDecodeError, KeyError):
        raise FlowError(f"{path.name} holds no {key}") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} in {path.name} is {value!r}, not a count")
    return value


def listed(report, pattern, stage_metrics, key):
    # The stage's metric must agree with the entries of its report, so that a report whose
    # format has changed cannot read as clean.
    text = read_report(report)
    count = len(re.findall(pattern, text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"{report.name} is not empty but lists no violation")
    expected = metric(stage_metrics, key)
    if count != expected:
        raise FlowError(f"{report.name} lists {count} violations against {expected} in {key}")
    return count


def klayout_items(report):
    try:
        database = ElementTree.fromstring(read_report(report))
    except ElementTree.ParseError as error:
        raise FlowError(f"{report.name} does not parse: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{report.name} is not a KLayout report database")
    return len(items.findall("item"))


def violations(work):
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    found = {
        "routing": listed(reports / "5_route_drc.rpt", r"^violation type:", logs / "5_2_route.json",
                          "detailedroute__route__drc_errors"),
        "antenna": listed(reports / "drt_antennas.log", r"^Net ", logs / "5_2_route.json",
                          "detailedroute__antenna__violating__nets"),
        "placement": metric(logs / "5_3_fillcell.json", "design__violations"),
        "klayout": klayout_items(reports / "6_drc.lyrdb"),
    }
    print("violations by source: " + ", ".join(f"{name} {count}" for name, count in found.items()),
          file=sys.stderr)
    return sum(found.values())


def slacks(work, corner, liberty, rc, cores):
    rules = Path(os.environ["PDK_ROOT"], RC_RULES.format(rc))
    env = dict(os.environ, ODB_FILE=str(work / "results" / STAGES / "6_final.odb"),
               LIBERTY_FILE=liberty, SDC_FILE=str(SDC), RC_RULES=str(rules),
               SPEF_FILE=str(work / f"timing_{corner}.spef"))
    command = ["openroad", "-exit", "-no_init", "-threads", str(cores), str(TIMING_SCRIPT)]
    text = run(command, work / f"timing_{corner}.log", STEP_TIMEOUT, work, env)

    figures = {}
    for name in ("unannotated_drivers", "setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        try:
            figures[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise FlowError(f"the {corner} timing log has no {name}") from None

    if figures.pop("unannotated_drivers") != 0:
        raise FlowError(f"some drivers have no parasitics at the {corner} corner")
    for name, value in figures.items():
        if abs(value) > 1e6:
            raise FlowError(f"{name} is {value} at the {corner} corner, so no path was timed")
    return figures


def liberty_files(work, make):
    names = [name for name, _ in CORNERS.values()]
    text = run(make + [f"print-{name}" for name in names], work / "settings.log", 60, work)
    settings = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    files = {}
    for corner, (name, _) in CORNERS.items():
        paths = settings.get(name, "").split()
        if len(paths) != 1 or not Path(paths[0]).is_file():
            raise FlowError(f"{name} names {paths}, not one Liberty file")
        files[corner] = paths[0]
    return files


def main():
    started = time.monotonic()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["TMPDIR"] = "/tmp"
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    cores = int(os.environ.get("NUM_CORES") or len(os.sched_getaffinity(0)))

    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
        for tool in ("make", "yosys", "openroad", "klayout"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")

        # Make would keep stages older than a changed config.mk, so every run starts afresh.
        work.mkdir(parents=True, exist_ok=True)
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)

        make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", f"NUM_CORES={cores}"]
        liberty = liberty_files(work, make)
        run(make + ["finish"], work / "flow.log", FLOW_TIMEOUT, work)
        run(make + ["drc"], work / "drc.log", STEP_TIMEOUT, work)

        count = violations(work)
        figures = {}
        for corner, (_, rc) in CORNERS.items():
            for name, value in slacks(work, corner, liberty[corner], rc, cores).items():
                figures[name.replace("_ns", f"_{corner}_ns")] = value
    except FlowError as error:
        message = str(error).replace("=", " is ")
        print(f"flow: {message}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"flow: {time.monotonic() - started:.0f} s on {cores} cores", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
