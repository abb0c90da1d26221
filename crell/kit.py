"""The process kit: find it by name under $PDK_ROOT (sky130A, the one Crell supports) and make
the trimmed model library.

The full tt library (libs.tech/combined/sky130.lib.spice) takes ~4.5 s to load per ngspice
process.  The benches load a trimmed copy instead: the tt corner's parameters, the global
model file and only the device subcircuits a cell uses, written at run time into the cache
folder (outside the repo).  tests/test_kit.py compares its numbers with the full library's.
"""
from __future__ import annotations

import hashlib
import os
import pickle
import re
from dataclasses import dataclass
from pathlib import Path

from .cachekey import version
from .errors import CrellError


class NoKit(CrellError):
    """The kit asked for is not one Crell supports, or not on this machine."""


@dataclass(frozen=True)
class Kit:
    name: str           # its folder under $PDK_ROOT (find_kit: one of SUPPORTED)
    root: Path          # $PDK_ROOT/<name>
    corner: str = "tt"

    @property
    def combined(self) -> Path:
        return self.root / "libs.tech" / "combined"

    @property
    def full_lib(self) -> Path:
        return self.combined / "sky130.lib.spice"

    @property
    def cell_liberty(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

    @property
    def cell_lef(self) -> Path:
        """The kit's cell LEF: each MACRO's SIZE is its cell's Liberty area (crell.liberty.area)."""
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"

    @property
    def cell_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

    @property
    def models_fet(self) -> Path:
        return self.combined / "continuous" / "models_fet.spice"

    def full_lib_line(self) -> str:
        return f".lib {self.full_lib} {self.corner}"

    @property
    def corner_file(self) -> Path:
        return self.combined / "corners" / f"{self.corner}.spice"

    def devices(self) -> dict[str, frozenset[str]]:
        """The kit's transistors: every device subcircuit of its FET model file and every FET
        subcircuit its corner file loads (sky130_fd_pr__special_nfet_01v8 ...), each with the
        instance parameters it takes (ngspice ignores any other without a word)."""
        found = {name: _takes(text) for name, text in _fet_blocks(self.models_fet).items()}
        for name, (_, text) in _corner_devices(self.corner_file).items():
            found.setdefault(name, _takes(text))
        return found

    def bins(self, device: str) -> list[tuple[float, float, float, float]]:
        """(lmin, lmax, wmin, wmax) in um of every model card of `device` (its subckt in the FET
        model file, or in the corner file's device files); [] if its cards are not binned."""
        block = _fet_blocks(self.models_fet).get(device)
        if block is None:
            block = _corner_devices(self.corner_file).get(device, (None, ""))[1]
        flat = re.sub(r"\n\s*\+", " ", block)
        num = r"([-+0-9.eE]+)"
        return [tuple(float(x) * 1e6 for x in m.groups())
                for m in re.finditer(rf"\blmin\s*=\s*{num}\s+lmax\s*=\s*{num}\s+wmin\s*=\s*{num}\s+wmax\s*=\s*{num}",
                                     flat, re.I)]

    def trimmed_lib(self, devices: set[str], cache: Path | None = None) -> Path:
        """Write (once) and return a trimmed model file holding only `devices`."""
        blocks = _fet_blocks(self.models_fet)
        corner = _corner_devices(self.corner_file)
        unknown = sorted(set(devices) - set(blocks) - set(corner))
        if unknown:
            raise CrellError(f"{self.models_fet}, {self.corner_file}: no device subckt {', '.join(unknown)} "
                             "in the kit")
        text = _trimmed_text(self, blocks, sorted(devices))
        key = hashlib.sha256(text.encode()).hexdigest()[:16]
        out = (cache or cache_dir()) / "models" / f"sky130_{self.corner}_{key}.spice"
        _write_verified(out, text, key)
        return out

    def whatif_gate_tunnelling_lib(self, devices: set[str], cache: Path | None = None) -> Path:
        """WHAT-IF, NOT THE KIT ('Transistor and pin reordering', Sec. 4.2): the trimmed library with BSIM4 gate tunnelling on.

        The kit's cards set igcmod = igbmod = 0: no gate current at all.  Here every card of
        `devices` gets igcmod = igbmod = 1.  Where a card sets nigc = 0 it becomes 1, and
        nigbacc = 0 / nigbinv = 0 become 1 / 3: the BSIM4 defaults.  The gate-current model
        divides by them (Vtm * nigc ...) and ngspice refuses a non-positive one ("Fatal: nigc = 0
        is non-positive").  Nothing else changes: the kit's dlcig = 0 keeps the edge
        (gate-source/drain overlap) tunnelling Igs, Igd at 0.  Written at run time into the
        cache folder, never into the repo; its first line says what it is."""
        self.trimmed_lib(devices, cache)            # refuses an unknown device
        text = _trimmed_text(self, _fet_blocks(self.models_fet), sorted(devices))
        cards = len(re.findall(r"^\.model\s", text, re.M | re.I))
        zero = r"\s*=\s*0(?=\s|$)"
        for name, to, every in (("igcmod", 1, True), ("igbmod", 1, True), ("nigc", 1, False),
                                ("nigbacc", 1, False), ("nigbinv", 3, False)):
            text, n = re.subn(rf"\b{name}{zero}", f"{name} = {to}", text, flags=re.I | re.M)
            if every and n != cards:
                raise CrellError(f"{self.models_fet}: {n} of {cards} model cards of {', '.join(sorted(devices))} "
                                 f"set {name} = 0; the what-if expects the kit's gate tunnelling off in every card")
        text = (f"* WHAT-IF, NOT THE KIT: {self.name} {self.corner} models with BSIM4 gate tunnelling switched on "
                f"(igcmod = igbmod = 1; nigc, nigbacc, nigbinv = 0 set to the BSIM4 defaults 1, 1, 3); "
                f"the kit's own cards have igcmod = igbmod = 0\n" + text)
        key = hashlib.sha256(text.encode()).hexdigest()[:16]
        out = (cache or cache_dir()) / "models" / f"whatif_gate_tunnelling_{self.corner}_{key}.spice"
        _write_verified(out, text, key)
        return out


SUPPORTED = ("sky130A",)        # the kits Crell characterises on, by their folder name under $PDK_ROOT
LATER = ("ihp-sg13g2",)         # kits a later release will support
DEFAULT_KIT = SUPPORTED[0]


def find_kit(name: str = DEFAULT_KIT) -> Kit:
    """The kit `name` under $PDK_ROOT; a kit Crell does not support, or one not on this
    machine, is a one-line error naming it (NoKit), raised before anything runs."""
    root = os.environ.get("PDK_ROOT")
    supports = f"Crell supports {', '.join(SUPPORTED)}"
    if name in LATER:
        raise NoKit(f"kit {name}: not supported in this release ({supports})")
    if not root:
        raise NoKit(f"kit {name}: not on this machine (PDK_ROOT is not set; {supports})")
    path = Path(root).resolve() / name     # decks name model files from their own run folders
    if name not in SUPPORTED:
        if name and "/" not in name and path.is_dir():
            raise NoKit(f"kit {name}: not supported ({path} is there; {supports})")
        raise NoKit(f"kit {name}: not on this machine (PDK_ROOT={root}; {supports})")
    kit = Kit(name, path)
    if not kit.full_lib.is_file():
        raise NoKit(f"kit {name}: not on this machine ({kit.full_lib} not found; PDK_ROOT={root})")
    for what, f in (("FET model file", kit.models_fet), ("corner file", kit.corner_file),
                    ("cell Liberty", kit.cell_liberty), ("cell netlist", kit.cell_spice)):
        if not f.is_file():
            raise NoKit(f"kit {name}: its {what} {f} is missing (PDK_ROOT={root})")
    return kit


def cache_dir() -> Path:
    # absolute: decks .include the trimmed models from their own run folders inside it
    d = Path(os.environ.get("CRELL_CACHE") or Path.home() / ".cache" / "crell").resolve()
    d.mkdir(parents=True, exist_ok=True)
    if d not in _SWEPT:
        _SWEPT.add(d)
        sweep_work_folders(d)
    return d


_SWEPT: set[Path] = set()
_WORK = re.compile(r"^\.(\w+)\.(\d+)$")      # a run's work folder: .<key>.<pid of the process running it>


def sweep_work_folders(cache: Path) -> list[Path]:
    """Remove the work folders (runs/.<key>.<pid>, check/.<key>.<pid>) whose process is gone: a
    run killed outright (SIGKILL) leaves its folder; the next run in the cache removes it.
    A folder of a living process (another run at work) stays."""
    import shutil
    gone = []
    for sub in ("runs", "check"):
        folder = Path(cache) / sub
        if not folder.is_dir():
            continue
        for p in folder.iterdir():
            m = _WORK.match(p.name)
            if not (m and p.is_dir()):
                continue
            try:
                os.kill(int(m.group(2)), 0)
                continue                    # alive (or not ours to signal): at work
            except ProcessLookupError:
                pass
            except PermissionError:
                continue
            shutil.rmtree(p, ignore_errors=True)
            gone.append(p)
    return gone


def atomic_write(path: Path, text: str) -> None:
    """Write to a temp file beside `path`, then rename: nothing is half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    except BaseException:       # an interrupt or a full disk: the old file stays, no temp file
        tmp.unlink(missing_ok=True)
        raise


def _write_verified(out: Path, text: str, key: str) -> None:
    """A cached model file named by the hash of its text: written if missing, and written again
    (named on stderr) if what is there does not hash to its name (cut, edited)."""
    if out.exists():
        try:
            if hashlib.sha256(out.read_bytes()).hexdigest()[:len(key)] == key:
                return
        except OSError:
            pass
        dropped(out, "its text does not hash to its name")
    atomic_write(out, text)


KEPT_MAGIC = b"crell kept value 1\n"


def keep(path: Path, value) -> None:
    """Keep a value a reader accepted (pickled beside the deck cache), written whole or not at
    all, with its own key (the file's name) and the payload's SHA-256 ahead of it (kept)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    payload = pickle.dumps(value)
    head = KEPT_MAGIC + path.stem.encode() + b"\n" + hashlib.sha256(payload).hexdigest().encode() + b"\n"
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        tmp.write_bytes(head + payload)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise


def kept(path: Path):
    """The value kept at `path`, or None (none kept).  One that does not verify (no header, a key
    that is not its file's name: another entry's value; a payload whose SHA-256 differs: cut
    or garbled) is named on stderr and removed, so it is computed again."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        return None
    why = ""
    if not data.startswith(KEPT_MAGIC):
        why = "no header"
    else:
        parts = data[len(KEPT_MAGIC):].split(b"\n", 2)
        if len(parts) < 3:
            why = "its header is cut"
        elif parts[0] != path.stem.encode():
            why = f"it holds the value of {parts[0].decode(errors='replace')!r}, not of its own name"
        elif hashlib.sha256(parts[2]).hexdigest().encode() != parts[1]:
            why = "its value does not match its checksum"
        else:
            try:
                return pickle.loads(parts[2])
            except Exception as e:          # a checksum that matches a value pickle cannot read
                why = f"its value does not read ({type(e).__name__})"
    dropped(path, why)
    return None


def dropped(path: Path, why: str) -> None:
    """A cache entry that does not verify: named on stderr (one line) and removed."""
    import shutil
    import sys
    print(f"crell: {path}: a cache entry that does not verify ({why}): removed, computed again", file=sys.stderr)
    if Path(path).is_dir():
        shutil.rmtree(path, ignore_errors=True)
    else:
        Path(path).unlink(missing_ok=True)


_BLOCK_CACHE: dict[tuple, dict[str, str]] = {}


def _fet_blocks(models_fet: Path) -> dict[str, str]:
    """Map device name -> its `.subckt ... .ends` text in the kit's FET model file (read once
    per version of the file)."""
    key = (models_fet, version(models_fet))
    if key not in _BLOCK_CACHE:
        text = models_fet.read_text()
        blocks = {}
        for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I):
            blocks[m.group(1)] = m.group(0)
        _BLOCK_CACHE[key] = blocks
    return _BLOCK_CACHE[key]


_SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
_CORNER_CACHE: dict[tuple, dict[str, tuple[list[Path], str]]] = {}


def _corner_devices(corner_file: Path) -> dict[str, tuple[list[Path], str]]:
    """Map device name -> (the files to load for it, its `.subckt ... .ends` text) for every
    FET subcircuit the corner file loads, at every depth of its .include lines: the file that
    defines it, then every file loaded beside it named after it (`<device>__*`, its mismatch
    parameters), in the order the corner file loads them."""
    key = (corner_file, version(corner_file))
    if key in _CORNER_CACHE:
        return _CORNER_CACHE[key]
    order: list[Path] = []

    def walk(path: Path) -> None:
        path = path.resolve()
        if path in order:
            return
        order.append(path)
        try:
            text = path.read_text()
        except OSError as e:
            raise CrellError(f"{path}: cannot read the kit's model file ({e.strerror})") from None
        for m in re.finditer(r'^\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
            walk(path.parent / m.group(1))

    walk(corner_file)
    found: dict[str, tuple[list[Path], str]] = {}
    for path in order:
        for m in _SUBCKT.finditer(path.read_text()):
            name = m.group(1)
            if "fet" in name and name not in found:
                beside = [p for p in order if p != path and p.name.startswith(f"{name}__")]
                found[name] = ([path, *beside], m.group(0))
    _CORNER_CACHE[key] = found
    return found


def _takes(block: str) -> frozenset[str]:
    """The instance parameters a device subcircuit takes: those on its .subckt line and in the
    .param statements before its first element (the kit's l, w, nf, ad, as, pd, ps, nrd, nrs,
    sa, sb, sd, mult)."""
    lines: list[str] = []
    for raw in block.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    names: set[str] = set()
    for i, line in enumerate(lines):
        if i and not line.lower().startswith(".param"):
            break
        body = re.sub(r"\{[^}]*\}|'[^']*'", "0", line)       # expressions hold no parameter names
        names.update(n.lower() for n in re.findall(r"(\w+)\s*=", body))
    return frozenset(names)


def _trimmed_text(kit: Kit, blocks: dict[str, str], devices: list[str]) -> str:
    """The corner section of the combined library with models_fet.spice cut down to `devices`,
    and the files of the corner file's devices among them (_corner_devices)."""
    lib = kit.full_lib.read_text()
    m = re.search(rf"^\.lib\s+{kit.corner}\s*\n(.*?)^\.endl", lib, re.M | re.S)
    if not m:
        raise CrellError(f"{kit.full_lib}: no .lib {kit.corner} section")
    out = [f"* Crell trimmed model library: {kit.full_lib} corner {kit.corner}, devices {' '.join(devices)}\n"]
    for line in m.group(1).splitlines():
        inc = re.match(r"\.include\s+(\S+)", line)
        if not inc:
            out.append(line + "\n")
            continue
        rel = inc.group(1)
        if rel == "continuous/models_fet.spice":
            out.extend(blocks[d] for d in devices if d in blocks)
        elif rel.startswith("continuous/"):   # parameters and global options; other device models are left out
            if rel.split("/")[1].startswith(("parameters_", "models_global")):
                out.append((kit.combined / rel).read_text() + "\n")
    corner = [d for d in devices if d not in blocks]
    if corner:
        files = _corner_devices(kit.corner_file)
        for path in dict.fromkeys(p for d in corner for p in files[d][0]):
            out.append(f"* {path} (loaded by {kit.corner_file})\n" + path.read_text() + "\n")
    return "".join(out)


def check_sizes(kit: Kit, cells) -> None:
    """Every transistor's channel length and width per finger inside one of its model's bins
    (Kit.bins), before any run: else one line naming the file, line, cell, device and size
    (ngspice would pick no model card, or one far from the size, without a word)."""
    bins: dict[str, list] = {}
    for c in cells:
        for d in c.devices:
            if d.model not in bins:
                bins[d.model] = kit.bins(d.model)
            b = bins[d.model]
            if not b:
                continue
            w, l = d.params.get("w"), d.params.get("l")
            nf = d.params.get("nf", 1.0)
            wf = w / nf if isinstance(w, float) and isinstance(nf, float) and nf > 0 else w
            inside = lambda lo, hi, x: lo * (1 - 1e-6) <= x <= hi * (1 + 1e-6)
            if not (isinstance(l, float) and isinstance(wf, float) and any(
                    inside(a, b_, l) and inside(c_, d_, wf) for a, b_, c_, d_ in b)):
                lo_l, hi_l = min(x[0] for x in b), max(x[1] for x in b)
                lo_w, hi_w = min(x[2] for x in b), max(x[3] for x in b)
                raise CrellError(f"{c.path}:{d.line}: cell {c.name}, device {d.name} ({d.model}): l = {l!r} um, "
                                 f"w = {wf!r} um per finger is in none of the model's bins (l {lo_l:g} to "
                                 f"{hi_l:g} um, w {lo_w:g} to {hi_w:g} um, not every pair)")

