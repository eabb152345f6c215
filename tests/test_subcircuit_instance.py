"""Tests of the subcircuit instance writer"""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "subcircuit_instance.py"
SPEC = importlib.util.spec_from_file_location("subcircuit_instance", SCRIPT)
subcircuit_instance = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(subcircuit_instance)


def test_instance_uses_port_names():
    subcircuit = ".subckt seq CLK MISS\n+ PASS VPWR VSS\nXcell A B sg13g2_inv_1\n.ends seq\n"
    assert subcircuit_instance.instance_text(subcircuit) == "Xseq CLK MISS PASS VPWR VSS seq\n"


def test_instance_puts_named_ports_on_other_nodes():
    subcircuit = ".subckt seq CLK MISS PASS\n+ VPWR VSS\nXa A B c\n.ends seq\n"
    nets = subcircuit_instance.read_nets(["VPWR=VSEQ", "PASS=PASS_SEQ"])
    assert subcircuit_instance.instance_text(subcircuit, nets) == "Xseq CLK MISS PASS_SEQ VSEQ VSS seq\n"


def test_instance_names_bus_bits_as_the_benches_do():
    print("reading a CDL header with bus ports")
    subcircuit = "* CDL\n*.BUSDELIMITER [\n.SUBCKT seq CLK SEQ_SL[1] SEQ_SL[0] VDD VSS\nXa A B c\n.ENDS seq\n"
    nets = {"VDD": "VSEQ"}
    assert subcircuit_instance.instance_text(subcircuit, nets) == "Xseq CLK SEQ_SL1 SEQ_SL0 VSEQ VSS seq\n"


def test_instance_with_an_unknown_or_garbled_net_fails():
    subcircuit = ".subckt seq CLK MISS PASS VPWR VSS\nXa A B c\n.ends seq\n"
    with pytest.raises(subcircuit_instance.InstanceError):
        subcircuit_instance.instance_text(subcircuit, {"TSET": "TEST_SEQ"})
    with pytest.raises(subcircuit_instance.InstanceError):
        subcircuit_instance.instance_text(subcircuit, {"PASS": "CLK"})
    for pairs in (["VPWR"], ["=VSEQ"], ["VPWR="], ["VPWR=A", "VPWR=B"]):
        with pytest.raises(subcircuit_instance.InstanceError):
            subcircuit_instance.read_nets(pairs)


def test_instance_needs_a_subcircuit():
    with pytest.raises(subcircuit_instance.InstanceError):
        subcircuit_instance.instance_text("Xcell A B sg13g2_inv_1\n")


def test_command_writes_the_instance_and_fails_on_a_missing_file(tmp_path):
    (tmp_path / "seq.cdl").write_text(".SUBCKT seq CLK VDD VSS\nXa A B c\n.ENDS seq\n")
    output = tmp_path / "instance.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "seq.cdl"), "-o", str(output),
                             "--net", "VDD=VSEQ"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == "Xseq CLK VSEQ VSS seq\n"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.cdl"), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
