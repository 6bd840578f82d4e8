# ---------------------------------------------------------------------------
# zone_compare.py    gate arcs on the uniform step and with fine-step zones
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

import argparse
import resource
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from scaling_audit import characterise as ch
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit

# Gain limit of each mode: none kept, the product's rule, every zone that can apply
MODES = {"uniform": 0.0, "zone": ch.GATE_ZONE_GAIN, "forced": 1e9}


def core_seconds() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def zoned_transients(task: ch.ArcTask) -> int:
    plan, header = task.plan, task.header
    nstates = len(plan.arc.side_states)
    windows, steps = ch.expected_windows(plan, header, nstates)
    edge_window, edge_step = ch.edge_windows(plan, header)
    bench = ch.Bench(plan, task.corner, header, task.netlist, task.model, task.folder, windows, steps,
                     np.ones(windows.shape, dtype=bool), edge_windows=edge_window[None], edge_steps=edge_step[None],
                     own_steps=ch.own_steps(plan, header)[None])
    return sum(ch.gate_zone(bench, 0, s, e, i, j) is not None for s in range(nstates) for e in range(2)
               for i in range(len(plan.slews)) for j in range(len(plan.loads)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--slews", default="0,3,6", help="kit slew indices")
    parser.add_argument("--loads", default="0,3,6", help="kit load indices")
    parser.add_argument("--pins", default="", help="related pins, all when empty")
    parser.add_argument("--modes", default="uniform,zone,forced")
    parser.add_argument("--build", default="build/gate_zone")
    args = parser.parse_args()
    kit = open_kit()
    corner = parse_corner(args.corner)
    header, _, plans = ch.plan_corner(kit, corner, args.cells)
    slew_index = [int(n) for n in args.slews.split(",")]
    load_index = [int(n) for n in args.loads.split(",")]
    pins = set(filter(None, args.pins.split(",")))
    modes = args.modes.split(",")
    totals = {mode: {"core": 0.0, "wall": 0.0, "zoned": 0, "transients": 0} for mode in modes}
    worst = {mode: [0.0, 0.0, 0, ""] for mode in modes}

    for plan in plans:
        if not ch.per_edge(plan.arc) or ch.clocked(plan.arc) or (pins and plan.arc.related_pin not in pins):
            continue
        plan = replace(plan, slews=plan.slews[slew_index], loads=plan.loads[load_index])
        netlist = (Path("netlists/extracted") / f"{plan.cell}.spice").resolve()
        found = {}
        for mode in modes:
            ch.GATE_ZONE_GAIN = MODES[mode]
            folder = Path(args.build) / args.corner / f"{plan.cell}__{plan.name}" / mode
            task = ch.ArcTask(plan, corner, header, netlist, kit.model_library(), folder, None, "ngspice")
            zoned = zoned_transients(task)
            before, began = core_seconds(), time.monotonic()
            result = ch.characterise_arc(task)
            core, wall = core_seconds() - before, time.monotonic() - began
            if result.holes:
                raise SystemExit(f"{plan.cell} {plan.name} {mode}: {result.holes[0]}")
            found[mode] = result
            count = result.delay.size
            totals[mode]["core"] += core
            totals[mode]["wall"] += wall
            totals[mode]["zoned"] += zoned
            totals[mode]["transients"] += count
            np.savez(folder.parent / f"{mode}.npz", delay=result.delay, transition=result.transition)
            print(f"{plan.cell} {plan.name} {mode}: {zoned} of {count} transients zoned, "
                  f"core-s {core:.1f}, wall {wall:.1f} s", flush=True)

        # Every state and edge, against the uniform step
        if "uniform" not in found:
            continue
        for mode, result in found.items():
            if mode == "uniform":
                continue
            for kind in ("delay", "transition"):
                new, old = getattr(result, kind), getattr(found["uniform"], kind)
                bound = np.maximum(0.1e-12, 0.002 * np.abs(old))
                ratio = np.abs(new - old) / bound
                at = np.unravel_index(np.argmax(ratio), ratio.shape)
                over = int(np.count_nonzero(ratio > 1))
                print(f"  {mode} {kind}: largest change {abs(new - old)[at] * 1e12:.4f} ps, "
                      f"{ratio[at]:.3f} of the bound at state {at[0]} edge {ch.EDGES[at[1]]} "
                      f"slew {plan.slews[at[2]]:g} load {plan.loads[at[3]]:g}, {over} over", flush=True)
                entry = worst[mode]
                entry[2] += over
                if ratio[at] > entry[0]:
                    entry[0], entry[1] = ratio[at], abs(new - old)[at] * 1e12
                    entry[3] = f"{plan.cell} {plan.name} {kind}"

    for mode in modes:
        total = totals[mode]
        line = (f"{mode}: {total['zoned']} of {total['transients']} transients zoned, core-s {total['core']:.1f}, "
                f"wall {total['wall']:.1f} s")
        if mode != "uniform" and "uniform" in modes:
            ratio, move, over, where = worst[mode]
            line += f"; largest change {move:.4f} ps, {ratio:.3f} of the bound ({where}), {over} over"
        print(line)


if __name__ == "__main__":
    main()
