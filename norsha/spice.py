"""Running ngspice in batch mode and reading the tables it writes."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# ngspice prints these on a failed run while still exiting 0
_FATAL = re.compile(
    r"(?im)^(?:error|.*\berror:|.*timestep too small|.*singular matrix|.*no convergence"
    r"|.*could not find a valid modelname|.*unknown subckt|.*simulation\(s\) aborted"
    r"|.*measure .* failed|.*cannot open)")


CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"

# Levels above the leaf cells, in include order, with the leaves they instantiate. signoff's
# netlist holds only the cells a bench lists, so a deck adds the levels it uses itself.
LEVELS = {"tdc": ["tdc_core", "tdc_ctl"]}


class SimulationError(RuntimeError):
    """An ngspice run that failed or left its output incomplete."""


# The d_cosim shim for Icarus prints this when ngspice rejects a time step after the logic has
# seen an input edge inside it; the logic then runs ahead of the analog time by less than the
# rejected step. Decks whose logic acts only on its clock edges may accept it (allow_shim=True).
SHIM_REVERSAL = re.compile(r"(?im)^error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in icarus shim vpi!$")


def run_ngspice(deck_text, folder, name, timeout_s=3600, allow_shim=False):
    """Write DECK_TEXT to FOLDER/NAME.sp, run ngspice -b on it there and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s, env=environment)
    except FileNotFoundError as missing:
        raise SimulationError("ngspice is not installed") from missing
    except subprocess.TimeoutExpired as late:
        raise SimulationError(f"ngspice on {deck} ran past {timeout_s} s") from late
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice on {deck} exited {done.returncode}; see {log}")
    checked = SHIM_REVERSAL.sub("", text) if allow_shim else text
    bad = _FATAL.search(checked)
    if bad:
        raise SimulationError(f"ngspice on {deck}: {bad.group(0).strip()}; see {log}")
    return text


def read_table(path):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into {vector name: numpy array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"table {path} has no data")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as garbled:
        raise SimulationError(f"table {path} has a line that is not numbers") from garbled
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"table {path}: {len(names)} names but rows of another width")
    return {name: data[:, column] for column, name in enumerate(names)}


def printed_values(log_text, names):
    """The last 'name = number' printed for each of NAMES; a missing one is an error."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log_text)
        if not hits:
            raise SimulationError(f"ngspice printed no value for {name}")
        found[name] = float(hits[-1])
    return found


def shim_reversals(log_text):
    """How many time reversals the d_cosim shim reported in a log."""
    return len(SHIM_REVERSAL.findall(log_text))


def level_includes(netlist, level):
    """Include lines for LEVEL (a cell of LEVELS) and each of its leaves that NETLIST lacks."""
    if level not in LEVELS:
        raise SimulationError(f"no level {level} above the leaf cells")
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"no netlist {netlist}")
    text = path.read_text().lower()
    lines = []
    for leaf in LEVELS[level]:
        if not re.search(rf"(?m)^\.subckt\s+{leaf}\s", text):
            lines.append(f".include {CIRCUITS / (leaf + '.spice')}")
    lines.append(f".include {CIRCUITS / (level + '.spice')}")
    return lines
