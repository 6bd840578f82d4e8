# ---------------------------------------------------------------------------
# reference.py      dfxtp_1 points at a quarter of the fine step
# ---------------------------------------------------------------------------

import json, sys, os
from dataclasses import replace
from pathlib import Path

# Usage: python3 reference.py VARIANT CORNER OUT.json SLEWS LOADS, VARIANT one of
# uniform, ref4 (uniform at a quarter of the fine step) and from_edge (the
# zone of 790321b started at the clock edge), on dfxtp_1 CLK to Q
import numpy as np
ROOT = Path(os.environ.get("SOURCE_ROOT", Path(__file__).resolve().parent.parent.parent))
sys.path.insert(0, str(ROOT))
import scaling_audit.characterise as C
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit

variant, corner, out = sys.argv[1], sys.argv[2], sys.argv[3]
slews = json.loads(sys.argv[4]); loads = json.loads(sys.argv[5])
kit = open_kit()
header, _, plans = C.plan_corner(kit, parse_corner(corner), ["dfxtp_1"])
plan = replace(plans[0], slews=np.array(slews), loads=np.array(loads))
original = C.edge_zone
if variant == "from_edge":
    def zone(bench, s, i, j):
        found = original(bench, s, i, j)
        if found is None:
            return None
        rise, fall = bench.ramps()
        return C.clock_edge_at(rise[i], fall[i], bench.windows[s, i, j]), found[1]
    C.edge_zone = zone
zoned = variant != "uniform" and variant != "ref4"
windows, steps = C.expected_windows(plan, header, 1)
if variant == "ref4":
    steps = steps / 4
netlist = (ROOT / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
bench = C.Bench(plan, parse_corner(corner), header, netlist, kit.model_library(), Path(f"build/diag/{variant}_{corner}"),
                windows, steps, np.ones(windows.shape, dtype=bool), zoned=zoned)
shape = (1, 2, len(slews), len(loads))
result = C.ArcResult(plan, np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan))
C.run_with_rerun(bench, [result])
Path(out).write_text(json.dumps({"holes": result.holes, "delay": result.delay.tolist(), "transition": result.transition.tolist(),
                                 "charge": result.charge.tolist()}))
