"""The cell's logic function, derived from its transistor network.

Each channel-connected stage drives one node.  Its pull-down (nfets to VGND) and pull-up
(pfets to VPWR) are series-parallel trees (crell.netlist.tree), read as expressions (series =
AND, parallel = OR);
the stage is static CMOS only if the two conduct in complementary input states, and then
node = !(pull-down).  Stages compose into the output pin's Liberty `function`.  Operands
are sorted, so two stack orders of one function (the OAI21 of 'Transistor and pin reordering', Sec. 3.1, Fig. 3 (a)/(b))
give the identical string.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..errors import CrellError
from . import tree
from .parse import GROUND, POWER, SUPPLIES, Cell, Device


# ---- Boolean expressions in Liberty's syntax -------------------------------------------
@dataclass(frozen=True)
class Expr:
    op: str                 # 'var', 'not', 'and', 'or', 'const'
    args: tuple = ()
    name: str = ""

    def eval(self, v: dict[str, bool]) -> bool:
        if self.op == "var":
            return v[self.name]
        if self.op == "const":
            return self.name == "1"
        if self.op == "not":
            return not self.args[0].eval(v)
        vals = (a.eval(v) for a in self.args)
        return all(vals) if self.op == "and" else any(vals)

    def vars(self) -> set[str]:
        if self.op == "var":
            return {self.name}
        return set().union(*(a.vars() for a in self.args)) if self.args else set()

    def subst(self, m: dict[str, "Expr"]) -> "Expr":
        if self.op == "var":
            return m.get(self.name, self)
        return make(self.op, *(a.subst(m) for a in self.args))

    def __str__(self) -> str:
        if self.op in ("var", "const"):
            return self.name
        if self.op == "not":
            a = self.args[0]
            return f"!{a}" if a.op == "var" else f"!({a})"
        sym = "&" if self.op == "and" else "|"
        return sym.join(f"({a})" if a.op in ("and", "or") else str(a) for a in self.args)


def var(name: str) -> Expr:
    return Expr("var", name=name)


def make(op: str, *args: Expr) -> Expr:
    """Build with double negation removed, nested AND/OR flattened, repeated operands dropped
    (A|A = A: the parallel fingers of the kit's nand2_4), operands sorted."""
    if op == "not":
        a = args[0]
        return a.args[0] if a.op == "not" else Expr("not", (a,))
    flat: list[Expr] = []
    for a in args:
        flat.extend(x for x in (a.args if a.op == op else (a,)) if x not in flat)
    if len(flat) == 1:
        return flat[0]
    flat.sort(key=lambda e: (e.op not in ("var", "not") or (e.op == "not" and e.args[0].op != "var"), str(e)))
    return Expr(op, tuple(flat))


# ---- a network's expression: series = AND, parallel = OR ------------------------------
def _expr(t) -> Expr:
    """The condition under which the network `t` (a crell.netlist.tree) conducts."""
    if isinstance(t, tree.Leaf):
        g = var(t.device.g)
        return g if t.device.polarity == "n" else make("not", g)
    return make("and" if isinstance(t, tree.Series) else "or", *(_expr(x) for x in t.items))


@dataclass
class Stage:
    node: str
    pull_down: Expr       # conducts node -> VGND
    pull_up: Expr         # conducts node -> VPWR
    devices: list[Device]

    @property
    def function(self) -> Expr:
        return make("not", self.pull_down)


def stages(cell: Cell) -> list[Stage]:
    """Split the cell into channel-connected stages, each a complementary CMOS gate."""
    where = f"{cell.path}:{cell.line} ({cell.name})"
    # channel-connected components over non-supply nodes
    parent: dict[str, str] = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for d in cell.devices:
        ends = [x for x in (d.d, d.s) if x not in SUPPLIES]
        for x in ends:
            find(x)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
    groups: dict[str, list[Device]] = {}
    for d in cell.devices:
        ends = [x for x in (d.d, d.s) if x not in SUPPLIES]
        if not ends:
            raise CrellError(f"{cell.path}:{d.line}: device {d.name} ties supply to supply")
        groups.setdefault(find(ends[0]), []).append(d)
    gate_nodes = {d.g for d in cell.devices} | {cell.output}
    out: list[Stage] = []
    for devs in groups.values():
        nodes = {x for d in devs for x in (d.d, d.s) if x not in SUPPLIES}
        driven = sorted(n for n in nodes if n in gate_nodes)
        if len(driven) != 1:
            raise CrellError(f"{where}: stage with nodes {sorted(nodes)} drives {len(driven)} gate/output nodes; "
                             "only static CMOS stages with one output are supported")
        node = driven[0]
        for d in devs:
            rail = GROUND if d.polarity == "n" else POWER
            if {d.d, d.s} & set(SUPPLIES) - {rail}:
                raise CrellError(f"{cell.path}:{d.line}: {d.polarity}fet {d.name} connects to the wrong rail")
        nets = {}
        for pol, rail, what in (("n", GROUND, "pull-down"), ("p", POWER, "pull-up")):
            part = [d for d in devs if d.polarity == pol]
            if not part:
                raise CrellError(f"{where}: node {node} has no {what}")
            nets[pol] = _expr(tree.network(part, node, rail, where))
        out.append(Stage(node, nets["n"], nets["p"], devs))
    _complementary(cell, out, where)
    return out


def _complementary(cell: Cell, stages_: list[Stage], where: str) -> None:
    """Exactly one network of each stage conducts in every state its gates can take.  A gate
    driven by another stage is that stage's function of the cell's inputs (the kit's mux2i_1
    drives half its output stage from S's inverse, `a_283_205#`), so the check runs over the
    cell's input states; a gate on a feedback loop, or driven by nothing, stays free."""
    by_node = {s.node: s for s in stages_}
    done: dict[str, Expr] = {}

    def resolve(node: str, seen: tuple) -> Expr | None:
        if node in cell.inputs or node not in by_node or node in seen:
            return None                             # free: an input, undriven, or a loop
        if node not in done:
            f = by_node[node].function
            m = {n: resolve(n, seen + (node,)) for n in f.vars()}
            done[node] = f.subst({n: e for n, e in m.items() if e is not None})
        return done[node]

    for st in stages_:
        m = {n: e for n in st.pull_down.vars() | st.pull_up.vars() if (e := resolve(n, (st.node,))) is not None}
        down, up = st.pull_down.subst(m), st.pull_up.subst(m)
        names = sorted(down.vars() | up.vars())
        for bits in itertools.product((False, True), repeat=len(names)):
            v = dict(zip(names, bits))
            if down.eval(v) == up.eval(v):
                state = "".join("1" if b else "0" for b in bits)
                what = "both conduct" if down.eval(v) else "neither conducts"
                raise CrellError(f"{where}: pull-up and pull-down of {st.node} are not complementary: "
                                 f"{what} at {' '.join(names)}={state}")


def function(cell: Cell) -> Expr:
    """The output pin's function in the cell's inputs."""
    by_node = {s.node: s for s in stages(cell)}
    done: dict[str, Expr] = {}

    def resolve(node: str, seen: tuple) -> Expr:
        if node in cell.inputs:
            return var(node)
        if node in seen:
            raise CrellError(f"{cell.path}:{cell.line} ({cell.name}): feedback loop through {node}; "
                             "sequential cells are not supported")
        if node not in by_node:
            raise CrellError(f"{cell.path}:{cell.line} ({cell.name}): gate node {node} is not driven")
        if node not in done:
            f = by_node[node].function
            done[node] = f.subst({n: resolve(n, seen + (node,)) for n in f.vars()})
        return done[node]

    return resolve(cell.output, ())


def truth_table(f: Expr, inputs: list[str]) -> dict[str, bool]:
    """State string (bits in `inputs` order) -> output value."""
    return {"".join("1" if b else "0" for b in bits): f.eval(dict(zip(inputs, bits)))
            for bits in itertools.product((False, True), repeat=len(inputs))}
