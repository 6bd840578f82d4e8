# ---------------------------------------------------------------------------
# compact.py    short tables of a temperature finding summary
# ---------------------------------------------------------------------------
"""Print the slope, worst-temperature and inversion tables of
reports/temperature.md from the temperature_slope.md that
`scaling-audit audit --finding temperature` wrote."""

import re
import sys
from pathlib import Path

PROCESSES = ("ss", "tt", "ff")
KINDS     = ("cell_rise", "cell_fall")


def rows(text: str, heading: str) -> list[list[str]]:
    part = text.split(heading, 1)[1].split("\n## ", 1)[0]
    found = []
    for line in part.splitlines():
        if line.startswith("| ") and not line.startswith("| cell") and not line.startswith("|---"):
            found.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return found


def order(key: tuple) -> tuple:
    return key[:2] + (PROCESSES.index(key[2]),) + key[3:]


def runs_of_supplies(by_supply: list[tuple[str, str]]) -> str:
    """Neighbouring supplies with the same worst temperature, as '-40 C at 1.28 to 1.60 V'."""
    groups: list[list] = []
    for supply, worst in by_supply:
        temps = worst.split(" (")[0]
        if groups and groups[-1][0] == temps:
            groups[-1][2] = supply
        else:
            groups.append([temps, supply, supply])
    return "; ".join(f"{temps} at {first}" + ("" if first == last else f" to {last}") + " V"
                     for temps, first, last in groups)


def main(path: str) -> None:
    text = Path(path).read_text()

    # Slopes
    table: dict[tuple, dict] = {}
    for cell, arc, process, kind, points, ps, percent, difference, ratio, _ in rows(text, "## 2 Arcs"):
        table.setdefault((cell, arc, process), {})[kind] = (ps, percent, difference, ratio)
    print("| cell | arc | process | cell_rise ps/C | %/C | kit - direct %/C | kit / direct "
          "| cell_fall ps/C | %/C | kit - direct %/C | kit / direct |")
    print("|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|")
    for key in sorted(table, key=order):
        values = []
        for kind in KINDS:
            values += list(table[key].get(kind, ("-",) * 4))
        print(f"| {' | '.join(key)} | " + " | ".join(values) + " |")
    print()

    # Worst temperature
    worst: dict[tuple, dict] = {}
    for cell, arc, process, supply, *kinds in rows(text, "## 3 Worst temperature"):
        for kind, value in zip(KINDS, kinds):
            worst.setdefault((cell, arc, process), {}).setdefault(kind, []).append((supply, value))
    print("| cell | arc | process | " + " | ".join(KINDS) + " |")
    print("|---|---|---|" + "---|" * len(KINDS))
    for key in sorted(worst, key=order):
        print(f"| {' | '.join(key)} | "
              + " | ".join(runs_of_supplies(worst[key].get(kind, [])) or "-" for kind in KINDS) + " |")
    print()

    # Inversion, a dash for a process without figures
    inverted: dict[tuple, dict] = {}
    changes: dict[tuple, list] = {}
    for cell, arc, process, kind, inverts, change in rows(text, "## 4 Inversion"):
        count = "-" if inverts == "-" else str(len(re.findall(r"\d\.\d\d V", inverts)))
        inverted.setdefault((cell, arc, kind), {})[process] = count
        if change not in ("-", "none"):
            changes.setdefault((cell, arc, kind), []).append(f"{process} {change}")
    print("| cell | arc | kind | supplies with inverted points | median slope changes sign |")
    print("|---|---|---|---|---|")
    for key in sorted(inverted, key=lambda key: (key[0], key[1], KINDS.index(key[2]))):
        counts = ", ".join(f"{process} {inverted[key][process]}" for process in PROCESSES if process in inverted[key])
        print(f"| {' | '.join(key)} | {counts} | {'; '.join(changes.get(key, [])) or 'none'} |")


if __name__ == "__main__":
    main(sys.argv[1])
