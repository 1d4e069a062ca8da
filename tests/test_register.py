# ------------------------------------------------------------------------------
# test_register.py    Register word and serial waveform decoding
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from karto.register import shift_pwl, word

VDD    = 1.2
START  = 1e-6
PERIOD = 1e-6
EDGE   = 20e-9


def points(pwl):
    match = re.fullmatch(r"pwl\(([^()]*)\)", pwl)
    assert match, pwl
    numbers = [float(x) for x in match.group(1).split()]
    assert len(numbers) % 2 == 0
    t, v = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    assert set(v) <= {0.0, VDD}
    return t, v


def crossings(t, v, rising):
    """Times at which a PWL wave crosses VDD/2 in one direction."""
    level = VDD / 2
    times = []
    for k in range(len(t) - 1):
        low, high = (v[k], v[k + 1]) if rising else (v[k + 1], v[k])
        if low < level <= high:
            times.append(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))
    return times


def decode(waves):
    """Sample SDI at each rising SCLK crossing and check the load strobe."""
    sclk, sdi, sle = (points(waves[name]) for name in ("SCLK", "SDI", "SLE"))
    clock_edges = crossings(*sclk, rising=True)
    load_edges = crossings(*sle, rising=True)
    assert len(clock_edges) == 6
    assert len(load_edges) == 1
    assert load_edges[0] > max(crossings(*sclk, rising=False))

    value = 0
    for edge in clock_edges:
        # setup and hold both half a period, less the ramps
        window = edge + np.array([-1, 0, 1]) * (PERIOD / 2 - EDGE)
        levels = np.interp(window, *sdi)
        assert np.all(levels == levels[1]), levels
        value = value << 1 | int(levels[1] > VDD / 2)
    return value


def test_word_fields():
    assert word(0, 0, 0) == 0
    assert word(1, 0, 0) == 0b100000
    assert word(0, 3, 0) == 0b011000
    assert word(0, 0, 6) == 0b000110
    assert word(1, 1, 4) == 0b101100
    assert word(True, 2, 5) == 0b110101
    assert word(1, 0, 7) == 0b100111


@pytest.mark.parametrize("fields", [
    (2, 0, 0), (-1, 0, 0), (0, 4, 0), (0, -1, 0), (0, 0, 8), (0, 0, -1), (0, 1.0, 0), (0, 0, "6")])
def test_word_range(fields):
    with pytest.raises(ValueError):
        word(*fields)


@pytest.mark.parametrize("value", [word(1, 1, 4), word(1, 2, 5), word(0, 1, 3), word(1, 3, 6), 0, 63])
def test_shift_decodes_to_word(value):
    waves, end = shift_pwl(value, START, PERIOD, EDGE, VDD)
    assert decode(waves) == value
    assert end == pytest.approx(START + 7 * PERIOD + EDGE / 2)
    assert all(points(w)[0][-1] <= end * (1 + 1e-12) for w in waves.values())
    assert all(points(w)[1][-1] == 0 for w in waves.values())


def test_shift_timing():
    waves, _ = shift_pwl(0b100000, START, PERIOD, EDGE, VDD)
    sclk, sdi, sle = (points(waves[name]) for name in ("SCLK", "SDI", "SLE"))
    clock_edges = crossings(*sclk, rising=True)
    assert clock_edges[0] == pytest.approx(START + PERIOD / 2)
    assert np.diff(clock_edges) == pytest.approx(np.full(5, PERIOD))
    assert crossings(*sdi, rising=True) == pytest.approx([START])
    assert crossings(*sdi, rising=False) == pytest.approx([START + PERIOD])
    assert crossings(*sle, rising=True) == pytest.approx([START + 6.5 * PERIOD])
    assert crossings(*sle, rising=False) == pytest.approx([START + 7 * PERIOD])

    # ramps are real
    ramp = np.diff(sclk[0])[np.diff(sclk[1]) != 0]
    assert ramp == pytest.approx(np.full(ramp.size, EDGE))


def test_shift_first_edge_at_time_zero():
    waves, _ = shift_pwl(0b111111, EDGE / 2, PERIOD, EDGE, VDD)
    assert decode(waves) == 0b111111


@pytest.mark.parametrize("args", [
    (64, START, PERIOD, EDGE, VDD),
    (-1, START, PERIOD, EDGE, VDD),
    (1.0, START, PERIOD, EDGE, VDD),
    (5, START, PERIOD, 0.0, VDD),
    (5, START, PERIOD, PERIOD / 2, VDD),
    (5, START, 0.0, EDGE, VDD),
    (5, 0.0, PERIOD, EDGE, VDD),
    (5, START, PERIOD, EDGE, 0.0),
    (5, START, PERIOD, EDGE, float("nan")),
])
def test_shift_rejects(args):
    with pytest.raises(ValueError):
        shift_pwl(*args)
