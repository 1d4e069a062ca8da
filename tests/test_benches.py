# ------------------------------------------------------------------------------
# test_benches.py    Known-answer tests of the bench figures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from karto import bench, spice, startup, supply, trim, whole
from karto.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6

# ------------------------------------------------------------------------------
# Whole-circuit bench
# ------------------------------------------------------------------------------

VCM = 0.6
LINES = {"vbn": 0.42, "vbp": 0.69, "vbpc": 0.45, "vbnc": 0.62, "vcmfb": 0.44, "vbt": 0.47}


def healthy(gains=None, recover=None, forced=None, atest_error=None, off_tail=VCM - 0.02):
    """Waveforms of a circuit that does what the whole bench expects."""
    gains = gains or {}
    recover = recover or {}
    time = np.arange(0, whole.stop_time() + 0.01 * US, 0.01 * US)
    waves = {name: np.zeros_like(time) for name in whole.PROBES}
    waves["vcm"][:] = VCM
    for node, level in LINES.items():
        waves[node][:] = level
    cm = np.full_like(time, VCM)
    diff_in, diff_out = np.zeros_like(time), np.zeros_like(time)

    for mode, change, release, step, read in whole.mode_times():
        # common mode disturbed at the change, back after the recovery time
        slow = recover.get(mode, 0.5 * US)
        cm[(time >= change) & (time < change + slow)] += 0.05
        after = (time >= step) & (time < read + 0.8 * US)
        diff_in[after] = whole.STEP_VOLTS
        diff_out[after] = whole.STEP_VOLTS * gains.get(mode, 2.0)
    waves["srcp"], waves["srcn"] = VCM + diff_in / 2, VCM - diff_in / 2
    waves["outp"], waves["outn"] = cm + diff_out / 2, cm - diff_out / 2

    # test mode: tails of the units that conduct sit together, the others float
    for unit in (1, 2, 3, 4):
        waves[f"tail{unit}"][:] = off_tail
    waves["tail1"][:] = VCM - 0.33
    waves["atest"][:] = 0.0
    for start, word, check, (kind, what) in whole.test_loads():
        dwell = whole.UNIT_DWELL if kind == "unit" else whole.CHANNEL_DWELL
        span = (time >= start) & (time < start + dwell)
        if kind == "unit":
            lit = (forced or {}).get(what, what + 1)
            waves[f"tail{lit}"][span] = VCM - 0.33
        elif kind == "channel":
            waves["atest"][span] = LINES[what] + (atest_error or {}).get(what, 0.0)
    return time, waves


def test_whole_healthy_circuit_passes_every_mode():
    figures = whole.analyse(*healthy())
    assert figures["modes_ok"] == 4
    assert figures["test_checks_failed"] == 0
    assert figures["recover_us"] == pytest.approx(0.5, abs=0.02)
    assert figures["gain11"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("mode", ["00", "11"])
def test_whole_gain_of_one_loses_that_mode(mode):
    figures = whole.analyse(*healthy(gains={mode: 1.0}))
    assert figures["modes_ok"] == 3
    assert figures[f"gain{mode}"] == pytest.approx(1.0, rel=1e-6)


def test_whole_inverted_gain_fails():
    assert whole.analyse(*healthy(gains={"01": -2.0}))["modes_ok"] == 3


@pytest.mark.parametrize("slow, expected", [(1.9 * US, 4), (2.2 * US, 3)])
def test_whole_recovery_limit(slow, expected):
    figures = whole.analyse(*healthy(recover={"10": slow}))
    assert figures["modes_ok"] == expected
    assert figures["recover_us"] == pytest.approx(slow / US, abs=0.02)


@pytest.mark.parametrize("off_tail", [VCM - 0.02, 0.003])
def test_whole_off_tails_high_or_low_pass(off_tail):
    # off tails float near VCM at low leakage and sit at VSS at high leakage
    figures = whole.analyse(*healthy(off_tail=off_tail))
    assert figures["test_checks_failed"] == 0
    assert figures["modes_ok"] == 4


@pytest.mark.parametrize("off_tail", [VCM - 0.02, 0.003])
@pytest.mark.parametrize("forced", [{2: 4}, {3: 3}, {1: 3}])
def test_whole_wrong_forced_unit_lowers_modes(forced, off_tail):
    figures = whole.analyse(*healthy(forced=forced, off_tail=off_tail))
    assert figures["test_checks_failed"] >= 1
    assert figures["modes_ok"] < 4


def test_whole_off_tail_between_bands_fails():
    # a tail 50 mV from unit 1's conducts in part: neither on nor off
    figures = whole.analyse(*healthy(off_tail=VCM - 0.33 + 0.05))
    assert figures["test_checks_failed"] >= 1
    assert figures["modes_ok"] < 4


def test_whole_wrong_mux_channel_lowers_modes():
    # vbp read where vbpc should be, as with two channels swapped
    figures = whole.analyse(*healthy(atest_error={"vbpc": LINES["vbp"] - LINES["vbpc"]}))
    assert figures["test_checks_failed"] == 1
    assert figures["modes_ok"] == 3


def test_whole_channel_disturbance_is_read():
    time, waves = healthy()
    start, _, check, _ = next(load for load in whole.test_loads() if load[3] == ("channel", "vbp"))
    bump = (time > start + 0.5 * US) & (time < start + 0.9 * US)
    waves["outp"][bump] += 0.06
    waves["outn"][bump] += 0.02
    figures = whole.analyse(time, waves)
    assert figures["channel_cm_dev_mv"] == pytest.approx(40.0, rel=1e-6)
    assert whole.analyse(*healthy())["channel_cm_dev_mv"] == pytest.approx(0.0, abs=1e-9)


def test_whole_missing_step_fails():
    time, waves = healthy()
    waves["srcp"][:] = VCM
    waves["srcn"][:] = VCM
    with pytest.raises(MeasurementError):
        whole.analyse(time, waves)


def test_whole_short_record_fails():
    time, waves = healthy()
    keep = time < 8 * US
    with pytest.raises(MeasurementError):
        whole.analyse(time[keep][::200], {name: wave[keep][::200] for name, wave in waves.items()})


def test_whole_deck_is_generated():
    assert (ROOT / "benches" / "whole.sp").read_text() == whole.deck()


# ------------------------------------------------------------------------------
# Trim readings and supply current
# ------------------------------------------------------------------------------

def test_trim_readings_take_the_end_of_each_dwell():
    starts = [10 * US + code * bench.CODE_DWELL for code in range(16)]
    time = np.arange(0, starts[-1] + bench.CODE_DWELL + 1e-9, 10e-9)
    current = np.zeros_like(time)
    for code, start in enumerate(starts):
        span = (time >= start) & (time < start + bench.CODE_DWELL)
        # settling glitch early in the dwell, reading later
        current[span] = -(4e-6 + 0.1e-6 * code)
        current[span & (time < start + 0.2 * US)] = -1e-6
    found = trim.readings(time, current, starts)
    assert found == pytest.approx([4e-6 + 0.1e-6 * code for code in range(16)], rel=1e-9)


def test_trim_readings_fail_without_samples():
    with pytest.raises(MeasurementError):
        trim.readings(np.array([0.0, 1e-9]), np.array([1e-6, 1e-6]), [0.0])


def test_supply_currents_per_mode_and_sign():
    time = np.arange(0, max(supply.windows().values()) + 1e-9, 10e-9)
    current = np.zeros_like(time)
    drawn = {"00": 80e-6, "01": 120e-6, "10": 160e-6, "11": 200e-6}
    for mode, end in supply.windows().items():
        current[(time > end - supply.DWELL) & (time <= end)] = -drawn[mode]
    found = supply.currents(time, current)
    for mode in drawn:
        assert found[mode] == pytest.approx(drawn[mode], rel=1e-3)
    assert found["00"] / found["11"] == pytest.approx(0.4, rel=1e-3)


# ------------------------------------------------------------------------------
# Start-up bench
# ------------------------------------------------------------------------------

def start_runs(parked_tau=0.5 * US, parked_final=4.5e-6):
    time = np.linspace(0, 160 * US, 16001)
    currents = {}
    for name, vector, t_on in startup.RUNS:
        tau = parked_tau if name == "parked" else 0.3 * US
        final = parked_final if name == "parked" else 4.5e-6
        currents[vector] = np.where(time >= t_on, final * (1 - np.exp(-(time - t_on) / tau)), 0.0)
    return time, currents


def test_startup_slowest_run():
    time, currents = start_runs(parked_tau=2 * US)
    figures = startup.analyse(time, currents, 4.5e-6)
    assert figures["t_parked_us"] == pytest.approx(2 * np.log(20), rel=1e-2)
    assert figures["t_start_us"] == pytest.approx(figures["t_parked_us"])
    assert figures["t_ramp1_us"] < figures["t_parked_us"]
    assert figures["settled_runs"] == 3


def test_startup_stuck_parked_run_fails_the_row():
    time, currents = start_runs(parked_final=3e-9)
    figures = startup.analyse(time, currents, 4.5e-6)
    assert figures["settled_runs"] == 2
    assert figures["t_start_us"] > 20


def test_startup_reference_must_conduct(tmp_path):
    (tmp_path / "startup_op.txt").write_text(" 1.2 3.0e-09\n")
    with pytest.raises(MeasurementError):
        startup.reference(tmp_path)


def test_startup_reference_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        startup.reference(tmp_path)


# ------------------------------------------------------------------------------
# Output stack headroom
# ------------------------------------------------------------------------------

def headroom_log(margin=0.08, held=(-0.4, 0.4), missing=None):
    from karto import ac
    lines = []
    for index, volts in enumerate(held):
        lines.append(f"held{index}_vd = {volts}")
        for name in ac.STACK:
            if name != missing:
                lines.append(f"held{index}_{name} = {margin + 0.001 * index}")
    for name in ("xm1", "xm3", "xm5", "xm7", "xm9", "xm11"):
        lines += [f"centre_{name}_gm = 2e-4", f"centre_{name}_gds = 2e-6"]
    return "\n".join(lines)


def test_headroom_reads_smallest_margin_and_unit_gain():
    from karto import ac
    margin, device, unit_gain = ac.headroom_figures(headroom_log())
    assert margin == pytest.approx(80)
    assert device.endswith("@-0.4")
    # each side: 100 x 1/(4 uS), halved by the two sides in parallel, times 200 uS
    assert unit_gain == pytest.approx(2e-4 * 0.5 * 100 / 4e-6)


def test_headroom_fails_on_missing_device():
    from karto import ac
    with pytest.raises(MeasurementError):
        ac.headroom_figures(headroom_log(missing="xm7"))


def test_headroom_fails_when_outputs_not_held():
    from karto import ac
    with pytest.raises(MeasurementError):
        ac.headroom_figures(headroom_log(held=(0.0, 0.4)))
