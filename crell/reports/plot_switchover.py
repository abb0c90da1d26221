"""The switch-over plot: 'Transistor and pin reordering', Fig. 10's analogue on the kit, from Switchover.to_json() data alone.

Per device (row) and temperature (column): dISUB and dIRG (A, log scale) against the number of
NCBs m, one colour per k; dISUB solid (kit), dIRG dashed (each model set that has one; the kit's
is exactly 0 and is said in the title), and dJunction + dGIDL dotted (kit): the width- and
position-dependent leakage sky130 has in IRG's place.  A small PNG, 128 colours."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402
from PIL import Image               # noqa: E402  (Pillow, matplotlib's own dependency)

DPI = 72
META = {"Software": None}           # no version stamp: the same data gives the same file


def _line(ax, xs, ys, **kw) -> None:
    """Positive values only (log axis); a non-positive one leaves a gap."""
    y = np.array(ys, dtype=float)
    ax.plot(xs, np.where(y > 0, y, np.nan), **kw)


def plot_switchover(data: list[dict], path: Path) -> None:
    devices = list(dict.fromkeys(e["device"] for e in data))
    temps = sorted({e["temperature"] for e in data})
    fig, axes = plt.subplots(len(devices), len(temps), squeeze=False,
                             figsize=(3.3 * len(temps), 2.5 * len(devices)))
    for ax, (dev, t) in zip(axes.flat, [(d, t) for d in devices for t in temps]):
        entries = [e for e in data if e["device"] == dev and e["temperature"] == t]
        notes = []
        for e in entries:
            ks = sorted({r["k"] for r in e["rows"]})
            for i, k in enumerate(ks):
                rows = sorted((r for r in e["rows"] if r["k"] == k), key=lambda r: r["m"])
                ms = [r["m"] for r in rows]
                kit = e["model_set"] == "kit"
                if kit:
                    _line(ax, ms, [r["d_isub"] for r in rows], color=f"C{i}", marker="o", markersize=3,
                          label=f"dISUB k={k}")
                    _line(ax, ms, [r["d_junction"] + r["d_gidl"] for r in rows], color=f"C{i}", ls=":",
                          label="dJunction+dGIDL" if i == 0 else None)
                if any(r["d_irg"] for r in rows):
                    _line(ax, ms, [r["d_irg"] for r in rows], color=f"C{i}", ls="--", marker="x", markersize=3,
                          label=f"dIRG {e['model_set']}" if i == 0 else None)
            notes.append(f"{e['model_set']} n={e['n']}" + (" (dIRG=0)" if not any(r["d_irg"] for r in e["rows"]) else ""))
        ax.set_yscale("log")
        ax.set_title(f"{dev.replace('sky130_fd_pr__', '')}, {t:g} C\n{'; '.join(notes)}", fontsize=7)
        ax.set_xlabel("NCBs m", fontsize=7)
        ax.set_ylabel("reduction (A)", fontsize=7)
        ax.set_xticks(sorted({r["m"] for e in entries for r in e["rows"]}))
        ax.tick_params(labelsize=6)
        ax.legend(fontsize=4.5, loc="best")
    fig.suptitle("'Transistor and pin reordering', Fig. 10 on sky130: dISUB (ISUB order's saving) vs dIRG (IRG order's saving)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=META)
    plt.close(fig)


def write_plot(data: list[dict], path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp.png")     # written whole, then renamed
    try:
        plot_switchover(data, tmp)
        # 128 colours, as crell/reports/plots.py: small enough to commit beside a report
        Image.open(tmp).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(tmp, optimize=True)
        tmp.replace(path)
    except BaseException:       # an interrupt: no temp file left
        tmp.unlink(missing_ok=True)
        raise
    return path
