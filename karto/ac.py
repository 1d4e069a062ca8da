# ------------------------------------------------------------------------------
# ac.py    Open-loop AC and CM loop gain in each mode
# ------------------------------------------------------------------------------

import numpy as np

from karto import bench, measure, spice

# The outputs are fed back to the inputs through 1 GH for the operating point
# only, and the test signal comes in through 1 F, so the loop is open from
# 1 Hz up.
OPEN_LOOP = """\
lfbp OUTN INP 1G
lfbn OUTP INN 1G
vdiffp acp 0 dc 0 ac 0.5
vdiffn acn 0 dc 0 ac -0.5
cdiffp acp INP 1
cdiffn acn INN 1"""

# CM loop broken between the CMFB output and the sink gates
CM_BREAK = """\
vcmm  cm_driver cm_join 0
vcmv  cm_join   cm_load dc 0 ac 0
icmi  0         cm_join dc 0 ac 0"""


def deck(where, code, mode):
    return f"""* ac mode {mode}
{bench.header(where)}
{bench.circuit(where)}
{bench.analog(code, mode, where["vdd"], loop=("cm_driver", "cm_load"))}
{OPEN_LOOP}
{CM_BREAK}

.control
op
ac dec 20 100 3G
wrdata diff.txt v(OUTP)-v(OUTN)
alter vdiffp acmag=0
alter vdiffn acmag=0
alter vcmv acmag=1
ac dec 20 100 3G
wrdata cmv.txt v(cm_driver) v(cm_load)
alter vcmv acmag=0
alter icmi acmag=1
ac dec 20 100 3G
wrdata cmi.txt i(vcmm)
.endc
.end
"""


def mode_figures(folder):
    """Differential and CM loop figures of one run."""
    freq, diff = spice.read_wrdata(folder / "diff.txt", ["vd"])
    h = diff["vd"]
    ugf, pm = measure.unity_gain(freq, h)
    gain = measure.dc_gain_db(freq, h)

    freq_v, cmv = spice.read_wrdata(folder / "cmv.txt", ["v(cm_driver)", "v(cm_load)"])
    freq_i, cmi = spice.read_wrdata(folder / "cmi.txt", ["i(vcmm)"])
    if not (np.array_equal(freq, freq_v) and np.array_equal(freq, freq_i)):
        raise measure.MeasurementError("the three AC runs have different frequency points")

    # current into the driver side is the reverse of the ammeter's reading
    i_driver = -cmi["i(vcmm)"]
    i_load = 1 - i_driver
    loop = measure.double_injection(cmv["v(cm_driver)"], cmv["v(cm_load)"], i_driver, i_load)
    cm_ugf, cm_pm = measure.unity_gain(freq, loop)
    return {"gbw": ugf / 1e6, "gain": gain, "pm": pm, "pm_cm": cm_pm, "cm_ugf": cm_ugf / 1e6,
            "cm_gain": 20 * np.log10(abs(loop[0]))}


NAMES = {"gbw": "gbw{mode}_mhz", "gain": "gain{mode}_db", "pm": "pm{mode}_deg",
         "pm_cm": "pm_cm{mode}_deg", "cm_ugf": "cm_ugf{mode}_mhz", "cm_gain": "cm_gain{mode}_db"}


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    found = {}
    for mode in bench.MODES:
        folder = where["dir"] / f"ac{mode}"
        spice.run(deck(where, code, mode), folder, "ac")
        found[mode] = mode_figures(folder)
        for name, value in found[mode].items():
            print(f"{NAMES[name].format(mode=mode)} = {value:.6g}")

    gains = [found[mode]["gain"] for mode in bench.MODES]
    print(f"gbw_ratio = {found['11']['gbw'] / found['00']['gbw']:.6g}")
    print(f"gain_min_db = {min(gains):.6g}")
    print(f"gain_spread_db = {measure.spread_db(gains):.6g}")
    print(f"pm_min_deg = {measure.worst_min({m: found[m]['pm'] for m in bench.MODES})[1]:.6g}")
    print(f"pm_cm_min_deg = {measure.worst_min({m: found[m]['pm_cm'] for m in bench.MODES})[1]:.6g}")
    return 0
