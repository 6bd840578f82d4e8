# ---------------------------------------------------------------------------
# __init__.py    findings against direct ngspice runs
# ---------------------------------------------------------------------------

import argparse

from . import near_zero, slew_tail, supply, temperature

# Findings that the audit command can run
FINDINGS = {
    "supply":      supply,
    "temperature": temperature,
    "near-zero":   near_zero,
    "slew-tail":   slew_tail,
}


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--finding", choices=sorted(FINDINGS), help="finding to compute and report")
    supply.add_arguments(parser)


def run(args) -> int:
    return FINDINGS[args.finding].run(args)
