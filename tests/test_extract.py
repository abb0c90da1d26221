"""The kit's cells extracted from their Magic views (crell.netlist.extract): each extracts with
its parasitic capacitances and passes Netgen's LVS against the kit's CDL; the extracted
transistors read by Crell's reader give the CDL's function; planted faults in copies of the
extracted netlists, a missing layout view, garbled and missing tool output all fail with the
cell named.  Everything runs in temp folders; nothing of the kit is committed."""
from __future__ import annotations

import dataclasses
import re
import time
from pathlib import Path

import pytest

from crell.errors import CrellError
from crell.kit import Kit
from crell.netlist import extract as ex
from crell.netlist.parse import read_cells
from crell.netlist.topology import function, truth_table

HD = ex.HD
CELLS = ["inv_1", "buf_1", "nand2_1", "nand3_1", "nor2_1", "nor3_1", "o21ai_0", "o21ai_1", "a21oi_1",
         "xor2_1", "a221oi_1", "o311ai_0"]
# the kit's Netgen setup compares the transistors' w and l within this relative tolerance
W_TOL = 0.01
_DONE: dict[tuple, tuple[Path, float]] = {}


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("extract")


def extracted(kit, workdir, cell) -> tuple[Path, float]:
    """(the cell's extracted netlist, the seconds extract() took), extracted once per module."""
    key = (workdir, cell)
    if key not in _DONE:
        t = time.perf_counter()
        path = ex.extract(kit, cell, workdir)
        _DONE[key] = path, time.perf_counter() - t
    return _DONE[key]


def copy(src: Path, dest: Path, edit) -> Path:
    """`src`'s text through `edit` into `dest`; the edit must change it."""
    text = src.read_text()
    new = edit(text)
    assert new != text, f"the planted fault did not change {src}"
    dest.write_text(new)
    return dest


# ---- every cell ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_cell_extracts_and_passes_lvs(kit, workdir, cell):
    """Extracted with parasitic capacitances, LVS passed, the kit's devices on X lines, the
    CDL's ports in the CDL's order; prints devices, capacitors, their sum and the seconds."""
    path, secs = extracted(kit, workdir, cell)
    name = HD + cell
    assert path == workdir / f"{name}.spice"
    assert (workdir / f"{name}.lvs").read_text().rstrip().endswith(f"Final result: {ex.PASS}\n.")
    s = ex.summary(path, name)
    print(f"EXTRACT {cell}: {s.transistors} transistors, {s.caps} parasitic capacitors, "
          f"{s.farads * 1e15:.3f} fF in all, {secs:.2f} s")
    assert s.transistors > 0 and s.caps > 0 and s.farads > 0
    text = path.read_text()
    models = set(re.findall(r"^X\S+(?: \S+){4} (\S+) ", text, re.M))
    assert models and models <= set(kit.devices()), models
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
    cdl = re.search(rf"^\.SUBCKT {name} (.*)$", (workdir / f"{name}.cdl.spice").read_text(), re.M)
    assert ports == cdl.group(1).split()


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_transistors_give_the_cdl_function(kit, workdir, tmp_path, cell):
    """Crell's reader on the extracted netlist as Magic wrote it gives the same inputs, output
    and truth table as on the kit's CDL of the cell, and keeps every parasitic capacitor."""
    path, _ = extracted(kit, workdir, cell)
    name = HD + cell
    known = kit.devices()
    got = read_cells(path, [name], known)[0]
    ref = read_cells(ex.kit_files(kit, name).cdl, [name], known)[0]
    s = ex.summary(path, name)
    assert len(got.devices) == s.transistors and len(got.caps) == s.caps
    assert sum(c.farad for c in got.caps) == pytest.approx(s.farads, rel=1e-9)
    assert (got.inputs, got.output) == (ref.inputs, ref.output)
    assert truth_table(function(got), got.inputs) == truth_table(function(ref), ref.inputs)


# ---- planted faults in copies --------------------------------------------------------------
NAND2 = HD + "nand2_1"


def _line(text: str, pattern: str) -> str:
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, (pattern, found)
    return found[0]


def _swap_stack(text: str) -> str:
    """The n-stack's two gate nets swapped: A drives the device at VGND, B the one at Y."""
    top = _line(text, r"^X\S+ Y A a_\S+# VNB .*$")
    bottom = _line(text, r"^X\S+ a_\S+# B VGND VNB .*$")
    return text.replace(top, top.replace(" Y A ", " Y B ")).replace(bottom, bottom.replace("# B VGND", "# A VGND"))


def _gate_swapped(text: str) -> str:
    """One device's gate net A swapped for B."""
    top = _line(text, r"^X\S+ Y A a_\S+# VNB .*$")
    return text.replace(top, top.replace(" Y A ", " Y B "))


def _device_removed(text: str) -> str:
    """The p-device of input B removed."""
    return text.replace(_line(text, r"^X\S+ \S+ B \S+ VPB .*\n"), "")


@pytest.mark.parametrize("fault", [_swap_stack, _gate_swapped, _device_removed])
def test_planted_fault_fails_lvs_with_the_cell_named(kit, workdir, tmp_path, fault):
    """A copy of nand2_1's extracted netlist with a fault fails LVS, naming the cell and Netgen's report."""
    path, _ = extracted(kit, workdir, "nand2_1")
    bad = copy(path, tmp_path / "bad.spice", fault)
    with pytest.raises(CrellError, match=rf"cell {NAND2}: LVS against the kit's CDL failed.*{tmp_path}/{NAND2}\.lvs"):
        ex.lvs(kit, NAND2, bad, tmp_path)
    ex.lvs(kit, NAND2, path, tmp_path)          # the same folder, the netlist as extracted: passes


def test_one_planted_cell_among_the_rest_fails_alone(kit, workdir, tmp_path):
    """LVS over every cell with one device removed from a copy of a221oi_1's netlist: that cell
    alone fails, named; the others pass."""
    failed = []
    for cell in CELLS:
        path, _ = extracted(kit, workdir, cell)
        if cell == "a221oi_1":
            path = copy(path, tmp_path / "planted.spice", lambda t: re.sub(r"^X0 .*\n", "", t, count=1, flags=re.M))
        try:
            ex.lvs(kit, cell, path, tmp_path)
        except CrellError as e:
            failed.append(str(e))
    assert len(failed) == 1 and failed[0].startswith(f"cell {HD}a221oi_1: LVS against the kit's CDL failed")


def _width(text: str, factor: float) -> str:
    """nand2_1's n-device at Y with its width (0.65) times `factor`."""
    top = _line(text, r"^X\S+ Y A a_\S+# VNB .*$")
    return text.replace(top, top.replace(" w=0.65 ", f" w={0.65 * factor:.6g} "))


def test_kit_netgen_tolerance_is_the_one_tested(kit):
    """The kit's Netgen setup compares w and l of the devices the cells use within W_TOL (both circuits)."""
    text = ex.kit_files(kit, NAND2).netgen_setup.read_text()
    blocks = [b for b in text.split("set devices {}") if "lappend devices sky130_fd_pr__nfet_01v8\n" in b]
    assert len(blocks) == 1 and "lappend devices sky130_fd_pr__pfet_01v8_hvt\n" in blocks[0]
    assert blocks[0].count(f"tolerance {{w {W_TOL:g}}} {{l {W_TOL:g}}}") == 2


@pytest.mark.parametrize("factor", [1 + 0.9 * W_TOL, 1 - 0.9 * W_TOL])
def test_width_just_inside_the_tolerance_passes(kit, workdir, tmp_path, factor):
    """A device's width 0.9 of the kit's tolerance above or below the CDL's: LVS passes."""
    path, _ = extracted(kit, workdir, "nand2_1")
    ex.lvs(kit, NAND2, copy(path, tmp_path / "w.spice", lambda t: _width(t, factor)), tmp_path)


@pytest.mark.parametrize("factor", [1 + 1.1 * W_TOL, 1 - 1.1 * W_TOL])
def test_width_just_past_the_tolerance_fails(kit, workdir, tmp_path, factor):
    """A device's width 1.1 of the kit's tolerance above or below the CDL's: Netgen matches the
    circuits but finds property errors, and that fails."""
    path, _ = extracted(kit, workdir, "nand2_1")
    bad = copy(path, tmp_path / "w.spice", lambda t: _width(t, factor))
    with pytest.raises(CrellError, match=rf"cell {NAND2}: .*Circuits match uniquely\.; Property errors were found"):
        ex.lvs(kit, NAND2, bad, tmp_path)


# ---- missing and garbled inputs --------------------------------------------------------------
def _kit_without_mag(kit, tmp_path, cdl: bool = True) -> Kit:
    """The kit seen through links, its Magic views folder empty (and without its CDL folder
    if not `cdl`): everything else is the kit's."""
    root = tmp_path / kit.name
    ref = root / "libs.ref" / ex.LIB
    (ref / "mag").mkdir(parents=True)
    if cdl:
        (ref / "cdl").symlink_to(kit.root / "libs.ref" / ex.LIB / "cdl")
    (root / "libs.tech").symlink_to(kit.root / "libs.tech")
    return Kit(kit.name, root)


def test_missing_mag_fails_clearly(kit, tmp_path):
    """No layout view for the cell: an error naming the cell and the .mag path, before any tool runs."""
    nokit = _kit_without_mag(kit, tmp_path)
    mag = nokit.root / "libs.ref" / ex.LIB / "mag" / f"{NAND2}.mag"
    with pytest.raises(CrellError, match=rf"^cell {NAND2}: the kit has no layout view \(Magic \.mag\): {mag} not found$"):
        ex.extract(nokit, "nand2_1", tmp_path / "run")
    with pytest.raises(CrellError, match=rf"^cell {HD}nand2_99: the kit has no layout view"):
        ex.extract(kit, "nand2_99", tmp_path / "run")
    assert not list((tmp_path / "run").glob("*.spice"))


def test_magic_refuses_a_missing_mag(kit, tmp_path):
    """extract.tcl's own guard: Magic given a .mag that is not there stops with the reason, not an empty cell."""
    files = dataclasses.replace(ex.kit_files(kit, NAND2), mag=tmp_path / f"{NAND2}.mag")
    with pytest.raises(CrellError, match=rf"cell {NAND2}: Magic: no layout view {tmp_path}/{NAND2}\.mag \(log "):
        ex.magic_extract(kit, NAND2, files, tmp_path)
    assert not (tmp_path / f"{NAND2}.unchecked.spice").exists()


def _fake_tool(folder: Path, name: str, body: str) -> Path:
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    return tool


GARBLED = "Circuit 1 contains 4 devices\nFinal reslt: Circuits match uniquely.\n.\n"


def test_garbled_netgen_output_fails(kit, workdir, tmp_path, monkeypatch):
    """A Netgen whose report has no readable final result: an error naming the cell and the
    report; extract() leaves no <cell>.spice behind, only the unchecked netlist."""
    extracted(kit, workdir, "nand2_1")          # the real tools first: the fake one replaces them
    tool = _fake_tool(tmp_path / "bin", "netgen", f'for a; do last="$a"; done\nprintf "{GARBLED}" > "$last"')
    monkeypatch.setattr(ex, "NETGEN", str(tool))
    run = tmp_path / "run"
    with pytest.raises(CrellError, match=rf"^cell {NAND2}: 0 'Final result:' lines in Netgen's report, one "
                                         rf"expected; cannot read it \({run}/{NAND2}\.lvs; log {run}/{NAND2}\.netgen\.log\)$"):
        ex.extract(kit, "nand2_1", run)
    assert (run / f"{NAND2}.unchecked.spice").is_file()
    assert not (run / f"{NAND2}.spice").exists()


@pytest.mark.parametrize("text, said", [
    ("Final result: Circuits match correctly.\n.\n", "Circuits match correctly."),
    ("Final result: Circuits match uniquely.\nProperty errors were found.\n", "Property errors were found."),
    ("Final result: Netlists do not match.\n", "Netlists do not match."),
    ("Final result: \n", "(empty)"),
])
def test_verdict_other_than_a_unique_match_fails(text, said, tmp_path):
    """Each of Netgen's other final results fails, quoted."""
    with pytest.raises(CrellError, match=rf"cell {NAND2}: LVS against the kit's CDL failed, Netgen says: .*{re.escape(said)}"):
        ex.verdict(NAND2, text, tmp_path / "x.lvs")


@pytest.mark.parametrize("text", ["", "Final result: Circuits match uniquely.\n" * 2,
                                  "Circuits match uniquely.\n"])
def test_verdict_unreadable_fails(text, tmp_path):
    """No final result, or two: the report cannot be read, an error."""
    with pytest.raises(CrellError, match=rf"cell {NAND2}: \d 'Final result:' lines"):
        ex.verdict(NAND2, text, tmp_path / "x.lvs")


def test_verdict_unique_match_passes(tmp_path):
    """The one passing result, as Netgen writes it (its closing '.' after it)."""
    ex.verdict(NAND2, "Netlists match uniquely.\n\nFinal result: Circuits match uniquely.\n.\n", tmp_path / "x.lvs")


def test_stale_report_is_not_read(kit, workdir, tmp_path, monkeypatch):
    """A passing report from an earlier run in the folder, then a Netgen that writes none: an error."""
    path, _ = extracted(kit, workdir, "nand2_1")
    ex.lvs(kit, NAND2, path, tmp_path)
    assert (tmp_path / f"{NAND2}.lvs").is_file()
    monkeypatch.setattr(ex, "NETGEN", str(_fake_tool(tmp_path / "bin", "netgen", "exit 0")))
    with pytest.raises(CrellError, match=rf"cell {NAND2}: Netgen wrote no LVS report {tmp_path}/{NAND2}\.lvs"):
        ex.lvs(kit, NAND2, path, tmp_path)


@pytest.mark.parametrize("tool, body, said", [
    ("NETGEN", "exit 3", r"Netgen failed \(exit 3; log "),
    ("MAGIC", "exit 0", r"Magic stopped before the end of extract\.tcl \(log "),
    ("MAGIC", "echo CRELL-DONE", r"Magic wrote no netlist "),
    ("MAGIC", "exit 2", r"Magic failed \(exit 2; log "),
])
def test_tool_failure_fails(kit, tmp_path, monkeypatch, tool, body, said):
    """A tool that fails, stops early or writes nothing: an error naming the cell and the log."""
    # with a fake Netgen, Magic really runs and the fake gets its netlist
    monkeypatch.setattr(ex, tool, str(_fake_tool(tmp_path / "bin", tool.lower(), body)))
    with pytest.raises(CrellError, match=rf"^cell {NAND2}: {said}"):
        ex.extract(kit, "nand2_1", tmp_path / "run")
    assert not (tmp_path / "run" / f"{NAND2}.spice").exists()


def test_missing_tool_fails(kit, tmp_path, monkeypatch):
    """Magic not there: an error naming the cell and the log, not a Python traceback."""
    monkeypatch.setattr(ex, "MAGIC", str(tmp_path / "no_magic"))
    with pytest.raises(CrellError, match=rf"^cell {NAND2}: cannot run Magic \({tmp_path}/no_magic: .*; log "):
        ex.extract(kit, "nand2_1", tmp_path / "run")


def test_cell_missing_from_the_cdl_fails(kit, workdir, tmp_path):
    """The kit's CDL without the cell (a copy holding inv_1 alone): LVS cannot run, an error naming cell and CDL."""
    path, _ = extracted(kit, workdir, "nand2_1")
    nokit = _kit_without_mag(kit, tmp_path / "kit", cdl=False)
    cdl = nokit.root / "libs.ref" / ex.LIB / "cdl" / f"{ex.LIB}.cdl"
    cdl.parent.mkdir()
    inv = re.search(rf"^\.SUBCKT {HD}inv_1 .*?^\.ENDS.*?$", ex.kit_files(kit, NAND2).cdl.read_text(), re.M | re.S)
    cdl.write_text(inv.group(0) + "\n")
    files = dataclasses.replace(ex.kit_files(kit, NAND2), cdl=cdl)
    with pytest.raises(CrellError, match=rf"^cell {NAND2}: no \.subckt {NAND2} in the kit's CDL {cdl}$"):
        ex.lvs(nokit, NAND2, path, tmp_path, files)
    assert not (tmp_path / f"{NAND2}.lvs").exists()


def test_summary_refuses_other_elements(tmp_path):
    """An element neither a transistor nor a capacitor in an extracted netlist: an error naming the line."""
    p = tmp_path / "x.spice"
    p.write_text(f".subckt {NAND2} A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                 "C0 A Y 0.1f\nR0 A Y 10\n.ends\n")
    with pytest.raises(CrellError, match=rf"^{p}:4: 'R0' in {NAND2}: not a transistor or a capacitor$"):
        ex.summary(p, NAND2)
    p.write_text(f".subckt {NAND2} A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A Y 0.1f\n.ends\n")
    assert ex.summary(p, NAND2) == ex.Summary(1, 1, pytest.approx(0.1e-15))


# ---- the stress distances the CDL gives ------------------------------------------------------
def test_extracted_transistors_get_the_cdl_stress_distances(kit, workdir):
    """Magic writes no sa/sb/sd; after LVS every transistor carries the one set the kit's CDL
    gives the cell's transistors (0.265, 0.265, 0.28)."""
    path, _ = extracted(kit, workdir, "nand2_1")
    xs = [ln for ln in path.read_text().splitlines() if ln.startswith("X")]
    assert xs and all(ln.endswith(" sa=0.265 sb=0.265 sd=0.28") for ln in xs), xs


@pytest.mark.parametrize("change, words", [
    (lambda t: t.replace("sa=0.265", "sa=0.3", 1), "2 sets of sa/sb/sd, not one"),
    (lambda t: t.replace(" sd=0.28", "", 1), "gives no sd"),
])
def test_stress_distances_not_one_set_fail(tmp_path, change, words):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(change(".SUBCKT c A Y VGND VNB VPB VPWR\n"
                          "MM0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28\n"
                          "MM1 Y A VPWR VPB pfet_01v8_hvt w=1 l=0.15 sa=0.265\n+ sb=0.265 sd=0.28\n.ENDS\n"))
    with pytest.raises(CrellError) as e:
        ex.stress("c", cdl)
    assert words in str(e.value) and ("c" in str(e.value))
