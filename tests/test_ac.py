"""bgr500 psrr and noise bench tests."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from gadmo import cli
from gadmo.benches import BenchError, ac

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "ac"
PSRR_DECK = ROOT / "benches" / "bgr500_psrr.sp"
NOISE_DECK = ROOT / "benches" / "bgr500_noise.sp"
OP_DECK = ROOT / "benches" / "bgr500_op.sp"

# 100 nV/sqrt(Hz) over 0.1 to 10 Hz by hand
FLAT_UV = 100e-9 * math.sqrt(9.9) * 1e6
ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def noise_uv(name: str) -> float:
    value = 1e6 * math.sqrt(ac.band_power(ac.read_spectrum(CASES / name)))
    print(f"{name}: {value:.6f} uV rms")
    return value


def psrr(name: str, frequency: float = 1e3) -> float:
    value = ac.psrr_db(ac.read_response(CASES / name), frequency)
    print(f"{name}: {value:.4f} dB at {frequency:g} Hz")
    return value


# The noise integral against hand values

def test_flat_spectrum_gives_the_hand_value():
    assert FLAT_UV == pytest.approx(0.31464, abs=1e-5)
    assert noise_uv("noise_flat_100n.txt") == pytest.approx(FLAT_UV, rel=1e-9)


def test_points_outside_the_band_do_not_count():
    # 10 uV/sqrt(Hz) outside 0.1 to 10 Hz would give about 31 uV if it counted
    assert noise_uv("noise_flat_100n_wide.txt") == pytest.approx(FLAT_UV, rel=1e-9)


def test_band_edges_between_points():
    assert noise_uv("noise_flat_100n_offset.txt") == pytest.approx(FLAT_UV, rel=1e-9)


def test_band_edges_between_points_of_a_rising_power():
    # Trapezoids are exact on a power that rises linearly with frequency, so the edges must be interpolated
    hand = 1e6 * math.sqrt(1e-14 * (10 ** 2 - 0.1 ** 2) / 2)
    assert hand == pytest.approx(0.70707, abs=1e-5)
    assert noise_uv("noise_ramp_offset.txt") == pytest.approx(hand, rel=1e-6)


def test_two_levels_give_the_hand_trapezoids():
    # 200 nV up to 1 Hz, 50 nV from the next point of 20 a decade on, the step taken as one trapezoid of powers
    high, low, step = 200e-9, 50e-9, 10 ** (1 / 20)
    power = high ** 2 * (1 - 0.1) + (high ** 2 + low ** 2) / 2 * (step - 1) + low ** 2 * (10 - step)
    print(f"hand: {1e6 * math.sqrt(power):.6f} uV rms")
    assert noise_uv("noise_two_levels.txt") == pytest.approx(1e6 * math.sqrt(power), rel=1e-9)


# Supply rejection against hand values

def test_psrr_between_points_interpolates_in_log_frequency():
    # 40 dB at 800 Hz and 30 dB at 1250 Hz, 1 kHz halfway in log frequency
    assert psrr("psrr_interpolated.txt") == pytest.approx(35.0, abs=1e-6)
    assert psrr("psrr_interpolated.txt", 100.0) == pytest.approx(58.0, abs=1e-6)
    assert psrr("psrr_interpolated.txt", 1e4) == pytest.approx(18.0, abs=1e-6)


def test_psrr_where_the_response_is_largest_at_1k():
    # The least rejection of the sweep, against a supply of 0.5 V at 30 degrees
    assert psrr("psrr_worst_at_1k.txt") == pytest.approx(20.0, abs=1e-6)
    assert psrr("psrr_worst_at_1k.txt", 100.0) == pytest.approx(30.0, abs=1e-6)
    assert psrr("psrr_worst_at_1k.txt", 1e4) == pytest.approx(30.0, abs=1e-6)


def test_psrr_where_the_response_is_smallest_at_1k():
    assert psrr("psrr_best_at_1k.txt") == pytest.approx(60.0, abs=1e-6)
    assert psrr("psrr_best_at_1k.txt", 100.0) == pytest.approx(50.0, abs=1e-6)


def test_psrr_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="outside the sweep"):
        ac.psrr_db(ac.read_response(CASES / "psrr_interpolated.txt"), 30.0)


# Spectra and responses that must fail

def _variant(tmp_path, case, change):
    """A copy of a case with its data lines changed."""
    lines = (CASES / case).read_text().splitlines()
    path = tmp_path / case
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(BenchError, match="no noise spectrum"):
        ac.read_spectrum(tmp_path / "noise_spectrum.txt")


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text("")
    with pytest.raises(BenchError, match="too few"):
        ac.read_spectrum(path)


@pytest.mark.parametrize("density, message", [
    ("abc", "not a number"),
    ("nan", "not a finite number"),
    ("-1.0e-07", "is negative"),
    ("1.0e-07 0.0", "expected frequency and noise density"),
    ("", "expected frequency and noise density"),
])
def test_garbled_spectrum_fails(tmp_path, density, message):
    # Change the density of one point inside the band
    def changed(lines):
        return lines[:30] + [f"{lines[30].split()[0]} {density}"] + lines[31:]
    path = _variant(tmp_path, "noise_flat_100n.txt", changed)
    with pytest.raises(BenchError, match=message):
        ac.read_spectrum(path)


def test_spectrum_whose_frequency_runs_backwards_fails(tmp_path):
    path = _variant(tmp_path, "noise_flat_100n.txt", lambda lines: lines[:30] + [" 0.5 1.0e-07"] + lines[30:])
    with pytest.raises(BenchError, match="does not rise"):
        ac.read_spectrum(path)


@pytest.mark.parametrize("case, message", [
    ("noise_out_of_band.txt", "does not span the band"),
    ("noise_too_short.txt", "does not span the band"),
    ("noise_sparse.txt", "too few for the integral"),
])
def test_spectrum_that_misses_the_band_fails(case, message):
    with pytest.raises(BenchError, match=message):
        ac.band_power(ac.read_spectrum(CASES / case))


@pytest.mark.parametrize("words, message", [
    ({1: "abc"}, "not a number"),
    ({5: None}, "six columns"),
    ({3: "2.00000000e+03"}, "v(vref) at 1000 Hz and v(vdd) at 2000 Hz"),
    ({0: "1.00000000e+02", 3: "1.00000000e+02"}, "does not rise"),
    ({4: "0", 5: "0"}, "v(vdd) is 0"),
])
def test_garbled_response_fails(tmp_path, words, message):
    # Change or drop columns of the 1 kHz line
    def changed(lines):
        out = []
        for line in lines:
            columns = line.split()
            if columns and columns[0] == "1.00000000e+03":
                for column, word in words.items():
                    columns[column] = word
                line = " ".join(word for word in columns if word is not None)
            out.append(line)
        return out
    path = _variant(tmp_path, "psrr_best_at_1k.txt", changed)
    with pytest.raises(BenchError, match=re.escape(message)):
        ac.read_response(path)


def test_missing_response_fails(tmp_path):
    with pytest.raises(BenchError, match="no AC response"):
        ac.read_response(tmp_path / "psrr_ac.txt")


# The post steps on a run folder

def _psrr_folder(tmp_path, log=None, case="psrr_worst_at_1k.txt"):
    (tmp_path / ac.PSRR_FILE).write_text((CASES / case).read_text())
    (tmp_path / "run.log").write_text(log if log is not None else ANALYSIS + "psrr_op 0.4999 -1.70E-06\n" + ANALYSIS)
    return tmp_path / "run.log"


def _noise_folder(tmp_path, log=None, totals="noise_totals_good.txt"):
    (tmp_path / ac.NOISE_SPECTRUM_FILE).write_text((CASES / "noise_flat_100n.txt").read_text())
    if totals:
        (tmp_path / ac.NOISE_TOTALS_FILE).write_text((CASES / totals).read_text())
    theirs = (FLAT_UV * 1e-6) ** 2
    (tmp_path / "run.log").write_text(log if log is not None else
                                      ANALYSIS + f"noise_op 0.4999 -1.70E-06\n{ANALYSIS}noise_total_v2 {theirs:.5E}\n")
    return tmp_path / "run.log"


def _post(capsys, bench, log):
    code = cli.main(["bench", bench, "--log", str(log)])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", printed.out)}
    return code, figures, printed.err


def test_psrr_post_step_prints_the_figures(tmp_path, capsys):
    code, figures, _ = _post(capsys, "psrr", _psrr_folder(tmp_path))
    assert code == 0
    assert figures["psrr_1k_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["psrr_100_db"] == pytest.approx(30.0, abs=1e-4)
    assert figures["psrr_10k_db"] == pytest.approx(30.0, abs=1e-4)


def test_noise_post_step_prints_the_figures(tmp_path, capsys):
    code, figures, error = _post(capsys, "noise", _noise_folder(tmp_path))
    assert code == 0
    assert figures["vn_uvrms"] == pytest.approx(FLAT_UV, rel=1e-5)
    assert figures["vn_ngspice_uvrms"] == pytest.approx(FLAT_UV, rel=1e-5)
    assert "Q1 90.0%" in error


def test_noise_within_the_negative_tolerance_passes(tmp_path, capsys):
    code, figures, _ = _post(capsys, "noise", _noise_folder(tmp_path, totals="noise_totals_tiny_negative.txt"))
    assert code == 0 and "vn_uvrms" in figures


@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_ngspice_error_line_fails(tmp_path, capsys, bench):
    folder = _psrr_folder if bench == "psrr" else _noise_folder
    log = folder(tmp_path)
    log.write_text("Error: no such vector vref\n" + log.read_text())
    code, figures, error = _post(capsys, bench, log)
    assert code == 2 and not figures and "ngspice reported an error" in error


@pytest.mark.parametrize("bench", ["psrr", "noise"])
@pytest.mark.parametrize("vref", ["0.399", "0.601", "1.2e-05"])
def test_vref_outside_the_live_band_voids_the_run(tmp_path, capsys, bench, vref):
    folder = _psrr_folder if bench == "psrr" else _noise_folder
    log = folder(tmp_path)
    log.write_text(log.read_text().replace("_op 0.4999", f"_op {vref}"))
    code, figures, error = _post(capsys, bench, log)
    assert code == 1 and not figures and "the run is void" in error


@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_missing_op_marker_fails(tmp_path, capsys, bench):
    folder = _psrr_folder if bench == "psrr" else _noise_folder
    log = folder(tmp_path)
    log.write_text(re.sub(r"(?m)^\w+_op .*\n", "", log.read_text()))
    code, figures, error = _post(capsys, bench, log)
    assert code == 2 and not figures and "found 0" in error


def test_negative_device_contribution_fails(tmp_path, capsys):
    code, figures, error = _post(capsys, "noise", _noise_folder(tmp_path, totals="noise_totals_negative.txt"))
    assert code == 2 and not figures
    assert "negative noise contributions" in error and "xdut.xmsn_0 (id)" in error


@pytest.mark.parametrize("totals, text, message", [
    (None, None, "no noise totals"),
    ("noise_totals_good.txt", "inoise_total = 1.0e-06\n", "no 'onoise_total' line"),
    ("noise_totals_good.txt", "onoise_total = 9.9e-14\n", "no device contributions"),
    ("noise_totals_good.txt", "onoise_total = 9.9e-14\nonoise_total.m.x = abc\n", "not a number"),
    ("noise_totals_good.txt", "onoise_total = 9.9e-14\nsomething else\n", "expected 'onoise_total"),
    ("noise_totals_good.txt", "onoise_total = 0\nonoise_total.m.x = 0\n", "not positive"),
])
def test_broken_totals_fail(tmp_path, capsys, totals, text, message):
    log = _noise_folder(tmp_path, totals=totals)
    if text is not None:
        (tmp_path / ac.NOISE_TOTALS_FILE).write_text(text)
    code, figures, error = _post(capsys, "noise", log)
    assert code == 2 and not figures and message in error


def test_ngspice_integral_that_disagrees_fails(tmp_path, capsys):
    log = _noise_folder(tmp_path)
    log.write_text(re.sub(r"noise_total_v2 \S+", f"noise_total_v2 {(1.02 * FLAT_UV * 1e-6) ** 2:.5E}", log.read_text()))
    code, figures, error = _post(capsys, "noise", log)
    assert code == 2 and not figures and "apart" in error


def test_missing_spectrum_in_the_run_folder_fails(tmp_path, capsys):
    log = _noise_folder(tmp_path)
    (tmp_path / ac.NOISE_SPECTRUM_FILE).unlink()
    code, figures, error = _post(capsys, "noise", log)
    assert code == 2 and not figures and "no noise spectrum" in error


# The decks and the configuration

def _echoed(text: str) -> list[str]:
    return re.findall(r'^echo "([^"]*)"', text, re.M)


def test_decks_share_the_op_deck_circuit():
    op = OP_DECK.read_text().splitlines()
    # Take the circuit, the load, every nodeset line with its continuations and both options
    shared = [line for line in op if line.startswith(("XDUT", "Cload", ".nodeset", "+ v(", ".option"))]
    print(f"{len(shared)} shared lines")
    assert sum(line.startswith(".option") for line in shared) == 2 and len(shared) > 10
    for deck in (PSRR_DECK, NOISE_DECK, OP_DECK.parent / "bgr500_loop.sp"):
        lines = deck.read_text().splitlines()
        print(deck.name, [line for line in shared if line not in lines])
        assert all(line in lines for line in shared)
    for deck in (PSRR_DECK, NOISE_DECK):
        assert "Vdd vdd 0 dc {vdd} ac 1" in deck.read_text().splitlines()


def test_psrr_deck_marks_what_the_code_reads():
    text = PSRR_DECK.read_text()
    assert f"{ac.PSRR_MARKER} $&v(vref) $&i(vdd)" in _echoed(text)
    assert f"wrdata {ac.PSRR_FILE} v(vref) v(vdd)" in text
    # Sweep past 100 Hz and 10 kHz, with 1 kHz a point of 'dec 20' from 1 Hz
    sweep = re.search(r"^ac dec (\d+) (\S+) (\S+)$", text, re.M)
    assert sweep and float(sweep[2]) <= min(ac.PSRR_AT_HZ.values()) and float(sweep[3]) >= max(ac.PSRR_AT_HZ.values())
    assert (math.log10(1e3 / float(sweep[2])) * int(sweep[1])) % 1 == 0
    assert text.index("\nop\n") < text.index("\necho \"psrr_op") < text.index("\nac dec")


def test_noise_deck_marks_what_the_code_reads():
    text = NOISE_DECK.read_text()
    assert f"{ac.NOISE_MARKER} $&v(vref) $&i(vdd)" in _echoed(text)
    assert f"{ac.NGSPICE_TOTAL_MARKER} $&onoise_total" in _echoed(text)
    assert f"wrdata {ac.NOISE_SPECTRUM_FILE} sqrt(onoise_spectrum)" in text
    assert f"print all > {ac.NOISE_TOTALS_FILE}" in text
    # The band of the row, enough points a decade, and a summary at every point so that each device is integrated
    sweep = re.search(r"^noise v\(vref\) vdd dec (\d+) (\S+) (\S+) 1$", text, re.M)
    assert sweep and int(sweep[1]) >= 2 * ac.MIN_POINTS_PER_DECADE
    assert (float(sweep[2]), float(sweep[3])) == ac.BAND_HZ
    # Keep the sign of every density
    assert text.index("\nset sqrnoise\n") < text.index("\nnoise v(vref)")
    assert text.index("\nop\n") < text.index("\necho \"noise_op") < text.index("\nnoise v(vref)")


def test_configuration_runs_both_benches():
    config = tomllib.loads((ROOT / "signoff" / "bgr500.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["psrr"]["deck"] == "benches/bgr500_psrr.sp"
    assert benches["psrr"]["post"] == "python3 -m gadmo bench psrr"
    assert benches["noise"]["deck"] == "benches/bgr500_noise.sp"
    assert benches["noise"]["post"] == "python3 -m gadmo bench noise"


def test_cases_say_they_were_generated():
    for path in CASES.glob("*.txt"):
        assert "Generated by tests/cases/ac/make_cases.py" in path.read_text().splitlines()[1], path.name


# The kit's trap, on ngspice itself

def test_fully_on_short_nfet_gives_negative_thermal_noise_and_the_check_refuses_it(tmp_path):
    # Hold the drain of a 0.5 um nfet_g5v0d10v5 at 1 mV with its gate at 3.3 V, where the kit's thermal noise is negative
    header = (ROOT / "tests" / "cases" / "benches" / "header_tt.spice").read_text()
    (tmp_path / "header.spice").write_text(header.replace("/opt/pdk/", os.environ["PDK_ROOT"].rstrip("/") + "/"))
    (tmp_path / "switch.sp").write_text(f"""* fully-on nfet_g5v0d10v5 switch
.include header.spice
Vd vd 0 dc 0.001 ac 1
Rd vd d 100k
XM1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Vg g 0 3.3
.control
set sqrnoise
noise v(d) vd dec 20 0.1 10 1
setplot noise2
print all > {ac.NOISE_TOTALS_FILE}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    totals = ac.read_totals(tmp_path / ac.NOISE_TOTALS_FILE)
    thermal = totals["onoise_total.m.xm1.msky130_fd_pr__nfet_g5v0d10v5.id"]
    print(f"thermal noise of the switch: {thermal:.4g} V^2, total {totals['onoise_total']:.4g} V^2")
    assert thermal < 0, done.stdout[-2000:]
    with pytest.raises(BenchError, match="negative noise contributions"):
        ac.check_contributions(totals)
