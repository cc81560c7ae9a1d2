"""PNP array primitive tests, drawn by Magic."""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gadmo import cli, kit, magic, prims
from gadmo.checks import rings

CASES = Path(__file__).parent / "cases" / "netlists"
UNIT = kit.pnp_unit("pnp_05v5")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Draw the ratio 8 array once for the module."""
    folder = tmp_path_factory.mktemp("pnp")
    print(f"drawing pnp_array in {folder}")
    result = prims.pnp_array(ratio=8, out=folder / "prims", runs=folder / "run")
    gds = magic.write_gds(result.mag, folder / "gds")
    return result, gds


def test_promise_names_the_ring_around_nine_units(built):
    result, _ = built
    promises = tomllib.loads(result.promises.read_text())
    assert promises["cell"] == "pnp_array"
    assert promises["ring"] == [{"name": "pnp_guard", "kind": "substrate", "net": "VSS", "guards": UNIT.cell,
                                 "count": 9, "origin": "request"}]


def test_script_places_nine_units_through_the_generator(built):
    result, _ = built
    text = result.tcl.read_text()
    assert text.count(f"magic::gencell {UNIT.gencell} ") == 9
    assert text.count(f"magic::gencell {UNIT.gencell} Q1_") == 1


def test_q1_sits_in_the_centre_of_the_array(built):
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("pnp_array")
    boxes = rings.guarded_boxes(layout, top, UNIT.cell)
    assert len(boxes) == 9

    # Find the unit under Q1's metal 3 lift
    lift = db.Region(top.begin_shapes_rec(layout.find_layer(69, 44)))
    q1 = [box for box in boxes if not (lift & db.Region(box)).is_empty()]
    assert len(q1) == 1
    array = db.Box()
    for box in boxes:
        array += box
    assert q1[0].center() == array.center()


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    _, gds = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("pnp_array")
    found = {}
    for metal, datatype in ((69, 5), (70, 5)):
        index = layout.find_layer(metal, datatype)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found[shape.text.string] = metal
    assert found == {"E1": 70, "E2": 69, "VSS": 69}


def test_ring_area_matches_the_hand_calculation(built):
    result, gds = built

    # Hole side is the array span plus the ring gap on both sides
    span = 2 * UNIT.pitch_um + UNIT.size_um
    side = span + 2 * 1.5
    report = rings.check(gds, result.promises)
    assert (report.promised, report.missing) == (1, 0)
    assert f"encloses {side * side:.2f} um2" in report.lines[0]
    assert side * side == pytest.approx(509.86, abs=0.01)


def test_extracted_netlist_with_nine_units_passes(built):
    result, gds = built
    report = rings.check(gds, result.promises, CASES / "pnp_array_nine.spice")
    assert report.missing == 0


def test_extracted_netlist_with_eight_units_is_missing(built):
    result, gds = built
    report = rings.check(gds, result.promises, CASES / "pnp_array_eight.spice")
    assert report.missing == 1
    assert "extracted netlist holds 8" in report.lines[0]


@pytest.mark.parametrize("netlist", ["other_cell.spice", "garbled.spice", "absent.spice"])
def test_unusable_netlist_fails(built, netlist, capsys):
    result, gds = built
    code = rings.main([str(gds), "--promises", str(result.promises), "--netlist", str(CASES / netlist),
                       "--figures"])
    assert code == 2
    assert "missing =" not in capsys.readouterr().out


def test_figures_mode_leaves_the_verdict_to_the_caller(built, tmp_path):
    result, gds = built
    promise = tmp_path / "pnp_array.promises.toml"
    promise.write_text(result.promises.read_text().replace("count = 9", "count = 8"))
    assert rings.main([str(gds), "--promises", str(promise)]) == 1
    assert rings.main([str(gds), "--promises", str(promise), "--figures"]) == 0


def test_no_guard_promises_nothing_and_the_check_fails(tmp_path, capsys):
    result = prims.pnp_array(guard="none", out=tmp_path / "prims", runs=tmp_path / "run")
    assert "[[ring]]" not in result.promises.read_text()
    assert "Substrate guard ring" not in result.tcl.read_text()
    assert cli.main(["check", "rings", str(result.mag), "--run", str(tmp_path / "gds")]) == 2
    assert "promises no ring" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--ratio", "7"], "ratio 7 needs 8 units"),
    (["--ratio", "3"], "no centre unit for Q1"),
    (["--device", "nokit_pnp"], "unknown PNP device 'nokit_pnp'"),
    (["--pattern", "interdigit"], "unknown pattern 'interdigit'"),
])
def test_refused_requests_exit_with_a_clear_error(tmp_path, capsys, arguments, message):
    code = cli.main(["prim", "pnp-array", "--out", str(tmp_path), *arguments])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "pnp_array.mag").exists()


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        prims.pnp_array(out=tmp_path / "prims", runs=tmp_path / "run")


def test_magic_tcl_error_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="magic failed"):
        magic.run(magic._wrapped(["magic::gencell sky130::nokit_device Q1 nx 1 ny 1"]), tmp_path, "broken")


@pytest.mark.parametrize("line", ["paint nolayer", "box 0um 0um 1um 1um; label A FreeSans 0.4um 0 0 0 c nometal"])
def test_magic_complaint_without_a_tcl_error_fails(tmp_path, line):
    with pytest.raises(magic.MagicError, match="magic complained"):
        magic.run(magic._wrapped(["load broken -force", line]), tmp_path, "broken")
