"""Run ngspice in batch mode and read what it prints and writes."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from .errors import MeasurementError, SimulationError

# Log lines that mean the run cannot be trusted, even with exit status 0
ERROR_PREFIXES = ("Error", "ERROR")
ERROR_MARKERS = (
    "simulation(s) aborted",
    "Simulation interrupted",
    "doAnalyses:",
    "Timestep too small",
    "singular matrix",
    "no such vector",
    "could not find a valid modelname",
    "is not available or has zero length",
    "instance line, ignored",
    "Nodeset on non-existent node",
    # every stepping method failed, and ngspice took its operating point from a transient
    # (or failed that too); a failed dynamic gmin step followed by true gmin is converged
    "source stepping failed",
    "Transient op started",
    "Transient op failed",
    "could not be simulated successfully",
    "DC solution failed",
)

FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*\bfailed", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.#@:()\[\]]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
LOG_TAIL = 20


def run(deck: Path, cwd: Path, may_fail=frozenset()) -> str:
    """Run ngspice in batch mode on deck in cwd and return everything it printed.

    A failed measure is an error unless its name is in may_fail.
    """
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    if not Path(cwd).is_dir():
        raise SimulationError(f"{cwd}: no such run folder")

    # -o joins stdout and stderr in one line-buffered file, so every error
    # line stays next to the measure that caused it
    with tempfile.TemporaryDirectory(prefix="ngspice-") as scratch:
        log = Path(scratch) / "run.log"
        try:
            done = subprocess.run(
                ["ngspice", "-b", "-o", str(log), str(deck)],
                cwd=cwd,
                env=dict(os.environ),
                capture_output=True,
                text=True,
                errors="replace",
            )
        except OSError as error:
            raise SimulationError(f"{deck.name}: cannot start ngspice: {error}") from None
        logged = log.read_text(errors="replace") if log.is_file() else ""

    text = done.stdout + logged + done.stderr
    if done.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit status {done.returncode}\n{_tail(text)}")
    problems = log_errors(text, may_fail)
    if problems:
        raise SimulationError(f"{deck.name}: ngspice reported errors\n" + "\n".join(problems[:LOG_TAIL]))
    return text


def log_errors(text: str, may_fail=frozenset()) -> list[str]:
    """Error lines of an ngspice log, leaving out failures of the measures in may_fail."""
    excused = {name.lower() for name in may_fail}
    lines = text.splitlines()
    allowed = set()
    for index, line in enumerate(lines):
        name = _failed_measure(line)
        if name is None or name not in excused:
            continue

        # ngspice prints the reason on the Error lines just above
        allowed.add(index)
        above = index - 1
        while above >= 0 and lines[above].lstrip().startswith(ERROR_PREFIXES):
            allowed.add(above)
            above -= 1
    return [line.strip() for index, line in enumerate(lines) if index not in allowed and _is_error(line)]


def figures(text: str) -> dict[str, float]:
    """Values of the `name = number` lines that print, meas and echo write."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name, token = match.groups()
        found[name] = _number(token.rstrip(","), line)
    return found


def read_wrdata(path, columns: int) -> np.ndarray:
    """Table written by wrdata, shape (rows, columns): per vector x y, or x re im when complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    rows = [_row(path, number, line, columns) for number, line in enumerate(lines, 1)]
    data = np.array(rows, dtype=float)
    if not np.isfinite(data).all():
        number = int(np.flatnonzero(~np.isfinite(data).all(axis=1))[0]) + 1
        raise MeasurementError(f"{path}:{number}: NaN or inf in the data")
    return data


def _row(path, number, line, columns):
    fields = line.split()
    if len(fields) != columns:
        raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: garbled line: {line.strip()!r}") from None


def _failed_measure(line):
    match = FAILED_MEASURE.match(line)
    return None if match is None else match.group(1).lower()


def _is_error(line):
    if line.lstrip().startswith(ERROR_PREFIXES) or _failed_measure(line) is not None:
        return True
    lowered = line.lower()
    return any(marker.lower() in lowered for marker in ERROR_MARKERS)


def _number(token, line):
    value = float(token) if NUMBER.fullmatch(token) else np.nan
    if not np.isfinite(value):
        raise MeasurementError(f"unparsable figure: {line.strip()!r}")
    return value


def _tail(text):
    return "\n".join(text.splitlines()[-LOG_TAIL:])


def read_raw_ascii(path) -> dict:
    """Real vectors of an ASCII raw file that ngspice 'write' made, by name (NaN kept as NaN)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array([float("nan") if "nan" in token.lower() else float(token) for token in tokens])
        table = values.reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file of real vectors ({error})") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def subckt_span(lines: list[str], cell: str) -> tuple[int, int]:
    """Indices of the .subckt line of CELL and of its .ends line."""
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]), None)
    if end is None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")
    return start, end
