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
the zero 1.3 times the pole, the slow mode left 7% of the response unexplained, the three-mode read described
below put the third pole under crossover, and the bench refused it.

A Miller capacitor with a nulling resistor gives the loop a zero and the resistor's branch a third pole. When two
modes leave more than 5% of the response unexplained, the bench fits three modes, by Prony's prediction of order 3
from the same start, and reads them as the loop T = K(s) / ((s + p2) P(s)), with K(s) = k1 s + k0 and P(s) =
(s + p1)(s + p3). Here p2 is VBP's own pole, p1 the dominant pole and p3 the third. With the integrator at p1 = 0
this is T = wu (1 + s/z) / (s (1 + s/p2) (1 + s/p3)), with z = k0 / k1. Since V = Is / ((G + sC)(1 + T)), the
step gives V = Is P(s) / (C s D(s)), where D(s) = (s + p2) P(s) + K(s) is the closed-loop polynomial, so the
response's zeros are the loop's poles other than VBP's own. The model has five unknowns, p1, p2, p3, k1 and k0.
The three poles fix the three lower coefficients of the monic D(s), and the residues fix the two of the monic
P(s), so the fit determines all five.

| From the fit | Gives |
|---|---|
| The three poles | D(s), three coefficients |
| Each mode's amplitude, carried back to the step | P(s), from P(pole) = residue x pole x D'(pole), up to scale |
| D(s) and P(s) | p2 from the s^2 terms, then K(s) = D(s) - (s + p2) P(s) |

The bench finds the crossover where |T(jw)| falls through 1 and takes the margin as 180 degrees plus the phase of
T there. zeta is that of the closed-loop pair, or with three real poles that of the two nearest crossover. In this
bench's tests, a loop with its zero at 0.6 and its third pole at 1.2 times crossover read 46.000 and 44.000 degrees
against the true 46 and 44.

The residues hold only while the three modes are the whole response back to the step. A rise faster than the
three modes leaves the modes starting away from the level before the step, and the bench then refuses the read.
It also refuses a third pole below crossover, a doublet that settles slower than the margin says, and a dominant
pole more than 0.1% of crossover right of the origin.

A zero that leaves less than 5% unexplained stays with the two-pole reading, which errs high. In a trial outside
the tests a loop of 46 degrees, with its zero at 0.8 and its third pole at 1.5 times crossover, read 52.2 degrees.

The bench refuses a fit whose poles are not all in the left half plane, a fit that leaves more than 5% of the
response unexplained with two modes and with three, a response that has not settled by the end of the window, a
response too small to stand clear of the waveform's noise floor, and a waveform that is missing, garbled, too
short or does not cover the window.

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

# Take a dominant loop pole within this share of crossover as the origin, since a fit that settles within the
# window cannot place it closer
ORIGIN_SHARE = 1e-3

# Search for the crossover of a loop with a zero this far beyond its closed-loop poles, this finely per decade
CROSSOVER_REACH = 1000
CROSSOVER_GRID = 40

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


@dataclass(frozen=True)
class ZeroFit:
    """The three fitted closed-loop poles, and the loop that they and their residues imply, with the share left
    unexplained. The loop's poles (dominant, p2 of VBP, third) and zero are in rad/s, positive in the left half
    plane."""

    poles: tuple[complex, complex, complex]
    loop_poles: tuple[float, float, float]
    zero: float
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

    # Read a response that two modes do not hold as a loop with a zero, from three modes
    if fit.residual > MODEL_SHARE:
        level = sum(before) / len(before)
        fit = fit_zero_loop(waveform, fit_start, end, step, level, size, fit.residual)
    found = {"pm_deg": fit.pm_deg, "ugf_hz": fit.wc / (2 * math.pi), "zeta": fit.zeta}

    # Read the ring straight off the waveform
    if any(pole.imag != 0 for pole in fit.poles) and len(turns) >= 2:
        first, second = turns[0][1] - final, turns[1][1] - final
        if first * second < 0:
            found["ring_ratio"] = -second / first
    return found


def fit_modes(waveform: Waveform, start: float, end: float) -> Fit:
    """Fit a constant and two modes to the waveform from start to end, and read the two-pole loop off them."""
    poles, roots, _, samples = _sample_modes(waveform, start, end, 2)

    # Take the loop from the poles' sum and product
    s1, s2 = poles
    p2 = -(s1 + s2).real
    wu = (s1 * s2).real / p2
    x = p2 * p2 * (math.sqrt(1 + 4 * wu * wu / (p2 * p2)) - 1) / 2
    wc = math.sqrt(x)
    pm_deg = 90 - math.degrees(math.atan(wc / p2))
    zeta = p2 / (2 * math.sqrt(wu * p2))
    return Fit(poles, p2, wu, wc, pm_deg, zeta, _amplitudes(samples, roots)[1])


def fit_zero_loop(waveform: Waveform, start: float, end: float, step: Step, level: float, size: float,
                  two_mode_share: float) -> ZeroFit:
    """Fit a constant and three modes from start to end, and read the loop with a zero off their poles and residues."""
    source = waveform.source
    poles, roots, _, samples = _sample_modes(waveform, start, end, 3)
    weights, residual = _amplitudes(samples, roots)
    if residual > MODEL_SHARE:
        raise BenchError(f"{source}: the two-mode fit leaves {two_mode_share:.1%} and the three-mode fit "
                         f"{residual:.1%} of the response unexplained (RMS), more than {MODEL_SHARE:.0%}, so the "
                         "response is neither a two-pole loop nor a loop with a zero")

    # Carry each mode's amplitude back to the step, where the response starts
    residues = [weight * cmath.exp(pole * (step.time - start))
                for pole, weight in zip(poles, _mode_weights(roots, weights))]
    return read_zero_loop(poles, residues, weights[0] - level, size, residual, two_mode_share, source)


def read_zero_loop(poles: tuple[complex, ...], residues: list[complex], constant: float, size: float,
                   residual: float, two_mode_share: float, source: str) -> ZeroFit:
    """The loop T = K(s) / ((s + p2) P(s)) that three closed-loop poles and their step residues determine.

    The response is constant / s + sum of r / (s - pole) = P(s) / (s D(s)), with D the closed-loop polynomial.
    """
    # Demand modes that start from the level before the step, as V(VBP) on its capacitance does
    start = constant + sum(residues).real
    if abs(start) > MODEL_SHARE * size:
        raise BenchError(f"{source}: the two-mode fit leaves {two_mode_share:.1%} of the response unexplained, and "
                         f"the three modes carried back to the step leave {abs(start) / size:.1%} of it there, more "
                         f"than {MODEL_SHARE:.0%}, so faster modes hold the rise and the residues determine no loop")

    # Build the response's numerator P(s) from the residues, P(pole) = r pole D'(pole)
    n2 = sum(r * s for r, s in zip(residues, poles)).real
    n1 = -sum(r * s * (sum(poles) - s) for r, s in zip(residues, poles)).real
    n0 = sum(r * s * math.prod(poles[:index] + poles[index + 1:])
             for index, (r, s) in enumerate(zip(residues, poles))).real
    scale = max(abs(pole) for pole in poles)
    if not abs(n2) * scale * scale > 1e-9 * (abs(n1) * scale + abs(n0)):
        raise BenchError(f"{source}: the three-mode fit gives the response no second zero, so it determines no "
                         "loop with a zero")
    p_one, p_zero = n1 / n2, n0 / n2

    # Take VBP's own pole p2 and the loop's numerator K(s) = D(s) - (s + p2) P(s)
    e1 = -sum(poles).real
    e2 = sum(poles[i] * poles[j] for i in range(3) for j in range(i + 1, 3)).real
    e3 = -math.prod(poles).real
    p2 = e1 - p_one
    k1 = e2 - p_zero - p2 * p_one
    k0 = e3 - p2 * p_zero

    def loop_gain(s: complex) -> complex:
        return (k1 * s + k0) / ((s + p2) * (s * s + p_one * s + p_zero))

    # Refuse a loop that is not a dominant pole, VBP's pole and a third pole, with negative feedback
    dominant, third = sorted((-root for root in _quadratic_roots(p_one, p_zero)), key=abs)
    named = ", ".join(_pole(-pole) for pole in (dominant, complex(p2), third))
    if dominant.imag != 0 or p2 <= 0 or third.real <= 0 or k0 <= 0:
        raise BenchError(f"{source}: the three-mode fit reads loop poles at {named} and K(0) = {k0:.3g}, not a "
                         "negative-feedback loop of three poles in the left half plane, so it determines no loop "
                         "with a zero")
    wc = _crossover(loop_gain, poles, source)

    # Take a dominant pole this near the origin as the integrator, whichever side the fit puts it
    if dominant.real < -ORIGIN_SHARE * wc:
        raise BenchError(f"{source}: the three-mode fit reads the dominant loop pole at {_pole(-dominant)}, in the "
                         f"right half plane beyond {ORIGIN_SHARE:.1%} of crossover, so it determines no stable loop")

    # Refuse a third pole below crossover, which is a doublet that settles slower than the margin says
    if third.real < wc:
        raise BenchError(f"{source}: the two-mode fit leaves {two_mode_share:.1%} of the response unexplained, and "
                         f"the three-mode fit reads the third loop pole at {third.real / (2 * math.pi):.4g} Hz, "
                         f"below the crossover at {wc / (2 * math.pi):.4g} Hz, a doublet that the margin does not "
                         "describe")

    pm_deg = (180 + math.degrees(cmath.phase(loop_gain(1j * wc))) + 180) % 360 - 180
    zero = k0 / k1 if k1 != 0 else math.inf
    return ZeroFit(tuple(poles), (dominant.real, p2, third.real), zero, wc, pm_deg, _damping(poles, wc), residual)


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


# Prony's linear prediction

def _sample_modes(waveform: Waveform, start: float, end: float, order: int):
    """The fitted poles in rad/s, their roots z, the sample step and the samples, for two or three modes."""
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
        roots = _predict(samples, source) if order == 2 else _predict_three(samples, source)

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
        last_step, step = step, wanted
        if settled:
            return poles, roots, last_step, samples
    listed = " and ".join(_pole(pole) for pole in poles)
    raise BenchError(f"{source}: the fit's sampling did not settle in {PASSES} passes (poles {listed})")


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
    return _quadratic_roots(-a, -b)


def _predict_three(samples: list[float], source: str) -> tuple[complex, complex, complex]:
    """The three roots z of the prediction d[k+3] = a d[k+2] + b d[k+1] + c d[k] on the differenced samples."""
    differences = [after - before for before, after in zip(samples, samples[1:])]

    # Solve the normal equations of the least squares
    rows = [(differences[k + 2], differences[k + 1], differences[k]) for k in range(len(differences) - 3)]
    targets = differences[3:]
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * y for row, y in zip(rows, targets)) for i in range(3)]
    coefficients = _solve(matrix, vector)
    scale = math.prod(matrix[i][i] for i in range(3))
    if coefficients is None or not abs(_determinant(matrix)) > 1e-12 * scale:
        raise BenchError(f"{source}: the response holds no three modes to fit (the prediction is singular)")
    a, b, c = coefficients

    # Find the real root of z^3 - a z^2 - b z - c by bisection, then the pair of the quotient
    def cubic(z: float) -> float:
        return ((z - a) * z - b) * z - c

    low, high = -1 - max(abs(a), abs(b), abs(c)), 1 + max(abs(a), abs(b), abs(c))
    for _ in range(200):
        middle = (low + high) / 2
        if cubic(middle) < 0:
            low = middle
        else:
            high = middle
    real = (low + high) / 2
    linear = real - a
    return (complex(real), *_quadratic_roots(linear, real * linear - b))


def _quadratic_roots(linear: float, constant: float) -> tuple[complex, complex]:
    """The roots of z^2 + linear z + constant, real ones as real numbers, the larger or the upper one first."""
    discriminant = linear * linear - 4 * constant
    if discriminant >= 0:
        root = math.sqrt(discriminant)
        return complex((-linear + root) / 2), complex((-linear - root) / 2)
    root = math.sqrt(-discriminant)
    return complex(-linear / 2, root / 2), complex(-linear / 2, -root / 2)


def _amplitudes(samples: list[float], roots: tuple[complex, ...]) -> tuple[list[float], float]:
    """The best constant and mode weights for these roots, and the RMS of what they leave over that of the modes."""
    # Build real bases, Re and Im of z^k for a pair
    count = len(samples)
    bases = [[1.0] * count]
    for root in roots:
        if root.imag > 0:
            powers = [root ** k for k in range(count)]
            bases += [[p.real for p in powers], [p.imag for p in powers]]
        elif root.imag == 0:
            bases.append([root.real ** k for k in range(count)])

    # Solve the normal equations
    matrix = [[sum(u * v for u, v in zip(row, column)) for column in bases] for row in bases]
    target = [sum(u * y for u, y in zip(row, samples)) for row in bases]
    weights = _solve(matrix, target)
    if weights is None:
        return [], math.inf
    model = [sum(w * basis[k] for w, basis in zip(weights, bases)) for k in range(count)]
    left = sum((y - m) ** 2 for y, m in zip(samples, model))
    moved = sum((y - weights[0]) ** 2 for y in samples)
    return weights, (math.sqrt(left / moved) if moved > 0 else math.inf)


def _mode_weights(roots: tuple[complex, ...], weights: list[float]) -> list[complex]:
    """Each root's complex weight w, so that the modes are the sum of w z^k, from the real bases' weights."""
    found, index = [], 1
    for root in roots:
        if root.imag == 0:
            found.append(complex(weights[index]))
            index += 1
        elif root.imag > 0:
            found.append(complex(weights[index], -weights[index + 1]) / 2)
            index += 2
        else:
            found.append(None)

    # Give the lower root of a pair the conjugate of the upper one's weight
    for at, root in enumerate(roots):
        if root.imag < 0:
            found[at] = next(weight.conjugate() for other, weight in zip(roots, found)
                             if other == root.conjugate())
    return found


def _determinant(matrix: list[list[float]]) -> float:
    """The determinant of a 3 x 3 matrix."""
    (a, b, c), (d, e, f), (g, h, i) = matrix
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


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


# Read the loop with a zero

def _crossover(loop_gain, poles: tuple[complex, ...], source: str) -> float:
    """The one frequency in rad/s where |T| falls through 1, found on a grid and then by bisection."""
    low = min(abs(pole) for pole in poles) / CROSSOVER_REACH
    high = max(abs(pole) for pole in poles) * CROSSOVER_REACH
    count = int(CROSSOVER_GRID * math.log10(high / low)) + 1
    grid = [low * (high / low) ** (index / (count - 1)) for index in range(count)]
    above = [abs(loop_gain(1j * w)) > 1 for w in grid]

    # Demand one crossing, from above 1 to below it
    crossings = [index for index in range(count - 1) if above[index] != above[index + 1]]
    if not above[0] or above[-1] or len(crossings) != 1:
        raise BenchError(f"{source}: the loop read from three modes crosses a gain of 1 {len(crossings)} times "
                         f"between {low / (2 * math.pi):.3g} and {high / (2 * math.pi):.3g} Hz, so it has no one "
                         "crossover and margin")
    low, high = grid[crossings[0]], grid[crossings[0] + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(1j * middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _damping(poles: tuple[complex, ...], wc: float) -> float:
    """The damping of the closed-loop pair, or for real poles that of the two nearest crossover."""
    for pole in poles:
        if pole.imag > 0:
            return -pole.real / abs(pole)
    first, second = sorted(poles, key=lambda pole: abs(math.log(abs(pole) / wc)))[:2]
    return -(first + second).real / (2 * math.sqrt((first * second).real))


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
