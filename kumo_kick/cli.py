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


def search(args):
    from . import search as ring_search
    print(ring_search.main(args.kit, workers=args.workers))


def tables(args):
    from . import tables as device_tables
    for path in device_tables.build(args.kit, temperatures=tuple(args.temperature), workers=args.workers):
        print("wrote", path.relative_to(design.ROOT) if path.is_relative_to(design.ROOT) else path)


def accept(args):
    from . import acceptance
    if args.corner and not args.check:
        raise ValueError("--corner chooses the corners of --check, and the ngspice run takes every corner")
    if args.check:
        failures = acceptance.check(args.kit, only=args.only, workers=args.workers,
                                    corners=args.corner or acceptance.CORNERS)
        for item in failures:
            print("  " + acceptance.describe(item))
        if failures:
            sys.exit(1)
        return
    # a corner that disagrees fails the command after the file is written
    status = acceptance.main(args.kit, workers=args.workers)
    if status:
        sys.exit(status)


def pump_accept(args):
    from . import pump_acceptance
    if args.check:
        failures = pump_acceptance.check(args.kit, workers=args.workers, kinds=args.kind)
        for item in failures:
            print("  " + pump_acceptance.describe(item))
        if failures:
            sys.exit(1)
        return
    status = pump_acceptance.main(args.kit, workers=args.workers)
    if status:
        sys.exit(status)


def chain_accept(args):
    from . import chain_acceptance
    if args.check:
        if chain_acceptance.check(args.kit, workers=args.workers, names=args.design, corners=args.corner):
            sys.exit(1)
        return
    # a case that disagrees fails the command after the file is written
    status = chain_acceptance.main(args.kit, workers=args.workers)
    if status:
        sys.exit(status)


def fault_predict(args):
    from . import fault_prediction
    fault_prediction.main(args.kit, workers=args.workers)


def bench_steps(args):
    from . import bench_steps as steps
    status = steps.main(args.kit, args.extracted, workers=args.workers)
    if status:
        sys.exit(status)


def joint(args):
    from . import joint as joint_search
    joint_search.main(args.kit, workers=args.workers)


def pump_size(args):
    from . import pump_size as sizing
    sizing.main(args.kit, workers=args.workers)


def transfer(args):
    from . import transfer as transfer_study
    transfer_study.main(args.kit, workers=args.workers, candidate_names=args.candidates)


def bench(args):
    from . import acceptance
    acceptance.bench_main(args.kit, workers=args.workers, model_only=args.model_only)


def datasheet(args):
    from . import datasheet as pages
    path = pages.write(args.kit, Path(args.out))
    print("wrote", path.relative_to(design.ROOT) if path.is_relative_to(design.ROOT) else path)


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

    search_parser = commands.add_parser("search", help="run the ring ratio search, write doc/ring_search_KIT.rst "
                                                       "and renew the design file where the search beats it")
    search_parser.add_argument("--kit", required=True)
    search_parser.add_argument("--workers", type=int, default=2)
    search_parser.set_defaults(run=search)

    tables_parser = commands.add_parser("tables", help="build the device tables of a kit into build/tables/")
    tables_parser.add_argument("--kit", required=True)
    tables_parser.add_argument("--workers", type=int, default=2)
    tables_parser.add_argument("--temperature", type=float, nargs="+", default=[27.0])
    tables_parser.set_defaults(run=tables)

    accept_parser = commands.add_parser("accept", help="hold the ring model against ngspice bisections and write "
                                                       "doc/ring_acceptance_KIT.csv")
    accept_parser.add_argument("--kit", required=True)
    accept_parser.add_argument("--workers", type=int, default=2)
    accept_parser.add_argument("--check", action="store_true",
                               help="hold the model against the committed file only, with no ngspice run")
    accept_parser.add_argument("--only", nargs="+", help="the designs to check, by name")
    accept_parser.add_argument("--corner", nargs="+", help="with --check, the corners to check, by name")
    accept_parser.set_defaults(run=accept)

    pump_parser = commands.add_parser("pump-accept", help="hold the pump model against ngspice and write "
                                                          "doc/pump_acceptance_KIT.csv")
    pump_parser.add_argument("--kit", required=True)
    pump_parser.add_argument("--workers", type=int, default=2)
    pump_parser.add_argument("--check", action="store_true",
                             help="hold the model against the committed file only, with no ngspice run")
    pump_parser.add_argument("--kind", nargs="+", choices=("charge", "steady", "ring"),
                             help="with --check, the kinds of case to hold")
    pump_parser.set_defaults(run=pump_accept)

    chain_parser = commands.add_parser("chain-accept", help="hold the chain model against kick_ring driving kick_pump "
                                                            "in ngspice and write doc/chain_acceptance_KIT.csv")
    chain_parser.add_argument("--kit", required=True)
    chain_parser.add_argument("--workers", type=int, default=2)
    chain_parser.add_argument("--check", action="store_true",
                              help="hold the model against the committed file only, with no ngspice run")
    chain_parser.add_argument("--design", action="append", help="with --check, only this design (repeatable)")
    chain_parser.add_argument("--corner", action="append", help="with --check, only this corner (repeatable)")
    chain_parser.set_defaults(run=chain_accept)

    fault_parser = commands.add_parser("fault-predict", help="predict the sizing faults on the chain model with the "
                                                             "joint design and write doc/fault_prediction_KIT.rst")
    fault_parser.add_argument("--kit", required=True)
    fault_parser.add_argument("--workers", type=int, default=2)
    fault_parser.set_defaults(run=fault_predict)

    steps_parser = commands.add_parser("bench-steps", help="run every bench with its own time step and a finer one "
                                                           "and write doc/bench_steps_KIT.csv")
    steps_parser.add_argument("--kit", required=True)
    steps_parser.add_argument("--extracted", required=True, help="the extracted kick_ring that the osc bench runs on")
    steps_parser.add_argument("--workers", type=int, default=2)
    steps_parser.set_defaults(run=bench_steps)

    joint_parser = commands.add_parser("joint", help="size the ring's buffer and the pump together on the chain "
                                                     "model and write doc/joint_KIT.rst")
    joint_parser.add_argument("--kit", required=True)
    joint_parser.add_argument("--workers", type=int, default=2)
    joint_parser.set_defaults(run=joint)

    size_parser = commands.add_parser("pump-size", help="choose the pump sizes on the pump model and write "
                                                        "doc/pump_size_KIT.rst")
    size_parser.add_argument("--kit", required=True)
    size_parser.add_argument("--workers", type=int, default=2)
    size_parser.set_defaults(run=pump_size)

    transfer_parser = commands.add_parser("transfer", help="compare the pump's transfer stages in ngspice and "
                                                           "write doc/pump_transfer.rst")
    transfer_parser.add_argument("--kit", nargs="+", required=True)
    transfer_parser.add_argument("--workers", type=int, default=2)
    transfer_parser.add_argument("--candidates", nargs="+", help="run only these candidates")
    transfer_parser.set_defaults(run=transfer)

    bench_parser = commands.add_parser("bench", help="time the ring model against the ngspice bisection and write "
                                                     "doc/ring_benchmark.rst")
    bench_parser.add_argument("--kit", nargs="+", required=True)
    bench_parser.add_argument("--workers", type=int, default=2)
    bench_parser.add_argument("--model-only", action="store_true",
                              help="time the ring model alone, with no ngspice run, and write no page")
    bench_parser.set_defaults(run=bench)

    datasheet_parser = commands.add_parser("datasheet", help="write the datasheet skeleton doc/datasheet_KIT.rst")
    datasheet_parser.add_argument("--kit", required=True)
    datasheet_parser.add_argument("--out", default=str(design.ROOT / "doc"), help="the folder of the page")
    datasheet_parser.set_defaults(run=datasheet)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, ValueError, FileNotFoundError) as error:
        print("kick: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
