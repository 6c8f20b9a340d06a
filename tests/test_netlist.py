"""The joined netlist of the command benches."""

import pytest

from gaito import netlist

CORE = """.subckt core vdd vss
X0 tail enb td vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
X1 tail enb td vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
X2 tail enb td vdd  sg13_lv_pmos  ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
X3 td enb tail vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
X4 tail enb td vdd sg13_lv_pmos ad=1.2p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
X5 outp outn vss vss sg13_lv_nmos w=4u l=0.13u m=2
X6 outp outn vss vss sg13_lv_nmos w=4u l=0.13u m=2
C0 outp vss 1f
.ends
.subckt other a b
X7 tail enb td vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u
.ends
"""


def test_identical_fingers_become_one_instance():
    lines = netlist.join_parallel(CORE).splitlines()
    assert lines[1].endswith(" m=3")
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)
    # swapped drain and source, another diffusion area or a multiplier already given stay apart
    assert "X3 td enb tail vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u" in lines
    assert any(line.startswith("X4 ") and "m=" not in line for line in lines)
    assert sum(line.startswith(("X5 ", "X6 ")) for line in lines) == 2
    assert "C0 outp vss 1f" in lines
    # a later subcircuit's instance is not joined to an earlier one's
    assert any(line.startswith("X7 ") and "m=" not in line for line in lines)


def test_mismatch_header_keeps_the_netlist_whole(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(CORE)
    header = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    assert netlist.for_benches() == str(cells)
    header2 = tmp_path / "header2.spice"
    header2.write_text(".lib cornerMOSlv.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header2))
    joined = netlist.for_benches()
    assert joined == str(tmp_path / netlist.JOINED_NAME)
    assert " m=3" in (tmp_path / netlist.JOINED_NAME).read_text()


def test_an_unreadable_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(netlist.NetlistError):
        netlist.for_benches()
