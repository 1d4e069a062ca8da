# ------------------------------------------------------------------------------
# test_plots.py    Bench output readers and run lines of the plots
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from karto import settle
from karto.spice import SimulationError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

RUN = {"command": "signoff sim signoff/karto.toml ac --corner tt -j 2 --out build/plots/run",
       "commit": "e9a8da7 + local changes", "corner": "tt",
       "netlist": "extracted core, schematic bias and mux", "date": "2026-12-24"}


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_open_loop_reads_every_mode():
    curves = plots.read_open_loop(CASES / "ac")
    assert list(curves) == ["00", "01", "10", "11"]
    for index, (freq, h) in enumerate(curves.values()):
        assert freq == pytest.approx([1e2, 1e4, 1e6, 1e8])
        assert h == pytest.approx(1000 / (1 + 1j * freq / (1e4 * (index + 1))), rel=1e-9)


def test_open_loop_missing_mode(tmp_path):
    shutil.copytree(CASES / "ac", tmp_path / "ac")
    (tmp_path / "ac" / "ac10" / "diff.txt").unlink()
    with pytest.raises(SimulationError, match="ac10/diff.txt is missing"):
        plots.read_open_loop(tmp_path / "ac")


def test_open_loop_needs_complex_data(tmp_path):
    shutil.copytree(CASES / "ac", tmp_path / "ac")
    real = tmp_path / "ac" / "ac01" / "diff.txt"
    real.write_text("\n".join(" ".join(line.split()[:2]) for line in real.read_text().splitlines()))
    with pytest.raises(plots.PlotError, match="no complex data"):
        plots.read_open_loop(tmp_path / "ac")


def test_step_from_the_step_time():
    time, out, source = plots.read_step(CASES / "settle")
    assert time == pytest.approx(np.array([5.7e-6, 6.2e-6, 6.202e-6, 6.3e-6, 7.2e-6]) - settle.STEP_AT)
    assert time[1] == pytest.approx(0, abs=1e-15)
    assert out[-1] == pytest.approx(0.397)
    assert source[-1] == pytest.approx(0.2)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_trim_curve_figures():
    chosen, itest, gbw = plots.read_trim_curve(CASES / "trim_curve")
    assert chosen == 8
    assert itest == pytest.approx((4 + 0.125 * np.arange(16)) * 1e-6)
    assert gbw == pytest.approx(70 + 1.5 * np.arange(16))


def test_trim_curve_missing_code(tmp_path):
    log = (CASES / "trim_curve" / "command.log").read_text()
    (tmp_path / "command.log").write_text(log.replace("gbw11_code13_mhz = 89.5\n", ""))
    with pytest.raises(plots.PlotError, match="gbw11_code13_mhz"):
        plots.read_trim_curve(tmp_path)


def test_trim_curve_code_out_of_range(tmp_path):
    log = (CASES / "trim_curve" / "command.log").read_text()
    (tmp_path / "command.log").write_text(log.replace("trim_code = 8", "trim_code = 16"))
    with pytest.raises(plots.PlotError, match="not a code"):
        plots.read_trim_curve(tmp_path)


# ------------------------------------------------------------------------------
# Run lines
# ------------------------------------------------------------------------------

def test_run_line():
    assert plots.run_line(RUN) == (
        "signoff sim signoff/karto.toml ac --corner tt -j 2 --out build/plots/run\n"
        "commit e9a8da7 + local changes, corner tt, extracted core, schematic bias and mux, 2026-12-24")


def test_run_line_without_corner():
    drawn = RUN | {"command": "klayout -zz -r layout/karto_core.py", "corner": None, "netlist": "drawn core"}
    assert plots.run_line(drawn).splitlines()[1] == "commit e9a8da7 + local changes, no corner, drawn core, 2026-12-24"


def test_netlist_from_log():
    assert plots.netlist_of((CASES / "run.sim.log").read_text()) == "extracted core, schematic bias and mux"
    assert plots.netlist_of((CASES / "missed.sim.log").read_text()) == "schematic"
    with pytest.raises(plots.PlotError, match="names no schematic"):
        plots.netlist_of("ac tt: trim_code=8\nexit code 0\n")


def test_recorded_run():
    run = plots.simulate(["ac"], CASES / "run", 1, reuse=True)
    assert run["command"] == "signoff sim signoff/karto.toml ac --corner tt -j 1 --out tests/cases/plots/run"
    assert run["commit"] == "e9a8da7"
    assert run["netlist"] == "extracted core, schematic bias and mux"
    assert run["date"] == "2026-12-24"


def test_recorded_run_with_missed_rows():
    run = plots.simulate(["ac"], CASES / "missed", 1, reuse=True)
    assert run["commit"] == "e9a8da7 + local changes"
    assert run["netlist"] == "schematic"


def test_recorded_run_that_failed():
    with pytest.raises(plots.PlotError, match="ended with 1"):
        plots.simulate(["ac"], CASES / "failed", 1, reuse=True)


def test_recorded_run_of_other_benches():
    with pytest.raises(plots.PlotError, match="is not a run of"):
        plots.simulate(["ac", "settle"], CASES / "run", 1, reuse=True)
