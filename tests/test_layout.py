# ---------------------------------------------------------------------------
# test_layout.py    imports of the package form no circle
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "scaling_audit"
FINDINGS = ("near_zero", "slew_tail", "supply", "temperature")


def module_name(path: Path, root: Path) -> str:
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(root: Path) -> dict[str, set[str]]:
    """Modules of the package under root, each with the package modules it imports anywhere in its text."""
    modules = {module_name(path, root): path for path in sorted(root.rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = package.split(".")
                if node.level:
                    base = base[:len(base) - node.level + 1]
                    prefix = ".".join(base + ([node.module] if node.module else []))
                else:
                    prefix = node.module
                # A name that is a module of its own ties to that module alone
                targets = [f"{prefix}.{alias.name}" if f"{prefix}.{alias.name}" in modules else prefix
                           for alias in node.names]
            else:
                continue
            found |= {target for target in targets if target in modules and target != name}
        graph[name] = found
    return graph


def circle(graph: dict[str, set[str]]) -> list[str] | None:
    """One import circle of the graph, or None; a package counts as importing its own __init__ only by name."""
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in sorted(graph[name]):
            if target.startswith(name + "."):
                continue
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[name] = "done"
        path.pop()
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def write_package(root: Path, files: dict[str, str]) -> Path:
    package = root / "pkg"
    for name, text in files.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return package


# ---------------------------------------------------------------------------
# The package
# ---------------------------------------------------------------------------

def test_package_imports_form_no_circle():
    assert circle(import_graph(PACKAGE)) is None


def test_no_finding_imports_another():
    graph = import_graph(PACKAGE)
    findings = {f"scaling_audit.findings.{name}" for name in FINDINGS}
    assert findings <= set(graph)
    for name in findings:
        assert not graph[name] & findings, f"{name} imports {sorted(graph[name] & findings)}"


def test_summary_and_findings_import_nothing_of_each_other():
    graph = import_graph(PACKAGE)
    summary = "scaling_audit.findings.summary"
    findings = {f"scaling_audit.findings.{name}" for name in FINDINGS}
    assert not graph[summary] & findings, f"{summary} imports {sorted(graph[summary] & findings)}"
    for name in findings:
        assert summary not in graph[name], f"{name} imports {summary}"


def test_benches_import_nothing_above_them():
    graph = import_graph(PACKAGE)
    benches = {name for name in graph if name.startswith("scaling_audit.benches")}
    above = {"scaling_audit.characterise", "scaling_audit.planning", "scaling_audit.sweeps", "scaling_audit.library",
             "scaling_audit.shipped_tables", "scaling_audit.paths", "scaling_audit.unseen", "scaling_audit.full",
             "scaling_audit.constraints", "scaling_audit.cli"}
    above |= {name for name in graph if name.startswith("scaling_audit.findings")}
    for name in benches:
        assert not graph[name] & above, f"{name} imports {sorted(graph[name] & above)}"


# ---------------------------------------------------------------------------
# The check itself
# ---------------------------------------------------------------------------

def test_circle_of_two_and_of_three_is_found(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "",
        "low.py": "from .high import x\n",
        "high.py": "def f():\n    from . import low\n",
        "a.py": "from . import b\n", "b.py": "import pkg.c\n", "c.py": "from .a import y\n",
    })
    graph = import_graph(package)
    assert graph["pkg.high"] == {"pkg.low"} and graph["pkg.b"] == {"pkg.c"}
    assert circle(graph) in (["pkg.a", "pkg.b", "pkg.c", "pkg.a"], ["pkg.high", "pkg.low", "pkg.high"])
    assert circle({name: targets - {"pkg.c"} for name, targets in graph.items() if name != "pkg.c"}) == \
        ["pkg.high", "pkg.low", "pkg.high"]


def test_chain_without_circle_passes(tmp_path):
    package = write_package(tmp_path, {
        "__init__.py": "from . import top\n",
        "top.py": "from .sub import low\nfrom .sub.low import value\n",
        "sub/__init__.py": "", "sub/low.py": "from .. import base\n", "base.py": "import math\n",
    })
    graph = import_graph(package)
    assert graph["pkg.sub.low"] == {"pkg.base"}
    assert graph["pkg.top"] == {"pkg.sub.low"}
    assert circle(graph) is None


def test_garbled_module_fails(tmp_path):
    package = write_package(tmp_path, {"__init__.py": "", "bad.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(package)
