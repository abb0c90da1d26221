"""The findings' plots (matplotlib), from findings.json alone: per function a heat map of
leakage per order and state and the leakage-delay Pareto front; one figure of the checks'
error histograms.  Small PNGs, committed beside reports/findings.md."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402
from PIL import Image               # noqa: E402  (Pillow, matplotlib's own dependency)

from .findings import _code, plot_stem  # noqa: E402

DPI = 72
META = {"Software": None}           # no version stamp: the same data gives the same file


def _panels(data: dict, func: str):
    """(cell entry, corner entry) for every reference cell of `func` and every corner."""
    return [(e, c) for e in data["cells"] if e["function"] == func for c in e["corners"].values()]


def heatmap(data: dict, func: str, path: Path) -> None:
    panels = _panels(data, func)
    ncol = len(panels[0][0]["corners"])
    nrow = len(panels) // ncol
    n_orders = panels[0][0]["orders"]
    n_states = len(panels[0][0]["states"])
    fig, axes = plt.subplots(nrow, ncol, squeeze=False,
                             figsize=(2.4 + 0.16 * n_states * ncol, 1.2 + nrow * (0.9 + 0.12 * n_orders)))
    for ax, (e, c) in zip(axes.flat, panels):
        states = e["states"]
        names = [o["cell"] for o in c["orders"]]
        v = np.array([o["leakage"] for o in c["orders"]])
        above = 100 * (v / v.min(axis=0) - 1)        # % above the state's least-leaky order
        im = ax.imshow(above, aspect="auto", cmap="viridis", vmin=0, vmax=max(above.max(), 1.0))
        # states as bits in input order: short labels (the `when` strings are in findings.md)
        bits = ["".join("0" if t.startswith("!") else "1" for t in st.split("&")) for st in states]
        ax.set_xticks(range(len(states)), bits, rotation=90, fontsize=5)
        ax.set_xlabel(f"input state ({' '.join(e['inputs'])})", fontsize=6)
        ax.set_yticks(range(len(names)),
                      [_code(n, e["reference"]) + (" (ref)" if o["reference"] else "")
                       for n, o in zip(names, c["orders"])], fontsize=5)
        ax.set_title(f"{e['reference']}, {c['temperature']:g} C", fontsize=8)
        bar = fig.colorbar(im, ax=ax, fraction=0.04, pad=0.02)
        bar.ax.tick_params(labelsize=6)
        bar.set_label("% above the state's least leaky", fontsize=6)
    fig.suptitle(f"{func}: leakage per order (row) and input state (column)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=META)
    plt.close(fig)


def pareto(data: dict, func: str, path: Path) -> None:
    panels = _panels(data, func)
    ncol = len(panels[0][0]["corners"])
    nrow = len(panels) // ncol
    fig, axes = plt.subplots(nrow, ncol, squeeze=False, figsize=(3.4 * ncol, 2.6 * nrow))
    for ax, (e, c) in zip(axes.flat, panels):
        d = np.array([o["worst_arc_delay"]["mid"] * 1e12 for o in c["orders"]])
        lk = np.array([o["mean_leakage"] for o in c["orders"]])
        on = np.array([o["pareto"]["mid"] for o in c["orders"]])
        ax.scatter(d[~on], lk[~on], s=12, color="0.6", label="order")
        idx = np.flatnonzero(on)[np.argsort(d[on])]
        ax.plot(d[idx], lk[idx], "o-", ms=4, color="C0", label="Pareto front")
        for o, x, y in zip(c["orders"], d, lk):
            if o["reference"]:
                ax.scatter([x], [y], s=60, facecolors="none", edgecolors="C3", label="reference")
            if o["cell"] == c["build"]:
                ax.scatter([x], [y], marker="*", s=70, color="C2", label="order to build")
        ax.set_title(f"{e['reference']}, {c['temperature']:g} C", fontsize=8)
        ax.set_xlabel("worst arc delay at the grid's middle (ps)", fontsize=7)
        ax.set_ylabel("mean leakage (W)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.ticklabel_format(axis="y", style="sci", scilimits=(0, 0))
        ax.yaxis.get_offset_text().set_fontsize(6)
        ax.legend(fontsize=5, loc="best")
    fig.suptitle(f"{func}: mean leakage against worst arc delay", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=META)
    plt.close(fig)


def errors(data: dict, path: Path) -> None:
    """Histograms of the checks' relative errors: per entry type and corner (crell check), or
    the three kinds of a report written before it."""
    ch = data["checks"]
    if "entries" in ch:
        kinds = [(ch["entries"][e][c], f"{e} {c}") for e in ch["entries"] for c in ch["entries"][e]]
    else:
        kinds = [(ch[k], t) for k, t in (("leakage", "leakage per state: Liberty vs direct .op"),
                                         ("delay", "arc delay: OpenSTA vs direct transient"),
                                         ("slew", "output slew: OpenSTA vs direct"))]
    cols = min(4, len(kinds))
    rows = -(-len(kinds) // cols)
    fig, axes = plt.subplots(rows, cols, squeeze=False, figsize=(3.2 * cols, 2.5 * rows))
    for ax in axes.flat[len(kinds):]:
        ax.axis("off")
    for ax, (x, title) in zip(axes.flat, kinds):
        h = x["histogram"]
        edges = np.array(h["edges"])
        ax.bar(range(len(h["counts"])), h["counts"], width=0.9, color="C0")
        ax.set_xticks(range(len(h["counts"])), [f"<{e:.0e}" for e in edges[1:]], rotation=60, fontsize=6)
        ax.set_title(f"{title}\n{x['values']} values, worst {x['worst']:.1e}", fontsize=7)
        ax.set_xlabel("relative error", fontsize=7)
        ax.tick_params(axis="y", labelsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=META)
    plt.close(fig)


def rule_hits(data: dict, path: Path) -> None:
    """Each rule's hit rate (scored states) per cell, one panel per temperature."""
    from .why import RULE_ORDER
    temps = sorted({c["temperature"] for e in data["cells"] for c in e["corners"].values()})
    cells = [e["reference"] for e in data["cells"]]
    fig, axes = plt.subplots(len(temps), 1, squeeze=False, figsize=(7.5, 2.2 * len(temps)))
    width = 0.8 / len(RULE_ORDER)
    for ax, t in zip(axes.flat, temps):
        for i, r in enumerate(RULE_ORDER):
            rates = []
            for e in data["cells"]:
                c = next(c for c in e["corners"].values() if c["temperature"] == t)
                h = c["why"]["hit_rates"][r]
                rates.append(100 * h["hits"] / h["scored"] if h["scored"] else np.nan)
            ax.bar(np.arange(len(cells)) + (i - (len(RULE_ORDER) - 1) / 2) * width, rates, width, label=r, color=f"C{i}")
        ax.set_xticks(range(len(cells)), [c.replace("crell_", "") for c in cells], rotation=40, fontsize=6)
        ax.set_ylabel("states hit (%)", fontsize=7)
        ax.set_ylim(0, 128)             # room for the legend above 100 %
        ax.set_yticks(range(0, 101, 20))
        ax.set_title(f"{t:g} C: hit = every order the rule allows within {100 * data['why']['hit']:.1f} % "
                     f"of the state's least leaky", fontsize=7)
        ax.tick_params(axis="y", labelsize=6)
        ax.legend(fontsize=5.5, ncol=len(RULE_ORDER), loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata=META)
    plt.close(fig)


def _figures(data: dict, out: Path):
    """(path, draw) of every plot: per function a heat map and a Pareto plot, then the errors."""
    for func in dict.fromkeys(e["function"] for e in data["cells"]):
        stem = plot_stem(func, data)
        yield out / f"heatmap_{stem}.png", lambda p, f=func: heatmap(data, f, p)
        yield out / f"pareto_{stem}.png", lambda p, f=func: pareto(data, f, p)
    yield out / "errors.png", lambda p: errors(data, p)
    if data.get("why"):
        from .plot_switchover import plot_switchover
        yield out / "rule_hits.png", lambda p: rule_hits(data, p)
        yield out / "switchover.png", lambda p: plot_switchover(data["why"]["switchover"], p)


def plot_files(data: dict, out: Path) -> list[Path]:
    return [p for p, _ in _figures(data, out)]


def write_plots(data: dict, out: Path) -> list[Path]:
    paths = []
    for p, draw in _figures(data, out):
        tmp = p.with_name(f".{p.name}.tmp.png")     # written whole, then renamed
        try:
            draw(tmp)
            # 128 colours: a quarter of the size, small enough to commit beside the report
            Image.open(tmp).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(tmp, optimize=True)
            tmp.replace(p)
        except BaseException:
            tmp.unlink(missing_ok=True)
            raise
        paths.append(p)
    return paths
