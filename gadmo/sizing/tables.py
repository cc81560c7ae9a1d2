"""Characterisation tables of kit devices."""

from __future__ import annotations

import csv
import functools
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

# Find the generated tables
FOLDER = Path(__file__).parent / "tables"

# Locate the resistor table
RES_UNIT = FOLDER / "res_unit.csv"
RES_UNIT_COLUMNS = ("device", "corner", "length_um", "ohms")

# Locate the PNP table
PNP_VEB = FOLDER / "pnp_veb.csv"
PNP_VEB_COLUMNS = ("temp_c", "current_a", "veb_v")

# Map signoff to resistor corners
# Mend RES_CORNER_OF when the headers change, since probes/make_tables.py fails when they disagree.
RES_CORNERS = ("nominal", "high", "low")
RES_CORNER_OF = {"tt": "nominal", "ss_cold": "high", "fs_cold": "high", "ff_hot": "low", "sf_hot": "low"}

# Demand this PNP span
CURRENT_MIN_A = 1e-9
CURRENT_MAX_A = 1e-5
TEMP_MIN_C = -40.0
TEMP_MAX_C = 125.0

# Read a request within this relative distance of a table's end at that end, so that a value that went
# through exp(log(x)) still finds the table.
EDGE = 1e-9

# Accept short device names
KIT_PREFIX = "sky130_fd_pr__"


class TableError(ValueError):
    """A table is missing or garbled, or a request falls outside it."""


# Look up resistor units

@dataclass(frozen=True)
class _Curve:
    """Ohms of one device at one corner against length, lengths rising."""

    lengths: tuple[float, ...]
    ohms: tuple[float, ...]


def unit_ohms(device: str, corner: str, length_um: float, path: Path | str | None = None) -> float:
    """Return the ohms of one unit of the given length at 27 C and 1 uA, linear between table rows."""
    curve = _curve(device, corner, path)
    length = _number(length_um, "length_um")
    return _interpolate(curve.lengths, curve.ohms, length, f"length {length_um} um", "um", device, corner)


def unit_length_um(device: str, corner: str, ohms: float, path: Path | str | None = None) -> float:
    """Return the length of one unit of the given resistance, the inverse of unit_ohms."""
    curve = _curve(device, corner, path)
    value = _number(ohms, "ohms")
    return _interpolate(curve.ohms, curve.lengths, value, f"{ohms} ohms", "ohms", device, corner)


def unit_span(device: str, corner: str, path: Path | str | None = None) -> tuple[tuple[float, float], tuple[float, float]]:
    """Return the shortest and the longest unit of the table, each as (length in um, ohms)."""
    curve = _curve(device, corner, path)
    return (curve.lengths[0], curve.ohms[0]), (curve.lengths[-1], curve.ohms[-1])


def res_devices(path: Path | str | None = None) -> tuple[str, ...]:
    """Return the devices of the resistor table."""
    return tuple(sorted({device for device, _ in _res_table(*_key(path, RES_UNIT))}))


def _curve(device: str, corner: str, path) -> _Curve:
    """Return the curve of one device at one resistor corner."""
    table = _res_table(*_key(path, RES_UNIT))

    # Check device and corner
    if not isinstance(device, str) or not device:
        raise TableError(f"device must be a kit device name, not {device!r}")
    name = device if device.startswith(KIT_PREFIX) else KIT_PREFIX + device
    if not isinstance(corner, str) or corner not in RES_CORNERS:
        raise TableError(f"resistor corner must be one of {', '.join(RES_CORNERS)}, not {corner!r}"
                         " (RES_CORNER_OF gives the one of each signoff corner)")

    # Find their rows
    if (name, corner) not in table:
        known = ", ".join(sorted({known_device for known_device, _ in table}))
        raise TableError(f"the resistor table has no rows for {name} at the {corner} corner, only for {known}")
    return table[(name, corner)]


def _interpolate(inputs, outputs, value, what, unit, device, corner) -> float:
    """Interpolate outputs against rising inputs, refusing a value outside them."""
    # Refuse values off the table
    low, high = inputs[0], inputs[-1]
    if value < low * (1 - EDGE) or value > high * (1 + EDGE):
        raise TableError(f"{what} is outside the table for {device} at the {corner} corner,"
                         f" which spans {low:g} to {high:g} {unit}")

    # Interpolate between neighbouring rows
    value = min(max(value, low), high)
    for index in range(1, len(inputs)):
        if value <= inputs[index]:
            input_low, input_high = inputs[index - 1], inputs[index]
            output_low, output_high = outputs[index - 1], outputs[index]
            return output_low + (output_high - output_low) * (value - input_low) / (input_high - input_low)
    raise AssertionError("unreachable, since the value was clamped into the table")


@functools.lru_cache(maxsize=16)
def _res_table(path: str, _stamp) -> dict[tuple[str, str], _Curve]:
    """Return the curves of the resistor table by device and corner."""
    rows = _read(Path(path), RES_UNIT_COLUMNS)

    # Collect ohms by length
    points: dict[tuple[str, str], dict[float, float]] = {}
    for line, row in rows:
        device = row["device"]
        if not device.startswith(KIT_PREFIX) or any(character.isspace() for character in device):
            raise TableError(f"{path}:{line}: device {device!r} is not a kit device name")
        if row["corner"] not in RES_CORNERS:
            raise TableError(f"{path}:{line}: corner {row['corner']!r} is not one of {', '.join(RES_CORNERS)}")
        length = _cell(row, "length_um", path, line, positive=True)
        ohms = _cell(row, "ohms", path, line, positive=True)
        curve = points.setdefault((device, row["corner"]), {})
        if length in curve:
            raise TableError(f"{path}:{line}: a second row for {device} at {row['corner']}, {length:g} um")
        curve[length] = ohms

    # Sort and check each curve
    table = {}
    for (device, corner), curve in points.items():
        lengths = tuple(sorted(curve))
        ohms = tuple(curve[length] for length in lengths)
        if len(lengths) < 2:
            raise TableError(f"{path}: {device} at {corner} has only one length, but interpolation needs two")
        if any(later <= earlier for earlier, later in zip(ohms, ohms[1:])):
            raise TableError(f"{path}: the ohms of {device} at {corner} do not rise with length")
        table[(device, corner)] = _Curve(lengths, ohms)
    return table


# Look up the PNP

@dataclass(frozen=True)
class _Grid:
    """VEB on a full grid of temperatures and currents, both rising."""

    temperatures: tuple[float, ...]
    log_currents: tuple[float, ...]
    volts: dict[tuple[float, float], float]
    currents: tuple[float, ...]


def veb(current_a: float, temp_c: float, path: Path | str | None = None) -> float:
    """Return VEB of one PNP unit at tt with the current forced into the emitter, linear in ln(current) and temperature."""
    grid = _veb_grid(*_key(path, PNP_VEB))
    current = _number(current_a, "current_a")
    temperature = _number(temp_c, "temp_c")

    # Refuse requests off the grid
    lowest_current, highest_current = grid.currents[0], grid.currents[-1]
    if current < lowest_current * (1 - EDGE) or current > highest_current * (1 + EDGE):
        raise TableError(f"emitter current {current_a} A is outside the PNP table, which spans"
                         f" {lowest_current:g} to {highest_current:g} A")
    coldest, hottest = grid.temperatures[0], grid.temperatures[-1]
    if temperature < coldest - EDGE or temperature > hottest + EDGE:
        raise TableError(f"temperature {temp_c} C is outside the PNP table, which spans {coldest:g} to {hottest:g} C")

    # Find the grid cell
    log_current = min(max(math.log(current), grid.log_currents[0]), grid.log_currents[-1])
    temperature = min(max(temperature, coldest), hottest)
    current_below, current_above, current_fraction = _bracket(grid.log_currents, log_current)
    colder, warmer, warmth = _bracket(grid.temperatures, temperature)

    # Interpolate in ln(current) and temperature
    volts = grid.volts
    at_colder = (volts[(grid.temperatures[colder], grid.currents[current_below])] * (1 - current_fraction)
                 + volts[(grid.temperatures[colder], grid.currents[current_above])] * current_fraction)
    at_warmer = (volts[(grid.temperatures[warmer], grid.currents[current_below])] * (1 - current_fraction)
                 + volts[(grid.temperatures[warmer], grid.currents[current_above])] * current_fraction)
    return at_colder * (1 - warmth) + at_warmer * warmth


def _bracket(values, value) -> tuple[int, int, float]:
    """Return the indices around a value in rising values and the fraction of the way from the first."""
    for index in range(1, len(values)):
        if value <= values[index]:
            return index - 1, index, (value - values[index - 1]) / (values[index] - values[index - 1])
    raise AssertionError("unreachable, since the value was clamped into the table")


@functools.lru_cache(maxsize=16)
def _veb_grid(path: str, _stamp) -> _Grid:
    """Return the grid of the PNP table."""
    rows = _read(Path(path), PNP_VEB_COLUMNS)

    # Collect VEB by point
    volts: dict[tuple[float, float], float] = {}
    for line, row in rows:
        temperature = _cell(row, "temp_c", path, line)
        current = _cell(row, "current_a", path, line, positive=True)
        value = _cell(row, "veb_v", path, line, positive=True)
        if (temperature, current) in volts:
            raise TableError(f"{path}:{line}: a second row for {temperature:g} C, {current:g} A")
        volts[(temperature, current)] = value

    # Demand a full grid
    temperatures = tuple(sorted({temperature for temperature, _ in volts}))
    currents = tuple(sorted({current for _, current in volts}))
    for temperature in temperatures:
        for current in currents:
            if (temperature, current) not in volts:
                raise TableError(f"{path}: the grid has no row for {temperature:g} C, {current:g} A")
    if len(temperatures) < 2 or len(currents) < 2:
        raise TableError(f"{path}: the grid needs at least two temperatures and two currents")

    # Demand the whole span
    if not (math.isclose(currents[0], CURRENT_MIN_A, rel_tol=1e-6) and math.isclose(currents[-1], CURRENT_MAX_A, rel_tol=1e-6)
            and temperatures[0] <= TEMP_MIN_C and temperatures[-1] >= TEMP_MAX_C):
        raise TableError(f"{path}: the grid spans {currents[0]:g} to {currents[-1]:g} A and {temperatures[0]:g} to"
                         f" {temperatures[-1]:g} C, not {CURRENT_MIN_A:g} to {CURRENT_MAX_A:g} A and"
                         f" {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
    return _Grid(temperatures, tuple(math.log(current) for current in currents), volts, currents)


# Read the table files

def _key(path, default: Path) -> tuple[str, tuple[int, int]]:
    """Return the path of a table and a stamp that changes when the file does, for the cache."""
    path = Path(default if path is None else path)
    try:
        stat = path.stat()
    except OSError as error:
        raise TableError(f"no table at {path} ({error.strerror}), which make probe-tables writes") from None
    return str(path), (stat.st_mtime_ns, stat.st_size)


def _read(path: Path, columns: tuple[str, ...]) -> list[tuple[int, dict[str, str]]]:
    """Return (line number, row) pairs of a generated table with exactly these columns."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read the table {path}: {error}") from None

    # Demand the generated line
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise TableError(f"{path}: the first line must say the table is generated, by which command and from which deck")

    # Skip comments, check columns
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    body = list(csv.reader(lines[start:]))
    if not body or tuple(body[0]) != columns:
        found = ",".join(body[0]) if body else "nothing"
        raise TableError(f"{path}:{start + 1}: expected the columns {','.join(columns)}, found {found}")

    # Read the rows
    rows = []
    for offset, fields in enumerate(body[1:], start=start + 2):
        if len(fields) != len(columns) or any(not field.strip() for field in fields):
            raise TableError(f"{path}:{offset}: expected {len(columns)} filled fields, found {fields}")
        rows.append((offset, dict(zip(columns, (field.strip() for field in fields)))))
    if not rows:
        raise TableError(f"{path}: the table has no rows")
    return rows


def _cell(row: dict[str, str], column: str, path, line: int, positive: bool = False) -> float:
    """Return one cell as a finite number, positive when asked."""
    try:
        value = float(row[column])
    except ValueError:
        raise TableError(f"{path}:{line}: {column} {row[column]!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise TableError(f"{path}:{line}: {column} {row[column]!r} is not a {'positive ' if positive else ''}finite number")
    return value


def _number(value, name: str) -> float:
    """Return a request as a float, refusing what is not a finite real number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TableError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise TableError(f"{name} must be finite, not {value!r}")
    return float(value)
