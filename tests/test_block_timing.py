"""The proof blocks timed (crell block, crell.reports.proof.run_timing): the cells' NLDM
Liberty at 25 C (tests/cases/proof_lib, written by `crell char`), the nets from the kit's wire
model in a SPEF, the SDF written and read back, and each timed path (the worst, one through
each cell, each sense of the XOR2's pins) written by OpenSTA's write_path_spice and replayed
in ngspice by fresh runs, within 10 % (statement of work).

Planted: one cell's cell_rise x 1.2 in a copy of its Liberty (reqgate's OAI311, the only
cell on its paths) fails those paths; a path deck cut short and a report cut short fail; the
XOR2's side input left where OpenSTA puts it (the arc's sense ignored) replays the other
arc and fails by its edge.  The SPEF's capacitances are the same in the leakage deck and the
path replays; the timing SDC and the RC corner are the specification's.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from crell.checks import paths as pc
from crell.checks.direct import run
from crell.cli import main
from crell.liberty.read import read_library
from crell.reports import proof
from crell.sta import spef as sp

from conftest import CASES

LIBS = sorted(proof.TIMING_LIBS.glob("*.lib"))
NETS = [str(CASES / f"{n}.spice") for n in proof.SPINE] + [str(p) for p in sorted((CASES / "orders").glob("*.spice"))]
VECTORS = {top: v for _, top, v in proof.BLOCKS}


@pytest.fixture(scope="module")
def timed(kit, fresh_cache, tmp_path_factory):
    out = tmp_path_factory.mktemp("timed")
    res = proof.run_timing(kit, LIBS, out, jobs=2, command="tests/test_block_timing.py")
    for top, d in res.items():
        for p in d["timing"]["paths"]:
            print(f"\nFIGURE path {top} {p['name']}: OpenSTA {p['sta_s'] * 1e9:.5g} ns, ngspice "
                  f"{p['spice_s'] * 1e9:.5g} ns ({p['error']:+.2%})")
    return out, res


def test_every_path_within_ten_percent(timed):
    _, res = timed
    for top, d in res.items():
        assert d["ok"], top
        for p in d["timing"]["paths"]:
            assert p["ok"] and abs(p["error"]) <= 0.10, (top, p)
            assert p["stages"] >= 1 and p["spice_s"] > 0


def test_a_path_through_each_reordered_cell(timed):
    """Every least-leaky order the blocks use has a path through it; the XOR2's pins each in
    both senses, the negative_unate ones with the side input set apart from OpenSTA's."""
    _, res = timed
    picks = {p.name.split("__")[0] for p in LIBS} - set(proof.SPINE)
    through = {p["through"] for d in res.values() for p in d["timing"]["paths"]}
    assert picks <= through, picks - through
    xor = [p for p in res["addcmp"]["timing"]["paths"] if "unate" in p["through"]]
    assert sorted(p["through"].split()[2] for p in xor) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    for p in xor:
        assert bool(p["sides_set"]) == ("negative_unate" in p["through"]), p


def test_sdf_round_trip(timed):
    """The SDF OpenSTA writes reads back with no warning, every arc equal to OpenSTA's own
    (crell.sta.sdf.round_trip raises otherwise); the XOR2's arcs carry their COND."""
    out, res = timed
    for top, d in res.items():
        assert d["timing"]["sdf_arcs"] > 0
    sdf = (out / "timing" / "addcmp" / "block.sdf").read_text()
    assert "COND B==1'b1" in sdf and "COND A==1'b0" in sdf


def test_timing_sdc_is_the_specification(timed):
    out, res = timed
    for top, d in res.items():
        text = (out / "timing" / top / "sdc" / "timing.sdc").read_text()
        cmds = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
        assert cmds == [f"set_operating_conditions {d['corner']}", "create_clock -name crell_vclk -period 1000",
                        "set_input_delay 0 -clock crell_vclk [all_inputs]",
                        "set_output_delay 0 -clock crell_vclk [all_outputs]",
                        "set_input_transition 0.1 [all_inputs]", "set_load 0.005 [all_outputs]"]


def test_rc_corner_is_the_kits_nominal(kit, timed):
    """tt pairs with the kit's nominal tech LEF (the kit ships nom, min and max)."""
    _, res = timed
    assert sp.RC_CORNER == {"tt": "nom", "ss": "max", "ff": "min"}
    assert sp.tech_lef(kit, "tt").name == "sky130_fd_sc_hd__nom.tlef"
    for d in res.values():
        assert "sky130_fd_sc_hd__nom.tlef" in d["wire_model"] and "met1" in d["wire_model"]


def test_leakage_deck_and_replays_carry_the_spefs_caps(timed):
    """Each capacitor a path replay holds (OpenSTA's print of the SPEF, 4 digits) is in the
    leakage deck at the same SPEF node, within that rounding."""
    out, _ = timed
    block = (out / "timing" / "addcmp" / "block.sp").read_text()
    named = dict(re.findall(r"^\* SPEF node (\S+) = (\S+)$", block, re.M))
    caps = {n: float(v) for n, v in re.findall(r"^CW\d+ (\S+) 0 (\S+)$", block, re.M)}
    checked = 0
    for deck in (out / "timing" / "addcmp" / "paths").glob("*.sp"):
        for node, v in re.findall(r"^C\d+ (\S+) 0 (\S+)$", deck.read_text(), re.M):
            spef_node = node.replace("/", ":")
            assert spef_node in named, spef_node
            assert caps[named[spef_node]] == pytest.approx(float(v), rel=1e-3), spef_node
            checked += 1
    assert checked > 20


def _block(libs, top, out):
    v = VECTORS[top]
    return main(["block", str(CASES / f"{top}.v"), "--top", top, "--lib", *map(str, libs), "--netlist", *NETS,
                 *[a for k, b in v.items() for a in ("--vector", f"{k}={b}")], "--out", str(out)])


def test_planted_cell_rise_fails_its_paths(timed, tmp_path, capsys):
    """A deliberate test bug: the OAI311's cell_rise x 1.2 in a copy of its Liberty; reqgate's
    paths (through that OAI311 alone) miss."""
    _, res = timed
    src = next(p for p in LIBS if p.name.startswith("crell_oai311"))
    text = src.read_text()

    def scale(m):
        body = re.sub(r"[-0-9.eE+]+", lambda x: f"{float(x.group(0)) * 1.2:.6g}", m.group(2))
        return m.group(1) + body

    planted = re.sub(r"(cell_rise \(\"[^\"]+\"\) \{.*?values \( \\\n)(.*?\);)", scale, text, flags=re.S)
    assert planted != text
    lib = tmp_path / src.name
    lib.write_text("/* A deliberate test bug (tests/test_block_timing.py): this cell's cell_rise x 1.2. */\n" + planted)
    libs = [lib if p == src else p for p in LIBS]
    assert _block(libs, "reqgate", tmp_path / "o") == 1
    import json
    got = json.loads((tmp_path / "o" / "block.json").read_text())
    paths = got["timing"]["paths"]
    assert paths and all(not p["ok"] for p in paths if p["end"].startswith("grant_n")), paths
    assert all(v["total"]["ok"] for v in got["vectors"].values())       # leakage untouched
    before = {p["name"]: p for p in res["reqgate"]["timing"]["paths"]}
    for p in paths:
        assert p["sta_s"] > before[p["name"]]["sta_s"] * 1.1 and p["error"] > 0.10, p


def test_cut_short_deck_and_report_fail(timed, tmp_path):
    out, res = timed
    deck = next((out / "timing" / "reqgate" / "paths").glob("*.sp"))
    text = deck.read_text()
    cut = tmp_path / "cut.sp"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(pc.PathError, match="cut short"):
        pc.replay("worst", "", cut, "", pc.Timed("worst", [], 0.0), None, {}, {}, [], 0.0, "")
    with pytest.raises(pc.PathError, match="cut short"):
        pc.read_report("@path worst\nStartpoint: a\n", ["worst"], "report.txt")
    with pytest.raises(pc.PathError, match="no report"):
        pc.read_report("@path other\n@end\n", ["worst"], "report.txt")
    good = "time v(obs0) v(obs1)\n" + "\n".join(f"{t:g} {0.0 if t < 2 else 1.8} {0.0 if t < 5 else 1.8}"
                                                  for t in range(10)) + "\n"
    obs = [pc.Stage("a", "rise", "in", 0.0), pc.Stage("y", "rise", "out", 1.0)]
    assert pc.crossings(good, obs, 1.8, "w")[1] > pc.crossings(good, obs, 1.8, "w")[0]
    with pytest.raises(pc.PathError, match="cut short"):
        pc.crossings("\n".join(good.splitlines()[:2]), obs, 1.8, "w")
    with pytest.raises(pc.PathError, match="never falls"):
        pc.crossings(good, [obs[0], pc.Stage("y", "fall", "out", 1.0)], 1.8, "w")


def test_openstas_xor2_side_input_replays_the_other_arc(timed, tmp_path):
    """On this machine's OpenSTA, write_path_spice holds an XOR2's side input at 0 whatever
    the arc: the amended deck with that side input put back where OpenSTA had it moves the
    XOR2's output the other way, and the replay fails naming it."""
    out, res = timed
    p = next(p for p in res["addcmp"]["timing"]["paths"] if p["sides_set"])
    deck = (out / "timing" / "addcmp" / "paths" / f"{p['name']}.sp").read_text()
    pin = p["sides_set"][0].split("=")[0]
    reverted, n = re.subn(rf"^(v\d+ {re.escape(pin)} 0) 1\.800$", r"\1 0.000", deck, flags=re.M)
    assert n == 1, pin
    _, data, _ = run(reverted, "a deliberate test bug: the XOR2 side input at OpenSTA's level")
    obs = [pc.Stage(pin, edge, "", 0.0) for pin, edge in p["observed"]]
    with pytest.raises(pc.PathError, match="never"):
        pc.crossings(data["point0.txt"], obs, 1.8, "reverted")


def test_proof_libraries_match_fresh_spine(spine):
    """tests/cases/proof_lib's inv, buf and nand2 (and the XOR2 order, the spine XOR2's own
    circuit) equal the spine's fresh 25 C runs: the committed libraries are this code's."""
    corner, _, libs = spine[25.0]
    fresh = {p.name.split("__")[0]: p for p in libs}
    pairs = [("crell_inv", "crell_inv"), ("crell_buf", "crell_buf"), ("crell_nand2", "crell_nand2"),
             ("crell_xor2_nA_B_An_Bn_pA_B_An_Bn", "crell_xor2")]
    for committed, f in pairs:
        a = read_library(proof.TIMING_LIBS / f"{committed}__{corner.name}.lib").cells[committed]
        b = read_library(fresh[f]).cells[f]
        assert np.allclose([v for _, v in a.leakage], [v for _, v in b.leakage], rtol=1e-4, atol=0), committed
        assert set(a.timing) == set(b.timing)
        for key in a.timing:
            for t in a.timing[key]:
                for u, v in zip(a.timing[key][t], b.timing[key][t]):
                    assert np.allclose(u, v, rtol=1e-4, atol=0), (committed, key, t)
