"""`crell reorder` on a fixed sample (OAI21, both flavours, 25 and 125 C; NAND3 left the sample
to keep `.ci/run` within 60 minutes on 2 cores once crell check judged every entry) by fresh
ngspice runs, checked apart from the run: the least-leaky order against direct full-library runs
of the committed orders (uniform and non-uniform state probabilities), the delay cost
against the Liberty tables, a planted swap of two orders' netlists caught, the committed
report (the cut of the family's findings: the run header, the short report's summary, the
sample's entries) regenerated and held to the fresh sample."""
import json
import re
import shlex
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from crell.checks import reorder as chk
from crell.cli import main
from crell.corner import Corner
from crell.reorder import Group, reorder
from crell.reports import findings as F
from crell.states.states import all_states

from conftest import CASES, JOBS, PROGRESS, ROOT, STEP, TEMPS, check_progress, readme_commands

SAMPLE = ["crell_oai21", "crell_oai21_hvt"]
ORDERS = CASES / "orders"
REPORTS = ROOT / "reports"
# non-uniform: A and B mostly 1, C mostly 0 (the pick changes for some cells; tested)
P_ONE = {"A": 0.9, "B": 0.8, "C": 0.1}
CORNERS = [Corner("tt", 1.8, t) for t in TEMPS]


def _run(out, *extra):
    t0 = time.monotonic()
    args = ["reorder", *(str(CASES / f"{n}.spice") for n in SAMPLE), *sum((["--temp", f"{t:g}"] for t in TEMPS), []),
            "--out", str(out), "-j", str(JOBS), *extra]
    assert main(args) == 0
    return json.loads((out / "findings.json").read_text()), time.monotonic() - t0


# ---- the README's first command, run as written on the sample -----------------------------
OUT_REL = Path("out") / "ci-readme"         # relative to the repository root, as a user's --out


def readme_sample_command() -> tuple[str, str]:
    """The README's first command split before `crell reorder`: its install steps (a venv,
    its activation, pip), and its `crell reorder` with the seven functions' list cut to the
    sample's one and the relative --out moved to OUT_REL (every other word as written)."""
    from crell.netlist.cases import FUNCTIONS
    install, run = readme_commands()[0].split(" && crell reorder ", 1)
    run = "crell reorder " + run
    m = re.search(r"tests/cases/crell_\{([a-z0-9,]+)\}\{,_hvt\}\.spice", run)
    assert m and m.group(1).split(",") == list(FUNCTIONS), run
    run = run.replace(m.group(0), "tests/cases/crell_oai21{,_hvt}.spice")
    run, n = re.subn(r"--out out/\S+", f"--out {OUT_REL}", run)
    assert n == 1 and run.startswith("crell reorder "), run
    return install, run


@pytest.fixture(scope="session")
def readme_run():
    """The README's first command on the sample, by bash from the repository root with a
    relative --out and relative netlists: (the completed process, wall seconds)."""
    install, cmd = readme_sample_command()
    assert install in (ROOT / ".ci" / "run").read_text()        # CI's own install step is the README's
    shutil.rmtree(ROOT / OUT_REL, ignore_errors=True)
    t0 = time.monotonic()
    p = subprocess.run(["bash", "-c", cmd], cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - t0
    assert p.returncode == 0, f"{cmd}\n{p.stderr[-4000:]}"
    yield p, wall
    shutil.rmtree(ROOT / OUT_REL, ignore_errors=True)


@pytest.fixture(scope="session")
def sample(readme_run):
    p, wall = readme_run
    out = ROOT / OUT_REL
    found = json.loads((out / "findings.json").read_text())
    print(f"\nFIGURE reorder sample (the README's first command): {sum(e['orders'] for e in found['cells'])} orders "
          f"x {len(TEMPS)} corners, fresh, {wall:.0f} s wall on {JOBS} workers")
    return found, out


def test_readme_command_lists_the_family_and_runs_on_the_sample(readme_run, sample):
    """The README's glob names the 14 committed reference cells; the sample run wrote what
    the README says, and said on stdout one answer line per cell and corner."""
    from crell.netlist.cases import FUNCTIONS
    _, run = readme_commands()[0].split(" && crell reorder ", 1)
    words = subprocess.run(["bash", "-c", "echo " + run.split("--temp")[0]],
                           cwd=ROOT, capture_output=True, text=True).stdout.split()
    assert words == [f"tests/cases/crell_{f}{v}.spice" for f in FUNCTIONS for v in ("", "_hvt")] and all((ROOT / w).is_file() for w in words)
    p, _ = readme_run
    found, out = sample
    assert [e["reference"] for e in found["cells"]] == SAMPLE
    for name in ("findings.md", "findings_full.md", "findings.json", "errors.png"):
        assert (out / name).is_file()
    # the run header: the command as bash handed it over, Crell's commit, the date, the cores
    given = readme_sample_command()[1].removeprefix("crell ")
    words = subprocess.run(["bash", "-c", "printf '%s\\n' " + given], cwd=ROOT, capture_output=True,
                           text=True).stdout.splitlines()
    head = found["run"]
    assert head["command"] == shlex.join(["crell", *words]) and "$(" not in head["command"]
    # HEAD when the run started: HEAD now, or an ancestor of it if a commit was made during the run
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
    sha = head["commit"].split(" + ")[0]
    if git("rev-parse", "--git-dir").returncode:
        assert sha == "not a git checkout", head
    else:
        assert sha == git("rev-parse", "--short", "HEAD").stdout.strip() or \
            git("merge-base", "--is-ancestor", sha, "HEAD").returncode == 0, head
    assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ", head["date"]), head
    workers = words[words.index("-j") + 1]
    assert re.fullmatch(rf"{workers} workers? \(-j {workers}\), \d+ CPUs? available", head["cores"]), head
    for name in ("findings.md", "findings_full.md"):
        assert f"Run: `{head['command']}`; Crell {head['commit']}; {head['date']} (UTC)" in (out / name).read_text()
    answers = p.stdout.splitlines()
    # one answer per cell and corner, then one per cell at every corner
    assert len(answers) == len(SAMPLE) * (len(TEMPS) + 1) and all(": build " in a for a in answers), p.stdout
    assert sum(" at every corner: build " in a for a in answers) == len(SAMPLE)
    # progress on stderr only, never backwards; a timed line for every step after it
    check_progress(p.stderr, sum(e["orders"] for e in found["cells"]) + 1)      # and the path's inverter
    steps = [line for line in p.stderr.splitlines() if STEP.match(line)]
    # characterised; per corner Liberty and OpenSTA, the fixed path, crell check; the path check, explained, the
    # Liberty released, findings
    assert len(steps) == 1 + 3 * len(TEMPS) + 4, steps
    assert not any(PROGRESS.match(line) or STEP.match(line) for line in answers)


@pytest.fixture(scope="session")
def sample_prob(sample, tmp_path_factory):
    out = tmp_path_factory.mktemp("reorder_prob")
    p = out / "state_prob.txt"
    p.write_text("".join(f"{k} {v}\n" for k, v in P_ONE.items()))
    return _run(out, "--state-prob", str(p))[0], out


@pytest.fixture(scope="session")
def direct(kit, sample):
    """Direct full-library runs of every order of the sample, from the COMMITTED netlists."""
    found, _ = sample
    names = [o["cell"] for e in found["cells"] for o in next(iter(e["corners"].values()))["orders"]]
    return chk.direct_leakage(kit, {n: ORDERS / f"{n}.spice" for n in names}, CORNERS, JOBS)


def _orders(found):
    return [o for e in found["cells"] for c in e["corners"].values() for o in c["orders"]]


def test_findings_hold_the_check_figures(sample):
    """`crell check`'s figures in the findings: every entry type at every corner, worst and
    median relative error with their histograms; every entry within its bound."""
    from crell.checks.check import ENTRIES
    found, out = sample
    ch = found["checks"]
    # every entry with a value (the `values` rows judge every table value, with none of their own)
    assert set(ch["entries"]) == set(ENTRIES) - {"values"}, ch["entries"].keys()
    for e, by in ch["entries"].items():
        assert set(by) == {c.name for c in CORNERS}, e
        for x in by.values():
            assert x["values"] > 0 and 0 <= x["median"] <= x["worst"] and sum(x["histogram"]["counts"]) == x["values"]
    assert ch["all_within_bounds"] and ch["misses"] == 0
    assert "crell check" in (out / "findings.md").read_text() and (out / "errors.png").is_file()


def test_findings_hold_every_order_state_and_key(sample):
    found, out = sample
    assert [e["reference"] for e in found["cells"]] == SAMPLE
    for e in found["cells"]:
        f = e["reference"].split("_")[1]
        assert e["orders"] == {"oai21": 4}[f]
        assert set(e["corners"]) == {c.name for c in CORNERS}
        for c in e["corners"].values():
            names = [o["cell"] for o in c["orders"]]
            assert sorted(names) == sorted(p.stem for p in ORDERS.glob(f"{e['reference']}_n*.spice"))
            assert c["reference"] in names
            assert "(reference" in (ORDERS / f"{c['reference']}.spice").read_text().splitlines()[0]
            assert c["least_leaky"] in names and c["build"] in names and c["most_leaky"] in names
            for o in c["orders"]:
                assert (out / o["netlist"]).read_text() == (ORDERS / f"{o['cell']}.spice").read_text()
                assert len(o["leakage"]) == len(e["states"]) == 2 ** len(e["inputs"])
                assert o["mean_leakage"] == pytest.approx(sum(o["leakage"]) / len(o["leakage"]), rel=1e-5)
                assert set(o["worst_arc_delay"]) == set(o["pareto"]) == {"mid", "max_load"}
                # every arc's delay and path delay is kept for the orders the costs compare
                assert ("delays" in o) == ("paths" in o) == (o["cell"] in (c["reference"], c["build"],
                                                                          c["best_any"]["order"]))
                if "delays" in o:
                    assert o["worst_arc_delay"]["mid"] == max(o["delays"]["mid"].values())
            # no order on the Pareto front is beaten on both leakage and delay
            front = c["pareto_front"]["mid"]
            for n in front:
                a = next(o for o in c["orders"] if o["cell"] == n)
                assert not any(b["mean_leakage"] < a["mean_leakage"] and
                               b["worst_arc_delay"]["mid"] < a["worst_arc_delay"]["mid"] for b in c["orders"])
    assert (out / "findings.md").is_file() and (out / "errors.png").stat().st_size > 1000
    for stem in ("crell_oai21",):
        for kind in ("heatmap", "pareto"):
            assert (out / f"{kind}_{stem}.png").read_bytes()[:4] == b"\x89PNG"
    for name in ("rule_hits.png", "switchover.png"):
        assert (out / name).read_bytes()[:4] == b"\x89PNG"
    # the why: every state of every cell and corner, every rule, the devices' states
    rules = [r["name"] for r in found["why"]["rules"][CORNERS[0].name]]
    assert rules == ["bindings", "alg3_n3", "alg3_kit", "alg3_total", "kit"]
    for e in found["cells"]:
        for c in e["corners"].values():
            w = c["why"]
            assert set(w["states"]) == set(e["states"]) and set(w["hit_rates"]) == set(rules)
            for s in w["states"].values():
                assert len(s["labels"]["reference"]) == len(w["devices"]) and "none" not in s["labels"]["reference"]
                assert s["least"] in {o["cell"] for o in c["orders"]}
                assert set(s.get("rules", rules)) == set(rules) and ("rules" in s) == s["scored"]


def _report(rows, what):
    bad = [r for r in rows if not r.ok]
    print(f"\nFIGURE reorder check {what}: {len(rows)} rows, {len(bad)} outside their bound")
    return bad


def test_least_leaky_is_the_direct_minimum(sample, direct):
    found, _ = sample
    means, picks, savings = chk.check_leakage_ranking(found, direct)
    orders = _orders(found)
    assert len([r for r in means if type(r) is chk.MeanRow]) == len(orders)
    assert len([r for r in means if type(r) is chk.StateRow]) == sum(len(o["leakage"]) for o in orders)
    assert len(picks) == len(SAMPLE) * len(TEMPS)
    worst = max(abs(r.findings - r.direct) / r.direct for r in means)
    print(f"\nFIGURE reorder: every order's mean leakage against direct runs of the committed netlists: worst "
          f"{worst:.1e} relative (bound {chk.MEAN_REL:g}); picks: "
          + ", ".join(f"{r.cell} {r.corner}: {r.pick.replace(r.cell + '_', '')}" for r in picks))
    assert not _report(means, "mean leakage") and not _report(picks, "least-leaky pick")
    assert not _report(savings, "savings")


def test_least_leaky_with_state_probabilities(sample, sample_prob, direct):
    found, _ = sample_prob
    assert found["state_probabilities"] == "state_prob.txt"
    for e in found["cells"]:        # the weights the findings used are the check's own
        w = chk.state_weights(e["inputs"], P_ONE)
        assert e["state_weights"] == pytest.approx([w[st] for st in e["states"]], rel=1e-5)
    means, picks, savings = chk.check_leakage_ranking(found, direct, P_ONE)
    assert not _report(means, "mean leakage, state probabilities") and not _report(picks, "pick, state probabilities")
    assert not _report(savings, "savings, state probabilities")
    # the probabilities matter: the uniform findings' pick fails the weighted check somewhere
    # (it leaks more than TIE above the weighted minimum), where the weighted findings' passes
    _, picks_uniform, _ = chk.check_leakage_ranking(sample[0], direct, P_ONE)
    moved = [r for r in picks_uniform if not r.ok]
    print(f"\nFIGURE reorder with {P_ONE}: the uniform pick leaks more than the weighted minimum for "
          + ", ".join(f"{r.cell} {r.corner} ({r.pick_direct / r.best_direct - 1:.2%})" for r in moved))
    assert moved


def _libs(found, out):
    return {(o["cell"], k): out / "liberty" / f"{o['cell']}__{k}.lib"
            for e in found["cells"] for k, c in e["corners"].items() for o in c["orders"]}


def test_delay_cost_equals_the_liberty_tables(sample):
    found, out = sample
    rows, costs = chk.check_delay_cost(found, _libs(found, out))
    worst = max(abs(r.findings - r.table) / abs(r.table) for r in rows)
    print(f"\nFIGURE reorder: OpenSTA's arc delays at the stated points against the Liberty tables: {len(rows)} "
          f"values, worst {worst:.1e} relative; the order to build's delay costs " + ", ".join(
              f"{r.cell} {r.corner} {r.point} {100 * r.findings:+.1f} %" for r in costs if r.cell in SAMPLE))
    assert not _report(rows, "arc delay vs tables") and not _report(costs, "delay cost vs tables")
    assert len(costs) == 2 * (len(SAMPLE) * len(TEMPS) + len(_orders(found)))
    # the check is not vacuous: some order's table cost is more than 1 % somewhere
    assert any(abs(r.table) > 0.01 for r in costs)


def test_path_costs_checked_against_direct_paths(sample):
    """The path delays of the reference, the order to build and the best at any cost of every
    cell and corner were checked against crell.checks.path's own runs, every arc of each."""
    found, _ = sample
    pc = found["path_check"]
    want = sum(len(o["paths"]) for e in found["cells"] for c in e["corners"].values() for o in c["orders"]
               if "paths" in o)
    print(f"\nFIGURE reorder path check: {pc['values']} path delays, worst {pc['worst']:.2%} ({pc['worst_at']}), "
          f"median {pc['median']:.2%}, bound {pc['bound']}; path costs of the order to build: " + ", ".join(
              f"{e['reference']} {k} {c['build']} {100 * c['path_cost']['fraction']:+.1f} %"
              for e in found["cells"] for k, c in e["corners"].items()))
    assert pc["values"] == want > 0 and pc["all_within_bounds"] and pc["misses"] == 0


def test_front_and_build_follow_the_checked_numbers(sample):
    """The Pareto front and the order to build, recomputed here from the findings' means,
    worst arc delays and path costs (the means and delays checked against direct runs and
    the tables above): of orders tied in leakage (1e-4), the faster dominates; the order to
    build is the least leaky of those within the budget and above the floor, else the
    reference."""
    found, _ = sample
    tie = 1e-4
    for e in found["cells"]:
        for k, c in e["corners"].items():
            for p in ("mid", "max_load"):
                pts = {o["cell"]: (o["mean_leakage"], o["worst_arc_delay"][p]) for o in c["orders"]}
                beaten = lambda a, b: (a[1] <= b[1] and a[0] <= b[0] * (1 + tie)
                                       and (a[1] < b[1] or a[0] < b[0] * (1 - tie)))
                front = {n for n, x in pts.items() if not any(beaten(y, x) for m, y in pts.items() if m != n)}
                assert front == {o["cell"] for o in c["orders"] if o["pareto"][p]} == set(c["pareto_front"][p])
            budget, means = found["budget"], {o["cell"]: o["mean_leakage"] for o in c["orders"]}
            assert budget == {"max_delay_cost": 0.0, "min_saving": 0.01}        # the defaults
            ref = means[c["reference"]]
            ok = {o["cell"]: o["mean_leakage"] for o in c["orders"] if o["cell"] != c["reference"]
                  and o["path_cost"] <= budget["max_delay_cost"]
                  and (ref - o["mean_leakage"]) / ref >= max(budget["min_saving"], tie)}
            if ok:
                assert c["build"] in ok and ok[c["build"]] <= min(ok.values()) * (1 + tie), (e["reference"], k)
                assert c["reason"] is None
            else:
                assert c["build"] == c["reference"] and c["reason"], (e["reference"], k)
            least = min(means.values())
            assert means[c["best_any"]["order"]] <= least * (1 + tie)


def test_planted_swap_of_two_orders_is_caught(kit, sample, direct, tmp_path):
    """The netlists of the least-leaky orders (the least and its ties: mirror orders) swapped
    with those of as many of the most leaky, under each other's names (OAI21 hvt at 125 C):
    crell reorder measures the swapped circuits and picks a leaky name, and the check,
    running the committed netlists, fails on those orders' means and on the pick."""
    found, out = sample
    e = next(e for e in found["cells"] if e["reference"] == "crell_oai21_hvt")
    c = e["corners"]["tt_125C_1v80"]
    means = {o["cell"]: o["mean_leakage"] for o in c["orders"]}
    low = sorted([c["least_leaky"]] + c["ties"])
    high = sorted(sorted(means, key=lambda n: (-means[n], n))[:len(low)])
    assert not set(low) & set(high) and min(means[n] for n in high) / max(means[n] for n in low) - 1 > 0.05
    planted = tmp_path / "orders"
    planted.mkdir()
    for o in c["orders"]:
        shutil.copy(out / o["netlist"], planted / f"{o['cell']}.spice")
    for a, b in zip(low, high):
        ta, tb = (planted / f"{a}.spice").read_text(), (planted / f"{b}.spice").read_text()
        (planted / f"{a}.spice").write_text(tb.replace(b, a))
        (planted / f"{b}.spice").write_text(ta.replace(a, b))
    from crell.char import load_cells
    ref = load_cells(kit, [CASES / "crell_oai21_hvt.spice"])[0]
    group = Group(ref, [(o["cell"], planted / f"{o['cell']}.spice", o["reference"]) for o in c["orders"]])
    bad = reorder(kit, [group], [125.0], tmp_path / "out", JOBS, say=lambda _: None)
    assert bad["cells"][0]["corners"]["tt_125C_1v80"]["least_leaky"] == high[0]    # a swapped circuit
    got, picks, _ = chk.check_leakage_ranking(bad, direct)
    failed = sorted(r.order for r in got if not r.ok and type(r) is chk.MeanRow)
    states = sorted(r.order for r in got if not r.ok and type(r) is chk.StateRow)
    print(f"\nFIGURE reorder planted swap {low} <-> {high}: caught on their means, {len(states)} of their states, "
          f"and the pick ({picks[0].pick_direct / picks[0].best_direct - 1:.1%} above the direct minimum)")
    assert failed == sorted(low + high) and {x.split()[0] for x in states} == set(low + high)
    assert [r.ok for r in picks] == [False]


def test_second_run_reuses_the_cache(sample, capsys):
    found, out = sample
    capsys.readouterr()
    again, wall = _run(out)
    err = capsys.readouterr().err
    assert re.search(r"\b0 ngspice decks run, \d+ from the cache", err), err
    print(f"\nFIGURE reorder sample again, nothing changed: {wall:.1f} s wall, no ngspice run")
    # the same findings; the run header names this run (called here, not from a shell)
    assert {k: v for k, v in again.items() if k != "run"} == {k: v for k, v in found.items() if k != "run"}
    assert again["run"]["command"].startswith("crell reorder ") and f"-j {JOBS}" in again["run"]["command"]


# ---- the committed report ----------------------------------------------------------------
MD_MAX, JSON_MAX = 40_000, 100_000          # bytes: reports/findings.md, reports/findings.json


def test_committed_report_regenerates_from_its_json():
    """reports/findings.md is the short report of reports/findings.json alone (byte for byte);
    both are short; the JSON names the run that made the numbers and the cut that made it."""
    path = REPORTS / "findings.json"
    md = (REPORTS / "findings.md").read_text()
    assert path.stat().st_size <= JSON_MAX and len(md.encode()) <= MD_MAX, (path.stat().st_size, len(md.encode()))
    data = F.load(path)                     # the run header and the cut header, checked
    assert F.markdown(F.summary(data)) == md
    run, cut = data["run"], data["cut"]
    assert all(run[k] for k in F.RUN_KEYS) and cut["command"].startswith("python -m crell.reports.findings ")
    assert md.splitlines()[2] == f"Run: `{run['command']}`; Crell {run['commit']}; {run['date']} (UTC); cores: " \
                                 f"{run['cores']}."
    assert f"regenerated by `{cut['command']}` at Crell {cut['commit']} from that run's findings.json" in md
    for e in data["cells"]:
        stem = e["reference"].removesuffix("_hvt")
        assert (REPORTS / f"heatmap_{stem}.png").is_file() and (REPORTS / f"pareto_{stem}.png").is_file()
    for name in ("errors.png", "rule_hits.png", "switchover.png"):
        assert (REPORTS / name).is_file()


@pytest.mark.parametrize("plant", ["no header", "not a dict", "no cores", "commit garbled", "date garbled",
                                   "command garbled", "cut garbled", "not JSON"])
def test_regeneration_refuses_a_missing_or_garbled_header(tmp_path, capsys, plant):
    """`python -m crell.reports.findings DIR` on a findings.json without its run header, or with a
    garbled one: a one-line error naming the file, nothing written."""
    data = json.loads((REPORTS / "findings.json").read_text())
    edit = {"no header": lambda d: d.pop("run"), "not a dict": lambda d: d.update(run="03e2ac1, 2026-12-17"),
            "no cores": lambda d: d["run"].pop("cores"), "commit garbled": lambda d: d["run"].update(commit="HEAD~1"),
            "date garbled": lambda d: d["run"].update(date="17/12/2026"),
            "command garbled": lambda d: d["run"].update(command="make family"),
            "cut garbled": lambda d: d["cut"].update(commit=""), "not JSON": None}[plant]
    path = tmp_path / "findings.json"
    if edit is None:
        path.write_text(F.dumps(data)[:-2])
    else:
        edit(data)
        path.write_text(F.dumps(data) + "\n")
    capsys.readouterr()
    assert F.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.strip().splitlines()) == 1 and err.startswith(f"crell: error: {path}: "), err
    assert not (tmp_path / "findings.md").exists()


def _named(summ: dict) -> dict:
    """A cell's summary with its rows named by their columns (so numbers near 0 get the floors
    their names give them)."""
    x = json.loads(json.dumps(summ))
    for c in x["corners"].values():
        for kind in ("answer", "per_state", "history"):
            if kind in c:
                c[kind] = F.row(c, kind)
        for kind in ("hit_rates", "build_pick"):
            if kind in c.get("why", {}):
                c["why"][kind] = {r: dict(zip(F.COLUMNS[kind], v)) for r, v in c["why"][kind].items()}
    return x


STALE = "the committed report against a fresh run of the CI sample"     # its row in UNMET.md


def test_committed_report_holds_the_fresh_sample(sample):
    """The family report's OAI21 entries (both flavours), and their rows of the summary, against this
    run's fresh ones; the fresh run's short report is the one its own cut regenerates.

    A listed miss of UNMET.md (row STALE): the committed report is run F's, written before the
    leakage bench wrote the ground side.  While the fresh sample differs, the row must stand and
    every difference is printed; once they are equal the row must go (this test then fails
    until it does)."""
    from test_unmet import rows as unmet_rows
    fresh, out = sample
    committed = F.load(REPORTS / "findings.json")
    assert len(committed["cells"]) == 14
    assert [e["reference"] for e in committed["sample"]] == SAMPLE == list(F.CI_SAMPLE)
    entries = {e["reference"]: e for e in committed["sample"]}
    rows = {e["reference"]: e for e in committed["cells"]}
    differ = []
    for e in fresh["cells"]:
        for a, b, where in ((F.sample_entry(e), entries[e["reference"]], e["reference"]),
                            (_named(F.cell_summary(e)), _named(rows[e["reference"]]), e["reference"] + " (summary)")):
            try:
                _same(a, b, where)
            except AssertionError as err:
                differ.append(str(err).splitlines()[0])
    listed = STALE in {r["part or figure"] for r in unmet_rows((ROOT / "UNMET.md").read_text())}
    for d in differ:
        print(f"\nFIGURE committed report against the fresh sample (listed miss, UNMET.md): differs at {d}")
    assert listed == bool(differ), ("the fresh sample differs from the committed report and UNMET.md lists no "
                                    "such miss" if differ else f"the committed report equals the fresh sample: "
                                    f"remove the row '{STALE}' from UNMET.md")
    # the folder's findings as they stand (a later test may run the sample again into it)
    now, md = F.load(out / "findings.json"), (out / "findings.md").read_text()
    assert md == F.markdown(F.summary(now)) and len(md.encode()) <= MD_MAX
    cut = json.loads(F.dumps(F.cut(now, SAMPLE, "python -m crell.reports.findings x --commit y", "unknown",
                                   why_sample=()), width=F.CUT_WIDTH))
    regenerated = F.markdown(F.summary(cut)).splitlines()
    assert regenerated[:4] == md.splitlines()[:4] and regenerated[6:] == md.splitlines()[6:]


def _same(a, b, where):
    """Names exactly, numbers to 1e-4 relative (the samples' tolerance: the last digit may move)."""
    if isinstance(a, dict):
        assert set(a) == set(b), where
        for k in a:
            _same(a[k], b[k], f"{where}.{k}")
    elif isinstance(a, list):
        assert len(a) == len(b), where
        for i, (x, y) in enumerate(zip(a, b)):
            _same(x, y, f"{where}[{i}]")
    elif isinstance(a, float) and not isinstance(a, bool):
        # fractions near 0 (a saving, an excess, a split's residual) and currents at roundoff
        # (a mechanism's growth): an absolute floor too
        floor = 1e-6 if any(k in where for k in ("fraction", "excess", "spread", "residual")) else \
            1e-19 if any(k in where for k in ("grew_A", "mechanisms")) else 0
        assert a == pytest.approx(b, rel=1e-4, abs=floor), where
    else:
        assert a == b, where


@pytest.mark.parametrize("where, a, b, ok", [
    # relative 1e-4 of the committed value, both sides
    ("x.mean_leakage", 1.0 + 0.99e-4, 1.0, True), ("x.mean_leakage", 1.0 + 1.01e-4, 1.0, False),
    ("x.mean_leakage", 1.0 - 0.99e-4, 1.0, True), ("x.mean_leakage", 1.0 - 1.01e-4, 1.0, False),
    # a fraction near 0: its absolute floor 1e-6
    ("x.saving.fraction", 0.99e-6, 0.0, True), ("x.saving.fraction", 1.01e-6, 0.0, False),
    ("x.saving.fraction", -0.99e-6, 0.0, True), ("x.saving.fraction", -1.01e-6, 0.0, False),
    # a mechanism's current: its absolute floor 1e-19 A
    ("x.mechanisms.junction", 0.99e-19, 0.0, True), ("x.mechanisms.junction", 1.01e-19, 0.0, False),
    # no floor elsewhere: 1e-30 against 0 is a difference
    ("x.delay", 1e-30, 0.0, False),
    # names and shapes exactly
    ("x.name", "crell_a", "crell_b", False), ("x.list", [1.0], [1.0, 2.0], False),
])
def test_the_committed_report_gate_just_inside_and_past(where, a, b, ok):
    """_same, the gate of the committed report against a fresh sample, on each side of each kind
    of its bound."""
    if ok:
        _same(a, b, where)
    else:
        with pytest.raises(AssertionError):
            _same(a, b, where)


# ---- gates just past their limits ---------------------------------------------------------
def test_mean_gate_just_past_its_limits():
    d = 1e-9
    for f, ok in ((1 + chk.MEAN_REL * 0.99, True), (1 + chk.MEAN_REL * 1.01, False),
                  (1 - chk.MEAN_REL * 0.99, True), (1 - chk.MEAN_REL * 1.01, False)):
        assert chk.MeanRow("x", "c", d * f, d, 1.8).ok == ok, f
    small, floor = 1e-16, chk.MEAN_ABS * 1.8          # the absolute floor governs
    for dx, ok in ((floor * 0.99, True), (floor * 1.01, False), (-floor * 0.99, True), (-floor * 1.01, False)):
        assert chk.MeanRow("x", "c", small + dx, small, 1.8).ok == ok, dx


def test_pick_gate_just_past_its_limit():
    assert chk.PickRow("c", "k", "a", 1e-9 * (1 + chk.TIE * 0.99), "b", 1e-9).ok
    assert not chk.PickRow("c", "k", "a", 1e-9 * (1 + chk.TIE * 1.01), "b", 1e-9).ok
    assert chk.PickRow("c", "k", "a", 1e-9, "a", 1e-9).ok


def test_delay_and_cost_gates_just_past_their_limits():
    t = 300e-12
    for f, ok in ((1 + chk.DELAY_REL * 0.99, True), (1 + chk.DELAY_REL * 1.01, False),
                  (1 - chk.DELAY_REL * 0.99, True), (1 - chk.DELAY_REL * 1.01, False)):
        assert chk.DelayRow("o", "c", "mid", "A", t * f, t).ok == ok
    t = 1e-12                                          # the 1 fs floor governs
    for dx, ok in ((chk.DELAY_ABS * 0.99, True), (chk.DELAY_ABS * 1.01, False),
                   (-chk.DELAY_ABS * 0.99, True), (-chk.DELAY_ABS * 1.01, False)):
        assert chk.DelayRow("o", "c", "mid", "A", t + dx, t).ok == ok
    for dx, ok in ((chk.COST_ABS * 0.99, True), (chk.COST_ABS * 1.01, False),
                   (-chk.COST_ABS * 0.99, True), (-chk.COST_ABS * 1.01, False)):
        assert chk.CostRow("c", "k", "mid", 0.1 + dx, 0.1).ok == ok
    for dx, ok in ((chk.SAVING_ABS * 0.99, True), (chk.SAVING_ABS * 1.01, False),
                   (-chk.SAVING_ABS * 0.99, True), (-chk.SAVING_ABS * 1.01, False)):
        assert chk.SavingRow("c", "k", "reference", 0.2 + dx, 0.2).ok == ok


def test_wrong_findings_are_caught(sample, direct):
    """On the real findings: the most leaky order written as the least leaky, a saving
    doubled, one arc's delay doubled, the delay cost's sign flipped: each fails its check."""
    found, out = sample
    e = next(e for e in found["cells"] if e["reference"] == "crell_oai21_hvt")
    c = e["corners"]["tt_125C_1v80"]

    def planted(edit):
        x = json.loads(json.dumps(found))
        edit(next(e for e in x["cells"] if e["reference"] == "crell_oai21_hvt")["corners"]["tt_125C_1v80"])
        return x

    def flip(cc):
        cc["least_leaky"] = cc["most_leaky"]
    _, picks, _ = chk.check_leakage_ranking(planted(flip), direct)
    assert [(r.cell, r.corner) for r in picks if not r.ok] == [("crell_oai21_hvt", "tt_125C_1v80")]

    def double_saving(cc):
        cc["saving_vs_most_leaky"]["fraction"] *= 2
    _, _, savings = chk.check_leakage_ranking(planted(double_saving), direct)
    assert [(r.cell, r.against) for r in savings if not r.ok] == [("crell_oai21_hvt", "most_leaky")]

    def double_delay(cc):
        o = next(o for o in cc["orders"] if o["cell"] == cc["build"])
        k = sorted(o["delays"]["mid"])[0]
        o["delays"]["mid"][k] *= 2
    rows, _ = chk.check_delay_cost(planted(double_delay), _libs(found, out))
    assert [(r.order, r.point) for r in rows if not r.ok] == [(c["build"], "mid")]

    def flip_cost(cc):
        cc["delay_cost"]["mid"]["fraction"] = -cc["delay_cost"]["mid"]["fraction"] - 0.01
    _, costs = chk.check_delay_cost(planted(flip_cost), _libs(found, out))
    assert [(r.cell, r.corner, r.point) for r in costs if not r.ok] == [("crell_oai21_hvt", "tt_125C_1v80", "mid")]


# ---- bad input ----------------------------------------------------------------------------
def test_bad_state_prob_and_unwritable_output(tmp_path, capsys):
    p = tmp_path / "p.txt"
    p.write_text("A 0.5\nB 2\n")
    args = ["reorder", str(CASES / "crell_oai21.spice"), "--temp", "25", "--out", str(tmp_path / "o")]
    assert main(args + ["--state-prob", str(p)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err == [f"crell: error: {p}:2: probability 2 is outside [0, 1]"]
    p.write_text("A 0.5\nB 0.5\n")          # no probability for C: refused before any run
    assert main(args + ["--state-prob", str(p)]) == 1
    assert "no probability for input(s) C of crell_oai21" in capsys.readouterr().err
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    assert main(["reorder", str(CASES / "crell_oai21.spice"), "--temp", "25", "--out", str(blocker / "o")]) == 1
    assert "cannot write the output folder" in capsys.readouterr().err
    assert blocker.read_text() == "not a folder\n" and not (tmp_path / "o").exists()


def test_uniform_weights_cover_every_state():
    w = chk.state_weights(["A", "B", "C"], None)
    assert len(w) == len(all_states(["A", "B", "C"])) and sum(w.values()) == pytest.approx(1.0)
