"""The product's switches, read from its source (Python's ast; nothing is imported or run): what a test or a user can
set that the product itself never does. tests/test_faults.py holds each finding against its stated reason. Also
apply_to_copy, which every test that plants a fault of tests/faults/ applies it with.

A tree is scanned as `root`: the product is root/uxel and root/bench, the tests root/tests. What the scan reads:
  - parameters with a default, of every function of the product, that a call in the tests sets (by name, or by
    position) while no call in the product does: the product runs them at their default only;
  - every name of the product that is chosen from outside or stated once for all (parameters with a default,
    module-level names, environment variables read, command-line options) whose words say planted damage or a
    skipped check (WORDS);
  - every environment variable the product reads, and every command-line option it declares.
Calls are matched by the called function's name alone (a product call to any function of that name counts as the
product setting the parameter); monkeypatching and a switch read through getattr or a dict are not seen.
A file that does not parse, an environment variable read under a name that is not a literal, or a product without
a Python file gives no verdict (ScanError), never an empty list."""
import ast
import re
import shutil
import subprocess
from pathlib import Path

PRODUCT = ("uxel", "bench")
WORDS = re.compile(r"override|inject|fault|damage|imbalance|corrupt|fake|tamper|plant|bypass|waive|skip|"
                   r"disable|^no_|^check_|^force|^dry_?run|^unsafe", re.I)
CONSTANT = re.compile(r"^[A-Z][A-Z0-9_]*$")      # a module-level name read as a setting


class ScanError(Exception):
    pass


def _files(root, dirs):
    files = [f for d in dirs for f in sorted((Path(root) / d).glob("*.py"))]
    if not files:
        raise ScanError(f"{root}: no Python file in {', '.join(dirs)}: nothing to scan")
    return files


def _parse(f):
    try:
        return ast.parse(Path(f).read_text(), str(f))
    except SyntaxError as e:
        raise ScanError(f"{f}: line {e.lineno}: {e.msg}: the file does not parse") from None


def _where(root, f, node):
    return f"{Path(f).relative_to(root)}:{node.lineno}"


def _calls(root, files):
    """{called name: [(positional count, keyword names, splat, where)]}"""
    out = {}
    for f in files:
        for n in ast.walk(_parse(f)):
            if not isinstance(n, ast.Call):
                continue
            fn = n.func
            name = fn.attr if isinstance(fn, ast.Attribute) else fn.id if isinstance(fn, ast.Name) else None
            if name is None:
                continue
            splat = any(isinstance(a, ast.Starred) for a in n.args) or any(k.arg is None for k in n.keywords)
            out.setdefault(name, []).append((len(n.args), {k.arg for k in n.keywords if k.arg}, splat,
                                             _where(root, f, n)))
    return out


def parameters(root):
    """[(where, function, parameter, position or None)] for every parameter with a default in the product
    (position counts from the first argument a caller passes: self and cls are not counted)."""
    out = []
    for f in _files(root, PRODUCT):
        for n in ast.walk(_parse(f)):
            if not isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
                continue
            a = n.args
            pos = a.posonlyargs + a.args
            skip = 1 if pos and pos[0].arg in ("self", "cls") else 0
            first = len(pos) - len(a.defaults)
            out += [(_where(root, f, n), n.name, p.arg, i - skip) for i, p in enumerate(pos) if i >= first]
            out += [(_where(root, f, n), n.name, p.arg, None) for p, d in zip(a.kwonlyargs, a.kw_defaults)
                    if d is not None]
    return out


def _sets(calls, name, pos):
    return [w for npos, kws, splat, w in calls if splat or name in kws or (pos is not None and npos > pos)]


def test_only(root):
    """[(where, 'function(parameter=)', [test calls that set it])]: set by a test, never by the product."""
    prod = _calls(root, _files(root, PRODUCT))
    tests = _calls(root, _files(root, ("tests",)))
    out = []
    for where, fn, p, pos in parameters(root):
        if _sets(prod.get(fn, []), p, pos):
            continue
        by = _sets(tests.get(fn, []), p, pos)
        if by:
            out.append((where, f"{fn}({p}=)", by))
    return out


def env_vars(root):
    """[(where, NAME)] for every environment variable the product reads (os.environ.get / [] / setdefault,
    os.getenv)."""
    out = []
    for f in _files(root, PRODUCT):
        for n in ast.walk(_parse(f)):
            key = None
            if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.args:
                o, m = n.func.value, n.func.attr
                if (m in ("get", "setdefault") and _is_environ(o)) or (m == "getenv" and _is_os(o)):
                    key = n.args[0]
            elif isinstance(n, ast.Subscript) and _is_environ(n.value) and isinstance(n.ctx, ast.Load):
                key = n.slice
            if key is None:
                continue
            if not (isinstance(key, ast.Constant) and isinstance(key.value, str)):
                raise ScanError(f"{_where(root, f, n)}: an environment variable read under a name that is not a "
                                "literal: cannot tell which")
            out.append((_where(root, f, n), key.value))
    return out


def _is_os(node):
    return isinstance(node, ast.Name) and node.id == "os"


def _is_environ(node):
    return (isinstance(node, ast.Attribute) and node.attr == "environ" and _is_os(node.value)) or \
        (isinstance(node, ast.Name) and node.id == "environ")


def cli_options(root):
    """[(where, --option)] for every option declared with add_argument in the product (positionals left out)."""
    out = []
    for f in _files(root, PRODUCT):
        for n in ast.walk(_parse(f)):
            if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.func.attr == "add_argument":
                for a in n.args:
                    if isinstance(a, ast.Constant) and isinstance(a.value, str) and a.value.startswith("-"):
                        out.append((_where(root, f, n), a.value))
    return out


def module_names(root):
    """[(where, NAME)] for every constant (an upper-case name) bound at a module's top level in the product."""
    out = []
    for f in _files(root, PRODUCT):
        for n in _parse(f).body:
            targets = n.targets if isinstance(n, ast.Assign) else [n.target] if isinstance(n, ast.AnnAssign) else []
            for t in targets:
                for x in ast.walk(t):
                    if isinstance(x, ast.Name) and CONSTANT.match(x.id):
                        out.append((_where(root, f, n), x.id))
    return out


def worded(root):
    """[(kind, where, name)] for every product name from outside or stated once whose words match WORDS."""
    found = [("parameter", w, f"{fn}({p}=)", p) for w, fn, p, _ in parameters(root)]
    found += [("module name", w, nm, nm) for w, nm in module_names(root)]
    found += [("environment variable", w, nm, nm) for w, nm in env_vars(root)]
    found += [("command-line option", w, o, o.lstrip("-").replace("-", "_")) for w, o in cli_options(root)]
    return [(kind, w, shown) for kind, w, shown, word in found if WORDS.search(word)]


def apply_to_copy(patch, root, folder, dest):
    """root/folder copied to dest/folder (no __pycache__) and the planted fault `patch` applied there with git apply
    --directory=folder: '' when it applied, else git's first line. The product itself is never touched."""
    shutil.copytree(Path(root) / folder, Path(dest) / folder, ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["git", "apply", f"--directory={folder}", str(Path(patch).resolve())], cwd=dest,
                       capture_output=True, text=True)
    return "" if r.returncode == 0 else (r.stderr.strip().splitlines() or [f"git apply exit {r.returncode}"])[0]
