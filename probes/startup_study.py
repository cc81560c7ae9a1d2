"""bgr500 start-up study."""

import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadmo.benches import BenchError, startup  # noqa: E402

RUNS = ROOT / "build" / "run" / "startup-study"
SCHEMATIC = ROOT / "build" / "xschem" / "bgr500.spice"
TABLE = ROOT / "gadmo" / "sizing" / "tables" / "bgr500_startup_study.csv"
SAMPLES_TABLE = ROOT / "gadmo" / "sizing" / "tables" / "bgr500_startup_samples.csv"
SUPPLIES = (3.0, 3.6)
NMOS = "sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1"
DEVICE = "msky130_fd_pr__nfet_g5v0d10v5"
MP0 = "@m.xdut.xmp0_0.msky130_fd_pr__pfet_g5v0d10v5[id]"

# Take the dead-zone point where the output branch carries about a tenth of its running current
DEAD_ZONE_VREF_V = 0.05

# Connections of the single start-up device, each as the lines that replace MSN and the instance whose
# drain current is MSN's current. The Miller capacitor of the schematic stays in every one.
CONNECTIONS = {
    "vbc": ("VBP to VSS, gate on VBC, four series 0.42/20 segments (chosen)", None, "xmsn_3"),
    "tail": ("VDD into the tail, gate on VBP, one 0.42/20 device", [f"XMSN VDD VBP TAIL VSS {NMOS}"], "xmsn"),
    "diode": ("VBP to VSS, gate on VBP, one 0.42/20 device", [f"XMSN VBP VBP VSS VSS {NMOS}"], "xmsn"),
    "none": ("no start-up device", [], None),
}


def variant(name: str) -> Path:
    """Write the schematic netlist with one connection of MSN in place of the chosen one."""
    text = SCHEMATIC.read_text()
    lines = CONNECTIONS[name][1]
    path = RUNS / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if lines is None:
        shutil.copy(SCHEMATIC, path)
        return path

    # Swap the MSN segments for the connection's lines
    kept = [line for line in text.splitlines() if not re.match(r"XMSN(_\d+)? ", line)]
    at = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    path.write_text("\n".join(kept[:at] + lines + kept[at:]) + "\n")
    return path


def headers() -> dict[str, tuple[str, float]]:
    """The header that signoff writes for each corner, with the corner's temperature."""
    limits = tomllib.loads((ROOT / "signoff" / "bgr500.limits.toml").read_text())
    found = {}
    for corner in limits["corner"]:
        name, temp = corner["name"], corner["temp"]
        print(f"study: header of {name} from signoff sim", flush=True)
        subprocess.run(["signoff", "sim", "signoff/bgr500.toml", "op", "--corner", name, "--samples", "0"],
                       cwd=ROOT, check=False, capture_output=True, text=True)
        run = ROOT / "build" / "signoff" / "bgr500.sim.op" / "spec" / "op" / f"{name}_temp_{temp:g}_vdd_3.0" / "run.sp"
        if not run.is_file():
            raise SystemExit(f"study: signoff sim wrote no {run}")
        text = run.read_text().split(".include cells.spice")[0]
        found[name] = ("\n".join(line for line in text.splitlines() if not line.startswith(".param vdd=")) + "\n", temp)
    return found


def ngspice(folder: Path, deck: str) -> str:
    """Run one deck in its own folder on one thread and return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.stdout + done.stderr


def marker(text: str, name: str, count: int) -> list[float]:
    """The numbers of one echo marker line."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name and len(words) == count + 1:
            return [float(word) for word in words[1:]]
    raise SystemExit(f"study: no '{name}' line with {count} values in a run")


def point(connection: str, netlist: Path, corner: str, header: str, vdd: float) -> dict:
    """The four numbers and both start-up figures of one connection at one corner and supply."""
    folder = RUNS / connection / f"{corner}_{vdd:g}"
    probe = CONNECTIONS[connection][2]
    msn = f"@m.xdut.{probe}.{DEVICE}[id]" if probe else None
    current = f"$&{msn}" if msn else "0"
    save = f".save all {msn} {MP0}" if msn else f".save all {MP0}"
    top = f"* start-up study, {connection}\n{header}.param vdd={vdd}\n.include {netlist}\nXDUT vdd 0 vref vptat vbp bgr500\nCload vref 0 2p\n{save}\n"

    # Running, from the op deck's start
    running = ngspice(folder / "run", top + f"""Vdd vdd 0 {vdd}
.nodeset v(vref)=0.5 v(vptat)=0.62 v(vbp)={vdd - 1.4} v(xdut.a)=0.62 v(xdut.e2)=0.57
.option reltol=1e-6
.control
op
echo "running $&v(vref) {current} $&{MP0}"
.endc
.end
""")
    vref, msn_run, mp0 = marker(running, "running", 3)

    # Zero state, with VBP at VDD and A, B and VREF at 0 V
    zero = ngspice(folder / "zero", top + f"""Vdd vdd 0 {vdd}
Vbp vbp 0 {vdd}
Vref vref 0 0
Vb vptat 0 0
Va xdut.a 0 0
.control
op
echo "zero {current}"
.endc
.end
""")
    msn_zero = marker(zero, "zero", 1)[0]

    # Dead zone, with VBP swept down until VREF reaches 50 mV
    ngspice(folder / "dead", top + f"""Vdd vdd 0 {vdd}
Vbp vbp 0 {vdd}
.control
dc vbp {vdd - 0.6} {vdd - 2.0} -0.01
let msn = {msn if msn else "0*v(vref)"}
wrdata dead.txt v(vref) msn
.endc
.end
""")
    msn_dead = dead_zone_current(folder / "dead" / "dead.txt")

    # Both ramps, as the start-up bench runs them
    deck = (ROOT / "benches" / "bgr500_startup.sp").read_text().split("\n", 1)[1]
    ramps = ngspice(folder / "ramps", f"* start-up study ramps\n{header}.param vdd={vdd}\n.include {netlist}\n{deck}")
    try:
        figures = startup.figures(ramps, folder / "ramps")
    except BenchError as error:
        raise SystemExit(f"study: {connection} {corner} {vdd} V: {error}")
    return {"connection": connection, "corner": corner, "vdd": vdd, "vref_mv": round(vref * 1e3, 3),
            "msn_zero_na": _nano(msn_zero), "msn_dead_na": _nano(msn_dead), "msn_run_na": _nano(msn_run),
            "mp0_na": _nano(mp0), "fast_us": round(figures["fast_us"], 2), "slow_us": round(figures["slow_us"], 2)}


def dead_zone_current(path: Path) -> float:
    """MSN's current where VREF first reaches the dead-zone level on the way down in VBP."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    for before, after in zip(rows, rows[1:]):
        if before[1] < DEAD_ZONE_VREF_V <= after[1]:
            share = (DEAD_ZONE_VREF_V - before[1]) / (after[1] - before[1])
            return before[3] + share * (after[3] - before[3])
    raise SystemExit(f"study: VREF never reaches {DEAD_ZONE_VREF_V} V in {path}")


def _nano(value: float) -> float:
    return round(abs(value) * 1e9, 4)


def samples(connection: str, netlist: Path) -> dict:
    """The mismatch start-up rows of one connection, from signoff sim at ss_cold."""
    print(f"study: 50 mismatch samples of {connection} ({CONNECTIONS[connection][0]}) at ss_cold", flush=True)
    subprocess.run(["signoff", "sim", "signoff/bgr500.toml", "startup", "--corner", "ss_cold", "--schematic",
                    "-D", f"bgr500_netlist={netlist.relative_to(ROOT)}"], cwd=ROOT, check=False,
                   capture_output=True, text=True)
    values = ROOT / "build" / "signoff" / "bgr500.sim.startup" / "spec" / "values.csv"
    rows = list(csv.DictReader(values.open()))
    result = {"connection": connection}
    for row_name, figure in (("startup_10us_mc", "fast_us"), ("startup_1ms_mc", "slow_us")):
        found = [float(row["value"]) for row in rows if row["row"] == row_name]
        if len(found) != 50:
            raise SystemExit(f"study: {len(found)} values of {row_name} for {connection}, not 50")
        result[f"{figure}_met"] = sum(value <= 100 for value in found)
        result[f"{figure}_worst"] = round(max(found), 2)
    return result


def main(argv: list[str]) -> int:
    RUNS.mkdir(parents=True, exist_ok=True)
    netlists = {name: variant(name) for name in CONNECTIONS}
    if argv != ["--samples-only"]:
        points(netlists)
    return samples_table(netlists)


def points(netlists: dict[str, Path]):
    """Run every connection at every corner and both supply ends, and write the study table."""
    found = headers()
    jobs = [(name, corner, vdd) for name in CONNECTIONS for corner in found for vdd in SUPPLIES]
    print(f"study: {len(jobs)} points on {os.cpu_count()} cores", flush=True)
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        rows = list(pool.map(lambda job: point(job[0], netlists[job[0]], job[1], found[job[1]][0], job[2]), jobs))
    write_table(TABLE, rows)


def samples_table(netlists: dict[str, Path]) -> int:
    """Run the mismatch rows of each connection and write the samples table."""
    write_table(SAMPLES_TABLE, [samples(name, netlists[name]) for name in CONNECTIONS])
    return 0


def write_table(path: Path, rows: list[dict]):
    """Write one study table with the line that names its generator."""
    with path.open("w", newline="") as handle:
        handle.write("# Generated by probes/startup_study.py (make startup-study); do not edit by hand\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"study: wrote {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
