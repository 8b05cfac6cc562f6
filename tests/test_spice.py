"""Tests of the netlist description that the benches write into their files"""

import pytest

from menflat import spice


def test_schematic_alone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert spice.netlist_source() == "schematic netlists"


def test_extracted_cells_named(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench tuning\n* bank, extracted by Magic\n.subckt bank a b\n.ends\n"
                       "* vco\n.subckt vco a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.netlist_source() == "schematic netlists, bank extracted from the layout"


def test_schematic_cells_only(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench pump\n* cp\n.subckt cp a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.netlist_source() == "schematic netlists"


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(FileNotFoundError):
        spice.netlist_source()
