"""The `drsar` command. Every error a user can cause ends as one line on stderr and a non-zero exit."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import spec as specmod
from .errors import DrsarError

NOT_BUILT = {
    "plan": "the DAC planner (drsar plan) is not built yet; it is on the unmet list (drsar unmet)",
    "fft": "the behavioural ODC/LMS loop and FFT (drsar fft) are not built yet; on the unmet list (drsar unmet)",
    "views": "symbol, LEF, Verilog-A and datasheet plots (drsar views) are not built yet; on the unmet list",
}


def _cell_arg(p: argparse.ArgumentParser) -> None:
    p.add_argument("cell", help="cell name (built so far: comp4)")


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="drsar", description=__doc__)
    ap.add_argument("--spec", default=None, help="specification file (default spec/drsar.toml)")
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="COMMAND")

    p = sub.add_parser("netlist", help="write cell subcircuits and benches from the jinja2 templates")
    p.add_argument("--corner", default="tt", help="corner from the specification (tt, ss, ff)")
    p.add_argument("--cell", default="comp4")
    p.add_argument("-o", "--outdir", type=Path, default=None)

    p = sub.add_parser("gds", help="write a cell's layout (gdstk) to build/<cell>/<cell>.gds")
    _cell_arg(p)
    p.add_argument("-o", "--output", type=Path, default=None)

    for name, text in (("drc", "Magic drc(full) and the kit's KLayout deck"),
                       ("lvs", "Magic extraction and netgen LVS, plus the port-order check"),
                       ("pex", "Magic parasitic extraction (coupling C; RC as a report)"),
                       ("guardring", "the layout check that finds a closed tap ring around the cell's devices")):
        p = sub.add_parser(name, help=text)
        _cell_arg(p)

    p = sub.add_parser("bench", help="run a cell's benches at the specification's corners")
    _cell_arg(p)
    p.add_argument("--corner", action="append", default=None, help="corner (repeatable; default: all sign-off corners)")
    p.add_argument("--mc", type=int, default=0, metavar="N", help="mismatch Monte Carlo samples (0: none)")
    p.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the specification's)")
    p.add_argument("--extracted", action="store_true", help="simulate the extracted netlist instead of the schematic")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")

    p = sub.add_parser("signoff", help="judge every figure of a cell against the specification")
    _cell_arg(p)

    p = sub.add_parser("unmet", help="print the one list of unmet rows")
    p.add_argument("--check", action="store_true",
                   help="fail if a measured miss is not on the list or a listed row now passes")

    for name in NOT_BUILT:
        sub.add_parser(name, help="not built yet").add_argument("args", nargs="*")
    return ap


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return dispatch(args) or 0
    except DrsarError as exc:
        print(f"drsar {args.cmd}: error: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"drsar {args.cmd}: interrupted", file=sys.stderr)
        return 130


def dispatch(args: argparse.Namespace) -> int:
    if args.cmd in NOT_BUILT:
        raise DrsarError(NOT_BUILT[args.cmd])
    spec = specmod.load(args.spec)
    if args.cmd == "netlist":
        from . import netlist
        for path in netlist.write(spec, args.cell, args.corner, args.outdir):
            print(path)
        return 0
    if args.cmd == "unmet":
        from . import unmet
        return unmet.main(spec, check=args.check)
    specmod.cell(spec, args.cell)
    if args.cmd == "gds":
        from .layout import build
        print(build.write_gds(args.cell, args.output))
        return 0
    if args.cmd == "drc":
        from .flow import drc
        return drc.main(spec, args.cell)
    if args.cmd == "lvs":
        from .flow import lvs
        return lvs.main(spec, args.cell)
    if args.cmd == "pex":
        from .flow import pex
        return pex.main(spec, args.cell)
    if args.cmd == "guardring":
        from .flow import guardring
        return guardring.main(spec, args.cell)
    if args.cmd == "bench":
        from .bench import run
        return run.main(spec, args.cell, corners=args.corner, mc=args.mc, seed=args.seed,
                        extracted=args.extracted, jobs=args.jobs)
    if args.cmd == "signoff":
        from . import signoff
        return signoff.main(spec, args.cell)
    raise DrsarError(f"unknown command {args.cmd}")


if __name__ == "__main__":
    sys.exit(main())
