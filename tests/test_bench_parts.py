import pytest

from bench_parts import netlist_copy, without_shorted_devices

NETLIST = """.subckt cmp_core VDD VSS INP OUTP
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=142.7 ps=1175 w=1.5 l=8
X1 outp INP tail VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X3 VSS VSS VSS VSS
+ sky130_fd_pr__nfet_01v8 w=1.5 l=8
X4 VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=16
X5 VSS VSS VSS outp sky130_fd_pr__nfet_01v8 w=1.5 l=8
Cw0 VSS outp 1.2e-15
.ends
"""


def test_drops_only_devices_on_one_net():
    text, dropped = without_shorted_devices(NETLIST)
    assert dropped == 3
    names = [line.split()[0] for line in text.split("\n") if line[:1] in ("X", "C")]
    assert names == ["X1", "X4", "X5", "Cw0"]


def test_keeps_a_device_with_one_terminal_elsewhere():
    text, dropped = without_shorted_devices("X9 VSS VSS VSS VDD sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    assert dropped == 0 and "X9" in text


def test_garbled_transistor_line_fails():
    with pytest.raises(ValueError):
        without_shorted_devices("X9 VSS w=1 VSS VSS sky130_fd_pr__nfet_01v8 l=1\n")


def test_copy_lands_in_the_run_folder(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    target, dropped = netlist_copy({"netlist": str(source)}, tmp_path)
    assert dropped == 3 and target.parent == tmp_path and "X2 " not in target.read_text()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist_copy({"netlist": str(tmp_path / "none.spice")}, tmp_path)
