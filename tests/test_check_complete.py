"""`crell check` holds its rows to the cell's entries, without ngspice: committed sample
libraries (samples/sky130) with a leakage_power group, a timing group or a table removed,
through the planning and the verdict, against measurements equal to the sample's own
values.  Each removal fails naming the cell and the state or arc; no cell is an error."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from crell.checks import check, direct, entries
from crell.checks.check import Job, Measured, lookup
from crell.checks.liberty import TABLES, CheckError, read
from crell.checks.logic import parse, state_text, states

from conftest import CASES, ROOT

SAMPLES = ROOT / "samples" / "sky130"
NAND2 = SAMPLES / "crell_nand2__tt_025C_1v80.lib"
XOR2 = SAMPLES / "crell_xor2__tt_025C_1v80.lib"
NETS = [CASES / "crell_nand2.spice", CASES / "crell_xor2.spice"]
MT = 1.5e-9             # the samples' max_transition, the kit header's default_max_transition


def _fake(job: Job, truth_path: Path) -> Measured:
    """The deck's measurement as the unedited sample states it: every state's leakage, every
    instance's edge at every point from the sample's tables, transitions at max_capacitance
    1 % under max_transition."""
    truth = read(truth_path).cells[job.cell.name]
    leak = {}
    if job.leakage:
        for when, value in truth.leakage:
            f, _ = parse(when)
            leak.update({state_text(truth.inputs, s): value for s in states(truth.inputs) if f(s)})
    edges, maxcap = [], []
    for inst in direct.select(job.cell, job.pins, job.part):
        g = next(g for g in truth.timing if g.related_pin == inst.pin and g.sense == inst.sense)
        up = inst.up == (inst.sense == "positive_unate")
        d, t = ("cell_rise", "rise_transition") if up else ("cell_fall", "fall_transition")
        for pt in job.points:
            edges.append(direct.Edge(inst, pt, up, lookup(g.tables[d], pt.slew, pt.load),
                                     lookup(g.tables[t], pt.slew, pt.load)))
        maxcap += [direct.Edge(inst, pt, up, 0.0, 0.99 * MT) for pt in job.maxcap]
    return Measured(leak, edges, maxcap, Path("deck.sp"))


def _fake_other(ej: entries.EntryJob, truth_path: Path) -> entries.EntryMeasured:
    """The other entries' deck as the unedited sample states them: every state's output at
    the rail its function gives, every pin edge's charge its written rise or fall
    capacitance, the output moving in the sense the function gives."""
    truth = read(truth_path).cells[ej.cell.name]
    f, _ = parse(truth.function)
    vdd = ej.lib.vdd
    levels = {state_text(truth.inputs, s): vdd * f(s) for s in states(truth.inputs)}
    charges = [entries.Charge(i, truth.capacitance[i.pin]["rise_capacitance" if i.up else "fall_capacitance"],
                              i.up == (i.sense == "positive_unate")) for i in direct.instances(ej.cell)]
    return entries.EntryMeasured(levels, charges, Path("entries.sp"))


def _verdict(path: Path, truth: Path, points: int = 2, measured=None):
    jobs = check.plan([path], NETS, lambda process: "", points)
    got = [(measured or _fake)(j, truth) for j in jobs]
    other = [(ej, _fake_other(ej, truth)) for ej in entries.plan([path], NETS, lambda process: "")]
    return check.verdict(jobs, got, MT, other)


def _group(text: str, start: int) -> tuple[int, int]:
    """(start, end) of the brace-balanced group whose header begins at `start`, with its line."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            line0 = text.rindex("\n", 0, start) + 1
            return line0, text.index("\n", k) + 1
    raise AssertionError("unbalanced")


def _without(text: str, pattern: str) -> str:
    """The text without the group whose header and first lines match `pattern` (exactly one)."""
    hits = list(re.finditer(pattern, text))
    assert len(hits) == 1, (pattern, len(hits))
    a, b = _group(text, hits[0].start())
    return text[:a] + text[b:]


def _copy(tmp_path: Path, src: Path, text: str) -> Path:
    p = tmp_path / src.name
    p.write_text(text)
    return p


@pytest.mark.parametrize("sample", [NAND2, XOR2])
def test_the_samples_pass_with_every_row(sample):
    """The unedited sample against its own values: every row passes, and there is one per
    state (each gate), per sensitised arc, table and point, and per limit."""
    rows = _verdict(sample, sample)
    assert rows and all(r.ok for r in rows), [r.line() for r in rows if not r.ok]
    cell = read(sample).cells[sample.name.split("__")[0]]
    arcs = {(t.pin, t.sense) for t in direct.instances(cell)}
    n = len(cell.inputs)
    count = lambda e, gate="headline": sum(r.entry == e and r.gate == gate for r in rows)
    assert count("leakage_power") == count("leakage_power", "tight") == 2 ** n
    assert all(count(k) == len(arcs) * 2 for k in TABLES)
    assert count("max_capacitance") == count("max_transition") == count("cell_leakage_power") == 1


@pytest.mark.parametrize("when, state", [("!A&!B", "00"), ("!A&B", "01"), ("A&!B", "10"), ("A&B", "11")])
def test_a_removed_leakage_group_fails_naming_its_state(tmp_path, when, state):
    lib = _copy(tmp_path, NAND2, _without(NAND2.read_text(), rf'leakage_power \(\) {{\s*value : [^;]+;\s*when : "{when}";'))
    assert len(read(lib).cells["crell_nand2"].leakage) == 3
    bad = [r for r in _verdict(lib, NAND2) if not r.ok]
    assert [(r.cell, r.entry, r.where) for r in bad] == [("crell_nand2", "leakage_power", f"state AB={state}"),
                                                         ("crell_nand2", "when", f"state AB={state}")], \
        [r.line() for r in bad]
    assert all("no leakage_power group" in r.line() for r in bad)


def test_no_leakage_group_at_all_fails_every_state(tmp_path):
    """A cell with no leakage_power group: each of its 4 states a miss (not a pass)."""
    text = NAND2.read_text()
    for when in ("!A&!B", "!A&B", "A&!B", "A&B"):
        text = _without(text, rf'leakage_power \(\) {{\s*value : [^;]+;\s*when : "{when}";')
    lib = _copy(tmp_path, NAND2, text)
    assert read(lib).cells["crell_nand2"].leakage == []
    bad = [r for r in _verdict(lib, NAND2) if not r.ok]
    assert sorted((r.where, r.entry) for r in bad) == [(f"state AB={s}", e) for s in ("00", "01", "10", "11")
                                                       for e in ("leakage_power", "when")], [r.line() for r in bad]
    assert {r.cell for r in bad} == {"crell_nand2"}


def test_an_unmeasured_state_fails_naming_it():
    """A measurement that lacks state 10: that state's row and the mean miss, naming it."""
    def short(job, truth):
        m = _fake(job, truth)
        return dataclasses.replace(m, leakage={k: v for k, v in m.leakage.items() if k != "10"})
    bad = [r for r in _verdict(NAND2, NAND2, measured=short) if not r.ok]
    assert {r.entry for r in bad} == {"leakage_power", "cell_leakage_power"}, [r.line() for r in bad]
    assert all("10" in r.line() and "not measured" in r.line() for r in bad)


@pytest.mark.parametrize("sample, pin, sense", [(NAND2, "B", "negative_unate"), (NAND2, "A", "negative_unate"),
                                                (XOR2, "A", "positive_unate"), (XOR2, "B", "negative_unate")])
def test_a_removed_timing_group_fails_naming_the_arc(tmp_path, sample, pin, sense):
    """The arc with no group is a miss naming it (its 4 tables at the 2 points unchecked), and
    the edges measured on it are named as belonging to no group; nothing else fails."""
    text = _without(sample.read_text(), rf'timing \(\) {{\s*related_pin : "{pin}";\s*timing_sense : {sense};')
    lib = _copy(tmp_path, sample, text)
    bad = [r for r in _verdict(lib, sample) if not r.ok]
    cell = sample.name.split("__")[0]
    assert {r.cell for r in bad} == {cell} and {r.entry for r in bad} == {"timing_sense"}, [r.line() for r in bad]
    arc = [r for r in bad if r.where == f"pin {pin} {sense}"]
    assert len(arc) == 1 and "4 tables at 2 points unchecked" in arc[0].why, [r.line() for r in bad]
    assert all(r.where.startswith(f"pin {pin}") for r in bad)
    # the measured edges with no group are named too
    assert any(r.where == f"pin {pin}" and "no timing group with related_pin" in r.why for r in bad)


@pytest.mark.parametrize("table", TABLES)
def test_a_removed_table_fails_naming_the_arc(tmp_path, table):
    text = NAND2.read_text()
    at = re.search(r'related_pin : "B";', text).start()
    a, b = _group(text, text.index(f"{table} (", at))
    lib = _copy(tmp_path, NAND2, text[:a] + text[b:])
    with pytest.raises(CheckError, match=rf"{re.escape(str(lib))}:\d+: cell crell_nand2 timing related_pin B "
                                         rf"negative_unate: no {table} table") as e:
        _verdict(lib, NAND2)
    n = int(re.search(r"\.lib:(\d+):", str(e.value)).group(1))
    assert (text[:a] + text[b:]).splitlines()[n - 1].strip() == "timing () {"      # the group's line


def test_fewer_rows_than_entries_fail():
    """unchecked() on the rows with some taken out: one MISS per missing state, arc table and
    point, and limit, each named; with all rows, none."""
    jobs = check.plan([NAND2], NETS, lambda process: "", 2)
    (job, m), = check.merged(jobs, [_fake(j, NAND2) for j in jobs])
    rows = check.leakage_rows(job, m) + check.timing_rows(job, m) + check.limit_rows(job, m, MT)
    assert check.unchecked(job, rows) == []
    kept = [r for r in rows if not (r.entry == "leakage_power" and "AB=01" in r.where)
            and not (r.entry == "cell_fall" and r.where.startswith("A "))
            and r.entry not in ("max_capacitance", "cell_leakage_power")]
    got = check.unchecked(job, kept)
    assert all(not r.ok and r.cell == "crell_nand2" for r in got)
    assert sorted((r.entry, r.where.split(" slew")[0]) for r in got) == [
        ("cell_fall", "A negative_unate"), ("cell_fall", "A negative_unate"), ("cell_leakage_power", ""),
        ("leakage_power", "state AB=01"), ("max_capacitance", "pin Y")]


def test_max_capacitance_without_max_transition_is_a_miss():
    """max_capacitance written, no max_transition on the pin or in the library: both limits
    are misses (the transition at max_capacitance has nothing to be held to)."""
    jobs = check.plan([NAND2], NETS, lambda process: "", 1)
    job = dataclasses.replace(jobs[0], cell=dataclasses.replace(jobs[0].cell, max_transition=None),
                              lib=dataclasses.replace(jobs[0].lib, default_max_transition=None))
    rows = check.limit_rows(job, _fake(jobs[0], NAND2), MT)
    assert {r.entry: r.ok for r in rows} == {"max_transition": False, "max_capacitance": False}


def test_an_empty_library_fails(tmp_path):
    text = NAND2.read_text()
    a, b = _group(text, text.index('cell ("crell_nand2")'))
    lib = _copy(tmp_path, NAND2, text[:a] + text[b:])
    with pytest.raises(CheckError, match=rf"{re.escape(str(lib))}: no cell group"):
        _verdict(lib, NAND2)


def test_no_cell_to_check_fails(tmp_path):
    """No library (so no cell): an error, never an empty pass."""
    with pytest.raises(CheckError, match="no cell to check"):
        check.verdict([], [], MT, [])
    header = tmp_path / "kit.lib"
    header.write_text('library (k) {\n  time_unit : "1ns";\n  default_max_transition : 1.5;\n  cell ("x") {\n')
    kit = SimpleNamespace(cell_liberty=header, full_lib=tmp_path / "none.lib")
    with pytest.raises(CheckError, match="no cell to check"):
        check.check([], NETS, kit)
