"""Command-line refusal tests."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gadmo import cli
from gadmo.sizing import bgr500 as sizing

ROOT = Path(__file__).parent.parent
RINGS = Path(__file__).parent / "cases" / "rings" / "good.promises.toml"
SPAN = re.compile(r"from about ([0-9.]+) to ([0-9.]+) uA")


def gadmo(*argv, environment=None):
    """Run the gadmo command from the project root as a user would, and print what it ran and got."""
    command = [sys.executable, "-m", "gadmo", *map(str, argv)]
    print("running gadmo", " ".join(map(str, argv)), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200,
                            env=environment or _without_signoff())
    print(f"exit {result.returncode}, stderr: {result.stderr.strip()}", flush=True)
    return result


def _without_signoff() -> dict:
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def refused(result, *accepted) -> str:
    """Demand one line on stderr, no traceback, exit 2 and nothing on stdout, and return the line."""
    lines = result.stderr.splitlines()
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert len(lines) == 1
    assert not result.stdout
    for text in accepted:
        assert text in lines[0]
    return lines[0]


def sized(result) -> dict:
    """Demand a sizing, and return its request and unit length."""
    assert result.returncode == 0, result.stderr
    assert "Traceback" not in result.stderr
    found = re.search(r'"iq_a": ([0-9.e-]+)', result.stdout)
    assert found, result.stdout[:400]
    return {"iq_a": float(found[1]), "length": float(re.search(r'"unit_length_um": ([0-9.]+)', result.stdout)[1])}


# Requests of the issue

def test_negative_n_is_refused_in_one_line():
    refused(gadmo("size", "bgr500", "--n", "-8", "--iq", "2u"), "N = -8", "common centroid", "8, 24, 48")


@pytest.mark.parametrize("n", ["-1", "0", "5", "7", "9", "623"])
def test_n_below_one_or_off_an_odd_square_is_refused(n):
    refused(gadmo("size", "bgr500", "--n", n), f"N = {n} cannot be placed as a common centroid", "up to 624")


@pytest.mark.parametrize("n", ["x", "8.0", "10**9"])
def test_non_numeric_n_is_refused(n):
    refused(gadmo("size", "bgr500", "--n", n), "is not a whole number", "8, 24, 48", "up to 624")


@pytest.mark.parametrize("n", ["1000000000", "625", "728"])
def test_n_past_the_largest_is_refused_before_sizing(n):
    refused(gadmo("size", "bgr500", "--n", n, "--r2b", "89"), f"N = {n} is more than bgr500 can use", "up to 624")


def test_largest_n_keeps_a_q2_unit_on_the_pnp_table():
    # Check 624 against the supply cap, the copies and the table's least current, and 728 past it
    most = sizing.IQ_WORST_CAP_A / (sizing.copies_share() * 1e-9)
    print(f"largest N {cli.largest_ratio()}, bound {most:.1f}")
    assert cli.largest_ratio() == 624 <= most < 728


def test_largest_n_is_refused_by_the_tables_after_sizing():
    refused(gadmo("size", "bgr500", "--n", "624", "--r2b", "89"), "outside the PNP table",
            "the committed tables size no request at N = 624 with --r2b 89")


@pytest.fixture(scope="module")
def twenty():
    """Ask for 20 uA, which the resistor table cannot size, and return the spans that the refusal names."""
    line = refused(gadmo("size", "bgr500", "--n", "8", "--iq", "20u"),
                   "a request of 20 uA needs a unit resistor of 3.96 kohm, under the 1.41 um table's shortest unit",
                   "the committed tables size requests from about", "at N = 8")
    assert "ohms is outside" not in line
    printed = SPAN.findall(line)
    count = re.search(r"with --r2b (\d+)", line)
    assert len(printed) == 2 and count
    spans = [(float(low), float(high)) for low, high in printed]
    return {"printed": printed, "swept": spans[0], "forced": spans[1], "r2b": count[1]}


def test_twenty_microamperes_names_the_spans(twenty):
    print(twenty)
    swept, forced = twenty["swept"], twenty["forced"]
    assert forced[0] < swept[0] < 2.0 < swept[1] < forced[1] < 2.7


@pytest.mark.parametrize("end", [0, 1])
def test_end_of_the_swept_span_is_sized(twenty, end):
    request = twenty["swept"][end]
    assert sized(gadmo("size", "bgr500", "--n", "8", "--iq", f"{request}u"))["length"] == 24.9


@pytest.mark.parametrize("end, factor", [(0, 0.99), (1, 1.01)])
def test_request_just_past_the_swept_span_is_refused(twenty, end, factor):
    request = round(twenty["swept"][end] * factor, 4)
    line = refused(gadmo("size", "bgr500", "--n", "8", "--iq", f"{request}u"), "other settings")
    assert SPAN.findall(line) == twenty["printed"]


@pytest.mark.parametrize("end", [0, 1])
def test_end_of_the_forced_span_is_sized(twenty, end):
    request = twenty["forced"][end]
    assert sized(gadmo("size", "bgr500", "--n", "8", "--iq", f"{request}u", "--r2b", twenty["r2b"]))["iq_a"] == \
        pytest.approx(request * 1e-6)


@pytest.mark.parametrize("end, factor, message", [(0, 0.99, "over the 1.41 um table's longest unit"),
                                                  (1, 1.01, "worst supply current")])
def test_request_just_past_the_forced_span_is_refused(twenty, end, factor, message):
    request = round(twenty["forced"][end] * factor, 4)
    line = refused(gadmo("size", "bgr500", "--n", "8", "--iq", f"{request}u", "--r2b", twenty["r2b"]), message)
    assert SPAN.findall(line) == twenty["printed"][1:]


def test_spans_round_inwards_in_both_orders():
    print(sizing._about((1.21896e-6, 2.1836e-6)), sizing._about((1.99612e-6, 2.00431e-6)))
    assert sizing._about((1.21896e-6, 2.1836e-6)) == "requests from about 1.22 to 2.18 uA"
    assert sizing._about((2.1836e-6, 1.21896e-6)) == "no request"
    assert sizing._about((1.99612e-6, 2.00431e-6)) == "requests from about 1.998 to 2.003 uA"
    assert sizing._about(None) == "no request"


# Every option of every command

@pytest.mark.parametrize("arguments, accepted", [
    (["--device", "nokit"], ["unknown PNP device 'nokit'", "pnp_05v5"]),
    (["--ratio", "728"], ["ratio 728 is more than bgr500 can use", "up to 624"]),
    (["--ratio", "7"], ["ratio 7 needs 8 units", "odd square of 9 or more"]),
    (["--ratio", "0"], ["ratio must be 1 or more", "odd square of 9 or more"]),
    (["--ratio", "x"], ["is not a whole number", "up to 624"]),
    (["--pattern", "interdigit"], ["unknown pattern 'interdigit'", "knows centroid"]),
    (["--guard", "mesh"], ["invalid choice: 'mesh'", "'ring', 'none'"]),
    (["--cell", "pnp array"], ["cell name 'pnp array' is refused", "letters, digits and underscores"]),
    (["--cell", "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"], ["is refused", "not with the kit's sky130_"]),
    (["--cell", "1pnp"], ["is refused", "begin with a letter"]),
])
def test_prim_refuses_a_value_past_its_limit(tmp_path, arguments, accepted):
    refused(gadmo("prim", "pnp-array", "--out", tmp_path / "prims", *arguments), *accepted)
    assert not (tmp_path / "prims").exists()


def test_prim_refuses_an_output_folder_that_is_a_file(tmp_path):
    (tmp_path / "prims").write_text("a file\n")
    refused(gadmo("prim", "pnp-array", "--out", tmp_path / "prims"), "is a file", "give a folder")


@pytest.mark.parametrize("arguments, accepted", [
    (["--iq", "0"], ["a request of '0' is not a positive current", "such as 2u"]),
    (["--iq=-2u"], ["cannot read the current '-2u'", "for example 2u"]),
    (["--iq", "-2u"], ["expected one argument", "--iq takes", "such as 2u"]),
    (["--iq", "two"], ["cannot read the current 'two'", "for example 2u"]),
    (["--iq", "1e999u"], ["cannot read the current '1e999u'", "for example 2u"]),
    (["--r2b", "85"], ["--r2b 85 is not a count of the committed R2 sweep", "86, 87, 88, 89 or 90"]),
    (["--r2b", "91"], ["--r2b 91 is not a count of the committed R2 sweep", "86, 87, 88, 89 or 90"]),
    (["--r2b", "x"], ["is not a whole number", "86, 87, 88, 89 or 90"]),
    (["--n", "24"], ["holds N = 8 alone", "--r2b", "86, 87, 88, 89 or 90"]),
])
def test_size_refuses_a_value_past_its_limit(arguments, accepted):
    refused(gadmo("size", "bgr500", *arguments), *accepted)


def test_size_without_a_sweep_table_fails(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "SWEEP_TABLE", ROOT / "tests" / "cases" / "sizing" / "missing.csv")
    for arguments in (["--r2b", "x"], []):
        assert cli.main(["size", "bgr500", *arguments]) == 2
        error = capsys.readouterr().err
        print(arguments, error)
        assert "no R2 sweep table" in error and len(error.splitlines()) == 1


@pytest.mark.parametrize("text, accepted", [
    (None, ["no sizing at", "gadmo size bgr500"]),
    ("{not json", ["is not JSON", "gadmo size bgr500"]),
    ('{"block": "nokit"}', ["is not a sizing of bgr500", "gadmo size bgr500"]),
    ("[]", ["is not a sizing of bgr500", "gadmo size bgr500"]),
    ('{"block": "bgr500", "resistors": 3}', ["the sizing lacks", "gadmo size bgr500"]),
    ('{"block": "bgr500", "resistors": {}, "mos": {"MPA": 3}}', ["the sizing lacks", "gadmo size bgr500"]),
])
def test_schematic_refuses_a_missing_or_garbled_sizing(tmp_path, text, accepted):
    sizing_file = tmp_path / "bgr500.sizing.json"
    if text is not None:
        sizing_file.write_text(text)
    refused(gadmo("schematic", "bgr500", "--sizing", sizing_file, "--out", tmp_path / "bgr500.sch"), *accepted)
    assert not (tmp_path / "bgr500.sch").exists()


@pytest.mark.parametrize("name, value", [("MPA", 3), ("MPB", {"device": "nokit", "w_um": "wide"})])
def test_schematic_refuses_a_sizing_with_values_of_the_wrong_type(tmp_path, design, name, value):
    sizing_file = tmp_path / "bgr500.sizing.json"
    sizing_file.write_text(json.dumps({**design, "mos": {**design["mos"], name: value}}))
    refused(gadmo("schematic", "bgr500", "--sizing", sizing_file, "--out", tmp_path / "bgr500.sch"), "gadmo size bgr500")
    assert not (tmp_path / "bgr500.sch").exists()


@pytest.mark.parametrize("out", ["bgr500.txt", "folder.sch", "file/bgr500.sch"])
def test_schematic_refuses_a_place_it_cannot_write(tmp_path, out):
    (tmp_path / "folder.sch").mkdir()
    (tmp_path / "file").write_text("a file\n")
    sizing_file = tmp_path / "bgr500.sizing.json"
    sizing_file.write_text('{"block": "bgr500"}')
    refused(gadmo("schematic", "bgr500", "--sizing", sizing_file, "--out", tmp_path / out), "give a .sch file")


def test_schematic_refuses_another_block():
    refused(gadmo("schematic", "nokit"), "invalid choice: 'nokit'", "'bgr500'")


@pytest.mark.parametrize("name", ["absent.sch", "present.txt"])
def test_netlist_refuses_what_is_no_schematic(tmp_path, name):
    (tmp_path / "present.txt").write_text("v {xschem version=3.4.5 file_version=1.2}\n")
    refused(gadmo("netlist", tmp_path / name, "--out", tmp_path / "out"), "no xschem schematic", "give a .sch file")
    assert not (tmp_path / "out").exists()


def test_netlist_refuses_an_output_folder_that_is_a_file(tmp_path):
    (tmp_path / "out").write_text("a file\n")
    refused(gadmo("netlist", "xschem/bgr500.sch", "--out", tmp_path / "out"), "is a file", "give a folder")


@pytest.fixture
def layout(tmp_path):
    """A .gds file with its promises beside it, which the command line accepts before it reads either."""
    (tmp_path / "cell.gds").write_bytes(b"")
    (tmp_path / "cell.promises.toml").write_text(RINGS.read_text())
    return tmp_path / "cell.gds"


@pytest.mark.parametrize("change, accepted", [
    ({"layout": "absent.gds"}, ["no layout at", "give a .mag that Magic saved or a .gds"]),
    ({"layout": "cell.promises.toml"}, ["is not a layout", "give a .mag that Magic saved or a .gds"]),
    ({"--promises": "absent.promises.toml"}, ["no promise file at", "give --promises"]),
    ({"--netlist": "absent.spice"}, ["no netlist at", "extracted SPICE netlist"]),
    ({"--run": "cell.promises.toml"}, ["is a file", "give a folder"]),
    ({"--figures=yes": None}, ["ignored explicit argument 'yes'"]),
])
def test_rings_refuses_a_value_past_its_limit(layout, change, accepted):
    folder = layout.parent
    arguments = [folder / change.pop("layout") if "layout" in change else layout]
    for option, value in change.items():
        arguments += [option] if value is None else [option, folder / value]
    refused(gadmo("check", "rings", *arguments), *accepted)


@pytest.mark.parametrize("bench", ["op", "tc", "line", "startup", "loop", "psrr", "noise"])
def test_bench_refuses_a_missing_log(tmp_path, bench):
    refused(gadmo("bench", bench, "--log", tmp_path / "run.log"), "no run log at", "give --log", "SIGNOFF_DIR")


def test_bench_refuses_a_signoff_folder_without_a_log(tmp_path):
    refused(gadmo("bench", "op", environment={**_without_signoff(), "SIGNOFF_DIR": str(tmp_path)}),
            "no run log at", "give --log")


def test_bench_refuses_an_unknown_bench():
    refused(gadmo("bench", "nokit"), "invalid choice: 'nokit'", "'op'", "'rtc'")


@pytest.mark.parametrize("option, accepted", [
    ("--limits", ["no limits file at", "[[corner]] table"]),
    ("--op-deck", ["no op deck at", "benches/bgr500_op.sp"]),
    ("--tc-deck", ["no tc deck at", "benches/bgr500_tc.sp"]),
    ("--models", ["no resistor models at", "models_resistors.spice"]),
])
def test_rtc_refuses_a_missing_file(tmp_path, option, accepted):
    refused(gadmo("bench", "rtc", option, tmp_path / "absent"), *accepted)


def test_rtc_refuses_a_corner_that_the_limits_lack(tmp_path):
    environment = {**_without_signoff(), "SIGNOFF_CORNER": "nokit"}
    refused(gadmo("bench", "rtc", environment=environment), "no [[corner]] named 'nokit'")
