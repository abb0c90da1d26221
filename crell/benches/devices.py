"""Device bench: every device's terminal voltages and BSIM4 operating-point currents in every
input state of a cell, from one .op per state ('Transistor and pin reordering', Sec. 2.1: the steady state of a device is
decided by its gate, drain, source and body voltages; crell.states.steady classifies them).

Per device, BSIM4's own operating-point values split its current by mechanism:
channel `id` (subthreshold in an off device), junctions `ibd`/`ibs`, GIDL/GISL `igidl`/`igisl`,
gate tunnelling `igs`/`igd`/`igb`/`igcs`/`igcd` (all exactly 0 in the kit's models:
igcmod = igbmod = 0), impact ionisation `isub`.  The same convergence rules as the leakage
bench hold (a failed or fallen-back .op is an error naming cell, state and deck).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cachekey import code_key
from ..corner import Corner
from ..netlist.parse import GROUND, POWER, Cell, Device
from ..states.states import all_states
from .leakage import StateError, cell_state, sources, state_values
from ..kit import cache_dir, keep, kept
from .ngspice import NO_OPTRAN, Run, blocks_by, deck_path, keep_failed, run, template

OP_VALUES = ("id", "ibd", "ibs", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "isub", "vth")
RAILS = (POWER, GROUND, "VPB", "VNB")


@dataclass(frozen=True)
class DeviceOp:
    """One device in one state: terminal voltages (V) and BSIM4 currents (A, ngspice's signs:
    `id` into the drain, `ibd`/`ibs` from the body into the drain/source junction)."""
    name: str
    polarity: str           # 'n' | 'p'
    wl: float               # W/L, W the whole width (w x m)
    vg: float
    vd: float
    vs: float
    vb: float
    values: dict            # OP_VALUES -> value

    @property
    def channel(self) -> float:
        return abs(self.values["id"])

    @property
    def junction(self) -> float:
        return abs(self.values["ibd"]) + abs(self.values["ibs"])

    @property
    def gidl(self) -> float:
        return abs(self.values["igidl"]) + abs(self.values["igisl"])

    @property
    def gate(self) -> float:
        v = self.values
        return abs(v["igs"] + v["igd"] + v["igb"] + v["igcs"] + v["igcd"])


@dataclass(frozen=True)
class StateOp:
    state: str
    nodes: dict             # node -> V (ports and internal nodes)
    rails: dict             # i(VVPWR), i(VVPB), i(VVGND), i(VVNB) as ngspice gives them
    devices: dict           # device name -> DeviceOp


def _path(d: Device) -> str:
    """The BSIM4 instance inside the kit's device subckt (X<name> in Xdut)."""
    return f"@m.xdut.x{d.name.lower()}.m{d.model.lower()}"


def _nodes(cell: Cell) -> list[str]:
    inner = sorted({x for d in cell.devices for x in (d.d, d.g, d.s, d.b)} - set(cell.ports))
    return [p for p in cell.ports if p not in RAILS] + inner


def _v(cell: Cell, node: str) -> str:
    return f"v({node})" if node in cell.ports else f"v(xdut.{node})"


def devices_deck(cell: Cell, corner: Corner, models: str) -> str:
    state_t = template("devices_state.sp")
    nodes = " ".join(_v(cell, n) for n in _nodes(cell) if n not in RAILS)
    prints = "\n".join("print " + " ".join(f"{_path(d)}[{k}]" for k in OP_VALUES) for d in cell.devices)
    blocks = []
    for st in all_states(cell.inputs):
        alters = "\n".join(f"alter VIN_{p} dc={corner.vdd if b == '1' else 0:g}" for p, b in zip(cell.inputs, st))
        blocks.append(state_t.substitute(state=st, alters=alters, nodes=nodes, devices=prints))
    return template("devices.sp").substitute(
        cell=cell.name, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", models=models, no_optran=NO_OPTRAN,
        subckt=cell.subckt(), pins=" ".join(cell.ports), sources=sources(cell, {}), states="\n".join(blocks))


def parse_devices(cell: Cell, corner: Corner, out: str, label: str) -> dict[str, StateOp]:
    """Every state's node voltages and device values; only ngspice's own failure message is a
    non-convergence, a line that cannot be read or a value not printed is named as such."""
    segs = blocks_by(out, "@state ")
    level = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0}
    res = {}
    for st in all_states(cell.inputs):
        where = f"{cell.name} state {cell_state(cell, st)} ({label})"
        v = state_values(segs, st, where)
        want = [_v(cell, n).lower() for n in _nodes(cell)] + [f"{_path(d)}[{k}]" for d in cell.devices for k in OP_VALUES]
        missing = [k for k in want if k not in v]
        if missing:
            raise StateError(where, f"ngspice printed no value for {missing[0]} and no failure message")
        nodes = dict(level)
        nodes.update({n: v[_v(cell, n).lower()] for n in _nodes(cell)})
        devs = {d.name: DeviceOp(d.name, d.polarity, d.w / d.params["l"], nodes[d.g], nodes[d.d],
                                 nodes[d.s], nodes[d.b], {k: v[f"{_path(d)}[{k}]"] for k in OP_VALUES})
                for d in cell.devices}
        rails = {k: v[f"i({k.lower()})"] for k in ("VVPWR", "VVPB", "VVGND", "VVNB")}
        res[st] = StateOp(st, nodes, rails, devs)
    return res


# values a reader accepted are kept beside the deck cache, keyed by the deck (its text and
# model files) and by every Crell source and template this bench reaches (crell.cachekey),
# so a second run neither re-reads nor re-parses the outputs
def measure_devices_run(cell: Cell, corner: Corner, models: str) -> tuple[dict[str, StateOp], Run]:
    """Every state's device operating points, with the run (empty output when the values were
    kept).  Pool-friendly."""
    label = f"devices {corner.name}"
    deck = devices_deck(cell, corner, models)
    where = cache_dir() / "values" / f"devices_{deck_path(deck).parent.name}_{code_key(__name__)}.pickle"
    got = kept(where)
    if got is not None:
        return got, Run("", deck_path(deck))
    r = run(deck, f"{cell.name} {label}", check=False)
    try:
        got = parse_devices(cell, corner, r.out, label)
    except StateError as e:
        raise keep_failed(r, e.where, e.why) from e
    r.raise_on_exit(f"{cell.name} {label}")
    keep(where, got)
    return got, r
