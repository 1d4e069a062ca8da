# ------------------------------------------------------------------------------
# bench.py    Whole-circuit decks for the command benches
# ------------------------------------------------------------------------------

import hashlib
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from karto import measure, register, spice

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Tester settings
# ------------------------------------------------------------------------------

# Trim target: ITEST read at 27 C and 1.2 V with ATEST held at 0.6 V. The
# value is the current that puts the typical corner on 80 MHz in mode 11.
TRIM_TARGET_A  = 4.98e-6
TRIM_STEP      = 0.03      # expected relative change of ITEST per code
TRIM_TEMP      = 27
TRIM_VDD       = 1.2
ATEST_VOLTS    = 0.6
ATEST_OHMS     = 100       # source-measure unit holding ATEST
NOMINAL_CODE   = 8

PIN_OHMS       = 1e3       # tester drive impedance on logic and analog pins
EDGE           = 1e-9
SHIFT_PERIOD   = 50e-9
CODE_DWELL     = 3e-6      # bias settling after each trim code
READ_WINDOW    = 0.5e-6    # current averaged at the end of each dwell
LOAD_FARADS    = 1e-12     # the specification's load on each output
VCM_LEVEL      = "{vdd/2}"
METER_OHMS     = "1e9"     # ATEST meter in operating-point and AC runs

MODES = ("00", "01", "10", "11")


class BenchError(RuntimeError):
    """A bench step that cannot give a figure."""


# ------------------------------------------------------------------------------
# Environment from the sign-off tool
# ------------------------------------------------------------------------------

def corner():
    """The corner that the sign-off tool runs this bench at."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off tool: {' '.join(missing)} unset")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }


def header(where, temp=None, vdd=None):
    """The corner's model header, with temperature and supply replaced where given."""
    text = where["header"].read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
        if count != 1:
            raise BenchError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        if count != 1:
            raise BenchError("header has no single .param vdd line")
    return text


# ngspice lowercases the register image's path in the d_cosim model line, so
# a project under a path with capitals is reached through a lowercase link.
def lowercase_root():
    if str(ROOT) == str(ROOT).lower():
        return ROOT
    link = Path(tempfile.gettempdir()) / f"karto-{hashlib.sha1(str(ROOT).encode()).hexdigest()[:12]}"
    if str(link) != str(link).lower():
        raise BenchError(f"no lowercase path for the register image: {link}")
    if not link.is_symlink():
        try:
            link.symlink_to(ROOT, target_is_directory=True)
        except FileExistsError:
            pass
    if link.resolve() != ROOT:
        raise BenchError(f"{link} does not lead to {ROOT}")
    return link


def circuit(where, blocks=None):
    """Block netlists from the sign-off tool, then the top level with the register.

    Block text given in blocks is placed in the deck instead of the tool's file.
    """
    top = []
    root = lowercase_root()
    for name in ("karto_ctrl.sp", "karto.sp"):
        text = (ROOT / "circuits" / name).read_text().replace("$ROOT", str(root))
        top.append(re.sub(r"(?m)^\.include .*$", "", text))
    first = f".include {where['netlist']}" if blocks is None else blocks
    return first + "\n" + "\n".join(top)


# ------------------------------------------------------------------------------
# Tester connections
# ------------------------------------------------------------------------------

# Every deck takes its supply, VCM, pin drivers, loads and ATEST connection
# from here, so a change of the tester's conditions reaches them all.

def supply(ramp=None):
    """VDD at the corner's supply, ramped up from 0 V over ramp seconds where given."""
    level = "{vdd}" if ramp is None else f"pwl(0 0 {ramp:.9g} {{vdd}})"
    return [f"vdd VDD 0 {level}"]


def common_mode():
    return [f"vvcm vcm_src 0 {VCM_LEVEL}", f"rvcm vcm_src VCM {PIN_OHMS}"]


def tied_inputs():
    """INP and INN held at VCM through the tester impedance."""
    return [f"rinp vcm_src INP {PIN_OHMS}", f"rinn vcm_src INN {PIN_OHMS}"]


def loads():
    return [f"cloadp OUTP 0 {LOAD_FARADS}", f"cloadn OUTN 0 {LOAD_FARADS}"]


def tester(ramp=None):
    """Supply, VCM and the output loads."""
    return supply(ramp) + common_mode() + loads()


def pins(sources):
    """Pins, each from a tester source through the tester impedance.

    A source is a level in volts or the text of an ngspice source, such as a PWL.
    """
    lines = []
    for pin, source in sources.items():
        level = source if isinstance(source, str) else f"{source:.6g}"
        lines.append(f"v{pin.lower()} {pin.lower()}_src 0 {level}")
        lines.append(f"r{pin.lower()} {pin.lower()}_src {pin} {PIN_OHMS}")
    return lines


def meter(node="ATEST", ohms=METER_OHMS, farads=None):
    """High-impedance meter on a test pin, values as ngspice reads them."""
    lines = [f"rmeter {node} 0 {ohms}"]
    if farads:
        lines.append(f"cmeter {node} 0 {farads}")
    return lines


def held(node="ATEST"):
    """The source-measure unit holding a test pin at ATEST_VOLTS; i(vatest) reads its current."""
    return [f"vatest atest_smu 0 {ATEST_VOLTS}", f"ratest atest_smu {node} {ATEST_OHMS}"]


def trim_levels(code, vdd):
    return {f"TRIM{bit}": vdd * (code >> bit & 1) for bit in range(4)}


def mode_levels(mode, vdd):
    return {"MODE0": vdd * int(mode[1]), "MODE1": vdd * int(mode[0])}


def mode_pins(code, mode, vdd):
    """TRIM and MODE pins for a code and a mode, through the tester impedance."""
    return pins(trim_levels(code, vdd) | mode_levels(mode, vdd))


def enables(mode):
    """The register's decode in normal operation: EN2 = MODE0, EN3 = EN4 = MODE1."""
    return {"EN2": int(mode[1]), "EN3": int(mode[0]), "EN4": int(mode[0])}


def enable_levels(mode, vdd):
    return {pin: vdd * on for pin, on in enables(mode).items()}


# ------------------------------------------------------------------------------
# Chip on the tester
# ------------------------------------------------------------------------------

def chip(code, mode, vdd, rst_n="0", atest=None, inputs=None, ramp=None, sources=None):
    """The whole chip on its tester, register included, for transient runs.

    rst_n is the source text of the RST_N driver; SCLK, SDI and SLE idle low.
    sources gives any pin's source text in place of its static level, and
    ramp the supply's ramp time.
    """
    levels = trim_levels(code, vdd) | mode_levels(mode, vdd) | {"RST_N": rst_n, "SCLK": "0", "SDI": "0", "SLE": "0"}
    lines = tester(ramp)
    lines += pins(levels | (sources or {}))
    lines += atest or meter()
    lines += inputs or []
    lines += [
        "xchip VDD 0 INP INN OUTP OUTN VCM MODE0 MODE1 TRIM0 TRIM1 TRIM2 TRIM3",
        "+ RST_N SCLK SDI SLE ATEST karto",
    ]
    return "\n".join(lines)


def analog(code, mode, vdd, loop=("vcmfb", "vcmfb")):
    """The analog part for operating-point and AC runs.

    The register holds no state in such runs, so its decoded outputs for the
    mode (EN2 = MODE0, EN3 = EN4 = MODE1, no channel) are set at the block
    inputs that it drives.
    """
    selects = {f"SEL{channel}": 0.0 for channel in range(1, 8)}
    lines = tester()
    lines += pins(trim_levels(code, vdd) | enable_levels(mode, vdd) | selects)
    lines += meter()
    lines += [
        "xchip VDD 0 INP INN OUTP OUTN VCM TRIM0 TRIM1 TRIM2 TRIM3",
        f"+ EN2 EN3 EN4 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 ATEST {loop[0]} {loop[1]} karto_analog",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Capacitive gain-of-2 loop
# ------------------------------------------------------------------------------

# cmim at 1.5 fF/um2 plus 40 aF/um of edge: 16.28 um square is 0.40 pF and
# 11.50 um square is 0.20 pF.
GAIN2_NETWORK = """\
xcinp srcp INP  cap_cmim w=16.28u l=16.28u
xcinn srcn INN  cap_cmim w=16.28u l=16.28u
xcfp  INP  OUTN cap_cmim w=11.50u l=11.50u
xcfn  INN  OUTP cap_cmim w=11.50u l=11.50u
* reset switches, long channels for the mid-rail inputs at ss_cold
xrsn1 INP rst  OUTN 0   sg13_lv_nmos w=4u l=1u
xrsp1 INP rstb OUTN VDD sg13_lv_pmos w=8u l=1u
xrsn2 INN rst  OUTP 0   sg13_lv_nmos w=4u l=1u
xrsp2 INN rstb OUTP VDD sg13_lv_pmos w=8u l=1u"""


def input_sources(step_times, step_volts, edge=EDGE, ohms=50):
    """Differential input steps about VCM through the source impedance.

    step_times and step_volts give the differential level from each time on.
    """
    points_p, points_n = ["0 0"], ["0 0"]
    level = 0.0
    for time, volts in zip(step_times, step_volts):
        points_p += [f"{time:.9g} {level / 2:.6g}", f"{time + edge:.9g} {volts / 2:.6g}"]
        points_n += [f"{time:.9g} {-level / 2:.6g}", f"{time + edge:.9g} {-volts / 2:.6g}"]
        level = volts
    return "\n".join([
        f"vstepp srcp_dm vcm_src pwl({' '.join(points_p)})",
        f"vstepn srcn_dm vcm_src pwl({' '.join(points_n)})",
        f"rsrcp srcp_dm srcp {ohms}",
        f"rsrcn srcn_dm srcn {ohms}",
    ])


def reset_sources(times, levels, edge=EDGE):
    """Bench reset of the loop: rst high closes the switches; rstb is its complement."""
    rst, rstb = ["0 {vdd}"], ["0 0"]
    level = 1
    for time, new in zip(times, levels):
        high_old, high_new = ("{vdd}" if level else "0"), ("{vdd}" if new else "0")
        low_old, low_new = ("0" if level else "{vdd}"), ("0" if new else "{vdd}")
        rst += [f"{time:.9g} {high_old}", f"{time + edge:.9g} {high_new}"]
        rstb += [f"{time:.9g} {low_old}", f"{time + edge:.9g} {low_new}"]
        level = new
    return "\n".join(pins({"rst": f"pwl({' '.join(rst)})", "rstb": f"pwl({' '.join(rstb)})"}))


# ------------------------------------------------------------------------------
# Broken loops
# ------------------------------------------------------------------------------

def injected_loop(voltage_file, current_file, driver, load, meter):
    """Frequencies and loop gain from the voltage and current runs of one break.

    The voltage run wrote v(driver) and v(load), the current run the reading
    of the ammeter meter between the driver and the injection node.
    """
    freq, voltages = spice.read_wrdata(voltage_file, [f"v({driver})", f"v({load})"])
    freq_i, currents = spice.read_wrdata(current_file, [f"i({meter})"])
    if not np.array_equal(freq, freq_i):
        raise measure.MeasurementError("the voltage and current runs have different frequency points")

    # current into the driver side is the reverse of the ammeter's reading
    i_driver = -currents[f"i({meter})"]
    i_load = 1 - i_driver
    return freq, measure.double_injection(voltages[f"v({driver})"], voltages[f"v({load})"], i_driver, i_load)
