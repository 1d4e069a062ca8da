# ------------------------------------------------------------------------------
# test_spice.py    ngspice runner, log checks and result readers
# ------------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from karto import spice
from karto.spice import SimulationError, check_log, read_wrdata, run, values

DIVIDER = """* divider
v1 in 0 dc 1.2
r1 in mid 1k
r2 mid 0 3k
.control
op
let vmid = v(mid)
print vmid
dc v1 0 1.2 0.4
wrdata plain.txt v(mid) v(in)
set wr_vecnames
wrdata named.txt v(mid) v(in)
.endc
.end
"""


@pytest.fixture
def init_dir(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def test_divider_runs(tmp_path, init_dir):
    folder = tmp_path / "run"
    log = run(DIVIDER, folder, "divider", timeout=60)
    assert (folder / "divider.sp").read_text() == DIVIDER
    assert values(log)["VMID"] == pytest.approx(0.9, rel=1e-6)

    for name in ("plain.txt", "named.txt"):
        sweep, vectors = read_wrdata(folder / name, ["v(mid)", "v(in)"])
        assert sweep == pytest.approx([0.0, 0.4, 0.8, 1.2])
        assert vectors["v(in)"] == pytest.approx(sweep)
        assert vectors["v(mid)"] == pytest.approx(0.75 * sweep)


def test_run_needs_single_thread(tmp_path, init_dir):
    (init_dir / ".spiceinit").write_text("set ng_nomodcheck\n")
    with pytest.raises(SimulationError, match="num_threads"):
        run(DIVIDER, tmp_path / "run", "divider")


def test_run_missing_ngspice(tmp_path, init_dir, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not found"):
        run(DIVIDER, tmp_path / "run", "divider")


def test_run_time_out(tmp_path, init_dir, monkeypatch):
    def expire(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"], output="partial log")
    monkeypatch.setattr(spice.subprocess, "run", expire)
    with pytest.raises(SimulationError, match="timed out"):
        run(DIVIDER, tmp_path / "run", "divider", timeout=5)


def test_run_exit_code(tmp_path, init_dir, monkeypatch):
    def crash(command, **options):
        return subprocess.CompletedProcess(command, 1, stdout="v1 = 1.0\n", stderr="")
    monkeypatch.setattr(spice.subprocess, "run", crash)
    with pytest.raises(SimulationError, match="exited with code 1"):
        run(DIVIDER, tmp_path / "run", "divider")


# Lines as ngspice prints them
@pytest.mark.parametrize("line", [
    "Error: Could not find include file nofile.lib",
    "ERROR: fatal error in ngspice, exit(1)",
    "error: no circuit loaded",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-22",
    "run simulation(s) aborted",
    "frobnicate: no such command available in ngspice",
    "Unable to open nokit.lib",
    "Undefined parameter [rx]",
    "could not find a valid modelname",
    "Note: Transient op started",
])
def test_log_void_lines(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: * test\n{line}\nvout = 1.0\n")


def test_log_clean():
    check_log("Circuit: * test\nerror_mv            =  1.200000e-01\nNo. of Data Rows : 59\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_values():
    log = "\n".join([
        "Circuit: * test",
        "Total analysis time (seconds) = 0.000886841",
        "Stack = 0 bytes.",
        "gbw                 =  7.200000e+07",
        "tdiff               =  6.900000e-08 targ=  1.069000e-06 trig=  1.000000e-06",
        "v(out)[2] = 4.995070e-01,-1.56925e-02",
        "GAIN_DB = 52.5",
        "gbw = 8.0e7",
        "zz = 5 garbage",
    ])
    figures = values(log)
    assert figures["gbw"] == 8.0e7
    assert figures["GBW"] == 8.0e7
    assert figures["gain_db"] == 52.5
    assert "Gain_dB" in figures
    assert figures["tdiff"] == pytest.approx(6.9e-8)
    assert set(figures) == {"gbw", "gain_db", "tdiff"}


def test_values_failed_measure_is_nan():
    log = "\n".join([
        "vfin                =  5.000000e-01",
        "tbad                =  1.000000e-06",
        "ugf                 =  7.900000e+07",
        " .meas tran tbad when v(out)=5 failed!",
        "Error: measure  ugf  when(WHEN) : out of interval",
    ])
    figures = values(log)
    assert figures["vfin"] == 0.5
    assert math.isnan(figures["tbad"])
    assert math.isnan(figures["ugf"])


def test_values_failed_without_value():
    figures = values(" meas ac pm when vdb(out)=0 failed!\n")
    assert math.isnan(figures["PM"])


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_wrdata_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency       v(out)          v(out)          frequency       v(in)           v(in)\n"
        " 1.00000000e+03  4.99995065e-01 -1.57078082e-03  1.00000000e+03  1.00000000e+00  0.00000000e+00\n"
        " 3.16227766e+03  4.99950657e-01 -4.96680393e-03  3.16227766e+03  1.00000000e+00  0.00000000e+00\n")
    freq, vectors = read_wrdata(path, ["v(out)", "v(in)"])
    assert freq == pytest.approx([1e3, 3.16227766e3])
    assert vectors["v(out)"] == pytest.approx(np.array([0.499995065 - 1.57078082e-3j,
                                                        0.499950657 - 4.96680393e-3j]))
    assert vectors["v(in)"] == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 0.5 0.0 1.0\n 1.0 0.6 1.0\n",
    " 0.0 0.5 0.0 1.0\n 1.0 0.6 1.0 oops\n",
    " 0.0 0.5 0.0 1.0\n 1.0 0.6 2.0 1.0\n",
    " 0.0 0.5 0.0\n",
    " time v(in) time v(mid)\n 0.0 0.5 0.0 1.0\n",
    " time v(mid) time v(in)\n 0.0 nan 0.0 1.0\n",
])
def test_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_wrdata(path, ["v(mid)", "v(in)"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_wrdata(tmp_path / "none.txt", ["v(mid)"])
