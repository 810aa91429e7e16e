"""Waveform and sweep measurements."""

import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(ValueError):
    """A sweep or waveform from which the figure cannot be taken."""


# Input checks

def _vector(label, values, *, complex_ok=False, min_length=2):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label}: not an array ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{label}: expected one dimension, got shape {array.shape}")
    if array.dtype.kind not in "biufc":
        raise MeasureError(f"{label}: not numeric (dtype {array.dtype})")
    if array.dtype.kind == "c" and not complex_ok:
        raise MeasureError(f"{label}: complex values where real ones are needed")
    if array.size < min_length:
        raise MeasureError(f"{label}: {array.size} points, at least {min_length} needed")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label}: contains nan or inf")
    return array


def _scale(label, values, min_length=2):
    array = _vector(label, values, min_length=min_length)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{label}: not strictly increasing")
    return array


def _frequency(values, min_length=3):
    freq = _scale("freq", values, min_length)
    if freq[0] <= 0:
        raise MeasureError("freq: must be positive for a log-frequency measurement")
    return freq


def _same_length(x, y, x_label, y_label):
    if x.size != y.size:
        raise MeasureError(f"{x_label} has {x.size} points but {y_label} has {y.size}")


def _number(label, value, *, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{label}: not finite ({number})")
    if positive and number <= 0:
        raise MeasureError(f"{label}: must be positive, got {number}")
    return number


def _magnitude(freq, gain, label="gain"):
    magnitude = np.abs(_vector(label, gain, complex_ok=True, min_length=3))
    _same_length(freq, magnitude, "freq", label)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{label}: zero magnitude, its level in dB is undefined")
    return magnitude


def _band(freq, low, high):
    low = _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    if low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise MeasureError(
            f"band {low:g} to {high:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return low, high


# Shared numerics

def _at_log_frequency(freq, values, frequency):
    return float(np.interp(math.log(frequency), np.log(freq), values))


def _vertex(x, y):
    """Vertex (x, y) of the parabola through three points around an extremum."""
    left = (y[0] - y[1]) / (x[0] - x[1])
    right = (y[2] - y[1]) / (x[2] - x[1])
    curvature = (left - right) / (x[0] - x[2])
    if curvature == 0:
        return float(x[1]), float(y[1])
    slope = left - curvature * (x[0] - x[1])
    offset = -slope / (2 * curvature)
    offset = min(max(offset, x[0] - x[1]), x[2] - x[1])
    return float(x[1] + offset), float(y[1] + slope * offset + curvature * offset**2)


def _at_time(t, y, time):
    return float(np.interp(time, t, y))


def _segment(t, y, start, stop):
    """Samples of y from start to stop, with interpolated end points."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([_at_time(t, y, start)], y[inside], [_at_time(t, y, stop)]))
    return times, values


def _window_mean(t, y, start, stop):
    times, values = _segment(t, y, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def _window_rms(t, y, start, stop, mean):
    times, values = _segment(t, y, start, stop)
    square = (values - mean) ** 2
    area = np.sum((square[1:] + square[:-1]) * np.diff(times)) / 2
    return math.sqrt(max(float(area / (stop - start)), 0.0))


def _check_instant(label, t, value):
    value = _number(label, value)
    if value < t[0] or value >= t[-1]:
        raise MeasureError(f"{label} = {value:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    return value


# File input

def read_wrdata(path, names):
    """Read a text file that ngspice writes with wrdata.

    The one supported layout is what ngspice 45 writes with both
    ``set wr_singlescale`` and ``set wr_vecnames``: a header line of names,
    then one row per point with the scale in the first column and one column
    for each real vector.  A complex vector (every vector of an AC analysis)
    takes two columns, real then imaginary part, and its name appears twice
    in the header.  The frequency scale of an AC analysis is written as one
    real column.

    ``names`` lists the vectors in the order given to wrdata.  Names compare
    without regard to case and must not contain whitespace.  The result maps
    each name, as given, to a float or complex array, and 'scale' to the
    scale.  A missing file, a header that does not match ``names``, a row
    with the wrong number of columns, a value that is not a finite number,
    or a scale that is not strictly monotonic raises MeasureError.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    folded = [str(name).lower() for name in names]
    if len(set(folded)) != len(folded) or "scale" in folded:
        raise MeasureError(f"vector names must be unique and not 'scale': {names}")
    if any(not name or re.search(r"\s", name) for name in folded):
        raise MeasureError(f"vector names must be non-empty and without whitespace: {names}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # Split header and rows
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    if NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{path}: no header of vector names (set wr_vecnames)")

    # Map names to columns
    columns = []
    position = 1
    for name, key in zip(names, folded):
        if position >= len(header) or header[position].lower() != key:
            found = header[position] if position < len(header) else "end of header"
            raise MeasureError(
                f"{path}: header column {position + 1} is {found!r}, expected {name!r}"
                " (the file must be written with wr_singlescale and the same vectors)")
        width = 2 if position + 1 < len(header) and header[position + 1].lower() == key else 1
        columns.append((name, position, width))
        position += width
    if position != len(header):
        raise MeasureError(
            f"{path}: header has {len(header)} columns, {position} expected for {names}")

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} columns, {len(header)} expected")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}, line {number}: not a row of numbers: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value overflows to inf")

    # Check scale order
    steps = np.diff(data[:, 0])
    if steps.size and not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: scale {header[0]!r} is not strictly monotonic")

    result = {"scale": data[:, 0]}
    for name, column, width in columns:
        if width == 2:
            result[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            result[name] = data[:, column]
    return result


def merge_sweeps(*sweeps):
    """Join (freq, values) sweeps into one sorted by frequency.

    Where two sweeps share a frequency (within 1e-12 relative), the point of
    the later sweep is kept, so a fine pass can be laid over a coarse one.
    """
    if not sweeps:
        raise MeasureError("no sweeps to merge")
    frequencies = []
    values = []
    for index, sweep in enumerate(sweeps):
        try:
            freq, value = sweep
        except (TypeError, ValueError):
            raise MeasureError(f"sweep {index}: expected a (freq, values) pair") from None
        freq = _scale(f"sweep {index} freq", freq, min_length=1)
        value = _vector(f"sweep {index} values", value, complex_ok=True, min_length=1)
        _same_length(freq, value, f"sweep {index} freq", f"sweep {index} values")
        frequencies.append(freq)
        values.append(value)

    # Sort with the later sweep first among equals
    order_keys = np.concatenate([np.full(f.size, -index) for index, f in enumerate(frequencies)])
    freq = np.concatenate(frequencies)
    value = np.concatenate(values)
    order = np.lexsort((order_keys, freq))
    freq = freq[order]
    value = value[order]

    # Drop repeated frequencies
    keep = np.ones(freq.size, dtype=bool)
    last = freq[0]
    for index in range(1, freq.size):
        if abs(freq[index] - last) <= 1e-12 * max(abs(last), abs(freq[index])):
            keep[index] = False
        else:
            last = freq[index]
    return freq[keep], value[keep]


# Frequency domain

def db(x):
    """20 log10 |x| for a scalar or an array; zero, nan or inf raises MeasureError."""
    try:
        array = np.abs(np.asarray(x))
    except TypeError:
        raise MeasureError(f"db: not a number or array of numbers: {x!r}") from None
    if array.dtype.kind not in "biuf" or array.size == 0:
        raise MeasureError(f"db: not a number or array of numbers: {x!r}")
    if not np.all(np.isfinite(array)) or np.any(array == 0):
        raise MeasureError("db: zero, nan or inf has no level in dB")
    result = 20 * np.log10(array)
    return float(result) if result.ndim == 0 else result


def _notch(freq, gain, low, high):
    freq = _frequency(freq)
    magnitude = _magnitude(freq, gain)
    low, high = _band(freq, low, high)

    # Find the lowest point inside the band
    inside = np.flatnonzero((freq >= low) & (freq <= high))
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} points between {low:g} and {high:g} Hz")
    index = int(inside[np.argmin(magnitude[inside])])
    if index in (inside[0], inside[-1]):
        raise MeasureError(
            f"no minimum inside {low:g} to {high:g} Hz (lowest point at the band edge,"
            f" {freq[index]:g} Hz)")

    # Refine in log-log
    around = slice(index - 1, index + 2)
    log_freq, log_magnitude = _vertex(np.log(freq[around]), np.log(magnitude[around]))
    return freq, magnitude, math.exp(log_freq), math.exp(log_magnitude)


def notch_depth_db(freq, gain, low=50e3, high=4e6):
    """Passband gain over the gain at the notch minimum, in dB.

    The passband is the lower of |gain| at ``low`` and at ``high``, each
    interpolated in log frequency.  The minimum is the lowest point strictly
    inside the band, refined by a parabola through it and its two neighbours
    in (log f, log |gain|).
    """
    freq, magnitude, _, minimum = _notch(freq, gain, low, high)
    passband = min(_at_log_frequency(freq, magnitude, low),
                   _at_log_frequency(freq, magnitude, high))
    return 20 * math.log10(passband / minimum)


def notch_frequency(freq, gain, low=50e3, high=4e6):
    """Frequency of the notch minimum in Hz, refined as in notch_depth_db."""
    return _notch(freq, gain, low, high)[2]


def allpass_deviation_db(freq, gain, low=50e3, high=4e6):
    """Largest |20 log10 |gain|| from ``low`` to ``high``, band edges interpolated."""
    freq = _frequency(freq, min_length=2)
    magnitude = _magnitude(freq, gain)
    low, high = _band(freq, low, high)
    level = 20 * np.log10(magnitude)
    inside = level[(freq >= low) & (freq <= high)]
    edges = [_at_log_frequency(freq, level, low), _at_log_frequency(freq, level, high)]
    return float(np.max(np.abs(np.concatenate((inside, edges)))))


def pole_frequency_and_q(freq, vx):
    """Pole frequency (Hz) and Q from the response of a low-pass node.

    f |vx| has the band-pass shape of the poles.  f_p is its peak, refined
    by a parabola in log-log, and Q is f_p over the distance between the two
    points 3.01 dB (a factor of 1/sqrt(2)) below the peak, each interpolated
    in log f.
    """
    freq = _frequency(freq)
    magnitude = _magnitude(freq, vx, "vx")
    log_freq = np.log(freq)
    shape = np.log(freq * magnitude)

    # Find and refine the peak
    index = int(np.argmax(shape))
    if index in (0, freq.size - 1):
        raise MeasureError(f"peak of f*|vx| at the sweep edge ({freq[index]:g} Hz)")
    log_peak_freq, log_peak = _vertex(log_freq[index - 1:index + 2], shape[index - 1:index + 2])
    level = log_peak - 0.5 * math.log(2)

    # Interpolate both -3 dB points
    def crossing(step):
        inner = index
        while 0 <= inner + step < freq.size:
            outer = inner + step
            if shape[outer] <= level:
                fraction = (level - shape[inner]) / (shape[outer] - shape[inner])
                return math.exp(log_freq[inner] + fraction * (log_freq[outer] - log_freq[inner]))
            inner = outer
        side = "lower" if step < 0 else "upper"
        raise MeasureError(f"{side} -3 dB point of f*|vx| is outside the sweep")

    lower = crossing(-1)
    upper = crossing(+1)
    pole = math.exp(log_peak_freq)
    return pole, pole / (upper - lower)


# Time domain

def _record(t, y, min_length=3):
    t = _scale("t", t, min_length)
    y = _vector("y", y, min_length=min_length)
    _same_length(t, y, "t", "y")
    return t, y


def settle_time(t, y, t_start, band, final=None, final_window=None, min_tail=0.1):
    """Time from ``t_start`` to the last exit of y from final +- band.

    The final value is ``final`` or, when that is None, the time-weighted
    mean of y over the last ``final_window`` seconds.  The exit instant is
    interpolated.  The result is 0 when y stays in the band from t_start on.
    Less than ``min_tail`` of the record after t_start left after the last
    exit raises MeasureError, because y may still be moving.
    """
    t, y = _record(t, y)
    t_start = _check_instant("t_start", t, t_start)
    band = _number("band", band, positive=True)

    # Settle on the final value
    if (final is None) == (final_window is None):
        raise MeasureError("give exactly one of final and final_window")
    if final is None:
        final_window = _number("final_window", final_window, positive=True)
        if final_window > t[-1] - t[0]:
            raise MeasureError(f"final_window {final_window:g} s is longer than the record")
        final = _window_mean(t, y, t[-1] - final_window, t[-1])
    else:
        final = _number("final", final)

    # Find the last sample outside the band
    times, values = _segment(t, y, t_start, t[-1])
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1:
        raise MeasureError("y is outside the band at the end of the record, it never settles")

    # Interpolate the exit
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    exit_time = times[last] + fraction * (times[last + 1] - times[last])
    if t[-1] - exit_time < min_tail * (t[-1] - t_start):
        raise MeasureError(
            f"last exit at {exit_time:g} s leaves less than {min_tail:.0%} of the record,"
            " y may still be moving")
    return float(exit_time - t_start)


def crossing_time(t, y, level, edge="fall", after=None):
    """First interpolated instant at which y crosses ``level`` on the given edge.

    A falling crossing goes from above the level to at or below it, a rising
    one from below to at or above.  The search starts at ``after`` (default
    the start of the record).
    """
    t, y = _record(t, y, min_length=2)
    level = _number("level", level)
    if edge not in ("fall", "rise"):
        raise MeasureError(f"edge must be 'fall' or 'rise', got {edge!r}")
    start = t[0] if after is None else _check_instant("after", t, after)
    times, values = _segment(t, y, start, t[-1])

    # Find the first pair that straddles the level
    if edge == "fall":
        side = values > level
    else:
        side = values < level
    pairs = np.flatnonzero(side[:-1] & ~side[1:])
    if pairs.size == 0:
        raise MeasureError(f"no {edge} through {level:g} after {start:g} s")
    index = int(pairs[0])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def _tone_bins(t, y, freq, t_start, periods, harmonics):
    t, y = _record(t, y)
    freq = _number("freq", freq, positive=True)
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, got {periods!r}")
    periods = int(periods)
    t_start = _check_instant("t_start", t, t_start)
    length = periods / freq
    stop = t_start + length
    if stop > t[-1] + 1e-9 * length:
        raise MeasureError(
            f"window {t_start:g} to {stop:g} s runs past the end of the record at {t[-1]:g} s")

    # Resample uniformly at least as densely as the record
    raw_points = int(np.count_nonzero((t >= t_start) & (t <= stop)))
    per_period = max(64, 4 * max(harmonics), math.ceil(raw_points / periods))
    count = periods * per_period
    times = t_start + np.arange(count) * (length / count)
    samples = np.interp(times, t, y)

    # Take single DFT bins
    phase = 2j * np.pi * np.arange(count) / count
    return [abs(2 / count * np.sum(samples * np.exp(-phase * periods * order)))
            for order in harmonics]


def tone_amplitude(t, y, freq, t_start, periods=10):
    """Peak amplitude of the sinusoid at ``freq`` over ``periods`` periods from t_start."""
    return float(_tone_bins(t, y, freq, t_start, periods, (1,))[0])


def rejection_db(reference_amplitude, notch_amplitude):
    """20 log10(reference_amplitude / notch_amplitude)."""
    reference = _number("reference_amplitude", reference_amplitude, positive=True)
    notch = _number("notch_amplitude", notch_amplitude, positive=True)
    return 20 * math.log10(reference / notch)


def thd_db(t, y, freq, t_start, periods=10, harmonics=(2, 3, 4, 5)):
    """10 log10 of the summed harmonic power over the fundamental power."""
    try:
        orders = [int(order) for order in harmonics]
    except (TypeError, ValueError):
        raise MeasureError(f"harmonics must be whole numbers, got {harmonics!r}") from None
    if not orders or len(set(orders)) != len(orders) or min(orders) < 2 or any(
            order != value for order, value in zip(orders, harmonics)):
        raise MeasureError(f"harmonics must be distinct whole numbers from 2 up, got {harmonics!r}")
    amplitudes = _tone_bins(t, y, freq, t_start, periods, [1, *orders])
    fundamental = amplitudes[0]
    harmonic_power = sum(amplitude**2 for amplitude in amplitudes[1:])

    # Reject a fundamental lost in rounding
    if fundamental <= 1e-9 * float(np.max(np.abs(y))):
        raise MeasureError("no fundamental at the given frequency")
    if harmonic_power == 0:
        raise MeasureError("harmonic power is exactly zero, the level in dB is undefined")
    return 10 * math.log10(harmonic_power / fundamental**2)


def overshoot_pct(t, y, t_step, final_window, initial_window=None):
    """Overshoot of a step at ``t_step``, in percent of the step.

    The initial value is the time-weighted mean over ``initial_window``
    seconds before t_step (default the shorter of final_window and the
    record before the step) and the final value the mean over the last
    ``final_window`` seconds.  The overshoot is the largest excursion of y
    beyond the final value, in the direction of the step, after t_step, and
    0 when y never passes the final value.  A step smaller than ten times
    the rms deviation in either window raises MeasureError.
    """
    t, y = _record(t, y)
    t_step = _check_instant("t_step", t, t_step)
    final_window = _number("final_window", final_window, positive=True)
    if initial_window is None:
        initial_window = min(final_window, t_step - t[0])
    initial_window = _number("initial_window", initial_window, positive=True)

    # Place both windows
    final_start = t[-1] - final_window
    initial_start = t_step - initial_window
    if final_start <= t_step:
        raise MeasureError("record too short, the final window reaches back to the step")
    if initial_start < t[0] - 1e-12 * (t[-1] - t[0]):
        raise MeasureError("record too short, the initial window starts before the record")
    initial_start = max(initial_start, t[0])
    for label, start, stop in (("initial", initial_start, t_step), ("final", final_start, t[-1])):
        if np.count_nonzero((t >= start) & (t <= stop)) < 3:
            raise MeasureError(f"fewer than three samples in the {label} window")

    # Compare the step with the noise
    initial = _window_mean(t, y, initial_start, t_step)
    final = _window_mean(t, y, final_start, t[-1])
    step = final - initial
    noise = max(_window_rms(t, y, initial_start, t_step, initial),
                _window_rms(t, y, final_start, t[-1], final))
    if abs(step) <= max(10 * noise, 1e-9 * float(np.max(np.abs(y)))):
        raise MeasureError(
            f"step of {step:g} is too small against the noise or ringing ({noise:g} rms)"
            " in the windows")

    # Take the largest excursion past final
    direction = math.copysign(1.0, step)
    excursion = float(np.max(direction * (y[t >= t_step] - final)))
    return 100 * max(excursion, 0.0) / abs(step)


# Wake-up excursion

def wake_peak(t, y, t_start, final):
    """Largest excess of y over ``final`` from t_start on, and 0 when y never passes it."""
    t, y = _record(t, y)
    t_start = _check_instant("t_start", t, t_start)
    final = _number("final", final)
    _, values = _segment(t, y, t_start, t[-1])
    return max(float(np.max(values)) - final, 0.0)


def wake_min(t, y, t_start, final):
    """Lowest y from the instant it first reaches half of a positive ``final``, searched from t_start on.

    A record that never reaches half of final raises MeasureError, because the output never came up.
    """
    t, y = _record(t, y)
    t_start = _check_instant("t_start", t, t_start)
    final = _number("final", final, positive=True)

    # Find where y first reaches half of final
    half = final / 2
    if _at_time(t, y, t_start) >= half:
        reached = t_start
    else:
        reached = crossing_time(t, y, half, "rise", after=t_start)

    # Take the lowest point from there on
    _, values = _segment(t, y, reached, t[-1])
    return float(np.min(values))


# Output compliance

def compliance_window(v, i_out, i_load, tolerance=0.01):
    """Output voltages between which i_out stays within ``tolerance`` of its value at the load's operating point.

    v is a rising sweep of the output voltage, i_out the current that the output sources at each point and
    i_load the current that the load (the next stage's diode) would draw at the same voltage.  The operating
    point is the first voltage at which i_load overtakes i_out.  Returns (v0, i0, v_low, v_high) with the
    crossings interpolated.  A window that reaches either end of the sweep raises MeasureError.
    """
    v = _scale("v", v, min_length=3)
    i_out = _vector("i_out", i_out, min_length=3)
    i_load = _vector("i_load", i_load, min_length=3)
    _same_length(v, i_out, "v", "i_out")
    _same_length(v, i_load, "v", "i_load")
    tolerance = _number("tolerance", tolerance, positive=True)

    # Find the operating point
    excess = i_out - i_load
    pairs = np.flatnonzero((excess[:-1] > 0) & (excess[1:] <= 0))
    if pairs.size == 0:
        raise MeasureError("the load never takes over the output current within the sweep")
    index = int(pairs[0])
    fraction = excess[index] / (excess[index] - excess[index + 1])
    v0 = float(v[index] + fraction * (v[index + 1] - v[index]))
    i0 = float(np.interp(v0, v, i_out))
    if i0 <= 0:
        raise MeasureError(f"the output current at the operating point is {i0:g}, not positive")

    # Walk out from the operating point to the first points outside the band
    band = tolerance * i0
    outside = np.abs(i_out - i0) > band

    def edge(step):
        position = index if step < 0 else index + 1
        while 0 <= position < v.size:
            if outside[position]:
                inner = position - step
                error, inner_error = abs(i_out[position] - i0), abs(i_out[inner] - i0)
                share = (band - inner_error) / (error - inner_error)
                return float(v[inner] + share * (v[position] - v[inner]))
            position += step
        side = "low" if step < 0 else "high"
        raise MeasureError(f"the output stays within {tolerance:.1%} to the {side} end of the sweep")

    return v0, i0, edge(-1), edge(+1)

# Zero and pole of a biquad

FIT_ITERATIONS = 20
FIT_ORDER = 3
FIT_RESIDUAL = 2e-3


def _complex_pair(roots, label):
    pair = [root for root in roots if root.imag > 0]
    if len(pair) != 1:
        raise MeasureError(f"the fit has {len(pair)} complex {label} pairs, one is needed")
    return pair[0]


def zero_and_pole(freq, gain, low, high):
    """Natural frequencies (Hz) of the complex zero pair and pole pair of gain, and the pole Q.

    A rational function of third order over third order is fitted from low to high by linear
    least squares, reweighted by the last denominator (Sanathanan-Koerner) for a fixed count of
    passes.  The third order takes up the real poles and zeros of the fast paths around the
    biquad, so that the pairs are not pulled by the phase those add in the band.  A fit that
    misses the response by more than 0.2 % of its largest magnitude in the band, or that does
    not give exactly one complex zero pair and one complex pole pair within half the lower band
    edge to twice the upper one, raises MeasureError.
    """
    freq = _frequency(freq, min_length=12)
    gain = _vector("gain", gain, complex_ok=True, min_length=12)
    _same_length(freq, gain, "freq", "gain")
    if gain.dtype.kind != "c":
        raise MeasureError("gain: the fit needs the complex response, not its magnitude")
    low, high = _band(freq, low, high)
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 4 * FIT_ORDER:
        raise MeasureError(f"only {np.count_nonzero(inside)} points between {low:g} and {high:g} Hz")

    # Normalise s to the band centre and the gain to its peak
    omega = 2 * np.pi * math.sqrt(low * high)
    s = 2j * np.pi * freq[inside] / omega
    k = gain[inside]
    scale = float(np.max(np.abs(k)))
    if scale == 0:
        raise MeasureError("gain: zero throughout the band")
    k = k / scale

    # Iterate the linearised fit
    columns = [s**power for power in range(FIT_ORDER + 1)] + [-k * s**power for power in range(1, FIT_ORDER + 1)]
    weight = np.ones(s.size)
    for _ in range(FIT_ITERATIONS):
        matrix = np.stack([column * weight for column in columns], axis=1)
        solution, *_ = np.linalg.lstsq(np.concatenate((matrix.real, matrix.imag)),
                                       np.concatenate(((k * weight).real, (k * weight).imag)), rcond=None)
        numerator = solution[:FIT_ORDER + 1][::-1]
        denominator = np.concatenate(([1.0], solution[FIT_ORDER + 1:]))[::-1]
        values = np.polyval(denominator, s)
        if np.any(values == 0):
            raise MeasureError("the fitted denominator vanishes inside the band")
        weight = 1 / np.abs(values)

    # Check the fit and read the pairs
    residual = float(np.max(np.abs(np.polyval(numerator, s) / values - k)))
    if not math.isfinite(residual) or residual > FIT_RESIDUAL:
        raise MeasureError(f"the fit misses the response by {residual:.3g} of its peak")
    zero = _complex_pair(np.roots(numerator), "zero")
    pole = _complex_pair(np.roots(denominator), "pole")
    if pole.real >= 0:
        raise MeasureError("the fitted pole pair is unstable")
    zero_frequency, pole_frequency = (abs(root) * omega / (2 * math.pi) for root in (zero, pole))
    for label, frequency in (("zero", zero_frequency), ("pole", pole_frequency)):
        if not low / 2 <= frequency <= 2 * high:
            raise MeasureError(f"the fitted {label} pair at {frequency:g} Hz is far outside the band")
    return zero_frequency, pole_frequency, abs(pole) / (-2 * pole.real)


def offset_pct(frequency, reference):
    """100 (frequency / reference - 1)."""
    frequency = _number("frequency", frequency, positive=True)
    reference = _number("reference", reference, positive=True)
    return 100 * (frequency / reference - 1)


def supply_shift_pct(low, high, reference):
    """100 (high - low) / reference: the move of a frequency from the low supply end to the high one."""
    low = _number("low", low, positive=True)
    high = _number("high", high, positive=True)
    reference = _number("reference", reference, positive=True)
    return 100 * (high - low) / reference


def largest_by_magnitude(values):
    """The value of largest magnitude, with its sign; a tie goes to the first."""
    array = _vector("values", values, min_length=1)
    return float(array[int(np.argmax(np.abs(array)))])


def largest(named_values):
    """(name, value) of the largest of a mapping of finite numbers; the first name wins a tie."""
    try:
        items = list(named_values.items())
    except AttributeError:
        raise MeasureError(f"expected a mapping of names to values, got {type(named_values).__name__}") from None
    if not items:
        raise MeasureError("no values to pick the largest from")
    checked = [(name, _number(str(name), value)) for name, value in items]
    best = checked[0]
    for name, value in checked[1:]:
        if value > best[1]:
            best = (name, value)
    return best


def window_mean(t, y, window):
    """Time-weighted mean of y over window, a (start, stop) in seconds inside the record."""
    t, y = _record(t, y)
    try:
        start, stop = window
    except (TypeError, ValueError):
        raise MeasureError(f"window: expected (start, stop), got {window!r}") from None
    start, stop = _number("window start", start), _number("window stop", stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the record {t[0]:g} to {t[-1]:g} s")
    if np.count_nonzero((t >= start) & (t <= stop)) < 3:
        raise MeasureError(f"fewer than three samples from {start:g} to {stop:g} s")
    return _window_mean(t, y, start, stop)


def window_ratio(t, y, window, reference, floor):
    """Mean of y over window over its mean over reference, each a (start, stop) in seconds.

    A reference mean whose magnitude is not above floor raises MeasureError, because the ratio
    of two near-zero levels says nothing.
    """
    floor = _number("floor", floor, positive=True)
    level = window_mean(t, y, window)
    reference_level = window_mean(t, y, reference)
    if abs(reference_level) <= floor:
        raise MeasureError(f"reference level {reference_level:g} is not above {floor:g}")
    return level / reference_level
