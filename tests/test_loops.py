"""Netlist surgery of the benches that open loops or probe pins inside copies of cells."""

import importlib.util

import pytest

from conftest import ROOT
from tester.bench import BenchError, fixture


def load(name):
    spec = importlib.util.spec_from_file_location(f"loop_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dacloop = load("dacloop")
follower = load("follower")
startup = load("startup")

DAC = """.subckt trim_dac trim0 viref vshp vshn vdd vss
X17 vgp vx vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X18 vx vshn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X19 vss vx vss vss sky130_fd_pr__nfet_01v8 ad=2.2 pd=16 as=2.2 ps=16 w=7.5 l=20
X20 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8 as=1.2 ps=8 w=4 l=2
.ends
"""


def test_dacloop_finds_mng_by_topology_in_an_extracted_netlist():
    lines = dacloop.loop_broken_dac(DAC)
    opened = [line for line in lines if line.startswith("X17")]
    assert opened == ["X17 vgp vxb vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8"]
    assert "vinj vxb vx dc 0 ac 1" in lines
    assert sum("vxb" in line for line in lines) == 2


def test_dacloop_refuses_a_dac_without_mng():
    with pytest.raises(BenchError):
        dacloop.loop_broken_dac(DAC.replace("X17 vgp vx", "X17 vgp vy"))


BIAS = """.subckt bias_sf ibias vcm vbp viref vshp vshn vtrk vdd vss
X1 vcm vcm vm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4
X2 vcm vcm vm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4
X3 vir vcm vr vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4
X4 rf vcm rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X5 rf vcm rs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
X6 rs rf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
"""


def test_follower_leaves_the_drawn_vcm_diodes_out():
    lines = follower.subckt(BIAS, "bias_sf")
    loops = follower.find_loops(lines, ("vcm",))
    names, top, bottom = loops["vcm"]
    assert (sorted(names), top, bottom) == (["x4", "x5"], "rf", "rs")


def test_startup_ramps_the_supply_and_lets_bias_and_trim_follow():
    lines = startup.ramped(fixture(16, top="semlina_startup", ac=False), 1.62)
    text = "\n".join(lines)
    assert "vvdd vdd 0 pwl(0 0 1e-05 {vdd})" in lines
    assert "bibias vdd ibias i='10u*v(vdd)/1.62'" in lines
    assert "etrim4 trim4 0 vdd 0 1" in lines
    assert "etrim0 trim0 0 vdd 0 0" in lines
    assert "vtrim" not in text and "\nibias" not in text


def test_startup_probes_the_reference_pin_only():
    macro = """.subckt semlina inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss
xbias ibias vcm vbp viref vshp vshn vtrk vdd vss bias_sf
xdac trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd vss trim_dac
.ends semlina
"""
    out = startup.macro_copy(macro, BIAS)
    assert "xbias ibias vcm vbp viref_ref vshp vshn vtrk vdd vss bias_sf" in out
    assert "vprobe_iref viref_ref viref 0" in out
    assert "xdac trim0 trim1 trim2 trim3 trim4 viref vshp vshn vdd vss trim_dac" in out
