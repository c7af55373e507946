"""Model bench: the block runs at one corner, the model they feed, and the chain's ac run.

Run by signoff as a command bench (python3 -m laumag.model_bench). Each block deck
in benches/model/ is simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own
folder under $SIGNOFF_DIR. The figures are printed only when every run succeeded.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from laumag import model, post, rawfile

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NGSPICE_TIMEOUT = 600
SIGNAL_FREQUENCY = 1e3

# lines that mark an operating point that fell back to a transient one, or a run ngspice gave up;
# gmin and source stepping are ordinary ways to an operating point
FAILURES = re.compile(r"Transient op started|simulation\(s\) aborted|Timestep too small|^Error", re.I | re.M)


class ModelRunError(Exception):
    """A block run that failed, or whose results cannot be read."""


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ModelRunError(f"{missing.args[0]} is not set; run this through signoff") from None


def run_deck(name, body, folder, header, netlist, params=None, includes=()):
    """Write one deck (title, kit header, cells, params, body) and simulate it in its own folder."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    title, _, rest = body.partition("\n")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    (run / "run.sp").write_text("\n".join(lines) + "\n" + rest)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    failure = FAILURES.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {result.returncode}"
        raise ModelRunError(f"{name}: ngspice failed ({reason}); see {run / 'run.log'}")
    return run


def read_block(path, plot_name):
    """One plot of a block run's raw file; a missing, empty or truncated file raises ModelRunError."""
    try:
        return rawfile.read_plot(path, plot_name)
    except rawfile.RawFileError as error:
        raise ModelRunError(f"block run result unusable: {error}") from None


def at(plot, name, index=0):
    return plot[name][index]


def schematic_line(cell, instance):
    """Model and parameters of one instance in a block's schematic, for a copy in a block run."""
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    match = re.search(rf"^{instance}\s+(.*?)(?:;.*)?$", text, re.M | re.I)
    if not match:
        raise ModelRunError(f"{instance} not found in ip/{cell}.spice")
    return match.group(1).split()


def device_copy(cell, instance, name, nodes):
    fields = schematic_line(cell, instance)
    count = len(nodes)
    return " ".join([name, *nodes, *fields[count:]])


def pair_size(cell="lm_stage1"):
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    return len(re.findall(r"^XQp\d+\s", text, re.M))


def servo_run(folder, header, netlist):
    run = run_deck("servo", (DECKS / "servo.sp").read_text(), folder, header, netlist)
    op = read_block(run / "servo_op.raw", "op")
    ac = read_block(run / "servo_ac.raw", "ac")
    noise = read_block(run / "servo_noise.raw", "noise")
    v_out = at(ac, "v(outp)") - at(ac, "v(outn)")
    v_att = at(ac, "v(xservo.ap)") - at(ac, "v(xservo.an)")
    v_int = at(ac, "v(xservo.vintp)") - at(ac, "v(xservo.vintn)")
    i_q = (at(ac, "i(vqp)") - at(ac, "i(vqn)")) / 2
    omega = 2 * math.pi * ac.scale[0].real
    return {"i_servo": (at(op, "i(vqp)").real + at(op, "i(vqn)").real) / 2,
            "k_att": abs(v_att / v_out),
            "w_int": abs(v_int / v_att) * omega,
            "gm_t": abs(i_q / v_int),
            "noise_freq": noise.scale.real,
            "s_servo": np.abs(noise["onoise_spectrum"]) ** 2}


def stage1_run(folder, header, netlist, i_servo):
    run = run_deck("stage1", (DECKS / "stage1.sp").read_text(), folder, header, netlist,
                   {"i_servo": i_servo})
    op = read_block(run / "stage1_op.raw", "op")
    ac = read_block(run / "stage1_ac.raw", "ac")
    resistors = resistor_run(folder, header, netlist)
    v = {name: at(op, f"v({name})").real for name in ("inp", "inn", "c1p", "c1n", "q1cp", "vbase")}
    v["vcc"] = float(os.environ["SIGNOFF_VDD"])
    i_e = (v["inp"] + v["inn"]) / 2 / resistors["re_resistor"]
    i_c = ((v["vcc"] - v["c1p"]) + (v["vcc"] - v["c1n"])) / 2 / resistors["rl1"] + i_servo
    z_in = at(ac, "v(inp)") - at(ac, "v(inn)")
    re1 = 1.0 / (2.0 / z_in.real - 1.0 / resistors["re_resistor"])
    params = {"ic1": i_c, "alpha1": i_c / i_e, "re1": re1, "v_c1p": v["c1p"], "v_c1n": v["c1n"],
              "v_q1c": v["q1cp"], "v_base": v["vbase"]}
    params.update(resistors)
    params.update(source_run(folder, header, netlist, params, i_e, i_c - i_servo))
    return params


def resistor_run(folder, header, netlist):
    """RE and RL1 copies at the corner, each across a 1 V source."""
    body = "\n".join([
        "Laumag model block run: RE and RL1 copies",
        device_copy("lm_stage1", "XREp", "XREc", ["re_a", "0", "0"]),
        device_copy("lm_stage1", "XRLp", "XRLc", ["rl_a", "0", "0"]),
        "Vre re_a 0 1", "Vrl rl_a 0 1",
        ".control", "set num_threads=1", "op", "write resistors.raw i(vre) i(vrl)", ".endc", ".end", ""])
    run = run_deck("resistors", body, folder, header, netlist)
    plot = read_block(run / "resistors.raw", "op")
    return {"re_resistor": -1.0 / at(plot, "i(vre)").real, "rl1": -1.0 / at(plot, "i(vrl)").real}


def source_run(folder, header, netlist, p, i_e, i_rl):
    """Noise of RE and RL1 at their DC currents, and of one pair device's base at its current."""
    devices = pair_size()
    body = "\n".join([
        "Laumag model block run: noise of RE, RL1 and one pair device",
        device_copy("lm_stage1", "XREp", "XREc", ["re_a", "0", "0"]),
        device_copy("lm_stage1", "XRLp", "XRLc", ["rl_a", "0", "0"]),
        f"Ire 0 re_a dc {i_e:.9g} ac 1",
        f"Irl 0 rl_a dc {i_rl:.9g} ac 1",
        "* pair device, emitter fed from a current and shorted for ac, base through a 1 ohm sense",
        device_copy("lm_stage1", "XQp1", "XQc", ["qc", "qb", "qe", "0"]),
        f"Vqc qc 0 {p['v_q1c']:.9g}",
        f"Vqb qb_hold 0 dc {p['v_base']:.9g} ac 1",
        "Rqb qb qb_hold 1 noisy=0",
        f"Iqe qe 0 {i_e / devices:.9g}",
        "Cqe qe 0 1",
        ".control", "set num_threads=1",
        "noise v(re_a) ire dec 20 100 100k", "setplot noise1", "write noise_re.raw inoise_spectrum",
        "noise v(rl_a) irl dec 20 100 100k", "setplot noise3", "write noise_rl.raw inoise_spectrum",
        "noise v(qb, qb_hold) vqb dec 20 100 100k", "setplot noise5",
        "write noise_base.raw onoise_spectrum",
        ".endc", ".end", ""])
    run = run_deck("sources", body, folder, header, netlist)
    re_plot = read_block(run / "noise_re.raw", "noise")
    rl_plot = read_block(run / "noise_rl.raw", "noise")
    base_plot = read_block(run / "noise_base.raw", "noise")
    return {"s_re": np.abs(re_plot["inoise_spectrum"]) ** 2,
            "s_rl1": np.abs(rl_plot["inoise_spectrum"]) ** 2,
            "s_base": devices * np.abs(base_plot["onoise_spectrum"]) ** 2,
            "noise_freq_sources": re_plot.scale.real}


def stages23_run(folder, header, netlist, v_c1p, v_c1n):
    run = run_deck("stages23", (DECKS / "stages23.sp").read_text(), folder, header, netlist,
                   {"v_c1p": v_c1p, "v_c1n": v_c1n})
    ac = read_block(run / "stages23_ac.raw", "ac")
    noise = read_block(run / "stages23_noise.raw", "noise")
    freq = ac.scale.real
    v1 = ac["v(c1p)"] - ac["v(c1n)"]
    v2 = ac["v(c2p)"] - ac["v(c2n)"]
    v3 = ac["v(outp)"] - ac["v(outn)"]
    current = (-ac["i(vc1p)"] + ac["i(vc1n)"]) / 2
    a2 = v2 / v1
    a3 = v3 / v2
    admittance = post.measure.value_at(freq, current / v1, SIGNAL_FREQUENCY)
    omega = 2 * math.pi * SIGNAL_FREQUENCY
    out_gain = np.interp(noise.scale.real, freq, np.abs(v3 / v1))
    return {"a2": abs(post.measure.value_at(freq, a2, SIGNAL_FREQUENCY)),
            "a3": abs(post.measure.value_at(freq, a3, SIGNAL_FREQUENCY)),
            "f2": post.measure.corner_3db(freq, a2, SIGNAL_FREQUENCY, "high"),
            "f3": post.measure.corner_3db(freq, a3, SIGNAL_FREQUENCY, "high"),
            "rin2": 1.0 / admittance.real, "cin2": admittance.imag / omega,
            "s_stage2": (np.abs(noise["onoise_spectrum"]) / out_gain) ** 2,
            "noise_freq_stage2": noise.scale.real}


INJECTOR_CODES = (0, 1, 2, 4, 8, 16, 32)


def injector_run(folder, header, netlist):
    run = run_deck("inj", (DECKS / "inj.sp").read_text(), folder, header, netlist)
    levels = {}
    feed = None
    for code in INJECTOR_CODES:
        plot = read_block(run / f"inj_{code}.raw", "op")
        p, n, dump = (at(plot, name).real for name in ("i(vinjp)", "i(vinjn)", "i(vdump)"))
        levels[code] = (p - n) / 2
        if code == 0:
            feed = p + n + dump
    ladder = [(levels[2 ** bit] - levels[0]) / feed for bit in range(6)]
    return {"i_feed": feed, "ladder": ladder}


def chain_ac(folder, header, netlist):
    """The sign-off's ac bench at this corner, since benches share no results."""
    body = (ROOT / "benches" / "ac.sp").read_text().replace("$ROOT", str(ROOT))
    run = run_deck("chain_ac", body, folder, header, netlist)
    plot = read_block(run / "ac.raw", "ac")
    zt, _ = post.transimpedance(plot)
    return plot.scale.real, zt


def main():
    folder, header, netlist, temp_c = environment()
    folder = folder / "model"
    freq, zt_chain = chain_ac(folder, header, netlist)
    servo = servo_run(folder, header, netlist)
    stage1 = stage1_run(folder, header, netlist, servo["i_servo"])
    later = stages23_run(folder, header, netlist, stage1["v_c1p"], stage1["v_c1n"])
    inj = injector_run(folder, header, netlist)

    # one noise grid for all measured spectra
    grid = servo["noise_freq"]
    for other in (stage1["noise_freq_sources"], later["noise_freq_stage2"]):
        if len(other) != len(grid) or np.max(np.abs(other / grid - 1)) > 1e-6:
            raise ModelRunError("block noise runs disagree on their frequency grid")

    p = {"temp_c": temp_c}
    for source in (servo, stage1, later, inj):
        p.update(source)
    p["noise_freq"] = grid

    zt_model = abs(model.transimpedance(SIGNAL_FREQUENCY, p))
    zt_chain_1k = abs(post.measure.value_at(freq, zt_chain, SIGNAL_FREQUENCY))
    noise_1k = model.input_noise(SIGNAL_FREQUENCY, p)
    noise_200 = model.input_noise(200.0, p)
    inj_model = model.injector(p)
    inj_errors = model.injector_errors(p)

    figures = {
        "zt_err": abs(20 * math.log10(zt_model / zt_chain_1k)),
        "zt_model": zt_model * 1e-6, "zt_chain": zt_chain_1k * 1e-6,
        "f_low_model": model.servo_corner(p), "f_high_model": model.upper_corner(p) * 1e-3,
        "rin_model": model.input_resistance(p),
        "in_1k_model": noise_1k * 1e12, "in_200_model": noise_200 * 1e12,
        "inj_fs_model": inj_model["full_scale"] * 1e9,
        "inj_bit0_err_pct": inj_errors["bits"][0] * 100,
        "inj_fs_err_pct": inj_errors["full_scale"] * 100,
        "ic1_ma": p["ic1"] * 1e3, "alpha1": p["alpha1"], "re1": p["re1"],
        "re_ohm": p["re_resistor"], "rl1_ohm": p["rl1"],
        "a2": p["a2"], "a3": p["a3"], "f2_khz": p["f2"] * 1e-3, "f3_khz": p["f3"] * 1e-3,
        "rin2_kohm": p["rin2"] * 1e-3, "cin2_pf": p["cin2"] * 1e12,
        "k_att": p["k_att"], "w_int": p["w_int"], "gm_t_us": p["gm_t"] * 1e6,
        "i_servo_ua": p["i_servo"] * 1e6, "i_feed_na": p["i_feed"] * 1e9,
    }
    # the parameters, for the datasheet's plots of the model
    record = {key: (np.asarray(value).tolist() if isinstance(value, (np.ndarray, list)) else value)
              for key, value in p.items() if key in model.PARAMETERS}
    (folder.parent / "model_params.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelRunError, post.measure.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
