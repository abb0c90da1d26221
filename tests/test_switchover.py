"""'Transistor and pin reordering', Sec. 4.2 (Tables 9-10, Fig. 10, Algorithm 2): the switch-over count n, recomputed by fresh
ngspice runs for a fixed sample (nfet_01v8, 25 C, k = 2, m = 2..3, the kit and the what-if), with
planted faults that must change n or be refused, and a broken deck that must be named."""
from __future__ import annotations

import dataclasses
import json
import re

import pytest
from PIL import Image

from crell.benches import switchover as sw
from crell.benches.leakage import StateError
from crell.errors import CrellError
from crell.netlist.cases import NFET, PFET

from conftest import ROOT

SAMPLE = dict(devices=(NFET,), temps=(25.0,), ks=(2,), ms=(2, 3), jobs=1)


@pytest.fixture(scope="module")
def sample(kit, fresh_cache):
    got = {s.model_set: s for s in sw.measure_switchover(kit, **SAMPLE)}
    assert set(got) == {"kit", "whatif"} and all(s.cpu > 0 for s in got.values()), "runs were not fresh"
    return got


def _ops(s):
    return [op for r in s.rows for op in (r.isub_order, r.irg_order)]


def test_kit_has_no_gate_current_whatif_has(sample):
    kit, whatif = sample["kit"], sample["whatif"]
    for op in _ops(kit):
        assert op.irg == 0.0 and op.ifg == 0.0, f"kit {op.stack.name}: IRG {op.irg:g} A, IFG {op.ifg:g} A"
    assert all(r.d_irg == 0.0 for r in kit.rows) and kit.max_gate[0] == 0.0
    # with tunnelling on every CB and every NCB has gate current, orders of magnitude below ISUB
    for op in _ops(whatif):
        assert 0 < op.irg < 1e-6 * op.isub and 0 < op.ifg < 1e-3 * op.isub, \
            f"what-if {op.stack.name}: IRG {op.irg:.3e} A, IFG {op.ifg:.3e} A, ISUB {op.isub:.3e} A"
    assert whatif.max_gate[0] > 0, whatif.max_gate


def test_isub_order_has_less_isub(sample):
    """Table 9's direction: the wide NCB next to the CB raises Vincb1 and lowers ISUB."""
    for s in sample.values():
        for r in s.rows:
            a, b = r.isub_order, r.irg_order
            assert a.isub < b.isub and a.nodes["n1"] > b.nodes["n1"], \
                (f"{s.model_set} k={r.k} m={r.m}: ISUB {a.isub:.4e} / {b.isub:.4e} A, "
                 f"Vincb1 {a.nodes['n1']:.4f} / {b.nodes['n1']:.4f} V (ISUB / IRG order)")


def test_n_and_total(sample):
    """dISUB > dIRG at every m: no switch-over on the kit nor the what-if (n None: Algorithm 2 always
    sorts for ISUB).  The total is another matter: the junctions at the boundary node grow with
    the width there, so from m = 3 the IRG order draws less."""
    for s in sample.values():
        for r in s.rows:
            assert r.d_isub > 1e6 * abs(r.d_irg), f"{s.model_set} m={r.m}: dISUB {r.d_isub:.3e} dIRG {r.d_irg:.3e}"
        assert s.n is None and s.n_per_k == {2: None}, (s.n, s.n_per_k)
        less = {r.m: (r.less_total, r.d_total) for r in s.rows}
        assert [less[2][0], less[3][0]] == ["isub", "irg"] and s.n_total == 3, less
    worst = max(op.kcl for s in sample.values() for op in _ops(s))
    assert worst <= sw.KCL_ABS, f"largest Kirchhoff residual {worst:.3e} A"


def test_numbers_recomputed_from_ngspice_output(sample):
    """ISUB and the total read again from the run's own `print` lines, independently of the
    bench's reader; in the kit (no gate current) the total is the sum ISUB + junction + GIDL."""
    for s in sample.values():
        out = (s.deck.parent / "stdout.txt").read_text().lower()
        for op in _ops(s):
            name, m = op.stack.name, op.stack.m
            ids = re.findall(rf"^@m\.x{name}\.xn{m}u\d+\.m{NFET}\[id\] = (\S+)$", out, re.M)
            assert len(ids) == op.stack.widths[-1], (name, ids)
            isub = abs(sum(map(float, ids)))
            total = -float(re.search(rf"^i\(vout_{name}\) = (\S+)$", out, re.M).group(1))
            assert op.isub == pytest.approx(isub, rel=1e-9) and op.total == pytest.approx(total, rel=1e-9), \
                (f"{s.model_set} {name}: bench ISUB {op.isub:.6e} / total {op.total:.6e} A, "
                 f"output {isub:.6e} / {total:.6e} A")
            if s.model_set == "kit":
                summed = op.isub + op.junction + op.gidl
                assert abs(summed - op.total) <= max(1e-3 * op.total, sw.KCL_ABS), \
                    f"kit {name}: total {op.total:.6e} A, ISUB + junction + GIDL {summed:.6e} A"


def test_planted_faults_are_caught(sample):
    kit = sample["kit"]
    # the two orders' labels swapped: dISUB turns negative and n becomes 2
    swapped = [dataclasses.replace(r, isub_order=r.irg_order, irg_order=r.isub_order) for r in kit.rows]
    assert all(r.d_isub < 0 for r in swapped)
    assert sw.switch_n(swapped) == 2 != kit.n
    out = (kit.deck.parent / "stdout.txt").read_text()
    # ... or swapped in ngspice's output: the devices are not where the labels say
    relabel = out.replace("@stack k2m2isub", "@stack TMP").replace("@stack k2m2irg", "@stack k2m2isub")
    with pytest.raises(StateError, match="k=2 m=2 order isub: no value for"):
        sw.read_switchover(relabel.replace("@stack TMP", "@stack k2m2irg"), NFET, 25.0, "kit", (2,), (2, 3))
    # a factor of 2 in one bottom device's channel current: Kirchhoff refuses it
    key = f"@m.xk2m2isub.xn2u1.m{NFET}[id] = "
    line = next(ln for ln in out.splitlines() if ln.lower().startswith(key))
    doubled = out.replace(line, f"{key}{2 * float(line.split('=')[1]):.10e}")
    with pytest.raises(StateError, match="k=2 m=2 order isub: Kirchhoff residual"):
        sw.read_switchover(doubled, NFET, 25.0, "kit", (2,), (2, 3))


def test_broken_deck_is_named(kit, fresh_cache):
    # the pfet's library for nfet stacks: ngspice knows no sky130_fd_pr__nfet_01v8
    deck = sw.switchover_deck(NFET, 25.0, sw.models_line(kit, PFET, "kit"), "kit", (2,), (2,))
    with pytest.raises(CrellError) as e:
        sw.measure_deck(deck, NFET, 25.0, "kit", (2,), (2,))
    msg = str(e.value)
    assert f"switchover {NFET} 25 C models kit: k=2 m=2 order isub" in msg and "; deck " in msg, msg
    assert (fresh_cache / "failed").is_dir() and msg.rsplit("; deck ", 1)[1].endswith("deck.sp"), msg


def test_whatif_library_is_labelled_and_outside_the_repo(kit, fresh_cache):
    path = kit.whatif_gate_tunnelling_lib({NFET})
    text = path.read_text()
    assert not path.resolve().is_relative_to(ROOT) and path.is_relative_to(fresh_cache), path
    assert text.startswith("* WHAT-IF, NOT THE KIT:"), text.splitlines()[0]
    trimmed = kit.trimmed_lib({NFET}).read_text()
    assert trimmed.startswith("* Crell trimmed model library:") and "WHAT-IF" not in trimmed
    cards = trimmed.count("\n.model ")
    assert cards == 48 and trimmed.count("igcmod = 0") == cards and trimmed.count("igbmod = 0") == cards
    body = text.partition("\n")[2]         # the cards, under the label line
    assert body.count("igcmod = 1") == cards and body.count("igbmod = 1") == cards and "nigc = 0 " not in body
    assert body != trimmed and body.count("\n") == trimmed.count("\n")


def test_gate_tunnelling_params(kit, fresh_cache):
    p = sw.gate_tunnelling_params(kit, NFET)
    assert p["bin"].startswith("nshort_model.") and p["igcmod"] == 0 and p["igbmod"] == 0, p
    assert p["toxe"] == pytest.approx(4.148e-9) and p["nigc"] == 0 and p["agidl"] == 0, p
    q = sw.gate_tunnelling_params(kit, NFET, model_set="whatif")
    assert q["bin"] == p["bin"] and (q["igcmod"], q["igbmod"], q["nigc"], q["nigbacc"], q["nigbinv"]) == (1, 1, 1, 1, 3), q


def test_json_and_plot(sample, tmp_path):
    from crell.reports.plot_switchover import write_plot
    data = [s.to_json() for s in sample.values()]
    assert json.loads(json.dumps(data)) == data
    row = data[0]["rows"][0]
    assert set(row) >= {"d_isub", "d_irg", "d_total", "less_total", "isub_order", "irg_order"}
    assert row["isub_order"]["isub"] == float(f"{sample['kit'].rows[0].isub_order.isub:.6g}")
    png = write_plot(data, tmp_path / "switchover.png")
    img = Image.open(png)
    assert img.mode == "P" and png.stat().st_size < 40_000, (img.mode, png.stat().st_size)
