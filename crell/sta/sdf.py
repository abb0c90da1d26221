"""A mapped block's SDF from OpenSTA, checked against OpenSTA's own delays both ways.

Finding (OpenSTA 3.1.0; addcmp mapped onto Crell's 25 C Liberty, input transition 0.1 ns,
load 0.005 pF; instance _074_, crell_xor2_nA_B_An_Bn_pA_B_An_Bn, whose pins A and B each have
a positive_unate and a negative_unate timing group, no `when`, no `sdf_cond`):

- write_sdf writes one IOPATH per timing group, so two `(IOPATH A X ...)` with no COND:
  negative_unate first (rise 0.108292, fall 0.085575), then positive_unate (0.173004,
  0.142095); the same for B.  A `when` alone changes nothing: OpenSTA writes COND from
  `sdf_cond` only.
- read_sdf prints no warning and report_annotated_delay counts all 160 cell arcs annotated,
  but an IOPATH with no COND matches every timing group of its pin pair, so the later one
  overwrites the earlier: the negative_unate arcs get A ^ -> X v 0.142095 (OpenSTA's own
  0.085575, +66 %) and A v -> X ^ 0.173004 (own 0.108292, +60 %).  A silent mis-annotation:
  in the block 36 of 320 arcs (the negative_unate ones of all 9 XOR2s), +33 % to +142 %; the
  min arrival at s[0] goes from 0.119312 to 0.175388 ns, at s[3] from 0.322757 to 0.382095,
  the max at s[2] from 0.629754 to 0.663999.
- With `sdf_cond` on each group (A's positive_unate "B==1'b0", negative_unate "B==1'b1"; B's
  "A==1'b0" / "A==1'b1"), beside the matching `when` ("!B", "B", "!A", "A"), write_sdf writes
  `(COND B==1'b1 (IOPATH A X (0.108292::0.108292) (0.085575::0.085575)))` and so on, and
  read_sdf annotates each arc with its own delay: 160 of 160, all equal to 6 digits, no
  warning.  `sdf_cond` without `when` gives the same SDF and annotation.

So Crell's Liberty needs `sdf_cond` on the timing groups of a non-unate pin, with the `when`
whose SDF form it is (Liberty defines sdf_cond for state-dependent groups; OpenSTA uses only
sdf_cond here).  compare() fails an SDF whose pin pair has several timing groups and an IOPATH
with no COND, and check_annotated() fails the mis-annotation that read_sdf gives it.

write_sdf (sdf_write.tcl) writes the SDF and OpenSTA's own arc delays; parse_sdf reads the SDF
text; compare checks the one against the other; read_sdf (sdf_read.tcl) reads the SDF back in a
fresh session and check_annotated checks what it annotated.  Delays are in OpenSTA's time unit
(the libraries'), which must be the SDF's TIMESCALE.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import CrellError
from ..kit import atomic_write
from .driver import StaError, run_sta

DIGITS = 6                      # write_sdf -digits
ARCS = "sdf_arcs.txt"           # OpenSTA's own arc delays, kept in write_sdf's work folder
READ = "sdf_read.txt"           # read_sdf's report, kept in its work folder
IOPATH_ROLES = {"combinational"}


@dataclass(frozen=True)
class Arc:
    """One timing arc of an instance as OpenSTA holds it (its time unit)."""
    instance: str
    cell: str
    src: str
    dst: str
    role: str
    sense: str
    src_edge: str               # 'rise' or 'fall'
    dst_edge: str
    min: float
    max: float
    annotated: bool
    sdf_cond: str               # the arc set's sdf_cond, '' if none, '?' if OpenSTA's is not known
    when: str

    def name(self) -> str:
        return f"{self.src} {self.src_edge} -> {self.dst} {self.dst_edge} ({self.sense}{_cond(self.sdf_cond)})"

    def group(self) -> tuple[str, str, str, str]:
        """The arc set (timing group) it belongs to, within its pin pair."""
        return self.role, self.sense, self.sdf_cond, self.when


@dataclass(frozen=True)
class Delay:
    """An SDF triple (min:typ:max); `digits` the most decimals printed in it."""
    min: float | None
    typ: float | None
    max: float | None
    digits: int


@dataclass(frozen=True)
class Iopath:
    instance: str
    celltype: str
    src: str
    dst: str
    cond: str | None            # the COND expression, blanks removed; None without COND
    rise: Delay | None          # the output's rise delay
    fall: Delay | None
    line: int

    def name(self) -> str:
        return f"IOPATH {self.src} -> {self.dst}{'' if self.cond is None else f' COND {self.cond}'}"


@dataclass(frozen=True)
class Sdf:
    timescale: str              # as written, e.g. '1ns'
    iopaths: list[Iopath]


@dataclass(frozen=True)
class Annotation:
    """read_sdf's result: every arc's delay as annotated, and report_annotated_delay's row for
    cell arcs (total, annotated, not annotated)."""
    arcs: list[Arc]
    total: int
    annotated: int
    not_annotated: int


def _cond(c: str) -> str:
    return f", sdf_cond {c}" if c else ""


def _env(netlist: Path, top: str, sdc: Path, sdf: Path, spef: Path | None) -> dict[str, str]:
    """The sessions' inputs; the block's parasitics (`spef`) when given."""
    return {"CRELL_NETLIST": str(Path(netlist).resolve()), "CRELL_TOP": top,
            "CRELL_SDC": str(Path(sdc).resolve()), "CRELL_SDF": str(Path(sdf).resolve()),
            "CRELL_DIGITS": str(DIGITS), **({"CRELL_SPEF": str(Path(spef).resolve())} if spef else {})}


def _one_line(e: StaError, what: object) -> StaError:
    """run_sta's error as one line: `what`, then OpenSTA's first Warning or Error line (which
    names its file and line) and the run."""
    lines = str(e).splitlines()
    bad = [l.strip() for l in lines[1:] if re.match(r"\s*(Warning|Error)\b", l, re.I)]
    return StaError(f"{what}: {(bad or [l.strip() for l in lines[-1:]])[0]} ({lines[0].rstrip(':')})")


# ---- OpenSTA sessions ---------------------------------------------------------------------
def write_sdf(libs: list[Path], netlist: Path, top: str, sdc: Path, out_sdf: Path, work: Path,
              spef: Path | None = None) -> Path:
    """OpenSTA's SDF of `top` in `netlist` under `sdc`, at the libraries' corner, to `out_sdf`
    (write_sdf -digits DIGITS -no_timestamp).  The same session's own delay of every cell arc
    is kept in `work` as ARCS (own_arcs reads it)."""
    work = Path(work).resolve()
    tmp = work / "block.sdf"
    try:
        out = run_sta("sdf_write.tcl", libs, _env(netlist, top, sdc, tmp, spef), work)
    except StaError as e:
        raise _one_line(e, f"{Path(netlist).resolve()} (top {top})") from None
    atomic_write(work / ARCS, out)
    read_arcs(out, work / ARCS)
    atomic_write(Path(out_sdf), tmp.read_text())
    return Path(out_sdf)


def own_arcs(work: Path) -> list[Arc]:
    """OpenSTA's own arc delays that write_sdf kept in `work`."""
    p = Path(work).resolve() / ARCS
    return read_arcs(p.read_text(), p)


def read_sdf(libs: list[Path], netlist: Path, top: str, sdc: Path, sdf: Path, work: Path,
             spef: Path | None = None) -> Annotation:
    """A fresh OpenSTA session reads `sdf` onto `top` under `sdc`: any Warning or Error line is
    a one-line StaError naming the SDF.  Returns every arc's delay as annotated and the count
    of annotated cell arcs; the report is kept in `work` as READ."""
    work = Path(work).resolve()
    try:
        out = run_sta("sdf_read.tcl", libs, _env(netlist, top, sdc, sdf, spef), work)
    except StaError as e:
        raise _one_line(e, Path(sdf).resolve()) from None
    atomic_write(work / READ, out)
    arcs = read_arcs(out, work / READ)
    tail = out.split("@annotated", 1)[1] if "@annotated" in out else ""
    row = re.search(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", tail, re.M)
    if not row:
        raise StaError(f"{work / READ}: no 'cell arcs' row from report_annotated_delay")
    return Annotation(arcs, *(int(x) for x in row.groups()))


def read_arcs(out: str, report: Path) -> list[Arc]:
    """The '@arc' lines of crell_sdf_arcs (sdf_write.tcl) in `out` (kept as `report`)."""
    if "\n@end" not in out:
        raise StaError(f"{report}: OpenSTA's arc list is cut short (no @end line)")
    arcs = []
    for k, line in enumerate(out.splitlines(), 1):
        if not line.startswith("@arc\t"):
            continue
        f = line.split("\t")
        try:
            if len(f) != 14:
                raise ValueError(f"{len(f) - 1} fields, not 13")
            arcs.append(Arc(*f[1:9], float(f[9]), float(f[10]), f[11] == "1", *f[12:14]))
        except ValueError as e:
            raise StaError(f"{report}:{k}: not an arc line ({e}): {line.strip()}") from None
    return arcs


def time_unit(work: Path) -> str:
    """OpenSTA's time unit ('ns') in the report write_sdf kept in `work`."""
    p = Path(work).resolve() / ARCS
    m = re.search(r"^@unit (\S+)$", p.read_text(), re.M)
    if not m:
        raise StaError(f"{p}: no '@unit' line")
    return m.group(1)


# ---- the SDF text -------------------------------------------------------------------------
class _Node(list):
    """A parenthesised SDF form: its items (atoms are str, quoted strings keep their quotes)."""
    line: int


_TOKEN = re.compile(r'\s+|(\()|(\))|("(?:[^"\\]|\\.)*")|((?:[^\s()"\\]|\\.)+)|(.)', re.S)


def _tree(text: str, path: Path) -> _Node:
    stack: list[_Node] = []
    top = None
    line = 1
    for m in _TOKEN.finditer(text):
        if m.group(1):
            n = _Node()
            n.line = line
            if stack:
                stack[-1].append(n)
            elif top is not None:
                raise CrellError(f"{path}:{line}: text after the DELAYFILE form")
            else:
                top = n
            stack.append(n)
        elif m.group(2):
            if not stack:
                raise CrellError(f"{path}:{line}: ')' closes nothing")
            stack.pop()
        elif m.group(3) or m.group(4):
            if not stack:
                raise CrellError(f"{path}:{line}: {m.group(0)!r} outside the DELAYFILE form")
            stack[-1].append(m.group(0))
        elif m.group(5):
            raise CrellError(f"{path}:{line}: unexpected {m.group(5)!r}")
        line += m.group(0).count("\n")
    if stack:
        n = stack[-1]
        head = n[0] if n and isinstance(n[0], str) else ""
        raise CrellError(f"{path}:{line}: the file ends inside ({head} opened at line {n.line}: it is cut short")
    if top is None:
        raise CrellError(f"{path}:1: no SDF form in the file")
    return top


def _head(n: object) -> str:
    return n[0].upper() if isinstance(n, _Node) and n and isinstance(n[0], str) else ""


def _name(a: str) -> str:
    """An SDF identifier or path, unescaped (OpenSTA's names carry no backslashes)."""
    return re.sub(r"\\(.)", r"\1", a.strip('"'))


def _text(x: object) -> str:
    return x if isinstance(x, str) else "(" + "".join(_text(y) for y in x) + ")"


def _delay(n: object, path: Path, line: int) -> Delay | None:
    if not isinstance(n, _Node) or len(n) > 1 or (n and not isinstance(n[0], str)):
        raise CrellError(f"{path}:{line}: {_text(n)!r} is not a delay triple (min:typ:max)")
    if not n:
        return None
    parts = n[0].split(":")
    if len(parts) not in (1, 3):
        raise CrellError(f"{path}:{line}: {n[0]!r} is not a delay triple (min:typ:max)")
    try:
        vals = [float(p) if p else None for p in parts]
    except ValueError:
        raise CrellError(f"{path}:{line}: {n[0]!r} is not a delay triple (min:typ:max)") from None
    digits = max((len(p.split(".", 1)[1]) if "." in p else 0) for p in parts)
    return Delay(vals[0], vals[0], vals[0], digits) if len(vals) == 1 else Delay(*vals, digits)


def _iopath(n: _Node, cond: str | None, inst: str, celltype: str, path: Path) -> Iopath:
    if len(n) < 4 or not all(isinstance(x, str) for x in n[1:3]):
        raise CrellError(f"{path}:{n.line}: instance {inst}: {_text(n)[:60]!r} is not (IOPATH from to delays)"
                         + (" (an edge-qualified port is not read)" if len(n) > 2 and isinstance(n[1], _Node) else ""))
    ds = [_delay(x, path, n.line) for x in n[3:]]
    if len(ds) > 2:
        raise CrellError(f"{path}:{n.line}: instance {inst} IOPATH {n[1]} -> {n[2]}: {len(ds)} delays, "
                         "not (rise) (fall)")
    rise, fall = (ds[0], ds[0]) if len(ds) == 1 else ds
    return Iopath(inst, celltype, _name(n[1]), _name(n[2]), cond, rise, fall, n.line)


def parse_sdf(sdf: Path) -> Sdf:
    """The IOPATHs of an SDF: CELL / CELLTYPE / INSTANCE / DELAY / ABSOLUTE / [COND expr]
    IOPATH from to (rise) (fall).  INTERCONNECTs are skipped; any other delay form, and any
    syntax error or a file cut short, is an error naming the file and line."""
    path = Path(sdf)
    top = _tree(path.read_text(), path)
    if _head(top) != "DELAYFILE":
        raise CrellError(f"{path}:{top.line}: not an SDF (no DELAYFILE)")
    timescale, iopaths = "1ns", []
    for item in top[1:]:
        h = _head(item)
        if h == "TIMESCALE":
            timescale = "".join(item[1:])
        if h != "CELL":
            continue
        celltype = inst = None
        for c in item[1:]:
            ch = _head(c)
            if ch == "CELLTYPE":
                celltype = _name(c[1]) if len(c) > 1 else ""
            elif ch == "INSTANCE":
                inst = _name(c[1]) if len(c) > 1 else ""
            elif ch == "DELAY":
                if celltype is None or inst is None:
                    raise CrellError(f"{path}:{c.line}: DELAY before the cell's CELLTYPE and INSTANCE")
                for kind in c[1:]:
                    if _head(kind) != "ABSOLUTE":
                        raise CrellError(f"{path}:{kind.line if isinstance(kind, _Node) else c.line}: "
                                         f"instance {inst}: {_head(kind) or repr(kind)} delays are not read, only ABSOLUTE")
                    for d in kind[1:]:
                        dh = _head(d)
                        if dh == "INTERCONNECT":
                            continue
                        if dh == "IOPATH":
                            iopaths.append(_iopath(d, None, inst, celltype, path))
                        elif dh == "COND" and len(d) >= 3 and _head(d[-1]) == "IOPATH":
                            expr = [x for x in d[1:-1] if not (isinstance(x, str) and x.startswith('"'))]
                            cond = re.sub(r"\s+", "", "".join(_text(x) for x in expr))
                            iopaths.append(_iopath(d[-1], cond, inst, celltype, path))
                        else:
                            line = d.line if isinstance(d, _Node) else kind.line
                            raise CrellError(f"{path}:{line}: instance {inst}: {_text(d)[:60]!r} is not read "
                                             "(only IOPATH, COND ... IOPATH and INTERCONNECT)")
            else:
                line = c.line if isinstance(c, _Node) else item.line
                raise CrellError(f"{path}:{line}: {_head(c) or repr(c)} in a CELL is not read "
                                 "(only CELLTYPE, INSTANCE and DELAY)")
    return Sdf(timescale, iopaths)


# ---- the checks ---------------------------------------------------------------------------
def _tol(digits: int, own: float) -> float:
    """Equal to `digits` decimals: half the last printed digit, and float rounding of `own`."""
    return 0.5 * 10.0 ** -digits + 1e-7 * abs(own) + 1e-12


def _fail(problems: list[str], path: Path | None = None) -> None:
    """One StaError for the problems: the first in the file (those naming a line of `path`
    by line, then the rest), with a count of the others."""
    if problems:
        def line(msg: str) -> float:
            m = re.match(rf"{re.escape(str(path))}:(\d+): ", msg) if path else None
            return int(m.group(1)) if m else float("inf")
        first = min(problems, key=line)
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise StaError(first + more)


def _groups(arcs: list[Arc], where: Path, problems: list[str]) -> dict[tuple[str, str, str], dict]:
    """{(instance, from, to): {arc set: {output edge: Arc}}} of the IOPATH arcs."""
    g: dict[tuple[str, str, str], dict] = {}
    for a in arcs:
        if a.role not in IOPATH_ROLES:
            problems.append(f"{where}: instance {a.instance} ({a.cell}) arc {a.name()}: role {a.role}, "
                            "not a combinational arc (only IOPATHs are compared)")
            continue
        if a.sdf_cond == "?":
            problems.append(f"{where}: instance {a.instance} ({a.cell}) arc {a.name()}: no single timing group "
                            "of the cell has its pins, edges and when")
            continue
        g.setdefault((a.instance, a.src, a.dst), {}).setdefault(a.group(), {})[a.dst_edge] = a
    return g


def compare(sdf: Sdf, arcs: list[Arc], path: Path, unit: str) -> int:
    """Every IOPATH of `sdf` (read from `path`) against OpenSTA's own arc delays `arcs` (time
    unit `unit`): each arc set has exactly one IOPATH (matched by COND = its sdf_cond; an
    IOPATH with no COND matches every arc set of its pin pair, as read_sdf does), whose rise and
    fall min and max equal the arcs' delays to the SDF's printed digits.  Returns the number
    of arcs checked; anything missing, extra, ambiguous or unequal is a one-line StaError
    naming the instance and arc (the first, with a count of the rest)."""
    problems: list[str] = []
    if sdf.timescale.lower() != f"1{unit}".lower():
        problems.append(f"{path}: TIMESCALE {sdf.timescale}, not OpenSTA's time unit 1{unit}")
    own = _groups(arcs, path, problems)
    written: dict[tuple[str, str, str], list[Iopath]] = {}
    for p in sdf.iopaths:
        written.setdefault((p.instance, p.src, p.dst), []).append(p)
    checked = 0
    for key in sorted(set(own) | set(written)):
        inst, src, dst = key
        sets, ps = own.get(key, {}), written.get(key, [])
        cell = next(iter(next(iter(sets.values())).values())).cell if sets else ps[0].celltype
        if not ps:
            for g in sets:
                problems.append(f"{path}: instance {inst} ({cell}) arc {src} -> {dst} ({g[1]}{_cond(g[2])}): "
                                "no IOPATH for it")
            continue
        if not sets:
            for p in ps:
                problems.append(f"{path}:{p.line}: instance {inst} ({p.celltype}) {p.name()}: "
                                "OpenSTA has no such arc")
            continue
        matched: dict[tuple, list[Iopath]] = {g: [] for g in sets}
        for p in ps:
            hits = [g for g in sets if p.cond is None or p.cond == re.sub(r"\s+", "", g[2])]
            if not hits:
                problems.append(f"{path}:{p.line}: instance {inst} ({p.celltype}) {p.name()}: the COND is no "
                                "arc set's sdf_cond (" + ", ".join(f"{g[1]} {g[2] or 'none'}" for g in sets) + ")")
            elif p.cond is None and len(sets) > 1:
                problems.append(f"{path}:{p.line}: instance {inst} ({p.celltype}) {p.name()}: no COND, and the pin "
                                f"pair has {len(sets)} timing groups ({', '.join(g[1] for g in sets)}) with no "
                                "sdf_cond: read_sdf gives each of them the last such IOPATH's delays")
            for g in hits:
                matched[g].append(p)
        for g, got in matched.items():
            if not got:
                problems.append(f"{path}: instance {inst} ({cell}) arc {src} -> {dst} ({g[1]}{_cond(g[2])}): "
                                "no IOPATH for it")
                continue
            if len(got) > 1:
                if not (len(sets) > 1 and any(p.cond is None for p in got)):      # that one is named above
                    problems.append(f"{path}:{got[1].line}: instance {inst} {got[1].name()}: a second IOPATH for arc "
                                    f"set {g[1]}{_cond(g[2])} (the first at line {got[0].line})")
                continue
            p = got[0]
            for edge, d in (("rise", p.rise), ("fall", p.fall)):
                a = sets[g].get(edge)
                if a is None:
                    if d is not None:
                        problems.append(f"{path}:{p.line}: instance {inst} {p.name()} {edge}: a delay in the SDF, "
                                        f"but OpenSTA has no {g[1]} arc to {dst} {edge}")
                    continue
                what = f"{path}:{p.line}: instance {inst} ({a.cell}) {p.name()} arc {a.name()}"
                if d is None or d.min is None or d.max is None:
                    problems.append(f"{what}: no min and max delay in the SDF")
                    continue
                checked += 1
                bad = [(side, v, o) for side, v, o in (("min", d.min, a.min), ("max", d.max, a.max))
                       if abs(v - o) > _tol(d.digits, o)]
                if bad:
                    side, v, o = bad[0]
                    problems.append(f"{what}: SDF {side} {v:.{d.digits}f}, OpenSTA's own {o:.9g}")
    _fail(problems, path)
    return checked


def check_annotated(ann: Annotation, own: list[Arc], report: Path, digits: int = DIGITS) -> int:
    """What read_sdf annotated (`ann`, kept as `report`) against OpenSTA's own delays `own`:
    every arc there and annotated, min and max equal to `digits` decimals, and
    report_annotated_delay counting every cell arc annotated.  Returns the number of arcs;
    anything else is a one-line StaError naming the instance and arc."""
    problems: list[str] = []

    def key(a: Arc) -> tuple:
        return a.instance, a.src, a.dst, a.group(), a.src_edge, a.dst_edge

    got = {key(a): a for a in ann.arcs}
    want = {key(a): a for a in own}
    for k, o in want.items():
        a = got.get(k)
        what = f"{report}: instance {o.instance} ({o.cell}) arc {o.name()}"
        if a is None:
            problems.append(f"{what}: not in the session that read the SDF")
        elif not a.annotated:
            problems.append(f"{what}: not annotated by read_sdf")
        else:
            bad = [(side, v, w) for side, v, w in (("min", a.min, o.min), ("max", a.max, o.max))
                   if abs(v - w) > _tol(digits, w)]
            if bad:
                side, v, w = bad[0]
                problems.append(f"{what}: annotated {side} {v:.9g}, OpenSTA's own {w:.9g}")
    for k, a in got.items():
        if k not in want:
            problems.append(f"{report}: instance {a.instance} ({a.cell}) arc {a.name()}: not an arc of the "
                            "session that wrote the SDF")
    if ann.not_annotated or ann.annotated != ann.total:
        problems.append(f"{report}: report_annotated_delay: {ann.annotated} of {ann.total} cell arcs annotated")
    _fail(problems)
    return len(want)


def round_trip(libs: list[Path], netlist: Path, top: str, sdc: Path, out_sdf: Path, work: Path,
               spef: Path | None = None) -> int:
    """write_sdf, then parse_sdf and compare against OpenSTA's own delays, then read_sdf in a
    fresh session and check_annotated.  Returns the number of arcs; raises on the first
    check that fails."""
    work = Path(work).resolve()
    write_sdf(libs, netlist, top, sdc, out_sdf, work / "write", spef)
    own = own_arcs(work / "write")
    compare(parse_sdf(out_sdf), own, Path(out_sdf), time_unit(work / "write"))
    ann = read_sdf(libs, netlist, top, sdc, out_sdf, work / "read", spef)
    return check_annotated(ann, own, work / "read" / READ)
