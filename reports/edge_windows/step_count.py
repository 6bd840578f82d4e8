# ---------------------------------------------------------------------------
# step_count.py    maximum steps of the benches a command renders
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from pathlib import Path
from types import SimpleNamespace

import numpy as np

from scaling_audit import characterise as ch


def sizing(bench):
    """Window and step of every transient, [sweep, state, input edge, slew, load], on either code version."""
    if hasattr(bench, "edge_sizing"):
        return bench.edge_sizing()
    nstates, nslews, nloads = bench.shape
    shape = (bench.sweeps, nstates, 2, nslews, nloads)
    return (np.broadcast_to(bench.windows[None, :, None], shape), np.broadcast_to(bench.steps[None, :, None], shape))


def bench_steps(bench) -> tuple[float, int]:
    """Stop over step summed over the bench's transients, and the transients."""
    rise, fall = bench.ramps()
    windows, steps = sizing(bench)
    three_state = not ch.per_edge(bench.plan.arc) if hasattr(ch, "per_edge") else \
        bench.plan.arc.timing_type in ch.THREE_STATE_TYPES
    total, count = 0.0, 0
    for v in range(bench.sweeps):
        for s, i, j in np.argwhere(bench.wanted):
            edges = (0,) if three_state else (0, 1)
            for e in edges:
                ramp = (rise[i], fall[i])[e]
                stop = ch.START + ramp + windows[v, s, e, i, j] + ch.TAIL
                if ch.clocked(bench.plan.arc):
                    stop += ch.clock_period(rise[i], fall[i], bench.windows[s, i, j])
                count += 1

                # A gate zone holds the fine step, its own edge's step runs elsewhere
                zone = ch.gate_zone(bench, v, s, e, i, j) if hasattr(ch, "gate_zone") else None
                if zone is not None:
                    inside = zone[1] - zone[0]
                    total += inside / steps[v, s, e, i, j] + (stop - inside) / bench.own_steps[v, s, e, i, j]
                    continue
                total += stop / steps[v, s, e, i, j]
    return total, count


def liberty(arguments):
    from scaling_audit import cli
    found = {"steps": 0.0, "transients": 0}
    original = ch.bench_kind
    seen = set()

    # A deck is rendered for its cache key and again for its run, and re-runs
    # of unsettled points go to folders of their own, so each first-pass
    # folder is counted once
    def counting(arc):
        render, measure = original(arc)

        def recorded(bench):
            if bench.folder not in seen and bench.folder.name not in ("rerun", "uniform"):
                seen.add(bench.folder)
                total, count = bench_steps(bench)
                found["steps"] += total
                found["transients"] += count
            return render(bench)
        return recorded, measure

    ch.bench_kind = counting
    try:
        cli.main(["liberty"] + arguments)
    finally:
        print(f"first-pass benches: {found['transients']} transients, {found['steps']:.0f} maximum steps, "
              f"{found['steps'] / max(found['transients'], 1):.0f} a transient")


def temperature(cell):
    from scaling_audit.findings import temperature as T
    from scaling_audit.kit import open_kit
    kit = open_kit()
    captured, found = [], {"steps": 0.0, "transients": 0}

    def fake(bench, results):
        captured.append(bench)
        raise KeyError("probe")

    ch.run_with_rerun = fake

    def deck(kit, process, temps, supplies, cellname, arc, slews, loads, netlists, build, wanted):
        try:
            ch.direct_deck(kit, process, temps, supplies, cellname, arc, slews, loads, netlists, build, wanted)
        except KeyError:
            pass
        bench = captured[-1]
        if arc.related_pin == "B1" and process == "ss" and not Path("build/edge_windows/deck.pkl").exists():
            import pickle
            Path("build/edge_windows").mkdir(parents=True, exist_ok=True)
            Path("build/edge_windows/deck.pkl").write_bytes(pickle.dumps((process, temps, supplies, cellname, arc, slews, loads,
                                                              wanted)))
        total, count = bench_steps(bench)
        found["steps"] += total
        found["transients"] += count
        print(f"{arc.related_pin}->{arc.output_pin} {process} temps {temps} supplies {supplies}: "
              f"{count} transients, {total:.0f} maximum steps")
        shape = (len(temps), len(supplies), len(arc.side_states), 2, len(slews), len(loads))
        return SimpleNamespace(temps=temps, supplies=supplies, delay=np.full(shape, np.nan),
                               transition=np.full(shape, np.nan), holes=["probe"], transients=0, seconds=0)

    T.run_finding(kit, "full", Path("build/edge_windows/probe"), Path("netlists/extracted"), deck=deck, cells=[cell],
                  workers=1)
    print(f"first pass of {cell}: {found['transients']} transients, {found['steps']:.0f} maximum steps, "
          f"{found['steps'] / max(found['transients'], 1):.0f} a transient")


if __name__ == "__main__":
    if sys.argv[1] == "liberty":
        liberty(sys.argv[2:])
    else:
        temperature(sys.argv[2])
