"""Broken-loop AC run and its agreement with the port bench."""

import cmath
import math
import os
import re
from pathlib import Path

import pytest

from gadmo.benches import BenchError, loop, openloop

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "bgr500.spice"


def _model_runs(gain, source_ohms, load_farads, frequencies):
    """Write what the two injections read on a driver of gain A and output resistance Zs into a capacitive load."""
    voltage_run, current_run, true = [], [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        amplifier, zs, zl = gain(s), source_ohms, 1 / (s * load_farads)
        common = 1 + amplifier + zs / zl

        # Voltage injection: load side v_y, driver side v_y - 1, current -v_y / Zl through the source
        load = 1 / common
        voltage_run.append((frequency, load - 1, load, -load / zl))

        # Current injection into the driver side with the source at 0 V
        node = zs / common
        current_run.append((frequency, node, node, -node / zl))
        true.append((frequency, amplifier * zl / (zl + zs)))
    return voltage_run, current_run, true


def _true_margin(true):
    """Crossover and margin of a densely sampled loop gain, by bisection on its magnitude."""
    for (low_f, low), (high_f, high) in zip(true, true[1:]):
        if abs(low) > 1 >= abs(high):
            share = math.log(abs(low)) / (math.log(abs(low)) - math.log(abs(high)))
            return low_f * (high_f / low_f) ** share, 180 + math.degrees(cmath.phase(low))
    raise AssertionError("the model loop never crosses 1")


def _frequencies(points_per_decade=40, low=1.0, high=1e8):
    count = int(round(math.log10(high / low) * points_per_decade))
    return [low * 10 ** (index / points_per_decade) for index in range(count + 1)]


def two_pole(gain, first, second):
    return lambda s: gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


@pytest.mark.parametrize("first, second, load", [(100.0, 30e3, 1e-12), (100.0, 3e3, 1e-12), (10.0, 50e3, 10e-12)])
def test_double_injection_recovers_a_known_loop(first, second, load):
    # Give the driver 1 Mohm of output resistance, so that the voltage injection alone would read wrong
    voltage_run, current_run, true = _model_runs(two_pole(1000.0, first, second), 1e6, load, _frequencies())
    found = openloop.margin(openloop.loop_gain(voltage_run, current_run))
    dense = _model_runs(two_pole(1000.0, first, second), 1e6, load, _frequencies(2000))[2]
    ugf, pm = _true_margin(dense)
    print(f"model poles {first:g} and {second:g} Hz: {found['pm_deg']:.2f} deg at {found['ugf_hz']:.0f} Hz, true {pm:.2f} at {ugf:.0f}")
    assert found["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert found["ugf_hz"] == pytest.approx(ugf, rel=0.01)


def test_voltage_injection_alone_would_read_a_different_loop():
    # Check that the model's loading matters, so the test above is not passed by a voltage ratio alone
    voltage_run, current_run, _ = _model_runs(two_pole(1000.0, 100.0, 3e3), 1e6, 10e-12, _frequencies())
    voltage_only = [(frequency, -driver / load) for frequency, driver, load, _ in voltage_run]
    both = openloop.margin(openloop.loop_gain(voltage_run, current_run))
    print(f"double injection {both['pm_deg']:.1f} deg at {both['ugf_hz']:.0f} Hz")
    with pytest.raises(BenchError, match="does not fall through 1"):
        openloop.margin(voltage_only)


def test_loop_that_never_falls_through_one_fails():
    voltage_run, current_run, _ = _model_runs(two_pole(1e9, 1e6, 1e7), 1.0, 1e-15, _frequencies(high=1e5))
    with pytest.raises(BenchError, match="does not fall through 1"):
        openloop.margin(openloop.loop_gain(voltage_run, current_run))


def test_loop_below_one_at_the_lowest_frequency_fails():
    voltage_run, current_run, _ = _model_runs(two_pole(0.5, 100.0, 1e3), 1.0, 1e-15, _frequencies())
    with pytest.raises(BenchError, match="not above 1"):
        openloop.margin(openloop.loop_gain(voltage_run, current_run))


def test_runs_of_different_frequencies_fail():
    voltage_run, current_run, _ = _model_runs(two_pole(1000.0, 100.0, 3e3), 1e6, 1e-12, _frequencies())
    shifted = [(frequency * 1.01, *rest) for frequency, *rest in current_run]
    with pytest.raises(BenchError, match="disagree in frequency"):
        openloop.loop_gain(voltage_run, shifted)
    with pytest.raises(BenchError, match="different frequencies"):
        openloop.loop_gain(voltage_run, current_run[:-1])


def _write_ac(path: Path, rows):
    lines = []
    for frequency, *values in rows:
        words = []
        for value in values:
            words += [f"{frequency:.8e}", f"{value.real:.8e}", f"{value.imag:.8e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def test_ac_file_round_trip(tmp_path):
    voltage_run, _, _ = _model_runs(two_pole(1000.0, 100.0, 3e3), 1e6, 1e-12, _frequencies())
    _write_ac(tmp_path / "voltage.txt", voltage_run)
    read = openloop.read_complex(tmp_path / "voltage.txt")
    assert len(read) == len(voltage_run)
    assert read[5][2] == pytest.approx(voltage_run[5][2], rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    ("1.0 2.0 3.0\n", "expected 9 columns"),
    ("1.0 2.0 word 1.0 2.0 3.0 1.0 2.0 3.0\n", "line 1"),
])
def test_garbled_ac_file_fails(tmp_path, text, message):
    (tmp_path / "voltage.txt").write_text(text)
    with pytest.raises(BenchError, match=message):
        openloop.read_complex(tmp_path / "voltage.txt")


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no AC data"):
        openloop.read_complex(tmp_path / "absent.txt")


def test_open_netlist_moves_every_mirror_gate_and_nothing_else():
    text = NETLIST.read_text()
    opened = openloop.open_netlist(text)
    moved = [line.split()[0] for line in opened.splitlines() if len(line.split()) > 2 and line.split()[2] == "VBPG"]
    expected = [line.split()[0] for line in text.splitlines()
                if re.fullmatch(r"X(MPA|MPB|MPO|MPT)(_\d+)?", line.split()[0] if line.split() else "")]
    print(f"moved {len(moved)} gates: {' '.join(moved)}")
    assert moved == expected and len(moved) >= 4
    assert [line for line in opened.splitlines() if "VBPG" not in line] == \
        [line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in expected or not line.split()]


def test_open_netlist_refuses_a_netlist_without_the_mirror():
    with pytest.raises(BenchError, match="no mirror device"):
        openloop.open_netlist(".subckt bgr500 VDD VSS VREF VPTAT VBP\nXMA5 VBP NO VSS VSS nfet L=20 W=12\n.ends\n")


def test_open_netlist_refuses_a_mirror_gate_off_the_line():
    with pytest.raises(BenchError, match="does not have its gate on VBP"):
        openloop.open_netlist("XMPA_0 MPA_S1 NBC VDD VDD pfet L=20 W=6\n")


def _header(corner: str) -> str:
    header = (ROOT / "tests" / "cases" / "benches" / f"header_{corner}.spice").read_text()
    return header.replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/")


@pytest.mark.xfail(strict=True, raises=BenchError, reason="listed in signoff/pending as tests:loop_bench_nulled_loop, "
                   "the port bench refuses the nulled loop at ss_cold")
def test_port_bench_against_the_broken_loop_at_ss_cold(tmp_path):
    # Run the broken-loop AC run on a copy of the schematic
    print("running the broken-loop AC run at ss_cold", flush=True)
    opened = openloop.run(_header("ss_cold"), NETLIST, tmp_path / "open")

    # Run the port bench's deck as signoff does, header first and the cells after it
    print("running the port bench at ss_cold", flush=True)
    port = loop.run(_header("ss_cold"), NETLIST, tmp_path / "port")
    print(f"port bench {port['pm_deg']:.1f} deg at {port['ugf_hz']:.0f} Hz, "
          f"broken loop {opened['pm_deg']:.1f} deg at {opened['ugf_hz']:.0f} Hz")
    assert port["pm_deg"] == pytest.approx(opened["pm_deg"], abs=10)


# Nodeset of an edited netlist

def _nodeset_case(tmp_path, nets):
    deck = tmp_path / "op.sp"
    deck.write_text("* op\n.nodeset v(vbp)=1.5 v(xdut.a)=0.6\n+ v(xdut.gone)=0.2 v(xdut.xr1.n1)=0.3\n.control\nop\n.endc\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bgr500 VDD VSS VREF VPTAT VBP\n" + "".join(f"X{index} {net} VSS cell\n" for index, net in enumerate(nets)) + ".ends\n")
    return deck, netlist


def test_nodeset_keeps_the_ports_and_the_nodes_that_the_netlist_has(tmp_path):
    deck, netlist = _nodeset_case(tmp_path, ["A", "B"])
    found = openloop.nodeset_of(netlist, deck)
    print(found)
    assert found == ".nodeset v(vbp)=1.5 v(xdut.a)=0.6"


def test_nodeset_of_a_netlist_without_any_set_node_fails(tmp_path):
    deck, netlist = _nodeset_case(tmp_path, ["B"])
    deck.write_text("* op\n.nodeset v(xdut.a)=0.6\n")
    with pytest.raises(BenchError, match="sets no node"):
        openloop.nodeset_of(netlist, deck)


def test_nodeset_of_a_missing_netlist_fails(tmp_path):
    deck, _ = _nodeset_case(tmp_path, ["A"])
    with pytest.raises(FileNotFoundError):
        openloop.nodeset_of(tmp_path / "missing.spice", deck)
