"""bgr500 loop bench tests."""

import dataclasses
import json
import math
import re
from pathlib import Path

import pytest

from gadmo import cli
from gadmo.benches import BenchError, loop

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
DECK = ROOT / "benches" / "bgr500_loop.sp"
FACTS = json.loads((CASES / "facts.json").read_text())["cases"]


def step_of(name: str) -> loop.Step:
    facts = FACTS[name]
    return loop.Step(facts["step_s"], facts["current_a"], facts["window_s"])


def read(name: str) -> dict[str, float]:
    values = loop.measure(loop.read_waveform(CASES / name), step_of(name))
    print(f"{name}: " + ", ".join(f"{key} {value:.5g}" for key, value in values.items()))
    return values


def edited(name: str, change) -> loop.Waveform:
    """A case's waveform with change(time, value) applied to every point."""
    waveform = loop.read_waveform(CASES / name)
    values = [change(time, value) for time, value in zip(waveform.times, waveform.values)]
    return dataclasses.replace(waveform, values=values)


def refused(waveform: loop.Waveform, step: loop.Step, message: str):
    with pytest.raises(BenchError, match=message) as caught:
        loop.measure(waveform, step)
    print(f"refused: {caught.value}")


# Loops either side of the 45 degree row

def test_loop_just_past_45_degrees_reads_above():
    values = read("pm45p5.txt")
    assert 45 < values["pm_deg"] == pytest.approx(45.5, abs=1)
    assert values["ugf_hz"] == pytest.approx(30e3, rel=0.02)


def test_loop_just_short_of_45_degrees_reads_below():
    values = read("pm44p5.txt")
    assert 45 > values["pm_deg"] == pytest.approx(44.5, abs=1)
    assert values["ugf_hz"] == pytest.approx(30e3, rel=0.02)


# One loop at every size and sign of response

@pytest.mark.parametrize("name", ["scale_1uv.txt", "scale_100mv.txt", "push.txt"])
def test_size_and_sign_of_the_response_leave_the_margin(name):
    reference, values = read("pull.txt"), read(name)
    assert reference["pm_deg"] == pytest.approx(60, abs=1)
    assert values["pm_deg"] == pytest.approx(reference["pm_deg"], abs=0.05)
    assert values["ugf_hz"] == pytest.approx(reference["ugf_hz"], rel=0.002)
    assert values["ring_ratio"] == pytest.approx(reference["ring_ratio"], abs=0.002)


# Two real poles, either mode the larger, in either order

@pytest.mark.parametrize("name", ["overdamped_slow_larger.txt", "overdamped_slow_larger_swapped.txt",
                                  "overdamped_fast_larger.txt", "overdamped_fast_larger_swapped.txt"])
def test_overdamped_loop_reads_80_degrees(name):
    values = read(name)
    assert values["pm_deg"] == pytest.approx(80, abs=1)
    assert values["ugf_hz"] == pytest.approx(30e3, rel=0.02)
    assert values["zeta"] > 1 and "ring_ratio" not in values


# A strong ring and a loop near 70 degrees

def test_strong_ring_reads_30_degrees_and_its_ring():
    values = read("ring30.txt")
    assert values["pm_deg"] == pytest.approx(30, abs=1)
    assert values["ugf_hz"] == pytest.approx(30e3, rel=0.02)
    assert values["ring_ratio"] == pytest.approx(FACTS["ring30.txt"]["ring_ratio"], abs=0.01)


def test_loop_near_70_degrees_gives_no_ring_too_small_to_read():
    # Expect no ring_ratio, since the second excursion is 0.03% of the response, under the 0.2% turn
    values = read("pm70.txt")
    assert values["pm_deg"] == pytest.approx(70, abs=1)
    assert values["ugf_hz"] == pytest.approx(60e3, rel=0.02)
    assert "ring_ratio" not in values


# Loops beyond the model, as the module's docstring states them

@pytest.mark.parametrize("name, low, high", [("third_pole_5x.txt", 1, 0), ("third_pole_1p5x.txt", 4, 0),
                                             ("doublet_1p1.txt", 0, 1)])
def test_third_pole_and_small_doublet_read_near_the_true_margin(name, low, high):
    true, values = FACTS[name]["pm_deg"], read(name)
    print(f"true margin {true:.2f} degrees at {FACTS[name]['ugf_hz']:.0f} Hz")
    assert true - low <= values["pm_deg"] <= true + high + 0.1
    assert values["ugf_hz"] == pytest.approx(FACTS[name]["ugf_hz"], rel=0.15)


def test_wide_doublet_is_refused():
    refused(loop.read_waveform(CASES / "doublet_1p3.txt"), step_of("doublet_1p3.txt"), "unexplained")


# The bench's own limits, a case each side

@pytest.mark.parametrize("share, passes", [(1 / 1001, True), (1 / 999, False)])
def test_noise_floor_limit(share, passes):
    # Wiggle the level before the step by a share of the 0.2 mV response, peak to peak
    size = 2e-4
    waveform = edited("pull.txt", lambda time, value: value + (size * share / 2 * (-1) ** round(time * 1e9)
                                                                if time < 20e-6 else 0.0))
    if passes:
        assert loop.measure(waveform, step_of("pull.txt"))["pm_deg"] == pytest.approx(60, abs=0.1)
    else:
        refused(waveform, step_of("pull.txt"), "too small")


@pytest.mark.parametrize("share, passes", [(0.009, True), (0.011, False)])
def test_settling_limit(share, passes):
    # Ramp the last tenth of the window by a share of the response
    start = 380e-6
    waveform = edited("pull.txt", lambda time, value: value - 2e-4 * share * max(time - start, 0) / 40e-6)
    if passes:
        assert loop.measure(waveform, step_of("pull.txt"))["pm_deg"] == pytest.approx(60, abs=1)
    else:
        refused(waveform, step_of("pull.txt"), "has not settled")


@pytest.mark.parametrize("share, passes", [(0.052, True), (0.058, False)])
def test_unexplained_share_limit(share, passes):
    # Add a second ring at 90 kHz, which leaves 4.7% and 5.3% of the response unexplained
    def change(time, value):
        age = time - 20e-6
        return value + (share * 2e-4 * math.exp(-age / 30e-6) * math.sin(2 * math.pi * 90e3 * age) if age > 0 else 0)

    waveform = edited("pull.txt", change)
    if passes:
        assert loop.measure(waveform, step_of("pull.txt"))["pm_deg"] == pytest.approx(60, abs=3)
    else:
        refused(waveform, step_of("pull.txt"), "unexplained")


# Responses that must fail

def test_response_that_never_settles_fails():
    refused(loop.read_waveform(CASES / "never_settles.txt"), step_of("never_settles.txt"), "has not settled")


def test_growing_response_fails():
    refused(loop.read_waveform(CASES / "growing.txt"), step_of("growing.txt"), "right half plane")


def test_response_too_small_for_its_printed_digits_fails():
    waveform = loop.read_waveform(CASES / "too_small.txt")
    print(f"printed resolution {waveform.resolution:g} V")
    assert waveform.resolution == pytest.approx(1e-8)
    refused(waveform, step_of("too_small.txt"), "too small")


def test_response_against_the_marked_step_fails():
    refused(loop.read_waveform(CASES / "pull.txt"), dataclasses.replace(step_of("pull.txt"), current=1e-9),
            "against the step")


def test_waveform_that_ends_before_the_window_fails(tmp_path):
    lines = (CASES / "pull.txt").read_text().splitlines()
    path = tmp_path / "truncated.txt"
    path.write_text("\n".join(line for line in lines if line.startswith("#") or float(line.split()[0]) < 400e-6) + "\n")
    refused(loop.read_waveform(path), step_of("pull.txt"), "truncated")


def test_waveform_without_a_level_before_the_step_fails(tmp_path):
    lines = (CASES / "pull.txt").read_text().splitlines()
    path = tmp_path / "late.txt"
    path.write_text("\n".join(line for line in lines if line.startswith("#") or float(line.split()[0]) >= 20e-6) + "\n")
    refused(loop.read_waveform(path), step_of("pull.txt"), "no level before the step")


def test_waveform_too_short_fails(tmp_path):
    lines = [line for line in (CASES / "pull.txt").read_text().splitlines() if not line.startswith("#")]
    path = tmp_path / "sparse.txt"
    path.write_text("\n".join(lines[::40]) + "\n" + lines[-1] + "\n")
    refused(loop.read_waveform(path), step_of("pull.txt"), "fewer than 100")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        loop.read_waveform(tmp_path / loop.WAVEFORM)


@pytest.mark.parametrize("text", ["", "# no data\n", " 0.0e+00  1.24e+00 \n"])
def test_empty_waveform_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match="too few"):
        loop.read_waveform(path)


@pytest.mark.parametrize("line, message", [
    (" 1.0e-05 abc", "not a number"),
    (" 1.0e-05 nan", "not a finite number"),
    (" 1.0e-05", "expected time and V"),
    (" 1.0e-05 1.24 1.24", "expected time and V"),
    (" 0.5e-09 1.24", "runs backwards"),
])
def test_garbled_waveform_fails(tmp_path, line, message):
    text = (CASES / "pull.txt").read_text().splitlines()
    text.insert(8, line)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError, match=message):
        loop.read_waveform(path)


# The post step on a run folder

OPERATING = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nloop_op 0.4996 -1.703e-06\n"
MARKER = "loop_run 20e-6 -1e-9 400e-6\n"


def _run_folder(tmp_path, log=OPERATING + MARKER):
    (tmp_path / loop.WAVEFORM).write_text((CASES / "pull.txt").read_text())
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_post_step_prints_the_figures(tmp_path, capsys):
    folder = _run_folder(tmp_path)
    assert cli.main(["bench", "loop", "--log", str(folder / "run.log")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(60, abs=0.1)
    assert float(figures["ugf_hz"]) == pytest.approx(30e3, rel=0.01)
    assert "zeta" in figures and "ring_ratio" in figures


@pytest.mark.parametrize("log, message", [
    ("", "is empty"),
    (OPERATING + "Note: Simulation executed from .control section\n", "expected one 'loop_run' line, found 0"),
    (OPERATING + MARKER + MARKER, "found 2"),
    (OPERATING + "loop_run 20e-6 -1e-9\n", "is not 'loop_run"),
    (OPERATING + "loop_run 20e-6 -1n 400e-6\n", "not a number"),
    (OPERATING + "loop_run 20e-6 0 400e-6\n", "other than 0"),
    (OPERATING + "loop_run 20e-6 -1e-9 0\n", "longer than 0 s"),
    ("Error: no such vector vbp\n" + OPERATING + MARKER, "ngspice reported"),
    (MARKER, "expected one loop_op line, found 0"),
])
def test_post_step_refuses_a_broken_log(tmp_path, capsys, log, message):
    folder = _run_folder(tmp_path, log=log)
    assert cli.main(["bench", "loop", "--log", str(folder / "run.log")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_post_step_voids_a_dead_core(tmp_path, capsys):
    dead = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nloop_op 0.0213 -4.1e-09\n" + MARKER
    folder = _run_folder(tmp_path, log=dead)
    assert cli.main(["bench", "loop", "--log", str(folder / "run.log")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "outside 0.4 to 0.6 V" in error


def test_post_step_refuses_a_missing_waveform(tmp_path, capsys):
    (tmp_path / "run.log").write_text(OPERATING + MARKER)
    assert cli.main(["bench", "loop", "--log", str(tmp_path / "run.log")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "no waveform" in error


# The deck

def test_deck_marks_the_step_that_it_makes():
    text = DECK.read_text()
    echoed = "\n".join(re.findall(r'^echo "(loop_run [^"]*)"', text, re.M))
    step = loop.read_step(echoed)
    print(f"deck marks {step}")
    assert step == loop.Step(20e-6, -1e-9, 400e-6)

    # Hold the source, parameters, window and file to the marker
    assert "Istep 0 vbp pwl(0 0 {t0} 0 {t0 + 10n} {step})" in text
    assert ".param t0=20u step=-1n" in text
    assert "tran 0.2u 420u" in text
    assert f"wrdata {loop.WAVEFORM} v(vbp)" in text and "set numdgt=12" in text
    assert "XDUT vdd 0 vref vptat vbp bgr500" in text and "Vdd vdd 0 {vdd}" in text and "Cload vref 0 2p" in text
    assert ".option reltol=1e-6" in text


def test_generated_cases_say_so():
    for path in sorted(CASES.glob("*.txt")):
        assert "Generated by tests/cases/loop/make_responses.py" in path.read_text().splitlines()[1], path.name
        assert path.name in FACTS, path.name
    print(f"{len(FACTS)} cases")


# Loops with a zero, read from three modes

def exact_modes(zero_share: float, p2_share: float, p3_share: float, dominant_share: float = 0.0,
                wc: float = 2 * math.pi * 30e3) -> tuple[list[complex], list[complex], float]:
    """Closed-loop poles, step residues and final value of the loop wu p2 p3 (1 + s/z) / ((s + p1)(s + p2)(s + p3)).

    wu is set so that the integrator loop crosses at wc. The response is P(s) / (s D(s)) with P = (s + p1)(s + p3).
    """
    zero, p2, p3, p1 = zero_share * wc, p2_share * wc, p3_share * wc, dominant_share * wc
    wu = abs(1j * wc * (1 + 1j * wc / p2) * (1 + 1j * wc / p3) / (1 + 1j * wc / zero))
    k0 = wu * p2 * p3
    k1 = k0 / zero
    p_one, p_zero = p1 + p3, p1 * p3
    cubic = [1, p2 + p_one, p2 * p_one + p_zero + k1, p2 * p_zero + k0]

    # Find the roots of the cubic by Durand-Kerner iteration
    poles = [wc * (0.4 + 0.9j) ** index for index in range(3)]
    for _ in range(500):
        poles = [pole - _value(cubic, pole) / math.prod(pole - other for other in poles if other is not pole)
                 for pole in poles]
    poles = [complex(pole.real, 0) if abs(pole.imag) < 1e-9 * abs(pole) else pole for pole in poles]

    # Take each residue P(pole) / (pole D'(pole))
    residues = [_value([1, p_one, p_zero], pole)
                / (pole * math.prod(pole - other for other in poles if other is not pole)) for pole in poles]
    return poles, residues, p_zero / cubic[3]


def _value(coefficients: list[float], s: complex) -> complex:
    value = 0j
    for coefficient in coefficients:
        value = value * s + coefficient
    return value


def margin_of(zero_share: float, p2_share: float, p3_share: float) -> float:
    """The margin in degrees of the integrator loop that exact_modes builds, which crosses at wc."""
    return 90 + math.degrees(math.atan(1 / zero_share) - math.atan(1 / p2_share) - math.atan(1 / p3_share))


def read_exact(poles, residues, constant, shift: float = 0.0) -> loop.ZeroFit:
    # Shift the final value by a share of the response, and word refusals as after a two-mode fit of 7%
    size = sum(abs(residue) for residue in residues)
    fit = loop.read_zero_loop(tuple(poles), residues, constant + shift * size, size, 0.0, 0.07, "exact")
    print(f"read {fit.pm_deg:.3f} degrees at {fit.wc / (2 * math.pi):.0f} Hz, loop poles "
          + ", ".join(f"{pole / (2 * math.pi):.4g}" for pole in fit.loop_poles) + f" Hz, zeta {fit.zeta:.4f}")
    return fit


@pytest.mark.parametrize("name, above", [("zero_pm46.txt", True), ("zero_pm44.txt", False)])
def test_loop_with_a_zero_reads_its_side_of_45_degrees(name, above):
    # Confirm that two modes leave more than 5% from the first peak, so the bench reads three
    waveform, facts = loop.read_waveform(CASES / name), FACTS[name]
    peak = max(zip(waveform.times, waveform.values), key=lambda point: abs(point[1] - waveform.values[-1]))[0]
    two = loop.fit_modes(waveform, peak, facts["step_s"] + facts["window_s"])
    print(f"two-mode fit from the peak at {peak * 1e6:.2f} us leaves {two.residual:.1%}, "
          f"reads {two.pm_deg:.2f} degrees")
    assert two.residual > loop.MODEL_SHARE

    values = read(name)
    assert (values["pm_deg"] > 45) == above
    assert values["pm_deg"] == pytest.approx(facts["pm_deg"], abs=0.1)
    assert values["ugf_hz"] == pytest.approx(facts["ugf_hz"], rel=0.005)
    assert "ring_ratio" in values


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_loop_with_a_zero_reads_the_same_in_any_pole_order(order):
    poles, residues, constant = exact_modes(0.6, 0.5, 1.2)
    fit = read_exact([poles[i] for i in order], [residues[i] for i in order], constant)
    assert fit.pm_deg == pytest.approx(margin_of(0.6, 0.5, 1.2), abs=1e-6)
    assert fit.wc == pytest.approx(2 * math.pi * 30e3, rel=1e-6)
    assert fit.zero == pytest.approx(0.6 * 2 * math.pi * 30e3, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_three_real_poles_take_the_damping_of_the_two_nearest_crossover(order):
    poles, residues, constant = exact_modes(0.3, 0.3, 10)
    assert all(pole.imag == 0 for pole in poles), poles
    fit = read_exact([poles[i] for i in order], [residues[i] for i in order], constant)
    first, second = sorted(poles, key=lambda pole: abs(math.log(abs(pole) / fit.wc)))[:2]
    assert fit.zeta == pytest.approx(-(first + second).real / (2 * math.sqrt((first * second).real)), rel=1e-9)
    assert fit.zeta > 1


@pytest.mark.parametrize("shift, passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_modes_must_start_from_the_level_before_the_step(shift, passes):
    poles, residues, constant = exact_modes(0.6, 0.5, 1.2)
    if passes:
        assert read_exact(poles, residues, constant, shift).pm_deg == pytest.approx(margin_of(0.6, 0.5, 1.2), abs=1e-6)
    else:
        with pytest.raises(BenchError, match="faster modes hold the rise") as caught:
            read_exact(poles, residues, constant, shift)
        print(f"refused: {caught.value}")


def crossover_of(zero_share: float, p2_share: float, p3_share: float, wc: float = 2 * math.pi * 30e3) -> float:
    """The crossover in rad/s of the loop that exact_modes builds, by bisection on |T| = 1."""
    zero, p2, p3 = zero_share * wc, p2_share * wc, p3_share * wc
    wu = abs(1j * wc * (1 + 1j * wc / p2) * (1 + 1j * wc / p3) / (1 + 1j * wc / zero))
    low, high = wc / 100, wc * 100
    for _ in range(200):
        w = math.sqrt(low * high)
        if abs(wu * (1 + 1j * w / zero) / (1j * w * (1 + 1j * w / p2) * (1 + 1j * w / p3))) > 1:
            low = w
        else:
            high = w
    return w


@pytest.mark.parametrize("share, passes", [(1.02, True), (0.98, False)])
def test_third_pole_must_lie_above_crossover(share, passes):
    # Move the third pole until it sits at this share of the crossover that it gives
    wc = 2 * math.pi * 30e3
    p3 = 1.2
    for _ in range(60):
        p3 = share * crossover_of(0.6, 0.5, p3) / wc
    poles, residues, constant = exact_modes(0.6, 0.5, p3)
    if passes:
        fit = read_exact(poles, residues, constant)
        assert fit.loop_poles[2] / fit.wc == pytest.approx(share, abs=1e-4)
    else:
        with pytest.raises(BenchError, match="a doublet") as caught:
            read_exact(poles, residues, constant)
        print(f"refused: {caught.value}")


@pytest.mark.parametrize("share, passes", [(-0.0009, True), (-0.0011, False)])
def test_dominant_pole_must_not_stray_right_of_the_origin(share, passes):
    # Put the dominant loop pole just right of the origin, by a share of crossover
    poles, residues, constant = exact_modes(0.6, 0.5, 1.2, dominant_share=share)
    if passes:
        # Expect the phase of the pole just right of the origin, atan(0.0009) more margin lost
        expected = margin_of(0.6, 0.5, 1.2) - math.degrees(math.atan(0.0009))
        assert read_exact(poles, residues, constant).pm_deg == pytest.approx(expected, abs=0.01)
    else:
        with pytest.raises(BenchError, match="right half plane beyond") as caught:
            read_exact(poles, residues, constant)
        print(f"refused: {caught.value}")


def test_loop_with_a_zero_and_a_fast_rise_fails():
    # Add a rise of 1 us to a new level, 20% of the response, that is over before the first peak
    size = 2e-4

    def change(time, value):
        age = time - 20e-6
        return value - (0.2 * size * (1 - math.exp(-age / 1e-6)) if age > 0 else 0.0)

    waveform = loop.read_waveform(CASES / "zero_pm46.txt")
    values = [change(time, value) for time, value in zip(waveform.times, waveform.values)]
    refused(dataclasses.replace(waveform, values=values), step_of("zero_pm46.txt"), "faster modes hold the rise")


def test_loop_with_a_zero_and_a_second_ring_fails():
    # Add a ring at 90 kHz of 10% of the response, which neither two nor three modes hold
    # Expect the three-mode fit to give a mode that no continuous response has
    def change(time, value):
        age = time - 20e-6
        return value + (0.1 * 2e-4 * math.exp(-age / 30e-6) * math.sin(2 * math.pi * 90e3 * age) if age > 0 else 0)

    waveform = loop.read_waveform(CASES / "zero_pm46.txt")
    values = [change(time, value) for time, value in zip(waveform.times, waveform.values)]
    refused(dataclasses.replace(waveform, values=values), step_of("zero_pm46.txt"), "no continuous response")


def test_garbled_or_cut_loop_with_a_zero_fails(tmp_path):
    lines = (CASES / "zero_pm46.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:900] + [" 1.0e-05 1.24e+00x"] + lines[900:]) + "\n")
    with pytest.raises(BenchError, match="not a number"):
        loop.read_waveform(garbled)

    # Cut the waveform before the end of the window
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(line for line in lines if line.startswith("#") or float(line.split()[0]) < 300e-6) + "\n")
    refused(loop.read_waveform(cut), step_of("zero_pm46.txt"), "truncated")

    # Take the waveform away
    with pytest.raises(BenchError, match="no waveform"):
        loop.read_waveform(tmp_path / "missing.txt")


def test_third_pole_right_of_the_origin_fails():
    poles, residues, constant = exact_modes(0.6, 0.5, -1.2)
    with pytest.raises(BenchError, match="not a negative-feedback loop of three poles") as caught:
        read_exact(poles, residues, constant)
    print(f"refused: {caught.value}")


def test_loop_that_never_reaches_a_gain_of_1_fails():
    # Put the dominant pole at ten times crossover, so the gain stays under 1
    poles, residues, constant = exact_modes(0.6, 0.5, 1.2, dominant_share=10)
    with pytest.raises(BenchError, match="crosses a gain of 1 0 times") as caught:
        read_exact(poles, residues, constant)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("share, message", [(0.030, "faster modes hold the rise"),
                                            (0.031, "three-mode fit 5.1% of the response unexplained")])
def test_unexplained_share_limit_of_three_modes(share, message):
    # Add a slow ring at 20 kHz, which three modes leave just under and just over 5% of
    # Expect the ring just under the limit to pass the fit and fail the start from the level before the step
    def change(time, value):
        age = time - 20e-6
        return value + (share * 2e-4 * math.exp(-age / 100e-6) * math.sin(2 * math.pi * 20e3 * age) if age > 0 else 0)

    waveform = loop.read_waveform(CASES / "zero_pm46.txt")
    values = [change(time, value) for time, value in zip(waveform.times, waveform.values)]
    refused(dataclasses.replace(waveform, values=values), step_of("zero_pm46.txt"), message)
