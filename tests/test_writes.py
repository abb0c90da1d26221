"""Every file Crell writes is written to a temp file and renamed (crell.kit.atomic_write): the
OpenSTA driver's and the benchmark's files, whole and with no temp file beside them, even when a
write fails half way; no plain write is left in crell/ outside the listed exceptions; every
package crell/ imports is declared in pyproject.toml."""
import ast
import re
import sys
import tomllib
from importlib.metadata import packages_distributions
from pathlib import Path

import pytest

from conftest import CASES, ROOT

CRELL = ROOT / "crell"


def _half_then_fail(monkeypatch):
    """Path.write_text writes the first half of its text, then fails (a full disk, an interrupt)."""
    def write_text(self, data, *a, **k):
        with open(self, "w") as f:
            f.write(data[: len(data) // 2])
        raise OSError(28, "No space left on device (test)")
    monkeypatch.setattr(Path, "write_text", write_text)


def _files(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def _temp_files(folder: Path) -> list[Path]:
    return [p for p in folder.rglob("*") if p.name.startswith(".") or p.name.endswith(".tmp")]


def test_sta_driver_files_are_whole_and_alone(kit, tmp_path):
    """dcalc and leakage_per_state leave their inputs and dcalc's report whole in the work
    folder, nothing else."""
    from crell.char import load_cells
    from crell.sta.driver import dcalc, leakage_per_state, netlist, instance
    cell = load_cells(kit, [CASES / "crell_inv.spice"])[0]
    lib = ROOT / "samples" / "sky130" / "crell_inv__tt_025C_1v80.lib"
    work = tmp_path / "dcalc"
    dcalc([lib], [(cell, "A", 0.1, 0.005)], work)
    assert _files(work) == ["dcalc.txt", "dcalc.v", "libs.txt", "points.txt"]
    assert (work / "libs.txt").read_text() == f"{lib.resolve()}\n"
    assert (work / "dcalc.v").read_text() == netlist("crell_dcalc", [instance("u0", cell)])
    assert (work / "points.txt").read_text() == f"u0 A {cell.output} u0_A u0_{cell.output} 0.1 0.005\n"
    report = (work / "dcalc.txt").read_text()
    assert "\n@point u0\n" in report and report.count("\nDelay = ") == report.count("\nSlew = ") == 2
    work = tmp_path / "leakage"
    leakage_per_state([lib], [(cell, "0"), (cell, "1")], work)
    assert _files(work) == ["cases.txt", "leakage.v", "libs.txt"]
    assert (work / "cases.txt").read_text() == "0 u0_A\n1 u1_A\n"
    assert (work / "leakage.v").read_text().endswith("endmodule\n")
    assert not _temp_files(tmp_path)


def test_sta_driver_write_failing_half_way_leaves_no_file(kit, tmp_path, monkeypatch):
    """A write that fails half way leaves no half-written input in the work folder."""
    from crell.char import load_cells
    from crell.sta.driver import dcalc
    cell = load_cells(kit, [CASES / "crell_inv.spice"])[0]
    _half_then_fail(monkeypatch)
    with pytest.raises(OSError, match="No space left"):
        dcalc([ROOT / "samples" / "sky130" / "crell_inv__tt_025C_1v80.lib"], [(cell, "A", 0.1, 0.005)], tmp_path)
    assert _files(tmp_path) == []


def test_bench_netlists_are_whole_and_alone(kit, tmp_path, monkeypatch):
    """The benchmark's family netlists are each the generator's text, with no temp file; a
    write failing half way leaves no netlist."""
    from crell.bench import family_netlists
    from crell.netlist.cases import FAMILY, netlist
    paths = family_netlists(tmp_path / "ok", kit)
    assert len(paths) == 176
    for name in FAMILY:
        assert (tmp_path / "ok" / "refs" / f"{name}.spice").read_text() == netlist(name)
    assert not _temp_files(tmp_path / "ok")
    _half_then_fail(monkeypatch)
    with pytest.raises(OSError, match="No space left"):
        family_netlists(tmp_path / "bad", kit)
    assert _files(tmp_path / "bad") == []


# ---- no plain write outside the atomic writer -------------------------------------------------
WRITES = {"write_text", "write_bytes", "savefig", "save"}
# (file, function, call): each a write that is not crell.kit.atomic_write, and why it is whole
ALLOWED = {
    ("crell/kit.py", "atomic_write", "tmp.write_text"): "the atomic writer: a temp file, then os.replace",
    ("crell/kit.py", "keep", "tmp.write_bytes"): "the pickle writer: a temp file, then os.replace",
    ("crell/benches/ngspice.py", "_run_in", "(work / 'deck.sp').write_text"):
        "in a temp run folder, renamed whole into the cache",
    ("crell/benches/ngspice.py", "_run_in", "(work / 'stdout.txt').write_text"):
        "a failed run: in the temp run folder, renamed whole under failed/",
    ("crell/checks/direct.py", "run", "(work / 'deck.sp').write_text"):
        "in a temp run folder, renamed whole into the cache",
    ("crell/checks/direct.py", "run", "(work / 'stdout.txt').write_text"):
        "a failed run: in the temp run folder, renamed whole under check-failed/",
    ("crell/benches/ngspice.py", "_run_in", "(work / 'stdout.bin').write_bytes"):
        "output that is not text: in the temp run folder, renamed whole under failed/",
    ("crell/checks/direct.py", "_ngspice", "(work / 'stdout.bin').write_bytes"):
        "output that is not text: in the temp run folder, which run() renames whole under check-failed/",
    ("crell/reports/plots.py", "heatmap", "fig.savefig"): "drawn to write_plots' temp file",
    ("crell/reports/plots.py", "pareto", "fig.savefig"): "drawn to write_plots' temp file",
    ("crell/reports/plots.py", "errors", "fig.savefig"): "drawn to write_plots' temp file",
    ("crell/reports/plots.py", "rule_hits", "fig.savefig"): "drawn to write_plots' temp file",
    ("crell/reports/estimate.py", "histogram", "fig.savefig"): "drawn to a temp file beside the PNG, then renamed",
    ("crell/reports/plots.py", "write_plots", "Image.open(tmp).convert('RGB').quantize(colors=128, "
     "method=Image.Quantize.MEDIANCUT).save"): "the temp file, then renamed",
    ("crell/reports/plot_switchover.py", "plot_switchover", "fig.savefig"): "drawn to write_plot's temp file",
    ("crell/reports/plot_switchover.py", "write_plot", "Image.open(tmp).convert('RGB').quantize(colors=128, "
     "method=Image.Quantize.MEDIANCUT).save"): "the temp file, then renamed",
    ("crell/cli.py", "writable", "os.open"): "an empty probe file, removed at once (no output)",
}


def _writes(path: Path) -> list[tuple[str, str, str, int]]:
    """(file, enclosing function, call, line) of every call in `path` that writes a file:
    .write_text/.write_bytes/.savefig/.save, open() or .open() with a mode that writes, os.open."""
    tree = ast.parse(path.read_text())
    rel = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name
    out = []

    def visit(node, where):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef)):
                visit(child, child.name)
                continue
            if isinstance(child, ast.Call):
                f = child.func
                name = f.attr if isinstance(f, ast.Attribute) else f.id if isinstance(f, ast.Name) else ""
                modes = [a.value for a in child.args[1:2] + [k.value for k in child.keywords if k.arg == "mode"]
                         if isinstance(a, ast.Constant) and isinstance(a.value, str)]
                if isinstance(f, ast.Attribute) and name == "open" and child.args[:1] and not modes:
                    a = child.args[0]       # Path.open(mode)
                    modes = [a.value] if isinstance(a, ast.Constant) and isinstance(a.value, str) else []
                opened = name == "open" and any(set(m) & set("wax+") for m in modes)
                if name in WRITES or opened or ast.unparse(f) == "os.open":
                    out.append((rel, where, ast.unparse(f), child.lineno))
            visit(child, where)
    visit(tree, "<module>")
    return out


def test_the_write_finder_finds_plain_writes(tmp_path):
    """The finder below sees each kind of plain write (so its silence over crell/ means something)."""
    probe = tmp_path / "writes_probe.py"
    probe.write_text("from pathlib import Path\nimport os\n"
                     "def f(p):\n    p.write_text('x')\n    p.write_bytes(b'x')\n    open(p, 'w')\n"
                     "    open(p, mode='a')\n    p.open('wb')\n    open(p)\n    p.open()\n    os.open(p, 1)\n")
    got = [(w, c) for _, w, c, _ in _writes(probe)]
    assert got == [("f", "p.write_text"), ("f", "p.write_bytes"), ("f", "open"), ("f", "open"),
                   ("f", "p.open"), ("f", "os.open")]


def test_no_plain_write_outside_the_atomic_writer():
    """Every file write in crell/ goes through crell.kit.atomic_write (or keep), but for the
    listed exceptions, each of which is still there."""
    found = [w for p in sorted(CRELL.rglob("*.py")) for w in _writes(p)]
    plain = [f"{f}:{line} in {fn}: {call}(...)" for f, fn, call, line in found if (f, fn, call) not in ALLOWED]
    assert not plain, "plain writes (use crell.kit.atomic_write):\n" + "\n".join(plain)
    stale = set(ALLOWED) - {(f, fn, call) for f, fn, call, _ in found}
    assert not stale, f"listed exceptions no longer in crell/: {sorted(stale)}"


# ---- every package crell/ imports is declared ---------------------------------------------------
def _declared() -> set[str]:
    deps = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    return {re.split(r"[<>=!~;\[ ]", d, maxsplit=1)[0].strip().lower().replace("_", "-") for d in deps}


def test_every_imported_package_is_declared():
    """Each module crell/ imports from outside the standard library belongs to a distribution
    pyproject.toml lists (Pillow for PIL, liberty-parser for liberty, ...)."""
    dists = packages_distributions()
    imported = set()
    for p in CRELL.rglob("*.py"):
        for node in ast.walk(ast.parse(p.read_text())):
            if isinstance(node, ast.Import):
                imported |= {a.name.split(".")[0] for a in node.names}
            elif isinstance(node, ast.ImportFrom) and not node.level and node.module:
                imported.add(node.module.split(".")[0])
    third = sorted(m for m in imported if m not in sys.stdlib_module_names and m != "crell")
    assert "PIL" in third and "numpy" in third
    unknown = [m for m in third if m not in dists]
    assert not unknown, f"imported but installed by no distribution: {unknown}"
    missing = [f"{m} ({', '.join(dists[m])})" for m in third
               if not {d.lower().replace("_", "-") for d in dists[m]} & _declared()]
    assert not missing, f"imported by crell/ but not in pyproject.toml's dependencies: {missing}"
