# ---------------------------------------------------------------------------
# harness3.py    monotone curves and a search driver
# ---------------------------------------------------------------------------

import json, math, sys, importlib.util
import numpy as np

class PchipInterpolator:
    def __init__(self, x, y, extrapolate=True):
        self.x, self.y = np.asarray(x, float), np.asarray(y, float)
        h = np.diff(self.x); d = np.diff(self.y) / h
        m = np.zeros_like(self.y)
        m[0], m[-1] = d[0], d[-1]
        for i in range(1, len(self.x) - 1):
            if d[i - 1] * d[i] <= 0: m[i] = 0
            else:
                w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
                m[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
        self.m, self.h, self.d = m, h, d
    def __call__(self, x):
        xs, ys, m = self.x, self.y, self.m
        if x <= xs[0]: return ys[0] + m[0] * (x - xs[0])
        if x >= xs[-1]: return ys[-1] + m[-1] * (x - xs[-1])
        i = int(np.searchsorted(xs, x) - 1); h = xs[i + 1] - xs[i]; t = (x - xs[i]) / h
        h00 = 2*t**3 - 3*t**2 + 1; h10 = t**3 - 2*t**2 + t; h01 = -2*t**3 + 3*t**2; h11 = t**3 - t**2
        return h00 * ys[i] + h10 * h * m[i] + h01 * ys[i + 1] + h11 * h * m[i + 1]
def brentq(f, a, b):
    fa = f(a)
    for _ in range(200):
        c = 0.5 * (a + b); fc = f(c)
        if (fc > 0) == (fa > 0): a, fa = c, fc
        else: b = c
    return 0.5 * (a + b)
PS = 1e-12
def load(root, name):
    spec = importlib.util.spec_from_file_location(name, f"{root}/scaling_audit/constraints.py", submodule_search_locations=None)
    sys.path.insert(0, root)
    import scaling_audit.constraints as m
    sys.path.pop(0)
    return m
def real_curves(files):
    curves = []
    for f in files:
        r = json.load(open(f))
        nom = {tuple(k.split(",")): v for k, v in r["nominal_ps"].items()}
        from collections import defaultdict
        g = defaultdict(list)
        for kind, edge, c, d, o, dl, rd in r["probes"]:
            if kind != "nominal": g[(kind, edge, c, d)].append((o, dl))
        for (kind, edge, c, d), pts in g.items():
            change = edge if kind == "setup" else ("fall" if edge == "rise" else "rise")
            ref = [v for k, v in nom.items() if float(k[0]) == c and k[1] == change][0]
            pts = sorted(set(pts))
            valid = [(o, dl / ref - 1) for o, dl in pts if dl is not None]
            dead = max([o for o, dl in pts if dl is None] + [-1e9])
            valid = [(o, p) for o, p in valid if o > dead]
            xs = np.array([o for o, _ in valid]); ys = np.log(np.array([max(p, 1e-4) for _, p in valid]))
            f = PchipInterpolator(xs, ys, extrapolate=True)
            # value: searched
            key = f"{c},{d}" if f"{c},{d}" in r["points"] else None
            root = r["points"][f"{c},{d}"][f"{kind}_{edge}"]
            lo_valid = xs[0]
            def curve(x, f=f, lo=lo_valid, dead=dead):
                x = x / PS
                if x <= dead or x < lo - 1e-9 and x < dead + 0.5 * (lo - dead): return None
                return float(math.exp(f(x)))
            # true root of the interpolant
            tr = brentq(lambda x: f(x) - math.log(0.1), xs[0], xs[-1])
            curves.append((f"{f.__class__.__name__[:0]}{kind}_{edge} {c},{d}", tr, curve, root))
    return curves
def drive(search, f):
    rounds = 0
    while not search.done:
        offs = search.next_offsets(); rounds += 1
        for o in offs: search.record(o, f(o))
    return rounds, len(search.tried), search.value
if __name__ == "__main__":
    mod = load(sys.argv[1], "m")
    curves = real_curves(sys.argv[2:])
    n = R = P = 0
    for name, tr, f, old in curves:
        for err in (-40, -10, 0, 5, 25):
            s = mod.Search((tr + err) * PS, 20 * PS, -3000 * PS, 3000 * PS)
            r, p, v = drive(s, f)
            assert 0 <= v / PS - tr <= 0.05 + 1e-6, (name, err, v / PS, tr)
            n += 1; R += r; P += p
    print("searches", n, "rounds", round(R / n, 2), "probes", round(P / n, 2))
