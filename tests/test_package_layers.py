"""The package is split by concern, each folder a floor: a module imports only its own floor and
the floors below it, and only the command line imports the stage list (flow) above them all."""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "resize_tspc"
# bottom to top: what a reader finds in each folder is in README.md, "Where things are"
FLOORS = ["common", "kinds", "layout", "signoff", "sim", "views", "sizing", "block", "faults", "reports"]
TOP = {"flow": len(FLOORS), "cli": len(FLOORS) + 1, "__main__": len(FLOORS) + 2}


def floor(dotted: str) -> int:
    """Floor of a module path inside the package ('sim.measure', 'flow')."""
    head = dotted.split(".")[0]
    return FLOORS.index(head) if head in FLOORS else TOP[head]


def imports(path: Path) -> list[tuple[int, str]]:
    """(line, module inside the package) of every import, those inside functions too."""
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            assert node.level == 0, f"{path}:{node.lineno}: relative import (the package imports by full name)"
            if node.module == "resize_tspc":
                found += [(node.lineno, a.name) for a in node.names]
            elif node.module and node.module.startswith("resize_tspc."):
                found.append((node.lineno, node.module.removeprefix("resize_tspc.")))
        elif isinstance(node, ast.Import):
            found += [(node.lineno, a.name.removeprefix("resize_tspc.")) for a in node.names
                      if a.name.startswith("resize_tspc.")]
    return found


MODULES = sorted(p for p in PACKAGE.rglob("*.py") if p.name != "__init__.py")


def test_every_module_sits_on_a_known_floor():
    for path in MODULES:
        rel = path.relative_to(PACKAGE).with_suffix("")
        assert len(rel.parts) == 2 and rel.parts[0] in FLOORS or str(rel) in TOP, \
            f"{rel}: not in a concern folder ({', '.join(FLOORS)}) nor one of {', '.join(TOP)}"


@pytest.mark.parametrize("path", MODULES, ids=lambda p: str(p.relative_to(PACKAGE)))
def test_no_module_imports_a_floor_above_its_own(path):
    own = floor(".".join(path.relative_to(PACKAGE).with_suffix("").parts))
    above = [(line, mod) for line, mod in imports(path) if floor(mod) > own]
    assert not above, f"{path.relative_to(PACKAGE)} imports from above its floor: {above}"


def test_the_check_catches_an_import_from_above(tmp_path):
    """The floor rule fails on a module that reaches up (here: sim importing reports)."""
    bad = tmp_path / "bad.py"
    bad.write_text("def f():\n    from resize_tspc.reports import figures\n")
    assert max(floor(m) for _, m in imports(bad)) > floor("sim.measure")
    bad.write_text("from resize_tspc import flow\n")
    assert max(floor(m) for _, m in imports(bad)) > floor("reports.figures")


def shadowed_modules(source: str) -> list[str]:
    """'function: name' for every function that binds the name of a module its file imports at
    the top: the module is then unreachable in that function (a move of names between modules
    turned `library = library.cell_names()` into an UnboundLocalError only the block ran into)."""
    tree = ast.parse(source)
    modules = {(a.asname or a.name).split(".")[0] for node in tree.body
               if isinstance(node, (ast.Import, ast.ImportFrom)) for a in node.names}
    found = []
    for fn in ast.walk(tree):
        if isinstance(fn, (ast.FunctionDef, ast.AsyncFunctionDef)):
            bound = {n.id for n in ast.walk(fn) if isinstance(n, ast.Name) and isinstance(n.ctx, ast.Store)}
            bound |= {a.arg for a in ast.walk(fn.args) if isinstance(a, ast.arg)}
            found += [f"{fn.name}: {name}" for name in sorted(bound & modules)]
    return found


@pytest.mark.parametrize("path", MODULES, ids=lambda p: str(p.relative_to(PACKAGE)))
def test_no_function_hides_a_module_it_imports(path):
    assert not shadowed_modules(path.read_text()), f"{path.relative_to(PACKAGE)}: {shadowed_modules(path.read_text())}"


def test_the_check_catches_a_hidden_module():
    assert shadowed_modules("from resize_tspc.common import library\n"
                            "def f():\n    library = library.cell_names()\n") == ["f: library"]
    assert shadowed_modules("from resize_tspc.common import paths\ndef f(paths):\n    pass\n") == ["f: paths"]
    assert shadowed_modules("from resize_tspc.common import paths\ndef f(p):\n    q = paths.ROOT\n") == []
