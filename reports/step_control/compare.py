# ---------------------------------------------------------------------------
# compare.py        sample results against the uniform step
# ---------------------------------------------------------------------------

import os, pickle, sys
from pathlib import Path
WORK = Path(os.environ.get("STUDY_WORK", "build/study"))
import numpy as np
data = pickle.load(open(WORK / "cand.pkl", "rb"))
base, names = sys.argv[1], sys.argv[2].split(",")
ref = "ref4"
def limit(x): return max(0.1e-12, 0.002 * abs(x))
for name in names:
    print(f"== {name} against {base}")
    for key in sorted(k for k in data if k[0] == base):
        _, cell, corner = key
        other = data.get((name, cell, corner))
        if other is None: continue
        b, o = data[key]["values"], other["values"]
        r = data.get((ref, cell, corner), {}).get("values", {})
        worst, misses, fails, closer = 0.0, 0, 0, 0
        sb = sum(sum(v) for v in data[key]["steps"].values()); so = sum(sum(v) for v in other["steps"].values())
        for p, vb in b.items():
            vo = o.get(p)
            if isinstance(vb, str) or isinstance(vo, str) or vo is None:
                fails += 1; print("   fail", cell, corner, p, vb if isinstance(vb, str) else vo); continue
            for kind in (0, 1):
                for e in (0, 1):
                    x, y = vb[kind][e], vo[kind][e]
                    ratio = abs(y - x) / limit(x)
                    worst = max(worst, ratio)
                    if ratio > 1:
                        misses += 1
                        if p in r and not isinstance(r[p], str):
                            t = r[p][kind][e]
                            if abs(y - t) < abs(x - t): closer += 1
        print(f"  {cell:9s} {corner} points {len(b)} worst {worst:6.2f} of limit, misses {misses} (new closer to ref4 in {closer}), fails {fails}, steps {sb} -> {so} ({so/sb:.2f})")
