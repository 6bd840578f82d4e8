# ---------------------------------------------------------------------------
# summary.py    the four findings per cell and arc
# ---------------------------------------------------------------------------

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from ..repository import source_revision
from .scaffold import banner


class SummaryError(Exception):
    pass


# Summary of each finding under build/findings
SOURCES = {
    "supply":      Path("supply") / "supply_interpolation.md",
    "temperature": Path("temperature") / "temperature_slope.md",
    "near-zero":   Path("near_zero") / "near_zero.md",
    "slew-tail":   Path("slew_tail") / "slew_tail.md",
}

# Header rows of the tables read
SUPPLY_ERRORS     = "| cell | arc | method | points | over bound | extrapolated | worst share | worst point |"
SUPPLY_DERATES    = ("| cell | arc | method | points | late | late point | setup | early | early point | hold "
                     "| late pad (ps) | late pad point | early pad (ps) | early pad point |")
TEMPERATURE_ARCS  = ("| cell | arc | process | kind | points | median ps/C | median %/C | kit - direct median %/C "
                     "| kit / direct | worst point |")
NEAR_ZERO_ENTRIES = ("| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct "
                     "| verdict | libs.tech/ngspice | ps per 10 mV | legal range | side state |")
NEAR_ZERO_PADS    = ("| cell | arc | pad (ps) | corner | kind | slew (ns) | load (fF) | shipped | direct "
                     "| refuted, outside the range |")
SLEW_TAIL_ARCS    = ("| cell | arc | points | slews above max_transition | hidden tail (ps) | share of slew "
                     "| delay difference | receiver ramp (ps) |")

# Cell formats, where a dash stands for a figure without data
NAME    = r"\S.*"
COUNT   = r"\d+"
NUMBER  = r"[+-]?\d+(\.\d+)?|-"
SHOWN   = r"[+-]\d+\.\d+ (ps|%)|-"
VERDICT = r"confirmed|refuted"

DELAY_KINDS = ("cell_rise", "cell_fall")
DASH = "-"


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    line:   int
    values: dict[str, str]

    def __getitem__(self, column: str) -> str:
        return self.values[column]

    @property
    def key(self) -> tuple[str, str]:
        return self.values["cell"], self.values["arc"]


@dataclass(frozen=True)
class Source:
    finding:  str
    path:     Path
    lines:    list[str]
    command:  str
    revision: str

    def fail(self, message: str, line: int | None = None) -> SummaryError:
        where = f" line {line}" if line is not None else ""
        return SummaryError(f"{self.finding} summary {self.path}{where}: {message}")

    def section(self, number: str) -> tuple[int, list[str]]:
        """First line number and lines of a numbered '## N' section."""
        start = None
        for index, text in enumerate(self.lines):
            if text.startswith("## "):
                if start is not None:
                    return start + 1, self.lines[start:index]
                if text.split()[1:2] == [number]:
                    start = index
        if start is None:
            raise self.fail(f"has no section {number}")
        return start + 1, self.lines[start:]

    def table(self, first: int, lines: list[str], header: str, formats: dict[str, str], where: str) -> list[Row]:
        """Rows of the one table under a header row, each cell checked against its format."""
        columns = cells(header)
        found = [index for index, text in enumerate(lines) if text.startswith("|") and cells(text) == columns]
        if len(found) != 1:
            raise self.fail(f"{where} has {len(found)} tables headed {header}, not one")
        index = found[0] + 1
        if index >= len(lines) or not all(re.fullmatch(r":?-+:?", cell) for cell in cells(lines[index])) \
                or len(cells(lines[index])) != len(columns):
            raise self.fail(f"the table headed {header} has no rule row", first + index)

        rows = []
        for index in range(index + 1, len(lines)):
            text = lines[index]
            number = first + index
            if not text.strip():
                break

            # Markdown runs a line straight after a table into it, so it is read as a row
            if not text.startswith("|"):
                raise self.fail(f"row without its leading bar: {text}", number)
            values = cells(text)
            if not text.rstrip().endswith("|") or len(values) != len(columns):
                raise self.fail(f"row of {len(values)} cells under a header of {len(columns)}: {text}", number)
            row = Row(number, dict(zip(columns, values)))
            for column, pattern in formats.items():
                if not re.fullmatch(pattern, row[column]):
                    raise self.fail(f"{column} '{row[column]}' does not parse: {text}", number)
            rows.append(row)
        return rows


def cells(text: str) -> list[str]:
    text = text.strip()
    if text.startswith("|"):
        text = text[1:]
    if text.endswith("|"):
        text = text[:-1]
    return [cell.strip() for cell in text.split("|")]


RUN = re.compile(r"made by `(?P<command>[^`]+)` at commit (?P<revision>[^.`]+?)\.(\s|$)")


def read_source(finding: str, path: Path, revision: str) -> Source:
    """One finding's summary, refused where missing or made at another commit than the one named."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{finding} summary {path} is missing, and scaling-audit audit --finding {finding} writes it")
    source = Source(finding, path, path.read_text().splitlines(), "", "")
    first, lines = source.section("1")
    runs = [match for text in lines for match in RUN.finditer(text)]
    if len(runs) != 1:
        raise source.fail(f"section 1 names {len(runs)} commands and commits, not one", first)
    made = runs[0]["revision"]
    if made != revision:
        raise source.fail(f"made at commit {made}, not at commit {revision}")
    return Source(finding, path, source.lines, runs[0]["command"], made)


def unique(source: Source, rows: list[Row], key) -> dict:
    found = {}
    for row in rows:
        if key(row) in found:
            raise source.fail(f"{' '.join(key(row))} appears twice", row.line)
        found[key(row)] = row
    return found


# ---------------------------------------------------------------------------
# Headline figures
# ---------------------------------------------------------------------------

def supply_figures(source: Source) -> tuple[dict, dict]:
    """Worst flow share and error per arc, and the derate rows of each arc with their family."""
    first, lines = source.section("3")
    rows = source.table(first, lines, SUPPLY_ERRORS, {"cell": NAME, "arc": NAME, "method": NAME,
                                                      "worst share": NUMBER, "worst point": NAME}, "section 3")
    flow = unique(source, [row for row in rows if row["method"] == "flow"], lambda row: row.key)
    headline = {}
    for key, row in flow.items():
        error = row["worst point"].rsplit(", ", 1)[-1]
        if not re.fullmatch(SHOWN, error):
            raise source.fail(f"worst point '{row['worst point']}' ends in no error", row.line)
        headline[key] = (row["worst share"], error)

    first, lines = source.section("4")
    derates = {}
    starts = [index for index, text in enumerate(lines) if text.startswith("### ")]
    for start, end in zip(starts, starts[1:] + [len(lines)]):
        heading = lines[start].split(maxsplit=2)
        if len(heading) < 3:
            raise source.fail("derate heading names no family", first + start)
        family = heading[2]
        formats = {"cell": NAME, "arc": NAME, "method": NAME, "points": COUNT, "late": NUMBER, "early": NUMBER,
                   "late pad (ps)": NUMBER, "early pad (ps)": NUMBER}
        for row in source.table(first + start, lines[start:end], SUPPLY_DERATES, formats, f"section 4 {family}"):
            derates.setdefault(row.key, []).append((family, row))
    return headline, derates


def temperature_figures(source: Source) -> tuple[dict, list[str]]:
    """Median cell_rise and cell_fall slope in %/C per arc and process, and the processes in order."""
    first, lines = source.section("2")
    rows = source.table(first, lines, TEMPERATURE_ARCS, {"cell": NAME, "arc": NAME, "process": NAME, "kind": NAME,
                                                         "median %/C": NUMBER}, "section 2")
    chosen = unique(source, [row for row in rows if row["kind"] in DELAY_KINDS],
                    lambda row: row.key + (row["process"], row["kind"]))
    processes = list(dict.fromkeys(row["process"] for row in rows))
    found = {}
    for (cell, arc, process, kind), row in chosen.items():
        found.setdefault((cell, arc), {})[(process, kind)] = row["median %/C"]
    return found, processes


def near_zero_figures(source: Source) -> tuple[dict, list[str]]:
    """Confirmed and refuted counts and the pad of every arc with a listed entry, and the corners judged."""
    first, lines = source.section("4")
    pads = unique(source, source.table(first, lines, NEAR_ZERO_PADS, {"cell": NAME, "arc": NAME,
                                                                      "pad (ps)": NUMBER}, "section 4"),
                  lambda row: row.key)
    first, lines = source.section("5")
    entries = source.table(first, lines, NEAR_ZERO_ENTRIES,
                           {"corner": NAME, "cell": NAME, "arc": NAME, "verdict": VERDICT}, "section 5")
    found = {key: {"confirmed": 0, "refuted": 0, "pad": row["pad (ps)"]} for key, row in pads.items()}
    for row in entries:
        counts = found.setdefault(row.key, {"confirmed": 0, "refuted": 0, "pad": DASH})
        counts[row["verdict"]] += 1
    return found, list(dict.fromkeys(row["corner"] for row in entries))


def slew_tail_figures(source: Source) -> dict:
    """Worst hidden tail and receiver delay difference of every arc."""
    first, lines = source.section("3")
    rows = source.table(first, lines, SLEW_TAIL_ARCS, {"cell": NAME, "arc": NAME, "points": COUNT,
                                                       "hidden tail (ps)": NUMBER, "delay difference": SHOWN},
                        "section 3")
    return {key: (row["hidden tail (ps)"], row["delay difference"])
            for key, row in unique(source, rows, lambda row: row.key).items()}


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def summary_markdown(build: Path, revision: str, command: str) -> str:
    sources = {finding: read_source(finding, Path(build) / "findings" / name, revision)
               for finding, name in SOURCES.items()}
    flow, derates = supply_figures(sources["supply"])
    slopes, processes = temperature_figures(sources["temperature"])
    near_zero, judged = near_zero_figures(sources["near-zero"])
    tails = slew_tail_figures(sources["slew-tail"])
    arcs = sorted(set(flow) | set(derates) | set(slopes) | set(near_zero) | set(tails))

    lines = banner("summary.md", "the four findings per cell and arc") + [
        "# Findings per cell and arc",
        "",
        "## 1 Run",
        "",
        f"This page was made by `{command}` at commit {revision} from the summaries of the four findings, every "
        "one made at that commit. The table gives the command behind each summary.",
        "",
        "| finding | summary | command |",
        "|---|---|---|",
    ]
    lines += [f"| {finding} | {SOURCES[finding].as_posix()} | `{source.command}` |"
              for finding, source in sources.items()]

    slope_columns = [f"{process} {kind} %/C" for process in processes for kind in DELAY_KINDS]
    lines += [
        "",
        "## 2 Headline figures",
        "",
        "The flow share is the worst error of the user's flow over the arc's points as a share of the larger of "
        "2 ps and 5% of the direct run, with the error itself beside it. The slopes are the median cell_rise and "
        "cell_fall slopes of each process. The near-zero columns count the arc's confirmed and refuted entries "
        "and give the pad that covers its worst refuted entry inside the legal range, over the entries that the "
        f"sample named in section 1 judged, at {', '.join(judged) or 'no corner'} only. The full sample "
        "(Negative and near-zero entries, section 5) refutes larger differences at corners that the CI sample "
        "does not run. The slew-tail columns give the arc's largest hidden tail and "
        "receiver delay difference. A dash marks a figure that a finding does not give for the arc. The table "
        "gives one row per cell and arc.",
        "",
        "| cell | arc | flow worst share | flow worst error | " + " | ".join(slope_columns)
        + (" | " if slope_columns else "") + "near-zero confirmed | near-zero refuted | near-zero pad (ps) "
        "| hidden tail (ps) | receiver delay difference |",
        "|---|---|---:|---:|" + "---:|" * len(slope_columns) + "---:|---:|---:|---:|---:|",
    ]
    for key in arcs:
        share, error = flow.get(key, (DASH, DASH))
        own = slopes.get(key, {})
        slope = [own.get((process, kind), DASH) for process in processes for kind in DELAY_KINDS]
        counts = near_zero.get(key)
        entries = [str(counts["confirmed"]), str(counts["refuted"]), counts["pad"]] if counts else [DASH] * 3
        tail = list(tails.get(key, (DASH, DASH)))
        lines.append("| " + " | ".join(list(key) + [share, error] + slope + entries + tail) + " |")

    lines += [
        "",
        "## 3 Derates",
        "",
        "A derate is the direct delay over the predicted one, taken over every judged cell_rise and cell_fall point "
        "of a supply family. The late derate must be applied for setup and the early derate for hold. Where the "
        "direct delay lies below 40 ps a pad in ps takes the place of the ratio. The figures are copied from "
        "section 4 of the supply summary.",
    ]
    columns = cells(SUPPLY_DERATES)[2:]
    for number, key in enumerate(arcs, start=1):
        lines += ["", f"### 3.{number} {key[0]} {key[1]}", ""]
        if key not in derates:
            lines.append("The supply finding gives no derate for this arc.")
            continue
        lines += ["The table gives the derates of this arc per supply family and method.", "",
                  "| family | " + " | ".join(columns) + " |",
                  "|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|"]
        lines += [f"| {family} | " + " | ".join(row[column] for column in columns) + " |"
                  for family, row in derates[key]]
    return "\n".join(lines) + "\n"


def write_summary(build: Path, revision: str, command: str) -> Path:
    text = summary_markdown(build, revision, command)
    path = Path(build) / "findings" / "summary.md"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--summary", action="store_true",
                        help="write build/findings/summary.md from the four findings' summaries")
    parser.add_argument("--revision", default=None,
                        help="commit that every summary must name (default: the checkout's)")


def run(args) -> int:
    revision = args.revision or source_revision()
    command = "scaling-audit audit --summary" + (f" --revision {args.revision}" if args.revision else "")
    try:
        path = write_summary(Path(args.build), revision, command)
    except SummaryError as error:
        print(f"summary: {error}")
        return 1
    print(path.read_text())
    print(f"wrote {path}")
    return 0
