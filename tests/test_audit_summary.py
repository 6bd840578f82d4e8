# ---------------------------------------------------------------------------
# test_audit_summary.py    one summary of the four findings
# ---------------------------------------------------------------------------

import pytest

from scaling_audit import cli
from scaling_audit.findings.summary import SOURCES, SummaryError, write_summary

REVISION = "0123456789ab"
OTHER    = "ba9876543210"


# ---------------------------------------------------------------------------
# Made-up summaries
# ---------------------------------------------------------------------------

def run_section(finding: str, revision: str) -> list[str]:
    return ["# Made-up finding", "", "## 1 Run", "",
            f"The figures below were made by `scaling-audit audit --finding {finding} --sample ci` at commit "
            f"{revision}. It covered two cells.", ""]


SUPPLY = [
    "## 3 Errors", "",
    "| cell | arc | method | points | over bound | extrapolated | worst share | worst point |",
    "|---|---|---|---:|---:|---:|---:|---|",
    "| inv_1 | A_Y_negative_unate | flow | 324 | 12 | 0 | +1.84 | fall delay, slew 5 ns, load 0.0005 pF, "
    "1.60 V, -40 C, +9.20 % |",
    "| inv_1 | A_Y_negative_unate | nonlinear | 252 | 0 | 0 | +0.41 | rise slew, slew 5 ns, load 0.06 pF, "
    "1.52 V, -40 C, +2.05 % |",
    "| mux2i_1 | S_Y_negative_unate | flow | 324 | 2 | 0 | -1.10 | rise delay, slew 0.01 ns, load 0.0005 pF, "
    "1.52 V, -40 C, -2.20 ps |",
    "", "## 4 Derates", "", "A derate is the direct delay over the predicted one.", "",
    "### 4.1 ss -40 C", "",
    "The table gives the derates of ss -40 C from 1.28 to 1.76 V.", "",
    "| cell | arc | method | points | late | late point | setup | early | early point | hold "
    "| late pad (ps) | late pad point | early pad (ps) | early pad point |",
    "|---|---|---|---:|---:|---|---|---:|---|---|---:|---|---:|---|",
    "| inv_1 | A_Y_negative_unate | flow | 162 | 1.0921 | fall, 1.52 V | late | 0.9710 | rise, 1.44 V | fine "
    "| +0.84 | rise, 1.60 V | -0.31 | fall, 1.28 V |",
    "| inv_1 | A_Y_negative_unate | kit | 36 | 1.0410 | fall, 1.60 V | late | 0.9902 | rise, 1.28 V | fine "
    "| - | - | - | - |",
]

TEMPERATURE = [
    "## 2 Arcs", "",
    "| cell | arc | process | kind | points | median ps/C | median %/C | kit - direct median %/C | kit / direct "
    "| worst point |",
    "|---|---|---|---|---:|---:|---:|---:|---:|---|",
    "| inv_1 | A_Y_negative_unate | ss | cell_rise | 6 | -0.3819 | -0.2693 | +0.0489 | 0.91 | 1.40 V |",
    "| inv_1 | A_Y_negative_unate | ss | cell_fall | 6 | +0.0379 | +0.0685 | +0.0478 | 1.12 | 1.60 V |",
    "| inv_1 | A_Y_negative_unate | ss | rise_transition | 6 | -0.4006 | -0.2776 | +0.0607 | 0.88 | 1.40 V |",
    "| inv_1 | A_Y_negative_unate | tt | cell_rise | 3 | -0.1193 | -0.1249 | +0.0157 | 0.95 | 1.80 V |",
    "| inv_1 | A_Y_negative_unate | tt | cell_fall | 3 | - | - | - | - | - |",
]

NEAR_ZERO = [
    "## 4 Worst entries and pads", "",
    "| cell | arc | pad (ps) | corner | kind | slew (ns) | load (fF) | shipped | direct | "
    "refuted, outside the range |",
    "|---|---|---:|---|---|---:|---:|---:|---:|---:|",
    "| inv_1 | A_Y_negative_unate | 1.25 | ff_n40C_1v95 | cell_fall | 0.01 | 0.5 | -0.40 | +0.85 | 0 |",
    "| ebufn_4 | A_Z_positive_unate | - | - | - | - | - | - | - | 1 |",
    "", "## 5 Judged entries", "",
    "| corner | cell | arc | kind | slew (ns) | load (fF) | shipped | direct | shipped - direct | verdict | "
    "libs.tech/ngspice | ps per 10 mV | legal range | side state |",
    "|---|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|---|",
    "| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_fall | 0.01 | 0.5 | -0.40 | +0.85 | -1.25 | refuted | "
    "+0.80 | 0.05 | inside | - |",
    "| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_rise | 0.01 | 0.5 | +1.10 | +1.90 | -0.80 | confirmed | "
    "+1.85 | 0.05 | inside | - |",
    "| ff_n40C_1v95 | inv_1 | A_Y_negative_unate | cell_rise | 0.02 | 0.5 | +1.50 | +2.10 | -0.60 | confirmed | "
    "+2.05 | 0.09 | inside | - |",
]

SLEW_TAIL = [
    "## 3 Arcs", "",
    "| cell | arc | points | slews above max_transition | hidden tail (ps) | share of slew | "
    "delay difference | receiver ramp (ps) |",
    "|---|---|---:|---:|---:|---:|---:|---:|",
    "| clkbuf_8 | A_X_positive_unate | 24 | 0 | 359.57 | 114% | +12.20 % | 218.11 |",
    "| mux2i_1 | S_Y_negative_unate | 0 | - | - | - | - | - |",
]

FILES = {
    "supply":      ("supply/supply_interpolation.md", SUPPLY),
    "temperature": ("temperature/temperature_slope.md", TEMPERATURE),
    "near-zero":   ("near_zero/near_zero.md", NEAR_ZERO),
    "slew-tail":   ("slew_tail/slew_tail.md", SLEW_TAIL),
}


def write_findings(build, revisions=None):
    """The four summaries under build/findings, each at REVISION unless revisions names another."""
    for finding, (name, body) in FILES.items():
        path = build / "findings" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(run_section(finding, (revisions or {}).get(finding, REVISION)) + body) + "\n")


def headline_rows(text: str) -> dict[tuple[str, str], list[str]]:
    section = text.split("## 2 Headline figures")[1].split("## 3")[0]
    rows = [line.strip("| ").split(" | ") for line in section.splitlines() if line.startswith("| ")]
    header = rows.pop(0)
    return {(row[0], row[1]): dict(zip(header, row)) for row in rows}


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_one_row_per_arc_with_dashes(tmp_path):
    write_findings(tmp_path)
    text = write_summary(tmp_path, REVISION, "scaling-audit audit --summary").read_text()
    rows = headline_rows(text)

    assert sorted(rows) == [("clkbuf_8", "A_X_positive_unate"), ("ebufn_4", "A_Z_positive_unate"),
                            ("inv_1", "A_Y_negative_unate"), ("mux2i_1", "S_Y_negative_unate")]
    inv = rows[("inv_1", "A_Y_negative_unate")]
    assert (inv["flow worst share"], inv["flow worst error"]) == ("+1.84", "+9.20 %")
    assert [inv[f"{process} {kind} %/C"] for process in ("ss", "tt") for kind in ("cell_rise", "cell_fall")] == \
        ["-0.2693", "+0.0685", "-0.1249", "-"]
    assert (inv["near-zero confirmed"], inv["near-zero refuted"], inv["near-zero pad (ps)"]) == ("2", "1", "1.25")
    assert (inv["hidden tail (ps)"], inv["receiver delay difference"]) == ("-", "-")

    clock = rows[("clkbuf_8", "A_X_positive_unate")]
    assert (clock["hidden tail (ps)"], clock["receiver delay difference"]) == ("359.57", "+12.20 %")
    assert [value for column, value in clock.items() if column not in ("cell", "arc", "hidden tail (ps)",
                                                                       "receiver delay difference")] == ["-"] * 9
    assert rows[("mux2i_1", "S_Y_negative_unate")]["flow worst error"] == "-2.20 ps"
    assert rows[("ebufn_4", "A_Z_positive_unate")]["near-zero refuted"] == "0"

    derates = text.split("## 3 Derates")[1]
    assert "| ss -40 C | flow | 162 | 1.0921 | fall, 1.52 V | late | 0.9710 |" in derates
    assert "| ss -40 C | kit | 36 | 1.0410 |" in derates
    assert derates.count("The supply finding gives no derate for this arc.") == 3
    assert f"at commit {REVISION}" in text
    assert "inside the legal range, over the entries that the sample named in section 1 judged, at ff_n40C_1v95 " \
        "only." in text


def test_sources_sit_in_their_finding_folders():
    assert {finding: path.parent.name for finding, path in SOURCES.items()} == \
        {finding: finding.replace("-", "_") for finding in FILES}
    assert {finding: path.as_posix() for finding, path in SOURCES.items()} == \
        {finding: name for finding, (name, _) in FILES.items()}


def test_command_usage_and_run(tmp_path, capsys):
    assert cli.main(["audit"]) == 2
    assert "--summary" in capsys.readouterr().out

    write_findings(tmp_path)
    assert cli.main(["audit", "--summary", "--build", str(tmp_path), "--revision", REVISION]) == 0
    assert (tmp_path / "findings" / "summary.md").is_file()


def test_missing_summary_is_named(tmp_path):
    write_findings(tmp_path)
    (tmp_path / "findings" / "near_zero" / "near_zero.md").unlink()
    with pytest.raises(SummaryError, match="near-zero summary .*near_zero.md is missing"):
        write_summary(tmp_path, REVISION, "scaling-audit audit --summary")
    assert not (tmp_path / "findings" / "summary.md").exists()


def test_summary_at_another_commit_is_refused(tmp_path, capsys):
    write_findings(tmp_path, {"temperature": OTHER})
    assert cli.main(["audit", "--summary", "--build", str(tmp_path), "--revision", REVISION]) == 1
    out = capsys.readouterr().out
    assert "temperature summary" in out and f"made at commit {OTHER}, not at commit {REVISION}" in out
    assert not (tmp_path / "findings" / "summary.md").exists()


@pytest.mark.parametrize("finding, old, new, message", [
    ("slew-tail", "| 359.57 | 114% | +12.20 % | 218.11 |", "| 359.57 | +12.20 % | 218.11 |",
     r"slew-tail summary .*slew_tail.md line 11: row of 7 cells under a header of 8"),
    ("supply", "| -1.10 |", "| n/a |", r"supply summary .*supply_interpolation.md line 13: worst share 'n/a'"),
    ("near-zero", "| confirmed |", "| confirmd |", r"near-zero summary .* line 19: verdict 'confirmd'"),
    ("temperature", "| inv_1 | A_Y_negative_unate | tt | cell_rise", "inv_1 | A_Y_negative_unate | tt | cell_rise",
     r"temperature summary .*temperature_slope.md line 14: row without its leading bar"),
])
def test_garbled_row_is_named(tmp_path, finding, old, new, message):
    write_findings(tmp_path)
    path = tmp_path / "findings" / FILES[finding][0]
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(SummaryError, match=message):
        write_summary(tmp_path, REVISION, "scaling-audit audit --summary")
