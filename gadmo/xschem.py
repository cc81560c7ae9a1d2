"""xschem netlisting."""

import os
import shutil
import subprocess
from pathlib import Path

from gadmo import kit

TIMEOUT_S = 300


class XschemError(RuntimeError):
    """An xschem run that gave no netlist."""


def netlist(schematic: Path, out: Path, runs: Path = Path("build/run")) -> Path:
    """Netlist a schematic as an LVS subcircuit and return the SPICE file."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise XschemError("xschem is not on PATH")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise XschemError(f"no schematic at {schematic}")

    # Give xschem a home of its own, since it exits without a netlist where HOME has no .xschem
    folder = (Path(runs) / f"xschem-{schematic.stem}").resolve()
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "home" / ".xschem").mkdir(parents=True)

    # Netlist the top level as a subcircuit with the LVS formats
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spice = out / f"{schematic.stem}.spice"
    if spice.exists():
        spice.unlink()
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
               "--tcl", "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory",
               "-o", str(out), "-N", spice.name, str(schematic)]
    environment = dict(os.environ, HOME=str(folder / "home"))
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                                stdin=subprocess.DEVNULL, env=environment)
    except subprocess.TimeoutExpired as error:
        raise XschemError(f"xschem did not netlist {schematic} within {TIMEOUT_S} s") from error
    (folder / "xschem.log").write_text(result.stdout + result.stderr)

    # Accept only a netlist that holds the subcircuit
    if result.returncode != 0 or not spice.is_file():
        raise XschemError(f"xschem gave no netlist for {schematic} (exit {result.returncode}); see {folder}/xschem.log")
    text = spice.read_text()
    if f".subckt {schematic.stem}" not in text or ".ends" not in text:
        raise XschemError(f"xschem's netlist {spice} holds no subcircuit {schematic.stem}")
    if not [line for line in text.splitlines() if line.strip() and line.lstrip()[0] not in "*.+"]:
        raise XschemError(f"xschem's netlist {spice} holds no device")
    return spice
