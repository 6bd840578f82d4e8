# ---------------------------------------------------------------------------
# __init__.py    findings against direct ngspice runs
# ---------------------------------------------------------------------------

import argparse

from . import near_zero, scaffold, slew_tail, supply, temperature

# Findings that the audit command can run
FINDINGS = {
    "supply":      supply,
    "temperature": temperature,
    "near-zero":   near_zero,
    "slew-tail":   slew_tail,
}


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--finding", choices=sorted(FINDINGS), help="finding to compute and report")
    scaffold.add_arguments(parser)


def run(args) -> int:
    # --corners belongs to the full run and narrows the near-zero finding alone
    if getattr(args, "corners", None) and args.finding != "near-zero":
        print(f"{args.finding} finding: --corners is not taken, only the near-zero finding narrows its corners")
        return 2
    return FINDINGS[args.finding].run(args)
