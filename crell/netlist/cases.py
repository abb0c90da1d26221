"""The spine cells, written by the project as transistor netlists (tests/cases/<cell>.spice).

`python -m crell.netlist.cases tests/cases` rewrites them; tests/test_netlist.py checks the
committed files equal what this writes.  Widths are in um (the kit's scale is 1u), L = 0.15.
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..kit import atomic_write
from .parse import diffusion

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
L = 0.15
WN, WP = 0.65, 1.0       # the kit's hd_1 drive widths
WN_BUF, WP_BUF = 0.42, 0.65   # the buffer's first (internal) stage

# (name, ports, header, [(device, d, g, s, b, model, w)])
CELLS = {
    "crell_inv": ("A VGND VNB VPB VPWR Y", "Y = !A", [
        ("MN", "Y", "A", "VGND", "VNB", NFET, WN),
        ("MP", "Y", "A", "VPWR", "VPB", PFET, WP)]),
    "crell_buf": ("A VGND VNB VPB VPWR X", "X = A: inverter into inverter (internal node n1)", [
        ("MN1", "n1", "A", "VGND", "VNB", NFET, WN_BUF),
        ("MP1", "n1", "A", "VPWR", "VPB", PFET, WP_BUF),
        ("MN2", "X", "n1", "VGND", "VNB", NFET, WN),
        ("MP2", "X", "n1", "VPWR", "VPB", PFET, WP)]),
    "crell_nand2": ("A B VGND VNB VPB VPWR Y", "Y = !(A&B): A on top of the nfet stack (next to Y)", [
        ("MNA", "Y", "A", "n1", "VNB", NFET, WN),
        ("MNB", "n1", "B", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "VPWR", "VPB", PFET, WP),
        ("MPB", "Y", "B", "VPWR", "VPB", PFET, WP)]),
    # 000 Sec. 3.1, Fig. 3 (a) Type 1: the parallel B||C block above A (next to Y)
    "crell_oai21_t1": ("A B C VGND VNB VPB VPWR Y", "Y = !(A&(B|C)), Fig. 3(a) Type 1: B||C above A", [
        ("MNB", "Y", "B", "n1", "VNB", NFET, WN),
        ("MNC", "Y", "C", "n1", "VNB", NFET, WN),
        ("MNA", "n1", "A", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "VPWR", "VPB", PFET, WP),
        ("MPB", "Y", "B", "p1", "VPB", PFET, WP),
        ("MPC", "p1", "C", "VPWR", "VPB", PFET, WP)]),
    # 000 Sec. 3.1, Fig. 3 (b) Type 2: the parallel B||C block below A (next to VGND)
    "crell_oai21_t2": ("A B C VGND VNB VPB VPWR Y", "Y = !(A&(B|C)), Fig. 3(b) Type 2: B||C below A", [
        ("MNA", "Y", "A", "n1", "VNB", NFET, WN),
        ("MNB", "n1", "B", "VGND", "VNB", NFET, WN),
        ("MNC", "n1", "C", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "VPWR", "VPB", PFET, WP),
        ("MPB", "Y", "B", "p1", "VPB", PFET, WP),
        ("MPC", "p1", "C", "VPWR", "VPB", PFET, WP)]),
    # 000 Sec. 3.1, Fig. 4: XOR2 as a CMOS complex gate with inverted inputs (An, Bn from
    # two input inverters inside the cell); PDN (A-B)|(An-Bn), PUN (A|B)-(An|Bn)
    "crell_xor2": ("A B VGND VNB VPB VPWR X",
                   "X = A^B, complex gate with inverted inputs: PDN (A-B)|(An-Bn), PUN (A|B)-(An|Bn)", [
        ("MNIA", "An", "A", "VGND", "VNB", NFET, WN_BUF),
        ("MPIA", "An", "A", "VPWR", "VPB", PFET, WP_BUF),
        ("MNIB", "Bn", "B", "VGND", "VNB", NFET, WN_BUF),
        ("MPIB", "Bn", "B", "VPWR", "VPB", PFET, WP_BUF),
        ("MNA", "X", "A", "n1", "VNB", NFET, WN),
        ("MNB", "n1", "B", "VGND", "VNB", NFET, WN),
        ("MNAN", "X", "An", "n2", "VNB", NFET, WN),
        ("MNBN", "n2", "Bn", "VGND", "VNB", NFET, WN),
        ("MPA", "X", "A", "p1", "VPB", PFET, WP),
        ("MPB", "X", "B", "p1", "VPB", PFET, WP),
        ("MPAN", "p1", "An", "VPWR", "VPB", PFET, WP),
        ("MPBN", "p1", "Bn", "VPWR", "VPB", PFET, WP)]),
}


def netlist(name: str) -> str:
    ports, what, devices = CELLS[name]
    widths = sorted({(m.split("__")[1], w) for *_, m, w in devices})
    lines = [f"* {name}: {what}",
             "* sky130_fd_pr devices, L = 0.15 um; widths (um): " + ", ".join(f"{m} {w:g}" for m, w in widths),
             "* ad/as/pd/ps from the width with the diffusion length crell.netlist.parse.DIFF_LEN",
             f".subckt {name} {ports}"]
    for dev, d, g, s, b, model, w in devices:
        geo = " ".join(f"{k}={v:.6g}" for k, v in diffusion(w).items())
        lines.append(f"X{dev} {d} {g} {s} {b} {model} w={w:g} l={L:g} {geo}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_all(folder: Path) -> list[Path]:
    out = []
    for name in CELLS:
        p = Path(folder) / f"{name}.spice"
        atomic_write(p, netlist(name))
        out.append(p)
    return out


if __name__ == "__main__":
    for p in write_all(Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")):
        print(p)
