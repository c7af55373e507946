import math

import numpy as np
import pytest

from laumag import isolation, measure

F0 = 1e3


def uneven_time(start, stop, step, seed=11):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(step / 10.0, step, size=int(3 * (stop - start) / step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def square(time, amplitude, delay):
    """Square wave of the given peak amplitude at F0 with its edges delay after whole half periods."""
    return amplitude * np.where(((time - delay) * F0) % 1.0 < 0.5, 1.0, -1.0)


def test_square_wave_on_a_ramp_gives_its_fundamental():
    # a 2 nV square wave on a 2 mV/s ramp, which a plain Fourier integral reads as a 0.6 uV tone
    amplitude, slope = 2e-9, 2.0
    time = uneven_time(0.0, 5e-3, 2e-6)
    signal = square(time, amplitude, 0.5e-3) + slope * time + 1.65
    tone = isolation.tone_over_drift(time, signal, F0, 2e-3, 3)
    assert abs(tone) == pytest.approx(4 / math.pi * amplitude, rel=0.01)
    plain = measure.fundamental(time, signal, F0, 2e-3, 3)
    assert abs(plain) > 100 * abs(tone)


def test_phase_follows_the_cosine_convention():
    time = uneven_time(0.0, 5e-3, 1e-6)
    phase = 0.7
    signal = 3e-9 * np.cos(2 * math.pi * F0 * time + phase) + 1e-6 * (time / 5e-3) ** 2
    tone = isolation.tone_over_drift(time, signal, F0, 2e-3, 3)
    assert abs(tone) == pytest.approx(3e-9, rel=1e-3)
    assert np.angle(tone) == pytest.approx(phase, abs=1e-3)


def test_record_shorter_than_the_window_fails():
    time = uneven_time(0.0, 4e-3, 2e-6)
    with pytest.raises(measure.MeasureError):
        isolation.tone_over_drift(time, np.zeros_like(time), F0, 2e-3, 3)
