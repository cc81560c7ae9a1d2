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

    def gencell(self, gencell: str, name: str, x: float, y: float):
        """Place one device through the kit's generator."""
        x, y = kit.on_grid(x), kit.on_grid(y)
        self.lines.append(f"box {x}um {y}um {x}um {y}um")
        self.lines.append(f"magic::gencell {gencell} {name} nx 1 ny 1")

    def port(self, name: str, layer: str, index: int, box: tuple[float, float, float, float]):
        """Label a port on metal in this cell."""
        x0, y0, x1, y1 = (kit.on_grid(v) for v in box)
        self.rect(layer, x0, y0, x1, y1)
        self.lines.append(f"label {name} FreeSans 0.4um 0 0 0 c {layer}")
        self.lines.append(f"port make {index}")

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
        if COMPLAINTS.match(line):
            raise MagicError(f"magic complained on {script}: {line.strip()}")
    if DONE not in output:
        raise MagicError(f"magic stopped before the end of {script} (exit {result.returncode}); see {name}.log")
    return output


def write_gds(mag: Path, folder: Path) -> Path:
    """Write the GDS of a saved .mag cell into a run folder."""
    mag = Path(mag).resolve()
    if not mag.is_file():
        raise MagicError(f"no layout at {mag}")
    folder = Path(folder).resolve()
    gds = folder / f"{mag.stem}.gds"
    if gds.exists():
        gds.unlink()
    body = [f"addpath {mag.parent}", f"load {mag.stem}", "select top cell", f"gds write {gds}"]
    run(_wrapped(body), folder, "gds")
    if not gds.is_file():
        raise MagicError(f"magic wrote no GDS for {mag}")
    return gds
