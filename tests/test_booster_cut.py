"""Booster loop cut in the extracted OTA"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import booster_loop  # noqa: E402

NETLIST = """* lahsh_ota, extracted
.subckt lahsh_ota inp inn outp outn vdd vss
X0 outp ngate_p trimp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=12 l=0.5
X1 trimp ngate_p outp vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1
+ w=12 l=0.5
X2 outp pgate_p fold_p fold_p sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=37 l=0.3
X3 fold_p pgate_p outp fold_p sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=37 l=0.3
X4 boost_fold vcasn ngate_p vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=0.42 l=0.3
X5 ngate_p vss sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
C0 ngate_p vss 1.3e-15
.ends
"""


def test_cut_moves_only_the_cascode_gates():
    print("two N and two P cascode fingers, one booster device and a capacitor on the gate nets")
    probed, widths = booster_loop.cut(booster_loop.subcircuit(NETLIST, "lahsh_ota"), "lahsh_ota_probed")
    assert probed[0].split()[:2] == [".subckt", "lahsh_ota_probed"]
    assert widths == {"n": pytest.approx(24.0), "p": pytest.approx(74.0)}
    cut_n = [line for line in probed if " gate_cut_n " in line and line.startswith("X")]
    cut_p = [line for line in probed if " gate_cut_p " in line and line.startswith("X")]
    assert [line.split()[0] for line in cut_n] == ["X0", "X1"]
    assert [line.split()[0] for line in cut_p] == ["X2", "X3"]
    # the booster's own device and the wires stay on the booster side
    assert any(line.startswith("X4 boost_fold vcasn ngate_p") for line in probed)
    assert "C0 ngate_p vss 1.3e-15" in probed
    assert "vprobe_n gate_cut_n ngate_p dc 0 ac {vac_n}" in probed
    assert "iprobe_p 0 gate_cut_p dc 0 ac {iac_p}" in probed
    assert probed[-1].startswith(".ends")


def test_cut_fails_when_a_finger_is_missing():
    print("one N finger dropped: half the cascode width")
    short = NETLIST.replace("X0 outp ngate_p trimp", "X0 outp other trimp")
    with pytest.raises(booster_loop.CutError):
        booster_loop.cut(booster_loop.subcircuit(short, "lahsh_ota"), "lahsh_ota_probed")


def test_cut_fails_on_an_extra_finger_first_or_last():
    print("a third P finger added first, then last: the P width is 111 um")
    extra = "X6 outp pgate_p fold_p fold_p sky130_fd_pr__pfet_01v8 w=37 l=0.3"
    for text in (NETLIST.replace("X0 ", extra + "\nX0 ", 1), NETLIST.replace(".ends", extra + "\n.ends")):
        with pytest.raises(booster_loop.CutError):
            booster_loop.cut(booster_loop.subcircuit(text, "lahsh_ota"), "lahsh_ota_probed")


def test_missing_or_garbled_netlist_fails():
    print("no lahsh_ota, then no .ends, then a finger with no width")
    with pytest.raises(booster_loop.CutError):
        booster_loop.subcircuit(NETLIST.replace("lahsh_ota", "other"), "lahsh_ota")
    with pytest.raises(booster_loop.CutError):
        booster_loop.subcircuit(NETLIST.replace(".ends", ""), "lahsh_ota")
    garbled = NETLIST.replace("w=37 l=0.3\nX3", "l=0.3\nX3")
    with pytest.raises(booster_loop.CutError):
        booster_loop.cut(booster_loop.subcircuit(garbled, "lahsh_ota"), "lahsh_ota_probed")


def test_cut_counts_copies_of_a_schematic_device():
    print("the schematic's cascodes: W=4 m=6 and W=4.625 m=16")
    schematic = """.subckt lahsh_ota outp vss
xncas_p outp ngate_p trimp vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=6 mult=6 ad=1 as=1 pd=1 ps=1
xpcas_p outp pgate_p fold_p fold_p sky130_fd_pr__pfet_01v8 W=4.625 L=0.3 m=16 mult=16 ad=1 as=1 pd=1 ps=1
.ends lahsh_ota
"""
    _, widths = booster_loop.cut(booster_loop.subcircuit(schematic, "lahsh_ota"), "lahsh_ota_probed")
    assert widths == {"n": pytest.approx(24.0), "p": pytest.approx(74.0)}


def test_schematic_is_cut_at_the_core_ports():
    print("a schematic OTA: core instance ports moved onto the probes, boosters left on the gate nets")
    schematic = """.subckt lahsh_ota_core outp ngate_p pgate_p vss
xncas_p outp ngate_p trimp vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=6 mult=6 ad=1 as=1 pd=1 ps=1
xpcas_p outp pgate_p fold_p fold_p sky130_fd_pr__pfet_01v8 W=4.625 L=0.3 m=16 mult=16 ad=1 as=1 pd=1 ps=1
.ends lahsh_ota_core
.subckt lahsh_ota outp vss
xcore outp ngate_p pgate_p vss lahsh_ota_core
xboost_np trimp refn ngate_p vss lahsh_boost_n
.ends lahsh_ota
"""
    core = booster_loop.subcircuit(schematic, "lahsh_ota_core")
    probed, widths = booster_loop.cut(booster_loop.subcircuit(schematic, "lahsh_ota"), "lahsh_ota_probed", core)
    assert widths == {"n": pytest.approx(24.0), "p": pytest.approx(74.0)}
    assert "xcore outp gate_cut_n gate_cut_p vss lahsh_ota_core" in probed
    assert "xboost_np trimp refn ngate_p vss lahsh_boost_n" in probed
