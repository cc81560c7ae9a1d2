"""The gadmo command."""

import argparse
import sys
from pathlib import Path

from gadmo import kit, magic, patterns, prims, xschem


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

    args = parser.parse_args(argv)
    try:
        if args.command == "prim":
            return _prim(args)
        if args.command == "netlist":
            print(f"gadmo: netlisting {args.schematic}", flush=True)
            print(f"gadmo: wrote {xschem.netlist(Path(args.schematic), Path(args.out))}")
            return 0
        return _rings(args)
    except (kit.KitError, magic.MagicError, patterns.PatternError, xschem.XschemError) as error:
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
