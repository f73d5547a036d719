import ast
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"
ENTRIES = ("loopbench", "modelbench", "pumpbench")


def imports():
    """Bench modules that each bench module imports, at any depth of its code."""
    modules = {path.stem: path for path in BENCHES.glob("*.py")}
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                found.add(node.module.split(".")[0])
        graph[name] = found & set(modules)
    return graph


def test_no_import_circle():
    graph = imports()
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(graph[name]):
            assert state.get(other) != "open", " -> ".join(path + [other])
            if other not in state:
                visit(other, path + [other])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])


def test_entry_scripts_stand_on_top():
    graph = imports()
    for name, found in graph.items():
        assert not found & set(ENTRIES), f"{name} imports {sorted(found & set(ENTRIES))}"
    assert {"pll"} <= graph["loopbench"] and "modelblocks" in graph["modelbench"]


def test_no_bench_module_shadows_the_model_package():
    assert not (BENCHES / "model.py").exists()
    assert not (BENCHES / "model").exists()


def test_entry_scripts_show_their_options():
    for name in ENTRIES:
        result = subprocess.run([sys.executable, str(BENCHES / f"{name}.py"), "--help"],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert "--corner" in result.stdout
