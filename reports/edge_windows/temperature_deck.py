# ---------------------------------------------------------------------------
# temperature_deck.py    core-s of one a2111oi_2 temperature deck, a sweep a process
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

import pickle
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from scaling_audit import characterise as ch
from scaling_audit.kit import open_kit

process, temps, supplies, cell, arc, slews, loads, wanted = pickle.loads(Path("build/edge_windows/deck.pkl").read_bytes())
kit = open_kit()
build = Path(sys.argv[1])
out = Path(sys.argv[2])


done = []


def one(supply):
    deck = ch.direct_deck(kit, process, temps, (supply,), cell, arc, slews, loads, Path("netlists/extracted"), build,
                          wanted)
    done.append(supply)
    print(f"temperature decks: {len(done)} of {len(supplies)} done", flush=True)
    return deck


began = time.monotonic()
with ThreadPoolExecutor(len(supplies)) as pool:
    found = list(pool.map(one, supplies))
wall = time.monotonic() - began
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"{cell} {arc.related_pin}->{arc.output_pin} {process} temps {temps} supplies {supplies}: "
      f"{sum(deck.transients for deck in found)} transients, wall {wall:.0f} s, "
      f"core-s {usage.ru_utime + usage.ru_stime:.0f}, holes {sum(len(deck.holes) for deck in found)}")
for deck in found:
    print(deck.supplies, deck.holes[:3])
np.savez(out, delay=np.stack([deck.delay for deck in found]), transition=np.stack([deck.transition for deck in found]))
