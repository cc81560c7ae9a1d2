"""bgr500 sizing."""

from __future__ import annotations

import csv
import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from gadmo.benches import BenchError, rtc
from gadmo.sizing import tables

# Physical constants
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15

# Limits that the sizing holds itself to
IQ_WORST_CAP_A = 2.7e-6
VREF_TARGET_V = 0.5
TC_LIMIT_PPM = 50.0

# Share of the requested supply current kept back for n-well leakage, the start-up device and mismatch
RESERVE = 0.15

# Resistor array
RESISTOR = "sky130_fd_pr__res_xhigh_po_1p41"
RESISTOR_WIDTH_UM = 1.41
R1_UNITS = 8

# Make R2A about 3% longer than R2B so that the dead zone has a sign that lifts VA above VB (design review S1)
IMBALANCE = 0.03

# Mirror unit as series segments, because the models are binned only up to L = 20 um. Six narrow
# segments halve the current mismatch of three 12/20 segments at the same gate area (matching study)
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT_W_UM = 6.0
UNIT_L_UM = 20.0
SEGMENTS = 6
CASCODE_W_UM = 12.0

# Input pair and first-stage load, sized for the offset share of the VREF sigma budget
PAIR_W_UM = 100.0
PAIR_L_UM = 20.0
LOAD_W_UM = 4.0
LOAD_SEGMENTS = 6

# Currents of the other PMOS copies, as shares of one branch current
SHARES = {"mp0": 2 / 3, "tail": 1 / 2}

# Second stage as a copy of the load at twice its width, so that MA5 carries MP0's current with NO near ND.
# Its pull on VBP then grows with the first stage's current, and the 10 us ramp no longer overshoots to 2 V
# as it did with the single 12/20 device, whose pull was 18 times the load's (start-up study).
MA5_W_UM = 8.0

# First-stage floor, a long PMOS from VDD into the tail with its gate on VSS. It keeps the first stage alive
# when the mirror copy is starved, so that the loop slews out of the dead zone (start-up study). It is part
# of the core, not the start-up device, and its running current is a line of the supply budget.
FLOOR_W_UM = 0.42

# Share of one branch current that the request sets aside for the floor, which draws 27 to 90 nA
FLOOR_SHARE = 1 / 4
FLOOR_SEGMENTS = 30

# Start-up device, a native NMOS from VBP into node A with its gate on VSS. In the zero state it pulls VBP
# down and lifts A above B, and once A sits at VEB its gate is 0.46 to 0.79 V below its source, so it is off.
# Keep L at 2 um, because at L = 1 and 1.5 um the 10 us ramp at ss_cold, 125 C, stopped on a time step too
# small in ngspice.
NATIVE = "sky130_fd_pr__nfet_05v0_nvt"
NATIVE_W_UM = 50.0
NATIVE_L_UM = 2.0
NATIVE_PARALLEL = 4

# Name of each MOS device's threshold mismatch coefficient in the kit, the native one under the 1.8 V name
MOS_COEFFICIENTS = {PMOS: PMOS, NMOS: NMOS, NATIVE: "sky130_fd_pr__nfet_01v8_nat"}

# Thick-oxide gate capacitance from the kit's g5v0d10v5 models (epsrox 3.9, toxe 11.75 nm)
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 11.75e-9 * 1e-12

# Miller capacitor across MA5 with a nulling resistor of unit resistors from NO, sized by the broken-loop AC
# run for about 60 degrees at ss_cold and ff_hot and by the start-up study
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_F_PER_UM2 = 2e-15
MIM_GROW_UM = 0.15
CC_SIDE_UM = 50.0
RZ_UNITS = 32

# Move of VBP by one PMOS threshold (the kit's vth0 near -1.01 V) and the pull the plan guarantees
VBP_MOVE_V = 1.0
STARTUP_PULL_A = 0.15e-6

# Junction leakage of the n-wells at 125 C, about 20 nA for each 10,000 um2, with wells about twice the gate area
LEAKAGE_A_PER_UM2 = 20e-9 / 1e4
WELL_PER_GATE = 2.0

# Temperatures of the box estimate, and the coarser set of the R2 search
TEMPS_C = tuple(range(-40, 126, 5))
SEARCH_TEMPS_C = (-40, -10, 10, 27, 45, 65, 85, 105, 125)

SWEEP_TABLE = Path(__file__).parent / "tables" / "bgr500_r2_sweep.csv"
STARTUP_TABLE = Path(__file__).parent / "tables" / "bgr500_startup_study.csv"

# Variant of the core that the schematic draws, as the start-up study names it
STARTUP_VARIANT = "native"

# Keep MSN's running current below a quarter of MP0's, so that MA5 keeps control of VBP (design review B3)
MSN_SHARE_OF_MP0_MAX = 0.25


class SizingError(ValueError):
    """A request that the sizing refuses, or an input it cannot use."""


class UnsolvedCore(SizingError):
    """A core whose currents have no solution inside the PNP table."""


@dataclass(frozen=True)
class Mos:
    """One MOS device of the schematic: each of its segments is one instance."""

    device: str
    w_um: float
    l_um: float
    segments: int
    role: str
    parallel: int = 1

    @property
    def gate_um2(self) -> float:
        return self.w_um * self.l_um * self.segments * self.parallel


def mos_table() -> dict[str, Mos]:
    """Return the MOS devices of bgr500, keyed by schematic name."""
    unit = dict(device=PMOS, l_um=UNIT_L_UM, segments=SEGMENTS)
    return {
        "MPA": Mos(w_um=UNIT_W_UM, role="mirror into node A", **unit),
        "MPB": Mos(w_um=UNIT_W_UM, role="mirror into node B", **unit),
        "MPO": Mos(w_um=UNIT_W_UM, role="mirror into R3 and VREF", **unit),
        "MP0": Mos(w_um=UNIT_W_UM * SHARES["mp0"], role="diode that sets VBP, load of the second stage", **unit),
        "MPT": Mos(w_um=UNIT_W_UM * SHARES["tail"], role="first-stage tail", **unit),
        "MCA": Mos(PMOS, CASCODE_W_UM, UNIT_L_UM, 1, "cascode of MPA, gate on VSS"),
        "MCB": Mos(PMOS, CASCODE_W_UM, UNIT_L_UM, 1, "cascode of MPB, gate on VSS"),
        "MCO": Mos(PMOS, CASCODE_W_UM, UNIT_L_UM, 1, "cascode of MPO, gate on VSS"),
        "MI1": Mos(PMOS, PAIR_W_UM, PAIR_L_UM, 1, "input device on node A"),
        "MI2": Mos(PMOS, PAIR_W_UM, PAIR_L_UM, 1, "input device on node B"),
        "ML1": Mos(NMOS, LOAD_W_UM, UNIT_L_UM, LOAD_SEGMENTS, "diode of the first-stage load"),
        "ML2": Mos(NMOS, LOAD_W_UM, UNIT_L_UM, LOAD_SEGMENTS, "output of the first-stage load"),
        "MA5": Mos(NMOS, MA5_W_UM, UNIT_L_UM, LOAD_SEGMENTS, "second stage, sinks the current of MP0"),
        "MSF": Mos(PMOS, FLOOR_W_UM, UNIT_L_UM, FLOOR_SEGMENTS, "first-stage floor from VDD into the tail, gate on VSS"),
        "MSN": Mos(NATIVE, NATIVE_W_UM, NATIVE_L_UM, 1, "start-up from VBP into node A, gate on VSS",
                   NATIVE_PARALLEL),
    }


def cap_table() -> dict[str, dict]:
    """Return the capacitors of bgr500, keyed by schematic name, with the net on each plate."""
    return {"CC": {"device": MIM, "w_um": CC_SIDE_UM, "l_um": CC_SIDE_UM, "c0": "NCC", "c1": "VBP",
                   "role": "Miller capacitor across MA5, in series with RZ from NO"}}


def mim_farads(w_um: float, l_um: float) -> float:
    """Return the capacitance of one MiM capacitor as the kit's model computes it."""
    return MIM_F_PER_UM2 * (w_um + MIM_GROW_UM) * (l_um + MIM_GROW_UM)


# Declared resistor temperature coefficients

def declared_coefficients(sheet_ohms: float) -> tuple[float, float, float]:
    """Return tc1, tc2 and tnom that the kit declares for the xhigh_po body at one sheet resistance."""
    try:
        declared = rtc.kit_coefficients(rtc.kit_models())
    except BenchError as error:
        raise SizingError(str(error)) from error

    # Evaluate tc1, an expression of the sheet resistance, with plain arithmetic only
    values = []
    for text in (declared.tc1, declared.tc2, declared.tnom):
        expression = text.replace("sw_sky130_fd_pr__res_xhigh_po_rs", repr(float(sheet_ohms)))
        if not re.fullmatch(r"[-+*/().0-9eE ]+", expression):
            raise SizingError(f"cannot evaluate the declared coefficient {text!r}")
        values.append(float(eval(expression, {"__builtins__": {}})))
    return tuple(values)


def declared_factor(temp_c: float, coefficients: tuple[float, float, float]) -> float:
    """Return the declared body resistance at temp_c over its value at tnom."""
    tc1, tc2, tnom = coefficients
    delta = temp_c - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


# Core solution with an ideal amplifier and mirror

def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + ZERO_C) / CHARGE


def _bisect(function, low: float, high: float, steps: int = 40) -> float:
    """Find a root of an increasing function between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise UnsolvedCore(f"no solution between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def core_point(temp_c: float, ohms: dict[str, float], n: int) -> dict[str, float]:
    """Solve the core for VA = VB and equal branch currents, with resistances in ohms at temp_c."""

    def branch_b(volts: float) -> float:
        # Solve the Q2 current that puts node B at volts
        def excess(log_current):
            current = math.exp(log_current)
            return tables.veb(current / n, temp_c) + current * ohms["R1"] - volts

        return math.exp(_bisect(excess, math.log(n * tables.CURRENT_MIN_A), math.log(n * tables.CURRENT_MAX_A)))

    def imbalance(log_q1):
        # Compare the branch currents for one Q1 current
        q1 = math.exp(log_q1)
        volts = tables.veb(q1, temp_c)
        return (q1 + volts / ohms["R2A"]) - (branch_b(volts) + volts / ohms["R2B"])

    low = math.log(20 * tables.CURRENT_MIN_A)
    high = math.log(tables.CURRENT_MAX_A / 2)
    q1 = math.exp(_bisect(imbalance, low, high))
    volts = tables.veb(q1, temp_c)
    branch = q1 + volts / ohms["R2A"]
    return {"branch_a": branch, "node_v": volts, "q1_a": q1, "vref_v": branch * ohms["R3"]}


def resistances(units: dict[str, int], unit_ohms: float, factor: float = 1.0) -> dict[str, float]:
    return {name: count * unit_ohms * factor for name, count in units.items()}


def box_ppm(values: list[float], at_27: float) -> float:
    """Return the box temperature coefficient of a sweep from -40 to 125 C."""
    return 1e6 * (max(values) - min(values)) / (at_27 * 165.0)


def tc_estimates(units: dict[str, int], unit_ohms: float, n: int, sheet_ohms: float,
                 temps: tuple = TEMPS_C) -> dict[str, float]:
    """Return the box estimate as simulated (no resistor TC) and with the declared TC."""
    coefficients = declared_coefficients(sheet_ohms)
    result = {}
    for view in ("simulated", "declared"):
        sweep = []
        for temp in temps:
            factor = declared_factor(temp, coefficients) if view == "declared" else 1.0
            sweep.append(core_point(temp, resistances(units, unit_ohms, factor), n)["vref_v"])
        at_27 = core_point(27, resistances(units, unit_ohms, declared_factor(27, coefficients) if view == "declared" else 1.0), n)
        result[view] = box_ppm(sweep, at_27["vref_v"])
    return result


# Sweep table of the schematic

def read_sweep(path: Path | None = None) -> tuple[dict[str, str], list[dict[str, str]]]:
    """Return the settings line and the rows of the committed R2 sweep of the schematic."""
    path = Path(path or SWEEP_TABLE)
    if not path.is_file():
        raise SizingError(f"no R2 sweep table at {path}; run make sweep-tables")
    lines = path.read_text().splitlines()
    settings = {}
    for line in lines:
        if line.startswith("# settings "):
            settings = dict(word.split("=", 1) for word in line[len("# settings "):].split())
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not settings or not rows:
        raise SizingError(f"the R2 sweep table {path} has no settings line or no rows")
    for row in rows:
        try:
            int(row["r2b_units"]), float(row["box_ppm"])
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"the R2 sweep table {path} has a garbled row {row}") from error
        if row.get("view") not in ("simulated", "declared"):
            raise SizingError(f"the R2 sweep table {path} has an unknown view in {row}")
    return settings, rows


def pick_r2(rows: list[dict[str, str]], corners: int = 5) -> tuple[int, dict[int, float]]:
    """Return the R2B count whose worst box over corners and both views is least, with each count's worst."""
    worst: dict[int, float] = {}
    seen: dict[int, set] = {}
    for row in rows:
        count = int(row["r2b_units"])
        worst[count] = max(worst.get(count, 0.0), float(row["box_ppm"]))
        seen.setdefault(count, set()).add((row["corner"], row["view"]))
    complete = {count: value for count, value in worst.items() if len(seen[count]) == 2 * corners}
    if not complete:
        raise SizingError("no R2 count in the sweep table has every corner in both views")
    best = min(complete, key=lambda count: (complete[count], count))
    return best, complete


# Start-up study table

def startup_budget(path: Path | None = None, variant: str = STARTUP_VARIANT) -> dict[str, float]:
    """Return the worst running currents of MSN and the floor, MSN's share of MP0, and its zero-state pull at ss_cold and 3.0 V."""
    path = Path(path or STARTUP_TABLE)
    if not path.is_file():
        raise SizingError(f"no start-up study table at {path}; run make startup-study")
    rows = [row for row in csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#"))
            if row.get("variant") == variant]
    if not rows:
        raise SizingError(f"the start-up study table {path} has no rows of the variant {variant}")

    # Read every figure as a number
    try:
        points = [(row["corner"], float(row["vdd"]), float(row["msn_run_na"]), float(row["mp0_na"]),
                   float(row["msn_zero_na"])) for row in rows]
        floor = max(float(row["floor_run_na"]) for row in rows)
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"the start-up study table {path} has a garbled row: {error}") from error
    if any(mp0 <= 0 for _, _, _, mp0, _ in points):
        raise SizingError(f"the start-up study table {path} has a point where MP0 carries no current")

    # Take the worst running current and share, and the pull where the core is slowest to start
    running = max(run for _, _, run, _, _ in points)
    share = max(run / mp0 for _, _, run, mp0, _ in points)
    pull = [zero for corner, vdd, _, _, zero in points if corner == "ss_cold" and vdd == 3.0]
    if len(pull) != 1:
        raise SizingError(f"the start-up study table {path} holds {len(pull)} points at ss_cold and 3.0 V, not one")
    if pull[0] <= 0:
        raise SizingError(f"the start-up study table {path} gives MSN no pull in the zero state at ss_cold and 3.0 V")
    if share >= MSN_SHARE_OF_MP0_MAX:
        raise SizingError(f"MSN's running current reaches {share:.3f} of MP0's in the start-up study, "
                          f"not below {MSN_SHARE_OF_MP0_MAX}")
    return {"msn_running_worst_na": running, "msn_share_of_mp0_worst": share, "msn_pull_ss_cold_na": pull[0],
            "floor_running_worst_na": floor}


# Mismatch of VREF from the sensitivity table

SENSITIVITY_TABLE = Path(__file__).parent / "tables" / "bgr500_sensitivity.csv"
MONTE_CARLO_TABLE = Path(__file__).parent / "tables" / "bgr500_mismatch_mc.csv"
RESISTOR_MONTE_CARLO_TABLE = Path(__file__).parent / "tables" / "bgr500_mismatch_mc_resistors.csv"

# Refuse a design over the plan's design target under the 4 mV row (gadmo architecture, section Budgets)
SIGMA_TARGET_MV = 3.0

SENSITIVITY_COLUMNS = ("corner", "instance", "kind", "device", "w_um", "l_um", "units", "sensitivity",
                       "sensitivity_unit", "parameter_sigma", "parameter_unit", "contribution_mv")
MONTE_CARLO_COLUMNS = ("corner", "sample", "seed", "status", "vref_mv", "note")
DIGEST_LINE = re.compile(r"^# netlist sha256 ([0-9a-f]{64})$")

# Units of each kind of row, the sensitivity of VREF first and then the sigma of the drawn parameter
KINDS = {"mos": ("mV/mV", "mV"), "resistor": ("mV/%", "%"), "pnp_is": ("mV/%", "%"), "pnp_bf": ("mV/%", "%")}
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
XHIGH_PO = re.compile(r"(sky130_fd_pr__res_xhigh_po)_(\d+)p(\d+)")

# Groups of the contributions, by the schematic name of the device
GROUPS = {"MPB": "B mirror", "MPA": "A mirror", "MPO": "output mirror", "MI1": "input pair", "MI2": "input pair",
          "ML1": "load", "ML2": "load"}
PNP_GROUP = "Q1 against Q2"

# Kit files of the combined continuous models that signoff's headers include
KIT_GLOBAL = "models_global.spice"
KIT_BJT = "models_bjt.spice"


def netlist_digest(path: Path) -> str:
    """Return the sha256 of a netlist without its first line, which carries an absolute path."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no netlist at {path}; run make build")
    return hashlib.sha256(path.read_bytes().split(b"\n", 1)[-1]).hexdigest()


def table_digest(path: Path, lines: list[str] | None = None) -> str:
    """Return the netlist digest that a mismatch table names in its comment lines."""
    path = Path(path)
    if lines is None:
        if not path.is_file():
            raise SizingError(f"no mismatch table at {path}; run make mismatch-tables")
        lines = path.read_text().splitlines()
    found = [match[1] for line in lines if (match := DIGEST_LINE.match(line.strip()))]
    if len(found) != 1:
        raise SizingError(f"the mismatch table {path} holds {len(found)} '# netlist sha256' lines, not one; "
                          "run make mismatch-tables")
    return found[0]


def _kit_number(text: str, name: str, path: Path) -> float:
    """Return one parameter that a kit file declares once as a plain positive number."""
    found = re.findall(rf"(?im)^[ \t]*\+?[ \t]*{re.escape(name)}[ \t]*=[ \t]*([^\s;]+)", text)
    if len(found) != 1:
        raise SizingError(f"the kit file {path} declares {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise SizingError(f"the kit file {path} gives {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"the kit file {path} gives {name} = {found[0]!r}, not a positive number")
    return value


def kit_mismatch(folder: Path | None = None) -> dict[str, dict[str, float]]:
    """Return the kit's mismatch coefficients of the bgr500 devices, keyed by kind and device.

    For a MOS device the coefficient of its delvto (V um), for a resistor that of its body (um), and for
    the PNP the relative sigma of is and bf of one unit.
    """
    if folder is None:
        try:
            folder = rtc.kit_models().parent
        except BenchError as error:
            raise SizingError(str(error)) from error
    folder = Path(folder)
    texts = {}
    for name in (KIT_GLOBAL, KIT_BJT):
        if not (folder / name).is_file():
            raise SizingError(f"no kit file {folder / name}")
        texts[name] = re.sub(r"\n[ \t]*\+", "\n+", (folder / name).read_text(errors="replace"))
    global_path = folder / KIT_GLOBAL

    # Read the MOS and resistor coefficients
    kit = {"mos": {device: _kit_number(texts[KIT_GLOBAL], f"sw_mm_vth0_{name}", global_path)
                   for device, name in MOS_COEFFICIENTS.items()},
           "resistor": {"sky130_fd_pr__res_xhigh_po": _kit_number(texts[KIT_GLOBAL], "sw_mm_sky130_fd_pr__res_xhigh_po",
                                                                  global_path)}}

    # Read the PNP terms as the subcircuit writes them, a factor times a global coefficient
    body = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{PNP}[ \t](.*?)^[ \t]*\.ends\b", texts[KIT_BJT])
    if body is None:
        raise SizingError(f"the kit file {folder / KIT_BJT} holds no .subckt {PNP}")
    for parameter in ("is", "bf"):
        term = re.search(rf"(?im)^\+?[ \t]*mm_{parameter}[ \t]*=[ \t]*\{{([-+.0-9eE]+)\*(sw_mm_\w+)\*mismatch_factor"
                         rf"\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(mult\)\}}", body[1])
        if term is None:
            raise SizingError(f"the kit's .subckt {PNP} in {folder / KIT_BJT} has no mm_{parameter} line of the form "
                              "{FACTOR*sw_mm_NAME*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}")
        kit[f"pnp_{parameter}"] = {PNP: float(term[1]) * _kit_number(texts[KIT_GLOBAL], term[2], global_path)}
    return kit


def parameter_sigma(kind: str, device: str, w_um: float, l_um: float, kit: dict) -> float:
    """Return the sigma of the parameter that the kit draws for one unit, in the unit that KINDS gives.

    signoff's headers set mismatch_factor = 1, which the table generator checks. The resistor term is the
    body's alone. The two heads of a 1.41 x 24.9 um unit (about 0.4% of its resistance, 6.3e-2 / sqrt(w)
    each) add 0.013% against the body's 0.78%, which is 0.03% of the unit's variance, so they are left out.
    """
    if kind == "mos" and device in kit["mos"]:
        return 1e3 * kit["mos"][device] / math.sqrt(w_um * l_um)
    if kind == "resistor" and (match := XHIGH_PO.fullmatch(device)) and match[1] in kit["resistor"]:
        return 100.0 * kit["resistor"][match[1]] / math.sqrt(w_um * l_um)
    if kind in ("pnp_is", "pnp_bf") and device in kit.get(kind, {}):
        return 100.0 * kit[kind][device]
    raise SizingError(f"no kit mismatch coefficient for a {kind} row of the device {device}")


def contribution_mv(row: dict, kit: dict) -> float:
    """Return the VREF sigma of one row: sensitivity times the parameter's sigma over the root of the units."""
    sigma = parameter_sigma(row["kind"], row["device"], row["w_um"], row["l_um"], kit)
    return row["sensitivity"] * sigma / math.sqrt(row["units"])


def group_of(row: dict) -> str:
    """Return the budget group of one row."""
    if row["kind"] == "resistor":
        return row["instance"]
    if row["kind"].startswith("pnp"):
        return PNP_GROUP
    return GROUPS.get(re.sub(r"_\d+$", "", row["instance"]), "other MOS")


def _valid_device(kind: str, device: str, w_um: float) -> bool:
    """Tell whether a device is one that the kind's kit coefficient covers."""
    if kind == "mos":
        return device in MOS_COEFFICIENTS
    if kind == "resistor":
        match = XHIGH_PO.fullmatch(device)
        return bool(match) and abs(float(f"{match[2]}.{match[3]}") - w_um) < 1e-9
    return device == PNP


def _table_rows(path: Path, columns: tuple, digest: str | None, name: str) -> list[dict[str, str]]:
    """Return the rows of a mismatch table, refusing one that is missing, empty, garbled or stale."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no {name} at {path}; run make mismatch-tables")
    lines = path.read_text(errors="replace").splitlines()
    found = table_digest(path, lines)
    if digest is not None and found != digest:
        raise SizingError(f"the {name} {path} was made from another netlist (sha256 {found[:12]}, the netlist now "
                          f"{digest[:12]}); run make mismatch-tables")
    reader = csv.DictReader(line for line in lines if line.strip() and not line.startswith("#"))
    rows = list(reader)
    if tuple(reader.fieldnames or ()) != columns:
        raise SizingError(f"the {name} {path} has the columns {reader.fieldnames}, not {list(columns)}")
    if not rows:
        raise SizingError(f"the {name} {path} holds no rows")
    for number, row in enumerate(rows, 1):
        if None in row or None in row.values():
            fields = sum(value is not None for key, value in row.items() if key is not None) + len(row.get(None, []))
            raise SizingError(f"row {number} of the {name} {path} has {fields} fields where {len(columns)} are expected")
    return rows


def _finite(text: str, what: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{what} {text!r} is not finite")
    return value


def read_sensitivity(path: Path | None = None, digest: str | None = None) -> list[dict]:
    """Return the rows of the sensitivity table, with the netlist digest checked when the caller gives one."""
    path = Path(path or SENSITIVITY_TABLE)
    rows, seen = [], {}
    for number, row in enumerate(_table_rows(path, SENSITIVITY_COLUMNS, digest, "sensitivity table"), 1):
        # Read numbers and names
        where = f"row {number} of the sensitivity table {path}"
        try:
            parsed = {**row, **{key: _finite(row[key], key) for key in ("w_um", "l_um", "sensitivity",
                                                                          "parameter_sigma", "contribution_mv")},
                      "units": int(row["units"])}
        except (TypeError, ValueError) as error:
            raise SizingError(f"{where} is garbled: {error}") from None
        if parsed["kind"] not in KINDS:
            raise SizingError(f"{where} has the unknown kind {parsed['kind']!r}")
        if (parsed["sensitivity_unit"], parsed["parameter_unit"]) != KINDS[parsed["kind"]]:
            raise SizingError(f"{where} gives the units {parsed['sensitivity_unit']} and {parsed['parameter_unit']}, "
                              f"not {' and '.join(KINDS[parsed['kind']])}")
        if not _valid_device(parsed["kind"], parsed["device"], parsed["w_um"]):
            raise SizingError(f"{where} names the unknown device {parsed['device']!r} for a {parsed['kind']} row")
        if parsed["units"] < 1 or parsed["w_um"] <= 0 or parsed["l_um"] <= 0 or not parsed["corner"] or not parsed["instance"]:
            raise SizingError(f"{where} has no corner, no instance, or a size or unit count that is not positive")

        # Refuse repeats
        key = (parsed["corner"], parsed["instance"], parsed["kind"])
        if key in seen:
            raise SizingError(f"{where} repeats {' '.join(key)} of row {seen[key]}")
        seen[key] = number
        rows.append(parsed)

    # Demand the same rows at every corner
    sets = {}
    for corner, instance, kind in seen:
        sets.setdefault(corner, set()).add((instance, kind))
    first = next(iter(sets))
    for corner, keys in sets.items():
        if keys != sets[first]:
            missing = sorted(keys ^ sets[first])[0]
            raise SizingError(f"the sensitivity table {path} holds {' '.join(missing)} at only one of {first} and {corner}")
    return rows


def combine(rows: list[dict], kit: dict) -> dict:
    """Return the VREF sigma of every corner, the worst, and the groups and resistor share at tt, in mV."""
    squares: dict[str, float] = {}
    groups: dict[str, float] = {}
    resistors = 0.0
    for row in rows:
        square = contribution_mv(row, kit) ** 2
        squares[row["corner"]] = squares.get(row["corner"], 0.0) + square
        if row["corner"] == "tt":
            groups[group_of(row)] = groups.get(group_of(row), 0.0) + square
            resistors += square if row["kind"] == "resistor" else 0.0
    if "tt" not in squares:
        raise SizingError("the sensitivity table holds no rows at tt")
    by_corner = {corner: math.sqrt(value) for corner, value in squares.items()}
    return {"worst": max(by_corner.values()), "by_corner": by_corner,
            "groups_tt": {name: math.sqrt(value) for name, value in groups.items()}, "resistors_tt": math.sqrt(resistors)}


def vref_sigma_estimate(path: Path | None = None, kit: dict | None = None, digest: str | None = None) -> dict:
    """Return the VREF sigma estimate from the sensitivity table, refusing one over SIGMA_TARGET_MV."""
    estimate = combine(read_sensitivity(path, digest), kit if kit is not None else kit_mismatch())
    if estimate["worst"] > SIGMA_TARGET_MV:
        corner = max(estimate["by_corner"], key=estimate["by_corner"].get)
        raise SizingError(f"the mismatch sigma of VREF is estimated at {estimate['worst']:.3f} mV at {corner}, over "
                          f"the design target of {SIGMA_TARGET_MV} mV under the 4 mV row")
    return {"worst": round(estimate["worst"], 4),
            "by_corner": {corner: round(value, 4) for corner, value in estimate["by_corner"].items()},
            "groups_tt": {name: round(value, 4) for name, value in estimate["groups_tt"].items()},
            "resistors_tt": round(estimate["resistors_tt"], 4)}


def read_monte_carlo(path: Path, digest: str | None = None) -> dict[str, dict[str, list]]:
    """Return, by corner, the VREF in mV of each live sample and the numbers of the void ones."""
    path = Path(path)
    found: dict[str, dict[str, list]] = {}
    seen = set()
    for number, row in enumerate(_table_rows(path, MONTE_CARLO_COLUMNS, digest, "Monte Carlo table"), 1):
        where = f"row {number} of the Monte Carlo table {path}"
        try:
            sample, seed = int(row["sample"]), int(row["seed"])
            vref = _finite(row["vref_mv"], "vref_mv") if row["status"] == "ok" else None
        except (TypeError, ValueError) as error:
            raise SizingError(f"{where} is garbled: {error}") from None
        if row["status"] not in ("ok", "void") or not row["corner"] or sample < 1 or seed < 1:
            raise SizingError(f"{where} is garbled: status {row['status']!r}, corner {row['corner']!r}, sample {sample}")
        if (row["corner"], sample) in seen:
            raise SizingError(f"{where} repeats sample {sample} at {row['corner']}")
        seen.add((row["corner"], sample))
        entry = found.setdefault(row["corner"], {"vref_mv": [], "voids": []})
        if vref is None:
            entry["voids"].append(sample)
        else:
            entry["vref_mv"].append(vref)
    return found


def sample_sigma(values: list[float]) -> float:
    """Return the sample standard deviation (n - 1) of at least two values."""
    if len(values) < 2:
        raise SizingError(f"a sigma needs at least two samples, not {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# Sizing

def parse_current(text: str) -> float:
    """Read a current such as 2u, 1.5uA or 2e-6."""
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([munp]?)A?\s*", str(text))
    try:
        value = float(match.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    except (AttributeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise SizingError(f"cannot read the current {text!r}; write a positive number of amperes with an optional "
                          f"m, u, n or p, for example 2u, 1.5uA or 2e-6")
    return value


def check_ratio(n: int) -> int:
    """Refuse an N that the PNP array cannot place as a common centroid."""
    if isinstance(n, bool) or not isinstance(n, int):
        raise SizingError(f"N must be a whole number, not {n!r}")
    side = math.isqrt(max(n + 1, 0))
    if n < 8 or side * side != n + 1 or side % 2 == 0:
        raise SizingError(f"N = {n} cannot be placed as a common centroid: N + 1 must be an odd square of 9 or more "
                          f"(N = 8, 24, 48, ...)")
    return n


def total_share() -> float:
    """Return the supply current that the request is split into, in units of one branch current."""
    return 3 + sum(SHARES.values()) + FLOOR_SHARE


def copies_share() -> float:
    """Return the current of the mirror and its copies, in units of one branch current."""
    return 3 + sum(SHARES.values())


def bgr500(n: int = 8, iq: float = 2e-6, r2b_units: int | None = None, estimates: bool = True) -> dict:
    """Size bgr500 for a PNP ratio n and a requested typical supply current iq (A).

    With estimates False it returns the devices alone, for the start-up study, which draws the schematic
    before its own table exists.
    """
    check_ratio(n)
    if not iq > 0:
        raise SizingError(f"the requested supply current {iq} A must be positive")
    if r2b_units is not None and (isinstance(r2b_units, bool) or not isinstance(r2b_units, int) or r2b_units < 1):
        raise SizingError(f"the R2B count must be a whole number of 1 or more, not {r2b_units!r}")
    forced = r2b_units

    # Branch currents from the request
    branch = (1 - RESERVE) * iq / total_share()
    currents = {"branch": branch, **{name: share * branch for name, share in SHARES.items()}}

    # Unit resistor, refusing a request whose core or unit lies off the tables
    try:
        unit_target, formula = unit_for(n, iq)
    except UnsolvedCore:
        raise SizingError(f"a request of {iq * 1e6:.3g} uA puts the core's PNP currents outside the PNP table, which "
                          f"spans {tables.CURRENT_MIN_A * 1e9:g} nA to {tables.CURRENT_MAX_A * 1e6:g} uA; "
                          f"{requests_text(n, forced)}") from None
    try:
        length = round(tables.unit_length_um(RESISTOR, "nominal", unit_target), 1)
    except tables.TableError:
        refusal = _off_the_resistor_table(n, iq, unit_target, forced)
        if refusal is None:
            raise
        raise refusal from None
    unit_ohms = tables.unit_ohms(RESISTOR, "nominal", length)

    # R2 from the committed sweep of the schematic, or as the caller forces it
    sweep_worst = {}
    if r2b_units is None:
        settings, rows = read_sweep()
        expected = {"n": str(n), "unit_length_um": f"{length:.1f}", "r1_units": str(R1_UNITS)}
        stale = {key: (settings.get(key), value) for key, value in expected.items() if settings.get(key) != value}
        if stale:
            raise SizingError(f"the R2 sweep table was made for other settings {stale} (table, now); run make sweep-tables "
                              f"for this request; {requests_text(n, forced, {iq: unit_target})}")
        r2b_units, sweep_worst = pick_r2(rows)
    units = _units(r2b_units)

    # R3 for 500 mV at 27 C
    point = core_point(27, resistances(units, unit_ohms), n)
    units["R3"] = round(VREF_TARGET_V / (point["branch_a"] * unit_ohms))

    found = _estimates(n, units, length, unit_ohms, currents) if estimates else None
    if found and _over_cap(found["iq_ua"]["worst_simulated"], found["iq_ua"]["worst_declared"]):
        raise SizingError(f"a request of {iq * 1e6:.3g} uA gives a worst supply current of "
                          f"{found['iq_ua']['worst_declared']:.3g} uA with the declared resistor TC, over the "
                          f"{IQ_WORST_CAP_A * 1e6:.3g} uA that the sizing allows under the 3 uA row; "
                          f"{requests_text(n, forced, {iq: unit_target})}")

    sized = {
        "block": "bgr500",
        "request": {"n": n, "iq_a": iq},
        "currents_a": currents,
        "pnp": {"device": "sky130_fd_pr__pnp_05v5_W3p40L3p40", "q1_units": 1, "q2_units": n},
        "resistors": {"device": RESISTOR, "width_um": RESISTOR_WIDTH_UM, "unit_length_um": length,
                      "unit_ohms": round(unit_ohms, 1), "units": units, "nulling_units": RZ_UNITS,
                      "r2b_formula_units": formula, "r2b_sweep_worst_ppm": {str(k): round(v, 2) for k, v in sorted(sweep_worst.items())}},
        "mos": {name: {"device": mos.device, "w_um": round(mos.w_um, 3), "l_um": mos.l_um, "segments": mos.segments,
                       "parallel": mos.parallel, "role": mos.role} for name, mos in mos_table().items()},
        "caps": cap_table(),
    }
    if found:
        sized["estimates"] = found
    return sized


def unit_for(n: int, iq: float) -> tuple[float, int]:
    """Return the unit resistance in ohms that a request of iq (A) needs, and the ideal-core R2B count behind it."""
    branch = (1 - RESERVE) * iq / total_share()

    # Size R1 for the PTAT half of a branch at 27 C, then scale the unit so that the solved core draws the branch
    unit_target = thermal_voltage(27) * math.log(n) / (branch / 2) / R1_UNITS
    formula = formula_r2(n, unit_target)
    solved = core_point(27, resistances(_units(formula), unit_target), n)["branch_a"]
    return unit_target * (solved / branch), formula


def _over_cap(worst_simulated_ua: float, worst_declared_ua: float) -> bool:
    """Tell whether a worst supply estimate in uA, rounded as the sizing prints it, exceeds the cap."""
    return worst_declared_ua > IQ_WORST_CAP_A * 1e6 or worst_simulated_ua > IQ_WORST_CAP_A * 1e6


def _units(r2b_units: int) -> dict[str, int]:
    """Return the unit counts for one R2B count, R3 still to be set."""
    return {"R1": R1_UNITS, "R2A": r2b_units + round(IMBALANCE * r2b_units), "R2B": r2b_units, "R3": 1}


def formula_r2(n: int, unit_ohms: float) -> int:
    """Return the R2B count that balances the two box estimates of the ideal core."""
    guess = round(R1_UNITS * 11)
    best = None
    for count in range(guess - 4, guess + 5):
        units = _units(count)
        point = core_point(27, resistances(units, unit_ohms), n)
        units["R3"] = max(1, round(VREF_TARGET_V / (point["branch_a"] * unit_ohms)))
        boxes = tc_estimates(units, unit_ohms, n, sheet_ohms=2000.0, temps=SEARCH_TEMPS_C)
        score = max(boxes.values())
        if best is None or score < best[0]:
            best = (score, count)
    return best[1]


def _estimates(n, units, length, unit_ohms, currents) -> dict:
    """Return the VREF, TC, supply-current and start-up estimates."""
    mos = mos_table()
    share = copies_share()

    # VREF and TC at nominal resistance
    point = core_point(27, resistances(units, unit_ohms), n)
    boxes = tc_estimates(units, unit_ohms, n, sheet_ohms=2000.0)

    # Supply current over the resistor corners, the temperature ends and both views
    leakage_125 = _leakage_125()
    worst = _supply_worst(n, units, length)
    budget = startup_budget()
    msn_a = budget["msn_running_worst_na"] * 1e-9
    floor_a = budget["floor_running_worst_na"] * 1e-9

    # Charge on VBP, the mirror gates and the Miller capacitor with NO held still
    on_vbp = ("MPA", "MPB", "MPO", "MP0", "MPT")
    gate_f = COX_F_PER_UM2 * sum(mos[name].gate_um2 for name in on_vbp)
    cc = cap_table()["CC"]
    miller_f = mim_farads(cc["w_um"], cc["l_um"])
    charge = (gate_f + miller_f) * VBP_MOVE_V

    # Mismatch sigma of VREF from the committed sensitivity table
    sigma = vref_sigma_estimate()
    return {
        "vref_mv_27c": round(point["vref_v"] * 1e3, 2),
        "branch_ua_27c": round(point["branch_a"] * 1e6, 4),
        "tc_ppm": {"simulated": round(boxes["simulated"], 2), "declared": round(boxes["declared"], 2)},
        "iq_ua": {"typical": round(share * point["branch_a"] * 1e6, 4),
                  "worst_simulated": round(worst["simulated"] * 1e6, 4),
                  "worst_declared": round(worst["declared"] * 1e6, 4),
                  "leakage_125c": round(leakage_125 * 1e6, 4), "msn_running_worst": round(msn_a * 1e6, 4),
                  "floor_running_worst": round(floor_a * 1e6, 4)},
        "startup": {"vbp_gate_pf": round(gate_f * 1e12, 3), "miller_pf": round(miller_f * 1e12, 3),
                    "charge_pc": round(charge * 1e12, 3), "time_us_at_150na": round(charge / STARTUP_PULL_A * 1e6, 1),
                    "msn_pull_ss_cold_na": round(budget["msn_pull_ss_cold_na"], 3),
                    "time_us_at_msn_pull": round(charge / (budget["msn_pull_ss_cold_na"] * 1e-9) * 1e6, 1),
                    "msn_share_of_mp0_worst": round(budget["msn_share_of_mp0_worst"], 4)},
        "vref_sigma_mv": sigma,
    }


def _leakage_125() -> float:
    """Return the junction leakage in A of the PMOS n-wells at 125 C."""
    pmos_gate = sum(device.gate_um2 for device in mos_table().values() if device.device == PMOS)
    return LEAKAGE_A_PER_UM2 * WELL_PER_GATE * pmos_gate


def _supply_worst(n: int, units: dict[str, int], length: float) -> dict[str, float]:
    """Return the worst supply current in A, as simulated and with the declared TC, over the resistor corners
    and the temperature ends, with the worst running currents of MSN and the floor added."""
    share = copies_share()
    leakage_125 = _leakage_125()
    worst = {"simulated": 0.0, "declared": 0.0}
    # Take the sheet resistance of each resistor corner from the kit's parameters_res files, 2000 +- 300 ohm/sq
    for corner, sheet in (("nominal", 2000.0), ("high", 2300.0), ("low", 1700.0)):
        corner_ohms = tables.unit_ohms(RESISTOR, corner, length)
        coefficients = declared_coefficients(sheet)
        for temp in (-40, 27, 125):
            for view in worst:
                factor = declared_factor(temp, coefficients) if view == "declared" else 1.0
                branch = core_point(temp, resistances(units, corner_ohms, factor), n)["branch_a"]
                total = share * branch + (leakage_125 if temp == 125 else 0.0)
                worst[view] = max(worst[view], total)

    # Add the running currents of MSN and the floor, each a line of the supply budget
    budget = startup_budget()
    msn_a = budget["msn_running_worst_na"] * 1e-9
    floor_a = budget["floor_running_worst_na"] * 1e-9
    return {view: value + msn_a + floor_a for view, value in worst.items()}


# Requests that the committed tables size

# Take a request's estimate once it lies this close to a solved request, in ln(current), by one slope or by a
# secant through two, whose error is a few percent of its step. Pull each end of a printed span in by the margin
# before rounding it inwards, so that the printed ends size.
REQUEST_TOLERANCE = 2e-4
SECANT_TOLERANCE = 5e-3
REQUEST_MARGIN = 5e-4


class _Requests:
    """The requests that the committed tables size at one N, each unit solved once."""

    def __init__(self, n: int, known: dict[float, float] | None = None):
        self.n = n
        self.units = dict(known or {})
        self.caps: dict[int, float | None] = {}

        # Read the table's shortest and longest unit
        (shortest, _), (longest, _) = tables.unit_span(RESISTOR, "nominal")
        self.lengths = (shortest, longest)

    def span(self, r2b_units: int, length_um: float | None = None) -> tuple[float, float] | None:
        """Return the least and greatest request in A that sizes with R2B forced to r2b_units, or None.

        With length_um, only requests whose unit rounds to that length count, as the R2 sweep demands.
        """
        # Hold the unit to the table, and to the sweep's length where one is given
        shortest, longest = self.lengths
        if length_um is not None:
            shortest, longest = max(shortest, length_um - 0.05), min(longest, length_um + 0.05)

        # Hold the worst supply under the cap
        cap = self.cap_length(r2b_units)
        if cap is None:
            return None
        shortest = max(shortest, cap - 0.05)
        if shortest >= longest:
            return None

        # Turn the unit's ends into requests, the greatest first since the unit falls as the request rises
        greatest = self.request(tables.unit_ohms(RESISTOR, "nominal", shortest))
        return self.request(tables.unit_ohms(RESISTOR, "nominal", longest)), greatest

    def cap_length(self, r2b_units: int) -> float | None:
        """Return the shortest unit on the 0.1 um grid whose worst supply stays within the cap, or None."""
        if r2b_units not in self.caps:
            low, high = round(self.lengths[0] * 10), round(self.lengths[-1] * 10)
            if self._over(r2b_units, high / 10):
                self.caps[r2b_units] = None
            elif not self._over(r2b_units, low / 10):
                self.caps[r2b_units] = low / 10
            else:
                # Bisect, since the worst supply falls as the unit grows
                while high - low > 1:
                    middle = (low + high) // 2
                    if self._over(r2b_units, middle / 10):
                        low = middle
                    else:
                        high = middle
                self.caps[r2b_units] = high / 10
        return self.caps[r2b_units]

    def _over(self, r2b_units: int, length: float) -> bool:
        """Tell whether a unit of this length puts the worst supply over the cap, or leaves the core unsolved."""
        try:
            worst = _supply_worst(self.n, _units(r2b_units), length)
        except UnsolvedCore:
            return True
        return _over_cap(round(worst["simulated"] * 1e6, 4), round(worst["declared"] * 1e6, 4))

    def request(self, ohms: float) -> float:
        """Return the request in A whose unit has these ohms, by secant steps in ln(unit) against ln(request)."""
        target = math.log(ohms)

        # Start from R1 alone, whose unit falls as 1/current
        if not self.units:
            first = 2 * thermal_voltage(27) * math.log(self.n) * total_share() / ((1 - RESERVE) * R1_UNITS * ohms)
            self.units[first] = unit_for(self.n, first)[0]
        for _ in range(8):
            # Step from the two solved requests nearest the target, with slope -1 where their slope is unusable
            nearest = sorted(self.units, key=lambda iq: abs(math.log(self.units[iq]) - target))[:2]
            x1, y1 = math.log(nearest[0]), math.log(self.units[nearest[0]])
            slope, tolerance = -1.0, REQUEST_TOLERANCE
            if len(nearest) == 2:
                x2, y2 = math.log(nearest[1]), math.log(self.units[nearest[1]])
                if abs(x2 - x1) > 1e-12 and -2.0 < (y2 - y1) / (x2 - x1) < -0.5:
                    slope, tolerance = (y2 - y1) / (x2 - x1), SECANT_TOLERANCE
            estimate = x1 + (target - y1) / slope
            if abs(estimate - x1) < tolerance:
                return math.exp(estimate)
            self.units[math.exp(estimate)] = unit_for(self.n, math.exp(estimate))[0]
        return math.exp(estimate)


def requests_text(n: int, r2b_units: int | None = None, known: dict[float, float] | None = None) -> str:
    """Say which requests the committed tables size at N, for a refusal; known maps solved requests to their units."""
    try:
        finder = _Requests(n, known)
        if r2b_units is not None:
            return f"the committed tables size {_about(finder.span(r2b_units))} at N = {n} with --r2b {r2b_units}"

        # Name the requests that the sweep's unit length takes, and those that its pick takes when forced
        settings, rows = read_sweep()
        pick, _ = pick_r2(rows)
        if settings.get("n") != str(n) or settings.get("r1_units") != str(R1_UNITS):
            return (f"the committed R2 sweep holds N = {settings.get('n')} alone, and with --r2b {pick} the committed "
                    f"tables size {_about(finder.span(pick))} at N = {n}")
        swept = _about(finder.span(pick, _sweep_length(settings)))
        forced = _about(finder.span(pick))
        return f"the committed tables size {swept} at N = {n}, and {forced.replace('requests ', '', 1)} with --r2b {pick}"
    except UnsolvedCore:
        return f"the committed tables leave the core unsolved near this request at N = {n}"
    except (SizingError, tables.TableError) as error:
        # Keep the refusal that called for the span, and say why the span is unknown
        return f"the requests that the committed tables size are unknown, since {error}"


def _sweep_length(settings: dict[str, str]) -> float:
    """Return the unit length that the R2 sweep's settings line names, refusing a garbled one."""
    try:
        length = float(settings["unit_length_um"])
    except (KeyError, ValueError):
        raise SizingError(f"the R2 sweep table's settings line gives no unit length: {settings}") from None
    if not math.isfinite(length) or length <= 0:
        raise SizingError(f"the R2 sweep table's settings line gives the unit length {length}, not a positive one")
    return length


def _about(span: tuple[float, float] | None) -> str:
    """Write a span of requests in uA as a designer would, rounded inwards to the fewest digits that keep its ends apart."""
    if span is None or span[0] >= span[1]:
        return "no request"
    low, high = span[0] * 1e6 * (1 + REQUEST_MARGIN), span[1] * 1e6 * (1 - REQUEST_MARGIN)
    if low >= high:
        return "no request"
    for digits in range(3, 8):
        scale = 10.0 ** (digits - 1 - math.floor(math.log10(high)))
        least, greatest = math.ceil(low * scale - 1e-9) / scale, math.floor(high * scale + 1e-9) / scale
        if least < greatest:
            return f"requests from about {least:g} to {greatest:g} uA"
    return f"requests of about {(low + high) / 2:.6g} uA"


def _off_the_resistor_table(n: int, iq: float, unit_ohms: float, r2b_units: int | None) -> SizingError | None:
    """Return the refusal of a request whose unit resistor lies off the resistor table, or None for a unit within it."""
    # Read the table's ends
    shortest, longest = tables.unit_span(RESISTOR, "nominal")
    if shortest[1] <= unit_ohms <= longest[1]:
        return None
    side, end, (length, ohms) = ("under", "shortest", shortest) if unit_ohms < shortest[1] else ("over", "longest", longest)
    return SizingError(f"a request of {iq * 1e6:.3g} uA needs a unit resistor of {unit_ohms / 1e3:.3g} kohm, {side} the "
                       f"{RESISTOR_WIDTH_UM:g} um table's {end} unit ({length:g} um, "
                       f"{ohms / 1e3:.3g} kohm); {requests_text(n, r2b_units, {iq: unit_ohms})}")
