"""Guard-ring and dummy promise check."""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gadmo import kit
from gadmo.promises import KINDS, ORIGINS, Dummy, Ring

# Define SKY130 layers
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)

# Stack conductors bottom up
CONDUCTORS = (
    ("tap", TAP),
    ("licon", (66, 44)),
    ("li1", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
)

# Map metals to label purposes
LABELS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
    "met5": ((72, 5), (72, 16)),
}

# Define promise file keys
FILE_KEYS = {"cell": str, "ring": list, "dummy": list}
PROMISE_TABLES = ("ring", "dummy")
RING_KEYS = {
    "name": str,
    "kind": str,
    "net": str,
    "guards": str,
    "count": int,
    "origin": str,
}
DUMMY_KEYS = {
    "name": str,
    "device": str,
    "net": str,
    "count": int,
    "origin": str,
}


class PromiseError(Exception):
    """The promise file is missing, empty or malformed."""


class LayoutError(Exception):
    """The GDS is missing, unreadable or lacks the promised cell."""


class NetlistError(Exception):
    """The extracted netlist is missing or holds no subcircuit of the cell."""


@dataclass(frozen=True)
class Promises:
    """The promise file of one layout cell."""

    cell: str
    rings: tuple[Ring, ...]
    dummies: tuple[Dummy, ...]


@dataclass
class Report:
    """Outcome of the check, one line per promise and then the two figures."""

    promised: int
    missing: int
    lines: list[str]


@dataclass(frozen=True)
class Instance:
    """One subcircuit instance of an extracted netlist."""

    name: str
    terminals: tuple[str, ...]
    model: str


@dataclass(frozen=True)
class Candidate:
    """A ring polygon whose hole holds every guarded instance."""

    polygon: db.Polygon
    hole_area: int


def read_promises(path: Path) -> Promises:
    """Parse and validate a promise file."""

    # Read the file
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise PromiseError(f"promise file {path} does not exist") from None
    except OSError as error:
        raise PromiseError(f"cannot read promise file {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise PromiseError(f"promise file {path} is not valid TOML: {error}") from None

    # Check the top-level keys
    where = f"promise file {path}"
    if not any(table in data for table in PROMISE_TABLES):
        raise PromiseError(f"{where} promises no ring and no dummy")
    _check_keys(data, FILE_KEYS, where, optional=PROMISE_TABLES)
    cell = _text(data["cell"], "cell", where)

    # Check each ring and each dummy
    rings = [_read_promise(table, f"{where}, ring {index}", RING_KEYS, Ring)
             for index, table in enumerate(data.get("ring", []), start=1)]
    dummies = [_read_promise(table, f"{where}, dummy {index}", DUMMY_KEYS, Dummy)
               for index, table in enumerate(data.get("dummy", []), start=1)]
    if not rings and not dummies:
        raise PromiseError(f"{where} promises no ring and no dummy")

    # Reject names repeated across rings and dummies
    names = [promise.name for promise in rings + dummies]
    for name in names:
        if names.count(name) > 1:
            raise PromiseError(f"{where} names {name!r} more than once")

    return Promises(cell=cell, rings=tuple(rings), dummies=tuple(dummies))


def _read_promise(table: object, where: str, keys: dict[str, type], promise: type) -> Ring | Dummy:
    """Validate one [[ring]] or [[dummy]] table."""

    if not isinstance(table, dict):
        raise PromiseError(f"{where} is not a table")
    _check_keys(table, keys, where)

    # Demand names fit for a report line, and known kinds, origins and counts
    values = {key: _text(table[key], key, where) if kind is str and key not in ("kind", "origin") else table[key]
              for key, kind in keys.items()}
    if "kind" in values and values["kind"] not in KINDS:
        raise PromiseError(f"{where} has unknown kind {values['kind']!r}, expected one of {', '.join(KINDS)}")
    if values["origin"] not in ORIGINS:
        raise PromiseError(f"{where} has unknown origin {values['origin']!r}, expected one of {', '.join(ORIGINS)}")
    if values["count"] < 1:
        raise PromiseError(f"{where} has count {values['count']}, which is below 1")
    return promise(**values)


def _check_keys(table: dict, expected: dict[str, type], where: str, optional: tuple[str, ...] = ()) -> None:
    """Demand exactly the expected keys with the expected types, leaving out only the optional ones."""

    unknown = sorted(set(table) - set(expected))
    if unknown:
        raise PromiseError(f"{where} has unknown key {', '.join(unknown)}")
    absent = [key for key in expected if key not in table and key not in optional]
    if absent:
        raise PromiseError(f"{where} lacks key {', '.join(absent)}")

    # Refuse booleans for integers, since Python counts bool as int.
    for key, kind in expected.items():
        if key not in table:
            continue
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise PromiseError(f"{where} has {key} of type {type(value).__name__}, expected {kind.__name__}")


def _text(value: str, key: str, where: str) -> str:
    """Demand a name fit for a report line."""

    # Refuse blanks and '=' so that no report line reads as a figure.
    if not value or any(char.isspace() or char == "=" for char in value):
        raise PromiseError(f"{where} has {key} {value!r}, which is empty or holds a blank or '='")
    return value


def read_layout(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """Read the GDS and find the promised top cell."""

    if not gds.is_file():
        raise LayoutError(f"GDS file {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"cannot read GDS file {gds}: {error}") from None

    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"GDS file {gds} has no cell {cell}")
    return layout, top


def netlist_instances(netlist: Path, cell: str) -> list[Instance]:
    """List the subcircuit instances of one cell in an extracted netlist."""

    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {netlist}: {error}") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Read instances inside the cell's subcircuit
    instances = []
    inside = found = False
    for line in lines:
        # Close up blanks around '=' so that a parameter stays one word
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"netlist {netlist} has an instance that lacks terminals or a model: {line.strip()}")
            instances.append(Instance(name=words[0], terminals=tuple(plain[:-1]), model=plain[-1]))
    if not found:
        raise NetlistError(f"netlist {netlist} holds no subcircuit {cell}")
    return instances


def _flat(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    """Flatten one drawn layer over the hierarchy."""

    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _top_texts(layout: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Texts:
    """Collect the texts of one layer in the top cell alone."""

    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    shapes = top.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def guarded_boxes(layout: db.Layout, top: db.Cell, name: str) -> list[db.Box]:
    """Find every instance of the cells that draw a device or a fixed cell, as boxes in top coordinates."""

    # Match a fixed cell by name, and a generated device by each of its hashed cell names
    pattern = kit.cells_of_device(name)
    targets = {cell.cell_index(): cell for cell in layout.each_cell() if pattern.fullmatch(cell.name)}
    for target in targets.values():
        if target.cell_index() == top.cell_index():
            raise LayoutError(f"cell {target.name} is the top cell itself and cannot be guarded")
        if target.bbox().empty():
            raise LayoutError(f"cell {target.name} has no shapes, so a ring cannot be judged around it")

    # Descend only into cells that hold a target somewhere
    callers = {caller for target in targets.values() for caller in target.caller_cells()}
    boxes: list[db.Box] = []

    def descend(cell: db.Cell, trans: db.ICplxTrans) -> None:
        for instance in cell.each_inst():
            index = instance.cell_index
            if index not in targets and index not in callers:
                continue
            for placement in instance.cell_inst.each_cplx_trans():
                full = trans * placement
                if index in targets:
                    boxes.append(targets[index].bbox().transformed(full))
                else:
                    descend(layout.cell(index), full)

    descend(top, db.ICplxTrans())
    return boxes


def ring_region(layout: db.Layout, top: db.Cell, kind: str) -> db.Region:
    """Select the tap of one ring kind, merged."""

    tap = _flat(layout, top, TAP)
    nwell = _flat(layout, top, NWELL)
    if kind == "substrate":
        return ((tap & _flat(layout, top, PSDM)) - nwell).merged()
    return (tap & _flat(layout, top, NSDM) & nwell).merged()


def candidates(region: db.Region, boxes: list[db.Box]) -> list[Candidate]:
    """List ring polygons with a hole around all boxes, innermost first."""

    devices = db.Region()
    for box in boxes:
        devices.insert(box)

    found = []
    for polygon in region.each():
        for hole_index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(hole_index)))
            if (devices - db.Region(hole)).is_empty():
                found.append(Candidate(polygon=db.Polygon(polygon), hole_area=hole.area()))
    return sorted(found, key=lambda candidate: candidate.hole_area)


class Connectivity:
    """Nets of the flattened top cell, traced through drawn conductors only."""

    def __init__(self, layout: db.Layout, top: db.Cell) -> None:
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.tap = None
        self.labels: list[db.Texts] = []

        # Register conductors and join each to the next
        below = None
        for name, layer in CONDUCTORS:
            region = _flat(layout, top, layer)
            self.extractor.register(region, name)
            self.extractor.connect(region)
            if below is not None:
                self.extractor.connect(below, region)
            if name == "tap":
                self.tap = region

            # Attach top-cell labels and pins to their metal
            for text_layer in LABELS.get(name, ()):
                texts = _top_texts(layout, top, text_layer)
                self.extractor.register(texts, f"{name}.text{text_layer[1]}")
                self.extractor.connect(region, texts)
                self.labels.append(texts)
            below = region

        self.extractor.extract_netlist()

    def labels_of(self, polygon: db.Polygon) -> set[str]:
        """Return the label names on the net of a ring polygon."""

        # Probe the middle of one trapezoid
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        probe = db.Point(
            round(sum(point.x for point in points) / len(points)),
            round(sum(point.y for point in points) / len(points)),
        )
        net = self.extractor.probe_net(self.tap, probe)
        if net is None:
            return set()

        names = set()
        for texts in self.labels:
            for text in self.extractor.shapes_of_net(net, texts, True).each():
                names.add(text.string)
        return names


def judge(ring: Ring, layout: db.Layout, top: db.Cell, connectivity: Connectivity,
          devices: dict[str, int] | None = None) -> tuple[bool, str]:
    """Decide one promise and word its report line."""

    head = f"ring {ring.name}:"

    # Hold the promise to the extracted circuit
    if devices is not None:
        model = kit.device_of_cell(ring.guards)
        extracted = devices.get(model, 0)
        if extracted != ring.count:
            return False, (
                f"{head} MISSING, the extracted netlist holds {extracted} {model} where {ring.count} are promised"
            )

    # Count the guarded instances
    boxes = guarded_boxes(layout, top, ring.guards)
    if len(boxes) != ring.count:
        return False, (
            f"{head} MISSING, the layout holds {len(boxes)} instances of {ring.guards} "
            f"where {ring.count} are promised"
        )

    # Find rings around all of them
    around = candidates(ring_region(layout, top, ring.kind), boxes)
    if not around:
        return False, f"{head} MISSING, no {ring.kind} ring encloses the {ring.count} instances of {ring.guards}"

    # Take the innermost ring on the promised net alone
    labelled = [(candidate, connectivity.labels_of(candidate.polygon)) for candidate in around]
    for candidate, names in labelled:
        if names == {ring.net}:
            area = candidate.hole_area * layout.dbu * layout.dbu
            return True, (
                f"{head} found on {ring.net} around {len(boxes)} of {ring.count} {ring.guards}, "
                f"encloses {area:.2f} um2"
            )

    # Explain why the innermost ring fails
    names = labelled[0][1]
    which = f"the enclosing {ring.kind} ring"
    if len(around) > 1:
        which = f"the innermost of {len(around)} enclosing {ring.kind} rings"
    if not names:
        return False, f"{head} MISSING, {which} is floating (no label on its net)"
    if len(names) == 1:
        return False, f"{head} MISSING, {which} is on {next(iter(names))}, not on {ring.net}"
    return False, f"{head} MISSING, {which} is on a net labelled {' and '.join(sorted(names))} (shorted)"


def judge_dummy(dummy: Dummy, instances: list[Instance]) -> tuple[bool, str]:
    """Decide one dummy promise on the extracted netlist and word its report line."""

    head = f"dummy {dummy.name}:"

    # Count the units with every terminal on the net
    tied = sum(
        1 for instance in instances
        if instance.model == dummy.device and all(terminal == dummy.net for terminal in instance.terminals)
    )
    held = f"the extracted netlist holds {tied} {dummy.device} with every terminal on {dummy.net}"

    # Word the line, naming a surplus as a possible short
    if tied == dummy.count:
        return True, f"{head} found {tied} of {dummy.count} {dummy.device} with every terminal on {dummy.net}"
    if tied > dummy.count:
        return False, (
            f"{head} MISSING, {held} where {dummy.count} are promised, "
            f"so an active unit may be shorted to {dummy.net}"
        )
    return False, f"{head} MISSING, {held} where {dummy.count} are promised"


def check(gds: Path, promises: Path, netlist: Path | None = None) -> Report:
    """Check every ring and dummy promise of a layout, and of its extracted netlist when given."""

    promised = read_promises(Path(promises))

    # Refuse dummies without a netlist, since only extraction shows their terminals
    if promised.dummies and netlist is None:
        raise NetlistError(
            f"promise file {promises} promises dummies, which only the extracted netlist shows, and no netlist was given"
        )

    # Read the layout and the netlist
    layout, top = read_layout(Path(gds), promised.cell)
    connectivity = Connectivity(layout, top) if promised.rings else None
    instances = None if netlist is None else netlist_instances(Path(netlist), promised.cell)
    devices = None if instances is None else Counter(instance.model for instance in instances)

    # Judge each promise
    lines = []
    missing = 0
    for ring in promised.rings:
        found, line = judge(ring, layout, top, connectivity, devices)
        missing += 0 if found else 1
        lines.append(line)
    for dummy in promised.dummies:
        found, line = judge_dummy(dummy, instances)
        missing += 0 if found else 1
        lines.append(line)

    # Close with the two figures
    promised_count = len(promised.rings) + len(promised.dummies)
    lines.append(f"promised = {promised_count}")
    lines.append(f"missing = {missing}")
    return Report(promised=promised_count, missing=missing, lines=lines)


def main(argv: list[str]) -> int:
    """Run the check from the command line and return the exit code."""

    parser = argparse.ArgumentParser(prog="gadmo check rings",
                                     description="Check the guard rings and dummies a layout promises.")
    parser.add_argument("gds", type=Path, metavar="GDS", help="layout as Magic writes it")
    parser.add_argument("--promises", type=Path, metavar="FILE", help="promise file (default: GDS with suffix .promises.toml)")
    parser.add_argument("--netlist", type=Path, metavar="SPICE",
                        help="extracted netlist that must hold the guarded devices and the dummies")
    parser.add_argument("--figures", action="store_true",
                        help="leave the verdict to the caller: exit 0 once the figures are printed, 2 when the check cannot run")

    # Turn argparse's exit into a return code
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code in (0, None) else 2

    promises = arguments.promises or arguments.gds.with_suffix(".promises.toml")
    try:
        report = check(arguments.gds, promises, arguments.netlist)
    except (PromiseError, LayoutError, NetlistError, kit.KitError) as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # Report a crash as an error, since exit code 1 would read as a missing ring.
        print(f"rings: error: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in report.lines:
        print(line)
    return 0 if report.missing == 0 or arguments.figures else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
