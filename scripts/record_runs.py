#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record_runs.py    Sweeps, crossings and mismatch runs into doc/
# ------------------------------------------------------------------------------

import argparse
import datetime
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from karto import spice  # noqa: E402

SUPPLY_CORNERS = ["tt_v108", "tt_v114", "tt", "tt_v126", "tt_v132"]
TEMP_CORNERS   = ["tt_m40", "tt_t0", "tt", "tt_t55", "tt_t85"]
PROCESS_TEMPS  = {"ss": ["ss_m40", "ss_t27", "ss_t85"], "ff": ["ff_m40", "ff_t27", "ff_t85"]}
CROSSINGS      = ["ff_lowv_hot", "ss_lowv_cold_bcs", "ff_highv_hot_wcs", "sf", "fs"]
SAMPLES        = 200
GBW_SAMPLES    = 50


class RecordError(RuntimeError):
    """A run that gave no figure."""


# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------

def simulate(config, benches, corners, out, cores, samples=None, reuse=False):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(cores),
               "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if reuse:
        print(f"reading the earlier run in {out}", flush=True)
        log = (out / "sim.log").read_text() if (out / "sim.log").exists() else ""
        if not log.startswith(" ".join(command) + "\n"):
            raise RecordError(f"{out / 'sim.log'} is not a run of: {' '.join(command)}")
        ended = re.search(r"(?m)^exit code (\d+)$", log)
        code = int(ended.group(1)) if ended else -1
    else:
        print(" ".join(command), flush=True)
        started = checkout()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
        log = f"{' '.join(command)}\non {started}\n{done.stdout}{done.stderr}exit code {done.returncode}\n"
        (out / "sim.log").write_text(log)
        code = done.returncode

    # a missed row is a result to record; a row without a value is not
    if code == 1 and re.search(r"(?m)^row \S+, missed", log) and not re.search(r"(?m)^row \S+, not measured", log):
        return
    if code != 0:
        raise RecordError(f"signoff sim ended with {code}; see {out / 'sim.log'}")


def figures(folder):
    """The figures a bench printed in one run folder, last value winning."""
    logs = [folder / name for name in ("command.log", "run.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise RecordError(f"no log in {folder}")
    found = spice.Figures()
    for log in logs:
        found.update(spice.values(log.read_text()))
    return found


def figure(found, name, folder):
    if name not in found or not math.isfinite(found[name]):
        raise RecordError(f"{name} not printed in {folder}")
    return found[name]


def limits():
    """Limits of the specification's rows, by figure."""
    text = (ROOT / "signoff" / "karto.limits.toml").read_text()
    rows = {}
    for row in tomllib.loads(text).get("spec", []):
        rows.setdefault(row["figure"], []).append(row)
    return rows


def judge(rows, name, value):
    verdict = []
    for row in rows.get(name, []):
        if row.get("samples"):
            continue
        low, high = row.get("min"), row.get("max")
        met = (low is None or value >= low) and (high is None or value <= high)
        verdict.append("met" if met else "MISSED")
    return verdict[0] if verdict else ""


def checkout():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    commit = head.stdout.strip() or "no commit"
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}"


def run_name(target, out):
    """The make target, the checkout that the simulation ran on, and the day."""
    found = re.search(r"(?m)^on (commit .*)$", (out / "sim.log").read_text())
    if not found:
        raise RecordError(f"{out / 'sim.log'} does not name its checkout")
    today = datetime.date.today().isoformat()
    return f"`make {target}` on {found.group(1)}, {today}"


def netlist_note(out):
    log = (out / "sim.log").read_text()
    match = re.search(r"(Schematic|Extracted|Layout)[^\n]*", log)
    return match.group(0).split(";")[0] if match else "netlists not named in the log"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def banner(title, target):
    rule = "=" * len(title)
    return (f".. Generated by scripts/record_runs.py ({target}); edit the script, not this file.\n\n"
            f"{rule}\n{title}\n{rule}\n")


# ------------------------------------------------------------------------------
# Supply and temperature sweeps at tt
# ------------------------------------------------------------------------------

def sweeps(out, cores, reuse=False):
    corners = list(dict.fromkeys(SUPPLY_CORNERS + TEMP_CORNERS + sum(PROCESS_TEMPS.values(), [])))
    simulate("sweeps/karto_sweeps.toml", ["itest", "gbw11"], corners, out, cores, reuse=reuse)
    spec = out / "spec"
    found = {}
    for corner in corners:
        itest = figures(spec / "itest" / corner)
        ac = figures(spec / "gbw11" / corner)
        found[corner] = {
            "code": int(figure(itest, "trim_code", spec / "itest" / corner)),
            "itest": figure(itest, "itest_ua", spec / "itest" / corner),
            "gbw": figure(ac, "gbw11_mhz", spec / "gbw11" / corner),
        }
    settings = tomllib.loads((ROOT / "sweeps" / "corners.toml").read_text())["corner"]
    where = {c["name"]: (c["vdd"], c["temp"]) for c in settings} | {"tt": (1.2, 27)}

    def rows(names, reference="tt"):
        middle = found[reference]
        lines = []
        for name in names:
            value = found[name]
            lines.append([name, f"{where[name][0]:.2f}", f"{where[name][1]:g}", value["code"],
                          f"{value['itest']:.4f}", f"{100 * (value['itest'] / middle['itest'] - 1):+.2f}",
                          f"{value['gbw']:.2f}", f"{100 * (value['gbw'] / middle['gbw'] - 1):+.2f}"])
        return lines

    def spread(names, key, reference="tt"):
        values = [found[name][key] / found[reference][key] - 1 for name in names]
        return 100 * max(abs(v) for v in values)

    def process_rows():
        return sum((rows(names, names[1]) for names in PROCESS_TEMPS.values()), [])

    header = ["Corner", "VDD (V)", "Temp (C)", "Code", "ITEST (uA)", "dI (%)", "GBW11 (MHz)", "dGBW (%)"]
    text = banner("Supply and temperature sweeps", "make sweeps")
    text += f"""
The trim code is chosen by the tester's procedure at 27 C and 1.2 V and then
held, while ITEST (channel 6, ATEST at 0.6 V) and GBW in mode 11 are read at
each point of the typical corner. The design budget is +-1% over supply and
+-2% over temperature for both figures. The run was {run_name('sweeps', out)}
({netlist_note(out)}).

1. Supply
=========

The supply sweep at 27 C is listed in the following table.

{table(header, rows(SUPPLY_CORNERS))}

The largest deviation from 1.2 V is {spread(SUPPLY_CORNERS, 'itest'):.2f}% in ITEST and
{spread(SUPPLY_CORNERS, 'gbw'):.2f}% in GBW11 (budget 1%).

2. Temperature
==============

The temperature sweep at 1.2 V is listed in the following table.

{table(header, rows(TEMP_CORNERS))}

The largest deviation from 27 C is {spread(TEMP_CORNERS, 'itest'):.2f}% in ITEST and
{spread(TEMP_CORNERS, 'gbw'):.2f}% in GBW11 (budget 2%).

3. Temperature at the process corners
=====================================

The temperature share of the GBW window applies to GBW with the code held,
so the code is chosen at 27 C on each process corner and held from -40 C to
85 C. The deviations are taken from that corner's own 27 C point, and they
are listed in the following table.

{table(header, process_rows())}

The largest deviation of GBW11 from 27 C is
{max(spread(names, 'gbw', names[1]) for names in PROCESS_TEMPS.values()):.2f}% over
the slow and fast corners (budget 2%). ITEST is not held over temperature, because the beta
multiplier keeps gm, and so GBW, flat by letting its current follow temperature.
"""
    return text


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

CROSSING_FIGURES = [
    ("ac", "gbw00_mhz", "GBW00 (MHz)"), ("ac", "gbw11_mhz", "GBW11 (MHz)"),
    ("ac", "gain_min_db", "Gain (dB)"), ("ac", "pm_min_deg", "PM (deg)"),
    ("ac", "pm_cm_min_deg", "CM PM (deg)"), ("ac", "headroom_min_mv", "Headroom (mV)"),
    ("settle", "settle_ns", "Settle (ns)"), ("whole", "modes_ok", "Modes ok"),
]


def crossings(out, cores, reuse=False):
    simulate("crossings/karto_crossings.toml", ["ac", "settle", "whole"], CROSSINGS, out, cores, reuse=reuse)
    spec = out / "spec"
    rows_limits = limits()
    settings = {c["name"]: c for c in tomllib.loads((ROOT / "crossings" / "corners.toml").read_text())["corner"]}
    rows, misses = [], []
    for corner in CROSSINGS:
        c = settings[corner]
        row = [corner, c["process"], f"{c['vdd']:.2f}", f"{c['temp']:g}", c.get("res", "typ")]
        logs = {bench: figures(spec / bench / corner) for bench in ("ac", "settle", "whole")}
        for bench, name, _ in CROSSING_FIGURES:
            value = figure(logs[bench], name, spec / bench / corner)
            verdict = judge(rows_limits, f"{bench}.{name}", value)
            if verdict == "MISSED":
                misses.append(f"{corner}: {bench}.{name} = {value:.4g}")
            row.append(f"{value:.4g}{' (miss)' if verdict == 'MISSED' else ''}")
        cm = max(figure(logs["whole"], f"cm_err{mode}_mv", spec / "whole" / corner)
                 for mode in ("00", "01", "10", "11"))
        row.append(f"{cm:.3g}")
        rows.append(row)
    header = ["Corner", "Process", "VDD (V)", "Temp (C)", "Passives"] + [h for _, _, h in CROSSING_FIGURES]
    header.append("CM err (mV)")
    text = banner("Crossings", "make crossings")
    text += f"""
The ac, settle and whole benches were run once at each crossing of process,
supply, temperature and passives below, with the trim code chosen by the
tester's procedure at 27 C and 1.2 V on each process. The run was
{run_name('crossings', out)} ({netlist_note(out)}). A figure marked as a miss is
outside a limit of the specification.

1. Results
==========

The figures at each crossing are listed in the following table.

{table(header, rows)}

2. Misses
=========

"""
    text += ("No figure missed its limit.\n" if not misses else
             "The following figures missed their limits:\n\n" + "\n".join(f"- {m}" for m in misses) + "\n")
    return text


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch(out, cores, reuse=False, samples=SAMPLES, gbw_samples=GBW_SAMPLES):
    # Each GBW sample runs a trim search of its own, so it takes about ten
    # times an offset sample, and GBW is run on the first samples alone.
    simulate("mismatch/karto_mismatch.toml", ["offset"], ["tt"], out / "offset", cores, samples=samples,
             reuse=reuse)
    simulate("mismatch/karto_mismatch.toml", ["gbw11"], ["tt"], out / "gbw11", cores, samples=gbw_samples,
             reuse=reuse)
    offsets, cm_errors, gbws = [], [], []
    for index in range(1, samples + 1):
        folder = out / "offset" / "spec" / "offset" / f"tt_sample_{index}"
        offsets.append(figure(figures(folder), "vos_mv", folder))
        cm_errors.append(figure(figures(folder), "cm_err_mv", folder))
    for index in range(1, gbw_samples + 1):
        folder = out / "gbw11" / "spec" / "gbw11" / f"tt_sample_{index}"
        gbws.append(figure(figures(folder), "gbw11_mhz", folder))

    def row(name, unit, values):
        worst = max(values, key=lambda v: abs(v - statistics.fmean(values)))
        return [name, unit, len(values), f"{statistics.fmean(values):.4g}", f"{statistics.stdev(values):.4g}",
                f"{min(values):.4g}", f"{max(values):.4g}", f"{worst:.4g}"]

    header = ["Figure", "Unit", "Samples", "Mean", "Sigma", "Least", "Greatest", "Worst sample"]
    text = banner("Mismatch", "make mismatch")
    text += f"""
The untrimmed input offset and the output CM error in mode 00 were run with
{samples} mismatch samples at the typical corner, and GBW in mode 11 after trim
with the first {gbw_samples} of them, with the sign-off tool's fixed seeds. Each GBW
sample runs its own trim search, as the tester would. The runs were
{run_name('mismatch', out / 'offset')} ({netlist_note(out / 'offset')}) and
{run_name('mismatch', out / 'gbw11')} for GBW ({netlist_note(out / 'gbw11')}).
The specification limits the offset sigma to 3 mV at 100 samples, and the
design target is 2.4 mV. The output CM error is held to 10 mV in every sample.

1. Results
==========

The statistics of the samples are listed in the following table.

{table(header, [row('Input offset', 'mV', offsets), row('Output CM error', 'mV', cm_errors),
               row('GBW mode 11', 'MHz', gbws)])}
"""
    return text


# ------------------------------------------------------------------------------
# Trim procedure on the model
# ------------------------------------------------------------------------------

def trim_sweep_runs(out, cores, reuse=False):
    """The model bench at the locked corners, then the procedure on each corner's model.

    Returns {corner: rows of karto.trim_sweep.sweep} and the corners' settings.
    """
    from karto import trim_sweep
    settings = {c["name"]: c for c in tomllib.loads((ROOT / "signoff" / "karto.limits.toml").read_text())["corner"]}
    simulate("signoff/karto.toml", ["model"], list(settings), out, cores, reuse=reuse)
    results = {}
    for corner in settings:
        folder = out / "spec" / "model" / corner
        card_file = folder / "karto_ota.model"
        if not card_file.is_file():
            raise RecordError(f"{card_file} is missing")
        results[corner] = trim_sweep.sweep(out / "procedure" / corner, card_file.read_text().strip(),
                                           settings[corner]["vdd"],
                                           corner_sheet=trim_sweep.kit_sheet(settings[corner].get("res", "typ")))
    return results, settings


def trim_sweep_record(out, cores, reuse=False):
    from karto import bench
    results, settings = trim_sweep_runs(out, cores, reuse=reuse)
    rows_limits = limits()
    sheets = [sheet for sheet, _, _, _ in next(iter(results.values()))]
    header = ["Corner", "Process", "VDD (V)", "Temp (C)"] + [f"{sheet:.2f}" for sheet in sheets]
    codes, gbws, notes = [], [], []
    for corner in results:
        c = settings[corner]
        lead = [corner, c["process"], f"{c['vdd']:.2f}", f"{c['temp']:g}"]
        codes.append(lead + [str(code) if code is not None else "fail" for _, code, _, _ in results[corner]])
        cells = []
        for sheet, code, gbw, note in results[corner]:
            if gbw is None:
                cells.append("fail")
                notes.append(f"{corner} at {sheet:.2f}: {note}")
                continue
            verdict = judge(rows_limits, "ac.gbw11_mhz", gbw)
            cells.append(f"{gbw:.1f}{' (miss)' if verdict == 'MISSED' else ''}")
            if verdict == "MISSED":
                notes.append(f"{corner} at {sheet:.2f}: GBW in mode 11 is {gbw:.2f} MHz after trim")
        gbws.append(lead + cells)
    text = banner("Trim sweep on the model", "make trim_sweep")
    text += f"""
The tester's procedure was run on the Verilog-A model with the rppd sheet
resistance of the trim resistor set from {sheets[0]:.2f} to {sheets[-1]:.2f} of the kit's
typical value (the kit's own resistor corners are 0.90 and 1.10, and ss and ff
corners carry them). The model's parameters were taken at each corner by the
model bench (its ITEST is the reading at 27 C and 1.2 V, its amplifier the
corner's own). At each point the model's ITEST was read at the 16 codes on
ATEST held at {bench.ATEST_VOLTS:g} V, the code nearest {bench.TRIM_TARGET_A * 1e6:g} uA was chosen, and GBW in mode 11
was read with that code in the ac bench's testbench at the corner's supply.
The run was {run_name('trim_sweep', out)} ({netlist_note(out)}).

1. Chosen code
==============

The code chosen at each sheet resistance (columns, relative to typical) is
listed in the following table.

{table(header, codes)}

2. GBW in mode 11 after trim
============================

GBW in mode 11 (MHz) with the chosen code is listed in the following table.
The specification holds it within 10% of 80 MHz.

{table(header, gbws)}

3. Misses and failures
======================

"""
    text += ("The procedure chose a code at every point, and GBW in mode 11 held its limits.\n" if not notes else
             "The following points failed the procedure or missed the GBW limits:\n\n"
             + "\n".join(f"- {n}" for n in notes) + "\n")
    return text


# ------------------------------------------------------------------------------

JOBS = {"sweeps": (sweeps, "sweeps.rst"), "crossings": (crossings, "crossings.rst"),
        "mismatch": (mismatch, "mismatch.rst"), "trim_sweep": (trim_sweep_record, "trim_sweep.rst")}


def main():
    parser = argparse.ArgumentParser(description="Run a set of corners and record it in doc/")
    parser.add_argument("job", choices=sorted(JOBS))
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--reuse", action="store_true",
                        help="record the run already in build/runs/JOB instead of simulating again")
    args = parser.parse_args()
    job, name = JOBS[args.job]
    out = ROOT / "build" / "runs" / args.job
    try:
        text = job(out, args.cores, reuse=args.reuse)
    except RecordError as error:
        print(f"{args.job}: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / name).write_text(text)
    print(f"wrote doc/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
