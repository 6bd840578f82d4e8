# ---------------------------------------------------------------------------
# compare_tables.py    moves of written delay and slew entries between two runs
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from scaling_audit.liberty.read import read_cells, read_header
from scaling_audit.table import lookup

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
before_path, after_path = sys.argv[1], sys.argv[2]
unit = read_header(before_path).time_unit
names = [line.split("(")[1].split(")")[0].strip("\" ") for line in open(before_path) if line.strip().startswith("cell (")]
before, after = read_cells(before_path, names), read_cells(after_path, names)
worst, over, entries, regridded = (0.0, None), [], 0, 0
for name, cell in before.items():
    other = after[name]
    for timing in cell.timings:
        match = [t for t in other.timings if (t.output_pin, t.related_pin, t.timing_type, t.timing_sense, t.when)
                 == (timing.output_pin, timing.related_pin, timing.timing_type, timing.timing_sense, timing.when)]
        if len(match) != 1:
            raise SystemExit(f"{name} {timing.related_pin}->{timing.output_pin}: {len(match)} matching timings")
        for kind in KINDS:
            if kind not in timing.tables:
                continue
            old, new = timing.tables[kind], match[0].tables[kind]
            same = (old.index_2 is not None and new.index_2 is not None and np.array_equal(old.index_1, new.index_1)
                    and np.array_equal(old.index_2, new.index_2))
            if not same:
                regridded += 1
            for i, slew in enumerate(old.index_1):
                for j, load in enumerate(old.index_2 if old.index_2 is not None else [None]):
                    value = old.values[i, j] if old.index_2 is not None else old.values[i]
                    moved = (new.values[i, j] if same else lookup(new, slew, load)) - value
                    seconds = abs(moved) * unit
                    limit = max(0.1e-12, 0.002 * abs(value) * unit)
                    entries += 1
                    where = f"{name} {timing.related_pin}->{timing.output_pin} {kind} slew {slew:g} load {load}"
                    if seconds / limit > worst[0]:
                        worst = (seconds / limit, f"{where}: {value:.6g} -> {value + moved:.6g} "
                                 f"({seconds * 1e12:.4f} ps, {abs(moved) / abs(value):.4%})")
                    if seconds > limit:
                        over.append(f"{where}: {value:.6g} -> {value + moved:.6g} ({seconds * 1e12:.4f} ps)")
    for pin, data in cell.pins.items():
        if data.capacitance is not None and other.pins[pin].capacitance is not None:
            move = other.pins[pin].capacitance - data.capacitance
            if move:
                print(f"{name} pin {pin} capacitance {data.capacitance:.6g} -> {other.pins[pin].capacitance:.6g}")
print(f"{entries} entries, {regridded} tables on another grid (read by interpolation)")
print(f"largest move against the limit max(0.1 ps, 0.2%): {worst[0]:.3f} of it at {worst[1]}")
print(f"{len(over)} entries past the limit")
for line in over[:40]:
    print("  " + line)
