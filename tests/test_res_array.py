"""Resistor array primitive tests, drawn by Magic."""

import importlib
import json
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gadmo import cli, kit, magic, prims
from gadmo.checks import rings
from tests.conftest import top_labels

ROOT = Path(__file__).parent.parent
DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
res_array = importlib.import_module("gadmo.prims.res_array")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the 24-unit example once for the module, at a fixed unit length."""
    folder = tmp_path_factory.mktemp("res")
    print(f"drawing res_array in {folder}")
    result = prims.res_array(length=24.9, out=folder / "prims", runs=folder / "run")
    gds = magic.write_gds(result.mag, folder / "gds")
    return result, gds


def test_promises_name_the_ring_around_every_unit_and_the_dummies(built):
    result, _ = built
    promises = tomllib.loads(result.promises.read_text())

    # Hand count: 2 + 24 + 2 columns in three rows, of which the 24 in the middle row are active
    assert promises["ring"] == [{"name": "res_guard", "kind": "substrate", "net": "VSS", "guards": DEVICE,
                                 "count": 84, "origin": "request"}]
    assert promises["dummy"] == [{"name": "res_dummies", "device": DEVICE, "net": "VSS", "count": 60,
                                  "origin": "request"}]


def test_script_places_one_unit_through_the_generator_and_copies_it(built):
    result, _ = built
    text = result.tcl.read_text()
    assert text.count(f"magic::gencell sky130::{DEVICE} D_0_0 w 0.35 l 24.9 nx 1 guard 0") == 1
    assert text.count("getcell $unit") == 83
    names = re.findall(r"(?:identify|magic::gencell \S+) (\w+)", text)
    assert len(names) == len(set(names)) == 84
    assert sum(name.startswith("D_") for name in names) == 60
    for name in ("R1", "R2", "R3"):
        assert sum(name == unit.split("_")[0] for unit in names) == 8


def test_generated_unit_cell_is_saved_beside_the_array(built):
    result, gds = built
    layout = db.Layout()
    layout.read(str(gds))
    units = [cell.name for cell in layout.each_cell() if kit.cells_of_device(DEVICE).fullmatch(cell.name)]
    print(f"unit cells {units}")
    assert len(units) == 1
    assert (result.mag.parent / f"{units[0]}.mag").is_file()


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    _, gds = built
    assert top_labels(gds, "res_array") == {"R1_P", "R1_N", "R2_P", "R2_N", "R3_P", "R3_N", "VSS"}


def test_example_offsets_are_zero(built):
    result, _ = built
    assert result.offsets == {"R1": (0.0, 0.0), "R2": (0.0, 0.0), "R3": (0.0, 0.0)}


def test_first_cut_offsets_match_the_hand_calculation():
    plan = res_array.check("res_xhigh_po_1p41", 218, "R1:8,R2A:87,R2B:87,R3:36", 2, 24.9)
    drawing = res_array._Drawing("res_array", plan)
    offsets = drawing.offsets()
    print(f"first-cut offsets {offsets}")

    # Hand calculation: R2A's leftover unit sits in the lower row, so its centroid is half a row pitch over 87 low
    row_pitch = drawing.row_bottom[1] - drawing.row_bottom[0]
    assert len(plan.placement) == 2
    assert offsets["R2A"] == pytest.approx((0.0, -row_pitch / 2 / 87), abs=1e-4)
    assert offsets["R2B"] == pytest.approx((0.0, row_pitch / 2 / 87), abs=1e-4)
    assert offsets["R1"] == offsets["R3"] == (0.0, 0.0)


def test_rows_default_to_the_squarest_array():
    unit = kit.resistor_unit("res_xhigh_po_1p41", 24.9)

    # Hand calculation: 218 units of 1.89 um pitch are 412 um wide in one row against a row of about 34 um,
    # and 206 um wide in two rows against about 68 um, so two rows are squarer
    assert res_array.best_rows(218, unit, 4) == 2
    assert res_array.best_rows(24, kit.resistor_unit("res_xhigh_po_0p35", 24.9), 3) == 1


def test_no_dummies_promise_no_dummy_and_draw_no_dummy_row(tmp_path):
    plan = res_array.check(units=24, dummies=0, length=10.0)
    drawing = res_array._Drawing("res_array", plan)
    assert (drawing.unit_count, drawing.dummy_count, drawing.dummy_rows) == (24, 0, 0)


def test_unit_length_comes_from_the_sizing(tmp_path):
    sizing = tmp_path / "bgr500.sizing.json"
    sizing.write_text(json.dumps({"block": "bgr500", "resistors": {"unit_length_um": 17.5}}))
    plan = res_array.check(sizing=sizing)
    assert (plan.unit.length_um, plan.length_from) == (17.5, str(sizing))
    assert res_array.check(length=12.0, sizing=sizing).unit.length_um == 12.0


@pytest.mark.parametrize("name", ["res_array.sch", "res_firstcut.sch"])
def test_schematic_units_take_the_sizing_length(design, name):
    text = (ROOT / "xschem" / name).read_text()
    lengths = set(re.findall(r"\bL=(\S+)", text))
    print(f"{name}: L {lengths}, sizing {design['resistors']['unit_length_um']}")
    assert lengths == {f"{design['resistors']['unit_length_um']:g}"}


def test_example_schematic_holds_the_units_and_dummies_that_the_layout_draws():
    plan = res_array.check(length=24.9)
    drawing = res_array._Drawing("res_array", plan)
    text = (ROOT / "xschem" / "res_array.sch").read_text()
    buses = {name: int(high) + 1 for name, high in re.findall(r"name=(\w+)\[(\d+):0\]", text)}
    assert buses == {**plan.counts, "D": drawing.dummy_count}


def test_first_cut_schematic_holds_the_units_and_dummies_that_the_layout_draws():
    plan = res_array.check("res_xhigh_po_1p41", 218, "R1:8,R2A:87,R2B:87,R3:36", 2, 24.9)
    drawing = res_array._Drawing("res_array", plan)
    text = (ROOT / "xschem" / "res_firstcut.sch").read_text()
    buses = {name: int(high) + 1 for name, high in re.findall(r"name=(\w+)\[(\d+):0\]", text)}
    assert buses == {**plan.counts, "D": drawing.dummy_count}


@pytest.mark.parametrize("arguments, message", [
    (["--device", "nokit"], "unknown resistor device 'nokit'"),
    (["--device", "res_high_po_0p35"], "unknown resistor device 'res_high_po_0p35'"),
    (["--units", "25"], "25 units do not divide among the 3 resistors"),
    (["--units", "0"], "holds no resistor"),
    (["--units", "x"], "'x' is not a whole number"),
    (["--interdigit", "R1,R1,R2"], "R1 is named twice"),
    (["--interdigit", "R1:8,R2:8,R3:9"], "add up to 25, not the 24 units"),
    (["--interdigit", "R1:8,R2"], "every resistor a count or none"),
    (["--dummies", "-1"], "-1 dummies are refused"),
    (["--dummies", "two"], "'two' is not a whole number"),
    (["--length", "abc"], "'abc' is not a number of um; give --length such as 24.9"),
    (["--length", "-3"], "--length '-3' is refused; give a positive number of um"),
    (["--length", "0.3"], "0.5 um or more"),
    (["--length", "24.901"], "off the 0.005 um grid"),
    (["--length", "nan"], "--length 'nan' is refused; give a positive number of um"),
    (["--rows", "5"], "24 units fill no 5 equal rows"),
    (["--cell", "2res"], "the cell name '2res' is refused"),
    (["--cell", "sky130_fd_pr__res_xhigh_po_0p35_P47G5K"], "not with the kit's sky130_"),
])
def test_refused_requests_exit_with_one_line(tmp_path, capsys, arguments, message):
    code = cli.main(["prim", "res-array", "--length", "10", "--out", str(tmp_path), *arguments])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert message in error
    assert len(error.strip().splitlines()) == 1 and "Traceback" not in error
    assert not (tmp_path / "res_array.mag").exists()


@pytest.mark.parametrize("text, message", [
    (None, "no sizing at"),
    ("{", "is not JSON (JSONDecodeError)"),
    ('{"resistors": {}}', "gives no resistors.unit_length_um (KeyError)"),
    ('{"resistors": {"unit_length_um": "long"}}', "a unit length of 'long', not a number"),
])
def test_missing_or_garbled_sizing_is_refused(tmp_path, capsys, text, message):
    sizing = tmp_path / "bgr500.sizing.json"
    if text is not None:
        sizing.write_text(text)
    code = cli.main(["prim", "res-array", "--sizing", str(sizing), "--out", str(tmp_path / "prims")])
    error = capsys.readouterr().err
    assert code == 2
    assert message in error
    assert len(error.strip().splitlines()) == 1


def test_no_length_and_no_sizing_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["prim", "res-array"]) == 2
    assert "no unit length was given and there is no sizing at build/bgr500.sizing.json" in capsys.readouterr().err


def test_output_folder_that_is_a_file_is_refused(tmp_path, capsys):
    (tmp_path / "taken").write_text("")
    assert cli.main(["prim", "res-array", "--length", "10", "--out", str(tmp_path / "taken")]) == 2
    assert "the output folder" in capsys.readouterr().err


def test_ring_area_matches_the_hand_calculation(built, tmp_path, capsys):
    result, gds = built
    ring_only = tmp_path / "res_array.promises.toml"
    ring_only.write_text(result.promises.read_text().split("[[dummy]]")[0])

    # Hand calculation: 28 columns of 0.83 um pitch end 27 x 0.83 + 0.35 = 22.76 um wide. Three rows of 29.06 um
    # stand between two channels of six tracks, 2 x 0.5 + 5 x 0.56 = 3.8 um each, so 94.78 um high. The ring's
    # hole lies 0.48 um outside both.
    width, height = 27 * 0.83 + 0.35, 3 * 29.06 + 2 * (2 * 0.5 + 5 * 0.56)
    hand = (width + 2 * 0.48) * (height + 2 * 0.48)
    assert rings.main([str(gds), "--promises", str(ring_only)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert f"encloses {hand:.2f} um2" in output
