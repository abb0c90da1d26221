"""The check's model lines: the FET files of the kit's combined `.lib` section, not all of it.

The whole section (`.lib sky130.lib.spice tt`) also loads models no cell uses (bipolars,
diodes, resistors, capacitors, legacy and RF devices): `crell check --points 1` on
samples/sky130 took 398 s of ngspice CPU with it and 116 s with these files, printing the
same values (tests/test_check_models.py).  fet_models reads the section with its own reader
(not crell.kit's trimmed file): the section's `.param` lines, in order, and `.include`s of
its parameter files and models_global, models_fet; another file of the section only where it
defines a device of the deck that those do not (corners/tt.spice: the special_ FETs of the
kit's latches and mux4).
A definition counts at the top level of a file or of the files it loads (`.include`, `.lib
FILE SECTION`), never inside a `.subckt`; `.model NAME.k` (a bin) defines NAME.
"""
from __future__ import annotations

import os
import re
from pathlib import Path
from typing import Iterable

from .liberty import CheckError

FET_FILES = re.compile(r"parameters_(?:fet|res|cap)_[\w.-]+|models_global|models_fet", re.I)
_READ: dict[tuple, list[list[str]]] = {}
_DEFS: dict[tuple, frozenset[str]] = {}


def _groups(path: Path) -> list[list[str]]:
    """The file's lines, each with its `+` continuation lines (read once per version of the file)."""
    try:
        st = path.stat()
        key = (str(path), st.st_size, st.st_mtime_ns, st.st_ino)
        if key not in _READ:
            out: list[list[str]] = []
            for line in path.read_text(errors="strict").splitlines():
                if line.lstrip().startswith("+") and out:
                    out[-1].append(line)
                else:
                    out.append([line])
            _READ[key] = out
        return _READ[key]
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: cannot read model file: {getattr(e, 'strerror', None) or e}") from None


def _words(group: list[str]) -> list[str]:
    return " ".join([group[0]] + [ln.lstrip()[1:] for ln in group[1:]]).split()


def _name(word: str) -> str:
    return word.strip("'\"")


def section(lib_file: Path, name: str) -> list[list[str]]:
    """The groups between `.lib name` and its `.endl` (case as ngspice: none)."""
    out, inside = None, False
    for g in _groups(lib_file):
        w = _words(g)
        if not w:
            continue
        head = w[0].lower()
        if not inside and head == ".lib" and len(w) == 2 and w[1].lower() == name.lower():
            out, inside = [], True
        elif inside and head == ".endl":
            return out
        elif inside:
            out.append(g)
    if inside:
        raise CheckError(f"{lib_file}: .lib {name} section has no .endl")
    raise CheckError(f"{lib_file}: no .lib {name} section")


def _abs(path: Path) -> Path:
    return Path(os.path.normpath(os.path.abspath(path)))


def _loads(w: list[str], here: Path) -> tuple[Path, str | None] | None:
    """(file, section or None) an `.include`/`.inc`/`.lib FILE SECTION` line loads, else None."""
    head = w[0].lower()
    if head in (".include", ".inc") and len(w) >= 2:
        return _abs(here.parent / _name(w[1])), None
    if head == ".lib" and len(w) == 3:
        return _abs(here.parent / _name(w[1])), w[2]
    return None


def defines(path: Path, name: str | None = None, _seen: frozenset = frozenset()) -> frozenset[str]:
    """Lower-case names `.subckt` or `.model` defines at the top level of the file (of its
    section `name`, if given) and of every file it loads."""
    st = _stat(path)
    key = (str(path), name, st)
    if key in _DEFS:
        return _DEFS[key]
    if (str(path), name) in _seen:
        return frozenset()
    seen = _seen | {(str(path), name)}
    got: set[str] = set()
    depth, skip = 0, False
    for g in (section(path, name) if name is not None else _groups(path)):
        w = _words(g)
        if not w:
            continue
        head = w[0].lower()
        if skip:                                    # a section this file defines: loads only when called
            skip = head != ".endl"
            continue
        if head == ".lib" and len(w) == 2:
            skip = True
        elif head == ".subckt" and len(w) >= 2:
            if depth == 0:
                got.add(w[1].lower())
            depth += 1
        elif head == ".ends":
            depth = max(depth - 1, 0)
        elif head == ".model" and len(w) >= 2 and depth == 0:
            got.add(w[1].lower())
            got.add(re.sub(r"\.\d+$", "", w[1].lower()))
        elif depth == 0 and (load := _loads(w, path)):
            got |= defines(*load, seen)
    _DEFS[key] = frozenset(got)
    return _DEFS[key]


def _stat(path: Path) -> tuple:
    try:
        st = path.stat()
    except OSError as e:
        raise CheckError(f"{path}: cannot read model file: {e.strerror}") from None
    return st.st_size, st.st_mtime_ns, st.st_ino


def fet_models(lib_file: Path, process: str, devices: Iterable[str]) -> str:
    """The model lines of a deck whose devices are `devices` (model names) at corner `process`."""
    lib_file = _abs(Path(lib_file))
    lines, picked, rest = [], set(), []
    for g in section(lib_file, process):
        w = _words(g)
        if not w or w[0].startswith("*"):
            continue
        head = w[0].lower()
        load = _loads(w, lib_file)
        if head == ".param":
            lines.append("\n".join(g))
        elif load and FET_FILES.fullmatch(load[0].stem):
            lines.append(f".include {load[0]}" if load[1] is None else f".lib {load[0]} {load[1]}")
            picked |= defines(*load)
        elif load:
            rest.append((len(lines), load))
            lines.append("")
    need = {d.lower() for d in devices} - picked
    for at, load in rest:
        if need & defines(*load):
            lines[at] = f".include {load[0]}" if load[1] is None else f".lib {load[0]} {load[1]}"
            need -= defines(*load)
    if need:
        raise CheckError(f"{lib_file}: section {process}: no file defines device {', '.join(sorted(need))}")
    return "\n".join(ln for ln in lines if ln)


def deck_devices(subckts: Iterable[str]) -> set[str]:
    """The model names of the device lines (M, X) of `.subckt` texts, less the subcircuits the
    texts define themselves: the last word before the first `name=value` (or the line's end)."""
    found, local = set(), set()
    for text in subckts:
        lines: list[list[str]] = []
        for line in text.splitlines():
            if line.lstrip().startswith("+") and lines:
                lines[-1].append(line)
            else:
                lines.append([line])
        for g in lines:
            w = _words(g)
            if not w:
                continue
            if w[0].lower() == ".subckt" and len(w) >= 2:
                local.add(w[1].lower())
            elif w[0][0] in "mMxX" and len(w) >= 3:
                k = next((i for i, x in enumerate(w) if "=" in x), len(w))
                if k >= 3:
                    found.add(w[k - 1].lower())
    return found - local
