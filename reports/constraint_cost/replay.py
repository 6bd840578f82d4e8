# ---------------------------------------------------------------------------
# replay.py    searches replayed on measured pushout curves
# ---------------------------------------------------------------------------
#
# python3 replay.py TREE POINTS.json: each search of a points.py run, replayed
# with the Search of the source tree TREE on a monotone curve through its probes

import json, sys, math
from collections import defaultdict
from harness3 import load, PchipInterpolator, brentq, drive, PS
import sys as _s
mod = _s.modules.get("scaling_audit.constraints") or load(sys.argv[1], "m")
total = defaultdict(float)
for f in sys.argv[2:]:
    r = json.load(open(f))
    nom = {tuple(k.split(",")): v for k, v in r["nominal_ps"].items()}
    g = defaultdict(list)
    for kind, edge, c, d, o, dl, rd in r["probes"]:
        if kind != "nominal": g[(kind, edge, c, d)].append((o, dl, rd))
    for (kind, edge, c, d), pts in g.items():
        first = [o for o, dl, rd in pts if rd == 2]
        guess = sum(first) / len(first); span = (max(first) - min(first)) / 2
        change = edge if kind == "setup" else ("fall" if edge == "rise" else "rise")
        ref = [v for k, v in nom.items() if float(k[0]) == c and k[1] == change][0]
        pts = sorted(set((o, dl) for o, dl, rd in pts))
        dead = max([o for o, dl in pts if dl is None] + [-1e9])
        valid = [(o, dl / ref - 1) for o, dl in pts if dl is not None and o > dead]
        xs = [o for o, _ in valid]; ys = [math.log(max(p, 1e-4)) for _, p in valid]
        fi = PchipInterpolator(xs, ys)
        lo = xs[0]
        def curve(x, fi=fi, lo=lo, dead=dead):
            x = x / PS
            if x <= 0.5 * (dead + lo) if dead > -1e8 else False: return None
            return float(math.exp(fi(x)))
        tr = brentq(lambda x: fi(x) - math.log(0.1), xs[0], xs[-1])
        s = mod.Search(guess * PS, span * PS, -20000 * PS, 20000 * PS)
        rounds, probes, v = drive(s, curve)
        assert 0 <= v / PS - tr <= 0.05 + 1e-6, (kind, edge, c, d, v / PS, tr)
        total["n"] += 1; total["rounds"] += rounds; total["probes"] += probes; total["old"] += len(pts)
        print(f"{kind}_{edge} {c},{d} span {span:.0f} guess err {guess - tr:+.1f} old {len(pts)} new {probes} rounds {rounds}")
print({k: (v if k == "n" else round(v / total["n"], 2)) for k, v in total.items()})
