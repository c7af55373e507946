"""Post script of the isolation bench: bus swing behind the open isolation switches and the tone at the input.

Run as `python3 -m laumag.isolation` from the project root, in the run folder $SIGNOFF_DIR.
"""

import math
import sys

import numpy as np

from laumag import measure, rawfile
from laumag.post import PostError, figure, node, run_folder

TOGGLE_FREQUENCY = 1e3
WINDOW_START = 2e-3
WINDOW_PERIODS = 3
BUSES = ("xdut.injp", "xdut.injn")

# fit grid and model of the output
GRID_STEP = 20e-9
DRIFT_DEGREE = 2
HARMONICS = 9


def tone_over_drift(time, signal, f0, t_start, periods, degree=DRIFT_DEGREE, harmonics=HARMONICS,
                    step=GRID_STEP):
    """Phasor A exp(j phi) of A cos(2 pi f0 t + phi) in signal, fitted together with a slow drift.

    A femtovolt-level tone sits on the servo's drift after the operating point, and a plain Fourier
    integral takes a ramp of slope a as a tone of a / (pi f0). We therefore fit a polynomial of the
    given degree in time together with the first harmonics of f0, by least squares on a fine uniform
    grid laid over ngspice's own points.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 2:
        raise measure.MeasureError(f"time has {time.size} points and signal {signal.size}")
    t_stop = t_start + periods / f0
    if time[0] > t_start or time[-1] < t_stop * (1 - 1e-9):
        raise measure.MeasureError(f"record spans {time[0]} s to {time[-1]} s, not "
                                   f"{t_start} s to {t_stop} s")
    grid = np.arange(t_start, t_stop, step)
    values = np.interp(grid, time, signal)

    # polynomial on a centred, scaled time axis to keep the columns well conditioned
    scaled = (grid - (t_start + t_stop) / 2) / (t_stop - t_start)
    columns = [scaled ** power for power in range(degree + 1)]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * math.pi * f0 * harmonic * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    cosine, sine = solution[degree + 1], solution[degree + 2]
    return complex(cosine, -sine)


def main():
    folder = run_folder()
    ac = rawfile.read_plot(folder / "isolation_ac.raw", "ac")
    plot = rawfile.read_plot(folder / "isolation.raw", "tran")
    time = plot.scale

    # the ac run drives 1 A across the input, so its output is the transimpedance
    zt = complex(ac["v(outp)"][0] - ac["v(outn)"][0])
    if abs(zt) == 0:
        raise PostError("no transimpedance at 1 kHz")

    inside = (time >= WINDOW_START) & (time <= WINDOW_START + WINDOW_PERIODS / TOGGLE_FREQUENCY)
    for bus in BUSES:
        level = node(plot, bus)[inside]
        figure(f"{bus.split('.')[-1]}_pp", (level.max() - level.min()) * 1e3)

    window = dict(f0=TOGGLE_FREQUENCY, t_start=WINDOW_START, periods=WINDOW_PERIODS)
    output = node(plot, "outp") - node(plot, "outn")
    figure("i_tone_pa", abs(tone_over_drift(time, output, **window) / zt) * 1e12)

    # the input's common mode, which the chain rejects, in nV
    input_level = (node(plot, "inp") + node(plot, "inn")) / 2
    figure("v_cm_tone_nv", abs(tone_over_drift(time, input_level, **window)) * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rawfile.RawFileError, measure.MeasureError, PostError, KeyError) as error:
        print(f"isolation: no figures: {error}", file=sys.stderr)
        sys.exit(1)
