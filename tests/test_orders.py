"""`crell orders`: every legal stack order of the family's seven functions, in two flavours."""
import re

import pytest

from crell.cli import main
from crell.errors import CrellError
from crell.netlist import cases
from crell.netlist.parse import read_cell
from crell.netlist.topology import function
from crell.netlist import tree
from crell.orders.write import networks, orders, write_orders

from conftest import CASES

ORDERS = CASES / "orders"
COUNT = {"oai21": 4, "aoi21": 4, "nand3": 6, "nor3": 6, "oai311": 36, "xor2": 8, "aoi221": 24}
FUNCTION = {"oai21": "!(A&(B|C))", "aoi21": "!(A|(B&C))", "nand3": "!(A&B&C)", "nor3": "!(A|B|C)",
            "oai311": "!(D&E&(A|B|C))", "xor2": "!((!A&!B)|(A&B))", "aoi221": "!(E|(A&B)|(C&D))"}
REFERENCES = [f"crell_{f}{v}" for f in cases.FUNCTIONS for v in ("", "_hvt")]


def _read(kit, path):
    return read_cell(path, known_devices=kit.devices())


def _written(name):
    """Committed orders of reference cell `name` (prefix match, the hvt flavour kept apart)."""
    return sorted(p for p in ORDERS.glob(f"{name}_*.spice")
                  if name.endswith("_hvt") or "_hvt_" not in p.name)


def test_committed_family_is_what_the_generator_writes():
    for name in cases.FAMILY:
        assert (CASES / f"{name}.spice").read_text() == cases.netlist(name), name


def test_committed_orders_are_what_crell_orders_writes(kit, tmp_path, capsys):
    assert main(["orders", *(str(CASES / f"{n}.spice") for n in REFERENCES), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    fresh = {p.name: p.read_text() for p in tmp_path.glob("*.spice")}
    committed = {p.name: p.read_text() for p in ORDERS.glob("*.spice")}
    assert fresh == committed
    assert len(fresh) == 176 == 2 * sum(COUNT.values())
    # one printed line per order: its name, its networks, the reference marked
    assert len(printed) == 176 and sum(line.endswith("(reference)") for line in printed) == 14
    assert {line.split()[0] + ".spice" for line in printed} == set(fresh)


@pytest.mark.parametrize("f", cases.FUNCTIONS)
def test_every_order_of_each_function(kit, f):
    for flavour in ("", "_hvt"):
        ref = _read(kit, CASES / f"crell_{f}{flavour}.spice")
        paths = _written(f"crell_{f}{flavour}")
        assert len(paths) == COUNT[f]
        want = {(d.name, d.g, d.b, d.model, tuple(sorted(d.params.items()))) for d in ref.devices}
        sigs, refs = set(), 0
        for p in paths:
            c = _read(kit, p)
            assert c.name == p.stem and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", c.name)
            # the function string is identical for every order and both flavours
            assert str(function(c)) == FUNCTION[f], c.name
            assert c.ports == ref.ports
            # every device keeps its input, body, model and every instance parameter
            assert {(d.name, d.g, d.b, d.model, tuple(sorted(d.params.items()))) for d in c.devices} == want
            # the header states the networks as the netlist wires them (read back independently)
            header = [line[2:] for line in p.read_text().splitlines() if re.match(r"\* P[DU]N: ", line)]
            assert header == [f"{n.kind}: {n.text}" for n in networks(c)], c.name
            sig = tuple(tree.signature(n.tree) for n in networks(c))
            sigs.add(sig)
            if "(reference" in p.read_text().splitlines()[0]:
                refs += 1
                assert sig == tuple(tree.signature(n.tree) for n in networks(ref))
        assert len(sigs) == COUNT[f] and refs == 1        # all distinct circuits, one the input's own
        if flavour:
            assert all(d.model.endswith("pfet_01v8_hvt") for d in ref.devices if d.polarity == "p")
            assert all(d.model.endswith("nfet_01v8") for d in ref.devices if d.polarity == "n")


def test_spine_oai21s_are_two_of_the_family_orders(kit):
    written = {tuple(tree.signature(n.tree) for n in networks(_read(kit, p))): p.stem
               for p in _written("crell_oai21")}
    t1, t2 = (_read(kit, CASES / f"crell_oai21_{t}.spice") for t in ("t1", "t2"))
    got = [written.get(tuple(tree.signature(n.tree) for n in networks(c))) for c in (t1, t2)]
    assert got == ["crell_oai21_nBCA_pABC", "crell_oai21_nABC_pABC"]
    assert "* PDN: Y-(B|C)-A-VGND" in (ORDERS / "crell_oai21_nBCA_pABC.spice").read_text()


def test_orders_of_nested_networks():
    """The counts come from permuting every series chain at every level (no list kept)."""
    d = lambda n, g: cases_device(n, g)
    a, b, c, e = (tree.Leaf(d(x, x)) for x in "ABCE")
    # AOI221's pull-up: E in series with two parallel blocks -> 3! orders
    pun = tree.series(tree.parallel(a, b), tree.parallel(c, tree.Leaf(d("D", "D"))), e)
    assert len(tree.orders(pun)) == 6
    # its pull-down: three parallel branches, two of them 2-stacks -> 2 x 2
    pdn = tree.parallel(tree.series(a, b), tree.series(c, tree.Leaf(d("D", "D"))), e)
    assert len(tree.orders(pdn)) == 4
    assert {tree.text(t, "Y", "VGND") for t in tree.orders(pdn)} == {
        "Y-((A-B)|(C-D)|E)-VGND", "Y-((B-A)|(C-D)|E)-VGND", "Y-((A-B)|(D-C)|E)-VGND", "Y-((B-A)|(D-C)|E)-VGND"}


def cases_device(name, gate):
    from crell.netlist.parse import Device
    return Device(name, "x", gate, "y", "VNB", cases.NFET, {"w": 0.65, "l": 0.15}, 1)


def test_equal_devices_swapped_are_one_order(kit, tmp_path):
    """A NAND2 whose two nfets share a gate net and size: swapping them is not a new order."""
    p = tmp_path / "twin.spice"
    p.write_text(".subckt twin A VGND VNB VPB VPWR Y\n"
                 "XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends twin\n")
    assert len(orders(_read(kit, p))) == 1
    p.write_text(p.read_text().replace("XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65",
                                       "XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1"))
    assert [o.name for o in orders(_read(kit, p))] == ["twin_nN1_N2", "twin_nN2_N1"]


def test_bridge_is_refused_and_nothing_is_written(kit, tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "crell_nand3_nABC.spice").write_text("kept\n")
    bad = CASES / "bad" / "bridge.spice"
    assert main(["orders", str(CASES / "crell_nand3.spice"), str(bad), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert f"{bad}:2 (bridge)" in err and "not series-parallel" in err and len(err.strip().splitlines()) == 1
    assert [p.name for p in out.iterdir()] == ["crell_nand3_nABC.spice"]
    assert (out / "crell_nand3_nABC.spice").read_text() == "kept\n"
    with pytest.raises(CrellError, match="not series-parallel"):
        write_orders([_read(kit, bad)], out)


def test_dead_end_device_is_refused(kit, tmp_path):
    p = tmp_path / "dead.spice"
    p.write_text(".subckt dead A B VGND VNB VPB VPWR Y\n"
                 "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XN2 Y B stub VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends dead\n")
    with pytest.raises(CrellError, match=rf"{re.escape(str(p))}:3: device N2 ends at node stub"):
        orders(_read(kit, p))
