"""The `drsar` command. Every error a user can cause ends as one line on stderr and a non-zero exit."""
from __future__ import annotations

import os

# One thread per process for numpy's BLAS: drsar spreads its work over processes itself (set before numpy loads).
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import argparse  # noqa: E402
import sys
from pathlib import Path

from . import spec as specmod
from .errors import DrsarError

NOT_BUILT = {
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
                       ("guardring", "the layout check: one closed p-tap ring around every device diffusion, contacted on every side, on VSS")):
        p = sub.add_parser(name, help=text)
        _cell_arg(p)

    p = sub.add_parser("bench", help="run a cell's benches at the specification's corners")
    _cell_arg(p)
    p.add_argument("--corner", action="append", default=None, help="corner (repeatable; default: all sign-off corners)")
    p.add_argument("--mc", type=int, default=0, metavar="N", help="mismatch Monte Carlo samples (0: none)")
    p.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the specification's)")
    p.add_argument("--extracted", action="store_true", help="simulate the extracted netlist instead of the schematic")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")

    p = sub.add_parser("crosscheck", help="the independent bench of every judged figure against bench 1's result")
    _cell_arg(p)
    p.add_argument("--extracted", action="store_true", help="the extracted view instead of the schematic")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes (default: cores)")

    p = sub.add_parser("signoff", help="judge every figure of a cell against the specification")
    _cell_arg(p)

    p = sub.add_parser("unmet", help="print the one list of unmet rows")
    p.add_argument("--check", action="store_true",
                   help="fail if a measured miss is not on the list or a listed row now passes")

    p = sub.add_parser("plan", help="recompute the split DAC: weights, margins, perturbation, kT/C floor; "
                                    "non-zero on a redundancy gap")
    p.add_argument("spec_file", nargs="?", default=None, help="the specification (default: --spec or spec/drsar.toml)")

    p = sub.add_parser("fft", help="the behavioural ODC/LMS converter over Monte Carlo draws: FFT figures, rows, checks")
    p.add_argument("--mc", type=int, default=None, metavar="N", help="mismatch draws (default: the specification's)")
    p.add_argument("--seed", type=int, default=None, help="seed (default: the specification's)")
    p.add_argument("--extracted", action="store_true", help="extracted DAC weights (needs the DAC layout)")
    p.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: cores)")
    p.add_argument("--no-plots", action="store_true", help="skip the plots and the datasheet")

    p = sub.add_parser("budget", help="derive the block limits of [budgets] from the model and compare")
    p.add_argument("--no-offsets", action="store_true", help="skip the per-boundary offset search (the slow part)")

    sub.add_parser("weights", help="the plan's weights against an ngspice charge-redistribution run")
    sub.add_parser("energy-check", help="the model's DAC switching energy against an ngspice run of the same events")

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
    if args.cmd == "plan":
        from .system import plan
        path = args.spec_file or args.spec or str(specmod.default_path())
        return plan.main(specmod.load(path), path)
    spec = specmod.load(args.spec)
    if args.cmd == "fft":
        from .system import fft
        return fft.main(spec, mc=args.mc, seed=args.seed, jobs=args.jobs, extracted=args.extracted,
                        plots=not args.no_plots, spec_path=Path(args.spec) if args.spec else None)
    if args.cmd == "budget":
        from .system import budget
        return budget.main(spec, offsets=not args.no_offsets)
    if args.cmd == "weights":
        from .system import proof
        return proof.main(spec)
    if args.cmd == "energy-check":
        from .system import energy_check
        return energy_check.main(spec)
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
    if args.cmd == "crosscheck":
        from .bench import crosscheck
        return crosscheck.main(spec, args.cell, extracted=args.extracted, jobs=args.jobs)
    if args.cmd == "signoff":
        from . import signoff
        return signoff.main(spec, args.cell)
    raise DrsarError(f"unknown command {args.cmd}")


if __name__ == "__main__":
    sys.exit(main())
