import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import cosim_netlist as cosim
import netlist_to_spice as converter
import pytest
import track

ROOT = Path(__file__).resolve().parents[1]
TINY = ROOT / "tests/cases/tiny_cosim.v"
ORDER = ["CLK", "RST_N", "DEC", "SEL", "A", "G", "Q", "DOUT"]
ROUTED = ROOT / "build/ragtrack_ctrl.v"
ROUTED_ORDER = ["CLK", "RST_N", "DEC", "TEST", "FCODE", "C", "F", "COARSE_HALF", "FINE_HALF", "CODE", "RANGE", "OVR", "DOUT"]


@pytest.fixture(scope="module")
def kit():
    return converter.read_kit_pins(converter.KIT_SPICE), converter.read_kit_outputs(converter.KIT_VERILOG)


def split(text, kit, order=ORDER, drivers=("G",), loads=("DEC",)):
    return cosim.split(text, kit[1], order, list(drivers), list(loads))


def subckt_line(spice):
    return next(line for line in spice.splitlines() if line.startswith(".subckt"))


def vectors(spice):
    """The node lists of the d_cosim instance, inputs then outputs."""
    line = next(line for line in spice.splitlines() if line.startswith("alogic"))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


# PORT CELLS

def test_port_cells(kit):
    part = split(TINY.read_text(), kit)
    assert [name for _, name, _ in part.kept_cells()] == ["input1", "_3_", "_5_"]
    assert len(part.digital) == 5


def test_loads_of_a_bus_input(kit):
    part = split(TINY.read_text(), kit, drivers=(), loads=("A",))
    assert [name for _, name, _ in part.kept_cells()] == ["_3_", "_7_"]


def test_routed_port_cells(kit):
    assert ROUTED.is_file(), "no routed netlist, run make build"
    part = cosim.split(ROUTED.read_text(), kit[1], ROUTED_ORDER, ["C", "F", "COARSE_HALF", "FINE_HALF"], ["DEC"])
    gates = {f"C{bit}" for bit in range(5)} | {f"F{bit}" for bit in range(3)} | {"COARSE_HALF", "FINE_HALF"}
    outputs = {part.nets.spice(converter.net_key(pins[pin])) for cell, _, pins in part.kept_cells()
               for pin in pins if pin in kit[1][cell]}
    assert outputs == gates | {"DOUT"}
    assert len(part.kept) == 11


# PORTS

def test_same_ports_as_transistors(kit):
    pins, outputs = kit
    part = split(TINY.read_text(), kit)
    spice = cosim.spice(part, pins, outputs, "tiny_ctrl_digital", "tiny.vvp", "tiny_cosim.v")
    transistors = converter.convert(TINY.read_text(), pins, outputs, order=ORDER)
    assert subckt_line(spice) == subckt_line(transistors)
    assert spice.rstrip().endswith(".ends tiny_ctrl")


def test_vector_order(kit):
    pins, outputs = kit
    spice = cosim.spice(split(TINY.read_text(), kit), pins, outputs, "tiny_ctrl_digital", "tiny.vvp", "tiny_cosim.v")
    assert vectors(spice) == [["d_CLK", "d_RST_N", "d_SEL", "d_A1", "d_G1", "d_DOUT"],
                              ["d_Q", "d_n_0_", "d_nstate_0_"]]


def test_order_does_not_follow_the_cells(kit):
    text = TINY.read_text()
    head, body = text.split("  sky130_fd_sc_hd__buf_1 input1", 1)
    cells = re.findall(r"  sky130_fd_sc_hd__.*?\n  \);\n", "  sky130_fd_sc_hd__buf_1 input1" + body, re.S)
    shuffled = head + "".join(reversed(cells)) + "endmodule\n"
    forward, backward = split(text, kit), split(shuffled, kit)
    assert (forward.inputs, forward.outputs) == (backward.inputs, backward.outputs)


def test_verilog_ports(kit):
    text = cosim.verilog(split(TINY.read_text(), kit), "tiny_ctrl_digital", "tiny_cosim.v")
    assert "module tiny_ctrl_digital (from_spice, to_spice);" in text
    assert "  input [0:5] from_spice;" in text
    assert "  output [0:2] to_spice;" in text
    assert "  assign \\G[1]  = from_spice[4];" in text
    assert "input1" not in text


def test_verilog_compiles(kit, tmp_path):
    assert shutil.which("iverilog"), "no Icarus Verilog"
    source = tmp_path / "tiny_digital.v"
    source.write_text(cosim.verilog(split(TINY.read_text(), kit), "tiny_ctrl_digital", "tiny_cosim.v"))
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tiny_ctrl_digital",
                             "-o", tmp_path / "tiny.vvp", source, library / "primitives.v",
                             library / "sky130_fd_sc_hd.v"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# BAD INPUT

def edit(old, new):
    text = TINY.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, drivers, loads, message", [
    (edit("    .Q(Q),\n", ""), ("G",), ("DEC",), "Q is not driven"),
    (edit(".A(DEC)", ".A(SEL)"), ("G",), ("DEC",), "drives no cell"),
    (edit(".A(_0_)", ".A(_9_)"), ("G",), ("DEC",), "never driven"),
    (edit(".Y(_0_)", ".Y(_1_)"), ("G",), ("DEC",), "two drivers"),
    (TINY.read_text(), ("Q", "DEC"), (), "not an output"),
    (TINY.read_text(), ("G",), ("DOUT",), "not an input"),
    (edit("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9"), ("G",), ("DEC",), "not in the kit"),
    (edit("endmodule", ""), ("G",), ("DEC",), "ends early"),
    (edit("wire seen;", "wire seen; %"), ("G",), ("DEC",), "cannot read"),
    ("", ("G",), ("DEC",), "no module"),
])
def test_bad_netlist(kit, text, drivers, loads, message):
    with pytest.raises(converter.NetlistError, match=message):
        split(text, kit, drivers=drivers, loads=loads)


def test_wrong_port_list(kit):
    with pytest.raises(converter.NetlistError, match="port list"):
        split(TINY.read_text(), kit, order=ORDER[:-1])


def test_too_many_bits(kit):
    wide = edit("input [1:0] A;", "input [39:0] A;").replace(".D(A[1])", ".D(A[39])")
    wide = wide.replace("endmodule", "".join(f"  sky130_fd_sc_hd__inv_1 w{bit} (.A(A[{bit}]), .Y());\n"
                                              for bit in range(1, 39)) + "endmodule")
    with pytest.raises(converter.NetlistError, match="32-bit"):
        split(wide, kit)


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, ROOT / "scripts/cosim_netlist.py", *arguments, tmp_path / "out.spice",
                           "--verilog", tmp_path / "out.v", "--ports", *ORDER, "--drivers", "G", "--loads", "DEC"],
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    result = run(tmp_path, TINY)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "on transistors: 3 cells (input1 buf_1, _3_ mux2_1, _5_ clkinv_1)"
    spice = (tmp_path / "out.spice").read_text()
    assert f'sim_args=["{(tmp_path / "out.vvp").as_posix()}"]' in spice


def test_image_path_is_kept_as_given(tmp_path):
    result = run(tmp_path, TINY, "--image", "build/cosim/logic.vvp")
    assert result.returncode == 0, result.stderr
    assert 'sim_args=["build/cosim/logic.vvp"]' in (tmp_path / "out.spice").read_text()


def test_image_path_with_a_capital_fails(tmp_path):
    # ngspice lowercases the model line, so d_cosim would look for build/ci.xyz and wait for ever.
    result = run(tmp_path, TINY, "--image", "build/CI.Xyz/logic.vvp")
    assert result.returncode != 0 and "lowercase" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("netlist", ["missing.v", str(ROOT / "tests/test_cosim_netlist.py")])
def test_command_line_fails(tmp_path, netlist):
    result = run(tmp_path, netlist)
    assert result.returncode != 0
    assert result.stderr.startswith("cosim_netlist: ")
    assert not (tmp_path / "out.spice").exists() and not (tmp_path / "out.v").exists()


# TRACK DECK

def test_track_deck_logic():
    settings = {"header": "header.spice", "netlist": "cells.spice", "vdd": "1.8"}
    transistors = track.deck(settings, "cells_without_dummies.spice")
    cosimulated = track.deck(settings, "cells_without_dummies.spice", "cosim")
    assert f".include {ROOT}/build/ragtrack_ctrl.spice" in transistors.splitlines()
    assert f".include {ROOT}/build/cosim/ragtrack_ctrl.spice" in cosimulated.splitlines()
    assert f".include {ROOT}/build/ragtrack_ctrl.spice" not in cosimulated.splitlines()
    assert f".include {ROOT}/build/stdcells.spice" in cosimulated.splitlines()
