"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# lines of an ngspice log that void its results
FATAL = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such (vector|command|variable)|could not find|"
                   r"too (few|many) parameters|unknown subckt|undefined parameter|singular matrix",
                   re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!",
                            re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that crashed, printed an error, or left out what was asked for."""


class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                     "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else None


def write_deck(corner, name, body, includes=()):
    """Deck of one run in the corner's folder, with the corner's header, the kit's cells and ours."""
    deck = corner.folder / f"{name}.sp"
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is unset")
    stdcells = Path(os.environ["PDK_ROOT"], STDCELLS)
    if not stdcells.exists():
        raise SimulationError(f"the kit's standard-cell netlist {stdcells} is missing")
    lines = [f"* {name} at {corner.name}", f'.include "{corner.header}"', f'.include "{stdcells}"',
             f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
    return deck


def run(corner, name, body, includes=()):
    """Run one deck in the corner's folder and return its log. Any error raises."""
    deck = write_deck(corner, name, body, includes)
    log = corner.folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    check_log(text, f"{name} at {corner.name}", done.returncode)
    return text


def paused_run(corner, name, body, analysis, path, saves, pause, finish, includes=()):
    """Run one transient that pauses at time pause and goes on to its end only if finish agrees.

    body holds no control block, and pause must come before the analysis ends. At the pause the
    saved vectors are written to the table at path, and finish(data) gets them by name. The table
    then holds the whole run if finish returned true, or the run up to the pause if not. Returns whether the run went on, and its log."""
    deck = write_deck(corner, name, body, includes)
    log = corner.folder / f"{name}.log"
    what = f"{name} at {corner.name}"
    process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=corner.folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = []

    def send(*lines):
        process.stdin.write("\n".join(lines) + "\n")
        process.stdin.flush()

    def read_to(mark):
        for line in process.stdout:
            text.append(line)
            if line.strip() == mark:
                return
        log.write_text("".join(text))
        raise SimulationError(f"ngspice {what} ended before {mark}")

    # run to the pause and write what is there
    # The stop condition is deleted before the run resumes, or it would stop at every later step.
    try:
        send("set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"stop when time > {pause:.6e}",
             analysis, f"wrdata {path} {' '.join(saves)}", "echo @@paused")
        read_to("@@paused")
        check_log("".join(text), what)
        going_on = bool(finish(table(path, ["time", *saves])))

        # finish the run, or leave it at the pause
        if going_on:
            send("delete all", "resume", f"wrdata {path} {' '.join(saves)}", "echo @@finished")
            read_to("@@finished")
        send("quit")
        rest, _ = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    text.append(rest)
    log.write_text("".join(text))
    check_log("".join(text), what, process.returncode)
    return going_on, "".join(text)


def check_log(text, what, returncode=0):
    """Raise SimulationError where the log shows a crash, an error or a failed measure."""
    if returncode != 0:
        raise SimulationError(f"ngspice {what} exited with {returncode}")
    if match := FATAL.search(text):
        line = text[match.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"ngspice {what}: {line}")
    if match := FAILED_MEASURE.search(text):
        raise SimulationError(f"ngspice {what}: measure {match[1] or match[2]} failed")


def measures(text, names):
    """The named .meas results of a log. A missing one raises."""
    found = {match[1].lower(): float(match[2]) for match in MEASURE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError("measures not in the log: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), as arrays by name.

    Where the first column is named time, only the last row of each repeated time is kept."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise SimulationError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name} holds {data.shape[1]} columns in {data.shape[0]} rows, "
                              f"not {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds values that are not finite")

    # drop the repeated time points that ngspice writes at some breakpoints
    if names[0] == "time":
        data = data[np.concatenate([np.diff(data[:, 0]) > 0, [True]])]
    return {name: data[:, index] for index, name in enumerate(names)}


def control(*lines):
    """A .control block for batch runs: one thread, ASCII tables with one time column."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *lines, ".endc"])
