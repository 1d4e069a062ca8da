# ------------------------------------------------------------------------------
# model.py    Verilog-A model parameters from block runs, and its check
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from karto import ac, bench, measure, spice, trim

MODEL_NAME = "karto_model"
MODULE     = "karto_ota"
PARAMETERS = "karto_ota.model"

# Frequencies at which the unit's transconductance and output admittance are
# read: the low end for DC values, the band for the folding pole and the
# output capacitance. The band lies between the mode 00 and mode 11
# crossovers, where the GBW is set.
LOW_HZ     = 1e3
BAND_HZ    = (10e6, 100e6)
AC_SWEEP   = "ac dec 20 100 3G"

# Second code for the bias exponents, this far from the trimmed one
CODE_SPAN  = 4


class ModelError(RuntimeError):
    """A parameter run that cannot give a model parameter."""


def units_on(mode):
    """N = 1 + MODE0 + 2 MODE1."""
    return 1 + int(mode[1]) + 2 * int(mode[0])


# ------------------------------------------------------------------------------
# Decks on the transistors
# ------------------------------------------------------------------------------

def _open_loop(amplitude):
    return ac.OPEN_LOOP.replace("ac 0.5", f"ac {amplitude:g}").replace("ac -0.5", f"ac {-amplitude:g}")


# 1 F to ground holds each output at AC ground and leaves the operating point
OUTPUT_SHORT = """\
vshp OUTP shp 0
cshp shp 0 1
vshn OUTN shn 0
cshn shn 0 1"""

# differential test current into the outputs
OUTPUT_DRIVE = """\
iinjp 0 OUTP dc 0 ac 0.5
iinjn 0 OUTN dc 0 ac -0.5"""


def transconductance_deck(where, code):
    """Unit 1 alone (mode 00), outputs at AC ground, 1 V differential input."""
    return f"""* unit transconductance
{bench.header(where)}
{bench.circuit(where)}
{bench.analog(code, "00", where["vdd"])}
{_open_loop(0.5)}
{OUTPUT_SHORT}

.control
op
{AC_SWEEP}
wrdata gm.txt i(vshp) i(vshn) i(vdiffp)
.endc
.end
"""


def admittance_deck(where, code, mode):
    """Output admittance of the core, inputs at AC ground, 1 A differential into the outputs."""
    return f"""* output admittance
{bench.header(where)}
{bench.circuit(where)}
{bench.analog(code, mode, where["vdd"])}
{_open_loop(0)}
{OUTPUT_DRIVE}

.control
op
{AC_SWEEP}
wrdata y.txt v(OUTP)-v(OUTN)
.endc
.end
"""


def supply_deck(where, codes):
    """Supply current in each mode at each code, operating points only."""
    lines = []
    for code in codes:
        for bit, level in bench.trim_levels(code, where["vdd"]).items():
            lines.append(f"alter v{bit.lower()} = {level:g}")
        for mode in bench.MODES:
            lines += [f"alter v{pin.lower()} = {where['vdd'] * on:g}" for pin, on in bench.enables(mode).items()]
            lines += ["op", f"let idd_{code}_{mode} = -i(vdd)", f"print idd_{code}_{mode}"]
    control = "\n".join(lines)
    return f"""* supply current per mode
{bench.header(where)}
{bench.circuit(where)}
{bench.analog(codes[0], "00", where["vdd"])}
{_open_loop(0)}

.control
{control}
.endc
.end
"""


def resistor_deck(where):
    """The trim resistor's parts at code 0, at the tester's temperature and supply."""
    ids = "@n.xchip.xbias.xn2.nsg13_lv_nmos[ids]"
    return f"""* trim resistor
{bench.header(where, temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD)}
{bench.circuit(where)}
{bench.analog(0, "00", bench.TRIM_VDD)}
{_open_loop(0)}

.control
op
let r_high = (v(xchip.xbias.nr) - v(xchip.xbias.nh)) / {ids}
let r_fixed = (v(xchip.xbias.nh) - v(xchip.xbias.t8)) / {ids}
let r_segments = v(xchip.xbias.t8) / {ids}
print r_high r_fixed r_segments
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def _at(freq, values, target):
    """Complex value at a frequency, interpolated on a log scale."""
    if not freq[0] <= target <= freq[-1]:
        raise ModelError(f"{target:g} Hz lies outside the sweep")
    x = np.log(freq)
    return complex(np.interp(np.log(target), x, values.real), np.interp(np.log(target), x, values.imag))


def _band(freq):
    band = (freq >= BAND_HZ[0]) & (freq <= BAND_HZ[1])
    if band.sum() < 3:
        raise ModelError("too few points in the fitting band")
    return band


def unit_figures(folder):
    """gm0, folding pole and input capacitance from the transconductance run."""
    freq, data = spice.read_wrdata(folder / "gm.txt", ["i(vshp)", "i(vshn)", "i(vdiffp)"])
    gm = data["i(vshp)"] - data["i(vshn)"]
    low = _at(freq, gm, LOW_HZ)
    if not low.real > 0 or abs(low.imag) > 0.01 * low.real:
        raise ModelError(f"transconductance at {LOW_HZ:g} Hz is {low:.4g} S, not real and positive")

    # single pole: tan(-phase) = f / fp2, least squares over the band
    band = _band(freq)
    tangent = np.tan(-np.angle(gm[band] / low.real))
    if np.any(tangent <= 0):
        raise ModelError("transconductance phase does not lag in the fitting band")
    f = freq[band]
    fp2 = float(np.sum(f * f) / np.sum(f * tangent))

    # input admittance of one side, driven with 0.5 V
    y_in = -data["i(vdiffp)"][band] / 0.5
    cin = float(np.mean(y_in.imag / (2 * np.pi * f)))
    return {"gm0": low.real, "fp2": fp2, "cin": max(cin, 0.0)}


def admittance_figures(folder):
    """Output conductance and capacitance per side, the bench load taken off."""
    freq, data = spice.read_wrdata(folder / "y.txt", ["vd"])
    omega = 2 * np.pi * freq
    y = 1 / data["vd"] - 1j * omega * bench.LOAD_FARADS
    low = _at(freq, y, LOW_HZ)
    if not low.real > 0:
        raise ModelError(f"output conductance at {LOW_HZ:g} Hz is {low.real:.4g} S")
    band = _band(freq)
    cout = float(np.mean(y[band].imag / omega[band]))
    if not cout > 0:
        raise ModelError(f"output capacitance reads {cout:.4g} F")
    return {"gout": low.real, "cout": cout}


def fit_itest(readings, resistor):
    """Exponent alpha of ITEST = I_ref (R_ref / R)^alpha over the 16 codes, and R at each code."""
    r_high, r_fixed, r_lsb = resistor["r_high"], resistor["r_fixed"], resistor["r_segments"] / 15
    codes = np.arange(16)
    r = r_high + r_fixed + (15 - codes) * r_lsb
    currents = np.asarray(readings, dtype=float)
    slope, _ = np.polyfit(np.log(r), np.log(currents), 1)
    return -float(slope), r


def itest_deck(card, vdd):
    """The tester's reading on the model: channel 6, ATEST held, every code in turn."""
    return f"""* model ITEST
.param vdd={vdd}
{card}
{model_tester(0, "00", vdd, bench.tied_inputs() + bench.held())}

.control
{trim.code_points(vdd)}
.endc
.end
"""


def model_itest(folder, card, vdd):
    """ITEST of the model at the 16 codes, as the tester reads it."""
    return trim.point_readings(spice.run(itest_deck(card, vdd), folder, "itest"))


def exponent(value, value_ref, x):
    """k in value = value_ref x^k, from one second point."""
    if not (value > 0 and value_ref > 0 and x > 0) or abs(math.log(x)) < 1e-3:
        raise ModelError(f"no exponent from {value:.4g} against {value_ref:.4g} at x = {x:.4g}")
    return math.log(value / value_ref) / math.log(x)


# ------------------------------------------------------------------------------
# The model in the AC testbench
# ------------------------------------------------------------------------------

def model_card(parameters):
    """The .model card with every parameter, one per line."""
    lines = [f".model {MODEL_NAME} {MODULE}"]
    width = max(len(name) for name in parameters)
    for name, value in parameters.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"+ {name:<{width}} = {text}")
    return "\n".join(lines)


def model_instance():
    return f"nota VDD 0 INP INN OUTP OUTN VCM MODE0 MODE1 TRIM0 TRIM1 TRIM2 TRIM3 ATEST {MODEL_NAME}"


def model_pins(code, mode, vdd):
    return "\n".join(bench.mode_pins(code, mode, vdd))


def model_tester(code, mode, vdd, fixture):
    """The model on the tester, with the fixture's lines (the ATEST connection, tied inputs) added."""
    return "\n".join(bench.tester() + fixture + bench.mode_pins(code, mode, vdd) + [model_instance()])


def model_ac_deck(card, code, mode, vdd):
    """The ac bench's open-loop testbench around the model."""
    return f"""* model ac mode {mode}
.param vdd={vdd}
{card}
{model_tester(code, mode, vdd, bench.meter())}
{ac.OPEN_LOOP}

.control
op
let idd = -i(vdd)
print idd
{AC_SWEEP}
wrdata diff.txt v(OUTP)-v(OUTN)
.endc
.end
"""


def model_mode(folder, card, code, mode, vdd):
    log = spice.run(model_ac_deck(card, code, mode, vdd), folder, "model")
    freq, data = spice.read_wrdata(folder / "diff.txt", ["vd"])
    ugf, pm = measure.unity_gain(freq, data["vd"])
    found = spice.values(log)
    if "idd" not in found:
        raise ModelError("the model run printed no supply current")
    return {"gbw": ugf / 1e6, "gain": measure.dc_gain_db(freq, data["vd"]), "pm": pm,
            "idd": found["idd"] * 1e6}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def parameters(where, code, readings, cm):
    """Every model parameter, from block runs at this corner.

    cm holds the CM loop's figures from the ac bench's break in mode 00.
    """
    other = code - CODE_SPAN if code >= CODE_SPAN else code + CODE_SPAN

    # unit at two codes
    unit, admittance = {}, {}
    for each in (code, other):
        folder = where["dir"] / f"unit_code{each}"
        spice.run(transconductance_deck(where, each), folder, "gm")
        unit[each] = unit_figures(folder)
        folder = where["dir"] / f"admittance_code{each}"
        spice.run(admittance_deck(where, each, "00"), folder, "y")
        admittance[each] = admittance_figures(folder)

    # supply current
    log = spice.run(supply_deck(where, [code, other]), where["dir"] / "supply", "supply")
    found = spice.values(log)
    idd = {}
    for each in (code, other):
        for mode in bench.MODES:
            value = found.get(f"idd_{each}_{mode}")
            if value is None or not value > 0:
                raise ModelError(f"no supply current at code {each} in mode {mode}")
            idd[each, mode] = value
    ishared, iunit = measure.shared_and_unit(idd[code, "00"], idd[code, "11"])

    # trim resistor and ITEST law
    log = spice.run(resistor_deck(where), where["dir"] / "resistor", "resistor")
    found = spice.values(log)
    resistor = {name: found.get(name) for name in ("r_high", "r_fixed", "r_segments")}
    if any(value is None or not value > 0 for value in resistor.values()):
        raise ModelError(f"trim resistor parts not read: {resistor}")
    alpha, _ = fit_itest(readings, resistor)
    x = readings[other] / readings[code]

    card = {
        "gm0":       unit[code]["gm0"],
        "gout0":     admittance[code]["gout"],
        "fp2":       unit[code]["fp2"],
        "iunit":     iunit,
        "ishared":   ishared,
        "cout":      admittance[code]["cout"],
        "cin":       unit[code]["cin"],
        "cm_gain":   10 ** (cm["cm_gain"] / 20),
        "cm_ugf":    cm["cm_ugf"] * 1e6,
        "cload_ref": bench.LOAD_FARADS,
        "itest_ref": readings[code],
        "code_ref":  code,
        "r_high":    resistor["r_high"],
        "r_fixed":   resistor["r_fixed"],
        "r_lsb":     resistor["r_segments"] / 15,
        "alpha":     alpha,
        "k_gm":      exponent(unit[other]["gm0"], unit[code]["gm0"], x),
        "k_gout":    exponent(admittance[other]["gout"], admittance[code]["gout"], x),
        "k_fp2":     exponent(unit[other]["fp2"], unit[code]["fp2"], x),
        "k_idd":     exponent(idd[other, "11"], idd[code, "11"], x),
    }
    return card, {mode: idd[code, mode] for mode in bench.MODES}


def swept_card(card, sheet):
    """The card with the rppd sheet resistance set."""
    return card + f"\n+ rsh = {sheet:g}"


def tester_card(card, sheet=1.0):
    """The card with ITEST routed to ATEST and the rppd sheet resistance set."""
    return swept_card(card, sheet) + "\n+ channel = 6"


def main():
    where = bench.corner()
    code, readings = trim.run(where)
    print(f"trim_code = {code}")

    # transistors in the ac bench's testbench
    transistors = ac.run_modes(where, code)

    # parameters, then the model in the same testbench
    found, supply = parameters(where, code, readings, transistors["00"])
    card = model_card(found)
    (where["dir"] / PARAMETERS).write_text(card + "\n")
    print(card)

    itest = model_itest(where["dir"] / "model_itest", tester_card(card), bench.TRIM_VDD)
    itest_error = max(abs(m / r - 1) for m, r in zip(itest, readings)) * 100
    print(f"itest_model_err_pct = {itest_error:.6g}")

    errors = {}
    for mode in bench.MODES:
        model = model_mode(where["dir"] / f"model{mode}", card, code, mode, where["vdd"])
        errors[mode] = 100 * (model["gbw"] / transistors[mode]["gbw"] - 1)
        print(f"gbw{mode}_transistors_mhz = {transistors[mode]['gbw']:.6g}")
        print(f"gbw{mode}_model_mhz = {model['gbw']:.6g}")
        print(f"gain{mode}_transistors_db = {transistors[mode]['gain']:.6g}")
        print(f"gain{mode}_model_db = {model['gain']:.6g}")
        print(f"pm{mode}_transistors_deg = {transistors[mode]['pm']:.6g}")
        print(f"pm{mode}_model_deg = {model['pm']:.6g}")
        print(f"idd{mode}_transistors_ua = {supply[mode] * 1e6:.6g}")
        print(f"idd{mode}_model_ua = {model['idd']:.6g}")
        print(f"gbw{mode}_err_pct = {errors[mode]:.6g}")

    worst = max(errors, key=lambda mode: abs(errors[mode]))
    print(f"largest GBW error in mode {worst}")
    print(f"gbw_err_pct = {abs(errors[worst]):.6g}")
    return 0
