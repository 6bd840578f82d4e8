# ---------------------------------------------------------------------------
# zone.py           fine-step zone patched into a rendered deck
# ---------------------------------------------------------------------------

from common import *
from scaling_audit import decks
from scaling_audit.table import lookup
from scaling_audit.measure import crossings, levels

def zone_bounds(bench, s, i, j, spread=1.0):
    """Absolute (from, to) of the fine zone of one point, and breakpoint spacing."""
    plan, header = bench.plan, bench.header
    unit = header.time_unit
    slew, load = plan.slews[i], plan.loads[j]
    delays = [lookup(plan.expected[k], slew, load) * unit for k in ("cell_rise", "cell_fall")]
    slews = [lookup(plan.expected[k], slew, load) * unit for k in ("rise_transition", "fall_transition")]
    rise, fall = bench.ramps()
    ramp = max(rise[i], fall[i])
    origin = C.START
    if C.clocked(plan.arc):
        origin += C.clock_period(rise[i], fall[i], bench.windows[s, i, j])
    h = bench.steps[s, i, j]
    margin = spread * (2.0 * max(slews) + 0.5 * max(abs(d) for d in delays)) + 10 * h
    low = 0.5 * ramp + min(delays) - margin
    high = 0.5 * ramp + max(delays) + margin
    start = origin + max(0.0, low)
    stop = origin + high
    return start, stop, 2.25 * h

def zone_patch(bench, hmax="20p", spread=1.0, options=None):
    nstates, nslews, nloads = bench.shape
    order = [(s, i, j) for _ in range(bench.sweeps) for s in range(nstates) for j in range(nloads) for i in range(nslews)]
    bounds = [zone_bounds(bench, s, i, j, spread) for s, i, j in order]
    def patch(text):
        vec = "\n".join([decks.vector_lines("zone_from", [b[0] for b in bounds]),
                         decks.vector_lines("zone_step", [b[2] for b in bounds]),
                         decks.vector_lines("zone_count", [max(1, math.ceil((b[1] - b[0]) / (3 * b[2]))) for b in bounds])])
        text = text.replace("let start     =", vec + "\nlet start     =", 1)
        text = text.replace("* cell and load", "vzone zone 0 pulse(0 0 1 1p 1p 1p 3p 1)\nrzone zone 0 1k\n\n* cell and load", 1)
        tran = "tran $&hnow $&stop 0 $&hnow"
        new = ("let zfrom = zone_from[k]\n            let zb = zone_step[k]\n            let zper = 3 * zb\n"
               "            let zn = zone_count[k]\n"
               "            alter @vzone[pulse] = [ 0 0 $&zfrom $&zb $&zb $&zb $&zper $&zn ]\n"
               f"            let hmax = {hmax}\n            tran $&hnow $&stop 0 $&hmax")
        assert tran in text
        text = text.replace(tran, new)
        if options:
            text = text.replace("set filetype=binary", "set filetype=binary\noption " + options)
        return text
    return patch

def guard(bench, raw, s, i, j):
    """Output crossings inside the zone, two spacings clear of both ends; returns reasons."""
    start, stop, b = zone_bounds(bench, s, i, j)
    vdd = bench.corner.vdd
    th = bench.header.thresholds
    state = bench.plan.arc.side_states[s]
    reasons = []
    for n, plot in enumerate(read_raw(raw)):
        t = np.real(plot["time"]); v = np.real(plot[f"v({C.net(bench.plan.arc.output_pin)})"])
        out = C.output_edge(state, C.EDGES[n])
        lv = levels(th, vdd, "rise", out)
        for level in (lv.lower, lv.output, lv.upper):
            found = [x for x, _ in crossings(t, v, level) if x >= start - 1e-9 or True]
            found = [x for x in found if x > C.START]
            if not found or not all(start + 2 * b <= x <= stop - 2 * b for x in found):
                reasons.append((n, level, found[:3], start, stop))
    return reasons
