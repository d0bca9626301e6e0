"""The package's shape: imports run one way, from a stage to the stages below it, and never in a circle.

Layers, lowest first. The foundation (top-level modules every stage may use) sits under the stages; the stages
follow the flow; `cli` sits on top. A module may import modules of its own layer and of the layers below it,
never one above; and no chain of imports may lead back to where it started (within a stage either). Every
import counts, those inside functions too. A new top-level module or subpackage must be given its layer here.

`problems(package_dir)` reads the sources with `ast` (nothing is imported) and returns one line per upward
import, circle or unplaced module; `unresolved(package_dir)` imports what every `from ... import` names (the
command line's verbs import their stage inside the function, where nothing else would try it); tests/project/test_layering.py runs it on the package and on copies with a planted
fault."""
from __future__ import annotations

import ast
import importlib
import importlib.util
from pathlib import Path

PACKAGE = "domino"
# top-level modules under every stage: what several stages share (the kit, the specs, corners, tool runner)
FOUNDATION = ("__init__", "preflight", "kit", "liberty", "corners", "spec")
# the stages (subpackages), in the order of the flow: each may import the ones before it
STAGES = ("check", "cell", "sim", "size", "views", "blocks", "project")
TOP = ("cli", "__main__")


def layer(module: str) -> int | None:
    """0 for the foundation, 1.. for the stages in order, the last for the command line; None: unplaced."""
    parts = module.split(".")[1:] or ["__init__"]
    head = parts[0]
    if len(parts) == 1 and head in FOUNDATION:
        return 0
    if head in STAGES:
        return 1 + STAGES.index(head)
    if len(parts) == 1 and head in TOP:
        return 1 + len(STAGES)
    return None


def modules(package_dir: Path) -> dict[str, Path]:
    """Dotted module name -> source file, for every .py file of the package (a package is its __init__)."""
    package_dir = Path(package_dir)
    out = {}
    for f in sorted(package_dir.rglob("*.py")):
        rel = f.relative_to(package_dir).with_suffix("").parts
        if rel[-1] == "__init__":
            rel = rel[:-1]
        out[".".join((PACKAGE,) + rel)] = f
    return out


def imports(module: str, path: Path, known: set[str]) -> list[tuple[str, int]]:
    """(imported module of this package, line) for every import statement in the file, at any depth."""
    is_pkg = path.name == "__init__.py"
    here = module.split(".") if is_pkg else module.split(".")[:-1]
    out = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            for a in node.names:
                if a.name.split(".")[0] == PACKAGE:
                    out.append((_nearest(a.name, known), node.lineno))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = here[:len(here) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            if target.split(".")[0] != PACKAGE:
                continue
            for a in node.names:       # `from pkg import mod` imports the module; `from mod import name` the module
                sub = f"{target}.{a.name}"
                out.append((sub if sub in known else _nearest(target, known), node.lineno))
    return out


def _nearest(name: str, known: set[str]) -> str:
    while name not in known and "." in name:
        name = name.rsplit(".", 1)[0]
    return name


def _circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components with more than one module, or a module importing itself (Tarjan)."""
    index, low, stack, on, out = {}, {}, [], set(), []
    counter = [0]

    def visit(v):
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on.add(v)
        for w in sorted(graph.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1 or v in graph.get(v, ()):
                out.append(sorted(comp))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def problems(package_dir: Path) -> list[str]:
    mods = modules(package_dir)
    known = set(mods)
    graph: dict[str, set[str]] = {m: set() for m in mods}
    out = [f"{m}: not placed in a layer (give it one in domino/project/layering.py)"
           for m in mods if layer(m) is None and m.count(".") <= 1]
    for m, path in mods.items():
        lm = layer(m)
        for target, line in imports(m, path, known):
            if target == m or target == PACKAGE and m.count(".") == 0:
                continue
            if target in (f"{PACKAGE}.{s}" for s in STAGES) and m.startswith(target + "."):
                continue             # a stage's own package __init__
            graph[m].add(target)
            lt = layer(target)
            if lm is not None and lt is not None and lt > lm:
                out.append(f"{path.relative_to(Path(package_dir).parent)}:{line}: {m} imports {target}, a layer "
                           f"above it ({_name(lt)} over {_name(lm)})")
    for comp in _circles(graph):
        out.append(f"imports in a circle: {' -> '.join(comp)}")
    return out


def _name(n: int) -> str:
    return "the foundation" if n == 0 else STAGES[n - 1] if n <= len(STAGES) else "the command line"


def unresolved(package_dir: Path) -> list[tuple[str, str]]:
    """(file:line, what) for every `from <this package> import name`, at any depth, whose module does not import
    or has no such name. Imports the package as the running interpreter finds it."""
    out = []
    for module, path in modules(package_dir).items():
        here = module.split(".") if path.name == "__init__.py" else module.split(".")[:-1]
        for node in ast.walk(ast.parse(Path(path).read_text(), str(path))):
            if not isinstance(node, ast.ImportFrom):
                continue
            if node.level:
                target = ".".join(here[:len(here) - node.level + 1] + ([node.module] if node.module else []))
            elif (node.module or "").split(".")[0] == PACKAGE:
                target = node.module
            else:
                continue
            where = f"{Path(path).relative_to(Path(package_dir).parent)}:{node.lineno}"
            try:
                mod = importlib.import_module(target)
            except ImportError as e:
                out.append((where, f"{target} does not import: {e}"))
                continue
            for a in node.names:
                submodule = hasattr(mod, "__path__") and importlib.util.find_spec(f"{target}.{a.name}") is not None
                if not hasattr(mod, a.name) and not submodule:
                    out.append((where, f"{target} has no {a.name}"))
    return out
