"""crell.sta.spef: the wire model's numbers against the kit's files (read here with regexes of
this test's own), the star's R and C, OpenSTA reading the SPEF, and the one-line errors.

The block is written here: five instances of two cells whose Liberty is a minimal text of
this test's own (pins, directions, functions: all OpenSTA's read_spef needs)."""
from __future__ import annotations

import re
import subprocess

import pytest

from crell.checks.block import read_mapped
from crell.errors import CrellError
from crell.sta import spef

LIB = """library (spef_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  cell (t_inv) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (t_nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
}
"""
PINS = {"t_inv": (["A"], "Y"), "t_nand2": (["A", "B"], "Y")}

# n1: 2 loads; \u.x , \g/5 : names SPEF escapes; y[1]: an output assigned from n4 (the net is n4);
# n3: no load; g/5's B tied to 1'b1; en: an input nothing reads; z = en2: ports only; t = 1'b0
BLOCK = r"""module blk(a, b, en, en2, y, z, t);
  input [1:0] a;
  input b;
  input en;
  input en2;
  output [1:0] y;
  output z;
  output t;
  wire n1;
  wire n3;
  wire n4;
  wire \u.x ;
  t_inv u1 (.A(a[0]), .Y(n1));
  t_nand2 u2 (.A(n1), .B(b), .Y(\u.x ));
  t_inv u3 (.A(n1), .Y(n4));
  t_inv u4 (.A(\u.x ), .Y(n3));
  t_nand2 \g/5  (.A(a[1]), .B(1'b1), .Y(y[0]));
  assign y[1] = n4;
  assign z = en2;
  assign t = 1'b0;
endmodule
"""


# ---- the kit's numbers, read here -----------------------------------------------------------
def _kit_wire_load(lib):
    text = lib.read_text()
    name = re.search(r'default_wire_load\s*:\s*"([^"]+)"', text).group(1)
    group = re.search(rf'wire_load\s*\(\s*"{name}"\s*\)\s*\{{(.*?)\}}', text, re.S).group(1)
    lengths = tuple((int(k), float(v)) for k, v in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([^)\s]+)\s*\)", group))
    slope = float(re.search(r"slope\s*:\s*([^;\s]+)", group).group(1))
    return lengths, slope


def _kit_met1(lef):
    block = re.search(r"^LAYER met1\s*$(.*?)^END met1", lef.read_text(), re.S | re.M).group(1)

    def one(pat):
        return float(re.search(pat, block, re.M).group(1))
    return (one(r"^\s*WIDTH\s+([\d.eE+-]+)\s*;"), one(r"CAPACITANCE\s+CPERSQDIST\s+([\d.eE+-]+)"),
            one(r"EDGECAPACITANCE\s+([\d.eE+-]+)"), one(r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)"))


@pytest.fixture(scope="module")
def model(kit):
    return spef.wire_model(kit.cell_liberty, spef.tech_lef(kit, "tt"))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    d = tmp_path_factory.mktemp("spef")
    (d / "blk.v").write_text(BLOCK)
    (d / "cells.lib").write_text(LIB)
    return read_mapped(d / "blk.v", "blk")


def test_model_is_the_kits(kit, model):
    lengths, slope = _kit_wire_load(kit.cell_liberty)
    assert model.lengths == lengths and model.slope == slope
    w, cpsd, edge, rpsq = _kit_met1(spef.tech_lef(kit, "tt"))
    # LEF: CPERSQDIST pF/um^2, EDGECAPACITANCE pF/um, RPERSQ ohm/square, WIDTH um
    assert model.c_per_um == pytest.approx((cpsd * w + 2 * edge) * 1e-12, rel=1e-12)
    assert model.r_per_um == pytest.approx(rpsq / w, rel=1e-12)
    assert "met1" in model.source and "nom.tlef" in model.source
    # the RC corners: the specification's pairs, each a tech LEF the kit ships
    assert spef.RC_CORNER == {"tt": "nom", "ss": "max", "ff": "min"}
    for process, rc in spef.RC_CORNER.items():
        lef = spef.tech_lef(kit, process)
        assert lef.name == f"sky130_fd_sc_hd__{rc}.tlef" and lef.is_file()
        assert spef.wire_model(kit.cell_liberty, lef).r_per_um == pytest.approx(_kit_met1(lef)[3] / _kit_met1(lef)[0])


def test_length(kit, model):
    lengths, slope = _kit_wire_load(kit.cell_liberty)
    table = dict(lengths)
    kmax = max(table)
    assert spef.length(model, 1) == table[1]
    assert spef.length(model, kmax) == table[kmax]
    # Liberty's rule past the last fanout: L(kmax) + slope x (k - kmax)
    assert spef.length(model, kmax + 3) == pytest.approx(table[kmax] + slope * 3, rel=1e-12)
    assert spef.length(model, 0) == 0.0


def test_two_load_net(kit, model, mapped):
    # the kit: fanout_length(2, 32.1136) (tt_025C_1v80.lib, wire_load "Small"); met1 (nom.tlef)
    # WIDTH 0.14, CPERSQDIST 25.7784e-6, EDGECAPACITANCE 40.567e-6, RPERSQ 0.125:
    # c = 25.7784e-6 x 0.14 + 2 x 40.567e-6 = 84.742976e-6 pF/um; r = 0.125 / 0.14 = 0.892857 ohm/um
    # total C = c x 32.1136 = 2.72140e-3 pF; each branch 16.0568 um: R = 14.3364 ohm,
    # C 1.36070e-3 pF, half (6.80351e-4 pF) at each load, both loads' halves at the driver
    lengths, _ = _kit_wire_load(kit.cell_liberty)
    w, cpsd, edge, rpsq = _kit_met1(spef.tech_lef(kit, "tt"))
    c, r, L2 = (cpsd * w + 2 * edge) * 1e-12, rpsq / w, dict(lengths)[2]
    n1 = spef.nets(mapped, PINS, model)["n1"]
    assert n1.driver == "u1:Y" and n1.loads == ["u2:A", "u3:A"]
    assert n1.total == pytest.approx(c * L2, rel=1e-5)
    for load in n1.loads:
        assert n1.res[load] == pytest.approx(r * L2 / 2, rel=1e-5)
        assert n1.cap[load] == pytest.approx(c * L2 / 4, rel=1e-5)
    assert n1.cap["u1:Y"] == pytest.approx(c * L2 / 2, rel=1e-5)


def test_skipped_and_escaped(model, mapped):
    rcs = spef.nets(mapped, PINS, model)
    # constants (g/5's B, t), ports only (en, en2 -> z) leave no entry; n3 has no load, no RC
    assert set(rcs) == {"a[0]", "a[1]", "b", "n1", "u.x", "n4", "n3", "y[0]"}
    assert rcs["n3"].loads == [] and rcs["n3"].cap == {}
    assert rcs["n4"].loads == ["y[1]"]
    assert rcs["a[1]"].loads == [r"g\/5:A"] and rcs["y[0]"].driver == r"g\/5:Y"
    assert spef.escape("u.x") == r"u\.x" and spef.escape("s[0]") == "s[0]"


def _spef_numbers(text):
    """{D_NET name: (total, {node: cap}, {(a, b): res})} as the SPEF prints them (pF, ohm)."""
    out = {}
    for m in re.finditer(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END", text, re.S | re.M):
        caps = dict(re.findall(r"^\d+ (\S+) (\S+)$", m.group(3).split("*CAP")[1].split("*RES")[0], re.M))
        res = {(a, b): v for a, b, v in re.findall(r"^\d+ (\S+) (\S+) (\S+)$", m.group(3).split("*RES")[1], re.M)}
        out[m.group(1)] = (float(m.group(2)), {k: float(v) for k, v in caps.items()},
                           {k: float(v) for k, v in res.items()})
    return out


def test_opensta_reads_it(tmp_path, model, mapped):
    (tmp_path / "cells.lib").write_text(LIB)
    (tmp_path / "blk.v").write_text(BLOCK)
    spef.write_spef(mapped, PINS, model, tmp_path / "blk.spef", "blk")
    text = (tmp_path / "blk.spef").read_text()
    rcs = spef.nets(mapped, PINS, model)
    # the SPEF prints what nets() holds
    got = _spef_numbers(text)
    assert set(got) == {spef.escape(n) for n, rc in rcs.items() if rc.loads}
    for net, rc in rcs.items():
        if not rc.loads:
            assert f"// net {net}: no load" in text
            continue
        total, caps, res = got[spef.escape(net)]
        assert total * 1e-12 == rc.total
        assert {k: v * 1e-12 for k, v in caps.items()} == rc.cap
        assert res == {(rc.driver, k): v for k, v in rc.res.items()}
    (tmp_path / "t.tcl").write_text(
        "read_liberty cells.lib\nread_verilog blk.v\nlink_design blk\nread_spef blk.spef\n"
        "report_net -digits 8 n1\nreport_net -digits 8 u.x\nreport_net -digits 8 {y[0]}\n"
        "report_parasitic_annotation -report_unannotated\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"^(Warning|Error)", out, re.M | re.I), out
    wires = [float(x) for x in re.findall(r"Wire capacitance: (\S+)", out)]
    assert len(wires) == 3, out
    for net, wire in zip(("n1", "u.x", "y[0]"), wires):
        assert abs(wire - rcs[net].total * 1e12) <= 0.5e-8, out        # -digits 8, pF
    # unannotated: only the drivers of nets with no RC (en, en2: ports only; u4/Y: no load)
    un = out.split("Found", 1)[1].split("Found")[0].splitlines()[1:]
    assert sorted(x.strip() for x in un if x.strip()) == ["en", "en2", "u4/Y"], out


def test_errors(kit, tmp_path):
    lef_text = spef.tech_lef(kit, "tt").read_text()
    # a tech LEF without met1's RPERSQ
    block = re.search(r"^LAYER met1\s*$.*?^END met1", lef_text, re.S | re.M).group(0)
    bad = tmp_path / "no_rpersq.tlef"
    bad.write_text(lef_text.replace(block, re.sub(r"^\s*RESISTANCE RPERSQ.*\n", "", block, flags=re.M)))
    with pytest.raises(CrellError) as e:
        spef.wire_model(kit.cell_liberty, bad)
    assert str(e.value).startswith(f"{bad}:") and "RPERSQ" in str(e.value) and "\n" not in str(e.value)
    # a garbled number: the file and its line
    bad2 = tmp_path / "garbled.tlef"
    bad2.write_text(lef_text.replace(block, re.sub(r"RESISTANCE RPERSQ \S+", "RESISTANCE RPERSQ x0.1", block)))
    line = 1 + bad2.read_text()[:bad2.read_text().index("RPERSQ x0.1")].count("\n")
    with pytest.raises(CrellError, match=rf"^{re.escape(str(bad2))}:{line}: .*RPERSQ"):
        spef.wire_model(kit.cell_liberty, bad2)
    # a Liberty without the default wire load (its header is enough)
    head = []
    with open(kit.cell_liberty) as f:
        for ln in f:
            if re.match(r"\s*cell\s*\(", ln):
                break
            head.append(ln)
    lib = tmp_path / "no_wire_load.lib"
    lib.write_text("".join(x for x in head if "default_wire_load " not in x and "default_wire_load:" not in x) + "}\n")
    with pytest.raises(CrellError) as e:
        spef.wire_model(lib, spef.tech_lef(kit, "tt"))
    assert str(e.value).startswith(f"{lib}") and "default_wire_load" in str(e.value) and "\n" not in str(e.value)
    # an unknown process
    with pytest.raises(CrellError) as e:
        spef.tech_lef(kit, "xx")
    assert "xx" in str(e.value) and "\n" not in str(e.value)
