"""Tests of the guard-ring promise check."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gadmo.checks import rings
from gadmo.promises import Dummy, Ring
from gadmo.promises import write as write_promises

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "rings"
GOOD = CASES / "good.promises.toml"
DEVICE = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_CELLS = (f"{RESISTOR}_P47G5K", f"{RESISTOR}_X2C0QA")

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)


class Drawing:
    """A small layout in um, with a dummy kit device cell."""

    def __init__(self, top: str = "pnp_array") -> None:
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.device = self.layout.create_cell(DEVICE)

        # Draw the dummy device, a tap square with its own label
        self.rectangle(self.device, TAP, 0.5, 0.5, 2.5, 2.5)
        self.rectangle(self.device, PSDM, 0.375, 0.375, 2.625, 2.625)
        self.rectangle(self.device, LICON, 1.415, 1.415, 1.585, 1.585)
        self.rectangle(self.device, LI1, 1.0, 1.0, 2.0, 2.0)
        self.text(self.device, "Collector", (67, 5), 1.5, 1.5)

    def rectangle(self, cell: db.Cell, layer: tuple[int, int], x1: float, y1: float, x2: float, y2: float) -> None:
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def text(self, cell: db.Cell, string: str, layer: tuple[int, int], x: float, y: float) -> None:
        cell.shapes(self.layout.layer(*layer)).insert(db.DText(string, db.DTrans(db.DVector(x, y))))

    def resistor(self, name: str) -> db.Cell:
        """Add a generated resistor cell, a poly body 10 um long with li1 on both heads."""

        cell = self.layout.create_cell(name)
        self.rectangle(cell, POLY, 0, 0, 0.35, 10)
        self.rectangle(cell, LI1, 0, 0, 0.35, 0.5)
        self.rectangle(cell, LI1, 0, 9.5, 0.35, 10)
        return cell

    def place(self, x: float, y: float, cell: db.Cell | None = None) -> None:
        target = self.device if cell is None else cell
        self.top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x, y))))

    def band(self, layer: tuple[int, int], x1: float, y1: float, x2: float, y2: float, width: float, gap: bool) -> None:
        """Draw a closed band outside a hole, or one with a gap in its top side."""

        self.rectangle(self.top, layer, x1 - width, y1 - width, x2 + width, y1)
        self.rectangle(self.top, layer, x1 - width, y1, x1, y2)
        self.rectangle(self.top, layer, x2, y1, x2 + width, y2)
        if gap:
            middle = (x1 + x2) / 2
            self.rectangle(self.top, layer, x1 - width, y2, middle - 0.5, y2 + width)
            self.rectangle(self.top, layer, middle + 0.5, y2, x2 + width, y2 + width)
        else:
            self.rectangle(self.top, layer, x1 - width, y2, x2 + width, y2 + width)

    def ring(
        self,
        hole: tuple[float, float, float, float],
        kind: str = "substrate",
        labels: tuple[tuple[str, tuple[int, int]], ...] = (("VSS", MET1_LABEL),),
        gap: bool = False,
    ) -> None:
        """Draw a tap ring around a hole, with li1 over it and met1 on its bottom side."""

        x1, y1, x2, y2 = hole
        width = 0.5

        # Draw tap, implant and li1
        self.band(TAP, x1, y1, x2, y2, width, gap)
        self.band(PSDM if kind == "substrate" else NSDM, x1 + 0.125, y1 + 0.125, x2 - 0.125, y2 - 0.125, 0.75, gap)
        self.band(LI1, x1, y1, x2, y2, width, gap)
        if kind == "nwell":
            self.band(NWELL, x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, 0.9, gap)

        # Drop contacts along the bottom side
        for index in range(int((x2 - x1) // 1.0)):
            x = x1 + 0.5 + index
            self.rectangle(self.top, LICON, x, y1 - 0.335, x + 0.17, y1 - 0.165)
            self.rectangle(self.top, MCON, x, y1 - 0.335, x + 0.17, y1 - 0.165)
        self.rectangle(self.top, MET1, x1 - width, y1 - width, x2 + width, y1)

        # Label met1 or li1 along the bottom side
        for index, (string, layer) in enumerate(labels):
            self.text(self.top, string, layer, x1 + 2 + 3 * index, y1 - 0.25)

    def write(self, folder: Path, name: str = "pnp_array.gds") -> Path:
        path = folder / name
        self.layout.write(str(path))
        return path


def pair_in_ring(**ring) -> Drawing:
    """Draw two devices inside a ring whose hole is 20 um by 20 um."""

    drawing = Drawing()
    drawing.place(4, 8)
    drawing.place(12, 8)
    drawing.ring((0, 0, 20, 20), **ring)
    return drawing


def run(capsys, gds: Path, promises: Path | None = None, netlist: Path | None = None) -> tuple[int, list[str], str]:
    """Run the command line and return its code, lines and error text."""

    argv = [str(gds)] if promises is None else [str(gds), "--promises", str(promises)]
    if netlist is not None:
        argv += ["--netlist", str(netlist)]
    code = rings.main(argv)
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    print(f"exit {code}: {' | '.join(lines) or captured.err.strip()}")
    return code, lines, captured.err


def figures(lines: list[str]) -> dict[str, int]:
    """Read the name = number lines, and only those."""

    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = int(value)
    assert set(found) == {"promised", "missing"}
    return found


def assert_found(capsys, gds: Path, area: str, promises: Path = GOOD) -> None:
    report = rings.check(gds, promises)
    assert (report.promised, report.missing) == (1, 0)
    code, lines, _ = run(capsys, gds, promises)
    assert code == 0
    assert figures(lines) == {"promised": 1, "missing": 0}
    assert lines[0].startswith("ring ")
    assert " found on " in lines[0]
    assert lines[0].endswith(f"encloses {area} um2")


def assert_missing(capsys, gds: Path, reason: str, promises: Path = GOOD) -> None:
    report = rings.check(gds, promises)
    assert (report.promised, report.missing) == (1, 1)
    code, lines, _ = run(capsys, gds, promises)
    assert code == 1
    assert figures(lines) == {"promised": 1, "missing": 1}
    assert "MISSING" in lines[0]
    assert reason in lines[0]


# Normal operation


def test_substrate_ring_is_found(tmp_path, capsys):
    gds = pair_in_ring().write(tmp_path)
    assert_found(capsys, gds, "400.00")
    assert rings.check(gds, GOOD).lines[0] == (
        f"ring pnp_guard: found on VSS around 2 of 2 {DEVICE}, encloses 400.00 um2"
    )


def test_hole_of_20_by_20_um_encloses_400_um2(tmp_path, capsys):
    drawing = Drawing()
    drawing.place(30, 30)
    drawing.place(40, 40)
    drawing.ring((25.5, 27.25, 45.5, 47.25))
    assert_found(capsys, drawing.write(tmp_path), "400.00")


def test_pin_label_names_the_net(tmp_path, capsys):
    gds = pair_in_ring(labels=(("VSS", MET1_PIN),)).write(tmp_path)
    assert_found(capsys, gds, "400.00")


def test_nwell_ring_is_found(tmp_path, capsys):
    drawing = Drawing("pmos_pair")
    drawing.place(4, 8)
    drawing.place(12, 8)
    drawing.ring((0, 0, 20, 20), kind="nwell", labels=(("VDD", LI1_PIN),))
    assert_found(capsys, drawing.write(tmp_path), "400.00", CASES / "nwell.promises.toml")


@pytest.mark.parametrize("ring, reason", [
    (dict(labels=(("VSS", LI1_PIN),)), "is on VSS, not on VDD"),
    (dict(labels=(("VDD", LI1_PIN),), gap=True), "no nwell ring encloses the 2 instances"),
    (dict(labels=()), "is floating"),
])
def test_nwell_ring_on_the_wrong_net_with_a_gap_or_floating_is_missing(tmp_path, capsys, ring, reason):
    drawing = Drawing("pmos_pair")
    drawing.place(4, 8)
    drawing.place(12, 8)
    drawing.ring((0, 0, 20, 20), kind="nwell", **ring)
    assert_missing(capsys, drawing.write(tmp_path), reason, CASES / "nwell.promises.toml")


def test_default_promise_file_beside_the_gds(tmp_path, capsys):
    gds = pair_in_ring().write(tmp_path)
    gds.with_suffix(".promises.toml").write_text(GOOD.read_text())
    code, lines, _ = run(capsys, gds)
    assert code == 0
    assert figures(lines) == {"promised": 1, "missing": 0}


# Rings that fail their promise


def test_ring_with_a_gap_is_missing(tmp_path, capsys):
    gds = pair_in_ring(gap=True).write(tmp_path)
    assert_missing(capsys, gds, "no substrate ring encloses the 2 instances")


def test_floating_ring_is_missing(tmp_path, capsys):
    gds = pair_in_ring(labels=()).write(tmp_path)
    assert_missing(capsys, gds, "is floating")


def test_ring_on_another_net_is_missing(tmp_path, capsys):
    gds = pair_in_ring(labels=(("VDD", MET1_LABEL),)).write(tmp_path)
    assert_missing(capsys, gds, "is on VDD, not on VSS")


def test_ring_shorted_to_another_pin_is_missing(tmp_path, capsys):
    gds = pair_in_ring(labels=(("VSS", MET1_LABEL), ("VBIAS", MET1_PIN))).write(tmp_path)
    assert_missing(capsys, gds, "labelled VBIAS and VSS (shorted)")


def test_ring_labelled_by_the_device_cell_alone_is_missing(tmp_path, capsys):
    drawing = pair_in_ring(labels=())

    # Tie the ring to both device li1 squares, whose cell labels name no net
    drawing.rectangle(drawing.top, LI1, 4.5, -0.5, 5.5, 9.5)
    drawing.rectangle(drawing.top, LI1, 12.5, -0.5, 13.5, 9.5)
    drawing.text(drawing.device, "VSS", (67, 5), 1.2, 1.2)
    assert_missing(capsys, drawing.write(tmp_path), "is floating")


def test_device_outside_the_ring_is_missing(tmp_path, capsys):
    drawing = Drawing()
    drawing.place(4, 8)
    drawing.place(24, 8)
    drawing.ring((0, 0, 20, 20))
    assert_missing(capsys, drawing.write(tmp_path), "no substrate ring encloses the 2 instances")


def test_count_that_does_not_match_is_missing(tmp_path, capsys):
    drawing = pair_in_ring()
    drawing.place(8, 14)
    assert_missing(capsys, drawing.write(tmp_path), "holds 3 instances")


# Several rings around the devices


@pytest.mark.parametrize("inner_first", [True, False], ids=["inner_first", "outer_first"])
def test_innermost_of_two_connected_rings(tmp_path, capsys, inner_first):
    holes = [(0, 0, 20, 20), (-5, -5, 25, 25)]
    drawing = Drawing()
    drawing.place(4, 8)
    drawing.place(12, 8)
    for hole in holes if inner_first else holes[::-1]:
        drawing.ring(hole)
    assert_found(capsys, drawing.write(tmp_path), "400.00")


@pytest.mark.parametrize(
    "floating, area",
    [("inner", "900.00"), ("outer", "400.00")],
    ids=["floating_inner", "floating_outer"],
)
def test_floating_and_connected_ring(tmp_path, capsys, floating, area):
    drawing = Drawing()
    drawing.place(4, 8)
    drawing.place(12, 8)
    drawing.ring((0, 0, 20, 20), labels=() if floating == "inner" else (("VSS", MET1_LABEL),))
    drawing.ring((-5, -5, 25, 25), labels=() if floating == "outer" else (("VSS", MET1_LABEL),))
    assert_found(capsys, drawing.write(tmp_path), area)


# Inputs that cannot be checked


@pytest.mark.parametrize(
    "name",
    [
        "absent",
        "empty",
        "garbled",
        "unknown_key",
        "unknown_table",
        "missing_key",
        "wrong_type",
        "bad_count",
        "unknown_kind",
        "unknown_origin",
    ],
)
def test_bad_promise_file_fails(tmp_path, capsys, name):
    gds = pair_in_ring().write(tmp_path)
    promises = CASES / f"{name}.promises.toml"
    with pytest.raises(rings.PromiseError):
        rings.check(gds, promises)
    code, lines, error = run(capsys, gds, promises)
    assert code == 2
    assert lines == []
    assert "error" in error


def test_zero_byte_promise_file_fails(tmp_path, capsys):
    gds = pair_in_ring().write(tmp_path)
    promises = tmp_path / "blank.promises.toml"
    promises.write_text("")
    with pytest.raises(rings.PromiseError, match="promises no ring"):
        rings.check(gds, promises)
    assert run(capsys, gds, promises)[0] == 2


def test_missing_gds_fails(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    with pytest.raises(rings.LayoutError):
        rings.check(gds, GOOD)
    code, lines, error = run(capsys, gds, GOOD)
    assert (code, lines) == (2, [])
    assert "does not exist" in error


def test_unreadable_gds_fails(tmp_path, capsys):
    gds = tmp_path / "pnp_array.gds"
    gds.write_text("not a stream\n")
    with pytest.raises(rings.LayoutError):
        rings.check(gds, GOOD)
    assert run(capsys, gds, GOOD)[:2] == (2, [])


def test_missing_top_cell_fails(tmp_path, capsys):
    drawing = Drawing("other_array")
    drawing.place(4, 8)
    drawing.place(12, 8)
    drawing.ring((0, 0, 20, 20))
    gds = drawing.write(tmp_path)
    with pytest.raises(rings.LayoutError, match="no cell pnp_array"):
        rings.check(gds, GOOD)
    assert run(capsys, gds, GOOD)[:2] == (2, [])


# Rings around generated resistors


def resistor_array(outside: bool = False) -> Drawing:
    """Draw eight units of two hashed resistor cells in a 20 um ring, and a unit of another width beside it."""

    drawing = Drawing("res_array")
    cells = [drawing.resistor(name) for name in RESISTOR_CELLS]
    other = drawing.resistor("sky130_fd_pr__res_xhigh_po_0p69_P47G5K")

    # Alternate the two cells, the last one outside the ring when asked
    for index in range(8):
        x = 24 if outside and index == 7 else 2 + 2 * index
        drawing.place(x, 5, cells[index % 2])
    drawing.place(30, 5, other)
    drawing.ring((0, 0, 20, 20))
    return drawing


def test_ring_around_generated_resistors_is_found(tmp_path, capsys):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    promises = CASES / "res_ring.promises.toml"
    assert_found(capsys, gds, "400.00", promises)
    assert rings.check(gds, promises).lines[0] == (
        f"ring res_guard: found on VSS around 8 of 8 {RESISTOR}, encloses 400.00 um2"
    )


def test_guarded_boxes_collect_every_hashed_cell(tmp_path):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("res_array")
    assert len(rings.guarded_boxes(layout, top, RESISTOR)) == 8

    # Name one hashed cell as a fixed cell
    assert len(rings.guarded_boxes(layout, top, RESISTOR_CELLS[0])) == 4


def test_resistor_outside_the_ring_is_missing(tmp_path, capsys):
    gds = resistor_array(outside=True).write(tmp_path, "res_array.gds")
    assert_missing(capsys, gds, "no substrate ring encloses the 8 instances", CASES / "res_ring.promises.toml")


# Dummies judged on the extracted netlist

DUMMIES = CASES / "res_dummies.promises.toml"


def test_dummies_on_vss_are_found(tmp_path, capsys):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    report = rings.check(gds, DUMMIES, CASES / "res_array.spice")
    assert (report.promised, report.missing) == (1, 0)
    assert report.lines[0] == f"dummy res_dummies: found 4 of 4 {RESISTOR} with every terminal on VSS"
    code, lines, _ = run(capsys, gds, DUMMIES, CASES / "res_array.spice")
    assert code == 0
    assert figures(lines) == {"promised": 1, "missing": 0}


@pytest.mark.parametrize(
    "netlist, ring, figures_seen",
    [
        ("res_array.spice", "found on VSS around 8 of 8", {"promised": 2, "missing": 0}),
        ("res_array_dummy_removed.spice", f"MISSING, the extracted netlist holds 7 {RESISTOR} where 8 are promised",
         {"promised": 2, "missing": 2}),
    ],
    ids=["kept", "dummy_removed"],
)
def test_rings_and_dummies_close_with_one_pair_of_figures(tmp_path, capsys, netlist, ring, figures_seen):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    code, lines, _ = run(capsys, gds, CASES / "res_array.promises.toml", CASES / netlist)
    assert code == (0 if figures_seen["missing"] == 0 else 1)
    assert [line.split()[0] for line in lines] == ["ring", "dummy", "promised", "missing"]
    assert ring in lines[0]
    assert figures(lines) == figures_seen


@pytest.mark.parametrize(
    "netlist, reason",
    [
        ("res_array_dummy_end_off.spice", "holds 3 {device} with every terminal on VSS where 4 are promised"),
        ("res_array_dummy_bulk_off.spice", "holds 3 {device} with every terminal on VSS where 4 are promised"),
        ("res_array_dummy_removed.spice", "holds 3 {device} with every terminal on VSS where 4 are promised"),
        ("res_array_surplus.spice", "holds 5 {device} with every terminal on VSS where 4 are promised, "
                                    "so an active unit may be shorted to VSS"),
    ],
    ids=["end_off_vss", "bulk_off_vss", "one_removed", "one_surplus"],
)
def test_dummy_count_that_does_not_match_is_missing(tmp_path, capsys, netlist, reason):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    report = rings.check(gds, DUMMIES, CASES / netlist)
    assert (report.promised, report.missing) == (1, 1)
    code, lines, _ = run(capsys, gds, DUMMIES, CASES / netlist)
    assert code == 1
    assert figures(lines) == {"promised": 1, "missing": 1}
    assert lines[0].startswith("dummy res_dummies: MISSING, the extracted netlist ")
    assert lines[0].endswith(reason.format(device=RESISTOR))


def test_dummy_promise_without_netlist_fails(tmp_path, capsys):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    with pytest.raises(rings.NetlistError, match="no netlist was given"):
        rings.check(gds, DUMMIES)
    code, lines, error = run(capsys, gds, DUMMIES)
    assert (code, lines) == (2, [])
    assert "promises dummies" in error


def test_netlist_instance_without_terminals_fails(tmp_path, capsys):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    netlist = CASES / "res_array_no_terminals.spice"
    with pytest.raises(rings.NetlistError, match="lacks terminals or a model"):
        rings.check(gds, DUMMIES, netlist)
    assert run(capsys, gds, DUMMIES, netlist)[:2] == (2, [])


@pytest.mark.parametrize(
    "name, message",
    [
        ("dummy_missing_key", "dummy 1 lacks key net"),
        ("dummy_empty", "dummy 1 lacks key name, device, net, count, origin"),
        ("dummy_garbled", "is not valid TOML"),
        ("dummy_single_table", "has dummy of type dict, expected list"),
        ("dummy_not_table", "dummy 1 is not a table"),
        ("dummy_unknown_key", "dummy 1 has unknown key rows"),
        ("dummy_wrong_type", "dummy 1 has count of type str"),
        ("dummy_boolean_count", "dummy 1 has count of type bool"),
        ("dummy_blank_name", "dummy 1 has name ''"),
        ("dummy_blank_net", "dummy 1 has net 'V SS'"),
        ("dummy_bad_count", "dummy 1 has count 0, which is below 1"),
        ("dummy_unknown_origin", "dummy 1 has unknown origin 'habit'"),
        ("dummy_repeated_name", "names 'res_guard' more than once"),
        ("neither", "promises no ring and no dummy"),
    ],
)
def test_bad_dummy_promise_fails(tmp_path, capsys, name, message):
    gds = resistor_array().write(tmp_path, "res_array.gds")
    promises = CASES / f"{name}.promises.toml"
    netlist = CASES / "res_array.spice"
    with pytest.raises(rings.PromiseError) as raised:
        rings.check(gds, promises, netlist)
    assert message in str(raised.value)
    code, lines, error = run(capsys, gds, promises, netlist)
    assert (code, lines) == (2, [])
    assert message in error


# Promise files as gadmo writes them


def test_written_ring_and_dummy_read_back(tmp_path):
    ring = Ring(name="res_guard", kind="substrate", net="VSS", guards=RESISTOR, count=8, origin="required")
    dummy = Dummy(name="res_dummies", device=RESISTOR, net="VSS", count=1, origin="request")
    path = write_promises(tmp_path / "res_array.promises.toml", "res_array", [ring], [dummy])
    read = rings.read_promises(path)
    assert (read.cell, read.rings, read.dummies) == ("res_array", (ring,), (dummy,))


def test_written_dummies_alone_read_back(tmp_path):
    dummy = Dummy(name="res_dummies", device=RESISTOR, net="VSS", count=4, origin="request")
    path = write_promises(tmp_path / "res_array.promises.toml", "res_array", [], [dummy])
    assert "[[ring]]" not in path.read_text()
    assert rings.read_promises(path).dummies == (dummy,)


@pytest.mark.parametrize("count, origin", [(0, "request"), (4, "habit")], ids=["count_0", "unknown_origin"])
def test_writer_refuses_a_dummy_it_cannot_keep(tmp_path, count, origin):
    dummy = Dummy(name="res_dummies", device=RESISTOR, net="VSS", count=count, origin=origin)
    with pytest.raises(ValueError, match="dummy res_dummies of res_array"):
        write_promises(tmp_path / "res_array.promises.toml", "res_array", [], [dummy])


# Layouts that Magic cannot read


@pytest.mark.parametrize(
    "name, message",
    [
        ("layout_garbled", "File pnp_array contained format error"),
        ("layout_truncated", "File pnp_array contained format error"),
        ("layout_not_magic", "File pnp_array contained format error"),
        ("layout_empty_cell", "as an empty cell"),
    ],
)
def test_unreadable_mag_fails_through_the_command_line(tmp_path, name, message):
    mag = tmp_path / "pnp_array.mag"
    shutil.copy(CASES / f"{name}.mag", mag)

    # Run the command as a designer types it, Magic included
    command = [sys.executable, "-m", "gadmo", "check", "rings", str(mag), "--promises", str(GOOD),
               "--run", str(tmp_path / "run")]
    print(f"running gadmo check rings on {name}.mag")
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"exit {result.returncode}: {result.stderr.strip()}")

    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    errors = result.stderr.strip().splitlines()
    assert len(errors) == 1
    assert str(mag.resolve()) in errors[0]
    assert message in errors[0]
    assert "missing =" not in result.stdout
