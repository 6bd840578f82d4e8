# ---------------------------------------------------------------------------
# table_run.py    one arc's written grid run once without refinement
# ---------------------------------------------------------------------------

# Usage: python3 table_run.py CORNER CELL LIBERTY OUT.json, run from the root
# of the source tree under test, with bin/ngspice of this folder first on PATH
# and CPU_LOG naming the file that collects each ngspice run's CPU seconds.

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from scaling_audit import characterise as C
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.liberty.read import read_cells

corner_name, cell, liberty, out = sys.argv[1:5]
kit = open_kit()
corner = parse_corner(corner_name)
header, _, plans = C.plan_corner(kit, corner, [cell])
written = read_cells(Path(liberty), [kit.cell_name(cell)])[kit.cell_name(cell)]
netlists = Path(os.getcwd()) / "netlists" / "extracted"
found = {}
for plan in plans:
    timing = C.matching_timing(written, plan.arc)
    table = timing.table("cell_rise")
    grid = C.replace(plan, slews=np.asarray(table.index_1), loads=np.asarray(table.index_2))
    folder = Path(os.environ["RUN_FOLDER"]) / plan.name
    task = C.ArcTask(grid, corner, header, (netlists / f"{grid.cell}.spice").resolve(), kit.model_library(),
                     folder, None, "ngspice")
    began = time.monotonic()
    result = C.characterise_arc(task)
    found[plan.name] = {
        "slews": grid.slews.tolist(), "loads": grid.loads.tolist(), "holes": result.holes, "runs": result.runs,
        "edges": int(2 * len(plan.arc.side_states) * grid.slews.size * grid.loads.size),
        "wall": time.monotonic() - began,
        "delay": np.nan_to_num(result.delay, nan=-1).tolist(),
        "transition": np.nan_to_num(result.transition, nan=-1).tolist(),
        "charge": np.nan_to_num(result.charge, nan=-1).tolist(),
    }
cpu = 0.0
for line in Path(os.environ["CPU_LOG"]).read_text().splitlines():
    fields = line.split()
    if len(fields) == 2 and all(field.replace(".", "", 1).isdigit() for field in fields):
        cpu += float(fields[0]) + float(fields[1])
Path(out).write_text(json.dumps({"corner": corner_name, "cell": cell, "cpu": cpu, "arcs": found}))
