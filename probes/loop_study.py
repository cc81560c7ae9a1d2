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
from gadmo.sizing import bgr500 as sizing  # noqa: E402

NETLIST = ROOT / "build" / "xschem" / "bgr500.spice"
RUNS = ROOT / "build" / "run" / "loop-study"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")

# Miller sides swept with the chosen nulling string, and unit counts swept with the chosen side
SIDES = (40, 45, 50, 55, 60)
UNITS = (0, 8, 16, 24, 32, 40, 48)
SWEEP_CORNERS = ("ss_cold", "ff_hot", "fs_cold")

# Frequencies of the Bode table and times of the step table after the step
BODE_HZ = (1, 10, 100, 300, 1e3, 3e3, 1e4, 3e4, 1e5, 1e6)
STEP_US = (0, 5, 10, 20, 40, 60, 80, 100, 150, 200, 300, 400)


def headers() -> dict[str, str]:
    """Take each corner's header from the rings bench, which signoff runs in seconds."""
    print("loop study: taking the corner headers from signoff sim rings", flush=True)
    subprocess.run(["signoff", "sim", "signoff/bgr500.toml", "rings"], cwd=ROOT, check=True, capture_output=True)
    folder = ROOT / "build" / "signoff" / "bgr500.sim.rings" / "spec" / "rings"
    return {corner: (folder / corner / "header.spice").read_text() for corner in CORNERS}


def chosen(text: str) -> tuple[float, int, float]:
    """Side of CC, count of nulling units and unit length of the schematic."""
    found = re.findall(r"^XCC NCC VBP \S+ W=(\S+) L=(\S+) ", text, re.M)
    units = re.findall(r"^XRZ_\d+ \S+ \S+ VSS sky130_fd_pr__res_xhigh_po_1p41 L=(\S+) ", text, re.M)
    if len(found) != 1 or found[0][0] != found[0][1] or not units or len(set(units)) != 1:
        raise SystemExit("loop study: the netlist holds no single square XCC from NCC to VBP behind one string of XRZ units")
    return float(found[0][0]), len(units), float(units[0])


def variant(text: str, side: float, units: int, length: float) -> str:
    """Return the netlist with CC of another side behind another count of unit resistors from NO."""
    kept = [line for line in text.splitlines() if not re.match(r"(XCC|XRZ_\d+) ", line)]
    top = "NCC" if units else "NO"
    nodes = ["NO"] + [f"RZ_N{index}" for index in range(1, units)] + ["NCC"]
    new = [f"XCC {top} VBP sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} m=1"]
    new += [f"XRZ_{index} {nodes[index + 1]} {nodes[index]} VSS sky130_fd_pr__res_xhigh_po_1p41 L={length:g} mult=1 m=1"
            for index in range(units)]
    at = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    return "\n".join(kept[:at] + new + kept[at:]) + "\n"


def broken(job):
    """Run one broken-loop AC run and return its margin, or the reason it has none."""
    corner, side, units, header, length = job
    folder = RUNS / f"open_{corner}_{side:g}_{units}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "variant.spice"
    netlist.write_text(variant(NETLIST.read_text(), side, units, length))
    try:
        return job[:3], openloop.run(header, netlist, folder, nodeset=openloop.nodeset_of(netlist)), folder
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


def figures(value, notes: list[str]) -> list[str]:
    """Return the margin and crossover of one run as table cells, or a numbered note of why it has none."""
    if not isinstance(value, dict):
        notes.append(re.sub(r"^\S+\.txt: ", "", value))
        return ["no figure", f"note {len(notes)}"]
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

    # Read the chosen side and string off the schematic
    side, units, length = chosen(NETLIST.read_text())
    unit_ohms = sizing.bgr500(8, 2e-6, estimates=False)["resistors"]["unit_ohms"]
    print(f"loop study: chosen CC {side:g} x {side:g} um behind {units} units of {unit_ohms / 1e3:.1f} kohm", flush=True)
    corner_headers = headers()

    # Run both sweeps, the chosen core at every corner and the port bench
    points = {(side_um, units) for side_um in SIDES} | {(side, count) for count in UNITS}
    jobs = [(corner, point[0], point[1], corner_headers[corner], length)
            for corner in SWEEP_CORNERS for point in sorted(points)]
    jobs += [(corner, side, units, corner_headers[corner], length) for corner in CORNERS if corner not in SWEEP_CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = {key: (value, folder) for key, value, folder in pool.map(broken, jobs)}
        ports = {corner: (value, folder) for corner, value, folder in pool.map(port, [(c, corner_headers[c]) for c in CORNERS])}

    # Write the report
    notes = []
    sweep_head = [f"{corner} {what}" for corner in SWEEP_CORNERS for what in ("PM (deg)", "UGF (kHz)")]
    text = [".. Generated by probes/loop_study.py (make loop-study) from the runs in build/run/loop-study; do not edit.", ""]
    text += [f"Miller capacitor side against phase margin, {units} nulling units, broken-loop AC run", "", *table(
        ["side (um)", "CC (pF)", *sweep_head],
        [[f"{side_um:g}", f"{2e-3 * (side_um + 0.15) ** 2:.2f}",
          *[cell for corner in SWEEP_CORNERS for cell in figures(results[(corner, side_um, units)][0], notes)]]
         for side_um in SIDES])]
    text += [f"Nulling units against phase margin, CC {side:g} x {side:g} um, broken-loop AC run", "", *table(
        ["units", "RZ (Mohm)", *sweep_head],
        [[str(count), f"{count * unit_ohms / 1e6:.2f}",
          *[cell for corner in SWEEP_CORNERS for cell in figures(results[(corner, side, count)][0], notes)]]
         for count in UNITS])]
    text += [f"Chosen core at every corner, broken loop against the port bench", "", *table(
        ["corner", "broken PM (deg)", "broken UGF (kHz)", "port PM (deg)", "port UGF (kHz)"],
        [[corner, *figures(results[(corner, side, units)][0], notes), *figures(ports[corner][0], notes)] for corner in CORNERS])]
    for corner in ("ss_cold", "ff_hot"):
        rows = bode(results[(corner, side, units)][1])
        text += [f"Loop gain of the chosen core at {corner}", "", *table(
            ["frequency (Hz)", "magnitude (dB)", "phase (deg)"],
            [[f"{frequency:.4g}", f"{magnitude:.1f}", f"{phase:.1f}"] for frequency, magnitude, phase in rows])]
    text += ["Step of 1 nA out of VBP, V(VBP) less its level before the step, port bench", "", *table(
        ["time after the step (us)", "ss_cold (uV)", "ff_hot (uV)"],
        [[f"{at:g}", f"{cold:.1f}", f"{hot:.1f}"] for (at, cold), (_, hot) in
         zip(step_rows(ports["ss_cold"][1]), step_rows(ports["ff_hot"][1]))])]
    if notes:
        text += ["Runs without a figure", "", *[f"{number}. {note}" for number, note in enumerate(notes, 1)], ""]
    Path(args.report).write_text("\n".join(text))
    print(f"loop study: wrote {args.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
