# ------------------------------------------------------------------------------
# swing.py    Incremental gain at the edges of the output swing
# ------------------------------------------------------------------------------

import re

from karto import bench, measure, spice

MODE  = "11"
SWING = 0.8             # differential peak to peak

# The DC feedback carries an offset source on each side, so the loop holds
# the differential output at minus twice that offset.
OFFSET_LOOP = """\
lfbp OUTN fbp 1G
voffp fbp INP dc {offset}
lfbn OUTP fbn 1G
voffn INN fbn dc {offset}
vdiffp acp 0 dc 0 ac 0.5
vdiffn acn 0 dc 0 ac -0.5
cdiffp acp INP 1
cdiffn acn INN 1"""


LEVELS = (0, SWING / 4, -SWING / 4)


def _runs():
    """One operating point and AC run for each held output level."""
    blocks = []
    for index, level in enumerate(LEVELS):
        blocks.append(f"""alterparam offset = {level:g}
reset
op
print v(OUTP)-v(OUTN)
let held{index}_cm = (v(OUTP)+v(OUTN))/2-v(VCM)
print held{index}_cm
ac dec 10 10 100k
wrdata swing_{index}.txt v(OUTP)-v(OUTN)""")
    return "\n".join(blocks)


def deck(where, code):
    runs = _runs()
    return f"""* swing
{bench.header(where)}
.param offset=0
{bench.circuit(where)}
{bench.analog(code, MODE, where["vdd"])}
{OFFSET_LOOP}

.control
{runs}
.endc
.end
"""


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    folder = where["dir"] / "swing"
    log = spice.run(deck(where, code), folder, "swing")
    gains = {}
    for index, level in enumerate(LEVELS):
        freq, data = spice.read_wrdata(folder / f"swing_{index}.txt", ["vd"])
        gains[level] = measure.dc_gain_db(freq, data["vd"])
    outputs = [float(v) for v in re.findall(r"v\(outp\)-v\(outn\) = (\S+)", log, re.I)]
    if len(outputs) != 3:
        raise measure.MeasurementError("the three operating points did not print their outputs")
    for level, out in zip(LEVELS, outputs):
        if abs(out + 2 * level) > 0.02:
            raise measure.MeasurementError(f"output held at {out:.3f} V, not {-2 * level:.3f} V")
    found = spice.values(log)
    shifts = []
    for index in range(len(LEVELS)):
        if f"held{index}_cm" not in found:
            raise measure.MeasurementError(f"no output common mode at level {index}")
        shifts.append(found[f"held{index}_cm"])
    print(f"cm_centre_mv = {shifts[0] * 1e3:.6g}")
    print(f"cm_shift_mv = {max(abs(s - shifts[0]) for s in shifts[1:]) * 1e3:.6g}")
    print(f"cm_err_swing_mv = {max(abs(s) for s in shifts) * 1e3:.6g}")
    print(f"gain_centre_db = {gains[0]:.6g}")
    print(f"gain_drop_db = {measure.gain_drop_db(gains[0], [gains[SWING / 4], gains[-SWING / 4]]):.6g}")
    return 0
