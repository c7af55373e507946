import numpy as np
import pytest

from laumag import post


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
