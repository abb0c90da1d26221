"""The steady-state classifier (crell.states.steady) against 'Transistor and pin reordering', Sec. 2.1 Fig. 1, Sec. 3 Fig. 2 and
Table 2: bias voltages set in the test for each state, fresh device-bench runs of the project's
cells, a single-device deck per state written in the test, planted faults, and a family-level margin guard.

Every expected label here is worked out from Fig. 1's definitions, step by step in the comments (gate on/off; D and S
near the body rail, or far from it: full at the rail or weak, a threshold short), never by
running the classifier."""
from __future__ import annotations

from string import Template

import pytest

from crell.benches.devices import measure_devices_run
from crell.benches.ngspice import printed, run
from crell.char import load_cells, models_line
from crell.corner import Corner
from crell.orders.blocks import on
from crell.states import steady
from crell.states.steady import classify

from conftest import CASES

VDD = 1.8
W1, W0 = VDD - 0.35, 0.35       # a weak 1 (passed by an on nfet) and a weak 0 (passed by an on pfet)
STATE = {"SLEAST": "S1", "SGATE": "S2", "SSUB1": "S3", "SSUB2": "S3", "SLG": "S4", "SRG": "S5"}

# Fig. 1's definitions applied to each bias, (G, D, S); nfet body 0, pfet body VDD (each pfet row the nfet row mirrored)
BIAS = {
    "n": {"SLEAST": (0, 0.05, 0),       # S1N: off, D an inner node between off devices, S ground
          "SGATE": (VDD, 0, 0),         # S2N: on, D and S at ground
          "SSUB2": (0, VDD, 0),         # S3N: off, D the output at full VDD, S at ground
          "SSUB1": (0, W1, 0),          # S3N: off, D a weak 1 (an on nfet above it), S at ground
          "SLG": (VDD, VDD, W1),        # S4N: on, D at VDD, S a threshold lower
          "SRG": (0, VDD, W1)},         # S5N: off, D at VDD, S a weak 1 (beside an on device)
    "p": {"SLEAST": (VDD, VDD - 0.05, VDD),
          "SGATE": (0, VDD, VDD),
          "SSUB2": (VDD, 0, VDD),
          "SSUB1": (VDD, W0, VDD),
          "SLG": (0, 0, W0),
          "SRG": (VDD, 0, W0)},
}
RAIL = {"n": 0.0, "p": VDD}


def lab(pol, g, d, s, b=None, vdd=VDD):
    return classify(pol, g, d, s, RAIL[pol] if b is None else b, vdd).label


def labels(ops, st, names=None):
    return {n: lab(d.polarity, d.vg, d.vd, d.vs, d.vb) for n, d in ops[st].devices.items()
            if names is None or n in names}


# ---- 1. pure unit cases ----------------------------------------------------------------------
@pytest.mark.parametrize("pol", "np")
@pytest.mark.parametrize("want", list(STATE))
def test_fig1_states(pol, want):
    st = classify(pol, *BIAS[pol][want], RAIL[pol], VDD)
    assert st.label == want and st.state == STATE[want]
    assert steady.label(pol, st) == f"{STATE[want]}{pol.upper()} ({want})"


def test_full_levels_and_the_subs():
    # S1/S4/S5 at full levels; SSUB1 vs SSUB2 decided by the far end alone, D or S
    assert lab("n", 0, 0, 0) == "SLEAST" and lab("p", VDD, VDD, VDD) == "SLEAST"
    assert lab("n", VDD, VDD, VDD) == "SLG" and lab("p", 0, 0, 0) == "SLG"
    assert lab("n", 0, VDD, VDD) == "SRG" and lab("p", VDD, 0, 0) == "SRG"
    assert lab("n", 0, 0.1, VDD) == "SSUB2" and lab("n", 0, 0.1, W1) == "SSUB1"
    assert lab("p", VDD, VDD - 0.1, 0) == "SSUB2" and lab("p", VDD, VDD - 0.1, W0) == "SSUB1"


@pytest.mark.parametrize("pol, g, d, s, b, why", [
    ("n", 0, VDD / 2, 0, 0, "drain"),           # drain at VDD/2: no logic level
    ("n", 0, VDD, VDD / 2, 0, "source"),
    ("n", VDD, VDD, 0, 0, "conducting"),        # on, one end far, one near: the swing across a conductor
    ("n", VDD, W1, 0, 0, "conducting"),
    ("n", VDD / 2, VDD, 0, 0, "gate"),          # gate not at a full level
    ("n", 0.3, 0, 0, 0, "gate"),
    ("n", VDD - 0.3, VDD, VDD, 0, "gate"),
    ("n", 0, VDD, 0, 0.3, "body"),              # body off its rail
    ("p", VDD, VDD / 2, VDD, VDD, "drain"),
    ("p", VDD, 0, VDD / 2, VDD, "source"),
    ("p", 0, 0, VDD, VDD, "conducting"),
    ("p", 0, W0, VDD, VDD, "conducting"),
    ("p", VDD / 2, 0, VDD, VDD, "gate"),
    ("p", VDD - 0.3, VDD, VDD, VDD, "gate"),
    ("p", 0.3, 0, 0, VDD, "gate"),
    ("p", VDD, 0, VDD, VDD - 0.3, "body"),
])
def test_fits_no_state(pol, g, d, s, b, why):
    st = classify(pol, g, d, s, b, VDD)
    assert (st.label, st.state, st.sub) == ("none", "", "") and why in st.why, st
    assert steady.label(pol, st) == "none"


EPS = 1e-3
# the boundaries in volts at VDD = 1.8, written out (not read from the module) so a changed
# constant fails: NEAR = 1/3 -> 0.6 and 1.2 V, FULL = 0.05 -> 0.09 and 1.71 V, BODY = 0.01 -> 18 mV
EDGES = [  # (varied terminal, its u, the other terminals (nfet view), label just below, just above)
    ("d", 0.6, dict(g=0, s=0), "SLEAST", "none"),       # off, S at the rail: D near, then no level
    ("d", 1.2, dict(g=0, s=0), "none", "SSUB1"),        # ... no level, then far (weak)
    ("d", 1.71, dict(g=0, s=0), "SSUB1", "SSUB2"),      # ... weak, then full
    ("g", 0.09, dict(d=VDD, s=0), "SSUB2", "none"),     # off only within 0.09 V of the body rail
    ("g", 1.71, dict(d=0, s=0), "none", "SGATE"),       # on only within 0.09 V of the other rail
    ("b", 0.018, dict(g=0, d=VDD, s=0), "SSUB2", "none"),   # body within 18 mV of its rail
]


@pytest.mark.parametrize("pol", "np")
@pytest.mark.parametrize("term, u, rest, below, above", EDGES)
def test_boundaries(pol, term, u, rest, below, above):
    got = []
    for x in (u - EPS, u + EPS):
        v = {"b": 0.0, **rest, term: x}
        m = {k: (w if pol == "n" else VDD - w) for k, w in v.items()}     # mirrored for the pfet
        got.append(lab(pol, m["g"], m["d"], m["s"], m["b"]))
    assert got == [below, above], f"{pol} {term} at {u} V -/+ {EPS} V"


# ---- 2. real .op runs of the project's cells (device bench, fresh runs) -----------------------
@pytest.fixture(scope="module")
def bench(kit, fresh_cache):
    got = {}

    def at(name, temp=25.0):
        if (name, temp) not in got:
            cell = load_cells(kit, [CASES / f"{name}.spice"])[0]
            ops, r = measure_devices_run(cell, Corner("tt", VDD, temp), models_line(kit, [cell]))
            assert r.fresh and r.cpu > 0, f"{name} {temp} C: not a fresh run"
            assert cell.inputs == list("ABC"[:len(cell.inputs)]), cell.inputs   # '10' is A=1, B=0
            got[name, temp] = ops
        return got[name, temp]
    return at


NAND2 = {
    # A=1, B=0 (Fig. 2(a), "10"): MNA, on and on top, passes Y = VDD down to n1 a threshold short:
    # on with D full and S weak -> SLG.  MNB, off below it: D = n1 weak, S ground -> SSUB1.
    # MPA: gate 1, off, D = Y = S = VDD -> SLEAST.  MPB: gate 0, on, D = S = VDD -> SGATE.
    "10": {"MNA": "SLG", "MNB": "SSUB1", "MPA": "SLEAST", "MPB": "SGATE"},
    # A=0, B=1 ("01"): MNB, on below, pulls n1 to ground: D = S = 0 -> SGATE.  MNA, off above it:
    # D = Y full VDD, S = n1 at ground -> SSUB2.  MPA on at VDD -> SGATE; MPB off at VDD -> SLEAST.
    "01": {"MNA": "SSUB2", "MNB": "SGATE", "MPA": "SGATE", "MPB": "SLEAST"},
}


def test_nand2_fig2a(bench):
    ops = bench("crell_nand2")
    for st, want in NAND2.items():
        assert labels(ops, st) == want, st
    n1_10, n1_01 = ops["10"].nodes["n1"], ops["01"].nodes["n1"]
    assert steady.level(n1_10, VDD) == "weak" and steady.level(n1_01, VDD) == "near", (n1_10, n1_01)
    # Sec. 3: SSUB2's VDS is about a threshold above SSUB1's
    sub2, sub1 = ops["01"].devices["MNA"], ops["10"].devices["MNB"]
    dv = (sub2.vd - sub2.vs) - (sub1.vd - sub1.vs)
    assert 0.2 < dv < 0.5, dv


# OAI21, Y = !(A&(B|C)).  Type 1 (crell_oai21_t1): MNB || MNC on top (Y to n1), MNA below (n1 to
# ground).  Type 2 (crell_oai21_t2, and crell_oai21, its reference order): MNA on top, MNB || MNC below.
# Table 2's PDN rows (off-state pull-down, Y = VDD): 001, 010, 011, 100.
PDN = {
    "t1": {
        # C on above: passes Y to n1 weak -> C SLG; B off with D = Y, S = n1 both far -> SRG;
        # A off below: D = n1 weak, S ground -> SSUB1
        "001": {"MNA": "SSUB1", "MNB": "SRG", "MNC": "SLG"},
        # B and C exchanged.  Table 2 as extracted gives B SRG, C SLG here (the 001 entries): by the
        # B||C symmetry and the circuit it is B SLG, C SRG; its A entry (SSUB1) agrees
        "010": {"MNA": "SSUB1", "MNB": "SLG", "MNC": "SRG"},
        # B and C on above, both ends far -> SLG; A off below a weak n1 -> SSUB1
        "011": {"MNA": "SSUB1", "MNB": "SLG", "MNC": "SLG"},
        # A on below pulls n1 to ground: D = S = 0 -> SGATE; B, C off, D = Y full, S = n1 0 -> SSUB2
        "100": {"MNA": "SGATE", "MNB": "SSUB2", "MNC": "SSUB2"},
    },
    "t2": {
        # C on below pulls n1 to 0 -> SGATE; B off with D = n1 = 0 = S -> SLEAST; A off above, D = Y
        # full, S = n1 0 -> SSUB2
        "001": {"MNA": "SSUB2", "MNB": "SLEAST", "MNC": "SGATE"},
        "010": {"MNA": "SSUB2", "MNB": "SGATE", "MNC": "SLEAST"},       # B and C exchanged
        "011": {"MNA": "SSUB2", "MNB": "SGATE", "MNC": "SGATE"},        # both on below at 0
        # A on above passes Y to n1 weak -> SLG; B, C off, D = n1 weak, S ground -> SSUB1
        "100": {"MNA": "SLG", "MNB": "SSUB1", "MNC": "SSUB1"},
    },
}
# Table 2's PUN rows (off-state pull-up, Y = 0), both types: MPA (Y to VPWR) || MPB (Y to p1) in
# series with MPC (p1 to VPWR).  Table 2 gives 101: (A, B, C) = (SSUB2, SGATE, SSUB2) and 110:
# (SSUB2, SSUB1, SLG): those fit a pull-up with C next to Y; here B is, so B and C swap entries
# (A agrees in both).
PUN = {
    # A off: D = Y full 0, S = VPWR -> SSUB2.  B on next to Y passes 0 to p1 a threshold short
    # (weak) -> SLG.  C off: D = p1 weak, S = VPWR -> SSUB1
    "101": {"MPA": "SSUB2", "MPB": "SLG", "MPC": "SSUB1"},
    # C on at VPWR holds p1 at VDD: D = S = VDD -> SGATE.  B off: D = Y full 0, S = p1 VDD -> SSUB2
    "110": {"MPA": "SSUB2", "MPB": "SSUB2", "MPC": "SGATE"},
}
# Table 2 (as extracted) agrees entry for entry on every A entry and on B, C of 001, 011, 100 for
# both types and of 010 Type 2; only 010 Type 1 (B, C) disagrees, see above.


@pytest.mark.parametrize("name, kind", [("crell_oai21_t1", "t1"), ("crell_oai21_t2", "t2"), ("crell_oai21", "t2")])
def test_oai21_table2(bench, name, kind):
    ops = bench(name)
    for st, want in PDN[kind].items():
        assert labels(ops, st, want) == want, f"{name} PDN {st}"
    for st, want in PUN.items():
        assert labels(ops, st, want) == want, f"{name} PUN {st}"
    # Sec. 3.1: Type 1 shows SSUB2 and SGATE only in 100, Type 2 everywhere but 100
    worst = {st for st in PDN[kind] if {"SSUB2", "SGATE"} & set(labels(ops, st, PDN[kind][st]).values())}
    assert worst == ({"100"} if kind == "t1" else {"001", "010", "011"}), worst


# ---- 3. one single-device deck per state kind, written in the test -------------------------------------
@pytest.mark.parametrize("want", list(STATE))
def test_single_device_deck(kit, fresh_cache, want):
    (gn, dn, sn), (gp, dp, sp) = BIAS["n"][want], BIAS["p"][want]
    deck = Template((CASES / "steady_states.sp").read_text()).substitute(
        models=f".include {kit.trimmed_lib({'sky130_fd_pr__nfet_01v8', 'sky130_fd_pr__pfet_01v8'})}",
        temp="25", state=want, gn=gn, dn=dn, sn=sn, bn=0, gp=gp, dp=dp, sp=sp, bp=VDD)
    r = run(deck, f"steady deck {want}")
    assert r.fresh, "not a fresh run"
    v = printed(r.out)
    for pol, sign, model in (("n", 1, "nfet"), ("p", -1, "pfet")):
        node = {t: v[f"v({t}{pol})"] for t in "gdsb"}
        # the device's own view (BSIM4 stores type * V): rebuild G, D, B from its source
        dev = {k: v[f"@m.x{pol}.msky130_fd_pr__{model}_01v8[v{k}s]"] * sign for k in "gdb"}
        term = {"s": node["s"], **{k: node["s"] + x for k, x in dev.items()}}
        assert all(abs(term[t] - node[t]) < 1e-5 for t in "gdsb"), (pol, term, node)
        assert lab(pol, term["g"], term["d"], term["s"], term["b"]) == want, (pol, term)


# ---- 4. planted faults and a family-level guard ----------------------------------------------
def _hand_cases():
    return [(pol, *gds, RAIL[pol]) for pol in "np" for gds in BIAS[pol].values()]


def _bench_cases(bench):
    return [(d.polarity, d.vg, d.vd, d.vs, d.vb) for name in ("crell_nand2", "crell_oai21_t1", "crell_oai21_t2")
            for op in bench(name).values() for d in op.devices.values()]


def test_drain_source_swap_keeps_the_state(bench):
    cases = _hand_cases() + _bench_cases(bench)
    assert len(cases) > 100
    for pol, g, d, s, b in cases:
        a, z = classify(pol, g, d, s, b, VDD), classify(pol, g, s, d, b, VDD)
        assert (a.state, a.sub) == (z.state, z.sub) and a.state, (pol, g, d, s, b, a, z)


def test_polarity_mixup_changes_the_label(bench):
    cases = _hand_cases() + _bench_cases(bench)
    for pol, g, d, s, b in cases:
        other = "p" if pol == "n" else "n"
        right = lab(pol, g, d, s, b)
        assert right != "none"
        # read as the other polarity: with the real body (caught by the body check) and with the
        # body moved to the other polarity's rail too (caught by the gate/level reading)
        assert lab(other, g, d, s, b) != right and lab(other, g, d, s, RAIL[other]) != right, (pol, g, d, s)


@pytest.mark.parametrize("temp", (25.0, 125.0))
@pytest.mark.parametrize("name", ("crell_nand3", "crell_nor3_hvt"))
def test_family_levels_sit_in_the_gaps(bench, name, temp):
    """Every device of every state fits a state; every D/S level is >= 0.05 VDD from the NEAR
    boundaries and from the FULL one (a full level, which can sit at most FULL*VDD = 0.05 VDD inside
    it, must be within 0.01 VDD of its rail: >= 0.04 VDD inside)."""
    near, far, full = steady.NEAR * VDD, (1 - steady.NEAR) * VDD, (1 - steady.FULL) * VDD
    margins, full_margins, levels = [], [], []
    for st, op in bench(name, temp).items():
        for d in op.devices.values():
            s = classify(d.polarity, d.vg, d.vd, d.vs, d.vb, VDD)
            assert s.state, f"{name} {temp} C {st} {d.name}: {s.why}"
            assert on(d.polarity, d.vg, VDD) == (s.state in ("S2", "S4")), f"{name} {st} {d.name}"
            for t, x in (("D", d.vd), ("S", d.vs)):
                u = x if d.polarity == "n" else VDD - x
                where = f"{st} {d.name} {t} at {x:.4f} V"
                levels.append((u, where))
                if u >= full:
                    full_margins.append(((u - full) / VDD, where))
                else:
                    margins.append((min(abs(u - e) for e in (near, far, full)) / VDD, where))
    m, fm = min(margins), min(full_margins)
    ups = [u for u, _ in levels]
    nearest = [u for u in ups if u < near]                      # at the body rail's side
    weak = [VDD - u for u in ups if near <= u < full]           # short of the other rail
    print(f"\nFIGURE levels {name} {temp:g} C: near the body rail within {max(nearest):.3f} V, "
          f"weak {min(weak, default=float('nan')):.3f}-{max(weak, default=float('nan')):.3f} V short of the "
          f"other rail ({len(weak)}), full within {max(VDD - u for u in ups if u >= full) * 1e3:.2f} mV; "
          f"closest to a band {m[0]:.3f} VDD, full {fm[0]:.3f} VDD")
    assert m[0] >= 0.05 and fm[0] >= 0.04, \
        f"{name} {temp} C: closest non-full level {m[0]:.4f} VDD ({m[1]}), closest full {fm[0]:.4f} VDD ({fm[1]})"
