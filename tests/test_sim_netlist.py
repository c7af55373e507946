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
