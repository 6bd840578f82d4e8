# ---------------------------------------------------------------------------
# reference_point.py    one point on shared, per-edge and very fine steps
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from dataclasses import replace
from pathlib import Path

import numpy as np

from scaling_audit import characterise as ch
from scaling_audit.cache import Cache, ngspice_version
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit

cell, pin, slew, load = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
fine = float(sys.argv[5]) if len(sys.argv) > 5 else 0.05e-12
folder = Path("build/edge_windows/reference") / f"{cell}_{pin}_{slew:g}_{load:g}"
kit = open_kit()
corner = parse_corner("tt_025C_1v80")
header, _, plans = ch.plan_corner(kit, corner, [cell])
original_step, original_edge = ch.time_step, ch.per_edge
for plan in plans:
    if plan.arc.related_pin != pin:
        continue
    plan = replace(plan, slews=np.array([slew]), loads=np.array([load]))
    netlist = (Path("netlists/extracted") / f"{plan.cell}.spice").resolve()
    found = {}
    # The zone row holds a gate zone on every transient that can take one, whatever it saves
    modes = [("shared", original_step, lambda arc: False, 0.0), ("per-edge", original_step, original_edge, 0.0),
             ("fine", lambda settle: fine, lambda arc: False, 0.0)]
    if hasattr(ch, "gate_zone"):
        modes = [modes[0], ("zone", original_step, original_edge, 1e9), modes[2]]
    for name, step, edge, gain in modes:
        ch.time_step, ch.per_edge = step, edge
        if hasattr(ch, "gate_zone"):
            ch.GATE_ZONE_GAIN = gain
        result = ch.characterise_arc(ch.ArcTask(plan, corner, header, netlist, kit.model_library(),
                                                folder / plan.name / name, None, ngspice_version()))
        assert not result.holes, result.holes
        found[name] = result
    tables = {name: ch.worst_tables(result, header).tables for name, result in found.items()}
    for kind in ch.TABLE_EDGE:
        values = {name: float(tables[name][kind][0, 0]) * header.time_unit * 1e12 for name in found}
        print(f"{cell} {plan.name} {kind} slew {slew:g} load {load:g}: "
              + ", ".join(f"{name} {value:.4f} ps" for name, value in values.items())
              + "; " + ", ".join(f"{name} - fine {values[name] - values['fine']:+.4f} ps"
                                 for name in found if name != "fine"))
