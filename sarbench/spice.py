"""ngspice runs of the command benches, and the figures they print."""

import math
import os
import re
import select
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def read_figures(text, names):
    """Values of the lines 'name = number' in a simulator log, for every name asked for.

    A name that is missing, printed twice with different values, or not a finite number
    is an error, because a failed measure in ngspice can leave an old value or none.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite: {value}")
        if name in found and found[name] != number:
            raise SimulationError(f"{name} was printed twice, {found[name]} and {number}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))
    return found


def bench_threads(default):
    """How many ngspice runs one command bench may keep going at once.

    SARBENCH_THREADS overrides the bench's own default. CI sets it to 1, so that the runs that
    signoff starts side by side fill the cores without crowding them.
    """
    text = os.environ.get("SARBENCH_THREADS")
    if text is None:
        return default
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"SARBENCH_THREADS is {text!r}, not a whole number") from None
    if count < 1:
        raise SimulationError(f"SARBENCH_THREADS is {count}, less than one")
    return count


class Corner:
    """The corner and sample that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vref = float(environ["SIGNOFF_VREF"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None

    def header_at(self, vdd, temp):
        """The same process, sample and seed at another supply and temperature."""
        return retarget(self.header, vdd, temp)


def retarget(header, vdd, temp):
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or vdds != 1:
        raise SimulationError("the header has no single .temp and .param vdd line to move")
    return text


COSIM_ARGS = re.compile(r"(sim_args\s*=\s*\[)([^\]]*)(\])", re.IGNORECASE)
QUOTED = re.compile(r'"([^"]*)"')


def link_cosim(deck, folder):
    """Point every absolute path in a d_cosim sim_args list at a link in the run folder.

    ngspice lowercases the whole netlist, sim_args included, so a path with a capital letter
    would never open. The links have lowercase names and the deck names them relative to
    the folder, which is where ngspice runs. A file that is missing fails here, because
    ngspice often hangs in the transient when Icarus cannot load the logic.
    """
    folder = Path(folder)
    names = {}

    def relink(match):
        argument = match.group(1)
        if argument.startswith(("-", "+")):
            return match.group(0)
        path = Path(argument)
        if not path.is_absolute():
            if not (folder / path).exists():
                raise SimulationError(f"{folder / path} is missing")
            return match.group(0)
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make first")
        if path not in names:
            name = f"cosim{len(names)}_{path.name.lower()}"
            link = folder / name
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(path)
            names[path] = name
        return f'"{names[path]}"'

    def relink_list(match):
        return match.group(1) + QUOTED.sub(relink, match.group(2)) + match.group(3)

    return COSIM_ARGS.sub(relink_list, deck)


# Icarus under d_cosim only warns when it cannot load the logic, and the run goes on
# with the outputs stuck, so those messages void a run too.
ERROR = re.compile(
    r"\berror\b|\bfailed\b|\bno such\b|unable to open|mismatched xspice/co-simulator",
    re.IGNORECASE,
)


def check_log(text, where):
    """An error line of ngspice voids the run; a failed measure prints 'failed'."""
    for line in text.splitlines():
        # ngspice echoes the deck's title, which may name an error figure
        if line.lstrip().startswith(("Circuit:", "Reset re-loads circuit")):
            continue
        if ERROR.search(line):
            raise SimulationError(f"{where}: {line.strip()}")


class Session:
    """One ngspice process in pipe mode, fed one batch of commands at a time.

    The circuit is parsed once, and alterparam with reset keep its mismatch draw, so a
    search of many decisions costs one model load.
    """

    MARKER = "@@batch-done"

    def __init__(self, folder, name, deck, timeout=300):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        deck = link_cosim(deck, self.folder)
        self.log = (self.folder / f"{name}.log").open("w")
        (self.folder / f"{name}.sp").write_text(deck)
        self.batches = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.sp"],
                cwd=self.folder,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
            )
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        self.buffer = b""
        self.run([], [])

    def _read_batch(self):
        deadline = time.monotonic() + self.timeout
        lines = []
        while True:
            while b"\n" in self.buffer:
                line, self.buffer = self.buffer.split(b"\n", 1)
                text = line.decode(errors="replace").rstrip()
                self.log.write(text + "\n")
                if text.strip() == self.MARKER:
                    self.log.flush()
                    return "\n".join(lines)
                lines.append(text)
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.close()
                raise SimulationError(f"ngspice gave no answer within {self.timeout} s")
            ready, _, _ = select.select([self.process.stdout], [], [], remaining)
            if ready:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    self.log.flush()
                    raise SimulationError(f"ngspice ended with code {self.process.wait()}")
                self.buffer += chunk

    def run(self, commands, names):
        """Run commands and return the figures 'name = number' that they print."""
        self.batches += 1
        text = "\n".join(list(commands) + [f"echo {self.MARKER}", ""])
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice has stopped") from None
        output = self._read_batch()
        check_log(output, f"{self.folder.name} batch {self.batches}")
        return read_figures(output, names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Simulator:
    """Runs decks one at a time in a folder of their own, one ngspice thread each."""

    def __init__(self, folder, timeout=600):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.timeout = timeout
        self.runs = 0

    def run(self, deck, names):
        self.runs += 1
        path = self.folder / f"run{self.runs:03d}.sp"
        path.write_text(link_cosim(deck, self.folder))
        try:
            result = subprocess.run(
                ["ngspice", "-b", path.name],
                cwd=self.folder,
                capture_output=True,
                text=True,
                timeout=self.timeout,
            )
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path} timed out after {self.timeout} s") from None
        log = result.stdout + result.stderr
        path.with_suffix(".log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"{path} failed with exit code {result.returncode}")
        check_log(log, str(path))
        return read_figures(log, names)
