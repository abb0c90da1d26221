"""The cache key rule, in one place: a cached deck or a kept value is keyed by everything that
builds or reads it.

Code (`code_key`): every Crell source file the entry modules import, transitively (their
import statements read with ast, imports inside functions too, and each module's package
`__init__.py`), and every data file (deck templates, Tcl) in the folders of those modules
and in their folders that are not packages (benches/templates).  Hashed once per process:
a process runs the code it imported.  Any edit to a reached file, a comment included,
computes the values again; a module not reached (a report, a plot) keys nothing.

Tools: the code key also holds the installed versions of the packages values are read with
(liberty-parser, numpy: `packages_key`), and a deck's key the bytes of the ngspice
executable on PATH (`ngspice_key`), so a new ngspice runs every deck again.

Model files (`models_key`): the bytes of every file a deck's `.lib FILE SECTION` and
`.include FILE` lines reach, at every depth, as ngspice reads them: a `.lib` call follows
only its section, an `.include` the whole file except the `.lib NAME ... .endl` sections it
defines (they load only when called); a relative name resolves against the folder of the
file that names it; `.control` blocks are skipped.  A deck names its files by absolute path
(it runs in its own folder).  A file that is missing or unreadable, a `.lib` section it
lacks, or a line naming no file is an error naming the file and line.  Bytes, not mtimes:
the kit's files all carry the same 1970 mtime.  Each file's hash and its lines that name
other files are kept in the process, keyed by its path, size, mtime, ctime and inode, so the
full library (119 files, 2.9 MB) is read once per process and each deck after that costs a
stat per file reached (`FIGURE keying` in tests/test_cache_key.py prints both).
"""
from __future__ import annotations

import ast
import hashlib
import importlib.metadata
import os
import re
import shutil
from functools import lru_cache
from pathlib import Path

from .errors import CrellError

PACKAGE = Path(__file__).resolve().parent      # the source tree `code_key` reads (a test points it at a copy)


# ---- code --------------------------------------------------------------------------------
def code_key(*entries: str) -> str:
    """Hash of the Crell sources and data files the `entries` (module names) reach."""
    return _code_key(entries, PACKAGE)


def code_files(entries, root: Path) -> list[Path]:
    """The source and data files `entries` reach in the package at `root`, sorted."""
    pkg = root.name
    todo, seen, files = list(entries), set(), set()
    while todo:
        name = todo.pop()
        if name in seen or not (name == pkg or name.startswith(pkg + ".")):
            continue
        seen.add(name)
        path = _module_file(root, name)
        if path is None:
            continue
        files.add(path)
        todo.extend(".".join(name.split(".")[:i]) for i in range(1, name.count(".") + 1))   # its packages
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        try:
            tree = ast.parse(path.read_bytes(), str(path))
        except SyntaxError as e:
            raise CrellError(f"{path}:{e.lineno}: cannot read for the cache key: {e.msg}") from None
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                todo.extend(a.name for a in node.names)
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = ".".join(package.split(".")[:len(package.split(".")) - node.level + 1])
                    mod = f"{base}.{node.module}" if node.module else base
                else:
                    mod = node.module or ""
                todo.append(mod)
                todo.extend(f"{mod}.{a.name}" for a in node.names)    # `from . import x`: x may be a module
    for folder in {p.parent for p in files}:
        files.update(_data_files(folder))
    return sorted(files)


def _module_file(root: Path, name: str) -> Path | None:
    p = root.joinpath(*name.split(".")[1:])
    for f in (p.with_name(p.name + ".py") if p != root else None, p / "__init__.py"):
        if f is not None and f.is_file():
            return f
    return None


def _data_files(folder: Path):
    """The non-Python files in `folder` and in its sub-folders that are not packages (hidden
    files, an editor's or a half-written file's, left out)."""
    for f in folder.iterdir():
        if f.name.startswith(".") or f.name.endswith("~"):
            continue
        if f.is_file() and f.suffix not in (".py", ".pyc"):
            yield f
        elif f.is_dir() and f.name != "__pycache__" and not (f / "__init__.py").exists():
            yield from _data_files(f)


@lru_cache(maxsize=None)
def _code_key(entries: tuple[str, ...], root: Path) -> str:
    h = hashlib.sha256(packages_key().encode())
    for f in code_files(entries, root):
        h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:24]


# ---- tools -------------------------------------------------------------------------------
PACKAGES = ("liberty-parser", "numpy")     # the installed packages readers parse values with


def ngspice_key() -> str:
    """Hash of the ngspice executable on PATH (its bytes, read once per version of the file):
    a new ngspice runs every deck again.  No ngspice on PATH is an error."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise CrellError("ngspice: not on PATH (the deck cache is keyed by its executable)")
    exe = os.path.realpath(exe)
    return _file_hash(exe, version(exe))[:24]


@lru_cache(maxsize=64)
def _file_hash(path: str, version: tuple) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def packages_key() -> str:
    """The installed versions of PACKAGES: a new reader library reads every value again."""
    return hashlib.sha256(repr([(n, _installed(n)) for n in PACKAGES]).encode()).hexdigest()[:24]


def _installed(name: str) -> str:
    try:
        return importlib.metadata.version(name)
    except importlib.metadata.PackageNotFoundError:
        raise CrellError(f"{name}: not installed (the value cache is keyed by its version)") from None


# ---- model files -------------------------------------------------------------------------
_LINE = re.compile(r"^[ \t]*\.(control|endc|endl|lib|inc(?:lude)?)\b[ \t]*([^\r\n]*)", re.M | re.I)
_COMMENT = re.compile(r"\s[;$]|^[;$]")      # an inline comment
_WORD = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")


def models_key(deck: str, where: str = "deck") -> str:
    """Hash of every model file `deck` (text) loads, at every depth; `where` names the deck in errors."""
    h = hashlib.sha256()
    for (path, section), digest in models_files(deck, where).items():
        h.update(f"{path}\0{section}\0{digest}\0".encode())
    return h.hexdigest()[:24]


def models_files(deck: str, where: str = "deck") -> dict[tuple[str, str | None], str]:
    """(path, section) -> content hash of every model file `deck` loads, in the order reached."""
    top, _ = _refs(deck, where, None)
    seen: dict = {}
    for ref in top:
        _follow(ref, where, seen)
    return seen


def _refs(text: str, where: str, folder: str | None):
    """The lines of `text` (the file `where`, in `folder`) that load files, as (line, kind,
    path, section): those outside any `.lib NAME` definition, and per section name (lower
    case) those inside it."""
    top, sections, current, control = [], {}, None, False
    for m in _LINE.finditer(text):
        kind, rest = m.group(1).lower(), m.group(2)
        if kind == "control":
            control = True
            continue
        if kind == "endc":
            control = False
            continue
        if control:
            continue
        line = text.count("\n", 0, m.start()) + 1
        if kind == "endl":
            current = None
            continue
        words = [a or b or c for a, b, c in _WORD.findall(_COMMENT.split(rest)[0])]
        if kind == "lib" and len(words) == 1:
            current = sections.setdefault(words[0].lower(), [])
            continue
        if not words or (kind == "lib" and len(words) != 2):
            raise CrellError(f"{where}:{line}: .{kind} {rest.strip()!r}: expected "
                             + ("FILE SECTION" if kind == "lib" else "FILE"))
        name = os.path.expanduser(words[0])
        if not os.path.isabs(name):
            if folder is None:
                raise CrellError(f"{where}:{line}: .{kind} {name}: a deck names its model files by absolute path")
            name = os.path.join(folder, name)
        ref = (line, kind, os.path.normpath(name), words[1].lower() if kind == "lib" else None)
        (top if current is None else current).append(ref)
    return top, sections


def version(path) -> tuple:
    """What tells one version of a file from another without reading it."""
    st = os.stat(path)
    return st.st_size, st.st_mtime_ns, st.st_ctime_ns, st.st_ino, st.st_dev


@lru_cache(maxsize=8192)
def _scan(path: str, version: tuple):
    """A file's hash and its lines that load files (keyed by its stat: read once per version)."""
    with open(path, "rb") as f:
        data = f.read()
    return hashlib.sha256(data).hexdigest(), _refs(data.decode("latin-1"), path, os.path.dirname(path))


def _follow(ref, origin: str, seen: dict) -> None:
    line, kind, path, section = ref
    if (path, section) in seen:
        return
    try:
        digest, (top, sections) = _scan(path, version(path))
    except OSError as e:
        raise CrellError(f"{path}: cannot read model file: {e.strerror} (.{kind} in {origin}:{line})") from None
    if section is not None and section not in sections:
        raise CrellError(f"{path}: no .lib section {section} (.lib in {origin}:{line})")
    seen[(path, section)] = digest
    for r in (top if section is None else sections[section]):
        _follow(r, path, seen)
