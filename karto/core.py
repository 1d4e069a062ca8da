# ------------------------------------------------------------------------------
# core.py    Drawn core with its bias, open-loop AC
# ------------------------------------------------------------------------------

from karto import ac, bench, measure, spice, trim

# The bias is read from the repository as schematics, with their estimated
# wire loads. No mux or register is placed, so ITEST is reached directly.
BIAS_FILES = ("karto_bias.sp", "karto_sinkref.sp")
BIAS = "xbias VDD 0 VCM TRIM0 TRIM1 TRIM2 TRIM3 vbt vbn vbp vbpc vbnc ITEST karto_bias"


def bias_blocks():
    return "\n".join(f".include {bench.ROOT / 'circuits' / name}" for name in BIAS_FILES)


# ------------------------------------------------------------------------------
# Trim on the bias alone
# ------------------------------------------------------------------------------

def trim_deck(where):
    """ITEST held as the tester holds ATEST, read at every code, at the tester's temperature and supply."""
    fixture = bench.supply() + bench.common_mode() + bench.pins(bench.trim_levels(0, bench.TRIM_VDD))
    fixture += bench.held("ITEST")
    return f"""* bias trim
{bench.header(where, temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD)}
{bias_blocks()}
{chr(10).join(fixture)}
{BIAS}

.control
{trim.code_points(bench.TRIM_VDD)}
.endc
.end
"""


def trim_bias(where):
    """The code that the tester's procedure chooses on the bias, and the currents read."""
    log = spice.run(trim_deck(where), where["dir"] / "trim", "trim")
    currents = trim.point_readings(log)
    return measure.select_trim(range(16), currents, bench.TRIM_TARGET_A, bench.TRIM_STEP), currents


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def fixture(where, code, mode, loop):
    """The core from the sign-off tool and the bias on the tester, enables set for the mode."""
    vdd = where["vdd"]
    lines = bench.tester()
    lines += bench.pins(bench.trim_levels(code, vdd) | bench.enable_levels(mode, vdd))
    lines += bench.meter("ITEST")
    lines += [f"xcore VDD 0 INP INN OUTP OUTN VCM EN2 EN3 EN4 vbt vbn vbp vbpc vbnc {loop[0]} {loop[1]} karto_core",
              BIAS]
    return "\n".join([f".include {where['netlist']}", bias_blocks()] + lines)


def figures(found):
    """Gain and GBW in each mode, and the lowest gain, from ac.run_modes."""
    missing = [mode for mode in bench.MODES if mode not in found]
    if missing:
        raise measure.MeasurementError(f"no figures in modes {missing}")
    result = {}
    for name in ("gain", "gbw"):
        for mode in bench.MODES:
            result[ac.NAMES[name].format(mode=mode)] = found[mode][name]
    result["gain_min_db"] = measure.worst_min({mode: found[mode]["gain"] for mode in bench.MODES})[1]
    return result


def main():
    where = bench.corner()
    code, _ = trim_bias(where)
    print(f"trim_code = {code}")
    for name, value in figures(ac.run_modes(where, code, fixture)).items():
        print(f"{name} = {value:.6g}")
    return 0
