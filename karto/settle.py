# ------------------------------------------------------------------------------
# settle.py    Settling of the capacitive gain-of-2 loop in mode 11
# ------------------------------------------------------------------------------

from karto import bench, measure, spice

US = 1e-6

RAMP      = 1 * US
RESET_END = 2 * US
RELEASE   = 6 * US      # loop reset opens once the bias has settled
STEP_AT   = RELEASE + 0.2 * US
RECORD    = 1.0 * US
STEP      = 0.2         # differential input step


def deck(where, code):
    chip = bench.chip(code, "11", where["vdd"], ramp=RAMP,
                      rst_n=f"pwl(0 0 {RESET_END:.9g} 0 {RESET_END + bench.EDGE:.9g} {{vdd}})",
                      inputs=[bench.GAIN2_NETWORK,
                              bench.input_sources([STEP_AT], [STEP]),
                              bench.reset_sources([RELEASE], [0])])
    return f"""* settle
{bench.header(where)}
{bench.circuit(where)}
{chip}

.control
save v(OUTP) v(OUTN) v(srcp_dm) v(srcn_dm)
tran 0.1n {STEP_AT + RECORD:.9g} {STEP_AT - 0.5 * US:.9g} 0.1n uic
wrdata settle.txt v(OUTP)-v(OUTN) v(srcp_dm)-v(srcn_dm)
.endc
.end
"""


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    folder = where["dir"] / "settle"
    spice.run(deck(where, code), folder, "settle")
    time, waves = spice.read_wrdata(folder / "settle.txt", ["out", "in"])
    settle = measure.settling_time(time, waves["out"], STEP_AT)
    step_out = waves["out"][-1] - waves["out"][time < STEP_AT][-1]
    print(f"out_step_v = {step_out:.6g}")
    print(f"settle_ns = {settle * 1e9:.6g}")
    return 0
