# ---------------------------------------------------------------------------
# reference.py    CLK to Q on a 3 by 3 grid, bench against bench
# ---------------------------------------------------------------------------
#
# run TREE NAME RECORDS   runs dfxtp_1 and sdfxtp_1 CLK to Q at tt_025C_1v80 and
#                         ss_085C_1v52 with the package of TREE, at the first,
#                         middle and last clock slew and load of the shipped
#                         table that sizes the bench, and adds the records to
#                         RECORDS under NAME
# fixture RECORDS NAME RUN  writes the records of NAME as the test fixture
#                         tests/cases/sequential_reference.json, with RUN
#                         saying which tree and setting made them
# table RECORDS NEW OLD   prints the comparison tables of the report

import argparse
import json
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

CELLS    = ("dfxtp_1", "sdfxtp_1")
CORNERS  = ("tt_025C_1v80", "ss_085C_1v52")
FIXTURE  = Path(__file__).resolve().parents[2] / "tests" / "cases" / "sequential_reference.json"


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ends_and_middle(index) -> np.ndarray:
    index = [float(value) for value in index]
    return np.array([index[0], index[len(index) // 2], index[-1]])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(tree: Path, name: str, records: Path) -> None:
    tree = tree.resolve()
    sys.path.insert(0, str(tree))
    import scaling_audit
    if Path(scaling_audit.__file__).resolve().parent != tree / "scaling_audit":
        raise SystemExit(f"scaling_audit imported from {scaling_audit.__file__}, not from {tree}")
    from scaling_audit.benches import run as bench_run
    from scaling_audit.benches.bench import EDGES, clocked, output_edge
    from scaling_audit.cache import ngspice_version
    from scaling_audit.characterise import ArcTask, characterise_arc
    from scaling_audit.corners import parse_corner
    from scaling_audit.kit import open_kit
    from scaling_audit.planning import plan_corner

    # Transients as the bench hands them to ngspice, re-runs included
    counted = []
    original = bench_run.run_deck

    def counting(deck, expected):
        text = deck.read_text()
        counted.append(len(expected) * text.count("\n            tran "))
        return original(deck, expected)

    bench_run.run_deck = counting
    kit = open_kit()
    points, costs = [], []
    for corner_name in CORNERS:
        corner = parse_corner(corner_name)
        for cell in CELLS:
            header, _, plans = plan_corner(kit, corner, [cell])
            plan = next(p for p in plans if clocked(p.arc) and p.arc.related_pin == "CLK")
            table = plan.expected["cell_rise"]
            grid = replace(plan, slews=ends_and_middle(table.index_1), loads=ends_and_middle(table.index_2))
            netlist = (tree / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
            folder = records.parent / "runs" / name.replace(" ", "_") / corner_name / cell
            counted.clear()
            began, cpu = time.monotonic(), children_cpu()
            result = characterise_arc(ArcTask(grid, corner, header, netlist, kit.model_library(), folder, None,
                                              ngspice_version()))
            cpu, wall = children_cpu() - cpu, time.monotonic() - began
            for s, state in enumerate(grid.arc.side_states):
                for e, edge in enumerate(EDGES):
                    for i, slew in enumerate(grid.slews):
                        for j, load in enumerate(grid.loads):
                            delay, transition = float(result.delay[s, e, i, j]), float(result.transition[s, e, i, j])
                            points.append({
                                "bench": name, "cell": cell, "corner": corner_name, "state": state.label,
                                "q_edge": output_edge(state, edge), "slew_index": i, "load_index": j,
                                "slew_ns": float(slew), "load_pf": float(load),
                                "delay_s": delay if np.isfinite(delay) else None,
                                "transition_s": transition if np.isfinite(transition) else None,
                            })
            costs.append({"bench": name, "cell": cell, "corner": corner_name, "transients": sum(counted),
                          "cpu_s": cpu, "wall_s": wall, "holes": list(result.holes)})
            print(f"{name} {corner_name} {cell}: {sum(counted)} transients, {cpu:.1f} core-s, "
                  f"{len(result.holes)} holes", flush=True)

    data = json.loads(records.read_text()) if records.exists() else {"points": [], "costs": []}
    for key, found in (("points", points), ("costs", costs)):
        data[key] = [record for record in data[key] if record["bench"] != name] + found
    records.write_text(json.dumps(data, indent=1) + "\n")


# ---------------------------------------------------------------------------
# Fixture and tables
# ---------------------------------------------------------------------------

def grid_of(points: list[dict], key: str) -> list:
    """Values [state, Q edge, slew, load] of one cell and corner, states in their order of appearance."""
    states = list(dict.fromkeys(point["state"] for point in points))
    values = np.full((len(states), 2, 3, 3), np.nan)
    for point in points:
        edge = 0 if point["q_edge"] == "rise" else 1
        values[states.index(point["state"]), edge, point["slew_index"], point["load_index"]] = point[key]
    if np.isnan(values).any():
        raise SystemExit(f"{points[0]['cell']} {points[0]['corner']}: a point has no {key}")
    return values.tolist()


def fixture(records: Path, name: str, run: str) -> None:
    data = json.loads(records.read_text())
    chosen = [point for point in data["points"] if point["bench"] == name]
    cells: dict = {}
    for cell in CELLS:
        for corner in CORNERS:
            points = [point for point in chosen if point["cell"] == cell and point["corner"] == corner]
            if not points:
                raise SystemExit(f"no records of {cell} at {corner} under '{name}'")
            first = {point["slew_index"]: point["slew_ns"] for point in points}
            loads = {point["load_index"]: point["load_pf"] for point in points}
            cells.setdefault(cell, {})[corner] = {
                "slews": [first[i] for i in range(3)], "loads": [loads[j] for j in range(3)],
                "delay": grid_of(points, "delay_s"), "transition": grid_of(points, "transition_s"),
            }
    text = json.dumps({"generator": "reports/flip_flop_start/reference.py", "bench": name, "run": run, "cells": cells},
                      indent=1)
    FIXTURE.write_text(text + "\n")


def table(records: Path, new: str, old: str) -> None:
    data = json.loads(records.read_text())
    key = lambda point: (point["cell"], point["corner"], point["state"], point["q_edge"], point["slew_index"],
                         point["load_index"])
    benches = {name: {key(p): p for p in data["points"] if p["bench"] == name} for name in (new, old)}
    print("| cell | corner | edges | edges beyond the limit | largest CLK to Q difference (ps) | at (Q edge, slew, load) "
          "| limit there (ps) | largest slew difference (ps) |")
    print("|---|---|---:|---:|---:|---|---:|---:|")
    for cell in CELLS:
        for corner in CORNERS:
            keys = [k for k in benches[old] if k[:2] == (cell, corner)]
            worst, where = max((abs(benches[new][k]["delay_s"] - benches[old][k]["delay_s"]), k) for k in keys)
            reference = benches[old][where]["delay_s"]
            slew = max(abs(benches[new][k]["transition_s"] - benches[old][k]["transition_s"]) for k in keys)
            point = benches[old][where]
            beyond = sum(abs(benches[new][k]["delay_s"] - benches[old][k]["delay_s"])
                         > max(0.1e-12, 0.002 * abs(benches[old][k]["delay_s"])) for k in keys)
            print(f"| {cell} | {corner} | {len(keys)} | {beyond} | {worst * 1e12:.3f} | Q {where[3]}, "
                  f"{point['slew_ns']:g} ns, {point['load_pf']:g} pF | {max(0.1, 0.002 * reference * 1e12):.2f} "
                  f"| {slew * 1e12:.3f} |")
    print()
    print("| cell | corner | bench | transients | core-s | core-ms per edge |")
    print("|---|---|---|---:|---:|---:|")
    for cell in CELLS:
        for corner in CORNERS:
            for cost in data["costs"]:
                if cost["cell"] == cell and cost["corner"] == corner:
                    print(f"| {cell} | {corner} | {cost['bench']} | {cost['transients']} | {cost['cpu_s']:.1f} "
                          f"| {1e3 * cost['cpu_s'] / cost['transients']:.0f} |")


def main() -> None:
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run")
    one.add_argument("tree", type=Path)
    one.add_argument("name")
    one.add_argument("records", type=Path)
    two = commands.add_parser("fixture")
    two.add_argument("records", type=Path)
    two.add_argument("name")
    two.add_argument("run")
    three = commands.add_parser("table")
    three.add_argument("records", type=Path)
    three.add_argument("new")
    three.add_argument("old")
    arguments = parser.parse_args()
    if arguments.command == "run":
        run(arguments.tree, arguments.name, arguments.records)
    elif arguments.command == "fixture":
        fixture(arguments.records, arguments.name, arguments.run)
    else:
        table(arguments.records, arguments.new, arguments.old)


if __name__ == "__main__":
    main()
