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


# ------------------------------------------------------------------------------
# Headroom of the output stacks
# ------------------------------------------------------------------------------

# Unit 1 in mode 11, with each output held 0.2 V either side of VCM through
# offset sources in the DC feedback, as in the swing bench.
UNIT    = "xchip.xcore.xu1"
STACK   = {"xm3": "pmos", "xm4": "pmos", "xm5": "pmos", "xm6": "pmos",
           "xm7": "nmos", "xm8": "nmos", "xm9": "nmos", "xm10": "nmos",
           "xm11": "nmos", "xm12": "nmos"}
HELD    = (0.2, -0.2)       # offset per side; each output sits this far from VCM
OFFSET_LOOP = """\
lfbp OUTN fbp 1G
voffp fbp INP dc {offset}
lfbn OUTP fbn 1G
voffn INN fbn dc {offset}"""


def _device(name, kind, field):
    return f"@n.{UNIT}.{name}.nsg13_lv_{kind}[{field}]"


def headroom_deck(where, code):
    runs = []
    for index, level in enumerate(HELD):
        runs += [f"alterparam offset = {level:g}", "reset", "op",
                 f"let held{index}_vd = v(OUTP)-v(OUTN)", f"print held{index}_vd"]
        for name, kind in STACK.items():
            runs += [f"let held{index}_{name} = abs({_device(name, kind, 'vds')})"
                     f" - abs({_device(name, kind, 'vdss')})", f"print held{index}_{name}"]
    runs += ["alterparam offset = 0", "reset", "op"]
    gain_terms = {"xm1": "nmos", "xm3": "pmos", "xm5": "pmos", "xm7": "nmos", "xm9": "nmos", "xm11": "nmos"}
    for name, kind in gain_terms.items():
        runs += [f"let centre_{name}_gm = {_device(name, kind, 'gm')}",
                 f"let centre_{name}_gds = {_device(name, kind, 'gds')}",
                 f"print centre_{name}_gm centre_{name}_gds"]
    control = "\n".join(runs)
    return f"""* output stack headroom
{bench.header(where)}
.param offset=0
{bench.circuit(where)}
{bench.analog(code, "11", where["vdd"])}
{OFFSET_LOOP}

.control
{control}
.endc
.end
"""


def headroom_figures(log):
    """Smallest VDS - VDS,sat over the stacks at both held outputs, and the unit's gm/gds."""
    found = spice.values(log)
    margins = {}
    for index, level in enumerate(HELD):
        held = found.get(f"held{index}_vd")
        if held is None or abs(held + 2 * level) > 0.02:
            raise measure.MeasurementError(f"outputs not held at {-2 * level:.2f} V apart")
        for name in STACK:
            value = found.get(f"held{index}_{name}")
            if value is None or not np.isfinite(value):
                raise measure.MeasurementError(f"no VDS - VDS,sat for {name} at {-2 * level:.2f} V")
            margins[f"{name}@{-2 * level:+.1f}"] = value
    worst = min(margins, key=margins.get)

    def term(name, field):
        value = found.get(f"centre_{name}_{field}")
        if value is None or not value > 0:
            raise measure.MeasurementError(f"no {field} for {name}")
        return value

    # cascoded output resistance of each side, from the centred operating point
    r_up = term("xm5", "gm") / term("xm5", "gds") / (term("xm3", "gds") + term("xm1", "gds"))
    r_down = term("xm7", "gm") / term("xm7", "gds") / (term("xm9", "gds") + term("xm11", "gds"))
    unit_gain = term("xm1", "gm") * r_up * r_down / (r_up + r_down)
    return margins[worst] * 1e3, worst, unit_gain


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

    folder = where["dir"] / "headroom"
    log = spice.run(headroom_deck(where, code), folder, "headroom")
    margin, device, unit_gain = headroom_figures(log)
    print(f"smallest VDS - VDS,sat: {device} in unit 1, mode 11, outputs held apart by the volts given")
    print(f"headroom_min_mv = {margin:.6g}")
    print(f"unit_gm_gds = {unit_gain:.6g}")

    gains = [found[mode]["gain"] for mode in bench.MODES]
    print(f"gbw_ratio = {found['11']['gbw'] / found['00']['gbw']:.6g}")
    print(f"gain_min_db = {min(gains):.6g}")
    print(f"gain_spread_db = {measure.spread_db(gains):.6g}")
    print(f"pm_min_deg = {measure.worst_min({m: found[m]['pm'] for m in bench.MODES})[1]:.6g}")
    print(f"pm_cm_min_deg = {measure.worst_min({m: found[m]['pm_cm'] for m in bench.MODES})[1]:.6g}")
    return 0
