import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sim_netlist", ROOT / "layout" / "lm_stage1" / "sim_netlist.py")
sim_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sim_netlist)
CASE = (ROOT / "tests" / "cases" / "extracted_small.spice").read_text()


def test_every_hbt_gets_selft0_and_nothing_else_changes():
    text, count = sim_netlist.annotate(CASE)
    assert count == 3
    before, after = CASE.splitlines(), text.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if " npn13g2 " in old:
            assert new == old + " selft=0"
        else:
            assert new == old


def test_an_hbt_line_of_another_form_fails():
    with pytest.raises(ValueError, match="unexpected form"):
        sim_netlist.annotate(CASE.replace("npn13g2 nx=1\n", "npn13g2 nx=1 le=0.9u\n"))


def test_a_netlist_without_hbts_fails():
    with pytest.raises(ValueError, match="no npn13g2"):
        sim_netlist.annotate("\n".join(l for l in CASE.splitlines() if "npn13g2" not in l))


BODIES = (ROOT / "tests" / "cases" / "extracted_bodies.spice").read_text()


def close(value):
    # the netlist carries six significant digits
    return pytest.approx(value, rel=1e-5, abs=0)


def lumped(text):
    pairs = {}
    for line in text.splitlines():
        if line.startswith("Cbody"):
            _, a, b, farads = line.split()
            pairs[frozenset((a, b))] = pairs.get(frozenset((a, b)), 0.0) + float(farads)
    return pairs


def test_a_body_coupling_lands_on_the_chain_ends_by_position():
    # body_1 is the middle 0.1 mm of the 0.4 mm chain from gnd to inp, so its middle is 0.625 of the way to inp
    text, _ = sim_netlist.spread(BODIES)
    pairs = lumped(text)
    assert pairs[frozenset(("gnd", "isolate"))] == close(0.375 * 8e-15)
    assert pairs[frozenset(("inp", "isolate"))] == close(0.625 * 8e-15)


def test_a_capacitor_between_two_bodies_becomes_four():
    # body_0 sits at 0.875 from gnd to inp, body_3 is the whole resistor from c1p to vcc; the shares at gnd
    # meet body_3's substrate capacitance, checked below
    pairs = lumped(sim_netlist.spread(BODIES)[0])
    for far in ("c1p", "vcc"):
        assert pairs[frozenset(("inp", far))] == close(1e-15 * 0.875 * 0.5)
    assert pairs[frozenset(("gnd", "c1p"))] == close(0.5 * 160e-15 + 1e-15 * 0.125 * 0.5)


def test_the_substrate_share_is_spread_like_the_rest_and_other_lines_stay():
    text, summary = sim_netlist.spread(BODIES)
    assert summary["bodies"] == 4
    assert summary["total_fF"] == close(772.9)
    assert summary["bulk_fF"] == close(760.0)
    assert "body_" not in text
    kept = [line for line in text.splitlines() if not line.startswith("Cbody")]
    assert kept == [line for line in BODIES.splitlines() if "body_" not in line]

    # gnd is both the bulk and an end of the chain to inp, so each body keeps only its share at inp
    pairs = lumped(text)
    at_inp = 0.875 * 150e-15 + 0.625 * 150e-15 + 0.25 * 300e-15
    assert pairs[frozenset(("gnd", "inp"))] == close(at_inp + 0.125 * 0.8e-15 + 0.375 * 0.1e-15)
    assert pairs[frozenset(("gnd", "vcc"))] == close(0.5 * 160e-15 + 0.125 * 0.5 * 1e-15)

    # A coupling to one of the body's own chain ends keeps only the share at the other end.
    vanished = (0.125 * 150e-15 + 0.375 * 150e-15 + 0.75 * 300e-15 + 0.875 * 0.8e-15 + 0.625 * 0.1e-15
                + 0.5 * (0.3e-15 + 0.2e-15))
    assert sum(pairs.values()) == close(summary["total_fF"] * 1e-15 - vanished)
    assert summary["lumped_fF"] * 1e-15 == close(sum(pairs.values()))


def test_a_netlist_without_bodies_is_unchanged():
    assert sim_netlist.spread(CASE)[0] == CASE


def test_a_body_that_fits_no_resistor_fails():
    lines = [line for line in BODIES.splitlines() if not line.startswith(("Cw10 ", "Cw11 "))]
    with pytest.raises(ValueError, match="body_2 cannot be placed"):
        sim_netlist.spread("\n".join(lines) + "\n")


def test_two_bodies_that_fit_one_resistor_fail():
    twin = [line.replace("body_2", "body_4").replace("Cw", "Ct").replace("Rfloat2", "Rfloat4")
            for line in BODIES.splitlines() if "body_2" in line]
    lines = BODIES.splitlines()
    lines[-1:-1] = twin
    with pytest.raises(ValueError, match="both fit only X2"):
        sim_netlist.spread("\n".join(lines) + "\n")
