# ------------------------------------------------------------------------------
# register.py    Test register word and its serial waveforms
# ------------------------------------------------------------------------------

import math
import operator

WORD_BITS = 6
UNITS     = 4
CHANNELS  = 8


def _field(value, name, count):
    try:
        number = operator.index(value)
    except TypeError:
        number = None
    if number is None or not 0 <= number < count:
        raise ValueError(f"{name} must be an integer from 0 to {count - 1}, got {value!r}")
    return number


def word(test_en, unit, channel):
    """Register word: test_en on bit 5, unit on bits 4:3, channel on bits 2:0."""
    test_en = _field(test_en, "test_en", 2)
    unit = _field(unit, "unit", UNITS)
    channel = _field(channel, "channel", CHANNELS)
    return test_en << 5 | unit << 3 | channel


class _Wave:
    """PWL points of one logic input, with ramps of a fixed length."""

    def __init__(self, edge):
        self.edge = edge
        self.points = [(0.0, 0.0)]

    def go(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        ramp_start = time - self.edge / 2
        if ramp_start < last_time:
            raise ValueError(f"edge at {time:.6g} s overlaps the one before")
        if ramp_start > last_time:
            self.points.append((ramp_start, last_level))
        self.points.append((time + self.edge / 2, level))

    def pwl(self):
        return "pwl(" + " ".join(f"{t:.12g} {_level(v)}" for t, v in self.points) + ")"


def _level(value):
    """A level as ngspice reads it: a number, or a parameter such as {vdd}."""
    return value if isinstance(value, str) else f"{value:.12g}"


def shift_pwl(word, start, period, edge, vdd):
    """PWL sources for SCLK, SDI and SLE that shift word in MSB first and load it.

    Bit i is driven on SDI from start + i*period for one period, and SCLK rises
    half a period into it. SLE pulses high one period after the last SCLK
    rising edge. Edge times are taken at mid-ramp. Returns the three PWL
    strings by signal name and the time at which SLE is back low.
    """
    waves, ends = shift_sequence([(start, word)], period, edge, vdd)
    return waves, ends[0]


def shift_sequence(loads, period, edge, vdd):
    """As shift_pwl for several (start, word) loads in time order.

    vdd may also be a parameter such as "{vdd}", which the deck then sets.
    Returns the three PWL strings and the time each load ends.
    """
    if not loads:
        raise ValueError("no words to load")
    high = vdd if isinstance(vdd, str) else float(vdd)
    start, period, edge = (float(x) for x in (loads[0][0], period, edge))
    vdd = 1.0 if isinstance(high, str) else high
    if not all(math.isfinite(x) for x in (start, period, edge, vdd)):
        raise ValueError("start, period, edge and vdd must be finite")
    if period <= 0 or vdd <= 0:
        raise ValueError("period and vdd must be positive")
    if not 0 < edge <= period / 4:
        raise ValueError(f"edge must be positive and at most a quarter period, got {edge:.3g} s")
    if start < edge / 2:
        raise ValueError("start must leave room for the first edge")

    sclk, sdi, sle = _Wave(edge), _Wave(edge), _Wave(edge)
    ends = []
    for start, value in loads:
        value = _field(value, "word", 1 << WORD_BITS)
        start = float(start)
        if ends and start < ends[-1]:
            raise ValueError(f"load at {start:.6g} s starts before the one before has ended")

        # data bits, MSB first
        for i in range(WORD_BITS):
            cell = start + i * period
            bit = value >> (WORD_BITS - 1 - i) & 1
            sdi.go(cell, high if bit else 0.0)
            sclk.go(cell + period / 2, high)
            sclk.go(cell + period, 0.0)

        # load strobe
        cell = start + WORD_BITS * period
        sdi.go(cell, 0.0)
        sle.go(cell + period / 2, high)
        sle.go(cell + period, 0.0)
        ends.append(cell + period + edge / 2)

    return {"SCLK": sclk.pwl(), "SDI": sdi.pwl(), "SLE": sle.pwl()}, ends
