"""bgr500 start-up bench tests."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from gadmo import cli, xschem
from gadmo.benches import BenchError, startup
from gadmo.sizing import bgr500 as sizing

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "startup"
DECK = ROOT / "benches" / "bgr500_startup.sp"
FAST_S = 10e-6


def figure(name: str) -> float:
    value = startup.startup_us(startup.read_waveform(CASES / name), FAST_S)
    print(f"{name}: {value:.3f} us")
    return value


# The plan's three waveforms

def test_settled_before_the_ramp_ends_gives_zero():
    assert figure("settled_before_ramp_end.txt") == 0.0


def test_settled_50us_after_the_ramp_gives_50us():
    assert figure("settled_50us_after.txt") == pytest.approx(50.0, abs=1e-6)


def test_never_started_gives_the_window():
    assert figure("never_started.txt") == pytest.approx(300.0)


def test_entry_just_past_100us_misses_the_row():
    value = figure("enters_band_at_100p5us.txt")
    assert value == pytest.approx(100.5, abs=1e-6)
    assert value > 100


# The last entry counts, whichever excursion is larger

def test_large_excursion_then_small_one():
    assert figure("large_then_small.txt") == pytest.approx(72.5, abs=1e-6)


def test_small_excursion_then_large_one():
    assert figure("small_then_large.txt") == pytest.approx(69.5, abs=1e-6)


def test_final_value_just_outside_the_live_band_gives_the_window(tmp_path):
    # Hold VREF at 449 mV and at 551 mV, just outside 450 to 550 mV
    for level in (0.449, 0.551):
        path = tmp_path / f"flat_{level}.txt"
        path.write_text("".join(f"{t * 1e-6:.6e} {level}\n" for t in range(0, 311)))
        assert startup.startup_us(startup.read_waveform(path), FAST_S) == pytest.approx(300.0)
    path = tmp_path / "flat_live.txt"
    path.write_text("".join(f"{t * 1e-6:.6e} 0.451\n" for t in range(0, 311)))
    assert startup.startup_us(startup.read_waveform(path), FAST_S) == 0.0


# Inputs that must fail

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        startup.read_waveform(tmp_path / "startup_fast.txt")


def test_waveform_truncated_before_the_window_ends_fails(tmp_path):
    lines = (CASES / "settled_50us_after.txt").read_text().splitlines()
    path = tmp_path / "truncated.txt"
    path.write_text("\n".join(line for line in lines if line.startswith("#") or float(line.split()[0]) < 200e-6) + "\n")
    with pytest.raises(BenchError, match="truncated"):
        startup.startup_us(startup.read_waveform(path), FAST_S)


@pytest.mark.parametrize("line, message", [
    ("1.0e-05 abc", "not a number"),
    ("1.0e-05 nan", "not a finite number"),
    ("1.0e-05", "expected time and VREF"),
    ("0.5e-05 0.5", "runs backwards"),
])
def test_garbled_waveform_fails(tmp_path, line, message):
    text = (CASES / "settled_50us_after.txt").read_text().splitlines()
    text.insert(5, line)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError, match=message):
        startup.read_waveform(path)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# no data\n")
    with pytest.raises(BenchError, match="too few"):
        startup.read_waveform(path)


# The post step on a run folder

def _run_folder(tmp_path, log=None):
    """A run folder as the deck leaves it: 50 us on the fast ramp, and settled at the end of the slow one."""
    (tmp_path / "startup_fast.txt").write_text((CASES / "settled_50us_after.txt").read_text())
    slow = "".join(f"{t * 1e-6:.6e} {0.0 if t < 1000 else 0.5}\n" for t in range(0, 1301))
    (tmp_path / "startup_slow.txt").write_text(slow)
    (tmp_path / "run.log").write_text(log if log is not None else
                                      "startup_run fast 10e-6 300e-6\nstartup_run slow 1e-3 300e-6\n")
    return tmp_path


def test_post_step_prints_both_figures(tmp_path, capsys):
    folder = _run_folder(tmp_path)
    assert cli.main(["bench", "startup", "--log", str(folder / "run.log")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "fast_us = 50" in printed and "slow_us = 0" in printed
    assert "fast_final_mv = 500" in printed and "slow_final_mv = 500" in printed


@pytest.mark.parametrize("log, message", [
    ("startup_run fast 10e-6 300e-6\n", "no 'startup_run slow'"),
    ("startup_run fast 10e-6 300e-6\nstartup_run slow 1e-3 200e-6\n", "not 0.001 s and 0.0003 s"),
    ("startup_run fast 10e-6 300e-6\nstartup_run fast 10e-6 300e-6\n", "marked twice"),
    ("startup_run fast 10e-6\nstartup_run slow 1e-3 300e-6\n", "is not 'startup_run"),
    ("Error: no such vector vref\nstartup_run fast 10e-6 300e-6\nstartup_run slow 1e-3 300e-6\n", "ngspice reported"),
])
def test_post_step_refuses_a_broken_log(tmp_path, capsys, log, message):
    folder = _run_folder(tmp_path, log=log)
    assert cli.main(["bench", "startup", "--log", str(folder / "run.log")]) == 2
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_deck_marks_the_ramps_that_the_code_reads():
    text = DECK.read_text()
    echoed = "\n".join(re.findall(r'^echo "(startup_run [^"]*)"', text, re.M))
    marked = startup.read_markers(echoed)
    print(f"deck marks {marked}")
    for name, (ramp_end, _, file_name) in startup.RAMPS.items():
        assert marked[name] == pytest.approx((ramp_end, startup.WINDOW_S))
        assert f"wrdata {file_name} v(vref)" in text
    assert "pwl(0 0 {ramp} {vdd})" in text and ".param ramp=10u" in text and "alterparam ramp=1m" in text
    assert "tran 1u 310u uic" in text and "tran 2u 1300u uic" in text


# Hold test

def test_hold_figure_of_a_rise_through_450mv_at_90us():
    value = startup.hold_us(startup.read_waveform(CASES / "hold_crosses_at_90us.txt"))
    print(f"hold: {value} us")
    assert value == pytest.approx(90.0, abs=1e-6)


def test_hold_figure_of_a_core_that_never_reaches_450mv_is_none():
    assert startup.hold_us(startup.read_waveform(CASES / "hold_never_crosses.txt")) is None


@pytest.mark.parametrize("name", ["hold_garbled.txt", "hold_missing.txt"])
def test_hold_figure_of_a_garbled_or_missing_waveform_fails(name):
    with pytest.raises(BenchError):
        startup.hold_us(startup.read_waveform(CASES / name))


# Start-up charge against a second simulation

def test_pull_time_against_the_charge_estimate(tmp_path, design):
    # Pull VBP from VDD with the plan's 150 nA at ss_cold and time a 1 V fall
    header = (ROOT / "tests" / "cases" / "benches" / "header_ss_cold.spice").read_text()
    header = header.replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/")
    (tmp_path / "header.spice").write_text(header)
    # Drop MSN and the floor, so that the source is the only pull
    built = ROOT / "build" / "xschem" / "bgr500.spice"
    assert built.is_file(), "run make build first"
    netlist = tmp_path / "bgr500_without_msn.spice"
    netlist.write_text("".join(line for line in built.read_text().splitlines(True) if not line.startswith(("XMSN", "XMSF"))))
    estimate = design["estimates"]["startup"]
    deck = f"""* VBP pulled by 150 nA from the zero state at ss_cold
.include header.spice
.include {netlist}
XDUT vdd 0 vref vptat vbp bgr500
Vdd vdd 0 3.0
Ipull vbp 0 {sizing.STARTUP_PULL_A}
Cload vref 0 2p
.ic v(vbp)=3.0 v(xdut.no)=0
.control
tran 1u 300u uic
meas tran fall when v(vbp)={3.0 - sizing.VBP_MOVE_V} fall=1
echo "pull_fall $&fall"
.endc
.end
"""
    (tmp_path / "pull.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pull.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^pull_fall (\S+)", done.stdout, re.M)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    simulated_us = float(found[1]) * 1e6
    print(f"VBP falls 1 V in {simulated_us:.1f} us, estimate {estimate['time_us_at_150na']} us "
          f"({estimate['charge_pc']} pC at 150 nA)")
    assert simulated_us == pytest.approx(estimate["time_us_at_150na"], rel=0.35)


# Planted fault

def test_startup_fault_patch_removes_msn_and_nothing_else(tmp_path):
    patch = ROOT / "tests" / "faults" / "startup_removed.patch"
    assert patch.read_text().startswith("Deliberate test bug:")

    # Apply the patch to a copy of the schematic and netlist both
    (tmp_path / "xschem").mkdir()
    for name in ("bgr500.sch", "bgr500.sym"):
        (tmp_path / "xschem" / name).write_text((ROOT / "xschem" / name).read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    before = xschem.netlist(ROOT / "xschem" / "bgr500.sch", tmp_path / "before", runs=tmp_path / "run_before").read_text()
    after = xschem.netlist(tmp_path / "xschem" / "bgr500.sch", tmp_path / "after", runs=tmp_path / "run_after").read_text()
    def devices(text):
        return {line for line in text.splitlines() if not line.startswith("*")}

    removed = sorted(devices(before) - devices(after))
    print("removed:\n" + "\n".join(removed))
    assert removed and all(line.startswith("XMSN_") for line in removed)
    assert len(removed) == 4
    assert not devices(after) - devices(before)
