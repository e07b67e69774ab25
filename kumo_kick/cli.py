"""Command line of kumo-kick."""

import argparse
import sys
from pathlib import Path

from . import design, netlist

BUILD = design.ROOT / "build"


def build(args):
    out = Path(args.out) / args.kit
    for path in netlist.write(args.kit, out / "netlist"):
        print("wrote", path.relative_to(design.ROOT) if path.is_relative_to(design.ROOT) else path)
    if not args.no_layout:
        from . import layout
        for path in layout.build(args.kit, out / "gds"):
            print("wrote", Path(path).relative_to(design.ROOT) if Path(path).is_relative_to(design.ROOT) else path)


def sweep(args):
    from . import sweep as ring_sweep
    report = ring_sweep.main(args.kit, workers=args.workers, run_root=Path(args.out) / "sweep" / args.kit)
    print(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kick", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="write netlists and layouts of a kit into build/")
    build_parser.add_argument("--kit", default="sky130")
    build_parser.add_argument("--out", default=str(BUILD))
    build_parser.add_argument("--no-layout", action="store_true")
    build_parser.set_defaults(run=build)

    sweep_parser = commands.add_parser("sweep", help="run the ring corner sweep and write its report under doc/")
    sweep_parser.add_argument("--kit", default="sky130")
    sweep_parser.add_argument("--workers", type=int, default=2)
    sweep_parser.add_argument("--out", default=str(BUILD))
    sweep_parser.set_defaults(run=sweep)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, ValueError, FileNotFoundError) as error:
        print("kick: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
