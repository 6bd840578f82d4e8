# ---------------------------------------------------------------------------
# points.py    searched constraints and cost at chosen points
# ---------------------------------------------------------------------------
#
# python3 points.py CORNER OUT.json CLOCK,DATA [CLOCK,DATA ...]
# runs on the source tree named by SOURCE_ROOT, two ngspice processes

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

JOBS = int(os.environ.get("JOBS", "2"))


def main(name: str, out: str, pairs: list[str]) -> None:
    plan, corner, header, runner = dfxtp_runner(name, out, JOBS)

    # every probe and its CLK to Q, for the shape of the pushout curves
    probes = []
    plain = runner.run

    def logged(batch):
        delays = plain(batch)
        probes.extend([probe.kind, probe.edge, probe.clock, probe.data, probe.offset * 1e12,
                       None if delay is None else delay * 1e12, runner.cost.rounds]
                      for probe, delay in zip(batch, delays))
        return delays

    runner.run = logged
    points = [tuple(float(v) for v in pair.split(",")) for pair in pairs]
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = search_points(runner, points)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    result = {"corner": name, "clock_slews": list(plan.clock_slews), "data_slews": list(plan.data_slews),
              "points": {f"{c},{d}": {k: v * header.time_unit * 1e12 for k, v in values.items() if "state" not in k}
                         for (c, d), values in found.items()},
              "nominal_ps": {f"{k[1]},{k[2]}": v * 1e12 for k, v in runner.nominal.items()},
              "transients": runner.cost.transients, "decks": runner.cost.decks, "rounds": runner.cost.rounds,
              "cpu": cpu, "wall": time.monotonic() - began, "probes": probes}
    Path(out).write_text(json.dumps(result, indent=1))
    print(json.dumps({k: v for k, v in result.items() if k != 'probes'}, indent=1))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
