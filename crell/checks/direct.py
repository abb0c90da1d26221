"""The check's own direct runs: one ngspice deck per cell and corner, and its reader.

Planned from the Liberty alone (crell.checks.logic, crell.checks.liberty) and the cell's
`.subckt` line: nothing is taken from Crell's benches.  The deck (templates/cell.sp)
loads the kit's FET model files once (crell.checks.models picks them from the kit's `.lib`
section), then
- per input state an `.op` of a leakage instance with supplies and inputs of its own; the
  state's leakage is the power every one of those sources delivers, sum of -V x I;
- per (input slew, load) point one transient of every timing instance: one per pin, side
  state the function sensitises, pin edge and history.  The history is the settled start
  (the transient's operating point) or an entry: the instance starts in the state one
  input away and that input's edge (the point's slew) enters the start state at T1; the
  measured edge follows at t0, once every output has settled.  The output waveforms are
  written out (`wrdata`) and read here: the output's measured direction decides the table
  (rise or fall), the delay and slew are read between Liberty's thresholds.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from string import Template

import numpy as np

from ..cachekey import models_key, ngspice_key
from ..errors import Interrupted
from ..kit import atomic_write, cache_dir, dropped
from ..pool import die_with_parent
from .liberty import CellView, CheckError, LibView, read
from .logic import sensitised, state_text, states
from .netlist import deck_text

TEMPLATES = Path(__file__).parent / "templates"
# integration of the timing transients: gear with the truncation-error control made to act on
# fF nodes (chgtol 1e-17 C; ngspice's default 1e-14 C lets it pass over them) and a step cap of
# a 50th of the input ramp, 20 ps at least.  Without the cap the step ngspice takes on a slow
# edge depends on what else is in the deck: in decks of 12 instances instead of 64 two
# fall_transition values at the slowest slew moved 0.11 % and 0.15 % (crell_oai21_t2, 25 and
# 125 C); with it every value of tests/cases/check_today.json is within 0.083 % in decks of 12
# and of 8, and the spine check at one point took 54 s of CPU in decks of 12 against 74 s in
# decks of 64 without it (tests/test_check_models.py, 2 workers, 2026-12-20).
# tests/test_check.py holds it against a reference of its own (a fixed step of 0.1973 ps, or a
# 2000th of the ramp if larger, at reltol 1e-5) that it adds to this table while it runs.
ACCURACY = {
    "check": ("reltol=1e-4 gmin=1e-15 method=gear chgtol=1e-17 trtol=1", lambda ramp, load: max(ramp / 50, 20e-12)),
}
LEAK_OPTIONS = "gmin=1e-18 reltol=1e-5"    # the .op: a junction shunt well below femtoamp states
T1 = 0.1e-9                     # an entry's edge starts
SETTLED = 0.02                  # an output within 2 % of the supply of its rail has settled


@lru_cache(maxsize=None)
def _template(name: str) -> Template:
    """A deck template of crell/checks/templates, read once per process."""
    return Template((TEMPLATES / name).read_text())


def wait(ramp: float, load: float) -> float:
    """Time after an edge for every output to settle: 1 ns + 4 ramps + 100 ns per pF."""
    return 1e-9 + 4 * ramp + 100e-9 / 1e-12 * load


@dataclass(frozen=True)
class Inst:
    """One timing instance: `pin`'s edge (rising if `up`) in `side`, after `entry` ('' for
    the settled start, else the input whose edge enters the start state)."""
    pin: str
    side: tuple[tuple[str, bool], ...]
    up: bool
    entry: str
    sense: str      # the function's prediction (the measurement decides)

    @property
    def label(self) -> str:
        side = " ".join(f"{p}={int(v)}" for p, v in self.side) or "no side input"
        return (f"{self.pin} {'rise' if self.up else 'fall'} ({side}), "
                f"{'settled start' if not self.entry else 'entered by ' + self.entry}")


def instances(cell: CellView) -> list[Inst]:
    """Every timing instance of `cell`: every sensitised (pin, side state), both pin edges,
    the settled start and an entry by every input (the pin itself included)."""
    try:
        arcs = sensitised(cell.function, cell.inputs)
    except ValueError as e:
        raise CheckError(f"cell {cell.name}: {e}") from None
    if not arcs:
        raise CheckError(f"cell {cell.name}: function '{cell.function}' depends on no input")
    return [Inst(a.pin, a.side, up, e, a.sense) for a in arcs for up in (True, False) for e in ("", *cell.inputs)]


# instances per deck: a transient's setup and cost per instance grow with the instances in it.
# The spine's check at the points crell reorder states (crell.bench's set, 25 and 125 C, 2
# workers) took 137.8 s of ngspice CPU in decks of at most 12, 124.1 s in decks of 8 and
# 131.7 s in decks of 6 (the same Liberty, 2026-12-20)
MOST_INSTANCES = 8


def split(cell: CellView, most: int | None = None) -> list[tuple[tuple[str, ...], tuple[int, int]]]:
    """The cell's timing instances in decks of at most `most`: (pins, (k, n)) each, pins packed
    together while they fit, a pin with more cut into n near-equal parts (select); the timing
    decks and the other entries' decks alike.  Every instance is in exactly one deck."""
    most = most or MOST_INSTANCES
    count: dict[str, int] = {}
    for t in instances(cell):
        count[t.pin] = count.get(t.pin, 0) + 1
    decks: list[list[str]] = []
    for pin in cell.inputs:
        if decks and sum(count.get(p, 0) for p in decks[-1]) + count.get(pin, 0) <= most:
            decks[-1].append(pin)
        else:
            decks.append([pin])
    out = []
    for d in decks:
        n = max(1, -(-sum(count.get(p, 0) for p in d) // most))
        out += [(tuple(d), (k, n)) for k in range(n)]
    return out


def select(cell: CellView, pins: tuple[str, ...] | None = None, part: tuple[int, int] = (0, 1)) -> list[Inst]:
    """The timing instances of `pins` (None: all; (): none), part k of n near-equal parts in
    instances() order."""
    if pins == ():
        return []
    insts = [t for t in instances(cell) if pins is None or t.pin in pins]
    k, n = part
    if not 0 <= k < n:
        raise CheckError(f"cell {cell.name}: deck part {k} of {n}")
    cut = [len(insts) * i // n for i in range(n + 1)]
    return insts[cut[k]:cut[k + 1]]


def part_label(cell: CellView, pins: tuple[str, ...] | None, part: tuple[int, int]) -> str:
    """' pins A B', ' pins A part 2/4' or '' (every pin, one deck): how labels name a deck's share."""
    some = pins is not None and len(pins) < len(cell.inputs)
    return (f" pins {' '.join(pins)}" if some else "") + (f" part {part[0] + 1}/{part[1]}" if part[1] > 1 else "")


def lib_cells(libs: list[Path], netlists: list[Path], temp: float | None = None):
    """(library, cell, netlist file, .subckt ports) of every cell of the libraries, each read
    here; a library at another temperature than `temp` (if given) is an error."""
    for path in libs:
        lib = read(path)
        if temp is not None and abs(lib.temp - temp) > 1e-9:
            raise CheckError(f"{path}: the library is at {lib.temp:g} C, not the {temp:g} C asked for")
        for cell in lib.cells.values():
            yield (lib, cell, *subckt_ports(netlists, cell.name))


def subckt_ports(netlists: list[Path], name: str) -> tuple[Path, list[str]]:
    """(file, ports) of `.subckt name` in the netlists; ports stop at the first `x=y`.  A cell
    defined twice, in one file or in two, is an error naming both places (which to check is
    not the check's guess)."""
    found = []
    for path in netlists:
        got = _subckts(Path(path)).get(name)
        if got is not None:
            lines = _SUBCKT_LINES[_key(Path(path))][name]
            if len(lines) > 1:
                raise CheckError(f"cell {name}: .subckt {name} defined twice in {path} (lines {lines[0]} and "
                                 f"{lines[1]})")
            found.append((Path(path), got[0], lines[0]))
    if len(found) > 1:
        (a, _, la), (b, _, lb) = found[:2]
        raise CheckError(f"cell {name}: .subckt {name} defined in {a}:{la} and in {b}:{lb}")
    if found:
        return found[0][0], found[0][1]
    raise CheckError(f"cell {name}: no .subckt {name} in {', '.join(map(str, netlists)) or 'no netlist given'}")


def subckt_text(path: Path, name: str) -> str:
    """The `.subckt name` ... `.ends` lines of the file, as written (the deck holds the text,
    not the file's name, so a cell's decks are the same wherever its netlist lies)."""
    return deck_text(_subckts(Path(path))[name][1], f"{path}: .subckt {name}")


_SUBCKTS: dict[tuple, dict[str, tuple[list[str], str]]] = {}
_SUBCKT_LINES: dict[tuple, dict[str, list[int]]] = {}


def _key(path: Path) -> tuple:
    st = path.stat()
    return (str(path), st.st_size, st.st_mtime_ns)


def _subckts(path: Path) -> dict[str, tuple[list[str], str]]:
    """{name: (ports, text)} of every .subckt in the file, the first of a name defined twice
    (read once per version of it; the line of each definition in _SUBCKT_LINES)."""
    try:
        key = _key(path)
        if key not in _SUBCKTS:
            got, lines, cur = {}, {}, None
            for n, line in enumerate(path.read_text().splitlines(), 1):
                w = line.split()
                if w and w[0].lower() == ".subckt" and len(w) >= 2:
                    cur = (w[1], [line])
                    lines.setdefault(w[1], []).append(n)
                elif cur is not None:
                    cur[1].append(line)
                    if w and w[0].lower() == ".ends":
                        head = re.sub(r"\n\s*\+", " ", "\n".join(cur[1])).splitlines()[0].split()
                        got.setdefault(cur[0], ([p for p in head[2:] if "=" not in p], "\n".join(cur[1])))
                        cur = None
            _SUBCKTS[key], _SUBCKT_LINES[key] = got, lines
        return _SUBCKTS[key]
    except (OSError, UnicodeDecodeError) as e:
        raise CheckError(f"{path}: cannot read netlist: {getattr(e, 'strerror', None) or e}") from None


@dataclass(frozen=True)
class Point:
    slew: float     # s, the table's input_net_transition
    load: float     # F

    def ramp(self, lib: LibView, up: bool) -> float:
        """The full-swing linear ramp whose slew-threshold time is slew x derate."""
        th = lib.th
        lo, hi = ((th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]) if up
                  else (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]))
        return self.slew * th["slew_derate_from_library"] / ((hi - lo) / 100)


def _fmt(x: float) -> str:
    return f"{x:.9g}"


def deck(lib: LibView, cell: CellView, netlist: Path, ports: list[str], models: str, points: list[Point],
         accuracy: str = "check", pins: tuple[str, ...] | None = None,
         leakage: bool = True, part: tuple[int, int] = (0, 1)) -> tuple[str, list[Inst], list[str]]:
    """(deck text, timing instances, leakage states) of one cell at the library's corner: the
    timing instances of `pins` (default every pin; part k of n: select), the leakage states if
    `leakage`."""
    vdd = lib.vdd
    known = set(cell.inputs) | {cell.output} | set(cell.pg)
    extra = [p for p in ports if p not in known]
    missing = sorted(known - set(ports))
    if extra or missing:
        raise CheckError(f"cell {cell.name}: .subckt ports {' '.join(ports)} do not match the Liberty's pins"
                         f"{' (not in the Liberty: ' + ' '.join(extra) + ')' if extra else ''}"
                         f"{' (not in the netlist: ' + ' '.join(missing) + ')' if missing else ''}")
    for p, v in cell.pg_voltage.items():
        if v not in (0.0, vdd):
            raise CheckError(f"cell {cell.name}: pg_pin {p} at {v} V, neither 0 nor the corner's {vdd} V")
    leak, leak_states, blocks = _leakage([(cell, ports, "")], vdd) if leakage else ([], [], [])
    # timing instances
    insts = select(cell, pins, part)
    timing = []
    for i, t in enumerate(insts):
        node = {p: f"t{i}_{p}" for p in (*cell.inputs, cell.output)}
        node.update({p: "tvpos" if v == vdd else "tvneg" for p, v in cell.pg_voltage.items()})
        timing.append(f"XT{i} {' '.join(node[p] for p in ports)} {cell.name}")
        side = dict(t.side)
        for p in cell.inputs:
            if p == t.pin or p == t.entry:
                timing.append(f"VT{i}_{p} {node[p]} 0 PWL(0 0 1 0)")     # altered per point
            else:
                timing.append(f"VT{i}_{p} {node[p]} 0 {_fmt(vdd * side[p])}")
        timing.append(f"CT{i} {node[cell.output]} 0 1f")
    options, tmax = ACCURACY[accuracy]
    outs = " ".join(f"v(t{i}_{cell.output})" for i in range(len(insts)))
    blocks.append(f"option {options}")
    for k, pt in enumerate(points):
        alters, t0, tstop = _point_alters(lib, cell, insts, pt)
        ramp = min(pt.ramp(lib, True), pt.ramp(lib, False))
        blocks.append(_template("point.sp").substitute(
            k=k, slew=_fmt(pt.slew), load=_fmt(pt.load), t0=_fmt(t0), tstop=_fmt(tstop), alters="\n".join(alters),
            tstep=_fmt(ramp / 50), tmax=_fmt(tmax(ramp, pt.load)), data=f"point{k}.txt", vectors=outs))
    text = _template("cell.sp").substitute(
        cell=cell.name, temp=_fmt(lib.temp), vdd=_fmt(vdd), process=lib.process, models=models,
        options=LEAK_OPTIONS, subckt=subckt_text(netlist, cell.name), leak="\n".join(leak), ninst=len(insts),
        timing="\n".join(timing), blocks="\n".join(blocks))
    return text, insts, leak_states


def _leakage(cells: list[tuple[CellView, list[str], str]], vdd: float) -> tuple[list[str], list[str], list[str]]:
    """(netlist lines, states, control blocks) of leakage instances, one per (cell, ports, tag):
    instance XL<tag>, every port its own source VL<tag>_<port>; per input state an .op that
    prints every source's current.  The cells share their number of inputs (a state's bits
    go to each cell's inputs in its own order)."""
    if len({len(c.inputs) for c, _, _ in cells}) != 1:
        raise CheckError(f"cells {', '.join(c.name for c, _, _ in cells)}: one leakage deck takes cells of one "
                         "number of inputs")
    lines, alters, currents = [], {}, []
    for cell, ports, tag in cells:
        lines.append(f"XL{tag} {' '.join(f'l{tag}_{p}' for p in ports)} {cell.name}")
        lines += [f"VL{tag}_{p} l{tag}_{p} 0 {_fmt(v)}" for p, v in cell.pg_voltage.items()]
        lines += [f"VL{tag}_{p} l{tag}_{p} 0 0" for p in cell.inputs]
        currents += [f"i(VL{tag}_{p})" for p in [*cell.pg, *cell.inputs]]
    first = cells[0][0]
    leak_states = [state_text(first.inputs, s) for s in states(first.inputs)]
    blocks = []
    for st in leak_states:
        alters = [f"alter VL{tag}_{p} dc={_fmt(vdd * int(b))}" for c, _, tag in cells for p, b in zip(c.inputs, st)]
        blocks.append(_template("leak_state.sp").substitute(
            state=st, alters="\n".join(alters), currents=" ".join(currents)))
    return lines, leak_states, blocks


def leakage_deck(lib: LibView, cells: list[tuple[CellView, Path, list[str]]], models: str) -> tuple[str, list[str]]:
    """(deck text, states) of one deck holding the leakage instances of several cells of one
    number of inputs (cell k's sources VL<k>_<port>; read with read_leakage(tag=str(k)))."""
    leak, leak_states, blocks = _leakage([(c, ports, str(k)) for k, (c, _, ports) in enumerate(cells)], lib.vdd)
    subckts = "\n".join(dict.fromkeys(subckt_text(net, c.name) for c, net, _ in cells))
    text = _template("cell.sp").substitute(
        cell=" ".join(c.name for c, _, _ in cells), temp=_fmt(lib.temp), vdd=_fmt(lib.vdd), process=lib.process,
        models=models, options=LEAK_OPTIONS, subckt=subckts, leak="\n".join(leak), ninst=0, timing="",
        blocks="\n".join(blocks))
    return text, leak_states


def timeline(lib: LibView, pt: Point) -> tuple[float, float, float]:
    """(longest ramp, t0, tstop) at a point: an entry edge at T1, every measured edge at t0."""
    ramp = max(pt.ramp(lib, True), pt.ramp(lib, False))
    t0 = T1 + ramp + wait(ramp, pt.load)
    # off-round stop: a round one let ngspice end on a ~1e-24 s sliver
    return ramp, t0, t0 + ramp + wait(ramp, pt.load) + 0.0137e-9


def _point_alters(lib: LibView, cell: CellView, insts: list[Inst], pt: Point) -> tuple[list[str], float, float]:
    vdd = lib.vdd
    _, t0, tstop = timeline(lib, pt)
    out = []
    for i, t in enumerate(insts):
        start = {**dict(t.side), t.pin: not t.up}
        for p in cell.inputs:
            if p != t.pin and p != t.entry:
                continue
            # (time, level) corners of a linear PWL; every measured edge starts at the same t0
            # text, so no two sources put breakpoints a rounding apart
            r_meas = pt.ramp(lib, t.up)
            v_start, v_end = vdd * (not t.up), vdd * t.up
            if p == t.pin and p == t.entry:       # entered from the end state at T1, measured at t0
                back = pt.ramp(lib, not t.up)
                pwl = [(0, v_end), (T1, v_end), (T1 + back, v_start), (t0, v_start), (t0 + r_meas, v_end)]
            elif p == t.pin:                      # settled at the start level, measured edge at t0
                pwl = [(0, v_start), (t0, v_start), (t0 + r_meas, v_end)]
            else:                                 # the entry input: from its other level into the start state
                to = start[p]
                r = pt.ramp(lib, to)
                pwl = [(0, vdd * (not to)), (T1, vdd * (not to)), (T1 + r, vdd * to)]
            out.append(f"alter @VT{i}_{p}[pwl] = [ {' '.join(f'{_fmt(a)} {_fmt(b)}' for a, b in pwl)} ]")
        out.append(f"alter CT{i} {_fmt(pt.load)}")
    return out, t0, tstop


# ---- running ---------------------------------------------------------------------------
FAILURES = ("error", "timestep too small", "singular matrix", "aborted", "transient op started",
            "gmin stepping failed", "source stepping failed", "could not be simulated", "no such vector",
            "cannot open", "unknown subckt", "could not find")


def _ngspice(work: Path) -> tuple[subprocess.CompletedProcess, float]:
    """ngspice -b on work/deck.sp: (its process, stdout and stderr merged; its own CPU seconds,
    user and system, from wait4)."""
    p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, start_new_session=True, preexec_fn=die_with_parent,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    try:
        raw = p.stdout.read()
    finally:
        p.stdout.close()
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    try:
        out = raw.decode()
    except UnicodeDecodeError as e:
        (work / "stdout.bin").write_bytes(raw)
        out = f"error: ngspice wrote output that is not UTF-8 (byte {e.start})\n"
    return subprocess.CompletedProcess(p.args, p.returncode, out), ru.ru_utime + ru.ru_stime


def _kept_run(folder: Path) -> tuple[dict, str]:
    """(a kept check run, why it does not verify: '' if run.json hashes to run.sha256 and holds
    the output, the data files and the CPU)."""
    try:
        text = (folder / "run.json").read_text()
        want = (folder / "run.sha256").read_text().strip()
    except FileNotFoundError as e:
        return {}, f"no {Path(e.filename).name}"
    except (OSError, UnicodeDecodeError) as e:
        return {}, f"it does not read ({type(e).__name__})"
    if hashlib.sha256(text.encode()).hexdigest() != want:
        return {}, "run.json does not match its checksum"
    try:
        got = json.loads(text)
    except ValueError:
        return {}, "run.json is not JSON"
    if not (isinstance(got, dict) and isinstance(got.get("out"), str) and isinstance(got.get("data"), dict)):
        return {}, "run.json lacks its output or data"
    return got, ""


def cpu_seconds(cache: Path) -> tuple[float, int]:
    """(summed ngspice CPU, runs) of every check deck run into `cache` (run.json's cpu_s)."""
    total, n = 0.0, 0
    for f in sorted((Path(cache) / "check").glob("*/run.json")):
        got = json.loads(f.read_text())
        if "cpu_s" not in got:
            raise CheckError(f"{f}: no cpu_s (a run of an older Crell)")
        total, n = total + float(got["cpu_s"]), n + 1
    return total, n


def run(text: str, label: str) -> tuple[str, dict[str, str], Path]:
    """Run a deck in a run folder of its own: (stdout and stderr, {data file: text}, kept
    deck path).  Cached by the deck, every model file it loads and ngspice's bytes (the
    reader runs on the kept output every time, so a change to it needs no new run); a failed
    run is kept under check-failed/ and raises naming it."""
    key = hashlib.sha256(f"{text}\0{models_key(text, label)}\0{ngspice_key()}".encode()).hexdigest()[:24]
    root = cache_dir() / "check"
    done = root / key / "run.json"
    if done.exists():
        got, why = _kept_run(root / key)
        if not why:
            return got["out"], got["data"], root / key / "deck.sp"
        dropped(root / key, why)
    work = root / f".{key}.{os.getpid()}"
    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        (work / "deck.sp").write_text(text)
        try:
            p, cpu = _ngspice(work)
        except OSError as e:
            raise CheckError(f"{label}: cannot run ngspice: {e.strerror}") from None
        if p.returncode in (-signal.SIGINT, -signal.SIGTERM, -signal.SIGKILL, -signal.SIGHUP):
            raise Interrupted(f"ngspice stopped by signal {-p.returncode} ({label})")
        data = {f.name: f.read_text() for f in sorted(work.glob("point*.txt"))}
        low = p.stdout.lower()
        bad = next((w for w in FAILURES if w in low), None)
        if p.returncode != 0 or bad:
            keep = cache_dir() / "check-failed" / key
            shutil.rmtree(keep, ignore_errors=True)
            keep.parent.mkdir(parents=True, exist_ok=True)
            (work / "stdout.txt").write_text(p.stdout)
            os.replace(work, keep)
            line = next((ln for ln in p.stdout.splitlines() if bad and bad in ln.lower()), f"exit {p.returncode}")
            raise CheckError(f"{label}: ngspice failed ({line.strip()}); deck {keep / 'deck.sp'}")
        text = json.dumps({"out": p.stdout, "data": data, "cpu_s": cpu})
        atomic_write(work / "run.json", text)
        atomic_write(work / "run.sha256", hashlib.sha256(text.encode()).hexdigest() + "\n")
        for f in work.glob("point*.txt"):
            f.unlink()
        if (root / key).exists():
            shutil.rmtree(work, ignore_errors=True)
        else:
            os.replace(work, root / key)
        return p.stdout, data, root / key / "deck.sp"
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise


# ---- reading ---------------------------------------------------------------------------
_VALUE = re.compile(r"^\s*(i\([\w.]+\))\s*=\s*([-+0-9.eE]+)\s*$", re.I)


def blocks(out: str, tag: str) -> dict[str, list[str]]:
    """The lines between `@tag NAME ...` and `@end`, by NAME."""
    got, cur = {}, None
    for line in out.splitlines():
        if line.startswith(f"@{tag} "):
            cur = line.split()[1]
            got[cur] = []
        elif line.startswith("@end"):
            cur = None
        elif cur is not None:
            got[cur].append(line)
    return got


def read_leakage(out: str, cell: CellView, vdd: float, leak_states: list[str], where: str,
                 tag: str = "") -> dict[str, float]:
    """{state: W}: VDD x the current the leakage instance's 0 V sources absorb (its ground-side
    pg pins and its inputs at 0).  Every source is at 0 or VDD and their currents sum to
    zero, so this is the power the VDD sources deliver; read on the 0 V side because a VDD
    source's branch current carries ngspice's roundoff (a p-body current of 0 prints as
    +-4e-17 A), a 0 V source's does not."""
    got = blocks(out, "leak")
    res = {}
    for st in leak_states:
        if st not in got:
            raise CheckError(f"{where}: state {st}: no output (the run stopped before it)")
        vals = {}
        for line in got[st]:
            m = _VALUE.match(line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
            elif re.match(r"^\s*i\(", line, re.I):          # a current line that does not read: never skipped
                raise CheckError(f"{where}: {cell.name} state {st}: an output line that cannot be read: {line.strip()!r}")
        volts = {**cell.pg_voltage, **{q: vdd * int(b) for q, b in zip(cell.inputs, st)}}
        for p in volts:
            if f"i(vl{tag}_{p.lower()})" not in vals:
                raise CheckError(f"{where}: {cell.name} state {st}: no current of source VL{tag}_{p}")
        res[st] = vdd * sum(vals[f"i(vl{tag}_{p.lower()})"] for p, v in volts.items() if v == 0)
    return res


@dataclass(frozen=True)
class Edge:
    """One timing instance's measured edge at one point."""
    inst: Inst
    point: Point
    out_up: bool        # the output's measured direction
    delay: float        # s, input threshold to output threshold
    transition: float   # s, a table value: slew-threshold time / derate


def _crossing(t: np.ndarray, v: np.ndarray, level: float, up: bool, after: float) -> float | None:
    """First time after `after` at which v passes `level` going up (or down); linear between steps."""
    i0 = int(np.searchsorted(t, after, side="left"))
    seg_v, seg_t = v[max(i0 - 1, 0):], t[max(i0 - 1, 0):]
    a, b = seg_v[:-1], seg_v[1:]
    hit = np.nonzero((a < level) & (b >= level))[0] if up else np.nonzero((a > level) & (b <= level))[0]
    for j in hit:
        tc = seg_t[j] + (level - a[j]) * (seg_t[j + 1] - seg_t[j]) / (b[j] - a[j])
        if tc >= after:
            return float(tc)
    return None


def waveform(text: str, want: list[str], what: str, tstop: float, where: str) -> np.ndarray:
    """The rows of a `wrdata` file whose columns must be `want` (time first; `what` says them
    in words), every value a number, the time increasing and reaching tstop; else an error
    naming `where` (the timing, path and other entries' readers alike)."""
    lines = text.splitlines()
    if len(lines) < 3:
        raise CheckError(f"{where}: no waveform written")
    head = [h.lower() for h in lines[0].split()]
    if head != [x.lower() for x in want]:
        raise CheckError(f"{where}: waveform columns {' '.join(head[:4])} ... are not {what}")
    try:
        arr = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError:
        raise CheckError(f"{where}: an unreadable waveform line") from None
    if arr.ndim != 2 or arr.shape[1] != len(want) or len(arr) < 2 or not np.isfinite(arr).all():
        raise CheckError(f"{where}: waveform rows of the wrong width, or not numbers")
    t = arr[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        raise CheckError(f"{where}: the transient ended at {t[-1]:.4g} s, before {tstop:.4g} s")
    if (np.diff(t) <= 0).any():
        raise CheckError(f"{where}: the time column does not increase")
    return arr


def read_point(text: str, lib: LibView, cell: CellView, insts: list[Inst], k: int, pt: Point,
               where: str) -> list[Edge]:
    """Every instance's edge at point k from its `wrdata` file (a time column, then one
    output per instance); a missing, cut-off or unsettled waveform raises naming the instance."""
    _, t0, tstop = timeline(lib, pt)
    want = ["time", *(f"v(t{i}_{cell.output})" for i in range(len(insts)))]
    arr = waveform(text, want, f"time and the {len(insts)} outputs", tstop, f"{where}: point {k}")
    return [edge(arr[:, 0], arr[:, i + 1], lib, inst, pt, f"{where}: point {k} (slew {pt.slew * 1e9:.4g} ns, "
                 f"load {pt.load * 1e12:.4g} pF): {inst.label}") for i, inst in enumerate(insts)]


def edge(t: np.ndarray, v: np.ndarray, lib: LibView, inst: Inst, pt: Point, name: str) -> Edge:
    """One instance's measured edge from its output waveform: settled at a rail when the pin's
    edge starts (t0) and at the other at the end, its delay and transition between Liberty's
    thresholds; else an error naming it."""
    vdd, th = lib.vdd, lib.th
    _, t0, _ = timeline(lib, pt)
    v0, v_end = float(np.interp(t0, t, v)), float(v[-1])
    near = lambda x, rail: abs(x - rail) <= SETTLED * vdd
    if not (near(v0, 0) or near(v0, vdd)):
        raise CheckError(f"{name}: output at {v0:.4g} V when the measured edge starts, not settled at a rail")
    up = v0 < vdd / 2
    if not near(v_end, vdd if up else 0):
        raise CheckError(f"{name}: output at {v_end:.4g} V at the end, not at the other rail ({v0:.4g} V at t0)")
    r = pt.ramp(lib, inst.up)
    pin_th = th["input_threshold_pct_rise" if inst.up else "input_threshold_pct_fall"] / 100
    t_in = t0 + r * (pin_th if inst.up else 1 - pin_th)
    o_th = th["output_threshold_pct_rise" if up else "output_threshold_pct_fall"] / 100
    t_out = _crossing(t, v, o_th * vdd, up, t0)
    lo = th["slew_lower_threshold_pct_rise" if up else "slew_lower_threshold_pct_fall"] / 100 * vdd
    hi = th["slew_upper_threshold_pct_rise" if up else "slew_upper_threshold_pct_fall"] / 100 * vdd
    first, second = (lo, hi) if up else (hi, lo)
    t_a = _crossing(t, v, first, up, t0)
    t_b = _crossing(t, v, second, up, t_a) if t_a is not None else None
    if t_out is None or t_a is None or t_b is None:
        raise CheckError(f"{name}: the output crosses no threshold after t0")
    return Edge(inst, pt, up, t_out - t_in, (t_b - t_a) / th["slew_derate_from_library"])
