"""crell.sta.sdf: OpenSTA's SDF of a small block, read back, against OpenSTA's own delays.

The inputs are written here: one Liberty of three cells with 2x2 NLDM tables (an inverter, a
NAND2, and an XOR2 whose pins each have a positive_unate and a negative_unate timing group),
and a four-instance structural Verilog.  The XOR2's groups come in three forms: no `when` or
`sdf_cond` (what made OpenSTA's read_sdf put one IOPATH on both arcs), `when` only, and
`when` with `sdf_cond` (as Crell writes them).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from crell.errors import CrellError
from crell.sta import sdf as S
from crell.sta.driver import StaError

HEAD = """library (t_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, pf);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  operating_conditions (tt) { process : 1.0; voltage : 1.8; temperature : 25.0; }
  default_operating_conditions : tt;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.01");
  }
"""

# the XOR2's groups: (related pin, sense) -> (when, sdf_cond); X = A ^ B
XOR_CONDS = {("A", "positive_unate"): ("!B", "B==1'b0"), ("A", "negative_unate"): ("B", "B==1'b1"),
             ("B", "positive_unate"): ("!A", "A==1'b0"), ("B", "negative_unate"): ("A", "A==1'b1")}


def _table(name: str, base: float) -> str:
    v = [[base, base + 0.04], [base + 0.03, base + 0.08]]
    rows = ", ".join(f'"{a:.4f}, {b:.4f}"' for a, b in v)
    return f"      {name} (t2x2) {{ values ({rows}); }}\n"


def _timing(pin: str, sense: str, base: float, conds: str = "") -> str:
    """One timing group: `base` sets its delays (rise and fall apart); `conds` 'w' adds the
    XOR2's when, 's' its sdf_cond."""
    when, sdf_cond = XOR_CONDS.get((pin, sense), ("", ""))
    extra = (f'      when : "{when}";\n' if "w" in conds else "") + (f'      sdf_cond : "{sdf_cond}";\n' if "s" in conds else "")
    return (f"    timing () {{\n      related_pin : \"{pin}\";\n      timing_sense : {sense};\n"
            f"      timing_type : combinational;\n{extra}"
            + _table("cell_rise", base) + _table("rise_transition", base / 2)
            + _table("cell_fall", base * 0.8) + _table("fall_transition", base / 3) + "    }\n")


def _cell(name: str, inputs: list[str], out: str, function: str, timing: str) -> str:
    pins = "".join(f"  pin ({p}) {{ direction : input; capacitance : 0.002; }}\n" for p in inputs)
    return (f"cell ({name}) {{\n  area : 1.0;\n{pins}"
            f"  pin ({out}) {{\n    direction : output;\n    function : \"{function}\";\n{timing}  }}\n}}\n")


def liberty(conds: str) -> str:
    """The three cells; the XOR2's negative_unate groups are faster than its positive_unate
    ones, so an arc annotated with the other sense's delay shows."""
    cells = [_cell("t_inv", ["A"], "Y", "!A", _timing("A", "negative_unate", 0.03)),
             _cell("t_nand2", ["A", "B"], "Y", "!(A&B)",
                   _timing("A", "negative_unate", 0.05) + _timing("B", "negative_unate", 0.06)),
             _cell("t_xor2", ["A", "B"], "X", "(A&!B)|(!A&B)",
                   "".join(_timing(p, s, b, conds) for p, s, b in (("A", "positive_unate", 0.11),
                                                                   ("A", "negative_unate", 0.07),
                                                                   ("B", "positive_unate", 0.13),
                                                                   ("B", "negative_unate", 0.09))))]
    return HEAD + "".join("  " + c.replace("\n", "\n  ").rstrip() + "\n" for c in cells) + "}\n"


NETLIST = """module t (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire n1, n2;
  t_nand2 u1 (.A(a), .B(b), .Y(n1));
  t_xor2 u2 (.A(n1), .B(c), .X(n2));
  t_inv u3 (.A(n2), .Y(y));
  t_inv u4 (.A(n1), .Y(z));
endmodule
"""
SDC = "set_input_transition 0.1 [all_inputs]\nset_load 0.005 [all_outputs]\n"
ARC_SETS, ARCS = 8, 16          # u1 2 + u2 4 + u3 1 + u4 1 timing groups, two edges each


class Block:
    def __init__(self, root: Path, conds: str):
        root.mkdir(parents=True, exist_ok=True)
        self.root = root
        self.libs = [root / "t_lib.lib"]
        self.libs[0].write_text(liberty(conds))
        self.netlist, self.sdc = root / "t.v", root / "t.sdc"
        self.netlist.write_text(NETLIST)
        self.sdc.write_text(SDC)
        self.sdf = S.write_sdf(self.libs, self.netlist, "t", self.sdc, root / "t.sdf", root / "write")
        self.own = S.own_arcs(root / "write")
        self.unit = S.time_unit(root / "write")

    def compare(self, sdf: Path | None = None) -> int:
        sdf = sdf or self.sdf
        return S.compare(S.parse_sdf(sdf), self.own, sdf, self.unit)

    def read(self, sdf: Path | None = None, name: str = "read") -> S.Annotation:
        return S.read_sdf(self.libs, self.netlist, "t", self.sdc, sdf or self.sdf, self.root / name)

    def check(self, ann: S.Annotation, name: str = "read") -> int:
        return S.check_annotated(ann, self.own, self.root / name / S.READ)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return Block(tmp_path_factory.mktemp("sdf_good"), "ws")


def _one_line(e: pytest.ExceptionInfo) -> str:
    msg = str(e.value)
    assert "\n" not in msg, msg
    return msg


def test_round_trip(good, tmp_path):
    assert len(good.own) == ARCS and good.unit == "ns"
    assert good.compare() == ARCS
    ann = good.read()                       # run_sta fails on any Warning or Error line
    assert (ann.total, ann.annotated, ann.not_annotated) == (ARC_SETS, ARC_SETS, 0)
    assert good.check(ann) == ARCS
    assert S.round_trip(good.libs, good.netlist, "t", good.sdc, tmp_path / "t.sdf", tmp_path / "rt") == ARCS


def test_every_annotated_delay_is_openstas_own(good):
    ann = good.read(name="read_each")
    key = lambda a: (a.instance, a.src, a.dst, a.sense, a.src_edge, a.dst_edge)
    got = {key(a): a for a in ann.arcs}
    assert set(got) == {key(a) for a in good.own}
    for a in good.own:
        b = got[key(a)]
        assert b.annotated and not a.annotated, (a, b)
        assert abs(b.max - a.max) <= 0.5e-6 + 1e-7 * a.max and abs(b.min - a.min) <= 0.5e-6 + 1e-7 * a.min, (a, b)
    # the SDF's values are OpenSTA's own, rounded to its 6 digits
    sdf = S.parse_sdf(good.sdf)
    assert len(sdf.iopaths) == ARC_SETS and sdf.timescale == "1ns"
    for p in sdf.iopaths:
        assert p.rise.digits == p.fall.digits == S.DIGITS


def _garble(good: Block, tmp: Path, how: str) -> Path:
    text = good.sdf.read_text()
    out = tmp / f"{how}.sdf"
    if how == "value":
        m = re.search(r"\(INSTANCE u3\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A Y \(([0-9.]+)::([0-9.]+)\)", text)
        assert m, text
        new = f"{float(m.group(2)) + 0.001:.6f}"
        text = text[:m.start(2)] + new + text[m.end(2):]
    elif how == "deleted":
        lines = text.splitlines(keepends=True)
        k = next(i for i, l in enumerate(lines) if "(INSTANCE u4)" in l)
        j = next(i for i in range(k, len(lines)) if "(IOPATH" in lines[i])
        text = "".join(lines[:j] + lines[j + 1:])
    else:
        text = text[: text.index("(INSTANCE u3)") + 40]
    out.write_text(text)
    return out


def test_changed_value_fails(good, tmp_path):
    bad = _garble(good, tmp_path, "value")
    with pytest.raises(StaError) as e:
        good.compare(bad)
    msg = _one_line(e)
    assert msg.startswith(f"{bad}:") and "instance u3" in msg and "IOPATH A -> Y" in msg and "SDF max" in msg, msg
    ann = good.read(bad, "read_value")      # read_sdf takes it without a word
    with pytest.raises(StaError) as e:
        good.check(ann, "read_value")
    assert "instance u3" in _one_line(e) and "arc A fall -> Y rise" in str(e.value), e.value


def test_deleted_iopath_fails(good, tmp_path):
    bad = _garble(good, tmp_path, "deleted")
    with pytest.raises(StaError) as e:
        good.compare(bad)
    msg = _one_line(e)
    assert "instance u4" in msg and "A -> Y" in msg and "no IOPATH" in msg, msg
    ann = good.read(bad, "read_deleted")
    assert (ann.total, ann.annotated, ann.not_annotated) == (ARC_SETS, ARC_SETS - 1, 1)
    with pytest.raises(StaError) as e:
        good.check(ann, "read_deleted")
    assert "instance u4" in _one_line(e) and "not annotated by read_sdf" in str(e.value), e.value


def test_cut_short_fails(good, tmp_path):
    bad = _garble(good, tmp_path, "cut")
    with pytest.raises(CrellError) as e:
        S.parse_sdf(bad)
    msg = _one_line(e)
    assert re.match(rf"{re.escape(str(bad))}:\d+: the file ends inside \(", msg) and "cut short" in msg, msg
    with pytest.raises(StaError) as e:
        good.read(bad, "read_cut")
    msg = _one_line(e)
    assert msg.startswith(f"{bad.resolve()}: Error") and "syntax error" in msg, msg


def test_extra_and_unknown_iopaths_fail(good, tmp_path):
    text = good.sdf.read_text()
    bad = tmp_path / "extra.sdf"
    bad.write_text(text.replace("(IOPATH A Y", "(IOPATH A Q", 1))
    with pytest.raises(StaError) as e:
        good.compare(bad)
    assert "IOPATH A -> Q: OpenSTA has no such arc" in _one_line(e), e.value
    bad.write_text(text.replace("(COND B==1'b1", "(COND B==1'b0", 1))
    with pytest.raises(StaError) as e:
        good.compare(bad)
    assert "instance u2" in _one_line(e) and "a second IOPATH for arc set" in str(e.value), e.value
    line = next(l for l in text.splitlines(keepends=True) if "(IOPATH A Y" in l)
    bad.write_text(text.replace(line, line + line, 1))
    with pytest.raises(StaError) as e:
        good.compare(bad)
    assert "IOPATH A -> Y: a second IOPATH for arc set negative_unate" in _one_line(e), e.value


@pytest.mark.parametrize("conds", ["", "w"])
def test_xor2_without_sdf_cond_is_misannotated(tmp_path, conds):
    """No sdf_cond (with or without `when`): two IOPATH A X with no COND; read_sdf warns of
    nothing and counts every arc annotated, but gives both groups the last IOPATH's delays."""
    b = Block(tmp_path / "b", conds)
    text = b.sdf.read_text()
    assert "COND" not in text
    u2 = [p for p in S.parse_sdf(b.sdf).iopaths if p.instance == "u2"]
    assert [(p.src, p.dst, p.cond) for p in u2] == [("A", "X", None)] * 2 + [("B", "X", None)] * 2
    with pytest.raises(StaError) as e:
        b.compare()
    msg = _one_line(e)
    assert "instance u2" in msg and "IOPATH A -> X: no COND" in msg and "2 timing groups" in msg, msg
    ann = b.read()
    assert (ann.total, ann.annotated, ann.not_annotated) == (ARC_SETS, ARC_SETS, 0)
    own = {(a.src, a.sense, a.dst_edge): a.max for a in b.own if a.instance == "u2"}
    got = {(a.src, a.sense, a.dst_edge): a.max for a in ann.arcs if a.instance == "u2"}
    last = {p.src: p for p in u2}           # the later IOPATH of each pin pair wins
    for (pin, sense, edge), v in got.items():
        d = getattr(last[pin], edge)
        assert abs(v - d.max) < 1e-6, (pin, sense, edge, v, d)
    wrong = [k for k in own if abs(own[k] - got[k]) > 1e-6]
    assert len(wrong) == 4 and {k[1] for k in wrong} == {"negative_unate"}, (own, got)
    with pytest.raises(StaError) as e:
        b.check(ann)
    msg = _one_line(e)
    assert "instance u2" in msg and "negative_unate" in msg and "OpenSTA's own" in msg, msg


@pytest.mark.parametrize("conds", ["ws", "s"])
def test_xor2_with_sdf_cond_round_trips(tmp_path, conds):
    """With sdf_cond (beside `when` or not): one COND per group, each arc its own delay."""
    b = Block(tmp_path / "b", conds)
    u2 = [p for p in S.parse_sdf(b.sdf).iopaths if p.instance == "u2"]
    assert sorted((p.src, p.cond) for p in u2) == sorted((pin, c) for (pin, _), (_, c) in XOR_CONDS.items())
    assert b.compare() == ARCS
    ann = b.read()
    assert b.check(ann) == ARCS
    own = {(a.src, a.sense, a.dst_edge): a.max for a in b.own if a.instance == "u2"}
    assert len(set(own.values())) == 8     # the four groups' delays all differ


def test_parse_sdf_forms(tmp_path):
    p = tmp_path / "f.sdf"
    p.write_text("""(DELAYFILE (SDFVERSION "3.0") (DESIGN "d") (DIVIDER /) (TIMESCALE 1 ns)
 (CELL (CELLTYPE "d") (INSTANCE) (DELAY (ABSOLUTE (INTERCONNECT a x\\[0\\]/A (0.0::0.0)))))
 (CELL (CELLTYPE "c")
  (INSTANCE x\\[0\\])
  (DELAY (ABSOLUTE
    (COND "n" (A == 1'b1) && (B==1'b0) (IOPATH C Y (0.5) ()))
    (IOPATH A Y (1.25:1.5:1.75))))))
""")
    s = S.parse_sdf(p)
    assert s.timescale == "1ns"
    a, b = s.iopaths
    assert (a.instance, a.celltype, a.src, a.dst, a.cond) == ("x[0]", "c", "C", "Y", "(A==1'b1)&&(B==1'b0)")
    assert a.rise == S.Delay(0.5, 0.5, 0.5, 1) and a.fall is None and a.line == 6
    assert b.rise == b.fall == S.Delay(1.25, 1.5, 1.75, 2) and b.cond is None
    p.write_text('(DELAYFILE (CELL (CELLTYPE "c") (INSTANCE u) (DELAY (INCREMENT (IOPATH A Y (1) (1))))))')
    with pytest.raises(CrellError, match=r"f\.sdf:1: instance u: INCREMENT delays are not read"):
        S.parse_sdf(p)
