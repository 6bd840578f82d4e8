# ---------------------------------------------------------------------------
# compact.py    short tables of a temperature finding summary
# ---------------------------------------------------------------------------
"""Print the slope and inversion tables of reports/temperature.md from the
temperature_slope.md that `scaling-audit audit --finding temperature` wrote."""

import re
import sys
from pathlib import Path

PROCESSES = ("ss", "tt", "ff")


def rows(text: str, heading: str) -> list[list[str]]:
    part = text.split(heading, 1)[1].split("\n## ", 1)[0]
    found = []
    for line in part.splitlines():
        if line.startswith("| ") and not line.startswith("| cell") and not line.startswith("|---"):
            found.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return found


def main(path: str) -> None:
    text = Path(path).read_text()

    # Slopes
    table: dict[tuple, dict] = {}
    for cell, arc, process, kind, points, ps, percent, difference, _ in rows(text, "## 2 Arcs"):
        table.setdefault((cell, arc, process), {})[kind] = (ps, percent, difference)
    print("| cell | arc | process | cell_rise ps/C | %/C | kit - direct %/C | cell_fall ps/C | %/C | kit - direct %/C |")
    print("|---|---|---|---:|---:|---:|---:|---:|---:|")
    for (cell, arc, process) in sorted(table, key=lambda key: (key[0], key[1], PROCESSES.index(key[2]))):
        kinds = table[(cell, arc, process)]
        values = []
        for kind in ("cell_rise", "cell_fall"):
            values += list(kinds.get(kind, ("-", "-", "-")))
        print(f"| {cell} | {arc} | {process} | " + " | ".join(values) + " |")
    print()

    # Inversion
    print("| cell | arc | supplies with inverted points | median slope changes sign |")
    print("|---|---|---|---|")
    for row in rows(text, "## 3 Inversion"):
        if len(row) != 4:
            continue
        cell, arc, inverts, changes = row
        counts = {process: 0 for process in PROCESSES}
        for process in re.findall(r"\b(ss|tt|ff) \d\.\d\d V", inverts):
            counts[process] += 1
        listed = ", ".join(f"{process} {counts[process]}" for process in PROCESSES)
        print(f"| {cell} | {arc} | {listed} | {changes} |")


if __name__ == "__main__":
    main(sys.argv[1])
