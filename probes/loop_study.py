"""bgr500 compensation study."""

import argparse
import cmath
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gadmo.benches import BenchError, loop, openloop  # noqa: E402

NETLIST = ROOT / "build" / "xschem" / "bgr500.spice"
RUNS = ROOT / "build" / "run" / "loop-study"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")

# Miller sides of the sweep, and the nulling-resistor variants, as (side in um, ohms)
SIDES = (32, 45, 55, 64, 68, 72, 80)
NULLED = ((50, 1e6), (40, 2e6))

# Frequencies of the Bode table and times of the step table after the step
BODE_HZ = (1, 10, 100, 300, 1e3, 3e3, 1e4, 3e4, 1e5, 1e6)
STEP_US = (0, 5, 10, 20, 40, 60, 80, 100, 150, 200, 300, 400)


def headers() -> dict[str, str]:
    """Take each corner's header from the rings bench, which signoff runs in seconds."""
    print("loop study: taking the corner headers from signoff sim rings", flush=True)
    subprocess.run(["signoff", "sim", "signoff/bgr500.toml", "rings"], cwd=ROOT, check=True, capture_output=True)
    folder = ROOT / "build" / "signoff" / "bgr500.sim.rings" / "spec" / "rings"
    return {corner: (folder / corner / "header.spice").read_text() for corner in CORNERS}


def variant(text: str, side: float, ohms: float = 0.0) -> str:
    """Return the netlist with CC of another side, in series with a nulling resistor when ohms is above 0."""
    lines = [line for line in text.splitlines() if line.startswith("XCC ")]
    if len(lines) != 1:
        raise SystemExit(f"loop study: the netlist holds {len(lines)} XCC lines, not one")
    top = "CCZ" if ohms > 0 else "VBP"
    new = f"XCC NO {top} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} m=1"
    if ohms > 0:
        new += f"\nRZ CCZ VBP {ohms:g}"
    return text.replace(lines[0], new)


def broken(job):
    """Run one broken-loop AC run and return its margin, or the reason it has none."""
    corner, side, ohms, header = job
    folder = RUNS / f"open_{corner}_{side:g}_{ohms:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "variant.spice").write_text(variant(NETLIST.read_text(), side, ohms))
    try:
        return job[:3], openloop.run(header, folder / "variant.spice", folder), folder
    except BenchError as error:
        return job[:3], str(error), folder


def port(job):
    """Run the port bench's deck as signoff does, header first, and return its figures."""
    corner, header = job
    folder = RUNS / f"port_{corner}"
    try:
        return corner, loop.run(header, NETLIST, folder), folder
    except BenchError as error:
        return corner, str(error), folder


def bode(folder: Path) -> list[tuple[float, float, float]]:
    """Return magnitude in dB and phase in degrees of the loop gain at the table's frequencies."""
    gains = openloop.loop_gain(openloop.read_complex(folder / "openloop_voltage.txt"),
                               openloop.read_complex(folder / "openloop_current.txt"))
    rows = []
    for wanted in BODE_HZ:
        frequency, gain = min(gains, key=lambda row: abs(math.log(row[0] / wanted)))
        rows.append((frequency, 20 * math.log10(abs(gain)), math.degrees(cmath.phase(gain))))
    return rows


def step_rows(folder: Path) -> list[tuple[float, float]]:
    """Return V(VBP) less its level before the step, in uV, at the table's times after the step."""
    waveform = loop.read_waveform(folder / loop.WAVEFORM)
    level = loop.value_at(waveform, 19e-6)
    return [(at, 1e6 * (loop.value_at(waveform, 20e-6 + at * 1e-6) - level)) for at in STEP_US]


def figures(value) -> list[str]:
    """Return the margin and crossover of one run as table cells, or why the run has none."""
    if not isinstance(value, dict):
        return ["no figure", value[:70]]
    return [f"{value['pm_deg']:.1f}", f"{value['ugf_hz'] / 1e3:.2f}"]


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    """Return an rst simple table."""
    widths = [max(len(cell) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(head), rule, *[line(row) for row in rows], rule, ""]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=str(ROOT / "doc" / "bgr500_loop_tables.rst"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    # Read the chosen side off the schematic
    chosen = float(re.search(r"^XCC NO VBP \S+ W=(\S+) L=", NETLIST.read_text(), re.M).group(1))
    corner_headers = headers()

    # Run the sweep, the nulled variants and the chosen side at every corner
    jobs = [(corner, side, 0.0, corner_headers[corner]) for corner in ("ss_cold", "ff_hot") for side in SIDES]
    jobs += [(corner, side, ohms, corner_headers[corner]) for corner in ("ss_cold", "ff_hot", "fs_cold") for side, ohms in NULLED]
    jobs += [(corner, chosen, 0.0, corner_headers[corner]) for corner in CORNERS if corner not in ("ss_cold", "ff_hot")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = {key: (value, folder) for key, value, folder in pool.map(broken, jobs)}
        ports = {corner: (value, folder) for corner, value, folder in pool.map(port, [(c, corner_headers[c]) for c in CORNERS])}

    # Write the report
    text = [".. Generated by probes/loop_study.py (make loop-study) from the runs in build/run/loop-study; do not edit.", ""]
    text += ["Miller capacitor against phase margin, broken-loop AC run", "", *table(
        ["side (um)", "CC (pF)", "ss_cold PM (deg)", "ss_cold UGF (kHz)", "ff_hot PM (deg)", "ff_hot UGF (kHz)"],
        [[f"{side:g}", f"{2e-3 * (side + 0.15) ** 2:.2f}", *figures(results[("ss_cold", side, 0.0)][0]),
          *figures(results[("ff_hot", side, 0.0)][0])] for side in SIDES])]
    text += ["Smaller capacitor with a nulling resistor (ideal resistor), broken-loop AC run", "", *table(
        ["side (um)", "resistor", "corner", "PM (deg)", "UGF (kHz)"],
        [[f"{side:g}", f"{ohms / 1e6:g} Mohm", corner, *figures(results[(corner, side, ohms)][0])]
         for side, ohms in NULLED for corner in ("ss_cold", "ff_hot", "fs_cold")])]
    text += [f"Chosen side {chosen:g} um at every corner, broken loop against the port bench", "", *table(
        ["corner", "broken PM (deg)", "broken UGF (kHz)", "port PM (deg)", "port UGF (kHz)"],
        [[corner, *figures(results[(corner, chosen, 0.0)][0]), *figures(ports[corner][0])] for corner in CORNERS])]
    for corner in ("ss_cold", "ff_hot"):
        rows = bode(results[(corner, chosen, 0.0)][1])
        text += [f"Loop gain at {corner}, side {chosen:g} um", "", *table(
            ["frequency (Hz)", "magnitude (dB)", "phase (deg)"],
            [[f"{frequency:.4g}", f"{magnitude:.1f}", f"{phase:.1f}"] for frequency, magnitude, phase in rows])]
    text += ["Step of 1 nA out of VBP, V(VBP) less its level before the step, port bench", "", *table(
        ["time after the step (us)", "ss_cold (uV)", "ff_hot (uV)"],
        [[f"{at:g}", f"{cold:.1f}", f"{hot:.1f}"] for (at, cold), (_, hot) in
         zip(step_rows(ports["ss_cold"][1]), step_rows(ports["ff_hot"][1]))])]
    Path(args.report).write_text("\n".join(text))
    print(f"loop study: wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
