# ---------------------------------------------------------------------------
# table_compare.py    one grid run by two source trees side by side
# ---------------------------------------------------------------------------

# Usage: python3 table_compare.py BEFORE_ROOT AFTER_ROOT CORNER CELL LIBERTY WORK
# Both trees run the same grid at the same time, one ngspice process each.
# Every delay and slew of every side state and edge is compared against the
# larger of 0.1 ps and 0.2%.

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def start(root: str, corner: str, cell: str, liberty: str, work: Path, label: str):
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "cpu.log"
    log.write_text("")
    env = {**os.environ, "PATH": f"{HERE / 'bin'}:{os.environ['PATH']}", "CPU_LOG": str(log),
           "RUN_FOLDER": str(folder / "runs"), "PYTHONPATH": root}
    return subprocess.Popen([sys.executable, str(HERE / "table_run.py"), corner, cell, liberty,
                             str(folder / "result.json")], cwd=root, env=env)


def limit(value):
    return np.maximum(0.1e-12, 0.002 * np.abs(value))


def main():
    before_root, after_root, corner, cell, liberty, work = sys.argv[1:7]
    work = Path(work)
    runs = [start(before_root, corner, cell, liberty, work, "before"),
            start(after_root, corner, cell, liberty, work, "after")]
    if any(run.wait() for run in runs):
        raise SystemExit("a run failed")
    before, after = (json.loads((work / label / "result.json").read_text()) for label in ("before", "after"))
    edges = sum(arc["edges"] for arc in before["arcs"].values())
    print(f"{corner} {cell}: {edges} edge runs; before {before['cpu']:.1f} core-s "
          f"({1000 * before['cpu'] / edges:.0f} core-ms per edge), after {after['cpu']:.1f} core-s "
          f"({1000 * after['cpu'] / edges:.0f} core-ms per edge)")
    misses = []
    for name, old in before["arcs"].items():
        new = after["arcs"][name]
        if old["holes"] or new["holes"]:
            print(f"  {name}: holes before {old['holes']} after {new['holes']}")
        for kind in ("delay", "transition"):
            a, b = np.array(old[kind]), np.array(new[kind])
            ratio = np.abs(b - a) / limit(a)
            worst = np.unravel_index(np.argmax(ratio), ratio.shape)
            print(f"  {name} {kind}: {a.size} values, largest change {np.max(np.abs(b - a)) * 1e12:.4f} ps, "
                  f"{np.max(ratio):.2f} of the bound at {worst}")
            for index in zip(*np.nonzero(ratio > 1)):
                misses.append((name, kind, index, a[index], b[index]))
        a, b = np.array(old["charge"]), np.array(new["charge"])
        print(f"  {name} charge: largest change {np.max(np.abs(b - a) / np.abs(a)):.2e} of the value")
    print(f"  {len(misses)} values past the bound")
    for miss in misses:
        print("   ", miss)
    (work / "misses.json").write_text(json.dumps([[m[0], m[1], [int(x) for x in m[2]], m[3], m[4]] for m in misses]))


if __name__ == "__main__":
    main()
