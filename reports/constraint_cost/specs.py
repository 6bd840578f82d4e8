# ---------------------------------------------------------------------------
# specs.py    probe offsets at and short of searched values
# ---------------------------------------------------------------------------
#
# python3 specs.py POINTS.json: prints KIND,CLOCK,DATA,OFFSET_PS for probes.py

import json, sys
r = json.load(open(sys.argv[1]))
out = []
for point, values in r["points"].items():
    for kind, value in values.items():
        out += [f"{kind},{point},{value:.4f}", f"{kind},{point},{value - 1.0:.4f}"]
print(" ".join(out))
