# ---------------------------------------------------------------------------
# probes.py    CLK to Q of chosen probes, zoned and uniform
# ---------------------------------------------------------------------------
#
# python3 probes.py CORNER OUT.json VARIANT KIND,CLOCK,DATA,OFFSET_PS ...
# VARIANT is uniform, zoned, or zoned with a change (lead=VALUE sets
# ZONE_LEAD, settle=VALUE sets CLOCK_SETTLE in s); runs on the source tree
# named by SOURCE_ROOT, one deck, with the nominal runs of every clock slew

import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, os.environ["SOURCE_ROOT"])

from bench import dfxtp_runner
from scaling_audit import constraints
from scaling_audit.constraints import Probe

CHANGES = {"lead": "ZONE_LEAD", "settle": "CLOCK_SETTLE", "start": "ZONE_START", "toggle": "TOGGLE_ZONE"}


def main(name, out, variant, specs):
    for change in variant.split("+")[1:]:
        key, value = change.split("=")
        setattr(constraints, CHANGES[key], float(value))
    plan, corner, header, runner = dfxtp_runner(name, out, 1, zoned=not variant.startswith("uniform"))
    chosen = [spec.split(",") for spec in specs]
    clocks = sorted({float(clock) for _, clock, _, _ in chosen})
    probes = [Probe(0, clock, None, "nominal", edge) for clock in clocks for edge in constraints.EDGES]
    for kind, clock, data, offset in chosen:
        group, edge = kind.split("_")
        probes.append(Probe(0, float(clock), float(data), group, edge, float(offset) * 1e-12))
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    delays = runner.run(probes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"corner": name, "variant": variant,
              "probes": [[p.kind, p.edge, p.clock, p.data, p.offset * 1e12, None if d is None else d * 1e12]
                         for p, d in zip(probes, delays)],
              "cpu": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
              "wall": time.monotonic() - began, "transients": len(probes)}
    Path(out).write_text(json.dumps(result, indent=1))
    print(json.dumps({k: v for k, v in result.items() if k != "probes"}))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
