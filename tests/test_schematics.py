"""bgr500 schematic tests."""

import copy
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from gadmo import cli, schematics, xschem

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Netlist the committed schematic with xschem."""
    folder = tmp_path_factory.mktemp("bgr500")
    spice = xschem.netlist(ROOT / "xschem" / "bgr500.sch", folder, runs=folder / "run")
    print(f"netlisted {spice}")
    return spice.read_text()


def _devices(text):
    """Return the instance lines of the subcircuit as word lists."""
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_committed_schematic_is_the_one_the_sizing_draws(design):
    assert (ROOT / "xschem" / "bgr500.sch").read_text() == schematics.bgr500(design), \
        "xschem/bgr500.sch is stale: run make schematic-bgr500 and commit it"


def test_ports_in_the_order_that_the_benches_use(netlist):
    assert ".subckt bgr500 VDD VSS VREF VPTAT VBP" in netlist.splitlines()


def test_every_mos_size_equals_the_sizing(design, netlist):
    found = {}
    for words in _devices(netlist):
        if "fet_g5v0d10v5" not in words[5] and "nfet_05v0_nvt" not in words[5]:
            continue
        values = dict(word.split("=") for word in words[6:])
        name = re.sub(r"_\d+$", "", words[0][1:])
        found.setdefault(name, []).append((words[5], float(values["W"]), float(values["L"]), values["m"]))
    print(f"{len(found)} MOS devices in the netlist")
    assert set(found) == set(design["mos"])
    for name, device in design["mos"].items():
        count = device["segments"] * device["parallel"]
        assert found[name] == [(device["device"], device["w_um"], device["l_um"], "1")] * count, name


def test_miller_capacitor_equals_the_sizing(design, netlist):
    capacitors = [words for words in _devices(netlist) if words[3] == "sky130_fd_pr__cap_mim_m3_1"]
    print(f"capacitors {capacitors}")
    assert len(capacitors) == len(design["caps"]) == 1
    words, cc = capacitors[0], design["caps"]["CC"]
    assert words[:3] == ["XCC", cc["c0"], cc["c1"]]
    assert words[4:] == [f"W={cc['w_um']:g}", f"L={cc['l_um']:g}", "m=1"]


def test_every_resistor_unit_equals_the_sizing(design, netlist):
    resistors = design["resistors"]
    counts = Counter()
    for words in _devices(netlist):
        if words[4] == resistors["device"]:
            counts[re.sub(r"_\d+$", "", words[0][1:])] += 1
            assert words[5:] == [f"L={resistors['unit_length_um']:g}", "mult=1", "m=1"], words
    print(f"resistor units {dict(counts)}")
    assert dict(counts) == {**resistors["units"], "RZ": resistors["nulling_units"]}


def test_pnp_pair_equals_the_sizing(design, netlist):
    pnps = [words for words in _devices(netlist) if words[4] == design["pnp"]["device"]]
    emitters = Counter(words[3] for words in pnps)
    assert emitters == {"A": 1, "E2": design["pnp"]["q2_units"]}
    assert all(words[1:3] == ["VSS", "VSS"] and words[5:] == ["m=1"] for words in pnps)


def test_resistor_strings_run_between_their_nodes(design, netlist):
    # Walk each string from its top node and check that it ends on its bottom node
    ends = {"R1": ("VPTAT", "E2"), "R2A": ("A", "VSS"), "R2B": ("VPTAT", "VSS"), "R3": ("VREF", "VSS"), "RZ": ("NO", "NCC")}
    counts = {**design["resistors"]["units"], "RZ": design["resistors"]["nulling_units"]}
    for name, (top, bottom) in ends.items():
        links = [set(words[1:3]) for words in _devices(netlist) if re.fullmatch(rf"X{name}_\d+", words[0])]
        node, seen = top, 0
        while links:
            step = next(link for link in links if node in link)
            links.remove(step)
            node, seen = (step - {node}).pop(), seen + 1
        assert (node, seen) == (bottom, counts[name]), name


def test_sizing_without_resistors_fails(design):
    broken = copy.deepcopy(design)
    del broken["resistors"]
    with pytest.raises(schematics.SchematicError, match="lacks"):
        schematics.bgr500(broken)


def test_sizing_with_a_capacitor_of_another_kind_fails(design):
    broken = copy.deepcopy(design)
    broken["caps"]["CC"]["device"] = "sky130_fd_pr__nfet_g5v0d10v5"
    with pytest.raises(schematics.SchematicError, match="cap_mim_m3_1, not sky130_fd_pr__nfet"):
        schematics.bgr500(broken)
    del broken["caps"]["CC"]
    with pytest.raises(schematics.SchematicError, match="lacks 'CC'"):
        schematics.bgr500(broken)


@pytest.mark.parametrize("key, value, message", [
    ("segments", 2, "segments or parallel devices"),
    ("device", "sky130_fd_pr__nfet_03v3_nvt", "no symbol"),
])
def test_start_up_device_that_cannot_be_drawn_fails(design, key, value, message):
    broken = copy.deepcopy(design)
    broken["mos"]["MSN"][key] = value
    with pytest.raises(schematics.SchematicError, match=message):
        schematics.bgr500(broken)


def test_sizing_with_no_segments_fails(design):
    broken = copy.deepcopy(design)
    broken["mos"]["MPA"]["segments"] = 0
    with pytest.raises(schematics.SchematicError, match="0 segments"):
        schematics.bgr500(broken)


def test_zero_state_voids_the_op_run(tmp_path):
    # Tie VBP to VDD inside a copy of the netlist, so that no mirror device conducts
    netlist = (ROOT / "build" / "xschem" / "bgr500.spice").read_text()
    forced = tmp_path / "bgr500_zero.spice"
    forced.write_text(netlist.replace(".ends", "Vforce VBP VDD 0\n.ends"))
    command = ["signoff", "sim", "signoff/bgr500.toml", "op", "--corner", "tt", "--schematic", "--samples", "0",
               "--at", "temp=27", "-D", f"bgr500_netlist={forced}", "--out", str(tmp_path / "signoff")]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout[-1500:])
    assert "dead or stuck" in result.stdout
    assert "row vref, not measured" in result.stdout


@pytest.mark.parametrize("text, message", [(None, "no sizing"), ("{not json", "is not JSON")])
def test_command_refuses_a_missing_or_garbled_sizing(tmp_path, capsys, text, message):
    sizing_file = tmp_path / "bgr500.sizing.json"
    if text is not None:
        sizing_file.write_text(text)
    assert cli.main(["schematic", "bgr500", "--sizing", str(sizing_file), "--out", str(tmp_path / "out.sch")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.sch").exists()
