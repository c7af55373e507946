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


def write_startup(folder, final_offset):
    """Outputs that settle with a 30 ms time constant onto the operating point plus final_offset."""
    time = np.linspace(1e-7, 1.5, 3001)
    settle = np.exp(-time / 30e-3)
    outp = 1.655 + 0.4 * settle + final_offset
    outn = 1.653 - 0.4 * settle
    write_real_raw(folder / "startup.raw", "Transient Analysis", "time",
                   {"time": time, "v(outp)": outp, "v(outn)": outn})
    write_real_raw(folder / "startup_op.raw", "Operating Point", "v(outp)",
                   {"v(outp)": [1.655], "v(outn)": [1.653]})


def run_startup(folder, final_offset, monkeypatch, capsys):
    """Figures that post.startup prints for a synthetic settling."""
    write_startup(folder, final_offset)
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


def test_startup_with_a_truncated_run_fails(tmp_path, monkeypatch):
    write_startup(tmp_path, 0.0)
    text = (tmp_path / "startup.raw").read_text()
    (tmp_path / "startup.raw").write_text(text[: len(text) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(rawfile.RawFileError):
        post.startup()


def test_vce_benches_save_every_mapped_node():
    saved = set()
    for line in (Path(__file__).resolve().parents[1] / "benches" / "hbt_nodes.spice").read_text().splitlines():
        if line.startswith(".save"):
            saved.update(item[2:-1] for item in line.split()[1:])
    mapped = {net for _, *nets in post.HBTS for net in nets if net != "0"}
    assert mapped <= saved, sorted(mapped - saved)
