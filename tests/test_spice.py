"""Tests of the netlist description that the benches write into their files"""

import pytest

from menflat import spice


def test_schematic_alone(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("MENFLAT_BANK", raising=False)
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


def extracted_bank(folder):
    path = folder / "bank.spice"
    path.write_text("* bank, extracted by Magic\n.subckt bank outp outn\n.ends\n")
    return path


def test_hand_run_takes_extracted_bank(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("MENFLAT_BANK", str(extracted_bank(tmp_path)))
    monkeypatch.setattr(spice, "NETLIST_DIR", tmp_path / "netlist")
    (tmp_path / "netlist").mkdir()
    for cell in spice.CELLS:
        (tmp_path / "netlist" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    lines = spice.netlist_lines()
    assert lines.count(f'.include "{tmp_path / "bank.spice"}"') == 1
    assert not any("netlist/bank.spice" in line for line in lines)
    assert len(lines) == len(spice.CELLS)
    assert spice.netlist_source() == "schematic netlists, bank extracted from the layout"


def test_stand_in_bank_wins_over_extracted(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("MENFLAT_BANK", str(extracted_bank(tmp_path)))
    monkeypatch.setattr(spice, "NETLIST_DIR", tmp_path)
    for cell in spice.CELLS:
        if cell != "bank":
            (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    lines = spice.netlist_lines(standins=["bank"])
    assert any(str(spice.STANDIN_DIR / "bank.spice") in line for line in lines)


def test_missing_extracted_bank_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("MENFLAT_BANK", str(tmp_path / "none.spice"))
    monkeypatch.setattr(spice, "NETLIST_DIR", tmp_path)
    for cell in spice.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.netlist_lines()


def test_signoff_netlist_wins_over_extracted_bank(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench pump\n* cp\n.subckt cp a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("MENFLAT_BANK", str(extracted_bank(tmp_path)))
    assert spice.netlist_lines() == [f'.include "{netlist}"']
    assert spice.netlist_source() == "schematic netlists"
