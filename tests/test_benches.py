# ------------------------------------------------------------------------------
# test_benches.py    Known-answer tests of the bench figures
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from karto import ac, bench, core, model, settle, spice, startup, supply, swing, trim, whole
from karto.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6

# ------------------------------------------------------------------------------
# Whole-circuit bench
# ------------------------------------------------------------------------------

VCM = 0.6
LINES = {"vbn": 0.42, "vbp": 0.69, "vbpc": 0.45, "vbnc": 0.62, "vcmfb": 0.44, "vbt": 0.47}


def healthy(gains=None, recover=None, forced=None, atest_error=None, off_tail=VCM - 0.02,
            off_gate=0.0):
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

    # test mode: tails of the units that conduct sit together, the others
    # float with their tail gate lines at VSS
    for unit in (1, 2, 3, 4):
        waves[f"tail{unit}"][:] = off_tail
    waves["tail1"][:] = VCM - 0.33
    for unit in (2, 3, 4):
        waves[f"gate{unit}"][:] = off_gate
    waves["atest"][:] = 0.0
    for start, word, check, (kind, what) in whole.test_loads():
        dwell = whole.UNIT_DWELL if kind == "unit" else whole.CHANNEL_DWELL
        span = (time >= start) & (time < start + dwell)
        if kind == "unit":
            lit = (forced or {}).get(what, what + 1)
            waves[f"tail{lit}"][span] = VCM - 0.33
            if lit != 1:
                waves[f"gate{lit}"][span] = LINES["vbt"]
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


@pytest.mark.parametrize("off_tail", [VCM - 0.02, 0.003, VCM - 0.33 + 0.05])
def test_whole_off_tails_at_any_level_pass(off_tail):
    # off tails float near VCM at low leakage, sit at VSS at high leakage, and
    # came within 52 mV of the always-on tail on the extracted core at ff_hot
    figures = whole.analyse(*healthy(off_tail=off_tail))
    assert figures["test_checks_failed"] == 0
    assert figures["modes_ok"] == 4


@pytest.mark.parametrize("off_tail", [VCM - 0.02, 0.003])
@pytest.mark.parametrize("forced", [{2: 4}, {3: 3}, {1: 3}])
def test_whole_wrong_forced_unit_lowers_modes(forced, off_tail):
    figures = whole.analyse(*healthy(forced=forced, off_tail=off_tail))
    assert figures["test_checks_failed"] >= 1
    assert figures["modes_ok"] < 4


@pytest.mark.parametrize("off_gate", [LINES["vbt"], 0.08])
def test_whole_off_unit_with_a_live_tail_gate_fails(off_gate):
    # a switch that leaves an off unit's tail gate on vbt, or part way up
    figures = whole.analyse(*healthy(off_gate=off_gate))
    assert figures["test_checks_failed"] == 3
    assert figures["modes_ok"] < 4


def test_whole_forced_unit_without_its_tail_gate_fails():
    # the forced unit's tail follows, but its tail gate line stays at VSS
    time, waves = healthy()
    start, _, check, _ = next(load for load in whole.test_loads() if load[3] == ("unit", 2))
    span = (time >= start) & (time <= check)
    waves["gate3"][span] = 0.0
    figures = whole.analyse(time, waves)
    assert figures["unit3_forced_ok"] == 0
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


WHOLE_SCHEMATIC = """.subckt karto_unit VDD VSS INP INN OUTP OUTN vbt vbn vbp vbpc vbnc vcmfb
xm0 tail vbt VSS VSS sg13_lv_nmos w=16u l=2u ng=4
.ends karto_unit
.subckt karto_core VDD VSS INP INN OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc vcmfb_out vcmfb
xu1  VDD VSS INP INN OUTP OUTN vbt  vbn  vbp  vbpc  vbnc  vcmfb  karto_unit
xu2  VDD VSS INP INN OUTP OUTN vbt2 vbn2 vbp2 vbpc2 vbnc2 vcmfb2 karto_unit
xu3  VDD VSS INP INN OUTP OUTN vbt3 vbn3 vbp3 vbpc3 vbnc3 vcmfb3 karto_unit
xu4  VDD VSS INP INN OUTP OUTN vbt4 vbn4 vbp4 vbpc4 vbnc4 vcmfb4 karto_unit
.ends karto_core
"""

WHOLE_EXTRACTED = """.subckt karto_core VDD VSS INP INN OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc vcmfb_out vcmfb
X26 VSS vbt2 xu2_tail VSS sg13_lv_nmos w=4u l=2u
X40 xu1_tail vbt VSS VSS sg13_lv_nmos w=4u l=2u
X41 xu3_tail vbt3 VSS VSS sg13_lv_nmos w=4u l=2u
X42 VSS vbt4 xu4_tail VSS sg13_lv_nmos w=4u l=2u
.ends karto_core
"""


def test_whole_tail_probes_follow_the_schematic_core():
    probes = whole.probes_for(WHOLE_SCHEMATIC)
    assert probes["tail2"] == "v(xchip.xana.xcore.xu2.tail)"
    assert probes["tail1"] == "v(xchip.xana.xcore.xu1.tail)"


def test_whole_tail_probes_follow_the_extracted_core():
    probes = whole.probes_for(WHOLE_EXTRACTED)
    assert [probes[f"tail{unit}"] for unit in (1, 2, 3, 4)] == \
        [f"v(xchip.xana.xcore.xu{unit}_tail)" for unit in (1, 2, 3, 4)]


def test_whole_tail_probe_of_a_missing_unit_fails():
    with pytest.raises(MeasurementError, match="unit 3"):
        whole.probes_for(WHOLE_EXTRACTED.replace("xu3_tail", "xu3_fa"))


def test_whole_tail_probe_without_a_core_fails():
    with pytest.raises(MeasurementError, match="no karto_core"):
        whole.probes_for(WHOLE_EXTRACTED.replace("karto_core", "karto_other"))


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
# Settle bench
# ------------------------------------------------------------------------------

def step_record(tau, tail=0.0, tail_tau=1.7 * US, final=0.4):
    """Step at STEP_AT with a fast settling and a slow tail of the given size."""
    time = np.arange(settle.STEP_AT - 0.5 * US, settle.STEP_AT + settle.RECORD, 0.5e-9)
    after = np.clip(time - settle.STEP_AT, 0, None)
    out = np.where(time >= settle.STEP_AT,
                   final * (1 - np.exp(-after / tau)) - tail * np.exp(-after / tail_tau), 0.0)
    return time, out


@pytest.mark.parametrize("slow", ["pos", "neg"])
def test_settle_takes_the_slower_sign(slow):
    fast, slower = step_record(8e-9), step_record(12e-9)
    records = {name: (slower if name == slow else fast) for name in settle.STEPS}
    found = settle.figures(records)
    assert found[f"settle_{slow}_ns"] == pytest.approx(12 * np.log(1000), rel=2e-2)
    (other,) = set(settle.STEPS) - {slow}
    assert found["settle_ns"] == found[f"settle_{slow}_ns"]
    assert found["settle_ns"] > found[f"settle_{other}_ns"]


def test_settle_reads_a_slow_tail_against_the_settled_value():
    # A tail of 0.15% of the step with a 1.7 us time constant keeps the output
    # outside the band for about 0.6 us. What is left of it at the end of the
    # record widens the band's reach.
    tail, tail_tau = 0.6e-3, 1.7 * US
    left = tail * np.exp(-settle.RECORD / tail_tau)
    found = settle.figures({name: step_record(8e-9, tail=tail) for name in settle.STEPS})
    assert found["settle_ns"] == pytest.approx(tail_tau * 1e9 * np.log(tail / (0.4e-3 + left)), rel=2e-2)
    assert found["settle_ns"] > 500


def test_settle_needs_both_signs():
    with pytest.raises(MeasurementError, match="settle records"):
        settle.figures({"pos": step_record(8e-9)})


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

SCHEMATIC_UNIT = """
.subckt karto_unit VDD VSS INP INN OUTP OUTN vbt vbn vbp vbpc vbnc vcmfb
xm0  tail vbt  VSS  VSS sg13_lv_nmos w=16u l=2u ng=4
xm1  fa   INP  tail VSS sg13_lv_nmos w=6.4u l=1u ng=2
xm2  fb   INN  tail VSS sg13_lv_nmos w=6.4u l=1u ng=2
xm3  fa   vbp  VDD  VDD sg13_lv_pmos w=32u l=2u ng=8
xm4  fb   vbp  VDD  VDD sg13_lv_pmos w=32u l=2u ng=8
xm5  OUTN vbpc fa   VDD sg13_lv_pmos w=12u l=0.5u ng=4
xm6  OUTP vbpc fb   VDD sg13_lv_pmos w=12u l=0.5u ng=4
xm7  OUTN vbnc na   VSS sg13_lv_nmos w=16u l=2u ng=4
xm8  OUTP vbnc nb   VSS sg13_lv_nmos w=16u l=2u ng=4
xm9  na   vbn  VSS  VSS sg13_lv_nmos w=8u l=2u ng=2
xm10 nb   vbn  VSS  VSS sg13_lv_nmos w=8u l=2u ng=2
xm11 na   vcmfb VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xm12 nb   vcmfb VSS VSS sg13_lv_nmos w=4u l=2u ng=1
.ends karto_unit
"""

# two fingers of one source, drawn with drain and source swapped, a dummy and
# a device of unit 2
EXTRACTED_CORE = """
.subckt karto_core VDD VSS INP INN OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc vcmfb_out vcmfb
X1 xu1_fa INP xu1_tail VSS sg13_lv_nmos w=3.2u l=1u
X2 xu1_fb INN xu1_tail VSS sg13_lv_nmos w=3.2u l=1u
X3 VDD vbp xu1_fa VDD sg13_lv_pmos w=4u l=2u
X4 xu1_fa vbp VDD VDD sg13_lv_pmos w=4u l=2u
X5 xu1_fb vbp VDD VDD sg13_lv_pmos w=4u l=2u
X6 OUTN vbpc xu1_fa VDD sg13_lv_pmos w=3u l=0.5u
X7 OUTP vbpc xu1_fb VDD sg13_lv_pmos w=3u l=0.5u
X8 xu1_na vbnc OUTN VSS sg13_lv_nmos w=4u l=2u
X9 OUTP vbnc xu1_nb VSS sg13_lv_nmos w=4u l=2u
X10 xu1_na vbn VSS VSS sg13_lv_nmos w=4u l=2u
X11 xu1_nb vcmfb VSS VSS sg13_lv_nmos w=4u l=2u
X12 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u
X13 xu2_fa vbp2 VDD VDD sg13_lv_pmos w=4u l=2u
.ends
"""


def headroom_log(devices, margin=0.08, held=(-0.4, 0.4), missing=None):
    lines = []
    for index, volts in enumerate(held):
        lines.append(f"held{index}_vd = {volts}")
        for number, device in enumerate(devices):
            if device["role"] != "input" and number != missing:
                lines.append(f"held{index}_{number} = {margin + 0.001 * (index + number)}")
    for number, device in enumerate(devices):
        lines += [f"centre{number}_gm = 2e-4", f"centre{number}_gds = 2e-6"]
    return "\n".join(lines)


def test_unit_devices_in_schematic():
    from karto import ac
    devices = ac.unit_devices(SCHEMATIC_UNIT)
    roles = {d["path"].rsplit(".", 1)[1]: (d["role"], d["side"]) for d in devices}
    assert roles == {"xm1": ("input", "a"), "xm2": ("input", "b"), "xm3": ("source", "a"),
                     "xm4": ("source", "b"), "xm5": ("cascode_p", "a"), "xm6": ("cascode_p", "b"),
                     "xm7": ("cascode_n", "a"), "xm8": ("cascode_n", "b"), "xm9": ("sink", "a"),
                     "xm10": ("sink", "b"), "xm11": ("sink", "a"), "xm12": ("sink", "b")}
    assert devices[0]["path"].startswith("xchip.xcore.xu1.")


def test_unit_devices_in_extracted_core():
    from karto import ac
    devices = ac.unit_devices(EXTRACTED_CORE)
    names = [d["path"] for d in devices]
    assert "xchip.xcore.x12" not in names and "xchip.xcore.x13" not in names
    sources = [d for d in devices if d["role"] == "source" and d["side"] == "a"]
    assert len(sources) == 2


def test_unit_devices_fail_on_missing_role():
    from karto import ac
    with pytest.raises(MeasurementError):
        ac.unit_devices(EXTRACTED_CORE.replace("X9 OUTP vbnc xu1_nb", "X9 OUTP vbnc xu1_xx"))


def test_headroom_reads_smallest_margin_and_unit_gain():
    from karto import ac
    devices = ac.unit_devices(SCHEMATIC_UNIT)
    margin, device, unit_gain = ac.headroom_figures(headroom_log(devices), devices)
    assert margin == pytest.approx(82)        # first stack device, first level
    assert "-0.4 V" in device
    # sink side: two devices in parallel; each side 100 x 1/(4 uS) up, 100 x 1/(4 uS) down
    assert unit_gain == pytest.approx(2e-4 * 0.5 * 100 / 4e-6)


def test_headroom_fails_on_missing_device():
    from karto import ac
    devices = ac.unit_devices(SCHEMATIC_UNIT)
    with pytest.raises(MeasurementError):
        ac.headroom_figures(headroom_log(devices, missing=5), devices)


def test_headroom_fails_when_outputs_not_held():
    from karto import ac
    devices = ac.unit_devices(SCHEMATIC_UNIT)
    with pytest.raises(MeasurementError):
        ac.headroom_figures(headroom_log(devices, held=(0.0, 0.4)), devices)


# ------------------------------------------------------------------------------
# Generated decks
# ------------------------------------------------------------------------------

@pytest.fixture
def where(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(WHOLE_SCHEMATIC)
    return {"name": "tt", "vdd": 1.2, "temp": 27.0, "dir": tmp_path, "header": header, "netlist": netlist}


def every_deck(where):
    card = model.model_card({"gm0": 1e-4})
    decks = {
        "trim": trim.deck(where)[0],
        "trim_held": trim.deck(where, tester=False)[0],
        "whole": whole.deck(where),
        "supply": supply.deck(where, 8),
        "settle": settle.deck(where, 8),
        "swing": swing.deck(where, 8),
        "model_itest": model.itest_deck(card, 1.2),
        "model_ac": model.model_ac_deck(card, 8, "11", 1.2),
        "core_trim": core.trim_deck(where),
    }
    for mode in bench.MODES:
        decks[f"ac{mode}"] = ac.deck(where, 8, mode)
        decks[f"core{mode}"] = ac.deck(where, 8, mode, core.fixture)
    return decks


def cards(text, prefix):
    """Element cards of four or more fields whose name starts with prefix."""
    found = [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]
    return [card for card in found if len(card) >= 4]


# ------------------------------------------------------------------------------
# Tester conditions in one place
# ------------------------------------------------------------------------------

def test_every_deck_follows_the_tester_settings(where, monkeypatch):
    monkeypatch.setattr(bench, "PIN_OHMS", 2345.0)
    monkeypatch.setattr(bench, "VCM_LEVEL", "{vdd/2+0.01}")
    monkeypatch.setattr(bench, "LOAD_FARADS", 1.5e-12)
    for name, text in every_deck(where).items():
        assert "1000.0" not in text, name
        assert cards(text, "vvcm") == [["vvcm", "vcm_src", "0", "{vdd/2+0.01}"]], name
        assert cards(text, "vdd ")[0][:3] == ["vdd", "VDD", "0"], name

        # every pin resistor from a tester source carries the tester impedance
        pins = [card for card in cards(text, "r") if card[1].endswith("_src")]
        assert len(pins) >= 5, name
        assert all(card[3] == "2345.0" for card in pins), name
        if name != "core_trim":
            assert cards(text, "cload") == [["cloadp", "OUTP", "0", "1.5e-12"], ["cloadn", "OUTN", "0", "1.5e-12"]], name


def test_every_pin_of_the_chip_is_driven_through_the_tester(where):
    text = every_deck(where)["trim"]
    driven = {card[2] for card in cards(text, "r") if card[1].endswith("_src")}
    assert {"VCM", "INP", "INN", "MODE0", "MODE1", "RST_N", "SCLK", "SDI", "SLE"} <= driven
    assert {f"TRIM{bit}" for bit in range(4)} <= driven
    assert cards(text, "vatest") == [["vatest", "atest_smu", "0", "0.6"]]
    assert cards(text, "ratest") == [["ratest", "atest_smu", "ATEST", "100"]]


# ------------------------------------------------------------------------------
# Core bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, levels", [("01", ("1.2", "0", "0")), ("10", ("0", "1.2", "1.2"))])
def test_core_enables_follow_the_mode(where, mode, levels):
    text = ac.deck(where, 8, mode, core.fixture)
    found = tuple(cards(text, f"ven{unit}")[0][3] for unit in (2, 3, 4))
    assert found == levels


def test_core_deck_holds_the_core_and_bias_only(where):
    text = ac.deck(where, 5, "11", core.fixture)
    assert f".include {where['netlist']}" in text
    for name in core.BIAS_FILES:
        assert f".include {bench.ROOT / 'circuits' / name}" in text
    assert "karto_mux" not in text and "karto_ctrl" not in text and "xchip" not in text
    assert [card[3] for card in cards(text, "vtrim")] == ["1.2", "0", "1.2", "0"]
    assert cards(text, "xcore")[0][-3:] == ["cm_driver", "cm_load", "karto_core"]


def test_core_trim_holds_itest_at_the_tester_conditions(where):
    text = core.trim_deck(where)
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert cards(text, "ratest") == [["ratest", "atest_smu", "ITEST", "100"]]
    assert text.count("\nop\n") == 16


def trim_log(currents):
    return "\n".join(f"itest_{code} = {-current:.10e}" for code, current in enumerate(currents))


def test_core_trim_picks_the_nearest_code(where, monkeypatch):
    # 3% a code with 4.98 uA between codes 10 and 11, nearer 11
    currents = [4.98e-6 * 1.03 ** (code - 10.8) for code in range(16)]
    monkeypatch.setattr(core.spice, "run", lambda *args, **kwargs: trim_log(currents))
    code, read = core.trim_bias(where)
    assert code == 11
    assert read == pytest.approx(currents, rel=1e-9)

    # the same currents with the code order reversed
    monkeypatch.setattr(core.spice, "run", lambda *args, **kwargs: trim_log(currents[::-1]))
    assert core.trim_bias(where)[0] == 4


@pytest.mark.parametrize("garble", ["flat", "missing", "nan"])
def test_core_trim_fails_on_a_bad_reading(where, monkeypatch, garble):
    currents = [4.98e-6 * 1.03 ** (code - 8) for code in range(16)]
    log = trim_log(currents)
    if garble == "flat":
        log = trim_log([4.98e-6 * (1 + 1e-4 * code) for code in range(16)])
    elif garble == "missing":
        log = "\n".join(line for line in log.splitlines() if not line.startswith("itest_7 "))
    else:
        log = log.replace(f"itest_3 = {-currents[3]:.10e}", "itest_3 = nan")
    monkeypatch.setattr(core.spice, "run", lambda *args, **kwargs: log)
    with pytest.raises(MeasurementError):
        core.trim_bias(where)


def mode_results(gains):
    return {mode: {"gain": gain, "gbw": 20.0 * (index + 1)} for index, (mode, gain) in enumerate(zip(bench.MODES, gains))}


@pytest.mark.parametrize("gains, lowest", [((56.0, 57.0, 58.0, 59.0), 56.0), ((59.0, 58.0, 57.0, 51.5), 51.5)])
def test_core_figures_take_the_lowest_gain(gains, lowest):
    found = core.figures(mode_results(gains))
    assert found["gain_min_db"] == lowest
    assert found["gain00_db"] == gains[0] and found["gain11_db"] == gains[3]
    assert found["gbw11_mhz"] == 80.0


def test_core_figures_fail_on_a_missing_mode():
    found = mode_results((56.0, 57.0, 58.0, 59.0))
    del found["10"]
    with pytest.raises(MeasurementError):
        core.figures(found)


def test_core_figures_fail_on_a_garbled_gain():
    with pytest.raises(MeasurementError):
        core.figures(mode_results((56.0, math.nan, 58.0, 59.0)))


def test_register_image_path_lowercase(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    root.mkdir()
    monkeypatch.setattr(bench, "ROOT", root)
    link = bench.lowercase_root()
    assert str(link) == str(link).lower()
    assert link.resolve() == root.resolve()
    assert bench.lowercase_root() == link
