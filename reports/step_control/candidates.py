# ---------------------------------------------------------------------------
# candidates.py     step controls compared on sample points
# ---------------------------------------------------------------------------

import json, sys, pickle
from concurrent.futures import ThreadPoolExecutor
from common import *

TRAN = "tran $&hnow $&stop 0 $&hnow"

def variant(hmax_expr=None, options=None, hnow_expr=None):
    def patch(text):
        if hnow_expr:
            text = text.replace("let hnow = steps[k]", f"let hnow = {hnow_expr}")
        if hmax_expr:
            text = text.replace(TRAN, f"let hmax = {hmax_expr}\n            tran $&hnow $&stop 0 $&hmax")
        if options:
            text = text.replace("set filetype=binary", "set filetype=binary\noption " + options)
        assert TRAN in text or hmax_expr
        return text
    return patch

VARIANTS = {
    "today":     None,
    "prod":      None,
    "ref4":      variant(hnow_expr="steps[k] / 4"),
    "c20":       variant(hmax_expr="20p"),
    "c20_tr1":   variant(hmax_expr="20p", options="trtol=1"),
    "c20_r4":    variant(hmax_expr="20p", options="reltol=1e-4"),
    "c20_tr1_r4": variant(hmax_expr="20p", options="trtol=1 reltol=1e-4"),
    "c20_q16":   variant(hmax_expr="20p", options="chgtol=1e-16"),
    "c20_q18":   variant(hmax_expr="20p", options="chgtol=1e-18"),
    "c20_q18_tr1": variant(hmax_expr="20p", options="chgtol=1e-18 trtol=1"),
    "c20_q18_r4": variant(hmax_expr="20p", options="chgtol=1e-18 reltol=1e-4"),
    "c4h_tr1":   variant(hmax_expr="min(20p, 4 * hnow)", options="trtol=1"),
}

CASES = [("inv_1", "A_Y_negative_unate"), ("nand2_1", "B_Y_negative_unate"), ("clkbuf_8", "A_X_positive_unate"),
         ("mux2i_1", "S_Y_positive_unate"), ("fa_1", "A_COUT_positive_unate"), ("dfxtp_1", "CLK_Q_non_unate")]
CORNERS = ["tt_025C_1v80", "ss_085C_1v52"]

def one(job):
    name, cell, arc, corner = job
    folder = f"{WORK}/cand/{name}/{corner}/{cell}"
    bench = bench_for(corner, cell, arc, [0, 3, 6], [0, 3, 6], folder)
    result, cpu, points = run(bench, VARIANTS[name])
    values = measure_all(bench, result, points)
    steps = {}
    for p in points:
        k = bench.flat(*p)
        if k in result.points and result.points[k].exists():
            steps[p] = [len(plot["time"]) for plot in read_raw(result.points[k])]
    return (name, cell, corner), dict(cpu=cpu, values=values, steps=steps)

if __name__ == "__main__":
    names = sys.argv[1].split(",")
    jobs = [(n, c, a, k) for n in names for k in CORNERS for c, a in CASES]
    found = {}
    with ThreadPoolExecutor(3) as pool:
        for key, value in pool.map(one, jobs):
            found[key] = value
            print(key, f"{value['cpu']:.1f} s", flush=True)
    store = WORK / "cand.pkl"
    old = pickle.loads(store.read_bytes()) if store.exists() else {}
    old.update(found)
    store.write_bytes(pickle.dumps(old))
