#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# peer_fake_kpex.py    stand-in for kpex in the peer tests
# ---------------------------------------------------------------------------
# PEER_FAKE_MODE is ok (copy PEER_FAKE_NETLIST to --out-netlist), fail (exit 1)
# or silent (exit 0 and write nothing).

import os
import shutil
import sys

if sys.argv[1:] == ["--version"]:
    print("kpex 0.0.0")
    sys.exit(0)

mode = os.environ["PEER_FAKE_MODE"]
if mode == "fail":
    print("fake kpex: extraction failed on purpose")
    sys.exit(1)
if mode == "ok":
    target = sys.argv[sys.argv.index("--out-netlist") + 1]
    shutil.copyfile(os.environ["PEER_FAKE_NETLIST"], target)
sys.exit(0)
