"""Shared parts of the primitives."""

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from gadmo import magic

# Cell names that Magic saves as a file and loads in Tcl without quoting. Leave the kit's prefix to the cells
# that its generator places, since a cell of that name could stand in for the units.
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
KIT_CELL_PREFIX = "sky130_"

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
