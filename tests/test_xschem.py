"""Schematic netlisting tests."""

from pathlib import Path

import pytest

from gadmo import xschem

ROOT = Path(__file__).parent.parent


def test_pnp_array_schematic_holds_q1_and_eight_q2(tmp_path):
    spice = xschem.netlist(ROOT / "xschem" / "pnp_array.sch", tmp_path, runs=tmp_path / "run")
    print(f"netlisted {spice}")
    lines = spice.read_text().splitlines()
    assert ".subckt pnp_array E1 E2 VSS" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 9
    assert all(words[1:3] == ["VSS", "VSS"] and words[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40" for words in devices)
    assert sorted(words[3] for words in devices) == ["E1"] + ["E2"] * 8
    assert [words[0] for words in devices if words[3] == "E1"] == ["XQ1"]
    assert not [line for line in lines if line.startswith("X") and "mult=" in line]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(xschem.XschemError, match="no schematic"):
        xschem.netlist(tmp_path / "absent.sch", tmp_path)


def test_schematic_without_devices_fails(tmp_path):
    broken = tmp_path / "broken.sch"
    broken.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
    with pytest.raises(xschem.XschemError, match="holds no device"):
        xschem.netlist(broken, tmp_path / "out", runs=tmp_path / "run")


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(xschem.XschemError, match="xschem is not on PATH"):
        xschem.netlist(ROOT / "xschem" / "pnp_array.sch", tmp_path)
