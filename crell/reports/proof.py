"""The block proof: the least-leaky order of each function (standard flavour), as `crell
reorder` found it, mapped into small blocks with the spine's inv, buf and nand2, and each
block's standby leakage from OpenSTA checked against the whole block in ngspice
(crell.block), per vector and per instance, at each corner of the findings.

  python -m crell.reports.proof --findings reports/findings.json --out DIR [-j N] [--report reports/proof.md]

The cells are characterised for leakage alone (char.characterise_leakage: per-state leakage,
no timing groups), so ABC maps by area; the blocks are tests/cases/addcmp.v (a 4-bit adder
whose sum is compared with a third operand) and tests/cases/reqgate.v (which uses the OAI311
that addcmp leaves out), three vectors each: all zeros, all ones and a mixed one.  Then the
same blocks on the same cells with NLDM timing at 25 C (tests/cases/proof_lib: `crell char`
on the ten netlists, `--temp 25`) are timed: SPEF, SDF round trip and every path replayed
(run_timing).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from ..errors import CrellError
from ..kit import atomic_write

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SPINE = ("crell_inv", "crell_buf", "crell_nand2")
FUNCTIONS = ("oai21", "aoi21", "nand3", "nor3", "oai311", "xor2", "aoi221")
# the blocks: (design, top, {vector: bits}); bits over every input bit, ports in declared
# order, each bus from its left index
BLOCKS = (
    (CASES / "addcmp.v", "addcmp", {"zeros": "0" * 14, "ones": "1" * 14,
                                    # a=1011 b=0100 cin=1 c=01101
                                    "mixed": "1011" "0100" "1" "01101"}),
    (CASES / "reqgate.v", "reqgate", {"zeros": "0" * 9, "ones": "1" * 9,
                                      # req0=100 req1=011 en=1 free=10
                                      "mixed": "100" "011" "1" "10"}),
)


def least_leaky(findings: Path) -> dict[str, dict[str, str]]:
    """{corner: {function: order cell}}: the least-leaky order at any cost (`best_any`) of each
    function's standard flavour in `crell reorder`'s findings.json."""
    try:
        data = json.loads(Path(findings).read_text())
        cols = data["columns"]["answer"]
        k = cols.index("best_any")
        out: dict[str, dict[str, str]] = {}
        for e in data["cells"]:
            ref = e["reference"]
            f = ref.removeprefix("crell_")
            if f not in FUNCTIONS:
                continue
            for corner, c in e["corners"].items():
                out.setdefault(corner, {})[f] = f"{ref}_{c['answer'][k]}"
    except (OSError, ValueError, KeyError, IndexError, TypeError) as e:
        raise CrellError(f"{findings}: not crell reorder's findings.json ({type(e).__name__}: {e})") from None
    for corner, got in out.items():
        missing = [f for f in FUNCTIONS if f not in got]
        if missing:
            raise CrellError(f"{findings}: no {', '.join(missing)} at {corner}")
    if not out:
        raise CrellError(f"{findings}: no corner")
    return out


def corner_of(name: str):
    """The Corner of a findings corner name ('tt_125C_1v80')."""
    from ..corner import Corner
    import re
    m = re.fullmatch(r"(tt)_(n?)(\d+)C_(\d)v(\d+)", name)
    if not m:
        raise CrellError(f"corner {name}: not a tt corner Crell writes")
    t = float(m.group(3)) * (-1 if m.group(2) else 1)
    return Corner(m.group(1), float(f"{m.group(4)}.{m.group(5)}"), t)


def run_proof(kit, findings: Path, out: Path, jobs: int = 1, command: str = "") -> dict:
    """Characterise the cells (leakage), write their Liberty, run every block at every corner.
    Returns {corner: {top: block.json's data}} and writes OUT/<corner>/<top>/ per block."""
    from ..block import run_block
    from ..char import characterise_leakage, load_cells, write_cell_libraries
    picks = least_leaky(findings)
    corners = {name: corner_of(name) for name in picks}
    names = sorted({n for got in picks.values() for n in got.values()})
    paths = [CASES / f"{n}.spice" for n in SPINE] + [CASES / "orders" / f"{n}.spice" for n in names]
    cells = load_cells(kit, paths)
    got = characterise_leakage(kit, cells, list(corners.values()), jobs)
    res = {}
    for name, corner in corners.items():
        want = set(SPINE) | set(picks[name].values())
        libs = [p for p in write_cell_libraries(kit, got[corner], corner, Path(out) / "liberty")
                if p.name.split("__")[0] in want]
        res[name] = {}
        for design, top, vectors in BLOCKS:
            _, data = run_block(kit, design, top, libs, paths, [f"{k}={v}" for k, v in vectors.items()],
                                Path(out) / name / top, command=command, timing=False)
            res[name][top] = data
    return res


TIMING_LIBS = CASES / "proof_lib"      # the blocks' cells with NLDM timing at 25 C (crell char; README)
SLEW, LOAD = 0.1e-9, 5e-15              # the timed paths' input transition and output load (crell block's defaults)


def run_timing(kit, libs: list[Path], out: Path, jobs: int = 1, command: str = "") -> dict:
    """Every block at the libraries' corner with its SPEF, SDF round trip and timed paths
    (crell block); {top: block.json's data}."""
    from ..block import run_block
    picks = {p.name.split("__")[0] for p in libs}
    paths = [CASES / f"{n}.spice" for n in SPINE] + [CASES / "orders" / f"{n}.spice" for n in sorted(picks)
                                                     if n not in SPINE]
    res = {}
    for design, top, vectors in BLOCKS:
        _, data = run_block(kit, design, top, libs, paths, [f"{k}={v}" for k, v in vectors.items()],
                            Path(out) / "timing" / top, command=command, slew=SLEW, load=LOAD, jobs=jobs)
        res[top] = data
    return res


def timing_report(res: dict) -> list[str]:
    """The timed paths' section of reports/proof.md."""
    any_d = next(iter(res.values()))
    lines = [f"## Timed paths at {any_d['corner']}", "",
             f"The blocks' cells with NLDM timing (`tests/cases/proof_lib/`, written by `crell char` on the ten "
             f"netlists with `--temp 25`), mapped and timed by OpenSTA with "
             f"input transition {SLEW * 1e9:g} ns and output load {LOAD * 1e15:g} fF, the nets from the wire model "
             f"({any_d['wire_model']}).  Each path written by `write_path_spice` and replayed in ngspice; bound "
             f"10 % per path (statement of work).", ""]
    for top, d in res.items():
        t = d["timing"]
        lines += [f"`{top}`: SDF written and read back with no warning, {t['sdf_arcs']} arcs annotated, each equal "
                  f"to OpenSTA's own delay.", "",
                  "| path | from -> to | stages | OpenSTA (ns) | ngspice (ns) | error | side inputs set |",
                  "|---|---|---|---|---|---|---|"]
        for p in t["paths"]:
            lines.append(f"| {p['name']} | {p['start']} -> {p['end']} | {p['stages']} | {p['sta_s'] * 1e9:.4g} | "
                         f"{p['spice_s'] * 1e9:.4g} | {p['error']:+.2%} | {', '.join(p['sides_set']) or '-'} |")
        lines.append("")
    return lines


def report(res: dict, picks: dict, command: str, run: dict, timing: dict | None = None) -> str:
    """reports/proof.md: the blocks, their cells, the vectors, OpenSTA against ngspice."""
    lines = ["# The block proof: OpenSTA's standby leakage from Crell's Liberty against the whole block in ngspice",
             "", f"Run: `{command}` (Crell {run['commit']}, {run['date']}, {run['cores']}).", "",
             "Each function's least-leaky order (standard flavour, `best_any` in `reports/findings.json`, "
             "`crell reorder`'s run) and the spine's inv, buf and nand2, characterised for leakage alone "
             "(per-state leakage, no timing groups: ABC maps by area), mapped by Yosys and proven equivalent. "
             "Per vector, OpenSTA's `report_power` under `set_case_analysis` on every primary input against "
             "one ngspice `.op` of the block flattened to transistors, each instance read on its own supply "
             "pins. Gates: each vector's total within 10 % (statement of work), each instance within 2 % or "
             "1e-15 W, every net within 2 % of VDD of a rail.", ""]
    for corner, blocks in res.items():
        lines += [f"## {corner}", "", "Least-leaky orders: " + ", ".join(f"`{n}`" for n in
                                                                        sorted(picks[corner].values())) + ".", ""]
        for top, d in blocks.items():
            lines += [f"`{top}` ({Path(d['design']).name}): " + ", ".join(f"{c} x {n}" for c, n in d["cells"].items())
                      + ".", "", "| vector | bits | OpenSTA (W) | ngspice (W) | total error | worst instance | "
                      "its error | instances missed | worst net from its rail |", "|---|---|---|---|---|---|---|---|---|"]
            for name, v in d["vectors"].items():
                t, w, lv = v["total"], v["worst_instance"], v["worst_level"]
                lines.append(f"| {name} | {v['bits']} | {t['sta_W']:.4g} | {t['spice_W']:.4g} | {t['error']:+.4%} | "
                             f"{w['cell']} {w['state']} (inputs {w['input_from_rail_V'] * 1e3:.3g} mV from their "
                             f"rails) | {w['error']:+.3%} | {v['missed_instances']} of "
                             f"{len(v['instances'])} | {lv['from_rail_V'] * 1e3:.3g} mV |")
            lines.append("")
        used = {c for d in blocks.values() for c in d["cells"]}
        unused = sorted(set(picks[corner].values()) - used)
        lines += ["Every least-leaky order is used by a block." if not unused else
                  f"Not used by any block: {', '.join(unused)}.", ""]
    if timing:
        lines += timing_report(timing)
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    from ..kit import find_kit
    from .findings import run_header
    import shlex
    ap = argparse.ArgumentParser(prog="python -m crell.reports.proof", description=__doc__.splitlines()[0])
    ap.add_argument("--findings", type=Path, required=True, help="crell reorder's findings.json")
    ap.add_argument("--out", type=Path, required=True, help="output folder (Liberty and each block's report)")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--report", type=Path, help="write the proof's Markdown here (reports/proof.md)")
    args = ap.parse_args(argv)
    command = shlex.join(["python", "-m", "crell.reports.proof", *(sys.argv[1:] if argv is None else argv)])
    try:
        kit = find_kit()
        res = run_proof(kit, args.findings, args.out, args.jobs, command)
        timing = run_timing(kit, sorted(TIMING_LIBS.glob("*.lib")), args.out, args.jobs, command)
        text = report(res, least_leaky(args.findings), command, run_header(command, args.jobs), timing)
    except CrellError as e:
        print(f"crell: error: {e}", file=sys.stderr)
        return 1
    if args.report:
        atomic_write(args.report, text)
    print(text)
    ok = all(d["ok"] for blocks in [*res.values(), timing] for d in blocks.values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
