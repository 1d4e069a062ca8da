# ------------------------------------------------------------------------------
# ac.py    Open-loop AC and CM loop gain in each mode
# ------------------------------------------------------------------------------

import re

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


CM_LOOP = ("cm_driver", "cm_load")

# differential run, then the CM loop's voltage and current runs
RUNS = """\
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


def chip(where, code, mode, loop):
    """The chip's analog part on the tester, with the CM loop's two ends on the nets in loop."""
    return f"{bench.circuit(where)}\n{bench.analog(code, mode, where['vdd'], loop=loop)}"


def deck(where, code, mode, fixture=chip):
    return f"""* ac mode {mode}
{bench.header(where)}
{fixture(where, code, mode, CM_LOOP)}
{OPEN_LOOP}
{CM_BREAK}

{RUNS}"""


# ------------------------------------------------------------------------------
# Headroom of the output stacks
# ------------------------------------------------------------------------------

# Unit 1 in mode 11, with each output held 0.2 V either side of VCM through
# offset sources in the DC feedback, as in the swing bench. The devices are
# found by their nets, because an extracted core is flat and split by finger.
HELD    = (0.2, -0.2)       # offset per side; each output sits this far from VCM
FOLDS   = {"fa": "a", "na": "a", "fb": "b", "nb": "b"}
OUTPUTS = ("outp", "outn")
INPUTS  = ("inp", "inn")
OFFSET_LOOP = """\
lfbp OUTN fbp 1G
voffp fbp INP dc {offset}
lfbn OUTP fbn 1G
voffn INN fbn dc {offset}"""


def _subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    return match.group(1) if match else None


def _role(kind, nets, gate):
    if gate in INPUTS:
        return "input"
    if kind == "pmos":
        return "cascode_p" if set(nets) & set(OUTPUTS) else "source"
    if set(nets) & set(OUTPUTS):
        return "cascode_n"
    return "sink"


def unit_devices(netlist):
    """Unit 1's output-stack and input devices: ngspice path, kind, role and side.

    In a schematic netlist they sit inside karto_unit under xu1; in an
    extracted one they sit flat in karto_core on nets named xu1_fa and so on.
    """
    unit, prefix, path = _subckt(netlist, "karto_unit"), "", "xchip.xcore.xu1"
    if unit is None:
        unit, prefix, path = _subckt(netlist, "karto_core"), "xu1_", "xchip.xcore"
    if unit is None:
        raise measure.MeasurementError("netlist holds neither karto_unit nor karto_core")
    devices = []
    for line in unit.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source = (net.lower() for net in fields[1:4])
        local = [net[len(prefix):] if net.startswith(prefix) else "" for net in (drain, source)]
        folds = [FOLDS[net] for net in local if net in FOLDS]
        if not folds:
            continue
        nets = [net[len(prefix):] if net.startswith(prefix) else net for net in (drain, source)]
        kind = model[-4:]
        devices.append({"path": f"{path}.{fields[0].lower()}", "kind": kind,
                        "role": _role(kind, nets, gate), "side": folds[0]})
    roles = {(d["role"], d["side"]) for d in devices}
    wanted = {(role, side) for role in ("input", "source", "cascode_p", "cascode_n", "sink") for side in "ab"}
    if not wanted <= roles:
        missing = ", ".join(f"{r} {s}" for r, s in sorted(wanted - roles))
        raise measure.MeasurementError(f"unit 1 lacks devices: {missing}")
    return devices


def _device(device, field):
    return f"@n.{device['path']}.nsg13_lv_{device['kind']}[{field}]"


def headroom_deck(where, code, devices):
    runs = []
    for index, level in enumerate(HELD):
        runs += [f"alterparam offset = {level:g}", "reset", "op",
                 f"let held{index}_vd = v(OUTP)-v(OUTN)", f"print held{index}_vd"]
        for number, device in enumerate(devices):
            if device["role"] != "input":
                runs += [f"let held{index}_{number} = abs({_device(device, 'vds')})"
                         f" - abs({_device(device, 'vdss')})", f"print held{index}_{number}"]
    runs += ["alterparam offset = 0", "reset", "op"]
    for number, device in enumerate(devices):
        runs += [f"let centre{number}_gm = abs({_device(device, 'gm')})",
                 f"let centre{number}_gds = abs({_device(device, 'gds')})",
                 f"print centre{number}_gm centre{number}_gds"]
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


def headroom_figures(log, devices):
    """Smallest VDS - VDS,sat over the stacks at both held outputs, and the unit's gm/gds."""
    found = spice.values(log)
    margins = {}
    for index, level in enumerate(HELD):
        held = found.get(f"held{index}_vd")
        if held is None or abs(held + 2 * level) > 0.02:
            raise measure.MeasurementError(f"outputs not held at {-2 * level:.2f} V apart")
        for number, device in enumerate(devices):
            if device["role"] == "input":
                continue
            value = found.get(f"held{index}_{number}")
            if value is None or not np.isfinite(value):
                raise measure.MeasurementError(f"no VDS - VDS,sat for {device['path']}")
            label = f"{device['role']} {device['side']} ({device['path']}) at {-2 * level:+.1f} V"
            margins[label] = value
    worst = min(margins, key=margins.get)

    def total(role, side, field):
        values = [found.get(f"centre{number}_{field}") for number, device in enumerate(devices)
                  if device["role"] == role and device["side"] == side]
        if any(value is None or not value > 0 for value in values):
            raise measure.MeasurementError(f"no {field} for {role} {side}")
        return sum(values)

    # cascoded output resistance of each side, from the centred operating point
    gains = []
    for side in "ab":
        r_up = (total("cascode_p", side, "gm") / total("cascode_p", side, "gds")
                / (total("source", side, "gds") + total("input", side, "gds")))
        r_down = (total("cascode_n", side, "gm") / total("cascode_n", side, "gds")
                  / total("sink", side, "gds"))
        gains.append(total("input", side, "gm") * r_up * r_down / (r_up + r_down))
    return margins[worst] * 1e3, worst, min(gains)


def mode_figures(folder):
    """Differential and CM loop figures of one run."""
    freq, diff = spice.read_wrdata(folder / "diff.txt", ["vd"])
    h = diff["vd"]
    ugf, pm = measure.unity_gain(freq, h)
    gain = measure.dc_gain_db(freq, h)

    freq_cm, loop = bench.injected_loop(folder / "cmv.txt", folder / "cmi.txt", "cm_driver", "cm_load", "vcmm")
    if not np.array_equal(freq, freq_cm):
        raise measure.MeasurementError("the three AC runs have different frequency points")
    cm_ugf, cm_pm = measure.unity_gain(freq, loop)
    return {"gbw": ugf / 1e6, "gain": gain, "pm": pm, "pm_cm": cm_pm, "cm_ugf": cm_ugf / 1e6,
            "cm_gain": 20 * np.log10(abs(loop[0]))}


NAMES = {"gbw": "gbw{mode}_mhz", "gain": "gain{mode}_db", "pm": "pm{mode}_deg",
         "pm_cm": "pm_cm{mode}_deg", "cm_ugf": "cm_ugf{mode}_mhz", "cm_gain": "cm_gain{mode}_db"}


def run_modes(where, code, fixture=chip):
    """Open-loop and CM loop figures in each mode, each run in its own folder."""
    found = {}
    for mode in bench.MODES:
        folder = where["dir"] / f"ac{mode}"
        spice.run(deck(where, code, mode, fixture), folder, "ac")
        found[mode] = mode_figures(folder)
    return found


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    found = run_modes(where, code)
    for mode in bench.MODES:
        for name, value in found[mode].items():
            print(f"{NAMES[name].format(mode=mode)} = {value:.6g}")

    folder = where["dir"] / "headroom"
    devices = unit_devices(where["netlist"].read_text())
    log = spice.run(headroom_deck(where, code, devices), folder, "headroom")
    margin, device, unit_gain = headroom_figures(log, devices)
    print(f"smallest VDS - VDS,sat in unit 1, mode 11: {device}")
    print(f"headroom_min_mv = {margin:.6g}")
    print(f"unit_gm_gds = {unit_gain:.6g}")

    gains = [found[mode]["gain"] for mode in bench.MODES]
    print(f"gbw_ratio = {found['11']['gbw'] / found['00']['gbw']:.6g}")
    print(f"gain_min_db = {min(gains):.6g}")
    print(f"gain_spread_db = {measure.spread_db(gains):.6g}")
    print(f"pm_min_deg = {measure.worst_min({m: found[m]['pm'] for m in bench.MODES})[1]:.6g}")
    print(f"pm_cm_min_deg = {measure.worst_min({m: found[m]['pm_cm'] for m in bench.MODES})[1]:.6g}")
    return 0


def main_mode11():
    """Trim, then GBW in mode 11 alone, for the mismatch run."""
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")
    folder = where["dir"] / "ac11"
    spice.run(deck(where, code, "11"), folder, "ac")
    found = mode_figures(folder)
    print(f"gbw11_mhz = {found['gbw']:.6g}")
    print(f"pm11_deg = {found['pm']:.6g}")
    return 0
