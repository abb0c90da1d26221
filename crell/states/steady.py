"""The five steady states of a device ('Transistor and pin reordering', Sec. 2.1, Fig. 1), decided from its .op voltages.

Each terminal's voltage is first read as a level, measured from the device's body rail
(`u` = v for an nfet, VDD - v for a pfet, so the p states mirror the n states):

- near: u <= NEAR * VDD (the body's own rail, or an inner stack node between off devices,
  which the stack effect lifts by tens of mV);
- far: u >= (1 - NEAR) * VDD (the other rail), `full` within FULL * VDD of it, else `weak`:
  a level passed through a conducting device, one threshold (plus body effect) short of the
  rail ('Transistor and pin reordering', Sec. 3: "close to full logic values");
- between the two: no logic level; the device fits no state and is flagged.

A gate must be at a full level and the body at its rail.  Then ('Transistor and pin reordering', Fig. 1, n; p mirrored):

    gate off, D and S near          S1  SLEAST  least leakage
    gate on,  D and S near          S2  SGATE   most gate leakage (full gate-channel voltage)
    gate off, one far, one near     S3  SSUB    subthreshold (+ reverse gate at the far end);
                                                SSUB2 if the far end is full, SSUB1 if weak
                                                ('Transistor and pin reordering', Sec. 3, Fig. 2: VDS a threshold lower)
    gate on,  D and S far           S4  SLG     least gate leakage
    gate off, D and S far           S5  SRG     reverse gate leakage
    gate on,  one far, one near     --  a conducting device with the swing across it: none

NEAR and FULL sit in the gaps of the measured node voltages: in the NAND3 and the NOR3 hvt,
every state at 25 and 125 C (tests/test_steady.py's `FIGURE levels` in the README's second
command at f8ee0d9, 2026-12-17: the README's run T), an inner node between off devices lies
within 0.076 V of its body rail; a far level passed through a conducting device lies 0.255 to
0.404 V short of its rail, a full one within 1.3 mV.
"""
from __future__ import annotations

from dataclasses import dataclass

NEAR = 1 / 3        # near a rail: within VDD/3 of it (0.6 V at 1.8 V)
FULL = 0.05         # a full level: within 0.05 VDD (90 mV at 1.8 V) of the rail
BODY = 0.01         # the body must sit within 1 % of VDD of its rail

NAMES = {"S1": "SLEAST", "S2": "SGATE", "S3": "SSUB", "S4": "SLG", "S5": "SRG"}


@dataclass(frozen=True)
class Steady:
    state: str          # 'S1'..'S5', or '' when the device fits no state
    sub: str            # 'SSUB1' | 'SSUB2' for S3, else ''
    why: str = ""       # why it fits no state

    @property
    def label(self) -> str:
        """The name in 'Transistor and pin reordering' (Sec. 2.1; SSUB1/2: Sec. 3): 'SSUB1',
        'SLG', ..., or 'none' (label() adds S3N/S4P)."""
        return self.sub or NAMES.get(self.state, "none")


def level(u: float, vdd: float) -> str:
    """'near', 'weak' (far but short of the rail), 'full' (far, at the rail) or 'mid'."""
    if u <= NEAR * vdd:
        return "near"
    if u >= (1 - NEAR) * vdd:
        return "full" if u >= (1 - FULL) * vdd else "weak"
    return "mid"


def classify(polarity: str, vg: float, vd: float, vs: float, vb: float, vdd: float) -> Steady:
    """The steady state of an nfet ('n') or pfet ('p') from its terminal voltages."""
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity {polarity!r}: 'n' or 'p'")
    u = (lambda v: v) if polarity == "n" else (lambda v: vdd - v)
    if abs(u(vb)) > BODY * vdd:
        return Steady("", "", f"body at {vb:.3g} V, not at its rail")
    g = level(u(vg), vdd)
    if g not in ("near", "full") or (g == "near" and u(vg) > FULL * vdd):
        return Steady("", "", f"gate at {vg:.3g} V is not a full logic level")
    on = g == "full"
    ld, ls = level(u(vd), vdd), level(u(vs), vdd)
    if "mid" in (ld, ls):
        return Steady("", "", f"{'drain' if ld == 'mid' else 'source'} at {vd if ld == 'mid' else vs:.3g} V is "
                              f"within {NEAR:.2g} VDD of neither rail")
    far = [x for x in (ld, ls) if x != "near"]
    if on:
        if not far:
            return Steady("S2", "")
        if len(far) == 2:
            return Steady("S4", "")
        return Steady("", "", "conducting with one end near and one far from its body rail")
    if not far:
        return Steady("S1", "")
    if len(far) == 2:
        return Steady("S5", "")
    return Steady("S3", "SSUB2" if far[0] == "full" else "SSUB1")


def label(polarity: str, st: Steady) -> str:
    """As 'Transistor and pin reordering' writes it (Sec. 2.1, Sec. 3): 'S3N (SSUB1)',
    'S4P (SLG)', 'none'."""
    if not st.state:
        return "none"
    return f"{st.state}{polarity.upper()} ({st.sub or NAMES[st.state]})"
