# ngspice runner

import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

FAILURE_PATTERNS = [
    re.compile(r"^\s*(Error|ERROR)\b.*$", re.MULTILINE),
    re.compile(r"^.*simulation\(s\) aborted.*$", re.MULTILINE),
    re.compile(r"^.*Timestep too small.*$", re.MULTILINE),
    re.compile(r"^.*no simulations run.*$", re.MULTILINE | re.IGNORECASE),
    re.compile(r"^.*Simulation interrupted due to error.*$", re.MULTILINE),
    # A print or wrdata of a missing vector only warns and writes nothing
    re.compile(r"^.*is not available or has zero length.*$", re.MULTILINE),
]

PRINT_LINE = re.compile(
    r"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>[^\s,=]+)"
    r"(?:\s+[A-Za-z]\w*=\s*[^\s,=]+)*\s*$"
)


class SimulationError(RuntimeError):
    """ngspice failed, timed out or reported an error."""


def check_log(log_text):
    """Raise SimulationError if the log shows a failed or partial simulation."""
    problems = []
    for pattern in FAILURE_PATTERNS:
        problems += [match.group(0).strip() for match in pattern.finditer(log_text)]
    if problems:
        raise SimulationError("ngspice reported: " + " | ".join(problems[:5]))


def run(deck_text, folder, name="run", timeout=600):
    """Run one deck in batch mode in `folder` and return its log text.

    ngspice runs here with one thread. Every deck must begin with a title line,
    because ngspice ignores the first line of the deck whatever it holds.
    """
    if not name or "/" in name or name.startswith("."):
        raise ValueError(f"run name must be a plain file stem, got {name!r}")
    first_line = deck_text.split("\n", 1)[0].strip()
    if not first_line or first_line.startswith("."):
        raise ValueError(f"deck must begin with a title line, got {first_line!r}")

    # Prepare the run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")

    # Drop a stale log so an old result is never read back
    log.unlink(missing_ok=True)

    # Run ngspice
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log.name, deck.name],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck}") from error
    except FileNotFoundError as error:
        raise SimulationError("ngspice was not found on PATH") from error

    # Check the outcome
    if not log.exists():
        raise SimulationError(f"ngspice wrote no log for {deck} (exit {result.returncode})")
    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(log_text.strip().splitlines()[-10:])
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}:\n{tail}")
    check_log(log_text + "\n" + result.stdout + "\n" + result.stderr)
    return log_text


def read_wrdata(path, columns):
    """Read a wrdata file holding the named vectors, in the order they were written.

    Returns (scale, vectors), with vectors a dict of arrays by name. All vectors
    must be real or all complex. A header from wr_vecnames is checked against the
    names, and the single scale column of wr_singlescale is read only with one.
    """
    names = [columns] if isinstance(columns, str) else list(columns)
    if not names:
        raise ValueError("no column names given")
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # Split off a wr_vecnames header
    header = None
    if lines and not _is_number(lines[0][0]):
        header = lines.pop(0)
    if not lines:
        raise ValueError(f"{path} holds no data")

    # Parse the rows
    width = len(lines[0])
    for number, tokens in enumerate(lines, start=1):
        if len(tokens) != width:
            raise ValueError(f"{path} is ragged: row {number} has {len(tokens)} values, row 1 has {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number: {error}") from error
    if header is not None and len(header) != width:
        raise ValueError(f"{path} header has {len(header)} names for {width} columns")

    # Work out the layout from the width
    count = len(names)
    layouts = {2 * count: (False, False), 3 * count: (True, False)}
    # A single scale column is taken only with a header to confirm it, because a
    # file that mixes real and complex vectors can have the same width.
    if header is not None:
        layouts.setdefault(count + 1, (False, True))
        layouts.setdefault(2 * count + 1, (True, True))
    if width not in layouts:
        raise ValueError(
            f"{path} has {width} columns, which fits neither all-real nor all-complex "
            f"data for {count} vectors; write real and complex vectors to separate files"
        )
    is_complex, single_scale = layouts[width]
    step = 1 + (2 if is_complex else 1)

    # Pull out the scale and each vector
    scale = table[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        if single_scale:
            start = 1 + index * (step - 1)
        else:
            start = index * step
            if not np.array_equal(table[:, start], scale):
                raise ValueError(f"{path} scale column for {name} differs from the first")
            start += 1
        if header is not None and header[start:start + step - 1] != [name] * (step - 1):
            raise ValueError(f"{path} column {start} is {header[start]}, expected {name}")
        if is_complex:
            vectors[name] = table[:, start] + 1j * table[:, start + 1]
        else:
            vectors[name] = table[:, start].copy()
    return scale.copy(), vectors


def read_prints(log_text):
    """Values printed as `name = number` lines, as floats by name.

    Measurement lines that carry `at=` or `targ=` fields keep only the first value.
    Other lines are ignored. A name printed twice with different values raises.
    """
    values = {}
    for line in log_text.splitlines():
        match = PRINT_LINE.match(line)
        if not match or not _is_number(match["value"]):
            continue
        name, value = match["name"], float(match["value"])
        if name in values and not _same(values[name], value):
            raise ValueError(f"{name} printed twice with different values: {values[name]} and {value}")
        values[name] = value
    return values


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _same(first, second):
    return first == second or (np.isnan(first) and np.isnan(second))
