import math

import numpy as np
import pytest

from laumag import measure
from laumag.measure import MeasureError

F0 = 1e3
PERIOD = 1.0 / F0


def uneven_time(stop, step, seed=7):
    """Time axis with random steps between step/10 and step, like ngspice's."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(step / 10.0, step, size=int(3 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def band_pass(freq, f_low, f_high):
    s = 1j * freq
    return (s / f_low) / (1.0 + s / f_low) / (1.0 + s / f_high)


def exact_corner(f_low, f_high, f_ref, start, stop):
    """Bisection on the analytic response, in log frequency."""
    target = abs(band_pass(f_ref, f_low, f_high)) / math.sqrt(2.0)
    rising = abs(band_pass(start, f_low, f_high)) < target
    low, high = math.log(start), math.log(stop)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (abs(band_pass(math.exp(middle), f_low, f_high)) < target) == rising:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


# phasors

def test_fundamental_amplitude_and_phase():
    time = uneven_time(5 * PERIOD, PERIOD / 60)
    signal = 0.37 + 1.5 * np.cos(2 * math.pi * F0 * time + 0.6)
    phasor = measure.fundamental(time, signal, F0, PERIOD, 3)
    assert isinstance(phasor, complex)
    assert abs(phasor) == pytest.approx(1.5, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.6, abs=2e-3)


def test_fundamental_sign_and_reference():
    time = uneven_time(4 * PERIOD, PERIOD / 80, seed=11)
    plus = measure.fundamental(time, 2.0 * np.cos(2 * math.pi * F0 * time), F0, 0.5e-3, 3)
    minus = measure.fundamental(time, -1.0 * np.cos(2 * math.pi * F0 * time), F0, 0.5e-3, 3)
    sine = measure.fundamental(time, np.sin(2 * math.pi * F0 * time), F0, 0.5e-3, 3)
    assert plus == pytest.approx(2.0, abs=2e-3)
    assert minus / plus == pytest.approx(-0.5, abs=1e-3)
    assert sine == pytest.approx(-1j, abs=2e-3)


def test_fundamental_ignores_other_tones():
    time = uneven_time(3 * PERIOD, PERIOD / 100, seed=3)
    signal = np.cos(2 * math.pi * F0 * time) + 0.5 * np.cos(2 * math.pi * 3 * F0 * time + 1.0)
    assert measure.fundamental(time, signal, F0, 0.0, 3) == pytest.approx(1.0, abs=2e-3)


def test_fundamental_window_not_covered():
    time = uneven_time(3 * PERIOD, PERIOD / 50)
    signal = np.cos(2 * math.pi * F0 * time)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.fundamental(time, signal, F0, 1.5 * PERIOD, 2)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.fundamental(time + 1e-4, signal, F0, 0.0, 2)


@pytest.mark.parametrize("periods", [0, 1.5, -2, True])
def test_fundamental_needs_whole_periods(periods):
    time = uneven_time(3 * PERIOD, PERIOD / 50)
    with pytest.raises(MeasureError, match="whole number"):
        measure.fundamental(time, np.cos(2 * math.pi * F0 * time), F0, 0.0, periods)


def test_fundamental_coarse_steps():
    time = np.linspace(0.0, 3 * PERIOD, 31)
    with pytest.raises(MeasureError, match="maxstep"):
        measure.fundamental(time, np.cos(2 * math.pi * F0 * time), F0, 0.0, 2)


def test_fundamental_bad_input():
    time = uneven_time(3 * PERIOD, PERIOD / 50)
    signal = np.cos(2 * math.pi * F0 * time)
    signal[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.fundamental(time, signal, F0, 0.0, 2)
    with pytest.raises(MeasureError, match="backward"):
        measure.fundamental(time[::-1], np.cos(time), F0, 0.0, 2)


def test_thd_of_known_harmonics():
    time = uneven_time(4 * PERIOD, PERIOD / 400, seed=5)
    omega = 2 * math.pi * F0
    signal = (0.8 * np.cos(omega * time)
              + 0.008 * np.cos(2 * omega * time + 0.3)
              + 0.004 * np.sin(3 * omega * time))
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.thd_db(time, signal, F0, PERIOD, 3) == pytest.approx(expected, abs=0.02)
    assert measure.thd_db(time, signal, F0, PERIOD, 3, harmonics=(3,)) == pytest.approx(
        20 * math.log10(0.005), abs=0.02)


def test_thd_step_limit_follows_highest_harmonic():
    time = uneven_time(3 * PERIOD, PERIOD / 50)
    signal = np.cos(2 * math.pi * F0 * time)
    measure.fundamental(time, signal, F0, 0.0, 2)
    with pytest.raises(MeasureError, match="maxstep"):
        measure.thd_db(time, signal, F0, 0.0, 2)


# frequency axis

FREQ = np.logspace(0, 7, 141)


@pytest.mark.parametrize("f_low, f_high", [(20.0, 390e3), (35.0, 150e3)])
def test_corner_both_sides(f_low, f_high):
    magnitude = np.abs(band_pass(FREQ, f_low, f_high))
    low = measure.corner_3db(FREQ, magnitude, 1e3, "low")
    high = measure.corner_3db(FREQ, magnitude, 1e3, "high")
    assert low == pytest.approx(exact_corner(f_low, f_high, 1e3, 1.0, 1e3), rel=5e-3)
    assert high == pytest.approx(exact_corner(f_low, f_high, 1e3, 1e3, 1e7), rel=5e-3)
    assert low == pytest.approx(f_low, rel=0.01)
    assert high == pytest.approx(f_high, rel=0.01)


def test_corner_accepts_complex_response():
    response = band_pass(FREQ, 20.0, 390e3)
    assert measure.corner_3db(FREQ, response, 1e3, "low") == pytest.approx(20.0, rel=0.01)


def test_corner_not_crossed():
    magnitude = np.abs(band_pass(FREQ, 20.0, 390e3))
    with pytest.raises(MeasureError, match="never falls"):
        measure.corner_3db(FREQ[FREQ > 30.0], magnitude[FREQ > 30.0], 1e3, "low")
    with pytest.raises(MeasureError, match="never falls"):
        measure.corner_3db(FREQ[FREQ < 2e5], magnitude[FREQ < 2e5], 1e3, "high")


def test_corner_bad_side_and_axis():
    magnitude = np.abs(band_pass(FREQ, 20.0, 390e3))
    with pytest.raises(MeasureError, match="side"):
        measure.corner_3db(FREQ, magnitude, 1e3, "upper")
    with pytest.raises(MeasureError, match="not increasing"):
        measure.corner_3db(FREQ[::-1], magnitude[::-1], 1e3, "low")
    with pytest.raises(MeasureError, match="outside"):
        measure.corner_3db(FREQ, magnitude, 1e8, "low")


# phase at the lower corner

def high_pass(freq, f_low, sign):
    s = 1j * freq / f_low
    return sign * s / (1.0 + s) / (1.0 + 1j * freq / 390e3)


@pytest.mark.parametrize("sign, expected", [(1, 45.0), (-1, -135.0)])
def test_phase_at_the_lower_corner_of_either_sign(sign, expected):
    response = high_pass(FREQ, 20.0, sign)
    corner = measure.corner_3db(FREQ, response, 1e3, "low")
    assert measure.phase_at(FREQ, response, corner) == pytest.approx(expected, abs=0.1)


def test_phase_at_the_corner_of_a_right_half_plane_pole():
    # a servo loop of the wrong sign leaves the magnitude alone and puts its pole at +20 Hz
    response = (1j * FREQ / 20.0) / (1j * FREQ / 20.0 - 1.0)
    corner = measure.corner_3db(FREQ, response, 1e3, "low")
    assert corner == pytest.approx(20.0, rel=0.01)
    assert measure.phase_at(FREQ, response, corner) == pytest.approx(-45.0, abs=0.1)


def test_phase_at_between_grid_points_and_at_the_wrap():
    freq = np.array([10.0, 100.0, 1000.0])
    response = np.exp(1j * np.radians([170.0, -170.0, -150.0]))
    # 170 deg to -170 deg is a 20 deg turn through 180 deg, not 340 deg back
    assert measure.phase_at(freq, response, math.sqrt(10.0 * 100.0)) == pytest.approx(180.0)
    assert measure.phase_at(freq, response, 1000.0) == pytest.approx(-150.0)
    assert measure.phase_at(freq, response, 10.0) == pytest.approx(170.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.phase_at(freq, response, 5.0)
    with pytest.raises(MeasureError, match="zero"):
        measure.phase_at(freq, np.array([1.0, 0.0, 1.0]) + 0j, 50.0)


def test_value_at_log_interpolation():
    freq = np.array([100.0, 1e4, 1e5])
    values = np.array([2.0, 6.0, 1.0])
    assert measure.value_at(freq, values, 1e3) == pytest.approx(4.0)
    assert measure.value_at(freq, values, 100.0) == pytest.approx(2.0)
    assert measure.value_at(freq, values * (1 - 1j), 1e3) == pytest.approx(4.0 - 4.0j)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(freq, values, 99.0)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.value_at(freq[:1], values[:1], 100.0)


def test_band_max():
    freq = np.array([100.0, 200.0, 1e3, 30e3, 40e3])
    values = np.array([50.0, 8.0, 9.0, 7.0, 60.0])
    assert measure.band_max(freq, values, 200.0, 30e3) == 9.0
    assert measure.band_max(freq, values, 150.0, 250.0) == 8.0
    with pytest.raises(MeasureError, match="no points"):
        measure.band_max(freq, values, 300.0, 900.0)
    with pytest.raises(MeasureError, match="empty"):
        measure.band_max(freq, values, 30e3, 200.0)
    with pytest.raises(MeasureError, match="not finite"):
        measure.band_max(freq, np.array([1.0, np.nan, 2.0, 3.0, 4.0]), 200.0, 30e3)
    with pytest.raises(MeasureError, match="not increasing"):
        measure.band_max(freq[[0, 2, 1, 3, 4]], values, 200.0, 30e3)


# worst case over corners

@pytest.mark.parametrize("values", [[3.5, -1.0, 2.0], [2.0, -1.0, 3.5]])
def test_worst_in_either_order(values):
    assert measure.worst(values, "max") == 3.5
    assert measure.worst(values, "min") == -1.0


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="no figures"):
        measure.worst([], "max")
    with pytest.raises(MeasureError, match="not finite"):
        measure.worst([1.0, float("nan"), 2.0], "min")
    with pytest.raises(MeasureError, match="sense"):
        measure.worst([1.0], "largest")


def test_settle_time_of_known_exponential():
    # 1 V step decaying with tau = 1 ms: inside 10 mV after tau * ln(100)
    time = np.linspace(0.0, 20e-3, 20001)
    signal = np.exp(-time / 1e-3)
    settled = measure.settle_time(time, signal, 0.0, 0.01, 0.0)
    assert settled == pytest.approx(1e-3 * math.log(100.0), rel=1e-4)
    # counted from start, not from zero
    assert measure.settle_time(time, signal, 0.0, 0.01, 2e-3) == pytest.approx(
        1e-3 * math.log(100.0) - 2e-3, rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    # a ringing signal that re-enters and leaves the band: only the last exit counts
    time = np.linspace(0.0, 10e-3, 10001)
    signal = 0.05 * np.exp(-time / 2e-3) * np.cos(2 * math.pi * 1e3 * time) + 1.0
    settled = measure.settle_time(time, signal, 1.0, 0.005, 0.0)
    error = np.abs(signal - 1.0)
    assert np.all(error[time > settled + 1e-6] <= 0.005)
    assert error[time < settled].max() > 0.005
    assert 3e-3 < settled < 5e-3


def test_settle_time_already_settled_and_never_settled():
    time = np.linspace(0.0, 1.0, 101)
    assert measure.settle_time(time, np.full(101, 0.5), 0.5, 0.01, 0.0) == 0.0
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.linspace(0.0, 1.0, 101), 0.0, 0.01, 0.0)


def test_settle_time_bad_input():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros(10), 0.0, 0.01, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time[::-1], np.zeros(11), 0.0, 0.01, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros(11), 0.0, -0.01, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros(11), 0.0, 0.01, 2.0)
    signal = np.zeros(11)
    signal[4] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal, 0.0, 0.01, 0.0)
