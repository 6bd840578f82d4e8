# ---------------------------------------------------------------------------
# scaffold.py    errors, costs, command and files of every finding
# ---------------------------------------------------------------------------

import argparse
import resource
from pathlib import Path

from ..arcs import THREE_STATE_TYPES, Arc, three_state_edge
from ..benches.bench import CharacteriseError, arc_name
from ..benches.settings import EDGES
from ..characterise import TABLE_EDGE, state_inputs
from ..kit import KitError, open_kit, short
from ..repository import REPOSITORY, source_revision
from ..table import TableError
from . import report


class FindingError(Exception):
    pass


# Cells the written library needs for mapping, run beside the audited ones
MAPPING = ("inv_1", "nand2_1", "dfxtp_1")

# Cost estimate: core-s per deck for the model load, and per transient
MODEL_LOAD = 8.0
TRANSIENT_COST = {
    "inv_1":     0.05, "nand2_1": 0.05, "clkbuf_8": 0.05, "mux2i_1": 0.05,
    "a2111oi_2": 0.2,  "fa_1":    0.2,  "ebufn_4":  0.2,
    "sdfxtp_1":  0.8,  "dfxtp_1": 0.8,
}

# Errors that every finding's command reports and fails on
COMMAND_ERRORS = (KitError, FindingError, CharacteriseError, TableError)


def arc_label(arc: Arc) -> str:
    return arc_name(arc) + (f" when {arc.when}" if arc.when else "")


def children_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

def input_edges(arc) -> list[int]:
    """Input edges that an arc's bench measures; an enable arc holds only its own."""
    if arc.timing_type in THREE_STATE_TYPES:
        return [EDGES.index(three_state_edge(arc))]
    return list(range(len(EDGES)))


def kind_sources(arc) -> dict[str, list[tuple[int, int]]]:
    """(side state, input edge) pairs that give each table kind."""
    found = {}
    for kind, edge in TABLE_EDGE.items():
        found[kind] = [(s, EDGES.index(input_edge)) for s, input_edge in state_inputs(arc, edge)]
        if not found[kind]:
            raise FindingError(f"{arc.cell}: no side state gives {kind}")
    return found


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--sample", choices=("ci", "listed", "full"), default="ci",
                        help="ci: the finding's fixed CI sample; full: its full sample; listed: the near-zero "
                             "finding's listed entries with the cheap cells searched at ff and tt")
    parser.add_argument("--kit", default="sky130hd")
    parser.add_argument("--cells", nargs="+", default=None, help="cells to run (default: the finding's own)")
    parser.add_argument("--build", default=str(REPOSITORY / "build"))
    parser.add_argument("--netlists", default=str(REPOSITORY / "netlists" / "extracted"))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")


def command_text(finding: str, sample: str, cells=None, corners=None) -> str:
    """The audit command as the reports quote it."""
    command = f"scaling-audit audit --finding {finding} --sample {sample}"
    if cells is not None:
        command += " --cells " + " ".join(cells)
    if corners is not None:
        command += " --corners " + " ".join(corners)
    return command


def run_command(finding: str, args, command: str, compute, errors, write_outputs, report_lines) -> int:
    """Compute a finding on the kit, write and print its report, and fail on an error or a hole.

    compute takes the kit and the build folder. The files go to a folder of
    build/findings named after the finding, with an underscore for its dash.
    """
    build = Path(args.build)
    try:
        kit = open_kit(args.kit)
        result = compute(kit, build)
    except errors as error:
        print(f"{finding} finding: {error}")
        return 1

    return report.finish(finding, result, build / "findings" / finding.replace("-", "_"), command, write_outputs,
                         report_lines, source_revision())


# ---------------------------------------------------------------------------
# Output files
# ---------------------------------------------------------------------------

def closing_lines(result, holes_note: str) -> list[str]:
    """The arcs listed apart and the holes that end a text report."""
    lines = []
    if result.apart:
        lines += ["", f"arcs listed apart ({len(result.apart)}):"]
        lines += [f"  {short(cell)} {arc}: {reason}" for (cell, arc), reason in sorted(result.apart.items())]
    if result.holes:
        lines += ["", f"holes ({len(result.holes)}), {holes_note}:"]
        lines += [f"  {hole}" for hole in result.holes]
    return lines


def banner(name: str, description: str) -> list[str]:
    rule = "-" * 76
    return [f"<!-- {rule}", f"  {name}    {description}", f"{rule} -->", ""]


def write_reports(result, folder: Path, command: str, revision: str, report_lines, summary_name: str,
                  summary_markdown) -> tuple[Path, Path]:
    """The text report and the Markdown summary of a finding, in a folder made if need be."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = folder / "report.txt"
    text.write_text("\n".join(report_lines(result)) + "\n")
    summary = folder / summary_name
    summary.write_text(summary_markdown(result, command, revision))
    return text, summary
