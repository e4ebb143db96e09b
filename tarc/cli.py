"""The tarc command."""

import argparse
import sys
import time

from . import TarcError, __version__
from . import project as proj


def _cells(args, project):
    return proj.select(project, args.cells, args.all)


def cmd_netlist(args):
    from .netlist import netlist
    project = proj.root()
    netlist(project, _cells(args, project))


def cmd_build(args):
    from .build import build
    project = proj.root()
    build(project, _cells(args, project), update_views=args.update_views)


def cmd_check(args):
    from .check import check
    project = proj.root()
    if not args.all:
        raise TarcError("signoff judges the whole library at once; give --all")
    return check(project, args.group)


def cmd_pex(args):
    from .check import pex
    from .composite import kit_cells
    project = proj.root()
    cells = _cells(args, project)
    # With --all the kit cells of the composites and topologies come too, so that the stages
    # that run side by side after it never extract one at the same time.
    pex(project, cells + (kit_cells(project) if args.all else []), args.tool)


def cmd_lib(args):
    from .lib import lib
    project = proj.root()
    cells = proj.select(project, args.cells, not args.cells)
    lib(project, cells, only_corner=args.corner, update_views=args.update_views, workers=args.jobs)


def cmd_block(args):
    from .block import block
    project = proj.root()
    block(project, proj.cells(project), workers=args.jobs)


def cmd_leak(args):
    from .leak import leak
    if args.states != "all":
        raise TarcError(f"--states takes only all, not {args.states}")
    project = proj.root()
    leak(project, args.names, args.corner, workers=args.jobs)


def cmd_sim(args):
    from .sim import sim
    project = proj.root()
    sim(project, args.topologies, args.corner, args.ops, args.n, workers=args.jobs)


def cmd_operands(args):
    from .operands import mean_run, natural, write
    seed = natural(args.seed, "seed")
    count = natural(args.count, "count")
    made = write(args.out_dir, seed, count)
    random_mean, longcarry_mean = mean_run(made["random"]), mean_run(made["longcarry"])
    print(f"mean longest propagate run: random {random_mean:.3f}, longcarry {longcarry_mean:.3f}, "
          f"ratio {longcarry_mean / random_mean:.3f}")


def cmd_compare(args):
    from .compare import compare
    from .tools import pdk_root
    project = proj.root()
    compare(project, pdk_root(), [args.corner] if args.corner else None)


def parser():
    top = argparse.ArgumentParser(prog="tarc", description="Build, sign off and characterise the tarc cells.")
    top.add_argument("--version", action="version", version=f"tarc {__version__}")
    commands = top.add_subparsers(dest="command", required=True)

    def with_cells(sub):
        sub.add_argument("cells", nargs="*", metavar="CELL")
        sub.add_argument("--all", action="store_true", help="every cell in signoff/tarc.toml")

    sub = commands.add_parser("netlist", help="xschem schematic to build/netlist/CELL.spice")
    with_cells(sub)
    sub.set_defaults(run=cmd_netlist)

    sub = commands.add_parser("build", help="layout generators to build/gds and build/lef")
    with_cells(sub)
    sub.add_argument("--update-views", action="store_true", help="also copy the LEF into views/lef")
    sub.set_defaults(run=cmd_build)

    sub = commands.add_parser("check", help="signoff's drc or lvs group on the library")
    sub.add_argument("group", choices=["drc", "lvs"])
    sub.add_argument("--all", action="store_true")
    sub.set_defaults(run=cmd_check)

    sub = commands.add_parser("lib", help="Liberty, Verilog and datasheets from the extracted netlists")
    sub.add_argument("cells", nargs="*", metavar="CELL", help="default: every cell")
    sub.add_argument("--corner", help="one corner of the specification only")
    sub.add_argument("--jobs", type=int, help="ngspice sessions at once (default: every core)")
    sub.add_argument("--update-views", action="store_true", help="also copy into views/ and doc/cells/")
    sub.set_defaults(run=cmd_lib)

    sub = commands.add_parser("block", help="tarc_add8 through ORFS and OpenSTA's paths at tt and ss")
    sub.add_argument("--jobs", type=int, help="cores for the flow (default: every core)")
    sub.set_defaults(run=cmd_block)

    sub = commands.add_parser("leak", help="operating point of every input state, build/leak/CORNER.json")
    sub.add_argument("names", nargs="*", metavar="NAME", help="a cell or topology (default: every one)")
    sub.add_argument("--states", required=True, help="all: every input state")
    sub.add_argument("--corner", required=True, help="a corner of the specification")
    sub.add_argument("--jobs", type=int, help="ngspice sessions at once (default: every core)")
    sub.set_defaults(run=cmd_leak)

    sub = commands.add_parser("sim", help="add simulations of the 8-bit topologies, build/sim/CORNER/*.json")
    sub.add_argument("topologies", nargs="*", metavar="TOPOLOGY", help="default: every topology")
    sub.add_argument("--corner", required=True, help="a corner of the specification (tt or ss)")
    sub.add_argument("--ops", required=True, nargs="+", metavar="LIST",
                     help="operand lists, random or longcarry or both; each list's deck shares the vectors and capacitances")
    sub.add_argument("--n", required=True, help="operations from the list, 1 to 200")
    sub.add_argument("--jobs", type=int, help="ngspice sessions at once (default: every core)")
    sub.set_defaults(run=cmd_sim)

    sub = commands.add_parser("operands", help="random and long-carry operand lists for the adder simulations")
    sub.add_argument("--seed", required=True, help="seed of both lists, a non-negative integer")
    sub.add_argument("--count", required=True, help="operations in each list")
    sub.add_argument("--out-dir", required=True, help="folder for operands_random.txt and operands_longcarry.txt")
    sub.set_defaults(run=cmd_operands)

    sub = commands.add_parser("compare", help="the study's report in Markdown, from tarc sim and tarc leak")
    sub.add_argument("--corner", help="one corner of the specification only")
    sub.set_defaults(run=cmd_compare)

    sub = commands.add_parser("pex", help="extracted netlists through signoff extract")
    with_cells(sub)
    sub.add_argument("--tool", choices=["magic", "klayout-pex"], default="magic")
    sub.set_defaults(run=cmd_pex)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    start = time.monotonic()
    try:
        code = args.run(args)
    except TarcError as error:
        print(f"tarc {args.command}: error: {error}", file=sys.stderr)
        return 1
    # on stderr, so that a command's own output (tarc compare's report) can be redirected whole
    print(f"tarc {args.command}: {time.monotonic() - start:.1f} s wall", file=sys.stderr)
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
