"""The gadmo command."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

from gadmo import kit, magic, patterns, prims, schematics, xschem
from gadmo.sizing import bgr500 as sizing, tables


class Refused(ValueError):
    """A command line that gadmo refuses before it computes or writes anything."""


class _Parser(argparse.ArgumentParser):
    """Argument parser that refuses a bad command line in one line on stderr."""

    def error(self, message):
        # Name what an option takes when its value is missing, as when the value begins with a minus sign
        missing = re.fullmatch(r"argument ([-\w]+): expected one argument", message)
        if missing:
            message += "".join(f"; {missing[1]} takes {action.help}" for action in self._actions
                               if missing[1] in action.option_strings and action.help)
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None) -> int:
    """Run one gadmo command and return its exit code."""
    parser = _Parser(prog="gadmo", description="SKY130 analog layout primitives and blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    # gadmo prim pnp-array
    prim = commands.add_parser("prim", help="draw a standalone primitive cell")
    kinds = prim.add_subparsers(dest="primitive", required=True)
    pnp = kinds.add_parser("pnp-array", help="common-centroid PNP array with its guard ring")
    pnp.add_argument("--device", default="pnp_05v5", help=f"a PNP unit that gadmo knows: {', '.join(sorted(kit.PNP_UNITS))}")
    pnp.add_argument("--ratio", type=_whole(lambda: "the ratio is " + _ratios("ratio")), default=8,
                     help="the units of Q2 around the one of Q1: " + _ratios("ratio"))
    pnp.add_argument("--pattern", default="centroid", help="the placement, centroid")
    pnp.add_argument("--guard", default="ring", choices=["ring", "none"], help="ring or none")
    pnp.add_argument("--cell", default="pnp_array", help="the cell name, letters, digits and underscores from a letter")
    pnp.add_argument("--out", default="build/prims", help="the folder for the cell, its script and its promises")

    # gadmo prim res-array
    res = kinds.add_parser("res-array", help="interdigitated xhigh_po resistor array with dummies and its guard ring")
    res.add_argument("--device", default="res_xhigh_po_0p35",
                     help=f"an xhigh_po width the kit draws: {_listed(sorted(kit.RESISTOR_WIDTHS))}")
    res.add_argument("--units", type=_whole(lambda: "give the active units, such as 24"), default=24,
                     help="the active units of all resistors together, such as 24")
    res.add_argument("--interdigit", default="R1,R2,R3",
                     help="resistor names that share the units equally, such as R1,R2,R3, or NAME:COUNT entries that add "
                          "up to the units, such as R1:8,R2A:87,R2B:87,R3:36")
    res.add_argument("--dummies", type=_whole(lambda: "give the dummies at each row end, 0 or more, such as 2"), default=2,
                     help="the dummies at each row end, with a dummy row above and below when 1 or more")
    res.add_argument("--length", type=_size_um("--length", "24.9"),
                     help="the unit length in um, such as 24.9 (default: from the sizing JSON)")
    res.add_argument("--sizing", help="the sizing JSON that gives the unit length (default: build/bgr500.sizing.json "
                                      "when it exists)")
    res.add_argument("--rows", type=_whole(lambda: "give a row count that divides the units, such as 1 or 2"),
                     help="the rows of active units, a count that divides the units (default: the squarest array)")
    res.add_argument("--cell", default="res_array", help="the cell name, letters, digits and underscores from a letter")
    res.add_argument("--out", default="build/prims", help="the folder for the cell, its script and its promises")

    # gadmo prim mirror
    mos = kinds.add_parser("mirror", help="MOS current mirror of series-segment units with cascodes, dummies and well tie")
    mos.add_argument("--device", default="pfet_g5v0d10v5", help=f"a thick-oxide MOS: {_listed(sorted(kit.MOS_DEVICES))}")
    mos.add_argument("--ratio", default="1:1:1", help="the unit count of each output joined by colons, such as 1:1:1 or 2:1:1")
    mos.add_argument("--cascode", action="store_true", help="add a cascode device above each unit")
    mos.add_argument("--w", type=_size_um("--w", "12"), help="the segment width in um (default 12, or the sizing's)")
    mos.add_argument("--l", type=_size_um("--l", "20"), help="the segment length in um (default 20, or the sizing's)")
    mos.add_argument("--segments", type=_whole(lambda: "give the series segments of a unit, 1 or more, such as 3"),
                     help="the series segments of a unit, 1 or more (default 3, or the sizing's)")
    mos.add_argument("--sizing", help="the sizing JSON whose MPA (PMOS) or ML1 (NMOS) gives the unit, and MCA the cascode")
    mos.add_argument("--cell", default="mirror", help="the cell name, letters, digits and underscores from a letter")
    mos.add_argument("--out", default="build/prims", help="the folder for the cell, its script and its promises")

    # gadmo size bgr500
    size = commands.add_parser("size", help="size a block and print its sizing JSON")
    blocks = size.add_subparsers(dest="block", required=True)
    sized = blocks.add_parser("bgr500", help="self-biased 500 mV bandgap")
    sized.add_argument("--n", type=_whole(lambda: "N is " + _ratios()), default=8,
                       help="the emitter ratio of Q2 to Q1: " + _ratios())
    sized.add_argument("--iq", type=_request, default="2u",
                       help="the requested typical supply current, a positive current such as 2u")
    sized.add_argument("--r2b", type=_whole(_counts),
                       help="an R2B unit count of the committed R2 sweep, forced instead of the sweep's choice")

    # gadmo schematic bgr500
    drawn = commands.add_parser("schematic", help="draw a block's xschem schematic from its sizing")
    drawn.add_argument("block", choices=["bgr500"])
    drawn.add_argument("--sizing", default="build/bgr500.sizing.json", help="the JSON that gadmo size bgr500 prints")
    drawn.add_argument("--out", default="xschem/bgr500.sch", help="the .sch file to write")

    # gadmo netlist
    net = commands.add_parser("netlist", help="netlist an xschem schematic for LVS")
    net.add_argument("schematic", help="an xschem .sch file")
    net.add_argument("--out", default="build/xschem", help="the folder for the netlist")

    # gadmo check rings
    check = commands.add_parser("check", help="check a layout's promises")
    what = check.add_subparsers(dest="check", required=True)
    rings = what.add_parser("rings", help="guard rings promised against those drawn and connected")
    rings.add_argument("layout", help="a .mag (written to GDS by Magic first) or a .gds")
    rings.add_argument("--promises", help="promise file (default: beside the layout, .promises.toml)")
    rings.add_argument("--netlist", help="extracted netlist that must hold the guarded devices and the promised dummies")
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
    rtc.add_argument("--op-deck", default="benches/bgr500_op.sp", help="the op bench deck")
    rtc.add_argument("--tc-deck", default="benches/bgr500_tc.sp", help="the tc bench deck")
    rtc.add_argument("--models", help="the kit's resistor models (default: under $PDK_ROOT)")

    # Read the command line, whose errors argparse has already printed
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code in (0, None) else 2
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
            return _netlist(args)
        return _rings(args)
    except (kit.KitError, magic.MagicError, patterns.PatternError, prims.PrimitiveError, xschem.XschemError,
            schematics.SchematicError, sizing.SizingError, tables.TableError, Refused) as error:
        print(f"gadmo: error: {error}", file=sys.stderr)
        return 2


# Values that the options take

def _whole(accepted):
    """Return an argparse type that reads a whole number, naming the accepted values when it cannot."""

    def whole(text: str) -> int:
        try:
            return int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number; {accepted()}") from None

    return whole


def largest_ratio() -> int:
    """Return the largest N, or PNP array ratio, that bgr500 can use.

    Q2 carries less than a branch, the mirror and its copies carry copies_share() branches within the worst supply
    cap, and each of Q2's N units needs the PNP table's least current. N + 1 is an odd square.
    """
    most = sizing.IQ_WORST_CAP_A / (sizing.copies_share() * tables.CURRENT_MIN_A)
    side = math.isqrt(math.floor(most) + 1)
    side -= 1 - side % 2
    return side * side - 1


def _ratios(name: str = "N") -> str:
    """Name the ratios that bgr500 can use."""
    return f"8, 24, 48 or another whose {name} + 1 is an odd square, up to {largest_ratio()}"


def _counts() -> str:
    """Name the R2B counts of the committed R2 sweep, or say why they can't be read."""
    try:
        _, rows = sizing.read_sweep()
        _, worst = sizing.pick_r2(rows)
    except sizing.SizingError as error:
        return f"--r2b takes a count of the committed R2 sweep, which can't be read: {error}"
    return f"--r2b takes a count of the committed R2 sweep, {_listed(sorted(worst))}"


def _listed(values) -> str:
    """Join values as a list in words."""
    words = [str(value) for value in values]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} or {words[-1]}"


def _request(text: str) -> float:
    """Read a requested supply current, refusing one that is not positive."""
    try:
        iq = sizing.parse_current(text)
    except sizing.SizingError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not iq > 0:
        raise argparse.ArgumentTypeError(f"a request of {text!r} is not a positive current; give one such as 2u")
    return iq


def _size_um(option: str, example: str):
    """Return an argparse type that reads a device size in um, refusing one that is not a positive number."""

    def size(text: str) -> float:
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number of um; give {option} such as {example}") from None
        if not math.isfinite(value) or value <= 0:
            raise argparse.ArgumentTypeError(f"{option} {text!r} is refused; give a positive number of um, "
                                             f"such as {example}")
        return value

    return size


def _new_file(path: Path, suffix: str, what: str) -> Path:
    """Refuse an output file of the wrong kind, or one whose place is taken by a folder or under a file."""
    if path.suffix != suffix or path.is_dir() or any(parent.exists() and not parent.is_dir() for parent in path.parents):
        raise Refused(f"cannot write {what} to {path}; give a {suffix} file that is not a folder and not under a file")
    return path


def _folder(path: Path, what: str) -> Path:
    """Refuse a folder that is a file."""
    if path.exists() and not path.is_dir():
        raise Refused(f"the {what} {path} is a file; give a folder, new or existing")
    return path


def _prim(args) -> int:
    """Draw one primitive."""
    if args.primitive == "res-array":
        return _res_array(args)
    if args.primitive == "mirror":
        return _mirror(args)

    # Check the request before drawing
    if args.ratio > largest_ratio():
        raise Refused(f"ratio {args.ratio} is more than bgr500 can use, since each Q2 unit needs the PNP table's "
                      f"{tables.CURRENT_MIN_A * 1e9:g} nA under the {sizing.IQ_WORST_CAP_A * 1e6:g} uA worst supply cap; "
                      f"the ratio is {_ratios('ratio')}")
    prims.check_pnp_array(ratio=args.ratio, pattern=args.pattern, guard=args.guard, device=args.device,
                          cell=args.cell, out=args.out)

    print(f"gadmo: drawing {args.cell} ({args.device}, ratio {args.ratio}, {args.pattern}, guard {args.guard})",
          flush=True)
    built = prims.pnp_array(ratio=args.ratio, pattern=args.pattern, guard=args.guard,
                            device=args.device, cell=args.cell, out=args.out)
    for path in (built.promises, built.tcl, built.mag):
        print(f"gadmo: wrote {path}")
    return 0


def _res_array(args) -> int:
    """Draw one resistor array and print each resistor's centroid offset."""
    # Check the request before drawing
    request = dict(device=args.device, units=args.units, interdigit=args.interdigit, dummies=args.dummies,
                   length=args.length, sizing=args.sizing, rows=args.rows, cell=args.cell, out=args.out)
    plan = prims.check_res_array(**request)
    counts = ", ".join(f"{name} {count}" for name, count in plan.counts.items())
    print(f"gadmo: drawing {args.cell} ({args.device}, {counts}, {len(plan.placement)} rows, {args.dummies} dummies "
          f"at each row end, units of {plan.unit.length_um:g} um from {plan.length_from})", flush=True)

    _drawn(prims.res_array(**request), "ring, lanes and ports")
    return 0


def _drawn(built, around: str):
    """Print what a primitive wrote, each centroid offset and the outline."""
    for path in (built.promises, built.tcl, built.mag):
        print(f"gadmo: wrote {path}")
    for name, (x, y) in built.offsets.items():
        print(f"gadmo: {name} centroid offset x {x + 0.0:.4f} um, y {y + 0.0:.4f} um")
    print(f"gadmo: outline {built.size_um[0]:.2f} x {built.size_um[1]:.2f} um with {around}")


def _mirror(args) -> int:
    """Draw one mirror and print each output's centroid offset."""
    # Check the request before drawing
    request = dict(device=args.device, ratio=args.ratio, cascode=args.cascode, w=args.w, l=args.l,
                   segments=args.segments, sizing=args.sizing, cell=args.cell, out=args.out)
    plan = prims.check_mirror(**request)
    unit = plan.unit
    cascode = (f", cascodes of {plan.cascode.width_um:g}/{plan.cascode.length_um:g}" if plan.cascode else
               ", no cascodes")
    print(f"gadmo: drawing {args.cell} ({args.device}, ratio {args.ratio}, units of {plan.segments} segments of "
          f"W/L {unit.width_um:g}/{unit.length_um:g}{cascode}, sizes from {plan.sizes_from})", flush=True)

    _drawn(prims.mirror(**request), "ring and ports")
    return 0


def _size(args) -> int:
    """Size bgr500, print the JSON on stdout and a summary on stderr."""
    # Check N against the PNP array and the PNP table
    if args.n > largest_ratio():
        raise Refused(f"N = {args.n} is more than bgr500 can use, since each Q2 unit needs the PNP table's "
                      f"{tables.CURRENT_MIN_A * 1e9:g} nA under the {sizing.IQ_WORST_CAP_A * 1e6:g} uA worst supply cap; "
                      f"N is {_ratios()}")
    try:
        sizing.check_ratio(args.n)
    except sizing.SizingError:
        raise Refused(f"N = {args.n} cannot be placed as a common centroid; N is {_ratios()}") from None

    # Check N and R2B against the committed R2 sweep
    settings, rows = sizing.read_sweep()
    _, counts = sizing.pick_r2(rows)
    if args.r2b is None and settings.get("n") != str(args.n):
        raise Refused(f"the committed R2 sweep holds N = {settings.get('n')} alone, so N = {args.n} needs --r2b with one "
                      f"of its counts, {_listed(sorted(counts))}, or a new sweep (make sweep-tables)")
    if args.r2b is not None and args.r2b not in counts:
        raise Refused(f"--r2b {args.r2b} is not a count of the committed R2 sweep; give {_listed(sorted(counts))}")

    design = sizing.bgr500(n=args.n, iq=args.iq, r2b_units=args.r2b)
    resistors, estimates = design["resistors"], design["estimates"]
    print(f"gadmo: sized bgr500 for N = {args.n} and a request of {args.iq * 1e6:g} uA", file=sys.stderr)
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
    # Check the sizing and the place of the schematic
    path = Path(args.sizing)
    accepted = "give the JSON that gadmo size bgr500 prints, which make sizing writes to build/bgr500.sizing.json"
    if not path.is_file():
        raise schematics.SchematicError(f"no sizing at {path}; {accepted}")
    try:
        design = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise schematics.SchematicError(f"the sizing {path} is not JSON: {error}; {accepted}") from None
    if not isinstance(design, dict) or design.get("block") != "bgr500":
        raise schematics.SchematicError(f"the JSON {path} is not a sizing of bgr500; {accepted}")
    out = _new_file(Path(args.out), ".sch", "the schematic")

    # Draw, taking a sizing whose values have the wrong types as garbled
    try:
        text = schematics.bgr500(design)
    except schematics.SchematicError as error:
        raise schematics.SchematicError(f"{error}; {accepted}") from None
    except (AttributeError, IndexError, KeyError, TypeError, ValueError) as error:
        raise schematics.SchematicError(f"the sizing {path} is garbled ({type(error).__name__}: {error}); "
                                        f"{accepted}") from None
    print(f"gadmo: wrote {schematics.write(text, out)}")
    return 0


def _netlist(args) -> int:
    """Netlist one xschem schematic."""
    # Check the schematic and the folder
    schematic = Path(args.schematic)
    if schematic.suffix != ".sch" or not schematic.is_file():
        raise Refused(f"no xschem schematic at {schematic}; give a .sch file, such as xschem/bgr500.sch")
    out = _folder(Path(args.out), "netlist folder")

    print(f"gadmo: netlisting {schematic}", flush=True)
    print(f"gadmo: wrote {xschem.netlist(schematic, out)}")
    return 0


def _rings(args) -> int:
    """Check the guard-ring promises of one layout."""
    from gadmo.checks import rings

    # Check the layout, its promises, the netlist and the run folder
    layout = Path(args.layout)
    if not layout.is_file():
        raise Refused(f"no layout at {layout}; give a .mag that Magic saved or a .gds")
    if layout.suffix not in (".mag", ".gds"):
        raise Refused(f"{layout} is not a layout; give a .mag that Magic saved or a .gds")
    promise_file = Path(args.promises) if args.promises else layout.with_suffix(".promises.toml")
    if not promise_file.is_file():
        raise Refused(f"no promise file at {promise_file}; give --promises, or keep the promises that gadmo prim "
                      f"writes beside the layout as {layout.stem}.promises.toml")
    if args.netlist and not Path(args.netlist).is_file():
        raise Refused(f"no netlist at {args.netlist}; give the extracted SPICE netlist of the layout with --netlist")
    folder = _folder(Path(args.run) if args.run else Path("build/run") / f"rings-{layout.stem}", "run folder")

    # Write a .mag to GDS in a run folder of its own
    if layout.suffix == ".mag":
        print(f"gadmo: writing {layout} to GDS with Magic", flush=True)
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
            # Check the files before any run, and the corner where signoff names one
            limits = Path(args.limits)
            if not limits.is_file():
                raise BenchError(f"no limits file at {limits}; give --limits with the specification's [[corner]] "
                                 f"table, such as signoff/bgr500.limits.toml")
            if os.environ.get("SIGNOFF_CORNER"):
                rtc.corner_point(limits, os.environ["SIGNOFF_CORNER"])
            for option, deck, name in (("--op-deck", args.op_deck, "op"), ("--tc-deck", args.tc_deck, "tc")):
                if not Path(deck).is_file():
                    raise BenchError(f"no {name} deck at {deck}; give {option} with the {name} bench deck, "
                                     f"such as benches/bgr500_{name}.sp")
            if args.models and not Path(args.models).is_file():
                raise BenchError(f"no resistor models at {args.models}; give --models with the kit's "
                                 f"models_resistors.spice, or leave it out to read the kit's under $PDK_ROOT")

            models = Path(args.models) if args.models else None
            values = rtc.run(os.environ, limits, Path(args.op_deck), Path(args.tc_deck), models)
        else:
            # Find the run log
            if args.log:
                log = Path(args.log)
            elif os.environ.get("SIGNOFF_DIR"):
                log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
            else:
                raise BenchError("give --log, or set SIGNOFF_DIR to the run folder that holds run.log")
            if not log.is_file():
                raise BenchError(f"no run log at {log}; give --log with the ngspice output of the {args.bench} deck, "
                                 f"or set SIGNOFF_DIR to the run folder that holds its run.log")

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
