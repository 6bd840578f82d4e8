# ---------------------------------------------------------------------------
# roots.py    constraint change between two probe runs
# ---------------------------------------------------------------------------
#
# python3 roots.py BASE.json OTHER.json ...: the offset of 110% CLK to Q between
# each pair of probes, and its change against the base run

import json, sys
def roots(f):
    r = json.load(open(f))
    nominal = {(p[2], p[1]): p[5] for p in r["probes"] if p[0] == "nominal"}
    pairs = {}
    for kind, edge, clock, data, offset, delay in r["probes"]:
        if kind == "nominal": continue
        pairs.setdefault((kind, edge, clock, data), []).append((offset, delay))
    found = {}
    for (kind, edge, clock, data), pts in pairs.items():
        change = edge if kind == "setup" else ("fall" if edge == "rise" else "rise")
        target = 1.1 * nominal[(clock, change)]
        (x1, y1), (x2, y2) = sorted(pts)
        if y1 is None or y2 is None:
            found[(kind, edge, clock, data)] = None; continue
        found[(kind, edge, clock, data)] = x1 + (target - y1) * (x2 - x1) / (y2 - y1)
    return found, r["cpu"]
base, cpu0 = roots(sys.argv[1])
for f in sys.argv[2:]:
    other, cpu = roots(f)
    diffs = {k: (other[k] - base[k]) if other[k] is not None and base[k] is not None else None for k in base}
    worst = max(abs(v) for v in diffs.values() if v is not None)
    print(f, f"cpu {cpu:.1f} vs {cpu0:.1f}", "largest constraint change (ps)", round(worst, 4))
    for k, v in diffs.items():
        if v is None or abs(v) > 0.02: print("   ", k, None if v is None else round(v, 4))
