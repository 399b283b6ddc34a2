"""ngspice runs and wrdata files"""

import os
import queue
import re
import signal
import subprocess
import threading
import time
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


class Session:
    """One ngspice process in pipe mode that keeps a circuit loaded between runs.

    Loading the kit's devices costs about 2 s a deck, so decks that run the same circuit
    many times send their runs to one session instead. The session writes its own log, and
    fails on every line that run() would fail a deck's log on.
    """

    MARK = "@@done@@"
    PROMPT = re.compile(r"^ngspice \d+ ->")

    def __init__(self, folder, name, circuit, timeout_s):
        folder = Path(folder)
        self.name = name
        self.log_path = folder / f"{name}.log"
        deck = folder / f"{name}.sp"
        deck.write_text(circuit)
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # line-buffer ngspice's output, which it block-buffers into a pipe, so that each
        # run's lines arrive before the mark that ends it
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", deck.name], cwd=folder, env=environment,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            errors="replace", start_new_session=True)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.run(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap"], timeout_s)

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands, timeout_s):
        """Send commands, wait for them all, and return what they printed."""
        started = time.time()
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {self.MARK}\n")
            self.process.stdin.flush()
        except OSError:
            self.close(kill=True)
            raise NgspiceError(f"{self.name}: ngspice has ended, log in {self.log_path}") from None
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=max(timeout_s - (time.time() - started), 0.1))
            except queue.Empty:
                self.close(kill=True)
                raise NgspiceError(f"{self.name} ran past {timeout_s} s, log in {self.log_path}") from None
            if line is None:
                self.close(kill=True)
                raise NgspiceError(f"{self.name}: ngspice ended early, log in {self.log_path}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            if not self.PROMPT.match(line):
                printed.append(line)
        self.log.flush()
        text = "".join(printed)
        for line in printed:
            if LOG_ERRORS.search(line):
                self.close(kill=True)
                raise NgspiceError(f"{self.name}: {line.strip()} (log in {self.log_path})")
        return text

    def close(self, kill=False):
        """Quit ngspice, or end its whole process group after a failure."""
        if self.process.poll() is None and not kill:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                pass
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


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


def read_raw(path):
    """Read a binary raw file of one real analysis into name -> array, names in lower case.

    Current vectors of devices keep the name that ngspice's vectors have, without i( ).
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"raw file {path} not found")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"{path}: no binary data (an ASCII raw file is not read here)")
    header = blob[:marker].decode(errors="replace").splitlines()

    # read the header fields and the variable table
    fields = {}
    names = []
    in_table = False
    for line in header:
        if in_table:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise NgspiceError(f"{path}: unreadable variable line {line!r}")
            name = parts[1].lower()
            found = re.fullmatch(r"i\((@.+)\)", name)
            names.append(found.group(1) if found else name)
        elif line.startswith("Variables:"):
            in_table = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise NgspiceError(f"{path}: flags {fields.get('Flags')!r}, real data expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NgspiceError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2:
        raise NgspiceError(f"{path}: {len(names)} variables listed under a count of {count}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NgspiceError(f"{path}: vector names repeat: {', '.join(repeated)}")

    # read the points
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise NgspiceError(f"{path}: {len(data)} bytes of data for {points} points of {count} variables")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if points < 2 or not np.all(np.isfinite(table)):
        raise NgspiceError(f"{path}: fewer than two points, or NaN or infinity in the data")
    return {name: table[:, column].copy() for column, name in enumerate(names)}
