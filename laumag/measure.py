"""Figures from simulated curves: band maxima, -3 dB corners, phases, phasors, THD, settling."""

import math

import numpy as np

# 1/sqrt(2) in dB
DROP_3DB = 20.0 * math.log10(math.sqrt(2.0))

# coarsest time step accepted, in periods of the highest frequency analysed
MAX_STEP_PERIODS = 1.0 / 20.0


class MeasureError(Exception):
    """No honest figure can be taken from the curve."""


# input checks

def _array(values, name, allow_complex=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if np.iscomplexobj(array):
        if not allow_complex:
            raise MeasureError(f"{name} is complex; take abs() or .real first")
    elif not np.issubdtype(array.dtype, np.number) or array.dtype == bool:
        raise MeasureError(f"{name} is not numeric ({array.dtype})")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name} is not finite at index {bad} ({array[bad]})")
    return array.astype(complex if np.iscomplexobj(array) else float)


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} = {number} is not finite")
    return number


def _frequency_axis(freq, values, allow_complex=False, minimum=2):
    freq = _array(freq, "freq")
    values = _array(values, "values", allow_complex)
    if freq.size != values.size:
        raise MeasureError(f"freq has {freq.size} points but values has {values.size}")
    if freq.size < minimum:
        raise MeasureError(f"{freq.size} frequency points, need at least {minimum}")
    if freq[0] <= 0.0:
        raise MeasureError(f"frequency axis starts at {freq[0]} Hz; it must be positive")
    if np.any(np.diff(freq) <= 0.0):
        bad = int(np.flatnonzero(np.diff(freq) <= 0.0)[0])
        raise MeasureError(f"frequency axis is not increasing at index {bad + 1}")
    return freq, values


# frequency domain

def band_max(freq, values, f_low, f_high):
    """Largest value at the points with f_low <= f <= f_high."""
    freq, values = _frequency_axis(freq, values, minimum=1)
    f_low = _number(f_low, "f_low")
    f_high = _number(f_high, "f_high")
    if not f_low <= f_high:
        raise MeasureError(f"band {f_low} Hz to {f_high} Hz is empty")
    inside = (freq >= f_low) & (freq <= f_high)
    if not np.any(inside):
        raise MeasureError(f"no points between {f_low} Hz and {f_high} Hz "
                           f"(axis spans {freq[0]} Hz to {freq[-1]} Hz)")
    return float(np.max(values[inside]))


def value_at(freq, values, f):
    """Value at f, interpolated linearly in log frequency (real or complex)."""
    freq, values = _frequency_axis(freq, values, allow_complex=True)
    f = _number(f, "f")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f} Hz lies outside the axis ({freq[0]} Hz to {freq[-1]} Hz)")
    log_freq = np.log(freq)
    log_f = math.log(f)
    if np.iscomplexobj(values):
        return complex(np.interp(log_f, log_freq, values.real)
                       + 1j * np.interp(log_f, log_freq, values.imag))
    return float(np.interp(log_f, log_freq, values))


def corner_3db(freq, magnitude, f_ref, side):
    """Frequency where the magnitude first falls 3 dB below its value at f_ref.

    side "low" searches downward from f_ref and "high" upward. The crossing
    is interpolated linearly in log frequency and dB. A complex magnitude is
    taken as its absolute value.
    """
    if side not in ("low", "high"):
        raise MeasureError(f"side must be 'low' or 'high', not {side!r}")
    freq, magnitude = _frequency_axis(freq, magnitude, allow_complex=True)
    magnitude = np.abs(magnitude)
    if np.any(magnitude <= 0.0):
        raise MeasureError("magnitude has a zero, so it has no dB value")
    level = 20.0 * np.log10(magnitude)
    f_ref = _number(f_ref, "f_ref")
    level_ref = value_at(freq, level, f_ref)
    target = level_ref - DROP_3DB

    # walk away from f_ref, starting at f_ref itself
    if side == "high":
        beyond = freq > f_ref
        path_f = np.concatenate(([f_ref], freq[beyond]))
        path_level = np.concatenate(([level_ref], level[beyond]))
    else:
        beyond = freq < f_ref
        path_f = np.concatenate(([f_ref], freq[beyond][::-1]))
        path_level = np.concatenate(([level_ref], level[beyond][::-1]))
    below = np.flatnonzero(path_level <= target)
    if below.size == 0:
        raise MeasureError(f"magnitude never falls 3 dB below its {f_ref} Hz value on the "
                           f"{side} side (searched to {path_f[-1]} Hz)")
    index = int(below[0])

    # the -3 dB point itself
    f_near, f_far = math.log(path_f[index - 1]), math.log(path_f[index])
    level_near, level_far = path_level[index - 1], path_level[index]
    fraction = (level_near - target) / (level_near - level_far)
    return float(math.exp(f_near + fraction * (f_far - f_near)))


def phase_at(freq, values, f):
    """Phase in degrees, in (-180, 180], of a complex response at f.

    The phase is interpolated linearly in log frequency between the two grid
    points around f, taking the shorter way round between them, so the grid
    must be fine enough that the phase moves less than 180 degrees a step.
    """
    freq, values = _frequency_axis(freq, values, allow_complex=True)
    f = _number(f, "f")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f} Hz lies outside the axis ({freq[0]} Hz to {freq[-1]} Hz)")
    if np.any(values == 0.0):
        raise MeasureError("response has a zero, so it has no phase there")
    upper = min(int(np.searchsorted(freq, f)), freq.size - 1)
    lower = max(upper - 1, 0)
    angle_lower = float(np.angle(values[lower]))
    turn = float(np.angle(values[upper] / values[lower]))
    span = math.log(freq[upper]) - math.log(freq[lower])
    fraction = 0.0 if span == 0.0 else (math.log(f) - math.log(freq[lower])) / span
    degrees = math.degrees(angle_lower + fraction * turn)
    return float(180.0 - (180.0 - degrees) % 360.0)


# time domain

def _segment_weights(z):
    """Integrals of exp(z s) and s exp(z s) over s in [0, 1], elementwise."""
    small = np.abs(z) < 0.1
    zero_order = np.empty_like(z)
    first_order = np.empty_like(z)

    # series near zero, where the closed forms cancel
    zs = z[small]
    term = np.ones_like(zs)
    sum_zero = np.zeros_like(zs)
    sum_first = np.zeros_like(zs)
    for n in range(12):
        sum_zero += term / (n + 1)
        sum_first += term / (n + 2)
        term = term * zs / (n + 1)
    zero_order[small] = sum_zero
    first_order[small] = sum_first

    zl = z[~small]
    exponential = np.exp(zl)
    zero_order[~small] = (exponential - 1.0) / zl
    first_order[~small] = (exponential * (zl - 1.0) + 1.0) / zl**2
    return zero_order, first_order


def _window(time, signal, f0, t_start, periods):
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.size != signal.size:
        raise MeasureError(f"time has {time.size} points but signal has {signal.size}")
    if time.size < 2:
        raise MeasureError(f"{time.size} time points, need at least 2")
    if np.any(np.diff(time) < 0.0):
        bad = int(np.flatnonzero(np.diff(time) < 0.0)[0])
        raise MeasureError(f"time axis goes backward at index {bad + 1}")
    f0 = _number(f0, "f0")
    if f0 <= 0.0:
        raise MeasureError(f"f0 = {f0} Hz must be positive")
    t_start = _number(t_start, "t_start")
    try:
        whole = not isinstance(periods, bool) and float(periods).is_integer() and periods >= 1
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise MeasureError(f"periods = {periods!r} must be a whole number of at least 1")
    periods = int(periods)

    # the record must cover the window, to within a rounding of the end time
    t_stop = t_start + periods / f0
    slack = 1e-9 / f0
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise MeasureError(f"record spans {time[0]} s to {time[-1]} s, which does not cover "
                           f"{periods} periods of {f0} Hz from {t_start} s "
                           f"(to {t_stop} s)")
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(points, time, signal)
    return points, values, f0, periods


def _phasors(time, signal, f0, t_start, periods, harmonics):
    points, values, f0, periods = _window(time, signal, f0, t_start, periods)
    highest = f0 * max(harmonics)
    step = float(np.max(np.diff(points)))
    if step > MAX_STEP_PERIODS / highest:
        raise MeasureError(f"largest time step {step} s is coarser than 1/20 of the period "
                           f"at {highest} Hz; limit the transient step (maxstep)")
    width = np.diff(points)
    start_values = values[:-1]
    slope_values = np.diff(values)
    duration = periods / f0
    result = []
    for harmonic in harmonics:
        omega = 2.0 * math.pi * f0 * harmonic
        zero_order, first_order = _segment_weights(-1j * omega * width)
        integral = np.sum(width * np.exp(-1j * omega * points[:-1])
                          * (start_values * zero_order + slope_values * first_order))
        result.append(complex(2.0 * integral / duration))
    return result


def fundamental(time, signal, f0, t_start, periods):
    """Phasor A exp(j phi) of the tone A cos(2 pi f0 t + phi) in signal.

    The window is `periods` whole periods from t_start, and the phase refers
    to t = 0, so phasors of different signals in one run compare directly.
    The signal is taken as linear between ngspice's own (uneven) time points
    and the Fourier integral over each step is exact for that line, so no
    resampling is needed. A straight-line fit loses about (pi/N)^2/3 of the
    amplitude with N points per period, so the largest step must be below
    1/20 of the period (0.8% at that limit); set the transient maxstep to
    period/100 or finer for figures good to 0.05%.
    """
    return _phasors(time, signal, f0, t_start, periods, (1,))[0]


def thd_db(time, signal, f0, t_start, periods, harmonics=(2, 3, 4, 5)):
    """THD in dBc: root sum of the harmonic amplitudes over the fundamental.

    The phasors come from the same window and integration as fundamental(),
    and the step limit applies to the highest harmonic.
    """
    try:
        orders = [int(order) for order in harmonics]
    except (TypeError, ValueError):
        raise MeasureError(f"harmonics = {harmonics!r} must be whole numbers") from None
    if not orders or min(orders) < 2 or len(set(orders)) != len(orders):
        raise MeasureError(f"harmonics = {harmonics!r} must be distinct orders of 2 or more")
    phasors = _phasors(time, signal, f0, t_start, periods, [1] + orders)
    base = abs(phasors[0])
    if base == 0.0:
        raise MeasureError(f"signal has no component at {f0} Hz")
    distortion = math.sqrt(sum(abs(phasor) ** 2 for phasor in phasors[1:]))
    if distortion == 0.0:
        raise MeasureError("harmonics are exactly zero, so THD in dB is not finite")
    return float(20.0 * math.log10(distortion / base))


# corners and samples

def worst(values, sense):
    """Largest (sense "max") or smallest (sense "min") of a list of figures."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
    try:
        figures = [_number(value, "figure") for value in values]
    except TypeError:
        raise MeasureError("values must be a list of numbers") from None
    if not figures:
        raise MeasureError("no figures to choose from")
    return float(max(figures) if sense == "max" else min(figures))


def settle_time(time, signal, reference, tolerance, start):
    """Time from start until the signal stays within tolerance of reference to the end.

    The last excursion is interpolated linearly to the tolerance band. A signal
    still outside the band at its last sample has not settled, which is an error.
    """
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.size != signal.size:
        raise MeasureError(f"time has {time.size} points but signal has {signal.size}")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError("time axis is not increasing")
    reference = _number(reference, "reference")
    tolerance = _number(tolerance, "tolerance")
    start = _number(start, "start")
    if tolerance <= 0.0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} s is outside the run ({time[0]} to {time[-1]} s)")

    error = np.abs(signal - reference)
    if error[-1] > tolerance:
        raise MeasureError(f"still {error[-1]:.4g} from the reference at {time[-1]:.4g} s, "
                           f"outside the {tolerance:.4g} band")
    outside = np.flatnonzero((error > tolerance) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)
