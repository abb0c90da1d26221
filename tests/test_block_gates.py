"""The block check's gates and readers on hand-made inputs (no Yosys, OpenSTA or ngspice run).

A three-instance block (u1 INV, u2 NAND2, u3 INV) at VDD = 1.8 V is judged by
crell.checks.block.verdict with chosen OpenSTA and ngspice figures: the total gate (10 %, no
floor), the instance gate (2 % or 1e-15 W), the level gate (2 % of VDD from a rail), the worst
picks, and non-numbers.  Then the readers: OpenSTA's report_power text (read_block_power),
ngspice's @vector blocks (read), Yosys's structural Verilog (read_mapped), --vector (parse_vector,
vector_bits), the SDC of a vector (sdc) and the block's SPEF (read_spef).
"""
from __future__ import annotations

import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from crell.block import parse_vector, sdc, vector_bits, worst_instance
from crell.checks.block import (GATES, LEVEL, BlockError, Flat, Inst, Mapped, Port, Row, VectorRun, limit, read,
                                read_mapped, read_spef, verdict, within, worst_level)
from crell.errors import CrellError
from crell.sta.driver import StaError, read_block_power

VDD = 1.8

# ---- a small block: a -> u1 INV -> n; (n, b) -> u2 NAND2 -> y; b -> u3 INV -> m --------------
MAPPED = Mapped("top", [Port("a", "input", ["a"]), Port("b", "input", ["b"]), Port("y", "output", ["y"])],
                [Inst("u1", "INV", {"A": "a", "Y": "n"}), Inst("u2", "NAND2", {"A": "n", "B": "b", "Y": "y"}),
                 Inst("u3", "INV", {"A": "b", "Y": "m"})])
INV = SimpleNamespace(name="INV", inputs=["A"], output="Y")          # only what states() reads
NAND2 = SimpleNamespace(name="NAND2", inputs=["A", "B"], output="Y")
FLAT = Flat(node={"1'b0": "0", "1'b1": "vdd", "a": "n1", "b": "n2", "n": "n3", "y": "n4", "m": "n5"},
            inputs={"a": "VI0", "b": "VI1"},
            senses={f"u{k + 1}": [("VGND", f"VS{k}_VGND", True), ("VPWR", f"VS{k}_VPWR", False)] for k in range(3)},
            cells={"u1": INV, "u2": NAND2, "u3": INV})
# a=0 b=1: n=1, y=0, m=0 -- every net at a rail
LEVELS = {"a": 0.0, "b": VDD, "n": VDD, "y": 0.0, "m": 0.0}
# ngspice's per-instance leakage (ground side) in W: total 1e-9 W
SPICE = {"u1": 4e-10, "u2": 5e-10, "u3": 1e-10}


def run(spice=SPICE, levels=LEVELS) -> VectorRun:
    return VectorRun({k: (w, w) for k, w in spice.items()}, sum(spice.values()), 0.0, dict(levels))


def judge(sta_total=None, sta=SPICE, spice=SPICE, levels=LEVELS) -> dict[tuple[str, str], Row]:
    """verdict of one vector 'v': {(what, name): row}; OpenSTA's total defaults to the sum of its instances."""
    total = sum(sta.values()) if sta_total is None else sta_total
    rows = verdict(MAPPED, FLAT, {"v": (total, dict(sta))}, {"v": run(spice, levels)}, VDD)
    return {(r.what, r.name): r for r in rows}


def failed(rows) -> list[tuple[str, str]]:
    return sorted(k for k, r in rows.items() if not r.ok)


# ---- 1. the total gate ----------------------------------------------------------------------
@pytest.mark.parametrize("factor, ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_total_gate_ten_percent(factor, ok):
    # ngspice total 1e-9 W, bound 0.10 x 1e-9 = 1e-10 W; |1.0999e-9 - 1e-9| = 0.999e-10 within,
    # 1.1001e-9 is 1.001e-10 past; likewise 0.9001e-9 (0.999e-10) and 0.8999e-9 (1.001e-10)
    rows = judge(sta_total=factor * 1e-9)
    t = rows[("total", "top")]
    assert t.spice == pytest.approx(1e-9) and t.limit == pytest.approx(1e-10)
    assert t.ok is ok
    assert failed(rows) == ([] if ok else [("total", "top")])     # the instances (OpenSTA = ngspice) pass


def test_total_gate_has_no_floor():
    assert GATES["total"] == (0.10, None)
    # 1e-20 W in ngspice, 1.2e-20 W in OpenSTA: 20 % off; a 1e-15 W floor would have let it pass
    assert limit("total", 1e-20) == pytest.approx(1e-21)
    assert not within(1.2e-20, 1e-20, limit("total", 1e-20))
    assert limit("total", 0.0) == 0.0


# ---- 2. the instance gate, relative term ------------------------------------------------------
@pytest.mark.parametrize("factor, ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_instance_gate_two_percent(factor, ok):
    # u2: 5e-10 W in ngspice, bound max(0.02 x 5e-10, 1e-15) = 1e-11 W; 1.0199 x is 0.995e-11 off
    # (within), 1.0201 x is 1.005e-11 (past); the total moves by 1 % of 1e-9 and passes
    assert limit("instance", 5e-10) == pytest.approx(1e-11)
    rows = judge(sta={**SPICE, "u2": factor * 5e-10})
    assert rows[("instance", "u2")].ok is ok
    assert failed(rows) == ([] if ok else [("instance", "u2")])


# ---- 3. the instance gate, absolute floor -----------------------------------------------------
@pytest.mark.parametrize("off, ok", [(0.99e-15, True), (-0.99e-15, True), (1.01e-15, False), (-1.01e-15, False)])
def test_instance_gate_floor(off, ok):
    # u3 at 1e-14 W: 2 % is 2e-16 W, under the 1e-15 W floor, so the bound is 1e-15 W
    assert GATES["instance"] == (0.02, 1e-15)
    assert limit("instance", 1e-14) == 1e-15
    spice = {**SPICE, "u3": 1e-14}
    rows = judge(sta={**spice, "u3": 1e-14 + off}, spice=spice)
    assert rows[("instance", "u3")].limit == 1e-15
    assert rows[("instance", "u3")].ok is ok
    assert failed(rows) == ([] if ok else [("instance", "u3")])


# ---- 4. one vector, one instance past -----------------------------------------------------------
def test_one_vector_past_only_its_total_fails():
    # three vectors of the same ngspice run (total 1e-9 W); OpenSTA 1.0e-9, 1.2e-9 (20 % over), 0.95e-9
    sta = {"v0": (1.0e-9, SPICE), "v1": (1.2e-9, SPICE), "v2": (0.95e-9, SPICE)}
    rows = verdict(MAPPED, FLAT, sta, {v: run() for v in sta}, VDD)
    assert len(rows) == 3 * (1 + 3 + 1)         # per vector: total, 3 instances, level
    assert [(r.vector, r.what) for r in rows if not r.ok] == [("v1", "total")]


def test_one_instance_past_only_its_row_fails():
    # u1: 4e-10 W in ngspice, 4.2e-10 W in OpenSTA: 5 % past its 2 % (8e-12 W);
    # the total 1.02e-9 against 1e-9 is 2 %, within 10 %
    rows = judge(sta={**SPICE, "u1": 4.2e-10})
    assert failed(rows) == [("instance", "u1")]
    assert rows[("total", "top")].ok and rows[("total", "top")].sta == pytest.approx(1.02e-9)
    assert rows[("instance", "u1")].cell == "INV" and rows[("instance", "u1")].state == "A=0"


# ---- 5. the level gate --------------------------------------------------------------------------
@pytest.mark.parametrize("v, ok", [(0.0199 * VDD, True), (0.0201 * VDD, False),
                                   (VDD - 0.0199 * VDD, True), (VDD - 0.0201 * VDD, False),
                                   (math.nan, False)])
def test_level_gate(v, ok):
    # bound 0.02 x 1.8 = 36 mV from the nearer rail; 0.0199 VDD = 35.82 mV, 0.0201 VDD = 36.18 mV
    assert LEVEL == 0.02
    rows = judge(levels={**LEVELS, "y": v})
    lv = rows[("level", "y")]
    assert lv.limit == pytest.approx(0.036)
    assert lv.ok is ok
    assert failed(rows) == ([] if ok else [("level", "y")])


# ---- 6. the worst picks ---------------------------------------------------------------------------
def test_worst_level_takes_the_farthest_in_either_order():
    # from the nearer rail: a 0, b 0, x 10 mV, z 50 mV (1.75 V), w 20 mV (1.78 V): z; min would give a or b
    levels = {"a": 0.0, "b": VDD, "x": 0.01, "z": 1.75, "w": 1.78}
    for order in (list(levels.items()), list(reversed(levels.items()))):
        net, dev = worst_level(dict(order), VDD)
        assert net == "z" and dev == pytest.approx(0.05)
    # not a number is the farthest of all
    assert worst_level({**levels, "q": math.nan}, VDD) == ("q", math.inf)
    with pytest.raises(BlockError):
        worst_level({}, VDD)


def test_worst_instance_takes_the_farthest_past_its_bound_in_either_order():
    # |sta - spice| / limit: u1 0.5, u2 3.0, u3 1.5 -> u2; min would give u1
    insts = [Row("v", "instance", "u1", 1.005e-9, 1e-9, 1e-11, True),
             Row("v", "instance", "u2", 1.06e-9, 1e-9, 2e-11, False),
             Row("v", "instance", "u3", 1.15e-14, 1e-14, 1e-15, False)]
    for order in (insts, insts[::-1]):
        assert worst_instance(order).name == "u2"
    # a non-number beats any finite excess
    nan = Row("v", "instance", "u4", math.nan, 1e-9, 2e-11, False)
    assert worst_instance([*insts, nan]).name == "u4" == worst_instance([nan, *insts]).name


# ---- 7. non-numbers fail ------------------------------------------------------------------------
@pytest.mark.parametrize("sta, spice", [(math.nan, 1e-9), (1e-9, math.nan), (math.inf, 1e-9), (1e-9, math.inf),
                                        (-math.inf, 1e-9), (math.inf, math.inf)])
def test_within_refuses_non_numbers(sta, spice):
    assert not within(sta, spice, math.inf)
    assert not within(sta, spice, 1.0)


def test_verdict_fails_non_numbers():
    assert not judge(sta_total=math.nan)[("total", "top")].ok
    assert not judge(sta={**SPICE, "u2": math.inf})[("instance", "u2")].ok
    rows = judge(spice={**SPICE, "u3": math.nan})
    assert not rows[("instance", "u3")].ok and not rows[("total", "top")].ok


# ---- 8. OpenSTA's report_power text -------------------------------------------------------------
POWER = """\
@total
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
--------------------------------------------------------------------------------
Sequential           0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
Combinational        0.00000000e+00 9.27942438e-07 1.02936335e-08 9.38236099e-07 100.0%
Clock                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
Macro                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
Pad                  0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
--------------------------------------------------------------------------------
Total                0.00000000e+00 9.27942438e-07 1.02936335e-08 9.38236099e-07 100.0%
                               0.0%          98.9%           1.1%
@instances
       Internal      Switching        Leakage          Total
          Power          Power          Power          Power (Watts)
------------------------------------------------------------
 0.00000000e+00 9.27942438e-07 6.35718962e-14 9.27942494e-07 u1
 0.00000000e+00 0.00000000e+00 7.60253993e-09 7.60253993e-09 u3
 0.00000000e+00 0.00000000e+00 2.69102984e-09 2.69102984e-09 u2
@end
"""
U2_ROW = " 0.00000000e+00 0.00000000e+00 2.69102984e-09 2.69102984e-09 u2\n"
U3_ROW = " 0.00000000e+00 0.00000000e+00 7.60253993e-09 7.60253993e-09 u3\n"
TOTAL_ROW = "Total                0.00000000e+00 9.27942438e-07 1.02936335e-08 9.38236099e-07 100.0%\n"


def test_read_block_power_reads_the_leakage_column():
    total, per = read_block_power(POWER, ["u1", "u2", "u3"], Path("power.txt"))
    assert total == 1.02936335e-08
    assert per == {"u1": 6.35718962e-14, "u2": 2.69102984e-09, "u3": 7.60253993e-09}


@pytest.mark.parametrize("bad", [
    POWER.replace("@total\n", ""),                          # no @total mark
    POWER.replace("@end\n", ""),                            # cut short: every row there, no @end
    POWER[:POWER.index(U2_ROW)],                            # cut short inside the instances
    POWER.replace(TOTAL_ROW, ""),                           # the Total row deleted
    POWER.replace(U2_ROW, ""),                              # an instance row deleted
    POWER.replace(U2_ROW, U2_ROW + U2_ROW.replace("u2", "u9")),     # an unknown instance
    POWER.replace(U3_ROW, U3_ROW + U3_ROW),                 # an instance twice
], ids=["no-total-mark", "no-end", "cut-in-rows", "no-Total-row", "row-missing", "row-extra", "row-twice"])
def test_read_block_power_refuses(bad):
    assert bad != POWER
    with pytest.raises(StaError, match="power.txt"):
        read_block_power(bad, ["u1", "u2", "u3"], Path("power.txt"))


# ---- 9. ngspice's @vector blocks ---------------------------------------------------------------
VECTORS = {"zeros": "00", "ones": "11"}
# per vector: every printed current (ngspice lowercases names) and node voltage
VALUES = {
    "zeros": {"i(vdd)": -2.0e-10, "i(vs0_vgnd)": 1.0e-11, "i(vs0_vpwr)": 1.1e-11, "i(vs1_vgnd)": 2.0e-11,
              "i(vs1_vpwr)": 2.1e-11, "i(vs2_vgnd)": 3.0e-11, "i(vs2_vpwr)": 3.1e-11, "i(vi0)": 1e-14,
              "i(vi1)": 2e-14, "v(n1)": 0.0, "v(n2)": 0.0, "v(n3)": 1.8, "v(n4)": 0.0, "v(n5)": 1.799999},
    "ones": {"i(vdd)": -4.0e-10, "i(vs0_vgnd)": 4.0e-11, "i(vs0_vpwr)": 4.1e-11, "i(vs1_vgnd)": 5.0e-11,
             "i(vs1_vpwr)": 5.1e-11, "i(vs2_vgnd)": 6.0e-11, "i(vs2_vpwr)": 6.1e-11, "i(vi0)": -1e-14,
             "i(vi1)": -3e-14, "v(n1)": 1.8, "v(n2)": 1.8, "v(n3)": 1e-6, "v(n4)": 1.8, "v(n5)": 0.0},
}


def spice_out(values=VALUES) -> str:
    lines = ["Circuit: block top", ""]
    for vec, vals in values.items():
        lines += [f"@vector {vec}", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
        lines += [f"{k} = {v:.12e}" for k, v in vals.items()]
        lines += ["@end"]
    return "\n".join(lines) + "\n"


def test_read_spice_output():
    runs = read(spice_out(), VECTORS, ["a", "b"], FLAT, VDD, "deck.sp")
    assert list(runs) == ["zeros", "ones"]
    z, o = runs["zeros"], runs["ones"]
    # an instance: (VDD x its ground source's current, VDD x its supply source's)
    assert z.instances["u1"] == pytest.approx((1.8e-11, 1.98e-11))
    assert o.instances["u3"] == pytest.approx((1.08e-10, 1.098e-10))
    assert z.supply == pytest.approx(3.6e-10) and o.supply == pytest.approx(7.2e-10)    # -VDD x i(vdd)
    # inputs at 0 V deliver nothing; at 1.8 V: -1.8 x (-1e-14 - 3e-14) = 7.2e-14 W
    assert z.inputs == 0.0 and o.inputs == pytest.approx(7.2e-14)
    assert z.levels == {"a": 0.0, "b": 0.0, "n": 1.8, "y": 0.0, "m": 1.799999}
    assert o.levels["n"] == 1e-6


def _without_line(text: str, vec: str, key: str) -> str:
    """text with the line of `key` in vector `vec`'s block removed."""
    head, body = text.split(f"@vector {vec}\n", 1)
    return head + f"@vector {vec}\n" + "\n".join(l for l in body.split("\n") if not l.startswith(f"{key} ="))


@pytest.mark.parametrize("out, vec", [
    (spice_out({"zeros": VALUES["zeros"]}), "ones"),                                 # a vector missing
    (spice_out().rstrip("\n").rsplit("@end", 1)[0], "ones"),                         # the last cut short
    (spice_out().replace("@end\n@vector ones", "@vector ones"), "zeros"),            # no @end before the next
    (spice_out().replace("i(vs0_vgnd) = 1.000000000000e-11", "i(vs0_vgnd) = 1.2.3e"), "zeros"),  # garbled
    (spice_out().replace("v(n3) = 1.000000000000e-06", "v(n3) = 1.0e-0 6"), "ones"),               # garbled
    (_without_line(spice_out(), "ones", "i(vs1_vgnd)"), "ones"),                     # a needed value missing
    (_without_line(spice_out(), "zeros", "i(vdd)"), "zeros"),
    (_without_line(spice_out(), "zeros", "v(n5)"), "zeros"),
    (spice_out().replace("i(vs2_vpwr) = 6.100000000000e-11", "i(vs2_vpwr) = nan"), "ones"),        # nan
])
def test_read_spice_output_refuses(out, vec):
    assert out != spice_out()
    with pytest.raises(BlockError, match=rf"deck\.sp: vector {vec}:"):
        read(out, VECTORS, ["a", "b"], FLAT, VDD, "deck.sp")


# ---- 10. Yosys's structural Verilog ------------------------------------------------------------
NETLIST = r"""/* Generated by Yosys 0.40 */

module other(p, q);
  input p;
  output q;
  assign q = p;
endmodule

module top(b, a, \fa[0].u.sum , c, y);
  wire _0_;
  wire [1:0] _1_;
  input [3:0] a;
  wire [3:0] a;
  input b;
  input [0:1] c;
  output y;
  output \fa[0].u.sum ;
  sky_inv _2_ (
    .A(a[3]),
    .Y(_0_)
  );
  sky_nand2 \fa[0].u.g  (
    .A(_0_),
    .B(b),
    .Y(y)
  );
  sky_buf _3_ (.A(1'h0), .Y(_1_[1]));
  assign \fa[0].u.sum  = y;
endmodule
"""


def test_read_mapped(tmp_path):
    p = tmp_path / "mapped.v"
    p.write_text(NETLIST)
    m = read_mapped(p, "top")
    # ports in the header's order (not the declarations'), a bus from its left index
    assert [(x.name, x.direction, x.bits) for x in m.ports] == [
        ("b", "input", ["b"]), ("a", "input", ["a[3]", "a[2]", "a[1]", "a[0]"]),
        ("fa[0].u.sum", "output", ["fa[0].u.sum"]), ("c", "input", ["c[0]", "c[1]"]), ("y", "output", ["y"])]
    assert m.bits() == ["b", "a[3]", "a[2]", "a[1]", "a[0]", "c[0]", "c[1]"]
    assert [(i.name, i.cell, i.pins) for i in m.insts] == [
        ("_2_", "sky_inv", {"A": "a[3]", "Y": "_0_"}),
        ("fa[0].u.g", "sky_nand2", {"A": "_0_", "B": "b", "Y": "y"}),
        ("_3_", "sky_buf", {"A": "1'b0", "Y": "_1_[1]"})]
    assert m.alias == {"fa[0].u.sum": "y"}        # the other module's assign is not top's


@pytest.mark.parametrize("stmt, what", [("reg r;", "does not take"), ("inout z;", "inout"),
                                        ("always @(*)\n    r = a;", "does not take")])
def test_read_mapped_names_file_and_line(tmp_path, stmt, what):
    p = tmp_path / "mapped.v"
    text = NETLIST.replace("  output y;\n", f"  output y;\n  {stmt}\n")
    line = text.splitlines().index(f"  {stmt.splitlines()[0]}") + 1         # 17
    p.write_text(text)
    with pytest.raises(BlockError, match=rf"{p}:{line}: .*{what}"):
        read_mapped(p, "top")


def test_read_mapped_no_module(tmp_path):
    p = tmp_path / "mapped.v"
    p.write_text(NETLIST)
    with pytest.raises(BlockError, match=rf"{p}: no module nosuch"):
        read_mapped(p, "nosuch")


# ---- 11. --vector -------------------------------------------------------------------------------
# inputs a[3:0] then b: five bits
VMAPPED = Mapped("top", [Port("a", "input", ["a[3]", "a[2]", "a[1]", "a[0]"]), Port("y", "output", ["y"]),
                         Port("b", "input", ["b"])], [])


def test_vector_forms():
    v = parse_vector("stby3=01101")
    assert (v.name, v.bits, v.ports) == ("stby3", "01101", ())
    assert vector_bits(v, VMAPPED, Path("d.v")) == "01101"
    # per port, in any order: the bits come out in the ports' declared order
    v = parse_vector("stby3=b:1,a:0110")
    assert (v.name, v.bits, v.ports) == ("stby3", "", (("b", "1"), ("a", "0110")))
    assert vector_bits(v, VMAPPED, Path("d.v")) == "01101"


@pytest.mark.parametrize("text", [
    "stby3=01x01",              # not 0 or 1
    "stby3=",                   # no bits
    "stby3:01101",              # no '='
    "stby3=a:01x0,b:1",         # per port, not 0 or 1
    "stby3=a:0110,b",           # per port, no ':'
    "stby3=0110",               # 4 bits, the block has 5
    "stby3=011011",             # 6 bits
    "stby3=a:0110,c:1",         # not an input port
    "stby3=a:0110,y:1",         # an output port
    "stby3=a:0110,a:0110,b:1",  # a port twice
    "stby3=a:0110",             # port b missing
    "stby3=a:011,b:1",          # port a's width
])
def test_vector_refused_naming_it(text):
    with pytest.raises(CrellError, match="stby3"):
        vector_bits(parse_vector(text), VMAPPED, Path("d.v"))


# ---- 12. the SDC of a vector ----------------------------------------------------------------------
def test_sdc_is_case_analysis_and_the_corner_only():
    bits = VMAPPED.bits()                                   # a[3] a[2] a[1] a[0] b
    values = vector_bits(parse_vector("stby3=b:1,a:0110"), VMAPPED, Path("d.v"))
    text = sdc("top", "tt_025C_1v80", "stby3", bits, values)
    corners, cases = [], []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if words[0] == "set_operating_conditions":
            corners.append(line)
        else:       # anything but the two commands (create_clock, set_input_delay, ...) fails here
            assert words[0] == "set_case_analysis", line
            cases.append(line)
    assert corners == ["set_operating_conditions tt_025C_1v80"]
    assert cases == [f"set_case_analysis {v} [get_ports {{{b}}}]" for b, v in
                     [("a[3]", "0"), ("a[2]", "1"), ("a[1]", "1"), ("a[0]", "0"), ("b", "1")]]


# ---- the check's own SPEF reader (read_spef) --------------------------------------------------
SPEF = """*SPEF "IEEE 1481-1998"
*C_UNIT 1 PF
*R_UNIT 1 OHM
*D_NET n 0.003
*CONN
*I u1:Y O
*I u2:A I
*P y O
*CAP
1 u1:Y 0.0015
2 u2:A 0.00075
3 y 0.00075
*RES
1 u1:Y u2:A 14.3
2 u1:Y y 14.3
*END
"""


def test_read_spef_reads_caps_and_resistors(tmp_path):
    p = tmp_path / "b.spef"
    p.write_text(SPEF)
    got = read_spef(p)["n"]
    # C in pF -> F, R in ohm; the driver is the *CONN's output pin
    assert got.driver == "u1:Y"
    assert got.caps == {"u1:Y": pytest.approx(1.5e-15), "u2:A": pytest.approx(7.5e-16), "y": pytest.approx(7.5e-16)}
    assert got.res == [("u1:Y", "u2:A", 14.3), ("u1:Y", "y", 14.3)]


@pytest.mark.parametrize("bad, says", [
    (SPEF.replace("*END\n", ""), "has no *END"),                                  # cut short
    (SPEF.replace("2 u2:A 0.00075", "2 u2:A x1 0.00075"), "coupling or garbled"),  # a coupling cap
    (SPEF.replace("1 u1:Y u2:A 14.3", "1 u1:Y u2:A fourteen"), "does not read"),   # garbled value
    (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 PX"), "does not read"),               # an unknown unit
    ("*SPEF x\n", "no *D_NET"),                                                   # nothing in it
    (SPEF.replace("*I u1:Y O\n", ""), "no driver"),                                # no driver
])
def test_read_spef_refuses(tmp_path, bad, says):
    p = tmp_path / "b.spef"
    p.write_text(bad)
    with pytest.raises(BlockError, match=re.escape(says)) as e:
        read_spef(p)
    assert str(e.value).startswith(str(p)) and "\n" not in str(e.value)
