"""The kit's cells extracted from their layout: Magic, then Netgen's LVS against the kit's CDL.

`extract(kit, cell, workdir)` loads the cell's Magic view (libs.ref/sky130_fd_sc_hd/mag) with
the kit's rc file and tech file, extracts it and writes it with `ext2spice`: the kit's
transistors as X lines (`sky130_fd_pr__nfet_01v8 ... w= l= ad= as= pd= ps=`), node names
like `a_113_47#`, and every parasitic capacitance Magic finds as a C line (to the substrate
node VNB or between two nets).  No resistance is extracted.  Netgen then compares that
netlist, capacitors left out (lvs_setup.tcl: the kit's setup, then `ignore class c`), with
the cell's .subckt cut from the kit's CDL.  The CDL's transistors are M lines with short
model names (`nfet_01v8`); Magic's are X lines of the kit's devices, which Netgen keeps as
black boxes with pins 1 to 4.  So the cut copy writes each M line as an X line of the kit's
device (`nfet_01v8` -> `sky130_fd_pr__nfet_01v8`, the same name crell.netlist.parse gives
it), its nodes and parameters as the CDL has them; the kit's setup then permutes source and
drain and compares w and l of these devices.  Only "Circuits match uniquely." with nothing
after it passes; any other result, a missing file or a tool's failure is an error naming the
cell and the file to read.

After LVS, each transistor gets the stress distances sa/sb/sd the kit's CDL gives the cell
(Magic writes none; `stress`).

Every file of a run goes into `workdir` (outside the repo), named after the cell: Magic's
`.ext` and log, the unchecked netlist, the CDL copy, Netgen's log and report.  The netlist
is renamed to `<cell>.spice` only when LVS passes.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..errors import CrellError
from ..kit import Kit, atomic_write
from .parse import _logical_lines, _model, read_text, spice_number

LIB = "sky130_fd_sc_hd"
HD = f"{LIB}__"
MAGIC, NETGEN = "magic", "netgen"
HERE = Path(__file__).resolve().parent
MAGIC_TCL = HERE / "extract.tcl"
NETGEN_SETUP = HERE / "lvs_setup.tcl"
PASS = "Circuits match uniquely."


@dataclass(frozen=True)
class KitFiles:
    mag: Path           # the cell's layout view
    cdl: Path           # the library's CDL
    magicrc: Path
    tech: Path
    netgen_setup: Path


def full_name(cell: str) -> str:
    """'nand2_1' -> 'sky130_fd_sc_hd__nand2_1'; a full name stays as it is."""
    return cell if cell.startswith(HD) else HD + cell


def kit_files(kit: Kit, cell: str) -> KitFiles:
    """The kit's files for `cell`; one missing is an error naming the cell and the file."""
    ref = kit.root / "libs.ref" / LIB
    tech = kit.root / "libs.tech"
    files = KitFiles(mag=ref / "mag" / f"{cell}.mag", cdl=ref / "cdl" / f"{LIB}.cdl",
                     magicrc=tech / "magic" / f"{kit.name}.magicrc", tech=tech / "magic" / f"{kit.name}.tech",
                     netgen_setup=tech / "netgen" / f"{kit.name}_setup.tcl")
    for what, path in (("layout view (Magic .mag)", files.mag), ("CDL", files.cdl),
                       ("Magic rc file", files.magicrc), ("Magic tech file", files.tech),
                       ("Netgen setup", files.netgen_setup)):
        if not path.is_file():
            raise CrellError(f"cell {cell}: the kit has no {what}: {path} not found")
    return files


def extract(kit: Kit, cell_name: str, workdir: Path | str) -> Path:
    """The cell's extracted .subckt with parasitic capacitances, `<workdir>/<cell>.spice`,
    written only after Netgen's LVS against the kit's CDL reports a unique match."""
    cell = full_name(cell_name)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    files = kit_files(kit, cell)
    unchecked = magic_extract(kit, cell, files, workdir)
    lvs(kit, cell, unchecked, workdir, files)
    with_stress(unchecked, stress(cell, files.cdl))
    out = workdir / f"{cell}.spice"
    os.replace(unchecked, out)
    return out


def magic_extract(kit: Kit, cell: str, files: KitFiles, workdir: Path) -> Path:
    """Run Magic on the cell (extract.tcl); the netlist it writes, not yet compared."""
    spice = workdir / f"{cell}.unchecked.spice"
    log = workdir / f"{cell}.magic.log"
    spice.unlink(missing_ok=True)
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), CRELL_MAG=str(files.mag), CRELL_CELL=cell,
               CRELL_TECH=str(files.tech), CRELL_SPICE=spice.name)
    text = _run(cell, "Magic", [MAGIC, "-dnull", "-noconsole", "-rcfile", str(files.magicrc), str(MAGIC_TCL)],
                workdir, env, log)
    err = re.search(r"^CRELL-ERROR: (.*)$", text, re.M)
    if err:
        raise CrellError(f"cell {cell}: Magic: {err.group(1)} (log {log})")
    if not re.search(r"^CRELL-DONE$", text, re.M):
        raise CrellError(f"cell {cell}: Magic stopped before the end of {MAGIC_TCL.name} (log {log})")
    if not spice.is_file():
        raise CrellError(f"cell {cell}: Magic wrote no netlist {spice} (log {log})")
    return spice


def reference(kit: Kit, cell: str, cdl: Path, dest: Path) -> Path:
    """The cell's .subckt cut from the kit's CDL into `dest`, each M line written as an X line
    of the kit's device (the module's docstring says why); comments and '+' joined."""
    known = kit.devices()
    out, inside, found = [f"* {cell} cut from {cdl}; M lines written as X lines of the kit's devices"], False, False
    for n, line in _logical(cdl, "CDL"):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            found |= inside
        if not inside:
            continue
        if key[0] == "m":
            nodes = [i for i, t in enumerate(tok) if "=" not in t]
            if len(nodes) != 6:
                raise CrellError(f"{cdl}:{n}: transistor {tok[0]} needs d g s b and a model")
            tok[0] = "X" + tok[0]
            tok[nodes[5]] = _model(cdl, n, tok[nodes[5]], known)
        out.append(" ".join(tok))
        if key == ".ends":
            inside = False
    if not found:
        raise CrellError(f"cell {cell}: no .subckt {cell} in the kit's CDL {cdl}")
    if out[-1].split()[0].lower() != ".ends":
        raise CrellError(f"{cdl}: .subckt {cell} has no .ends")
    atomic_write(dest, "\n".join(out) + "\n")
    return dest


STRESS = ("sa", "sb", "sd")      # BSIM4's length-of-diffusion stress distances (um)


def stress(cell: str, cdl: Path) -> dict[str, str]:
    """The stress distances the kit's CDL gives the cell's transistors: Magic writes none
    (ad/as/pd/ps it does extract), and without them the models take none (measured on 11
    cells: the rise tables 10-14 % slower than with the CDL's).  The kit writes one set on
    every transistor of a cell (0.265, 0.265, 0.28 on the hd cells); a cell whose
    transistors differ, or one without them, is an error (a per-device match is not built)."""
    got = set()
    inside = False
    for n, line in _logical(cdl, "CDL"):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
        elif key == ".ends":
            inside = False
        elif inside and key[0] == "m":
            kv = dict(t.split("=", 1) for t in tok if "=" in t)
            missing = [k for k in STRESS if k not in kv]
            if missing:
                raise CrellError(f"{cdl}:{n}: transistor {tok[0]} of {cell} gives no {', '.join(missing)}")
            got.add(tuple(kv[k] for k in STRESS))
    if len(got) != 1:
        raise CrellError(f"cell {cell}: the kit's CDL {cdl} gives its transistors "
                         + (f"{len(got)} sets of {'/'.join(STRESS)}, not one" if got else "no transistor"))
    return dict(zip(STRESS, got.pop()))


def with_stress(netlist: Path, values: dict[str, str]) -> None:
    """Append `values` to every transistor (X line) of `netlist` that gives none of them."""
    out = []
    for line in read_text(netlist, "extracted netlist").splitlines():
        tok = line.split()
        if tok and tok[0][0] in "xX" and not any(t.split("=", 1)[0].lower() in STRESS for t in tok):
            line += " " + " ".join(f"{k}={v}" for k, v in values.items())
        out.append(line)
    atomic_write(netlist, "\n".join(out) + "\n")


def _logical(path: Path, what: str):
    """(line number, text) of each SPICE line of `path`, as the netlist reader takes them."""
    return _logical_lines(path, read_text(path, what))


def lvs(kit: Kit, cell: str, netlist: Path, workdir: Path, files: KitFiles | None = None) -> Path:
    """Netgen's LVS of `netlist` (the .subckt `cell`) against the kit's CDL of the cell; its
    report, `<workdir>/<cell>.lvs`, when the circuits match uniquely, else an error."""
    cell = full_name(cell)
    workdir = Path(workdir).resolve()
    files = files or kit_files(kit, cell)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CrellError(f"cell {cell}: no netlist {netlist} to compare")
    ref = reference(kit, cell, files.cdl, workdir / f"{cell}.cdl.spice")
    report = workdir / f"{cell}.lvs"
    log = workdir / f"{cell}.netgen.log"
    report.unlink(missing_ok=True)
    env = dict(os.environ, CRELL_NETGEN_SETUP=str(files.netgen_setup))
    _run(cell, "Netgen", [NETGEN, "-batch", "lvs", f"{_rel(netlist, workdir)} {cell}", f"{ref.name} {cell}",
                str(NETGEN_SETUP), report.name], workdir, env, log)
    if not report.is_file():
        raise CrellError(f"cell {cell}: Netgen wrote no LVS report {report} (log {log})")
    verdict(cell, read_text(report, "Netgen report"), report, log)
    return report


def _rel(path: Path, folder: Path) -> str:
    """A name Netgen reads from `folder` (its lvs arguments are split at spaces)."""
    try:
        return str(path.relative_to(folder))
    except ValueError:
        return str(path)


def verdict(cell: str, text: str, report: Path, log: Path | None = None) -> None:
    """Pass only on Netgen's one final result "Circuits match uniquely." with nothing after it
    but its closing '.'; anything else is an error quoting it and naming the report (and log)."""
    where = f"{report}; log {log}" if log else str(report)
    lines = text.splitlines()
    finals = [i for i, line in enumerate(lines) if line.startswith("Final result:")]
    if len(finals) != 1:
        raise CrellError(f"cell {cell}: {len(finals)} 'Final result:' lines in Netgen's report, "
                         f"one expected; cannot read it ({where})")
    i = finals[0]
    result = lines[i].removeprefix("Final result:").strip()
    rest = [line.strip() for line in lines[i + 1:] if line.strip() and line.strip() != "."]
    if result != PASS or rest:
        said = "; ".join([result, *rest]) or "(empty)"
        raise CrellError(f"cell {cell}: LVS against the kit's CDL failed, Netgen says: {said} ({where})")


def _run(cell: str, tool: str, cmd: list[str], cwd: Path, env: dict, log: Path) -> str:
    """Run a tool in `cwd`; its output, also written whole to `log`.  A tool that cannot start
    or exits non-zero is an error naming the cell and the log.  No stdin: a Tcl error that
    drops to the tool's prompt ends the run instead of waiting."""
    try:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT)
    except OSError as e:
        why = f"cannot run {tool} ({cmd[0]}: {e.strerror}"
        atomic_write(log, why + ")\n")
        raise CrellError(f"cell {cell}: {why}; log {log})") from None
    text = done.stdout.decode(errors="replace")
    atomic_write(log, text)
    if done.returncode != 0:
        raise CrellError(f"cell {cell}: {tool} failed (exit {done.returncode}; log {log})")
    return text


@dataclass(frozen=True)
class Summary:
    transistors: int
    caps: int
    farads: float       # the parasitic capacitances' sum


def summary(path: Path, cell: str) -> Summary:
    """Count the transistors (X lines) and parasitic capacitors (C lines) of the .subckt `cell`
    in an extracted netlist and sum the capacitors; any other element is an error."""
    cell = full_name(cell)
    inside, seen, xs, caps, total = False, False, 0, 0, 0.0
    for n, line in _logical(Path(path), "netlist"):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            seen |= inside
        elif key == ".ends":
            inside = False
        elif not inside:
            continue
        elif key[0] == "x":
            xs += 1
        elif key[0] == "c" and len(tok) == 4:
            try:
                total += spice_number(tok[3])
            except ValueError:
                raise CrellError(f"{path}:{n}: bad capacitance '{tok[3]}' on {tok[0]}") from None
            caps += 1
        else:
            raise CrellError(f"{path}:{n}: '{tok[0]}' in {cell}: not a transistor or a capacitor")
    if not seen:
        raise CrellError(f"{path}: no .subckt {cell}")
    return Summary(xs, caps, total)
