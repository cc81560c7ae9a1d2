"""Cascode MOS current mirror."""

from dataclasses import dataclass, field
from pathlib import Path

from gadmo import kit, magic, patterns, promises
from gadmo.prims import common
from gadmo.prims.common import (RING_WIDTH, VIA1_PAD, VIA2_PAD, Built, PrimitiveError, check_cell, rail_port,
                                 rail_strap, read_sizing, save, substrate_ring, via1, via2)

# Metal 1 straps beside each segment's diffusion contacts, from half the gate length outward
STRAP_INNER = 0.15
STRAP_OUTER = 0.45

# Columns, segment stacks and channels
COLUMN_GAP = 2.0
SEGMENT_GAP = 1.2
EDGE = 1.0
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.32
LANE_WIDTH = 0.40

# Tap stripes between the columns
STRIPE_WIDTH = 0.30
STRIPE_CONTACT = 0.17
STRIPE_CONTACT_END = 0.2
STRIPE_GAP = 0.5

# Well over the ring, and the port pads at the track ends
WELL_OVER_RING = 0.4
PORT_REACH = 1.0
PORT_LENGTH = 1.0

# Guard ring layers of each kind
RING_LAYERS = {"nwell": ("mvnsubdiff", "mvnsubdiffcont"), "substrate": ("mvpsubdiff", "mvpsubdiffcont")}

DEVICES = " or ".join(sorted(kit.MOS_DEVICES))

# Sizing entries that give the mirror units and their cascodes, and the gate port, by device
SIZED = {"pfet_g5v0d10v5": ("MPA", "MCA"), "nfet_g5v0d10v5": ("ML1", None)}
GATE_PORTS = {"pfet_g5v0d10v5": "VBP", "nfet_g5v0d10v5": "VBN"}
DEFAULTS = {"w": 12.0, "l": 20.0, "segments": 3}


@dataclass(frozen=True)
class Plan:
    """A mirror request that can be drawn."""

    unit: kit.MosUnit
    segments: int
    cascode: kit.MosUnit | None
    counts: dict
    placement: tuple
    sizes_from: str


@dataclass(frozen=True)
class Mirror(Built):
    """What one mirror run wrote, with each output's centroid offset in um."""

    offsets: dict = field(default_factory=dict)
    size_um: tuple = (0.0, 0.0)
    sizes_from: str = ""


def mirror(device="pfet_g5v0d10v5", ratio="1:1:1", cascode=True, w=None, l=None, segments=None, sizing=None,
           cell="mirror", out="build/prims", runs="build/run") -> Mirror:
    """Draw a mirror of series-segment units with its cascodes, dummies and well tie, write its promises, save it."""
    plan = check(device, ratio, cascode, w, l, segments, sizing, cell, out, runs)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drawing = _Drawing(cell, plan)

    # Write the promises before drawing
    unit = plan.unit
    rings = [promises.Ring(name="mirror_tie", kind=unit.well, net=unit.rail, guards=unit.device,
                           count=drawing.device_count, origin="request")]
    dummies = [promises.Dummy(name="mirror_dummies", device=unit.device, net=unit.rail, count=drawing.dummy_count,
                              origin="request")]
    promise_file = promises.write(out / f"{cell}.promises.toml", cell, rings, dummies)

    # Draw the cell
    drawing.devices()
    drawing.dummy_ties()
    drawing.stacks()
    drawing.outputs()
    drawing.ring()
    drawing.ring_strap()
    drawing.ports()

    # Run Magic in a fresh folder of its own
    drawing.script.save_generated(unit.device, out.resolve())
    tcl, mag = save(drawing.script, cell, out, runs)
    return Mirror(cell=cell, tcl=tcl, mag=mag, promises=promise_file, offsets=drawing.offsets(),
                  size_um=drawing.size(), sizes_from=plan.sizes_from)


def check(device="pfet_g5v0d10v5", ratio="1:1:1", cascode=True, w=None, l=None, segments=None, sizing=None,
          cell="mirror", out="build/prims", runs="build/run") -> Plan:
    """Refuse a mirror request that cannot be drawn, and return the plan of one that can."""
    # Check the device, then take the sizes from the request, the sizing or the defaults
    if device not in kit.MOS_DEVICES:
        raise kit.KitError(f"unknown MOS device {device!r}; the mirror takes {DEVICES}")
    sizes, sizes_from = _sizes(device, sizing)
    asked = {key: value for key, value in (("w", w), ("l", l), ("segments", segments)) if value is not None}
    if asked:
        sizes_from += f", with {' and '.join(asked)} from the request"
    width, length, count = ({**sizes, **asked}[key] for key in ("w", "l", "segments"))
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PrimitiveError(f"{count!r} segments are refused; give a whole number of 1 or more, such as 3")
    unit = kit.mos_unit(device, width, length)
    cascode_unit = None
    if cascode:
        cascode_unit = kit.mos_unit(device, sizes.get("cascode_w", width), sizes.get("cascode_l", length))

    # Place the outputs in one row
    counts = patterns.mirror_counts(ratio)
    placement = patterns.interdigit(counts)

    check_cell(cell, out, runs, "mirror")
    return Plan(unit=unit, segments=count, cascode=cascode_unit, counts=counts, placement=placement,
                sizes_from=sizes_from)


def _sizes(device, sizing):
    """Return the unit sizes of a device from a sizing JSON, or the defaults, and where they came from."""
    if sizing is None:
        return dict(DEFAULTS), "the defaults"
    mirror_key, cascode_key = SIZED[device]
    try:
        mos = read_sizing(sizing)["mos"]
        sizes = {"w": mos[mirror_key]["w_um"], "l": mos[mirror_key]["l_um"], "segments": mos[mirror_key]["segments"]}
        if cascode_key:
            sizes.update(cascode_w=mos[cascode_key]["w_um"], cascode_l=mos[cascode_key]["l_um"])
    except (KeyError, TypeError) as error:
        raise PrimitiveError(f"the sizing {sizing} gives no mos.{mirror_key} sizes ({type(error).__name__}); give the "
                             f"sizing JSON that gadmo size bgr500 wrote") from None
    return sizes, f"{sizing}, {mirror_key}" + (f" and {cascode_key}" if cascode_key else "")


class _Drawing:
    """Geometry of one mirror, in um from the inner lower left corner of its ring."""

    def __init__(self, cell, plan):
        self.script = magic.Script(cell)
        self.unit, self.cascode, self.segments = plan.unit, plan.cascode, plan.segments
        self.counts, self.line = plan.counts, plan.placement[0]
        self.columns = len(self.line) + 2
        self.pitch = max(self.unit.length_um, self.cascode.length_um if self.cascode else 0.0) + COLUMN_GAP
        self.device_count = self.columns * (self.segments + (1 if self.cascode else 0))
        self.dummy_count = 2 * (self.segments + (1 if self.cascode else 0))

        # Stack the bottom channel, the segments, the cascodes and the top channel
        self.gate_track = EDGE
        first = self.gate_track + 1.0 + self.unit.width_um / 2 - self.unit.diffusion_shift
        step = self.unit.width_um + SEGMENT_GAP
        self.segment_y = [first + index * step for index in range(self.segments)]
        top = self.segment_y[-1]
        top_unit = self.unit
        if self.cascode:
            self.cascode_y = top + (self.unit.width_um + self.cascode.width_um) / 2 + SEGMENT_GAP
            top, top_unit = self.cascode_y, self.cascode
        ceiling = top + top_unit.gate_metal_y[1] + 1.0
        self.output_track = {name: ceiling + index * TRACK_PITCH for index, name in enumerate(self.counts)}
        self.cascode_track = ceiling + len(self.counts) * TRACK_PITCH + 0.2 if self.cascode else None
        self.height = (self.cascode_track or ceiling + (len(self.counts) - 1) * TRACK_PITCH) + EDGE
        self.width = 2 * EDGE + self.columns * self.pitch
        self.ring_low = -RING_WIDTH
        self.ring_high_x, self.ring_high_y = self.width + RING_WIDTH, self.height + RING_WIDTH
        self.port_x = self.ring_high_x + PORT_REACH

    # Coordinates

    def x(self, column):
        """Centre of a column, the dummies at both ends included."""
        return EDGE + self.pitch / 2 + column * self.pitch

    def side(self, column, unit, right):
        """Centre of the strap beside one side of a device's diffusion contacts."""
        offset = unit.length_um / 2 + (STRAP_INNER + STRAP_OUTER) / 2
        return self.x(column) + (offset if right else -offset)

    def offsets(self):
        """Return each output's centroid offset from the centroid of all active units, (x, y) in um."""
        middle = (len(self.line) - 1) / 2
        return {name: (round((patterns.centre_of((self.line,), name)[0] - middle) * self.pitch + 0.0, 4), 0.0)
                for name in self.counts}

    def size(self):
        """Outline of the cell with its ring and ports, (width, height) in um."""
        bottom = self.ring_low - common.RAIL_DROP - common.RAIL_PAD
        return (round(self.port_x + PORT_LENGTH - self.ring_low, 3), round(self.ring_high_y - bottom, 3))

    # Drawing

    def devices(self):
        """Place every segment and cascode through the kit's generator, one call per size and copies after it."""
        s = self.script
        s.comment("Segments of every column, bottom up, then the cascodes")
        rows = [(self.unit, y, f"S{index}") for index, y in enumerate(self.segment_y)]
        if self.cascode:
            rows.append((self.cascode, self.cascode_y, "C"))
        kept = {}
        for unit, y, label in rows:
            size = (unit.width_um, unit.length_um)
            for column in range(self.columns):
                name = f"{self._owner(column)}_{label}_{column}"
                low_x, low_y = unit.lower_left
                if size not in kept:
                    kept[size] = f"device{len(kept)}"
                    s.gencell(unit.gencell, name, self.x(column) + low_x, y + low_y,
                              f"w {unit.width_um} l {unit.length_um} nf 1 guard 0 topc 1 botc 0")
                    s.keep_cell(kept[size], name)
                else:
                    s.copy(kept[size], name, self.x(column) + low_x, y + low_y)

    def _owner(self, column):
        """Name of the output that owns a column, or D for a dummy."""
        return "D" if column in (0, self.columns - 1) else self.line[column - 1]

    def dummy_ties(self):
        """Tie every terminal of the end devices to the rail: both contact columns and each gate."""
        s = self.script
        s.comment("Dummies at both row ends, contacts and gates on the rail")
        bottom, top = self.ring_low + RING_WIDTH / 2, self.ring_high_y - RING_WIDTH / 2
        split = (self.segment_y[-1] + self.cascode_y) / 2 if self.cascode else top
        for column in (0, self.columns - 1):
            for unit, low, high, ys in ((self.unit, bottom, split, self.segment_y),
                                        (self.cascode, split, top, [self.cascode_y] if self.cascode else [])):
                if unit is None:
                    continue
                for right in (False, True):
                    x = self.side(column, unit, right)
                    s.rect("metal1", x - 0.15, low, x + 0.15, high)
                for y in ys:
                    gate_low, gate_high = unit.gate_metal_y
                    half = unit.length_um / 2 + STRAP_OUTER
                    s.rect("metal1", self.x(column) - half, y + gate_low, self.x(column) + half, y + gate_high)

    def stacks(self):
        """Join each unit's segments in series from the rail, and its gates to the gate track."""
        s, unit = self.script, self.unit
        s.comment("Series segments: source on the rail, then alternate sides up the stack")
        bottom = self.ring_low + RING_WIDTH / 2
        centre = [y + sum(unit.diffusion_y) / 2 for y in self.segment_y]
        for column in range(1, self.columns - 1):
            x = self.side(column, unit, False)
            s.rect("metal1", x - 0.15, bottom, x + 0.15, centre[0])
            for index in range(self.segments - 1):
                x = self.side(column, unit, index % 2 == 0)
                s.rect("metal1", x - 0.15, centre[index], x + 0.15, centre[index + 1])

            # Take every gate down on metal 2 to the gate track
            gates = [y + sum(unit.gate_metal_y) / 2 for y in self.segment_y]
            for y in gates:
                via1(s, self.x(column), y)
            s.rect("metal2", self.x(column) - 0.16, self.gate_track, self.x(column) + 0.16, gates[-1])

        s.comment("Gate track")
        self._track("metal2", self.x(1) - 0.16, self.gate_track, self.port_x + PORT_LENGTH)

    def outputs(self):
        """Join each unit's top to its cascode and each output to its track, and the cascode gates to theirs."""
        s, unit = self.script, self.unit
        s.comment("Drains, through the cascodes when drawn, to the output tracks")
        right = self.segments % 2 == 1
        top = self.segment_y[-1] + sum(unit.diffusion_y) / 2
        first = {}
        for column in range(1, self.columns - 1):
            name = self._owner(column)
            track = self.output_track[name]
            if self.cascode:
                cascode_centre = self.cascode_y + sum(self.cascode.diffusion_y) / 2
                x = self.side(column, unit, right)
                s.rect("metal1", x - 0.15, top, x + 0.15, cascode_centre)
                x = self.side(column, self.cascode, not right)
                s.rect("metal1", x - 0.15, cascode_centre, x + 0.15, track)
            else:
                x = self.side(column, unit, right)
                s.rect("metal1", x - 0.15, top, x + 0.15, track)
            via1(s, x, track)
            first[name] = min(first.get(name, x), x)
        for name, y in self.output_track.items():
            self._track("metal2", first[name] - VIA1_PAD / 2, y, self.port_x + PORT_LENGTH)
        if not self.cascode:
            return

        # Take every cascode gate up on metal 3 to its track
        s.comment("Cascode gates on metal 3")
        gate = self.cascode_y + sum(self.cascode.gate_metal_y) / 2
        for column in range(1, self.columns - 1):
            x = self.x(column)
            via1(s, x, gate)
            via2(s, x, gate)
            s.rect("metal3", x - LANE_WIDTH / 2, gate - VIA2_PAD / 2, x + LANE_WIDTH / 2, self.cascode_track)
        self._track("metal3", self.x(1) - LANE_WIDTH / 2, self.cascode_track, self.port_x + PORT_LENGTH,
                    width=LANE_WIDTH)

    def _track(self, layer, x0, y, x1, width=TRACK_WIDTH):
        """Draw a horizontal track."""
        self.script.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def ring(self):
        """Draw the tap ring, and for a PMOS mirror the n-well under everything."""
        tap, contact = RING_LAYERS[self.unit.well]
        if self.unit.well == "nwell":
            self.script.comment("N-well under the devices and the ring")
            margin = RING_WIDTH + WELL_OVER_RING
            self.script.rect("nwell", -margin, -margin, self.width + margin, self.height + margin)
        substrate_ring(self.script, self.ring_low, self.ring_low, self.ring_high_x, self.ring_high_y, tap, contact)

        # Run a tap stripe between every two columns, since no diffusion may lie 15 um or more from a tap (LU.3).
        # Keep each stripe's diffusion apart from the ring and join it on metal 1, so the ring keeps one hole
        # around every device for the ring check.
        self.script.comment("Tap stripes between the columns, joined to the ring on metal 1")
        for column in range(self.columns - 1):
            x = self.x(column) + self.pitch / 2
            low, high = STRIPE_GAP, self.height - STRIPE_GAP
            self.script.rect(tap, x - STRIPE_WIDTH / 2, low, x + STRIPE_WIDTH / 2, high)
            for layer in (contact, "viali"):
                self.script.rect(layer, x - STRIPE_CONTACT / 2, low + STRIPE_CONTACT_END, x + STRIPE_CONTACT / 2,
                                 high - STRIPE_CONTACT_END)

            # Carry li past both ends of the contacts, since li must enclose a licon by 0.08 um one way (li.5)
            self.script.rect("locali", x - STRIPE_CONTACT / 2, low + STRIPE_CONTACT_END - 0.1, x + STRIPE_CONTACT / 2,
                             high - STRIPE_CONTACT_END + 0.1)
            self.script.rect("metal1", x - STRIPE_WIDTH / 2, -RING_WIDTH / 2, x + STRIPE_WIDTH / 2,
                             self.height + RING_WIDTH / 2)

    def ring_strap(self):
        """Strap the ring to the rail port below it."""
        rail_strap(self.script, self.unit.rail, self.ring_low, self.ring_low)

    def ports(self):
        """Label the track ends beyond the ring, then the rail pad below it."""
        s = self.script
        s.comment("Ports")
        index = 1
        names = [(name, "metal2", y, TRACK_WIDTH) for name, y in self.output_track.items()]
        names.append((GATE_PORTS[self.unit.short], "metal2", self.gate_track, TRACK_WIDTH))
        if self.cascode:
            names.append(("VBC", "metal3", self.cascode_track, LANE_WIDTH))
        for name, layer, y, width in names:
            s.port(name, layer, index, (self.port_x, y - width / 2, self.port_x + PORT_LENGTH, y + width / 2))
            index += 1
        rail_port(s, self.unit.rail, index, self.ring_low, self.ring_low)

