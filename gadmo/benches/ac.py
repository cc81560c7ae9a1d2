"""Figures of the bgr500 AC benches: supply rejection and output noise."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from gadmo.benches import BenchError, dc

# Supply rejection at these frequencies, -20 log10 |v(vref)/v(vdd)|
PSRR_FILE = "psrr_ac.txt"
PSRR_MARKER = "psrr_op"
PSRR_AT_HZ = {"psrr_1k_db": 1e3, "psrr_100_db": 100.0, "psrr_10k_db": 1e4}

# Output noise of VREF over the band of the noise row
NOISE_SPECTRUM_FILE = "noise_spectrum.txt"
NOISE_TOTALS_FILE = "noise_totals.txt"
NOISE_MARKER = "noise_op"
NGSPICE_TOTAL_MARKER = "noise_total_v2"
BAND_HZ = (0.1, 10.0)

# Demand at least this many points a decade inside the band, since the deck writes 20
MIN_POINTS_PER_DECADE = 10

# Refuse a device whose integrated contribution is negative by more than this share of the total power
NEGATIVE_SHARE = 1e-6

# Print ngspice's own integral only within this share of ours, and refuse the run beyond it
AGREEMENT = 0.01

# Allow rounding in the frequencies that wrdata writes
FREQUENCY_SLACK = 1e-6

# Name the total entry of the noise totals, which holds each device and generator after it
TOTAL = "onoise_total"


@dataclass(frozen=True)
class Response:
    """The magnitude of v(vref)/v(vdd) against frequency, read from one wrdata file."""

    frequencies: list[float]
    ratios: list[float]
    source: str


@dataclass(frozen=True)
class Spectrum:
    """The output noise density in V/sqrt(Hz) against frequency, read from one wrdata file."""

    frequencies: list[float]
    densities: list[float]
    source: str


def _data_lines(path: Path, what: str):
    """The numbered data lines of a wrdata file, as words, skipping blank lines and comment lines that begin with #."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} at {path}")
    for at, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words and not words[0].startswith("#"):
            yield at, line, words


def _rising(path: Path, at: int, frequency: float, frequencies: list[float]):
    """Refuse a frequency that is not positive or does not rise from the one before."""
    if frequency <= 0:
        raise BenchError(f"{path} line {at}: frequency {frequency:g} Hz is not positive")
    if frequencies and frequency <= frequencies[-1]:
        raise BenchError(f"{path} line {at}: frequency {frequency:g} Hz does not rise from {frequencies[-1]:g} Hz")


# Supply rejection

def read_response(path: Path) -> Response:
    """Read the wrdata file of v(vref) and v(vdd): frequency, real and imaginary part of each, six columns a line."""
    frequencies, ratios = [], []
    for at, line, words in _data_lines(path, "AC response"):
        if len(words) != 6:
            raise BenchError(f"{path} line {at}: expected frequency, v(vref) and v(vdd) as six columns, "
                             f"found '{line.strip()[:80]}'")
        values = [dc.number(word, f"{path} line {at}") for word in words]
        frequency, vref_re, vref_im, again, vdd_re, vdd_im = values

        # Hold both vectors to one frequency
        if not math.isclose(frequency, again, rel_tol=FREQUENCY_SLACK):
            raise BenchError(f"{path} line {at}: v(vref) at {frequency:g} Hz and v(vdd) at {again:g} Hz")
        _rising(path, at, frequency, frequencies)
        supply = math.hypot(vdd_re, vdd_im)
        if supply <= 0:
            raise BenchError(f"{path} line {at}: v(vdd) is 0 at {frequency:g} Hz, so there is no ratio")
        frequencies.append(frequency)
        ratios.append(math.hypot(vref_re, vref_im) / supply)
    if len(frequencies) < 2:
        raise BenchError(f"{path} holds {len(frequencies)} frequency points, too few for a response")
    return Response(frequencies, ratios, str(path))


def psrr_db(response: Response, frequency: float) -> float:
    """-20 log10 |v(vref)/v(vdd)| at one frequency, interpolated in dB against log frequency."""
    freqs = response.frequencies
    if not freqs[0] * (1 - FREQUENCY_SLACK) <= frequency <= freqs[-1] * (1 + FREQUENCY_SLACK):
        raise BenchError(f"{response.source}: {frequency:g} Hz lies outside the sweep ({freqs[0]:g} to {freqs[-1]:g} Hz)")

    def db(index):
        ratio = response.ratios[index]
        if ratio <= 0:
            raise BenchError(f"{response.source}: v(vref) is 0 at {freqs[index]:g} Hz, so the rejection is unbounded")
        return -20 * math.log10(ratio)

    # Take a point that falls on the frequency, else interpolate between the two around it
    for index, point in enumerate(freqs):
        if math.isclose(point, frequency, rel_tol=FREQUENCY_SLACK):
            return db(index)
    upper = next(index for index, point in enumerate(freqs) if point > frequency)
    lower = upper - 1
    share = math.log(frequency / freqs[lower]) / math.log(freqs[upper] / freqs[lower])
    return db(lower) + share * (db(upper) - db(lower))


def psrr_figures(text: str, folder: Path) -> dict[str, float]:
    """psrr_1k_db and the rejection at 100 Hz and 10 kHz, from a run's log and the response in its folder."""
    if errors := dc.ngspice_errors(text):
        raise BenchError(f"psrr: ngspice reported an error: {errors[0]}")
    dc.operating_point(text, "psrr", PSRR_MARKER)
    response = read_response(Path(folder) / PSRR_FILE)
    return {name: psrr_db(response, frequency) for name, frequency in PSRR_AT_HZ.items()}


# Output noise

def read_spectrum(path: Path) -> Spectrum:
    """Read the wrdata file of the output noise density: frequency and V/sqrt(Hz), two columns a line."""
    frequencies, densities = [], []
    for at, line, words in _data_lines(path, "noise spectrum"):
        if len(words) != 2:
            raise BenchError(f"{path} line {at}: expected frequency and noise density, found '{line.strip()[:80]}'")
        frequency = dc.number(words[0], f"{path} line {at}: frequency")
        density = dc.number(words[1], f"{path} line {at}: noise density")
        _rising(path, at, frequency, frequencies)
        if density < 0:
            raise BenchError(f"{path} line {at}: the noise density {density:g} V/sqrt(Hz) at {frequency:g} Hz is negative")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise BenchError(f"{path} holds {len(frequencies)} frequency points, too few for a spectrum")
    return Spectrum(frequencies, densities, str(path))


def band_power(spectrum: Spectrum, band: tuple[float, float] = BAND_HZ) -> float:
    """The integral of the squared density over the band in V^2, by trapezoids in frequency.

    Points outside the band do not count. The power at each band edge is interpolated linearly
    between the points around it, and the spectrum must span the whole band.
    """
    low, high = band
    freqs, powers = spectrum.frequencies, [density ** 2 for density in spectrum.densities]

    # Demand the whole band, and enough points inside it
    if freqs[0] > low * (1 + FREQUENCY_SLACK) or freqs[-1] < high * (1 - FREQUENCY_SLACK):
        raise BenchError(f"{spectrum.source}: the spectrum runs from {freqs[0]:g} to {freqs[-1]:g} Hz, "
                         f"so it does not span the band of {low:g} to {high:g} Hz")
    inside = [index for index, frequency in enumerate(freqs)
              if low * (1 - FREQUENCY_SLACK) <= frequency <= high * (1 + FREQUENCY_SLACK)]
    needed = math.ceil(MIN_POINTS_PER_DECADE * math.log10(high / low)) + 1
    if len(inside) < needed:
        raise BenchError(f"{spectrum.source}: {len(inside)} points inside {low:g} to {high:g} Hz, too few for the "
                         f"integral (at least {needed}, {MIN_POINTS_PER_DECADE} a decade)")

    def power_at(frequency):
        for index in range(1, len(freqs)):
            if freqs[index] >= frequency:
                share = (frequency - freqs[index - 1]) / (freqs[index] - freqs[index - 1])
                return powers[index - 1] + share * (powers[index] - powers[index - 1])
        return powers[-1]

    # Clip the spectrum to the band, then sum the trapezoids
    points = [(low, power_at(low))]
    points += [(freqs[index], powers[index]) for index in range(len(freqs)) if low < freqs[index] < high]
    points.append((high, power_at(high)))
    return sum((f2 - f1) * (p1 + p2) / 2 for (f1, p1), (f2, p2) in zip(points, points[1:]))


def read_totals(path: Path) -> dict[str, float]:
    """The integrated output noise of every device and generator, in V^2, from ngspice's 'print all' of noise2."""
    totals = {}
    for at, line, words in _data_lines(path, "noise totals"):
        # Skip the input-referred totals, which mean nothing with VDD as the input
        if words[0].startswith("inoise_total"):
            continue
        if len(words) != 3 or words[1] != "=" or not words[0].startswith(TOTAL):
            raise BenchError(f"{path} line {at}: expected 'onoise_total... = number', found '{line.strip()[:80]}'")
        if words[0] in totals:
            raise BenchError(f"{path} line {at}: {words[0]} appears twice")
        totals[words[0]] = dc.number(words[2], f"{path} line {at}: {words[0]}")
    if TOTAL not in totals:
        raise BenchError(f"{path} holds no '{TOTAL}' line, so the noise analysis did not finish")
    if len(totals) < 2:
        raise BenchError(f"{path} holds no device contributions (was the deck's noise line given points per summary?)")
    return totals


def check_contributions(totals: dict[str, float], source: str = NOISE_TOTALS_FILE):
    """Refuse a total that is not positive, and any device or generator whose integrated contribution is negative."""
    total = totals[TOTAL]
    negative = {name: value for name, value in totals.items()
                if name != TOTAL and value < -NEGATIVE_SHARE * max(total, 0.0)}
    if negative:
        # Name a generator rather than its device where both are as negative
        name, value = min(negative.items(), key=lambda item: (item[1], not _split(item[0], totals)[1]))
        share = f" ({100 * value / total:.3g}% of the total)" if total > 0 else ""
        raise BenchError(f"{source}: {len(negative)} negative noise contributions, the largest "
                         f"{_device(name, totals)} with {value:.4g} V^2{share}, "
                         "so the model gives a negative noise and the figure would read low")
    if total <= 0:
        raise BenchError(f"{source}: the integrated output noise {total:g} V^2 is not positive")


def largest_contributions(totals: dict[str, float], count: int = 3) -> list[tuple[str, float]]:
    """The schematic devices with the largest shares of the output noise power, with series units taken together."""
    groups = {}
    for name, value in totals.items():
        if name == TOTAL or _split(name, totals)[1]:
            continue
        found = re.search(r"xdut\.x([^.]+)", name)
        group = re.sub(r"_\d+$", "", found[1]).upper() if found else _device(name, totals)
        groups[group] = groups.get(group, 0.0) + value
    ranked = sorted(groups.items(), key=lambda item: -item[1])
    return [(group, value / totals[TOTAL]) for group, value in ranked[:count]]


def noise_figures(text: str, folder: Path) -> dict[str, float]:
    """vn_uvrms over the band, and ngspice's own integral, which must agree with it, from a run's log and files."""
    if errors := dc.ngspice_errors(text):
        raise BenchError(f"noise: ngspice reported an error: {errors[0]}")
    dc.operating_point(text, "noise", NOISE_MARKER)
    folder = Path(folder)

    # Rule out a negative contribution before taking any figure
    totals = read_totals(folder / NOISE_TOTALS_FILE)
    check_contributions(totals, str(folder / NOISE_TOTALS_FILE))

    # Integrate the spectrum
    power = band_power(read_spectrum(folder / NOISE_SPECTRUM_FILE))
    values = {"vn_uvrms": 1e6 * math.sqrt(power)}

    # Hold ngspice's own integral to ours
    marked = [line.split() for line in text.splitlines() if line.split()[:1] == [NGSPICE_TOTAL_MARKER]]
    if len(marked) != 1 or len(marked[0]) != 2:
        raise BenchError(f"noise: expected one '{NGSPICE_TOTAL_MARKER} V2' line, found {len(marked)}")
    theirs = dc.number(marked[0][1], f"noise: {NGSPICE_TOTAL_MARKER}")
    if theirs <= 0:
        raise BenchError(f"noise: ngspice's integral {theirs:g} V^2 is not positive")
    ngspice_uvrms = 1e6 * math.sqrt(theirs)
    if abs(ngspice_uvrms - values["vn_uvrms"]) > AGREEMENT * values["vn_uvrms"]:
        raise BenchError(f"noise: ngspice integrates {ngspice_uvrms:.4g} uV rms and the spectrum gives "
                         f"{values['vn_uvrms']:.4g} uV rms, more than {100 * AGREEMENT:g}% apart")
    values["vn_ngspice_uvrms"] = ngspice_uvrms
    return values


FIGURES = {"psrr": psrr_figures, "noise": noise_figures}


def figures(bench: str, text: str, folder: Path) -> dict[str, float]:
    """The figures of the psrr or noise bench, from its log and the files in its run folder."""
    return FIGURES[bench](text, folder)


def _split(name: str, totals: dict[str, float]) -> tuple[str, str]:
    """A totals entry as its device entry and its generator, which is empty for the device's own entry.

    ngspice names a generator after its device, as DEVICE.id for a MOS and DEVICE_ib for a BJT.
    """
    for separator in (".", "_"):
        head, _, tail = name.rpartition(separator)
        if head and head != TOTAL and head in totals:
            return head, tail
    return name, ""


def _device(name: str, totals: dict[str, float]) -> str:
    """A totals entry as a readable device and generator, such as 'xdut.xmsn_0 (id)'."""
    device, generator = _split(name, totals)
    body = device[len(TOTAL):].lstrip("._")
    body = re.sub(r"^[mqr]\.", "", body)
    body = re.sub(r"\.[mq]sky130\w*$", "", body)
    return body + (f" ({generator})" if generator else "")
