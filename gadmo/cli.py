"""The gadmo command."""

import argparse
import json
import os
import sys
from pathlib import Path

from gadmo import kit, magic, patterns, prims, schematics, xschem
from gadmo.sizing import bgr500 as sizing, tables


def main(argv=None) -> int:
    """Run one gadmo command and return its exit code."""
    parser = argparse.ArgumentParser(prog="gadmo", description="SKY130 analog layout primitives and blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    # gadmo prim pnp-array
    prim = commands.add_parser("prim", help="draw a standalone primitive cell")
    kinds = prim.add_subparsers(dest="primitive", required=True)
    pnp = kinds.add_parser("pnp-array", help="common-centroid PNP array with its guard ring")
    pnp.add_argument("--device", default="pnp_05v5")
    pnp.add_argument("--ratio", type=int, default=8)
    pnp.add_argument("--pattern", default="centroid")
    pnp.add_argument("--guard", default="ring", choices=["ring", "none"])
    pnp.add_argument("--cell", default="pnp_array")
    pnp.add_argument("--out", default="build/prims")

    # gadmo size bgr500
    size = commands.add_parser("size", help="size a block and print its sizing JSON")
    blocks = size.add_subparsers(dest="block", required=True)
    sized = blocks.add_parser("bgr500", help="self-biased 500 mV bandgap")
    sized.add_argument("--n", type=int, default=8, help="emitter ratio of Q2 to Q1")
    sized.add_argument("--iq", default="2u", help="requested typical supply current, for example 2u")
    sized.add_argument("--r2b", type=int, help="force the R2B unit count instead of the sweep table's choice")

    # gadmo schematic bgr500
    drawn = commands.add_parser("schematic", help="draw a block's xschem schematic from its sizing")
    drawn.add_argument("block", choices=["bgr500"])
    drawn.add_argument("--sizing", default="build/bgr500.sizing.json")
    drawn.add_argument("--out", default="xschem/bgr500.sch")

    # gadmo netlist
    net = commands.add_parser("netlist", help="netlist an xschem schematic for LVS")
    net.add_argument("schematic")
    net.add_argument("--out", default="build/xschem")

    # gadmo check rings
    check = commands.add_parser("check", help="check a layout's promises")
    what = check.add_subparsers(dest="check", required=True)
    rings = what.add_parser("rings", help="guard rings promised against those drawn and connected")
    rings.add_argument("layout", help="a .mag (written to GDS by Magic first) or a .gds")
    rings.add_argument("--promises", help="promise file (default: beside the layout, .promises.toml)")
    rings.add_argument("--netlist", help="extracted netlist that must hold the guarded devices")
    rings.add_argument("--figures", action="store_true",
                       help="leave the verdict to the caller: exit 0 once the figures are printed")
    rings.add_argument("--run", help="run folder for Magic (default: build/run/rings-CELL)")

    # gadmo bench op|tc|line|startup|psrr|noise|rtc
    bench = commands.add_parser("bench", help="figures of a bgr500 bench, for signoff")
    benches = bench.add_subparsers(dest="bench", required=True)
    for name, about in (("op", "vref_mv and iq_ua of the op deck's run log"),
                        ("tc", "tc_ppm (box method) and vref27_mv of the tc deck's run log"),
                        ("line", "line_mv of the line deck's run log")):
        post = benches.add_parser(name, help=about)
        post.add_argument("--log", help="the deck's ngspice output (default: $SIGNOFF_DIR/run.log)")
    rise = benches.add_parser("startup", help="fast_us, slow_us and the final VREF of the start-up deck's run log and waveforms")
    rise.add_argument("--log", help="the deck's ngspice output (default: $SIGNOFF_DIR/run.log)")
    margin = benches.add_parser("loop", help="pm_deg, ugf_hz, zeta and ring_ratio of the loop deck's run log and waveform")
    margin.add_argument("--log", help="the deck's ngspice output (default: $SIGNOFF_DIR/run.log)")
    for name, about in (("psrr", "psrr_1k_db, and the rejection at 100 Hz and 10 kHz, of the psrr deck's run log and response"),
                        ("noise", "vn_uvrms from 0.1 to 10 Hz of the noise deck's run log, spectrum and device totals")):
        post = benches.add_parser(name, help=about)
        post.add_argument("--log", help="the deck's ngspice output (default: $SIGNOFF_DIR/run.log)")
    rtc = benches.add_parser("rtc", help="op and tc with the kit's declared resistor TC (a signoff command bench)")
    rtc.add_argument("--limits", default="signoff/bgr500.limits.toml", help="the limits file with the [[corner]] table")
    rtc.add_argument("--op-deck", default="benches/bgr500_op.sp")
    rtc.add_argument("--tc-deck", default="benches/bgr500_tc.sp")
    rtc.add_argument("--models", help="the kit's resistor models (default: under $PDK_ROOT)")

    args = parser.parse_args(argv)
    if args.command == "bench":
        return _bench(args)
    try:
        if args.command == "prim":
            return _prim(args)
        if args.command == "size":
            return _size(args)
        if args.command == "schematic":
            return _schematic(args)
        if args.command == "netlist":
            print(f"gadmo: netlisting {args.schematic}", flush=True)
            print(f"gadmo: wrote {xschem.netlist(Path(args.schematic), Path(args.out))}")
            return 0
        return _rings(args)
    except (kit.KitError, magic.MagicError, patterns.PatternError, xschem.XschemError, schematics.SchematicError,
            sizing.SizingError, tables.TableError) as error:
        print(f"gadmo: error: {error}", file=sys.stderr)
        return 2


def _prim(args) -> int:
    """Draw one primitive."""
    print(f"gadmo: drawing {args.cell} ({args.device}, ratio {args.ratio}, {args.pattern}, guard {args.guard})",
          flush=True)
    built = prims.pnp_array(ratio=args.ratio, pattern=args.pattern, guard=args.guard,
                            device=args.device, cell=args.cell, out=args.out)
    for path in (built.promises, built.tcl, built.mag):
        print(f"gadmo: wrote {path}")
    return 0


def _size(args) -> int:
    """Size bgr500, print the JSON on stdout and a summary on stderr."""
    iq = sizing.parse_current(args.iq)
    print(f"gadmo: sizing bgr500 for N = {args.n} and a request of {iq * 1e6:g} uA", file=sys.stderr, flush=True)
    design = sizing.bgr500(n=args.n, iq=iq, r2b_units=args.r2b)
    resistors, estimates = design["resistors"], design["estimates"]
    units = ", ".join(f"{name} {count}" for name, count in resistors["units"].items())
    print(f"gadmo: units of {resistors['unit_length_um']} um ({resistors['unit_ohms'] / 1e3:.2f} kohm): {units}",
          file=sys.stderr)
    print(f"gadmo: VREF {estimates['vref_mv_27c']} mV at 27 C, TC {estimates['tc_ppm']['simulated']} ppm/C as simulated "
          f"and {estimates['tc_ppm']['declared']} ppm/C with the declared resistor TC", file=sys.stderr)
    print(f"gadmo: supply {estimates['iq_ua']['typical']} uA typical, worst {estimates['iq_ua']['worst_simulated']} uA "
          f"as simulated and {estimates['iq_ua']['worst_declared']} uA with the declared TC", file=sys.stderr)
    rise = estimates["startup"]
    print(f"gadmo: start-up charge on VBP {rise['charge_pc']} pC, {rise['time_us_at_150na']} us at 150 nA and "
          f"{rise['time_us_at_msn_pull']} us at MSN's {rise['msn_pull_ss_cold_na']} nA in the zero state at ss_cold",
          file=sys.stderr)
    print(f"gadmo: MSN's running current at most {estimates['iq_ua']['msn_running_worst']} uA, "
          f"{rise['msn_share_of_mp0_worst']:.3f} of MP0's", file=sys.stderr)
    sigma = estimates["vref_sigma_mv"]
    largest = max(sigma["groups_tt"], key=sigma["groups_tt"].get)
    print(f"gadmo: VREF mismatch sigma at most {sigma['worst']} mV ({max(sigma['by_corner'], key=sigma['by_corner'].get)}), "
          f"largest group at tt {largest} with {sigma['groups_tt'][largest]} mV", file=sys.stderr)
    print(json.dumps(design, indent=1))
    return 0


def _schematic(args) -> int:
    """Draw the bgr500 schematic from a sizing JSON."""
    path = Path(args.sizing)
    if not path.is_file():
        raise schematics.SchematicError(f"no sizing at {path}; run make sizing")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise schematics.SchematicError(f"the sizing {path} is not JSON: {error}") from error
    print(f"gadmo: wrote {schematics.write(schematics.bgr500(design), Path(args.out))}")
    return 0


def _rings(args) -> int:
    """Check the guard-ring promises of one layout."""
    from gadmo.checks import rings

    # Write a .mag to GDS in a run folder of its own
    layout = Path(args.layout)
    promise_file = Path(args.promises) if args.promises else layout.with_suffix(".promises.toml")
    if layout.suffix == ".mag":
        print(f"gadmo: writing {layout} to GDS with Magic", flush=True)
        folder = Path(args.run) if args.run else Path("build/run") / f"rings-{layout.stem}"
        gds = magic.write_gds(layout, folder)
    else:
        gds = layout
    extra = (["--netlist", args.netlist] if args.netlist else []) + (["--figures"] if args.figures else [])
    return rings.main([str(gds), "--promises", str(promise_file), *extra])


def _bench(args) -> int:
    """Print the figures of one bench, or say on stderr why the run has none."""
    from gadmo.benches import BenchError, ac, dc, rtc, startup

    try:
        if args.bench == "rtc":
            models = Path(args.models) if args.models else None
            values = rtc.run(os.environ, Path(args.limits), Path(args.op_deck), Path(args.tc_deck), models)
        else:
            if args.log:
                log = Path(args.log)
            elif os.environ.get("SIGNOFF_DIR"):
                log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
            else:
                raise BenchError("give --log, or set SIGNOFF_DIR to the run folder that holds run.log")
            if args.bench == "startup":
                values = startup.figures(dc.read_log(log), log.parent)
            elif args.bench == "loop":
                from gadmo.benches import loop

                values = loop.figures(dc.read_log(log), log.parent)
            elif args.bench in ac.FIGURES:
                values = ac.figures(args.bench, dc.read_log(log), log.parent)
                if args.bench == "noise":
                    _noise_note(log.parent)
            else:
                values = dc.figures(args.bench, dc.read_log(log))
    except BenchError as error:
        print(f"gadmo: bench {args.bench}: {error}", file=sys.stderr)
        return error.code
    print(dc.format_figures(values), flush=True)
    return 0


def _noise_note(folder: Path):
    """Say on stderr which devices give the most output noise."""
    from gadmo.benches import ac

    shares = ac.largest_contributions(ac.read_totals(folder / ac.NOISE_TOTALS_FILE))
    print("gadmo: bench noise: largest shares of the output noise power: "
          + ", ".join(f"{device} {100 * share:.1f}%" for device, share in shares), file=sys.stderr)
