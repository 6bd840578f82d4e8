# ---------------------------------------------------------------------------
# bench.py    dfxtp_1 constraint runner of the cost studies
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from scaling_audit import constraints
from scaling_audit.characterise import plan_corner
from scaling_audit.constraints import Bench, Runner
from scaling_audit.corners import parse_corner
from scaling_audit.kit import open_kit
from scaling_audit.cache import ngspice_version


def dfxtp_runner(name: str, out: str, jobs: int, zoned: bool = True):
    """Plan, corner, header and runner of dfxtp_1 D at corner NAME, run under $WORK."""
    if "WORK" not in os.environ or "SOURCE_ROOT" not in os.environ:
        raise SystemExit("set WORK (run folder) and SOURCE_ROOT (repository) first")
    kit = open_kit()
    corner = parse_corner(name)
    header, library, plans = plan_corner(kit, corner, ["dfxtp_1"])
    plan = constraints.plan_constraints(kit, corner, library, plans)[0]
    netlist = (Path(os.environ["SOURCE_ROOT"]) / "netlists" / "extracted" / f"{plan.cell}.spice").resolve()
    folder = Path(os.environ["WORK"]) / f"{name}_{Path(out).stem}"
    bench = Bench(plan, corner, header, zoned=zoned)
    return plan, corner, header, Runner(bench, netlist, kit.model_library(), folder, None, ngspice_version(), jobs)
