import math
import shutil

import numpy as np
import pytest

from laumag import measure, model, model_bench

K = 1.380649e-23
Q = 1.602176634e-19
T = 300.15
VT = K * T / Q
GRID = np.logspace(2, 5, 61)


def params(**changes):
    """A chain at 27 C with thermal-only resistor noise and no other noise source."""
    p = {"temp_c": 27.0, "ic1": 1e-3, "alpha1": 1.0, "re1": VT / 1e-3,
         "re_resistor": 1250.0, "rl1": 750.0, "rin2": 300e3, "cin2": 250e-12,
         "a2": 35.0, "f2": 1e6, "a3": 37.0, "f3": 5e6,
         "k_att": 0.1, "w_int": 9.0, "gm_t": 67e-6,
         "noise_freq": GRID,
         "s_re": np.full(len(GRID), 4 * K * T / 1250.0),
         "s_rl1": np.full(len(GRID), 4 * K * T / 750.0),
         "s_base": np.full(len(GRID), 1e-40), "s_servo": np.full(len(GRID), 1e-40),
         "s_stage2": np.full(len(GRID), 1e-40),
         "i_feed": 640e-9, "ladder": [2 ** n / 64 for n in range(6)]}
    p.update(changes)
    return p


def emitter_impedance(f):
    """One side's emitter node by hand: RE against half the loop and the wiring."""
    half = (10 + 2j * math.pi * f * 0.1) / 2 + 0.092
    return 1 / (1 / 1250.0 + 1 / half)


@pytest.mark.parametrize("f", [200.0, 1e3, 10e3])
def test_collector_shot_noise_against_hand_equation(f):
    # i_n = sqrt(2 q IC) a side, referred through re / Z_E, two uncorrelated sides
    expected = math.sqrt(2 * Q * 1e-3) * (VT / 1e-3) / abs(emitter_impedance(f)) / math.sqrt(2)
    got = model.noise_terms(f, params())["collector shot"]
    assert got == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("f", [200.0, 1e3, 10e3])
def test_emitter_resistor_noise_against_hand_equation(f):
    expected = math.sqrt(2 * K * T / 1250.0)
    assert model.noise_terms(f, params())["RE"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("f", [200.0, 1e3, 10e3])
def test_load_noise_against_hand_equation(f):
    # 4kT/RL1 at the collector, divided by the share Z_E / (Z_E + re) that reaches it
    z_e = emitter_impedance(f)
    expected = math.sqrt(2 * K * T / 750.0) * abs(z_e + VT / 1e-3) / abs(z_e)
    assert model.noise_terms(f, params())["RL1"] == pytest.approx(expected, rel=1e-3)


def test_total_noise_adds_terms_in_power():
    p = params()
    terms = model.noise_terms(1e3, p)
    total = math.sqrt(terms["collector shot"] ** 2 + terms["RE"] ** 2 + terms["RL1"] ** 2)
    assert model.input_noise(1e3, p) == pytest.approx(total, rel=1e-3)


def test_noise_outside_measured_grid_fails():
    with pytest.raises(ValueError):
        model.input_noise(50.0, params())


def test_low_pass_corner_of_collector_node():
    # G = 1, no servo, flat later stages: 2 R || 1/(j w 2 C) a side gives 1/(4 pi R C)
    r, c = 1e3, 100e-12
    p = params(re1=1e-9, re_resistor=1e15, rl1=r, rin2=1e15, cin2=c, a2=1.0, a3=1.0,
               f2=1e15, f3=1e15, k_att=1e-12)
    freq = np.logspace(2, 8, 1201)
    zt = np.abs(model.transimpedance(freq, p))
    assert zt[0] == pytest.approx(2 * r, rel=1e-4)
    assert measure.corner_3db(freq, zt, 1e3, "high") == pytest.approx(1 / (4 * math.pi * r * c), rel=5e-3)


def test_high_pass_corner_of_servo():
    # pick the servo constants for a 100 Hz corner, then find it on the response
    p = params(re1=1e-9, re_resistor=1e15, rl1=1e3, rin2=1e15, cin2=0.0, a2=10.0, a3=10.0,
               f2=1e15, f3=1e15, k_att=0.1, gm_t=1e-4)
    p["w_int"] = 2 * math.pi * 100.0 / (0.1 * 1e-4 * 2 * 1e3 * 100.0)
    assert model.servo_corner(p) == pytest.approx(100.0, rel=1e-9)
    freq = np.logspace(-1, 5, 1201)
    zt = model.transimpedance(freq, p)
    assert measure.corner_3db(freq, np.abs(zt), 1e4, "low") == pytest.approx(100.0, rel=5e-3)
    assert np.angle(model.transimpedance(100.0, p), deg=True) == pytest.approx(45.0, abs=0.1)


def test_input_resistance():
    p = params(re1=25.0)
    expected = 2 * (0.092 + 1 / (1 / 1250.0 + 1 / 25.0))
    assert model.input_resistance(p) == pytest.approx(expected, rel=1e-9)


def test_injector_errors():
    p = params(i_feed=650e-9)
    errors = model.injector_errors(p)
    assert errors["bits"][0] == pytest.approx(650 / 640 - 1, rel=1e-9)
    assert errors["full_scale"] == pytest.approx(650 * 63 / 64 / 630 - 1, rel=1e-9)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model_bench.ModelRunError, match="cannot read"):
        model_bench.read_block(tmp_path / "stage1_ac.raw", "ac")


@pytest.mark.parametrize("case", ["rc_lowpass_binary.raw", "rc_lowpass_ascii.raw"])
def test_truncated_block_run_fails(tmp_path, case):
    source = __import__("pathlib").Path(__file__).parent / "cases" / case
    content = source.read_bytes()
    truncated = tmp_path / case
    truncated.write_bytes(content[: int(len(content) * 0.8)])
    with pytest.raises(model_bench.ModelRunError, match="unusable"):
        model_bench.read_block(truncated, "ac")
    shutil.copy(source, tmp_path / "whole.raw")
    assert len(model_bench.read_block(tmp_path / "whole.raw", "ac").scale) > 0


def test_no_figure_after_a_failed_block_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def failing_run(name, *args, **kwargs):
        raise model_bench.ModelRunError(f"{name}: ngspice failed")

    monkeypatch.setattr(model_bench, "run_deck", failing_run)
    with pytest.raises(model_bench.ModelRunError):
        model_bench.main()
    assert capsys.readouterr().out == ""
