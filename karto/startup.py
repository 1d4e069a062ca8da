# ------------------------------------------------------------------------------
# startup.py    Start-up bench analysis
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from karto import measure, spice

US = 1e-6

# run name, ITEST vector, time at which VDD passes 90%
RUNS = (
    ("ramp1", "i(vi1)", 0.9 * US),
    ("ramp100", "i(vi2)", 90 * US),
    ("parked", "i(vi3)", 0.0),
)

# The reference current comes from a separate conducting operating point;
# below this it is the zero-current state and cannot serve.
LEAST_REFERENCE = 0.5e-6


def reference(folder):
    """ITEST of the conducting operating point, written by the deck."""
    _, vectors = spice.read_wrdata(Path(folder) / "startup_op.txt", ["iref"])
    current = float(np.ravel(vectors["iref"])[-1])
    if current < LEAST_REFERENCE:
        raise measure.MeasurementError(
            f"reference operating point carries {current:.3g} A, not a conducting state")
    return current


def analyse(time, currents, iref):
    figures = {"iref_ua": iref / US}
    slowest, settled_runs = 0.0, 0
    for name, vector, t_on in RUNS:
        elapsed, settled = measure.start_time(time, currents[vector], t_on, iref)
        figures[f"t_{name}_us"] = elapsed / US
        figures[f"end_{name}_pct"] = 100 * (currents[vector][-1] / iref - 1)
        settled_runs += settled
        slowest = max(slowest, elapsed)
    figures["settled_runs"] = settled_runs
    figures["t_start_us"] = slowest / US
    return figures


def main(argv):
    folder = Path(argv[0])
    iref = reference(folder)
    names = [vector for _, vector, _ in RUNS]
    time, currents = spice.read_wrdata(folder / "startup.txt", names)
    for name, value in analyse(time, currents, iref).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
