"""The block proof in CI (crell block, crell.reports.proof): the least-leaky orders of
`crell reorder`'s findings mapped into tests/cases/addcmp.v and reqgate.v, three vectors
each, at 25 and 125 C, by fresh ngspice runs; OpenSTA's standby leakage from the Liberty
against the whole block per vector and per instance.  Planted: `when` swaps on copies of a
used cell's Liberty, caught on the instances in those states by value.  The input errors of
`crell block`, each one line and a non-zero exit, nothing in OUT overwritten.
"""
from __future__ import annotations

import json
import re
from collections import Counter
from pathlib import Path

import pytest

from crell.cli import main
from crell.reports import proof

from conftest import CASES, ROOT

FINDINGS = ROOT / "reports" / "findings.json"
COMMITTED = ROOT / "reports" / "proof.md"


@pytest.fixture(scope="module")
def run(kit, fresh_cache, tmp_path_factory):
    out = tmp_path_factory.mktemp("proof")
    res = proof.run_proof(kit, FINDINGS, out, jobs=2, command="tests/test_block.py")
    for corner, blocks in res.items():
        for top, d in blocks.items():
            for name, v in d["vectors"].items():
                t, w = v["total"], v["worst_instance"]
                print(f"\nFIGURE block {corner} {top} {name}: OpenSTA {t['sta_W']:.6g} W, ngspice {t['spice_W']:.6g} W "
                      f"({t['error']:+.4%}); worst instance {w['cell']} {w['state']} {w['error']:+.3%}")
    return out, res


def test_least_leaky_orders_come_from_reorder():
    """The block's library: the standard flavour's `best_any` of each function, per corner."""
    data = json.loads(FINDINGS.read_text())
    k = data["columns"]["answer"].index("best_any")
    picks = proof.least_leaky(FINDINGS)
    assert set(picks) == {"tt_025C_1v80", "tt_125C_1v80"}
    for corner, got in picks.items():
        assert sorted(got) == sorted(proof.FUNCTIONS)
        for e in data["cells"]:
            f = e["reference"].removeprefix("crell_")
            if f in proof.FUNCTIONS:
                assert got[f] == f"{e['reference']}_{e['corners'][corner]['answer'][k]}"


def test_proof_within_every_gate(run):
    _, res = run
    assert set(res) == {"tt_025C_1v80", "tt_125C_1v80"}
    for corner, blocks in res.items():
        assert set(blocks) == {"addcmp", "reqgate"}
        for top, d in blocks.items():
            assert list(d["vectors"]) == ["zeros", "ones", "mixed"]
            for name, v in d["vectors"].items():
                assert v["total"]["ok"] and v["missed_instances"] == 0 and v["worst_level"]["ok"], (corner, top, name, v)
                assert abs(v["total"]["error"]) <= 0.10 and abs(v["worst_instance"]["error"]) <= 0.02 or \
                    abs(v["worst_instance"]["sta_W"] - v["worst_instance"]["spice_W"]) <= 1e-15
            assert d["ok"]


def test_every_reordered_function_is_used(run):
    """addcmp leaves some functions out; reqgate uses what it leaves (OAI311): together they
    use every least-leaky order, and each vector's totals differ."""
    _, res = run
    picks = proof.least_leaky(FINDINGS)
    for corner, blocks in res.items():
        used = {c for d in blocks.values() for c in d["cells"]}
        assert set(picks[corner].values()) <= used, (corner, set(picks[corner].values()) - used)
        for d in blocks.values():
            totals = [v["total"]["spice_W"] for v in d["vectors"].values()]
            assert len(set(totals)) == 3 and len({v["bits"] for v in d["vectors"].values()}) == 3


def test_sdc_is_the_specification(run):
    """Each vector's SDC: the corner's operating conditions, one set_case_analysis per primary
    input bit with the vector's value, no clock and nothing else."""
    out, res = run
    for corner, blocks in res.items():
        for top, d in blocks.items():
            mapped = (out / corner / top / "mapped.v").read_text()
            bits = _input_bits(mapped, top)
            for name, v in d["vectors"].items():
                text = (out / corner / top / "sdc" / f"{name}.sdc").read_text()
                cmds = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
                assert cmds[0] == f"set_operating_conditions {corner}"
                assert cmds[1:] == [f"set_case_analysis {b} [get_ports {{{p}}}]" for p, b in zip(bits, v["bits"])]
                assert "create_clock" not in text


def _input_bits(mapped: str, top: str) -> list[str]:
    """The primary input bits of Yosys's netlist, written out here from its declarations."""
    head = re.search(rf"module {top}\((.*?)\);", mapped, re.S).group(1)
    decl = dict((m.group(3), m.group(2)) for m in re.finditer(r"input (\[(\d+:\d+)\] )?(\w+);", mapped))
    bits = []
    for p in (x.strip() for x in head.split(",")):
        if p in decl:
            if decl[p]:
                hi, lo = map(int, decl[p].split(":"))
                bits += [f"{p}[{i}]" for i in (range(hi, lo - 1, -1) if hi >= lo else range(hi, lo + 1))]
            else:
                bits.append(p)
    return bits


def test_committed_report_is_this_run(run):
    """reports/proof.md holds what a fresh run gives: the cells and every total (1e-4)."""
    _, res = run
    text = COMMITTED.read_text()
    assert "Run: `python -m crell.reports.proof" in text
    for corner, blocks in res.items():
        part = text.split(f"## {corner}", 1)[1].split("\n## ", 1)[0]
        for top, d in blocks.items():
            cells = ", ".join(f"{c} x {n}" for c, n in d["cells"].items())
            assert f"`{top}` ({Path(d['design']).name}): {cells}." in part, (corner, top)
            for name, v in d["vectors"].items():
                m = re.search(rf"^\| {name} \| {v['bits']} \| (\S+) \| (\S+) \|",
                              part.split(f"`{top}`", 1)[1], re.M)
                assert m, (corner, top, name)
                assert float(m.group(1)) == pytest.approx(v["total"]["sta_W"], rel=1e-3)
                assert float(m.group(2)) == pytest.approx(v["total"]["spice_W"], rel=1e-3)


# ---- planted: `when` swaps on copies of a used cell's Liberty -----------------------------
def _swap_when(lib: Path, cell: str, s1: str, s2: str, out: Path) -> Path:
    """A copy of `lib` with the `when` of states s1 and s2 ('A=1 B=0') swapped."""
    w1, w2 = (" & ".join(f"{'' if b == '1' else '!'}{p}" for p, b in (x.split("=") for x in s.split())).replace(" ", "")
              for s in (s1, s2))
    text = lib.read_text()
    assert text.count(f'when : "{w1}";') == 1 and text.count(f'when : "{w2}";') == 1, (lib, w1, w2)
    text = text.replace(f'when : "{w1}";', "@@").replace(f'when : "{w2}";', f'when : "{w1}";').replace("@@", f'when : "{w2}";')
    dst = out / lib.name
    dst.write_text(f"/* A deliberate test bug (tests/test_block.py): cell {cell}'s when \"{w1}\" and \"{w2}\" "
                   f"swapped. */\n{text}")
    return dst


def _states(d: dict) -> dict[tuple[str, str], float]:
    return {(x["cell"], x["state"]): x["spice_W"] for v in d["vectors"].values() for x in v["instances"]}


def _pick(d: dict, lo: float, hi: float) -> tuple[str, str, str]:
    """A cell and two of its states whose leakage lies in [lo, hi) W, differing by more than
    the instance gate: preferably two that one vector uses equally often (their swap cancels
    in that vector's total)."""
    seen = _states(d)
    best = None
    for (c1, s1), p1 in sorted(seen.items()):
        for (c2, s2), p2 in sorted(seen.items()):
            if c1 != c2 or s1 >= s2 or not (lo <= p1 < hi and lo <= p2 < hi):
                continue
            if abs(p1 - p2) <= max(0.02 * max(p1, p2), 1e-15) * 3:
                continue
            for v in d["vectors"].values():
                n = Counter(x["state"] for x in v["instances"] if x["cell"] == c1)
                if n[s1] and n[s1] == n[s2]:
                    return c1, s1, s2
            best = best or (c1, s1, s2)
    assert best, f"no two states of one cell in [{lo}, {hi}) W"
    return best


@pytest.mark.parametrize("band", [(1e-10, 1e-6), (1e-15, 1e-12)], ids=["nanowatt", "femtowatt"])
def test_when_swap_caught_on_its_instances(run, tmp_path, band):
    """Two states of one used cell swapped in a copy of its Liberty: every instance in either
    state misses, by the other state's value; every other instance stays within its gate."""
    out, res = run
    corner = "tt_025C_1v80"
    d = res[corner]["addcmp"]
    cell, s1, s2 = _pick(d, *band)
    libs = [Path(p) for p in d["libraries"]]
    bad_lib = next(p for p in libs if p.name.startswith(f"{cell}__"))
    planted = tmp_path / "lib"
    planted.mkdir()
    new = [_swap_when(p, cell, s1, s2, planted) if p == bad_lib else p for p in libs]
    nets = [CASES / f"{n}.spice" for n in proof.SPINE] + sorted((CASES / "orders").glob("*.spice"))
    rc = main(["block", str(CASES / "addcmp.v"), "--top", "addcmp", "--leakage-only", "--lib", *map(str, new),
               "--netlist", *map(str, nets),
               *[a for k, v in d["vectors"].items() for a in ("--vector", f"{k}={v['bits']}")], "--out", str(tmp_path / "o")])
    assert rc == 1
    got = json.loads((tmp_path / "o" / "block.json").read_text())
    value = {s1: _states(d)[(cell, s2)], s2: _states(d)[(cell, s1)]}
    missed = 0
    for name, v in got["vectors"].items():
        for x in v["instances"]:
            hit = x["cell"] == cell and x["state"] in (s1, s2)
            assert x["ok"] != hit, (name, x)
            if hit:
                missed += 1
                assert x["sta_W"] == pytest.approx(value[x["state"]], rel=1e-3), x
    assert missed, (cell, s1, s2)
    print(f"\nplanted {band}: {cell} {s1} <-> {s2}: {missed} instance readings missed")


# ---- input errors ----------------------------------------------------------------------------
def _block(args: list[str], capsys) -> tuple[int, str]:
    rc = main(["block", "--leakage-only", *args])
    err = capsys.readouterr().err.strip().splitlines()
    return rc, err[-1] if err else ""


@pytest.fixture(scope="module")
def libs25(run):
    _, res = run
    return [str(p) for p in res["tt_025C_1v80"]["addcmp"]["libraries"]]


NETS = [str(CASES / f"{n}.spice") for n in proof.SPINE] + [str(p) for p in sorted((CASES / "orders").glob("*.spice"))]


@pytest.mark.parametrize("case, args, says", [
    ("unknown top", ["--top", "nope", "--vector", "z=0"], "no module nope"),
    ("wrong width", ["--top", "addcmp", "--vector", "z=0000"], "--vector z: 4 bits, addcmp"),
    ("not 0 or 1", ["--top", "addcmp", "--vector", "z=0000000000000x"], "'x' is not 0 or 1"),
    ("unknown port", ["--top", "addcmp", "--vector", "z=a:0000,b:0000,cin:0,d:00000"], "d is not an input port of addcmp"),
    ("vector twice", ["--top", "addcmp", "--vector", "z=0", "--vector", "z=1"], "--vector z is given twice"),
])
def test_input_errors(libs25, tmp_path, capsys, case, args, says):
    rc, line = _block([str(CASES / "addcmp.v"), "--lib", *libs25, "--netlist", *NETS, "--out", str(tmp_path / "o"),
                       *args], capsys)
    assert rc == 1 and line.startswith("crell: error:") and says in line, (case, line)


def test_design_errors(libs25, tmp_path, capsys):
    """A design with a flip-flop, one instantiating a cell in no library, and a cell with no
    netlist: each one line naming it."""
    ff = tmp_path / "ff.v"
    ff.write_text("module ff (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n")
    inst = tmp_path / "inst.v"
    inst.write_text("module inst (input a, output y);\n  crell_nor2 u (.A(a), .B(a), .Y(y));\nendmodule\n")
    for design, top, nets, says in [(ff, "ff", NETS, "flip-flops or latches"),
                                    (inst, "inst", NETS, "instantiates crell_nor2"),
                                    (CASES / "addcmp.v", "addcmp", NETS[3:], "cell crell_inv (used by addcmp): no .subckt")]:
        rc, line = _block([str(design), "--top", top, "--lib", *libs25, "--netlist", *nets, "--vector", "z=0",
                           "--out", str(tmp_path / "o")], capsys)
        assert rc == 1 and line.startswith("crell: error:") and says in line, line


def test_nothing_overwritten_on_error(libs25, tmp_path, capsys):
    """A run that fails after mapping leaves OUT's earlier report whole and no staging folder;
    an unwritable OUT is one line before anything runs."""
    out = tmp_path / "o"
    out.mkdir()
    (out / "block.md").write_text("an earlier report\n")
    rc, line = _block([str(CASES / "addcmp.v"), "--top", "addcmp", "--lib", *libs25, "--netlist", *NETS,
                       "--vector", "z=01", "--out", str(out)], capsys)
    assert rc == 1 and "2 bits" in line
    assert (out / "block.md").read_text() == "an earlier report\n"
    assert sorted(p.name for p in out.iterdir()) == ["block.md"]
    blocker = tmp_path / "file"
    blocker.write_text("")
    rc, line = _block([str(CASES / "addcmp.v"), "--top", "addcmp", "--lib", *libs25, "--netlist", *NETS,
                       "--vector", "z=0", "--out", str(blocker / "o")], capsys)
    assert rc == 1 and "cannot write the output folder" in line


def test_libraries_at_two_corners_refused(run, tmp_path, capsys):
    _, res = run
    libs = res["tt_025C_1v80"]["addcmp"]["libraries"][:1] + res["tt_125C_1v80"]["addcmp"]["libraries"][1:2]
    rc, line = _block([str(CASES / "addcmp.v"), "--top", "addcmp", "--lib", *libs, "--netlist", *NETS,
                       "--vector", "z=0", "--out", str(tmp_path / "o")], capsys)
    assert rc == 1 and "one block is timed at one corner" in line
    rc, line = _block([str(CASES / "addcmp.v"), "--top", "addcmp", "--lib", *res["tt_025C_1v80"]["addcmp"]["libraries"],
                       "--netlist", *NETS, "--vector", "z=0", "--temp", "125", "--out", str(tmp_path / "o")], capsys)
    assert rc == 1 and "not the --temp 125 C" in line
