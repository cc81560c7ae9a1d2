"""Mirror primitive tests, drawn by Magic."""

import importlib
import json
import re
import tomllib
from pathlib import Path

import pytest

from gadmo import cli, magic, prims
from gadmo.checks import rings
from tests.conftest import top_labels

ROOT = Path(__file__).parent.parent
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
mirror = importlib.import_module("gadmo.prims.mirror")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the 1:1:1 cascode example once for the module."""
    folder = tmp_path_factory.mktemp("mirror")
    print(f"drawing mirror in {folder}")
    result = prims.mirror(cascode=True, out=folder / "prims", runs=folder / "run")
    gds = magic.write_gds(result.mag, folder / "gds")
    return result, gds


def test_promises_name_the_well_tie_and_the_dummies(built):
    result, _ = built
    promises = tomllib.loads(result.promises.read_text())

    # Hand count: five columns of three segments and a cascode, of which the two end columns are dummies
    assert promises["ring"] == [{"name": "mirror_tie", "kind": "nwell", "net": "VDD", "guards": DEVICE,
                                 "count": 20, "origin": "request"}]
    assert promises["dummy"] == [{"name": "mirror_dummies", "device": DEVICE, "net": "VDD", "count": 8,
                                  "origin": "request"}]


def test_script_places_one_segment_and_one_cascode_through_the_generator(built):
    result, _ = built
    text = result.tcl.read_text()
    assert text.count(f"magic::gencell sky130::{DEVICE} ") == 1
    assert text.count("w 12.0 l 20.0 nf 1 guard 0 topc 1 botc 0") == 1
    assert text.count("getcell $device0") == 19
    names = re.findall(r"(?:identify|magic::gencell \S+) (\w+)", text)
    assert len(names) == len(set(names)) == 20
    assert sum(name.startswith("D_") for name in names) == 8
    assert sum(name.startswith("OUT2_") for name in names) == 4


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    _, gds = built
    assert top_labels(gds, "mirror") == {"OUT1", "OUT2", "OUT3", "VBP", "VBC", "VDD"}


def test_example_offsets_match_the_hand_calculation(built):
    result, _ = built

    # Hand calculation: OUT1 in the centre column, OUT2 and OUT3 one column pitch of 20 + 2 um either side
    assert result.offsets == {"OUT1": (0.0, 0.0), "OUT2": (-22.0, 0.0), "OUT3": (22.0, 0.0)}


def test_ratio_2_1_1_offsets_match_the_hand_calculation():
    plan = mirror.check(ratio="2:1:1", cascode=False)
    offsets = mirror._Drawing("mirror", plan).offsets()

    # Hand calculation: OUT2 and OUT3 half a column pitch of 22 um from the centre, OUT1 on it
    assert offsets == {"OUT1": (0.0, 0.0), "OUT2": (-11.0, 0.0), "OUT3": (11.0, 0.0)}


def test_well_tie_encloses_the_hand_area(built, tmp_path, capsys):
    result, gds = built
    ring_only = tmp_path / "mirror.promises.toml"
    ring_only.write_text(result.promises.read_text().split("[[dummy]]")[0])
    drawing = mirror._Drawing("mirror", mirror.check(cascode=True))

    # Hand calculation: five columns of 22 um and 1 um at each side make 112 um. From the gate track at 1 um,
    # the segments start 1 um higher and step 13.2 um, the cascode stands 13.2 um above the last, and the
    # top channel holds three output tracks and the cascode gate track, with 1 um above and below.
    first = 1.0 + 1.0 + 6.0 + 0.18
    cascode = first + 2 * 13.2 + 13.2
    height = cascode + 6.255 + 1.0 + 3 * 0.56 + 0.2 + 1.0
    assert drawing.height == pytest.approx(height)
    assert rings.main([str(gds), "--promises", str(ring_only)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert f"encloses {112.0 * height:.2f} um2" in output


def test_sizes_come_from_the_sizing(tmp_path):
    sizing = tmp_path / "bgr500.sizing.json"
    mos = {"MPA": {"w_um": 6.0, "l_um": 20.0, "segments": 6}, "MCA": {"w_um": 12.0, "l_um": 20.0, "segments": 1}}
    sizing.write_text(json.dumps({"block": "bgr500", "mos": mos}))
    plan = mirror.check(cascode=True, sizing=sizing)
    assert (plan.unit.width_um, plan.unit.length_um, plan.segments) == (6.0, 20.0, 6)
    assert (plan.cascode.width_um, plan.cascode.length_um) == (12.0, 20.0)
    assert mirror.check(segments=2, sizing=sizing).segments == 2


def test_schematic_holds_the_units_cascodes_and_dummies_that_the_layout_draws():
    plan = mirror.check(cascode=True)
    drawing = mirror._Drawing("mirror", plan)
    text = (ROOT / "xschem" / "mirror.sch").read_text()
    sizes = set(re.findall(r"W=(\S+) L=(\S+)", text))
    buses = {name: int(high) + 1 for name, high in re.findall(r"name=(\w+)\[(\d+):0\]", text)}
    singles = re.findall(r"name=(MC\d) ", text)
    assert sizes == {("12", "20")}
    assert buses == {"M1": 3, "M2": 3, "M3": 3, "DM": 6, "DC": 2}
    assert len(singles) == 3
    assert sum(buses.values()) + len(singles) == drawing.device_count
    assert buses["DM"] + buses["DC"] == drawing.dummy_count


@pytest.mark.parametrize("arguments, message", [
    (["--device", "nokit"], "unknown MOS device 'nokit'"),
    (["--device", "pfet_01v8"], "unknown MOS device 'pfet_01v8'"),
    (["--ratio", "1:-1"], "gives an output -1 units"),
    (["--ratio", "1:1.5"], "is not a whole number of units"),
    (["--ratio", "4"], "names a single output"),
    (["--segments", "-2"], "-2 segments are refused"),
    (["--segments", "0"], "0 segments are refused"),
    (["--segments", "two"], "'two' is not a whole number"),
    (["--w", "abc"], "'abc' is not a number of um; give --w such as 12"),
    (["--w", "-12"], "--w '-12' is refused; give a positive number of um"),
    (["--w", "0.3"], "0.42 um or more"),
    (["--l", "20.001"], "off the 0.005 um grid"),
    (["--cell", "1mirror"], "the cell name '1mirror' is refused"),
])
def test_refused_requests_exit_with_one_line(tmp_path, capsys, arguments, message):
    code = cli.main(["prim", "mirror", "--cascode", "--out", str(tmp_path), *arguments])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert message in error
    assert len(error.strip().splitlines()) == 1 and "Traceback" not in error
    assert not (tmp_path / "mirror.mag").exists()


@pytest.mark.parametrize("text, message", [
    (None, "no sizing at"),
    ("[", "is not JSON (JSONDecodeError)"),
    ('{"mos": {}}', "gives no mos.MPA sizes (KeyError)"),
])
def test_missing_or_garbled_sizing_is_refused(tmp_path, capsys, text, message):
    sizing = tmp_path / "bgr500.sizing.json"
    if text is not None:
        sizing.write_text(text)
    assert cli.main(["prim", "mirror", "--sizing", str(sizing), "--out", str(tmp_path / "prims")]) == 2
    error = capsys.readouterr().err
    assert message in error
    assert len(error.strip().splitlines()) == 1


def test_nmos_mirror_promises_a_substrate_ring_on_vss(tmp_path):
    result = prims.mirror(device="nfet_g5v0d10v5", ratio="2:1:1", cascode=False, out=tmp_path / "prims",
                          runs=tmp_path / "run")
    promises = tomllib.loads(result.promises.read_text())
    assert (promises["ring"][0]["kind"], promises["ring"][0]["net"]) == ("substrate", "VSS")
    assert promises["dummy"][0]["count"] == 6
    assert "Guard ring of mvpsubdiff" in result.tcl.read_text()
