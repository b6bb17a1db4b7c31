# ======================================================================
# test_imports.py  Import graph of the russet package
# ======================================================================

import ast
import subprocess
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "russet"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imports(path, known):
    """russet modules that one file imports, at any level of the file, functions included."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in known else node.module
                     for alias in node.names]
        else:
            continue
        found |= {name for name in names if name in known}
    return found


def graph():
    known = modules()
    return {name: imports(path, known) - {name} for name, path in known.items()}


def cycle(edges):
    """One circle of the graph as a list of nodes, or None."""
    state, stack = {}, []

    def visit(node):
        state[node] = "open"
        stack.append(node)
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return stack[stack.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[node] = "done"
        stack.pop()
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


# ----------------------------------------------------------------------
# The finder itself
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
    ({"c": {"b"}, "b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
    ({"a": {"a"}}, ["a", "a"]),
])
def test_cycle_finder(edges, expected):
    assert cycle(edges) == expected


def test_imports_resolve_submodules(tmp_path):
    known = {"russet.layout", "russet.layout.mim", "russet.tech"}
    source = tmp_path / "probe.py"
    source.write_text("from russet.layout import mim, canvas\nimport russet.tech\n\ndef f():\n"
                      "    from russet.layout.mim import x\n")
    assert imports(source, known) == {"russet.layout.mim", "russet.layout", "russet.tech"}


# ----------------------------------------------------------------------
# russet
# ----------------------------------------------------------------------

def test_import_graph_has_no_circle():
    assert cycle(graph()) is None


def test_layout_and_models_import_nothing_from_analysis():
    found = {name: sorted(target for target in targets if target.startswith("russet.analysis"))
             for name, targets in graph().items() if name.startswith(("russet.layout", "russet.models"))}
    assert {name: targets for name, targets in found.items() if targets} == {}


def test_generators_import_no_model():
    # only the entry point asks the model library, for a winding by inductance
    found = {name: sorted(target for target in targets if target.startswith("russet.models"))
             for name, targets in graph().items() if name.startswith("russet.layout.")}
    assert {name: targets for name, targets in found.items() if targets} == {}


def test_every_module_imports_first_in_a_fresh_interpreter():
    script = ("import importlib, sys\n"
              f"for name in {sorted(modules())!r}:\n"
              "    for loaded in [key for key in sys.modules if key == 'russet' or key.startswith('russet.')]:\n"
              "        del sys.modules[loaded]\n"
              "    importlib.import_module(name)\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300,
                          cwd=PACKAGE.parent)
    assert done.returncode == 0, done.stderr
