# ------------------------------------------------------------------------------
# logic.py    Icarus runs of the test register benches
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from karto.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
RTL  = ROOT / "rtl" / "karto_ctrl.sv"

# testbench: file under logic/ and the figures it must print
TESTBENCHES = {
    "karto_ctrl_tb":       ("karto_ctrl_tb.sv", ("checks", "failures")),
    "karto_ctrl_reset_tb": ("karto_ctrl_reset_tb.sv", ("checks", "failures", "x_outputs")),
}

TIMEOUT_S = 120


def parse(text, names):
    """Counts printed as "name = N" by a testbench, each exactly once.

    A run that did not check anything, or whose output lacks a count, gives
    no figure at all rather than a zero.
    """
    counts = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"testbench printed {name} {len(found)} times, expected once")
        if not found[0].isdigit():
            raise BenchError(f"testbench printed {name} = {found[0]!r}, not a count")
        counts[name] = int(found[0])
    if counts.get("checks", 1) == 0:
        raise BenchError("testbench ran no checks")
    return counts


def _run(command, where, log):
    log.write("$ " + " ".join(str(part) for part in command) + "\n")
    try:
        result = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stderr.strip()}")
    return result.stdout


def simulate(name, where, log):
    """Compiles one testbench with the register and returns its counts."""
    source, names = TESTBENCHES[name]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    image = where / f"{name}.vvp"
    _run(["iverilog", "-g2012", "-o", image, "-s", name, ROOT / "logic" / source, RTL], where, log)
    return parse(_run(["vvp", "-n", image], where, log), names)


def main():
    try:
        where = Path(os.environ.get("SIGNOFF_DIR") or "")
        if not os.environ.get("SIGNOFF_DIR") or not where.is_dir():
            raise BenchError("not run by the sign-off tool: SIGNOFF_DIR unset or missing")
        with open(where / "logic.log", "w") as log:
            register = simulate("karto_ctrl_tb", where, log)
            reset = simulate("karto_ctrl_reset_tb", where, log)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"checks: {register['checks']} register, {reset['checks']} reset", file=sys.stderr)
    print(f"failures = {register['failures'] + reset['failures']}")
    print(f"x_outputs = {reset['x_outputs']}")
    return 0
