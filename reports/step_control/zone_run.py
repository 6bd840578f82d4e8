# ---------------------------------------------------------------------------
# zone_run.py       zone control run on the sample points
# ---------------------------------------------------------------------------

import math, pickle, sys
from concurrent.futures import ThreadPoolExecutor
import common
common.math = math
from common import *
import zone
zone.math = math
from candidates import CASES, CORNERS

SETTINGS = {
    "zone": dict(),
    "zone_s2": dict(spread=2.0),
}

def one(job):
    name, cell, arc, corner = job
    folder = f"{WORK}/cand/{name}/{corner}/{cell}"
    bench = bench_for(corner, cell, arc, [0, 3, 6], [0, 3, 6], folder)
    result, cpu, points = run(bench, zone.zone_patch(bench, **SETTINGS[name]))
    values = measure_all(bench, result, points)
    steps, guards = {}, {}
    for p in points:
        k = bench.flat(*p)
        if k in result.points and result.points[k].exists():
            steps[p] = [len(plot["time"]) for plot in read_raw(result.points[k])]
            guards[p] = zone.guard(bench, result.points[k], *p)
    return (name, cell, corner), dict(cpu=cpu, values=values, steps=steps, guards=guards)

if __name__ == "__main__":
    names = sys.argv[1].split(",")
    jobs = [(n, c, a, k) for n in names for k in CORNERS for c, a in CASES]
    found = {}
    with ThreadPoolExecutor(3) as pool:
        for key, value in pool.map(one, jobs):
            found[key] = value
            bad = {p: g for p, g in value["guards"].items() if g}
            print(key, f"{value['cpu']:.1f} s", "guard misses", len(bad), list(bad.items())[:1], flush=True)
    store = WORK / "cand.pkl"
    old = pickle.loads(store.read_bytes()) if store.exists() else {}
    old.update(found)
    store.write_bytes(pickle.dumps(old))
