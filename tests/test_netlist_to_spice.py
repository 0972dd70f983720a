"""Tests of scripts/netlist_to_spice.py, on small netlists written for them in tests/cases/netlist_to_spice/.

The known answers are typed in from the kit's .subckt lines of sky130_fd_sc_hd.spice:
    sky130_fd_sc_hd__conb_1   VGND VNB VPB VPWR HI LO
    sky130_fd_sc_hd__dfrtp_1  CLK D RESET_B VGND VNB VPB VPWR Q
    sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
    sky130_fd_sc_hd__buf_2    A VGND VNB VPB VPWR X
"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_to_spice as n2s  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist_to_spice"


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the kit's sky130_fd_sc_hd.spice is needed")
    return Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def body(spice_text):
    """The instance lines of the generated subcircuit."""
    lines = spice_text.splitlines()
    start = next(i for i, l in enumerate(lines) if l.startswith(".subckt"))
    end = next(i for i, l in enumerate(lines) if l.startswith(".ends"))
    return lines[start], lines[start + 1:end]


def test_known_answer_against_kit_pin_order(tmp_path):
    out = tmp_path / "mini.spice"
    rc = n2s.main([str(CASES / "mini_syn.v"), str(out), "--cells", str(kit_cells()),
                   "--ports", "clk", "rst_n", "q", "qb", "vdd", "vss"])
    assert rc == 0
    head, xlines = body(out.read_text())
    assert head == ".subckt mini clk rst_n q qb vdd vss"
    assert xlines == [
        # tie cell: supplies first in the kit's order, the open LO gets a node of its own
        "X_1_ vss vss vdd vdd _0_ nc__1__LO sky130_fd_sc_hd__conb_1",
        # flop: CLK D RESET_B, then VGND VNB VPB VPWR, then Q
        "X_2_ clk _0_ rst_n vss vss vdd vdd s_0 sky130_fd_sc_hd__dfrtp_1",
        # the assign qb = s[1] names the node after the port
        "X_3_ s_0 vss vss vdd vdd qb sky130_fd_sc_hd__clkinv_1",
        # escaped instance name; the assign q = _4_ joins the buffer's output to the port
        "Xu_buf qb vss vss vdd vdd q sky130_fd_sc_hd__buf_2",
    ]
    assert out.read_text().rstrip().endswith(".ends mini")


def test_supplies_are_not_swapped():
    # VGND and VNB to vss, VPB and VPWR to vdd, at the kit's positions, for every cell of the case.
    pins = n2s.read_cell_pins(kit_cells())
    text = n2s.convert((CASES / "mini_syn.v").read_text(), pins)
    _, xlines = body(text)
    for line in xlines:
        words = line.split()
        cell_pins = pins[words[-1]]
        nodes = dict(zip(cell_pins, words[1:-1]))
        assert (nodes["VGND"], nodes["VNB"], nodes["VPB"], nodes["VPWR"]) == ("vss", "vss", "vdd", "vdd")


def test_continued_subckt_line_is_read():
    pins = n2s.read_cell_pins(CASES / "cells_plus.spice")
    assert pins["cella"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert pins["cellb"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text = n2s.convert("module m(a, b, y); input a; input b; output y; wire n;\n"
                       "cella u1 (.A(a), .B(b), .X(n));\ncellb u2 (.A(n), .Y(y));\nendmodule\n", pins)
    _, xlines = body(text)
    assert xlines == ["Xu1 a b vss vss vdd vdd n cella", "Xu2 n vss vss vdd vdd y cellb"]


def test_pin_order_differs_from_expected_fails(tmp_path):
    # clk and rst_n swapped in the expected order: a changed pin order must not pass silently.
    with pytest.raises(n2s.NetlistError, match="pin order"):
        n2s.convert((CASES / "mini_syn.v").read_text(), n2s.read_cell_pins(kit_cells()),
                    ports=["rst_n", "clk", "q", "qb", "vdd", "vss"])


def test_garbled_netlist_fails(tmp_path, capsys):
    out = tmp_path / "garbled.spice"
    rc = n2s.main([str(CASES / "garbled.v"), str(out), "--cells", str(kit_cells())])
    assert rc == 1
    assert "error" in capsys.readouterr().err
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    rc = n2s.main([str(tmp_path / "none.v"), str(tmp_path / "o.spice"), "--cells", str(kit_cells())])
    assert rc == 1


def test_missing_cells_file_fails(tmp_path):
    rc = n2s.main([str(CASES / "mini_syn.v"), str(tmp_path / "o.spice"),
                   "--cells", str(tmp_path / "none.spice")])
    assert rc == 1


PINS = {"sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}


@pytest.mark.parametrize("netlist, message", [
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_9 u (.A(a), .X(y)); endmodule",
     "unknown cell"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (.A(a), .Z(y)); endmodule",
     "no signal pin Z"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (.X(y)); endmodule",
     "input pin A"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (.A(1'b1), .X(y)); endmodule",
     "constant"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (.A({a}), .X(y)); endmodule",
     "concatenation"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (a, y); endmodule",
     "named connections"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (.A(a), .X(y), .VPWR(a)); endmodule",
     "no signal pin VPWR"),
    ("module m(a, y); input [1:0] a; output y; sky130_fd_sc_hd__buf_2 u (.A(a[0]), .X(y)); endmodule",
     "bus port"),
    ("module m(a, y); input a; output y; always @(a) y = a; endmodule",
     "unexpected character"),
    ("module m(a, y); input a; output y; initial y = a; endmodule",
     "unparsed statement"),
    ("module m(a, y); input a; output y; sky130_fd_sc_hd__buf_2 u (.A(a), .X(y));",
     "no endmodule"),
])
def test_unsupported_input_fails(netlist, message):
    with pytest.raises(n2s.NetlistError, match=message):
        n2s.convert(netlist, PINS)
