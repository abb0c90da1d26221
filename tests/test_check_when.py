"""`crell check`'s rows of each timing group's `when` and `sdf_cond` (check.timing_when_rows),
judged by the check's own logic against the written `function`, without ngspice.

The rule: a group's `when` holds at exactly the side states (the other inputs' levels) where
the function sensitises its related_pin in its timing_sense; a pin with two groups and no
`when` is a miss (OpenSTA's write_sdf then writes their IOPATHs without COND and read_sdf puts
one's delays on both arcs); a pin's only group may go without one, or carry one that holds at
exactly its sensitising side states (one that also holds where the pin moves nothing is a
miss).  `sdf_cond` is written exactly where `when` is and equals it in every input state.

Just inside: the committed XOR2 samples, an sdf_cond in another form of the same condition, a
unate pin's exact when.  Just past: when swapped between a pin's two groups, a when at a wrong
side state, an sdf_cond that differs from its when, an sdf_cond missing.  Garbled: an error
naming file and line, one line through the CLI.  Each planted edit is in a copy whose first
line says it is a deliberate test bug."""
from __future__ import annotations

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crell.checks import check, entries
from crell.checks.check import entry_rows, entry_unchecked, timing_when_rows
from crell.checks.liberty import CheckError, read
from crell.checks.logic import LogicError, parse, parse_sdf, states
from crell.liberty.write import sdf_cond, timing_when

from conftest import CASES, ROOT
from test_check_complete import _verdict
from test_check_entries import _fake

SAMPLES = ROOT / "samples" / "sky130"
XOR2 = SAMPLES / "crell_xor2__tt_025C_1v80.lib"
NAND2 = SAMPLES / "crell_nand2__tt_025C_1v80.lib"
NETS = [CASES / "crell_nand2.spice", CASES / "crell_xor2.spice"]
XOR2S = [XOR2, SAMPLES / "crell_xor2__tt_125C_1v80.lib", *sorted((SAMPLES / "family").glob("crell_xor2_*.lib"))]
# XOR2's groups as written: (related_pin, timing_sense, when, sdf_cond)
WRITTEN = [("A", "positive_unate", "!B", "B==1'b0"), ("A", "negative_unate", "B", "B==1'b1"),
           ("B", "positive_unate", "!A", "A==1'b0"), ("B", "negative_unate", "A", "A==1'b1")]
KEEP = object()


def _job(path: Path) -> entries.EntryJob:
    jobs = entries.plan([path], NETS + [CASES / "orders" / f"{path.name.split('__')[0]}.spice"]
                        if "family" in str(path) else NETS, lambda process: "")
    assert len({j.cell.name for j in jobs}) == 1
    return dataclasses.replace(jobs[0], pins=None, part=(0, 1), truth=True)     # the cell's decks merged


def _bad(rows) -> list[tuple]:
    return sorted(((r.entry, r.item[1:]) for r in rows if not r.ok), key=str)


def _group_at(text: str, pin: str, sense: str) -> int:
    hits = [m.start() for m in re.finditer(rf'related_pin : "{pin}";\n\s*timing_sense : {sense};', text)]
    assert len(hits) == 1, (pin, sense, len(hits))
    return hits[0]


def _cond(text: str, pin: str, sense: str, when=KEEP, sdf=KEEP) -> str:
    """The text with the when and sdf_cond lines of the (pin, sense) group set (None: removed)."""
    a = _group_at(text, pin, sense)
    b = text.index("cell_rise (", a)
    head = text[a:b]
    for name, value in (("when", when), ("sdf_cond", sdf)):
        if value is KEEP:
            continue
        head, n = re.subn(rf"^(\s*){name} : [^\n]*\n",
                          (lambda m: f'{m.group(1)}{name} : "{value}";\n') if value is not None else "",
                          head, count=1, flags=re.M)
        assert n == 1, (pin, sense, name)
    return text[:a] + head + text[b:]


def _planted(tmp_path: Path, src: Path, text: str, what: str) -> Path:
    """A copy of `src` holding `text`, its first line naming the deliberate test bug."""
    p = tmp_path / src.name
    p.write_text(f"/* deliberate test bug: {what} */\n{text}")
    return p


def _rows(path: Path):
    ej = _job(path)
    return timing_when_rows(ej)


# ---- the writer's conditions, read back by the check's own parsers --------------------------------
@pytest.mark.parametrize("sides, when, sdf", [
    ((("B", 0),), "!B", "B==1'b0"),
    ((("B", 1),), "B", "B==1'b1"),
    ((("A", 1), ("C", 0)), "A&!C", "A==1'b1 && C==1'b0"),
])
def test_writer_one_side_state(sides, when, sdf):
    assert timing_when((sides,)) == when and sdf_cond((sides,)) == sdf


def test_writer_several_side_states_equal_under_the_checks_parsers():
    """The OR of ANDs in both forms; the check's two parsers agree on it in every state."""
    sides = ((("A", 1), ("C", 0)), (("A", 0), ("C", 1)), (("A", 1), ("C", 1)))
    w, c = timing_when(sides), sdf_cond(sides)
    assert w == "(A&!C)|(!A&C)|(A&C)"
    assert c == "(A==1'b1 && C==1'b0) || (A==1'b0 && C==1'b1) || (A==1'b1 && C==1'b1)"
    (f, fn), (g, gn) = parse(w), parse_sdf(c)
    assert fn == gn == {"A", "C"}
    assert [f(s) for s in states(["A", "C"])] == [g(s) for s in states(["A", "C"])] == [False, True, True, True]


@pytest.mark.parametrize("text, ok", [
    ("B==1'b0", True), ("B == 1'b0", True), ("!B", True), ("~B", True), ("B!=1'b1", True), ("(B==1'b0)", True),
    ("B=='b0", True), ("B==0", True), ("B=1'b0", False), ("B==1'b2", False), ("B==1'b0 &&", False),
    ("(B==1'b0", False), ("B & C", False), ("", False), ("B==1'b01", False),
])
def test_sdf_parser(text, ok):
    if ok:
        f, names = parse_sdf(text)
        assert names == {"B"} and [f({"B": b}) for b in (False, True)] == [True, False]
    else:
        with pytest.raises(LogicError, match=re.escape(f"'{text}': ")):
            parse_sdf(text)


def test_unate_pins_carry_no_condition():
    """The committed samples of unate cells: no timing group has a when or sdf_cond."""
    for p in SAMPLES.rglob("*.lib"):
        if "xor2" in p.name:
            continue
        for c in read(p).cells.values():
            assert all(g.when is None and g.sdf_cond is None for g in c.timing), p


# ---- just inside ---------------------------------------------------------------------------------
@pytest.mark.parametrize("lib", XOR2S, ids=lambda p: p.name)
def test_written_xor2_passes(lib):
    """Every XOR2 sample as written: its four groups' conditions read back, 8 rows, all ok."""
    ej = _job(lib)
    assert [(g.related_pin, g.sense, g.when, g.sdf_cond) for g in ej.cell.timing] == WRITTEN
    rows = timing_when_rows(ej)
    assert [r.item for r in rows] == [x for i in range(4) for x in (("when", "timing", i), ("sdf_cond", i))]
    assert all(r.ok for r in rows), [r.line() for r in rows if not r.ok]


def test_the_rows_say_what_they_found():
    rows = _rows(XOR2)
    assert rows[0].line() == ("ok   tt_025C_1v80 crell_xor2 when pin A positive_unate (timing group 1): when '!B' "
                              "holds at B=0, where the function sensitises A positive_unate")
    assert rows[1].line() == ("ok   tt_025C_1v80 crell_xor2 sdf_cond pin A positive_unate (timing group 1): "
                              "sdf_cond \"B==1'b0\" equals when '!B'")


@pytest.mark.parametrize("sdf", ["!B", "B!=1'b1", "~(B==1'b1)", "(B==1'b0)", "B==1'b0 || B==1'b0"])
def test_sdf_cond_in_another_form_passes(tmp_path, sdf):
    lib = _planted(tmp_path, XOR2, _cond(XOR2.read_text(), "A", "positive_unate", sdf=sdf), f"sdf_cond {sdf}")
    assert _bad(_rows(lib)) == []


@pytest.mark.parametrize("when, sdf, bad", [
    ("B", "B==1'b1", []),                                           # exactly A's sensitising side state
    (None, None, []),                                               # no condition: the pin's only group
    ("1", "1'b1", [("when", ("timing", 0))]),                       # also where A moves nothing (B=0)
    ("!B", "B==1'b0", [("when", ("timing", 0))]),                   # where A moves nothing only
    ("B", None, [("sdf_cond", (0,))]),
    (None, "B==1'b1", [("sdf_cond", (0,))]),
])
def test_unate_pin_with_a_when(tmp_path, when, sdf, bad):
    """NAND2's A (sensitised at B=1 only) given a when: passes where it holds at exactly B=1."""
    text = NAND2.read_text()
    a = text.index("timing_type : combinational;\n", _group_at(text, "A", "negative_unate"))
    a = text.index("\n", a) + 1
    lines = "".join(f'        {k} : "{v}";\n' for k, v in (("when", when), ("sdf_cond", sdf)) if v is not None)
    lib = _planted(tmp_path, NAND2, text[:a] + lines + text[a:], f"A's group given when {when} sdf_cond {sdf}")
    ej = _job(lib)
    assert (ej.cell.timing[0].when, ej.cell.timing[0].sdf_cond) == (when, sdf)
    rows = timing_when_rows(ej)
    assert _bad(rows) == bad, [r.line() for r in rows if not r.ok]


def test_non_unate_group_with_a_when_over_every_side_state():
    """One non_unate group per XOR2 pin: no when passes (each the pin's only group); a when
    holding at both of B's levels passes; one at B=1 only misses."""
    ej = _job(XOR2)
    g = ej.cell.timing
    for when, sdf, bad in ((None, None, []), ("B|!B", "B==1'b1 || B==1'b0", []),
                           ("B", "B==1'b1", [("when", ("timing", 0))])):
        a = dataclasses.replace(g[0], sense="non_unate", when=when, sdf_cond=sdf)
        b = dataclasses.replace(g[2], sense="non_unate", when=None, sdf_cond=None)
        rows = timing_when_rows(dataclasses.replace(ej, cell=dataclasses.replace(ej.cell, timing=[a, b])))
        assert _bad(rows) == bad, [r.line() for r in rows if not r.ok]


# ---- just past -----------------------------------------------------------------------------------
def _swap_lines(text: str, pin: str, name: str) -> str:
    """The text with `name`'s line of pin's two groups swapped."""
    a, b = _group_at(text, pin, "positive_unate"), _group_at(text, pin, "negative_unate")
    get = lambda at: re.search(rf"{name} : [^\n]*", text[at:]).group(0)
    x, y = get(a), get(b)
    return _cond(_cond(text, pin, "positive_unate", **{"when" if name == "when" else "sdf": _val(y)}),
                 pin, "negative_unate", **{"when" if name == "when" else "sdf": _val(x)})


def _val(line: str) -> str:
    return line.split(" : ", 1)[1].rstrip(";").strip('"')


@pytest.mark.parametrize("pin", ["A", "B"])
def test_when_swapped_between_a_pins_groups_fails(tmp_path, pin):
    """when alone swapped: both groups' when and sdf_cond rows miss; when and sdf_cond swapped
    together: both when rows miss; nothing else."""
    text = _swap_lines(XOR2.read_text(), pin, "when")
    k = 0 if pin == "A" else 2
    rows = _rows(_planted(tmp_path, XOR2, text, f"pin {pin}'s two groups' when swapped"))
    assert _bad(rows) == sorted([("when", ("timing", k)), ("when", ("timing", k + 1)), ("sdf_cond", (k,)),
                                 ("sdf_cond", (k + 1,))], key=str), [r.line() for r in rows if not r.ok]
    other = "B" if pin == "A" else "A"
    why = next(r.why for r in rows if r.item == ("when", "timing", k))
    assert why == (f"holds at {other}=1; does not hold at {other}=0; the function sensitises {pin} positive_unate "
                   f"at {other}=0")
    text = _swap_lines(text, pin, "sdf_cond")
    rows = _rows(_planted(tmp_path, XOR2, text, f"pin {pin}'s two groups' when and sdf_cond swapped"))
    assert _bad(rows) == [("when", ("timing", k)), ("when", ("timing", k + 1))], [r.line() for r in rows if not r.ok]


@pytest.mark.parametrize("when, sdf, why", [
    ("B", "B==1'b1", "holds at B=1; does not hold at B=0; the function sensitises A positive_unate at B=0"),
    ("B|!B", "B==1'b1 || B==1'b0", "holds at B=1; the function sensitises A positive_unate at B=0"),
    ("B&!B", "B==1'b1 && B==1'b0", "holds at no side state; the function sensitises A positive_unate at B=0"),
    ("!A", "A==1'b0", "names A, the group's own related_pin"),
    ("!B&C", "B==1'b0 && C==1'b1", "names C, not an input pin"),
])
def test_when_at_a_wrong_side_state_fails(tmp_path, when, sdf, why):
    """A's positive_unate group (sensitised at B=0) with a when (and its equal sdf_cond) holding
    elsewhere, or naming a pin it may not: that when row misses, naming why."""
    text = _cond(XOR2.read_text(), "A", "positive_unate", when=when, sdf=sdf)
    rows = _rows(_planted(tmp_path, XOR2, text, f"A positive_unate when {when}"))
    bad = [r for r in rows if not r.ok]
    assert [r.item for r in bad] == [("when", "timing", 0)] + [("sdf_cond", 0)] * ("C" in when), \
        [r.line() for r in bad]
    assert bad[0].why == why and bad[0].where == f"pin A positive_unate (timing group 1) when '{when}'"


@pytest.mark.parametrize("sdf, why", [
    ("B==1'b1", "differs from when '!B' at B=0, B=1"),
    ("B==1'b0 || A==1'b1", "differs from when '!B' at A=1 B=1"),
    ("B==1'b0 && A==1'b0", "differs from when '!B' at A=1 B=0"),
    ("C==1'b0", "names C, not an input pin"),
])
def test_sdf_cond_disagreeing_with_when_fails(tmp_path, sdf, why):
    text = _cond(XOR2.read_text(), "A", "positive_unate", sdf=sdf)
    rows = _rows(_planted(tmp_path, XOR2, text, f"A positive_unate sdf_cond {sdf}"))
    bad = [r for r in rows if not r.ok]
    assert [(r.item, r.why) for r in bad] == [(("sdf_cond", 0), why)], [r.line() for r in bad]
    assert bad[0].line() == (f"MISS tt_025C_1v80 crell_xor2 sdf_cond pin A positive_unate (timing group 1) "
                             f"sdf_cond \"{sdf}\": {why}")


def test_sdf_cond_missing_fails(tmp_path):
    text = _cond(XOR2.read_text(), "B", "negative_unate", sdf=None)
    rows = _rows(_planted(tmp_path, XOR2, text, "B negative_unate without sdf_cond"))
    bad = [r for r in rows if not r.ok]
    assert [(r.item, r.why) for r in bad] == [(("sdf_cond", 3), "no sdf_cond beside when 'A': OpenSTA's write_sdf "
                                                                "writes this group's IOPATH without a COND")]


def test_when_missing_fails(tmp_path):
    """A's positive group without its when (its sdf_cond kept): the when row misses (two groups)
    and the sdf_cond row (no when to stand beside)."""
    text = _cond(XOR2.read_text(), "A", "positive_unate", when=None)
    rows = _rows(_planted(tmp_path, XOR2, text, "A positive_unate without when"))
    assert {r.item: r.why for r in rows if not r.ok} == {
        ("when", "timing", 0): "no when: pin A has 2 timing groups, and without a when (and its sdf_cond) SDF cannot "
                               "tell their IOPATHs apart",
        ("sdf_cond", 0): "sdf_cond \"B==1'b0\" without a when (Liberty gives it to a group with a when)"}


def test_two_groups_without_any_condition_fail(tmp_path):
    """XOR2 as written before groups had conditions: every when row misses, no sdf_cond row."""
    text = XOR2.read_text()
    for pin, sense, _, _ in WRITTEN:
        text = _cond(text, pin, sense, when=None, sdf=None)
    rows = _rows(_planted(tmp_path, XOR2, text, "no when or sdf_cond"))
    assert _bad(rows) == [("when", ("timing", i)) for i in range(4)], [r.line() for r in rows if not r.ok]


def test_through_the_verdict_only_the_condition_rows_fail(tmp_path):
    """The whole verdict (measurements the sample's own values) on XOR2 with A's whens swapped:
    the when and sdf_cond rows of A's groups fail, no other row."""
    lib = _planted(tmp_path, XOR2, _swap_lines(XOR2.read_text(), "A", "when"), "A's whens swapped")
    bad = [r for r in _verdict(lib, XOR2) if not r.ok]
    assert sorted((r.entry, r.item) for r in bad) == [("sdf_cond", ("sdf_cond", 0)), ("sdf_cond", ("sdf_cond", 1)),
                                                      ("when", ("when", "timing", 0)), ("when", ("when", "timing", 1))]


def test_every_group_has_its_condition_rows():
    """entry_unchecked holds the when and sdf_cond rows to the groups: all there, none; one
    taken out, a MISS naming it."""
    ej = _job(XOR2)
    rows = entry_rows(ej, _fake(ej))
    assert all(r.ok for r in rows) and entry_unchecked(ej, rows) == []
    for item in (("when", "timing", 2), ("sdf_cond", 1)):
        got = entry_unchecked(ej, [r for r in rows if r.item != item])
        assert [(r.item, r.ok, r.why) for r in got] == [(item, False, "no row checks it")]
    assert check.BOUNDS["sdf_cond"] and "timing group's when" in check.BOUNDS["when"]


# ---- garbled ----------------------------------------------------------------------------------------
GARBLED = [     # (the group, the entry, garbled, the error after "FILE:LINE: cell crell_xor2 ")
    (("A", "positive_unate"), "when", "!B&&", "timing group 1 when: '!B&&': unexpected '&'"),
    (("A", "negative_unate"), "when", "(B", "timing group 2 when: '(B': ends too soon"),
    (("B", "positive_unate"), "sdf_cond", "A=1'b0", "timing group 3 sdf_cond: 'A=1'b0': unexpected '=1'b0'"),
    (("B", "negative_unate"), "sdf_cond", "A==1'b1 &&", "timing group 4 sdf_cond: 'A==1'b1 &&': ends too soon"),
    (("B", "negative_unate"), "sdf_cond", "A==2", "timing group 4 sdf_cond: 'A==2': unexpected '2'"),
]


def _garbled(tmp_path, group, entry, bad):
    text = _cond(XOR2.read_text(), *group, **{"when" if entry == "when" else "sdf": bad})
    lib = _planted(tmp_path, XOR2, text, f"{entry} garbled")
    return lib, lib.read_text()


@pytest.mark.parametrize("group, entry, bad, msg", GARBLED)
def test_garbled_condition_is_an_error_naming_file_and_line(tmp_path, group, entry, bad, msg):
    lib, text = _garbled(tmp_path, group, entry, bad)
    with pytest.raises(CheckError) as e:
        read(lib)
    assert re.fullmatch(rf"{re.escape(str(lib))}:\d+: cell crell_xor2 {re.escape(msg)}", str(e.value)), str(e.value)
    n = int(re.search(r"\.lib:(\d+): ", str(e.value)).group(1))
    assert text.splitlines()[n - 1].strip() == f'{entry} : "{bad}";'


@pytest.mark.parametrize("group, entry, bad, msg", GARBLED[:1] + GARBLED[2:3])
def test_garbled_condition_through_the_cli_is_one_line(tmp_path, group, entry, bad, msg):
    lib, text = _garbled(tmp_path, group, entry, bad)
    p = subprocess.run([sys.executable, "-m", "crell.cli", "check", str(lib), "--netlist", str(NETS[1])],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 1 and p.stdout == "" and len(p.stderr.splitlines()) == 1, p.stderr
    assert p.stderr.startswith(f"crell: error: {lib}:") and p.stderr.rstrip().endswith(msg), p.stderr
