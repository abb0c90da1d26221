"""Reordering rules ('Transistor and pin reordering', Sec. 3-4) as predictions, to be scored against every order.

A rule gives each block of a non-conducting series chain of an off-state network
(crell.orders.blocks) a key; the rule's order is the chain sorted by key from the output
side (the top of a PDN, the bottom of a PUN: 'Transistor and pin reordering', Sec. 3 puts the CBs above the NCBs in a
PDN and below them in a PUN, on the output side in both).  Equal keys are a tie: the rule
leaves those blocks in any order.  An order of the cell follows a rule in a state when
every such chain of every stage's off network is sorted by the rule's keys.

- `bindings`: all CBs on the output side of the NCBs, nothing more ('Transistor and pin reordering', Sec. 3 pin
  reordering; the earlier input and transistor reordering rule that 'Transistor and pin
  reordering' cites, Sec. 4.3: Algorithm 3 step 2).
- `alg3`: Algorithm 3: the bindings, then Algorithm 1 in the CBB (CB_case 1 above CB_case 2;
  case 1 by CT W/L descending from the top; case 2 by NCT W/L descending from the bottom)
  and Algorithm 2 in the NCBB (m NCBs: m < n by W/L descending from the top, for ISUB;
  else ascending, for IRG), with the switch-over count n per network device.
- `placed`: the family the kit's rule is chosen from (crell.orders.score): the CBs on the
  output or the rail side, the NCBs by W/L descending, ascending, free, or by Algorithm 2
  with the n given, from the output side, the CBs by Algorithm 1 or free; chosen per network
  device (its model; a model not given falls back to its polarity's entry, 'n' or 'p').
"""
from __future__ import annotations

from dataclasses import dataclass

from ..netlist import tree
from .blocks import Block, chains

INF = None          # n not reached for any m measured: Algorithm 2 always sorts for ISUB


def key_alg1(b: Block) -> tuple:
    """Algorithm 1 ('Transistor and pin reordering', Sec. 4.1): a CB's position key within the CBB, from the top."""
    return (0, -b.wl_ct) if b.case == 1 else (1, b.wl_nct)


def key_alg2(b: Block, m: int, n) -> tuple:
    """Algorithm 2 ('Transistor and pin reordering', Sec. 4.2): an NCB's position key within the NCBB, from the top."""
    return (-b.wl_nct,) if (n is INF or m < n) else (b.wl_nct,)


@dataclass(frozen=True)
class Placement:
    """One member of the `placed` family: where the CBs go and how each binding is sorted."""
    cb_side: str        # 'output' | 'rail'
    ncb_sort: str       # 'desc' | 'asc' | 'free' | 'alg2' (W/L from the output side; alg2: by m and n)
    cb_sort: str        # 'alg1' | 'free'

    @property
    def name(self) -> str:
        ncb = "by Algorithm 2 with the total's n" if self.ncb_sort == "alg2" else self.ncb_sort
        return f"CBs at the {self.cb_side}, NCBs {ncb}, CBs {self.cb_sort}"

    def key(self, b: Block, m: int = 0, n=INF) -> tuple:
        if b.conducting:
            return (0 if self.cb_side == "output" else 1,) + (key_alg1(b) if self.cb_sort == "alg1" else ())
        w = key_alg2(b, m, n)[0] if self.ncb_sort == "alg2" else \
            {"desc": -b.wl_nct, "asc": b.wl_nct, "free": 0.0}[self.ncb_sort]
        return (1 if self.cb_side == "output" else 0, w)


# closest to Algorithm 3 of 'Transistor and pin reordering' (Sec. 4.3) first (a tie in the
# forming goes to the earlier member)
PLACEMENTS = [Placement(s, q, c) for s in ("output", "rail") for q in ("alg2", "desc", "asc", "free")
              for c in ("alg1", "free")]


@dataclass(frozen=True)
class Rule:
    name: str
    what: str                       # one line: what the rule does, and where it comes from
    kind: str                       # 'bindings' | 'alg3' | 'placed'
    n: tuple = ()                   # alg3, placed 'alg2': ((device model, n or None), ...)
    placement: tuple = ()           # placed: ((device model or 'n' / 'p', Placement), ...)

    def n_for(self, models: set[str]):
        """The switch-over count for a network of `models` (the smallest, if several)."""
        got = dict(self.n)
        finite = [got[m] for m in models if got.get(m) is not None]
        return min(finite) if finite else INF

    def placed(self, polarity: str, models: set[str]) -> Placement:
        """The member this rule uses for a network of `models`."""
        got = dict(self.placement)
        for k in sorted(models) + [polarity]:
            if k in got:
                return got[k]
        raise KeyError(f"rule {self.name}: no placement for {', '.join(sorted(models))}")

    def key(self, b: Block, m: int, polarity: str, models: set[str]) -> tuple:
        if self.kind == "bindings":
            return (0,) if b.conducting else (1,)
        if self.kind == "alg3":
            return (0,) + key_alg1(b) if b.conducting else (1,) + key_alg2(b, m, self.n_for(models))
        return self.placed(polarity, models).key(b, m, self.n_for(models))


def _polarity(t) -> str:
    return t.devices()[0].polarity


def chain_keys(rule: Rule, t, is_on) -> list[tuple[object, list[tuple]]]:
    """For each non-conducting series chain in network `t`: (the chain, its blocks' keys from
    the output side)."""
    pol, models = _polarity(t), {d.model for d in t.devices()}
    out = []
    for node, blocks in chains(t, is_on):
        m = sum(1 for b in blocks if not b.conducting)
        out.append((node, [rule.key(b, m, pol, models) for b in blocks]))
    return out


def sorted_by(rule: Rule, blocks: list[Block], polarity: str, models: set[str]) -> bool:
    """One chain's blocks (from the output side) in the rule's order."""
    m = sum(1 for b in blocks if not b.conducting)
    ks = [rule.key(b, m, polarity, models) for b in blocks]
    return all(a <= b for a, b in zip(ks, ks[1:]))


def follows(rule: Rule, t, is_on) -> bool:
    """Every non-conducting chain of network `t` sorted by the rule's keys."""
    pol, models = _polarity(t), {d.model for d in t.devices()}
    return all(sorted_by(rule, blocks, pol, models) for _, blocks in chains(t, is_on))


def sorted_text(rule: Rule, t, is_on) -> str:
    """The network as the rule builds it, by gate names from the output; blocks the rule
    leaves in either order joined by '~' ('A~B'), others by '-'."""
    keys = {id(node): ks for node, ks in chain_keys(rule, t, is_on)}

    def walk(x, inner: bool) -> str:
        if isinstance(x, tree.Leaf):
            return x.device.g
        if isinstance(x, tree.Parallel):
            return "(" + "|".join(walk(y, True) for y in x.items) + ")"
        ks = keys.get(id(x))
        if ks is None:
            s = "-".join(walk(y, True) for y in x.items)
        else:
            items = sorted(zip(ks, range(len(ks)), x.items), key=lambda z: (z[0], z[1]))
            s = walk(items[0][2], True)
            for (k0, _, _), (k, _, y) in zip(items, items[1:]):
                s += ("~" if k == k0 else "-") + walk(y, True)
        return f"({s})" if inner else s
    return walk(t, False)
