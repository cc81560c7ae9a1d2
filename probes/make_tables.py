#!/usr/bin/env python3
"""Writer of the characterisation tables."""

from __future__ import annotations

import concurrent.futures
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from gadmo.sizing import tables  # noqa: E402

COMMAND = "make probe-tables (python3 probes/make_tables.py)"
CONFIGURATION = "signoff/bgr500.toml"
BENCH = "rings"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
RUN = REPO / "build" / "run" / "probe-tables"
RES_DECK = REPO / "probes" / "res_unit.sp"
PNP_DECK = REPO / "probes" / "pnp_veb.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# Source each resistor corner
RES_TABLE_CORNERS = {"nominal": "tt", "high": "ss_cold", "low": "ff_hot"}

# Map header names to corners
RES_HEADER_NAMES = {"nom": "nominal", "high": "high", "low": "low"}

# Demand these points at least
RES_LENGTHS_UM = (10, 15, 20, 22, 24, 26, 28, 30, 40)
RES_DEVICES = ("sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__res_xhigh_po_0p35")
RES_TEMPERATURE_C = 27.0
RES_CURRENT_A = 1e-6
RES_LOW_CURRENT_A = 1e-7
RES_OTHER_TEMPERATURES_C = (-40.0, 125.0)
PNP_TEMPERATURES_C = tuple(float(temperature) for temperature in range(-40, 130, 5)) + (27.0,)
PNP_POINTS_PER_DECADE = 4
PNP_CORNER_CURRENT_A = 2e-7
PNP_CORNER_TEMPERATURES_C = (-40.0, 27.0, 125.0)

# Bound the voltage coefficient
VOLTAGE_COEFFICIENT_LIMIT = 1e-4

# Bound the relative move from 27 C to -40 C or 125 C tightly, since the declared body tc would move a unit
# 17 to 22% if ngspice applied it.
RES_TEMPERATURE_LIMIT = 5e-3

# Bound corners sharing resistors
SAME_RES_LIMIT = 1e-5

# Convert to thermal voltage
ZERO_C = 273.15
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# Match alarming ngspice lines
ALARM = re.compile(r"error|warning|fatal|singular|converge|abort|too small|cannot|unknown", re.IGNORECASE)
BENIGN_STDERR = re.compile(r"^Note: Compatibility modes selected: hs a\s*$")

# Match the echoed lines
DOING = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM = (\S+)$")
PLAN = re.compile(r"^plan (\w+) (.+)$")
RES_LINE = re.compile(r"^unit (sky130_fd_pr__\S+) length (\S+) temp (\S+) current (\S+) ohms (\S+) plot (\S+)$")
PNP_LINE = re.compile(r"^veb temp (\S+) current (\S+) volts (\S+) plot (\S+)$")


class ProbeError(RuntimeError):
    """A probe could not run, or its output is incomplete, garbled or breaks a premise."""


def say(message: str) -> None:
    """Report progress."""
    print(f"probe-tables: {message}", flush=True)


def main() -> int:
    """Run the probes and write the tables, returning 1 on any failure."""
    start = time.monotonic()
    try:
        # Run the decks
        headers, models = signoff_headers()
        runs = run_decks(headers)

        # Parse and check runs
        res = {corner: parse(runs[("res", corner)], RES_LINE, _res_key) for corner in CORNERS}
        pnp = {corner: parse(runs[("pnp", corner)], PNP_LINE, _pnp_key) for corner in CORNERS}
        res_rows, res_check_rows = check_res(res, headers)
        pnp_rows, pnp_corner_rows = check_pnp(pnp)

        # Write the tables only now, so that a failure leaves them as they were.
        version = ngspice_version()
        write_tables(res_rows, res_check_rows, pnp_rows, pnp_corner_rows, models, version)
        summary(time.monotonic() - start)
    except ProbeError as error:
        print(f"probe-tables: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


# Take the headers

def signoff_headers() -> tuple[dict[str, dict], str]:
    """Write one header per corner with signoff sim and return each header's path and resistor corner."""
    # Run signoff sim, so that the probes load signoff's model set, corner sections and parameters.
    folder = RUN / "signoff"
    if folder.exists():
        shutil.rmtree(folder)
    RUN.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIGURATION, BENCH, "--corner", ",".join(CORNERS), "--out", str(folder)]
    say(f"headers: {' '.join(command)}")
    try:
        done = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=600, env=_environment())
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ProbeError(f"signoff sim did not run: {error}") from None

    # Read each header
    headers, models = {}, set()
    for corner in CORNERS:
        path = folder / "spec" / BENCH / corner / "header.spice"
        if not path.is_file():
            tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
            raise ProbeError(f"signoff sim (exit {done.returncode}) wrote no header for {corner} at {path}:\n{tail}")
        text = path.read_text()
        found = re.findall(r"^\.include \S*/parameters_res_(\w+)\.spice$", text, re.MULTILINE)
        if len(found) != 1 or found[0] not in RES_HEADER_NAMES:
            raise ProbeError(f"{path}: expected one include of parameters_res_nom, _high or _low, found {found}")
        res_corner = RES_HEADER_NAMES[found[0]]
        if tables.RES_CORNER_OF.get(corner) != res_corner:
            raise ProbeError(f"the {corner} header loads the {res_corner} resistors, but gadmo.sizing.tables."
                             f"RES_CORNER_OF says {tables.RES_CORNER_OF.get(corner)}, so mend RES_CORNER_OF")
        models.update(re.findall(r"^\.include \S*?(sky130\w*/libs\.tech/\w+)/", text, re.MULTILINE))
        headers[corner] = {"path": path, "res_corner": res_corner}

    # Tolerate failed signoff rows
    if done.returncode != 0:
        say(f"signoff sim exited {done.returncode} but wrote every header, and its rows do not concern the probes")

    # Demand one model set
    if len(models) != 1:
        raise ProbeError(f"the headers load models from {sorted(models) or 'nowhere'}, not one model set")
    model_set = models.pop()
    say("headers: " + ", ".join(f"{corner} ({header['res_corner']} R)" for corner, header in headers.items())
        + f", models {model_set}")
    return headers, model_set


def _environment() -> dict[str, str]:
    """Return the environment of a child process, on one thread."""
    environment = dict(os.environ)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


# Run the decks

def run_decks(headers: dict[str, dict]) -> dict[tuple[str, str], dict]:
    """Run both decks at every corner, one ngspice per core at most."""
    if shutil.which("ngspice") is None:
        raise ProbeError("ngspice is not on PATH")
    jobs = [(kind, deck, corner) for kind, deck in (("res", RES_DECK), ("pnp", PNP_DECK)) for corner in CORNERS]
    workers = max(1, min(os.cpu_count() or 1, len(jobs)))
    say(f"running {len(jobs)} ngspice runs, {workers} at a time, in {RUN.relative_to(REPO)}")
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run, deck, corner, headers[corner]["path"]): (kind, corner)
                   for kind, deck, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            kind, corner = futures[future]
            run = future.result()
            runs[(kind, corner)] = run
            say(f"ran {run['deck']} at {corner} in {run['seconds']:.1f} s")
    return runs


def _run(deck: Path, corner: str, header: Path) -> dict:
    """Run one deck at one corner in a folder of its own."""
    # Fill the folder
    folder = RUN / f"{deck.stem}-{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(header, folder / "header.spice")
    shutil.copy(deck, folder / deck.name)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Run ngspice
    began = time.monotonic()
    try:
        with open(folder / f"{deck.stem}.out", "w") as output, open(folder / f"{deck.stem}.err", "w") as errors:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors,
                                  timeout=600, env=_environment())
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ProbeError(f"ngspice {deck.name} at {corner} did not run: {error}") from None
    return {"deck": deck.name, "corner": corner, "folder": folder, "returncode": done.returncode,
            "seconds": time.monotonic() - began,
            "stdout": (folder / f"{deck.stem}.out").read_text(errors="replace"),
            "stderr": (folder / f"{deck.stem}.err").read_text(errors="replace")}


# Parse the runs

def _number(text: str, where: str) -> float:
    """Return a word as a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise ProbeError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ProbeError(f"{where}: {text!r} is not finite")
    return value


def _res_key(match, where) -> tuple[tuple, tuple, float]:
    """Return the full key, the point and the ohms of a resistor line."""
    device, length, temperature, current, ohms, plot = match.groups()
    point = (_number(length, where), _number(temperature, where), _number(current, where))
    return (device,) + point, point, _number(ohms, where)


def _pnp_key(match, where) -> tuple[tuple, tuple, float]:
    """Return the full key, the point and the volts of a PNP line."""
    temperature, current, volts, plot = match.groups()
    point = (_number(temperature, where), _number(current, where))
    return point, point, _number(volts, where)


def parse(run: dict, pattern: re.Pattern, key) -> dict:
    """Return the values of one run and its plan, failing on anything that is not a clean, whole run."""
    # Demand a clean exit
    name = f"{run['folder'].relative_to(REPO)}/{Path(run['deck']).stem}.out"
    if run["returncode"] != 0:
        raise ProbeError(f"ngspice {run['deck']} at {run['corner']} exited {run['returncode']}, see {name}")
    for line in run["stderr"].splitlines():
        if line.strip() and not BENIGN_STDERR.match(line):
            raise ProbeError(f"ngspice {run['deck']} at {run['corner']} wrote to stderr: {line.strip()}")

    plan, values, plots = {}, {}, {}
    analysis_temperature, done = None, False
    for number, line in enumerate(run["stdout"].splitlines(), start=1):
        where = f"{name}:{number}"
        if ALARM.search(line):
            raise ProbeError(f"{where}: {line.strip()}")

        # Note each analysis temperature
        if found := DOING.match(line):
            analysis_temperature = _number(found.group(1), where)
            continue

        # Read plan and done lines
        tag = line.split(" ", 1)[0]
        if tag == "plan":
            found = PLAN.match(line)
            if not found or found.group(1) in plan:
                raise ProbeError(f"{where}: cannot read the plan line {line!r}")
            plan[found.group(1)] = found.group(2).split()
            continue
        if tag == "done" and line.strip() == "done":
            done = True
            continue

        # Read a value line
        if tag not in ("unit", "veb"):
            continue
        found = pattern.match(line)
        if not found:
            raise ProbeError(f"{where}: cannot parse {line!r}")
        if done:
            raise ProbeError(f"{where}: a value after the line 'done'")
        full, point, value = key(found, where)

        # Match the analysis temperature
        temperature = point[-2] if pattern is RES_LINE else point[0]
        if analysis_temperature is None or not math.isclose(analysis_temperature, temperature, abs_tol=1e-9):
            raise ProbeError(f"{where}: the value is for {temperature:g} C, but ngspice last ran at {analysis_temperature} C")

        # Demand a plot of its own, since a failed op leaves the last plot behind.
        plot = found.group(found.lastindex)
        if plots.setdefault(plot, point) != point:
            raise ProbeError(f"{where}: plot {plot} already holds another point, so an op did not run")
        if full in values:
            raise ProbeError(f"{where}: a second value for {full}")
        values[full] = value

    # Demand the whole plan
    if not done:
        raise ProbeError(f"{name}: the run stopped before its line 'done'")
    expected = _expected(plan, pattern, name)
    missing = sorted(set(expected) - set(values))
    extra = sorted(set(values) - set(expected))
    if missing:
        raise ProbeError(f"{name}: {len(missing)} planned values are missing, first {missing[:3]}")
    if extra:
        raise ProbeError(f"{name}: {len(extra)} values were not planned, first {extra[:3]}")
    return {"plan": plan, "values": values}


def _expected(plan: dict, pattern: re.Pattern, name: str) -> list[tuple]:
    """Every point that the deck's plan lines promise, after checking that the plan covers the demands."""
    def floats(entry):
        if entry not in plan:
            raise ProbeError(f"{name}: no plan line for {entry}")
        return [_number(text, f"{name}: plan {entry}") for text in plan[entry]]

    # Check the resistor plan
    if pattern is RES_LINE:
        devices, lengths = plan.get("devices", []), floats("lengths")
        temperatures, currents = floats("temps"), floats("currents")
        short = [device for device in RES_DEVICES if device not in devices]
        short += [f"{length:g} um" for length in RES_LENGTHS_UM if length not in lengths]
        short += [f"{temperature:g} C" for temperature in (RES_TEMPERATURE_C, *RES_OTHER_TEMPERATURES_C)
                  if temperature not in temperatures]
        short += [f"{current:g} A" for current in (RES_CURRENT_A, RES_LOW_CURRENT_A) if current not in currents]
        if short:
            raise ProbeError(f"{name}: the plan leaves out {', '.join(short)}")
        return list(itertools.product(devices, lengths, temperatures, currents))

    # Check the PNP plan
    temperatures, currents = floats("temps"), floats("currents")
    short = [f"{temperature:g} C" for temperature in PNP_TEMPERATURES_C if temperature not in temperatures]
    ordered = sorted(currents)
    if not (math.isclose(ordered[0], tables.CURRENT_MIN_A) and math.isclose(ordered[-1], tables.CURRENT_MAX_A)):
        short.append(f"the span {tables.CURRENT_MIN_A:g} to {tables.CURRENT_MAX_A:g} A")
    if max(higher / lower for lower, higher in zip(ordered, ordered[1:])) > 10 ** (1 / PNP_POINTS_PER_DECADE) * (1 + 1e-9):
        short.append(f"{PNP_POINTS_PER_DECADE} points in every decade")
    if not any(math.isclose(current, PNP_CORNER_CURRENT_A) for current in currents):
        short.append(f"{PNP_CORNER_CURRENT_A:g} A")
    if short:
        raise ProbeError(f"{name}: the plan leaves out {', '.join(short)}")
    return list(itertools.product(temperatures, currents))


# Check the premises

def check_res(res: dict, headers: dict) -> tuple[list, list]:
    """Check the premises of the resistor table and return its rows and the rows of its checks."""
    # Demand one plan everywhere
    rows, check_rows = [], []
    plan = res["tt"]["plan"]
    devices = plan["devices"]
    lengths = sorted(float(length) for length in plan["lengths"])
    for corner in CORNERS:
        if res[corner]["plan"] != plan:
            raise ProbeError(f"res_unit.sp ran another plan at {corner} than at tt")

    # Find the largest moves
    voltage_coefficient, moved = 0.0, {}
    for corner, device, length in itertools.product(CORNERS, devices, lengths):
        values = res[corner]["values"]
        base = values[(device, length, RES_TEMPERATURE_C, RES_CURRENT_A)]
        for temperature in (RES_TEMPERATURE_C, *RES_OTHER_TEMPERATURES_C):
            low = values[(device, length, temperature, RES_LOW_CURRENT_A)]
            at_one_microamp = values[(device, length, temperature, RES_CURRENT_A)]
            voltage_coefficient = max(voltage_coefficient, abs(low / at_one_microamp - 1))
            if temperature != RES_TEMPERATURE_C:
                move = at_one_microamp / base - 1
                if abs(move) > abs(moved.get((device, temperature), 0.0)):
                    moved[(device, temperature)] = move
        for temperature, current in itertools.product((RES_TEMPERATURE_C, *RES_OTHER_TEMPERATURES_C),
                                                      (RES_CURRENT_A, RES_LOW_CURRENT_A)):
            check_rows.append((device, corner, headers[corner]["res_corner"], length, temperature, current,
                               values[(device, length, temperature, current)]))

    # Bound them
    say(f"resistor voltage coefficient: 0.1 uA against 1 uA differs by at most {voltage_coefficient * 100:.5f}%")
    if voltage_coefficient > VOLTAGE_COEFFICIENT_LIMIT:
        raise ProbeError(f"0.1 uA and 1 uA give ohms {voltage_coefficient * 100:.4f}% apart,"
                         f" more than {VOLTAGE_COEFFICIENT_LIMIT * 100:g}%")
    for (device, temperature), move in sorted(moved.items()):
        say(f"resistor temperature: {device} moves at most {move * 100:+.3f}% from 27 C to {temperature:g} C (heads only)")
        if abs(move) > RES_TEMPERATURE_LIMIT:
            raise ProbeError(f"{device} moved {move * 100:+.2f}% from 27 C to {temperature:g} C, more than"
                             f" {RES_TEMPERATURE_LIMIT * 100:g}%, so ngspice seems to apply the body's tc now, which the"
                             " architecture (Models) says it drops")

    # Compare corners sharing resistors
    for corner in CORNERS:
        source = RES_TABLE_CORNERS[headers[corner]["res_corner"]]
        for device, length in itertools.product(devices, lengths):
            key = (device, length, RES_TEMPERATURE_C, RES_CURRENT_A)
            ohms, source_ohms = res[corner]["values"][key], res[source]["values"][key]
            if abs(ohms / source_ohms - 1) > SAME_RES_LIMIT:
                raise ProbeError(f"{device} at {length:g} um: {corner} gives {ohms:g} ohms and {source} {source_ohms:g} ohms,"
                                 f" though both load the {headers[corner]['res_corner']} resistors")
    say("resistor corners: sf_hot and fs_cold give the ohms of ff_hot and ss_cold, whose resistors they load")

    # Take the table rows
    for device in devices:
        for res_corner, corner in RES_TABLE_CORNERS.items():
            series = [res[corner]["values"][(device, length, RES_TEMPERATURE_C, RES_CURRENT_A)] for length in lengths]
            if any(later <= earlier for earlier, later in zip(series, series[1:])):
                raise ProbeError(f"{device} at {res_corner}: the ohms do not rise with length")
            rows.extend((device, res_corner, length, ohms) for length, ohms in zip(lengths, series))
    return rows, check_rows


def check_pnp(pnp: dict) -> tuple[list, list]:
    """Check the premises of the PNP table and return its rows at tt and the rows of the corner check."""
    # Check how VEB moves
    plan = pnp["tt"]["plan"]
    temperatures = sorted(float(temperature) for temperature in plan["temps"])
    currents = sorted(float(current) for current in plan["currents"])
    values = pnp["tt"]["values"]
    for temperature in temperatures:
        series = [values[(temperature, current)] for current in currents]
        if any(later <= earlier for earlier, later in zip(series, series[1:])):
            raise ProbeError(f"VEB at {temperature:g} C does not rise with current")
    for current in currents:
        series = [values[(temperature, current)] for temperature in temperatures]
        if any(later >= earlier for earlier, later in zip(series, series[1:])):
            raise ProbeError(f"VEB at {current:g} A does not fall with temperature")

    # Take the corner rows
    corner_rows = []
    for corner in CORNERS:
        for temperature in PNP_CORNER_TEMPERATURES_C:
            corner_rows.append((corner, temperature, PNP_CORNER_CURRENT_A,
                                pnp[corner]["values"][(temperature, PNP_CORNER_CURRENT_A)]))

    # Report the process spread
    at_27 = {corner: pnp[corner]["values"][(27.0, PNP_CORNER_CURRENT_A)] for corner in CORNERS}
    spread = max(at_27.values()) - min(at_27.values())
    say("VEB at 0.2 uA, 27 C: " + ", ".join(f"{corner} {volts * 1000:.3f} mV" for corner, volts in at_27.items())
        + f", a spread of {spread * 1000:.2f} mV (the table holds tt only)")
    thermal_voltage = BOLTZMANN_OVER_Q * (27 + ZERO_C)
    say("the same as a saturation current against tt: " + ", ".join(
        f"{corner} x{math.exp((at_27['tt'] - volts) / thermal_voltage):.3f}"
        for corner, volts in at_27.items() if corner != "tt"))
    worst = max(abs(pnp[corner]["values"][key] - values[key]) for corner in CORNERS for key in values)
    say(f"VEB over the whole grid: the furthest corner is {worst * 1000:.2f} mV from tt")

    # Take the table's rows
    rows = [(temperature, current, values[(temperature, current)]) for temperature in temperatures for current in currents]
    return rows, corner_rows


# Write the tables

def ngspice_version() -> str:
    """Return the version that ngspice -v prints."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ProbeError(f"ngspice -v did not run: {error}") from None
    found = re.search(r"ngspice-\S+", text)
    if not found:
        raise ProbeError(f"ngspice -v printed no version: {text.strip()[:200]}")
    return found.group(0)


def _first_line(deck: Path) -> str:
    """Return the line that says how a table was generated."""
    return f"# generated by {COMMAND} from probes/{deck.name}; do not edit by hand"


def write_tables(res_rows, res_check_rows, pnp_rows, pnp_corner_rows, models: str, version: str) -> None:
    """Write every table, only once all of them are ready."""
    # Compose the tables
    made_with = f"# {version}, models of {models} as signoff's headers load them"
    texts = {
        tables.RES_UNIT: [
            _first_line(RES_DECK), made_with,
            "# one unit, 1 uA forced, 27 C; nominal from tt, high from ss_cold, low from ff_hot",
            "# (sf_hot loads the low and fs_cold the high resistors, and give the same ohms)",
            ",".join(tables.RES_UNIT_COLUMNS),
            *(f"{device},{corner},{length:g},{ohms:.6g}" for device, corner, length, ohms in res_rows)],
        tables.FOLDER / "res_unit_checks.csv": [
            _first_line(RES_DECK), made_with,
            "# every point of the deck: 0.1 uA against 1 uA is the voltage coefficient, and -40 C and 125 C",
            "# against 27 C show that the unit does not move with temperature (ngspice drops the body's tc)",
            "device,signoff_corner,res_corner,length_um,temp_c,current_a,ohms",
            *(f"{device},{signoff_corner},{res_corner},{length:g},{temperature:g},{current:g},{ohms:.6g}"
              for device, signoff_corner, res_corner, length, temperature, current, ohms in res_check_rows)],
        tables.PNP_VEB: [
            _first_line(PNP_DECK), made_with,
            "# one sky130_fd_pr__pnp_05v5_W3p40L3p40 at tt, collector and base at 0, current forced into the emitter",
            ",".join(tables.PNP_VEB_COLUMNS),
            *(f"{temperature:g},{current:g},{volts:.6g}" for temperature, current, volts in pnp_rows)],
        tables.FOLDER / "pnp_veb_corners.csv": [
            _first_line(PNP_DECK), made_with,
            "# VEB of one unit at 0.2 uA at every signoff corner, to show the PNP's process spread, which pnp_veb.csv",
            "# (tt) leaves out; the kit scales the PNP's IS by 197/sw_rdp, which the resistor corner files set",
            "corner,temp_c,current_a,veb_v",
            *(f"{corner},{temperature:g},{current:g},{volts:.6g}"
              for corner, temperature, current, volts in pnp_corner_rows)],
    }

    # Replace all tables together
    tables.FOLDER.mkdir(parents=True, exist_ok=True)
    for path, lines in texts.items():
        scratch = path.with_name(path.name + ".new")
        scratch.write_text("\n".join(lines) + "\n")
    for path in texts:
        os.replace(path.with_name(path.name + ".new"), path)
        comments = sum(line.startswith("#") for line in texts[path])
        say(f"wrote {path.relative_to(REPO)} ({len(texts[path]) - 1 - comments} rows)")


def summary(seconds: float) -> None:
    """Print the figures that the sizing uses, read back through the readers."""
    # Report unit ohms
    device = "sky130_fd_pr__res_xhigh_po_1p41"
    for length in (24, 26):
        say(f"{device} at {length} um: " + ", ".join(
            f"{corner} {tables.unit_ohms(device, corner, length):.1f} ohm" for corner in tables.RES_CORNERS))

    # Report VEB and PTAT slope
    for current in (0.2e-6, 1.5e-6):
        say(f"VEB at {current * 1e6:g} uA: " + ", ".join(
            f"{temperature:g} C {tables.veb(current, temperature) * 1000:.2f} mV" for temperature in (-40, 27, 125)))
    kelvin = 27 + ZERO_C
    slope = (tables.veb(1.6e-6, 27) - tables.veb(0.2e-6, 27)) / kelvin
    say(f"PTAT slope at 27 C, (VEB(1.6 uA) - VEB(0.2 uA)) / T: {slope * 1e3:.4f} mV/K against"
        f" (k/q) ln 8 = {BOLTZMANN_OVER_Q * math.log(8) * 1e3:.4f} mV/K")
    say(f"done in {seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
