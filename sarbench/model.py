"""Model bench: block simulations at the corner, then the real-number model with the RTL.

Every parameter of the model comes from a simulation made here, at the corner that signoff
hands over. The comparator noise is an estimate from .noise, since ngspice devices are silent
in transient, and every output that depends on it says so. The conversion bench runs the same
block simulations through submit_blocks and block_parameters, and compares the model with its
own transistor conversions.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sarbench.adc import deck_at
from sarbench.measure import LSB, TEST_CODES, MeasurementError, code_centred_inputs
from sarbench.offset import TestMode
from sarbench.spectrum import coherent_cycles, dnl_inl, enob, read_record, sndr_db, write_record
from sarbench.spice import Corner, ROOT, SimulationError, Simulator, bench_threads
from sarbench.trim import TRIM_MID, trip_near

SOURCES = [
    ROOT / "model" / "model_bench.sv",
    ROOT / "model" / "sar_afe_model.sv",
    ROOT / "rtl" / "sar_logic.sv",
]

SAMPLE_RATE = 10e3
TONE = 1e3
POINTS = 4096
LEVEL_DBFS = -1.0
SEED = 20261225

# the hold bench reads TOP 0.9 us after the hold and again 7.8 us after it
PEDESTAL_READ = 0.9e-6
ERROR_READ = 7.8e-6
# the test-mode decision of the offset search comes 0.5 us after its hold
DECISION_AFTER_HOLD = 0.5e-6
# the trip at mid-scale trim is searched within 2.56 mV of VREF/2, and again within 10 mV
OFFSET_WINDOW, OFFSET_WIDE = 2.56e-3, 10e-3
# ngspice threads of the block simulations
WORKERS = 4
# The model bench starts among the last runs of a sign-off, beside power, whose single runs are
# longer, so its simulations run at a lower priority and take the cores that power leaves.
NICENESS = 10


AFE_INCLUDE = ".include $ROOT/spice/sar_afe.spice"


def tracking_afe(text):
    """sar_afe as sar_afe_tracking, whose comparator takes its SAMPLE from the extra pin TRACK.

    The weights deck holds the input with the preamp's input still on VTH, and this keeps the
    analog top's own wiring of everything else.
    """
    ports = re.search(r"(?m)^\.subckt\s+sar_afe\s+([^\n]*(?:\n\+[^\n]*)*)", text)
    comparator = re.compile(r"(?m)^(Xcomparator\s+TOP\s+VTH\s+)SAMPLE(\s)")
    ends = re.compile(r"(?m)^\.ends\s+sar_afe\s*$")
    if ports is None or len(comparator.findall(text)) != 1 or len(ends.findall(text)) != 1:
        raise SimulationError("sar_afe has no single subcircuit with one comparator on SAMPLE")
    text = text[:ports.start()] + f".subckt sar_afe_tracking {ports.group(1)} TRACK" + text[ports.end():]
    text = comparator.sub(r"\1TRACK\2", text)
    return ends.sub(".ends sar_afe_tracking", text)


# The noise deck reads INP inside the preamp. An extracted comparator is one flat cell, in which
# the preamp's nets are named xpreamp_NET, and signoff renames probes only in the decks that it
# runs itself.
INP_PROBE = "v(xcomparator.xpreamp.inp,VTH)"


def noise_probes(cells):
    """The noise deck's probe of INP, as the comparator in cells names it."""
    if re.search(r"(?im)^\.subckt\s+sar_preamp\b", cells):
        return {}
    if not re.search(r"(?im)^\.subckt\s+sar_comparator\b", cells):
        raise SimulationError("the netlist holds no sar_comparator")
    return {INP_PROBE: INP_PROBE.replace("xpreamp.inp", "xpreamp_inp")}


def submit_blocks(corner, pool):
    """The block simulations, queued on pool, one ngspice thread each in a folder of its own."""
    header, cells = corner.header, corner.netlist
    centre = corner.vref / 2
    # longest first
    decks = {
        "hold": ("hold.sp", [f"{name}_mv_{k}" for name in ("pedestal", "error") for k in TEST_CODES]),
        "tau": ("model_tau.sp", [f"tau_{k}" for k in TEST_CODES]),
        "weights": ("model_weights.sp", [f"weight_{k}" for k in range(8)] + ["vth"]),
        "noise": ("comparator_noise.sp", ["total_uv"]),
    }

    views = {"weights": {AFE_INCLUDE: tracking_afe((ROOT / "spice" / "sar_afe.spice").read_text())},
             "noise": noise_probes(cells)}

    # Each simulation gets half an hour, because a loaded machine can take several times the
    # few minutes that the longest takes alone.
    def simulate(name):
        deck, names = decks[name]
        text = deck_at(deck, header, cells, views=views.get(name))
        return Simulator(corner.folder / "blocks" / name, timeout=1800).run(text, names)

    # The trip input of the whole decision path at mid-scale trim
    def offset():
        with TestMode(corner, "offset", header) as tester:
            trip = trip_near(lambda vin: tester.decide(vin, TRIM_MID), centre, OFFSET_WINDOW, 20e-6,
                             OFFSET_WIDE)
            return trip - centre

    futures = {name: pool.submit(simulate, name) for name in ("hold", "tau")}
    futures["offset"] = pool.submit(offset)
    futures.update({name: pool.submit(simulate, name) for name in ("weights", "noise")})
    return futures


def block_parameters(corner, futures):
    """Group weights, pedestal, droop, track and comparator, each from its own simulation."""
    centre = corner.vref / 2
    weights, taus, hold, noise, trip_offset = (
        futures[name].result() for name in ("weights", "tau", "hold", "noise", "offset"))

    levels = np.array(code_centred_inputs())
    pedestal_read = np.array([hold[f"pedestal_mv_{k}"] for k in TEST_CODES]) * 1e-3
    error = np.array([hold[f"error_mv_{k}"] for k in TEST_CODES]) * 1e-3
    droop_rate = -(error - pedestal_read) / (ERROR_READ - PEDESTAL_READ)
    pedestal = pedestal_read + droop_rate * PEDESTAL_READ

    # The trip input carries the pedestal and the droop at mid-scale, which the model adds on
    # its own, so they are taken out here, and the offset is referred to VTH.
    offset = (
        trip_offset
        + centre
        - weights["vth"]
        + np.interp(centre, levels, pedestal)
        - np.interp(centre, levels, droop_rate) * DECISION_AFTER_HOLD
    )

    return {
        "vref": corner.vref,
        "vth": weights["vth"],
        "weight": [weights[f"weight_{k}"] for k in range(8)],
        "offset": offset,
        "trip_offset": trip_offset,
        "noise_rms": noise["total_uv"] * 1e-6,
        "level": levels,
        "pedestal": pedestal,
        "droop_rate": droop_rate,
        "tau": np.array([taus[f"tau_{k}"] for k in TEST_CODES]),
    }


def write_parameters(path, parameters):
    lines = [f"vref 0 {parameters['vref']:.9e}", f"vth 0 {parameters['vth']:.9e}",
             f"offset 0 {parameters['offset']:.9e}",
             f"noise_rms 0 {parameters['noise_rms']:.9e}", f"seed 0 {SEED}",
             f"levels 0 {len(parameters['level'])}"]
    lines += [f"weight {k} {value:.9e}" for k, value in enumerate(parameters["weight"])]
    for name in ("level", "pedestal", "droop_rate", "tau"):
        lines += [f"{name} {k} {value:.9e}" for k, value in enumerate(parameters[name])]
    path.write_text("\n".join(lines) + "\n")


def parameter_lines(parameters):
    """Figures of the model's parameters, as both benches print them."""
    lines = [f"weight_sum_lsb = {sum(parameters['weight']) / LSB:.4f}"]
    lines += [f"weight_{k}_lsb = {value / LSB:.5f}" for k, value in enumerate(parameters["weight"])]
    lines += [
        f"vth_mv = {parameters['vth'] * 1e3:.4f}",
        f"trip_offset_mv = {parameters['trip_offset'] * 1e3:.4f}",
        f"offset_mv = {parameters['offset'] * 1e3:.4f}",
        f"noise_estimate_uv = {parameters['noise_rms'] * 1e6:.2f}",
        f"pedestal_max_mv = {np.max(np.abs(parameters['pedestal'])) * 1e3:.4f}",
        f"droop_max_mv_per_us = {np.max(np.abs(parameters['droop_rate'])) * 1e-3:.5f}",
        f"tau_max_us = {np.max(parameters['tau']) * 1e6:.4f}",
    ]
    return lines


class Model:
    """The model bench compiled once, run in one mode at a time."""

    def __init__(self, folder, parameters):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = self.folder / "parameters.txt"
        write_parameters(self.parameters, parameters)
        self.binary = self.folder / "model.vvp"
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise SimulationError(f"{tool} is not installed")
        command = ["iverilog", "-g2012", "-o", str(self.binary)] + [str(source) for source in SOURCES]
        self._call(command, "compile")

    def _call(self, command, name):
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, timeout=600)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise SimulationError(f"model {name} failed:\n{result.stdout}{result.stderr}")

    def run(self, mode, *arguments):
        output = self.folder / f"{mode}.txt"
        command = ["vvp", "-n", str(self.binary), f"+model={self.parameters}", f"+mode={mode}",
                   f"+out={output}"] + [f"+{argument}" for argument in arguments]
        self._call(command, mode)
        return output


def read_codes(path, count, columns=None):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[0] != count:
        raise MeasurementError(f"{path.name} holds {rows.shape[0]} rows, not {count}")
    if columns is not None and rows.shape[1] != columns:
        raise MeasurementError(f"{path.name} holds {rows.shape[1]} columns, not {columns}")
    return rows


def convert_inputs(model, trim):
    """Codes and last-decision residues (LSB) of the model at the eight inputs, keyed by code."""
    rows = read_codes(model.run("codes", f"trim={trim}"), len(TEST_CODES), columns=3)
    if list(rows[:, 0]) != list(TEST_CODES):
        raise MeasurementError("the model converted other inputs than the eight of the rows")
    codes = {k: float(code) for k, code in zip(TEST_CODES, rows[:, 1])}
    residues = {k: float(residue) for k, residue in zip(TEST_CODES, rows[:, 2])}
    return codes, residues


def main():
    try:
        corner = Corner()
        os.nice(NICENESS)
        with ThreadPoolExecutor(bench_threads(WORKERS)) as pool:
            parameters = block_parameters(corner, submit_blocks(corner, pool))
        model = Model(corner.folder / "model", parameters)

        cycles = coherent_cycles(TONE, SAMPLE_RATE, POINTS)
        amplitude = LSB * 256 / 2 * 10 ** (LEVEL_DBFS / 20)
        codes = read_codes(model.run("sine", f"points={POINTS}", f"cycles={cycles}",
                                     f"amplitude={amplitude:.9e}"), POINTS)[:, 0]
        sndr = sndr_db(codes.astype(int), cycles)

        raw = read_codes(model.run("record"), 255)
        record = corner.folder / "transitions.csv"
        write_record(record, raw[:, 1], LSB)
        linearity = dnl_inl(read_record(record), LSB)
    except (SimulationError, MeasurementError, ValueError, OSError) as failure:
        message = str(failure).replace("=", " is ")
        print(f"model: {message}", file=sys.stderr)
        return 1

    print("note: comparator noise is an estimate from .noise, so sndr_db and enob are estimates too")
    print("\n".join(parameter_lines(parameters)))
    print(f"tone_cycles = {cycles}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {enob(sndr):.3f}")
    print(f"dnl_max_lsb = {linearity.max_dnl_lsb:.4f}")
    print(f"inl_max_lsb = {linearity.max_inl_lsb:.4f}")
    print(f"missing_codes = {len(linearity.missing_codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
