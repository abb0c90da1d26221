"""Why an order leaks less, recomputed by fresh ngspice runs on a fixed sample and held to the
committed report (reports/findings.json, the cut of the family's findings: its `why_sample`
entries and the summary): every device's steady state (the reference and each state's
least-leaky order), every rule's hit in every scored state, the hit counts and mean excess,
and the switch-over count n.  The sample is two functions the kit's rule was not formed on
(AOI21 hvt, XOR2), every order, 25 and 125 C, from the device bench alone (its supply current
is the leakage the report ranked: checked first); OAI21 (both flavours) is held to the report
in tests/test_reorder.py through `crell reorder` itself."""
import json

import pytest

from crell.benches import switchover
from crell.benches.devices import measure_devices_run
from crell.benches.ngspice import pool_map
from crell.char import load_cells, models_line
from crell.corner import Corner
from crell.orders import score
from crell.reports.why import HIT_RATE, RULE_ORDER, order_code
from crell.states.states import all_states, when

from conftest import CASES, JOBS, ROOT, TEMPS

SAMPLE = ["crell_aoi21_hvt", "crell_xor2"]
REPORT = json.loads((ROOT / "reports" / "findings.json").read_text())
HIT_RATES = {(e["reference"], k): {r: dict(zip(HIT_RATE, v)) for r, v in c["why"]["hit_rates"].items()}
             for e in REPORT["cells"] for k, c in e["corners"].items()}
CORNERS = [Corner("tt", 1.8, t) for t in TEMPS]


def _devices(task):
    cell, corner, models = task
    return measure_devices_run(cell, corner, models)[0]


@pytest.fixture(scope="module")
def fresh(kit):
    """{(reference, corner name): (committed cell entry, committed corner entry, [OrderStates])}."""
    entries = {e["reference"]: e for e in REPORT["why_sample"]}
    assert sorted(entries) == sorted(SAMPLE)
    out, tasks = {}, []
    for ref in SAMPLE:
        e = entries[ref]
        names = [o["cell"] for o in next(iter(e["corners"].values()))["orders"]]
        cells = load_cells(kit, [CASES / "orders" / f"{n}.spice" for n in names])
        for c in CORNERS:
            tasks += [(cell, c, models_line(kit, [cell])) for cell in cells]
    got = dict(zip([(t[0].name, t[1].name) for t in tasks], pool_map(_devices, tasks, JOBS)))
    for ref in SAMPLE:
        e = entries[ref]
        for c in CORNERS:
            ce = e["corners"][c.name]
            states = all_states(e["inputs"])
            orders = []
            for o in ce["orders"]:
                ops = got[(o["cell"], c.name)]
                cell = next(t[0] for t in tasks if t[0].name == o["cell"])
                leak = {st: -c.vdd * (ops[st].rails["VVPWR"] + ops[st].rails["VVPB"]) for st in states}
                for st, w in zip(states, o["leakage"]):        # the .op the report ranked
                    assert leak[st] == pytest.approx(w, rel=2e-5, abs=5e-16 * c.vdd), (o["cell"], st)
                orders.append(score.OrderStates(cell, o["reference"], leak, ops))
            out[(ref, c.name)] = (e, ce, orders)
    return out


def _rules(c: Corner):
    n_kit, n_total = REPORT["why"]["n_kit"][c.name], REPORT["why"]["n_total"][c.name]
    return score.paper_rules(n_kit, n_total) + [score.kit_rule(score.frozen_kit_rule(c.temp), n_total)]


def _labels(order, st, vdd, devices) -> str:
    """An order's devices' steady states in a state, as the report writes them."""
    got = score.labels(order, st, vdd)
    return " ".join(score.SHORT[got[d]] for d in devices)


@pytest.mark.parametrize("ref", SAMPLE)
@pytest.mark.parametrize("temp", TEMPS)
def test_fresh_labels_and_verdicts_equal_the_report(fresh, ref, temp):
    c = next(x for x in CORNERS if x.temp == temp)
    e, ce, orders = fresh[(ref, c.name)]
    rules = _rules(c)
    assert [r.name for r in rules] == list(RULE_ORDER)
    by = {o.cell.name: o for o in orders}
    hits = {r.name: [0, 0] for r in rules}
    excess = {r.name: [] for r in rules}
    devices = ce["why"]["devices"]
    for st in all_states(e["inputs"]):
        want = ce["why"]["states"][when(e["inputs"], st)]
        s = score.score_state(rules, orders, st, c.vdd, explain=False)
        assert (s.scored, order_code(s.least, ref)) == (want["scored"], want["least"]), (ref, c.name, st)
        # the report gives the least-leaky order's states only where it is not the reference
        assert _labels(by[ce["reference"]], st, c.vdd, devices) == want["labels"], (ref, c.name, st)
        assert _labels(by[s.least], st, c.vdd, devices) == want.get("least_labels", want["labels"]), (ref, c.name, st)
        if not s.scored:
            assert "hit" not in want, (ref, c.name, st)
            continue
        assert "".join("1" if s.rules[r.name]["hit"] else "0" for r in rules) == want["hit"], (ref, c.name, st)
        for r in rules:
            hits[r.name][0] += s.rules[r.name]["hit"]
            hits[r.name][1] += 1
            excess[r.name].append(s.rules[r.name]["excess"])
    for r in rules:
        h = HIT_RATES[(ref, c.name)][r.name]
        assert hits[r.name] == [h["hits"], h["scored"]], (ref, c.name, r.name)
        mean = sum(excess[r.name]) / len(excess[r.name]) if excess[r.name] else 0.0
        assert mean == pytest.approx(h["mean_excess"], abs=1e-4), (ref, c.name, r.name)
    print(f"\nFIGURE why {ref} {c.name}: " + ", ".join(f"{r} {h[0]}/{h[1]}" for r, h in hits.items()))


def test_a_wrong_label_or_hit_in_the_report_is_caught(fresh):
    """Plants: one label and one verdict changed in a copy of the report must differ from the
    fresh values (the test above compares exactly these)."""
    e, ce, orders = fresh[("crell_xor2", CORNERS[0].name)]
    st = next(s for s in all_states(e["inputs"]) if ce["why"]["states"][when(e["inputs"], s)]["scored"])
    want = json.loads(json.dumps(ce["why"]["states"][when(e["inputs"], st)]))
    fresh_labels = _labels(next(o for o in orders if o.reference), st, CORNERS[0].vdd, ce["why"]["devices"])
    assert fresh_labels == want["labels"]
    first, *rest = want["labels"].split()
    want["labels"] = " ".join(["SUB1" if first != "SUB1" else "SUB2", *rest])
    assert fresh_labels != want["labels"]
    s = score.score_state(_rules(CORNERS[0]), orders, st, CORNERS[0].vdd, explain=False)
    fresh_hits = "".join("1" if s.rules[r]["hit"] else "0" for r in RULE_ORDER)
    assert fresh_hits == want["hit"]
    want["hit"] = want["hit"][:-1] + ("0" if want["hit"][-1] == "1" else "1")
    assert fresh_hits != want["hit"]


def test_fresh_switchover_equals_the_report(kit):
    """n and dISUB of two devices, recomputed: nfet at 25 C and the hvt pfet at 125 C, the kit's
    models and the what-if (the report keeps n, the m from which the IRG order leaks less in
    total, dISUB at k = 2 and the largest gate current)."""
    want = {(s["device"], s["temperature"], s["model_set"]): s for s in REPORT["why"]["switchover"]}
    got = switchover.measure_switchover(kit, devices=[switchover.NFET], temps=[25.0], jobs=JOBS) + \
        switchover.measure_switchover(kit, devices=[switchover.PFET_HVT], temps=[125.0], jobs=JOBS)
    for s in got:
        w = want[(s.device, s.temp, s.model_set)]
        assert s.n == w["n"] and s.n_total == w["n_total"], (s.device, s.temp, s.model_set)
        rows = sorted((r for r in s.rows if r.k == 2), key=lambda r: r.m)
        assert [r.m for r in rows] == list(range(2, 2 + len(w["d_isub_k2"])))
        for r, d_isub in zip(rows, w["d_isub_k2"]):
            assert r.d_isub == pytest.approx(d_isub, rel=1e-5, abs=1e-24), (s.device, s.temp, r.k, r.m)
        assert s.max_gate[0] == pytest.approx(w["max_gate_current"], rel=1e-5, abs=1e-30), (s.device, s.temp)
        if s.model_set == "kit":
            assert s.max_gate[0] == 0.0 and all(r.d_irg == 0.0 for r in s.rows)
        else:
            assert s.max_gate[0] > 0.0
    print("\nFIGURE switchover: " + "; ".join(f"{s.device.split('__')[1]} {s.temp:g} C {s.model_set}: n = {s.n}"
                                             for s in got))
