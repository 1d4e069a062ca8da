# ------------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the measurements
# ------------------------------------------------------------------------------

import math
import random

import numpy as np
import pytest

from karto.measure import (
    MeasurementError, current_ratio, dc_gain_db, double_injection, gain_drop_db, power_mw,
    select_trim, settling_time, shared_and_unit, sigma, spread_db, start_time, unity_gain, worst_max,
    worst_min)

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

A0 = 1000.0
P1 = 1e4
P2 = 2e7
FREQ = np.logspace(0, 10, 1001)


def two_pole(freq):
    return A0 / ((1 + 1j * freq / P1) * (1 + 1j * freq / P2))


def two_pole_answer():
    # |h| = 1 is a quadratic in f^2
    a = 1 / (P1 * P2) ** 2
    b = 1 / P1 ** 2 + 1 / P2 ** 2
    c = 1 - A0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / P1) + math.atan(ugf / P2))
    return ugf, margin


def test_unity_gain_two_pole():
    ugf, margin = unity_gain(FREQ, two_pole(FREQ))
    expected_ugf, expected_margin = two_pole_answer()
    assert ugf == pytest.approx(expected_ugf, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.02)
    assert 60 < expected_margin < 70


def test_unity_gain_unwraps_past_180():
    p = 1e5
    h = A0 / (1 + 1j * FREQ / p) ** 3
    ugf, margin = unity_gain(FREQ, h)
    expected_ugf = p * math.sqrt(A0 ** (2 / 3) - 1)
    assert ugf == pytest.approx(expected_ugf, rel=1e-4)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(expected_ugf / p)), abs=0.02)
    assert margin < -70


def test_unity_gain_inverting_loop_is_declared():
    h = -two_pole(FREQ)
    expected_ugf, expected_margin = two_pole_answer()
    with pytest.raises(MeasurementError, match="inverting"):
        unity_gain(FREQ, h)
    ugf, margin = unity_gain(FREQ, h, inverting=True)
    assert ugf == pytest.approx(expected_ugf, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.02)
    with pytest.raises(MeasurementError):
        unity_gain(FREQ, two_pole(FREQ), inverting=True)


@pytest.mark.parametrize("case", [
    "starts_below_one", "never_crosses", "crosses_back", "nan", "unequal",
    "reversed", "empty", "text"])
def test_unity_gain_rejects(case):
    freq, h = FREQ, two_pole(FREQ)
    if case == "starts_below_one":
        h = h / (2 * A0)
    elif case == "never_crosses":
        h = A0 / (1 + 1j * freq / 1e12)
    elif case == "crosses_back":
        freq, h = np.array([1.0, 10.0, 100.0, 1000.0]), np.array([10.0, 0.5, 2.0, 0.1])
    elif case == "nan":
        h = h.copy()
        h[500] = np.nan
    elif case == "unequal":
        h = h[:-1]
    elif case == "reversed":
        freq, h = freq[::-1], h[::-1]
    elif case == "empty":
        freq, h = [], []
    elif case == "text":
        h = ["garbled"] * freq.size
    with pytest.raises(MeasurementError):
        unity_gain(freq, h)


def test_dc_gain_single_pole():
    freq = np.logspace(1, 6, 201)
    h = A0 / (1 + 1j * freq / 1e3)
    assert dc_gain_db(freq, h) == pytest.approx(60.0, abs=1e-3)
    assert dc_gain_db(freq, -h) == pytest.approx(60.0, abs=1e-3)


def test_dc_gain_flat_record_spanning_two_decades():
    freq = np.logspace(1, 3, 21)
    h = 2 * A0 / (1 + 1j * freq / 1e6)
    assert dc_gain_db(freq, h) == pytest.approx(66.0206, abs=1e-3)


@pytest.mark.parametrize("case", ["near_pole", "short_flat", "nan", "unequal", "zero"])
def test_dc_gain_rejects(case):
    freq = np.logspace(1, 6, 201)
    h = A0 / (1 + 1j * freq / 1e3)
    if case == "near_pole":
        freq = np.logspace(2.5, 6, 141)
        h = A0 / (1 + 1j * freq / 1e3)
    elif case == "short_flat":
        freq = np.logspace(1, 1.5, 11)
        h = A0 / (1 + 1j * freq / 1e6)
    elif case == "nan":
        h[0] = np.nan
    elif case == "unequal":
        freq = freq[1:]
    elif case == "zero":
        h = np.zeros_like(h)
    with pytest.raises(MeasurementError):
        dc_gain_db(freq, h)


def test_spread_both_orders():
    assert spread_db([51.0, 53.5, 52.0]) == pytest.approx(2.5)
    assert spread_db([53.5, 52.0, 51.0]) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[], [52.0], [51.0, math.nan], "fifty"])
def test_spread_rejects(values):
    with pytest.raises(MeasurementError):
        spread_db(values)


def test_gain_drop_both_orders():
    assert gain_drop_db(60.0, [58.0, 57.5]) == pytest.approx(2.5)
    assert gain_drop_db(60.0, [57.5, 58.0]) == pytest.approx(2.5)


@pytest.mark.parametrize("centre, edges", [(60.0, []), (math.nan, [58.0]), (60.0, [58.0, math.nan])])
def test_gain_drop_rejects(centre, edges):
    with pytest.raises(MeasurementError):
        gain_drop_db(centre, edges)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

TAU    = 10e-9
T_STEP = 1e-6
VCM    = 0.6


def first_order(amplitude, length=40):
    t = np.arange(0, T_STEP + length * TAU, TAU / 100)
    rise = np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / TAU), 0.0)
    return t, VCM + amplitude * rise


@pytest.mark.parametrize("amplitude", [0.2, -0.2])
def test_settling_first_order(amplitude):
    t, v = first_order(amplitude)
    assert settling_time(t, v, T_STEP) == pytest.approx(TAU * math.log(1000), rel=1e-3)
    assert settling_time(t, v, T_STEP, tolerance=1e-2) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_takes_the_last_exit():
    t, v = first_order(0.2)
    band = 1e-3 * 0.2
    x = (t - T_STEP) / TAU
    glitch = 3 * band * np.clip(np.minimum((x - 12.0) / 0.1, (12.6 - x) / 0.1), 0, 1)
    expected = (12.6 - 0.1 / 3) * TAU
    assert settling_time(t, v + glitch, T_STEP) == pytest.approx(expected, rel=1e-3)


def test_settling_uneven_time_steps():
    fine = np.arange(0, T_STEP + 40 * TAU, TAU / 100)
    t = np.sort(np.concatenate([fine[::3], fine[1::7]]))
    t = np.unique(t)
    v = VCM + 0.2 * np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / TAU), 0.0)
    assert settling_time(t, v, T_STEP) == pytest.approx(TAU * math.log(1000), rel=2e-3)


@pytest.mark.parametrize("case", [
    "still_moving", "step_at_end", "zero_step", "nan", "unequal", "reversed",
    "step_before_record", "bad_tolerance"])
def test_settling_rejects(case):
    t, v = first_order(0.2)
    t_step, tolerance = T_STEP, 1e-3
    if case == "still_moving":
        t = np.arange(0, 500e-9, 1e-10)
        v = VCM + 0.2 * np.where(t >= 10e-9, 1 - np.exp(-(t - 10e-9) / 100e-9), 0.0)
        t_step = 10e-9
    elif case == "step_at_end":
        t_step = t[-1] - 0.05 * (t[-1] - t[0])
        v = VCM + 0.2 * (1 - np.exp(-np.maximum(t - t_step, 0) / (TAU / 10)))
    elif case == "zero_step":
        v = np.full_like(t, VCM)
    elif case == "nan":
        v[-1] = np.nan
    elif case == "unequal":
        v = v[:-1]
    elif case == "reversed":
        t = t[::-1]
    elif case == "step_before_record":
        t_step = -1e-9
    elif case == "bad_tolerance":
        tolerance = 0.0
    with pytest.raises(MeasurementError):
        settling_time(t, v, t_step, tolerance)


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_power():
    assert power_mw(1.2, 192e-6) == pytest.approx(0.2304)


def test_current_ratio_both_orders():
    assert current_ratio(72e-6, 192e-6) == pytest.approx(0.375)
    assert current_ratio(192e-6, 72e-6) == pytest.approx(192 / 72)


@pytest.mark.parametrize("vdd, current", [(1.2, -192e-6), (1.2, 0.0), (0.0, 1e-4), (1.2, math.nan), (1.2, "x")])
def test_power_rejects(vdd, current):
    with pytest.raises(MeasurementError):
        power_mw(vdd, current)


@pytest.mark.parametrize("low, high", [(-72e-6, 192e-6), (72e-6, 0.0), (math.nan, 192e-6)])
def test_current_ratio_rejects(low, high):
    with pytest.raises(MeasurementError):
        current_ratio(low, high)


def test_shared_and_unit_known_answer():
    # 40 uA shared and 29 uA a unit: 69 uA in mode 00 and 156 uA in mode 11
    shared, unit = shared_and_unit(69e-6, 156e-6)
    assert shared == pytest.approx(40e-6, rel=1e-12)
    assert unit == pytest.approx(29e-6, rel=1e-12)


@pytest.mark.parametrize("i00, i11", [(156e-6, 69e-6), (69e-6, 69e-6), (-69e-6, 156e-6), (69e-6, 300e-6),
                                      (math.nan, 156e-6), (69e-6, "x"), (None, 156e-6)])
def test_shared_and_unit_rejects(i00, i11):
    # swapped modes, no unit current, a sign slip, units over the total, garbage
    with pytest.raises(MeasurementError):
        shared_and_unit(i00, i11)


# ------------------------------------------------------------------------------
# Statistics and worst cases
# ------------------------------------------------------------------------------

def test_sigma_is_sample_deviation():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 2.0, math.nan], [], None])
def test_sigma_rejects(values):
    with pytest.raises(MeasurementError):
        sigma(values)


def test_worst_both_orders():
    low_first = {"mode00": 58.5, "mode11": 62.0}
    high_first = {"mode11": 62.0, "mode00": 58.5}
    for named in (low_first, high_first, list(low_first.items()), list(high_first.items())):
        assert worst_min(named) == ("mode00", 58.5)
        assert worst_max(named) == ("mode11", 62.0)


@pytest.mark.parametrize("named", [{}, [], {"mode00": math.nan, "mode11": 62.0}, [("mode00",)]])
def test_worst_rejects(named):
    with pytest.raises(MeasurementError):
        worst_min(named)
    with pytest.raises(MeasurementError):
        worst_max(named)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

STEP  = 0.05
CODES = list(range(16))


def rising(code):
    return 10e-6 * (1 + STEP) ** (code - 8)


def falling(code):
    return 10e-6 * (1 + STEP) ** (8 - code)


def test_trim_nearest_code():
    currents = [rising(c) for c in CODES]
    assert select_trim(CODES, currents, rising(5.3), STEP) == 5
    assert select_trim(CODES, currents, rising(5.7), STEP) == 6
    currents = [falling(c) for c in CODES]
    assert select_trim(CODES, currents, falling(10.3), STEP) == 10
    assert select_trim(CODES, currents, falling(10.7), STEP) == 11


def test_trim_codes_in_any_order():
    order = CODES[:]
    random.Random(7).shuffle(order)
    currents = [rising(c) for c in order]
    assert select_trim(order, currents, rising(5.3), STEP) == 5
    assert select_trim(order[::-1], currents[::-1], rising(5.3), STEP) == 5


def test_trim_target_just_outside_range():
    currents = [rising(c) for c in CODES]
    assert select_trim(CODES, currents, rising(15) * 1.04, STEP) == 15
    assert select_trim(CODES, currents, rising(0) * 0.96, STEP) == 0


def test_trim_flat_reading_fails():
    leakage = [1e-12 * (1 + 1e-4 * c) for c in CODES]
    with pytest.raises(MeasurementError, match="less than half"):
        select_trim(CODES, leakage, 10e-6, STEP)


def test_trim_one_flat_step_fails():
    currents = [rising(c) for c in CODES]
    currents[8] = currents[7] * 1.01
    with pytest.raises(MeasurementError, match="from code 7 to 8"):
        select_trim(CODES, currents, 10e-6, STEP)


def test_trim_reversal_fails():
    currents = [rising(c) for c in CODES]
    currents[1], currents[2] = currents[2], currents[1]
    with pytest.raises(MeasurementError, match="monotonic"):
        select_trim(CODES, currents, 10e-6, STEP)


@pytest.mark.parametrize("case", [
    "above", "below", "missing", "repeated", "out_of_range", "fraction", "nan",
    "negative", "unequal", "bad_step"])
def test_trim_rejects(case):
    codes, currents = CODES[:], [rising(c) for c in CODES]
    target, step = 10e-6, STEP
    if case == "above":
        target = rising(15) * 1.06
    elif case == "below":
        target = rising(0) * 0.94
    elif case == "missing":
        codes, currents = codes[:-1], currents[:-1]
    elif case == "repeated":
        codes[4] = 3
    elif case == "out_of_range":
        codes[15] = 16
    elif case == "fraction":
        codes[4] = 4.5
    elif case == "nan":
        currents[3] = math.nan
    elif case == "negative":
        currents = [-i for i in currents]
    elif case == "unequal":
        currents = currents[:-1]
    elif case == "bad_step":
        step = 0.0
    with pytest.raises(MeasurementError):
        select_trim(codes, currents, target, step)


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

def _break_point(gain, driver_ohms, load_ohms):
    """Voltage and current runs of an amplifier of gain -gain with an output
    resistance, driving a load impedance that is also its input."""
    # voltage run: v_load - v_driver = 1
    v_load = 1 / (1 + gain + driver_ohms / load_ohms)
    v_driver = v_load - 1
    # current run: 1 A into the joined node
    node = 1 / (1 / load_ohms + (1 + gain) / driver_ohms)
    return v_driver, v_load, node * (1 + gain) / driver_ohms, node / load_ohms


def test_double_injection_known_loop():
    freq = np.logspace(3, 9, 61)
    gain = 1000 / (1 + 1j * freq / 1e5)
    load = 1 / (1j * 2 * np.pi * freq * 1e-12)
    driver = np.full_like(freq, 20e3, dtype=complex)
    expected = gain * load / (load + driver)
    found = double_injection(*_break_point(gain, driver, load))
    assert np.allclose(found, expected, rtol=1e-9)


def test_double_injection_not_the_voltage_ratio_alone():
    # with a driver impedance comparable to the load, the plain voltage
    # ratio reads high; the combination must not
    gain, driver, load = np.array([100.0, 100.0]), np.array([1e4, 1e4]), np.array([1e4, 1e4])
    v_driver, v_load, i_driver, i_load = _break_point(gain, driver, load)
    assert np.allclose(double_injection(v_driver, v_load, i_driver, i_load), 50.0)
    assert not np.allclose(-v_driver / v_load, 50.0, rtol=0.1)


def test_double_injection_sign():
    ones = np.array([1.0, 1.0])
    negative = double_injection(*_break_point(10 * ones, ones, 1e9 * ones))
    assert np.allclose(negative, 10, rtol=1e-6)
    # the same amplifier without its inversion closes a positive loop
    positive = double_injection(*_break_point(-10 * ones, ones, 1e9 * ones))
    assert np.allclose(positive, -10, rtol=1e-6)


def test_double_injection_garbled_input_fails():
    with pytest.raises(MeasurementError):
        double_injection([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(MeasurementError):
        double_injection([1, np.nan], [1, 2], [1, 2], [1, 2])
    with pytest.raises(MeasurementError):
        double_injection([1, 2], [0, 0], [1, 2], [1, 2])


# ------------------------------------------------------------------------------
# Start-up time
# ------------------------------------------------------------------------------

IREF = 4.5e-6
T_ON = 2e-6
TAU_START = 1e-6


def rising_current(reference=IREF):
    t = np.linspace(0, 40e-6, 40001)
    i = np.where(t >= T_ON, reference * (1 - np.exp(-(t - T_ON) / TAU_START)), 0.0)
    return t, i


def test_start_time_first_order():
    t, i = rising_current()
    elapsed, settled = start_time(t, i, T_ON, IREF)
    assert settled
    assert elapsed == pytest.approx(TAU_START * math.log(20), rel=1e-3)


def test_start_time_overshoot_counts_its_last_entry():
    t, i = rising_current()
    bump = np.where((t > 10e-6) & (t < 12e-6), 0.1 * IREF, 0.0)
    elapsed, settled = start_time(t, i + bump, T_ON, IREF)
    assert settled
    assert elapsed == pytest.approx(12e-6 - T_ON, abs=2e-9)


def test_start_time_against_a_separate_reference():
    # a bias stuck at leakage is steady, but far from the conducting state
    t = np.linspace(0, 40e-6, 4001)
    leakage = np.full_like(t, 2e-9)
    elapsed, settled = start_time(t, leakage, 0.0, IREF)
    assert not settled
    assert elapsed == pytest.approx(40e-6)


def test_start_time_ends_ten_percent_high():
    t, i = rising_current(reference=1.1 * IREF)
    elapsed, settled = start_time(t, i, T_ON, IREF)
    assert not settled


@pytest.mark.parametrize("case", ["zero_reference", "after_record", "nan", "unequal", "bad_tolerance"])
def test_start_time_rejects(case):
    t, i = rising_current()
    t_on, reference, tolerance = T_ON, IREF, 0.05
    if case == "zero_reference":
        reference = 0.0
    elif case == "after_record":
        t_on = 50e-6
    elif case == "nan":
        i[5] = np.nan
    elif case == "unequal":
        i = i[:-1]
    elif case == "bad_tolerance":
        tolerance = 1.5
    with pytest.raises(MeasurementError):
        start_time(t, i, t_on, reference, tolerance)
