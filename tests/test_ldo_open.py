"""Open-loop copy of the regulator netlist"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def build(tmp_path, case):
    """Run the Makefile's rule on a case netlist in a scratch tree and return the result."""
    netlist = tmp_path / "build" / "netlist"
    netlist.mkdir(parents=True)
    shutil.copy(CASES / case, netlist / "ldo.spice")
    print(f"building ldo_open from {case}")
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "build/netlist/ldo_open.spice"],
                          cwd=tmp_path, capture_output=True, text=True)
    return done, netlist / "ldo_open.spice"


def test_input_brought_out(tmp_path):
    done, result = build(tmp_path, "ldo_netlist.spice")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = result.read_text().splitlines()
    assert ".subckt ldo_open vdd en vref ibias vreg vss fb fbin" in lines
    assert "XMin d1 fbin tail vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1" in lines

    # the divider tap and the reference side keep their nets
    assert "XRb1 fb b1 vss rppd w=1e-6 l=70e-6 m=1 b=0" in lines
    assert "XMref d2 vref tail vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1" in lines


def test_renamed_input_fails(tmp_path):
    done, result = build(tmp_path, "ldo_netlist_renamed.spice")
    assert done.returncode != 0
    assert not result.exists()


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "build/netlist/ldo_open.spice"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "build" / "netlist" / "ldo_open.spice").exists()
