# ------------------------------------------------------------------------------
# whole.py    Whole-circuit bench: deck generator and analysis
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from karto import bench, measure, register, spice

US = 1e-6

# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

RAMP          = 1 * US      # VDD from 0 V
RESET_END     = 3 * US      # RST_N held low through power-up
FIRST_SLOT    = 4 * US
SLOT          = 6 * US
RECOVERY      = 2.5 * US    # loop held in reset after each mode change
STEP_DELAY    = 0.2 * US    # reset release to input step
READ_DELAY    = 1.0 * US    # input step to gain reading
STEP_VOLTS    = 0.2         # differential input step
UNIT_DWELL    = 2.0 * US
CHANNEL_DWELL = 3.0 * US    # 2 pF on ATEST charges through the mux's 200 kOhm
METER_OHMS    = "100Meg"    # tester's voltmeter on ATEST
METER_FARADS  = "2p"

RECOVER_LIMIT = 2 * US
CM_BAND       = 5e-3        # recovery band on the output common mode
GAIN_TOLERANCE = 0.03       # the loop gain of 2, relative
CM_TOLERANCE  = 10e-3       # output common mode against VCM
TAIL_MARGIN   = 0.15        # the always-on tail sits this far below VCM
# A forced unit's tail follows the always-on unit's tail, and its switched
# tail gate line follows vbt. An off unit is judged by its tail gate line,
# which its switch holds at VSS: its tail floats, and on the extracted core at
# ff_hot it sat 52 mV from unit 1's tail, so a tail level cannot tell it.
ON_WINDOW     = 0.03
OFF_GATE      = 0.05
ATEST_TOLERANCE = 10e-3

CHANNELS = {1: "vbn", 2: "vbp", 3: "vbpc", 4: "vbnc", 5: "vcmfb", 7: "vbt"}


def mode_times():
    """(mode, change, release, step, read) for each mode in turn."""
    slots = []
    for index, mode in enumerate(bench.MODES):
        change = FIRST_SLOT + index * SLOT
        release = change + RECOVERY
        step = release + STEP_DELAY
        slots.append((mode, change, release, step, step + READ_DELAY))
    return slots


def test_loads():
    """(start, word, check time, what) of the test-mode part, after the modes."""
    start = FIRST_SLOT + len(bench.MODES) * SLOT
    loads = []
    for unit in (1, 2, 3):
        loads.append((start, register.word(1, unit, 0), start + UNIT_DWELL - 0.2 * US, ("unit", unit)))
        start += UNIT_DWELL
    for channel, node in CHANNELS.items():
        loads.append((start, register.word(1, 0, channel), start + CHANNEL_DWELL - 0.2 * US, ("channel", node)))
        start += CHANNEL_DWELL
    loads.append((start, register.word(0, 0, 0), start + 1.0 * US, ("normal", None)))
    return loads


def stop_time():
    return test_loads()[-1][2] + 0.2 * US


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

PROBES = {
    "outp": "v(OUTP)", "outn": "v(OUTN)", "vcm": "v(VCM)",
    "srcp": "v(srcp_dm)", "srcn": "v(srcn_dm)", "atest": "v(ATEST)",
    **{f"tail{unit}": f"v(xchip.xana.xcore.xu{unit}.tail)" for unit in (2, 3, 4, 1)},
    **{f"gate{unit}": f"v(xchip.xana.xcore.vbt{unit})" for unit in (2, 3, 4)},
    **{node: f"v(xchip.xana.{node})" for node in CHANNELS.values() if node != "vcmfb"},
    "vcmfb": "v(xchip.vcmfb)",    # joined to vcmfb_out in the top level
}


def probes_for(netlist):
    """The probes, with each unit's tail named as the given core netlist names it.

    A schematic core keeps the unit instances, so the tail is xuN.tail; the
    extracted core is flat and names it xuN_tail.
    """
    core = re.search(r"(?ims)^\.subckt\s+karto_core\b(.*?)^\.ends", netlist)
    if not core:
        raise measure.MeasurementError("the netlist has no karto_core")
    found = dict(PROBES)
    for unit in (1, 2, 3, 4):
        if re.search(rf"(?im)^xu{unit}\s.*\bkarto_unit\s*$", core.group(1)):
            continue
        if re.search(rf"(?i)(?<![\w.])xu{unit}_tail(?![\w.])", core.group(1)):
            found[f"tail{unit}"] = f"v(xchip.xana.xcore.xu{unit}_tail)"
            continue
        raise measure.MeasurementError(f"the core netlist has no tail net of unit {unit}")
    return found


def deck(where):
    """The whole bench at the sign-off tool's corner, on the netlist that it gives."""
    slots = mode_times()
    loads = test_loads()
    waves, _ = register.shift_sequence([(start, word) for start, word, _, _ in loads],
                                       bench.SHIFT_PERIOD, bench.EDGE, "{vdd}")

    # mode pins change while the loop is in reset
    mode0, mode1 = ["0 0"], ["0 0"]
    for (mode, change, *_), (previous, *_) in zip(slots[1:], slots):
        for points, bit in ((mode0, 1), (mode1, 0)):
            old = "{vdd}" if previous[bit] == "1" else "0"
            new = "{vdd}" if mode[bit] == "1" else "0"
            points += [f"{change:.9g} {old}", f"{change + bench.EDGE:.9g} {new}"]

    # reset released for each step, closed again after the reading
    reset_times, reset_levels, step_times, step_levels = [], [], [], []
    for _, change, release, step, read in slots:
        reset_times += [release, read + 0.3 * US]
        reset_levels += [0, 1]
        step_times += [step, read + 0.8 * US]
        step_levels += [STEP_VOLTS, 0.0]

    # code 8, the nominal trim, with its set bit ramped beside the supply
    sources = {"TRIM3": f"pwl(0 0 {RAMP:.9g} {{vdd}})",
               "MODE0": f"pwl({' '.join(mode0)})", "MODE1": f"pwl({' '.join(mode1)})",
               "RST_N": f"pwl(0 0 {RESET_END:.9g} 0 {RESET_END + bench.EDGE:.9g} {{vdd}})"} | waves
    loop = [bench.GAIN2_NETWORK, bench.input_sources(step_times, step_levels),
            bench.reset_sources(reset_times, reset_levels)]
    chip = bench.chip(bench.NOMINAL_CODE, "00", where["vdd"], ramp=RAMP, sources=sources, inputs=loop,
                      atest=bench.meter(ohms=METER_OHMS, farads=METER_FARADS))

    chosen = probes_for(where["netlist"].read_text())
    probes = " ".join(chosen.values())
    return f"""* KARTO powered up, every mode, test mode
{bench.header(where)}
{bench.circuit(where)}

* ------------------------------------------------------------------------------
* Chip on its tester, loads and gain-of-2 loop
* ------------------------------------------------------------------------------

{chip}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save {probes}
tran 2n {stop_time():.9g} uic
wrdata whole.txt {probes}
echo whole_run_done = 1
.endc
"""


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def analyse(time, waves):
    """Figures of the whole bench from its waveforms, by probe name."""
    def at(name, when):
        return float(np.interp(when, time, waves[name]))

    vocm = (waves["outp"] + waves["outn"]) / 2
    figures, good = {}, 0
    recovers = []
    for mode, change, release, step, read in mode_times():
        # recovery of the output common mode, loop in reset
        window = (time >= change) & (time <= release)
        if window.sum() < 3:
            raise measure.MeasurementError(f"too few points after the change to mode {mode}")
        final = float(np.interp(release, time, vocm))
        outside = time[window][np.abs(vocm[window] - final) > CM_BAND]
        recover = float(outside[-1] - change) if outside.size else 0.0
        recovers.append(recover)

        # gain of 2 and output common mode
        before = step - 0.05 * US
        out_step = (at("outp", read) - at("outn", read)) - (at("outp", before) - at("outn", before))
        in_step = (at("srcp", read) - at("srcn", read)) - (at("srcp", before) - at("srcn", before))
        if abs(in_step) < STEP_VOLTS / 2:
            raise measure.MeasurementError(f"input step in mode {mode} is {in_step:.3g} V")
        gain = out_step / in_step
        cm_error = abs((at("outp", read) + at("outn", read)) / 2 - at("vcm", read))
        figures[f"gain{mode}"] = gain
        figures[f"cm_err{mode}_mv"] = cm_error * 1e3
        figures[f"recover{mode}_us"] = recover / US
        if abs(gain / 2 - 1) < GAIN_TOLERANCE and cm_error < CM_TOLERANCE and recover <= RECOVER_LIMIT:
            good += 1

    # test mode: forced units and mux channels
    failed, disturbance = 0, 0.0
    for start, word, check, (kind, what) in test_loads():
        vcm = at("vcm", check)
        if kind == "unit":
            reference = at("tail1", check)
            wrong = [] if reference < vcm - TAIL_MARGIN else [1]
            for unit in (2, 3, 4):
                gate = at(f"gate{unit}", check)
                if unit == what + 1:
                    follows = (abs(at(f"tail{unit}", check) - reference) <= ON_WINDOW
                               and abs(gate - at("vbt", check)) <= ON_WINDOW)
                    wrong += [] if follows else [unit]
                else:
                    wrong += [unit] if gate > OFF_GATE else []
            figures[f"unit{what + 1}_forced_ok"] = float(not wrong)
            failed += bool(wrong)
        elif kind == "channel":
            error = abs(at("atest", check) - at(what, check))
            figures[f"atest_{what}_err_mv"] = error * 1e3
            failed += error > ATEST_TOLERANCE
            span = (time >= start) & (time <= check)
            disturbance = max(disturbance, float(np.max(np.abs(vocm[span] - waves["vcm"][span]))))
    figures["test_checks_failed"] = failed
    figures["channel_cm_dev_mv"] = disturbance * 1e3
    figures["recover_us"] = max(recovers) / US
    figures["modes_ok"] = max(good - failed, 0)
    return figures


def figures(folder):
    """Figures of a finished run in folder."""
    time, waves = spice.read_wrdata(Path(folder) / "whole.txt", list(PROBES))
    return analyse(time, waves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-circuit bench at the sign-off tool's corner")
    parser.add_argument("--analyse", metavar="FOLDER", help="read whole.txt of a finished run in FOLDER")
    options = parser.parse_args(argv)
    if options.analyse:
        found = figures(options.analyse)
    else:
        # the deck starts from a stated power-up, never from a fallback
        where = bench.corner()
        folder = where["dir"] / "whole"
        spice.run(deck(where), folder, "whole")
        found = figures(folder)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
