# ---------------------------------------------------------------------------
# deck_cost.py    core-s of one whole gate deck on either code version
# ---------------------------------------------------------------------------

import os
import resource
import sys
import time

sys.path.insert(0, os.getcwd())

from pathlib import Path

import numpy as np

from scaling_audit import characterise as ch
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.simulate import run_deck

corner_name, cell, pin, out = sys.argv[1], sys.argv[2], sys.argv[3], Path(sys.argv[4])
kit = open_kit()
corner = parse_corner(corner_name)
header, _, plans = ch.plan_corner(kit, corner, [cell])
plan = next(plan for plan in plans if plan.arc.related_pin == pin)
nstates = len(plan.arc.side_states)
windows, steps = ch.expected_windows(plan, header, nstates)
edge_window, edge_step = ch.edge_windows(plan, header)

# Versions before the gate zone have no own steps
extra = {"own_steps": ch.own_steps(plan, header)[None]} if hasattr(ch, "own_steps") else {}
netlist = (Path("netlists/extracted") / f"{plan.cell}.spice").resolve()
bench = ch.Bench(plan, corner, header, netlist, kit.model_library(), out, windows, steps, np.ones(windows.shape, bool),
                 edge_windows=edge_window[None], edge_steps=edge_step[None], **extra)
deck = ch.render_bench(bench)
points = [bench.flat(s, i, j) for s in range(nstates) for i in range(len(plan.slews)) for j in range(len(plan.loads))]
began = time.monotonic()
run = run_deck(deck, points)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
failed = sum(run.failure(point) is not None for point in points)
print(f"{deck.stat().st_size} bytes, {failed} failed, core-s {usage.ru_utime + usage.ru_stime:.1f}, "
      f"wall {time.monotonic() - began:.1f} s")
