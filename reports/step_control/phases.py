# ---------------------------------------------------------------------------
# phases.py         accepted points before, during and after the edge
# ---------------------------------------------------------------------------

import json, sys
from concurrent.futures import ThreadPoolExecutor
from common import *

CASES = [("inv_1", "A_Y_negative_unate"), ("fa_1", "A_COUT_positive_unate"), ("dfxtp_1", "CLK_Q_non_unate")]
CORNERS = ["tt_025C_1v80", "ss_085C_1v52"]

def phases(bench, raw, s, i, j):
    rise, fall = bench.ramps()
    window = bench.windows[s, i, j]
    vdd = bench.corner.vdd
    plots = read_raw(raw)
    rows = []
    for n, plot in enumerate(plots):
        t = np.real(plot["time"]); v = np.real(plot[f"v({C.net(bench.plan.arc.output_pin)})"])
        state = bench.plan.arc.side_states[s]
        if C.clocked(bench.plan.arc):
            period = C.clock_period(rise[i], fall[i], window)
            edge_at = C.START + period
            settle_from = C.START + rise[i] + window
            out = C.output_edge(state, C.EDGES[n])
        else:
            edge_at = C.START
            settle_from = None
            out = C.output_edge(state, C.EDGES[n])
        initial = 0.0 if out == "rise" else vdd
        target = vdd - initial
        sign = 1 if out == "rise" else -1
        after_edge = t >= edge_at
        moved_idx = np.flatnonzero(after_edge & ((v - initial) * sign > 0.01 * vdd))
        t_move = t[moved_idx[0]]
        outside = np.flatnonzero(after_edge & (np.abs(v - target) > 0.01 * vdd))
        t_done = t[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(t) else t[-1]
        row = dict(total=len(t), before=int(np.sum(t < t_move)), during=int(np.sum((t >= t_move) & (t <= t_done))),
                   after=int(np.sum(t > t_done)), stop=float(t[-1]), t_move=float(t_move), t_done=float(t_done))
        if settle_from is not None:
            row["settle"] = int(np.sum((t >= settle_from) & (t < edge_at)))
            row["first_edge"] = int(np.sum(t < settle_from))
            row["before"] = int(np.sum((t >= edge_at) & (t < t_move)))
        rows.append(row)
    return rows

def one(case):
    cell, arc, corner = case
    folder = f"{WORK}/{label}/{corner}/{cell}"
    bench = bench_for(corner, cell, arc, [0, -1], [0, -1], folder, states=[0])
    result, cpu, points = run(bench)
    out = []
    for s, i, j in points:
        k = bench.flat(s, i, j)
        rows = phases(bench, result.points[k], s, i, j)
        out.append(dict(cell=cell, corner=corner, slew=float(bench.plan.slews[i]), load=float(bench.plan.loads[j]),
                        h=float(bench.steps[s, i, j]), window=float(bench.windows[s, i, j]), rows=rows))
    return dict(cell=cell, corner=corner, cpu=cpu, transients=2 * len(points), points=out)

# Arguments: output name, cells to run (default all three), processes (default 3)
label = sys.argv[1] if len(sys.argv) > 1 else "phases"
wanted = sys.argv[2].split(",") if len(sys.argv) > 2 else [cell for cell, _ in CASES]
cases = [(c, a, k) for k in CORNERS for c, a in CASES if c in wanted]
with ThreadPoolExecutor(int(sys.argv[3]) if len(sys.argv) > 3 else 3) as pool:
    found = list(pool.map(one, cases))
json.dump(found, open(WORK / f"{label}.json", "w"), indent=1)
for f in found:
    print(f"{f['corner']} {f['cell']} cpu {f['cpu']:.2f}s for {f['transients']} transients: {1000*f['cpu']/f['transients']:.0f} ms each")
    for p in f["points"]:
        for n, r in enumerate(p["rows"]):
            extra = f" first {r['first_edge']} settle {r['settle']}" if "settle" in r else ""
            print(f"  slew {p['slew']:<6g} load {p['load']:<9.4g} h {p['h']*1e12:6.2f} ps win {p['window']*1e12:7.1f} ps "
                  f"edge{n}: total {r['total']:6d}{extra} before {r['before']:5d} during {r['during']:5d} after {r['after']:5d}")
