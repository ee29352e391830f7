import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_netlist", Path(__file__).parents[1] / "tools" / "logic_netlist.py")
logic_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_netlist)

KIT = """\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8
+ w=650000u l=150000u
.ends
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 a
*2 out[1]
*3 _05_
*D_NET *1 0.002
*CONN
*END
*D_NET *2 0.0035
*END
*D_NET *3 0.0001
*END
"""


def module(extra_nets=()):
    nets = {"a": {"bits": [2]}, "out": {"bits": [3, 4]}, "_05_": {"bits": [5]}}
    for name, bit in extra_nets:
        nets[name] = {"bits": [bit]}
    cells = {
        "u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [2], "Y": [5]},
               "port_directions": {"A": "input", "B": "input", "Y": "output"}},
        "u2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [5], "B": [5], "Y": [4]},
               "port_directions": {"A": "input", "B": "input", "Y": "output"}},
    }
    ports = {"a": {"direction": "input", "bits": [2]}, "out": {"direction": "output", "bits": [3, 4]}}
    return {"ports": ports, "netnames": nets, "cells": cells}


def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return logic_netlist.read_kit_cells(path)


def test_junctions_follow_the_diffusion_rules(tmp_path):
    pins, devices = kit(tmp_path)["sky130_fd_sc_hd__nand2_1"]
    lines = logic_netlist.junctions(pins, devices)
    fields = [dict(item.split("=") for item in line.split()[6:]) for line in lines]
    assert float(fields[0]["ad"]) == pytest.approx(0.29)
    assert float(fields[0]["pd"]) == pytest.approx(2 * 1.29)
    assert float(fields[2]["as"]) == pytest.approx(0.65 * 0.105)
    assert float(fields[2]["ad"]) == pytest.approx(0.65 * 0.29)
    assert float(fields[3]["ad"]) == pytest.approx(0.65 * 0.105)
    assert float(fields[3]["ps"]) == pytest.approx(2 * (0.65 + 0.29))


def test_spef_wiring_lands_on_its_nets(tmp_path):
    spef = tmp_path / "design.spef"
    spef.write_text(SPEF)
    wiring = logic_netlist.read_spef(spef)
    assert wiring["out[1]"] == pytest.approx(3.5e-15)
    lines = logic_netlist.build(module(), "top", kit(tmp_path), {}, wiring=wiring, output_wire=1e-14)
    text = "\n".join(lines)
    assert "Cwire_out1 out1 vss 3.5e-15" in text
    assert "Cwire_a a vss 2e-15" in text
    assert "Cport_out1 out1 vss 1e-14" in text
    assert "sky130_fd_sc_hd__nand2_1" not in text and "Xu2 n5 n5 vss vss vdd vdd out1 donvec_hd__nand2_1" in text


def test_a_spef_net_outside_the_netlist_fails(tmp_path):
    spef = tmp_path / "design.spef"
    spef.write_text(SPEF.replace("*3 _05_", "*3 _07_"))
    with pytest.raises(SystemExit):
        logic_netlist.build(module(), "top", kit(tmp_path), {}, wiring=logic_netlist.read_spef(spef))


def test_a_driven_net_without_wiring_fails(tmp_path):
    spef = tmp_path / "design.spef"
    spef.write_text(SPEF.replace("*D_NET *3 0.0001\n*END\n", ""))
    with pytest.raises(SystemExit):
        logic_netlist.build(module(), "top", kit(tmp_path), {}, wiring=logic_netlist.read_spef(spef))


def test_parallel_fingers_fold_into_one_device():
    lines = [
        "X0 VGND n X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
        "X1 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
        "X2 VGND n X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
        "X3 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]
    folded = logic_netlist.merged(lines)
    assert len(folded) == 2
    nfet = next(line for line in folded if "nfet" in line)
    assert nfet.endswith(" m=3")
    assert "m=" not in next(line for line in folded if "pfet" in line)


def test_fingers_of_other_sizes_or_nodes_stay_apart():
    lines = [
        "X0 VGND n X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.0683 pd=1.88 ps=1.51",
        "X1 VGND n X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
        "X2 VGND m X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
        "X3 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0683 as=0.1885 pd=1.51 ps=1.88",
    ]
    folded = logic_netlist.merged(lines)
    assert len(folded) == 3
    assert sum(line.endswith(" m=2") for line in folded) == 1
