#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Datasheet plots in doc/plots from fresh bench runs
# ------------------------------------------------------------------------------

import argparse
import datetime
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from karto import bench, measure, model, settle, spice  # noqa: E402

CONFIG      = "signoff/karto.toml"
CORNER      = "tt"
RUN_DIR     = ROOT / "build" / "plots"
PLOT_DIR    = ROOT / "doc" / "plots"
GDS         = ROOT / "build" / "karto_core.gds"
TRIM_CODES  = 16

FIGSIZE     = (6.4, 4.8)        # inches
DPI         = 100
FOOTER_PT   = 6
FOOTER_RECT = (0, 0.04, 1, 1)   # tight_layout keeps clear of the footer
LAYOUT_PX   = 1000              # width of the KLayout image


class PlotError(RuntimeError):
    """A run or a file that no plot can be made from."""


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def checkout():
    """Short commit of the tree, and whether it differs from that commit.

    The plots themselves are left out, so that a second run on the same
    commit is not marked as local changes.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise PlotError("git cannot name the commit of the tree")
    changed = [line for line in status.stdout.splitlines()
               if not line[3:].strip('"').startswith("doc/plots/")]
    return head.stdout.strip() + (" + local changes" if changed else "")


def netlist_of(log):
    """How the core was simulated, from the line of signoff sim that names the schematics."""
    found = re.search(r"(?m)\bSchematic of ([\w, ]+)", log)
    if not found:
        raise PlotError("the signoff sim log names no schematic, so the core's netlist is unknown")
    cells = {cell.strip() for cell in found.group(1).split(",")}
    if "karto_core" in cells:
        return "schematic"
    return "extracted core, schematic " + " and ".join(cell.removeprefix("karto_") for cell in sorted(cells))


def run_line(run):
    """Footer text naming the run that a plot was made from."""
    corner = f"corner {run['corner']}" if run["corner"] else "no corner"
    return run["command"] + "\n" + ", ".join([f"commit {run['commit']}", corner, run["netlist"], run["date"]])


def simulate(benches, out, jobs, schematic=False, reuse=False):
    """One signoff sim call for every bench the plots need, and its record.

    run.sim.log beside the run folder keeps the command, the commit, the date
    and the output, so that --reuse can plot an earlier run under its own name.
    """
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER, "-j", str(jobs),
               "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
    if schematic:
        command.append("--schematic")
    record = out.parent / f"{out.name}.sim.log"

    if reuse:
        if not record.is_file():
            raise PlotError(f"{record} is missing, so there is no earlier run to reuse")
        lines = record.read_text().splitlines()
        if len(lines) < 3 or lines[0] != " ".join(command):
            raise PlotError(f"{record} is not a run of: {' '.join(command)}")
        commit, date, log = lines[1], lines[2], "\n".join(lines[3:])
    else:
        print(" ".join(command), flush=True)
        commit = checkout()
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log = f"{done.stdout}{done.stderr}exit code {done.returncode}\n"
        out.parent.mkdir(parents=True, exist_ok=True)
        record.write_text(f"{' '.join(command)}\n{commit}\n{date}\n{log}")

    # a missed row still leaves a plot; a bench that gave no figure does not
    ended = re.search(r"(?m)^exit code (-?\d+)$", log)
    code = int(ended.group(1)) if ended else -1
    missed_only = (code == 1 and re.search(r"(?m)^row \S+, missed", log)
                   and not re.search(r"(?m)^row \S+, not measured", log))
    if code != 0 and not missed_only:
        raise PlotError(f"signoff sim ended with {code}; see {record}")
    return {"command": " ".join(command), "commit": commit, "corner": CORNER,
            "netlist": netlist_of(log), "date": date, "out": out}


def bench_folder(run, name):
    folder = run["out"] / "spec" / name / CORNER
    if not (folder / "command.log").is_file():
        raise PlotError(f"{folder / 'command.log'} is missing")
    return folder


def printed(folder, names):
    """Figures that a bench printed in its command.log, each one required."""
    found = spice.values((folder / "command.log").read_text(errors="replace"))
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise PlotError(f"{folder / 'command.log'} does not print {', '.join(missing)}")
    return {name: found[name] for name in names}


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def read_open_loop(folder):
    """Frequency and differential gain of each mode from the ac bench's wrdata files."""
    curves = {}
    for mode in bench.MODES:
        freq, vectors = spice.read_wrdata(folder / f"ac{mode}" / "diff.txt", ["vd"])
        if not np.iscomplexobj(vectors["vd"]):
            raise PlotError(f"{folder / f'ac{mode}' / 'diff.txt'} holds no complex data")
        curves[mode] = (freq, vectors["vd"])
    return curves


def read_step(folder):
    """Time from the step, output and input of the settle bench's rising step."""
    time, waves = spice.read_wrdata(folder / "settle_pos" / "settle.txt", ["out", "in"])
    return time - settle.STEP_AT, waves["out"], waves["in"]


def read_trim_curve(folder):
    """Chosen code, ITEST in A and mode 11 GBW in MHz at each code."""
    itest = [f"itest_code{code}_ua" for code in range(TRIM_CODES)]
    gbw = [f"gbw11_code{code}_mhz" for code in range(TRIM_CODES)]
    found = printed(folder, ["trim_code", *itest, *gbw])
    chosen = found["trim_code"]
    if chosen != int(chosen) or not 0 <= chosen < TRIM_CODES:
        raise PlotError(f"trim_code {chosen:g} is not a code")
    return (int(chosen), np.array([found[name] for name in itest]) * 1e-6,
            np.array([found[name] for name in gbw]))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=FIGSIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, run, png):
    """Footer, then a palette PNG, which keeps line plots far under 100 kB."""
    fig.text(0.01, 0.01, run_line(run), fontsize=FOOTER_PT, color="0.3", ha="left", va="bottom")
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    png.parent.mkdir(parents=True, exist_ok=True)
    image.save(png, optimize=True)
    print(f"{png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}: {png.stat().st_size // 1024} kB")


# ------------------------------------------------------------------------------
# Plots from the benches
# ------------------------------------------------------------------------------

def plot_open_loop(run, png):
    folder = bench_folder(run, "ac")
    curves = read_open_loop(folder)
    found = printed(folder, [f"gbw{mode}_mhz" for mode in bench.MODES])

    fig, (gain, phase) = figure(2)
    for mode, (freq, h) in curves.items():
        # the bench's own GBW must come out of the same files
        ugf, _ = measure.unity_gain(freq, h)
        if not math.isclose(ugf / 1e6, found[f"gbw{mode}_mhz"], rel_tol=1e-4):
            raise PlotError(f"ac{mode}/diff.txt gives {ugf / 1e6:.6g} MHz, but the bench printed "
                            f"{found[f'gbw{mode}_mhz']:.6g} MHz")
        label = f"mode {mode}, GBW {ugf / 1e6:.1f} MHz"
        gain.semilogx(freq, 20 * np.log10(np.abs(h)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(h))), label=label)

    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(f"Open-loop differential gain at {run['corner']}")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.4)
        axis.legend(fontsize=7)
    fig.tight_layout(rect=FOOTER_RECT)
    save(fig, run, png)


def plot_step_mode11(run, png):
    folder = bench_folder(run, "settle")
    time, out, source = read_step(folder)
    found = printed(folder, ["settle_pos_ns"])

    fig, (axis,) = figure()
    axis.plot(time * 1e9, out, label="output (OUTP - OUTN)")
    axis.plot(time * 1e9, source, label="source (srcp_dm - srcn_dm)")
    axis.axvline(found["settle_pos_ns"], color="0.4", linestyle="--", linewidth=0.8,
                 label=f"settled to 0.1% at {found['settle_pos_ns']:.1f} ns")
    axis.set_xlim(-50, 300)
    axis.set_xlabel("time from the input step (ns)")
    axis.set_ylabel("differential voltage (V)")
    axis.set_title(f"Gain-of-2 step in mode 11 at {run['corner']}")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    fig.tight_layout(rect=FOOTER_RECT)
    save(fig, run, png)


def plot_trim_code(run, png):
    chosen, itest, gbw = read_trim_curve(bench_folder(run, "trim_curve"))
    codes = np.arange(TRIM_CODES)

    fig, (current, speed) = figure(2)
    current.plot(codes, itest * 1e6, marker="o", markersize=3,
                 label=f"ITEST, tester's trim run at {bench.TRIM_TEMP} °C and {bench.TRIM_VDD} V")
    current.axhline(bench.TRIM_TARGET_A * 1e6, color="0.4", linestyle=":", linewidth=0.8,
                    label=f"trim target {bench.TRIM_TARGET_A * 1e6:.2f} µA")
    speed.plot(codes, gbw, marker="o", markersize=3, label="GBW, mode 11")
    for axis in (current, speed):
        axis.axvline(chosen, color="0.4", linestyle="--", linewidth=0.8, label=f"chosen code {chosen}")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)

    current.set_ylabel("ITEST (µA)")
    speed.set_ylabel("GBW (MHz)")
    speed.set_xlabel("trim code")
    speed.set_xticks(codes)
    current.set_title(f"ITEST and mode 11 GBW against the trim code at {run['corner']}")
    fig.tight_layout(rect=FOOTER_RECT)
    save(fig, run, png)


# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

def layout_run():
    return {"command": "klayout -zz -r layout/karto_core.py; layout/plot_layout.py", "commit": checkout(),
            "corner": None, "netlist": "drawn core",
            "date": datetime.datetime.now(datetime.timezone.utc).date().isoformat()}


def plot_layout(_run, png):
    """The KLayout image of the drawn core, pixel for pixel, over the footer."""
    run = layout_run()
    if not GDS.is_file():
        raise PlotError(f"{GDS} is missing; make layout draws it")
    drawn = RUN_DIR / "karto_core_layout.klayout.png"
    drawn.parent.mkdir(parents=True, exist_ok=True)
    env = {"PDK_ROOT": "/opt/pdk", **os.environ}
    python = os.environ.get("PYTHON_EXE", sys.executable)
    done = subprocess.run([python, "layout/plot_layout.py", str(GDS), str(drawn), str(LAYOUT_PX)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode != 0 or not drawn.is_file():
        raise PlotError(f"layout/plot_layout.py failed:\n{done.stdout}{done.stderr}")

    image = plt.imread(drawn)
    height, width = image.shape[:2]
    footer = 5 * FOOTER_PT
    fig = plt.figure(figsize=(width / DPI, (height + footer) / DPI), dpi=DPI)
    axis = fig.add_axes((0, footer / (height + footer), 1, height / (height + footer)))
    axis.imshow(image, interpolation="none")
    axis.set_axis_off()
    save(fig, run, png)


# ------------------------------------------------------------------------------
# Trim sweep on the Verilog-A model
# ------------------------------------------------------------------------------

def trim_sweep_run(options):
    """The model bench at the five corners and the procedure on each model, as make trim_sweep runs them."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import record_runs

    out = ROOT / "build" / "runs" / "trim_sweep"     # the folder of make trim_sweep
    try:
        results, _ = record_runs.trim_sweep_runs(out, options["jobs"], reuse=options["reuse"])
        found = re.search(r"(?m)^on commit (\S+)( with uncommitted changes)?$", (out / "sim.log").read_text())
    except record_runs.RecordError as error:
        raise PlotError(str(error)) from None
    if not found:
        raise PlotError(f"{out / 'sim.log'} does not name its commit")
    run = {"command": f"signoff sim {CONFIG} model at five corners, then the trim procedure on each model",
           "commit": found.group(1) + (" + local changes" if found.group(2) else ""),
           "corner": ", ".join(results), "netlist": netlist_of((out / "sim.log").read_text()),
           "date": datetime.datetime.now(datetime.timezone.utc).date().isoformat()}
    return run, results


def plot_trim_sweep(options, png):
    run, results = trim_sweep_run(options)
    limits = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "karto.limits.toml").read_text())["spec"]}
    window = limits["gbw_mode11"]

    fig, (codes, speed) = figure(2)
    for corner, rows in results.items():
        sheets = [sheet for sheet, code, _, _ in rows if code is not None]
        failed = [sheet for sheet, code, _, _ in rows if code is None]
        label = corner + (f" (fails at {', '.join(f'{s:.2f}' for s in failed)})" if failed else "")
        line, = codes.plot(sheets, [code for _, code, _, _ in rows if code is not None],
                           marker="o", markersize=3, label=label)
        speed.plot(sheets, [gbw for _, code, gbw, _ in rows if code is not None],
                   marker="o", markersize=3, color=line.get_color(), label=corner)
    for bound in ("min", "max"):
        speed.axhline(window[bound], color="0.4", linestyle=":", linewidth=0.8)
    codes.set_ylabel("chosen code")
    codes.set_yticks(range(0, TRIM_CODES, 3))
    speed.set_ylabel("GBW, mode 11 (MHz)")
    speed.set_xlabel("rppd sheet resistance over the PDK's typical value")
    codes.set_title("Trim procedure on the model of each corner")
    for axis in (codes, speed):
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=6)
    fig.tight_layout(rect=FOOTER_RECT)
    save(fig, run, png)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# name: (bench it plots, function); the layout and the trim sweep run their own tools
PLOTS = {
    "open_loop":         ("ac",         plot_open_loop),
    "step_mode11":       ("settle",     plot_step_mode11),
    "trim_code":         ("trim_curve", plot_trim_code),
    "karto_core_layout": (None,         plot_layout),
    "trim_sweep":        (None,         plot_trim_sweep),
}
DEFAULT = ["open_loop", "step_mode11", "trim_code", "trim_sweep", "karto_core_layout"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots in doc/plots from fresh bench runs.")
    parser.add_argument("plots", nargs="*", help=f"plots to make (default: {' '.join(DEFAULT)})")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic")
    parser.add_argument("--reuse", action="store_true", help="plot the earlier run in build/plots")
    args = parser.parse_args(argv)
    names = args.plots or DEFAULT
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plots: {' '.join(unknown)} (known: {' '.join(PLOTS)})")

    try:
        benches = list(dict.fromkeys(PLOTS[name][0] for name in names if PLOTS[name][0]))
        run = simulate(benches, RUN_DIR / "run", args.jobs, args.schematic, args.reuse) if benches else None
        for name in names:
            bench_name, make = PLOTS[name]
            make(run if bench_name else {"jobs": args.jobs, "reuse": args.reuse}, PLOT_DIR / f"{name}.png")
    except (PlotError, spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
