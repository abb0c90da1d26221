"""Today's path check values: every arc of the spine cells and the reorder sample's OAI21 orders
(both flavours), at 25 and 125 C, at the fixed path's point (crell.orders.rank.path_point),
by crell.checks.path.direct_paths; JSON on stdout.

    python tests/path_today.py > tests/cases/path_today.json
"""
import json
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from crell.checks.path import direct_paths
from crell.kit import find_kit
from crell.orders.rank import path_point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPINE = ["crell_inv", "crell_buf", "crell_nand2", "crell_oai21_t1", "crell_xor2"]


def arcs(net: Path, name: str):
    """Every (pin, sense) the cell's function gives (crell.checks.logic.sensitised), both delays."""
    from crell.checks.logic import sensitised
    from crell.netlist import topology
    from crell.netlist.parse import read_cell
    cell = read_cell(net, name)
    got = dict.fromkeys((a.pin, a.sense) for a in sensitised(str(topology.function(cell)), cell.inputs))
    return [(p, s, t) for p, s in got for t in ("cell_rise", "cell_fall")]


def main() -> int:
    kit = find_kit()
    s, l = path_point()
    cells = [(CASES / f"{n}.spice", n) for n in SPINE]
    cells += [(p, p.stem) for p in sorted((CASES / "orders").glob("crell_oai21*.spice"))]
    values = {}
    for temp in (25.0, 125.0):
        for net, name in cells:
            want = arcs(net, name)
            got = direct_paths(kit, net, name, CASES / "crell_inv.spice", temp, want, s, l)
            for (pin, sense, table), d in got.items():
                if d is not None:
                    values[f"{name} {temp:g} {pin} {sense} {table}"] = float(f"{d:.6g}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(json.dumps({"command": "python tests/path_today.py", "commit": commit,
                      "date": datetime.now(timezone.utc).strftime("%Y-%m-%d"), "slew_s": s, "load_F": l,
                      "what": "crell.checks.path.direct_paths: each arc's path delay (s, 6 digits), key cell temp pin "
                              "sense table", "values": values}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
