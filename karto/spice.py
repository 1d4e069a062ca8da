# ------------------------------------------------------------------------------
# spice.py    Running ngspice and reading its results
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

NGSPICE         = "ngspice"
DEFAULT_TIMEOUT = 1200

VOID_PREFIXES = ("Error", "ERROR", "error:")
VOID_PHRASES  = (
    "timestep too small",
    "simulation(s) aborted",
    "no such command",
    "unable to open",
    "undefined parameter",
    "could not find a valid modelname",
    "mismatched xspice/co-simulator",
    # a failed operating point that ngspice replaced with a transient one
    "transient op",
)

_NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_FIGURE  = re.compile(
    rf"^\s*([A-Za-z_][^\s=]*)\s*=\s*({_NUMBER})(?:\s*$|\s+[A-Za-z_]\w*\s*=)", re.IGNORECASE)
_FAILED  = re.compile(r"^\s*\.?meas(?:ure)?\s+\S+\s+(\S+)\s.*\bfailed", re.IGNORECASE)
_ERRORED = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
_THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    """An ngspice run that cannot be trusted."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def check_log(log):
    """Raise SimulationError if any line of an ngspice log voids the run."""
    void = []
    for line in log.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if stripped.startswith(VOID_PREFIXES) or any(p in lowered for p in VOID_PHRASES):
            void.append(stripped)
    if void:
        shown = "\n  ".join(void[:10])
        more = f"\n  ({len(void) - 10} more)" if len(void) > 10 else ""
        raise SimulationError(f"ngspice log voids the run:\n  {shown}{more}", log)


def _init_file(folder):
    """The .spiceinit that ngspice will read, the run folder's own before the user's."""
    local = folder / ".spiceinit"
    if local.is_file():
        return local
    user_dir = os.environ.get("SPICE_USERINIT_DIR")
    if user_dir and (Path(user_dir) / ".spiceinit").is_file():
        return Path(user_dir) / ".spiceinit"
    return None


def run(deck_text, folder, name, timeout=DEFAULT_TIMEOUT):
    """Write folder/name.sp, run it in batch mode there and return the checked log.

    The environment is passed on unchanged. ngspice reads the folder's own
    .spiceinit if there is one and the one in SPICE_USERINIT_DIR otherwise,
    and either that file or the deck must set num_threads=1.
    """
    if not name or Path(name).name != name:
        raise ValueError(f"deck name must be a plain file name, got {name!r}")
    if not timeout > 0:
        raise ValueError(f"timeout must be positive, got {timeout!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # one thread per run
    init = _init_file(folder)
    init_text = init.read_text(errors="replace") if init else ""
    if not (_THREADS.search(init_text) or _THREADS.search(deck_text)):
        raise SimulationError(
            f"neither the deck nor {init or 'a .spiceinit'} sets num_threads=1")

    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    try:
        result = subprocess.run(
            [NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True,
            errors="replace", timeout=timeout)
    except FileNotFoundError:
        raise SimulationError(f"{NGSPICE} not found on PATH") from None
    except subprocess.TimeoutExpired as expired:
        partial = expired.stdout or ""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        raise SimulationError(f"{deck} timed out after {timeout} s", partial) from None

    # stdout and stderr are buffered apart, so their lines are not in time order
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck} exited with code {result.returncode}", log)
    check_log(log)
    return log


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

class Figures(dict):
    """Figures by lower-case name, looked up without regard to case."""

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __contains__(self, name):
        return isinstance(name, str) and super().__contains__(name.lower())

    def get(self, name, default=None):
        return super().get(name.lower(), default)


def values(log):
    """The "name = number" lines of a log as Figures, last value winning.

    A measure that ngspice reports as failed reads NaN, whatever value it
    printed elsewhere, because a failed measure keeps its old value.
    """
    figures = Figures()
    failed = set()
    for line in log.splitlines():
        for pattern in (_FAILED, _ERRORED):
            match = pattern.match(line)
            if match:
                failed.add(match.group(1).lower())
        match = _FIGURE.match(line)
        if match:
            dict.__setitem__(figures, match.group(1).lower(), float(match.group(2)))
    for name in failed:
        dict.__setitem__(figures, name, math.nan)
    return figures


def read_wrdata(path, columns):
    """Scale and vectors from an ngspice wrdata file.

    columns names the vectors in the order they were written. Real vectors
    take two columns each (x y) and complex ones three (x re im). Returns the
    scale and a dict of arrays by name.
    """
    path = Path(path)
    columns = [columns] if isinstance(columns, str) else list(columns)
    if not columns:
        raise ValueError("no columns named")
    if not path.is_file():
        raise SimulationError(f"{path} is missing")

    rows = []
    header = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            # wr_vecnames puts one line of names on top
            if rows or header is not None:
                raise SimulationError(f"{path}:{number}: garbled line {line.strip()!r}") from None
            header = tokens
    if not rows:
        raise SimulationError(f"{path} holds no data")

    # layout of the columns
    width = len(rows[0])
    if width == 2 * len(columns):
        stride = 2
    elif width == 3 * len(columns):
        stride = 3
    else:
        raise SimulationError(f"{path} has {width} columns, which does not fit {len(columns)} vectors")
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise SimulationError(f"{path}: data row {number} has {len(row)} columns, not {width}")
    if header is not None:
        names = [header[i * stride + 1].lower() for i in range(len(columns))] \
            if len(header) == width else None
        if names != [c.lower() for c in columns]:
            raise SimulationError(f"{path} header {header} does not match {columns}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} contains NaN or infinite values")
    scale = data[:, 0]
    vectors = {}
    for i, name in enumerate(columns):
        block = data[:, i * stride:(i + 1) * stride]
        if not np.array_equal(block[:, 0], scale):
            raise SimulationError(f"{path}: scale of {name} differs from the first")
        vectors[name] = block[:, 1] if stride == 2 else block[:, 1] + 1j * block[:, 2]
    return scale, vectors
