# ------------------------------------------------------------------------------------------------
# test_fine_names.py  Net names inside the fine cell, schematic and extracted
# ------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import blocks  # noqa: E402


@pytest.fixture(autouse=True)
def fresh():
    blocks.fine_dot.cache_clear()
    yield
    blocks.fine_dot.cache_clear()


def test_schematic_keeps_the_hierarchy(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fine a b\nxre eni vdd vss ck ckb en vdd vss rflop\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert blocks.fine_dot() == "."
    assert ".ic v(xs.xf.xre.m1)=1.2" in blocks.register_ic("xs", [0] * 20, 1.2)[-1]


def test_extraction_is_flat(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fine a b\nX0 xre_m2 xre_m1 vdd vdd sg13_lv_pmos w=0.15u l=1u\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = blocks.register_ic("xs", [1] + [0] * 19, 1.2)
    assert lines[0].startswith(".ic v(xs.xf.xr0_m1)=1.2 v(xs.xf.xr0_m2)=0 v(xs.xf.xr0_s1)=0")
    assert ".ic v(xs.xf.xre_m1)=1.2 v(xs.xf.xre_m2)=0" in lines[-1]


def test_no_netlist_keeps_the_hierarchy(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert blocks.fine_dot() == "."


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(FileNotFoundError):
        blocks.fine_dot()
