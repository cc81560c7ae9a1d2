"""Tests of the guard-ring promise check."""

from pathlib import Path

import klayout.db as db
import pytest

from gadmo.checks import rings

CASES = Path(__file__).parent / "cases" / "rings"
GOOD = CASES / "good.promises.toml"
DEVICE = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)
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

    def place(self, x: float, y: float) -> None:
        self.top.insert(db.DCellInstArray(self.device.cell_index(), db.DTrans(db.DVector(x, y))))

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


def run(capsys, gds: Path, promises: Path | None = None) -> tuple[int, list[str], str]:
    """Run the command line and return its code, lines and error text."""

    argv = [str(gds)] if promises is None else [str(gds), "--promises", str(promises)]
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
