"""Interdigitated resistor array."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from gadmo import kit, magic, patterns, promises
from gadmo.prims.common import (RING_WIDTH, VIA1_PAD, VIA2_PAD, Built, PrimitiveError, check_cell, rail_port,
                                 rail_strap, read_sizing, save, substrate_ring, via1, via2)

# Metal 1 stubs from the unit heads, metal 2 tracks along the channels between rows, metal 3 lanes beside the ring
STUB_WIDTH = 0.26
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.56
LANE_WIDTH = 0.40
LANE_PITCH = 0.80
LANE_GAP = 0.60

# Channel between two rows, from a row's edge to the centre of its nearest track
CHANNEL_MARGIN = 0.50
CHANNEL_EMPTY = 1.00

# Head metal and the reach of a stub into it, from the unit's edge
HEAD_METAL_EDGE = 0.03
STUB_REACH = 1.00

# Port pads below the ring, level with the VSS pad
PORT_DROP = 1.3
PORT_LENGTH = 1.6

DEVICES = ", ".join(sorted(kit.RESISTOR_WIDTHS))
SIZING = Path("build/bgr500.sizing.json")


@dataclass(frozen=True)
class Plan:
    """A resistor array request that can be drawn."""

    unit: kit.ResistorUnit
    counts: dict
    placement: tuple
    dummies: int
    length_from: str


@dataclass(frozen=True)
class ResistorArray(Built):
    """What one resistor array run wrote, with each resistor's centroid offset in um."""

    offsets: dict = field(default_factory=dict)
    size_um: tuple = (0.0, 0.0)
    length_from: str = ""


def res_array(device="res_xhigh_po_0p35", units=24, interdigit="R1,R2,R3", dummies=2, length=None, sizing=None,
              rows=None, cell="res_array", out="build/prims", runs="build/run") -> ResistorArray:
    """Draw an interdigitated array of xhigh_po units with dummies and a ring, write its promises, and save it."""
    plan = check(device, units, interdigit, dummies, length, sizing, rows, cell, out, runs)

    # Write the promises before drawing
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drawing = _Drawing(cell, plan)
    rings = [promises.Ring(name="res_guard", kind="substrate", net="VSS", guards=plan.unit.device,
                           count=drawing.unit_count, origin="request")]
    dummy_list = []
    if plan.dummies:
        dummy_list.append(promises.Dummy(name="res_dummies", device=plan.unit.device, net="VSS",
                                         count=drawing.dummy_count, origin="request"))
    promise_file = promises.write(out / f"{cell}.promises.toml", cell, rings, dummy_list)

    # Draw the cell
    drawing.units()
    drawing.dummy_ties()
    drawing.chains()
    drawing.ring()
    drawing.ring_strap()
    drawing.ports()

    # Run Magic in a fresh folder of its own
    drawing.script.save_generated(plan.unit.device, out.resolve())
    tcl, mag = save(drawing.script, cell, out, runs)
    return ResistorArray(cell=cell, tcl=tcl, mag=mag, promises=promise_file, offsets=drawing.offsets(),
                         size_um=drawing.size(), length_from=plan.length_from)


def check(device="res_xhigh_po_0p35", units=24, interdigit="R1,R2,R3", dummies=2, length=None, sizing=None,
          rows=None, cell="res_array", out="build/prims", runs="build/run") -> Plan:
    """Refuse a resistor array request that cannot be drawn, and return the plan of one that can."""
    # Check the device and the unit length
    if device not in kit.RESISTOR_WIDTHS:
        raise kit.KitError(f"unknown resistor device {device!r}; the resistor array takes {DEVICES}")
    length, length_from = _length(length, sizing)
    unit = kit.resistor_unit(device, length)

    # Check the counts, the dummies and the rows
    counts = patterns.resistor_counts(interdigit, units)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise PrimitiveError(f"{dummies!r} dummies are refused; give a whole number of 0 or more, such as 2")
    if rows is None:
        rows = best_rows(sum(counts.values()), unit, len(counts))
    placement = patterns.interdigit(counts, rows, (unit.pitch_um, unit.height_um))

    check_cell(cell, out, runs, "res_array")
    return Plan(unit=unit, counts=counts, placement=placement, dummies=dummies, length_from=length_from)


def best_rows(units, unit, resistors):
    """Return the row count that divides the units and gives the squarest array, counting a channel per row."""
    channel = 2 * CHANNEL_MARGIN + 2 * resistors * TRACK_PITCH

    def squareness(rows):
        width = units // rows * unit.pitch_um
        height = rows * (unit.height_um + channel)
        return abs(math.log(width / height))

    return min((rows for rows in range(1, units + 1) if units % rows == 0), key=squareness)


def _length(length, sizing):
    """Return the unit length in um and where it came from."""
    if length is not None:
        if isinstance(length, bool) or not isinstance(length, (int, float)):
            raise PrimitiveError(f"the unit length {length!r} is not a number of um; give one such as 24.9")
        return float(length), "the request"

    # Read the sizing JSON, the default one only when it exists
    if sizing is None and not SIZING.is_file():
        raise PrimitiveError(f"no unit length was given and there is no sizing at {SIZING}; give --length in um, "
                             f"or a sizing JSON that gadmo size bgr500 wrote, such as {SIZING}")
    path = Path(sizing) if sizing is not None else SIZING
    try:
        value = read_sizing(path)["resistors"]["unit_length_um"]
    except (KeyError, TypeError) as error:
        raise PrimitiveError(f"the sizing {path} gives no resistors.unit_length_um ({type(error).__name__}); "
                             f"give --length in um, or the sizing JSON that gadmo size bgr500 wrote") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrimitiveError(f"the sizing {path} gives a unit length of {value!r}, not a number; give --length in um, "
                             f"or the sizing JSON that gadmo size bgr500 wrote")
    return float(value), str(path)

@dataclass
class _Strap:
    """A join on one track of a channel between two heads, or from one head to a lane beside the ring."""

    x0: float
    x1: float = math.inf
    lane: int | None = None

    @property
    def vias(self):
        """The heads that the join reaches, one via each."""
        return (self.x0,) if self.lane is not None else (self.x0, self.x1)


class _Drawing:
    """Geometry of one resistor array, in um from the lower left of the lowest row."""

    def __init__(self, cell, plan):
        self.script = magic.Script(cell)
        self.unit = plan.unit
        self.counts = plan.counts
        self.placement = plan.placement
        self.dummies = plan.dummies
        self.rows = len(plan.placement)
        self.active_columns = len(plan.placement[0])
        self.columns = self.active_columns + 2 * self.dummies
        self.dummy_rows = 1 if self.dummies else 0
        self.unit_count = (self.rows + 2 * self.dummy_rows) * self.columns
        self.dummy_count = self.unit_count - self.rows * self.active_columns

        # Route first, since each channel's height follows from its tracks
        self.lanes = 0
        self.channels = [{"below": [], "above": []} for _ in range(self.rows + 1)]
        self.ends = {}
        self.transitions = []
        self._route()
        self._place_rows()

    # Coordinates

    def x(self, column):
        """Centre of a unit column, dummy columns included."""
        return column * self.unit.pitch_um + self.unit.width_um / 2

    def lane_x(self, lane):
        """Centre of a metal 3 lane right of the ring."""
        return self.ring_high_x + LANE_GAP + LANE_WIDTH / 2 + lane * LANE_PITCH

    def track_y(self, channel, group, track):
        """Centre of a track, the tracks of the row below first."""
        below = len(self.channels[channel]["below"])
        index = track if group == "below" else below + track
        return self.channel_bottom[channel] + CHANNEL_MARGIN + index * TRACK_PITCH

    # Routing

    def _route(self):
        """Chain each resistor's units in series, row by row, and pack the joins onto tracks."""
        joins = {(channel, group): [] for channel in range(self.rows + 1) for group in ("below", "above")}
        for name in self.counts:
            ends = []
            for row, line in enumerate(self.placement):
                columns = [self.dummies + column for column, value in enumerate(line) if value == name]
                if not columns:
                    continue

                # Enter at the first unit's bottom and snake through the row
                for index in range(len(columns) - 1):
                    side = "top" if index % 2 == 0 else "bottom"
                    channel, group = (row + 1, "below") if side == "top" else (row, "above")
                    joins[(channel, group)].append(_Strap(self.x(columns[index]), self.x(columns[index + 1])))
                exit_side = "top" if len(columns) % 2 else "bottom"
                ends.append(((row, "above", columns[0]),
                             (row + 1, "below", columns[-1]) if exit_side == "top" else (row, "above", columns[-1])))

            # Give the chain's first entry and last exit a lane each, and each row change a lane of its own
            def lane_for(*heads):
                for channel, group, column in heads:
                    joins[(channel, group)].append(_Strap(self.x(column), lane=self.lanes))
                self.lanes += 1
                return self.lanes - 1

            first = lane_for(ends[0][0])
            self.transitions += [lane_for(before[1], after[0]) for before, after in zip(ends, ends[1:])]
            self.ends[name] = (first, lane_for(ends[-1][1]))

        # Pack each channel's joins onto tracks, left edge first
        for (channel, group), straps in joins.items():
            tracks = []
            for strap in sorted(straps, key=lambda item: item.x0):
                for track in tracks:
                    if track[-1].x1 < strap.x0:
                        track.append(strap)
                        break
                else:
                    tracks.append([strap])
            self.channels[channel][group] = tracks

    def _place_rows(self):
        """Stack dummy rows, channels and rows from the bottom, keeping the stack symmetric about its middle."""
        height = self.unit.height_um

        # Give the two outer channels one height and the inner channels another
        def needed(channel):
            tracks = len(self.channels[channel]["below"]) + len(self.channels[channel]["above"])
            return 2 * CHANNEL_MARGIN + (tracks - 1) * TRACK_PITCH if tracks else CHANNEL_EMPTY

        outer = max(needed(0), needed(self.rows))
        inner = max((needed(channel) for channel in range(1, self.rows)), default=0.0)
        cursor = height if self.dummy_rows else 0.0
        self.channel_bottom, self.row_bottom = [], []
        for channel in range(self.rows + 1):
            self.channel_bottom.append(cursor)
            cursor += outer if channel in (0, self.rows) else inner
            if channel < self.rows:
                self.row_bottom.append(cursor)
                cursor += height
        self.top_dummy_bottom = cursor
        self.height = kit.on_grid(cursor + (height if self.dummy_rows else 0.0))
        self.width = kit.on_grid((self.columns - 1) * self.unit.pitch_um + self.unit.width_um)
        gap = kit.RESISTOR_TAP_SPACING_UM
        self.ring_low_x, self.ring_low_y = -gap - RING_WIDTH, -gap - RING_WIDTH
        self.ring_high_x, self.ring_high_y = self.width + gap + RING_WIDTH, self.height + gap + RING_WIDTH
        self.port_top = self.ring_low_y - PORT_DROP
        self.port_bottom = self.port_top - PORT_LENGTH

    def offsets(self):
        """Return each resistor's centroid offset from the centroid of all active units, (x, y) in um."""
        places = {}
        for row, line in enumerate(self.placement):
            for column, name in enumerate(line):
                point = (self.x(self.dummies + column), self.row_bottom[row] + self.unit.height_um / 2)
                places.setdefault(name, []).append(point)
        every = [point for points in places.values() for point in points]
        centre = [sum(point[axis] for point in every) / len(every) for axis in (0, 1)]
        return {name: tuple(round(sum(point[axis] for point in places[name]) / len(places[name]) - centre[axis], 4)
                            for axis in (0, 1))
                for name in self.counts}

    def size(self):
        """Outline of the cell with its ring, lanes and ports, (width, height) in um."""
        right = self.lane_x(self.lanes - 1) + LANE_WIDTH / 2 if self.lanes else self.ring_high_x
        return (round(right - self.ring_low_x, 3), round(self.ring_high_y - self.port_bottom, 3))

    # Drawing

    def units(self):
        """Place every unit, dummies included, through the kit's generator."""
        s, unit = self.script, self.unit
        s.comment("Units, row by row from the bottom")
        rows = [(bottom, line) for bottom, line in zip(self.row_bottom, self.placement)]
        if self.dummy_rows:
            rows = [(0.0, None)] + rows + [(self.top_dummy_bottom, None)]
        parameters = f"w {unit.width_um} l {unit.length_um} nx 1 guard 0"
        first = True
        for index, (bottom, line) in enumerate(rows):
            for column in range(self.columns):
                active = line is not None and self.dummies <= column < self.dummies + self.active_columns
                name = f"{line[column - self.dummies] if active else 'D'}_{index}_{column}"
                if first:
                    s.gencell(unit.gencell, name, column * unit.pitch_um, bottom, parameters)
                    s.keep_cell("unit", name)
                    first = False
                else:
                    s.copy("unit", name, column * unit.pitch_um, bottom)

    def dummy_ties(self):
        """Tie both heads of every dummy to the ring on metal 1."""
        s, height = self.script, self.unit.height_um
        s.comment("Dummy columns at the row ends, one strip from ring to ring")
        ring_bottom, ring_top = self.ring_low_y + RING_WIDTH / 2, self.ring_high_y - RING_WIDTH / 2
        ends = list(range(self.dummies)) + list(range(self.dummies + self.active_columns, self.columns))
        for column in ends:
            x = self.x(column)
            s.rect("metal1", x - STUB_WIDTH / 2, ring_bottom, x + STUB_WIDTH / 2, ring_top)
        if not self.dummy_rows:
            return
        s.comment("Dummy rows, each unit strapped head to head and to the ring")
        for column in range(self.dummies, self.dummies + self.active_columns):
            x = self.x(column)
            s.rect("metal1", x - STUB_WIDTH / 2, ring_bottom, x + STUB_WIDTH / 2, height - HEAD_METAL_EDGE)
            s.rect("metal1", x - STUB_WIDTH / 2, self.top_dummy_bottom + HEAD_METAL_EDGE, x + STUB_WIDTH / 2, ring_top)

    def chains(self):
        """Draw the stubs, tracks and vias of every join, and the lanes of the row changes."""
        s = self.script
        s.comment("Series joins on metal 2 tracks, with metal 1 stubs from the heads")
        landing = {}
        for channel, groups in enumerate(self.channels):
            for group, tracks in groups.items():
                for track, straps in enumerate(tracks):
                    y = self.track_y(channel, group, track)
                    for strap in straps:
                        right = strap.x1 + VIA1_PAD / 2 if strap.lane is None else self.lane_x(strap.lane) + VIA2_PAD / 2
                        s.rect("metal2", strap.x0 - VIA1_PAD / 2, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
                        for x in strap.vias:
                            self._stub(channel, group, x, y)
                        if strap.lane is not None:
                            via2(s, self.lane_x(strap.lane), y)
                            landing.setdefault(strap.lane, []).append(y)

        # Join each row change on its lane
        s.comment("Row changes on metal 3 lanes")
        for lane in self.transitions:
            low, high = min(landing[lane]), max(landing[lane])
            x = self.lane_x(lane)
            s.rect("metal3", x - LANE_WIDTH / 2, low - VIA2_PAD / 2, x + LANE_WIDTH / 2, high + VIA2_PAD / 2)
        self.landing = landing

    def _stub(self, channel, group, x, y):
        """Draw a metal 1 stub from a unit head to a track, with its via."""
        s, height = self.script, self.unit.height_um
        if group == "below":
            head = self.row_bottom[channel - 1] + height - STUB_REACH
            s.rect("metal1", x - STUB_WIDTH / 2, head, x + STUB_WIDTH / 2, y)
        else:
            head = self.row_bottom[channel] + STUB_REACH
            s.rect("metal1", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, head)
        via1(s, x, y)

    def ring(self):
        """Draw the substrate guard ring around the units and channels."""
        substrate_ring(self.script, self.ring_low_x, self.ring_low_y, self.ring_high_x, self.ring_high_y)

    def ring_strap(self):
        """Strap the ring to the VSS port below it."""
        rail_strap(self.script, "VSS", self.ring_low_x, self.ring_low_y)

    def ports(self):
        """Bring each resistor's ends down their lanes to labelled pads below the ring, then VSS."""
        s = self.script
        s.comment("Ports")
        index = 1
        for name in self.counts:
            for suffix, lane in zip(("P", "N"), self.ends[name]):
                x = self.lane_x(lane)
                s.rect("metal3", x - LANE_WIDTH / 2, self.port_top, x + LANE_WIDTH / 2,
                       max(self.landing[lane]) + VIA2_PAD / 2)
                s.port(f"{name}_{suffix}", "metal3", index,
                       (x - LANE_WIDTH / 2, self.port_bottom, x + LANE_WIDTH / 2, self.port_top))
                index += 1
        rail_port(s, "VSS", index, self.ring_low_x, self.ring_low_y)
