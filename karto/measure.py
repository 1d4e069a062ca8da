# ------------------------------------------------------------------------------
# measure.py    Figures from bench waveforms and tester readings
# ------------------------------------------------------------------------------

import math

import numpy as np

TRIM_CODES = 16


class MeasurementError(ValueError):
    """The input cannot give an honest figure."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(values, name, minimum=2, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains NaN or infinite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _fraction(value, name):
    value = _scalar(value, name)
    if not 0 < value < 1:
        raise MeasurementError(f"{name} must lie between 0 and 1, got {value}")
    return value


def _last_entry(t, error, band):
    """Time at which error last comes inside the band, found between samples.

    The last sample must lie inside the band and an earlier one outside.
    """
    j = int(np.nonzero(np.abs(error) > band)[0][-1])
    edge = math.copysign(band, error[j])
    fraction = (error[j] - edge) / (error[j] - error[j + 1])
    return t[j] + fraction * (t[j + 1] - t[j])


def _paired(x, y, x_name, y_name, y_dtype=float):
    x = _series(x, x_name)
    y = _series(y, y_name, dtype=y_dtype)
    if x.size != y.size:
        raise MeasurementError(f"{x_name} has {x.size} values but {y_name} has {y.size}")
    if not np.all(np.diff(x) > 0):
        raise MeasurementError(f"{x_name} is not strictly increasing")
    return x, y


def _log_interpolate(x, x0, x1, y0, y1):
    """Value at x on the straight line through (x0, y0), (x1, y1) on a log x axis."""
    fraction = math.log(x / x0) / math.log(x1 / x0)
    return y0 + fraction * (y1 - y0)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def unity_gain(freq, h, inverting=False):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop or open-loop transfer.

    A non-inverting h has its phase near 0 at the lowest frequency. An inverting
    loop (phase near 180 degrees there) must be declared with inverting=True.
    """
    freq, h = _paired(freq, h, "freq", "h", y_dtype=complex)
    if freq[0] <= 0:
        raise MeasurementError("freq must be positive")
    if inverting:
        h = -h

    magnitude = np.abs(h)
    phase = np.degrees(np.unwrap(np.angle(h)))

    # polarity
    if abs(phase[0]) > 90.0:
        hint = ", although inverting=True was given" if inverting else \
            ", which needs inverting=True if the loop inverts"
        raise MeasurementError(
            f"phase at the lowest frequency is {phase[0]:.1f} degrees{hint}")

    # first crossing
    if magnitude[0] <= 1.0:
        raise MeasurementError(f"|h| starts at {magnitude[0]:.4g}, not above 1")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasurementError("|h| never falls through 1")
    k = int(below[0])
    if np.any(magnitude[k:] > 1.0):
        raise MeasurementError("|h| rises above 1 again after the first crossing")

    # log-log interpolation
    log_fraction = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
    ugf = freq[k - 1] * (freq[k] / freq[k - 1]) ** log_fraction
    phase_ugf = _log_interpolate(ugf, freq[k - 1], freq[k], phase[k - 1], phase[k])
    return float(ugf), float(180.0 + phase_ugf)


def dc_gain_db(freq, h):
    """Gain at the lowest frequency, which must lie a decade or more below the -3 dB point."""
    freq, h = _paired(freq, h, "freq", "h", y_dtype=complex)
    if freq[0] <= 0:
        raise MeasurementError("freq must be positive")
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasurementError("|h| is zero at the lowest frequency")

    corner = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < corner)[0]
    if below.size:
        k = int(below[0])
        log_fraction = (math.log(magnitude[k - 1] / corner)
                        / math.log(magnitude[k - 1] / magnitude[k]))
        corner_frequency = freq[k - 1] * (freq[k] / freq[k - 1]) ** log_fraction
    else:
        # the -3 dB point lies above the record, so its end is a lower bound
        corner_frequency = freq[-1]
    if corner_frequency < 10.0 * freq[0]:
        raise MeasurementError(
            f"lowest frequency {freq[0]:.4g} Hz is not a decade below the -3 dB point "
            f"({corner_frequency:.4g} Hz or above)")
    return float(20.0 * math.log10(magnitude[0]))


def spread_db(values_db):
    """Highest minus lowest of a set of gains."""
    values_db = _series(values_db, "values_db")
    return float(values_db.max() - values_db.min())


def gain_drop_db(gain_centre_db, gains_edge_db):
    """Centre gain minus the lowest edge gain."""
    centre = _scalar(gain_centre_db, "gain_centre_db")
    edges = _series(gains_edge_db, "gains_edge_db", minimum=1)
    return float(centre - edges.min())


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def _window_mean(t, v, start):
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("record too sparse to average its end")
    t, v = t[inside], v[inside]
    area = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return area / (t[-1] - t[0])


def settling_time(t, v, t_step, tolerance=1e-3):
    """Time from t_step until v last leaves the band of tolerance times the step."""
    t, v = _paired(t, v, "t", "v")
    t_step = _scalar(t_step, "t_step")
    tolerance = _fraction(tolerance, "tolerance")
    if not t[0] < t_step < t[-1]:
        raise MeasurementError("t_step lies outside the record")

    # final value and step
    length = t[-1] - t[0]
    final = _window_mean(t, v, t[-1] - 0.02 * length)
    before = np.nonzero(t < t_step)[0]
    last_before = int(before[-1])
    step = final - v[last_before]
    # a step lost in rounding counts as zero
    if abs(step) <= 1e-12 * np.max(np.abs(v)):
        raise MeasurementError("step size is zero")
    band = tolerance * abs(step)

    # settled at the end
    tail_start = t[-1] - 0.1 * length
    if tail_start <= t_step:
        raise MeasurementError("record too short to settle, the step is in its last 10%")
    tail = v[t >= tail_start]
    if tail.size < 2:
        raise MeasurementError("record too sparse in its last 10%")
    if np.ptp(tail) > band / 4:
        raise MeasurementError(
            f"not settled, the last 10% moves by {np.ptp(tail):.4g} against a band of {band:.4g}")

    # last exit from the band
    error = v[last_before:] - final
    if abs(error[-1]) > band:
        raise MeasurementError("record ends outside the band")
    t_exit = _last_entry(t[last_before:], error, band)
    return float(max(t_exit - t_step, 0.0))


def start_time(t, i, t_on, reference, tolerance=0.05):
    """Time from t_on until i last enters the band of tolerance about reference.

    Returns (time, settled). A record that ends outside the band is not
    settled, and its time is the whole record after t_on, a lower bound.
    """
    t, i = _paired(t, i, "t", "i")
    t_on = _scalar(t_on, "t_on")
    reference = _scalar(reference, "reference")
    tolerance = _fraction(tolerance, "tolerance")
    if reference <= 0:
        raise MeasurementError(f"reference current must be positive, got {reference:.4g}")
    # ngspice may drop the time-zero point of a uic run, so t_on may precede
    # the record by a little
    if not t[0] - 0.01 * (t[-1] - t[0]) <= t_on < t[-1]:
        raise MeasurementError("t_on lies outside the record")

    band = tolerance * reference
    error = i - reference
    outside = np.abs(error) > band
    if outside[-1]:
        return float(t[-1] - t_on), False
    if not outside.any():
        return 0.0, True
    return float(max(_last_entry(t, error, band) - t_on, 0.0)), True


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def power_mw(vdd, current_a):
    """Supply power in mW from the current drawn (positive) at vdd."""
    vdd = _scalar(vdd, "vdd")
    current = _scalar(current_a, "current_a")
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")

    # ngspice gives a delivering source's branch current as negative. A value
    # below zero here is a sign slip in the bench and is refused.
    if current <= 0:
        raise MeasurementError(f"supply current must be drawn (positive), got {current}")
    return vdd * current * 1e3


def current_ratio(i_low, i_high):
    """Supply current of the low mode over that of the high mode."""
    low = _scalar(i_low, "i_low")
    high = _scalar(i_high, "i_high")
    if low <= 0 or high <= 0:
        raise MeasurementError(f"supply currents must be positive, got {low} and {high}")
    return low / high


def shared_and_unit(i00, i11):
    """Shared current S and current u of one unit, from I00 = S + u and I11 = S + 4u."""
    low = _scalar(i00, "i00")
    high = _scalar(i11, "i11")
    if not 0 < low < high:
        raise MeasurementError(f"mode 11 must draw more than mode 00, and both must draw, got {low} and {high}")
    unit = (high - low) / 3
    shared = low - unit
    if shared <= 0:
        raise MeasurementError(f"the units draw more than mode 00 as a whole ({low} against {unit} a unit)")
    return shared, unit


# ------------------------------------------------------------------------------
# Statistics and worst cases
# ------------------------------------------------------------------------------

def sigma(values):
    """Sample standard deviation (ddof=1) of three or more values."""
    values = _series(values, "values", minimum=3)
    return float(np.std(values, ddof=1))


def _named(named_values):
    pairs = list(named_values.items()) if hasattr(named_values, "items") else list(named_values)
    if not pairs:
        raise MeasurementError("no values to pick from")
    checked = []
    for entry in pairs:
        try:
            name, value = entry
        except (TypeError, ValueError):
            raise MeasurementError(f"expected (name, value), got {entry!r}") from None
        checked.append((name, _scalar(value, f"value of {name}")))
    return checked


def worst_min(named_values):
    """(name, value) of the lowest value in a mapping or a list of pairs."""
    return min(_named(named_values), key=lambda pair: pair[1])


def worst_max(named_values):
    """(name, value) of the highest value in a mapping or a list of pairs."""
    return max(_named(named_values), key=lambda pair: pair[1])


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def select_trim(codes, currents, target, expected_step):
    """Trim code whose current is nearest the target, as the production tester picks it.

    Currents are magnitudes read at each of the 16 codes, in any order.
    """
    currents = _series(currents, "currents", minimum=1)
    target = _scalar(target, "target")
    expected_step = _fraction(expected_step, "expected_step")
    if target <= 0:
        raise MeasurementError(f"target must be positive, got {target}")

    # code set
    codes = list(codes)
    if len(codes) != len(currents):
        raise MeasurementError(f"{len(codes)} codes but {len(currents)} currents")
    numbers = []
    for code in codes:
        number = _scalar(code, "code")
        if number != int(number):
            raise MeasurementError(f"code {code!r} is not an integer")
        numbers.append(int(number))
    if sorted(numbers) != list(range(TRIM_CODES)):
        faults = {
            "missing": sorted(set(range(TRIM_CODES)) - set(numbers)),
            "repeated": sorted({n for n in numbers if numbers.count(n) > 1}),
            "out of range": sorted(set(numbers) - set(range(TRIM_CODES))),
        }
        found = ", ".join(f"{kind} {codes}" for kind, codes in faults.items() if codes)
        raise MeasurementError(f"codes must be 0 to {TRIM_CODES - 1} once each ({found})")
    if np.any(currents <= 0):
        raise MeasurementError("currents must be positive magnitudes")
    by_code = currents[np.argsort(numbers)]

    # step from code to code
    steps = np.diff(by_code) / by_code[:-1]
    smallest = int(np.argmin(np.abs(steps)))
    if abs(steps[smallest]) < expected_step / 2:
        raise MeasurementError(
            f"current moves by {100 * steps[smallest]:.2f}% from code {smallest} to "
            f"{smallest + 1}, less than half the expected {100 * expected_step:.2f}%")
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("current is not monotonic in the trim code")

    # target range
    lowest, highest = by_code.min(), by_code.max()
    if target > highest * (1 + expected_step) or target < lowest * (1 - expected_step):
        raise MeasurementError(
            f"target {target:.4g} lies more than one step outside the range read "
            f"({lowest:.4g} to {highest:.4g})")
    return int(np.argmin(np.abs(by_code - target)))


# ------------------------------------------------------------------------------
# Loop gain by double injection
# ------------------------------------------------------------------------------

def double_injection(v_driver, v_load, i_driver, i_load):
    """Loop gain from a voltage and a current injection at one break point.

    The voltage run has a source between the driving node and the loaded node
    and gives v_driver and v_load. The current run injects into the joined
    node and gives the currents that flow from it into the driver side and
    into the load side. Middlebrook's combination is exact for a single loop,
    whatever the impedances on either side of the break.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_driver, v_load, i_driver, i_load)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise MeasurementError("the four injection results must be equal one-dimensional arrays")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("injection results contain NaN or infinite values")
    v_driver, v_load, i_driver, i_load = arrays
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasurementError("no signal reached the load side of the break")
    tv = -v_driver / v_load
    ti = i_driver / i_load
    return (tv * ti - 1) / (tv + ti + 2)
