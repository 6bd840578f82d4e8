# ---------------------------------------------------------------------------
# library_report.py    cost, contents and kit error of a written library
# ---------------------------------------------------------------------------

import statistics

from .constraints import KINDS
from .library import LibraryRun, kit_errors


def report_text(run: LibraryRun, command: str) -> str:
    result = run.result
    lines = [
        f"# Library {run.name}",
        "",
        f"Made by `{command}` in {run.seconds:.0f} s of wall time.",
        "",
    ]
    if result.corner.extrapolated:
        lines += [f"{run.name} lies outside -40 to 125 C, so every table in it is extrapolated beyond the kit's "
                  "characterised temperatures.", ""]
    lines += [
        "## 1 Arcs",
        "",
        "Each arc's cost is given in edge runs (side states times simulated points times the edges of each "
        "point, two for a delay arc and one for an enable or disable arc), with the points that refinement "
        "added to each axis. The kit grid runs every side state, and refinement and check points run only "
        "the states slowest at some kit grid point (refined states).",
        "",
        "| cell | arc | states | refined states | kit grid | written grid | added slews | added loads | "
        "rounds | check points | edge runs | decks | cached | core-s | core-ms per edge |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    total_edges, total_seconds = 0, 0.0
    for outcome in result.outcomes:
        plan = outcome.plan
        refined = outcome.refined
        states = len(plan.arc.side_states)
        refined_states = states if outcome.states is None else len(outcome.states)
        written = "-" if refined is None else f"{len(refined.slews)}x{len(refined.loads)}"
        added = ("-", "-", "-") if refined is None else (len(refined.added_slews), len(refined.added_loads),
                                                         refined.checked)
        rounds = "-" if refined is None else refined.rounds
        per_edge = f"{1000 * outcome.seconds / outcome.edge_runs:.0f}" if outcome.edge_runs else "-"
        total_edges += outcome.edge_runs
        total_seconds += outcome.seconds
        lines.append(f"| {plan.cell} | {plan.name} | {states} | {refined_states} | "
                     f"{len(plan.slews)}x{len(plan.loads)} | {written} | "
                     f"{added[0]} | {added[1]} | {rounds} | {added[2]} | {outcome.edge_runs} | {outcome.runs} | "
                     f"{outcome.cached} | {outcome.seconds:.1f} | {per_edge} |")
    if total_edges:
        lines += ["", f"Simulated {total_edges} edge runs in {total_seconds:.0f} core-s, "
                      f"{1000 * total_seconds / total_edges:.0f} core-ms per edge run, model loads included."]
    lines += ["", "## 2 Written and left out", ""]
    lines += [f"- written: {cell}" for cell in run.written]
    lines += [f"- left out: {entry}" for entry in run.omitted] or ["- nothing left out"]

    if run.constraints:
        lines += constraint_report(run)

    errors = kit_errors(result)
    lines += ["", "## 3 Against the shipped tables", ""]
    if errors["delay"]:
        lines.append("Relative error of every written entry against the shipped table of this corner, "
                     "read at the same index point.")
        lines += ["", "| group | entries | median abs % | worst % |", "|---|---|---|---|"]
        for group, values in errors.items():
            magnitudes = [abs(v) * 100 for v in values]
            worst = max(values, key=abs) * 100
            lines.append(f"| {group} | {len(values)} | {statistics.median(magnitudes):.1f} | {worst:+.1f} |")
    else:
        lines.append(f"{run.name} is not a shipped corner, so there is no table to compare with.")
    return "\n".join(lines) + "\n"


def constraint_report(run: LibraryRun) -> list[str]:
    """Cost of each input's setup and hold, and its values at the kit's index points."""
    lines = ["", "## 2a Setup and hold", "",
             "Each input's constraints are searched on the pushout of CLK to Q, every search of a round in "
             "shared decks. Core-s is the wall time of the decks summed over the workers, and CPU s the "
             "processor time of the ngspice runs, model loads included in both.", "",
             "| cell | input | states | kit grid | written grid | transients | decks | cached | rounds | core-s | "
             "CPU s | CPU s per transient |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for outcome in run.constraints:
        plan, cost, refined = outcome.plan, outcome.cost, outcome.refined
        written = "-" if refined is None else f"{len(refined.slews)}x{len(refined.loads)}"
        per = f"{cost.cpu / cost.transients:.2f}" if cost.transients else "-"
        lines.append(f"| {plan.cell} | {plan.pin} | {len(plan.states)} | {len(plan.clock_slews)}x"
                     f"{len(plan.data_slews)} | {written} | {cost.transients} | {cost.decks} | {cost.cached} | "
                     f"{cost.rounds} | {cost.seconds:.0f} | {cost.cpu:.0f} | {per} |")
    lines += ["", "Values in ps at the kit's index points, the written table against the shipped one of the "
              "index corner (clock slew, data slew in library units).", "",
              "| cell | input | table | clock slew | data slew | written ps | kit ps |", "|---|---|---|---|---|---|---|"]
    unit = run.result.header.time_unit * 1e12
    for outcome in run.constraints:
        if outcome.refined is None:
            continue
        plan = outcome.plan
        for kind in KINDS:
            for clock in plan.clock_slews:
                for data in plan.data_slews:
                    value = outcome.refined.known[(float(clock), float(data))][kind]
                    kit = float(plan.shipped[kind].values[list(plan.shipped[kind].index_1).index(clock),
                                                        list(plan.shipped[kind].index_2).index(data)]) \
                        if clock in plan.shipped[kind].index_1 and data in plan.shipped[kind].index_2 else float("nan")
                    lines.append(f"| {plan.cell} | {plan.pin} | {kind} | {clock:g} | {data:g} | {value * unit:.2f} | "
                                 f"{kit * unit:.2f} |")
    return lines
