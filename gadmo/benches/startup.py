"""Start-up figures of bgr500."""

import math
from dataclasses import dataclass
from pathlib import Path

from gadmo.benches import BenchError, dc

# Follow the plan's definition (gadmo architecture, section Verification)
BAND = 0.01
LIVE_V = (0.45, 0.55)
WINDOW_S = 300e-6

# Ramps of the deck, each with its figure and waveform file
RAMPS = {"fast": (10e-6, "fast_us", "startup_fast.txt"), "slow": (1e-3, "slow_us", "startup_slow.txt")}

# Print VREF at the end of each window as well, since signoff reads 50 equal figures as mismatch that does
# not act, and a sample set that never starts gives 300 us every time
FINALS = {"fast": "fast_final_mv", "slow": "slow_final_mv"}

# Match the deck's marker 'startup_run NAME RAMP_END_S WINDOW_S'
MARKER = "startup_run"

# Allow rounding in the last time point that ngspice writes
TIME_SLACK = 1e-9


@dataclass(frozen=True)
class Waveform:
    """VREF against time, read from one wrdata file."""

    times: list[float]
    values: list[float]
    source: str


def read_waveform(path: Path) -> Waveform:
    """Read a wrdata file whose first two columns are time and VREF, skipping comment lines that begin with #."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform at {path}")
    times, values = [], []
    for at, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Take time and VREF, refusing anything that is not two finite numbers
        if len(words) < 2:
            raise BenchError(f"{path} line {at}: expected time and VREF, found '{line.strip()[:80]}'")
        time = dc.number(words[0], f"{path} line {at}: time")
        value = dc.number(words[1], f"{path} line {at}: VREF")
        if times and time < times[-1]:
            raise BenchError(f"{path} line {at}: time {time:g} s runs backwards from {times[-1]:g} s")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise BenchError(f"{path} holds {len(times)} time points, too few for a waveform")
    return Waveform(times, values, str(path))


def value_at(waveform: Waveform, time: float) -> float:
    """VREF at one time, interpolated linearly between the points around it."""
    times, values = waveform.times, waveform.values
    if not times[0] - TIME_SLACK <= time <= times[-1] + TIME_SLACK:
        raise BenchError(f"{waveform.source}: {time:g} s lies outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (time - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def startup_us(waveform: Waveform, ramp_end: float, window: float = WINDOW_S) -> float:
    """Time in us from the end of the ramp to the last entry of VREF into the 1% band around its final value.

    The final value is VREF at the end of the window. A final value outside 450 to 550 mV gives the window
    length, so that a core that never started fails a max row instead of reading 0.
    """
    # Demand the whole window
    end = ramp_end + window
    if waveform.times[-1] < end - TIME_SLACK:
        raise BenchError(f"{waveform.source}: the waveform ends at {waveform.times[-1] * 1e6:.3f} us, before the end "
                         f"of the window at {end * 1e6:.3f} us, so the run is truncated")
    if waveform.times[0] > ramp_end + TIME_SLACK:
        raise BenchError(f"{waveform.source}: the waveform starts at {waveform.times[0] * 1e6:.3f} us, after the end "
                         f"of the ramp at {ramp_end * 1e6:.3f} us")

    # Give the window length for a core that has not started
    final = value_at(waveform, end)
    low, high = LIVE_V
    if not low <= final <= high:
        return window * 1e6

    # Find the last point outside the band, from the end of the ramp on
    band = BAND * abs(final)
    points = [(ramp_end, value_at(waveform, ramp_end))]
    points += [(t, v) for t, v in zip(waveform.times, waveform.values) if ramp_end < t < end]
    points.append((end, final))
    outside = [index for index, (_, value) in enumerate(points) if abs(value - final) > band]
    if not outside:
        return 0.0

    # Interpolate the entry into the band after that point
    last = outside[-1]
    (t1, v1), (t2, v2) = points[last], points[last + 1]
    edge = final + band if v1 > final else final - band
    entry = t1 + (edge - v1) * (t2 - t1) / (v2 - v1) if v2 != v1 else t2
    return (entry - ramp_end) * 1e6


def read_markers(text: str) -> dict[str, tuple[float, float]]:
    """The ramp end and window of each transient, from the deck's marker lines."""
    found = {}
    for at, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != MARKER:
            continue
        if len(words) != 4 or words[1] not in RAMPS:
            raise BenchError(f"line {at}: the marker line '{line.strip()}' is not "
                             f"'{MARKER} fast|slow RAMP_END_S WINDOW_S'")
        if words[1] in found:
            raise BenchError(f"line {at}: the {words[1]} transient is marked twice")
        found[words[1]] = (dc.number(words[2], f"line {at}: ramp end"), dc.number(words[3], f"line {at}: window"))
    return found


def figures(text: str, folder: Path) -> dict[str, float]:
    """fast_us, slow_us and VREF at the end of each window, from a run's log and the waveforms in its folder."""
    if errors := dc.ngspice_errors(text):
        raise BenchError(f"startup: ngspice reported an error: {errors[0]}")
    markers = read_markers(text)
    values = {}
    for name, (ramp_end, figure, file_name) in RAMPS.items():
        # Hold the deck to the plan's ramps and window
        if name not in markers:
            raise BenchError(f"startup: no '{MARKER} {name}' line in the log, so the {name} transient did not finish")
        marked_end, marked_window = markers[name]
        if not (math.isclose(marked_end, ramp_end, rel_tol=1e-6) and math.isclose(marked_window, WINDOW_S, rel_tol=1e-6)):
            raise BenchError(f"startup: the deck marks the {name} ramp as {marked_end:g} s with a {marked_window:g} s "
                             f"window, not {ramp_end:g} s and {WINDOW_S:g} s")
        waveform = read_waveform(Path(folder) / file_name)
        values[figure] = startup_us(waveform, ramp_end)
        values[FINALS[name]] = 1e3 * value_at(waveform, ramp_end + WINDOW_S)
    return values


# Hold test: VDD held at the corner's supply from a zero-state start, and the time for VREF to reach 450 mV
HOLD_LEVEL_V = 0.45


def hold_us(waveform: Waveform, level: float = HOLD_LEVEL_V) -> float | None:
    """Time in us of VREF's first rise through the level, interpolated, or None when it never gets there."""
    times, values = waveform.times, waveform.values
    if values[0] >= level:
        return times[0] * 1e6
    for index in range(1, len(times)):
        if values[index] >= level:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return (times[index - 1] + share * (times[index] - times[index - 1])) * 1e6
    return None
