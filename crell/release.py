"""Where a written library goes: `crell char` and `crell reorder` write each library into
OUT/.unchecked; after `crell check` (and, in reorder, the path check) has judged it, release()
moves it into OUT/liberty/, where users take libraries from, if every row of its cell and
corner passed, else into OUT/rejected/ beside its missed rows.  A library whose check misses
is never in OUT/liberty/."""
from __future__ import annotations

import math
import os
from pathlib import Path

from .errors import CrellError
from .kit import atomic_write


UNCHECKED = ".unchecked"        # OUT's folder of the libraries written and not yet judged


def _ratio(r) -> float:
    """A miss's error over its limit (a miss with no value to compare: infinite)."""
    return math.inf if r.why or not r.limit > 0 else r.error / r.limit


def release(out: Path, rows: list) -> dict:
    """Each library of OUT/.unchecked into OUT/liberty/ if every check row of its cell and corner
    passed, else into OUT/rejected/ beside `<name>.check.txt`, its missed rows (the worst
    first); the counterpart in the other folder, from an earlier run, is removed.  Returns
    {"written": [library], "rejected": [{library, cell, corner, misses, worst}]}; a missed row
    naming no library written is an error."""
    out = Path(out)
    stage = out / UNCHECKED
    misses: dict[str, list] = {}
    for r in rows:
        if not r.ok:
            misses.setdefault(f"{r.cell}__{r.corner}.lib", []).append(r)
    libs = sorted(stage.glob("*.lib"))
    stray = sorted(set(misses) - {p.name for p in libs})
    if stray:
        raise CrellError(f"{stage}: check rows missed for {', '.join(stray)}, a library not written")
    written, rejected = [], []
    for p in libs:
        bad = sorted(misses.get(p.name, []), key=lambda r: -_ratio(r))
        keep, drop = (out / "rejected", out / "liberty") if bad else (out / "liberty", out / "rejected")
        keep.mkdir(parents=True, exist_ok=True)
        if bad:
            atomic_write(keep / f"{p.stem}.check.txt", "".join(f"{r.line()}\n" for r in bad))
            rejected.append({"library": f"rejected/{p.name}", "cell": bad[0].cell, "corner": bad[0].corner,
                             "misses": len(bad), "worst": bad[0].line(),
                             "worst_error_over_limit": None if math.isinf(_ratio(bad[0])) else _ratio(bad[0])})
        else:
            written.append(f"liberty/{p.name}")
        os.replace(p, keep / p.name)
        for q in (drop / p.name, drop / f"{p.stem}.check.txt"):
            q.unlink(missing_ok=True)
    if stage.is_dir() and not any(stage.iterdir()):
        stage.rmdir()
    return {"written": written, "rejected": rejected}
