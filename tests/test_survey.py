"""`crell survey`: every cell of the kit's library read as `crell char` reads it, or refused
with its reason, one line each; the counts (reports/kit.md).  Nothing is simulated."""
import re
from pathlib import Path

import pytest

from crell.cli import main
from crell.survey import Entry, reason_kind, report, stages, survey

ROOT = Path(__file__).resolve().parent.parent
ONE_STAGE = ["inv_1", "nand2_1", "nand3_1", "nand4_1", "nor2_1", "nor3_1", "a21oi_1", "o21ai_1", "a22oi_1",
             "a221oi_1", "o311ai_0", "nand2_4"]


@pytest.fixture(scope="module")
def whole(kit):
    return survey(kit, kit.cell_spice)


def test_every_cell_read_or_refused_with_a_reason(kit, whole):
    names = re.findall(r"^\.subckt (\S+)", kit.cell_spice.read_text(), re.M | re.I)
    assert [e.name for e in whole] == names and len(names) == 437
    read = {e.name.removeprefix("sky130_fd_sc_hd__"): e for e in whole if e.read}
    for n in ONE_STAGE:                      # the cells the kit's netlist reading was built on
        assert n in read and read[n].stages == 1, n
    assert read["nand2_4"].devices == 16 and read["nand2_4"].function == "!(A&B)"
    assert read["and2_1"].stages == 2 and read["and2_1"].function == "A&B"
    assert read["xor2_1"].stages == 2           # the kit's XOR2: a NOR inside
    for e in whole:
        assert e.read or (e.reason and "Traceback" not in e.reason and "\n" not in e.reason), e
    refused = {e.name.removeprefix("sky130_fd_sc_hd__"): e.reason for e in whole if not e.read}
    assert "sequential cells are not supported" in refused["dfstp_1"]
    assert "has 2 outputs (COUT SUM)" in refused["fa_1"]
    print(f"\nFIGURE survey: {len(whole)} cells, {len(read)} read "
          f"({sum(e.stages == 1 for e in read.values())} single-stage), {len(refused)} refused")


def test_the_committed_report_is_this_survey(kit, whole):
    """reports/kit.md's counts are what the survey finds now (its header names its run)."""
    from crell.reports.kit_cells import SECTION
    committed = (ROOT / "reports" / "kit.md").read_text()
    head = committed.splitlines()[2]
    assert re.fullmatch(r"Run: `crell survey --report reports/kit\.md`; Crell [0-9a-f]{7,40}; \d{4}-\d\d-\d\d \(UTC\)\.  "
                        r"Read only: nothing is simulated\.", head) or re.fullmatch(
        r"Run: `crell survey --char \S+ -j \d+ --report reports/kit\.md`; Crell [0-9a-f]{7,40}; \d{4}-\d\d-\d\d \(UTC\)\.  "
        r"The single-stage cells are simulated: -j \d+ ngspice workers on \d+ cores; wall [0-9:]+; .*\.", head), head
    fresh = report(whole, "x", "y", kit.cell_spice).splitlines()
    survey_part, _, cells = "\n".join(committed.splitlines()[3:]).partition(SECTION)
    assert survey_part.rstrip("\n").splitlines() == fresh[3:]
    if cells:       # a --char run: a row for every read single-stage cell, none dropped
        rows = re.findall(r"^\| `(\S+)` \|", cells, re.M)
        assert rows == [e.name for e in whole if e.read and e.stages == 1]


def test_a_garbled_cell_is_refused_and_the_rest_read(kit, tmp_path, capsys):
    net = tmp_path / "lib.spice"
    inv = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", kit.cell_spice.read_text(), re.M | re.S | re.I)
    net.write_text(inv.group(0) + "\n.subckt broken A Y VGND VNB VPB VPWR\nR1 A Y 1k\n.ends\n")
    assert main(["survey", "--netlist", str(net), "--report", str(tmp_path / "kit.md")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("read sky130_fd_sc_hd__inv_1: !A, 2 devices, 1 stage")
    assert out[1].startswith(f"refused broken: {net}:") and "unknown element 'R1'" in out[1] and len(out) == 2
    md = (tmp_path / "kit.md").read_text()
    assert "2 cells, 1 read, 1 refused" in md and "unknown element 'R1' in .subckt CELL" in md


def test_a_missing_netlist_is_one_line(tmp_path, capsys):
    assert main(["survey", "--netlist", str(tmp_path / "nope.spice")]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err == [f"crell: error: {tmp_path / 'nope.spice'}: no such netlist"]


def test_reason_kinds_take_out_what_differs_per_cell():
    a = "/x/lib.spice:12 (c_1): stage with nodes ['a_1_2#', 'a_3_4#'] drives 2 gate/output nodes"
    b = "/x/lib.spice:99 (c_2): stage with nodes ['a_5_6#'] drives 2 gate/output nodes"
    assert reason_kind(a, "c_1") == reason_kind(b, "c_2") == "stage with nodes [nodes] drives 2 gate/output nodes"
    assert reason_kind("/x/l.spice: .subckt c_1 lacks supply pin(s) VNB", "c_1") == ".subckt CELL lacks supply pin(s) VNB"
    assert reason_kind("/x/l.spice:5 (c): feedback loop through a_47_9#; x", "c") == "feedback loop through NODE; x"


def test_stages_count_internal_gate_nodes():
    from types import SimpleNamespace as N
    d = lambda g: N(g=g)
    cell = N(ports=["A", "Y", "VGND", "VNB", "VPB", "VPWR"], devices=[d("A"), d("A"), d("n1"), d("n1")])
    assert stages(cell) == 2
    cell.devices = [d("A"), d("A")]
    assert stages(cell) == 1
    assert report([Entry("c", function="!A", devices=2, stages=1)], "crell survey", "abc1234", Path("l.spice"))


def test_one_pass_gives_each_cell_what_it_gets_read_alone(kit, tmp_path):
    """read_each (the survey's one pass) against read_cells of each cell alone: the same devices
    and pins for a good cell, the same one-line error for a bad one, the cells after a bad one
    read; a file whose structure is broken is one error, and the survey then reads cell by cell,
    each cell refused with it."""
    from crell.errors import CrellError
    from crell.netlist.parse import read_cells, read_each
    good = ("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")
    text = (f".subckt inva A VGND VNB VPB VPWR Y\n{good}.ends\n"
            f".subckt badr A VGND VNB VPB VPWR Y\n{good}R1 Y A 10\n.ends\n"
            f".subckt badm A VGND VNB VPB VPWR Y\n{good}X3 Y A VGND VNB nosuchfet w=1 l=0.15\n.ends\n"
            f".subckt invb A VGND VNB VPB VPWR Y\n{good}.ends\n")
    path = tmp_path / "four.spice"
    path.write_text(text)
    known = kit.devices()
    each = read_each(path, known)
    assert list(each) == ["inva", "badr", "badm", "invb"]
    for name, got in each.items():
        try:
            alone = read_cells(path, [name], known)[0]
        except CrellError as e:
            assert isinstance(got, CrellError) and str(got) == str(e), (name, got, e)
            continue
        assert not isinstance(got, CrellError), (name, got)
        assert (got.devices, got.inputs, got.ports) == (alone.devices, alone.inputs, alone.ports)
    assert "unknown element 'R1'" in str(each["badr"]) and ":8:" in str(each["badr"])
    path.write_text(text.replace(".ends\n", "", 1))
    with pytest.raises(CrellError, match=r"\.subckt inside \.subckt inva"):
        read_each(path, known)
    entries = survey(kit, path)
    assert [e.name for e in entries] == ["inva", "badr", "badm", "invb"]
    assert all(".subckt inside .subckt inva" in e.reason for e in entries), entries
