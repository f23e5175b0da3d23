"""Import layers of the model"""

import ast
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCH = ROOT / "bench"

# Modules a bench script can import by bare name, with the bench folder on sys.path
BENCH_NAMES = frozenset(path.stem for path in BENCH.glob("*.py")) | frozenset(
    path.name for path in BENCH.iterdir() if path.is_dir() and not path.name.startswith(("_", ".")))
DYNAMIC = ("import_module", "__import__")


def package_of(path):
    """Return the package of a file under ROOT as a tuple of names, for relative imports."""
    return path.relative_to(ROOT).parts[:-1]


def names(node, package):
    """Return the absolute module names one import node reaches."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if not node.level:
        return [node.module]

    # Resolve a relative import against the file's package
    # An import that climbs above the repository counts as a finding.
    if node.level - 1 > len(package):
        return ["(above the top of the repository)"]
    base = ".".join(package[:len(package) - (node.level - 1)])
    module = ".".join(part for part in (base, node.module) if part)
    if node.module:
        return [module]
    return [".".join(part for part in (module, alias.name) if part) for alias in node.names]


def from_bench(module, relative):
    """Say whether a module name is a bench's, by package or by a bench script's bare name.

    A bare name counts even where a model module shares it, since the model
    reaches its own modules through the package.
    """
    top = module.split(".")[0]
    return top == "bench" or (not relative and top in BENCH_NAMES)


def bench_imports(source, path):
    """Return (line, module) for each import of bench code in one source.

    Raises SyntaxError when the source cannot be parsed. A call of
    import_module or __import__ whose first argument is a string counts as
    an import of that string.
    """
    tree = ast.parse(source, filename=str(path))
    package = package_of(path)
    found = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            relative = isinstance(node, ast.ImportFrom) and node.level > 0
            found += [(node.lineno, module) for module in names(node, package)
                      if module.startswith("(") or from_bench(module, relative)]
        elif isinstance(node, ast.Call):
            function = node.func
            called = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", None)
            if called in DYNAMIC and node.args and isinstance(node.args[0], ast.Constant) \
                    and isinstance(node.args[0].value, str) and from_bench(node.args[0].value, False):
                found.append((node.lineno, node.args[0].value))
    return sorted(found)


MODULES = sorted(MODEL.rglob("*.py"))


def test_model_has_modules():
    print(f"layers: {len(MODULES)} modules under model/, bench names {sorted(BENCH_NAMES)}")
    assert MODULES and (MODEL / "corner.py") in MODULES
    assert "monitor_run" in BENCH_NAMES


@pytest.mark.parametrize("path", MODULES, ids=[str(path.relative_to(ROOT)) for path in MODULES])
def test_model_module_imports_nothing_from_bench(path):
    print(f"layers: {path.relative_to(ROOT)} imports nothing from bench/")
    try:
        source = path.read_text()
        found = bench_imports(source, path)
    except (SyntaxError, UnicodeDecodeError, ValueError) as error:
        pytest.fail(f"{path.relative_to(ROOT)} cannot be parsed: {error}")
    assert not found, f"{path.relative_to(ROOT)} imports from bench/: " + ", ".join(
        f"line {line} {module}" for line, module in found)


# The checker on known sources

@pytest.mark.parametrize("source, expected", [
    ("from bench import monitor_run\n", [(1, "bench")]),
    ("import bench.measure as measure\n", [(1, "bench.measure")]),
    ("def f():\n    from bench.measure import settle_cycle\n", [(2, "bench.measure")]),
    ("from ..bench import spice\n", [(1, "bench")]),
    ("from ... import x\n", [(1, "(above the top of the repository)")]),
    ("from .. import bench\n", [(1, "bench")]),
    ("import measure\n", [(1, "measure")]),
    ("import importlib\nimportlib.import_module('bench.monitor_run')\n", [(2, "bench.monitor_run")]),
    ("__import__('bench')\n", [(1, "bench")]),
    ("import numpy as np\nfrom model.dco import DcoTable\nfrom .filter import Gains\nfrom . import dco\n", []),
])
def test_checker_finds_bench_imports(source, expected):
    print(f"layers: the checker reads {source.strip()!r} as {expected}")
    assert bench_imports(source, MODEL / "example.py") == expected


def test_checker_refuses_a_source_it_cannot_parse():
    print("layers: a source that cannot be parsed raises, and so fails the module's test")
    with pytest.raises(SyntaxError):
        bench_imports("def broken(:\n    pass\n", MODEL / "example.py")


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
