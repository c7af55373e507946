"""Small-signal model of the Laumag chain, from parameters that block runs supply.

Every quantity is differential unless its name says otherwise. The input
current i_d enters inp and leaves inn; each half-circuit sees it on its
emitter node, with vbase as the differential ground. Parameters are a dict
(see PARAMETERS), in SI units.
"""

import math

import numpy as np

from laumag import measure

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CELSIUS = 273.15

# the loop as the specification models it, resistance noiseless
LOOP_RESISTANCE = 10.0
LOOP_INDUCTANCE = 0.1

# input wiring per side, between the pin and the 32 emitters (top level, high sheet)
WIRE_RESISTANCE = 0.092
WIRE_TC1 = 3.5e-3

PARAMETERS = {
    "temp_c": "junction temperature",
    "ic1": "stage-1 collector current of one side (32 devices)",
    "alpha1": "stage-1 common-base current gain, IC / IE",
    "re1": "small-signal resistance into one side's emitters",
    "re_resistor": "emitter resistor RE of one side",
    "rl1": "load resistor RL1 of one side",
    "rin2": "stage-2 differential input resistance at its collectors' level",
    "cin2": "stage-2 differential input capacitance (Miller), at 1 kHz",
    "a2": "stage-2 differential gain, c1 to c2, with stage 3 as its load",
    "f2": "corner of the stage-2 gain driven from a source",
    "a3": "stage-3 differential gain, c2 to the outputs, into the next stage's input",
    "f3": "corner of the stage-3 gain",
    "k_att": "servo attenuator ratio",
    "w_int": "servo integrator constant Gm_ota / C_int, in rad/s",
    "gm_t": "servo transconductance, (i_qp - i_qn) / 2 per volt of (vintp - vintn)",
    "noise_freq": "frequency grid of the measured noise spectra",
    "s_re": "current noise PSD of one RE at its bias, per side",
    "s_rl1": "current noise PSD of one RL1 at its bias, per side",
    "s_base": "base noise current PSD of one side's 32 pair devices",
    "s_servo": "PSD of the servo's differential output current i_qp - i_qn",
    "s_stage2": "PSD of stages 2 and 3 referred to a differential voltage at c1",
    "i_feed": "injector ladder feed current",
    "ladder": "share of the feed that each bit steers, bit 0 first",
}


def thermal_voltage(temp_c):
    """kT/q at the junction temperature."""
    return BOLTZMANN * (temp_c + CELSIUS) / ELECTRON


def parallel(*impedances):
    return 1.0 / sum(1.0 / z for z in impedances)


def loop_impedance(f):
    """The loop across the input: 10 ohm in series with 100 mH."""
    return LOOP_RESISTANCE + 2j * math.pi * np.asarray(f, dtype=float) * LOOP_INDUCTANCE


def wire_resistance(temp_c):
    """Input wiring of one side at the junction temperature."""
    return WIRE_RESISTANCE * (1 + WIRE_TC1 * (temp_c - 27.0))


def emitter_node_impedance(f, p, source="loop"):
    """Z_E, what one side's emitter node sees besides its transistors: RE and half the source."""
    if source == "loop":
        half = loop_impedance(f) / 2 + wire_resistance(p["temp_c"])
        return parallel(p["re_resistor"], half)
    return p["re_resistor"] + 0 * np.asarray(f, dtype=float)


def current_gain(f, p, source="loop"):
    """G = alpha RE||Zs / (RE||Zs + re), the share of the input current that reaches the collectors."""
    z_e = emitter_node_impedance(f, p, source)
    return p["alpha1"] * z_e / (z_e + p["re1"])


def stage2_input(f, p):
    """Differential input impedance of stage 2, Rin2 in parallel with its Miller capacitance."""
    omega = 2 * math.pi * np.asarray(f, dtype=float)
    return 1.0 / (1.0 / p["rin2"] + 1j * omega * p["cin2"])


def collector_load(f, p):
    """R1, one side's collector node: RL1 in parallel with half of stage 2's input."""
    return parallel(p["rl1"], stage2_input(f, p) / 2)


def later_gain(f, p):
    """A2 A3, each with its own single pole."""
    f = np.asarray(f, dtype=float)
    return p["a2"] / (1 + 1j * f / p["f2"]) * p["a3"] / (1 + 1j * f / p["f3"])


def forward_transimpedance(f, p, source="10meg"):
    """Zt without the servo: 2 G R1 A2 A3, in ohm."""
    return 2 * current_gain(f, p, source) * collector_load(f, p) * later_gain(f, p)


def servo_corner(p):
    """Low corner in Hz, where the servo loop gain k w_int gm_t Zq / w falls to one.

    Zq = 2 R1 A2 A3 is the transimpedance from the collectors (the servo's current) to the
    outputs, taken well below the upper poles.
    """
    z_q = 2 * abs(collector_load(0.0, p)) * abs(p["a2"] * p["a3"])
    return p["k_att"] * p["w_int"] * p["gm_t"] * z_q / (2 * math.pi)


def transimpedance(f, p, source="10meg"):
    """Zt(f) in ohm, the forward path closed by the servo's first-order high-pass."""
    f = np.asarray(f, dtype=float)
    high_pass = 1j * f / servo_corner(p)
    return forward_transimpedance(f, p, source) * high_pass / (1 + high_pass)


def upper_corner(p, f_start=1e3):
    """-3 dB point above the band, found on the model's own response."""
    grid = np.logspace(math.log10(f_start), 9, 4001)
    return measure.corner_3db(grid, transimpedance(grid, p), f_start, "high")


def input_resistance(p):
    """Differential input resistance at 1 kHz: both sides' wiring and RE || re."""
    return 2 * (wire_resistance(p["temp_c"]) + parallel(p["re_resistor"], p["re1"]))


def _spectrum(p, name, f):
    """A measured noise PSD at f, interpolated log-log on the run's grid."""
    grid = np.asarray(p["noise_freq"], dtype=float)
    values = np.asarray(p[name], dtype=float)
    f = np.asarray(f, dtype=float)
    if np.any(f < grid[0] * (1 - 1e-9)) or np.any(f > grid[-1] * (1 + 1e-9)):
        raise ValueError(f"{name}: {f.min():g} to {f.max():g} Hz lies outside the measured "
                         f"{grid[0]:g} to {grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(values)))


def noise_terms(f, p):
    """Input-referred differential current noise densities (A/rtHz), term by term, loop as source.

    A source of PSD S on one side referred through transfer H gives S |H|^2 / 2 on the
    differential input, since the two sides are uncorrelated and i_d drives both.
    """
    f = np.asarray(f, dtype=float)
    z_e = emitter_node_impedance(f, p, "loop")
    gain = current_gain(f, p, "loop")
    r_intrinsic = thermal_voltage(p["temp_c"]) / p["ic1"]

    # collector shot noise leaves the collector as r/(Z_E + r) of itself
    shot = 2 * ELECTRON * p["ic1"]
    collector = r_intrinsic / (z_e + r_intrinsic) / gain
    terms = {"collector shot": np.sqrt(shot * np.abs(collector) ** 2 / 2)}

    # base noise and RE sit across the emitter node, as the input current does
    terms["base"] = np.sqrt(_spectrum(p, "s_base", f) / 2)
    terms["RE"] = np.sqrt(_spectrum(p, "s_re", f) / 2)

    # RL1 and the servo add to the collector current
    terms["RL1"] = np.sqrt(_spectrum(p, "s_rl1", f) / np.abs(gain) ** 2 / 2)
    terms["servo"] = np.sqrt(_spectrum(p, "s_servo", f) / (4 * np.abs(gain) ** 2))

    # later stages, a voltage at c1 against the collectors' 2 G R1
    terms["stages 2 and 3"] = np.sqrt(_spectrum(p, "s_stage2", f)) / np.abs(
        2 * gain * collector_load(f, p))
    return terms


def input_noise(f, p):
    """Total input-referred current noise density (A/rtHz), loop as source."""
    terms = noise_terms(f, p)
    return np.sqrt(sum(value ** 2 for value in terms.values()))


def injector(p):
    """Bit currents and full scale (A) from the feed current and the ladder's shares."""
    bits = [p["i_feed"] * share for share in p["ladder"]]
    return {"bits": bits, "full_scale": sum(bits)}


def injector_errors(p, lsb=10e-9):
    """Relative error of each bit against 10 nA x 2^n, and of full scale against 63 LSB."""
    result = injector(p)
    bits = [current / (lsb * 2 ** n) - 1 for n, current in enumerate(result["bits"])]
    return {"bits": bits, "full_scale": result["full_scale"] / (63 * lsb) - 1}
