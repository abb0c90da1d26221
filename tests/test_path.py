"""OpenSTA's fixed path through each arc (crell.sta.driver.path_delays, crell/sta/path.tcl):
driver inverter -> the cell's pin -> its output -> next-stage inverter, on the committed
samples at the path point (crell.orders.rank.path_point)."""
from __future__ import annotations

import re
from dataclasses import replace

import numpy as np
import pytest

from crell.liberty.read import read_library
from crell.orders.rank import path_point
from crell.sta.driver import HERE, StaError, path_delays, path_edges, path_rows, read_dcalc, read_path, run_sta

from conftest import CASES, ROOT

SKY = ROOT / "samples" / "sky130"
INV, NAND2, XOR2 = (SKY / f"crell_{n}__tt_025C_1v80.lib" for n in ("inv", "nand2", "xor2"))
UNATE = [("negative_unate", t) for t in ("cell_rise", "cell_fall")]
BOTH = [(s, t) for s in ("negative_unate", "positive_unate") for t in ("cell_rise", "cell_fall")]
ARCS = {("crell_nand2", p): UNATE for p in "AB"} | {("crell_xor2", p): BOTH for p in "AB"}


def lib_point() -> tuple[float, float]:
    """The path point in the samples' units (ns, pF)."""
    u = read_library(INV).units
    s, l = path_point()
    return s / u["time"], l / u["capacitance"]


@pytest.fixture(scope="module")
def cells(kit):
    from crell.char import load_cells
    return {c.name: c for c in load_cells(kit, [CASES / f"crell_{n}.spice" for n in ("inv", "nand2", "xor2")])}


@pytest.fixture(scope="module")
def run(cells, tmp_path_factory):
    """path_delays on every pin of NAND2 and XOR2: (cases, work folder, result, report text)."""
    cases = [(cells[c], p) for c, p in ARCS]
    work = tmp_path_factory.mktemp("path")
    got = path_delays([INV, NAND2, XOR2], cases, *lib_point(), work)
    return cases, work, got, (work / "path.txt").read_text()


def env(work):
    return {"CRELL_NETLIST": str(work / "path.v"), "CRELL_TOP": "crell_path", "CRELL_PATHS": str(work / "paths.txt")}


def block(text: str, head: str) -> str:
    return text.split(f"@path {head}\n", 1)[1].split("@path ", 1)[0]


def rows(text: str, k: int, pin: str, arc: tuple[str, str]) -> dict[str, object]:
    """The report's pin rows of one arc's path, by pin."""
    return {r.pin: r for r in path_rows(block(text, f"u{k} {pin} {' '.join(arc)}"))}


def interp(table, slew: float, cap: float) -> float:
    """A Liberty table at (input slew, load), bilinear in the grid cell around the point."""
    x, y, v = table
    i = min(max(np.searchsorted(x, slew) - 1, 0), len(x) - 2)
    j = min(max(np.searchsorted(y, cap) - 1, 0), len(y) - 2)
    tx, ty = (slew - x[i]) / (x[i + 1] - x[i]), (cap - y[j]) / (y[j + 1] - y[j])
    return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                 + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


def test_every_arc_is_there(run):
    """NAND2: one sense, two output edges per pin; XOR2: both senses, four arcs per pin."""
    cases, _, got, _ = run
    assert [sorted(g) for g in got] == [sorted(ARCS[(c.name, p)]) for c, p in cases]
    assert all(d.total > 0 and d.driver > 0 and d.cell > 0 and d.next > 0 for g in got for d in g.values())


def test_path_is_its_three_stages_and_each_is_report_dcalc_in_the_same_netlist(run, cells, tmp_path):
    """The arrival is the sum of the driver's, the cell's and the next stage's delays (6
    digits each), and each equals report_dcalc of that instance in the same OpenSTA session."""
    cases, work, got, _ = run
    script = tmp_path / "with_dcalc.tcl"
    lines = [f"source {HERE / 'path.tcl'}"]
    for k, (c, pin) in enumerate(cases):
        lines += [f'puts "@point d{k}"', f"report_dcalc -from d{k}/A -to d{k}/Y -digits 6",
                  f'puts "@point u{k}"', f"report_dcalc -from u{k}/{pin} -to u{k}/{c.output} -digits 6",
                  f'puts "@point n{k}"', f"report_dcalc -from n{k}/A -to n{k}/Y -digits 6"]
    script.write_text("\n".join(lines) + "\n")
    out = run_sta(str(script), [INV, NAND2, XOR2], env(work), work)
    paths, dcalc_text = out.split("@point ", 1)
    assert read_path(paths, [(f"u{k}", c, p) for k, (c, p) in enumerate(cases)], ("crell_inv", "A", "Y"),
                     tmp_path / "p.txt") == got
    inv = cells["crell_inv"]
    stages = read_dcalc("@point " + dcalc_text, [(f"{x}{k}", c, p) for k, (cell, pin) in enumerate(cases)
                                                 for x, c, p in (("d", inv, "A"), ("u", cell, pin), ("n", inv, "A"))],
                        tmp_path / "d.txt")
    for k, g in enumerate(got):
        drv, cel, nxt = stages[3 * k: 3 * k + 3]
        for (sense, table), d in g.items():
            _, e_pin, e_out, e_port = path_edges(sense, table)
            assert d.total == pytest.approx(d.driver + d.cell + d.next, abs=2e-6), (k, sense, table, d)
            assert d.driver == pytest.approx(drv[("negative_unate", f"cell_{e_pin}")], abs=1e-6)
            assert d.cell == pytest.approx(cel[(sense, table)], abs=1e-6)
            assert d.next == pytest.approx(nxt[("negative_unate", f"cell_{e_port}")], abs=1e-6)


def test_edges_loads_and_slews_are_the_arcs(run):
    """Each stage sees the Liberty's own numbers for the arc's edges: the driver's load is the
    cell pin's rise/fall capacitance of the pin's edge, the cell's load the next stage's of
    the output edge, the next stage's the path load; the cell's delay is the Liberty table of
    the arc's sense and output edge at its input slew and load.  The next stage's input slew
    is the arc's own transition (a unate pin), or the larger of the pin's two senses' (XOR2)."""
    cases, _, got, text = run
    slew, load = lib_point()
    inv = read_library(INV).cells["crell_inv"]
    for k, ((c, pin), g) in enumerate(zip(cases, got)):
        lc = read_library(NAND2 if c.name == "crell_nand2" else XOR2).cells[c.name]
        for (sense, table), d in g.items():
            _, e_pin, e_out, e_port = path_edges(sense, table)
            r = rows(text, k, pin, (sense, table))
            drv, cin, cout, nin, nout = (r[f"d{k}/Y"], r[f"u{k}/{pin}"], r[f"u{k}/{c.output}"], r[f"n{k}/A"],
                                         r[f"n{k}/Y"])
            assert r[f"p{k}_in"].slew == pytest.approx(slew, abs=1e-6)
            c_pin, c_next = float(lc.pins[pin][f"{e_pin}_capacitance"]), float(inv.pins["A"][f"{e_out}_capacitance"])
            assert drv.cap == pytest.approx(c_pin, abs=1e-6) and cout.cap == pytest.approx(c_next, abs=1e-6)
            assert nout.cap == pytest.approx(load, abs=1e-6)
            assert drv.delay == d.driver and cout.delay == d.cell and nout.delay == d.next
            # the loads from the Liberty (the report rounds them to 6 digits), the slews as reported
            assert d.driver == pytest.approx(interp(inv.timing[("A", "negative_unate")][f"cell_{e_pin}"],
                                                    slew, c_pin), abs=2e-6)
            assert d.cell == pytest.approx(interp(lc.timing[(pin, sense)][table], cin.slew, c_next), abs=2e-6)
            own = {s: interp(lc.timing[(pin, s)][f"{e_out}_transition"],
                             rows(text, k, pin, (s, f"cell_{e_out}"))[f"u{k}/{pin}"].slew, c_next)
                   for s, t in ARCS[(c.name, pin)] if t == table}
            assert nin.slew == pytest.approx(max(own.values()), abs=2e-6), (c.name, pin, sense, table, own)


def test_side_inputs_slew_does_not_reach_the_next_stage(run, tmp_path):
    """The side pins' arcs are not timed: a 1.5 ns slew on every side port leaves every path
    as it was; with their arcs timed again, that slew reaches the next stage of NAND2 pin A
    (the check has something to find)."""
    cases, work, got, _ = run
    script = tmp_path / "side.tcl"
    script.write_text(f"source {HERE / 'path.tcl'}\n"
                      "set_input_transition 1.5 [get_ports {u*_*}]\n"
                      'puts "@again"\nforeach a $arcs { crell_path_report $a }\n'
                      "unset_disable_timing -from B -to Y [get_cells u0]\n"
                      'puts "@timed"\nforeach a $arcs { crell_path_report $a }\n')
    out = run_sta(str(script), [INV, NAND2, XOR2], env(work), work)
    _, again, timed = re.split(r"^@again\n|^@timed\n", out, flags=re.M)
    queries = [(f"u{k}", c, p) for k, (c, p) in enumerate(cases)]
    assert read_path(again, queries, ("crell_inv", "A", "Y"), tmp_path / "a.txt") == got
    timed = read_path(timed, queries, ("crell_inv", "A", "Y"), tmp_path / "t.txt")
    assert timed[1:] == got[1:]
    assert all(timed[0][a].next > got[0][a].next for a in UNATE), (timed[0], got[0])


def nand2_copy(tmp_path, name: str, factor: float):
    """The NAND2 sample as cell `name` (its own library), pin A's capacitances times `factor`."""
    text = NAND2.read_text().replace('cell ("crell_nand2")', f'cell ("{name}")').replace(
        'library ("crell_nand2__tt_025C_1v80")', f'library ("{name}__tt_025C_1v80")')
    head, rest = text.split('pin ("A") {', 1)
    pin, tail = rest.split("}", 1)
    pin, n = re.subn(r"(\b(?:rise_|fall_)?capacitance : )([0-9.eE+-]+);",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g};", pin)
    assert n == 3
    path = tmp_path / f"{name}__tt_025C_1v80.lib"
    path.write_text(head + 'pin ("A") {' + pin + "}" + tail)
    return path


@pytest.mark.parametrize("fx, fy", [(1, 3), (3, 1)])
def test_the_cell_pin_capacitance_reaches_the_driver_and_the_path(cells, tmp_path, fx, fy):
    """Two copies of NAND2 that differ only in pin A's capacitance, in both orders: the one
    with the larger pin capacitance has the larger driver delay and the larger path delay on
    every arc of A, so the path cost against the other has its sign."""
    nand = cells["crell_nand2"]
    x, y = replace(nand, name="crell_nand2_x"), replace(nand, name="crell_nand2_y")
    libs = [INV, nand2_copy(tmp_path, x.name, fx), nand2_copy(tmp_path, y.name, fy)]
    gx, gy = path_delays(libs, [(x, "A"), (y, "A")], *lib_point(), tmp_path / "w")
    assert sorted(gx) == sorted(gy) == sorted(UNATE)
    sign = 1 if fy > fx else -1
    for arc in UNATE:
        cost = (gy[arc].total - gx[arc].total) / gx[arc].total
        assert sign * (gy[arc].driver - gx[arc].driver) > 0, (arc, gx[arc], gy[arc])
        assert sign * cost > 0, (arc, cost)


# ---- a garbled report is an error naming the arc and the report --------------------------------
def _drop_block(text, head):
    b = block(text, head)
    return text.replace(f"@path {head}\n{b}", "")


def _drop_arrival(text, head):
    b = block(text, head)
    return text.replace(b, re.sub(r"^.*data arrival time.*\n", "", b, flags=re.M))


def _no_paths(text, head):
    return text.replace(block(text, head), "No paths found.\n\n")


def _other_pin(text, head):
    inst, pin = head.split()[:2]
    b = block(text, head)
    return text.replace(b, b.replace(f"{inst}/{pin} (", f"{inst}/{'B' if pin == 'A' else 'A'} ("))


def _flipped_output(text, head):
    inst = head.split()[0]
    b = block(text, head)
    return text.replace(b, re.sub(rf"([\^v])( {inst}/[XY] \()", lambda m: ("v" if m.group(1) == "^" else "^") + m.group(2), b))


GARBLE = {_drop_block: "no report_checks block for this arc", _drop_arrival: "no 'data arrival time' line",
          _no_paths: "No paths found", _other_pin: "the reported path is", _flipped_output: "the reported path is"}


@pytest.mark.parametrize("garble", list(GARBLE), ids=lambda f: f.__name__.strip("_"))
@pytest.mark.parametrize("k, arc", [(k, a) for k, key in enumerate(ARCS) for a in ARCS[key]])
def test_garbled_report_is_an_error_naming_the_arc(run, tmp_path, garble, k, arc):
    """Each arc's block missing, without its arrival line, with no path, through another pin
    or with the output's edge flipped: an error naming the cell, the arc's pins, edges, sense
    and table, and the report; the other arcs' blocks as they were."""
    cases, _, _, text = run
    c, pin = cases[k]
    sense, table = arc
    _, e_pin, e_out, _ = path_edges(sense, table)
    report = tmp_path / "path.txt"
    bad = garble(text, f"u{k} {pin} {sense} {table}")
    assert bad != text
    with pytest.raises(StaError) as e:
        read_path(bad, [(f"u{j}", cc, p) for j, (cc, p) in enumerate(cases)], ("crell_inv", "A", "Y"), report)
    msg = str(e.value)
    assert msg.startswith(f"{report}: {c.name} arc {pin} {e_pin} -> {c.output} {e_out} ({sense} {table}, "
                          f"instance u{k}): "), msg
    assert GARBLE[garble] in msg, msg


def test_no_inverter_in_the_liberty_is_an_error_naming_it(cells, tmp_path):
    """Without crell_inv among the Liberty files, or with a crell_inv that is no inverter
    (the buffer renamed), the path cannot be built: an error naming it."""
    case = [(cells["crell_nand2"], "A")]
    with pytest.raises(StaError, match=r"no cell crell_inv .*crell_nand2__tt_025C_1v80\.lib"):
        path_delays([NAND2], case, *lib_point(), tmp_path / "a")
    buf = tmp_path / "crell_inv__buf.lib"
    buf.write_text((SKY / "crell_buf__tt_025C_1v80.lib").read_text().replace('cell ("crell_buf")', 'cell ("crell_inv")'))
    with pytest.raises(StaError, match=r"crell_inv__buf\.lib: cell crell_inv is not an inverter"):
        path_delays([buf, NAND2], case, *lib_point(), tmp_path / "b")


def test_opensta_warning_fails_the_path(cells, tmp_path):
    """A cell whose Liberty is not given: OpenSTA's warning or error fails the run."""
    with pytest.raises(StaError, match=r"(?i)sta path\.tcl .*(warning|error)"):
        path_delays([INV, NAND2], [(cells["crell_xor2"], "A")], *lib_point(), tmp_path / "w")
