"""Magic Tcl writing and runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from gadmo import kit

DONE = "GADMO MAGIC DONE"
FAILED = "GADMO MAGIC ERROR"
TIMEOUT_S = 600

# Magic prints these without raising a Tcl error, so a script would run on past them
COMPLAINTS = re.compile(r"^(Unrecognized layer|Unknown layer|Exactly one label|Error|Bad )", re.IGNORECASE)


class MagicError(RuntimeError):
    """A Magic run that did not finish cleanly."""


class Script:
    """Magic Tcl for one cell, written in um."""

    def __init__(self, cell: str):
        self.cell = cell
        self.lines = [f"# {cell}, drawn by gadmo", "drc off", "units internal", "snap internal", f"load {cell} -force"]

    def comment(self, text: str):
        """Add a comment line."""
        self.lines += ["", f"# {text}"]

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float):
        """Paint one rectangle."""
        x0, x1 = sorted((kit.on_grid(x0), kit.on_grid(x1)))
        y0, y1 = sorted((kit.on_grid(y0), kit.on_grid(y1)))
        if x0 == x1 or y0 == y1:
            raise MagicError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.lines.append(f"box {x0}um {y0}um {x1}um {y1}um; paint {layer}")

    def gencell(self, gencell: str, name: str, x: float, y: float, parameters: str = "nx 1 ny 1"):
        """Place one device through the kit's generator, its lower left corner at (x, y)."""
        x, y = kit.on_grid(x), kit.on_grid(y)
        self.lines.append(f"box {x}um {y}um {x}um {y}um")
        self.lines.append(f"magic::gencell {gencell} {name} {parameters}")

    def port(self, name: str, layer: str, index: int, box: tuple[float, float, float, float]):
        """Label a port on metal in this cell."""
        x0, y0, x1, y1 = (kit.on_grid(v) for v in box)
        self.rect(layer, x0, y0, x1, y1)
        self.lines.append(f"label {name} FreeSans 0.4um 0 0 0 c {layer}")
        self.lines.append(f"port make {index}")

    def keep_cell(self, variable: str, name: str):
        """Keep the cell of a placed instance in a Tcl variable, for copies."""
        self.lines.append(f"set {variable} [instance list celldef {name}]")

    def copy(self, variable: str, name: str, x: float, y: float):
        """Place another instance of a kept cell, its lower left corner at (x, y).

        Copies are much faster than calls of the generator, which rebuilds the cell's parameters each time.
        """
        x, y = kit.on_grid(x), kit.on_grid(y)
        self.lines.append(f"box {x}um {y}um {x}um {y}um")
        self.lines.append(f"getcell ${variable}")
        self.lines.append(f"identify {name}")

    def save_generated(self, prefix: str, folder: Path):
        """Save the generated child cells whose names begin with prefix into a folder beside the cell.

        Magic's save writes the top cell alone, and a generated cell lives only in the session, so a layout
        that uses one cannot be read again without it.
        """
        self.lines += ["", "# Save the generated cells from their folder, since a path given to save renames the cell",
                       "set here [pwd]",
                       f"foreach child [cellname list children {self.cell}] {{",
                       f"    if {{[string match {prefix}* $child]}} {{",
                       f"        load $child",
                       f"        cd {Path(folder)}",
                       f"        save $child",
                       f"        cd $here",
                       f"        load {self.cell}",
                       "    }",
                       "}"]

    def text(self, save_as: Path, gds: Path | None = None) -> str:
        """Return the whole script, saving the cell and optionally its GDS."""
        body = self.lines + ["", "# Save", "select top cell", f"save {save_as}"]
        if gds is not None:
            body.append(f"gds write {gds}")
        return _wrapped(body)


def _wrapped(body: list[str]) -> str:
    """Wrap a script so that any Tcl error is reported and ends the run."""
    inner = "\n".join("    " + line if line else "" for line in body)
    return (
        "crashbackups stop\n"
        "if {[catch {\n"
        f"{inner}\n"
        "} problem]} {\n"
        f"    puts \"{FAILED}: $problem\"\n"
        "} else {\n"
        f"    puts \"{DONE}\"\n"
        "}\n"
        "quit -noprompt\n")


def run(script_text: str, folder: Path, name: str = "run") -> str:
    """Run Magic in batch on a script inside its own folder and return its output."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")

    # Write the script into the run folder
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(script_text)

    # Run Magic with the kit's start-up file
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic did not finish {script} within {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)

    # Accept only a run that reached its end
    for line in output.splitlines():
        if line.startswith(FAILED):
            raise MagicError(f"magic failed on {script}: {line[len(FAILED) + 2:]}")
        if COMPLAINTS.match(line.strip()):
            raise MagicError(f"magic complained on {script}: {line.strip()}")
    if DONE not in output:
        raise MagicError(f"magic stopped before the end of {script} (exit {result.returncode}); see {name}.log")
    return output


def write_gds(mag: Path, folder: Path) -> Path:
    """Write the GDS of a saved .mag cell into a run folder, refusing a layout that Magic cannot read."""
    mag = Path(mag).resolve()
    if not mag.is_file():
        raise MagicError(f"no layout at {mag}")
    folder = Path(folder).resolve()
    gds = folder / f"{mag.stem}.gds"
    if gds.exists():
        gds.unlink()

    # Print the loaded cell's box, which Magic gives as 0 0 1 1 for an empty cell
    loaded = "GADMO LOADED BOX"
    body = [f"addpath {mag.parent}", f"load {mag.stem}", "select top cell", f'puts "{loaded} [box values]"',
            f"gds write {gds}"]
    try:
        output = run(_wrapped(body), folder, "gds")
    except MagicError as error:
        raise MagicError(f"magic could not write {mag} to GDS: {error}") from None

    # Refuse a partial read, since Magic reports it, carries on with what it read, and still writes a GDS.
    # Look for the most telling message first, since Magic's own lines can interleave with others.
    unreadable = (r"File \S+ contained format error", r"First line in file must be .*", r"Expected \"use\" line.*",
                  r"Cell \S+ has technology .*", r"\S+ couldn't be read", r"Unrecognized layer .*",
                  r"Failure to read .*", r"I/O error .*", r"Creating new cell")
    for pattern in unreadable:
        for line in output.splitlines():
            found = re.search(pattern, line)
            if found:
                raise MagicError(f"magic cannot read the layout {mag}: {found.group(0).strip()}")

    # Refuse an empty cell
    boxes = [line[len(loaded):].split() for line in output.splitlines() if line.startswith(loaded)]
    if len(boxes) != 1:
        raise MagicError(f"magic printed no box for the layout {mag}; see {folder / 'gds.log'}")
    if boxes[0] == ["0", "0", "1", "1"]:
        raise MagicError(f"magic loaded the layout {mag} as an empty cell")
    if not gds.is_file():
        raise MagicError(f"magic wrote no GDS for {mag}")
    return gds
