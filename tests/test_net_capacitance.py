"""Checks of scripts/net_capacitance.py on small netlists written here."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import net_capacitance  # noqa: E402

NETLIST = """* two nets in pieces
.subckt top VDD VSS P N OUT
X0 OUT p__a_1t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 p p__a_1t0 12.5
Cw0 p__a_1t0 VSS 2.5e-15
Cw1 p OUT__label2xn1 0.25f
Cw2 n__a_7n3 VSS 3e-15
C3 n OUT 1e-16
C4 N__x VDD__label5xt2 0.05fF
C5 p p__a_1t0 9e-15
.ends
"""


def run(tmp_path, capsys, text, *options):
    path = tmp_path / "top.spice"
    path.write_text(text)
    code = net_capacitance.main([str(path), *options])
    return code, capsys.readouterr().out.split("\n")


def test_pieces_summed_by_net(tmp_path, capsys):
    code, lines = run(tmp_path, capsys, NETLIST)
    assert code == 0
    assert lines[0] == "net out_fF vdd_fF vss_fF total_fF"
    assert lines[1] == "p 0.25 0.00 2.50 2.75"
    assert lines[2] == "n 0.10 0.05 3.00 3.15"


def test_values_with_suffixes():
    assert net_capacitance.value_of("2.5f") == pytest.approx(2.5e-15)
    assert net_capacitance.value_of("0.05fF") == pytest.approx(5e-17)
    assert net_capacitance.value_of("1e-16") == pytest.approx(1e-16)
    assert net_capacitance.value_of("3F") == pytest.approx(3e-15)


def test_unreadable_value_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        run(tmp_path, capsys, NETLIST.replace("0.25f", "0.25q"))


def test_net_without_capacitor_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, NETLIST, "--rows", "p,en")


def test_netlist_without_capacitors_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, capsys, ".subckt top A B\nR1 A B 1\n.ends\n")
