"""bgr500 start-up study."""

import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadmo import schematics, xschem  # noqa: E402
from gadmo.benches import BenchError, ac, openloop, rtc, startup  # noqa: E402
from gadmo.sizing import bgr500 as sizing  # noqa: E402

RUNS = ROOT / "build" / "run" / "startup-study"
TABLES = ROOT / "gadmo" / "sizing" / "tables"
TABLE = TABLES / "bgr500_startup_study.csv"
RAMPS_TABLE = TABLES / "bgr500_startup_ramps.csv"
VARIANTS_TABLE = TABLES / "bgr500_startup_variants.csv"
WAVES_TABLE = TABLES / "bgr500_startup_waves.csv"
SAMPLES_TABLE = TABLES / "bgr500_startup_samples.csv"
SUPPLIES = (3.0, 3.6)
TEMPS = (-40, 27, 125)
HOLD_WINDOW_S = 5e-3

PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MP0 = f"@m.xdut.xmp0_0.m{PMOS}[id]"
FLOOR = f"@m.xdut.xmsf_0.m{PMOS}[id]"

# Take the dead-zone point where the output branch carries about a tenth of its running current
DEAD_ZONE_VREF_V = 0.05

# Mark a run that gave no figure
VOID = "void"

# Write the waveform table every 2 us up to 150 us, then every 10 us
WAVE_POINTS_US = [*range(0, 150, 2), *range(150, 311, 10)]
WAVE_POINTS = (("tt", 27), ("ss_cold", -40))


def chain(name: str, model: str, drain: str, gate: str, source: str, body: str, w: float, l: float, count: int):
    """Netlist lines of a device drawn as series segments, source end first."""
    nodes = [source] + [f"{name}_S{index}" for index in range(1, count)] + [drain]
    return [f"X{name}_{index} {nodes[index + 1]} {gate} {nodes[index]} {body} {model} L={l:g} W={w:g} nf=1 m=1"
            for index in range(count)]


def resistor(name: str, top: str, bottom: str, count: int, length: float) -> list[str]:
    """Netlist lines of a string of unit resistors."""
    nodes = [top] + [f"{name}_N{index}" for index in range(1, count)] + [bottom]
    return [f"X{name}_{index} {nodes[index + 1]} {nodes[index]} VSS sky130_fd_pr__res_xhigh_po_1p41 L={length:g} mult=1 m=1"
            for index in range(count)]


def edit(lines: list[str], drop: str, add: list[str], rename: tuple[str, str, str] | None = None) -> list[str]:
    """Drop the instances that match a pattern, rename a net on others, and add lines before .ends."""
    kept = []
    for line in lines:
        words = line.split()
        if words and re.fullmatch(drop, words[0]):
            continue
        if rename and words and re.fullmatch(rename[0], words[0]):
            line = " ".join(rename[2] if word == rename[1] else word for word in words)
        kept.append(line)
    at = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    return kept[:at] + add + kept[at:]


def variants(chosen: list[str], length: float) -> dict[str, list[str]]:
    """Every studied core as netlist lines, each a step back from the chosen one."""
    # Take away the start-up device
    matched = edit(chosen, r"XMSN_\d+", [])

    # Put back the single 12/20 second stage and a 16-unit nulling resistor
    nulled = edit(matched, r"X(MA5|RZ)_\d+", [f"XMA5 VBP NO VSS VSS {NMOS} L=20 W=12 nf=1 m=1",
                                                *resistor("RZ", "NO", "NCC", 16, length)])

    # Put back the 68 x 68 um Miller capacitor from NO without a nulling resistor
    grounded = edit(nulled, r"XCC|XRZ_\d+", [f"XCC NO VBP {MIM} W=68 L=68 m=1"])

    # Put back the cascode bias, MSN gated on it, and no floor
    bias = [*chain("MPBA", PMOS, "NBC", "NBC", "VDD", "VDD", 1.5, 20, 6),
            f"XMPBC VBC VBC NBC VDD {PMOS} L=20 W=12 nf=1 m=1",
            *chain("MNB", NMOS, "VBC", "ND", "VSS", "VSS", 4, 20, 6),
            *chain("MSN", NMOS, "VBP", "VBC", "VSS", "VSS", 0.42, 20, 4)]
    first = edit(grounded, r"XMSF_\d+", bias, rename=(r"XMC[ABO]", "VSS", "VBC"))
    return {"first": first, "grounded": grounded, "nulled": nulled, "matched": matched, "native": chosen}


# What each variant changes
DESCRIPTIONS = {
    "first": "first schematic: cascode bias MPBA, MPBC, MNB; MSN (four 0.42/20) from VBP to VSS gated on VBC; "
             "MA5 one 12/20; CC 68 x 68 um from NO",
    "grounded": "attempt 1: cascode gates on VSS, bias branch removed; floor (30 series 0.42/20 PMOS, gate on VSS) "
                "from VDD into the tail as the start-up device; MA5 and CC as before",
    "nulled": "attempt 2: as attempt 1 with CC 50 x 50 um behind 16 unit resistors (0.59 Mohm) from NO",
    "matched": "attempt 3: as attempt 2 with MA5 as six 8/20 segments, twice the load, and 32 unit resistors (1.18 Mohm)",
    "native": "chosen: as attempt 3 with the floor as part of the core and a native nfet_05v0_nvt (four W 50 / L 2) "
              "from VBP into node A, gate on VSS, as the start-up device",
}
# Drain currents of each variant's start-up device
STARTERS = {
    "first": [f"@m.xdut.xmsn_3.m{NMOS}[id]"],
    "grounded": [FLOOR],
    "nulled": [FLOOR],
    "matched": [FLOOR],
    "native": [f"@m.xdut.xmsn_{index}.m{NATIVE}[id]" for index in range(4)],
}


def chosen_netlist() -> tuple[list[str], float]:
    """Draw the chosen schematic from the sizing code and netlist it with xschem."""
    print("study: drawing the chosen schematic from the sizing", flush=True)
    design = sizing.bgr500(8, 2e-6, estimates=False)
    folder = RUNS / "chosen"
    folder.mkdir(parents=True, exist_ok=True)
    schematic = schematics.write(schematics.bgr500(design), folder / "bgr500.sch")
    spice = xschem.netlist(schematic, folder, runs=RUNS)
    return spice.read_text().splitlines(), float(design["resistors"]["unit_length_um"])


def headers() -> dict[str, dict]:
    """The header that signoff writes for each corner, with the corner's supply and temperature."""
    limits = tomllib.loads((ROOT / "signoff" / "bgr500.limits.toml").read_text())
    found = {}
    for corner in limits["corner"]:
        name = corner["name"]
        print(f"study: header of {name} from signoff sim", flush=True)
        subprocess.run(["signoff", "sim", "signoff/bgr500.toml", "op", "--corner", name, "--samples", "0"],
                       cwd=ROOT, check=False, capture_output=True, text=True)
        runs = sorted((ROOT / "build" / "signoff" / "bgr500.sim.op" / "spec" / "op").glob(f"{name}_*/run.sp"))
        if not runs:
            raise SystemExit(f"study: signoff sim wrote no run of {name}")
        text = runs[0].read_text().split(".include cells.spice")[0]
        kept = [line for line in text.splitlines() if not line.startswith((".param vdd=", ".temp"))]
        found[name] = {"header": "\n".join(kept) + "\n", "vdd": corner["vdd"], "temp": corner["temp"]}
    return found


def ngspice(folder: Path, deck: str) -> str:
    """Run one deck in its own folder on one thread and return its output, or raise on an ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    return rtc.simulate(deck, folder, "run")


def marker(text: str, name: str, count: int) -> list[float]:
    """The numbers of one echo marker line."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name and len(words) == count + 1:
            return [float(word) for word in words[1:]]
    raise BenchError(f"no '{name}' line with {count} values in a run")


def top(name: str, netlist: Path, header: str, temp: float, vdd: float, save: str = "") -> str:
    """The first lines of every deck of the study."""
    return (f"* start-up study, {name}\n{header}.temp {temp}\n.param vdd={vdd}\n.include {netlist}\n"
            f"XDUT vdd 0 vref vptat vbp bgr500\nCload vref 0 2p\n{save}")


def starter_sum(name: str) -> str:
    """The ngspice expression of the start-up device's current."""
    return " + ".join(f"abs({probe})" for probe in STARTERS[name])


def devices(name: str, netlist: Path, bare: Path, corner: str, setup: dict, vdd: float) -> dict:
    """The start-up device's currents in the zero state, the dead zone and running, and its VREF shift."""
    folder = RUNS / name / f"{corner}_{vdd:g}"
    probes = STARTERS[name]
    has_floor = "XMSF_0" in netlist.read_text()
    floor_probe = f"abs({FLOOR})" if has_floor else "0"
    save = f".save all {' '.join(probes)} {MP0} {FLOOR if has_floor else ''}\n"
    header, temp = setup["header"], setup["temp"]
    start = f".nodeset v(vref)=0.5 v(vptat)=0.62 v(vbp)={vdd - 1.4} v(xdut.a)=0.62 v(xdut.e2)=0.57\n.option reltol=1e-6\n"

    # Running, with and without the start-up device
    running = ngspice(folder / "run", top(name, netlist, header, temp, vdd, save) + f"""Vdd vdd 0 {vdd}
{start}.control
op
if v(vref) < 0.4 | v(vref) > 0.6
  optran 0 0 0 5u 2m 500u
  op
end
let starter = {starter_sum(name)}
let floor = {floor_probe}
let supply = -i(vdd)
echo "running $&v(vref) $&starter $&{MP0} $&floor $&supply"
.endc
.end
""")
    vref, run_a, mp0, floor_a, supply = marker(running, "running", 5)
    without = ngspice(folder / "bare", top(name, bare, header, temp, vdd) + f"""Vdd vdd 0 {vdd}
{start}.control
op
if v(vref) < 0.4 | v(vref) > 0.6
  optran 0 0 0 5u 2m 500u
  op
end
echo "bare $&v(vref)"
.endc
.end
""")
    bare_vref = marker(without, "bare", 1)[0]

    # Zero state, with VBP at VDD and A, B and VREF at 0 V
    zero = ngspice(folder / "zero", top(name, netlist, header, temp, vdd, save) + f"""Vdd vdd 0 {vdd}
Vbp vbp 0 {vdd}
Vref vref 0 0
Vb vptat 0 0
Va xdut.a 0 0
.control
op
let starter = {starter_sum(name)}
echo "zero $&starter"
.endc
.end
""")
    zero_a = marker(zero, "zero", 1)[0]

    # Dead zone, with VBP swept down until VREF reaches 50 mV
    ngspice(folder / "dead", top(name, netlist, header, temp, vdd, save) + f"""Vdd vdd 0 {vdd}
Vbp vbp 0 {vdd}
.option rshunt=1e15
.control
dc vbp {vdd - 0.6} {vdd - 2.0} -0.01
let starter = {starter_sum(name)}
wrdata dead.txt v(vref) starter
.endc
.end
""")
    dead_a = dead_zone_current(folder / "dead" / "dead.txt")
    return {"variant": name, "corner": corner, "vdd": vdd, "vref_mv": round(vref * 1e3, 3),
            "vref_shift_mv": round((vref - bare_vref) * 1e3, 4), "msn_zero_na": _nano(zero_a),
            "msn_dead_na": _nano(dead_a), "msn_run_na": _nano(run_a), "mp0_na": _nano(mp0),
            "floor_run_na": _nano(floor_a), "iq_ua": round(supply * 1e6, 4)}


def dead_zone_current(path: Path) -> float:
    """The start-up device's current where VREF first reaches the dead-zone level on the way down in VBP."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    for before, after in zip(rows, rows[1:]):
        if before[1] < DEAD_ZONE_VREF_V <= after[1]:
            share = (DEAD_ZONE_VREF_V - before[1]) / (after[1] - before[1])
            return before[3] + share * (after[3] - before[3])
    raise BenchError(f"VREF never reaches {DEAD_ZONE_VREF_V} V in {path}")


def ramps(name: str, netlist: Path, corner: str, setup: dict, temp: float) -> dict:
    """Both start-up figures at one point, as the start-up bench runs them, with the nodes of the fast ramp."""
    folder = RUNS / name / f"ramps_{corner}_{temp:g}"
    deck = (ROOT / "benches" / "bgr500_startup.sp").read_text().split("\n", 1)[1]
    vbc = "v(xdut.vbc)" if "VBC" in netlist.read_text() else "0*v(vbp)"
    deck = deck.replace("wrdata startup_fast.txt v(vref)",
                        f"wrdata startup_fast.txt v(vref)\nwrdata startup_nodes.txt v(vbp) v(xdut.no) {vbc} v(vref)", 1)
    text = ngspice(folder, f"* start-up study ramps\n{setup['header']}.temp {temp}\n.param vdd={setup['vdd']}\n"
                           f".include {netlist}\n{deck}")
    try:
        figures = startup.figures(text, folder)
    except BenchError as error:
        raise BenchError(f"{name} {corner} {temp} C: {error}") from error
    return {"variant": name, "corner": corner, "temp": temp, "fast_us": round(figures["fast_us"], 2),
            "slow_us": round(figures["slow_us"], 2), "fast_final_mv": round(figures["fast_final_mv"], 2),
            "folder": folder}


def hold(name: str, netlist: Path, corner: str, setup: dict) -> float | None:
    """The hold test: VDD held at the corner's supply, VBP and VBC at VDD and every other node at 0 V."""
    vdd, folder = setup["vdd"], RUNS / name / f"hold_{corner}"
    vbc = f" v(xdut.vbc)={vdd}" if "VBC" in netlist.read_text() else ""
    ngspice(folder, top(name, netlist, setup["header"], setup["temp"], vdd) + f"""Vdd vdd 0 {vdd}
.ic v(vbp)={vdd}{vbc}
.control
tran 1u {HOLD_WINDOW_S:g} uic
wrdata hold.txt v(vref)
.endc
.end
""")
    return startup.hold_us(startup.read_waveform(folder / "hold.txt"))


def loop(name: str, netlist: Path, corner: str, setup: dict) -> float:
    """Phase margin of the broken-loop AC run at one corner."""
    nodes = openloop.nodeset_of(netlist)
    header = setup["header"] + f".temp {setup['temp']}\n.param vdd={setup['vdd']}\n"
    return openloop.run(header, netlist, RUNS / name / f"loop_{corner}", nodeset=nodes)["pm_deg"]


def psrr(name: str, netlist: Path, corner: str, setup: dict) -> float:
    """psrr_1k_db of the psrr deck at one corner."""
    folder = RUNS / name / f"psrr_{corner}"
    deck = (ROOT / "benches" / "bgr500_psrr.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"^\.nodeset.*?(?=^[^+])", openloop.nodeset_of(netlist) + "\n", deck, flags=re.M | re.S)
    text = ngspice(folder, f"* start-up study psrr\n{setup['header']}.temp {setup['temp']}\n.param vdd={setup['vdd']}\n"
                           f".include {netlist}\n{deck}")
    return ac.psrr_figures(text, folder)["psrr_1k_db"]


def areas(lines: list[str]) -> dict:
    """Capacitor and resistor body area of a netlist, in um2."""
    cap = resistor_area = 0.0
    for line in lines:
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if MIM in words:
            cap += float(values["W"]) * float(values["L"])
        if "sky130_fd_pr__res_xhigh_po_1p41" in words:
            resistor_area += 1.41 * float(values["L"])
    return {"cap_um2": round(cap, 1), "resistor_um2": round(resistor_area, 1)}


def wave_rows(name: str, row: dict) -> list[dict]:
    """Points of V(VBP), V(NO), V(VBC) and V(VREF) on the fast ramp."""
    data = [[float(word) for word in line.split()] for line in (row["folder"] / "startup_nodes.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    found = []
    for at_us in WAVE_POINTS_US:
        time = at_us * 1e-6
        after = next(index for index, values in enumerate(data) if values[0] >= time - 1e-12)
        values = data[after]
        found.append({"variant": name, "corner": row["corner"], "temp": row["temp"], "time_us": at_us,
                      "vbp": round(values[1], 4), "no": round(values[3], 4), "vbc": round(values[5], 4),
                      "vref": round(values[7], 4)})
    return found


def samples(name: str, netlist: Path) -> dict:
    """The mismatch start-up rows of one variant, from signoff sim at ss_cold."""
    print(f"study: 50 mismatch samples of {name} at ss_cold", flush=True)
    subprocess.run(["signoff", "sim", "signoff/bgr500.toml", "startup", "--corner", "ss_cold", "--schematic",
                    "-D", f"bgr500_netlist={netlist.relative_to(ROOT)}"], cwd=ROOT, check=False,
                   capture_output=True, text=True)
    values = ROOT / "build" / "signoff" / "bgr500.sim.startup" / "spec" / "values.csv"
    rows = list(csv.DictReader(values.open()))
    result = {"variant": name}
    for row_name, figure in (("startup_10us_mc", "fast_us"), ("startup_1ms_mc", "slow_us")):
        found = [float(row["value"]) for row in rows if row["row"] == row_name]
        if len(found) != 50:
            raise SystemExit(f"study: {len(found)} values of {row_name} for {name}, not 50")
        result[f"{figure}_met"] = sum(value <= 100 for value in found)
        result[f"{figure}_worst"] = round(max(found), 2)
    return result


def main(argv: list[str]) -> int:
    RUNS.mkdir(parents=True, exist_ok=True)
    chosen, length = chosen_netlist()
    netlists = {}
    for name, lines in variants(chosen, length).items():
        netlists[name] = RUNS / "netlists" / f"{name}.spice"
        netlists[name].parent.mkdir(parents=True, exist_ok=True)
        netlists[name].write_text("\n".join(lines) + "\n")
    bare = {name: RUNS / "netlists" / f"{name}_bare.spice" for name in netlists}
    for name, path in bare.items():
        starter = r"XMSN(_\d+)?" if name in ("first", "native") else r"XMSF_\d+"
        path.write_text("\n".join(edit(netlists[name].read_text().splitlines(), starter, [])) + "\n")
    if argv == ["--samples-only"]:
        return samples_table(netlists)
    lines = {name: netlists[name].read_text().splitlines() for name in netlists}
    for name, netlist in netlists.items():
        print(f"study: {name}: {DESCRIPTIONS[name]}; {areas(lines[name])}", flush=True)
    study(netlists, bare, lines)
    return samples_table(netlists)


def study(netlists: dict[str, Path], bare: dict[str, Path], lines: dict[str, list[str]]):
    """Run every variant's points, ramps, hold tests, loops and supply rejection, and write the tables."""
    setups = headers()
    names = [name for name in netlists if name in os.environ.get("STUDY_VARIANTS", ",".join(netlists)).split(",")]
    workers = max(1, int(os.environ.get("STUDY_JOBS", os.cpu_count() or 1)))
    print(f"study: {len(names)} variants on {workers} workers", flush=True)

    # Run every job of every variant in one pool
    jobs = []
    for name in names:
        jobs += [("ramps", name, corner, temp) for corner in setups for temp in TEMPS]
        jobs += [("hold", name, corner, None) for corner in setups]
        jobs += [("devices", name, corner, vdd) for corner in setups for vdd in SUPPLIES]
        jobs += [("loop", name, corner, None) for corner in ("ss_cold", "ff_hot")]
        jobs += [("psrr", name, corner, None) for corner in setups]

    def run(job):
        kind, name, corner, value = job
        print(f"study: {kind} of {name} at {corner} {'' if value is None else value}", flush=True)
        setup, netlist = setups[corner], netlists[name]

        # Record a run that ngspice or its reader fails as void, since an early core may not simulate at every point
        try:
            if kind == "ramps":
                return job, ramps(name, netlist, corner, setup, value)
            if kind == "hold":
                return job, hold(name, netlist, corner, setup)
            if kind == "devices":
                return job, devices(name, netlist, bare[name], corner, setup, value)
            if kind == "loop":
                return job, loop(name, netlist, corner, setup)
            return job, psrr(name, netlist, corner, setup)
        except BenchError as error:
            print(f"study: {kind} of {name} at {corner} {'' if value is None else value} is void: {error}", flush=True)
            return job, VOID

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, jobs))

    # Collect the tables
    ramp_rows = [result for (kind, *_), result in results if kind == "ramps" and result != VOID]
    device_rows = [result for (kind, *_), result in results if kind == "devices" and result != VOID]
    write_table(RAMPS_TABLE, [{key: value for key, value in row.items() if key != "folder"} for row in ramp_rows])
    write_table(TABLE, device_rows)
    waves = [point for row in ramp_rows if (row["corner"], row["temp"]) in WAVE_POINTS for point in wave_rows(row["variant"], row)]
    write_table(WAVES_TABLE, waves)

    summary = []
    for name in names:
        mine = [row for row in ramp_rows if row["variant"] == name]
        voids = sum(result == VOID for (kind, who, *_), result in results if kind == "ramps" and who == name)
        holds = {corner: result for (kind, who, corner, _), result in results if kind == "hold" and who == name}
        loops = {corner: result for (kind, who, corner, _), result in results if kind == "loop" and who == name}
        psrrs = [result for (kind, who, *_), result in results if kind == "psrr" and who == name]
        typical = next((row for row in device_rows if row["variant"] == name and row["corner"] == "tt" and row["vdd"] == 3.0),
                       {"vref_mv": VOID, "iq_ua": VOID})
        summary.append({
            "variant": name, "description": DESCRIPTIONS[name],
            "fast_met": sum(row["fast_us"] <= 100 for row in mine), "fast_worst_us": worst(mine, "fast_us"),
            "slow_met": sum(row["slow_us"] <= 100 for row in mine), "slow_worst_us": worst(mine, "slow_us"),
            "void_points": voids,
            **{f"hold_{corner}_us": "never" if value is None else rounded(value) for corner, value in holds.items()},
            "pm_ss_cold_deg": rounded(loops["ss_cold"]), "pm_ff_hot_deg": rounded(loops["ff_hot"]),
            "psrr_1k_worst_db": VOID if VOID in psrrs else round(min(psrrs), 1), "vref_tt_3v0_mv": typical["vref_mv"],
            "iq_tt_3v0_ua": typical["iq_ua"], **areas(lines[name]),
        })
    write_table(VARIANTS_TABLE, summary)
    print(json.dumps(summary, indent=1), flush=True)


def samples_table(netlists: dict[str, Path]) -> int:
    """Run the mismatch rows of the chosen core and of the core without its start-up device."""
    write_table(SAMPLES_TABLE, [samples(name, netlists[name]) for name in ("native", "matched")])
    return 0


def write_table(path: Path, rows: list[dict]):
    """Write one study table with the line that names its generator."""
    with path.open("w", newline="") as handle:
        handle.write("# Generated by probes/startup_study.py (make startup-study); do not edit by hand\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"study: wrote {path}", flush=True)


def rounded(value: float | str) -> float | str:
    return value if value == VOID else round(value, 1)


def worst(rows: list[dict], figure: str) -> float | str:
    return max(row[figure] for row in rows) if rows else VOID


def _nano(value: float) -> float:
    return round(abs(value) * 1e9, 4)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
