"""Common-centroid PNP array."""

from pathlib import Path

from gadmo import kit, magic, patterns, promises
from gadmo.prims.common import RING_WIDTH, Built, check_cell, save, substrate_ring

# Emitter pads and straps
PAD_HALF = 0.8
VIA1_HALF = 0.6
VIA2_HALF = 0.4
STRAP_HALF = 0.5

# Guard ring, spaced from the units' own collector rings so that it stays a ring of its own
RING_GAP = 1.5

# Port pads below the ring
PORT_DROP = 1.3
PORT_SIZE = 1.6

RATIOS = "the PNP array takes a ratio whose 1 + ratio is an odd square of 9 or more, such as 8, 24 or 48"


def pnp_array(ratio=8, pattern="centroid", guard="ring", device="pnp_05v5",
              cell="pnp_array", out="build/prims", runs="build/run") -> Built:
    """Draw a PNP array of ratio Q2 units around Q1, write its promises, and save the cell."""
    unit, placement = check(ratio, pattern, guard, device, cell, out, runs)
    rows, columns = len(placement), len(placement[0])

    # Write the promises before drawing
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rings = []
    if guard == "ring":
        rings.append(promises.Ring(name="pnp_guard", kind="substrate", net="VSS",
                                   guards=unit.cell, count=rows * columns, origin="request"))
    promise_file = promises.write(out / f"{cell}.promises.toml", cell, rings)

    # Draw the cell
    drawing = _Drawing(cell, unit, placement)
    drawing.units()
    drawing.emitters()
    drawing.base_ties()
    drawing.collector_tie()
    if guard == "ring":
        drawing.ring()
        drawing.ring_strap()
    drawing.ports()

    # Run Magic in a fresh folder of its own
    tcl, mag = save(drawing.script, cell, out, runs)
    return Built(cell=cell, tcl=tcl, mag=mag, promises=promise_file)


class _Drawing:
    """Geometry of one PNP array, in um from the lower left unit."""

    def __init__(self, cell, unit, placement):
        self.script = magic.Script(cell)
        self.unit = unit
        self.placement = placement
        self.rows, self.columns = len(placement), len(placement[0])
        self.width = (self.columns - 1) * unit.pitch_um + unit.size_um
        self.height = (self.rows - 1) * unit.pitch_um + unit.size_um
        self.ring_low = -RING_GAP - RING_WIDTH
        self.port_top = self.ring_low - PORT_DROP
        self.port_bottom = self.port_top - PORT_SIZE

    def centre(self, index):
        """Centre of unit column or row index."""
        return index * self.unit.pitch_um + self.unit.size_um / 2

    def units(self):
        """Place every unit through the kit's generator."""
        self.script.comment("Units, row by row from the bottom")
        for row, line in enumerate(self.placement):
            for column, name in enumerate(line):
                self.script.gencell(self.unit.gencell, f"{name}_{row}_{column}",
                                    column * self.unit.pitch_um, row * self.unit.pitch_um)

    def emitters(self):
        """Join Q2 emitters on metal 2 and lift Q1 to metal 3."""
        s = self.script
        s.comment("Emitter vias")
        for row, line in enumerate(self.placement):
            for column, name in enumerate(line):
                x, y = self.centre(column), self.centre(row)
                s.rect("metal2", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
                s.rect("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
                if name == "Q1":
                    s.rect("via2", x - VIA2_HALF, y - VIA2_HALF, x + VIA2_HALF, y + VIA2_HALF)
                    s.rect("metal3", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)

        # Join each row's runs of Q2
        s.comment("Q2 rows on metal 2")
        for row, line in enumerate(self.placement):
            for first, last in _runs(line, "Q2"):
                if first < last:
                    y = self.centre(row)
                    s.rect("metal2", self.centre(first) - STRAP_HALF, y - STRAP_HALF,
                           self.centre(last) + STRAP_HALF, y + STRAP_HALF)

        # Join the rows along the outer columns
        s.comment("Q2 outer columns on metal 2")
        for column in (0, self.columns - 1):
            x = self.centre(column)
            s.rect("metal2", x - STRAP_HALF, self.centre(0) - STRAP_HALF,
                   x + STRAP_HALF, self.centre(self.rows - 1) + STRAP_HALF)

    def base_ties(self):
        """Tie each unit's base ring to its collector ring on li."""
        s = self.script
        s.comment("Base to collector on li, right side of each unit")
        outer, _ = self.unit.base_ring_um
        half = self.unit.size_um / 2
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = column * self.unit.pitch_um, row * self.unit.pitch_um
                s.rect("locali", x + outer - 0.155, y + half - 0.25,
                       x + self.unit.collector_inner_um + 0.125, y + half + 0.25)

    def collector_tie(self):
        """Take the shared collector ring down to the VSS port on metal 2."""
        s = self.script
        s.comment("Collector ring to VSS")
        x = self.centre(self.columns - 1)
        s.rect("viali", x - 0.4, 0.25, x + 0.4, 0.51)
        s.rect("metal1", x - STRAP_HALF, -0.8, x + STRAP_HALF, 0.61)
        s.rect("via1", x - 0.3, -0.6, x + 0.3, -0.1)
        s.rect("metal2", x - STRAP_HALF, self.port_bottom, x + STRAP_HALF, 0.0)

    def ring(self):
        """Draw the substrate guard ring with li and metal 1 over it."""
        low, high_x, high_y = self.ring_low, self.width - self.ring_low, self.height - self.ring_low
        substrate_ring(self.script, low, low, high_x, high_y)

    def ring_strap(self):
        """Strap the ring to the VSS port."""
        s = self.script
        s.comment("Ring strap to VSS")
        x = self.centre(self.columns - 1)
        s.rect("metal1", x - STRAP_HALF, self.port_bottom + 0.4, x + STRAP_HALF, self.ring_low + RING_WIDTH)
        s.rect("via1", x - 0.3, self.port_bottom + 0.5, x + 0.3, self.port_top - 0.2)

    def ports(self):
        """Bring E1, E2 and VSS to labelled pads below the ring."""
        s = self.script
        s.comment("Ports")
        middle_row, middle_column = self.rows // 2, self.columns // 2
        e1, e2, vss = self.centre(middle_column), self.centre(0), self.centre(self.columns - 1)
        s.rect("metal3", e1 - STRAP_HALF, self.port_bottom, e1 + STRAP_HALF, self.centre(middle_row))
        s.rect("metal2", e2 - STRAP_HALF, self.port_bottom, e2 + STRAP_HALF, self.centre(0))
        for index, (name, layer, x) in enumerate((("E1", "metal3", e1), ("E2", "metal2", e2),
                                                  ("VSS", "metal2", vss)), start=1):
            s.port(name, layer, index, (x - PORT_SIZE / 2, self.port_bottom,
                                        x + PORT_SIZE / 2, self.port_top))


def check(ratio=8, pattern="centroid", guard="ring", device="pnp_05v5", cell="pnp_array", out="build/prims",
          runs="build/run"):
    """Refuse a PNP array request that cannot be drawn, and return the unit and the placement of one that can."""
    # Check the device, pattern and ratio
    unit = kit.pnp_unit(device)
    if pattern != "centroid":
        raise patterns.PatternError(f"unknown pattern {pattern!r}; the PNP array knows centroid")
    if guard not in ("ring", "none"):
        raise patterns.PatternError(f"unknown guard {guard!r}; the PNP array knows ring and none")
    try:
        placement = patterns.centroid(ratio)
    except patterns.PatternError as error:
        raise patterns.PatternError(f"{error}; {RATIOS}") from None
    rows, columns = len(placement), len(placement[0])
    if rows < 3 or columns < 3:
        raise patterns.PatternError(
            f"a {rows} x {columns} array leaves Q2 no path around Q1; the PNP array needs 3 x 3 or more, and {RATIOS}")

    # Check the cell name and the folders
    check_cell(cell, out, runs, "pnp_array")
    return unit, placement


def _runs(line, name):
    """Yield (first, last) column of each run of one name in a row."""
    first = None
    for column, value in enumerate(list(line) + [None]):
        if value == name and first is None:
            first = column
        elif value != name and first is not None:
            yield first, column - 1
            first = None
