"""`crell orders`: one netlist per legal stack order of a cell.

Every stage of the cell (crell.netlist.topology.stages) has a pull-down and a pull-up tree
(crell.netlist.tree); the cell's orders are every combination of its networks' orders.  Each
device keeps its name, input, body, model and every instance parameter; internal stack
nodes are renamed (n1.. in pull-downs, p1.. in pull-ups, from the output down).  The cell
name tells the order: `<cell>_n<gates>_p<gates>`, each network's gates from the output to
the rail (device names where one input drives several of them), a network with a single
order left out (NAND3: `crell_nand3_nCBA`).  Two orders
that are electrically the same (equal devices swapped) are written once.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import CrellError
from ..kit import atomic_write
from ..netlist.parse import GROUND, POWER, Cell, Device
from ..netlist.topology import function, stages
from ..netlist import tree

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")    # legal in SPICE, Liberty and Verilog


@dataclass(frozen=True)
class Network:
    stage: str          # the stage's output node
    kind: str           # 'PDN' or 'PUN'
    rail: str
    tree: object

    @property
    def text(self) -> str:
        return tree.text(self.tree, self.stage, self.rail)


@dataclass(frozen=True)
class Order:
    name: str
    cell: Cell                      # the input cell
    networks: tuple[Network, ...]
    reference: bool                 # the input netlist's own order
    index: int                      # 1.. in the order written
    count: int

    def netlist(self) -> str:
        """The order as a .subckt, with a header stating every network's order."""
        c = self.cell
        taken = set(c.ports) | {n.stage for n in self.networks}
        counters = {"n": 0, "p": 0}

        def fresh(prefix: str) -> str:
            while True:
                counters[prefix] += 1
                name = f"{prefix}{counters[prefix]}"
                if name not in taken:
                    taken.add(name)
                    return name

        lines = [f"* {self.name}: stack order {self.index} of {self.count} of {c.name}, "
                 f"{c.output} = {function(c)}" + (" (reference: the input netlist's own order)"
                                                   if self.reference else ""),
                 f"* written by crell orders from {c.path.name}; networks from the output to the rail:"]
        body = []
        for n in self.networks:
            lines.append(f"* {n.kind}: {n.text}")
            prefix = "n" if n.kind == "PDN" else "p"

            def place(t, top: str, bottom: str):
                if isinstance(t, tree.Leaf):
                    d = t.device
                    body.append(_device_line(d, top, bottom))
                elif isinstance(t, tree.Parallel):
                    for x in t.items:
                        place(x, top, bottom)
                else:
                    nodes = [top] + [fresh(prefix) for _ in t.items[1:]] + [bottom]
                    for x, a, b in zip(t.items, nodes, nodes[1:]):
                        place(x, a, b)
            place(n.tree, n.stage, n.rail)
        lines.append(f".subckt {self.name} {' '.join(c.ports)}")
        # devices in the input's order, so a reader finds them where they were
        rank = {d.name: i for i, d in enumerate(c.devices)}
        lines.extend(line for _, line in sorted(body, key=lambda x: rank[x[0]]))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def summary(self) -> str:
        nets = "  ".join(f"{n.kind} {n.text}" for n in self.networks if len(tree.orders(n.tree)) > 1)
        return f"{self.name}  {nets or 'one order'}" + ("  (reference)" if self.reference else "")


def _device_line(d: Device, top: str, bottom: str) -> tuple[str, str]:
    params = " ".join(f"{k}={v:.6g}" for k, v in d.params.items())
    return d.name, f"X{d.name} {top} {d.g} {bottom} {d.b} {d.model} {params}"


def networks(cell: Cell) -> list[Network]:
    """The cell's networks, stage by stage (sorted by stage node), pull-down first."""
    where = f"{cell.path}:{cell.line} ({cell.name})"
    out = []
    for st in sorted(stages(cell), key=lambda s: s.node):
        for kind, pol, rail in (("PDN", "n", GROUND), ("PUN", "p", POWER)):
            devs = [d for d in st.devices if d.polarity == pol]
            out.append(Network(st.node, kind, rail, tree.network(devs, st.node, rail, where)))
    return out


def _code(nets: list[Network], several: list[bool]) -> str:
    """`n<gates>_p<gates>` over the networks that have more than one order."""
    parts = []
    stage_count = len({n.stage for n, s in zip(nets, several) if s})
    for n, s in zip(nets, several):
        if not s:
            continue
        g = tree.gates(n.tree)
        if len(set(g)) < len(g):                 # one input on several devices: name the devices
            g = [d.name for d in n.tree.devices()]
        sep = "" if all(len(x) == 1 for x in g) else "_"
        tag = ("n" if n.kind == "PDN" else "p") + (f"{n.stage}_" if stage_count > 1 else "")
        parts.append(tag + sep.join(g))
    return "_".join(parts)


def orders(cell: Cell) -> list[Order]:
    """Every legal stack order of `cell`, the input's own among them (marked reference)."""
    ref = networks(cell)
    several = [len(tree.orders(n.tree)) > 1 for n in ref]
    choices = [tree.orders(n.tree) for n in ref]
    ref_sig = tuple(tree.signature(n.tree) for n in ref)
    seen: dict[tuple, int] = {}
    combos = []
    for combo in itertools.product(*choices):
        sig = tuple(tree.signature(t) for t in combo)
        if sig in seen:
            continue                            # the same circuit: equal devices swapped
        seen[sig] = len(combos)
        combos.append((combo, sig == ref_sig))
    out, names = [], {}
    for i, (combo, is_ref) in enumerate(combos, 1):
        nets = tuple(Network(n.stage, n.kind, n.rail, t) for n, t in zip(ref, combo))
        code = _code(list(nets), several)
        name = f"{cell.name}_{code}" if code else cell.name
        if not NAME.fullmatch(name):
            raise CrellError(f"{cell.path}:{cell.line}: order name '{name}' is not a legal SPICE/Liberty/Verilog "
                             "name (rename the cell or its inputs)")
        if name in names:
            raise CrellError(f"{cell.path}:{cell.line}: orders {names[name]} and {i} of {cell.name} would share "
                             f"the name {name}")
        names[name] = i
        out.append(Order(name, cell, nets, is_ref, i, len(combos)))
    return out


def write_orders(cells: list[Cell], out: Path) -> list[tuple[Order, Path]]:
    """Write every order of every cell as OUT/<name>.spice.  Every netlist is built (and every
    error raised) before the first file is written; each file is written whole or not at all."""
    todo, names = [], {}
    for c in cells:
        for o in orders(c):
            if o.name in names:
                raise CrellError(f"{c.path}:{c.line}: order {o.name} is also an order of {names[o.name]}")
            names[o.name] = c.path
            todo.append((o, Path(out) / f"{o.name}.spice", o.netlist()))
    Path(out).mkdir(parents=True, exist_ok=True)
    for _, p, text in todo:
        atomic_write(p, text)
    return [(o, p) for o, p, _ in todo]
