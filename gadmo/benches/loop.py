"""Loop figures of bgr500.

The loop deck steps a small current into VBP, the mirror gate line, and writes V(VBP). With a step Is into the
node, (G + sC) V = Is - T'(s) V, so V = Is / ((G + sC)(1 + T)) and the response's poles are the zeros of 1 + T.
The bench takes the loop as T = wu / (s (1 + s/p2)), two poles above its dominant one, so that 1 + T = 0 gives
s^2 + p2 s + wu p2 = 0. It fits a constant and two modes to the response, by Prony's linear prediction of order 2
on the uniformly resampled and differenced waveform, solved by least squares. That holds a ringing pair and two
real poles alike, and the response's zeros move only the amplitudes of the modes. The two poles s1 and s2 give
p2 = -(s1 + s2) and wu = s1 s2 / p2, the crossover wc solves wc^2 (1 + wc^2 / p2^2) = wu^2, and the margin is
90 - atan(wc / p2) degrees.

A third pole or a doublet adds a third mode. The fit then reads the equivalent two-pole loop of the pair, whose
damping carries most of the third pole's phase. In this bench's tests a 60 degree loop with a third pole at five
times crossover (49.2 degrees in all) read 48.6 degrees, and with one at 1.5 times crossover (32.4 degrees) it read
29.1 degrees, so the margin errs low as the third pole nears crossover, while the crossover read 11 to 13% high.
A doublet at a tenth of crossover with its zero 1.1 times its pole read 61.6 degrees against the true 61.2. With
the zero 1.3 times the pole, the slow mode left 7% of the response unexplained, and the bench refused it.

The bench refuses a fit whose poles are not both in the left half plane, a fit that leaves more than 5% of the
response unexplained, a response that has not settled by the end of the window, a response too small to stand
clear of the waveform's noise floor, and a waveform that is missing, garbled, too short or does not cover the
window.

For a ringing response the bench also reads the ratio of the second to the first excursion about the final value,
exp(-pi zeta / sqrt(1 - zeta^2)) for the fitted pair, straight off the waveform as a second look.
"""

import bisect
import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from gadmo.benches import BenchError, dc, rtc

# Deck of the bench, for runs outside signoff
DECK = Path(__file__).resolve().parents[2] / "benches" / "bgr500_loop.sp"

# Match the deck's marker 'loop_run T0_S STEP_A WINDOW_S' and its waveform file
MARKER = "loop_run"
WAVEFORM = "loop_vbp.txt"

# Allow rounding in the last time point that ngspice writes
TIME_SLACK = 1e-9

# Take the final value and the settling from the last tenth of the window
TAIL_SHARE = 0.1
SETTLE_SHARE = 0.01

# Demand a response 1000 times the noise floor, since at 300 steps of print resolution the crossover read 2% off
NOISE_RATIO = 1000

# Demand this many ngspice points inside the window
MIN_POINTS = 100

# Refuse a fit that leaves more than this share of the response unexplained, both as RMS about the final value
MODEL_SHARE = 0.05

# Sample the fit at 1 rad of the fastest mode, since at 0.3 rad a response of 1000 steps of print resolution
# read 45 degrees 1 degree high
MODE_STEP = 1.0
MIN_SAMPLES = 60
MAX_SAMPLES = 5000
FIRST_SAMPLES = 400
PASSES = 6

# Start the fit of a step to a new level this share of the window after the step, past its edge
EDGE_SHARE = 1e-3

# Count an extremum once the waveform turns back by this share of the response's size
TURN_SHARE = 2e-3

# Read the mantissa and exponent of a printed number
PRINTED = re.compile(r"^[+-]?(\d*)(?:\.(\d*))?(?:[eE]([+-]?\d+))?$")


@dataclass(frozen=True)
class Waveform:
    """V(VBP) against time, read from one wrdata file, with the resolution of its printed values in V."""

    times: list[float]
    values: list[float]
    resolution: float
    source: str


@dataclass(frozen=True)
class Step:
    """The deck's step: its time, its current into VBP and the window after it."""

    time: float
    current: float
    window: float


@dataclass(frozen=True)
class Fit:
    """The two fitted closed-loop poles, in rad/s, the loop that they imply, and the share left unexplained."""

    poles: tuple[complex, complex]
    p2: float
    wu: float
    wc: float
    pm_deg: float
    zeta: float
    residual: float


def read_waveform(path: Path) -> Waveform:
    """Read a wrdata file of time and V(VBP), skipping comment lines that begin with #."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform at {path}")
    times, values, resolution = [], [], 0.0
    for at, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Take time and V(VBP), refusing anything that is not two finite numbers
        if len(words) != 2:
            raise BenchError(f"{path} line {at}: expected time and V(VBP), found '{line.strip()[:80]}'")
        time = dc.number(words[0], f"{path} line {at}: time")
        value = dc.number(words[1], f"{path} line {at}: V(VBP)")
        if times and time < times[-1]:
            raise BenchError(f"{path} line {at}: time {time:g} s runs backwards from {times[-1]:g} s")
        times.append(time)
        values.append(value)
        resolution = max(resolution, _resolution(words[1]))
    if len(times) < 2:
        raise BenchError(f"{path} holds {len(times)} time points, too few for a waveform")
    return Waveform(times, values, resolution, str(path))


def read_step(text: str) -> Step:
    """The step time, current and window of the deck's one marker line."""
    found = []
    for at, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != MARKER:
            continue
        if len(words) != 4:
            raise BenchError(f"line {at}: the marker line '{line.strip()}' is not '{MARKER} T0_S STEP_A WINDOW_S'")
        time, current, window = (dc.number(word, f"line {at}: '{line.strip()}'") for word in words[1:])
        if time <= 0 or window <= 0 or current == 0:
            raise BenchError(f"line {at}: the marker line '{line.strip()}' needs a step after 0 s, a current "
                             "other than 0 and a window longer than 0 s")
        found.append(Step(time, current, window))
    if len(found) != 1:
        raise BenchError(f"loop: expected one '{MARKER}' line, found {len(found)}, so the transient did not finish "
                         "or ran twice")
    return found[0]


def value_at(waveform: Waveform, time: float) -> float:
    """V(VBP) at one time, by the cubic through the four points around it.

    A straight line between the points read the crossover of an 80 degree loop, whose fast mode of 1.2 us spans
    6 of ngspice's 0.2 us steps, 1.9% high in this bench's tests.
    """
    times, values = waveform.times, waveform.values
    if len(times) < 4:
        raise BenchError(f"{waveform.source}: {len(times)} points are too few to interpolate")
    index = min(max(bisect.bisect_left(times, time), 2), len(times) - 2)
    stencil = range(index - 2, index + 2)
    total = 0.0
    for j in stencil:
        weight = 1.0
        for k in stencil:
            if k != j:
                weight *= (time - times[k]) / (times[j] - times[k])
        total += weight * values[j]
    return total


def measure(waveform: Waveform, step: Step) -> dict[str, float]:
    """pm_deg, ugf_hz and zeta of the loop, and ring_ratio when the response rings."""
    source = waveform.source
    start, end = step.time, step.time + step.window
    times, values = waveform.times, waveform.values

    # Demand a level before the step and the whole window after it
    before = [value for time, value in zip(times, values) if time < start]
    if len(before) < 2 or times[0] > start / 2:
        raise BenchError(f"{source}: the waveform holds {len(before)} points before the step at "
                         f"{start * 1e6:.3f} us, from {times[0] * 1e6:.3f} us, so it shows no level before the step")
    if times[-1] < end - TIME_SLACK:
        raise BenchError(f"{source}: the waveform ends at {times[-1] * 1e6:.3f} us, before the end of the window "
                         f"at {end * 1e6:.3f} us, so the run is truncated")
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(inside) < MIN_POINTS:
        raise BenchError(f"{source}: the waveform holds {len(inside)} points in the window, fewer than {MIN_POINTS}")

    # Take the final value and the size of the response about it
    tail = [value for time, value in inside if time >= end - TAIL_SHARE * step.window]
    final = sum(tail) / len(tail)
    size = max(abs(value - final) for _, value in inside)

    # Refuse a response that the noise floor hides
    floor = max(max(before) - min(before), waveform.resolution)
    if size < NOISE_RATIO * floor:
        raise BenchError(f"{source}: the response moves V(VBP) by {size:.3g} V, not {NOISE_RATIO} times the noise "
                         f"floor of {floor:.3g} V (the level before the step and the printed digits), so the step "
                         "is too small")

    # Find the excursions about the final value
    direction, turns = _extrema(inside, max(TURN_SHARE * size, 10 * floor))

    # Fit a swing beyond the start level from its peak, where modes faster than the rise have died.
    # Fit a step to a new level from the step's edge, since its overshoot holds too little of the response.
    swings = bool(turns) and abs(turns[0][1] - final) >= abs(inside[0][1] - final)
    fit_start = turns[0][0] if swings else start + EDGE_SHARE * step.window
    fit = fit_modes(waveform, fit_start, end)

    # Demand a first move in the direction of the step
    if direction * step.current <= 0:
        raise BenchError(f"{source}: the response first moves against the step of {step.current:g} A into VBP, "
                         "so the marker does not match the deck's source")

    # Refuse a response still moving at the end of the window
    moved = max(tail) - min(tail)
    if moved > SETTLE_SHARE * size:
        raise BenchError(f"{source}: V(VBP) still moves by {moved:.3g} V in the last tenth of the window, more "
                         f"than {SETTLE_SHARE:.0%} of the response's {size:.3g} V, so it has not settled")

    # Refuse a response that two modes do not hold
    if fit.residual > MODEL_SHARE:
        raise BenchError(f"{source}: the two-mode fit leaves {fit.residual:.1%} of the response unexplained (RMS), "
                         f"more than {MODEL_SHARE:.0%}, so the response is not a constant and two modes")
    found = {"pm_deg": fit.pm_deg, "ugf_hz": fit.wc / (2 * math.pi), "zeta": fit.zeta}

    # Read the ring straight off the waveform
    if fit.poles[0].imag != 0 and len(turns) >= 2:
        first, second = turns[0][1] - final, turns[1][1] - final
        if first * second < 0:
            found["ring_ratio"] = -second / first
    return found


def fit_modes(waveform: Waveform, start: float, end: float) -> Fit:
    """Fit a constant and two modes to the waveform from start to end, and read the two-pole loop off them."""
    source = waveform.source
    span = end - start

    # Interpolate within the fit's span alone, past the step's edge, and once at each time
    first = max(bisect.bisect_right(waveform.times, start) - 1, 0)
    points = {}
    for time, value in zip(waveform.times[first:], waveform.values[first:]):
        points[time] = value
    span_waveform = Waveform(list(points), list(points.values()), waveform.resolution, source)

    step = span / (FIRST_SAMPLES - 1)
    for _ in range(PASSES):
        # Resample, difference and predict
        count = int(span / step) + 1
        samples = [value_at(span_waveform, start + index * step) for index in range(count)]
        roots = _predict(samples, source)

        # Refuse modes that no stable continuous response has
        for root in roots:
            if root.imag == 0 and root.real <= 0:
                raise BenchError(f"{source}: the fit gives z = {root.real:.4g}, a mode that no continuous "
                                 "response has, so the response is noise")
            if abs(root) >= 1:
                pole = cmath.log(root) / step
                raise BenchError(f"{source}: the fitted pole {_pole(pole)} lies in the right half plane or on the "
                                 "axis, so the loop is unstable or the response did not decay")
        poles = tuple(cmath.log(root) / step for root in roots)

        # Sample again at a fixed share of the fastest mode
        wanted = MODE_STEP / max(abs(pole) for pole in poles)
        wanted = min(max(wanted, span / (MAX_SAMPLES - 1)), span / (MIN_SAMPLES - 1))
        settled = abs(wanted / step - 1) < 0.05
        step = wanted
        if settled:
            break
    else:
        raise BenchError(f"{source}: the fit's sampling did not settle in {PASSES} passes "
                         f"(poles {_pole(poles[0])} and {_pole(poles[1])})")

    # Take the loop from the poles' sum and product
    s1, s2 = poles
    p2 = -(s1 + s2).real
    wu = (s1 * s2).real / p2
    x = p2 * p2 * (math.sqrt(1 + 4 * wu * wu / (p2 * p2)) - 1) / 2
    wc = math.sqrt(x)
    pm_deg = 90 - math.degrees(math.atan(wc / p2))
    zeta = p2 / (2 * math.sqrt(wu * p2))
    return Fit(poles, p2, wu, wc, pm_deg, zeta, _residual(samples, roots))


def figures(text: str, folder: Path) -> dict[str, float]:
    """pm_deg, ugf_hz, zeta and, when the response rings, ring_ratio, from a run's log and its waveform."""
    if errors := dc.ngspice_errors(text):
        raise BenchError(f"loop: ngspice reported an error: {errors[0]}")

    # Void a run whose operating point is not the running state
    dc.operating_point(text, "loop", "loop_op")
    step = read_step(text)
    return measure(read_waveform(Path(folder) / WAVEFORM), step)


def run(header: str, netlist: Path, folder: Path) -> dict[str, float]:
    """Run the bench's deck outside signoff, the corner's header first and the cells after it, for its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(Path(netlist).read_text())
    body = DECK.read_text().split("\n", 1)[1]
    print(f"loop: running the port bench in {folder}", flush=True)
    text = rtc.simulate(f"* bgr500 loop through the VBP port\n{header}\n.include cells.spice\n{body}", folder, "run")
    return figures(text, folder)


# Prony's linear prediction of order 2

def _predict(samples: list[float], source: str) -> tuple[complex, complex]:
    """The two roots z of the prediction d[k+2] = a d[k+1] + b d[k] on the differenced samples."""
    differences = [after - before for before, after in zip(samples, samples[1:])]

    # Solve the normal equations of the least squares
    s11 = s12 = s22 = r1 = r2 = 0.0
    for k in range(len(differences) - 2):
        x1, x2, y = differences[k + 1], differences[k], differences[k + 2]
        s11 += x1 * x1
        s12 += x1 * x2
        s22 += x2 * x2
        r1 += x1 * y
        r2 += x2 * y
    determinant = s11 * s22 - s12 * s12
    if not determinant > 1e-12 * s11 * s22:
        raise BenchError(f"{source}: the response holds no two modes to fit (the prediction is singular)")
    a = (r1 * s22 - r2 * s12) / determinant
    b = (s11 * r2 - s12 * r1) / determinant

    # Take the roots of z^2 - a z - b, real ones as real numbers
    discriminant = a * a + 4 * b
    if discriminant >= 0:
        root = math.sqrt(discriminant)
        return complex((a + root) / 2), complex((a - root) / 2)
    root = math.sqrt(-discriminant)
    return complex(a / 2, root / 2), complex(a / 2, -root / 2)


def _residual(samples: list[float], roots: tuple[complex, complex]) -> float:
    """RMS of the samples less the best constant and two modes with these roots, over that of the modes."""
    # Build real bases, Re and Im of z^k for a pair
    count = len(samples)
    first, second = roots
    if first.imag != 0:
        powers = [first ** k for k in range(count)]
        bases = [[1.0] * count, [p.real for p in powers], [p.imag for p in powers]]
    else:
        bases = [[1.0] * count, [first.real ** k for k in range(count)], [second.real ** k for k in range(count)]]

    # Solve the 3 x 3 normal equations
    matrix = [[sum(u * v for u, v in zip(row, column)) for column in bases] for row in bases]
    target = [sum(u * y for u, y in zip(row, samples)) for row in bases]
    weights = _solve(matrix, target)
    if weights is None:
        return math.inf
    model = [sum(w * basis[k] for w, basis in zip(weights, bases)) for k in range(count)]
    left = sum((y - m) ** 2 for y, m in zip(samples, model))
    moved = sum((y - weights[0]) ** 2 for y in samples)
    return math.sqrt(left / moved) if moved > 0 else math.inf


def _solve(matrix: list[list[float]], target: list[float]) -> list[float] | None:
    """Gaussian elimination with partial pivoting, or None for a singular matrix."""
    size = len(target)
    rows = [row[:] + [value] for row, value in zip(matrix, target)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                share = rows[row][column] / rows[column][column]
                rows[row] = [u - share * v for u, v in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


# Read the waveform's turns

def _extrema(points: list[tuple[float, float]], turn: float) -> tuple[int, list[tuple[float, float]]]:
    """The direction of the first clear move (1 up, -1 down, 0 none) and the extrema after it.

    An extremum counts once the waveform turns back from it by more than turn.
    """
    found = []
    initial = direction = 0
    extreme = points[0]
    for time, value in points:
        # Wait for the first clear move
        if direction == 0:
            if abs(value - points[0][1]) > turn:
                initial = direction = 1 if value > points[0][1] else -1
                extreme = (time, value)
            continue

        # Follow the excursion, and note it once the waveform turns back
        if (value - extreme[1]) * direction > 0:
            extreme = (time, value)
        elif (extreme[1] - value) * direction > turn:
            found.append(extreme)
            direction, extreme = -direction, (time, value)
    return initial, found


def _resolution(word: str) -> float:
    """One step in the last printed digit of a number."""
    match = PRINTED.match(word)
    if not match:
        return 0.0
    decimals = len(match[2] or "")
    return 10.0 ** (int(match[3] or 0) - decimals)


def _pole(pole: complex) -> str:
    """A pole in rad/s, written out."""
    return f"{pole.real:.4g}{pole.imag:+.4g}j rad/s"
