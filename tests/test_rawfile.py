import math
import struct
from pathlib import Path

import numpy as np
import pytest

from laumag import measure, rawfile
from laumag.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
ASCII = CASES / "rc_lowpass_ascii.raw"
BINARY = CASES / "rc_lowpass_binary.raw"
WRITE_ASCII = CASES / "rc_lowpass_write_ascii.raw"
WRITE_BINARY = CASES / "rc_lowpass_write_binary.raw"
PLOT_NAMES = ["AC Analysis", "Operating Point", "Transient Analysis",
              "Noise Spectral Density Curves", "Integrated Noise"]
BOLTZMANN = 1.380649e-23


def edited(tmp_path, source, old, new, count=1):
    content = source.read_bytes()
    assert content.count(old) >= count
    target = tmp_path / f"edited_{source.name}"
    target.write_bytes(content.replace(old, new, count))
    return target


# well-formed files

@pytest.mark.parametrize("path", [ASCII, BINARY])
def test_plots_and_variables(path):
    plots = rawfile.read(path)
    assert [plot.name for plot in plots] == PLOT_NAMES
    ac, op, tran, noise, total = plots
    assert ac.variables == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert ac.is_complex and np.iscomplexobj(ac["v(out)"])
    assert not np.iscomplexobj(ac["frequency"])
    assert len(ac) == 33 and len(tran) == 112 and len(noise) == 9
    assert noise.variables == ["frequency", "onoise_spectrum", "inoise_spectrum"]
    assert total.variables == ["v(onoise_total)", "v(inoise_total)"]
    assert op["V(OUT)"][0] == pytest.approx(1.0)
    assert ac.scale[0] == pytest.approx(10.0) and ac.scale[-1] == pytest.approx(1e5)
    assert tran.scale[-1] == pytest.approx(2e-3)


def test_ascii_and_binary_agree():
    for ascii_plot, binary_plot in zip(rawfile.read(ASCII), rawfile.read(BINARY)):
        assert ascii_plot.variables == binary_plot.variables
        for name in ascii_plot.variables:
            np.testing.assert_allclose(ascii_plot[name], binary_plot[name],
                                       rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("path", [ASCII, BINARY])
def test_values_match_the_circuit(path):
    ac = rawfile.read_plot(path, "ac")
    f_c = 1.0 / (2.0 * math.pi * 1e3 * 159.155e-9)
    response = 1.0 / (1.0 + 1j * ac.scale / f_c)
    np.testing.assert_allclose(ac["v(out)"], response, rtol=1e-6)
    assert measure.corner_3db(ac.scale, ac["v(out)"], 10.0, "high") == pytest.approx(f_c, rel=0.01)

    # thermal noise of R1 through the pole
    noise = rawfile.read_plot(path, "noise")
    thermal = math.sqrt(4.0 * BOLTZMANN * 300.15 * 1e3)
    expected = thermal / np.abs(1.0 + 1j * noise.scale / f_c)
    np.testing.assert_allclose(noise["onoise_spectrum"], expected, rtol=1e-3)

    # the SIN source is a sine, so its cosine phasor is -j
    tran = rawfile.read_plot(path, "tran")
    source = measure.fundamental(tran["time"], tran["v(in)"], 1e3, 0.0, 2)
    assert source == pytest.approx(-1j, abs=2e-3)
    output = measure.fundamental(tran["time"], tran["v(out)"], 1e3, 1e-3, 1)
    assert output / source == pytest.approx(1.0 / (1.0 + 1j), abs=5e-3)


@pytest.mark.parametrize("path", [WRITE_ASCII, WRITE_BINARY])
def test_control_mode_write(path):
    plots = rawfile.read(path)
    assert [plot.name for plot in plots] == ["AC Analysis"]
    assert plots[0].variables == ["frequency", "v(out)"]
    batch = rawfile.read_plot(BINARY, "ac")
    np.testing.assert_allclose(plots[0]["v(out)"], batch["v(out)"], rtol=1e-14)


def test_read_plot_by_name():
    assert rawfile.read_plot(BINARY, "Noise Spectral Density Curves").name == PLOT_NAMES[3]
    assert rawfile.read_plot(BINARY, "noise_total")["v(inoise_total)"].size == 1
    with pytest.raises(RawFileError, match="plots named 'dc'"):
        rawfile.read_plot(BINARY, "dc")


# files that must fail

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


@pytest.mark.parametrize("source", [ASCII, BINARY, WRITE_ASCII, WRITE_BINARY])
@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.98])
def test_truncated_file(tmp_path, source, fraction):
    content = source.read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[:int(len(content) * fraction)])
    with pytest.raises(RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("source", [ASCII, BINARY])
def test_point_count_too_large(tmp_path, source):
    path = edited(tmp_path, source, b"No. Points: 9 ", b"No. Points: 10")
    with pytest.raises(RawFileError, match="truncated|not a plot header"):
        rawfile.read(path)


@pytest.mark.parametrize("source", [ASCII, BINARY])
def test_point_count_too_small(tmp_path, source):
    path = edited(tmp_path, source, b"No. Points: 9 ", b"No. Points: 8 ")
    with pytest.raises(RawFileError, match="not a plot header"):
        rawfile.read(path)


@pytest.mark.parametrize("source", [ASCII, BINARY])
@pytest.mark.parametrize("old, new", [
    (b"No. Variables: 4", b"No. Variables: x"),
    (b"Flags: complex", b"Flags complex"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(out)"),
    (b"Variables:\n\t0\tfrequency", b"Variables:\n\t7\tfrequency"),
])
def test_garbled_header(tmp_path, source, old, new):
    path = edited(tmp_path, source, old, new)
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_truncated_after_blank_line(tmp_path):
    content = WRITE_ASCII.read_bytes()
    cut = content.index(b"\n\n 5\t") + 2
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[:cut])
    with pytest.raises(RawFileError, match="file ends at point 5 of 33"):
        rawfile.read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_bytes((CASES / "rc_lowpass.cir").read_bytes())
    with pytest.raises(RawFileError, match="key: value"):
        rawfile.read(path)


@pytest.mark.parametrize("source", [ASCII, BINARY])
def test_empty_plot(tmp_path, source):
    path = edited(tmp_path, source, b"No. Points: 1 ", b"No. Points: 0 ")
    with pytest.raises(RawFileError, match="no points"):
        rawfile.read(path)


def test_nan_in_ascii(tmp_path):
    content = ASCII.read_bytes()
    start = content.index(b"Plotname: Transient Analysis")
    values = content.index(b"Values:\n", start) + len(b"Values:\n")
    line_end = content.index(b"\n", values)
    second = content.index(b"\n", line_end + 1)
    path = tmp_path / "nan.raw"
    path.write_bytes(content[:line_end + 1] + b"\tnan" + content[second:])
    with pytest.raises(RawFileError, match="v\\(in\\)' is not finite at point 0"):
        rawfile.read(path)


def test_nan_in_binary(tmp_path):
    content = bytearray(BINARY.read_bytes())
    start = content.index(b"Plotname: Transient Analysis")
    data = content.index(b"Binary:\n", start) + len(b"Binary:\n")

    # point 3, variable 2 of four real variables
    offset = data + (3 * 4 + 2) * 8
    content[offset:offset + 8] = struct.pack("<d", float("nan"))
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(content))
    with pytest.raises(RawFileError, match="v\\(out\\)' is not finite at point 3"):
        rawfile.read(path)
