"""Figures of the bgr500 DC benches."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from gadmo.benches import BenchError, DeadCore

# Keep the sweeps in the decks' order, since a test holds them equal.
TC_TEMPERATURES = (125, 105, 85, 65, 45, 27, 10, -10, -25, -40)
LINE_SUPPLIES = (3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6)

# Follow the limits file's box method
BOX_TEMPERATURE_C = 27
BOX_SPAN_K = 165.0

# Void a run outside this band, as finding R2 of the design review asks
LIVE_V = (0.4, 0.6)

# Match ngspice error lines
NGSPICE_ERROR = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|undefined parameter|"
    r"Unable to open input file|Too (?:few|many) parameters for subcircuit|unknown subckt|Can't evaluate",
    re.IGNORECASE)

# Match each analysis start
ANALYSIS = re.compile(r"^\s*Doing analysis at TEMP = (\S+)")

# Treat closer values as equal
SAME = 1e-6


@dataclass(frozen=True)
class Point:
    """One marker line with its sweep value (None for op), VREF in V and IDD in A."""

    key: float | None
    vref: float
    idd: float
    where: str


def read_log(path: Path) -> str:
    """Return the text of a run log, failing when it is absent or empty."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no run log at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BenchError(f"the run log {path} is empty")
    return text


def ngspice_errors(text: str) -> list[str]:
    """The error lines of an ngspice log."""
    return [line.strip()[:200] for line in text.splitlines() if NGSPICE_ERROR.search(line)]


def operating_point(text: str, bench: str, marker: str) -> Point:
    """The one marked operating point of a log, once it is alive and draws current from the supply."""
    found = _points(text, marker, keyed=False)
    if len(found) != 1:
        raise BenchError(f"{bench}: expected one {marker} line, found {len(found)}")
    return _checked(found)[0]


def op_figures(text: str) -> dict[str, float]:
    """vref_mv and iq_ua of the op deck's log."""
    # Take the one operating point
    point = operating_point(text, "op", "op_point")

    # Negate i(vdd) for iq, since i(vdd) is negative while the source delivers current.
    return {"vref_mv": 1e3 * point.vref, "iq_ua": -1e6 * point.idd}


def tc_figures(text: str) -> dict[str, float]:
    """tc_ppm by the box method over the whole sweep, and vref27_mv, of the tc deck's log."""
    # Read the whole sweep
    found = _checked(_sweep(text, "tc_point", TC_TEMPERATURES, "C", analysis_temperature=True))
    vrefs = [point.vref for point in found]

    # Divide by VREF at 27 C
    vref27 = next(point.vref for point in found if abs(point.key - BOX_TEMPERATURE_C) < SAME)
    return {"tc_ppm": 1e6 * (max(vrefs) - min(vrefs)) / (vref27 * BOX_SPAN_K), "vref27_mv": 1e3 * vref27}


def line_figures(text: str) -> dict[str, float]:
    """line_mv, the greatest less the least VREF over the supply sweep, of the line deck's log."""
    vrefs = [point.vref for point in _checked(_sweep(text, "line_point", LINE_SUPPLIES, "V"))]
    return {"line_mv": 1e3 * (max(vrefs) - min(vrefs))}


FIGURES = {"op": op_figures, "tc": tc_figures, "line": line_figures}


def figures(bench: str, text: str) -> dict[str, float]:
    """The figures of one bench's log, after its ngspice errors are ruled out."""
    if errors := ngspice_errors(text):
        raise BenchError(f"{bench}: ngspice reported an error: {errors[0]}")
    return FIGURES[bench](text)


def format_figures(values: dict[str, float]) -> str:
    """The figures as signoff reads them, one 'name = number' a line."""
    return "\n".join(f"{name} = {value:.6g}" for name, value in values.items())


# Read marker lines such as 'tc_point TEMP_C VREF_V IDD_A'

def _points(text: str, marker: str, keyed: bool, analysis_temperature: bool = False) -> list[Point]:
    """Every marker line of a log, each after an analysis of its own."""
    fields = 4 if keyed else 3
    found, analysed = [], None
    for at, line in enumerate(text.splitlines(), 1):
        # Note each analysis temperature
        if match := ANALYSIS.match(line):
            analysed = number(match[1], f"line {at}: analysis temperature")
            continue

        # Read a marker line
        words = line.split()
        if not words or words[0] != marker:
            continue
        if len(words) != fields:
            raise BenchError(f"line {at}: the marker line '{line.strip()}' has {len(words) - 1} values, not {fields - 1}")
        values = [number(word, f"line {at}: '{line.strip()}'") for word in words[1:]]
        key = values.pop(0) if keyed else None
        where = "the operating point" if not keyed else f"{marker} {words[1]}"

        # Refuse a point without an analysis of its own, since it may repeat the values of the point before.
        if analysed is None:
            raise BenchError(f"line {at}: {where} follows no analysis of its own (no 'Doing analysis at TEMP' line "
                             "since the point before), so it may repeat old values")

        # Match the tc point's temperature
        if analysis_temperature and abs(analysed - key) > 0.01:
            raise BenchError(f"line {at}: {where} comes from an analysis at {analysed:g} C, not {key:g} C")
        found.append(Point(key, values[0], values[1], where))
        analysed = None
    return found


def _sweep(text: str, marker: str, expected: tuple, unit: str, analysis_temperature: bool = False) -> list[Point]:
    """The points of a sweep, which must be exactly the expected ones, once each and in order."""
    found = _points(text, marker, keyed=True, analysis_temperature=analysis_temperature)
    bench = marker.removesuffix("_point")
    keys = [point.key for point in found]

    def count(value):
        return sum(abs(key - value) < SAME for key in keys)

    # Demand the expected points
    if missing := [value for value in expected if count(value) == 0]:
        raise BenchError(f"{bench}: missing point at {_listed(missing, unit)} (found {len(found)} of {len(expected)})")
    if extra := [key for key in keys if not any(abs(key - value) < SAME for value in expected)]:
        raise BenchError(f"{bench}: unexpected point at {_listed(extra, unit)}")
    if repeated := [value for value in expected if count(value) > 1]:
        raise BenchError(f"{bench}: point at {_listed(repeated, unit)} appears more than once")
    if any(abs(key - value) >= SAME for key, value in zip(keys, expected)):
        raise BenchError(f"{bench}: points out of order at {_listed(keys, unit)}, expected {_listed(expected, unit)}")

    # Name points by sweep value
    return [Point(point.key, point.vref, point.idd, f"{bench} at {point.key:g} {unit}") for point in found]


def _checked(found: list[Point]) -> list[Point]:
    """The points, once every one is alive and draws current from the supply."""
    # Void a dead core
    low, high = LIVE_V
    for point in found:
        if not low <= point.vref <= high:
            raise DeadCore(f"VREF = {point.vref:.4g} V at {point.where} lies outside {low:g} to {high:g} V, "
                           "so the core is dead or stuck and the run is void")

    # Demand current from the supply
    for point in found:
        if point.idd >= 0:
            raise BenchError(f"{point.where}: the supply current i(vdd) = {point.idd:.4g} A is not drawn from the supply "
                             "(it must be negative, so that iq is positive)")
    return found


def number(word: str, where: str) -> float:
    """A word as a finite number."""
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{word}' is not a finite number")
    return value


def _listed(values, unit: str) -> str:
    """The values as a list with their unit."""
    return ", ".join(f"{value:g}" for value in values) + f" {unit}"
