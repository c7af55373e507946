from pathlib import Path

import numpy as np
import pytest

from laumag import post, rawfile


def write_noise_raw(path, freq, spectrum):
    lines = ["Title: synthetic noise run", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tinoise_spectrum\tnoise",
             "\t2\tonoise_spectrum\tnoise", "Values:"]
    for index, (f, value) in enumerate(zip(freq, spectrum)):
        lines += [f"{index}\t\t{f:.15e}", f"\t{value:.15e}", f"\t{value * 1e6:.15e}"]
    path.write_text("\n".join(lines) + "\n")


def falling_spectrum(freq):
    """1/f-like input noise, 20 pA/rtHz at 100 Hz, so the band's lower edge is the worst point."""
    return 20e-12 * np.sqrt(100.0 / freq) + 4e-12


def test_noise_maximum_is_taken_at_200_hz(tmp_path, monkeypatch, capsys):
    freq = 200.0 * 10 ** (np.arange(0, 47) / 20)
    write_noise_raw(tmp_path / "noise.raw", freq, falling_spectrum(freq))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.noise()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in_max"]) == pytest.approx(falling_spectrum(200.0) * 1e12, rel=1e-5)
    assert float(printed["in_1k"]) == pytest.approx(falling_spectrum(1e3) * 1e12, rel=1e-3)


def test_noise_grid_that_misses_200_hz_fails(tmp_path, monkeypatch):
    # a sweep from 100 Hz at 20 points a decade has 199.5 Hz and 223.9 Hz, not 200 Hz
    freq = 100.0 * 10 ** (np.arange(0, 60) / 20)
    write_noise_raw(tmp_path / "noise.raw", freq, falling_spectrum(freq))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.PostError):
        post.noise()


def write_real_raw(path, plotname, scale_name, columns):
    """ASCII raw file of one real plot; columns maps each name to its values, scale first."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: synthetic run", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == scale_name else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f"{point}\t" if index == 0 else "\t"
            lines.append(f"{prefix}\t{columns[name][point]:.15e}" if index == 0
                         else f"{prefix}{columns[name][point]:.15e}")
    path.write_text("\n".join(lines) + "\n")


def write_startup(folder, final_offset, peaks=()):
    """Outputs that settle with a 30 ms time constant onto the operating point plus final_offset.

    Every other mapped node sits at 1 V, so the HBTs with a grounded emitter (bias qa and q3) see 1 V
    collector-emitter. peaks lists (node, volts, time) steps of one point added to a node.
    """
    time = np.linspace(1e-7, 1.5, 3001)
    settle = np.exp(-time / 30e-3)
    outp = 1.655 + 0.4 * settle + final_offset
    outn = 1.653 - 0.4 * settle
    columns = {"time": time, "v(outp)": outp, "v(outn)": outn}
    for _, *nets in post.HBTS:
        for net in nets:
            columns.setdefault(f"v({net})", np.ones_like(time))
    columns.pop("v(0)", None)
    for net, volts, when in peaks:
        columns[f"v({net})"] = columns[f"v({net})"].copy()
        columns[f"v({net})"][np.searchsorted(time, when)] += volts
    write_real_raw(folder / "startup.raw", "Transient Analysis", "time", columns)
    write_real_raw(folder / "startup_op.raw", "Operating Point", "v(outp)",
                   {"v(outp)": [1.655], "v(outn)": [1.653]})


def run_startup(folder, final_offset, monkeypatch, capsys, peaks=()):
    """Figures that post.startup prints for a synthetic settling."""
    write_startup(folder, final_offset, peaks)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.startup()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_startup_time_of_a_known_settling(tmp_path, monkeypatch, capsys):
    # the differential starts 0.8 V off and must fall inside 10 mV: 30 ms x ln(80)
    printed = run_startup(tmp_path, 0.0, monkeypatch, capsys)
    assert float(printed["reached"]) == 1
    assert float(printed["t_start_ms"]) == pytest.approx(30 * np.log(80), rel=2e-3)


def test_startup_that_ends_off_the_operating_point_is_not_reached(tmp_path, monkeypatch, capsys):
    printed = run_startup(tmp_path, 0.05, monkeypatch, capsys)
    assert float(printed["reached"]) == 0
    assert "t_start_ms" not in printed


def test_startup_vce_of_flat_nodes_is_the_grounded_emitters(tmp_path, monkeypatch, capsys):
    printed = run_startup(tmp_path, 0.0, monkeypatch, capsys)
    assert float(printed["vce_max"]) == pytest.approx(1.0)


# a one-point rise on qv's collector early in the ramp and on the stage-3 follower's collector late in
# the run, the larger one first in the device list and then last
@pytest.mark.parametrize("qv_rise, follower_vce, largest", [(1.65, 1.4, 1.65), (0.2, 1.8, 1.8)])
def test_startup_vce_is_the_largest_peak_in_either_order(tmp_path, monkeypatch, capsys,
                                                         qv_rise, follower_vce, largest):
    # the follower's emitter is outp, 1.655 V by the end of the run
    peaks = (("xdut.xbias.cv", qv_rise, 8e-6), ("xdut.xstage3.kp", follower_vce + 1.655 - 1.0, 1.4))
    printed = run_startup(tmp_path, 0.0, monkeypatch, capsys, peaks)
    assert float(printed["vce_max"]) == pytest.approx(largest, abs=1e-4)


def test_startup_names_the_device_of_the_largest_vce(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 0.0, (("xdut.xbias.cv", 1.65, 8e-6),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup()
    assert "largest VCE 1.650 V at bias qv" in capsys.readouterr().out


def test_startup_without_an_hbt_node_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, 0.0)
    text = (tmp_path / "startup.raw").read_text().replace("v(xdut.xbias.cv)", "v(xdut.xbias.cw)")
    (tmp_path / "startup.raw").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(post.PostError):
        post.startup()


def test_startup_with_a_truncated_run_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, 0.0)
    text = (tmp_path / "startup.raw").read_text()
    (tmp_path / "startup.raw").write_text(text[: len(text) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError):
        post.startup()


@pytest.mark.parametrize("deck", ["vce.sp", "vcetrim.sp", "startup.sp"])
def test_vce_benches_include_the_node_list(deck):
    text = (Path(__file__).resolve().parents[1] / "benches" / deck).read_text()
    assert ".include $ROOT/benches/hbt_nodes.spice" in text


def test_vce_benches_save_every_mapped_node():
    saved = set()
    for line in (Path(__file__).resolve().parents[1] / "benches" / "hbt_nodes.spice").read_text().splitlines():
        if line.startswith(".save"):
            saved.update(item[2:-1] for item in line.split()[1:])
    mapped = {net for _, *nets in post.HBTS for net in nets if net != "0"}
    assert mapped <= saved, sorted(mapped - saved)


# trim steps, offset and the servo margin

def linear_trim(step_mv, offset_mv=4.0):
    return (offset_mv + step_mv * np.arange(16)) * 1e-3


@pytest.mark.parametrize("step_mv", [11.0, -11.0])
def test_trim_steps_of_a_good_trim_in_either_direction(step_mv):
    levels = linear_trim(step_mv)
    levels[5] += 0.5e-3
    step_min, step_max, span, reversed_steps = post.trim_steps(levels)
    assert step_min == pytest.approx(10.5)
    assert step_max == pytest.approx(11.5)
    assert span == pytest.approx(165.0)
    assert reversed_steps == 0


def test_trim_steps_of_a_dead_trim():
    # a trim that does nothing still leaves a drift of a few microvolts across the run
    step_min, step_max, span, _ = post.trim_steps(linear_trim(0.002))
    assert step_min < 5.0
    assert span < 120.0


def test_trim_steps_of_a_dead_trim_with_noise_fail_both_step_rows():
    levels = np.array([2e-6, -1e-6] * 8)
    step_min, step_max, span, reversed_steps = post.trim_steps(levels)
    assert step_min < 5.0 and step_max > 15.0
    assert reversed_steps > 0


@pytest.mark.parametrize("bit", [0, 1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_trim_steps_with_one_bit_of_the_wrong_sign_fail_both_step_rows(bit, sign):
    weights = sign * 11e-3 * 2.0 ** np.arange(4)
    weights[bit] = -weights[bit]
    codes = np.arange(16)
    levels = np.array([sum(weights[n] for n in range(4) if code >> n & 1) for code in codes])
    step_min, step_max, _, reversed_steps = post.trim_steps(levels)
    assert step_min < 5.0 and step_max > 15.0
    assert reversed_steps > 0


def test_trim_steps_of_a_non_monotonic_trim_fail_both_step_rows():
    # the top bit 10 mV short: code 7 to code 8 steps back by 2 mV, every other step is 11 mV
    levels = linear_trim(11.0)
    levels[8:] -= 13e-3
    step_min, step_max, span, reversed_steps = post.trim_steps(levels)
    assert step_min < 5.0 and step_max > 15.0
    assert reversed_steps == 1
    assert span == pytest.approx(152.0)


def test_trim_steps_need_finite_levels():
    with pytest.raises(post.PostError):
        post.trim_steps([0.01])
    with pytest.raises(post.PostError):
        post.trim_steps([0.0, np.nan, 0.02])


def write_trim(folder, common, differential):
    """Stepped trim transient at 3.3 V: common mode and offset (V) held over each 20 us slot."""
    time = np.linspace(0.0, 320e-6, 3201)
    slot = np.minimum((time / 20e-6).astype(int), 15)
    level = 1.65 + np.asarray(common)[slot]
    offset = np.asarray(differential)[slot]
    write_real_raw(folder / "trim.raw", "Transient Analysis", "time",
                   {"time": time, "v(outp)": level + offset / 2, "v(outn)": level - offset / 2})


def test_trim_prints_steps_span_and_mid_code_offset(tmp_path, monkeypatch, capsys):
    differential = np.linspace(-30e-3, -20e-3, 16)
    write_trim(tmp_path, linear_trim(-10.0, offset_mv=80.0), differential)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    post.trim()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["code"]) == 8
    assert float(printed["cm_err"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["step_min"]) == pytest.approx(10.0, rel=1e-4)
    assert float(printed["step_max"]) == pytest.approx(10.0, rel=1e-4)
    assert float(printed["span"]) == pytest.approx(150.0, rel=1e-4)
    assert float(printed["reversed"]) == 0
    assert float(printed["offset_mid"]) == pytest.approx(differential[8] * 1e3, rel=1e-4)


def write_complex_raw(path, freq, columns):
    names = list(columns)
    lines = ["Title: synthetic ac run", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(freq):
        lines.append(f"{point}\t{f:.15e},0.000000000000000e+00")
        lines += [f"\t{columns[name][point].real:.15e},{columns[name][point].imag:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("sign, margin", [(1, 90.0), (-1, -90.0)])
def test_servo_margin_of_an_integrator_loop_of_either_sign(tmp_path, monkeypatch, capsys, sign, margin):
    # T = sign x 20 Hz / jf: the antiphase break drives 1 V across servop and servon
    freq = np.logspace(-2, 5, 141)
    returned = -sign * 20.0 / (1j * freq)
    write_complex_raw(tmp_path / "servo.raw", freq,
                      {"v(outp)": returned / 2, "v(outn)": -returned / 2,
                       "v(servop)": np.full(freq.size, 0.5 + 0j), "v(servon)": np.full(freq.size, -0.5 + 0j)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.servo()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm"]) == pytest.approx(margin, abs=0.01)
    assert float(printed["f_unity"]) == pytest.approx(20.0, rel=1e-3)
