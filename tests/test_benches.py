"""Tests of the bgr500 benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gadmo import cli
from gadmo.benches import BenchError, dc, rtc

ROOT = Path(__file__).parent.parent

# Read recorded and hand-made cases
# Each case says on its first line which it is. The recorded logs are cut-down signoff sim logs of the preliminary netlist.
CASES = Path(__file__).parent / "cases" / "benches"
LIMITS = ROOT / "signoff" / "bgr500.limits.toml"
OP_DECK = ROOT / "benches" / "bgr500_op.sp"
TC_DECK = ROOT / "benches" / "bgr500_tc.sp"
LINE_DECK = ROOT / "benches" / "bgr500_line.sp"


def bench(capsys, *argv):
    """Run gadmo bench; return its exit code, the figures it printed and its message."""
    code = cli.main(["bench", *map(str, argv)])
    printed = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed.out)}
    return code, figures, printed.err


def box(vrefs, vref27):
    """The box method by hand: 1e6 (max - min) / (VREF at 27 C * 165 K)."""
    return 1e6 * (max(vrefs) - min(vrefs)) / (vref27 * 165)


# Match the decks' sweeps

def foreach(deck: Path, variable: str) -> list[float]:
    match = re.search(rf"(?m)^\s*foreach\s+{variable}\s+(.+)$", deck.read_text())
    assert match, f"{deck} has no foreach {variable}"
    return [float(word) for word in match[1].split()]


def test_tc_temperatures_are_those_of_the_deck():
    assert foreach(TC_DECK, "temperature") == list(dc.TC_TEMPERATURES)
    assert max(dc.TC_TEMPERATURES) - min(dc.TC_TEMPERATURES) == dc.BOX_SPAN_K == 165


def test_line_supplies_are_those_of_the_deck():
    assert foreach(LINE_DECK, "supply") == list(dc.LINE_SUPPLIES)


def test_decks_echo_the_markers_that_the_code_reads():
    assert 'echo "op_point $&v(vref) $&i(vdd)"' in OP_DECK.read_text()
    assert 'echo "tc_point $temperature $&v(vref) $&i(vdd)"' in TC_DECK.read_text()
    assert 'echo "line_point $supply $&v(vref) $&i(vdd)"' in LINE_DECK.read_text()


# Read good recorded logs

def test_op_of_a_recorded_log(capsys):
    code, figures, _ = bench(capsys, "op", "--log", CASES / "op_good.log")
    assert code == 0
    assert figures == {"vref_mv": pytest.approx(495.748), "iq_ua": pytest.approx(1.66328)}


def test_op_reads_run_log_of_signoff_dir(capsys, monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text((CASES / "op_good.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = bench(capsys, "op")
    assert code == 0 and figures["vref_mv"] == pytest.approx(495.748)


def test_tc_of_a_recorded_log(capsys):
    vrefs = [0.492733, 0.493679, 0.494461, 0.495075, 0.495513, 0.495748, 0.495824, 0.495721, 0.4955, 0.495148]
    code, figures, _ = bench(capsys, "tc", "--log", CASES / "tc_good.log")
    assert code == 0
    assert figures["tc_ppm"] == pytest.approx(box(vrefs, 0.495748), rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx(37.788, abs=1e-3)
    assert figures["vref27_mv"] == pytest.approx(495.748)


def test_line_of_a_recorded_log(capsys):
    code, figures, _ = bench(capsys, "line", "--log", CASES / "line_good.log")
    assert code == 0
    assert figures == {"line_mv": pytest.approx(1e3 * (0.495749 - 0.495748))}


def test_line_of_a_hand_case(capsys):
    code, figures, _ = bench(capsys, "line", "--log", CASES / "line_hand.log")
    assert code == 0
    assert figures == {"line_mv": pytest.approx(0.35)}


# Check the box method

@pytest.mark.parametrize("case, lowest, expected", [("tc_box_50p1.log", 0.49586675, 50.1),
                                                    ("tc_box_49p9.log", 0.49588325, 49.9)])
def test_tc_box_on_either_side_of_the_limit(capsys, case, lowest, expected):
    by_hand = 1e6 * (0.5 - lowest) / (0.5 * 165)
    assert by_hand == pytest.approx(expected, abs=1e-9)
    code, figures, _ = bench(capsys, "tc", "--log", CASES / case)
    assert code == 0
    assert figures["tc_ppm"] == pytest.approx(by_hand, abs=1e-4)
    assert (figures["tc_ppm"] > 50) == (expected > 50)


def test_tc_maximum_before_minimum(capsys):
    by_hand = 1e6 * (0.5021 - 0.4987) / (0.5 * 165)
    code, figures, _ = bench(capsys, "tc", "--log", CASES / "tc_max_first.log")
    assert code == 0
    assert figures["tc_ppm"] == pytest.approx(by_hand, rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx(41.2121, abs=1e-3)


def test_tc_maximum_after_minimum(capsys):
    by_hand = 1e6 * (0.5008 - 0.4979) / (0.4995 * 165)
    code, figures, _ = bench(capsys, "tc", "--log", CASES / "tc_max_last.log")
    assert code == 0
    assert figures["tc_ppm"] == pytest.approx(by_hand, rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx(35.1867, abs=1e-3)
    assert figures["vref27_mv"] == pytest.approx(499.5)


# Refuse logs without figures

@pytest.mark.parametrize("case, message", [
    ("tc_missing_point.log", "missing point at -25 C"),
    ("tc_unparsed_line.log", "has 2 values, not 3"),
    ("absent.log", "no run log"),
])
def test_broken_tc_log_fails(capsys, case, message):
    code, figures, error = bench(capsys, "tc", "--log", CASES / case)
    assert code == 2 and not figures
    assert message in error


def test_dead_core_voids_the_run(capsys):
    code, figures, error = bench(capsys, "tc", "--log", CASES / "tc_dead_core.log")
    assert code == 1 and not figures
    assert len(error.strip().splitlines()) == 1
    assert "-40 C" in error and "dead or stuck" in error and "0.05 V" in error


def variant(tmp_path, case, old, new, count=1):
    """A copy of a case with one change, made here so that the change shows in the test."""
    text = (CASES / case).read_text()
    assert text.count(old) >= count
    path = tmp_path / case
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("tc_point 10 0.495824 -1.66336E-06", "tc_point 10 0.495824 -1.66336E-06\nDoing analysis at TEMP = 10\n"
     "tc_point 10 0.495824 -1.66336E-06", "appears more than once"),
    ("tc_point 10 0.495824 -1.66336E-06", "tc_point 10 0.495824 -1.66336E-06\nDoing analysis at TEMP = 0\n"
     "tc_point 0 0.495824 -1.66336E-06", "unexpected point at 0 C"),
    ("tc_point 105 0.493679", "tc_point 105 nan", "is not a finite number"),
    ("tc_point 105 0.493679", "tc_point 105 0.49x", "is not a number"),
    ("tc_point 65 0.495075 -1.66153E-06", "tc_point 65 0.495075 1.66153E-06", "not drawn from the supply"),
    ("tc_point 65 0.495075 -1.66153E-06", "tc_point 65 0.495075 0", "not drawn from the supply"),
    ("Doing analysis at TEMP = 65.000000 and TNOM = 27.000000\n", "", "follows no analysis of its own"),
    ("Doing analysis at TEMP = 65.000000", "Doing analysis at TEMP = 27.000000", "from an analysis at 27 C, not 65 C"),
    ("Note: True gmin stepping completed", "Error: circuit not parsed", "ngspice reported an error"),
])
def test_changed_tc_log_fails(capsys, tmp_path, old, new, message):
    path = variant(tmp_path, "tc_good.log", old, new)
    code, figures, error = bench(capsys, "tc", "--log", path)
    assert code == 2 and not figures
    assert message in error


def test_tc_point_measured_twice_in_place_of_another_fails(capsys, tmp_path):
    path = variant(tmp_path, "tc_max_first.log", "TEMP = -25.000000 and TNOM = 27.000000\ntc_point -25",
                   "TEMP = -40.000000 and TNOM = 27.000000\ntc_point -40")
    code, figures, error = bench(capsys, "tc", "--log", path)
    assert code == 2 and not figures
    assert "missing point at -25 C" in error


def test_tc_points_out_of_order_fail(capsys, tmp_path):
    # Swap two points
    text = (CASES / "tc_good.log").read_text()
    blocks = re.findall(r"(?ms)^Doing analysis.*?^tc_point .*?\n", text)
    assert len(blocks) == 10
    swapped = text.replace(blocks[1] + blocks[2], blocks[2] + blocks[1])
    assert swapped != text

    # Run the tc bench
    (tmp_path / "run.log").write_text(swapped)
    code, figures, error = bench(capsys, "tc", "--log", tmp_path / "run.log")
    assert code == 2 and not figures
    assert "out of order" in error


def test_op_with_no_point_or_two_points_fails(capsys, tmp_path):
    for new, message in (("", "found 0"), ("op_point 0.495748 -1.66328E-06\nDoing analysis at TEMP = 27\n"
                                           "op_point 0.495748 -1.66328E-06", "found 2")):
        path = variant(tmp_path, "op_good.log", "op_point 0.495748 -1.66328E-06", new)
        code, figures, error = bench(capsys, "op", "--log", path)
        assert code == 2 and not figures
        assert message in error


def test_op_of_a_dead_core_voids_the_run(capsys, tmp_path):
    path = variant(tmp_path, "op_good.log", "op_point 0.495748", "op_point 0.000249948")
    code, figures, error = bench(capsys, "op", "--log", path)
    assert code == 1 and not figures
    assert "the operating point" in error and "dead or stuck" in error


def test_line_with_a_missing_supply_fails(capsys, tmp_path):
    path = variant(tmp_path, "line_hand.log", "line_point 3.6", "line_point 3.7")
    code, figures, error = bench(capsys, "line", "--log", path)
    assert code == 2 and not figures
    assert "missing point at 3.6 V" in error


def test_line_of_a_stuck_core_voids_the_run(capsys, tmp_path):
    path = variant(tmp_path, "line_hand.log", "line_point 3.0 0.500100", "line_point 3.0 0.650000")
    code, figures, error = bench(capsys, "line", "--log", path)
    assert code == 1 and not figures
    assert "line at 3 V" in error


def test_no_log_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, error = bench(capsys, "op")
    assert code == 2 and not figures
    assert "SIGNOFF_DIR" in error


# Rewrite xhigh_po units

def test_kit_declares_the_coefficients_that_the_rewrite_takes():
    found = rtc.kit_coefficients(rtc.kit_models())
    assert found.tc1.replace(" ", "") == "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    assert float(found.tc2) == 2.7e-6 and float(found.tnom) == 25


def test_garbled_kit_file_fails():
    with pytest.raises(BenchError, match="holds no '.model resbody r' line"):
        rtc.kit_coefficients(CASES / "garbled_models_resistors.spice")
    with pytest.raises(BenchError, match="no kit resistor models"):
        rtc.kit_coefficients(CASES / "absent.spice")


def test_rewrite_of_an_extracted_netlist():
    coefficients = rtc.Coefficients("-2e-3", "1e-6", "25")
    text, count = rtc.rewrite((CASES / "extracted_xhigh_po.spice").read_text(), coefficients, 125)
    lines = text.splitlines()
    assert count == 3
    assert lines[1:4] == [".param rtc_tc1={-2e-3} rtc_tc2={1e-6} rtc_tnom={25}", ".param rtc_t=125",
                          ".param rtc_scale={1+rtc_tc1*(rtc_t-rtc_tnom)+rtc_tc2*(rtc_t-rtc_tnom)*(rtc_t-rtc_tnom)}"]
    assert "xr1 a_n120_340# VREF VSS sky130_fd_pr__res_xhigh_po_1p41 l={(24)*rtc_scale}" in lines
    assert "xR2[0] VREF VSS VSS SKY130_FD_PR__RES_XHIGH_PO_0P35 l={(27)*rtc_scale} mult=1" in lines
    assert "X3 VPTAT VBP VSS sky130_fd_pr__res_xhigh_po w=1.41 l={(24)*rtc_scale}" in lines
    assert "xm1 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=8" in lines


def test_rewrite_refuses_a_unit_without_length():
    with pytest.raises(BenchError, match="gives no length l"):
        rtc.rewrite(".subckt c a b\nX1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 w=1.41\n.ends\n",
                    rtc.Coefficients("-2e-3", "1e-6", "25"))


def test_sweep_sets_the_scale_before_each_temperature():
    deck = rtc.sweep_with_scale(TC_DECK.read_text()).splitlines()
    at = deck.index("  option temp=$temperature")
    assert deck[at - 2:at] == ["  alterparam rtc_t=$temperature", "  reset"]
    with pytest.raises(BenchError, match="option temp"):
        rtc.sweep_with_scale("* deck without a temperature loop\n.control\nop\n.endc\n")


def test_rewrite_refuses_a_netlist_without_xhigh_po():
    with pytest.raises(BenchError, match="holds no sky130_fd_pr__res_xhigh_po instance"):
        rtc.rewrite((CASES / "no_xhigh_po.spice").read_text(), rtc.Coefficients("-2e-3", "1e-6", "25"))


def test_rewrite_refuses_an_xhigh_po_line_that_it_does_not_understand():
    for line in ("R1 a b sky130_fd_pr__res_xhigh_po_1p41 l=24", "X1 a b sky130_fd_pr__res_xhigh_po_1p41 l=24"):
        with pytest.raises(BenchError, match="rtc rewrite understands|three terminals"):
            rtc.rewrite(f".subckt c a b\n{line}\n.ends\n", rtc.Coefficients("-2e-3", "1e-6", "25"))


def recorded_header(tmp_path, corner):
    """A header that signoff wrote for the rtc bench (see the case's first line), with the kit at $PDK_ROOT."""
    text = (CASES / f"header_{corner}.spice").read_text()
    path = tmp_path / f"header_{corner}.spice"
    path.write_text(text.replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/"))
    return path


@pytest.mark.parametrize("corner, sheet", [("tt", 2000.0), ("ss_cold", 2300.0)])
def test_rewritten_unit_at_125c_meets_the_hand_value(tmp_path, corner, sheet):
    # Take the kit's tc1 and tc2
    tc1, tc2 = -1.47e-3 - 5e-7 * sheet, 2.7e-6

    # Expect the 125 C ratio
    ratio = 1 + tc1 * 100 + tc2 * 100 ** 2

    # Rewrite the unit
    text, count = rtc.rewrite((CASES / "unit_1p41.spice").read_text(), rtc.kit_coefficients(rtc.kit_models()), 25)
    assert count == 1
    (tmp_path / "rtc_cells.spice").write_text(text)

    # Simulate rewritten and plain units
    deck = rtc.compose(f"one 1p41 unit at {corner}", recorded_header(tmp_path, corner), tmp_path / "rtc_cells.spice",
                       "* unit\nXu n 0 0 unit\nI1 0 n 1u\nXR2 m 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=24 mult=1 m=1\n"
                       "I2 0 m 1u\n.control\noption temp=25\nop\necho \"at25 $&v(n) $&v(m)\"\nalterparam rtc_t=125\nreset\n"
                       "option temp=125\nop\n"
                       "echo \"at125 $&v(n) $&v(m)\"\n.endc\n.end\n")
    out = rtc.simulate(deck, tmp_path, "unit")

    # Compare with the hand values
    r25, plain25 = (float(word) / 1e-6 for word in re.search(r"(?m)^at25 (\S+) (\S+)$", out).groups())
    r125, plain125 = (float(word) / 1e-6 for word in re.search(r"(?m)^at125 (\S+) (\S+)$", out).groups())
    print(f"{corner}: R25 {r25:.1f} ohm, R125 {r125:.1f} ohm, ratio {r125 / r25:.4f} against {ratio:.4f} by hand")
    assert r25 == pytest.approx(plain25, rel=1e-4)
    assert r125 == pytest.approx(r25 * ratio, rel=0.01)

    # Expect the plain unit not to move, since ngspice drops the model's coefficients on it.
    assert plain125 == pytest.approx(plain25, rel=0.005)


# Run rtc on a stand-in ngspice

STAND_IN = f"""#!{sys.executable}
import os, sys
deck = open(sys.argv[-1]).read()
assert deck.startswith("* bgr500 rtc"), deck
assert '.include "' + os.environ["SIGNOFF_HEADER"] in deck and "rtc_cells.spice" in deck, deck
print(open(os.environ["STAND_IN_TC" if "tc_point" in deck else "STAND_IN_OP"]).read())
sys.exit(int(os.environ.get("STAND_IN_EXIT", "0")))
"""


@pytest.fixture
def signoff_point(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, with a stand-in ngspice on PATH."""
    # Put a stand-in on PATH
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(STAND_IN)
    (tools / "ngspice").chmod(0o755)

    # Set up signoff's run
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text((CASES / "extracted_xhigh_po.spice").read_text())
    (folder / "header.spice").write_text("* header\n.temp 27\n.param vdd=3.3\n")
    for key, value in {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_HEADER": folder / "header.spice",
                       "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3", "STAND_IN_OP": CASES / "op_good.log",
                       "STAND_IN_TC": CASES / "tc_max_last.log"}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.chdir(ROOT)
    return folder


def test_rtc_at_the_corner_prints_iq_and_tc(capsys, signoff_point):
    code, figures, error = bench(capsys, "rtc")
    assert code == 0, error
    assert figures == {"iq_ua": pytest.approx(1.66328), "tc_ppm": pytest.approx(box([0.5008, 0.4979], 0.4995))}

    # Check the deck and cells
    deck = (signoff_point / "rtc_tc.sp").read_text().splitlines()
    assert deck[1:3] == [f'.include "{signoff_point / "header.spice"}"', f'.include "{signoff_point / "rtc_cells.spice"}"']
    assert deck[3:] == rtc.sweep_with_scale(TC_DECK.read_text()).splitlines()[1:]
    assert "l={(24)*rtc_scale}" in (signoff_point / "rtc_cells.spice").read_text()


def test_rtc_off_the_corner_point_prints_iq_alone(capsys, signoff_point, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    code, figures, _ = bench(capsys, "rtc")
    assert code == 0 and figures == {"iq_ua": pytest.approx(1.66328)}
    assert not (signoff_point / "rtc_tc.sp").exists()


def test_rtc_sweeps_at_each_corner_own_point():
    assert rtc.corner_point(LIMITS, "tt") == (27, 3.3)
    assert rtc.corner_point(LIMITS, "ss_cold") == (-40, 3.0)
    with pytest.raises(BenchError, match="no \\[\\[corner\\]\\] named 'hot'"):
        rtc.corner_point(LIMITS, "hot")


@pytest.mark.parametrize("change, code, message", [
    ({"STAND_IN_EXIT": "1"}, 2, "ngspice exited with 1"),
    ({"STAND_IN_OP": CASES / "garbled_models_resistors.spice"}, 2, "expected one op_point line, found 0"),
    ({"STAND_IN_TC": CASES / "tc_missing_point.log"}, 2, "missing point at -25 C"),
    ({"STAND_IN_TC": CASES / "tc_dead_core.log"}, 1, "dead or stuck"),
    ({"SIGNOFF_NETLIST": CASES / "no_xhigh_po.spice"}, 2, "holds no sky130_fd_pr__res_xhigh_po instance"),
    ({"SIGNOFF_CORNER": "hot"}, 2, "no [[corner]] named 'hot'"),
    ({"PDK_ROOT": "/nonexistent"}, 2, "no kit resistor models"),
])
def test_rtc_fails_without_figures(capsys, signoff_point, monkeypatch, change, code, message):
    for key, value in change.items():
        monkeypatch.setenv(key, str(value))
    found, figures, error = bench(capsys, "rtc")
    assert found == code and not figures
    assert message in error


def test_rtc_fails_on_an_ngspice_error(capsys, signoff_point, tmp_path, monkeypatch):
    broken = tmp_path / "broken.log"
    broken.write_text((CASES / "op_good.log").read_text() + "Error: unknown subckt: xdut vdd 0 vref vptat vbp bgr500\n")
    monkeypatch.setenv("STAND_IN_OP", str(broken))
    code, figures, error = bench(capsys, "rtc")
    assert code == 2 and not figures
    assert "ngspice failed" in error and "unknown subckt" in error


def test_rtc_refuses_a_garbled_kit_file(capsys, signoff_point):
    code, figures, error = bench(capsys, "rtc", "--models", CASES / "garbled_models_resistors.spice")
    assert code == 2 and not figures
    assert "resbody" in error


# Check the line figure with a second simulation

def test_line_figure_against_a_dc_sweep(tmp_path):
    # Run the line bench at tt, 27 C through signoff
    command = ["signoff", "sim", "signoff/bgr500.toml", "line", "--corner", "tt", "--schematic", "--at", "temp=27",
               "--out", str(tmp_path / "signoff")]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    figure = float(re.search(r"line_mv=(\S+)", result.stdout)[1])

    # Sweep VDD with a dc analysis on the same deck, netlist and models
    folder = tmp_path / "signoff" / "spec" / "line" / "tt_temp_27.0"
    deck = re.sub(r"(?s)\.control.*\.endc", ".control\ndc vdd 3.0 3.6 0.05\n"
                  "let span = (maximum(v(vref)) - minimum(v(vref))) * 1e6\necho \"span_uv $&span\"\n.endc",
                  (folder / "run.sp").read_text())
    (tmp_path / "dc.sp").write_text(deck.replace(".include cells.spice", f".include {folder / 'cells.spice'}"))
    out = rtc.simulate((tmp_path / "dc.sp").read_text(), tmp_path, "dc")
    span = float(re.search(r"(?m)^span_uv (\S+)", out)[1])
    print(f"line bench {figure * 1000:.1f} uV, dc sweep {span:.2f} uV")
    assert abs(figure * 1000 - span) <= 1.5
