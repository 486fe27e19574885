import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "kabis"
CASES = Path(__file__).resolve().parent / "cases" / "imports"

# BOTTOM-UP ORDER
# A module may import only modules listed before it.
ORDER = (
    "files", "study", "responses", "measure", "channels", "workers", "spice",
    "layout.rules", "layout.assembly", "layout.placement", "layout.router", "layout.devices", "layout.rings",
    "layout.splitter", "layout.testcell", "layout.check",
    "mismatch", "sizing", "core", "benches", "post", "dac", "rules", "runtimes", "status", "build", "trim", "sizing_study",
    "curves", "cli",
)


def module_name(path, folder):
    parts = list(path.relative_to(folder).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(tree, name, package, packages):
    """Modules of the package that a module imports anywhere, function bodies included."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name[len(package) + 1:] for alias in node.names if alias.name.startswith(package + "."))
            continue
        if not isinstance(node, ast.ImportFrom):
            continue
        if node.level:
            anchor = name.split(".")[:-1]
            anchor = anchor[:len(anchor) + 1 - node.level]
            module = ".".join(anchor + ([node.module] if node.module else []))
        elif node.module == package or (node.module or "").startswith(package + "."):
            module = node.module[len(package) + 1:]
        else:
            continue
        if module in packages:
            found.update(".".join(filter(None, (module, alias.name))) for alias in node.names)
        else:
            found.add(module)
    return found


def import_misses(folder, order, package="kabis"):
    """Every import that is not of a module listed lower, and every module missing from the order."""
    folder = Path(folder)
    rank = {name: index for index, name in enumerate(order)}
    packages = {module_name(path, folder) for path in folder.rglob("__init__.py")} | {""}
    misses = []
    for path in sorted(folder.rglob("*.py")):
        name = module_name(path, folder)
        if name in packages:
            continue
        if name not in rank:
            misses.append(f"{name}: not in the import order")
            continue
        for target in sorted(imported(ast.parse(path.read_text(), str(path)), name, package, packages)):
            if target not in rank:
                misses.append(f"{name} imports {target}, which is not in the import order")
            elif rank[target] >= rank[name]:
                misses.append(f"{name} imports {target}, which is not below it")
    return misses


def test_kabis_imports_only_downward():
    assert import_misses(PACKAGE, ORDER) == []


def test_the_order_names_only_modules_that_exist():
    names = {module_name(path, PACKAGE) for path in PACKAGE.rglob("*.py")}
    assert [name for name in ORDER if name not in names] == []


@pytest.mark.parametrize("case, says", [
    ("upward", ["low imports high, which is not below it"]),
    ("circle", ["low imports high, which is not below it"]),
    ("unlisted", ["extra: not in the import order"]),
])
def test_an_upward_circular_or_unlisted_import_fails(case, says):
    assert import_misses(CASES / case, ("low", "high")) == says


def test_an_unreadable_module_fails(tmp_path):
    (tmp_path / "low.py").write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        import_misses(tmp_path, ("low",))
