# ------------------------------------------------------------------------------
# settle.py    Settling of the capacitive gain-of-2 loop in mode 11
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

from karto import bench, measure, spice

US = 1e-6

RAMP      = 1 * US
RESET_END = 2 * US
RELEASE   = 6 * US      # loop reset opens once the bias has settled
STEP_AT   = RELEASE + 0.2 * US
STEP      = 0.2         # differential input step
STEPS     = {"pos": STEP, "neg": -STEP}

# The output common mode keeps moving for microseconds after a differential
# step, and at low supply the differential output follows it, so the final
# value is read 6 us after the step. A 1 ns step limit reads the settling time
# within 0.5 ns of a 0.1 ns limit in about a sixth of the run time.
RECORD    = 6.0 * US
MAX_STEP  = 1e-9


def deck(where, code, step=STEP):
    chip = bench.chip(code, "11", where["vdd"], ramp=RAMP,
                      rst_n=f"pwl(0 0 {RESET_END:.9g} 0 {RESET_END + bench.EDGE:.9g} {{vdd}})",
                      inputs=[bench.GAIN2_NETWORK,
                              bench.input_sources([STEP_AT], [step]),
                              bench.reset_sources([RELEASE], [0])])
    return f"""* settle
{bench.header(where)}
{bench.circuit(where)}
{chip}

.control
save v(OUTP) v(OUTN) v(srcp_dm) v(srcn_dm)
tran {MAX_STEP:.9g} {STEP_AT + RECORD:.9g} {STEP_AT - 0.5 * US:.9g} {MAX_STEP:.9g} uic
wrdata settle.txt v(OUTP)-v(OUTN) v(srcp_dm)-v(srcn_dm)
.endc
.end
"""


def figures(records):
    """Settling figures from the record of each step, by sign, and the slower of the two.

    records maps each name of STEPS to the time and differential output of its run.
    """
    if set(records) != set(STEPS):
        raise measure.MeasurementError(f"settle records for {sorted(records)}, not {sorted(STEPS)}")
    found = {}
    for name in STEPS:
        time, out = records[name]
        found[f"out_step_{name}_v"] = float(out[-1] - out[time < STEP_AT][-1])
        found[f"settle_{name}_ns"] = measure.settling_time(time, out, STEP_AT) * 1e9
    found["settle_ns"] = max(found[f"settle_{name}_ns"] for name in STEPS)
    return found


def step_run(where, code, name):
    """One step's run in its own folder, and its time and differential output."""
    folder = where["dir"] / f"settle_{name}"
    spice.run(deck(where, code, STEPS[name]), folder, "settle")
    time, waves = spice.read_wrdata(folder / "settle.txt", ["out", "in"])
    return time, waves["out"]


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    # the two steps are independent runs, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(STEPS)) as pool:
        runs = {name: pool.submit(step_run, where, code, name) for name in STEPS}
        records = {name: run.result() for name, run in runs.items()}
    for name, value in figures(records).items():
        print(f"{name} = {value:.6g}")
    return 0
