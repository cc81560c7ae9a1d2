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
