"""Conducting and non-conducting blocks and their bindings in an off-state network ('Transistor and pin reordering', Sec. 4,
Figs. 6-9).

In one input state, each stage has one network that conducts and one that does not: the
off-state network (OSN).  Every series chain of the OSN that does not conduct is a stack;
its elements (crell.netlist.tree: a device, or a parallel group moving as one block) are
its blocks.  A block conducts (CB) if some path through it is on, else it is a
non-conducting block (NCB).  A device is on when its gate, read from the state's .op node
voltages, is at the full level away from its body rail (crell.states.steady's FULL).

Widths as in the simplified formation of 'Transistor and pin reordering' (Sec. 4.1,
Fig. 9(b)): parallel devices of one gate state merge into one of summed W/L; a series path's W/L is the harmonic sum.  A CB
carries the W/L of its conducting part (CB-CT) and of its non-conducting part (CB-NCT);
CB_case 1 has no NCT, CB_case 2 has both.  An NCB carries its whole W/L.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import CrellError
from ..netlist import tree
from ..states.steady import FULL


def on(polarity: str, vg: float, vdd: float) -> bool:
    """A device conducts when its gate is at the full level of the rail away from its body,
    and does not when at its body's; a gate at neither is an error (static CMOS gates are
    driven rail to rail; crell.states.steady.classify flags the same device)."""
    u = vg if polarity == "n" else vdd - vg
    if u >= (1 - FULL) * vdd:
        return True
    if u <= FULL * vdd:
        return False
    raise CrellError(f"{polarity}fet gate at {vg:.4g} V is at no full logic level")


def conducts(t, is_on) -> bool:
    if isinstance(t, tree.Leaf):
        return is_on(t.device)
    if isinstance(t, tree.Series):
        return all(conducts(x, is_on) for x in t.items)
    return any(conducts(x, is_on) for x in t.items)


def wl(t) -> float:
    """Effective W/L of a subtree taken whole: parallel summed, series harmonic."""
    if isinstance(t, tree.Leaf):
        return t.device.w / t.device.params["l"]        # w x m: an m-fold device is m in parallel
    if isinstance(t, tree.Series):
        return 1.0 / sum(1.0 / wl(x) for x in t.items)
    return sum(wl(x) for x in t.items)


@dataclass(frozen=True)
class Block:
    text: str               # gates, as crell.netlist.tree.text writes them
    conducting: bool
    wl_ct: float            # CB: W/L of its conducting branches; NCB: 0
    wl_nct: float           # CB: W/L of its non-conducting branches; NCB: its whole W/L

    @property
    def case(self) -> int:
        """CB_case 1 (conducting only) or 2 (with a non-conducting transistor); 0 for an NCB."""
        return 0 if not self.conducting else (1 if self.wl_nct == 0 else 2)

    def describe(self) -> str:
        if not self.conducting:
            return f"NCB {self.text} W/L {self.wl_nct:.3g}"
        return f"CB{self.case} {self.text} CT {self.wl_ct:.3g}" + (f" NCT {self.wl_nct:.3g}" if self.wl_nct else "")


def block(t, is_on) -> Block:
    branches = t.items if isinstance(t, tree.Parallel) else (t,)
    ct = [b for b in branches if conducts(b, is_on)]
    nct = [b for b in branches if not conducts(b, is_on)]
    r = lambda x: float(f"{x:.6g}")
    if ct:
        return Block(tree.text(t), True, r(sum(wl(b) for b in ct)), r(sum(wl(b) for b in nct)))
    return Block(tree.text(t), False, 0.0, r(wl(t)))


def chains(t, is_on):
    """Every non-conducting series chain in `t`, outermost first: (Series node, its blocks
    from the output side)."""
    out = []
    if isinstance(t, tree.Series):
        if not conducts(t, is_on):
            out.append((t, [block(x, is_on) for x in t.items]))
    if not isinstance(t, tree.Leaf):
        for x in t.items:
            out.extend(chains(x, is_on))
    return out


def bindings(blocks: list[Block]) -> str:
    """'CBB [..] | NCBB [..]' as the chain stands (from the output side)."""
    cbb = [b.describe() for b in blocks if b.conducting]
    ncbb = [b.describe() for b in blocks if not b.conducting]
    return f"CBB [{'; '.join(cbb)}] NCBB [{'; '.join(ncbb)}]"
