# ---------------------------------------------------------------------------
# cli.py    the scaling-audit command
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import extract, findings, full, paths, synth, unseen
from .extract import peer
from .findings import summary
from .cells import CELLS
from .kit import open_kit
from .library import build_library
from .library_report import report_text
from .pending import PENDING, accuracy_rows, read_pending
from .repository import REPOSITORY, source_revision

DEFAULT_POINT = "ss_085C_1v52"


def liberty_command(args) -> int:
    kit = open_kit(args.kit)
    build = Path(args.build)
    run = build_library(kit, args.name, build, Path(args.netlists), args.jobs, tuple(args.cells),
                        constraints=args.constraints)
    report = build / "reports" / f"{args.name}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(run, f"scaling-audit liberty {args.name}"))
    print(report.read_text())
    print(f"wrote {run.path}")
    if run.unlisted:
        print("left out but not on the pending list:")
        for key in run.unlisted:
            print(f"  {key}")
        return 1
    return 0


def unseen_command(args) -> int:
    kit = open_kit(args.kit)
    build = Path(args.build)
    result = unseen.run_gate(kit, args.name, build, Path(args.netlists), args.jobs)
    if args.constraints:
        unseen.run_constraint_gate(kit, args.name, build, Path(args.netlists), args.jobs, result)
    lines = unseen.report_lines(result)
    report = build / "reports" / f"{args.name}_unseen.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if result.passed else 1


def audit_command(args) -> int:
    if [bool(args.finding), args.full, args.summary].count(True) != 1:
        print("audit takes one of --finding NAME, --full and --summary")
        return 2
    if args.revision and not args.summary:
        print("audit takes --revision with --summary alone")
        return 2
    if args.summary:
        if args.cells or args.corners:
            print("audit --summary takes no --cells or --corners, because it runs nothing")
            return 2
        return summary.run(args)
    return full.run(args) if args.full else findings.run(args)


def pending_command(args) -> int:
    path = Path(args.file)
    rows = read_pending(path)
    print(f"{path}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    held = accuracy_rows(rows)
    if held:
        print("accuracy checks may never stand on the pending list:")
        for key in held:
            print(f"  {key}")
        return 1
    return 0


def simulation_arguments(parser) -> None:
    parser.add_argument("name", nargs="?", default=DEFAULT_POINT, help=f"corner name (default {DEFAULT_POINT})")
    parser.add_argument("--kit", default="sky130hd")
    parser.add_argument("--build", default=str(REPOSITORY / "build"))
    parser.add_argument("--netlists", default=str(REPOSITORY / "netlists" / "extracted"))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="scaling-audit")
    commands = parser.add_subparsers(dest="command", required=True)

    liberty = commands.add_parser("liberty", help="characterise a corner or operating point and write its Liberty")
    simulation_arguments(liberty)
    liberty.add_argument("--cells", nargs="+", default=list(CELLS))
    liberty.add_argument("--constraints", action="store_true",
                         help="characterise the setup and hold of every flip-flop input too")
    liberty.set_defaults(handler=liberty_command)

    extracting = commands.add_parser("extract", help="extract the cells from layout and compare with the kit")
    extract.add_arguments(extracting)
    extracting.set_defaults(handler=extract.run)

    gate = commands.add_parser("unseen", help="check a written library at points no fit used")
    simulation_arguments(gate)
    gate.add_argument("--constraints", action="store_true",
                      help="search the setup and hold tables at their gate points too")
    gate.set_defaults(handler=unseen_command)

    auditing = commands.add_parser("audit", help="compute a finding against direct ngspice runs, or summarise all four")
    findings.add_arguments(auditing)
    full.add_arguments(auditing)
    summary.add_arguments(auditing)
    auditing.set_defaults(handler=audit_command)

    mapping = commands.add_parser("map", help="map the RTL design with a written library and prove it equal")
    synth.add_arguments(mapping)
    mapping.set_defaults(handler=synth.run)

    timing = commands.add_parser("paths", help="time whole paths in OpenSTA, with SDF read back, against ngspice")
    paths.add_arguments(timing)
    timing.set_defaults(handler=paths.run)

    peering = commands.add_parser("peer", help="compare Magic's extracted capacitance with klayout-pex's")
    peer.add_arguments(peering)
    peering.set_defaults(handler=peer.run)

    pending = commands.add_parser("pending", help="print the pending list and fail if an accuracy check stands on it")
    pending.add_argument("--file", default=str(PENDING))
    pending.set_defaults(handler=pending_command)

    args = parser.parse_args(argv)
    source_revision()
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
