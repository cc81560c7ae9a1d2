"""bgr500 mismatch estimate tests."""

import math
import re
import shutil
from pathlib import Path

import pytest

from gadmo import cli
from gadmo.sizing import bgr500 as sizing

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "matching"
NETLIST = ROOT / "build" / "xschem" / "bgr500.spice"
TABLES = (sizing.SENSITIVITY_TABLE, sizing.MONTE_CARLO_TABLE, sizing.RESISTOR_MONTE_CARLO_TABLE)
SAMPLES = 50

# Hold the estimate to its Monte Carlo within 25% (design review R4 and B1)
AGREEMENT = 0.25

# Give every row of the hand cases a sigma of 1 mV or 1% per unit
KIT = {"mos": {sizing.PMOS: 0.01, sizing.NMOS: 0.01},
       "resistor": {"sky130_fd_pr__res_xhigh_po": 0.01 * math.sqrt(1.41 * 24.9)},
       "pnp_is": {sizing.PNP: 0.01}, "pnp_bf": {sizing.PNP: 0.01}}
HEADER = ("corner,instance,kind,device,w_um,l_um,units,sensitivity,sensitivity_unit,parameter_sigma,parameter_unit,"
          "contribution_mv")
ZEROS = "0" * 64


def write_case(path: Path, rows: list[str], digest: str = ZEROS) -> Path:
    """A sensitivity table of the given rows, as the tests write their variants."""
    path.write_text("\n".join(["# Test variant of the sensitivity table", f"# netlist sha256 {digest}", HEADER, *rows]) + "\n")
    return path


def mos_row(corner: str, sensitivity: float) -> str:
    """One MOS row of 10 x 10 um, whose sigma under KIT is 1 mV."""
    return f"{corner},MA_0,mos,{sizing.NMOS},10,10,1,{sensitivity!r},mV/mV,1,mV,{sensitivity!r}"


def live_sigma(path: Path, corner: str) -> tuple[float, dict]:
    samples = sizing.read_monte_carlo(path)[corner]
    return sizing.sample_sigma(samples["vref_mv"]), samples


# The estimate against the committed Monte Carlo of the same netlist

def test_estimate_at_tt_against_the_monte_carlo(design):
    estimate = design["estimates"]["vref_sigma_mv"]["by_corner"]["tt"]
    sigma, samples = live_sigma(sizing.MONTE_CARLO_TABLE, "tt")
    print(f"tt: estimate {estimate:.3f} mV, Monte Carlo {sigma:.3f} mV of {len(samples['vref_mv'])} samples, "
          f"ratio {estimate / sigma:.3f}")
    assert not samples["voids"], f"the tt Monte Carlo has void samples {samples['voids']}"
    assert len(samples["vref_mv"]) == SAMPLES
    assert abs(estimate / sigma - 1) <= AGREEMENT


def test_estimate_against_the_monte_carlo_at_every_corner_without_void(design):
    by_corner = design["estimates"]["vref_sigma_mv"]["by_corner"]
    monte_carlo = sizing.read_monte_carlo(sizing.MONTE_CARLO_TABLE)
    assert set(monte_carlo) == set(by_corner), f"corners {sorted(monte_carlo)} against {sorted(by_corner)}"
    compared, missed = [], []
    for corner, estimate in by_corner.items():
        samples = monte_carlo[corner]
        assert len(samples["vref_mv"]) + len(samples["voids"]) == SAMPLES, f"{corner} has no {SAMPLES} samples"
        sigma = sizing.sample_sigma(samples["vref_mv"])
        ratio = estimate / sigma
        print(f"{corner}: estimate {estimate:.3f} mV, Monte Carlo {sigma:.3f} mV, ratio {ratio:.3f}, "
              f"{len(samples['voids'])} void" + (", left out" if samples["voids"] else ""))
        if not samples["voids"]:
            compared.append(corner)
            if abs(ratio - 1) > AGREEMENT:
                missed.append(corner)
    assert "tt" in compared
    assert not missed, f"the estimate misses the Monte Carlo by more than 25% at {missed}"


def test_resistor_share_at_tt_against_the_resistor_only_monte_carlo(design):
    estimate = design["estimates"]["vref_sigma_mv"]["resistors_tt"]
    sigma, samples = live_sigma(sizing.RESISTOR_MONTE_CARLO_TABLE, "tt")
    print(f"resistors at tt: estimate {estimate:.3f} mV, resistor-only Monte Carlo {sigma:.3f} mV, "
          f"ratio {estimate / sigma:.3f}")
    assert not samples["voids"] and len(samples["vref_mv"]) == SAMPLES
    assert abs(estimate / sigma - 1) <= AGREEMENT


def test_tables_name_the_current_netlist():
    assert NETLIST.is_file(), "run make build first"
    digest = sizing.netlist_digest(NETLIST)
    for table in TABLES:
        found = sizing.table_digest(table)
        print(f"{table.name}: {found[:12]}, netlist {digest[:12]}")
        assert found == digest, f"{table.name} was made from another netlist; run make mismatch-tables"
    sizing.read_sensitivity(digest=digest)
    sizing.read_monte_carlo(sizing.MONTE_CARLO_TABLE, digest)


def test_stale_table_fails():
    with pytest.raises(sizing.SizingError, match="another netlist.*run make mismatch-tables"):
        sizing.read_sensitivity(CASES / "two_instances.csv", digest="f" * 64)
    with pytest.raises(sizing.SizingError, match="run make mismatch-tables"):
        sizing.read_monte_carlo(CASES / "monte_carlo.csv", digest="f" * 64)


def test_sizing_carries_the_estimate(design):
    sigma = design["estimates"]["vref_sigma_mv"]
    print(sigma)
    assert set(sigma) == {"worst", "by_corner", "groups_tt", "resistors_tt"}
    assert sigma["worst"] == max(sigma["by_corner"].values()) <= sizing.SIGMA_TARGET_MV
    assert set(sigma["groups_tt"]) >= {"B mirror", "A mirror", "output mirror", "input pair", "load", "R1", "R2A",
                                       "R2B", "R3", sizing.PNP_GROUP}


def test_command_prints_the_worst_estimate_and_the_largest_group(design, monkeypatch, capsys):
    monkeypatch.setattr(cli.sizing, "bgr500", lambda **arguments: design)
    assert cli.main(["size", "bgr500"]) == 0
    printed = capsys.readouterr().err
    line = next(line for line in printed.splitlines() if "mismatch" in line)
    print(line)
    sigma = design["estimates"]["vref_sigma_mv"]
    largest = max(sigma["groups_tt"], key=sigma["groups_tt"].get)
    assert f"at most {sigma['worst']} mV" in line and f"largest group at tt {largest}" in line


# The combination on hand cases

def test_two_instances_give_the_root_sum_of_squares():
    estimate = sizing.combine(sizing.read_sensitivity(CASES / "two_instances.csv"), KIT)
    print(estimate)
    assert estimate["by_corner"]["tt"] == pytest.approx(5.0)


def test_string_of_four_units_gives_half_the_sigma_of_one():
    estimate = sizing.combine(sizing.read_sensitivity(CASES / "string_units.csv"), KIT)
    print(estimate)
    assert estimate["by_corner"]["tt"] == pytest.approx(2.0)
    assert estimate["by_corner"]["four"] == pytest.approx(1.0)
    assert estimate["resistors_tt"] == pytest.approx(2.0)


def test_worst_corner_is_picked_in_both_orders(tmp_path):
    rows = (CASES / "two_corners.csv").read_text().splitlines()[3:]
    for order, listed in (("as written", rows), ("reversed", rows[::-1])):
        estimate = sizing.combine(sizing.read_sensitivity(write_case(tmp_path / "corners.csv", listed)), KIT)
        print(order, estimate["by_corner"])
        assert estimate["worst"] == pytest.approx(2.0)
        assert max(estimate["by_corner"], key=estimate["by_corner"].get) == "high"


def test_every_group_is_named():
    estimate = sizing.combine(sizing.read_sensitivity(CASES / "groups.csv"), KIT)
    print(estimate["groups_tt"])
    assert estimate["groups_tt"] == pytest.approx({"B mirror": 1, "A mirror": 1, "output mirror": 1,
                                                   "input pair": math.sqrt(2), "load": 1, "other MOS": 1, "R2A": 1,
                                                   sizing.PNP_GROUP: math.sqrt(2)})
    assert estimate["resistors_tt"] == pytest.approx(1.0)


def test_estimate_just_past_the_target_is_refused(tmp_path):
    path = write_case(tmp_path / "over.csv", [mos_row("tt", 1.0), mos_row("hot", sizing.SIGMA_TARGET_MV + 0.001)])
    with pytest.raises(sizing.SizingError, match=r"3\.001 mV at hot, over the design target of 3\.0 mV") as error:
        sizing.vref_sigma_estimate(path, KIT)
    print(error.value)


def test_estimate_just_under_the_target_passes(tmp_path):
    path = write_case(tmp_path / "under.csv", [mos_row("tt", 1.0), mos_row("hot", sizing.SIGMA_TARGET_MV - 0.001)])
    estimate = sizing.vref_sigma_estimate(path, KIT)
    print(estimate)
    assert estimate["worst"] == pytest.approx(2.999)


# Kit coefficients

def test_kit_coefficients_are_those_of_the_kit():
    kit = sizing.kit_mismatch()
    print(kit)
    assert kit["mos"] == {sizing.PMOS: 1.2e-2, sizing.NMOS: 8.2e-3, sizing.NATIVE: 6.0e-3}
    assert kit["resistor"] == {"sky130_fd_pr__res_xhigh_po": 4.64e-2}
    assert kit["pnp_is"][sizing.PNP] == pytest.approx(0.13 * 1.662e-2)
    assert kit["pnp_bf"][sizing.PNP] == pytest.approx(0.45 * 5.537e-2)
    assert sizing.parameter_sigma("resistor", "sky130_fd_pr__res_xhigh_po_1p41", 1.41, 24.9, kit) == pytest.approx(0.783, abs=1e-3)


def kit_copy(tmp_path: Path, name: str, old: str, new: str) -> Path:
    """A copy of the kit's global and bipolar models with one text replaced in one of them."""
    source = sizing.rtc.kit_models().parent
    for file in (sizing.KIT_GLOBAL, sizing.KIT_BJT):
        shutil.copy(source / file, tmp_path / file)
    text = (tmp_path / name).read_text()
    assert text.count(old) == 1
    (tmp_path / name).write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("name, old, new, message", [
    (sizing.KIT_GLOBAL, "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02", "+ dropped = 1",
     "declares sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 0 times"),
    (sizing.KIT_GLOBAL, "sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02", "sw_mm_sky130_fd_pr__res_xhigh_po = abc",
     "'abc', not a number"),
    (sizing.KIT_BJT, "+ mm_is = {0.13*", "+ mm_is = {0.13+", "has no mm_is line"),
])
def test_missing_or_garbled_kit_coefficient_fails(tmp_path, name, old, new, message):
    folder = kit_copy(tmp_path, name, old, new)
    with pytest.raises(sizing.SizingError, match=re.escape(message)) as error:
        sizing.kit_mismatch(folder)
    print(error.value)
    assert "\n" not in str(error.value)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no kit file") as error:
        sizing.kit_mismatch(tmp_path)
    print(error.value)


# Tables that must fail

def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sensitivity table.*run make mismatch-tables"):
        sizing.read_sensitivity(tmp_path / "bgr500_sensitivity.csv")


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 '# netlist sha256' lines"),
    ((CASES / "empty.csv").read_text(), "holds no rows"),
    ((CASES / "garbled.csv").read_text(), "is garbled"),
    ((CASES / "unknown_device.csv").read_text(), "unknown device 'sky130_fd_pr__nfet_01v8'"),
    ((CASES / "two_instances.csv").read_text().replace("units,", "count,"), "has the columns"),
    ((CASES / "two_instances.csv").read_text().replace(",mV/mV,1,mV,3", ",mV/mV,1"), "fields where 12 are expected"),
    ((CASES / "two_instances.csv").read_text().replace(",mos,", ",fet,", 1), "unknown kind 'fet'"),
    ((CASES / "two_instances.csv").read_text().replace("mV/mV", "mV/%", 1), "gives the units mV/% and mV"),
    ((CASES / "two_instances.csv").read_text() + mos_row("hot", 1.0) + "\n", "at only one of tt and hot"),
])
def test_broken_table_fails(tmp_path, text, message):
    path = tmp_path / "bgr500_sensitivity.csv"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=re.escape(message)) as error:
        sizing.vref_sigma_estimate(path, KIT)
    print(error.value)
    assert "\n" not in str(error.value)


def test_monte_carlo_table_is_read():
    found = sizing.read_monte_carlo(CASES / "monte_carlo.csv")
    print(found)
    assert sizing.sample_sigma(found["tt"]["vref_mv"]) == pytest.approx(1.0)
    assert found["cold"] == {"vref_mv": [], "voids": [1]}


@pytest.mark.parametrize("old, new, message", [
    ("tt,3,3,ok,501,", "tt,3,3,ok,,", "is garbled"),
    ("tt,3,3,ok,501,", "tt,3,3,dead,501,", "status 'dead'"),
    ("tt,3,3,ok,501,", "tt,2,2,ok,501,", "repeats sample 2 at tt"),
])
def test_broken_monte_carlo_table_fails(tmp_path, old, new, message):
    path = tmp_path / "bgr500_mismatch_mc.csv"
    path.write_text((CASES / "monte_carlo.csv").read_text().replace(old, new))
    with pytest.raises(sizing.SizingError, match=re.escape(message)) as error:
        sizing.read_monte_carlo(path)
    print(error.value)


def test_sigma_of_one_sample_fails():
    with pytest.raises(sizing.SizingError, match="at least two samples"):
        sizing.sample_sigma([500.0])
