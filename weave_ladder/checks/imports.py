"""Import circles among the modules of a package, read from the source."""
import ast
import sys
from pathlib import Path

from weave_ladder.common.args import Parser, UsageError


class ImportCheckError(RuntimeError):
    """A package folder or module that can't be read."""


def modules(package_dir):
    """{dotted name: path} of every module below a package folder."""
    root = Path(package_dir)
    if not (root / "__init__.py").is_file():
        raise ImportCheckError(f"{root}: no package here (no __init__.py)")

    out = {}
    for path in sorted(root.rglob("*.py")):
        parts = (root.name,) + path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = path
    return out


def imported(path, name, known):
    """The known modules that one module imports, at any depth of its code."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (SyntaxError, UnicodeDecodeError) as err:
        raise ImportCheckError(f"{path}: can't be read as Python ({err})") from err

    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                parts = parts[:len(parts) - node.level + 1]
                base = ".".join(parts + ([base] if base else []))
            targets = [f"{base}.{a.name}" for a in node.names] + [base]
        else:
            continue

        # a name imported from a module counts as the module
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def graph(package_dir):
    known = modules(package_dir)
    return {name: imported(path, name, known) for name, path in known.items()}


def circles(edges):
    """Strongly connected groups of more than one module (Tarjan), each sorted."""
    index, low, stack, on_stack, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on_stack.add(v)
        for w in sorted(edges.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = []
            while True:
                w = stack.pop()
                on_stack.discard(w)
                group.append(w)
                if w == v:
                    break
            if len(group) > 1:
                out.append(sorted(group))

    sys.setrecursionlimit(max(1000, 10 * len(edges)))
    for v in sorted(edges):
        if v not in index:
            visit(v)
    return sorted(out)


def main(argv=None):
    parser = Parser(prog="python3 -m weave_ladder.checks.imports",
                    description="Fail where the package's modules import each other in a circle.")
    parser.add_argument("package", nargs="?", default=str(Path(__file__).resolve().parents[1]),
                        help="the package folder (default: weave_ladder)")
    try:
        args = parser.parse_args(argv)
        edges = graph(args.package)
    except (UsageError, ImportCheckError) as err:
        print(f"imports: {err}", file=sys.stderr)
        return 2

    found = circles(edges)
    for group in found:
        print(f"imports: circle of {len(group)} modules: {' -> '.join(group)}")
    print(f"imports: {len(edges)} modules, {sum(map(len, edges.values()))} imports, "
          f"{len(found)} circles: {'FAIL' if found else 'PASS'}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
