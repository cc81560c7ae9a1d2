"""bgr500 sizing tests."""

import csv
import io
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from gadmo import cli
from gadmo.sizing import bgr500 as sizing

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sizing"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Run the op and tc benches on the schematic at tt through signoff."""
    out = tmp_path_factory.mktemp("signoff")
    netlist = ROOT / "build" / "xschem" / "bgr500.spice"
    assert netlist.is_file(), "build the netlist first (make build)"
    command = ["signoff", "sim", "signoff/bgr500.toml", "op", "tc", "--corner", "tt", "--schematic",
               "--samples", "0", "--out", str(out)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:])
    values = {}
    for row in csv.DictReader(io.StringIO((out / "spec" / "values.csv").read_text())):
        values[(row["row"], row["where"])] = float(row["value"])
    return values


# Estimates against the schematic at tt, 27 C

def test_vref_estimate_agrees_with_the_schematic(design, simulated):
    estimate, measured = design["estimates"]["vref_mv_27c"], simulated[("vref", "tt temp=27")]
    print(f"VREF estimate {estimate} mV, schematic {measured} mV")
    assert abs(estimate - measured) < 0.02 * measured


def test_supply_estimate_agrees_with_the_schematic(design, simulated):
    estimate = design["estimates"]["iq_ua"]["typical"]
    measured = simulated[("iq", "tt temp=27 vdd=3.0")]
    print(f"supply estimate {estimate} uA, schematic {measured} uA at 3.0 V")
    assert abs(estimate - measured) < 0.10 * measured


def test_tc_estimate_agrees_with_the_schematic(design, simulated):
    estimate, measured = design["estimates"]["tc_ppm"]["simulated"], simulated[("tc", "tt")]
    print(f"TC estimate {estimate} ppm/C, schematic {measured} ppm/C")
    assert abs(estimate - measured) < 0.3 * measured


def test_declared_tc_estimate_tilts_the_same_way_as_the_rtc_bench(design):
    # Take the tc and rtc boxes of the chosen count at tt from the committed sweep of the schematic
    estimates = design["estimates"]["tc_ppm"]
    count = design["resistors"]["units"]["R2B"]
    _, rows = sizing.read_sweep()
    boxes = {row["view"]: float(row["box_ppm"]) for row in rows if int(row["r2b_units"]) == count and row["corner"] == "tt"}
    print(f"estimate {estimates['simulated']} ppm/C as simulated, {estimates['declared']} ppm/C declared; "
          f"schematic at R2B = {count}: {boxes}")

    # Hold the sign of the declared TC's effect to the benches'
    assert (estimates["declared"] > estimates["simulated"]) == (boxes["declared"] > boxes["simulated"])


# Hand checks

def test_startup_charge_against_a_hand_calculation(design):
    # Gate area on VBP: three mirror units and MP0, MPT of six 20 um segments
    area = 3 * (6 * 6 * 20) + 6 * 4 * 20 + 6 * 3 * 20
    capacitance = 3.9 * 8.854e-12 / 11.75e-9 * area * 1e-12

    # Miller capacitor of 50 um sides, 2 fF/um2 after the kit grows each side by 0.15 um
    miller = 2e-15 * 50.15 ** 2
    startup = design["estimates"]["startup"]
    print(f"hand {capacitance * 1e12:.3f} pF of gate and {miller * 1e12:.3f} pF Miller, sizing "
          f"{startup['vbp_gate_pf']} and {startup['miller_pf']} pF")
    assert startup["vbp_gate_pf"] == pytest.approx(capacitance * 1e12, rel=1e-3)
    assert startup["miller_pf"] == pytest.approx(miller * 1e12, rel=1e-3)
    assert startup["charge_pc"] == pytest.approx((capacitance + miller) * 1e12, rel=1e-3)
    assert startup["time_us_at_150na"] == pytest.approx((capacitance + miller) / 0.15e-6 * 1e6, rel=1e-2)
    assert startup["time_us_at_msn_pull"] == pytest.approx(
        (capacitance + miller) / (startup["msn_pull_ss_cold_na"] * 1e-9) * 1e6, rel=1e-2)


# Start-up study table

STUDY_HEADER = "variant,corner,vdd,vref_mv,vref_shift_mv,msn_zero_na,msn_dead_na,msn_run_na,mp0_na,floor_run_na,iq_ua\n"


def _study(tmp_path, rows):
    path = tmp_path / "study.csv"
    path.write_text("# test table\n" + STUDY_HEADER + "".join(rows))
    return path


def test_startup_budget_takes_the_worst_share_in_both_orders(tmp_path):
    # A large current with a large MP0 current, and a smaller one with a small MP0 current
    rows = ["native,ss_cold,3.0,496,0.01,4,1,10,200,300,1.5\n", "native,ff_hot,3.6,493,0.01,90,2,40,300,60,1.5\n"]
    for ordered in (rows, rows[::-1]):
        budget = sizing.startup_budget(_study(tmp_path, ordered))
        print(budget)
        assert budget["msn_running_worst_na"] == 40
        assert budget["msn_share_of_mp0_worst"] == pytest.approx(40 / 300)
        assert budget["msn_pull_ss_cold_na"] == 4
        assert budget["floor_running_worst_na"] == 300


def test_startup_budget_refuses_a_share_just_past_a_quarter(tmp_path):
    path = _study(tmp_path, ["native,ss_cold,3.0,496,0.01,4,1,50.1,200,300,1.5\n"])
    with pytest.raises(sizing.SizingError, match="not below 0.25"):
        sizing.startup_budget(path)
    assert sizing.startup_budget(_study(tmp_path, ["native,ss_cold,3.0,496,0.01,4,1,49.9,200,300,1.5\n"]))


@pytest.mark.parametrize("rows, message", [
    ([], "no rows of the variant"),
    (["native,ss_cold,3.0,496,0.01,4,1,ten,200,300,1.5\n"], "garbled row"),
    (["native,ss_cold,3.0,496,0.01,4,1,10,0,300,1.5\n"], "MP0 carries no current"),
    (["native,tt,3.3,496,0.01,4,1,10,200,300,1.5\n"], "0 points at ss_cold"),
    (["native,ss_cold,3.0,496,0.01,0,1,10,200,300,1.5\n"], "no pull in the zero state"),
])
def test_broken_startup_table_fails(tmp_path, rows, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.startup_budget(_study(tmp_path, rows))


def test_missing_startup_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="make startup-study"):
        sizing.startup_budget(tmp_path / "none.csv")


def test_ptat_current_of_the_ideal_core_against_vt_ln_n(design):
    # Check that R1 carries VT ln(8 I1 / I2) with the Q1 and Q2 currents of the solved core
    units, ohms = design["resistors"]["units"], design["resistors"]["unit_ohms"]
    point = sizing.core_point(27, sizing.resistances(units, ohms), 8)
    r = sizing.resistances(units, ohms)
    q2 = point["branch_a"] - point["node_v"] / r["R2B"]
    expected = sizing.thermal_voltage(27) * math.log(8 * point["q1_a"] / q2) / r["R1"]
    print(f"Q2 current {q2 * 1e9:.2f} nA, VT ln(8 I1 / I2) / R1 = {expected * 1e9:.2f} nA")
    assert q2 == pytest.approx(expected, rel=0.03)


def test_declared_factor_at_125c_against_the_hand_value():
    coefficients = sizing.declared_coefficients(2000.0)
    print(f"declared tc1 {coefficients[0]}, tc2 {coefficients[1]}, tnom {coefficients[2]}")
    assert coefficients == pytest.approx((-2.47e-3, 2.7e-6, 25.0))
    assert sizing.declared_factor(125, coefficients) == pytest.approx(1 - 0.247 + 0.027)


# Sizing choices

def test_sizing_keeps_the_reviewed_choices(design):
    resistors = design["resistors"]
    print(f"units {resistors['units']} of {resistors['unit_length_um']} um")
    assert resistors["device"] == "sky130_fd_pr__res_xhigh_po_1p41" and resistors["width_um"] == 1.41
    assert resistors["units"]["R1"] >= 8
    assert resistors["units"]["R2A"] > resistors["units"]["R2B"]
    sizes = [{key: design["mos"][name][key] for key in ("device", "w_um", "l_um", "segments")} for name in ("MPA", "MPB", "MPO")]
    assert sizes[0] == sizes[1] == sizes[2]

    # Hold the mirror to at least the three 20 um segments of design review R4, now six narrow ones of the same area
    mirror = design["mos"]["MPA"]
    assert mirror["segments"] >= 3 and mirror["l_um"] == 20
    assert mirror["w_um"] * mirror["l_um"] * mirror["segments"] >= 3 * 12 * 20


def test_sizing_takes_r2_from_the_sweep_table(design):
    _, rows = sizing.read_sweep()
    chosen, worst = sizing.pick_r2(rows)
    print(f"sweep picks R2B = {chosen}, worst per count {worst}")
    assert design["resistors"]["units"]["R2B"] == chosen


def test_pick_r2_takes_the_least_worst_in_both_orders():
    rows = [{"r2b_units": count, "corner": corner, "view": view, "box_ppm": value}
            for count, simulated, declared in ((87, 45.0, 20.0), (88, 38.0, 31.0), (89, 29.0, 41.0))
            for corner in ("tt", "a", "b", "c", "d")
            for view, value in (("simulated", simulated), ("declared", declared))]
    assert sizing.pick_r2(rows) == (88, {87: 45.0, 88: 38.0, 89: 41.0})
    assert sizing.pick_r2(list(reversed(rows)))[0] == 88


def test_pick_r2_ignores_a_count_with_a_corner_missing():
    rows = [{"r2b_units": 87, "corner": corner, "view": view, "box_ppm": 10.0}
            for corner in ("tt", "a", "b", "c") for view in ("simulated", "declared")]
    rows += [{"r2b_units": 88, "corner": corner, "view": view, "box_ppm": 30.0}
             for corner in ("tt", "a", "b", "c", "d") for view in ("simulated", "declared")]
    assert sizing.pick_r2(rows)[0] == 88
    with pytest.raises(sizing.SizingError, match="every corner"):
        sizing.pick_r2(rows[:8])


@pytest.mark.parametrize("case, message", [
    ("missing.csv", "no R2 sweep table"),
    ("sweep_no_settings.csv", "no settings line"),
    ("sweep_garbled.csv", "garbled row"),
    ("sweep_bad_view.csv", "unknown view"),
])
def test_broken_sweep_table_fails(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_sweep(CASES / case)


def test_stale_sweep_table_fails(monkeypatch):
    monkeypatch.setattr(sizing, "SWEEP_TABLE", CASES / "sweep_other_length.csv")
    with pytest.raises(sizing.SizingError, match="other settings"):
        sizing.bgr500(n=8, iq=2e-6)


# Refusals

@pytest.mark.parametrize("n", [3, 7, 9, 15, 35])
def test_ratio_that_no_centroid_places_is_refused(n):
    with pytest.raises(sizing.SizingError, match="common centroid"):
        sizing.check_ratio(n)


@pytest.mark.parametrize("n", [8, 24, 48])
def test_ratio_of_an_odd_square_is_accepted(n):
    assert sizing.check_ratio(n) == n


def test_worst_supply_just_past_the_cap_is_refused():
    # Raise the request until the worst estimate with the declared TC crosses 2.7 uA
    below = sizing.bgr500(n=8, iq=2.170e-6, r2b_units=88)
    print(f"2.170 uA gives a worst of {below['estimates']['iq_ua']['worst_declared']} uA")
    assert below["estimates"]["iq_ua"]["worst_declared"] <= 2.7
    with pytest.raises(sizing.SizingError, match="worst supply current of 2.7 uA"):
        sizing.bgr500(n=8, iq=2.178e-6, r2b_units=88)


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("1.5uA", 1.5e-6), ("2e-6", 2e-6), ("300n", 3e-7)])
def test_current_is_read(text, value):
    assert sizing.parse_current(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "two", "2x", "-2u", "2 kA"])
def test_garbled_current_is_refused(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_current(text)


def test_kit_file_without_resbody_fails(monkeypatch, tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    models.parent.mkdir(parents=True)
    models.write_text(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="resbody"):
        sizing.declared_coefficients(2000.0)


# Command line

def test_command_prints_the_sizing_json(capsys):
    assert cli.main(["size", "bgr500", "--n", "8", "--iq", "2u", "--r2b", "88"]) == 0
    printed = capsys.readouterr()
    design = json.loads(printed.out)
    print(printed.err)
    assert design["resistors"]["units"]["R2B"] == 88
    assert re.search(r"worst .* uA as simulated and .* uA with the declared TC", printed.err)


def test_command_refuses_a_bad_ratio(capsys):
    assert cli.main(["size", "bgr500", "--n", "7"]) == 2
    assert "common centroid" in capsys.readouterr().err
