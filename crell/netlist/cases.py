"""The project's own cells, written as transistor netlists (tests/cases/<cell>.spice).

`python -m crell.netlist.cases tests/cases` rewrites them; tests/test_netlist.py checks the
committed files equal what this writes.  Widths are in um (the kit's scale is 1u), L = 0.15.

- the spine: inv, buf, nand2 and two orders of one OAI21 ('Transistor and pin reordering', Sec. 3.1, Fig. 3);
- the family: seven functions, each one reference order, in two flavours:
  standard (nfet_01v8 + pfet_01v8) and mixed-threshold (pfet_01v8_hvt in every pull-up,
  name suffix `_hvt`).  `crell orders` writes every other order from these.

Every device carries the kit's layout-dependent stress distances as its CDL netlists do
(sa = sb = 0.265, sd = 0.28 um): without them BSIM4's stress model is off and the hvt pfet
drives 16 % weaker, the nfet 6 % stronger than in the kit's own cells.
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..kit import atomic_write
from .parse import diffusion

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
L = 0.15
STRESS = {"sa": 0.265, "sb": 0.265, "sd": 0.28}   # the kit's CDL values for hd cells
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
    # 'Transistor and pin reordering', Sec. 3.1, Fig. 3 (a) Type 1: the parallel B||C block above A (next to Y)
    "crell_oai21_t1": ("A B C VGND VNB VPB VPWR Y", "Y = !(A&(B|C)), Fig. 3(a) Type 1: B||C above A", [
        ("MNB", "Y", "B", "n1", "VNB", NFET, WN),
        ("MNC", "Y", "C", "n1", "VNB", NFET, WN),
        ("MNA", "n1", "A", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "VPWR", "VPB", PFET, WP),
        ("MPB", "Y", "B", "p1", "VPB", PFET, WP),
        ("MPC", "p1", "C", "VPWR", "VPB", PFET, WP)]),
    # 'Transistor and pin reordering', Sec. 3.1, Fig. 3 (b) Type 2: the parallel B||C block below A (next to VGND)
    "crell_oai21_t2": ("A B C VGND VNB VPB VPWR Y", "Y = !(A&(B|C)), Fig. 3(b) Type 2: B||C below A", [
        ("MNA", "Y", "A", "n1", "VNB", NFET, WN),
        ("MNB", "n1", "B", "VGND", "VNB", NFET, WN),
        ("MNC", "n1", "C", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "VPWR", "VPB", PFET, WP),
        ("MPB", "Y", "B", "p1", "VPB", PFET, WP),
        ("MPC", "p1", "C", "VPWR", "VPB", PFET, WP)]),
    # 'Transistor and pin reordering', Sec. 3.1, Fig. 4: XOR2 as a CMOS complex gate with inverted inputs (An, Bn from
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

# The family: (name, ports, header, devices); widths near the kit's hd_1 drive.
# Unequal widths where the paper's rules ('Transistor and pin reordering', Sec. 4) need W/L to differ between blocks:
# NAND3's bottom nfet widened, OAI311's parallel A|B|C block graded.  The reference order
# of each is one of the orders `crell orders` writes.
WN_WIDE = 1.0                      # NAND3's widened nfet (C, next to VGND in the reference)
WN_ABC = (0.65, 0.55, 0.42)        # OAI311's parallel A|B|C nfets
FAMILY_STD = {
    "crell_oai21": ("A B C VGND VNB VPB VPWR Y", "Y = !(A&(B|C)); reference order as crell_oai21_t2",
                    CELLS["crell_oai21_t2"][2]),
    "crell_aoi21": ("A B C VGND VNB VPB VPWR Y", "Y = !(A|(B&C))", [
        ("MNA", "Y", "A", "VGND", "VNB", NFET, WN),
        ("MNB", "Y", "B", "n1", "VNB", NFET, WN),
        ("MNC", "n1", "C", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "p1", "VPB", PFET, WP),
        ("MPB", "p1", "B", "VPWR", "VPB", PFET, WP),
        ("MPC", "p1", "C", "VPWR", "VPB", PFET, WP)]),
    "crell_nand3": ("A B C VGND VNB VPB VPWR Y", f"Y = !(A&B&C); C's nfet widened to {WN_WIDE:g}", [
        ("MNA", "Y", "A", "n1", "VNB", NFET, WN),
        ("MNB", "n1", "B", "n2", "VNB", NFET, WN),
        ("MNC", "n2", "C", "VGND", "VNB", NFET, WN_WIDE),
        ("MPA", "Y", "A", "VPWR", "VPB", PFET, WP),
        ("MPB", "Y", "B", "VPWR", "VPB", PFET, WP),
        ("MPC", "Y", "C", "VPWR", "VPB", PFET, WP)]),
    "crell_nor3": ("A B C VGND VNB VPB VPWR Y", "Y = !(A|B|C)", [
        ("MNA", "Y", "A", "VGND", "VNB", NFET, WN),
        ("MNB", "Y", "B", "VGND", "VNB", NFET, WN),
        ("MNC", "Y", "C", "VGND", "VNB", NFET, WN),
        ("MPA", "Y", "A", "p1", "VPB", PFET, WP),
        ("MPB", "p1", "B", "p2", "VPB", PFET, WP),
        ("MPC", "p2", "C", "VPWR", "VPB", PFET, WP)]),
    "crell_oai311": ("A B C D E VGND VNB VPB VPWR Y",
                     "Y = !((A|B|C)&D&E); parallel A|B|C nfets " + "/".join(f"{w:g}" for w in WN_ABC), [
        ("MND", "Y", "D", "n1", "VNB", NFET, WN),
        ("MNE", "n1", "E", "n2", "VNB", NFET, WN),
        ("MNA", "n2", "A", "VGND", "VNB", NFET, WN_ABC[0]),
        ("MNB", "n2", "B", "VGND", "VNB", NFET, WN_ABC[1]),
        ("MNC", "n2", "C", "VGND", "VNB", NFET, WN_ABC[2]),
        ("MPA", "Y", "A", "p1", "VPB", PFET, WP),
        ("MPB", "p1", "B", "p2", "VPB", PFET, WP),
        ("MPC", "p2", "C", "VPWR", "VPB", PFET, WP),
        ("MPD", "Y", "D", "VPWR", "VPB", PFET, WP),
        ("MPE", "Y", "E", "VPWR", "VPB", PFET, WP)]),
    "crell_aoi221": ("A B C D E VGND VNB VPB VPWR Y", "Y = !((A&B)|(C&D)|E)", [
        ("MNA", "Y", "A", "n1", "VNB", NFET, WN),
        ("MNB", "n1", "B", "VGND", "VNB", NFET, WN),
        ("MNC", "Y", "C", "n2", "VNB", NFET, WN),
        ("MND", "n2", "D", "VGND", "VNB", NFET, WN),
        ("MNE", "Y", "E", "VGND", "VNB", NFET, WN),
        ("MPE", "Y", "E", "p1", "VPB", PFET, WP),
        ("MPA", "p1", "A", "p2", "VPB", PFET, WP),
        ("MPB", "p1", "B", "p2", "VPB", PFET, WP),
        ("MPC", "p2", "C", "VPWR", "VPB", PFET, WP),
        ("MPD", "p2", "D", "VPWR", "VPB", PFET, WP)]),
}
FAMILY_STD["crell_xor2"] = CELLS["crell_xor2"]


def _hvt(entry):
    ports, what, devices = entry
    return (ports, what + "; mixed-threshold: pfet_01v8_hvt in every pull-up",
            [(n, d, g, s, b, PFET_HVT if m == PFET else m, w) for n, d, g, s, b, m, w in devices])


# function, in the order the family is reported: standard and mixed-threshold reference cells
FUNCTIONS = ("oai21", "aoi21", "nand3", "nor3", "oai311", "xor2", "aoi221")
FAMILY = {f"crell_{f}": FAMILY_STD[f"crell_{f}"] for f in FUNCTIONS}
FAMILY.update({f"crell_{f}_hvt": _hvt(FAMILY_STD[f"crell_{f}"]) for f in FUNCTIONS})
ALL = {**CELLS, **FAMILY}


def netlist(name: str) -> str:
    ports, what, devices = ALL[name]
    widths = sorted({(m.split("__")[1], w) for *_, m, w in devices})
    lines = [f"* {name}: {what}",
             "* sky130_fd_pr devices, L = 0.15 um; widths (um): " + ", ".join(f"{m} {w:g}" for m, w in widths),
             "* ad/as/pd/ps from the width with the diffusion length crell.netlist.parse.DIFF_LEN;",
             "* sa/sb/sd: the kit's CDL stress distances",
             f".subckt {name} {ports}"]
    for dev, d, g, s, b, model, w in devices:
        geo = " ".join(f"{k}={v:.6g}" for k, v in {**diffusion(w), **STRESS}.items())
        lines.append(f"X{dev} {d} {g} {s} {b} {model} w={w:g} l={L:g} {geo}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def family_sample(orders: Path, references: bool = True) -> list[str]:
    """The family's fixed sample, as committed in `orders` (tests/cases/orders): for each
    function and flavour its reference order (unless `references` is false) and one other
    (the last by name)."""
    names = []
    for f in FUNCTIONS:
        for flavour in ("", "_hvt"):
            base = f"crell_{f}{flavour}"
            paths = sorted(p for p in Path(orders).glob(f"{base}_*.spice") if flavour or "_hvt_" not in p.name)
            ref = [p.stem for p in paths if "(reference" in p.read_text().splitlines()[0]]
            names += (ref if references else []) + [paths[-1].stem]
    return names


def write_all(folder: Path) -> list[Path]:
    out = []
    for name in ALL:
        p = Path(folder) / f"{name}.spice"
        atomic_write(p, netlist(name))
        out.append(p)
    return out


if __name__ == "__main__":
    for p in write_all(Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")):
        print(p)
