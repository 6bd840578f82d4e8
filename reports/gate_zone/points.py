# ---------------------------------------------------------------------------
# points.py    accepted time points of gate transients with and without zones
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

import resource
from dataclasses import replace
from pathlib import Path

import numpy as np

from scaling_audit import characterise as ch
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.rawfile import read_raw
from scaling_audit.simulate import run_deck

corner_name, cell, pin = sys.argv[1], sys.argv[2], sys.argv[3]
slew_index = [int(n) for n in sys.argv[4].split(",")]
load_index = [int(n) for n in sys.argv[5].split(",")]
if len(sys.argv) > 6:
    ch.GATE_ZONE_GAIN = float(sys.argv[6])
kit = open_kit()
corner = parse_corner(corner_name)
header, _, plans = ch.plan_corner(kit, corner, [cell])
plan = next(plan for plan in plans if plan.arc.related_pin == pin)
plan = replace(plan, slews=plan.slews[slew_index], loads=plan.loads[load_index])
nstates = len(plan.arc.side_states)
windows, steps = ch.expected_windows(plan, header, nstates)
edge_window, edge_step = ch.edge_windows(plan, header)
netlist = (Path("netlists/extracted") / f"{plan.cell}.spice").resolve()
folder = Path("build/gate_zone/points") / corner_name / f"{plan.cell}__{plan.name}"
bench = ch.Bench(plan, corner, header, netlist, kit.model_library(), folder, windows, steps,
                 np.ones(windows.shape, dtype=bool), edge_windows=edge_window[None], edge_steps=edge_step[None],
                 own_steps=ch.own_steps(plan, header)[None])


def share(s, e, i, j):
    """The zone's estimated share of the uniform run's points, as gate_zone weighs it."""
    start, stop = ch.gate_zone(bench, 0, s, e, i, j)
    step, own = edge_step[s, e, i, j], bench.own_steps[0, s, e, i, j]
    length = ch.START + bench.ramps()[e][i] + edge_window[s, e, i, j] + ch.TAIL
    return ((length - stop + start) / own + ch.ZONE_COST * (stop - start) / step) / (length / step)


zoned = {(s, e, i, j) for s in range(nstates) for e in range(2) for i in range(len(plan.slews))
         for j in range(len(plan.loads)) if ch.gate_zone(bench, 0, s, e, i, j) is not None}

counts = {}
for name, run in (("uniform", replace(bench, zoned=False, folder=folder / "uniform")),
                  ("zone", replace(bench, folder=folder / "zone"))):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    before = usage.ru_utime + usage.ru_stime
    indices = [bench.flat(s, i, j) for s in range(nstates) for i in range(len(plan.slews))
               for j in range(len(plan.loads))]
    result = run_deck(ch.render_bench(run), indices)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for s in range(nstates):
        for i in range(len(plan.slews)):
            for j in range(len(plan.loads)):
                index = bench.flat(s, i, j)
                if result.failure(index) is not None:
                    raise SystemExit(f"{name} point {index}: {result.failure(index)}")
                for e, plot in enumerate(read_raw(result.points[index])):
                    counts[(name, s, e, i, j)] = len(plot["time"])
    print(f"{name}: core-s {usage.ru_utime + usage.ru_stime - before:.1f}", flush=True)

for low, high in ((0.0, 0.5), (0.5, 0.7), (0.7, 1.0), (1.0, 1e9)):
    keys = [key for key in zoned if low <= share(*key) < high]
    uniform = sum(counts[("uniform",) + key] for key in keys)
    zone = sum(counts[("zone",) + key] for key in keys)
    print(f"estimated share {low:g} to {high:g}: {len(keys)} transients, accepted points uniform {uniform}, "
          f"zone {zone} ({zone / max(uniform, 1):.2f})")
for label, chosen in (("zoned transients", zoned), ("other transients", None)):
    keys = [key[1:] for key in counts if key[0] == "zone" and ((key[1:] in zoned) == (chosen is not None))]
    uniform = sum(counts[("uniform",) + key] for key in keys)
    zone = sum(counts[("zone",) + key] for key in keys)
    print(f"{label}: {len(keys)}, accepted points uniform {uniform}, zone {zone} ({zone / max(uniform, 1):.2f})")
