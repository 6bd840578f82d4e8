# ---------------------------------------------------------------------------
# first_round.py    first refinement round of dfxtp_1 D and its cost
# ---------------------------------------------------------------------------
#
# python3 first_round.py CORNER OUT.json
# runs on the source tree named by SOURCE_ROOT with JOBS ngspice processes
# (2 unless set), without the result cache, and stops after the kit grid and
# its check points

import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, os.environ["SOURCE_ROOT"])

from bench import dfxtp_runner
from scaling_audit import constraints
from scaling_audit.constraints import search_points
from scaling_audit.refine import refine, split_points

JOBS = int(os.environ.get("JOBS", "2"))


def main(name: str, out: str) -> None:
    plan, corner, header, runner = dfxtp_runner(name, out, JOBS)

    # cost of each stage: kit grid, then check points
    stages = []
    plain = runner.run

    def measure(points):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        transients, decks, rounds, began = runner.cost.transients, runner.cost.decks, runner.cost.rounds, time.monotonic()
        found = search_points(runner, points)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        stages.append({"points": len(points), "transients": runner.cost.transients - transients,
                       "decks": runner.cost.decks - decks, "rounds": runner.cost.rounds - rounds,
                       "cpu": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
                       "wall": time.monotonic() - began})
        print(json.dumps(stages[-1]), flush=True)
        return found

    runner.run = plain
    result = refine(plan.clock_slews, plan.data_slews, measure, header.time_unit, max_added=0,
                    kinds=constraints.KINDS, floor=constraints.REFINE_FLOOR / header.time_unit, staged=True)
    worst = result.worst()
    unit = header.time_unit * 1e12
    report = {
        "corner": name, "clock_slews": list(plan.clock_slews), "data_slews": list(plan.data_slews),
        "stages": stages,
        "values_ps": {f"{c},{d}": {k: v * unit for k, v in values.items() if "state" not in k}
                      for (c, d), values in result.known.items()},
        "nominal_ps": {f"{k[1]},{k[2]}": v * 1e12 for k, v in runner.nominal.items()},
        "checked": result.checked,
        "misses": len(result.misses),
        "worst": None if worst is None else {"clock": worst.slew, "data": worst.load, "where": worst.where,
                                             "kind": worst.kind, "table_ps": worst.table * unit,
                                             "fresh_ps": worst.fresh * unit, "limit_ps": worst.limit * unit},
        "split_clock": split_points(result.slews, result.misses, "slew"),
        "split_data": split_points(result.loads, result.misses, "load"),
    }
    Path(out).write_text(json.dumps(report, indent=1))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
