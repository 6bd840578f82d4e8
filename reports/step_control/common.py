# ---------------------------------------------------------------------------
# common.py         benches of a few points and their ngspice runs
# ---------------------------------------------------------------------------

import os, math
from pathlib import Path
HERE = Path(__file__).resolve().parent
os.environ["PATH"] = f"{HERE / 'bin'}:" + os.environ["PATH"]
ROOT = Path(os.environ.get("SOURCE_ROOT", HERE.parent.parent))
WORK = Path(os.environ.get("STUDY_WORK", "build/study"))
import re, sys, time, resource, subprocess
from dataclasses import replace
from pathlib import Path
import numpy as np
sys.path.insert(0, str(ROOT))
from scaling_audit.kit import open_kit
from scaling_audit.corners import parse_corner
from scaling_audit import characterise as C
from scaling_audit.rawfile import read_raw
from scaling_audit.simulate import run_deck

kit = open_kit()
NETLISTS = ROOT / "netlists" / "extracted"
_plans = {}

def plans(corner, cell):
    key = (corner, cell)
    if key not in _plans:
        header, lib, ps = C.plan_corner(kit, parse_corner(corner), [cell])
        _plans[key] = header, ps
    return _plans[key]

def bench_for(corner, cell, arc_name, slew_idx, load_idx, folder, states=None, slews=None, loads=None):
    header, ps = plans(corner, cell)
    plan = next(p for p in ps if p.name == arc_name)
    sl = np.asarray(slews) if slews is not None else plan.slews[list(slew_idx)]
    lo = np.asarray(loads) if loads is not None else plan.loads[list(load_idx)]
    sub = replace(plan, slews=sl, loads=lo)
    n = len(plan.arc.side_states)
    windows, steps = C.expected_windows(sub, header, n)
    wanted = np.ones(windows.shape, dtype=bool)
    if states is not None:
        wanted[:] = False
        wanted[list(states)] = True
    netlist = (NETLISTS / f"{plan.cell}.spice").resolve()
    return C.Bench(sub, parse_corner(corner), header, netlist, kit.model_library(), Path(folder), windows, steps, wanted)

def run(bench, patch=None):
    """Render, patch the deck text, run; returns (RunResult, cpu seconds, points list)."""
    render, measure = C.bench_kind(bench.plan.arc)
    deck = render(bench)
    if patch:
        deck.write_text(patch(deck.read_text()))
    nstates, nslews, nloads = bench.shape
    points = [(s, i, j) for s in range(nstates) for i in range(nslews) for j in range(nloads) if bench.wanted[s, i, j]]
    result = run_deck(deck, [bench.flat(s, i, j) for s, i, j in points])
    cpu = sum(float(x) for x in (deck.parent / "cpu.txt").read_text().split()[-2:])
    return result, cpu, points

def measure_all(bench, result, points):
    render, measure = C.bench_kind(bench.plan.arc)
    out = {}
    for s, i, j in points:
        k = bench.flat(s, i, j)
        reason = result.failure(k)
        if reason:
            out[(s, i, j)] = reason
            continue
        try:
            p = measure(result.points[k], bench, s, i, j, bench.corner.vdd)
            out[(s, i, j)] = (np.array(p.delay), np.array(p.transition))
        except Exception as e:
            out[(s, i, j)] = f"{type(e).__name__}: {e}"
    return out
