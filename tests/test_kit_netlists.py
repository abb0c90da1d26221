"""The kit's own netlists as they ship: the hd library's SPICE netlist and its CDL, read where
they lie under $PDK_ROOT or cut into small files at test time (nothing of the kit is
committed); the ngspice output reader on the kit's node names, a garbled line and a real
non-convergence; one kit cell characterised by `crell char` and read by OpenSTA."""
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crell.benches import devices, leakage, timing
from crell.benches.ngspice import NgspiceError, Run, Unreadable, printed, run
from crell.char import models_line
from crell.corner import Corner
from crell.errors import CrellError
from crell.liberty.header import kit_header, thresholds
from crell.liberty.read import read_library
from crell.netlist import parse
from crell.netlist.parse import read_cell, read_cells, select
from crell.netlist.topology import function
from crell.sta.driver import read_libs

HD = "sky130_fd_sc_hd__"
# the cells of the issue, with the function each must read as (spice and CDL alike)
CELLS = {"inv_1": "!A", "nand2_1": "!(A&B)", "nand3_1": "!(A&B&C)", "nand4_1": "!(A&B&C&D)",
         "nor2_1": "!(A|B)", "nor3_1": "!(A|B|C)", "a21oi_1": "!(B1|(A1&A2))", "o21ai_1": "!(B1&(A1|A2))",
         "a22oi_1": "!((A1&A2)|(B1&B2))", "a221oi_1": "!(C1|(A1&A2)|(B1&B2))",
         "o311ai_0": "!(B1&C1&(A1|A2|A3))", "xor2_1": "!(!(A|B)|(A&B))", "xnor2_1": "!(!(A&B)&(A|B))",
         "mux2i_1": "!((!S&A0)|(A1&S))", "nand2_4": "!(A&B)"}
CORNER = Corner("tt", 1.8, 25.0)


def _files(kit) -> dict[str, Path]:
    ref = kit.root / "libs.ref" / "sky130_fd_sc_hd"
    return {"spice": ref / "spice" / "sky130_fd_sc_hd.spice", "cdl": ref / "cdl" / "sky130_fd_sc_hd.cdl"}


def cut(src: Path, names: list[str], dest: Path) -> Path:
    """Copy the .subckts `names` out of the kit file `src`, line for line, into `dest`."""
    out, keep = [f"* cut at test time from {src}\n"], False
    for line in src.read_text().splitlines(keepends=True):
        w = line.split()
        if w and w[0].lower() == ".subckt":
            keep = w[1] in names
        if keep:
            out.append(line)
        if w and w[0].lower() == ".ends":
            keep = False
    dest.write_text("".join(out))
    return dest


CUT = [HD + n for n in ("nand2_1", "a21oi_1", "nand2_4", "dfxtp_1")]


@pytest.fixture(scope="module")
def cuts(kit, tmp_path_factory):
    """nand2_1, a21oi_1 (`#` nodes), nand2_4 (16 fingers; m=4 in the CDL) and dfxtp_1
    (special_nfet_01v8) cut out of the kit's SPICE netlist and CDL."""
    folder = tmp_path_factory.mktemp("kit_cuts")
    return {k: cut(p, CUT, folder / f"cut.{k}") for k, p in _files(kit).items()}


def _transistor_lines(path: Path):
    """(line number, tokens) of every transistor line of a kit file: an X or M line whose
    model, after d g s b, names a FET."""
    for n, line in parse._logical_lines(path, path.read_text()):
        tok = line.split()
        nodes = [t for t in tok if "=" not in t]
        if tok[0][0] in "xXmM" and len(nodes) == 6 and "fet" in nodes[5]:
            yield n, tok


# ---- reading ------------------------------------------------------------------------------
def test_cut_cells_read_from_spice_and_cdl(kit, cuts):
    """The cut cells read from both files: `#` nodes in the SPICE netlist, the CDL's models
    named in full, its m=4 kept on the instance and counted in W."""
    known = kit.devices()
    got = {k: {c.name: c for c in read_cells(p, CUT, known)} for k, p in cuts.items()}
    for k in cuts:
        assert str(function(got[k][HD + "nand2_1"])) == "!(A&B)"
        assert str(function(got[k][HD + "a21oi_1"])) == "!(B1|(A1&A2))"
        assert str(function(got[k][HD + "nand2_4"])) == "!(A&B)"
        with pytest.raises(CrellError, match="only static CMOS stages with one output are supported"):
            function(got[k][HD + "dfxtp_1"])        # a flip-flop: read, then refused by its topology
    assert "a_113_47#" in leakage.internal_nodes(got["spice"][HD + "nand2_1"])
    assert {d.model for d in got["cdl"][HD + "a21oi_1"].devices} == {"sky130_fd_pr__nfet_01v8",
                                                                      "sky130_fd_pr__pfet_01v8_hvt"}
    assert "sky130_fd_pr__special_nfet_01v8" in got["spice"][HD + "dfxtp_1"].models
    assert "sky130_fd_pr__special_nfet_01v8" in got["cdl"][HD + "dfxtp_1"].models
    s4, c4 = got["spice"][HD + "nand2_4"], got["cdl"][HD + "nand2_4"]
    assert (len(s4.devices), len(c4.devices), {d.m for d in c4.devices}) == (16, 4, {4})
    for d in c4.devices:        # annotations left out, m kept: on the instance line ngspice reads
        assert not set(d.params) & set(parse.CDL_ANNOTATIONS)
        assert re.search(rf"^X{d.name} .* m=4( |$)", c4.subckt(), re.M)
    width = lambda c: sorted((d.polarity, d.g, round(sum(x.w for x in c.devices if (x.polarity, x.g) ==
                                                         (d.polarity, d.g)), 9)) for d in c.devices)
    assert sorted(set(width(s4))) == sorted(set(width(c4)))      # 4 fingers x 0.65 = m=4 x 0.65


@pytest.mark.parametrize("kind", ["spice", "cdl"])
def test_the_fifteen_cells_read_from_the_whole_kit_files(kit, kind):
    """The whole library file, unchanged, with the cells picked by name: each reads with its function."""
    path = _files(kit)[kind]
    pairs = select([path], [HD + c for c in CELLS])
    assert sorted(c for _, c in pairs) == sorted(HD + c for c in CELLS)
    cells = read_cells(path, [c for _, c in pairs], kit.devices())
    assert {c.name[len(HD):]: str(function(c)) for c in cells} == CELLS


def test_every_transistor_line_of_the_kit_files_reads(kit):
    """Every transistor of every cell of both files: its model is a device of the kit (the
    corner file's special_nfet_01v8 and special_pfet_01v8_hvt too) and every parameter one it takes."""
    known = kit.devices()
    counts = {}
    for kind, path in _files(kit).items():
        n_lines = 0
        for n, tok in _transistor_lines(path):
            d = parse._device(path, n, tok, known)
            counts[(kind, d.model)] = counts.get((kind, d.model), 0) + 1
            n_lines += 1
        assert n_lines == {"spice": 8339, "cdl": 5407}[kind]
    for kind in ("spice", "cdl"):
        assert counts[(kind, "sky130_fd_pr__special_nfet_01v8")] == 209
        assert counts[(kind, "sky130_fd_pr__special_pfet_01v8_hvt")] == 2


def test_node_names_hold_only_characters_the_reader_reads(kit):
    """The survey: every character of the kit's transistor node names beyond letters, digits
    and '_' ('#' in both files); ngspice's output reader reads a name holding each."""
    extra = set()
    for path in _files(kit).values():
        for _, tok in _transistor_lines(path):
            extra |= {ch for t in tok[1:5] for ch in t if not (ch.isalnum() or ch == "_")}
    assert extra == {"#"}, extra
    name = "v(xdut.a_1_2" + "".join(sorted(extra)) + ")"
    assert printed(f"{name} = 1.25e+00\n") == {name: 1.25}


def test_library_file_without_cell_names_the_cells_to_pick(kit):
    path = _files(kit)["spice"]
    with pytest.raises(CrellError, match=rf"{re.escape(str(path))}: no \.subckt sky130_fd_sc_hd \(found: "
                                         r".*, and \d+ more; pick cells with --cell NAME or a glob\)"):
        read_cell(path, known_devices=kit.devices())


def test_cell_globs(kit, cuts):
    """--cell takes names and globs over every file; a glob matching nothing, a file nothing
    is picked from, one cell picked from two files are errors."""
    spice = _files(kit)["spice"]
    assert [c for _, c in select([spice], [HD + "nand2_*"])] == [HD + f"nand2_{k}" for k in (1, 2, 4, 8)]
    assert select([cuts["spice"]], [HD + "nand2_1", HD + "a21oi_1"]) == [       # in file order
        (cuts["spice"], HD + "a21oi_1"), (cuts["spice"], HD + "nand2_1")]
    with pytest.raises(CrellError, match=r"--cell sky130_fd_sc_hd__nope\*: no \.subckt matches it in"):
        select([spice], [HD + "nope*"])
    with pytest.raises(CrellError, match=rf"{re.escape(str(cuts['cdl']))}: no \.subckt in it matches"):
        select([spice, cuts["cdl"]], [HD + "nand2_8"])
    with pytest.raises(CrellError, match=r"cell sky130_fd_sc_hd__nand2_1 is asked for twice"):
        select([cuts["spice"], cuts["cdl"]], [HD + "nand2_1"])


@pytest.mark.parametrize("line, words", [
    ("MN1 Y A VGND VNB nfet_99v9 m=1 w=0.65 l=0.15", "unknown device 'nfet_99v9'"),
    ("MN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n+ foo=3", "parameter 'foo=3' on MN1: sky130_fd_pr__nfet_01v8 "
                                                             "takes no foo"),
    ("MN1 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15", "m=0 on MN1 is not a whole number"),
    ("MN1 Y A VGND VNB nfet_01v8 m=2.5 w=0.65 l=0.15", "m=2.5 on MN1 is not a whole number"),
    ("MN1 Y A VGND VNB nfet_01v8 m=1e999 w=0.65 l=0.15", "m=inf on MN1 is not a whole number"),
    ("MN1 Y A VGND VNB nfet_01v8 m=2 m=2 w=0.65 l=0.15", "m= given twice"),
    ("MN1 Y A VGND VNB nfet_01v8 m=1 w=0.65\n+ l=0.15x.2", "bad value 'l=0.15x.2'"),
])
def test_bad_cdl_lines_name_file_and_line(kit, tmp_path, line, words):
    """A planted fault in a CDL cell: one line naming the file and the line the device starts on."""
    path = tmp_path / "bad.cdl"
    path.write_text(".SUBCKT bad A VGND VNB VPB VPWR Y\n*.PININFO A:I Y:O\n" + line + "\n"
                    "MP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265\n"
                    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n.ENDS bad\n")
    with pytest.raises(CrellError) as e:
        read_cell(path, known_devices=kit.devices())
    assert f"{path}:3:" in str(e.value) and words in str(e.value), str(e.value)


def test_the_good_cdl_cell_reads(kit, tmp_path):
    """The fixture of the test above without its planted line reads (the faults are what fails)."""
    path = tmp_path / "good.cdl"
    path.write_text(".SUBCKT good A VGND VNB VPB VPWR Y\n*.PININFO A:I Y:O\n"
                    "MN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15\n"
                    "MP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265\n"
                    "+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n.ENDS good\n")
    c = read_cell(path, known_devices=kit.devices())
    assert str(function(c)) == "!A" and c.devices[1].params == {"m": 1, "w": 1.0, "l": 0.15, "mult": 1,
                                                                 "sa": 0.265, "sb": 0.265, "sd": 0.28}


# ---- devices: the corner file's, and m ----------------------------------------------------------
def test_corner_devices_are_kit_devices(kit):
    """special_nfet_01v8 and special_pfet_01v8_hvt, defined by the files the tt corner file
    loads, are devices of the kit with their parameters; the trimmed library holds their files."""
    known = kit.devices()
    for d in ("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt"):
        assert {"w", "l", "mult", "sa", "sb", "sd", "ad", "as", "pd", "ps"} <= known[d]
    text = kit.trimmed_lib({"sky130_fd_pr__special_nfet_01v8"}).read_text()
    assert "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice" in text
    assert ".param sky130_fd_pr__special_nfet_01v8__vth0_slope=" in text       # its mismatch file
    assert ".subckt  sky130_fd_pr__nfet_01v8 " not in text


SPECIAL_DECK = """* special devices through {what}
{models}
.temp 25
.option gmin=1e-18
VD dn 0 1.8
VG g 0 0
VH h 0 1.8
XOFF dn g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 m=2
VD2 dn2 0 1.8
XON dn2 h 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
VP dp 0 0
XP dp h p1 p1 sky130_fd_pr__special_pfet_01v8_hvt w=0.42 l=0.15
VP1 p1 0 1.8
.control
set num_threads=1
set numdgt=10
op
print i(VD) i(VD2) i(VP)
.endc
.end
"""


def test_corner_devices_trimmed_equal_full_library(kit):
    """The special devices' currents (off, on, m=2) through the trimmed library equal the full
    kit library's."""
    devs = {"sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt"}
    got = {}
    for what, models in (("the trimmed library", f".include {kit.trimmed_lib(devs)}"),
                         ("the full library", kit.full_lib_line())):
        got[what] = printed(run(SPECIAL_DECK.format(what=what, models=models), f"special devices, {what}").out)
    t, f = got["the trimmed library"], got["the full library"]
    assert set(t) == set(f) == {"i(vd)", "i(vd2)", "i(vp)"}
    for k in t:
        assert t[k] == pytest.approx(f[k], rel=1e-9), k
    assert 1e-15 < abs(t["i(vd)"]) < 1e-9 < abs(t["i(vd2)"])     # off, then on: both currents are real


def _expanded(cell):
    """The cell with every m=k device written as k devices in parallel, without m."""
    devs = []
    for d in cell.devices:
        p = {k: v for k, v in d.params.items() if k != "m"}
        devs += [dataclasses.replace(d, name=f"{d.name}_{i}", params=p) for i in range(d.m)]
    return dataclasses.replace(cell, name=cell.name + "_x", devices=devs)


def test_m_is_ngspice_instance_multiplier(kit, cuts):
    """The CDL's nand2_4 (m=4) leaks in every state what its devices written 4 times in
    parallel leak; with m dropped (the planted fault) every state differs."""
    c4 = read_cell(cuts["cdl"], HD + "nand2_4", kit.devices())
    x4 = _expanded(c4)
    one = dataclasses.replace(c4, name=c4.name + "_m1", devices=[
        dataclasses.replace(d, params={**d.params, "m": 1}) for d in c4.devices])
    assert len(x4.devices) == 16 and "m=" not in x4.subckt()
    models = models_line(kit, [c4])
    got = {c.name: leakage.measure_leakage(c, CORNER, models) for c in (c4, x4, one)}
    for st in got[c4.name]:
        a, b, z = (got[n][st].power for n in (c4.name, x4.name, one.name))
        assert a == pytest.approx(b, rel=1e-6), st
        assert abs(z - a) > 0.5 * a, st


# ---- the ngspice output reader ------------------------------------------------------------------
def _nand2(kit):
    return read_cell(_files(kit)["spice"], HD + "nand2_1", kit.devices())


def _leak_out(nodes=True) -> str:
    """A leakage deck's output for the kit's nand2_1, as ngspice prints it."""
    level = {"00": 1.8, "01": 1.8, "10": 1.8, "11": 0.0}
    out = "\nNote: No compatibility mode selected!\n\n\nCircuit: * crell leakage bench\n\n"
    for st, v in level.items():
        out += (f"@state {st}\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
                "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1\n"
                "i(vvpwr) = -1.0e-12\ni(vvpb) = 0.0e+00\ni(vvgnd) = 1.0e-12\ni(vvnb) = 0.0e+00\n"
                f"v(y) = {v}\n" + ("v(xdut.a_113_47#) = 1.2500000000e-01\n" if nodes else ""))
    return out + "Note: Simulation executed from .control section \n"


def _line_of(out: str, text: str) -> int:
    return out.splitlines().index(text) + 1


def test_reader_reads_the_kit_node_names(kit):
    """A `#` node: read, in every state."""
    got = leakage.parse_states(_nand2(kit), CORNER, _leak_out(), "leakage tt", "deck.sp", nodes=True)
    assert [got[s].nodes["a_113_47#"] for s in sorted(got)] == [0.125] * 4


@pytest.mark.parametrize("garbled", ["v(xdut.a_113_47#) = 1.25.0", "v(xdut.a_113_47#) = ",
                                     "v(xdut.a_113_47#) = 1.25 volts", "i(vvgnd) = 2.0e-12"])
def test_reader_fails_on_a_line_it_cannot_read(kit, garbled):
    """A garbled value line (or a value printed twice) in state 01: an error naming the state,
    the line's number and text and the deck, never a non-convergence."""
    good = _leak_out()
    lines = good.splitlines()
    k = lines.index("@state 01") + lines[lines.index("@state 01"):].index("v(xdut.a_113_47#) = 1.2500000000e-01")
    lines[k] = garbled
    out = "\n".join(lines) + "\n"
    with pytest.raises(CrellError) as e:
        leakage.parse_states(_nand2(kit), CORNER, out, "leakage tt", "deck.sp", nodes=True)
    msg = str(e.value)
    assert msg.startswith("sky130_fd_sc_hd__nand2_1 state A=0 B=1 (leakage tt, deck deck.sp): ")
    assert f"line {k + 1} of ngspice's output" in msg and repr(garbled.strip()) in msg
    assert "converge" not in msg


def test_reader_names_a_missing_value_and_a_real_non_convergence(kit):
    """A value never printed and no failure message: named as such.  ngspice's own failure
    (gmin and source stepping failed, no values): a non-convergence."""
    cell = _nand2(kit)
    with pytest.raises(CrellError) as e:
        leakage.parse_states(cell, CORNER, _leak_out(nodes=False), "leakage tt", "deck.sp", nodes=True)
    assert "state A=0 B=0" in str(e.value) and "printed no value for v(xdut.a_113_47#)" in str(e.value)
    assert "converge" not in str(e.value)
    out = _leak_out().replace("@state 10\n", "@state 10\nWarning: gmin stepping failed\n"
                                             "Warning: source stepping failed\nError: no such vector i(vvpwr)\n", 1)
    with pytest.raises(CrellError, match=r"state A=1 B=0 .*: operating point did not converge \(gmin stepping "
                                         r"failed\)"):
        leakage.parse_states(cell, CORNER, out, "leakage tt", "deck.sp", nodes=True)


def test_device_reader_on_kit_names(kit):
    """The device bench's reader: every value of the kit's nand2_1 read (`#` node, X0..X3),
    one garbled value named by line, never a non-convergence."""
    cell = _nand2(kit)
    keys = (["i(vvpwr)", "i(vvpb)", "i(vvgnd)", "i(vvnb)"] + [devices._v(cell, n).lower() for n in devices._nodes(cell)]
            + [f"{devices._path(d)}[{k}]" for d in cell.devices for k in devices.OP_VALUES])
    assert "v(xdut.a_113_47#)" in keys and "@m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[id]" in keys
    out = "".join(f"@state {st}\n" + "".join(f"{k} = 1.0000000000e-01\n" for k in keys)
                  for st in ("00", "01", "10", "11"))
    got = devices.parse_devices(cell, CORNER, out, "devices tt")
    assert got["11"].nodes["a_113_47#"] == 0.1 and got["11"].devices["3"].wl == pytest.approx(0.65 / 0.15)
    bad = out.replace("@m.xdut.x2.msky130_fd_pr__nfet_01v8[ibd] = 1.0000000000e-01",
                      "@m.xdut.x2.msky130_fd_pr__nfet_01v8[ibd] = 1.0000000000e-01x", 1)
    with pytest.raises(CrellError) as e:
        devices.parse_devices(cell, CORNER, bad, "devices tt")
    n = _line_of(bad, "@m.xdut.x2.msky130_fd_pr__nfet_01v8[ibd] = 1.0000000000e-01x")
    assert "state A=0 B=0" in str(e.value) and f"line {n} of ngspice's output" in str(e.value)
    assert "converge" not in str(e.value)


def test_timing_reader_fails_on_a_garbled_measurement(kit, tmp_path):
    """A `meas` line with a garbled trailer: an error naming the point, the line and the deck."""
    cell = _nand2(kit)
    arc = timing.arcs(cell)[0]
    th = thresholds(kit_header(kit.cell_liberty))
    t = timing.task(cell, arc, arc.sides[0], CORNER, th, "* models", [(1e-10, 1e-15)])
    good = "delay               =  1.294059e-11 targ=  2.127394e-11 trig=  8.333350e-12"
    assert printed(good + "\n") == {"delay": 1.294059e-11}
    out = "\nCircuit: * crell timing bench\n\n@edge 0 rise -\nDoing analysis at TEMP = 25\n" \
          + good.replace("8.333350e-12", "8.33e-12x") + "\n@done 0 rise -\n"
    (tmp_path / "deck.sp").write_text(t.deck)
    with pytest.raises(NgspiceError) as e:
        timing.read_points(t, Run(out, tmp_path / "deck.sp"))
    assert "slew 0.1 ns load 0.001 pF" in str(e.value) and "line 6 of ngspice's output" in str(e.value)
    assert "; deck " in str(e.value) and "converge" not in str(e.value)


def test_unreadable_names_line_and_text():
    with pytest.raises(Unreadable, match=r"line 12 of ngspice's output .*cannot be read: 'v\(a#\) = 1e-3e'"):
        printed("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nv(a#) = 1e-3e\n", first_line=11)


# ---- one kit cell through crell char, read by OpenSTA -------------------------------------------
def test_char_a_kit_cell_from_the_kit_library_file(kit, tmp_path):
    """`crell char` on the kit's SPICE netlist as it ships, nand2_1 picked by a glob (its
    internal node `a_113_47#`) at 25 C: it runs, and OpenSTA reads its Liberty without a warning."""
    p = subprocess.run([sys.executable, "-m", "crell.cli", "char", str(_files(kit)["spice"]),
                        "--cell", HD + "nand2_[1]", "--temp", "25", "--out", str(tmp_path / "out"), "-j", "1"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    lib = tmp_path / "out" / "liberty" / f"{HD}nand2_1__tt_025C_1v80.lib"
    assert p.stdout.split() == [str(lib)]
    cell = read_library(lib).cells[HD + "nand2_1"]
    assert cell.function == "!(A&B)"
    assert [w for w, _ in cell.leakage] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    read_libs([lib], tmp_path / "sta")
