# ------------------------------------------------------------------------------
# supply.py    Supply current in each mode
# ------------------------------------------------------------------------------

import numpy as np

from karto import bench, measure, spice

US = 1e-6

RAMP      = 1 * US
RESET_END = 2 * US
FIRST     = 10 * US     # end of the mode 00 window
DWELL     = 5 * US
AVERAGE   = 2 * US      # averaged at the end of each window


def windows():
    return {mode: FIRST + index * DWELL for index, mode in enumerate(bench.MODES)}


def deck(where, code):
    ends = windows()
    mode0, mode1 = ["0 0"], ["0 0"]
    previous = "00"
    for mode, end in list(ends.items())[1:]:
        change = end - DWELL
        for points, bit in ((mode0, 1), (mode1, 0)):
            old = "{vdd}" if previous[bit] == "1" else "0"
            new = "{vdd}" if mode[bit] == "1" else "0"
            points += [f"{change:.9g} {old}", f"{change + bench.EDGE:.9g} {new}"]
        previous = mode
    chip = bench.chip(code, "00", where["vdd"], ramp=RAMP, inputs=bench.tied_inputs(),
                      rst_n=f"pwl(0 0 {RESET_END:.9g} 0 {RESET_END + bench.EDGE:.9g} {{vdd}})",
                      sources={"MODE0": f"pwl({' '.join(mode0)})", "MODE1": f"pwl({' '.join(mode1)})"})
    return f"""* supply
{bench.header(where)}
{bench.circuit(where)}
{chip}

.control
save i(vdd)
tran 10n {max(ends.values()):.9g} uic
wrdata supply.txt i(vdd)
.endc
.end
"""


def currents(time, current):
    """Mean supply current at the end of each mode's window, as a positive draw."""
    found = {}
    for mode, end in windows().items():
        window = (time >= end - AVERAGE) & (time <= end)
        if window.sum() < 3:
            raise measure.MeasurementError(f"too few samples in the mode {mode} window")
        t, i = time[window], current[window]
        found[mode] = -float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))
    return found


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    folder = where["dir"] / "supply"
    spice.run(deck(where, code), folder, "supply")
    time, waves = spice.read_wrdata(folder / "supply.txt", ["i(vdd)"])
    found = currents(time, waves["i(vdd)"])
    for mode, current in found.items():
        print(f"i{mode}_ua = {current * 1e6:.6g}")
    print(f"p11_mw = {measure.power_mw(where['vdd'], found['11']):.6g}")
    print(f"i00_ratio = {measure.current_ratio(found['00'], found['11']):.6g}")
    shared, unit = measure.shared_and_unit(found["00"], found["11"])
    print(f"shared_ua = {shared * 1e6:.6g}")
    print(f"unit_ua = {unit * 1e6:.6g}")
    return 0
