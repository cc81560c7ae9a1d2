"""Shared parts of the primitives."""

import json
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from gadmo import magic

# Cell names that Magic saves as a file and loads in Tcl without quoting. Leave the kit's prefix to the cells
# that its generator places, since a cell of that name could stand in for the units.
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
KIT_CELL_PREFIX = "sky130_"

# Via stacks, each cut with square pads on the metals it joins
VIA1_SIZE = 0.26
VIA1_PAD = 0.32
VIA2_SIZE = 0.32
VIA2_PAD = 0.40

# Rail pad below a ring
RAIL_DROP = 1.3
RAIL_PAD = 1.6

# Substrate guard ring
RING_WIDTH = 0.6
CONTACT_INSET = 0.17
CONTACT_WIDTH = 0.26


class PrimitiveError(ValueError):
    """A request that a primitive refuses before it writes anything."""


@dataclass(frozen=True)
class Built:
    """What one primitive run wrote."""

    cell: str
    tcl: Path
    mag: Path
    promises: Path


def check_cell(cell, out, runs, example):
    """Refuse a cell name that Magic cannot save and load, and output or run folders that are files."""
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell) or cell.startswith(KIT_CELL_PREFIX):
        raise PrimitiveError(f"the cell name {cell!r} is refused, since Magic saves the cell as a file and loads it by "
                             f"name in Tcl; give letters, digits and underscores that begin with a letter and not with "
                             f"the kit's {KIT_CELL_PREFIX}, such as {example}")
    for folder, name in ((out, "output"), (runs, "run")):
        if Path(folder).exists() and not Path(folder).is_dir():
            raise PrimitiveError(f"the {name} folder {folder} is a file; give a folder, new or existing")


def substrate_ring(script, x0, y0, x1, y1, tap="psubdiff", contact="psubdiffcont"):
    """Draw a guard ring of tap, li and metal 1 whose outer edge is the box given, a substrate ring by default."""
    script.comment("Substrate guard ring" if tap == "psubdiff" else f"Guard ring of {tap}")
    for layer, inset, width in ((tap, 0, RING_WIDTH), ("locali", 0, RING_WIDTH),
                                ("metal1", 0, RING_WIDTH),
                                (contact, CONTACT_INSET, CONTACT_WIDTH),
                                ("viali", CONTACT_INSET, CONTACT_WIDTH)):
        low_x, low_y, high_x, high_y = x0 + inset, y0 + inset, x1 - inset, y1 - inset
        script.rect(layer, low_x, low_y, high_x, low_y + width)
        script.rect(layer, low_x, high_y - width, high_x, high_y)
        script.rect(layer, low_x, low_y, low_x + width, high_y)
        script.rect(layer, high_x - width, low_y, high_x, high_y)


def save(script, cell, out, runs):
    """Write a cell's script beside it, run Magic on it in a fresh run folder, and return the script and the .mag."""
    tcl = Path(out) / f"{cell}.tcl"
    mag = Path(out) / f"{cell}.mag"
    folder = Path(runs) / cell
    shutil.rmtree(folder, ignore_errors=True)
    text = script.text(mag.resolve())
    tcl.write_text(text)
    if mag.exists():
        mag.unlink()
    magic.run(text, folder, cell)
    if not mag.is_file():
        raise magic.MagicError(f"magic saved no {mag}")
    return tcl, mag


def via1(script, x, y):
    """Draw a metal 1 to metal 2 via with its pads."""
    script.rect("metal1", x - VIA1_PAD / 2, y - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2)
    script.rect("metal2", x - VIA1_PAD / 2, y - VIA1_PAD / 2, x + VIA1_PAD / 2, y + VIA1_PAD / 2)
    script.rect("via1", x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2)


def via2(script, x, y):
    """Draw a metal 2 to metal 3 via with its pads."""
    script.rect("metal2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
    script.rect("metal3", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
    script.rect("via2", x - VIA2_SIZE / 2, y - VIA2_SIZE / 2, x + VIA2_SIZE / 2, y + VIA2_SIZE / 2)


def rail_strap(script, rail, ring_x, ring_y):
    """Strap a ring whose lower left outer corner is given down to the rail's pad below it."""
    script.comment(f"Ring strap to {rail}")
    x, top = ring_x + RAIL_PAD / 2, ring_y - RAIL_DROP
    script.rect("metal1", x - 0.3, top - RAIL_PAD + 0.4, x + 0.3, ring_y + RING_WIDTH)
    script.rect("via1", x - 0.2, top - RAIL_PAD + 0.5, x + 0.2, top - 0.2)


def rail_port(script, rail, index, ring_x, ring_y):
    """Label the rail's pad below a ring as a port on metal 2."""
    x, top = ring_x + RAIL_PAD / 2, ring_y - RAIL_DROP
    script.port(rail, "metal2", index, (x - RAIL_PAD / 2, top - RAIL_PAD, x + RAIL_PAD / 2, top))


def read_sizing(path):
    """Read a sizing JSON, refusing a missing or garbled one."""
    path = Path(path)
    accepted = "give the sizing JSON that gadmo size bgr500 wrote, such as build/bgr500.sizing.json"
    if not path.is_file():
        raise PrimitiveError(f"no sizing at {path}; {accepted}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PrimitiveError(f"the sizing {path} is not JSON ({type(error).__name__}); {accepted}") from None
