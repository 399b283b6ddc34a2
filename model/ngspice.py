"""ngspice runs and wrdata files"""

import os
import re
import signal
import subprocess
from pathlib import Path

import numpy as np

# ngspice exits 0 after many of these, so the log is searched as well
LOG_ERRORS = re.compile(
    r"\bError\b|\berror:|(?i:singular matrix|timestep too small|could not find a valid modelname)"
)


class NgspiceError(Exception):
    """An ngspice run or output file that cannot be used."""


def run(deck_path, log_path, timeout_s):
    """Run ngspice in batch mode on one thread in the deck's folder and return the log text."""
    deck = Path(deck_path).resolve()
    log = Path(log_path).resolve()
    if not deck.is_file():
        raise NgspiceError(f"deck {deck} not found")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # start a session of its own so that a time-out ends every process of the run
    with open(log, "w") as stream:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdin=subprocess.DEVNULL,
            stdout=stream,
            stderr=subprocess.STDOUT,
            env=environment,
            start_new_session=True,
        )
        try:
            code = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise NgspiceError(f"{deck.name} ran past {timeout_s} s, log in {log}") from None

    # check the exit code, then the log
    text = log.read_text(errors="replace")
    if code != 0:
        raise NgspiceError(f"{deck.name} exited with {code}, log in {log}")
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise NgspiceError(f"{deck.name}: {line.strip()} (log in {log})")
    return text


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into name -> array."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"wrdata file {path} not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise NgspiceError(f"{path} is empty")

    # read the header, one name a column
    names = [name.lower() for name in lines[0].split()]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NgspiceError(f"{path}: vector names repeat: {', '.join(repeated)}")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise NgspiceError(
                f"{path}, line {number}: {len(fields)} values under {len(names)} names"
                " (an expression with spaces in its name also does this)"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NgspiceError(f"{path}, line {number}: not a number: {line.strip()}") from None
        if not all(np.isfinite(values)):
            raise NgspiceError(f"{path}, line {number}: NaN or infinity: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise NgspiceError(f"{path}: {len(rows)} row(s) of data, two or more needed")

    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}
