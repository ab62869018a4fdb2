import pytest

from scripts import netlist_spice

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""

NETLIST = """module top(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  sg13g2_nand2_1 _1_ (.A(a), .B(b), .Y(_0_));
  sg13g2_inv_1 _2_ (.A(_0_), .Y(y));
endmodule
"""


def test_known_netlist():
    spice = netlist_spice.to_spice(NETLIST, KIT, ["vddd", "vss"])
    assert spice.splitlines() == [
        ".subckt top a b y vddd vss",
        "x_1_ _0_ a b vddd vss sg13g2_nand2_1",
        "x_2_ y _0_ vddd vss sg13g2_inv_1",
        ".ends top",
    ]


def test_unmapped_cell_fails():
    with pytest.raises(ValueError, match="not a kit cell"):
        netlist_spice.to_spice(NETLIST.replace("sg13g2_inv_1 _2_", "\\$_NOT_ _2_"), KIT, ["vddd", "vss"])


def test_nets_that_would_merge_fail():
    text = NETLIST.replace("  wire _0_;", "  wire _0_;\n  wire \\_0_ ;")
    with pytest.raises(ValueError, match="both become"):
        netlist_spice.to_spice(text, KIT, ["vddd", "vss"])


def test_cell_missing_from_the_kit_fails():
    with pytest.raises(ValueError, match="not in the kit"):
        netlist_spice.to_spice(NETLIST, KIT.split(".subckt sg13g2_nand2_1")[0], ["vddd", "vss"])


def test_missing_file_fails(tmp_path):
    assert netlist_spice.main([str(tmp_path / "absent.v"), str(tmp_path / "kit.sp"), str(tmp_path / "out.sp")]) == 1
