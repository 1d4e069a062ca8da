# ------------------------------------------------------------------------------
# trim.py    Production trim procedure on the whole chip
# ------------------------------------------------------------------------------

import numpy as np

from karto import bench, measure, register, spice

US = 1e-6

RAMP       = 1 * US
RESET_END  = 2 * US
SHIFT_AT   = 2.5 * US

# The currents are read as averages over settled windows, so the time step
# may grow between the register's and the trim pins' edges, which the PWL
# breakpoints still resolve. A 5 ns limit cost about two minutes a run.
MAX_STEP   = 25e-9


def _code_times(first):
    return [first + code * bench.CODE_DWELL for code in range(16)]


def deck(where, tester=True):
    """The tester's trim run: channel 6 selected, ATEST held, every code in turn.

    With tester false the run keeps the corner's own supply and temperature.
    """
    logic = bench.TRIM_VDD if tester else where["vdd"]
    waves, (loaded,) = register.shift_sequence([(SHIFT_AT, register.word(1, 0, 6))],
                                               bench.SHIFT_PERIOD, bench.EDGE, logic)
    first = loaded + 1 * US
    starts = _code_times(first)

    # one PWL per trim bit, stepping through the codes
    sources = {}
    for bit in range(4):
        points, level = ["0 0"], 0.0
        for code, start in enumerate(starts):
            new = logic * (code >> bit & 1)
            if new != level:
                points += [f"{start:.9g} {level:.6g}", f"{start + bench.EDGE:.9g} {new:.6g}"]
                level = new
        sources[f"TRIM{bit}"] = f"pwl({' '.join(points)})"
    sources |= waves
    chip = bench.chip(0, "00", logic, ramp=RAMP, sources=sources, atest=bench.held(), inputs=bench.tied_inputs(),
                      rst_n=f"pwl(0 0 {RESET_END:.9g} 0 {RESET_END + bench.EDGE:.9g} {{vdd}})")

    stop = starts[-1] + bench.CODE_DWELL
    text = f"""* trim
{bench.header(where, temp=bench.TRIM_TEMP, vdd=bench.TRIM_VDD) if tester else bench.header(where)}
{bench.circuit(where)}
{chip}

.control
save i(vatest)
tran 5n {stop:.9g} 0 {MAX_STEP:.9g} uic
wrdata trim.txt i(vatest)
.endc
.end
"""
    return text, starts


def readings(time, current, starts):
    """ITEST at each code, time-averaged at the end of its dwell.

    The next code's edge starts exactly at the end of a dwell, so the window
    stops short of it.
    """
    values = []
    for start in starts:
        end = start + bench.CODE_DWELL
        window = (time >= end - bench.READ_WINDOW) & (time < end)
        if window.sum() < 2:
            raise measure.MeasurementError(f"no samples in the reading window before {end:.3g} s")
        t, i = time[window], current[window]
        values.append(abs(float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))))
    return values


def run(where):
    """The trim code the tester would choose at this corner, and the currents read."""
    text, starts = deck(where)
    folder = where["dir"] / "trim"
    spice.run(text, folder, "trim")
    time, waves = spice.read_wrdata(folder / "trim.txt", ["i(vatest)"])
    currents = readings(time, waves["i(vatest)"], starts)
    code = measure.select_trim(range(16), currents, bench.TRIM_TARGET_A, bench.TRIM_STEP)
    return code, currents


def held(where):
    """The tester's code, and ITEST read with that code at the corner's own supply and temperature."""
    code, _ = run(where)
    text, starts = deck(where, tester=False)
    folder = where["dir"] / "held"
    spice.run(text, folder, "held")
    time, waves = spice.read_wrdata(folder / "trim.txt", ["i(vatest)"])
    return code, readings(time, waves["i(vatest)"], starts)[code]


# ------------------------------------------------------------------------------
# Readings at operating points
# ------------------------------------------------------------------------------

def code_points(vdd):
    """Control lines that set each code in turn, solve the operating point and print ITEST."""
    lines = []
    for code in range(16):
        for bit, level in bench.trim_levels(code, vdd).items():
            lines.append(f"alter v{bit.lower()} = {level:g}")
        lines += ["op", f"let itest_{code} = i(vatest)", f"print itest_{code}"]
    return "\n".join(lines)


def point_readings(log):
    """ITEST at the 16 codes from the log of a code_points run, as magnitudes."""
    found = spice.values(log)
    readings = [found.get(f"itest_{code}") for code in range(16)]
    missing = [code for code, value in enumerate(readings) if value is None or not np.isfinite(value)]
    if missing:
        raise measure.MeasurementError(f"no ITEST reading at codes {missing}")
    return [abs(value) for value in readings]
