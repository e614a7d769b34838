import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import netlist_spice  # noqa: E402

LIBRARY = """
.subckt sky130_fd_sc_hd__and2_0 A B VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""

NETLIST = """
module top(a, clk, rst_n, y, q);
  input [1:0] a;
  input clk;
  input rst_n;
  output y;
  output q;
  sky130_fd_sc_hd__and2_0 _0_ (.A(a[1]), .B(clk), .X(y));
  sky130_fd_sc_hd__dfrtp_1 _1_ (.CLK(clk), .D(a[0]), .RESET_B(rst_n), .Q(q));
endmodule
"""


def test_pins_follow_the_library_order():
    spice = netlist_spice.convert(NETLIST, LIBRARY)
    lines = spice.splitlines()
    assert lines[0] == ".subckt top a0 a1 clk rst_n y q VDD VSS"
    assert "Xctrl_0_ a1 clk VSS VSS VDD VDD y sky130_fd_sc_hd__and2_0" in lines
    assert "Xctrl_1_ clk a0 rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1" in lines


def test_unconnected_pin_fails():
    broken = NETLIST.replace(".RESET_B(rst_n), ", "")
    with pytest.raises(ValueError, match="RESET_B"):
        netlist_spice.convert(broken, LIBRARY)


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="not in the library"):
        netlist_spice.convert(NETLIST.replace("and2_0", "and2_9"), LIBRARY)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        netlist_spice.convert("module top(a); endmodule", LIBRARY)
