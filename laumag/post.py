"""Post scripts of the benches: read a run's raw file and print its figures.

Run as `python3 -m laumag.post BENCH` from the project root; the run folder is
$SIGNOFF_DIR (the current folder when that is unset). Each figure is printed
as `name = number` in the unit of the specification's row.
"""

import os
import sys
from pathlib import Path

import numpy as np

from laumag import measure, rawfile

NOISE_BAND = (200.0, 30e3)
SIGNAL_FREQUENCY = 1e3
DRIVE_RESISTANCE = 10e6

# every npn13G2 of the chain as (name, collector, base, emitter), node names as
# the vce bench saves them with laumag_chain instantiated as xdut
BIAS = "xdut.xbias."
STAGE1 = "xdut.xstage1."
STAGE2 = "xdut.xstage2."
STAGE3 = "xdut.xstage3."
HBTS = [
    ("bias qa", BIAS + "qa", BIAS + "qa", "0"),
    ("bias qb", BIAS + "qb", BIAS + "qa", BIAS + "eb"),
    ("bias q3", BIAS + "q3", BIAS + "q3", "0"),
    ("bias qv", BIAS + "cv", "xdut.vbase", BIAS + "ev"),
    ("bias qd", BIAS + "dd", "xdut.vbase", "xdut.dump"),
    ("stage1 pair p", "xdut.q1cp", "xdut.vbase", "xdut.inp_cell"),
    ("stage1 pair n", "xdut.q1cn", "xdut.vbase", "xdut.inn_cell"),
    ("stage1 replica", "xdut.vbase", "xdut.vbase", "xdut.ve"),
    ("stage1 qy", STAGE1 + "yd", "xdut.vbase", STAGE1 + "ey"),
    ("stage1 input clamp 1", "xdut.inn_cell", "xdut.inp_cell", "xdut.inp_cell"),
    ("stage1 input clamp 2", "xdut.inp_cell", "xdut.inn_cell", "xdut.inn_cell"),
    ("stage1 load clamp 1", "xdut.c1n", "xdut.c1p", "xdut.c1p"),
    ("stage1 load clamp 2", "xdut.c1p", "xdut.c1n", "xdut.c1n"),
    ("stage1 collector clamp p", "xdut.inp_cell", "xdut.q1cp", "xdut.q1cp"),
    ("stage1 collector clamp n", "xdut.inn_cell", "xdut.q1cn", "xdut.q1cn"),
    ("stage2 pair a", "xdut.c2n", "xdut.c1p", STAGE2 + "e2"),
    ("stage2 pair b", "xdut.c2p", "xdut.c1n", STAGE2 + "e2"),
    ("stage2 clamp 1", "xdut.c2n", "xdut.c2p", "xdut.c2p"),
    ("stage2 clamp 2", "xdut.c2p", "xdut.c2n", "xdut.c2n"),
    ("stage3 pair a", STAGE3 + "c3n", STAGE3 + "b3p", STAGE3 + "e3p"),
    ("stage3 pair b", STAGE3 + "c3p", STAGE3 + "b3n", STAGE3 + "e3n"),
    ("stage3 clamp 1", STAGE3 + "c3n", STAGE3 + "c3p", STAGE3 + "c3p"),
    ("stage3 clamp 2", STAGE3 + "c3p", STAGE3 + "c3n", STAGE3 + "c3n"),
    ("stage3 follower p", STAGE3 + "kp", STAGE3 + "c3p", "outp"),
    ("stage3 follower n", STAGE3 + "kn", STAGE3 + "c3n", "outn"),
]


class PostError(Exception):
    """A run whose figures cannot be computed."""


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def node(plot, name):
    """Voltage of a node; ground is 0."""
    if name == "0":
        return np.zeros(len(plot))
    key = f"v({name})"
    if key not in plot:
        raise PostError(f"node {name} is not in the {plot.name} plot")
    return plot[key]


def noise():
    plot = rawfile.read_plot(run_folder() / "noise.raw", "noise")
    freq = plot.scale
    spectrum = plot["inoise_spectrum"] * 1e12
    # the band's lower edge is the worst point, so it must be on the grid
    low, high = NOISE_BAND
    if abs(freq[0] - low) > 1e-6 * low or freq[-1] < high:
        raise PostError(f"noise sweep spans {freq[0]:g} Hz to {freq[-1]:g} Hz, "
                        f"not {low:g} Hz to at least {high:g} Hz")
    figure("in_max", measure.band_max(freq, spectrum, freq[0], high))
    figure("in_1k", measure.value_at(freq, spectrum, SIGNAL_FREQUENCY))


def transimpedance(plot):
    """Zt and Zin in ohm from the ac bench's plot, the current taken across the 10 Mohm drives."""
    current_in = (plot["v(drive_p)"] - plot["v(inp)"]) / DRIVE_RESISTANCE
    current_out = (plot["v(inn)"] - plot["v(drive_n)"]) / DRIVE_RESISTANCE
    current = (current_in + current_out) / 2
    zt = (plot["v(outp)"] - plot["v(outn)"]) / current
    zin = (plot["v(inp)"] - plot["v(inn)"]) / current
    return zt, zin


def ac():
    plot = rawfile.read_plot(run_folder() / "ac.raw", "ac")
    freq = plot.scale
    zt, zin = transimpedance(plot)
    figure("zt_1k", abs(measure.value_at(freq, zt, SIGNAL_FREQUENCY)) * 1e-6)
    f_low = measure.corner_3db(freq, zt, SIGNAL_FREQUENCY, "low")
    figure("f_low", f_low)
    # The servo's sign shows only in the phase: +45 deg at the corner for the right sign.
    figure("phase_f_low", measure.phase_at(freq, zt, f_low))
    figure("f_high", measure.corner_3db(freq, zt, SIGNAL_FREQUENCY, "high") * 1e-3)
    figure("rin_1k", measure.value_at(freq, zin, SIGNAL_FREQUENCY).real)


def tran():
    plot = rawfile.read_plot(run_folder() / "tran.raw", "tran")
    time = plot.scale
    output = plot["v(outp)"] - plot["v(outn)"]
    injected = (plot["i(vap)"] - plot["i(van)"]) / 2
    window = dict(f0=SIGNAL_FREQUENCY, t_start=2e-3, periods=3)
    output_tone = measure.fundamental(time, output, **window)
    injected_tone = measure.fundamental(time, injected, **window)
    if injected_tone == 0:
        raise PostError("no injected current at 1 kHz")
    ratio = output_tone / injected_tone
    # the sign of the real part keeps an inverted chain from passing
    figure("zt_tran", ratio.real * 1e-6)
    figure("i_tone", abs(injected_tone) * 1e9)


def hbt_extremes(plot):
    """Largest VCE, most negative VBE and lowest VCB of every npn13G2, with the device."""
    largest, smallest_vbe, smallest_vcb = [], [], []
    for name, collector, base, emitter in HBTS:
        vc, vb, ve = (node(plot, net) for net in (collector, base, emitter))
        largest.append((float(np.max(vc - ve)), name))
        smallest_vbe.append((float(np.min(vb - ve)), name))
        smallest_vcb.append((float(np.min(vc - vb)), name))
    return largest, smallest_vbe, smallest_vcb


def report_extremes(largest, smallest_vbe):
    """Print vce_max and vbe_min from (value, device) lists, and the device of each."""
    vce_max, vce_name = max(largest)
    vbe_min, vbe_name = min(smallest_vbe)
    figure("vce_max", measure.worst([value for value, _ in largest], "max"))
    figure("vbe_min", vbe_min)
    print(f"largest VCE {vce_max:.3f} V at {vce_name}; most negative VBE {vbe_min:.3f} V at {vbe_name}")


# the groups whose lowest VCB the vce bench prints; a clamp's VCB is its own diode voltage
VCB_GROUPS = {"vcb_stage1": "stage1 pair", "vcb_stage2": "stage2 pair",
              "vcb_stage3": "stage3 pair", "vcb_follower": "stage3 follower"}
IMPULSE_END = 0.6e-3
RECOVERY_BAND = 10e-3


def vce():
    """VCE, VBE and VCB extremes over the clipped sine and the impulse, and the recovery time."""
    sine = rawfile.read_plot(run_folder() / "vce_sine.raw", "tran")
    impulse = rawfile.read_plot(run_folder() / "vce_impulse.raw", "tran")
    largest, smallest_vbe, smallest_vcb = [], [], []
    for plot in (sine, impulse):
        vce_list, vbe_list, vcb_list = hbt_extremes(plot)
        largest += vce_list
        smallest_vbe += vbe_list
        smallest_vcb += vcb_list
    report_extremes(largest, smallest_vbe)
    figure("ve1_min", measure.worst([node(sine, "xdut.inp_cell")[0], node(sine, "xdut.inn_cell")[0]], "min"))
    for key, group in VCB_GROUPS.items():
        figure(key, measure.worst([value for value, name in smallest_vcb if name.startswith(group)], "min"))

    # recovery from the end of the impulse to within 10 mV of the operating point
    output = node(impulse, "outp") - node(impulse, "outn")
    try:
        recovery = measure.settle_time(impulse.scale, output, output[0], RECOVERY_BAND, IMPULSE_END)
    except measure.MeasureError as error:
        print(f"no recovery within the run: {error}")
        figure("recovered", 0)
        return
    figure("recovered", 1)
    figure("t_recover_ms", recovery * 1e3)


def vcetrim():
    largest = []
    for code in (0, 15):
        plot = rawfile.read_plot(run_folder() / f"vce_trim{code:02d}.raw", "tran")
        largest.extend((value, f"{name} at trim {code}") for value, name in hbt_extremes(plot)[0])
    vce_max, vce_name = max(largest)
    figure("vce_max", measure.worst([value for value, _ in largest], "max"))
    print(f"largest VCE {vce_max:.3f} V at {vce_name}")


def wrap_degrees(angle):
    """An angle in degrees, brought into (-180, 180]."""
    return float(180.0 - (180.0 - angle) % 360.0)


def servo():
    """Phase margin of the servo loop, broken in antiphase at the servo inputs."""
    plot = rawfile.read_plot(run_folder() / "servo.raw", "ac")
    freq = plot.scale
    returned = plot["v(outp)"] - plot["v(outn)"]
    injected = plot["v(servop)"] - plot["v(servon)"]
    loop_gain = -returned / injected
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1.0
    if not above[0] or above[-1]:
        raise PostError("loop gain does not cross unity inside the swept band")
    index = int(np.flatnonzero(~above)[0])
    if np.any(above[index:]):
        raise PostError("loop gain crosses unity more than once")
    # unity crossing, interpolated in log f and log |T|
    f0, f1 = np.log(freq[index - 1]), np.log(freq[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    crossing = float(np.exp(f0 + (0.0 - m0) / (m1 - m0) * (f1 - f0)))
    # The margin is wrapped into (-180, 180], so a loop of the wrong sign reads about -90 deg, not 270.
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = float(np.interp(np.log(crossing), np.log(freq), phase))
    figure("pm", wrap_degrees(180.0 + np.degrees(phase_at)))
    figure("f_unity", crossing)


def thd():
    plot = rawfile.read_plot(run_folder() / "thd.raw", "tran")
    output = plot["v(outp)"] - plot["v(outn)"]
    window = dict(f0=SIGNAL_FREQUENCY, t_start=4e-3, periods=3)
    figure("thd", measure.thd_db(plot.scale, output, **window))
    figure("vout_pp", 2 * abs(measure.fundamental(plot.scale, output, **window)))


def supply():
    """The corner's supply from signoff's environment."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError("SIGNOFF_VDD is not set, so the supply is unknown")
    return float(text)


TRIM_SLOT = 20e-6
TRIM_WINDOW = 5e-6
INJ_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
INJ_SLOT = 20e-6


def slot_means(plot, trace, slots, slot_length, window, what):
    """Mean of trace over the last window of each of a stepped transient's slots.

    The last 2% of each slot is left out, so no mean reaches the next edge.
    """
    time = plot.scale
    if time[-1] < slots * slot_length * (1 - 1e-6):
        raise PostError(f"{what} transient ends at {time[-1]:g} s, before its last slot")
    means = []
    for slot in range(slots):
        end = (slot + 1) * slot_length
        inside = (time >= end - window) & (time <= end - 0.02 * slot_length)
        if np.count_nonzero(inside) < 5:
            raise PostError(f"too few points to read {what} slot {slot}")
        means.append(float(np.mean(trace[inside])))
    return np.array(means)


TRIM_CODES = 16
TRIM_MID = 8
# printed for both step figures when the steps change sign, so that both rows fail
TRIM_REVERSED = 1000.0


def trim_steps(levels):
    """Step figures of a trim in mV from its levels in V, code 0 first.

    Returns (step_min, step_max, span, reversed). When every step between
    adjacent codes has the sign of the span, step_min and step_max are the
    smallest and largest step magnitude. Otherwise the trim is not monotonic,
    step_min reads -TRIM_REVERSED and step_max +TRIM_REVERSED, and reversed
    counts the steps against the span (a step of exactly zero counts too).
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise PostError(f"trim levels must be at least two finite numbers, got {levels!r}")
    steps = np.diff(levels) * 1e3
    span = (levels[-1] - levels[0]) * 1e3
    along = steps * np.sign(span)
    reversed_steps = int(np.count_nonzero(along <= 0.0))
    if reversed_steps:
        return -TRIM_REVERSED, TRIM_REVERSED, abs(span), reversed_steps
    return float(np.min(along)), float(np.max(along)), abs(span), 0


def trim():
    """Output common mode and offset at each code of the stepped trim transient (one code a slot)."""
    half = supply() / 2
    plot = rawfile.read_plot(run_folder() / "trim.raw", "tran")
    common = (plot["v(outp)"] + plot["v(outn)"]) / 2 - half
    levels = slot_means(plot, common, TRIM_CODES, TRIM_SLOT, TRIM_WINDOW, "trim")
    offsets = slot_means(plot, plot["v(outp)"] - plot["v(outn)"], TRIM_CODES, TRIM_SLOT, TRIM_WINDOW,
                         "trim offset")
    code = int(np.argmin(np.abs(levels)))
    figure("cm_err", levels[code] * 1e3)
    figure("code", code)
    figure("cm_mid", levels[TRIM_MID] * 1e3)

    step_min, step_max, span, reversed_steps = trim_steps(levels)
    figure("step_min", step_min)
    figure("step_max", step_max)
    figure("span", span)
    figure("reversed", reversed_steps)
    figure("offset_mid", offsets[TRIM_MID] * 1e3)
    print("common mode by code (mV): " + " ".join(f"{level * 1e3:.2f}" for level in levels))


def inj():
    """Bit weights and full scale in nA from the stepped-code transient (INJ_CODES, one a slot)."""
    plot = rawfile.read_plot(run_folder() / "inj.raw", "tran")
    delivered = (plot["i(vap)"] - plot["i(van)"]) / 2 * 1e9
    means = slot_means(plot, delivered, len(INJ_CODES), INJ_SLOT, INJ_SLOT / 4, "injector")
    level = dict(zip(INJ_CODES, means))
    for bit in range(6):
        figure(f"i_bit{bit}", level[2 ** bit] - level[0])
    figure("i_fs", level[63] - level[0])


STARTUP_BAND = 10e-3


def startup():
    """Largest VCE through power-up, and whether and when the outputs reach the operating point.

    Both the differential and the common mode must end within 10 mV of the
    fresh operating point at full supply; the time is the later of the two.
    """
    reference = rawfile.read_plot(run_folder() / "startup_op.raw", "op")
    plot = rawfile.read_plot(run_folder() / "startup.raw", "tran")

    largest, smallest_vbe, _ = hbt_extremes(plot)
    report_extremes(largest, smallest_vbe)

    reference_p, reference_n = (float(np.real(reference[f"v({net})"][0])) for net in ("outp", "outn"))
    outp, outn = node(plot, "outp"), node(plot, "outn")
    times = []
    try:
        for trace, level in ((outp - outn, reference_p - reference_n),
                             ((outp + outn) / 2, (reference_p + reference_n) / 2)):
            times.append(measure.settle_time(plot.scale, trace, level, STARTUP_BAND, plot.scale[0]))
    except measure.MeasureError as error:
        print(f"operating point not reached: {error}")
        figure("reached", 0)
        return
    figure("reached", 1)
    figure("t_start_ms", max(times) * 1e3)


BENCHES = {"noise": noise, "ac": ac, "tran": tran, "vce": vce, "servo": servo,
           "thd": thd, "trim": trim, "vcetrim": vcetrim, "inj": inj, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m laumag.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (rawfile.RawFileError, measure.MeasureError, PostError, KeyError) as error:
        print(f"{argv[1]}: no figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
