"""ngspice batch runs."""

import math
import os
import re
import subprocess
from pathlib import Path

ERROR_STARTS = ("Error", "ERROR", "error:", "Fatal")
ERROR_PHRASES = (
    "Timestep too small",
    "simulation(s) aborted",
    "no such command",
    "Unable to open",
    "Undefined parameter",
)
MEASURE_FAILED = re.compile(r"\bmeas\w*\b.*\bfailed\b|^\s*\S+\s*=\s*failed\b", re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_@][\w.#:@()\[\]]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SimulationError(RuntimeError):
    """An ngspice run that failed, timed out or printed an error."""


def error_lines(text):
    """Lines of an ngspice log that report an error or a failed measurement."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if (stripped.startswith(ERROR_STARTS)
                or any(phrase in stripped for phrase in ERROR_PHRASES)
                or MEASURE_FAILED.search(stripped)):
            found.append(stripped)
    return found


def run(deck_text, name, folder, timeout=1200):
    """Run ``ngspice -b`` on a deck and return the path of its log.

    The deck is written to folder/name.sp and run with folder as the working
    directory, so that wrdata and other relative paths land beside it.
    Standard output and error both go to folder/name.log.  The environment
    is passed on unchanged, SPICE_USERINIT_DIR included.  A non-zero exit,
    an error line in the log (see error_lines) or a run longer than
    ``timeout`` seconds raises SimulationError.
    """
    if not re.fullmatch(r"[\w.-]+", name) or name.startswith("."):
        raise SimulationError(f"deck name {name!r} must be a plain file stem")
    try:
        timeout = float(timeout)
    except (TypeError, ValueError):
        raise SimulationError(f"timeout must be a number of seconds, got {timeout!r}") from None
    if not math.isfinite(timeout) or timeout <= 0:
        raise SimulationError(f"timeout must be a positive number of seconds, got {timeout}")

    # Write the deck
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")

    # Run ngspice
    try:
        with log.open("w") as output:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ),
                stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                timeout=timeout, check=False)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: stopped after {timeout:g} s, see {log}") from None

    # Check exit code and log
    problems = error_lines(log.read_text(errors="replace"))
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:5]) or "no error line in the log"
        raise SimulationError(
            f"{deck}: ngspice exit code {result.returncode}, {shown} (log {log})")
    return log


def printed(log_path):
    """Values from 'name = number' lines of an ngspice log.

    These are the lines that .meas, print and echo write.  Text after the
    number (such as the from= and to= of a .meas) is ignored.  A name
    followed by anything other than a finite number (for example 'failed'
    or nothing) raises SimulationError, and so does a name printed twice
    with values more than 1e-5 apart, because a dict keeps only one.
    """
    log_path = Path(log_path)
    if not log_path.is_file():
        raise SimulationError(f"{log_path}: no such log")
    values = {}
    for number, line in enumerate(log_path.read_text(errors="replace").splitlines(), start=1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, text = match.groups()
        fields = text.split()
        if not fields or not NUMBER.fullmatch(fields[0]):
            raise SimulationError(f"{log_path}, line {number}: {name} is not a number: {text!r}")
        value = float(fields[0])
        if not math.isfinite(value):
            raise SimulationError(f"{log_path}, line {number}: {name} = {value}")
        if name in values and not math.isclose(values[name], value, rel_tol=1e-5, abs_tol=0.0):
            raise SimulationError(
                f"{log_path}, line {number}: {name} printed as {values[name]:g} and as {value:g}")
        values.setdefault(name, value)
    return values
