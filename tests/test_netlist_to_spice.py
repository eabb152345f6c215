"""Tests of the routed netlist to SPICE conversion"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "netlist_to_spice.py"
SPEC = importlib.util.spec_from_file_location("netlist_to_spice", SCRIPT)
netlist_to_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist_to_spice)

CELLS = """* pin orders as in the kit's sg13g2_stdcell.spice
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
"""

MODELS = """
module sg13g2_inv_1 (Y, A);
  output Y;
  input A;
endmodule
module sg13g2_buf_1 (X, A);
  output X;
  input A;
endmodule
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
endmodule
"""

NETLIST = r"""module tiny (A,
    Y,
    BUS);
 input A;
 output Y;
 output [1:0] BUS;

 wire \n$1 ;
 wire n2;

 sg13g2_inv_1 u1 (.A(A),
    .Y(\n$1 ));
 sg13g2_dfrbp_1 \q[0]$_DFF_PN0_  (.CLK(A),
    .D(n2),
    .RESET_B(1'b1),
    .Q(BUS[0]),
    .Q_N());
 sg13g2_buf_1 u3 (.A(BUS[0]),
    .X(Y));
 sg13g2_buf_1 u4 (.A(n2), .X(BUS[1]));
 assign n2 = \n$1 ;
endmodule
"""

SUBCIRCUIT = """* tiny, from netlist

.subckt tiny A Y BUS0 BUS1 VPWR VSS
Xu1 n2 A VPWR VSS sg13g2_inv_1
Xq_0___DFF_PN0_ BUS0 open_q_0___DFF_PN0__Q_N A n2 VPWR VPWR VSS sg13g2_dfrbp_1
Xu3 Y BUS0 VPWR VSS sg13g2_buf_1
Xu4 BUS1 n2 VPWR VSS sg13g2_buf_1
.ends tiny
"""


def convert(text):
    return netlist_to_spice.convert(text, netlist_to_spice.read_cell_pins(CELLS),
                                    netlist_to_spice.read_cell_outputs(MODELS))


def test_known_netlist_gives_known_subcircuit():
    assert convert(NETLIST) == SUBCIRCUIT


def test_pin_order_follows_the_library():
    swapped = CELLS.replace(".subckt sg13g2_buf_1 X A", ".subckt sg13g2_buf_1 A X")
    text = netlist_to_spice.convert(NETLIST, netlist_to_spice.read_cell_pins(swapped),
                                    netlist_to_spice.read_cell_outputs(MODELS))
    assert "Xu3 BUS0 Y VPWR VSS sg13g2_buf_1" in text


def test_typed_pin_orders_match_the_kit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    pins = netlist_to_spice.read_cell_pins(kit.read_text())
    for cell, order in netlist_to_spice.read_cell_pins(CELLS).items():
        assert pins[cell] == order


@pytest.mark.parametrize("garbled, message", [
    (NETLIST.replace("endmodule", ""), "ends early"),
    (NETLIST.replace(" sg13g2_buf_1 u3", " sg13g2_buf_7 u3"), "not in the cell library"),
    (NETLIST.replace(".X(Y)", ".Z(Y)"), "has no pin Z"),
    (NETLIST.replace(".D(n2),", ".D(),"), "input D"),
    (NETLIST.replace(".A(n2)", ".A(n3)"), "not declared"),
    (NETLIST.replace(".A(n2)", ".A(A[2])"), "not a bus"),
    (NETLIST.replace(".A(n2)", ".A(BUS)"), "one net"),
    (NETLIST.replace(".A(n2), .X", ".A(n2) .X"), "expected"),
    (NETLIST.replace("wire n2;", "wire n2;\n wire \\u$9 ;\n wire u_9;\n sg13g2_buf_1 u5 (.A(\\u$9 ), .X(u_9));"),
     "both become"),
    (NETLIST.replace("assign n2", "assign Y = A;\n assign n2"), "need a device"),
    (NETLIST + "module extra ();\nendmodule\n", "only one flat module"),
])
def test_garbled_netlist_fails(garbled, message):
    with pytest.raises(netlist_to_spice.NetlistError, match=message):
        convert(garbled)


def test_command_fails_on_a_garbled_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "cells.v").write_text(MODELS)
    (tmp_path / "bad.v").write_text(NETLIST[: len(NETLIST) // 2])
    output = tmp_path / "bad.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "bad.v"), "-o", str(output),
                             "--cells", str(tmp_path / "cells.spice"), "--models", str(tmp_path / "cells.v")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "netlist_to_spice:" in result.stderr
    assert not output.exists()


def test_command_writes_the_subcircuit(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "cells.v").write_text(MODELS)
    (tmp_path / "tiny.v").write_text(NETLIST)
    output = tmp_path / "tiny.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "tiny.v"), "-o", str(output),
                             "--cells", str(tmp_path / "cells.spice"), "--models", str(tmp_path / "cells.v")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == SUBCIRCUIT.replace("from netlist", "from tiny.v")


def test_instance_uses_port_names():
    subcircuit = ".subckt seq CLK MISS\n+ PASS VPWR VSS\nXcell A B sg13g2_inv_1\n.ends seq\n"
    assert netlist_to_spice.instance_text(subcircuit) == "Xseq CLK MISS PASS VPWR VSS seq\n"


def test_instance_puts_named_ports_on_other_nodes():
    subcircuit = ".subckt seq CLK MISS PASS\n+ VPWR VSS\nXa A B c\n.ends seq\n"
    nets = netlist_to_spice.read_nets(["VPWR=VSEQ", "PASS=PASS_SEQ"])
    assert netlist_to_spice.instance_text(subcircuit, nets) == "Xseq CLK MISS PASS_SEQ VSEQ VSS seq\n"


def test_instance_with_an_unknown_or_garbled_net_fails():
    subcircuit = ".subckt seq CLK MISS PASS VPWR VSS\nXa A B c\n.ends seq\n"
    with pytest.raises(netlist_to_spice.NetlistError):
        netlist_to_spice.instance_text(subcircuit, {"TSET": "TEST_SEQ"})
    for pairs in (["VPWR"], ["=VSEQ"], ["VPWR="], ["VPWR=A", "VPWR=B"]):
        with pytest.raises(netlist_to_spice.NetlistError):
            netlist_to_spice.read_nets(pairs)


def test_instance_needs_a_subcircuit():
    with pytest.raises(netlist_to_spice.NetlistError):
        netlist_to_spice.instance_text("Xcell A B sg13g2_inv_1\n")
